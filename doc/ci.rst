CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest,
numpy, scipy, cocotb, matplotlib and gdstk from PyPI, at pinned versions), checks that ngspice, Yosys,
Icarus Verilog, Magic, netgen, KLayout, OpenROAD, the OpenROAD flow scripts and signoff are on the machine,
prints ``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in Icarus on the RTL
and on both synthesised netlists, a fresh build of the logic netlists and of band_dac.sp, the core's GDS
from ``layout/core.py``, ``signoff run signoff/veecal.toml`` and ``signoff run signoff/core.toml``. The
transistor-level search from power-up (``make cosim``) is not part of CI.

What the sign-off run simulates
-------------------------------

Every ngspice run is one thread. The core is its extracted layout in every bench that holds it, and the
buffer, prescaler and logic are schematic. The whole-circuit decks that load their band hold the logic
built without the search (45 cells), and the sleep bench holds the whole logic (334 cells).

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Circuit and window
     - Runs
   * - wake
     - wake_time, wake_code_held
     - whole circuit, released from the parked state, and at ss_cold and ff_hot also 10 ns into a sleep
     - five corners
   * - sleep
     - powerdown_current
     - whole circuit asleep for 3 us in each of six rail and divider states with REF stopped, and once with
       REF running, one ngspice run a case, side by side
     - ff_hot
   * - stability
     - buffer_bias_stability
     - .ac of the buffer's first stage with the loop broken at the feedback resistor
     - five corners
   * - whole
     - whole_in_window, active_power
     - trim search with one core run a trial, then the whole circuit at the chosen band to 240 ns, with f
       and supply power over the same whole CLK_OUT cycles from 195 ns on, after the bypass has opened
     - tt
   * - divide
     - whole_divides
     - whole circuit from 4 ns until DIV_OUT has risen five times (four whole periods), checked every 2 ns
       from 20 ns on, with exactly 16 CLK_OUT periods needed in every DIV_OUT period
     - five corners at codes 0 and 63 and tuning 0 and 1.8 V
   * - freerun
     - free_running
     - core and output path at band 32 and 0.9 V with the bypass closed, 24 to 40 ns
     - five corners
   * - tuning
     - tuning_low, tuning_high
     - trim search, then the chosen band at 0.6 and 1.2 V, core and output path from 12 to 24 ns a run
     - five corners
   * - overlap
     - band_overlap
     - core alone in one ngspice run a sample, with 64 operating points and then the worst transition's
       two bands at both tuning ends from 4 to 12 ns
     - tt, ss_cold and ss_hot, 20 samples each
   * - pushing
     - supply_pushing
     - core and output path at band 32 with the supply 50 mV up and down, 12 to 24 ns each, one ngspice run
     - five corners
   * - calibration
     - calibrated_error, search_cycles, search_bench
     - the model's block runs (64 operating points, a VTUNE sweep and five core transients, extracted core
       with the buffer as load), the cocotb cases of the search RTL in Icarus against the model's table,
       then the whole circuit at the chosen band from 50 to 100 ns
     - five corners
   * - model
     - model_agreement
     - the model's block runs, then core transients at four points not used in the fit and at the model's
       band, in one ngspice run
     - five corners
   * - noise
     - phase_noise, phase_noise_stretch
     - the model's block runs for the band and its frequency, five running points of the schematic core and
       one .noise run at 1 MHz
     - tt
   * - logic
     - logic_reset, logic_bench
     - Icarus runs of the RTL: the reset test, the SystemVerilog bench and the cocotb cases against the
       typical model table
     - once
   * - flow
     - flow_setup, flow_hold, flow_violations
     - the stock OpenROAD flow on the logic (sky130hd), then OpenSTA at the slow and fast cell corners with a
       5% derate
     - once
   * - core (``signoff/core.toml``)
     - core_tuning_high
     - trim search on the core alone and the chosen band at 1.2 V, to 25 ns a run, with DRC, LVS and
       extraction of the core and the planted layout fault
     - tt, ss_hot and ff_cold

Time
----

We aim at 240 CPU minutes or less for the whole run, so that a machine with two cores still finishes
within CI's 120 minutes. The plan's limit is 300 CPU minutes, about 50 minutes on this 8-core machine.

