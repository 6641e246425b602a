ring frequency against coarse current at 0.6, 0.9 and 1.2 V tuning
.include blocks/vtoi.sp
.include blocks/ring.sp
.param icoarse=40u vtune=0.9

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vring ring_vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}

* COARSE MASTERS
* Same masters as band_dac, fed by an ideal current in place of the DAC units.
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

* FINE CURRENT PROBE
* One ring fine unit held at 0.9 V drain, so the fine stage current is six times its current.
XMprobe probe pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vprobe probe 0 0.9

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xring ring_vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* BUFFER INPUT STAGE
XMbn buf out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp buf out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbuf buf 0 10f

.ic v(xring.n1)=0

.control
set num_threads=1
save v(out) i(vring) i(vprobe)
let index = 0
foreach master 36u 42u 50u 58u 68u 80u 92u
 foreach tune 0.6 0.9 1.2
  alterparam icoarse=$master
  alterparam vtune=$tune
  reset
  tran 1p 22n 0 10p

  * A failed measure keeps its old value, so preset them and a dead point prints f near zero.
  let t_start = 0
  let t_stop = 1
  let v_high = 0
  let v_low = 0
  meas tran t_start when v(out)=0.9 rise=1 td=8n
  meas tran t_stop when v(out)=0.9 rise=11 td=8n
  meas tran v_high max v(out) from=14n to=22n
  meas tran v_low min v(out) from=14n to=22n
  meas tran i_avg avg i(vring) from=$&t_start to=$&t_stop
  meas tran i_unit find i(vprobe) at=$&t_stop
  let f_ghz = 10/(t_stop-t_start)/1e9
  let swing_v = v_high - v_low
  let coarse_ua = $master*5e6
  let fine_ua = i_unit*6e6
  let ring_ma = -i_avg*1e3
  echo "coarse_ua_$&index = $&coarse_ua"
  echo "vtune_v_$&index = $tune"
  echo "fine_ua_$&index = $&fine_ua"
  echo "f_ghz_$&index = $&f_ghz"
  echo "swing_v_$&index = $&swing_v"
  echo "ring_ma_$&index = $&ring_ma"
  let index = index + 1
 end
end
.endc
.end
