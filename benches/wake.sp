veecal wake-up after 2 us of sleep with REF running, and after a sleep of unlimited length
.param code=40 vtune=0.9
.param t_sleep=120n t_wake=2120n
.param first_wake=1 t_ref=10n
.include benches/wake_stimulus.sp

* PD
* With first_wake = 1 the operating point is taken awake, the band is loaded at 3 ns and the macro sleeps
* from t_sleep for 2 us. With first_wake = 0 the operating point is taken asleep, which puts the held
* lines at their leakage equilibrium, and the macro sleeps until t_wake. The release times are those of
* the post script.
Vpd pd 0 pwl(0 {vdd * (1 - first_wake)} {t_sleep} {vdd * (1 - first_wake)} {t_sleep + 0.2n} {vdd}
+ {t_wake} {vdd} {t_wake + 0.2n} 0)

.save v(CLK_OUT) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AFTER 2 US, REF RUNNING
* Steps may grow to 1 ns in sleep. While the ring runs, its edges keep them short.
tran 10p 2420n 0 1n
wrdata wave_short.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)

* AFTER AN UNLIMITED SLEEP, REF RESTARTED 40 NS BEFORE THE RELEASE
alterparam first_wake = 0
alterparam t_sleep = 50n
alterparam t_ref = 60n
alterparam t_wake = 100n
reset
tran 10p 400n 0 200p
wrdata wave_long.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
