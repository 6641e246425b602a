veecal whole circuit at one band and tuning voltage
.include benches/whole_stimulus.sp

.save v(CLK_OUT) v(DIV_OUT) v(VDD) i(Vdd)
.tran 10p 260n 170n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply_mw = -v(vdd) * i(vdd) * 1000
meas tran active_mw avg supply_mw from=170n to=260n
echo "active_mw = $&active_mw"
wrdata wave.txt v(clk_out) v(div_out)
.endc
.end
