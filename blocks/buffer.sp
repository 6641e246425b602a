.subckt buffer vdd vss in sleep sleep_b clk_out div_in
* The self-bias loop of the first stage is split into parts, so that the stability bench can break it at
* the feedback resistor with these same devices.
Xrail vdd vss vbuf sleep buffer_rail
Xinput vdd vss in coupled a1 sleep buffer_input
Xfeedback vdd vss a1 coupled sleep sleep_b buffer_feedback
Xchain vdd vss vbuf a1 sleep clk_out div_in buffer_chain
.ends

.subckt buffer_rail vdd vss vbuf sleep

* RAIL SWITCH
XMhead vbuf sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 35 mV mean drop at ss_cold, HVT gives about 5 kOhm um there
XMdecap vss vbuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ about 140 fF, supplies the CLK_OUT edge charge

* WIRING
Cw_vbuf vbuf vss 3f   $ rail strap along the chain

.ends

.subckt buffer_input vdd vss in coupled a1 sleep

* INPUT COUPLING
* The ring's swing and its centre move with the current and the corner, so n3 is coupled through a
* capacitor and the first inverter biases itself at its own switching point through Rfb.
XCin in coupled sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3   $ about 60 fF against 3.9 fF on the coupled node, so 94% of the swing reaches the gates
XMpark coupled sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the input low in sleep, next to where the bias settles once the ring runs

* FIRST STAGE
* The bias settles where the mean of a1 equals the mean of the input, so a switching point below half
* the rail lowers a1's duty cycle and makes up for the later stages, which shorten CLK_OUT's high time.
* The stage runs from vdd, not from vbuf. On the switched rail the chain's crowbar current through the
* header moved XMp1's source, a positive loop that beat the bias loop at tt and ff_hot, so with the ring
* at rest the buffer oscillated by itself near 130 MHz. The parked input turns XMn1 off in sleep, which
* leaves about 4 nA of leakage at ff_hot.
XMn1 a1 coupled vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ n3 sees 3.65 fF against the dummies' 3.06 fF, 0.42 um lost CLK_OUT above 3.5 GHz at tt
XMp1 a1 coupled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ p/n 2, switches near 0.8 V at tt

* WIRING
Cw_coupled coupled vss 1f   $ bottom plate of XCin and the strap to the gates
Cw_a1 a1 vss 0.5f

.ends

.subckt buffer_feedback vdd vss a1 coupled sleep sleep_b

* FEEDBACK SWITCH
* The feedback opens in sleep. a1 sits at vdd there, and through Rfb the parked input would draw about
* 6 uA.
XMfb_n a1 sleep_b feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a few kOhm against Rfb
XMfb_p a1 sleep feedback vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FEEDBACK RESISTOR
* Rfb is drawn as two legs joined by a strap, so only the near leg's end capacitance loads the coupled
* node. A single 38 um leg put another 0.2 fF on n3.
XRfb_far feedback rfb_middle vss sky130_fd_pr__res_xhigh_po_0p35 l=19   $ 140 kOhm each, 280 kOhm and 18 ns with XCin, 20 periods of the slowest ring
XRfb_near rfb_middle coupled vss sky130_fd_pr__res_xhigh_po_0p35 l=19

* WIRING
Cw_rfb_middle rfb_middle vss 0.3f

.ends

.subckt buffer_chain vdd vss vbuf a1 sleep clk_out div_in

* COMMON STAGE
* At the top of the range a1 no longer swings rail to rail. The LVT NMOS puts this stage's switching
* point on a1's mean, which the bias loop holds at the first stage's own, so the partial swing still
* crosses it in both directions.
XMn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ fanout 2 on the first stage
XMp2 a2 a1 vbuf vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ p/n 2

* CLOCK BRANCH
XMn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ fanout 2
XMp3 a3 a2 vbuf vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ p/n 2
XMn4 clk_out a3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ about 45 fF with inv_4, 20 fF and wire, fanout 2.2
XMp4 clk_out a3 vbuf vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ p/n 2

* DIVIDER BRANCH
XMn5 a5 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ kept small to spare the common stage
XMp5 a5 a2 vbuf vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ p/n 2
XMn6 div_in a5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ prescaler clock is about 8 fF
XMp6 div_in a5 vbuf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ p/n 2

* OUTPUT CLAMP
XMclamp clk_out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ only has to beat header leakage

* WIRING
Cw_a2 a2 vss 1f
Cw_a3 a3 vss 1f
Cw_a5 a5 vss 0.5f
Cw_clk_out clk_out vss 3f   $ route to the macro pin
Cw_div_in div_in vss 2f   $ run across to the prescaler

.ends
