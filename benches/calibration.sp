veecal whole circuit at the band that the search picked, 0.9 V tuning
.include blocks/veecal_logic_no_search.sp
.include benches/whole_stimulus.sp

* The operating point is taken with BAND_LOAD high, so the band and the bias are those of the chosen code
* from the start, and the filter bypass stays closed over the window, as in the search's own windows.
.save v(CLK_OUT)
.tran 10p 100n 50n 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out)
.endc
.end
