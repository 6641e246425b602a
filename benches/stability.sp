buffer self-bias loop and reference loop, each broken at one point
.param code=0 vtune=0.9

.include benches/harness.sp
.include blocks/buffer.sp
.include blocks/prescaler.sp
.include blocks/core.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 0
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* RING NODE
* n3 is AC ground here. XCin keeps its DC level off the operating point, so any level will do.
Vn3 n3 0 {vdd/2}

* BUFFER PARTS
Xrail vdd 0 vbuf sleep buffer_rail
Xinput vdd 0 n3 coupled a1 sleep buffer_input
Xfeedback vdd 0 a1 resistor_end sleep sleep_b buffer_feedback
Xchain vdd 0 vbuf a1 sleep clk_out div_in buffer_chain

* LOOP BREAK
* Series voltage and shunt current injection at the resistor's near end, one at a time. Both sides stay
* connected and loaded as in the buffer, and the DC loop stays closed through the 0 V source.
Vbreak resistor_end coupled dc 0 ac 0
Ibreak 0 resistor_end dc 0 ac 0

* LOADS
Xprescaler vdd 0 div_in sleep sleep_b div_out prescaler
Xclk_load clk_out vdd clk_load
Xdiv_load div_out vdd div_load

* REFERENCE LOOP
* The IBIAS pin carries both the loop's input (the follower's gate) and its output (the reference units'
* drains), so the loop is broken by a series source at the port, closed at DC. The pin's node equation is
* the bias block's admittance plus band_dac's, so the return ratio -v(source side)/v(core side) has the
* closed loop's poles. Code 0 with the bypass closed, as at a release.
Vbench bench 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
Xcode d0 d1 d2 d3 d4 d5 band_source
Xvtune vtune vtune_source
Xibias bench pin_source ibias_source
Vref_break ibias pin_source dc 0 ac 0
Xcore vdd 0 vtune ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 ring_out core
XMring_load_n ring_load ring_out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMring_load_p ring_load ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* OPERATING POINT
op
let bias_v = v(coupled)
let vbuf_v = v(vbuf)
echo "bias_v = $&bias_v"
echo "vbuf_v = $&vbuf_v"

* VOLTAGE INJECTION
alter @vbreak[acmag]=1
ac dec 50 1k 100g
let loop_v = -v(resistor_end)/v(coupled)
set voltage_plot = $curplot

* CURRENT INJECTION
alter @vbreak[acmag]=0
alter @ibreak[acmag]=1
ac dec 50 1k 100g
let loop_i = (1 - i(vbreak))/i(vbreak)

* LOOP GAIN
* Middlebrook's combination of the two injections, exact whatever the impedances on either side.
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_phase[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase_deg"

* MARGIN
* A loop that is regenerative at DC has its phase counted from -180 degrees, so that its margin comes
* out negative instead of near 300.
if dc_phase_deg > 90
  let loop_phase = loop_phase - 360
end
meas ac unity_hz when loop_db=0 cross=1
meas ac unity_last_hz when loop_db=0 cross=last
meas ac unity_phase find loop_phase at=unity_hz
meas ac unity_last_phase find loop_phase at=unity_last_hz
let phase_margin_deg = 180 + unity_phase
if unity_last_phase < unity_phase
  let phase_margin_deg = 180 + unity_last_phase
end
let unity_gain_mhz = unity_hz / 1e6
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* REFERENCE LOOP GAIN
alter @ibreak[acmag]=0
alter @vref_break[acmag]=1
ac dec 40 10k 10g
let reference_loop = -v(pin_source) / v(ibias)
let reference_db = db(reference_loop)
let reference_phase = 180 * cph(reference_loop) / pi
meas ac reference_unity_hz when reference_db=0 fall=1
meas ac reference_phase_at find reference_phase at=reference_unity_hz
let reference_pm_deg = 180 + reference_phase_at
let reference_unity_mhz = reference_unity_hz / 1e6
echo "reference_unity_mhz = $&reference_unity_mhz"
echo "reference_pm_deg = $&reference_pm_deg"
.endc

.end
