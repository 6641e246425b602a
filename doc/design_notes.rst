Design notes
============

Each design failure met so far, with its cause and the fix. Figures are from the schematic at the corner
named, run with the design benches under ``benches/design`` through ``signoff sim``. The corner notes
further down come from the five locked corners and the crossings (``benches/design/crossings.toml``).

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
  master's \|Vgs\| at 0.94 V (limit 0.95 V) and gives +5.3%.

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

Corners
-------

The design-bench figures in this section were taken with the first buffer's input stage (1.5 um of
gate) as the ring's load; the benches now carry the present stage (2.1 um), which came later (see Output
path). The first cut, run with the design bench ``ring_current`` (ring with its coarse masters fed from a
current, vtoi at 0.9 V) before anything was changed. The stage current is the coarse and fine starving
current of one stage; k is the exponent in f ∝ I^k between the DAC currents of code 32 and code 63.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at code 0, 32, 63 (GHz)
     - Stage current at code 0, 32, 63 (uA)
     - k
     - n1 swing (V)
     - sp between edges (V)
   * - tt
     - 2.211, 2.585, 2.801
     - 315, 466, 615
     - 0.22
     - 1.62 to 1.70
     - 1.31 to 1.81
   * - ss_cold
     - 1.998, 2.347, 2.549
     - 270, 413, 564
     - 0.23
     - 1.64 to 1.71
     - 1.30 to 1.73
   * - ss_hot
     - 1.818, 2.070, 2.199
     - 290, 435, 575
     - 0.17
     - 1.59 to 1.66
     - 1.32 to 1.73
   * - ff_cold
     - 2.611, 3.123, 3.453
     - 352, 507, 659
     - 0.28
     - 1.61 to 1.71
     - 1.30 to 1.87
   * - ff_hot
     - 2.380, 2.770, 2.990
     - 372, 525, 672
     - 0.21
     - 1.54 to 1.63
     - 1.35 to 1.86

- **Ring delay set by its inverters at ss_hot.** In the first cut sp sat 10 to 30 mV below VDD between
  edges, so the starving PMOS ran in triode and the charge on sp and sn carried each edge. f went as
  I^0.17 at ss_hot, the current needed for 2.44 GHz spread more than 3 times over the five corners, and
  ss_hot did not reach 2.44 GHz even at an extrapolated code 90. Smaller, faster or wider inverters did
  not help (k 0.09 to 0.34 over fourteen variants), because an unstarved three-stage ring of these
  inverters runs at only 3.1 to 4.6 GHz at ss_hot. Each stage now runs from a reservoir on sp and sn
  (one 0.17 pF MIM each), refilled by wide, long starving units (2/0.5 um, about 4 uA/um) that stay
  saturated with sp 0.25 to 0.6 V below VDD. sp and sn settle where the ring draws exactly the starving
  current, so f follows it. The inverter PMOS is a regular-threshold 6/0.15 device. The stage current
  needed for 2.44 GHz now spreads 1.57 times over the five corners (76.5 uA at ss_cold, 48.6 uA at
  ff_hot) and k is 0.47 to 0.56. The cost is a ring swing of 1.0 to 1.4 V.
- **k stops short of 0.7 at ss_hot.** With f = 1/(t0 + Q/I), k = 1 - f/f_max, so k of 0.7 at 2.44 GHz needs
  an unstarved ring of about 8 GHz at ss_hot, which this stage does not have at 1.71 V. The best
  figure is 0.47. Only a change of topology (a current-fed rail shared by the three stages, for example)
  would move it, and the band is in reach at every corner without it.
- **Fine share against half-spans.** The vtoi current rises from ss_cold to ff_hot (30 to 48 uA at
  0.9 V) while the ring needs less current there, so the fine share of the starving current spreads
  about 2.7 times over the corners. One fine unit against three vtoi masters keeps both half-spans at
  5.2% or more at ss and gives a share of 13% at ss_cold, 16% at ss_hot, 22% at tt, 29% at ff_cold and
  36% at ff_hot. One against four gave 10 to 28% but half-spans of 4.2 to 4.6% at ss. A fine current
  that follows the coarse current (a converter tail copied from the coarse master) would close this.
  The fine path's noise grows with the square of its share, so at tt (22.2%) the plan's fine-path line
  moves from -97 to -90.1 dBc/Hz, and with the ring's -91 and the coarse chain's -94 the budget's total
  becomes -86.6 dBc/Hz against the specification's -86 (budget arithmetic, not a simulation; the noise
  bench comes with the model).
- **Band range on the schematic.** With a reference of 34 units (0.59 uA a unit) and a base of 31 units,
  an ideal-DAC trim search (design bench ``ring_tune``) landed on codes 29, 54, 45, 16 and 6 at tt,
  ss_cold, ss_hot, ff_cold and ff_hot, and on codes 10 to 44 at the eight crossings, with a step of at
  most 1.15% of f. The range was re-centred later on the extracted core (see Layout).
- **Divider margin.** The first ``rf_range`` driver swung only 0.7 V at ss, so the 20% toggle margin was
  neither shown nor disproved there. The bench now drives the buffer with a sine between the levels that
  n3 reaches at code 63 and 1.8 V at each corner (design bench ``rf_ring``, extracted core: 0.07 to
  1.51 V at ss_cold, 0.11 to 1.49 V at tt, 0.17 to 1.47 V at ff_hot), through 1.5 kOhm, an estimate of
  a ring inverter's on-resistance. The division is exact at 1.2 times the fastest setting at all five
  corners (3.26, 4.00, 3.28, 4.93 and 4.84 GHz at ss_cold, tt, ss_hot, ff_cold and ff_hot), and reaches
  1.25, 1.40, 1.30, 1.50 and 1.50 times before the first miss (``signoff sim benches/design/rf.toml
  rf_range --corner NAME``, schematic buffer and prescaler, 128 input cycles). ss_cold has the least
  margin, about 4% over 1.2 times.
- **Wake after a long sleep, first attempt.** From the leakage equilibrium of a long sleep the DAC gate
  line settles through the reference diode with a time constant of 17 to 25 ns (gm 130 to 170 uS on
  about 3 pF), and the IBIAS pin itself needs about 25 ns to come back from vdd, so a precharge must be
  accurate to about 0.5 mV. A precharge was built with the gate line, pcoarse and ncoarse parked at vdd
  in sleep and three five-transistor followers (pin to gate line, master to pcoarse, NMOS diode to
  ncoarse) switched onto the lines in a window after release, with staged turn-off (output switches
  first, then inputs, then the amplifiers), which removed 40 to 75 mV kicks onto the lines. It missed
  all the same: 123 ns at tt and 142 ns at ss_hot after 2 us of sleep, 117 ns and 97 ns from the
  equilibrium, and about 400 ns at ff_hot, because the followers' offsets (1 to 9 mV, from drain-voltage
  mismatch over the corners) leave a -1% dip of 20 to 30 ns when they hand over. Worse, the off
  low-threshold pass gate between the follower output and pcoarse leaked into the 4 MOhm filter at
  ff_hot and held pcoarse 100 mV above the master, so the ring nearly stopped in the trim search. The
  followers are also feedback amplifiers, which would need a stability row of their own. The precharge
  was taken out again and band_dac is back to the held gate line of the first cut. A follower that is
  cascoded or auto-zeroed, and a pass device that cannot leak into the filter node, are the next step.
