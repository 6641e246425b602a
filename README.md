# veecal

veecal is a power-gated, self-calibrating ring VCO hard macro for the 2.4 GHz synthesizer of a Bluetooth-
and Zigbee-class radio, on SKY130 at 1.8 V. A three-stage current-starved inverter ring runs from two
starving currents in parallel. The coarse current comes from a 6-bit band DAC on the 20 uA bias input and
is low-pass filtered below 100 kHz. The fine current comes from the V-to-I tuning converter (vtoi) and is
not filtered, so the tuning port stays fast. The band code lives in always-on logic, so wake-up needs no
new search. The buffer's first stage is AC-coupled and biases itself, so it follows the centre of the
ring's swing at every corner.

Sleep holds no analog state. PD drives every bias node of band_dac to a rail, so the macro wakes from the
same parked state after a sleep of any length. A PMOS follower, closed through the reference units on
the IBIAS pin, pulls the DAC gate line back within 28 to 45 ns, and the masters run at three times a
ring stage's coarse current so that every pole of the coarse chain stays under 8 ns at code 0 (design
benches wake_timeline and dac_poles at the five corners, schematic; doc/design_notes.rst).

Each ring stage runs from small reservoir capacitors on its starving nodes, which the starving devices
refill at their own current, so the frequency follows the current at every corner. The core (vtoi,
band_dac and the ring, with the filter resistors and capacitors) is drawn as one cell by a gdstk script,
is clean in Magic and KLayout DRC and in netgen LVS, and every row that holds it is simulated from its
extracted netlist. The buffer, the prescaler and the logic (synthesised onto kit cells) stay schematic.

At start-up the logic searches the band: a successive approximation over the six bits and one window on
the neighbour, each window counting both edges of DIV_OUT over 28 REF cycles, done within 235 REF cycles.
A Python model of frequency (numpy and scipy), fitted at each corner on runs of the extracted core, runs
the search RTL in Icarus under cocotb, and the whole circuit confirms the chosen band. The phase noise is
estimated from `.noise` through each path's df/dI, and the logic goes through the stock OpenROAD flow.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 IBIAS -> reference loop (PMOS follower, 9 units) -> band_dac (base + 63 units) -> coarse master -[RC filter, bypass]-> pcoarse, ncoarse -+
 VTUNE -> vtoi (LVT NMOS, poly degeneration) -> fine master -----------------------------------------------------------> pfine, nfine -----+
                                                                                                                                           v
                                               ring: 3 stages, coarse and fine starving devices in parallel, reservoirs on sp and sn
                                               n3 -> AC-coupled buffer -> CLK_OUT (clamped low in sleep)
                                                                   +---> prescaler TSPC /16 -> DIV_OUT (clamped low in sleep)
 REF -> PD-forced gate -> logic: band latches, BAND_LOAD, search request, band search, PD synchroniser, bypass count -> BAND, DONE, FAULT
 PD  -> kit buffers -> sleep, sleep_b (never through a flop); PD also forces bypass on and the DAC bits off
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VTUNE | analog in | tuning voltage, specified 0.6 to 1.2 V |
| IBIAS | analog in | 20 uA into the pin |
| REF | digital in | 32 MHz reference |
| RST_N | digital in | active-low reset; band 32, search pending |
| PD | digital in | 1 = sleep |
| CAL | digital in | rising edge requests a search (captured in sleep too) |
| BAND_IN[5:0], BAND_LOAD | digital in | manual band; the band latches are transparent while BAND_LOAD is high |
| CLK_OUT | digital out | VCO output |
| DIV_OUT | digital out | CLK_OUT / 16 |
| BAND[5:0], DONE, FAULT | digital out | band code, no search pending, the target outside codes 0 to 63 or a dead ring |

## Results

