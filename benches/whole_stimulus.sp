.include blocks/veecal.sp
.include blocks/veecal_logic.sp
.include benches/harness.sp
* The deck sets code, vtune, supply_step, ref_on, pd_at_start, t_sleep, t_wake and the seeds before
* this file, because subcircuits take a parameter when they are expanded.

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
* The macro has no reliable operating point of its own (gmin stepping lands on a state with the
* reference collapsed), so the bias nodes are seeded from an operating point of band_dac and vtoi alone
* at code 32, and n3 is held low, for the operating point only.
.ic v(IBIAS)={seed_ibias} v(xdut.xdac.ref_gate)={seed_ibias} v(xdut.xdac.master)={seed_pcoarse}
.ic v(xdut.pcoarse)={seed_pcoarse} v(xdut.xdac.ndiode)={seed_ncoarse} v(xdut.ncoarse)={seed_ncoarse}
.ic v(xdut.pfine)={seed_pfine} v(xdut.nfine)={seed_nfine} v(xdut.n3)=0
