.subckt ring_stage in out rail_p rail_n vdd vss pcoarse ncoarse pfine nfine

* PMOS STARVING
* Wide and long, so they stay saturated with the 0.2 to 0.4 V that the inverter leaves them at
* 1.71 V, and stiff against the swing of sp. Drains shared in pairs.
XMpc0 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ 8 coarse units, a third of the 24-unit coarse master, about 4 uA/um
XMpc1 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc2 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc3 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc4 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc5 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc6 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpc7 sp pcoarse rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMpf0 sp pfine rail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ one fine unit, a third of the vtoi current

* RESERVOIRS
* The stage runs from the charge on sp and sn. The starving devices refill them at their own
* current, so sp and sn settle where the ring draws exactly that current and f follows it.
XCsp sp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ about 0.17 pF, ten times the node load, 1% ripple
XCsn sn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* INVERTER
XMp out in sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ regular threshold at L 0.15, twice the drive per fF of the LVT at L 0.35
XMn out in sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ rise and fall within 10% at tt

* NMOS STARVING
XMnc0 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ 8 coarse units, a third of the 24-unit NMOS diode
XMnc1 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc2 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc3 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc4 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc5 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc6 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnc7 sn ncoarse rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMnf0 sn nfine rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ one fine unit

.ends

.subckt ring vdd vss pcoarse ncoarse pfine nfine sleep sleep_b out

* SLEEP SWITCHES
XMhead rail_p sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 20 mV at 1.5 mA peak, ss_cold
XMfoot rail_n sleep_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMpark out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGES
Xstage1 out n1 rail_p rail_n vdd vss pcoarse ncoarse pfine nfine ring_stage
Xstage2 n1 n2 rail_p rail_n vdd vss pcoarse ncoarse pfine nfine ring_stage
Xstage3 n2 out rail_p rail_n vdd vss pcoarse ncoarse pfine nfine ring_stage

* DUMMY LOADS
* Copies of the buffer input inverter on n1 and n2, on their own switched rail like the buffer.
XMdhead rail_d sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ only the dummies draw on it, so a small header cuts their leakage in sleep
XMdp1 dummy1 n1 rail_d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ the buffer input stage, so n1 and n2 carry the load that n3 does
XMdn1 dummy1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMdp2 dummy2 n2 rail_d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMdn2 dummy2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

.ends
