core frequency step when the filter bypass opens
.param code=0 vtune=0.9 t_open=60n
.include benches/harness.sp
.include blocks/core.sp

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core

* LOAD
XMload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_p load out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_out out 0 1f
Cw_load load 0 2f

* SOURCES AND CONTROLS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}

* BYPASS DRIVERS
* The logic's own output cells, so the switches open with the edges they get in the macro.
Vopen open 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 200p} 0)
Xbypass open 0 0 VDD VDD bypass sky130_fd_sc_hd__buf_4
Xbypass_b open 0 0 VDD VDD bypass_b sky130_fd_sc_hd__inv_4
Cw_bypass bypass 0 15f
Cw_bypass_b bypass_b 0 15f

.ic v(out)=0
.save v(out) v(VDD)
.tran 10p {t_open + 60n} 0 200p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran before_a when v(out)=$&half rise=1 td=30n
meas tran before_b when v(out)=$&half rise=41 td=30n
meas tran after_a when v(out)=$&half rise=1 td=60.5n
meas tran after_b when v(out)=$&half rise=41 td=60.5n
let f_before_ghz = 40 / (before_b - before_a) / 1e9
let f_after_ghz = 40 / (after_b - after_a) / 1e9
let step_pct = (f_after_ghz / f_before_ghz - 1) * 100
echo "f_before_ghz = $&f_before_ghz"
echo "f_after_ghz = $&f_after_ghz"
echo "step_pct = $&step_pct"
.endc
.end