- **Wake after a long sleep, second attempt (taken out).** The hold switch, its delay driver and the
  1 pF gate-line capacitor were replaced by a five-transistor follower that drove the gate line from the
  reference diode, and a second follower that drove ncoarse from the NMOS diode, so the lines came back
  at the tail currents' slew rate from whatever they held, and neither follower ever handed over to
  another path. In sleep the gate line was clamped to vss: left floating, the follower's output device
  lifted it to 1.5 to 1.8 V in a long sleep, the DAC woke with its full current and the ring overshot by
  60%. The design bench ``dac_wake_long`` (core alone, operating point taken asleep, 100 GOhm shunts,
  2 ps steps at most 10 ps) read f within 0.5% of its awake value 66, 71, 79, 57 and 64 ns after release
  at tt, ss_cold, ss_hot, ff_cold and ff_hot, on the schematic. The core was drawn with the followers and
  was DRC and LVS clean at 62,991 um². It failed on the band instead: the followers' offsets were taken
  to be gain errors that the search trims, but at ss_cold the gate line sat about 8 mV under IBIAS, and
  on the extracted core the trim search there ended on code 63 with FAULT, f at 0.9 V 2.295 GHz and at
  1.8 V 2.317 GHz. The followers were taken out and band_dac and the sign-off benches are
  back to the held gate line. The failures met on the way, each fixed within that design:

  - The ncoarse follower, with a 4/1 um input pair, starved its own tail: the tail went into triode as
    soon as ncoarse sat far below ndiode, so it slewed 3 pF at about 25 uA and ncoarse needed 80 ns from
    0 V at ss_cold. A 16/1 um pair with 16 um loads and a 123 uA tail stayed saturated.
  - Follower tails at L 1 um put about 0.9 pF of gate on the IBIAS node and doubled its settling; at L
    0.5 um the same currents needed a quarter of the area (ss_hot long-sleep wake from 99 to 95 ns).
  - With 4 um bypass switches pcoarse trailed the master by 30 to 50 mV during a wake, a 16 ns time
    constant at ss_hot; 12 um switches brought the long-sleep wake at ss_hot from 95 to 78 ns.
  - With the bypass open the ncoarse follower drove only the head of its filter resistor and its output
    pole came up to the mirror pole: 11.4 dB of closed-loop peaking at 224 MHz at tt (AC from IBIAS,
    extracted core). 2 pF of MIM on its output brought the peaking to at most 0.44 dB over the five
    corners.

  A third attempt needs a precharge whose accuracy does not rest on a follower's offset: an auto-zeroed
  or chopped follower, or a replica that is trimmed with the band.
- **The filter freezes the bias after a long sleep.** In the long-sleep case f recovers only while the
  bypass is closed. At tt it is 27% low 120 ns after release and 9.3% low at 150 ns, and from then to
  the end of the run (280 ns) it stays at -9.5% within 0.2%, because the bypass opens 140 to 150 ns
  after release and the filter (4 MOhm, 2 pF) then holds pcoarse and ncoarse where they were. The
  plateau is -39.6%, -23.9%, -3.5% and -2.6% at ss_cold, ss_hot, ff_cold and ff_hot (the wake runs of
  the 27-unit reference on the extracted core, ``signoff sim signoff/veecal.toml wake`` at each corner,
  read in 10 ns windows
  by hand; the bypass time from a run of the ff_hot long case with the lines saved).
  After a long sleep the ring would therefore run that far off for several of the filter's 8 us time
  constants, more than the tuning range (3.5 to 13% each way over the corners) can pull in at tt and
  at ss. Holding the bypass after a
  wake until the gate line has recovered would remove the plateau but would not meet 100 ns, and it
  lengthens every wake run by the same time, so it is left for the third attempt.
- **The long-sleep case and the simulator's shunts.** The long case's operating point, taken asleep, is
  set by the 100 GOhm shunts as much as by leakage. At tt the gate line, pcoarse and ncoarse sit at 0.089,
  0.018 and 0.014 V with the shunts and at 0.163, 1.286 and 0.878 V without them (operating points of
  the wake deck's long case on the extracted core with the 28-unit reference, by hand). The gate line,
  which sets the recovery, starts low either way, and the design bench ``dac_wake_long``, which has no
  shunts, reads 397 ns at tt (schematic core, bypass closed to 1.2 us). The shunts stay. With 1 or
  10 TOhm the whole circuit's operating point at ff_cold fell back to a transient one in the divide and
  free-run decks, and without shunts it did so in the pushing deck, while the ss_cold decks logged an
  expression error in the buffer's res_xhigh_po during the first Newton steps (operating points of the
  plain sign-off decks, divide, free-run, pushing and sleep, at the five corners, by hand).
