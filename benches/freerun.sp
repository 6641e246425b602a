veecal core and output path free running at band 32, 0.9 V tuning
.param code=32 vtune=0.9 supply_step=0
.include benches/core_stimulus.sp

* The ring's start reads f 0.6% high at 8 ns and 0.1% at 28 ns with the bypass closed, so the window
* starts at 24 ns.
.save v(CLK_OUT) v(VDD)
.tran 10p 40n 24n 200p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_first when v(clk_out)=$&half rise=1
meas tran t_last when v(clk_out)=$&half rise=31
let f_ghz = 30 / (t_last - t_first) / 1e9
echo "f_ghz = $&f_ghz"
.endc
.end
