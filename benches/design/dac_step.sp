ring frequency settling after band code steps of 32 to 1 codes with the filter bypassed
.param vtune=0.9 step=32
.param base={step == 32 ? 31 : 32}
.param t_up=100n t_down=400n
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep_src 0 0
Vsleep_b sleep_b_src 0 {vdd}
Vbypass bypass_src 0 {vdd}
Vbypass_b bypass_b_src 0 0
Rsleep sleep_src sleep 200
Rsleep_b sleep_b_src sleep_b 200
Rbypass bypass_src bypass 200
Rbypass_b bypass_b_src bypass_b 200

* BAND CODE BASE, BASE + STEP, BASE
.func bit(n, c) {vdd*(floor(c/2**n) - 2*floor(c/2**(n+1)))}
Vd0 d0_src 0 pwl(0 {bit(0, base)} {t_up} {bit(0, base)} {t_up + 100p} {bit(0, base + step)} {t_down} {bit(0, base + step)} {t_down + 100p} {bit(0, base)})
Vd1 d1_src 0 pwl(0 {bit(1, base)} {t_up} {bit(1, base)} {t_up + 100p} {bit(1, base + step)} {t_down} {bit(1, base + step)} {t_down + 100p} {bit(1, base)})
Vd2 d2_src 0 pwl(0 {bit(2, base)} {t_up} {bit(2, base)} {t_up + 100p} {bit(2, base + step)} {t_down} {bit(2, base + step)} {t_down + 100p} {bit(2, base)})
Vd3 d3_src 0 pwl(0 {bit(3, base)} {t_up} {bit(3, base)} {t_up + 100p} {bit(3, base + step)} {t_down} {bit(3, base + step)} {t_down + 100p} {bit(3, base)})
Vd4 d4_src 0 pwl(0 {bit(4, base)} {t_up} {bit(4, base)} {t_up + 100p} {bit(4, base + step)} {t_down} {bit(4, base + step)} {t_down + 100p} {bit(4, base)})
Vd5 d5_src 0 pwl(0 {bit(5, base)} {t_up} {bit(5, base)} {t_up + 100p} {bit(5, base + step)} {t_down} {bit(5, base + step)} {t_down + 100p} {bit(5, base)})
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

* Trapezoidal integration at the 20 ps step limit left single 32-period windows 0.17% off in a settled
* run (tt, step 4), which read as late settling; gear with trtol=1 holds them to 5 ppm.
.options method=gear trtol=1

.control
set num_threads=1
save v(vdd) v(out)
foreach size 32 16 8 4 2 1
  alterparam step = $size
  reset
  tran 5p 700n 0 20p
  let half = 0.5*v(vdd)[0]

* SETTLED FREQUENCIES
* The run starts from an operating point at the base code, so the base frequency is settled at once.
  meas tran base_a when v(out)=$&half rise=1 td=30n
  meas tran base_b when v(out)=$&half rise=121 td=30n
  meas tran top_a when v(out)=$&half rise=1 td=330n
  meas tran top_b when v(out)=$&half rise=121 td=330n
  let f_base = 120/(base_b - base_a)
  let f_top = 120/(top_b - top_a)

* SETTLING, 32-PERIOD WINDOWS EVERY 2 NS, LONG ENOUGH TO AVERAGE OUT THE SOLVER STEP
  let up_ns = 0
  let down_ns = 0
  let k = 0
  while k < 110
    let start = 100n + k*2n
    meas tran wa when v(out)=$&half rise=1 td=$&start
    meas tran wb when v(out)=$&half rise=33 td=$&start
    if abs(32/(wb - wa)/f_top - 1) > 1e-3
      let up_ns = (wb - 100n)*1e9
    end
    let start = 400n + k*2n
    meas tran wa when v(out)=$&half rise=1 td=$&start
    meas tran wb when v(out)=$&half rise=33 td=$&start
    if abs(32/(wb - wa)/f_base - 1) > 1e-3
      let down_ns = (wb - 400n)*1e9
    end
    let k = k + 1
  end
  let step_pct = 100*(f_top/f_base - 1)
  echo "step $size: $&step_pct % up $&up_ns ns down $&down_ns ns"
  echo "up_ns_$size = $&up_ns"
  echo "down_ns_$size = $&down_ns"
end
.endc
.end
