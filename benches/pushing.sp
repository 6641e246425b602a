veecal supply pushing at band 32 and 0.9 V tuning
.include benches/core_stimulus.sp

.save v(CLK_OUT) v(DIV_OUT)
.tran 10p 60n 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam supply_step = 0.05
reset
run
wrdata wave_high.txt v(clk_out) v(div_out)
alterparam supply_step = -0.05
reset
run
wrdata wave_low.txt v(clk_out) v(div_out)
.endc
.end