- **A reference loop for the third attempt, sized on paper.** A loop that closes through the reference
  units themselves (their gate on the DAC line, their drain on the pin, a follower from the pin onto the
  line) has no offset error, because the units' own current sets the line, and would settle with a time
  constant of about 4 ns (150 uS on the pin's 0.6 pF). It puts the pin a follower's gate-source voltage
  above the line, about 1.5 V at ss_cold, where the bench's 20 uA source, a kit PMOS with about 0.4 V of
  saturation voltage, has no headroom at 1.71 V. It also overshoots the line while the pin comes down
  from vdd after sleep, and the follower can pull the line down only through its bias. It was not built.
- **Wake from the parked state, third attempt.** No analog state is held any more. In sleep every bias
  node of band_dac is driven to a rail, the one from which its own diode or the follower restores it with
  full gate drive: the DAC gate line to vdd, the PMOS master and pcoarse to vss, the NMOS diode and
  ncoarse to vdd, and the filter taps with their master through the tap switches, which the forced bypass
  keeps closed. The IBIAS pin goes to vdd through the bias block once the reference footer opens. An
  operating point taken asleep puts every bias node within 1 mV of its rail with or without the 100 GOhm
  shunts (ff_hot, by hand). Four source nodes behind open switches (``ref_foot``, ``ndiode_foot``,
  ``follow_foot``, ``master_src``) still sit between the rails, and move by about 50 mV with the shunts.
  A buffered reference restores the gate line: a PMOS follower drives the line from the pin, and the nine
  reference units close the loop on the pin, so their own current sets the line. The hold switch, its
  driver and the 1 pF line capacitor are gone. The NMOS copy runs 1:1, and nine reference units against
  24 masters triple the master current for the same ring current, which puts every pole at code 0 under
  8 ns (design bench ``dac_poles``, schematic, ns):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Gate line
       - Master
       - pcoarse
       - ncoarse
       - Reference loop margin (degrees)
     * - tt
       - 4.96
       - 5.09
       - 5.34
       - 2.40
       - 71.0
     * - ss_cold
       - 4.73
       - 5.66
       - 6.74
       - 2.74
       - 68.7
     * - ss_hot
       - 6.15
       - 6.42
       - 6.92
       - 3.32
       - 70.8
     * - ff_cold
       - 4.09
       - 4.05
       - 4.19
       - 1.80
       - 72.2
     * - ff_hot
       - 5.40
       - 4.83
       - 4.95
       - 2.22
       - 73.3

  The margin column is the sign-off stability bench's stability.reference_pm_deg on the schematic core
  (``signoff sim signoff/veecal.toml stability --corner NAME --schematic``, run on 2026-12-26 with the
  present dummies), which a separate design deck, since removed, had read the same to 0.1 degree with
  the earlier half-size dummies. On the extracted core the same bench reads 75.3 to 80.5 degrees
  (README). The wake timeline (design bench ``wake_timeline``, schematic core, code 0, bypass held closed, operating point
  taken asleep) gives the time after release for each current and for f to come within 0.5% of its awake
  value, in ns:

  .. list-table::
     :header-rows: 1

     * - Corner
       - IBIAS pin
       - Gate line
       - Master
       - pcoarse
       - NMOS diode
       - ncoarse
       - f
     * - tt
       - 36.1
       - 35.6
       - 34.1
       - 35.5
       - 37.2
       - 38.6
       - 33.9
     * - ss_cold
       - 36.7
       - 36.5
       - 40.8
       - 45.6
       - 44.5
       - 49.7
       - 42.6
     * - ss_hot
       - 45.0
       - 44.5
       - 43.6
       - 46.1
       - 47.9
       - 50.0
       - 44.8
     * - ff_cold
       - 28.6
       - 28.1
       - 27.7
       - 28.7
       - 30.1
       - 31.2
       - 27.8
     * - ff_hot
       - 36.3
       - 35.4
       - 33.8
       - 34.7
       - 36.4
       - 37.4
       - 33.4

  The coarse current is within 0.5% by 50 ns at the worst corner against the plan's 60, and f by 45 ns
  against 75. The time goes into the reference loop: the units first discharge the pin's 0.5 pF from vdd
  with the line parked high, the DAC current overshoots up to about three times for a few ns, and the loop's
  crossover of 17 to 26 MHz then sets 28 to 45 ns. The failures met on the way:

  - A low-threshold NMOS follower put the pin at 1.40 V at tt and 1.49 V at ss_cold, where the bench's
    bias source delivered only 18.2 and 15.4 uA. The PMOS follower puts the pin below the line, at 0.38
    to 0.63 V, with the reference units 45 mV or more above saturation at ss_cold. They then run at a
    lower drain voltage than the DAC units, which carry 2 to 5% more than IBIAS/9, a common gain that the
    search trims and the base group was re-centred for (28 units).
  - With the 27-unit reference and eight masters, the master's 25 uA on 2.7 pF gave a 14 ns time
    constant and the coarse current settled in 106 ns at tt and 137 ns at ss_hot (scratch decks). Sixteen
    masters left pcoarse's pole at 9.8 ns at ss_hot.
  - Twice the follower bias overdamped the loop and woke 4 to 5 ns later at ss_hot.
  - Scaling the NMOS diode footer with the copy ratio left it 8 um wide at three times the current, ncoarse
    rose and the ss_cold band moved four codes. It is 24/0.5 um, at the old current density.
  - With the pin and the parked line both at vdd the 40 um follower leaked 5 uA at ff_hot. Its footer
    now opens in sleep, and the core leaks 2.2 nA (schematic).
- **Frequency step when the bypass opens.** Two causes were found. On the schematic (code 0, bypass
  opened through the logic's buf_4 and inv_4, design bench ``bypass_step`` and scratch variants of it),
  the charge that the bypass and tap switches release moves pcoarse by 0.2 mV at once and the taps'
  charge relaxes into pcoarse through the ladder over about 100 ns: -0.10% at tt and -0.09% at ss_hot
  with the earlier 4 um switches, -0.26% and -0.16% with the 12 um switches. Slower gate edges made it
  worse (-0.31 to -0.66% for 100 kOhm to 1 MOhm in series with the gates), because half-size dummies
  then over-compensate, and single-type switches were worse too (-0.37% at tt). Half-size dummies on
  every tap switch removed the slow part, and with them capacitor-side dummies of 0.6 of the switch width
  brought the schematic step to -0.05% at tt and 0.00% at ss_hot with the 12 um switches (between 0.5 and
  0.6 the lines cross zero near 0.67 for pcoarse and 0.51 for ncoarse, by interpolation). On the extracted
  core the bypass wiring couples 11.0 fF onto pcoarse against 5.8 fF from bypass_b, and with half-size
  dummies pcoarse fell 3.3 mV and f rose 1.2% at the opening (1.0 to 1.6% in the whole circuit). The
  dummies are therefore sized on the extracted core (NMOS 15 um on pcoarse, 5 um on ncoarse, PMOS 6 um),
  and the tap dummies were not added. The wake bench prints the step, which stays above the plan's 0.1%
  at some corners (``signoff/pending``). A schematic run now sees a step of about 1%, because it lacks
  the wiring coupling that the dummies cancel. Shielding pcoarse from the bypass line in the layout, so
  that the schematic and the extracted core need the same dummies, and the tap dummies are the next step.
- **Held-state benches removed.** The design benches ``dac_hold``, ``dac_wake`` and ``dac_wake_long``
  measured the drift and recovery of the held gate line, which no longer exists; their figures above are
  history. ``wake_timeline`` replaces them.
- **Summed group currents misread the major carry.** The DAC footer's drop is shared by every group, so
  superposition fails and the sum of the group currents reads the 31 to 32 step 0.44 LSB low at nominal.
  The DNL design bench ``dac_dnl`` measures both sides of each carry instead. Under 20 fixed-seed samples
  the 3-sigma DNL is 0.46, 0.40 and 0.88 LSB at the 7, 15 and 31 carries at tt (0.41, 0.35 and 0.77 at
  ss_hot), against the plan's 0.25 LSB. With the
  27-unit reference, whose missing instance shifts every later draw of the fixed seeds, the same bench
  read three standard deviations of 0.34, 0.43 and 0.59 LSB at tt over 20 samples on the schematic (``signoff sim
  benches/design/dac.toml dac_dnl --corner tt --samples 20``), with means within 0.04 LSB of zero, so
  about 5.6 times the unit area would meet the plan at the 31 carry.

Settling
--------

The search takes its first wait and the wait of each bit from these design-bench figures (schematic core,
9-unit reference, bypass closed), run once a corner on 2026-12-26.

- **Start-up** (design bench ``startup``, ``signoff sim benches/design/startup.toml startup --corner
  NAME``): the whole macro from a 200 ns supply ramp with every capacitor empty and IBIAS flowing, reset
  released at the end of the ramp and band 32 loaded with the bypass closed. f is within 0.1% of its
  settled value (16-period averages, every later one within 0.1%) after 54.8 ns at tt, 75.6 ns at
  ss_cold, 67.2 ns at ss_hot, 30.9 ns at ff_cold and 30.9 ns at ff_hot. At ff the ring runs up to 44%
  (ff_hot) and 75% (ff_cold) fast in its first 10 ns, before the gate line has come up, and falls to
  its value; at tt it starts 37% slow and overshoots by 51% at 16 ns. The worst figure, 75.6 ns at ss_cold, makes the search's first wait 3 REF cycles
  (93.75 ns). With the held gate line and the 27-unit reference the same bench read 165 to 227 ns.
- **Code steps** (design bench ``dac_step``, ``signoff sim benches/design/dac.toml dac_step --corner
  NAME``): steps from code 32 (31 for the 32-code step) up by the step at 100 ns and back at 400 ns.
  Each figure is the end of the last 32-period window, one started every 2 ns, whose mean frequency is
  more than 0.1% from the settled one, counted from the step, so it includes the window's own 9 to
  14 ns. Time up / down in ns:

  .. list-table::
     :header-rows: 1

     * - Step (codes)
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - 32
       - 33.0 / 39.3
       - 32.9 / 41.4
       - 40.9 / 49.1
       - 25.7 / 31.6
       - 31.7 / 37.5
     * - 16
       - 31.9 / 35.2
       - 33.7 / 39.3
       - 39.6 / 46.7
       - 26.5 / 29.7
       - 30.3 / 33.2
     * - 8
       - 30.7 / 33.3
       - 32.4 / 35.2
       - 36.2 / 42.6
       - 25.0 / 25.6
       - 28.8 / 29.2
     * - 4
       - 26.9 / 29.2
       - 29.0 / 31.3
       - 32.5 / 36.8
       - 21.4 / 23.6
       - 23.2 / 25.2
     * - 2
       - 21.2 / 21.2
       - 25.4 / 27.6
       - 24.7 / 30.7
       - 17.4 / 17.7
       - 13.0 / 15.4
     * - 1
       - 15.1 / 15.2
       - 17.4 / 19.2
       - 16.6 / 22.8
       - 9.5 / 11.8
       - 11.1 / 11.4

  One code moves f by 0.89% at tt, 0.93% at ss_cold, 0.82% at ss_hot, 0.89% at ff_cold and 0.77% at
  ff_hot at code 32 (the same runs), under the plan's 1.2%. Every step settles within 49.1 ns (32 codes
  down at ss_hot), so two REF cycles (62.5 ns) serve every bit at every corner; one cycle (31.25 ns)
  would serve the 1-code step everywhere and the 2-code step with 0.6 ns to spare at ss_hot. These are
  schematic figures: the extracted core's wiring slows the bias lines, and the extracted wake from the
  parked state (40 to 58 ns to 0.5%, wake bench) is the nearest extracted figure.
- **Solver noise.** The first runs of the new table used the trapezoidal rule at the 20 ps step limit.
  A single 32-period window in a settled run then read up to 0.17% off (tt, step 4, at 260 and 660 ns,
  with the gate line, pcoarse and ncoarse steady to 10 uV), so the "last window outside 0.1%" came late:
  up to 226 ns at ff_hot and 190 ns at tt. Cause: the integration error of the trapezoidal rule at the
  ring's edges. Fix: the deck sets gear with trtol=1, which holds a settled run's windows to 5 ppm
  (the same probe); a 10 ps step limit removed the outliers too, but shifted f by 0.3%. The table
  recorded before with the held gate line (75 to 227 ns) carried the same error.

Model
-----

The model (``veecal/model.py``) gives f(code, vtune) at one corner as f = F(I), with I = I_c(code) + w I_f(vtune).
I is stage 3's PMOS starving current, read at operating points of the extracted core with the ring's
output held low through 1 Ohm. One ngspice run takes all 64 codes at 0.9 V, a VTUNE sweep from 0 to 1.8 V
at band 32, and core transients at the fit points. The base and the six group currents come from a least-
squares fit over the 64 codes, with no binary weighting assumed. F is a cubic in ln I through codes 0, 16,
32, 48 and 63 at 0.9 V, continued as the nearer end's power law, and w is fitted on code 32 at 0.6 and
1.2 V with F held. The model bench compares it with core transients at (24, 0.9 V), (40, 0.9 V),
(8, 0.6 V), (56, 1.2 V) and the model's own band.

First runs of the model bench (``signoff sim signoff/veecal.toml model --corner NAME``, extracted core with
the schematic buffer as load) read a worst error of 0.82, 0.82, 0.63, 1.27 and 0.88% at tt, ss_cold,
ss_hot, ff_cold and ff_hot, always at code 8 and 0.6 V, where the model reads high. At 0.9 V the model
agrees with the core within 0.032% at its own band, and picks the bands that the trim search on core
runs picked in the clean-clone CI run of f3591fd (29, 53, 48, 14 and 9). In the CI run of c5419da the
search RTL against the model and the trim search both picked band 8 at ff_hot, where the model's own
rule picks 9; band 8 reads 0.59% below the target on the whole circuit and band 9 0.66% above it on
the model, so the two lie about equally near and the count's phase decides.

- **Group sum off at the carries.** Summing the base and each bit alone read code 63 1.6% off at tt,
  because stage 3's source node rises with its current, and the model then read 0.29% low at code 28.
  The stage current is now taken at all 64 codes, and the group fit's residual (1.1 to 2.7%, the probe's
  compression, not the DAC's) is printed.
- **Quadratic F.** A quadratic in ln I left 0.25% between fit codes. A cubic leaves 0.05%.
- **Joint fit.** Fitting F and w together on every point pulled the 0.9 V curve by up to 0.3%, so F
  comes from the 0.9 V points alone.
- **Output load.** With the core-alone deck's load inverter, f read 1.6% above the core with its whole
  output path (tt, codes 28 and 48), and the model picked band 28 where the trim search picks 29. The
  model's deck now carries the schematic buffer with the CLK_OUT load, within 0.07% of the full path.
- **Fine path off 0.9 V.** The ring's fine response is more concave than the operating-point probe's, so
  the model reads high at low codes and 0.6 V. A quadratic term in the fine step would halve that; it is
  not used, since the error is well within the 3% row.

Phase noise
-----------

The noise bench (``python3 -m veecal.noise``) estimates the phase noise at 1 MHz from ``.noise`` of the
core's schematic blocks at tt, code 29, 0.9 V, with the filter switched in. ngspice has no periodic noise
analysis, so each current noise is turned into frequency noise through its path's df/dI,
S_f = (df/dI)^2 S_I, and L(1 MHz) = 10 log10(S_f / (2 (1 MHz)^2)), summed over independent sources.
The schematic runs at 2.75 GHz at code 29, where the extracted core runs at 2.44 GHz, so df/dI taken on
the schematic reads about 1 dB high.

The first estimate, with df/dI from the bench's own schematic runs, was -84.64 dBc/Hz against the
specification's -86: ring devices -87.5 (the PMOS coarse starving devices' thermal noise at gm/I of about
7.5/V, and the NMOS coarse starving devices' flicker), coarse chain -89.8 (99% the filter resistors), fine
path -92.1 (the nfine diode's flicker and the fine PMOS masters). We made these attempts, each judged on the
same bench (schematic, tt):

- **Filter resistance.** 14 MOhm on pcoarse and 8 MOhm on ncoarse with the 2 pF capacitors read -84.89.
  At 1 MHz the res_high_po ladder acts as a long RC line through its own capacitance to the substrate, so
  its noise falls as 1/C^2 and hardly with R, and the longer ladder cost 0.09 mm^2.
- **Filter capacitance.** 4 pF on both lines read -85.71 (coarse chain -95.4), and with 8 MOhm on pcoarse
  and doubled bypass switches -85.75. The master's gm then sets pcoarse's bypassed pole at 12.8 ns at
  ss_hot (design bench ``dac_poles``, schematic), and wake_time rose to 91.3 ns at ss_cold and 95.4 ns at
  ss_hot (wake bench, extracted core), too little margin on a binding row.
- **Fine path with more gate area.** The fine masters, their copy and the nfine diode at w=4 l=1 read
  -79.13: the ring's fine units stayed at L 0.5, the mirror no longer matched them, the reservoir node sn
  rose from 0.119 to 0.182 V and the NMOS coarse starving flicker took over. The ring's fine units would
  have to change with them, which is a layout change.
- **Longer coarse starving devices.** The ring's PMOS coarse starving devices, masters and copies at L 1
  read -83.49. Their own noise fell by 3.4 dB, but sn rose to 0.146 V and the NMOS side's share with it.
- **Carried: 3 pF on both lines.** -85.40 on the schematic (coarse chain -93.1), about -86.4 with df/dI at
  the extracted core's 2.44 GHz. pcoarse's bypassed pole is 9.8 ns at ss_hot and 7.0 ns at ff_hot
  (``dac_poles``, schematic), over the plan's 8 ns at ss_hot, and the wake bench on the extracted core
  read 77.3 ns at ss_hot and 74.9 ns at ss_cold (69.5 ns for the interrupted sleep), with the bypass step
  down to +0.097% at ss_cold and +0.006% at ss_hot. The core grew from 52,986 to 56,487 um^2 and is still
  clean (``signoff run signoff/core.toml``, SIGNOFF PASS).

With the band (29) and its frequency (2.4395 GHz) taken from the model on the extracted core, and the
schematic's df/dI scaled by the ratio of the frequencies, the bench reads -86.45 dBc/Hz at tt
(``signoff sim signoff/veecal.toml noise --corner tt``): ring devices -88.6, of which the starving
devices -89.0, fine path -93.2, coarse chain -94.1. The row is met with 0.45 dB to spare, and the stretch
row's -92 is missed. The ring's own starving devices now dominate. Going further means more stage current, and so more power,
rather than resizing.

Layout
------

The core is drawn by ``layout/core.py`` from the block netlists, so a resize needs no change to the
script. It is clean in Magic and KLayout DRC and matched by netgen (``signoff run signoff/core.toml``).

- **Ring nodes in the general channels.** n1, n2 and out first ran through the met2 channel tracks with
  met1 stubs across the tap strips, and out also crossed every spine, 5 to 7 fF a node. The extracted
  ring ran 27% slower than the schematic at a fixed current and the band search ran out of codes at tt.
  The inverters are now one compact block with shared PMOS and NMOS gates, li hops to the next gate,
  the dummy loads on the hops and a minimum-width met2 return and riser to the top edge: 2.11, 2.11 and
  3.14 fF on n1, n2 and out, and the extracted ring is 10% slower than the schematic (2.538 against
  2.814 GHz at 22 uA, tt, design bench ``ring_layout``). out carries 1 fF more than n1 and n2, because
  the return from stage 3 to stage 1 spans two cells.
- **Gate poly between the rows.** A 2 um gap between the inverter PMOS and NMOS added about 0.6 fF a node;
  it is now 0.7 um, the least that the pad and well spacings allow.
- **Return across the PMOS source columns.** A 0.3 um met2 return over the sp columns added 1.2 fF of
  coupling to out; it now runs over the shorter NMOS row.
- **Port label off its wire.** The out label sat 0.1 um beside the minimum-width riser and LVS split the
  net in two. Labels are placed on the exit point.
- **Spacing and enclosure.** Poly contacts 0.23 um from p-diffusion (licon.9 needs 0.235 um), li ends short
  of the gate bar's contacts (li.5), met1 pads 0.12 um apart on neighbouring tracks, guard-ring contacts
  closer than 0.17 um at the corners and small met3 pads were all met by moving or growing the shapes.
- **Latch-up.** DAC array diffusion lay more than 15 um from a substrate tap (Magic's LU.2); tap strips
  now run under each channel.
- **Capacitor straps over resistor taps.** met4 straps from the filter capacitors crossed the resistor tap
  stacks and shorted to vdd; the capacitors now sit beside the resistor meanders.
- **Common centroid with two odd groups.** Bit 0 and an odd base group left one reference pair out of the
  full grid; the two odd groups share one mirrored pair.
- **Band range on the extracted core.** With the range set on the schematic (reference of 34 units),
  the extracted core needed code 63 at ss_hot and ran out at ss_cold. The reference is now 28 units
  (0.71 uA a unit), and the trim search on the extracted core lands on codes 28, 57, 47, 13 and 7 at
  tt, ss_cold, ss_hot, ff_cold and ff_hot (benches ``core`` and ``tuning``).
- **Band range after the trials closed the bypass.** The search's trials read about 2% lower with the
  bypass closed (see Benches), and with 28 reference units the search landed on codes 31, 60, 52, 14
  and 7 (``signoff sim`` of ``tuning`` at each corner), so ss_cold left only three codes above it. With
  27 units (0.74 uA a unit) it lands on codes 6 at ff_hot and 57 at ss_cold (``tuning`` at those
  corners); the other corners are in the results of the README.
- **Band range with the reference loop.** The reference units of the follower loop run at a lower drain
  voltage than the DAC units, which then carry 2 to 5% more than IBIAS/9. With the base group at 31
  units the search landed on codes 26, 50 and 5 at tt, ss_cold and ff_hot (extracted core). With 28
  units it lands on 29, 53, 48, 14 and 9 at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim`` of
  ``tuning`` at each corner). The redrawn core is 52,986 um² against 59,734 um² before, by the same
  bounding-box measure, because the hold capacitor went.
- **Supply pushing with the reference loop.** The stretch row supply_pushing reads 0.852, 1.177, 1.032,
  0.753 and 0.711 GHz/V at tt, ss_cold, ss_hot, ff_cold and ff_hot (pushing bench, extracted core, the
  clean-clone CI run of f3591fd), against 0.781, 1.041, 0.988, 0.652 and 0.653 GHz/V with the held gate
  line and 27 reference units (the sign-off run of 03:24 UTC on 2026-12-26). It is now missed at
  ss_hot as well as at ss_cold. The bench moves only the macro's supply (IBIAS and VTUNE come from the
  bench supply), so the change is the macro's own; its cause was not analysed in this step.

Crossings
---------

The trim search of the ``tuning`` bench was run once at each crossing on the extracted core with the
schematic buffer and prescaler, by ``signoff sim benches/design/crossings.toml tuning --corner NAME``,
with the 9-unit reference and the buffer's first stage on vdd. The bypass dummies were resized after
these runs; they do not act in the trials, which keep the bypass closed. Passives go with the
transistors at the five locked corners, so the last four rows cross them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - f at 0.6, 0.9, 1.2 V (GHz)
     - Half-spans below and above (%)
   * - ss, 1.89 V, -20 C
     - 39
     - 2.282, 2.433, 2.591
     - 6.24, 6.49
   * - ss, 1.89 V, 85 C
     - 36
     - 2.291, 2.438, 2.576
     - 6.00, 5.68
   * - ff, 1.71 V, -20 C
     - 19
     - 2.177, 2.441, 2.677
     - 10.82, 9.65
   * - ff, 1.71 V, 85 C
     - 13
     - 2.191, 2.446, 2.662
     - 10.41, 8.81
   * - tt, passives high
     - 31
     - 2.272, 2.445, 2.613
     - 7.10, 6.85
   * - tt, passives low
     - 27
     - 2.214, 2.442, 2.652
     - 9.35, 8.59
   * - ss_hot, passives low
     - 45
     - 2.320, 2.446, 2.547
     - 5.13, 4.16
   * - ff_cold, passives high
     - 18
     - 2.202, 2.446, 2.676
     - 9.99, 9.40

Every band lies within the codes 9 to 53 that the five corners span, no search ended on FAULT, and the
buffer now works at ss, 1.89 V, 85 C, where the fixed-threshold stage had left CLK_OUT stuck high. The
runs with the held gate line and 27 reference units landed on codes 11 to 45.

Output path
-----------

- **Buffer input threshold above the ring's swing.** The ring stages now swing from about 0.1 V to 1.3 V,
  centred near 0.7 V at every corner (design bench ``ring_swing``), while the buffer's first inverter
  switched at 0.82 to 0.94 V. At ff_hot the part of each cycle above that point was so short that the
  chain never toggled and CLK_OUT stayed low. The first stage is now a low-threshold NMOS of 1.4 um
  against a PMOS of 0.7 um, which switches at 0.708 to 0.722 V at tt, ss_hot and ff_hot. A PMOS of
  0.42 um switched at the right point but could not lift its output at ss. The ring's dummy loads on n1
  and n2 follow the new sizes. CLK_OUT swings rail to rail at all five corners at code 32.
- **Buffer dead at ss, 1.89 V, 85 C.** At this crossing the ring swings from 0.09 V to 1.72 V, so its
  centre is at 0.91 V, and the first stage's 0.72 V switching point left the low part of each cycle too
  short: CLK_OUT stayed high and the trim search found no edge (design benches ``ring_swing`` and
  ``tuning`` in ``benches/design/crossings.toml``). A stage that switched at 0.78 V toggled there and at
  ff_hot but with CLK_OUT only down to 0.22 V, so no fixed switching point has margin over a swing
  centre that moves from 0.70 to 0.91 V. n3 is now coupled through a 59 fF MIM into an inverter that
  biases itself at its own switching point through about 280 kOhm of res_xhigh_po (18 ns, 20 periods of
  the slowest ring). In sleep a small transmission gate opens the feedback and the input is parked low.
  The design bench ``buffer_range`` (schematic core, buffer and prescaler) divides exactly by 16 at code
  0 and 63, tuning 0 and 1.8 V, at ss_cold, ss_hot, ff_cold and ff_hot and at ss, 1.89 V, 85 C, with
  CLK_OUT swinging 1.73 to 1.97 V and a duty cycle of 44 to 49%. Six of the eight crossings were not run
  with this stage. In the sign-off run of the whole macro (extracted core) the divide bench gives
  exactly 16 in all 20 runs (codes 0 and 63, tuning 0 and 1.8 V, five corners), where the second buffer
  gave it in 12.
- **CLK_OUT glitch at wake.** With the feedback resistor tied to the parked input in sleep, a1 sat near
  0.19 V while the clamp held CLK_OUT low, and CLK_OUT rose for a moment at the release, before the ring's
  first edge. The feedback switch fixes it.
- **n3 loaded three times more than n1 and n2.** A 0.3 pF coupling capacitor passed the whole coupled node
  (gates, resistor end, park drain, wire) to n3: 8.6 fF against the dummies' 3.06 fF. The capacitor is
  now 59 fF with a 0.5/1.0 um first inverter, and the feedback resistor is split in two legs so that only
  one leg's end capacitance sits on the coupled node. n3 now sees 3.67 fF (design bench ``rf_input``,
  tt), 20% above the dummies. It is listed in ``signoff/pending``.
