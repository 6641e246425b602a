veecal core and output path at one band, bias from its operating point
.include benches/core_stimulus.sp

* With the bypass closed the ring's start reads f 0.6% high at 8 ns and 0.1% at 28 ns (tt, code 29).
* A window from 12 to 24 ns reads 0.21% high, as close as 8 to 30 ns did, for four fifths of the time.
.save v(CLK_OUT) v(DIV_OUT)
.tran 10p 24n 12n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(div_out)
.endc
.end
