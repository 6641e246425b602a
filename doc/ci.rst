CI
==

CI runs ``.ci/run`` in a fresh clone. It installs what is missing (make and patch from Debian, pytest and
numpy from PyPI), checks that ngspice, Yosys, Icarus Verilog and signoff are on the machine, prints
``signoff/pending`` and runs ``make test``: the unit tests, the logic benches in Icarus on the RTL and on
the synthesised netlist, a fresh build of the logic netlist, and ``signoff run signoff/veecal.toml``.

Time
----

CI_TIME

Every run is one ngspice thread. The benches are listed longest first (wake, then the searches) so that
the sign-off run keeps the cores busy. The longest single runs are the wake runs (about 2.5 us of
whole-circuit transient each) and the whole-circuit runs after a band load (240 ns each).