- **Small first inverter lost CLK_OUT above 3.5 GHz.** A 0.42/0.84 um first stage swung a1 only from 0.3
  to 1.3 V, and the regular-threshold common stage switched above a1's mean. Low-threshold NMOS in the
  common, clock and divider stages put each switching point on its input's mean.

- **The buffer oscillated by itself with the ring at rest.** The stability bench (Middlebrook's double
  injection at the feedback resistor's coupled end, n3 at AC ground) found the self-bias loop
  regenerative at DC at tt (+18.9 dB at 180 degrees) and ff_hot (+4.5 dB), and 48.8 degrees of margin at
  ss_hot. The first stage ran from the switched rail vbuf with the rest of the chain. At rest every
  chain stage sits near its switching point and draws crowbar current, the 48 um header turns changes
  of that current into changes of vbuf, and they reached a1 through XMp1's source: with coupled driven
  at tt, a1 followed it at +8.8 instead of the stage's own -12.9. A transient with n3 at rest showed
  CLK_OUT toggling every 7.7 ns. The first stage now runs from vdd, and the margin is 81.1, 72.3, 75.8,
  86.1 and 86.5 degrees at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim signoff/veecal.toml
  stability --corner NAME``, schematic). The parked input keeps XMn1 off in sleep, and the buffer and
  prescaler leak at most 8.0 nA at ff_hot against 4.8 nA before (design bench ``rf_sleep``).
