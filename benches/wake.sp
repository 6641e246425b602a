veecal wake-up from the parked state at code 0
.param code=0 vtune=0.9
.param asleep=1 t_sleep=1n t_wake=60n t_ref=37n
.include benches/wake_stimulus.sp

* PD
* With asleep = 1 the operating point is taken in sleep, which is the parked state that any sleep longer
* than the parking time ends in, and PD falls at t_wake. With asleep = 0 the ring runs from an awake
* operating point and sleeps from t_sleep to t_wake.
Vpd pd 0 pwl(0 {vdd * asleep} {t_sleep} {vdd * asleep} {t_sleep + 0.2n} {vdd} {t_wake} {vdd}
+ {t_wake + 0.2n} 0)

* REF is restarted in sleep and PD falls in its low phase, 23 ns after a rising edge, so the release
* meets no runt edge and the bypass opens at one count of REF edges.
.save v(CLK_OUT) v(DIV_OUT) v(xdut.bypass) i(Vdd) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 300n 0 200p
wrdata wave_parked.txt v(clk_out) v(div_out) v(xdut.bypass) i(vdd) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