Every figure below comes from one clean-clone CI run (`.ci/run`) of commit f3591fd on 2026-12-26,
started 14:52 UTC, which ended on `SIGNOFF OPEN` for the macro and `SIGNOFF PASS` for the core; the
commits after it change documents and the reasons in `signoff/pending` only. The run of 0bb8391 before
it, with the same circuits and decks and the measurement code before a refactor, printed the same figures. The core (vtoi, band_dac and ring) is its
extracted layout in every run of both configurations (the netlist that signoff simulates is
`build/signoff/veecal/netlists/core.spice`, "extracted by Magic"); the buffer, the prescaler and the
logic (synthesised onto kit cells) are schematic, so each whole-circuit figure is "extracted core,
schematic output path". signoff's own table, `build/signoff/veecal/spec/table.md` after a run, labels
every row of this configuration "on the schematic", because the configuration is of kind models, which
does not say which cells are drawn. signoff judges every row against the specification's limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| wake_time from the parked state, code 0 (ns) | at most 100 | 44.1 | 57.6 | 56.9 | 40.0 | 45.5 | met |
| wake_time, release 10 ns into a sleep (ns) | at most 100 | | 53.5 | | | 38.9 | met |
| wake_code_held (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| f step when the bypass opens after a wake (%) | within 0.1 (plan) | -0.026 | +0.124 | +0.017 | -0.126 | -0.217 | missed at ss_cold, ff_cold, ff_hot (plan) |
| every DIV_OUT period exactly 16 CLK_OUT periods, from (ns after release) | reported | 4.6 | 17.0 | 6.1 | 4.5 | 2.6 | reported |
| peak supply current at release (mA) | reported | 7.05 | 4.89 | 5.19 | 8.15 | 7.98 | reported |
| band found by the trim search at 0.9 V | codes 4 to 59 (plan) | 29 | 53 | 48 | 14 | 9 | within the plan's range |
| tuning_low, f at 0.6 V in the band (GHz) | at most 2.40 | 2.241 | 2.334 | 2.338 | 2.126 | 2.164 | met |
| tuning_high, f at 1.2 V in the band (GHz) | at least 2.48 | 2.624 | 2.536 | 2.522 | 2.731 | 2.722 | met |
| half-spans below and above 0.9 V (%) | each at least 5 (plan) | 8.1 / 7.6 | 4.3 / 4.0 | 4.1 / 3.5 | 12.9 / 11.9 | 12.0 / 10.7 | short at ss (plan) |
| whole_in_window, f at the band (GHz) | 2.40 to 2.48 | 2.435 (band 29) | | | | | met |
| active_power at the band (mW) | at most 2.2 | 1.922 | | | | | met |
| free_running, band 32, 0.9 V (GHz) | reported | 2.504 | 2.085 | 2.194 | 2.952 | 3.065 | reported |
| whole_divides, codes 0 and 63, tuning 0 and 1.8 V | at most 0.1% | 0 in 4 runs | 0 in 4 | 0 in 4 | 0 in 4 | 0 in 4 | met (exactly 16 in all 20) |
| band_overlap, worst of 20 samples (%) | at least 50 | 92.92 | 91.57 | 91.64 | | | met |
| buffer_bias_stability, phase margin (deg) | at least 60 | 81.1 | 72.3 | 75.8 | 86.1 | 86.5 | met |
| reference loop phase margin (deg) | not locked | 77.9 | 75.3 | 77.8 | 79.1 | 80.5 | reported (stability bench) |
| powerdown_current (uA) | at most 2 | | | | | 0.073 | met |
| supply_pushing at band 32 (GHz/V) | at most 1 (stretch) | 0.852 | 1.177 | 1.032 | 0.753 | 0.711 | stretch, missed at ss_cold and ss_hot |
| core_tuning_high, core alone (GHz), band | at least 2.48 | 2.628 (27) | | 2.531 (45) | 2.736 (13) | | met (core run) |
| logic_reset, unknown outputs | 0 | 0 | | | | | met (Icarus, RTL) |

The core is clean in Magic and KLayout DRC and matched by netgen, 52,986 um², and the planted layout fault
(a DAC unit's gate left off its line) is caught by LVS; that run (`signoff run signoff/core.toml`) ended
on `SIGNOFF PASS`. The clean clone took 33 min 45 s and 213.9 CPU minutes (doc/ci.rst).

Known misses, each listed in `signoff/pending`:

- The frequency steps when the filter bypass opens after a wake, by up to -0.217% at ff_hot against the
  plan's 0.1% (bypass_step); the causes found so far are in doc/design_notes.rst.
- The plan's half-spans of 5% are short at ss (half_span_ss), and the fine share and the DAC's DNL are
  over the plan's figures (fine_share, dac_dnl).
- The reference loop's phase margin is printed at every corner but is not a locked row yet
  (reference_stability).

The stretch row supply_pushing is missed at ss_cold and ss_hot; signoff prints it as a stretch miss, and
`signoff/pending` lists it (supply_pushing_stretch).
The rows of the band search, the model, the noise estimate and the logic flow are not built yet and stand
in `signoff/pending`, which CI prints. The whole-circuit figures use the logic cells and load their band
with BAND_LOAD; the search trials, tuning, overlap and pushing runs use the core and output path with the
band code driven directly, and the search trials keep the filter bypass closed, as the search's settling
wait does. The wake bench releases at code 0, where the masters carry the least current, so its final
frequency (1.35 to 2.17 GHz) lies below the band.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice, Yosys (with read_slang), Icarus
Verilog, Verilator, Magic, netgen, KLayout, OpenROAD and the OpenROAD flow scripts (`$FLOW_HOME`), the
sky130A kit under `$PDK_ROOT`, and the Python packages numpy, scipy, cocotb, matplotlib and gdstk
(`.ci/run` installs the pinned versions). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The whole macro is meant to
end on `SIGNOFF OPEN`, with every open item listed in `signoff/pending`, and the core's own run on
`SIGNOFF PASS`.

The core's GDS is drawn from the block netlists into `build/layout/core.gds` (it is never committed):

    make layout

The main job runs the band search on the transistors at typical and then the whole circuit, with its logic
cells, at the chosen band, and prints the frequency, power and band:

    make whole

The tests are the project's unit tests, the logic benches in Icarus and the two sign-off runs, the whole
macro (`signoff/veecal.toml`, with its planted circuit and logic faults) and the drawn core alone with its
DRC, LVS and planted layout fault (`signoff/core.toml`):

    make test

The band search on the transistors from power-up at typical, with the logic in Verilator through ngspice's
d_cosim, takes about 1.5 CPU hours and is not part of CI:

    make cosim

`make model-table` renews the typical frequency table that the logic bench runs the search against
(`tests/cases/model_tt.json`, generated from the model fitted on the extracted core), and
`python3 tools/datasheet_plots.py build/signoff/veecal doc/datasheet` draws the datasheet's plots from a
sign-off run.

`make sim BENCH=wake CORNER=ff_hot` runs one bench at one corner while designing, and `make tables` sweeps
the gm/ID and inverter delay tables that the sizes were taken from into `build/tables/`.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, the core `core.sp`, the top level `veecal.sp` and the generated logic netlist |
| layout/ | the gdstk script that draws the core and the script that makes its picture |
| rtl/, syn/, mk/ | the logic in SystemVerilog, its Yosys script and SPICE writer, and its make rules |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the logic |
| benches/ | the sign-off benches; `benches/design/` holds the block benches used while sizing, and the crossings |
| veecal/ | measurement, band search, model, noise estimate, flow and command-bench code |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tools/ | the gm/ID and delay table sweep and the datasheet's plot generator |
| tests/ | unit tests, the logic benches (SystemVerilog and cocotb), test cases and the planted faults |
| doc/ | datasheet and its plots, design review, design notes, CI timing and the core layout picture |
