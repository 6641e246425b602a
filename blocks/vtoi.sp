.subckt vtoi vdd vss vtune sleep sleep_b pfine nfine

* CONVERTER
XMin pfine vtune source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2 uA/um, near weak inversion for low Vgs and Vdsat
XRdegen source foot vss sky130_fd_pr__res_high_po w=1 l=22   $ about 7 kOhm, sets the 0.6 to 1.2 V gain at ss_cold
XMfoot foot sleep_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sleep footer, 8 um keeps its drop under 10 mV at 1.2 V tuning

* FINE MASTERS
* Three units against one in each ring stage, so the fine path carries a small share of the ring
* current. The wide master also keeps its |Vgs| low for the input device's headroom at ss_cold.
XMpmaster_a pfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fine master, ring unit geometry
XMpmaster_b pfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpmaster_c pfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpcopy nfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, feeds the nfine diode at the ring fine current
XMnmaster nfine nfine nfoot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nfine diode, ring NMOS unit geometry
XMnfoot nfoot sleep_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cuts the copy branch in sleep

.ends
