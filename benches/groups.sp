veecal core supply current at the group codes
.include benches/harness.sp
* The deck sets code before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE
* The core comes first in every core deck, so that a mismatch sample draws the same DAC units here.
* In the operating point the ring sits at its mid-rail balance, where each stage draws its starving
* current, so every part of the supply current that moves with the code follows the DAC groups.
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core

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
.endc
.end
