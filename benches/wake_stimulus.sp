.include blocks/veecal.sp
.include blocks/veecal_logic_no_search.sp
.include benches/harness.sp
* The deck sets code, vtune and t_ref, and drives PD itself, before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* MACRO
Xdut VDD 0 VTUNE IBIAS REF RST_N PD CAL band_in0 band_in1 band_in2 band_in3 band_in4 band_in5 BAND_LOAD
+ CLK_OUT DIV_OUT band0 band1 band2 band3 band4 band5 done fault veecal

* SOURCES AND LOADS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xband band_in0 band_in1 band_in2 band_in3 band_in4 band_in5 band_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load

* REFERENCE
* REF is stopped until t_ref, so a deck can restart it in sleep before the release.
Vref ref_drive 0 pulse(0 {vdd} {t_ref} 200p 200p 15.425n 31.25n)
Rref ref_drive REF 50

* CONTROLS
* The operating point is taken in reset, so every flop is defined. BAND_LOAD falls 1 ns after reset, so
* the band latch takes BAND_IN at once, asleep or awake.
Vrst rst 0 pwl(0 0 2n 0 2.2n {vdd})
Rrst rst RST_N 50
Vload load 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
Rload load BAND_LOAD 50
Rpd pd PD 50
Vcal cal 0 0
Rcal cal CAL 50

* START
* n3 is held low for the operating point only. Awake, the ring would otherwise rest at its balanced
* point, where the solver never starts it. The buffer's coupled input is held low with it, where the
* park switch holds it in sleep: a held-bias operating point taken asleep at ff_hot once put it at
* -1.29 V, a false state of the res_xhigh_po feedback, and the first stage never switched after release.
.ic v(xdut.n3)=0 v(xdut.xbuffer.coupled)=0
