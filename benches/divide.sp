veecal whole circuit divide ratio at one band and tuning voltage
.param supply_step=0 ref_on=1 pd_at_start=0 t_sleep=1 t_wake=2
.include benches/whole_stimulus.sp

* An edge count needs no settled bias, so the ratio is taken while the bypass still moves the new code
* in. The TSPC stages start from an operating point of their dynamic nodes and may drop an edge in their
* first periods, so the count starts at 50 ns.
.save v(CLK_OUT) v(DIV_OUT)
.tran 10p 110n 50n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(div_out)
.endc
.end
