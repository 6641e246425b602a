.subckt prescaler vdd vss in sleep sleep_b div_out

* RAIL SWITCH
XMhead vpre sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 20 mV mean drop at ss_cold
XMdecap vss vpre vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 70 fF against the stage 1 edge current

* STAGE 1
XMpd1 s1 q1 vpre vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stage 1 sized to toggle at 4 GHz at ss_cold
XMpa1 x1_1 in s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnd1 x1_1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpb1 x2_1 in vpre vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ precharge, one of four devices on the input clock
XMnx1 x2_1 x1_1 t1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMnb1 t1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMpq1 q1 x2_1 vpre vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ q1 drives stage 2 clock and its own feedback
XMnc1 q1 in u1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock device next to q1 isolates it while the clock is low
XMny1 u1 x2_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* STAGE 2
XMpd2 s2 q2 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ stage 2 runs at half rate, near minimum
XMpa2 x1_2 q1 s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd2 x1_2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb2 x2_2 q1 vpre vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMnx2 x2_2 x1_2 t2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMnb2 t2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpq2 q2 x2_2 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc2 q2 q1 u2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMny2 u2 x2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* STAGE 3
XMpd3 s3 q3 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa3 x1_3 q2 s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd3 x1_3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb3 x2_3 q2 vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ stages 3 and 4 at minimum width
XMnx3 x2_3 x1_3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb3 t3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpq3 q3 x2_3 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc3 q3 q2 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMny3 u3 x2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 4
XMpd4 s4 q4 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa4 x1_4 q3 s4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd4 x1_4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb4 x2_4 q3 vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnx4 x2_4 x1_4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb4 t4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpq4 q4 x2_4 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc4 q4 q3 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMny4 u4 x2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
XMno1 o1 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, q4 is a dynamic node
XMpo1 o1 q4 vpre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMno2 div_out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ about 16 fF with buf_2, 10 fF and the logic input
XMpo2 div_out o1 vpre vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* OUTPUT CLAMP
XMclamp div_out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ only has to beat header leakage

* WIRING
Cw_vpre vpre vss 2f   $ rail strap over four stages
Cw_x1_1 x1_1 vss 0.5f   $ short local wires inside each stage
Cw_x2_1 x2_1 vss 0.5f
Cw_q1 q1 vss 0.5f
Cw_x1_2 x1_2 vss 0.5f
Cw_x2_2 x2_2 vss 0.5f
Cw_q2 q2 vss 0.5f
Cw_x1_3 x1_3 vss 0.5f
Cw_x2_3 x2_3 vss 0.5f
Cw_q3 q3 vss 0.5f
Cw_x1_4 x1_4 vss 0.5f
Cw_x2_4 x2_4 vss 0.5f
Cw_q4 q4 vss 0.5f
Cw_o1 o1 vss 0.5f
Cw_div_out div_out vss 3f   $ route to the macro pin

.ends
