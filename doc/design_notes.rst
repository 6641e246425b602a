Design notes
============

Each design failure met on the way to the first cut, with its cause and the fix. Figures are from the
schematic at the corner named, run with the design benches under ``benches/design``.

Core
----

- **Ring frequency did not follow the starving current.** The first ring (regular-threshold inverters
  6/3 um, 12 starving units a side) ran 1.85 times faster at ff_hot than at ss_cold at a fixed code, while
  the whole code range moved f by 1.40 times, so no code reached 2.44 GHz at either extreme. At ss_cold the
  inverter's own delay was half of the 68 ps stage delay, and the charge held on the inverter source nodes
  reached the output whatever the starving current. We moved to LVT inverters (pfet_01v8_lvt 6/0.35,
  nfet_01v8_lvt 2/0.15), 16 starving units a side (10 coarse, 6 fine) with drains shared in pairs. The
  current that the ring needs for 2.44 GHz now spreads 1.38 times between ss_cold and ff_hot (limit 1.6),
  but the coarse share alone spreads 2.07 times, and f still rises only as I^0.25 (ss_cold) to I^0.47
  (ff_hot). Eighteen variants were tried. Regular-threshold inverters at any width either missed 2.44 GHz
  at ss_cold or never came down to it at ff_hot, and narrower starving devices left saturation.
- **Rings with regular-threshold PMOS stopped at low current at ff_hot.** They either stopped oscillating or
  ran at a small swing that did not follow the current. Frequency sweeps now check the swing, not only the
  crossings.
- **Copy branch starved by its sleep switch.** An NMOS pass switch in the drain of the ncoarse copy branch
  held ncoarse at 0.88 to 0.92 V over every code, and the tuning range at tt was 1.17 times. The switch was
  moved to a footer under the NMOS diode, which gave 1.40 times. vtoi had the same fault and the same fix.
- **IBIAS starved at ss_cold.** An NMOS-only pin switch dropped about 0.6 V and the reference took 11.5 uA.
  A transmission gate replaced it.
- **vtoi upper half-span at ss_cold.** With the new ring, the first-cut vtoi gave +4.4% above 0.9 V. The
  input device went to 20/0.5 with 7 kOhm degeneration and the masters to two units, which keeps the
  master's |Vgs| at 0.94 V (limit 0.95 V) and gives +5.3%.

Output path
-----------

- **Buffer header too small.** A 16 um HVT header left the buffer rail 89 mV low at ss_cold and CLK_OUT
  reached 1.66 V. The high-threshold PMOS is weak at ss and -20 C, so the header is now 48 um (prescaler
  16 um).
- **Buffer edges too slow at ss_cold.** At fanouts near 3 the edges were 80 to 100 ps, the duty error built
  up stage by stage and pulses vanished at 4 GHz. Every fanout is now about 2, and the divider branch leaves
  the chain after the second stage.

Logic
-----

- **Latch with reset raced at reset release.** Synthesis turned a behavioural latch with reset into a plain
  latch with a data mux on RST_N, so a wrong code could be taken as reset ended. The kit latches with their
  own reset (dlrtp, dlrbp) are instantiated instead.
- **Wrong latch cell.** dfflibmap first chose an lpflow isolation latch. Those cells are excluded.
- **Partial REF edge at PD release.** A release while REF is high gives a short first edge on the gated
  clock, so the logic sees the release after two or three edges. The bypass window after release is
  therefore 4.5 to 6 REF cycles. This is harmless and the logic bench checks that range.
- **Drifted held bias recovered only through the filter.** With ``bypass`` low in sleep, a coarse line
  that leaked during a long sleep would come back with the filter's 4 us time constant. PD now forces
  ``bypass`` high, so the held capacitors reconnect to the masters through the bypass path at release.

Benches
-------

- **Time step collapsed at the logic's clock edges.** With trapezoidal integration the whole circuit
  stopped with "timestep too small" at a REF edge after reset. Gear integration with device bypass runs
  through, and the truncation-error control is tightened (trtol 1) so that a ring period reads within 0.2%
  of a 1 ps fixed-step run.
- **Fixed 10 ps steps made sleep as costly as oscillation.** 300 ns of sleep took 240 s. Steps are now
  bounded at 200 ps and set by the truncation error, so sleep runs take long steps.
- **A supply ramp with inputs already high.** The first whole-circuit deck ramped VDD while BAND_IN sat at
  1.8 V, which drove the unpowered logic through its input junctions. The benches now start at full supply
  from an operating point taken in reset.
- **Long start-up from empty filter capacitors.** Starting from a supply ramp, every whole-circuit run spent
  its first 200 ns charging the filters. The operating point is now taken in reset with the band loaded, so
  the run starts with the bias of code 32 and the bypass after reset settles the loaded code.
- **Parameters after the netlist were ignored.** A subcircuit takes a parameter when it is expanded, so a
  ``.param code`` placed after the band source left every trial at code 32. Every deck now sets its
  parameters before the stimulus is included.
- **Repeated breakpoint samples.** ngspice writes a breakpoint twice at the same time, which the crossing
  code first refused as time running backwards. Equal-time samples are merged, and time that decreases
  still fails.