- **A regenerative loop read as a pass.** The first stability bench took the margin as 180 degrees plus
  the phase at unity gain. A loop gain that is negative at DC starts at 180 degrees, so tt read 307 degrees.
  The phase is now counted from -180 degrees in that case, and a loop that never reaches unity gain gives no
  figure and fails.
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

Band search
~~~~~~~~~~~

The search follows the rules of ``veecal/search.py``: a successive approximation over the six bits, then
the code above the result, the nearer count kept. Both candidates have already been counted by the
trials unless every bit was dropped, so a search takes six windows, or seven with a window on code 0:
203 REF cycles from the request (reset release, PD release or CAL) to DONE, or 235. Each edge of DIV_OUT
has its own two synchroniser flops and counter (the rising-edge counter full, the falling-edge one
modulo 4), and DIV_OUT is gated by the search's ``active``, so nothing in its domain toggles outside a
search.

- **Logic cells multiplied the whole circuit's simulation time.** The logic with the search is 334 cells
  against the plan's about 100: two stored counts and their comparison for the nearer-code rule (about
  100 cells), the sequencer (about 130), the edge counters (15 flops) and the result's muxes and latches
  (about 60). A 40 ns whole-circuit run (tt, extracted core) took 927 CPU s with it, against 173 s with
  the old 44-cell logic and 163 s with the logic built without the search, because ngspice's time
  follows the transistor count and the kit cells outnumber the analog devices. ``make logic-netlist``
  therefore also builds the logic with SEARCH = 0, and the whole-circuit decks that load their band with
  BAND_LOAD, where the search never acts, include that netlist. The sleep bench keeps the whole logic
  for its leakage.
