veecal wake-up from 2 us of power-down with REF running
.include benches/whole_stimulus.sp
.param code=40 t_sleep=260n t_wake=2260n

.save v(CLK_OUT) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.tran 10p 2400n 170n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
