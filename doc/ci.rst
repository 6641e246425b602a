CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest and
numpy from PyPI), checks that ngspice, Yosys, Icarus Verilog and signoff are on the machine, prints
``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in Icarus on the RTL and on
the synthesised netlist, a fresh build of the logic netlist, and ``signoff run signoff/veecal.toml``.

Time
----

The last run of ``.ci/run`` on a clean clone, with an empty HOME, on this 8-core machine took 29 min 25 s
of wall time and 169 CPU minutes. The sign-off spec check took 1761 s of it; the rest is the Python
install, the unit tests, the logic build and the Icarus benches. The run before it, with 40 ns core
windows and a 100 ns divide window, took 31 min 21 s, over the 30-minute aim, so the windows were
shortened to 22 ns and 60 ns.

Every run is one ngspice thread. The benches are listed longest first (wake, then the searches) so that
the sign-off run keeps the cores busy. The longest single runs are the wake runs (about 2.5 us of
whole-circuit transient each) and the whole-circuit runs after a band load (240 ns each).