- **Sleep bench with the whole logic.** With REF running in every case the sleep bench took 38.7 CPU
  minutes (``sleep.idd_ua`` 0.266 uA at ff_hot), five times as long as before. The rail and divider
  cases now run with REF stopped and steps of up to 10 ns, REF runs in one case, so its gate's share is
  still measured, and the seven cases run side by side, one ngspice run each. As a single deck the bench
  started last in a clean-clone sign-off run, 34 minutes in, and was still running alone ten minutes
  later, so the cases were split.
- **A BAND_LOAD held through reset would have left a search pending.** The old request flop cleared only
  on BAND_LOAD's rising edge, and every whole-circuit stimulus raises BAND_LOAD before reset ends. The
  reset half of the request is now a kit latch gated by BAND_LOAD, which clears it by level as reset
  ends.
- **A wrong window length passed the cocotb bench.** A 27-cycle window planted on a copy failed only two
  cases, because each count matched the edges that the counters saw and the reference search ran on the
  same counts. Each count is now also checked against the table's frequency over 28 cycles (within
  one), and the same slip fails ten cases.

Search on the transistors from power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cosim`` runs the search with the logic in Verilator through ngspice's d_cosim, built from the RTL
and the kit's functional cell models, and the core (schematic), buffer and prescaler as transistors.
Every switch line leaves the logic through a bridge with 100 ps edges into a kit buffer of the logic's
own output strength, so the analog blocks see a real driver. The supply ramps over 200 ns with every
capacitor empty and IBIAS flowing, and reset is released at its end with PD low and no BAND_LOAD. The
Verilator model has no gate delays and is two-state, so it shows the sequence, not the logic's timing.

