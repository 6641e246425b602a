coarse bias restore after a sleep of unlimited length
.param code=32 vtune=0.9
.param t_wake=5n t_open=1.2u
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLY AND CONTROLS
* The run starts in sleep, so its operating point is the held lines' leakage equilibrium. The bypass
* stays closed until the lines have settled, so their values at t_open are the awake ones.
Vdd vdd 0 {vdd}
Vsleep sleep_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 100p} 0)
Vsleep_b sleep_b_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {vdd})
Vbypass bypass_src 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 100p} 0)
Vbypass_b bypass_b_src 0 pwl(0 0 {t_open} 0 {t_open + 100p} {vdd})
Rsleep sleep_src sleep 200
Rsleep_b sleep_b_src sleep_b 200
Rbypass bypass_src bypass 200
Rbypass_b bypass_b_src bypass_b 200

* BAND CODE, GATED WITH WAKE
.func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}
Vd0 d0_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(0)})
Vd1 d1_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(1)})
Vd2 d2_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(2)})
Vd3 d3_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(3)})
Vd4 d4_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(4)})
Vd5 d5_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {bit(5)})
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

.control
set num_threads=1
save v(vdd) v(out) v(pcoarse) v(ncoarse) v(xdac.ref_gate) v(ibias) v(xdac.master) i(vdd)
tran 5p 1.3u 0 50p
set wr_singlescale
wrdata wake_long.txt v(out) v(xdac.ref_gate) v(pcoarse) v(ncoarse)
let half = 0.5*v(vdd)[0]

* HELD AND AWAKE LINES
meas tran ref_held find v(xdac.ref_gate) at=4n
meas tran p_held find v(pcoarse) at=4n
meas tran n_held find v(ncoarse) at=4n
meas tran ref_awake find v(xdac.ref_gate) at=1.19u
meas tran p_awake find v(pcoarse) at=1.19u
meas tran n_awake find v(ncoarse) at=1.19u
meas tran end_a when v(out)=$&half rise=1 td=1.1u
meas tran end_b when v(out)=$&half rise=101 td=1.1u
let f_awake_ghz = 100/(end_b - end_a)/1e9

* LINE ERRORS AFTER RELEASE
foreach after 20n 30n 40n 60n 100n
  let t_at = 5n + $after
  meas tran r_at find v(xdac.ref_gate) at=$&t_at
  meas tran p_at find v(pcoarse) at=$&t_at
  meas tran n_at find v(ncoarse) at=$&t_at
  let r_pct = 100*(r_at/ref_awake - 1)
  let p_pct = 100*(p_at/p_awake - 1)
  let n_pct = 100*(n_at/n_awake - 1)
  echo "at $after: ref_gate $&r_pct %, pcoarse $&p_pct %, ncoarse $&n_pct %"
end

* FREQUENCY ERROR, 8-PERIOD WINDOWS
let restore_ns = 0
let k = 0
while k < 100
  let start = 5n + 2n + k*4n
  meas tran wa when v(out)=$&half rise=1 td=$&start
  meas tran wb when v(out)=$&half rise=9 td=$&start
  let err = 100*(8/(wb - wa)/(f_awake_ghz*1e9) - 1)
  if abs(err) > 0.5
    let restore_ns = (wb - 5n)*1e9
  end
  let k = k + 1
end
meas tran i_sleep avg i(vdd) from=1n to=4n
let idd_sleep_na = -i_sleep*1e9
print ref_held p_held n_held ref_awake p_awake n_awake f_awake_ghz restore_ns idd_sleep_na
.endc
.end
