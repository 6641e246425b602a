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

The latest ``signoff run signoff/veecal.toml`` in a working tree (2026-12-26, 27-unit reference, search
trials with the bypass closed) took 1 h 27 min 25 s of wall time and 552 CPU minutes (32,956 s user and
149 s system, by ``/usr/bin/time``), with three design benches (start-up at two corners and the DNL
samples) running beside it for part of the time, so its wall time is not a CI figure. The clean-clone
runs below are of the previous sources.

One ``signoff run signoff/veecal.toml`` of the present sources in a working tree (the figures of the
README's results) took 62 min 49 s of wall time and 449 CPU minutes (26,822 s user and 135 s system, by
``/usr/bin/time``), and ``signoff run signoff/core.toml`` after it about 2 minutes. The run of
``.ci/run`` on a clean clone of commit f36c113 (the same circuits and benches), with an empty HOME, took
1 h 9 min 36 s of wall time and 490 CPU minutes (29,275 s user and 149 s system), 7 cores busy on
average. It ended on ``SIGNOFF OPEN`` for the whole macro, with every failed row in
``signoff/pending``, and on ``SIGNOFF PASS`` for the core, and its tables of figures were the same as those of the working-tree run. A second clean-clone run, of
commit b42dbf9 (documents only on top of f36c113), took 1 h 13 min 6 s and 517 CPU minutes and ended
the same way with the same tables. Both were started as ``env -i PATH=... HOME=$(mktemp -d)
PDK_ROOT=/opt/pdk .ci/run`` in a ``git clone`` of the working repository.

Where the time goes, from the working-tree run:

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
