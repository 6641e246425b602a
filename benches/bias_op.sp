veecal band DAC and tuning converter operating point
.include benches/harness.sp
* The deck sets code, vtune and supply_step before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd + supply_step}
Vbench bench 0 {vdd}

* BLOCKS
* band_dac comes first in every core deck, so that a mismatch sample draws the same DAC units here.
Xdac VDD 0 IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 pcoarse ncoarse band_dac
Xvtoi VDD 0 VTUNE sleep sleep_b pfine nfine vtoi

* SOURCES
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source

.control
set num_threads=1
op
echo "seed_ibias = $&v(ibias)"
echo "seed_pcoarse = $&v(pcoarse)"
echo "seed_ncoarse = $&v(ncoarse)"
echo "seed_pfine = $&v(pfine)"
echo "seed_nfine = $&v(nfine)"
.endc
.end
