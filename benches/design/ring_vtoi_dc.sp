vtoi headroom and gain from a DC sweep of the tuning voltage
.include blocks/vtoi.sp

Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}
Vtune vtune_src 0 0.9
Rtune vtune_src vtune 2k
Ctune vtune 0 5p
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi

.control
set num_threads=1
save v(pfine) v(nfine) @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvtoi.xmpmaster_a.msky130_fd_pr__pfet_01v8_lvt[vgs]
dc Vtune 0.5 1.25 0.05
let margin = @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let current = @m.xvtoi.xmin.msky130_fd_pr__nfet_01v8_lvt[id]
let master_vgs = @m.xvtoi.xmpmaster_a.msky130_fd_pr__pfet_01v8_lvt[vgs]
meas dc sat_margin_v find margin at=1.2
meas dc i_06 find current at=0.6
meas dc i_09 find current at=0.9
meas dc i_12 find current at=1.2
meas dc master_vgs_12_v find master_vgs at=1.2
let i_06_ua = i_06*1e6
let i_09_ua = i_09*1e6
let i_12_ua = i_12*1e6
let gm_ua_per_v = (i_12_ua - i_06_ua)/0.6
print sat_margin_v i_06_ua i_09_ua i_12_ua gm_ua_per_v master_vgs_12_v
.endc
.end
