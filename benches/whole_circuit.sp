veecal whole circuit at one band and tuning voltage
.include blocks/veecal_logic_no_search.sp
.include benches/whole_stimulus.sp

.save v(CLK_OUT) v(DIV_OUT) v(VDD) i(Vdd)
.tran 10p 240n 195n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(div_out) v(vdd) i(vdd)
.endc
.end
