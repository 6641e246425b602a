CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest,
numpy, scipy, cocotb, matplotlib and gdstk from PyPI, at pinned versions), checks that ngspice, Yosys,
Icarus Verilog, Magic, netgen, KLayout, OpenROAD, the OpenROAD flow scripts and signoff are on the machine,
prints ``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in Icarus on the RTL
and on both synthesised netlists, a fresh build of the logic netlists and of band_dac.sp, the core's GDS
from ``layout/core.py``, and ``signoff run signoff/veecal.toml`` with ``signoff run signoff/core.toml``
beside it, whose output follows the macro's. The transistor-level search from power-up (``make cosim``)
is not part of CI.

What the sign-off run simulates
-------------------------------

Every ngspice run is one thread and solves its matrix with KLU (``klu`` in the ``[spice]`` options of both
configurations), except the noise bench's ``.noise`` deck, which sets Sparse. The core is its extracted layout in every bench that holds it, and the buffer, prescaler
and logic are schematic. The whole-circuit decks that load their band hold the logic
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
       REF running, one ngspice run a case, three at a time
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
within CI's 120 minutes. The plan's limit is 300 CPU minutes, about 50 minutes on this 8-core machine,
and the aim for this step was 45 minutes of wall time. The runs below miss both.

The clean-clone run of commit c5419da on 2026-12-26, started at 19:13 UTC as ``clean=$(mktemp -d) &&
git clone -q . $clean/veecal && cd $clean/veecal && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``,
took 53 min 0 s of wall time and 334.6 CPU minutes (19,897.2 s user and 180.3 s system, by
``/usr/bin/time``) and exited 0, with ``SIGNOFF PASS`` for both configurations. signoff reported 2497 s
for the rows and 567 s for the three planted faults of ``signoff/veecal.toml``, which run after the
benches. No other run of ours was on the machine. The run of f3591fd before this step took 33 min 45 s
and 213.9 CPU minutes.

The clean-clone run of commit 2f6ea3c (documents changed since c5419da, and the calibration bench's
settling check moved into a function with the same rule), started on 2026-12-27 at 04:57 UTC as
``clean=$(mktemp -d) && git clone -q . $clean/veecal && cd $clean/veecal && HOME=$(mktemp -d) bash
.ci/run`` under the shell's ``time``, printed the same figures and exited 0 with ``SIGNOFF PASS`` for
both configurations, but took 148 min 26 s of wall time and 938.9 CPU minutes (56,018.2 s user and
313.3 s system). signoff reported 6946 s for the rows and 1483 s for the planted faults, each about 2.7
times the run of c5419da, on a machine of 8 cores (Intel Xeon at 2.00 GHz). No other run of ours was on
the machine. The same work took that much longer there, and it is over CI's 120 minutes. CI stopped its
own run of df40190, which differs from 2f6ea3c in documents only, at 120 minutes.

The changes that followed are listed under "Where the time went and how the benches were cut". The
clean-clone run of commit 131c32d, the first with them, started at 10:15:57 UTC on the same machine and
ended on ``SIGNOFF FAIL`` after 97 min 36 s: ngspice 45 runs no ``.noise`` with KLU, so phase_noise had no
value and the planted phase-noise fault could catch nothing, and the core's run, which then came after
the macro's, did not start. signoff reported 5187 s for the rows and 627 s for the faults. Two runs of ours
shared the machine in its first 12 minutes (the wake bench at ff_cold and the whole bench at tt), and two
ngspice runs of the sleep bench's REF-running case from 11:13 to 11:27 UTC.

The clean-clone run of commit 11548e8, started on 2026-12-27 at 11:55:58 UTC as ``clean=$(mktemp -d) &&
git clone -q . $clean/veecal && cd $clean/veecal && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``,
took 90 min 28 s of wall time and 600.8 CPU minutes (35,783.4 s user and 262.1 s system) and exited 0,
with ``SIGNOFF PASS`` for both configurations. signoff reported 4758 s for the rows and 632 s for the
planted faults of ``signoff/veecal.toml``, and 541 s for the rows of ``signoff/core.toml``, which ran
beside them. The most memory in use, sampled every 30 s with ``free``, was 10.5 GB of 23 GB. No other
run of ours was on the machine; a shell loop of ours wrote ``free`` and the load average to a file. The
run is within CI's 120 minutes, with 29.5 minutes to spare, and over the aim and the plan's CPU minutes.

Per-bench time in the run of 11548e8
------------------------------------

