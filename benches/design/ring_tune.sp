ring band, step and tuning span from an emulated trim search, coarse masters fed from a current
.include blocks/vtoi.sp
.include blocks/ring.sp
.param imaster=60u vtune=0.9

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
Vtune vtune_src 0 {vtune}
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
save v(out) i(vring) i(vprobe_c) i(vprobe_f)

* Ideal band DAC: units under code 0 and unit current
let base_units = 31
let unit_ua = 20/34
let coarse_units = 8
let fine_units = 1
let target = 2.44

* SWEEP AT 0.9 V
* f rises with the code, so the search ends on the code nearest the target. The sweep brackets it.
compose codes values 0 8 16 24 32 40 48 56 63
let f_at = vector(9)
let index = 0
while index < 9
  let master_a = (base_units + codes[index]) * unit_ua * 1e-6
  alterparam imaster = $&master_a
  alterparam vtune = 0.9
  reset
  tran 1p 12n 0 10p
  let t_start = 0
  let t_stop = 1
  meas tran t_start when v(out)=0.9 rise=1 td=3n
  meas tran t_stop when v(out)=0.9 rise=11 td=3n
  let f_at[index] = 10/(t_stop-t_start)/1e9
  destroy all
  let index = index + 1
end

let estimate = -1
if f_at[0] >= target
  let estimate = 0
end
if f_at[8] < target
  let estimate = 63
end
let index = 0
while index < 8
  if (f_at[index] < target) & (f_at[index + 1] >= target)
    let fraction = ln(target/f_at[index])/ln(f_at[index + 1]/f_at[index])
    let estimate = codes[index] + fraction*(codes[index + 1] - codes[index])
  end
  let index = index + 1
end
let low_code = floor(estimate)
if low_code > 62
  let low_code = 62
end

* NEIGHBOURS AND SPAN
* Codes low_code and low_code + 1 at 0.9 V pick the band; the band is then run at 0.6 and 1.2 V.
compose point_code values 0 1 0 0 0 0
compose point_tune values 0.9 0.9 0.6 0.9 1.2 1.8
let point_f = vector(6)
let point_share = vector(6)
let point_ring = vector(6)
let band = low_code
let index = 0
while index < 6
  let code = low_code + point_code[index]
  if index > 1
    let code = band
  end
  if index = 5
    let code = 63
  end
  let master_a = (base_units + code) * unit_ua * 1e-6
  let tune = point_tune[index]
  alterparam imaster = $&master_a
  alterparam vtune = $&tune
  reset
  tran 1p 12n 0 10p
  let t_start = 0
  let t_stop = 1
  meas tran t_start when v(out)=0.9 rise=1 td=3n
  meas tran t_stop when v(out)=0.9 rise=11 td=3n
  meas tran i_ring avg i(vring) from=$&t_start to=$&t_stop
  meas tran i_coarse find i(vprobe_c) at=$&t_stop
  meas tran i_fine find i(vprobe_f) at=$&t_stop
  let point_f[index] = 10/(t_stop-t_start)/1e9
  let point_share[index] = 100*i_fine*fine_units/(i_fine*fine_units + i_coarse*coarse_units)
  let point_ring[index] = -i_ring*1e3
  if index = 1
    if abs(point_f[1] - target) < abs(point_f[0] - target)
      let band = low_code + 1
    end
  end
  destroy all
  let index = index + 1
end

let f_low_code = point_f[0]
let f_high_code = point_f[1]
let step_pct = 100*(f_high_code/f_low_code - 1)
let f_06_ghz = point_f[2]
let f_09_ghz = point_f[3]
let f_12_ghz = point_f[4]
let span_low_pct = 100*(1 - f_06_ghz/f_09_ghz)
let span_high_pct = 100*(f_12_ghz/f_09_ghz - 1)
let fine_share_pct = point_share[3]
let ring_ma = point_ring[3]
let f_max_ghz = point_f[5]
echo "band_estimate = $&estimate"
echo "band = $&band"
echo "step_pct = $&step_pct"
echo "f_06_ghz = $&f_06_ghz"
echo "f_09_ghz = $&f_09_ghz"
echo "f_12_ghz = $&f_12_ghz"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "fine_share_pct = $&fine_share_pct"
echo "ring_ma = $&ring_ma"
echo "f_code63_tune18_ghz = $&f_max_ghz"
.endc
.end
