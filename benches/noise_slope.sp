veecal core running at one band and tuning voltage: frequency, stage current and reservoir levels
.include benches/harness.sp
.include blocks/core.sp
* The deck sets code and vtune before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core

* LOAD
* The buffer's first stage, as in the core-alone deck.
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
* The bypass stays closed, so the filtered lines recover from the ring's start within nanoseconds.
* No DC current flows in the filter, so the running levels are those of the filter in.
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0

.ic v(out)=0
.csparam supply_level = {vdd}

.save v(out) v(xcore.xring.xstage1.sp) v(xcore.xring.xstage1.sn) v(xcore.xring.xstage2.sp)
+ v(xcore.xring.xstage2.sn) v(xcore.xring.xstage3.sp) v(xcore.xring.xstage3.sn)
+ @m.xcore.xring.xmhead.msky130_fd_pr__pfet_01v8_hvt[id] @m.xcore.xring.xmfoot.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set numdgt=10
tran 10p 30n 0 200p

* WINDOW
* The ring's start reads f 0.6% high over its first 20 cycles. From the 25th to the 65th it reads
* within 0.05% of the 60th to the 100th (tt, code 29).
let half = supply_level / 2
meas tran t_first when v(out)=$&half rise=25
meas tran t_last when v(out)=$&half rise=65
let f_ghz = 40 / (t_last - t_first) / 1e9
print f_ghz

* STAGE CURRENT
* The header and the footer carry the three stages' starving currents and nothing else.
meas tran head_current avg @m.xcore.xring.xmhead.msky130_fd_pr__pfet_01v8_hvt[id] from=t_first to=t_last
meas tran foot_current avg @m.xcore.xring.xmfoot.msky130_fd_pr__nfet_01v8[id] from=t_first to=t_last
let stage_current_ua = (head_current + foot_current) / 6 * 1e6
print stage_current_ua

* RESERVOIR LEVELS
meas tran sp1 avg v(xcore.xring.xstage1.sp) from=t_first to=t_last
meas tran sn1 avg v(xcore.xring.xstage1.sn) from=t_first to=t_last
meas tran sp2 avg v(xcore.xring.xstage2.sp) from=t_first to=t_last
meas tran sn2 avg v(xcore.xring.xstage2.sn) from=t_first to=t_last
meas tran sp3 avg v(xcore.xring.xstage3.sp) from=t_first to=t_last
meas tran sn3 avg v(xcore.xring.xstage3.sn) from=t_first to=t_last
print sp1
print sn1
print sp2
print sn2
print sp3
print sn3
.endc
.end
