.include benches/harness.sp
* The deck sets code, vtune and supply_step before this file, because subcircuits take a parameter
* when they are expanded.

* SUPPLIES
Vdd VDD 0 {vdd + supply_step}
Vbench bench 0 {vdd}

* BLOCKS
* band_dac comes first, so that a mismatch sample draws the same DAC units as in the operating point deck.
Xdac VDD 0 IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 pcoarse ncoarse band_dac
Xvtoi VDD 0 VTUNE sleep sleep_b pfine nfine vtoi
Xring VDD 0 pcoarse ncoarse pfine nfine sleep sleep_b n3 ring
Xbuffer VDD 0 n3 sleep sleep_b CLK_OUT div_in buffer
Xprescaler VDD 0 div_in sleep sleep_b DIV_OUT prescaler
Cw_pcoarse pcoarse 0 6f
Cw_ncoarse ncoarse 0 6f
Cw_pfine pfine 0 6f
Cw_nfine nfine 0 6f
Cw_n3 n3 0 1f
Cw_div_in div_in 0 2f

* SOURCES AND LOADS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load

* CONTROLS
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}

* START
* Source stepping finds the bias (gminsteps 0 in the sign-off options); n3 is held low for the operating
* point only, so the ring starts.
.ic v(n3)=0
