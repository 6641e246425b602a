.include blocks/veecal.sp
.include blocks/veecal_logic.sp
.include benches/harness.sp
.param code=32 vtune=0.9 supply_step=0 ref_on=1 pd_at_start=0 t_sleep=1 t_wake=2

* SUPPLIES
Vdd VDD 0 {vdd + supply_step}
Vbench bench 0 {vdd}

* MACRO
Xdut VDD 0 VTUNE IBIAS REF RST_N PD CAL band_in0 band_in1 band_in2 band_in3 band_in4 band_in5 BAND_LOAD
+ CLK_OUT DIV_OUT band0 band1 band2 band3 band4 band5 done fault veecal

* SOURCES AND LOADS
Xibias bench ibias_out ibias_source
Vibias ibias_out IBIAS 0
Xvtune VTUNE vtune_source
Xref REF ref_source
Xband band_in0 band_in1 band_in2 band_in3 band_in4 band_in5 band_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load

* CONTROLS
* The operating point is taken in reset with BAND_LOAD high, so every flop is defined. The band latch
* takes BAND_IN when reset ends at 2 ns and holds it from 40 ns. A 1 ns PD pulse kicks the ring off its
* metastable operating point; a later sleep runs from t_sleep to t_wake.
Vrst rst 0 pwl(0 0 2n 0 2.2n {vdd})
Rrst rst RST_N 50
Vload load 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
Rload load BAND_LOAD 50
Vpd pd 0 pwl(0 {vdd * pd_at_start} 0.5n {vdd * pd_at_start} 0.7n {vdd} 1.5n {vdd} 1.7n {vdd * pd_at_start}
+ {t_sleep} {vdd * pd_at_start} {t_sleep + 0.2n} {vdd} {t_wake} {vdd} {t_wake + 0.2n} 0)
Rpd pd PD 50
Vcal cal 0 0
Rcal cal CAL 50
