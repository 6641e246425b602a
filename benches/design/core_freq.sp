core oscillation frequency at one band code and tuning voltage
.param code=32 vtune=0.9
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep_src 0 0
Vsleep_b sleep_b_src 0 {vdd}
Rsleep sleep_src sleep 1k
Rsleep_b sleep_b_src sleep_b 1k
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 d5 0 {vdd*floor(code/32)}

* IBIAS SOURCE
Iset bias_gate 0 20u
XMset bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrc ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

.ic v(xring.n1)=0

.control
set num_threads=1
save v(vdd) v(out) i(vdd) v(pcoarse) v(ncoarse) v(pfine) v(nfine) v(ibias)
tran 1p 40n 0 10p
let half = 0.5*v(vdd)[0]
meas tran t_start when v(out)=$&half rise=10
meas tran t_stop when v(out)=$&half rise=40
let f_ghz = 30/(t_stop-t_start)/1e9
meas tran i_supply avg i(vdd) from=$&t_start to=$&t_stop
meas tran v_pcoarse find v(pcoarse) at=$&t_stop
meas tran v_ncoarse find v(ncoarse) at=$&t_stop
meas tran v_pfine find v(pfine) at=$&t_stop
meas tran v_nfine find v(nfine) at=$&t_stop
meas tran v_ibias find v(ibias) at=$&t_stop
let i_supply_ma = -i_supply*1e3
print f_ghz i_supply_ma
.endc
.end
