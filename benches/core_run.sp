veecal core and output path at one band, bias from its operating point
.include benches/core_stimulus.sp

.save v(CLK_OUT) v(DIV_OUT)
.tran 10p 30n 8n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(div_out)
.endc
.end
