CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest,
numpy and gdstk from PyPI), checks that ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and signoff
are on the machine, prints ``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in
Icarus on the RTL and on the synthesised netlist, a fresh build of the logic netlist and of band_dac.sp,
the core's GDS from ``layout/core.py``, ``signoff run signoff/veecal.toml`` and
``signoff run signoff/core.toml``.

Time
----

The aim is 30 minutes and the limit 45 minutes on this 8-core machine. Neither is met.

The run of ``.ci/run`` on a clean clone of commit 30665a2 (27-unit reference, search trials with the
bypass closed), started as ``clean=$(mktemp -d) && git clone -q . $clean/veecal && cd $clean/veecal &&
HOME=$(mktemp -d) bash .ci/run``, took 1 h 11 min 37 s of wall time and 506 CPU minutes (30,238 s user
and 145 s system, by ``/usr/bin/time``), 7.1 cores busy on average. It ended on ``SIGNOFF OPEN`` for the
whole macro, with every failed row in ``signoff/pending``, and on ``SIGNOFF PASS`` for the core, with the
figures of the README's results. The working-tree ``signoff run signoff/veecal.toml`` of the same
circuits before it took 1 h 27 min 25 s and 552 CPU minutes, with design benches (start-up at three
corners and the DNL samples) running beside it for part of the time, so its wall time is not a CI
figure.

Earlier clean-clone runs, of the 28-unit reference with the trials' bypass open, took 1 h 9 min 36 s
and 490 CPU minutes (commit f36c113) and 1 h 13 min 6 s and 517 CPU minutes (commit b42dbf9); a
working-tree run of those sources took 62 min 49 s and 449 CPU minutes.

Where the time goes, from the working-tree run of commit f36c113's sources:

- the whole bench's search and the divide runs start first (signoff follows the order of the rows in the
  locked limits, not that of the configuration); the 20 divide runs (110 ns each, whole circuit) took
  about 20 minutes of wall time on 8 cores, 5 to 8 CPU minutes a run;
- the five free-run decks (240 ns, whole circuit) and the tuning searches followed, then the 60 overlap
  samples, which took about 15 minutes of wall time;
- the wake bench started about 40 minutes into the run. Its two cases run side by side at each corner;
  the long cases took about 15 minutes and the short ones (2.4 us, the ring running before and after
  the sleep) about 30, so they set the end of the run.

The whole-circuit operating point is found without device bypass (design notes). A 20 ns transient
took 107 s with ``option bypass=1`` set after the operating point and 110 s without, though it was not
checked that the running analysis took the option up, so bypass does not seem to be what costs the
time. The cost is the whole circuit itself: the extracted core with the logic cells and the output path
at steps of at most 10 ps. Every bench's ``minutes`` is set so that none times out under full load, and
every run is one ngspice thread. Shorter whole-circuit windows are the next step towards the limit.