Measured as in the table below it, from the modification times of the files in each run folder; the
faults' runs and the core's run are not in it. The last column is the run of c5419da.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - Sum of run times (min)
     - Longest run (min)
     - c5419da (min)
   * - wake
     - 7
     - 204.5
     - 34.3 (ff_cold, parked)
     - 94.2
   * - divide
     - 20
     - 97.6
     - 7.6
     - 48.7
   * - overlap
     - 60
     - 80.1
     - 1.9
     - 25.3
   * - calibration
     - 10
     - 72.0
     - 11.6 (ff_cold, whole circuit at band 14)
     - 40.2
   * - tuning
     - 40
     - 53.5
     - 2.1
     - 21.8
   * - whole
     - 7
     - 41.0
     - 29.1 (whole circuit at band 29)
     - 18.7
   * - model
     - 10
     - 34.2
     - 5.9
     - 14.4
   * - sleep
     - 7
     - 23.0
     - 11.0 (REF running)
     - 41.2
   * - pushing
     - 5
     - 14.9
     - 3.6
     - 5.7
   * - freerun
     - 5
     - 10.3
     - 2.5
     - 3.8
   * - noise
     - 7
     - 6.9
     - 5.0 (the model's block runs)
     - 3.5
   * - stability
     - 5
     - 2.0
     - 0.6
     - 0.6

This machine took about 2.7 times as long as that of c5419da for the same work (the run of 2f6ea3c); KLU
and the sleep changes took back part of that, most in the sleep bench.

Figures of the run of 11548e8
-----------------------------

The README's and the datasheet's figures come from the run of c5419da, which solved with Sparse. Each
figure below is on the same netlists as the README's (extracted core, schematic output path and logic;
calibrated_error and model_agreement through the model fitted on the extracted core). The run of
11548e8 printed the same figures at the README's precision except these (c5419da first): wake_time
61.7 and 61.09 ns at tt, 60.1 and 59.2 ns at ff_hot, and 69.5 and 68.80 ns for the interrupted sleep at
ss_cold; the frequency step when the bypass opens -0.002 and -0.015% at tt, +0.090 and +0.0997% at
ss_cold, +0.011 and +0.010% at ss_hot, -0.092 and -0.090% at ff_cold and -0.139 and -0.141% at ff_hot;
calibrated_error 0.167 and 0.163% at tt, 0.058 and 0.056% at ss_cold, 0.025 and 0.024% at ff_cold and
0.594 and 0.593% at ff_hot; model_agreement 0.80 and 0.81% at ss_cold; tuning_low 2.339 and 2.338 GHz at
ss_hot and 2.127 and 2.126 GHz at ff_cold; the half-span above 0.9 V 11.9 and 11.8% at ff_cold;
band_overlap 92.21 and 92.19% at ss_cold and 92.10 and 92.095% at ss_hot; and the stretch row
supply_pushing 1.178 and 1.175 GHz/V at ss_cold. Every row keeps its status, the bands that the search
picks are the same, and the frequency step at ss_cold stays within the plan's 0.1%.

Per-bench time in the run of c5419da
------------------------------------

signoff does not report CPU time per bench, and the runs were not timed one by one. The table gives, for
each bench, the sum over its ngspice runs of each run's wall time, read from the modification times of
the files in its run folder (from the first file written to the last). Every ngspice run is one thread,
so a run's wall time bounds its CPU time from above; where more runs than cores were active it
overstates it. The faults' runs are not in the table. The "before" column is the run of f3591fd.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - Sum of run times (min)
     - Longest run (min)
     - Before (min)
   * - wake
     - 7
     - 94.2
     - 16.7 (ff_cold, parked)
     - 109.2
   * - divide
     - 20
     - 48.7
     - 3.7
     - 50.5
   * - sleep
     - 7
     - 41.2
     - 10.7 (REF running)
     - 6.6 (one run, 44-cell logic)
   * - calibration
     - 10
     - 40.2
     - 7.0 (ff_cold, whole circuit at band 14)
     - new
   * - overlap
     - 60
     - 25.3
     - 0.6
     - 23.6
   * - tuning
     - 40
     - 21.8
     - 0.8
     - 17.9
   * - whole
     - 7
     - 18.7
     - 15.4 (whole circuit at band 29)
     - 20.3
   * - model
     - 10
     - 14.4
     - 2.3
     - new
   * - pushing
     - 5
     - 5.7
     - 1.3
     - 3.4
   * - freerun
     - 5
     - 3.8
     - 1.0
     - 3.6
   * - noise
     - 7
     - 3.5
     - 2.3 (the model's block runs)
     - new
   * - stability
     - 5
     - 0.6
     - 0.2
     - 0.5

The flow bench (one stock OpenROAD run, about 1 minute on two threads), the logic bench (Icarus, under a
minute) and the core's run (``signoff/core.toml``) hold no ngspice run in this table.

The logic with the search is the main new cost. Its 334 cells made the sleep bench six times as long, and
the sleep row's planted fault repeats that bench after the others. The calibration bench's whole-circuit
run and the model's block runs, which the calibration, model and noise benches each make for
themselves, are the rest. The next cuts are a smaller search logic, a planted circuit fault on a shorter
bench, and shorter whole-circuit windows in the calibration bench; they are listed in
``signoff/pending`` (ci_time).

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
- Since the run of 2f6ea3c every ngspice run of both configurations solves with KLU, except the noise
  deck, whose ``.noise`` ngspice 45 runs only with Sparse. The sleep bench's REF source puts no
  breakpoints into the REF-stopped runs, its seven runs go three at a time for memory, and the core's
  sign-off run goes beside the macro's (design notes, Benches).