The clean-clone run of commit f3591fd on 2026-12-26, started at 14:52 UTC as ``clean=$(mktemp -d) &&
git clone -q . $clean/veecal && cd $clean/veecal && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``
with no other run of ours on the machine, took 33 min 45 s of wall time and 213.9 CPU minutes
(12,750.8 s user and 84.4 s system, by ``/usr/bin/time``), 6.3 cores busy on average, and exited 0. The
run of commit 0bb8391 before it, with the same circuits and decks and the measurement code before a
refactor, took 34 min 46 s and 223.2 CPU
minutes and printed the same figures. The clean-clone run of commit 30665a2 before the cuts took
1 h 11 min 37 s and 506 CPU minutes.

Per-bench time in that run
--------------------------

signoff does not report CPU time per bench, and the runs were not timed one by one. The table gives, for
each bench, the sum over its ngspice runs of each run's wall time, read from the modification times of
the files in its run folder (from the first file written to the last). Every ngspice run is one thread,
so a run's wall time bounds its CPU time from above; where more runs than cores were active (the wake
bench runs its two cases side by side) it overstates it. The sum of the table, 241.4 minutes, is
therefore above the 213.9 CPU minutes that ``/usr/bin/time`` measured for the whole run, which also
holds the unit tests, the logic benches, synthesis, the layout and the core's DRC, LVS and extraction.
The "before" column is the clean-clone run of 30665a2, broken down as it was recorded then.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - Sum of run times (min)
     - Longest run (min)
     - Before (CPU min)
   * - wake
     - 7 (five parked cases, two interrupted)
     - 109.2
     - 18.5 (ff_cold, parked)
     - about 225 (two cases a corner)
   * - divide
     - 20
     - 50.5
     - 4.4
     - 117
   * - overlap
     - 60
     - 23.6
     - 0.5
     - 140
   * - whole (trial search and whole circuit)
     - 7
     - 20.3
     - 15.9 (whole circuit at band 29)
     - not broken out
   * - power
     - removed
     - 0
     -
     - 22
   * - tuning
     - 40
     - 17.9
     - 0.6
     - not broken out
   * - sleep
     - 1
     - 6.6
     - 6.6
     - not broken out
   * - core (``signoff/core.toml``)
     - 21
     - 5.7
     - 0.4
     - not broken out
   * - freerun
     - 5
     - 3.6
     - 0.9
     - 67
   * - pushing
     - 5
     - 3.4
     - 0.8
     - not broken out
   * - stability
     - 5
     - 0.5
     - 0.2
     - not a bench then
   * - logic
     - 1 (Icarus)
     - 0.0
     - 0.0
     - not broken out

The wake bench is now the largest part: the whole circuit costs about 3 CPU seconds per simulated ns,
and each parked case runs 300 ns.

Where the time went and how the benches were cut
------------------------------------------------

The whole circuit costs about 2 to 3.5 CPU seconds per simulated ns, more with a fast ring than with a
slow one, and each of its runs spends about 16 s reading the models and finding its operating point.
The core with its output path costs about 0.8 s per ns and the core alone about 0.3 s per ns, with
about 2 s for the start of each run, so for these decks the length of the transient is what counts.
The benches were cut on these figures:

- The wake bench runs one case a corner, released from the parked state at code 0, and the interrupted
  sleep only at ss_cold and ff_hot.
- active_power comes from the whole bench's own run, so the power bench and its second trial search
  are gone.
- A divide run stops once DIV_OUT has risen five times, where it used to run to 110 ns.
- free_running is read on the core and output path, as the search's trials are, and no longer on the
  whole circuit after 195 ns.
- An overlap sample is one ngspice run on the core alone. Its 64 operating points are set by ``alter``
  on the band sources, each starting from the last, and its four transients are 12 ns long. On the
  worst sample at ss_cold (sample 11) the old bench and the new one pick the same transition, 31 to 32,
  and read 91.33% and 91.23%, in 170 s and 24 s.
- The core runs of the trim search, tuning and pushing use a window from 12 to 24 ns in place of 8 to
  30 ns, and the core-alone runs of ``signoff/core.toml`` stop at 25 ns.
