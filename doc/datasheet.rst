veecal datasheet
================

veecal is a power-gated, self-calibrating ring VCO hard macro for the 2.4 GHz synthesizer of a Bluetooth-
and Zigbee-class radio, on SKY130 at 1.8 V. A three-stage current-starved ring runs from a coarse current,
set by a 6-bit band DAC on the 20 uA bias input and filtered below 100 kHz, and a fine current from the
V-to-I tuning converter, which is not filtered. At start-up the always-on logic counts DIV_OUT edges
against the 32 MHz reference and searches the band in which 0.9 V tuning gives 2.44 GHz. The band code
stays in the logic through sleep, and every bias node is parked at a rail, so the macro wakes from the
same state after a sleep of any length without a new search. A held band covers 2.40 to 2.48 GHz only
near the temperature of its search. At ss, a band searched at one end of the temperature range misses the
window at the other, so a new search (CAL) is needed after the die temperature has moved.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one supply for the analog blocks and the logic
   * - VTUNE
     - analog in
     - 0 to 1.8 V, specified 0.6 to 1.2 V
     - tuning voltage from the loop filter
   * - IBIAS
     - analog in
     - 20 uA into the pin, from a source with at most 0.5 pF on the pin
     - reference current from the chip's bias block
   * - REF
     - digital in
     - 32 MHz
     - reference clock of the search
   * - RST_N
     - digital in
     - active low
     - resets the logic; band 32, search pending
   * - PD
     - digital in
     - 1 = sleep
     - power-down; acts on the analog blocks without synchronisation
   * - CAL
     - digital in
     - rising edge
     - requests a new search, captured in sleep too
   * - BAND_IN[5:0], BAND_LOAD
     - digital in
     -
     - manual band; the band latches are transparent while BAND_LOAD is high, and a load cancels a pending
       or running search and sets DONE
   * - CLK_OUT
     - digital out
     - rail to rail
     - VCO output, clamped low in sleep; figures hold with one sky130_fd_sc_hd inv_4 input and 20 fF on
       the pin
   * - DIV_OUT
     - digital out
     - f/16
     - prescaler output to the synthesizer's divider, clamped low in sleep; figures hold with one buf_2
       input and 10 fF on the pin
   * - BAND[5:0]
     - digital out
     -
     - band code
   * - DONE
     - digital out
     -
     - no search pending
   * - FAULT
     - digital out
     -
     - the last search found the target outside codes 0 to 63, or saw no DIV_OUT edge in a window

Operation
---------

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Reset loads band 32 and sets the search request. The search runs while the request is set and PD is low,
and the synthesizer holds VTUNE at 0.9 V until DONE rises. It is a successive approximation over the six
bits, MSB first, followed by one window on the code above the result, and the code whose count is nearer
the target is kept. Each decision loads a trial code with the filter bypass closed, waits for the step
to settle, counts both edges of DIV_OUT over 28 REF cycles (266.9 counts at 2.44 GHz, 0.37% a count)
and takes the count back into the REF domain in 3 cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - REF cycles
     - Reason
   * - first wait, bypass closed
     - 3
     - start-up from empty capacitors, 75.6 ns at ss_cold (design bench ``startup``, schematic)
   * - wait before bits 5 to 1
     - 2
     - steps of 2 to 32 codes settle within 49.1 ns (design bench ``dac_step``, schematic)
   * - wait before bit 0 and the neighbour
     - 1
     - a one-code step settles within 22.8 ns
   * - window and hand-back
     - 28 + 3
     - one count is 0.37% of f
   * - whole search
     - at most 235
     - cocotb bench on the RTL at every corner (results below)

BAND takes the result one REF cycle before DONE rises. The filter bypass opens 4 to 5 REF cycles after
DONE, and the filter settles while the synthesizer acquires lock. FAULT rises with DONE when the target
lies below code 0 or above code 63 (BAND then holds code 0 or 63), or when a window sees no DIV_OUT edge
(BAND keeps the code from before the search).

Manual band
~~~~~~~~~~~

BAND_IN is loaded while BAND_LOAD is high, awake or asleep, and BAND follows it at once. A load clears the
search request, stops a running search and sets DONE. Awake, a BAND_LOAD pulse must last two REF cycles
so that the logic closes the bypass for the new code.

Sleep and wake-up
~~~~~~~~~~~~~~~~~

PD reaches the analog switches through kit buffers only. It opens the IBIAS path and the DAC drain
switches, cuts the ring, buffer and prescaler currents, parks every bias node at a rail and the ring's
output node low, clamps CLK_OUT and DIV_OUT low and stops REF at the first logic cell. The band code is
held. The IBIAS pin rises to the rail in sleep and is pulled back at release, so more capacitance on the
pin lengthens the wake. A bias line with 2 pF on the pin misses the 100 ns limit at ss_hot. At release
the analog blocks restart at once from the parked state, and the logic takes the release through a
two-flop synchroniser and opens the bypass 4.5 to 6 REF cycles later. A PD during a search aborts it,
keeps the code from before the search and leaves the request set, so the search runs again after the
wake. A CAL edge in sleep is kept, and so is a reset in sleep.

Results
-------

All figures come from the clean-clone CI run of commit c5419da on 2026-12-26 (``.ci/run``, started 19:13
UTC), which ended on ``SIGNOFF PASS`` for the macro and for the drawn core. The last column names the
bench and whether the figure comes from the model, the schematic or the extracted core. The corners are
tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V, -20 C) and ff_hot
(1.89 V, 85 C), with passives high at ss and low at ff.

