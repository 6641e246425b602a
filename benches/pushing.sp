veecal supply pushing of the core and output path at band 32, 0.9 V tuning
.param code=32 vtune=0.9 supply_step=0
.include benches/core_stimulus.sp

* Only the macro's supply moves; IBIAS and VTUNE come from the bench supply. The ring's start is not the
* same at both supplies, so the window waits for it as the core trials do (12 to 24 ns read 0.723 GHz/V at
* tt against 0.719 from 30 to 40 ns).
.save v(CLK_OUT) v(VDD)
.tran 10p 24n 12n 200p

.control
set num_threads=1
alterparam supply_step = 0.05
reset
run
let half = v(vdd)[0] / 2
meas tran t_first when v(clk_out)=$&half rise=1
meas tran t_last when v(clk_out)=$&half rise=21
let f_high_supply_ghz = 20 / (t_last - t_first) / 1e9
echo "f_high_supply_ghz = $&f_high_supply_ghz"
set f_high_supply = $&f_high_supply_ghz

* Each run starts a new plot, so the first figure is carried in a variable. A failed measure keeps its
* old value, so the second run measures under new names.
alterparam supply_step = -0.05
reset
run
let half = v(vdd)[0] / 2
meas tran t_first_low when v(clk_out)=$&half rise=1
meas tran t_last_low when v(clk_out)=$&half rise=21
let f_low_supply_ghz = 20 / (t_last_low - t_first_low) / 1e9

let ghz_per_v = abs($f_high_supply - f_low_supply_ghz) / 0.1
echo "f_low_supply_ghz = $&f_low_supply_ghz"
echo "ghz_per_v = $&ghz_per_v"
.endc
.end
