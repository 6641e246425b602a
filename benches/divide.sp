veecal whole circuit divide ratio at one band and tuning voltage
.param supply_step=0 ref_on=1 pd_at_start=0 t_sleep=1 t_wake=2
.include blocks/veecal_logic_no_search.sp
.include benches/whole_stimulus.sp
.csparam supply_level = {vdd}

* The count starts once BAND_LOAD has taken the code, while the ring moves from band 32 to it. Started
* from the operating point with the buffer's input parked, every period held exactly 16 from the first,
* in all twenty runs.
.save v(CLK_OUT) v(DIV_OUT)
.tran 10p 150n 4n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN TO FIVE DIV_OUT EDGES
* The run pauses every 2 ns from 20 ns on and stops once DIV_OUT has risen five times, four whole periods,
* about 40 ns at code 63 and 65 ns at code 0 at ss_cold. A run that never gets there ends at 140 ns, and
* the post script refuses fewer than four periods.
let half = supply_level / 2
let pause_time = 20e-9
stop when time > $&pause_time
run
repeat 60
let points = length(v(div_out))
let rising = (v(div_out)[1,points-1] gt half) * (v(div_out)[0,points-2] le half)
let div_edges = mean(rising) * length(rising)
if div_edges ge 5
break
end
let pause_time = pause_time + 2e-9
delete all
stop when time > $&pause_time
resume
end

* The count needs a CLK_OUT edge after the last DIV_OUT edge.
let pause_time = pause_time + 2e-9
delete all
stop when time > $&pause_time
resume
wrdata wave.txt v(clk_out) v(div_out)
.endc
.end