.. list-table::
   :header-rows: 1
   :widths: 30 14 7 7 7 7 7 21

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Bench and source
   * - Frequency after the search, whole circuit at the chosen band, 0.9 V (GHz)
     - 2.44 GHz ± 1.5%
     - 2.4359
     - 2.4386
     - 2.4360
     - 2.4394
     - 2.4255
     - calibration, extracted core, schematic output path
   * - Error against 2.44 GHz (%)
     - at most 1.5
     - 0.167
     - 0.058
     - 0.165
     - 0.025
     - 0.594
     - calibration
   * - Chosen band
     -
     - 29
     - 53
     - 48
     - 14
     - 8
     - calibration, search RTL against the model
   * - Search time, start to DONE (REF cycles)
     - at most 256
     - 235
     - 235
     - 235
     - 235
     - 235
     - calibration, cocotb in Icarus
   * - Model against core, worst over codes and tuning (%)
     - at most 3
     - 0.85
     - 0.80
     - 0.62
     - 1.27
     - 0.88
     - model, extracted core
   * - f at 0.6 V in the chosen band (GHz)
     - at most 2.40
     - 2.241
     - 2.335
     - 2.339
     - 2.127
     - 2.131
     - tuning, extracted core
   * - f at 1.2 V in the chosen band (GHz)
     - at least 2.48
     - 2.624
     - 2.536
     - 2.523
     - 2.732
     - 2.697
     - tuning, extracted core
   * - Worst band overlap under mismatch, 20 samples (%)
     - at least 50
     - 93.56
     - 92.21
     - 92.10
     -
     -
     - overlap, extracted core
   * - Free-running f, band 32, 0.9 V (GHz)
     - reported
     - 2.504
     - 2.085
     - 2.194
     - 2.952
     - 3.065
     - freerun, extracted core, schematic output path
   * - Wake-up from the parked state to 0.5%, code 0, 0.5 pF on IBIAS (ns)
     - at most 100
     - 61.7
     - 74.2
     - 77.3
     - 56.1
     - 60.1
     - wake, extracted core, schematic output path
   * - Band code bits changed by sleep and wake
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - wake
   * - Divide ratio error, codes 0 and 63, tuning 0 and 1.8 V (%)
     - at most 0.1
     - 0
     - 0
     - 0
     - 0
     - 0
     - divide, extracted core, schematic output path
   * - Active power at 2.44 GHz, with CLK_OUT and DIV_OUT at the loads in the ports table (mW)
     - at most 2.2
     - 1.922
     -
     -
     -
     -
     - whole, extracted core, schematic output path
   * - Power-down current (uA)
     - at most 2
     -
     -
     -
     -
     - 0.266
     - sleep, extracted core, schematic output path and logic
   * - Phase noise at 1 MHz (dBc/Hz)
     - at most -86 (stretch -92)
     - -86.45
     -
     -
     -
     -
     - noise, estimate from .noise (model)
   * - Supply pushing at band 32 (GHz/V)
     - at most 1 (stretch)
     - 0.852
     - 1.178
     - 1.031
     - 0.755
     - 0.712
     - pushing, extracted core, schematic output path
   * - Buffer self-bias loop phase margin (deg)
     - at least 60
     - 81.1
     - 72.3
     - 75.8
     - 86.1
     - 86.5
     - stability, schematic buffer
   * - Reference loop phase margin (deg)
     - reported
     - 78.0
     - 75.3
     - 77.9
     - 79.2
     - 80.5
     - stability, extracted core

The logic with the search is 334 sky130_fd_sc_hd cells. Routed by the stock OpenROAD flow, it has a worst
setup slack of 0.054 ns and a worst hold slack of 0.172 ns over the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) cell corners with a 5% derate, and no routing violation. The core is 56,487 um².

The figures that miss the plan's own targets, while the specification's rows are met, are kept in
``signoff/pending``: the half-spans at ss (4.3 and 4.0% at ss_cold, 4.1 and 3.5% at ss_hot, against 5%),
the frequency step when the bypass opens after a wake (-0.139% at ff_hot, against 0.1%), and the stretch
rows of phase noise and supply pushing.

Plots
-----

The plots are drawn by ``tools/datasheet_plots.py`` from the run folders of the sign-off run named above,
and the layout picture by ``layout/picture.py`` from the core's GDS.

.. figure:: datasheet/tuning.png

   f against VTUNE in the chosen band (solid) and its neighbours (dotted) at tt, ss_hot and ff_cold, from
   the model fitted at each corner on the extracted core, with the tuning bench's points on the extracted
   core. The grey band is 2.40 to 2.48 GHz.

.. figure:: datasheet/wake.png

   Frequency after release from the parked state at code 0, cycle by cycle against the final frequency
   (wake bench, extracted core with the schematic output path). The grey band is ±0.5%.

.. figure:: datasheet/overlap.png

   Worst overlap of adjacent bands in each of the 20 mismatch samples at tt, ss_cold and ss_hot (overlap
   bench, extracted core).

.. figure:: datasheet/phase_noise.png

   Phase noise at 1 MHz by path at tt, estimated from .noise (noise bench). ngspice has no periodic
   noise analysis, so this is an estimate, not a simulation of the running ring.

.. figure:: core_layout.png

   The drawn core (``layout/core.py``), 56,487 um², clean in Magic and KLayout DRC and in netgen LVS.
