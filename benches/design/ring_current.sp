ring frequency against starving current at 0.9 V tuning, coarse masters fed from a current
.include blocks/vtoi.sp
.include blocks/ring.sp
.param imaster=60u

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vring ring_vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}

* COARSE MASTERS
* A copy of the coarse master section of band_dac, fed by a current in place of the DAC units.
XMhead_m master_src sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead_c copy_src sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmaster0 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster1 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster2 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster3 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster4 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster5 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster6 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmaster7 pcoarse pcoarse master_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy0 ncoarse pcoarse copy_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy1 ncoarse pcoarse copy_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy2 ncoarse pcoarse copy_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy3 ncoarse pcoarse copy_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndiode0 ncoarse ncoarse ndiode_foot 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndiode1 ncoarse ncoarse ndiode_foot 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndiode2 ncoarse ncoarse ndiode_foot 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndiode3 ncoarse ncoarse ndiode_foot 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndiode_foot ndiode_foot sleep_b 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE CURRENT PROBES
* One ring coarse and one ring fine unit held at 0.9 V drain.
XMprobe_c probe_c pcoarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMprobe_f probe_f pfine vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Imaster pcoarse 0 {imaster}

* VTUNE SOURCE
Vtune vtune_src 0 0.9
Rtune vtune_src vtune 2k
Ctune vtune 0 5p

* STAGE CURRENT PROBES
* One ring coarse and one ring fine unit held at 0.9 V drain.
Vprobe_c probe_c 0 0.9
Vprobe_f probe_f 0 0.9

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xring ring_vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* BUFFER INPUT STAGE
XMbn buf out 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbp buf out vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Cbuf buf 0 10f

.ic v(xring.n1)=0

.control
set num_threads=1
save v(out) v(xring.n1) v(xring.xstage1.sp) v(xring.xstage1.sn) i(vring) i(vprobe_c) i(vprobe_f)

* Band DAC and ring: units under code 0, DAC unit current, ring units a stage per probe unit
let base_units = 31
let unit_ua = 20/34
let coarse_units = 8
let fine_units = 1

* Codes beyond 0 and 63 extend the curve. Codes 32 and 63 give k.
compose codes values -20 0 16 32 48 63 90
let f_at = vector(7)
let i_at = vector(7)
let index = 0
while index < 7
  let code = codes[index]
  let master_ua = (base_units + code) * unit_ua
  let master_a = master_ua * 1e-6
  alterparam imaster = $&master_a
  reset
  tran 1p 16n 0 10p

  * A failed measure keeps its old value, so preset them and a dead point prints f near zero.
  let t_start = 0
  let t_stop = 1
  let v_high = 0
  let v_low = 0
  let sp_high = 0
  let sp_low = 0
  let sn_high = 0
  let sn_low = 0
  meas tran t_start when v(out)=0.9 rise=1 td=4n
  meas tran t_stop when v(out)=0.9 rise=11 td=4n
  meas tran v_high max v(xring.n1) from=$&t_start to=$&t_stop
  meas tran v_low min v(xring.n1) from=$&t_start to=$&t_stop
  meas tran sp_high max v(xring.xstage1.sp) from=$&t_start to=$&t_stop
  meas tran sp_low min v(xring.xstage1.sp) from=$&t_start to=$&t_stop
  meas tran sn_high max v(xring.xstage1.sn) from=$&t_start to=$&t_stop
  meas tran sn_low min v(xring.xstage1.sn) from=$&t_start to=$&t_stop
  meas tran i_ring avg i(vring) from=$&t_start to=$&t_stop
  meas tran i_coarse find i(vprobe_c) at=$&t_stop
  meas tran i_fine find i(vprobe_f) at=$&t_stop
  let f_ghz = 10/(t_stop-t_start)/1e9
  let swing_v = v_high - v_low
  let coarse_ua = i_coarse*coarse_units*1e6
  let fine_ua = i_fine*fine_units*1e6
  let stage_ua = coarse_ua + fine_ua
  let fine_share_pct = 100*fine_ua/stage_ua
  let ring_ma = -i_ring*1e3
  let f_at[index] = f_ghz
  let i_at[index] = stage_ua
  echo "code_$&index = $&code"
  echo "master_ua_$&index = $&master_ua"
  echo "stage_ua_$&index = $&stage_ua"
  echo "fine_share_pct_$&index = $&fine_share_pct"
  echo "f_ghz_$&index = $&f_ghz"
  echo "swing_v_$&index = $&swing_v"
  echo "sp_low_v_$&index = $&sp_low"
  echo "sp_high_v_$&index = $&sp_high"
  echo "sn_low_v_$&index = $&sn_low"
  echo "sn_high_v_$&index = $&sn_high"
  echo "ring_ma_$&index = $&ring_ma"
  destroy all
  let index = index + 1
end

* Exponent k in f ~ I^k from code 32 to code 63, against the DAC current and the stage current
let k_dac = ln(f_at[5]/f_at[3])/ln((base_units + 63)/(base_units + 32))
let k_stage = ln(f_at[5]/f_at[3])/ln(i_at[5]/i_at[3])
echo "k_dac = $&k_dac"
echo "k_stage = $&k_stage"

* Stage current for 2.44 GHz, interpolated on log scales between the two points around it
let stage_ua_at_target = 0
let index = 0
while index < 6
  let f_low = f_at[index]
  let f_high = f_at[index + 1]
  if (f_low <= 2.44) & (f_high > 2.44)
    let fraction = ln(2.44/f_low)/ln(f_high/f_low)
    let stage_ua_at_target = exp(ln(i_at[index]) + fraction*ln(i_at[index + 1]/i_at[index]))
  end
  let index = index + 1
end
echo "stage_ua_at_target = $&stage_ua_at_target"
.endc
.end