The run of 2026-12-26 (commit 255ebd4's RTL, tt) chose band 19 without FAULT, with DONE at 6333.8 ns,
6133.7 ns (196.3 REF periods) after reset release. The model fitted on the schematic core at tt
(``signoff sim signoff/veecal.toml model --corner tt --schematic``) picks the same band, 19; the extracted
core, which runs slower, takes band 29. The run took about 74 minutes on one thread beside other runs,
about 0.65 CPU seconds per simulated ns when alone. The schematic core was used because the extracted
one costs 2 to 3 CPU seconds per ns.

Logic flow
~~~~~~~~~~

``python3 -m veecal.flow`` runs the kit's stock OpenROAD flow on the RTL (sky130hd, slang front end,
CORNERS slow and fast with the ss_100C_1v60 and ff_n40C_1v95 libraries, both outside the macro's supply
and temperature range on the safe side), then OpenSTA with one corner loaded at a time on the routed
netlist and its parasitics, with a 5% derate. REF is timed at 31.25 ns and DIV_OUT at 3.3 ns, above the
fastest ring (code 63 at 1.8 V tuning, ff_cold); BAND_LOAD and CAL clock the request's flops and are
asynchronous to both, and no port path is timed, since every input crosses through a synchroniser or
is static during a search. The design run (``signoff sim signoff/veecal.toml flow``) read a worst setup
slack of 0.054 ns at the slow corner, on the rising-edge counter's increment in the DIV_OUT domain, a
worst hold slack of 0.172 ns at the fast corner, and no routing violation. That path joins the slowest
logic with the fastest ring, which no single die has.

Benches
-------

- **Time step collapsed at the logic's clock edges.** With trapezoidal integration the whole circuit
  stopped with "timestep too small" at a REF edge after reset. Gear integration runs through, and the
  truncation-error control is tightened (trtol 1) so that a ring period reads within 0.2% of a 1 ps
  fixed-step run. Device bypass, first used with it, is off now (see below).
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
  bypass has opened. In the core trial's deck with the bypass closed, on the present extracted core, the
  kick is 0.6% at 8 ns (tt, code 29, by hand), and the search trials now keep the bypass closed (see
  below); the whole circuit's start was not run again.
- **Dropped edge in the divider's first periods.** Started from an operating point, the TSPC stages'
  dynamic nodes sit at values that no clock edge left there, and one of the first divided periods at tt
  (code 0, 0 V tuning) held 15 input edges. The divide bench counts from 50 ns on. After a wake the logic
  waits two REF cycles before it counts, which covers the same effect.
- **Measure names that shadow nodes.** A measure named ``ibias`` in the sleep deck hid the node IBIAS from
  the next measure, which then failed. Measures now carry an ``_avg`` suffix.
- **Parameters after the netlist were ignored.** A subcircuit takes a parameter when it is expanded, so a
  ``.param code`` placed after the band source left every trial at code 32. Every deck now sets its
  parameters before the stimulus is included.
- **False operating point of the whole circuit.** The first cut's seeds from an operating point of
  band_dac and vtoi did not hold. With them, the whole circuit's operating point at tt still ended with
  the logic outputs near 0.85 V and 0.2 A drawn from the supply, and the benches only worked because
  the transient recovered within the 195 ns before their windows. ``.nodeset`` seeds gave the same
  state. Source stepping found the right point at tt with the first-cut blocks but failed at ss_hot and
  with the resized blocks, and the core with its output path failed the same way while the core alone
  converged at once. The cause is the prescaler: with its clock at rest, the dynamic nodes of a TSPC
  stage have no path to any rail. 1 TOhm from every node to ground (``rshunt=1e12``, about 2 pA a node,
  since lowered to 100 GOhm, see below) gives them one, and the whole circuit then finds its reset state and awake bias with no seeds at all
  (pcoarse equal to the master node, 0.25 mA at ss_hot). The seeding run is gone and the whole-circuit
  benches are plain decks.
- **Device bypass accepted a false operating point.** With the self-biased buffer in place (first found
  with the followers of the second wake attempt as well), the whole circuit's operating point again came
  out with IBIAS at about 0.06 V, the band latches near mid-rail and 0.2 A drawn, while ngspice reported
  that true gmin stepping had completed. KCL did not hold at the bias source's gate, so this was not a
  solution at all. With ``bypass=1`` ngspice skips the evaluation of devices whose voltages barely move,
  and that let the stepping accept it. On the present core (held gate line) with the free-run stimulus,
  ``bypass=1`` with 1 TOhm shunts gave IBIAS 0.062 V and 0.217 A at tt and 0.065 V and 0.230 A at
  ff_cold; without device bypass and with 100 GOhm shunts (``rshunt=1e11``) all five corners converge
  (tt through true gmin stepping, IBIAS 0.781 V, 0.37 mA). These were operating points of the sign-off
  free-run deck with its analysis cut to 20 ps, run by hand.
- **The ring never ran before sleep in the wake bench.** The wake stimulus had no ``.ic`` on n3, so the
  awake operating point left the ring resting at its balanced point, where the solver never starts it,
  and the short case slept from a ring that had not run. Its figures from the earlier runs come from a
  wake that was sound, but its settled frequency was only read after the release. The stimulus now
  holds n3 low for the operating point, as the other whole-circuit benches do.
- **Wake bench too long for CI.** With the ring running before sleep, the two wake cases took about 50
  minutes a corner in one ngspice run. The long case now starts its sleep at the operating point and is
  released at 100 ns, the short case sleeps from 120 ns, and steps may grow to 1 ns while the ring is
  parked. The command bench ``wake`` runs the deck's two cases as two ngspice runs side by side and reads
  both with the post script's code.
- **Core trials read the AC-coupled buffer's start.** The trials of the search, tuning and overlap
  benches take the operating point with n3 held low, so the buffer's coupled input biased itself at its
  switching point against a resting n3, and once the ring ran the coupling capacitor carried the whole
  of the ring's mean. The first stage dropped edges for the first 2 to 3 ns of the window, worst at
  ss_cold and high codes: at code 63 the count read 2.257 GHz where the steady period gave 2.494 GHz, so
  f fell with the code above 56 and the search ended on 63 with FAULT (sign-off run of the working tree,
  stopped). The trials now hold the coupled input low with n3 for the operating point, which is where
  the park switch leaves it after sleep, and the same trial reads 2.502 GHz by count and 2.500 GHz by
  its steady period (run by hand). The whole-circuit benches start their windows after 195 ns and wake
  from the parked state, so they were not affected.
