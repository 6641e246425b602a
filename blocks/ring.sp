.subckt ring vdd vss pcoarse ncoarse pfine nfine sleep sleep_b out

* SLEEP SWITCHES
XMhead rail_p sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 20 mV at 1.5 mA peak, ss_cold
XMfoot rail_n sleep_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMpark out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 1
* Starving drains are shared in pairs to keep charge on sp and sn small, because that
* charge reaches the output regardless of the starving current and flattens f against I.
XMpc1a sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58   $ 10 units, 5 times the coarse master
XMpc1b sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1c sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1d sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1e sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1f sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1g sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1h sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1i sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc1j sp1 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf1a sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58   $ 6 units, 6 times the fine master
XMpf1b sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf1c sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf1d sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf1e sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf1f sp1 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMp1 n1 out sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ LVT so the ss_cold stack still leaves the starving devices saturated
XMn1 n1 out sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ narrower than the PMOS, less gate load and the same corner spread
XMnc1a sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1b sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1c sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1d sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1e sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1f sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1g sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1h sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1i sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc1j sn1 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1a sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1b sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1c sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1d sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1e sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf1f sn1 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08

* STAGE 2
XMpc2a sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2b sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2c sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2d sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2e sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2f sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2g sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2h sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2i sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc2j sp2 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2a sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2b sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2c sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2d sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2e sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf2f sp2 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMp2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc2a sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2b sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2c sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2d sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2e sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2f sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2g sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2h sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2i sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc2j sn2 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2a sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2b sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2c sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2d sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2e sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf2f sn2 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08

* STAGE 3
XMpc3a sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3b sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3c sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3d sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3e sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3f sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3g sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3h sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3i sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpc3j sp3 pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3a sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3b sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3c sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3d sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3e sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMpf3f sp3 pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMp3 out n2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn3 out n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc3a sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3b sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3c sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3d sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3e sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3f sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3g sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3h sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3i sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnc3j sn3 ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3a sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3b sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3c sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3d sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3e sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08
XMnf3f sn3 nfine rail_n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.1087 as=0.2175 pd=1.04 ps=2.08

* DUMMY LOADS
* Copies of the buffer input inverter on n1 and n2, on their own switched rail like the buffer.
XMdhead rail_d sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1 dummy1 n1 rail_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn1 dummy1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdp2 dummy2 n2 rail_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2 dummy2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
Cw_n1 n1 vss 1.5f          $ ring nodes are short, 15 um
Cw_n2 n2 vss 1.5f
Cw_out out vss 1.5f
Cw_sp1 sp1 vss 1f
Cw_sp2 sp2 vss 1f
Cw_sp3 sp3 vss 1f
Cw_sn1 sn1 vss 1f
Cw_sn2 sn2 vss 1f
Cw_sn3 sn3 vss 1f
Cw_rail_p rail_p vss 3f    $ rails and bias lines run the length of the ring
Cw_rail_n rail_n vss 3f
Cw_rail_d rail_d vss 1f
Cw_dummy1 dummy1 vss 2f    $ stands in for the buffer second stage
Cw_dummy2 dummy2 vss 2f
Cw_pcoarse pcoarse vss 3f
Cw_ncoarse ncoarse vss 3f
Cw_pfine pfine vss 3f
Cw_nfine nfine vss 3f
.ends
