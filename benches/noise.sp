veecal core with its reservoirs held at their running levels: noise of stage 1's starving currents and output
.include benches/harness.sp
.include blocks/core.sp
* The deck sets code, vtune and the reservoir levels sp1 to sn3 before this file is read.
* ngspice 45 runs no .noise with KLU, which the sign-off options choose, so this deck takes Sparse back.
.option sparse

* SUPPLIES
* The input source of .noise must have an AC value; the input-referred noise is not used.
Vdd VDD 0 dc {vdd} ac 1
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
* Filter in, as after DONE
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}

* RESERVOIRS HELD
* At rest the ring would settle at its balance point, with the inverters half on and the reservoirs
* within 0.15 V of the rails, where the starving devices sit in triode (tt, code 29). The reservoirs
* are held instead at the levels that the running ring keeps on them, so the starving devices carry
* their running bias, and each starving side's short-circuit noise current flows into its source.
Vhold_sp1 xcore.xring.xstage1.sp 0 {sp1}
Vhold_sn1 xcore.xring.xstage1.sn 0 {sn1}
Vhold_sp2 xcore.xring.xstage2.sp 0 {sp2}
Vhold_sn2 xcore.xring.xstage2.sn 0 {sn2}
Vhold_sp3 xcore.xring.xstage3.sp 0 {sp3}
Vhold_sn3 xcore.xring.xstage3.sn 0 {sn3}

* EDGE DRIVE
* Stage 1's input (out) is held at one reservoir level and its output (n1) at mid-swing, so one
* inverter device carries the current that drives an edge and its noise flows into Vhold_n1. The
* deck starts with the PMOS driving and turns to the NMOS after the stage-current analyses.
.param gate_level={sn1}
.csparam upper_level = {sp1}
Vhold_out out 0 {gate_level}
Vhold_n1 xcore.xring.n1 0 {(sp1 + sn1) / 2}

* PROBES
* Both starving sides' currents in the stage's direction, and their sum, which gives each noise
* generator's correlation between the two sides.
Hcurrent_p current_p 0 Vhold_sp1 1
Hcurrent_n current_n 0 Vhold_sn1 -1
Hsum_p sum_p 0 Vhold_sp1 1
Hsum_n current_sum sum_p Vhold_sn1 -1
Hedge edge 0 Vhold_n1 1

.control
set num_threads=1
set numdgt=10
set filetype=ascii

* OPERATING POINT
op
let conductance_p_us = 1e6 * (@m.xcore.xring.xstage1.xmpc0.msky130_fd_pr__pfet_01v8_lvt[gds]
+ + @m.xcore.xring.xstage1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xcore.xring.xstage1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[gds]
+ + @m.xcore.xring.xstage1.xmpc3.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xcore.xring.xstage1.xmpc4.msky130_fd_pr__pfet_01v8_lvt[gds]
+ + @m.xcore.xring.xstage1.xmpc5.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xcore.xring.xstage1.xmpc6.msky130_fd_pr__pfet_01v8_lvt[gds]
+ + @m.xcore.xring.xstage1.xmpc7.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xcore.xring.xstage1.xmpf0.msky130_fd_pr__pfet_01v8_lvt[gds])
let conductance_n_us = 1e6 * (@m.xcore.xring.xstage1.xmnc0.msky130_fd_pr__nfet_01v8[gds]
+ + @m.xcore.xring.xstage1.xmnc1.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xring.xstage1.xmnc2.msky130_fd_pr__nfet_01v8[gds]
+ + @m.xcore.xring.xstage1.xmnc3.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xring.xstage1.xmnc4.msky130_fd_pr__nfet_01v8[gds]
+ + @m.xcore.xring.xstage1.xmnc5.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xring.xstage1.xmnc6.msky130_fd_pr__nfet_01v8[gds]
+ + @m.xcore.xring.xstage1.xmnc7.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xring.xstage1.xmnf0.msky130_fd_pr__nfet_01v8[gds])
let drive_current_p_ua = 1e6 * i(vhold_n1)
print conductance_p_us
print conductance_n_us
print drive_current_p_ua

* NOISE AT 1 MHZ
* One point, with every generator's contribution kept (the last argument).
noise v(current_p) Vdd lin 1 1meg 1meg 1
write current_p.raw
noise v(current_n) Vdd lin 1 1meg 1meg 1
write current_n.raw
noise v(current_sum) Vdd lin 1 1meg 1meg 1
write current_sum.raw
noise v(edge) Vdd lin 1 1meg 1meg 1
write edge_p.raw

* NMOS DRIVING
alterparam gate_level = $&upper_level
reset
op
let drive_current_n_ua = -1e6 * i(vhold_n1)
print drive_current_n_ua
noise v(edge) Vdd lin 1 1meg 1meg 1
write edge_n.raw
.endc
.end
