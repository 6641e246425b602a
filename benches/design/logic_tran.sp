veecal_logic kit cells: reset, band load awake and in sleep, supply current
* The logic without its search, as the whole-circuit decks hold it: with the search, reset here would
* start a search on a dead DIV_OUT. The sleep bench measures the whole logic's leakage.
.include "blocks/veecal_logic_no_search.sp"

Vdd vdd 0 {vdd}

* SOURCES
.param tref=31.25n
Vref ref_s 0 pulse(0 {vdd} 5n 200p 200p {tref/2-200p} {tref})
Rref ref_s ref 50
Vrst rst_s 0 pwl(0 0 100n 0 100.2n {vdd})
Rrst rst_s rst_n 50
Vpd pd_s 0 pwl(0 0 1100n 0 1100.2n {vdd} 2600n {vdd} 2600.2n 0)
Rpd pd_s pd 50
Vcal cal_s 0 0
Rcal cal_s cal 50
Vload load_s 0 pwl(0 0 450n 0 450.2n {vdd} 550n {vdd} 550.2n 0 1600n 0 1600.2n {vdd} 1700n {vdd} 1700.2n 0)
Rload load_s band_load 50

* Code 45 before the load at 450 ns, then 18 before the load in sleep at 1.6 us
Vb0 b0_s 0 pwl(0 0 400n 0 400.2n {vdd} 1500n {vdd} 1500.2n 0)
Vb1 b1_s 0 pwl(0 0 1500n 0 1500.2n {vdd})
Vb2 b2_s 0 pwl(0 0 400n 0 400.2n {vdd} 1500n {vdd} 1500.2n 0)
Vb3 b3_s 0 pwl(0 0 400n 0 400.2n {vdd} 1500n {vdd} 1500.2n 0)
Vb4 b4_s 0 pwl(0 0 1500n 0 1500.2n {vdd})
Vb5 b5_s 0 pwl(0 0 400n 0 400.2n {vdd} 1500n {vdd} 1500.2n 0)
Rb0 b0_s b0 50
Rb1 b1_s b1 50
Rb2 b2_s b2 50
Rb3 b3_s b3 50
Rb4 b4_s b4 50
Rb5 b5_s b5 50

* DEVICE UNDER TEST
Xdut ref rst_n pd cal b0 b1 b2 b3 b4 b5 band_load 0
+ band0 band1 band2 band3 band4 band5 done fault sleep sleep_b bypass bypass_b
+ dac0 dac1 dac2 dac3 dac4 dac5 vdd 0 veecal_logic

* LOADS
Cl_sleep sleep 0 100f
Cl_sleep_b sleep_b 0 100f
Cl_bypass bypass 0 100f
Cl_bypass_b bypass_b 0 100f
Cl_dac0 dac0 0 50f
Cl_dac1 dac1 0 50f
Cl_dac2 dac2 0 50f
Cl_dac3 dac3 0 50f
Cl_dac4 dac4 0 50f
Cl_dac5 dac5 0 50f
Cl_band0 band0 0 10f
Cl_band1 band1 0 10f
Cl_band2 band2 0 10f
Cl_band3 band3 0 10f
Cl_band4 band4 0 10f
Cl_band5 band5 0 10f
Cl_done done 0 10f
Cl_fault fault 0 10f

.control
set num_threads=1
save v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5)
+ v(bypass) v(bypass_b) v(sleep) v(sleep_b) v(done) v(pd) v(vdd) v(xdut.ref_gated) i(Vdd)
tran 0.5n 3000n

* BAND AND DAC CODES
meas tran supply find v(vdd) at=10n
let tref = 31.25n
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let band_reset = 0
let band_awake = 0
let dac_awake = 0
let band_wake = 0
let dac_wake = 0
let dac_sleep_max = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran b_reset find v(band$bit) at=90n
  meas tran b_awake find v(band$bit) at=1000n
  meas tran d_awake find v(dac$bit) at=1000n
  meas tran b_wake find v(band$bit) at=2950n
  meas tran d_wake find v(dac$bit) at=2950n
  meas tran d_sleep max v(dac$bit) from=1150n to=2550n
  let band_reset = band_reset + weight * (b_reset gt half)
  let band_awake = band_awake + weight * (b_awake gt half)
  let dac_awake = dac_awake + weight * (d_awake gt half)
  let band_wake = band_wake + weight * (b_wake gt half)
  let dac_wake = dac_wake + weight * (d_wake gt half)
  let dac_sleep_max = max(dac_sleep_max, d_sleep)
  let weight = 2 * weight
end

* BYPASS WINDOWS
meas tran reset_bypass_end when v(bypass)=$&half fall=1
meas tran load_bypass_start when v(bypass)=$&half rise=1 td=400n
meas tran load_bypass_end when v(bypass)=$&half fall=1 td=500n
meas tran wake_bypass_start when v(bypass)=$&half rise=1 td=2500n
meas tran wake_bypass_end when v(bypass)=$&half fall=1 td=2605n
meas tran bypass_sleep_max max v(bypass) from=1150n to=2550n
meas tran bypass_b_sleep_min min v(bypass_b) from=1150n to=2550n

* GATED CLOCK AND SLEEP DRIVERS
meas tran ref_gated_sleep_max max v(xdut.ref_gated) from=1150n to=2550n
meas tran sleep_rise trig v(pd) val=$&half rise=1 targ v(sleep) val=$&half rise=1
meas tran sleep_b_fall trig v(pd) val=$&half rise=1 targ v(sleep_b) val=$&half fall=1
meas tran sleep_edge trig v(sleep) val=$&low rise=1 targ v(sleep) val=$&high rise=1
meas tran sleep_b_edge trig v(sleep_b) val=$&high fall=1 targ v(sleep_b) val=$&low fall=1

* SUPPLY CURRENT
meas tran i_awake avg i(Vdd) from=800n to=1050n
meas tran i_sleep avg i(Vdd) from=1800n to=2500n

echo "band_reset = $&band_reset"
echo "band_awake = $&band_awake"
echo "dac_awake = $&dac_awake"
echo "band_wake = $&band_wake"
echo "dac_wake = $&dac_wake"
echo "dac_sleep_max_v = $&dac_sleep_max"
let v1 = (reset_bypass_end - 100n) / tref
echo "reset_bypass_cycles = $&v1"
let v1 = (load_bypass_start - 450n) * 1e9
echo "load_bypass_delay_ns = $&v1"
let v1 = (load_bypass_end - 550n) / tref
echo "load_bypass_cycles = $&v1"
let v1 = (wake_bypass_start - 2600n) * 1e9
echo "wake_bypass_delay_ns = $&v1"
let v1 = (wake_bypass_end - 2600n) / tref
echo "wake_bypass_cycles = $&v1"
echo "bypass_sleep_max_v = $&bypass_sleep_max"
echo "bypass_b_sleep_min_v = $&bypass_b_sleep_min"
echo "ref_gated_sleep_max_v = $&ref_gated_sleep_max"
let v1 = sleep_rise * 1e12
echo "sleep_delay_ps = $&v1"
let v1 = sleep_b_fall * 1e12
echo "sleep_b_delay_ps = $&v1"
let v1 = sleep_edge * 1e12
echo "sleep_edge_ps = $&v1"
let v1 = sleep_b_edge * 1e12
echo "sleep_b_edge_ps = $&v1"
let v1 = -1e6 * i_awake
echo "idd_awake_ua = $&v1"
let v1 = -1e6 * i_sleep
echo "idd_sleep_ua = $&v1"
.endc
.end
