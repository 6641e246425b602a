CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest,
numpy and gdstk from PyPI), checks that ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and signoff
are on the machine, prints ``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in
Icarus on the RTL and on the synthesised netlist, a fresh build of the logic netlist and of band_dac.sp,
the core's GDS from ``layout/core.py``, ``signoff run signoff/veecal.toml`` and
``signoff run signoff/core.toml``.

What the sign-off run simulates
-------------------------------

Every ngspice run is one thread. The core is its extracted layout in every bench that holds it, and the
buffer, prescaler and logic are schematic.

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
     - whole circuit asleep for 3 us in each of six rail and divider states and once with REF stopped, in
       one ngspice run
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
   * - logic
     - logic_reset
     - Icarus run of the RTL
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

The clean-clone run of commit 30665a2, started as ``clean=$(mktemp -d) && git clone -q . $clean/veecal &&
cd $clean/veecal && HOME=$(mktemp -d) bash .ci/run``, took 1 h 11 min 37 s and 506 CPU minutes (by
``/usr/bin/time``), 7.1 cores busy on average. About 225 CPU minutes went to the wake bench (two cases a
corner), 140 to the 60 overlap samples, 117 to the 20 divide runs, 67 to the five free-run runs and 22
to the power bench's second search and whole-circuit run. Earlier clean clones took 490 and 517 CPU
minutes.

The whole circuit costs about 2 to 3.5 CPU seconds per simulated ns, more with a fast ring than with a
slow one, and each of its runs spends about 16 s reading the models and finding its operating point.
The core with its output path costs about 0.8 s per ns and the core alone about 0.3 s per ns, with
about 2 s for the start of each run, so for these decks the length of the transient is what counts.
The benches were cut on these figures:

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

Per-bench CPU time
------------------

These are single-corner measurements by ``signoff sim signoff/veecal.toml BENCH --corner NAME -j 1``
(``signoff/core.toml`` for the core), timed by ``/usr/bin/time`` on 2026-12-26 on a machine shared with
other runs. "Before" is the benches of commit 62f8c88, "after" the cut benches. Where a bench was not
run before, the old deck was run by hand on the same netlist as the new one, or the figure is an
estimate, as marked. A total is the measured time scaled to the runs of a sign-off run, not a measured
sign-off run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Measured at
     - CPU before
     - CPU after
     - Runs in a sign-off run
     - Total after (CPU min)
   * - whole
     - tt
     - about 800 s (estimate)
     - 756 s
     - 1
     - 12.6
   * - power
     - not run
     - 22 CPU min in the clean clone
     - removed
     - none
     - 0
   * - divide
     - all five corners (four runs each)
     - 240 s a run (tt, code 0, 0 V)
     - 469 s for the four runs at tt, 2254 s for all 20
     - 20
     - 38
   * - freerun
     - tt, ss_cold
     - 13.4 min a run in the clean clone
     - 31 s a run
     - 5
     - 2.6
   * - tuning
     - tt
     - 30.3 s a core run (old deck by hand)
     - 23.6 s a core run, 196 s in all
     - 5
     - 16.3
   * - overlap
     - tt, ss_cold, ss_hot (20 samples each)
     - 114 s a sample (tt)
     - 1526 s for all 60 samples, 24 to 29 s a sample
     - 60
     - 25.4
   * - pushing
     - tt
     - 55 s (old deck by hand)
     - 44 s
     - 5
     - 3.7
   * - sleep
     - ff_hot
     - same deck, not run
     - 431 s
     - 1
     - 7.2
   * - core (``signoff/core.toml``)
     - tt
     - not measured
     - 111 s
     - 3
     - 5.6

These benches come to about 111 CPU minutes. Divide, overlap, free-run and power, which took 346 CPU
minutes of the clean clone, come to about 66 of them. The wake and stability benches, the logic and the
core's DRC, LVS and extraction are not in the table.
