Design review
=============

The plan was reviewed twice before design work started, the first cut once it had landed, the plan
revised after that once more, the drawn core once it had landed, the plan of the wake revision once
more, and the datasheet once. Each finding below is one that held, with the failing case, its severity,
what was done about it and the test or run that covers it. "Pending" names the part that will bring the
test, and the item stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Every starving device copied the 20 uA reference and the mirror masters, so their relative noise went
       straight into frequency (about -80 dBc/Hz at 1 MHz against -86).
     - Serious
     - Starving current split into a coarse part from the band DAC, filtered below 100 kHz and held in sleep,
       and a fine part from vtoi with its own starving devices. The filter is 4 MOhm and 3 pF per line
       (13 kHz), 3 pF chosen for the noise (design notes, Phase noise).
     - ``noise`` bench at tt: .noise of a biased stage with its coarse chain and of vtoi with its VTUNE
       source, through each path's df/dI; -86.45 dBc/Hz in the design run (schematic blocks, df/dI scaled
       to the extracted core's frequency). Planted fault: the filter bypass switches on the wrong polarity.
   * - R2
     - The REF input cell and the clock gate switched at 32 MHz in sleep, about 1.2 uA at ff_hot.
     - Serious
     - The first cell on REF is an and2b_2 that PD forces low.
     - ``sleep`` bench: REF running against REF stopped (``idd_ref_stopped_ua``); logic bench checks that the
       gated REF has no edge in sleep.
   * - R3
     - With the buffer and prescaler rails off, CLK_OUT and DIV_OUT drift through mid-rail into always-on
       inputs.
     - Serious
     - PD-driven NMOS clamps on CLK_OUT and DIV_OUT. Nothing always-on reads any other switched node.
     - ``sleep`` bench starts the switched rails at 0.3, 0.9 and 1.5 V with both divider states.
   * - R4
     - An ideal 20 uA source drove the open IBIAS pin to tens of volts or into VDD, and the collapsed
       reference took up to 700 ns to recharge.
     - Serious
     - Benches feed IBIAS from a kit PMOS mirror with about 0.9 MOhm and 0.5 pF. In sleep a footer under the
       reference diodes opens, so the pin rises to the source's supply without reaching the DAC, whose gate
       line is held on 1 pF beside 1.6 pF of unit gates behind a hold switch.
     - ``sleep`` bench prints I(VDD), I(IBIAS) and V(IBIAS); ``wake`` bench sleeps 2 us before release.
   * - R5
     - Model error and DNL had no room in the 1.5% search error budget.
     - Serious
     - Budget split into half a step with DNL, one count and 0.2% model error.
     - ``calibration`` bench at every corner prints the model's and the whole circuit's frequency at the
       chosen band and the model at its neighbours; ``model`` bench compares the model with core runs.
   * - R6
     - A pfet_01v8 master left the vtoi NMOS out of saturation at ss_cold, so the upper half-span collapsed.
     - Serious
     - pfet_01v8_lvt masters and starving devices, with high-threshold sleep switches in series.
     - vtoi DC sweep at ss_cold (design bench ``ring_vtoi_dc``); ``tuning`` bench prints both half-spans.
   * - R7
     - A span given as a total passes 7% below and 3% above 0.9 V, which fails for a band 1.5% low.
     - Moderate
     - Each half-span must be at least 5% at every corner.
     - ``tuning`` bench prints f at 0.6, 0.9 and 1.2 V and both half-spans.
   * - R8
     - The count's hand-back to the REF domain made the search 262 cycles.
     - Moderate
     - 28-cycle windows and a 3-cycle hand-back, 239 cycles in all.
     - cocotb bench of the search RTL against the model at every corner (``calibration`` bench): start to
       DONE in every outcome, eight DIV_OUT phases, both frequency extremes; 203 or 235 cycles.
   * - R9
     - A reset in sleep never started a search, and a CAL in sleep was lost.
     - Moderate
     - A search-pending flag set by reset and by CAL on its own edge, cleared by BAND_LOAD.
     - Logic bench: reset in sleep, CAL in sleep, BAND_LOAD after reset, PD released at eight REF phases;
       the cocotb cases repeat them with the search running against the model.
   * - R10
     - Every whole-circuit bench would have simulated a full search.
     - Serious
     - BAND_LOAD sets the band and DONE at once, in sleep too.
     - Every whole-circuit bench loads its band with BAND_LOAD through the logic cells, held through the end
       of reset; a kit latch clears the request by level then. The decks hold the logic built without the
       search, which acts in none of their runs (design notes, Band search).
   * - R11
     - Overlap is least at ss_cold, where the mismatch run was not planned, and the worst transition moves
       with mismatch.
     - Moderate
     - 20 samples at tt and ss_cold, the worst transition of each sample found from its DC group currents.
     - ``overlap`` bench; the worst-transition code has unit tests with a planted +50% unit in the 16 group.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A held coarse line leaks in a long sleep (10 ms at ff_hot), so the ring wakes several percent off and
       recovers only through the slow filter. A 2 us bench hides the drift.
     - Serious
     - PD holds ``bypass`` asserted through sleep and for N_BYPASS cycles after release, so the held
       capacitors reconnect to the running masters through the bypass path at once.
     - ``wake`` bench compares every period after release with the settled frequency before sleep. A
       wake from the drifted voltages of a 10 ms sleep is not run yet (pending).
   * - S2
     - The band DAC range was sized between ss_cold and ff_hot, but slow silicon at 1.89 V and fast silicon
       at 1.71 V need more range.
     - Serious
     - The reservoir stage and the DAC's range put the band in reach with four codes to spare at every
       crossing.
     - Trim search at the eight crossings (design notes, Crossings): every band within the codes 9 to 53
       that the five corners span, no FAULT.
   * - S3
     - After power-up in sleep the first search window opens before the bias has charged, so the MSB is
       decided on a dead ring.
     - Serious
     - Rule for the band search: after reset or PD release, the search waits for the bias to settle from
       empty capacitors before its first window.
     - The search waits 3 REF cycles with the bypass closed before its first window; cocotb cases and
       ``make cosim`` from power-up.
   * - S4
     - DONE left high from before sleep tells the synthesizer to close its loop while a requested search is
       still to run.
     - Moderate
     - DONE is the complement of the pending flag, so a CAL edge in sleep drops DONE at once with REF gated.
     - Logic bench: CAL in sleep with REF gated.
   * - S5
     - BAND_LOAD in sleep was either lost (clocked) or changed the code under the old held bias.
     - Moderate
     - The band register is a set of kit latches, transparent while BAND_LOAD is high, so a load in sleep
       takes effect with REF stopped. The bypass asserted through sleep settles the new code's bias after
       release.
     - Logic bench: load in sleep followed by wake-up. A whole-circuit run of this sequence is pending.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The band is out of reach at ss, 1.71 V, 85 C (code 63, 2.131 GHz) and at ff, 1.89 V, -20 C (code 0,
       2.552 GHz), because the inverters and not the starving devices set the delay (f ∝ I^0.17 at ss_hot).
     - Critical
     - ss_hot and ff_cold are locked corners. Each ring stage runs from a reservoir on sp and sn, refilled by
       long starving units that stay saturated, so f ∝ I^0.47 to I^0.56 and the current needed for 2.44 GHz
       spreads 1.57 times over the five corners. k of 0.7 at ss_hot, which the plan asks for, is out of
       reach for this stage (design notes). The DAC range is re-centred.
     - ``ring_current`` and ``ring_tune`` design benches at five corners and eight crossings; ``tuning``
       and ``core`` benches at every corner; band and k figures in the design notes.
   * - V2
     - After a long sleep the held gate line has leaked to about 10 mV and f needs 461 ns to come within
       0.5% at ss_hot.
     - Serious
     - Not fixed. A precharge through three switched followers missed (97 to 400 ns) and was taken out.
       A second attempt drove the gate line and ncoarse from followers that never hand over, with the gate
       line clamped in sleep: 57 to 79 ns on the schematic core (design bench ``dac_wake_long``), but the
       follower's offset put the gate line about 8 mV under IBIAS at ss_cold, and on the extracted core the
       trim search there ended on code 63 with FAULT, so it was taken out too (design notes). Two of three
       attempts are recorded. The bypass opens 140 to 150 ns after release while the line is still
       recovering, and the filter then holds f 2.6% (ff_hot) to 39.6% (ss_cold) low (design notes). The third
       attempt (X1) replaces the hold.
     - ``wake`` bench runs both cases at every corner and prints the worse; wake_time stands in
       ``signoff/pending``.
   * - V3
     - No bench showed the macro starting from empty capacitors.
     - Serious
     - A start-up bench ramps the supply with IBIAS flowing and every capacitor empty.
     - ``startup`` design bench; figures in the design notes. The band search takes its first wait from it.
   * - V4
     - Five corners and the mismatch runs would not fit CI, because each frequency point cost two runs and
       three benches repeated the trim search.
     - Serious
     - The seeding run is gone: with 100 GOhm from every node and device bypass off, the whole circuit
       finds its operating point directly. whole and power, whose locked figures name their benches,
       search at tt only; tuning searches once at each corner. The wake bench runs its two cases side by
       side, with the long case released at 100 ns.
     - The clean-clone CI time in ``doc/ci.rst``.
   * - V5
     - Sign-off benches were Python programs rather than decks.
     - Moderate
     - divide, freerun, pushing, sleep and wake are plain decks, with a post script for divide.
       The wake deck runs both cases by itself; in sign-off a command bench runs them side by side and
       reads them with the post script's code. The searches (whole, power, tuning, core) and the overlap
       run stay command benches.
     - Each deck runs with ngspice and the kit header.
   * - V6
     - The fine share of the starving current is 31% at tt against the noise budget's 10 to 15%.
     - Serious
     - In part. The share is now 13% at ss_cold, 16% at ss_hot, 22% at tt, 29% at ff_cold and 36% at
       ff_hot, because the vtoi current rises from ss to ff while the ring needs less current there. A fine
       current that follows the coarse current would close it.
     - ``ring_tune`` design bench prints the share at every corner; the noise bench comes with the model.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The wake budget relied on the hold, which needs about 90 ns to recharge the gate line from IBIAS.
     - Critical
     - Not fixed here; see V2. The third attempt (X1) parks every bias node and holds nothing.
     - ``wake`` bench from the parked state at every corner.
   * - W2
     - With a fixed wait per decision the search did not fit 256 cycles.
     - Serious
     - Settling of every step size recorded, so each bit of the search can take its own wait.
     - ``dac_step`` design bench at the five corners (schematic); table in the design notes: every step
       within 49.1 ns, two REF cycles. The search waits 2 cycles before bits 5 to 1 and 1 before bit 0 and
       the neighbour; cocotb bench at every corner: 235 cycles at most.
   * - W3
     - The first window after power-up could count a ring whose bias was still charging.
     - Serious
     - The start-up time from empty capacitors is recorded for the search's first wait.
     - ``startup`` design bench at the five corners (schematic): 30.9 to 75.6 ns, a first wait of three
       REF cycles. ``make cosim``: the search from power-up on the transistors at tt (design notes).
   * - W4
     - The CI budget assumed every core busy.
     - Moderate
     - Longest benches first; the budget is about 170 CPU minutes.
     - The clean-clone CI time in ``doc/ci.rst``.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - After a long sleep f stays 2.6% (ff_hot) to 39.6% (ss_cold) low for microseconds, because the held
       gate line recovers from 20 uA alone and the filter then freezes pcoarse and ncoarse.
     - Critical
     - No analog state is held. In sleep every bias node is parked at a rail, a PMOS follower closed
       through the reference units restores the gate line, the NMOS copy runs 1:1 and the masters carry
       three times the current, so every pole at code 0 is under 8 ns. The wake timeline is 28 to 50 ns for
       the coarse current and 28 to 45 ns for f (schematic).
     - ``wake`` bench from the parked state at every corner and 10 ns into a sleep at ss_cold and ff_hot;
       ``wake_timeline`` and ``dac_poles`` design benches (design notes).
   * - X2
     - CI took 71.6 min and 506 CPU minutes on a clean clone.
     - Serious
     - One wake case a corner from the parked state, divide runs that stop after four DIV_OUT periods,
       free-run on the core, one ngspice run per overlap sample with short windows, active power from the
       whole bench, shorter trial windows.
     - Clean-clone CI run of f3591fd: 33 min 45 s and 213.9 CPU minutes by ``/usr/bin/time``, with each
       bench's summed ngspice run times, in ``doc/ci.rst``.
   * - X3
     - The buffer's self-biased first stage is a feedback loop with no stability row.
     - Serious
     - Stability bench with Middlebrook's double injection at the feedback resistor. It found the loop
       regenerative at tt and ff_hot: the first stage ran from the switched buffer rail, whose drop
       followed the chain's crowbar current. The first stage now runs from vdd, 72 to 87 degrees at the
       five corners.
     - ``stability`` bench, row buffer_bias_stability, five corners.
   * - X4
     - The README's results table mixed runs.
     - Moderate
     - Every figure in the table comes from one clean-clone CI run and names it.
     - The README table against that run's report.
   * - X5
     - The prescaler margin bench's driver swung only 0.7 V at ss.
     - Moderate
     - The buffer is driven between the levels that n3 reaches at code 63 and 1.8 V at each corner, through
       1.5 kOhm. Exact division at 1.2 times the fastest setting at all five corners; least reach 1.25
       times at ss_cold.
     - ``rf_ring`` and ``rf_range`` design benches (design notes).
   * - X6
     - k of 0.7 is out of reach for this stage and no longer needed.
     - Moderate
     - Threshold dropped; k is printed at every corner, and the band's 4-code margin is the test.
     - ``tuning`` bench at five corners and the crossing runs (codes 9 to 53).
   * - X7
     - f steps 0.3 to 0.48% when the bypass opens.
     - Serious
     - In part. The step is the switches' released charge and, on the extracted core, 11 fF of bypass
       wiring on pcoarse. Capacitor-side dummies sized on the extracted core bring it to -0.217 to +0.124%
       in the whole circuit (wake bench, clean-clone CI run of f3591fd), above the 0.1% aimed at at
       ss_cold, ff_cold and ff_hot; tap dummies and a shield are the next step.
     - ``wake`` bench prints the step at every corner; ``bypass_step`` design bench; ``signoff/pending``.

