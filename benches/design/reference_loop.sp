reference loop gain broken at the IBIAS port
.param code=0 vtune=0.9
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
Xcode d0 d1 d2 d3 d4 d5 band_source

* LOOP BREAK
* The pin carries both the loop's input (the follower's gate) and its output (the units' drains), so a
* DC-closed, AC-open break there would return nothing. The break is a series source at the port, closed
* at DC: the pin's node equation is the bias block's admittance plus band_dac's, so the return ratio
* -v(source side)/v(band_dac side) has exactly the closed loop's poles.
Xibias bench pin_source ibias_source
Vbreak ibias pin_source dc 0 ac 1

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xvtune vtune vtune_source
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Xring vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

.control
set num_threads=1
ac dec 40 10k 10g
let loop = -v(pin_source) / v(ibias)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac dc_gain_db find loop_db at=10k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg at=crossover
let reference_pm_deg = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "reference_pm_deg = $&reference_pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_dc_db = $&dc_gain_db"
.endc
.end
