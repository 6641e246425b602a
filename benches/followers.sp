veecal bias followers, closed-loop response from their diode nodes
.param code=32 vtune=0.9 supply_step=0
.include benches/core_stimulus.sp

* AC DRIVE
* A small current on IBIAS moves the reference diode, so the gate line follower sees it at its input,
* and through the DAC and the masters the ncoarse follower sees it at ndiode.
Iac 0 IBIAS dc 0 ac 100n

.control
set num_threads=1

* BYPASS OPEN, AS IN NORMAL RUNNING
ac dec 40 10k 10g
let gate_line = db(v(xcore.xband_dac_ref_gate) / v(ibias))
let ncoarse_line = db(v(xcore.xband_dac_ndrive) / v(xcore.xband_dac_ndiode))
meas ac gate_peak max gate_line
meas ac ncoarse_peak max ncoarse_line
meas ac gate_bw_open when gate_line=-3 fall=1
meas ac ncoarse_bw_open when ncoarse_line=-3 fall=1
let gate_rise = gate_peak - gate_line[0]
let ncoarse_rise = ncoarse_peak - ncoarse_line[0]
let worst_rise = max(gate_rise, ncoarse_rise)
let least_bw = min(gate_bw_open, ncoarse_bw_open)
set open_rise = $&worst_rise
set open_bw = $&least_bw
echo "gate_peaking_open_db = $&gate_rise"
echo "ncoarse_peaking_open_db = $&ncoarse_rise"

* BYPASS CLOSED, AS IN A WAKE OR A SEARCH STEP
op
let supply = v(vdd)
alter vbypass dc = $&supply
alter vbypass_b dc = 0
ac dec 40 10k 10g
let gate_line = db(v(xcore.xband_dac_ref_gate) / v(ibias))
let ncoarse_line = db(v(xcore.xband_dac_ndrive) / v(xcore.xband_dac_ndiode))
meas ac gate_peak max gate_line
meas ac ncoarse_peak max ncoarse_line
meas ac gate_bw_closed when gate_line=-3 fall=1
meas ac ncoarse_bw_closed when ncoarse_line=-3 fall=1
let gate_rise = gate_peak - gate_line[0]
let ncoarse_rise = ncoarse_peak - ncoarse_line[0]
echo "gate_peaking_closed_db = $&gate_rise"
echo "ncoarse_peaking_closed_db = $&ncoarse_rise"

* WORST CASE
* Peaking is read above the low-frequency gain, so a follower without any reads 0 dB.
let peaking_db = max(max(gate_rise, ncoarse_rise), $open_rise)
let bw_mhz = min(min(gate_bw_closed, ncoarse_bw_closed), $open_bw) / 1e6
echo "follower_peaking_db = $&peaking_db"
echo "follower_bw_mhz = $&bw_mhz"
.endc
.end
