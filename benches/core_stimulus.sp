.include benches/harness.sp
* The deck sets code, vtune and supply_step before this file, because subcircuits take a parameter
* when they are expanded.

* SUPPLIES
Vdd VDD 0 {vdd + supply_step}
Vbench bench 0 {vdd}

* BLOCKS
* The core comes first, so that a mismatch sample draws the same DAC units as in the group deck.
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 n3 core
Xbuffer VDD 0 n3 sleep sleep_b CLK_OUT div_in buffer
Xprescaler VDD 0 div_in sleep sleep_b DIV_OUT prescaler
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
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
* The filter bypass stays closed, as in a search window's settling wait: the filtered lines then sit on
* their masters. With it open, the filter's many extracted nodes, each with its 100 GOhm shunt, drop
* about 4 mV across the 4 MOhm (a simulator artefact) and the ring's start moves pcoarse by another 2 mV
* that the 8 us filter keeps; together they read f 2% high at tt against the whole circuit.

* START
* The bias is found with no seeds (rshunt in the sign-off options); n3 is held low for the operating point
* only, so the ring starts. The buffer's coupled input is held low with it, as its park switch leaves it
* after sleep: self-biased against a resting n3, the coupling capacitor would carry the ring's whole mean
* and the first stage would drop edges for about 3 ns once the ring runs.
.ic v(n3)=0 v(xbuffer.coupled)=0
