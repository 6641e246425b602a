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

- **Held lines leaked through wide hold switches.** Transmission gates of 4 and 8 um on the filter
  capacitors let pcoarse drift +2.0 mV/us and ncoarse +2.8 mV/us at ff_hot, because with the bypass held
  in sleep the master nodes float to vdd and the open gates sat across 0.7 to 0.9 V. The series hold
  switches were removed. High-threshold headers, a long feed switch and footers now cut every path into
  the master and NMOS-diode nodes, and each line holds together with its master through the closed
  bypass (pcoarse +0.29 mV/ms at ff_hot).
- **A pin switch disturbed the reference at both ends of sleep.** On entry the DAC gate line fell 47 mV as
  the units went into triode, and on wake the 0.5 pF pin, charged to vdd, landed on it (7.4% off at 60 ns
  after release). The reference diodes now sit on the pin with a footer that opens in sleep, and the DAC
  gate line is a separate held line behind a hold switch that closes 15 to 40 ns after release.
- **Slow bypass.** A standard-threshold bypass gate was 5.8 kOhm at mid-rail (45 ns time constant) and the
  masters' gm is only 0.2 mS, so the first 4 pF filter did not settle in 4 REF cycles. The bypass is now an
  LVT transmission gate of about 1 kOhm, the filter 2 pF with 4 MOhm in four segments, and the segment
  taps are bypassed too, because the resistor's own capacitance to the substrate left a 60 ns tail.
- **Bypass turn-off kick.** Opening the bypass put -0.9 to +1.5 mV on pcoarse. Half-size dummy switches on
  the capacitor side cut it to -0.13 to +0.32 mV.
- **BSIM check failure.** A pfet_01v8_hvt of L = 10 um stops the ss simulation with a negative Pclm. The
  hold driver uses L = 4 um and a MOS capacitor instead.
- **Band range short at ss_cold.** With the reworked ring, a base of 36 units at 0.8 uA left ss_cold needing
  code 64.5. The base is now 40 units and the reference 24 units (0.83 uA a unit), a range of 2.58 from
  code 0 to code 63.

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
  1.8 V, which drove the unpowered logic through its input junctions. The benches now start at full supply.
- **No reliable operating point for the core.** With band_dac, vtoi, ring, buffer and prescaler together,
  ngspice's gmin stepping ended on a state with the IBIAS pin at 1 mV, the reference collapsed and 16 mA
  into band_dac, which is not a solution of the circuit. Removing any one block, or solving band_dac and
  vtoi alone, gave the right point. Every bench now takes an operating point of band_dac and vtoi alone
  at its code and tuning voltage and seeds the bias nodes of the full deck with it (``.ic``), with n3 held
  low to start the ring. A power-up ramp instead was tried and is too slow for a bench: the 20 uA
  reference charges the 0.5 pF pin and the 2.6 pF gate line in about 150 ns before the bias can settle.
- **Start-up kick through the bypass.** With the bypass closed, the ring's start disturbs the masters and
  the reference (IBIAS moved from 0.80 to 0.82 V) and f is up to 6% high for about 100 ns at tt. With the
  filter in, the 4 MOhm resistors keep the kick out. Benches that load a band therefore measure after the
  bypass has opened, and the search trials, which start with the filter in, match them.
- **Dropped edge in the divider's first periods.** Started from an operating point, the TSPC stages'
  dynamic nodes sit at values that no clock edge left there, and one of the first divided periods at tt
  (code 0, 0 V tuning) held 15 input edges. The divide bench counts from 50 ns on. After a wake the logic
  waits two REF cycles before it counts, which covers the same effect.
- **Measure names that shadow nodes.** A measure named ``ibias`` in the sleep deck hid the node IBIAS from
  the next measure, which then failed. Measures now carry an ``_avg`` suffix.
- **Parameters after the netlist were ignored.** A subcircuit takes a parameter when it is expanded, so a
  ``.param code`` placed after the band source left every trial at code 32. Every deck now sets its
  parameters before the stimulus is included.
- **A .nodeset in place of the seeding run.** With the seeds given as ``.nodeset`` instead of ``.ic``, the
  whole circuit's operating point at tt still ended with IBIAS at 71 mV, the DAC gate line at 21 mV and
  0.2 A from the supply, the same false state as plain gmin stepping. The whole-circuit benches keep the
  operating point of band_dac and vtoi as their seed. The core alone (band_dac, vtoi and ring with the
  buffer's first stage as its load) finds the right point with no seed at all (IBIAS 0.800 V, pcoarse
  0.952 V at code 32, tt), so the core bench runs without one.
- **Divider count from the first edges.** The design bench ``rf_chain`` read a ratio of 14.9 at ff, 1.71 V,
  85 C, because it counted from the second DIV_OUT edge, which falls in the prescaler's start from an
  operating point. Counted from 10 ns on, the ratio is exactly 16 at all four supply crossings.
- **Repeated breakpoint samples.** ngspice writes a breakpoint twice at the same time, which the crossing
  code first refused as time running backwards. Equal-time samples are merged, and time that decreases
  still fails.
