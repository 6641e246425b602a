veecal band search from power-up at tt, with the logic in Verilator through d_cosim
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option seed=1 method=gear trtol=1 rshunt=1e11
.temp 27
.param vdd=1.8 vtune=0.9 ref_on=1 t_ramp=200n
.include blocks/core.sp
.include blocks/buffer.sp
.include blocks/prescaler.sp
.include benches/harness.sp

* SUPPLIES
* The bias block shares the supply, so IBIAS flows as the ramp rises.
Vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
Vbench bench 0 pwl(0 0 {t_ramp} {vdd})

* SOURCES AND LOADS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xref REF ref_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load

* CONTROLS
* Reset is held through the ramp and released at its end, with no BAND_LOAD, so the search starts
* from reset.
Vrst RST_N 0 pwl(0 0 {t_ramp} 0 {t_ramp + 0.2n} {vdd})
Vpd PD 0 0
Vcal CAL 0 0
Vload BAND_LOAD 0 0
Vb5 band_in5 0 0
Vb4 band_in4 0 0
Vb3 band_in3 0 0
Vb2 band_in2 0 0
Vb1 band_in1 0 0
Vb0 band_in0 0 0

* LOGIC
* The thresholds leave a band around mid-rail that reads as unknown, which the two-state model
* ignores, so a slow edge is taken once.
Ainputs [REF RST_N PD CAL band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 BAND_LOAD DIV_OUT]
+ [ref_d rst_n_d pd_d cal_d band_in5_d band_in4_d band_in3_d band_in2_d band_in1_d band_in0_d load_d div_d]
+ input_bridge
.model input_bridge adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p

Alogic [ref_d rst_n_d pd_d cal_d band_in5_d band_in4_d band_in3_d band_in2_d band_in1_d band_in0_d load_d div_d]
+ [band5_d band4_d band3_d band2_d band1_d band0_d done_d fault_d sleep_d sleep_b_d bypass_d bypass_b_d
+ dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d] logic
.model logic d_cosim simulation="./veecal_cosim.so" delay=1p

* The band, DONE and FAULT go to the bench only and need no driver.
Aresults [band5_d band4_d band3_d band2_d band1_d band0_d done_d fault_d]
+ [band5 band4 band3 band2 band1 band0 done fault] result_bridge
.model result_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* OUTPUTS TO THE ANALOG
* Each line is driven by a kit buffer of the strength of the logic's own output cell, so the
* switches see a real edge and a real source resistance.
Aswitches [sleep_d sleep_b_d bypass_d bypass_b_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [sleep_in sleep_b_in bypass_in bypass_b_in dac5_in dac4_in dac3_in dac2_in dac1_in dac0_in] switch_bridge
.model switch_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

Xsleep_driver sleep_in 0 0 VDD VDD sleep sky130_fd_sc_hd__buf_8
Xsleep_b_driver sleep_b_in 0 0 VDD VDD sleep_b sky130_fd_sc_hd__buf_8
Xbypass_driver bypass_in 0 0 VDD VDD bypass sky130_fd_sc_hd__buf_4
Xbypass_b_driver bypass_b_in 0 0 VDD VDD bypass_b sky130_fd_sc_hd__buf_4
Xdac5_driver dac5_in 0 0 VDD VDD dac5 sky130_fd_sc_hd__buf_2
Xdac4_driver dac4_in 0 0 VDD VDD dac4 sky130_fd_sc_hd__buf_2
Xdac3_driver dac3_in 0 0 VDD VDD dac3 sky130_fd_sc_hd__buf_2
Xdac2_driver dac2_in 0 0 VDD VDD dac2 sky130_fd_sc_hd__buf_2
Xdac1_driver dac1_in 0 0 VDD VDD dac1 sky130_fd_sc_hd__buf_2
Xdac0_driver dac0_in 0 0 VDD VDD dac0 sky130_fd_sc_hd__buf_2

* CORE AND OUTPUT PATH
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 n3 core
Xbuffer VDD 0 n3 sleep sleep_b CLK_OUT div_in buffer
Xprescaler VDD 0 div_in sleep sleep_b DIV_OUT prescaler

* WIRES BETWEEN BLOCKS
Cw_n3 n3 0 1f
Cw_div_in div_in 0 2f
Cw_sleep sleep 0 30f
Cw_sleep_b sleep_b 0 30f
Cw_bypass bypass 0 15f
Cw_bypass_b bypass_b 0 15f
Cw_dac0 dac0 0 8f
Cw_dac1 dac1 0 8f
Cw_dac2 dac2 0 8f
Cw_dac3 dac3 0 8f
Cw_dac4 dac4 0 8f
Cw_dac5 dac5 0 8f
Cw_clk_out CLK_OUT 0 5f
Cw_div_out DIV_OUT 0 5f

.control
set num_threads=1
save v(done) v(fault) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)

* RUN TO DONE
* The run stops as DONE rises and goes on for four REF cycles more, or ends at 8.5 us without it.
* The first stop is deleted before the run resumes, because its condition still holds.
stop when v(done) gt 0.9
tran 10p 8.5u 0 200p uic
* Times count from the middle of the RST_N edge
let t_release = 200.1e-9
let t_ref = 31.25e-9
let t_done = -1
meas tran t_done when v(done)=0.9 rise=1
if time[length(time) - 1] lt 8.5e-6
  let t_more = time[length(time) - 1] + 4 * t_ref
  delete all
  stop when time gt $&t_more
  resume
end

* RESULTS
let last = length(time) - 1
let band = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let band = band + weight * (v(band$bit)[last] gt 0.9)
  let weight = 2 * weight
end
let done = v(done)[last] gt 0.9
let fault = v(fault)[last] gt 0.9
* The band that the model, fitted on the schematic core at tt, picks (model bench with --schematic)
let model_band = 19
let band_matches_model = done * (band eq model_band)
let end_ns = time[last] * 1e9
echo "band = $&band"
echo "done = $&done"
if t_done gt 0
  let done_ns = (t_done - t_release) * 1e9
  let done_ref_cycles = (t_done - t_release) / t_ref
  echo "done_ns = $&done_ns"
  echo "done_ref_cycles = $&done_ref_cycles"
end
echo "fault = $&fault"
echo "model_band = $&model_band"
echo "band_matches_model = $&band_matches_model"
echo "end_ns = $&end_ns"
rusage cputime
.endc
.end
