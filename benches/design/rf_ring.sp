ring output n3 at the fastest setting, into the buffer
* The core needs the sign-off options (shunts for its operating point), which the other decks here
* run without.
.options method=gear trtol=1 rshunt=1e11
.param code=63 vtune=1.8 supply_step=0
.include benches/core_stimulus.sp

* The ring's start reads f 0.6% high at 8 ns and 0.1% at 28 ns with the bypass closed, so the window
* starts at 24 ns.
.save v(n3) v(CLK_OUT) v(VDD)
.tran 10p 40n 24n 200p

.control
set num_threads=1
run

* LEVELS
meas tran n3_high max v(n3) from=24n to=40n
meas tran n3_low min v(n3) from=24n to=40n
meas tran n3_mean avg v(n3) from=24n to=40n
let n3_swing = n3_high - n3_low
let n3_centre = (n3_high + n3_low) / 2
echo "n3_swing = $&n3_swing"
echo "n3_centre = $&n3_centre"

* FREQUENCY
meas tran t_first when v(n3)=$&n3_centre rise=1
meas tran t_last when v(n3)=$&n3_centre rise=31
let f_ghz = 30 / (t_last - t_first) / 1e9
echo "f_ghz = $&f_ghz"

* EDGES
let low_level = n3_low + 0.2 * n3_swing
let high_level = n3_high - 0.2 * n3_swing
meas tran rise_start when v(n3)=$&low_level rise=10
meas tran rise_end when v(n3)=$&high_level rise=1 td=$&rise_start
meas tran fall_start when v(n3)=$&high_level fall=10
meas tran fall_end when v(n3)=$&low_level fall=1 td=$&fall_start
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* OUTPUT
meas tran clk_high max v(clk_out) from=24n to=40n
meas tran clk_low min v(clk_out) from=24n to=40n
.endc
.end
