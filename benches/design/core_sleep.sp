core sleep current and drift of the held bias lines
.param code=32 vtune=0.9
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep_src 0 pwl(0 0 100n 0 100.1n {vdd})
Vsleep_b sleep_b_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rsleep sleep_src sleep 1k
Rsleep_b sleep_b_src sleep_b 1k
* The bias block stays on, so the open IBIAS pin rises towards vdd.
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 d5 0 pwl(0 {vdd*floor(code/32)} 100n {vdd*floor(code/32)} 100.1n 0)

* IBIAS SOURCE
Vbias_supply bias_vdd 0 {vdd}
Iset bias_gate 0 20u
XMset bias_gate bias_gate bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrc ibias bias_gate bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpin ibias 0 0.5p

* VTUNE SOURCE
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 2k
Ctune vtune 0 5p

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Xring vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* BUFFER INPUT STAGE
XMbn buf out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp buf out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbuf buf 0 10f

.control
set num_threads=1
save i(vdd) i(vtune) v(pcoarse) v(ncoarse) v(xdac.ref_gate) v(ibias) @m.xmsrc.msky130_fd_pr__pfet_01v8[id]
tran 20p 3u 0 50p
meas tran i_vdd avg i(vdd) from=2u to=3u
meas tran i_pin avg @m.xmsrc.msky130_fd_pr__pfet_01v8[id] from=2u to=3u
meas tran v_ibias_sleep find v(ibias) at=3u
meas tran p_start find v(pcoarse) at=2u
meas tran p_end find v(pcoarse) at=3u
meas tran n_start find v(ncoarse) at=2u
meas tran n_end find v(ncoarse) at=3u
meas tran r_start find v(xdac.ref_gate) at=2u
meas tran r_end find v(xdac.ref_gate) at=3u
let sleep_vdd_ua = -i_vdd*1e6
let sleep_ibias_ua = abs(i_pin)*1e6
let pcoarse_drift_mv_per_ms = (p_end - p_start)*1e6
let ncoarse_drift_mv_per_ms = (n_end - n_start)*1e6
let ref_gate_drift_mv_per_ms = (r_end - r_start)*1e6
print sleep_vdd_ua sleep_ibias_ua v_ibias_sleep pcoarse_drift_mv_per_ms ncoarse_drift_mv_per_ms ref_gate_drift_mv_per_ms
.endc
.end
