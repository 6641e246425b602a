held bias drift over a 10 ms sleep and the restore that follows
.param code=32 vtune=0.9 nbypass=4
.param t_sleep=300n t_wake=10.3m
.param t_open={t_wake + (2 + nbypass)*31.25n}
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep_src 0 pwl(0 0 {t_sleep} 0 {t_sleep + 100p} {vdd} {t_wake} {vdd} {t_wake + 100p} 0)
Vsleep_b sleep_b_src 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {vdd})
Vbypass bypass_src 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 100p} 0)
Vbypass_b bypass_b_src 0 pwl(0 0 {t_open} 0 {t_open + 100p} {vdd})
Rsleep sleep_src sleep 200
Rsleep_b sleep_b_src sleep_b 200
Rbypass bypass_src bypass 200
Rbypass_b bypass_b_src bypass_b 200

* BAND CODE, GATED WITH WAKE
.func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}
Vd0 d0_src 0 pwl(0 {bit(0)} {t_sleep} {bit(0)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(0)})
Vd1 d1_src 0 pwl(0 {bit(1)} {t_sleep} {bit(1)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(1)})
Vd2 d2_src 0 pwl(0 {bit(2)} {t_sleep} {bit(2)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(2)})
Vd3 d3_src 0 pwl(0 {bit(3)} {t_sleep} {bit(3)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(3)})
Vd4 d4_src 0 pwl(0 {bit(4)} {t_sleep} {bit(4)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(4)})
Vd5 d5_src 0 pwl(0 {bit(5)} {t_sleep} {bit(5)} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {bit(5)})
Rd0 d0_src d0 200
Rd1 d1_src d1 200
Rd2 d2_src d2 200
Rd3 d3_src d3 200
Rd4 d4_src d4 200
Rd5 d5_src d5 200

* BIAS AND TUNING SOURCES
Vbias bias_vdd 0 {vdd}
Xibias bias_vdd ibias ibias_source
Xvtune vtune vtune_source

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
save v(vdd) v(out) v(pcoarse) v(ncoarse) v(xdac.ref_gate) i(vdd) @m.xibias.xmo.msky130_fd_pr__pfet_01v8[id]
tran 5p 10.3004m 0 2u
let half = 0.5*v(vdd)[0]

* FREQUENCY BEFORE SLEEP
meas tran before_a when v(out)=$&half rise=1 td=200n
meas tran before_b when v(out)=$&half rise=41 td=200n
let f_before = 40/(before_b - before_a)

* DRIFT IN SLEEP
meas tran p_early find v(pcoarse) at=0.3m
meas tran n_early find v(ncoarse) at=0.3m
meas tran r_early find v(xdac.ref_gate) at=0.3m
meas tran p_late find v(pcoarse) at=10.3m
meas tran n_late find v(ncoarse) at=10.3m
meas tran r_late find v(xdac.ref_gate) at=10.3m
meas tran i_sleep avg i(vdd) from=5m to=10m
meas tran i_pin avg @m.xibias.xmo.msky130_fd_pr__pfet_01v8[id] from=5m to=10m

* FREQUENCY AFTER RELEASE
* Trig and targ with literal delays, because a crossing time near 10 ms comes back with too few digits.
meas tran p40 trig v(out) val=$&half rise=1 td=10.30004m targ v(out) val=$&half rise=9 td=10.30004m
meas tran p60 trig v(out) val=$&half rise=1 td=10.30006m targ v(out) val=$&half rise=9 td=10.30006m
meas tran p100 trig v(out) val=$&half rise=1 td=10.3001m targ v(out) val=$&half rise=9 td=10.3001m
meas tran p300 trig v(out) val=$&half rise=1 td=10.3003m targ v(out) val=$&half rise=41 td=10.3003m
let err_40ns_pct = 100*(8/p40/f_before - 1)
let err_60ns_pct = 100*(8/p60/f_before - 1)
let err_100ns_pct = 100*(8/p100/f_before - 1)
let err_300ns_pct = 100*(40/p300/f_before - 1)

let pcoarse_mv_per_ms = (p_late - p_early)*1e3/10
let ncoarse_mv_per_ms = (n_late - n_early)*1e3/10
let ref_gate_mv_per_ms = (r_late - r_early)*1e3/10
let sleep_vdd_na = -i_sleep*1e9
let sleep_ibias_na = abs(i_pin)*1e9
print pcoarse_mv_per_ms ncoarse_mv_per_ms ref_gate_mv_per_ms sleep_vdd_na sleep_ibias_na
print err_40ns_pct err_60ns_pct err_100ns_pct err_300ns_pct
.endc
.end
