ring frequency settling after a full band code step with the filter bypassed
.param vtune=0.9
.param t_up=300n t_down=700n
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

* BAND CODE 0, 63, 0
Vcode code_src 0 pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_down} {vdd} {t_down + 100p} 0)
Rd0 code_src d0 200
Rd1 code_src d1 200
Rd2 code_src d2 200
Rd3 code_src d3 200
Rd4 code_src d4 200
Rd5 code_src d5 200

* BIAS AND TUNING SOURCES
Xibias vdd ibias ibias_source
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
save v(vdd) v(out) v(pcoarse) v(ncoarse) i(vdd)
tran 5p 1.1u 0 20p
let half = 0.5*v(vdd)[0]

* SETTLED FREQUENCIES
meas tran low_a when v(out)=$&half rise=1 td=250n
meas tran low_b when v(out)=$&half rise=61 td=250n
meas tran high_a when v(out)=$&half rise=1 td=630n
meas tran high_b when v(out)=$&half rise=101 td=630n
meas tran end_a when v(out)=$&half rise=1 td=1.05u
meas tran end_b when v(out)=$&half rise=61 td=1.05u
let f_low = 60/(low_b - low_a)
let f_high = 100/(high_b - high_a)
let f_end = 60/(end_b - end_a)

* SETTLING, 16-PERIOD WINDOWS EVERY 2 NS
let up_settle_ns = 0
let down_settle_ns = 0
let k = 0
while k < 150
  let start = 300n + k*2n
  meas tran wa when v(out)=$&half rise=1 td=$&start
  meas tran wb when v(out)=$&half rise=17 td=$&start
  if abs(16/(wb - wa)/f_high - 1) > 1e-3
    let up_settle_ns = (wb - 300n)*1e9
  end
  let start = 700n + k*2n
  meas tran wa when v(out)=$&half rise=1 td=$&start
  meas tran wb when v(out)=$&half rise=17 td=$&start
  if abs(16/(wb - wa)/f_end - 1) > 1e-3
    let down_settle_ns = (wb - 700n)*1e9
  end
  let k = k + 1
end

meas tran i_low avg i(vdd) from=250n to=300n
meas tran i_high avg i(vdd) from=650n to=700n
let f_code0_ghz = f_low/1e9
let f_code63_ghz = f_high/1e9
let return_error_pct = 100*(f_end/f_low - 1)
let up_cycles = ceil(up_settle_ns/31.25)
let down_cycles = ceil(down_settle_ns/31.25)
print f_code0_ghz f_code63_ghz return_error_pct up_settle_ns down_settle_ns up_cycles down_cycles
.endc
.end
