veecal wake-up from 2 us of power-down with REF running
.include benches/whole_stimulus.sp

.save v(CLK_OUT) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.tran 10p 2490n 195n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
