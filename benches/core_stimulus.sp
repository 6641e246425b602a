.include /work/main/benches/harness.sp
.param code=32 vtune=0.9 supply_step=0 ref_on=1

* SUPPLIES
Vdd VDD 0 {vdd + supply_step}
Vbench bench 0 {vdd}
* The band DAC has a supply of its own so that its group currents can be read.
Vdac dac_supply VDD 0

* BLOCKS
Xvtoi VDD 0 VTUNE sleep sleep_b pfine nfine vtoi
Xdac dac_supply 0 IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 pcoarse ncoarse band_dac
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
* A 1 ns sleep pulse kicks the ring off its metastable operating point; the held bias rides through it.
Vsleep sleep_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0)
Rsleep sleep_source sleep 50
Vwake wake_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1.5n 0 1.6n {vdd})
Rwake wake_source sleep_b 50
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}
