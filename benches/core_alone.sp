veecal core alone at one band and tuning voltage
.include benches/harness.sp
* The deck sets code and vtune before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core

* LOAD
* The buffer's first stage, which the ring also copies as the dummy load of n1 and n2.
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
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
* The filter bypass stays closed, for the reason given in core_stimulus.sp.

* The core alone finds its bias in the operating point; the ring starts from its parked node.
.ic v(out)=0

* The 40th edge comes within 25 ns down to 1.6 GHz, below every trial at the core's corners.
.save v(out) v(VDD)
.tran 10p 25n 0 200p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_first when v(out)=$&half rise=10
meas tran t_last when v(out)=$&half rise=40
let f_ghz = 30 / (t_last - t_first) / 1e9
echo "f_ghz = $&f_ghz"
.endc
.end
