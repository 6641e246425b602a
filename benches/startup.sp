veecal start-up from a supply ramp with every capacitor empty
.param vtune=0.9 t_ramp=200n
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/veecal.sp
.include blocks/veecal_logic_no_search.sp
.include benches/harness.sp

* SUPPLIES
* The bias block shares the supply, so IBIAS flows as the ramp rises.
Vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
Vbench bench 0 pwl(0 0 {t_ramp} {vdd})

* MACRO
Xdut VDD 0 VTUNE IBIAS REF RST_N PD CAL band_in0 band_in1 band_in2 band_in3 band_in4 band_in5 BAND_LOAD
+ CLK_OUT DIV_OUT band0 band1 band2 band3 band4 band5 done fault veecal

* SOURCES AND LOADS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load

* CONTROLS
* Every input follows the supply, so none drives the unpowered logic through its junctions. Reset is
* released at the end of the ramp. BAND_LOAD stays high with band 32 on BAND_IN, which holds the filter
* bypass closed as the band search's first wait will.
Vrst RST_N 0 pwl(0 0 {t_ramp} 0 {t_ramp + 0.2n} {vdd})
Vload BAND_LOAD 0 pwl(0 0 {t_ramp} {vdd})
Vb5 band_in5 0 pwl(0 0 {t_ramp} {vdd})
Vb4 band_in4 0 0
Vb3 band_in3 0 0
Vb2 band_in2 0 0
Vb1 band_in1 0 0
Vb0 band_in0 0 0
Vpd PD 0 0
Vcal CAL 0 0
Vref ref_drive 0 pulse(0 {vdd} {t_ramp} 200p 200p 15.425n 31.25n)
Rref ref_drive REF 50

.save v(CLK_OUT)
.tran 10p 800n 0 200p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave_startup.txt v(clk_out)
.endc
.end
