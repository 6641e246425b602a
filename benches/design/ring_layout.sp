ring frequency at one coarse current and 0.9 V tuning, for the schematic and the extracted ring
.include blocks/vtoi.sp
.include blocks/ring.sp
.param icoarse=22u vtune=0.9

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vring ring_vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}

* COARSE MASTERS
* Two master units of the first cut, fed by an ideal current. The bench compares the schematic ring
* with the extracted one at the same current, so the mirror ratio only sets that current.
XMmaster_a pcoarse pcoarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmaster_b pcoarse pcoarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Icoarse pcoarse 0 {icoarse}
XMcopy_a ncoarse pcoarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcopy_b ncoarse pcoarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMndiode_a ncoarse ncoarse 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMndiode_b ncoarse ncoarse 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* VTUNE SOURCE
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 2k
Ctune vtune 0 5p

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xring ring_vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* BUFFER INPUT STAGE
XMbn buf out 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbp buf out vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Cbuf buf 0 10f

.control
set num_threads=1
save v(out) i(vring)
tran 1p 22n 0 10p
meas tran t_start when v(out)=0.9 rise=1 td=8n
meas tran t_stop when v(out)=0.9 rise=11 td=8n
meas tran i_avg avg i(vring) from=$&t_start to=$&t_stop
let f_ghz = 10/(t_stop-t_start)/1e9
let ring_ma = -i_avg*1e3
echo "f_ghz = $&f_ghz"
echo "ring_ma = $&ring_ma"
.endc
.end
