.include blocks/veecal.sp
.include benches/harness.sp
* The deck includes its logic netlist and sets code, vtune, supply_step, ref_on, pd_at_start, t_sleep and
* t_wake before this file, because subcircuits take a parameter when they are expanded. Decks that load
* their band take the logic built without the search, which acts in none of their runs: its 290 cells
* made a whole-circuit run about five times slower.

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
* The operating point is taken in reset, so every flop is defined and the band is 32. BAND_LOAD is held
* through reset and released 1 ns after it, so the band latch takes BAND_IN as reset ends and the bypass
* that follows reset covers the new code. A sleep runs from t_sleep to t_wake.
Vrst rst 0 pwl(0 0 2n 0 2.2n {vdd})
Rrst rst RST_N 50
Vload load 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
Rload load BAND_LOAD 50
Vpd pd 0 pwl(0 {vdd * pd_at_start} {t_sleep} {vdd * pd_at_start} {t_sleep + 0.2n} {vdd} {t_wake} {vdd}
+ {t_wake + 0.2n} 0)
Rpd pd PD 50
Vcal cal 0 0
Rcal cal CAL 50

* START
* The operating point lands on the reset state and the awake bias with no seeds, because every node has
* 100 GOhm to ground (rshunt in the sign-off options). n3 is held low for the operating point only, so the
* ring starts, and the buffer's coupled input with it, where its park switch leaves it after sleep.
.ic v(xdut.n3)=0 v(xdut.xbuffer.coupled)=0
