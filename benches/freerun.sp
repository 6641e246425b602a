veecal whole circuit free running at band 32, 0.9 V tuning
.param code=32 vtune=0.9 supply_step=0 ref_on=1 pd_at_start=0 t_sleep=1 t_wake=2
.include benches/whole_stimulus.sp

* The bypass opens 4 to 6 REF cycles after reset, so the window starts at 195 ns with the filter in.
.save v(CLK_OUT) v(VDD)
.tran 10p 240n 195n 200p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_first when v(clk_out)=$&half rise=1
meas tran t_last when v(clk_out)=$&half rise=81
let f_ghz = 80 / (t_last - t_first) / 1e9
echo "f_ghz = $&f_ghz"
.endc
.end
