* BENCH SOURCES AND LOADS

* Bias block stand-in: a 20 uA PMOS mirror with about 0.9 MOhm output resistance at 0.4 V, so the pin has
* real compliance and rises towards the supply when the macro opens its IBIAS path.
.subckt ibias_source supply pin
Iref gate 0 20u
XMD gate gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO pin gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpin pin 0 0.5p
.ends

* Loop filter stand-in
.subckt vtune_source pin
Vtune source 0 {vtune}
Rout source pin 2k
Cpin pin 0 5p
.ends

* 32 MHz reference, 200 ps edges through 50 Ohm; ref_on = 0 stops it. Stopped, its first edge lies a
* second away, so that a pulse of no height puts no time-step breakpoints into the run: at four a period
* they restarted the steps of a sleep case 384 times in 3 us.
.subckt ref_source pin
Vref source 0 pulse(0 {vdd * ref_on} {2.5n + (1 - ref_on)} 200p 200p 15.425n 31.25n)
Rout source pin 50
.ends

* Band code on BAND_IN from the parameter code
.subckt band_source b0 b1 b2 b3 b4 b5
V0 s0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
V1 s1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
V2 s2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
V3 s3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
V4 s4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
V5 s5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
R0 s0 b0 50
R1 s1 b1 50
R2 s2 b2 50
R3 s3 b3 50
R4 s4 b4 50
R5 s5 b5 50
.ends

* Synthesizer input stand-ins
.subckt clk_load pin supply
Xinv pin 0 0 supply supply open sky130_fd_sc_hd__inv_4
Cwire pin 0 20f
.ends

.subckt div_load pin supply
Xbuf pin 0 0 supply supply open sky130_fd_sc_hd__buf_2
Cwire pin 0 10f
.ends
