ring swing into the buffer at band 32, 0.9 V tuning
.param code=32 vtune=0.9 supply_step=0
.include benches/core_stimulus.sp

.save v(n3) v(CLK_OUT) v(xbuffer.a1)
.tran 10p 20n 8n 200p

.control
set num_threads=1
run
meas tran n3_high max v(n3) from=10n to=20n
meas tran n3_low min v(n3) from=10n to=20n
meas tran a1_high max v(xbuffer.a1) from=10n to=20n
meas tran a1_low min v(xbuffer.a1) from=10n to=20n
meas tran clk_high max v(clk_out) from=10n to=20n
meas tran clk_low min v(clk_out) from=10n to=20n
.endc
.end
