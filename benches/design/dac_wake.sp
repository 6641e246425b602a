coarse bias restore after a sleep with the filter bypassed from release
.param code=32 vtune=0.9 drift_mv=0 nbypass=4
.param t_sleep=300n t_wake=2.3u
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
Xibias vdd ibias ibias_source
Xvtune vtune vtune_source

* HELD LINE DISTURBANCE
* Charge is pushed onto both held lines in mid-sleep to stand in for a long sleep's drift.
.param i_drift={drift_mv*1e-3*2.1p/1u}
Idrift_p 0 pcoarse pwl(0 0 {t_sleep + 500n} 0 {t_sleep + 510n} {i_drift} {t_sleep + 1.51u} {i_drift} {t_sleep + 1.52u} 0)
Idrift_n 0 ncoarse pwl(0 0 {t_sleep + 500n} 0 {t_sleep + 510n} {-i_drift} {t_sleep + 1.51u} {-i_drift} {t_sleep + 1.52u} 0)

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
save v(vdd) v(out) v(pcoarse) v(ncoarse) v(xdac.ref_gate) v(ibias)
tran 5p 2.7u 0 20p
let half = 0.5*v(vdd)[0]
let t_wake = 2.3u

* FREQUENCY BEFORE SLEEP
meas tran before_a when v(out)=$&half rise=1 td=200n
meas tran before_b when v(out)=$&half rise=41 td=200n
let f_before = 40/(before_b - before_a)
meas tran p_before find v(pcoarse) at=290n
meas tran n_before find v(ncoarse) at=290n
meas tran r_before find v(xdac.ref_gate) at=290n
meas tran p_held find v(pcoarse) at=2.299u
meas tran n_held find v(ncoarse) at=2.299u
meas tran r_held find v(xdac.ref_gate) at=2.299u

* FREQUENCY AFTER RELEASE
let restore_ns = 0
let err_60ns_pct = 0
let k = 0
while k < 95
  let start = t_wake + 3n + k*4n
  meas tran wa when v(out)=$&half rise=1 td=$&start
  meas tran wb when v(out)=$&half rise=9 td=$&start
  let err = 100*(8/(wb - wa)/f_before - 1)
  if abs(err) > 0.5
    let restore_ns = (wb - t_wake)*1e9
  end
  if wa < t_wake + 60n
    let err_60ns_pct = err
  end
  let k = k + 1
end
meas tran end_a when v(out)=$&half rise=1 td=2.66u
meas tran end_b when v(out)=$&half rise=61 td=2.66u

let f_before_ghz = f_before/1e9
let err_end_pct = 100*(60/(end_b - end_a)/f_before - 1)
let p_held_mv = (p_held - p_before)*1e3
let n_held_mv = (n_held - n_before)*1e3
let ref_held_mv = (r_held - r_before)*1e3
print f_before_ghz p_held_mv n_held_mv ref_held_mv err_60ns_pct restore_ns err_end_pct
.endc
.end
