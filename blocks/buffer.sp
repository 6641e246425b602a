.subckt buffer vdd vss in sleep sleep_b clk_out div_in

* RAIL SWITCH
XMhead vbuf sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 35 mV mean drop at ss_cold, HVT gives about 5 kOhm um there
XMdecap vss vbuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ about 140 fF, supplies the CLK_OUT edge charge

* FIRST STAGE
* The ring swings from about 0.1 V to 1.3 V, so this stage switches at about 0.72 V (0.708 to 0.722 V at
* tt, ss_hot and ff_hot). At 0.88 V the high part of the swing at ff_hot was too short to toggle the chain.
XMn1 a1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ low threshold and wide for the low switching point, the ring copies it as dummy load
XMp1 a1 in vbuf vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ half the NMOS, enough to lift a1 at ss, the ring copies it as dummy load

* COMMON STAGE
XMn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ fanout 2 on the first stage
XMp2 a2 a1 vbuf vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ p/n 2, rise and fall within 10% at tt

* CLOCK BRANCH
XMn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ fanout 2
XMp3 a3 a2 vbuf vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ p/n 2
XMn4 clk_out a3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ about 45 fF with inv_4, 20 fF and wire, fanout 2.2
XMp4 clk_out a3 vbuf vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ p/n 2

* DIVIDER BRANCH
XMn5 a5 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ kept small to spare the common stage
XMp5 a5 a2 vbuf vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ p/n 2
XMn6 div_in a5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ prescaler clock is about 8 fF
XMp6 div_in a5 vbuf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ p/n 2

* OUTPUT CLAMP
XMclamp clk_out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ only has to beat header leakage

* WIRING
Cw_vbuf vbuf vss 3f   $ rail strap along the chain
Cw_a1 a1 vss 0.5f
Cw_a2 a2 vss 1f
Cw_a3 a3 vss 1f
Cw_a5 a5 vss 0.5f
Cw_clk_out clk_out vss 3f   $ route to the macro pin
Cw_div_in div_in vss 2f   $ run across to the prescaler

.ends