Review of the wake revision
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - An up-mirror's gain error uses up the band's margin at ss_cold.
     - Serious
     - The buffered reference was built, whose gain is set by the reference units themselves; the up-mirror
       was not needed.
     - ``tuning`` bench at five corners and eight crossings: codes 9 to 53.
   * - Y2
     - 180 CPU minutes cannot carry the locked whole-circuit rows.
     - Serious
     - Budget of 240 CPU minutes for the wake step within the plan's 300. That step's clean clone took
       213.9 CPU minutes. With the search, model, noise and flow the clean clone took 334.6 CPU minutes
       and 53 minutes, over the plan (``signoff/pending``, ci_time); signoff gives no CPU time per bench,
       so the table gives each bench's run times, an upper bound. On a slower machine the clean clone of
       2f6ea3c took 148 minutes, over CI's 120, and with KLU as ngspice's solver that of 11548e8 took 90.
     - ``doc/ci.rst``.
   * - Y3
     - A per-line budget of 0.1% in 50 ns cannot be met and does not imply the row.
     - Moderate
     - The budget is the coarse current within 0.5% by 60 ns and f by 75 ns; poles stated at code 0.
     - ``wake_timeline`` and ``dac_poles`` design benches at five corners.
   * - Y4
     - Parking at full gate drive starts the ring above the prescaler's limit, and no bench watched DIV_OUT
       or the supply current at release.
     - Moderate
     - The wake bench prints the time from which every DIV_OUT period holds exactly 16 CLK_OUT periods and
       the peak supply current in the first 40 ns.
     - ``wake`` bench, figures divide_exact_ns and peak_supply_ma.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The documents omitted three rows' conditions: capacitance on IBIAS (wake), output loads (power),
       search temperature (held band).
     - Moderate
     - Stated in the ports and results tables and the wake text.
     - ``benches/harness.sp`` holds the stated source and loads; no new run.
