CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest,
numpy and gdstk from PyPI), checks that ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and signoff
are on the machine, prints ``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in
Icarus on the RTL and on the synthesised netlist, a fresh build of the logic netlist, the core's GDS from
``layout/core.py``, ``signoff run signoff/veecal.toml`` and ``signoff run signoff/core.toml``.

Time
----

The last run of ``.ci/run`` on a clean clone, with an empty HOME, on this 8-core machine took 59 min 3 s
of wall time and 335 CPU minutes, against an aim of 30 and a limit of 45 minutes. It ended on
``SIGNOFF FAIL`` for the whole macro, on two rows that were not yet listed (whole_divides and
band_overlap, now in ``signoff/pending``) and on a deck error in the sleep bench (the ring rails' extracted
names, now fixed), so ``signoff/core.toml`` did not run in it; it was run on its own afterwards.

The five corners and the extracted core cost about twice the first cut's 169 CPU minutes. The wake bench
is the longest: its two cases take 18 to 35 minutes a corner on the extracted core, and the sign-off run
started them only after 28 minutes, so they set the end of the run. The 60 overlap samples take about
40 CPU minutes and the 20 divide runs about 50. Every run is one ngspice thread.
