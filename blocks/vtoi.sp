.subckt vtoi vdd vss vtune sleep sleep_b pfine nfine

* CONVERTER
XMin pfine vtune source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2 uA/um, near weak inversion for low Vgs and Vdsat
XRdegen source foot vss sky130_fd_pr__res_high_po w=1 l=22   $ about 7 kOhm, sets the 0.6 to 1.2 V gain at ss_cold
XMfoot foot sleep_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sleep footer, 8 um keeps its drop under 10 mV at 1.2 V tuning

* FINE MASTERS
* Two units each, 1:3 to a ring stage, so the PMOS master stays under 0.95 V at 1.2 V and ss_cold.
XMpmaster_a pfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ fine master, ring unit geometry
XMpmaster_b pfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpcopy_a nfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ copy at the master current, feeds the nfine diode
XMpcopy_b nfine pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnmaster_a nfine nfine nfoot vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ nfine diode, ring NMOS unit geometry
XMnmaster_b nfine nfine nfoot vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMnfoot nfoot sleep_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cuts the copy branch in sleep

* WIRE LOADS
Cw_vtune vtune vss 2f
Cw_source source vss 2f
Cw_foot foot vss 1f
Cw_nfoot nfoot vss 1f
Cw_pfine pfine vss 3f
Cw_nfine nfine vss 3f
.ends
