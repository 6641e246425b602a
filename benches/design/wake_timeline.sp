wake timeline of the core from the parked state at code 0
.param code=0 vtune=0.9
.param t_release=3n
.csparam t_release={t_release}
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* POWER-DOWN PATH
* PD reaches the analog through the same kit cells as in the logic. The run starts asleep, so its
* operating point is the parked state.
Vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 200p} 0)
Rpd pd_src pd 50
Xsleep_driver pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_8
Xsleep_b_driver pd 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_8
Cw_sleep sleep 0 31f
Cw_sleep_b sleep_b 0 31f

* BYPASS AND CODE
* The bypass stays closed through the whole run, as it does for 4.5 to 6 REF cycles after release.
Vbypass bypass_src 0 {vdd}
Vbypass_b bypass_b_src 0 0
Rbypass bypass_src bypass 200
Rbypass_b bypass_b_src bypass_b 200
Xcode d0 d1 d2 d3 d4 d5 band_source
Cw_d0 d0 0 8f
Cw_d1 d1 0 8f
Cw_d2 d2 0 8f
Cw_d3 d3 0 8f
Cw_d4 d4 0 8f
Cw_d5 d5 0 8f

* BIAS AND TUNING SOURCES
Xibias bench ibias_out ibias_source
Vpin ibias_out ibias 0
Xvtune vtune vtune_source

* CORE
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Xring vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* BUFFER INPUT STAGE
XMload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_p load out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_out out 0 1f
Cw_load load 0 2f

* COARSE CURRENT PROBES
* One ring starving unit on each filtered line reads the current that the ring's own units copy.
* The probes have their own supply, so i(vdd) is the core's own current.
XMprobe_p probe_p pcoarse probe_supply probe_supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe_supply probe_supply 0 {vdd}
Vprobe_p probe_p 0 {vdd - 0.4}
XMprobe_n probe_n ncoarse 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe_n probe_n 0 0.4

.control
set num_threads=1
save v(vdd) i(vdd) v(out) v(ibias) v(xdac.ref_gate) v(xdac.master) v(pcoarse) v(xdac.ndiode) v(ncoarse) i(vpin) i(vprobe_p) i(vprobe_n) @m.xdac.xmbase00.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmmaster0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id]
tran 5p 300n 0 10p

* AWAKE VALUES
* Everything has settled by 230 ns with the bypass closed, so the last 70 ns give the awake values.
let pin = i(vpin)
let unit = @m.xdac.xmbase00.msky130_fd_pr__nfet_01v8[id]
let master = @m.xdac.xmmaster0.msky130_fd_pr__pfet_01v8_lvt[id]
let pcoarse_i = i(vprobe_p)
let ndiode = @m.xdac.xmndiode0.msky130_fd_pr__nfet_01v8[id]
let ncoarse_i = -i(vprobe_n)
meas tran pin_awake avg pin from=230n to=300n
meas tran unit_awake avg unit from=230n to=300n
meas tran master_awake avg master from=230n to=300n
meas tran pcoarse_awake avg pcoarse_i from=230n to=300n
meas tran ndiode_awake avg ndiode from=230n to=300n
meas tran ncoarse_awake avg ncoarse_i from=230n to=300n
meas tran pin_v avg v(ibias) from=230n to=300n
meas tran line_v avg v(xdac.ref_gate) from=230n to=300n
meas tran supply avg i(vdd) from=230n to=300n
meas tran asleep avg i(vdd) from=1n to=3n

* LAST EXIT FROM THE 0.5% BAND
let pin_err = abs(pin / pin_awake - 1)
let unit_err = abs(unit / unit_awake - 1)
let master_err = abs(master / master_awake - 1)
let pcoarse_err = abs(pcoarse_i / pcoarse_awake - 1)
let ndiode_err = abs(ndiode / ndiode_awake - 1)
let ncoarse_err = abs(ncoarse_i / ncoarse_awake - 1)
meas tran pin_last when pin_err=0.005 cross=last
meas tran unit_last when unit_err=0.005 cross=last
meas tran master_last when master_err=0.005 cross=last
meas tran pcoarse_last when pcoarse_err=0.005 cross=last
meas tran ndiode_last when ndiode_err=0.005 cross=last
meas tran ncoarse_last when ncoarse_err=0.005 cross=last
let ibias_ns = (pin_last - t_release) * 1e9
let line_ns = (unit_last - t_release) * 1e9
let master_ns = (master_last - t_release) * 1e9
let pcoarse_ns = (pcoarse_last - t_release) * 1e9
let ndiode_ns = (ndiode_last - t_release) * 1e9
let ncoarse_ns = (ncoarse_last - t_release) * 1e9
let coarse_ns = max(pcoarse_ns, ncoarse_ns)

* FREQUENCY
* Four-period windows from release; the last window outside 0.5% of the awake value sets f_ns.
let half = v(vdd)[0] / 2
meas tran awake_a when v(out)=$&half rise=1 td=230n
meas tran awake_b when v(out)=$&half rise=41 td=230n
let f_awake = 40 / (awake_b - awake_a)
let f_ns = 0
let k = 1
let window_end = 0
while window_end < 230n
  meas tran edge_a when v(out)=$&half rise=$&k td=$&t_release
  let k_end = k + 4
  meas tran edge_b when v(out)=$&half rise=$&k_end td=$&t_release
  let window_end = edge_b
  if abs(4 / (edge_b - edge_a) / f_awake - 1) > 0.005
    let f_ns = (edge_b - t_release) * 1e9
  end
  let k = k_end
end
let f_ghz = f_awake / 1e9
let pin_ua = pin_awake * 1e6
let idd_ua = -supply * 1e6
let idd_sleep_na = -asleep * 1e9
let unit_ua = unit_awake * 1e6
let master_unit_ua = master_awake * 1e6
let ndiode_unit_ua = ndiode_awake * 1e6
echo "ibias_ns = $&ibias_ns"
echo "line_ns = $&line_ns"
echo "master_ns = $&master_ns"
echo "pcoarse_ns = $&pcoarse_ns"
echo "ndiode_ns = $&ndiode_ns"
echo "ncoarse_ns = $&ncoarse_ns"
echo "coarse_ns = $&coarse_ns"
echo "f_ns = $&f_ns"
echo "f_ghz = $&f_ghz"
echo "pin_ua = $&pin_ua"
echo "unit_ua = $&unit_ua"
echo "master_unit_ua = $&master_unit_ua"
echo "ndiode_unit_ua = $&ndiode_unit_ua"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_na = $&idd_sleep_na"
echo "pin_v = $&pin_v"
echo "line_v = $&line_v"
.endc
.end