- **Core trials read 2% fast with the filter bypass open.** At tt and code 29 the search's core trial
  read 2.448 GHz while the whole circuit read 2.396 GHz in its window (195 to 240 ns), so
  whole_in_window missed by 0.2%. Runs of the extracted core by hand (tt, code 29, 2 ps steps, 60 ns)
  found two causes, both with the bypass open. First, the operating point put pcoarse 4.3 mV and
  ncoarse 2.7 mV below their masters. The extracted filter has about 80 internal nodes, each with its
  100 GOhm shunt (rshunt in the sign-off options), and their currents drop across the 4 MOhm. Without
  the shunts the drop is 10 uV on the extracted core and at most 32 uV on the schematic at the five
  corners, so real leakage plays no part. Second, the ring's start couples onto pcoarse through the
  starving devices' gates and moves it by another 1.9 mV, which the 8 us filter keeps through the
  window. Together they read f 2.0% high: 2.454 GHz with the bypass open against 2.406 GHz with it
  closed (40 to 56 ns). With the bypass closed the master's ripple is 34 uV peak to peak, so the master
  diode rectifies nothing, and pcoarse sits on the master. The first guess, ring edges rectified by the
  master diode through the closed bypass, is therefore wrong. The trials now keep the bypass closed, as
  the settling wait of a search window does before the bypass opens. With them the search landed on
  code 31 at tt and the whole circuit read 2.437 GHz there (``signoff sim signoff/veecal.toml whole``,
  tt, before the range was re-centred), 0.44% under the trial at the same code. Most of that is the
  ring's start, which the trial's window (8 to 30 ns) still catches: with the bypass closed f is 0.6%
  high at 8 ns, 0.1% at 28 ns and within 0.03% from 40 ns on (extracted core, tt, code 29, by hand), so
  the window reads 0.31% above the settled value. A later window would cost two thirds more time in
  every trial, so the trials keep it and the search's counts carry that bias.
- **Design-bench steps too coarse at 3.4 GHz.** ``dac_wake_long`` with 5 ps steps at most 50 ps read the
  ring 5% off at ff_cold and ff_hot against 2 ps at most 10 ps, with period noise of 1 to 2%. The wake
  figures above use the finer steps.
- **Divider count from the first edges.** The design bench ``rf_chain`` read a ratio of 14.9 at ff, 1.71 V,
  85 C, because it counted from the second DIV_OUT edge, which falls in the prescaler's start from an
  operating point. Counted from 10 ns on, the ratio was exactly 16 at all eight crossings with the first
  buffer. With the second buffer, whose first stage switched at 0.72 V to suit the ring's swing, it was
  16 at seven crossings, but at ss_hot and at ss_hot with passives low the bench's rail-to-rail square
  driver left CLK_OUT between 0.58 and 1.77 V and the count failed: the skewed stage fell fast and rose
  slowly on a square input. The present AC-coupled stage was not run in ``rf_chain``. The sign-off divide
  runs, driven by the ring itself at code 0 and 63, are the check of the chain as it is.
- **Divider count at a delay of one input period.** In the sign-off run of the 27-unit reference the
  divide run at ss_hot, code 0 and 0 V tuning read 47 CLK_OUT edges in three DIV_OUT periods (15.67).
  Counted period by period, each held exactly 16. From CLK_OUT to DIV_OUT the chain takes about 0.76 ns,
  one period of the 1.3 GHz ring, and the ring was still slowing by 6% over the window, so the first
  DIV_OUT edge came 3 ps after a CLK_OUT edge and the last 20 ps before one, and the count over the
  whole span lost the edge at its start. The count now moves every DIV_OUT edge to the middle between
  CLK_OUT edges by their mean phase first, and reads exactly 16 in all 20 runs of that sign-off run
  (post script re-run on its waveforms). A unit test with a drifting period and such a delay reads 111
  edges in seven periods by the old count and 16 a period by the present one.
- **False operating point of the buffer's feedback.** In the same run the long-sleep wake case at
  ff_hot gave no CLK_OUT edge after the release. Its operating point, taken asleep, had put the buffer's
  coupled input at -1.29 V with the park switch on, a false state of the res_xhigh_po feedback
  ("Notes on signoff, ngspice and the kits", section SKY130, warns of such operating points), and the
  first stage never crossed its threshold. The wake stimulus now
  holds the coupled input at 0 V for the operating point, where the park switch holds it in sleep, as
  the core trials' stimulus already did.
- **Repeated breakpoint samples.** ngspice writes a breakpoint twice at the same time, which the crossing
  code first refused as time running backwards. Equal-time samples are merged, and time that decreases
  still fails.
- **Divider count while the ring changes speed.** After BAND_LOAD the ring moves from band 32 to the
  loaded code. At code 0 its period grows from 450 to 750 ps while the CLK_OUT to DIV_OUT delay (0.57 ns
  at tt, 0.78 ns at ss_hot) slides across a whole CLK_OUT edge, and a plain count between DIV_OUT edges
  read 15 in one period (tt and ss_hot, code 0, 0 V). The count now places each DIV_OUT edge on the
  interpolated CLK_OUT cycle number and refuses any period more than 0.3 cycle from a whole number. The
  figure is the worst single period, so one lost edge reads 6.25%.
- **Divide run stopped on its last edge.** The divide deck stops once DIV_OUT has given five rising edges.
  At ss_hot, code 0, 1.8 V it stopped 0.23 ns after the fifth, with no CLK_OUT edge after it, and the post
  script read three periods and failed. Runs now continue 2 ns past the stop.
- **Group currents with the bypass open.** The operating points of the overlap sweep had the bypass open,
  where the 100 GOhm shunts drop about 4 mV across the 4 MOhm filter and the code steps read about 6.7%
  small. Near-tied transitions then swapped (tt sample 2: 3 to 4 over 1 to 2). The sweep now keeps the
  bypass closed and powers the load inverter from its own supply, so its current stays out of the steps.
- **ngspice control blocks.** A sweep by ``alter`` without ``reset`` runs its operating points five times
  faster (64 in 4.4 s against 21 s), but a transient after ``alter`` alone ran about 1.5 times slower, so
  the overlap deck's transients re-parse with ``alterparam`` and ``reset``, and the bench checks on one
  code current that the sample's mismatch draw held. A vector made after an analysis is lost when the next
  analysis opens a plot, so figures are kept in vectors made before the first analysis or in variables.
- **A sign-off run past CI's 120 minutes.** On a slower machine the clean clone of 2f6ea3c took 148
  minutes, about 2.7 times the same work on the machine before, and CI stopped the next run at 120
  minutes. ngspice had solved with Sparse 1.3. With KLU (``klu`` in the sign-off options) a divide run of
  the whole circuit (tt, code 63, 1.8 V; ``signoff sim`` of the divide bench on 2026-12-27, extracted
  core, schematic output path and logic) took the same 3219 time points and read 3.29856 against 3.29854
  GHz, in 218 CPU s against about 480 s of wall time for Sparse beside it. ngspice 45 runs no ``.noise``
  with KLU, and the first clean clone with KLU lost phase_noise to it, so the noise deck sets Sparse again.
- **A stopped REF restarted the sleep runs' steps.** With ref_on = 0 the REF source was a pulse of no
  height, whose corners still put four breakpoints a period into the run, 384 in 3 us, each restarting
  the steps from a small one. Stopped, its first edge now lies a second away. The case at 1.5 V rails and
  divider state 1 (ff_hot; single ngspice runs of the sleep bench's deck on 2026-12-27, extracted core,
  schematic output path and whole logic) read 0.264322 against 0.264342 uA and took 116 CPU s with KLU, where the old
  deck with Sparse had taken about 12 CPU minutes beside a similar load.
- **Seven sleep runs at once ran the machine out of memory.** Each sleep run holds about 2.7 GB with the
  whole logic (maximum resident size by ``/usr/bin/time``). In a run of ours with three more such runs
  beside the bench's seven, the kernel ended two of them for want of memory (23 GB, no swap), and seven
  beside the other benches' runs of about 1 GB each come close to it. The bench now runs three at a time,
  the REF-running case first. That case keeps its 1 ns steps: with 5 ns it read 0.265676 against
  0.265548 uA (both with KLU, single runs of the same deck on 2026-12-27) and saved only a quarter of its
  679 CPU s.
