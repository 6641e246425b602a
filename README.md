# veecal

veecal is a power-gated, self-calibrating ring VCO hard macro for the 2.4 GHz synthesizer of a Bluetooth-
and Zigbee-class radio, on SKY130 at 1.8 V. A three-stage current-starved inverter ring runs from two
starving currents in parallel. The coarse current comes from a 6-bit band DAC on the 20 uA bias input, is
low-pass filtered below 100 kHz and held on its capacitors through sleep. The fine current comes from the
V-to-I tuning converter (vtoi) and is not filtered, so the tuning port stays fast. The band code lives in
always-on logic, so wake-up needs no new search.

Each ring stage runs from small reservoir capacitors on its starving nodes, which the starving devices
refill at their own current, so the frequency follows the current at every corner. The core (vtoi,
band_dac and the ring, with the filter resistors and capacitors) is drawn as one cell by a gdstk script,
is clean in Magic and KLayout DRC and in netgen LVS, and every row that holds it is simulated from its
extracted netlist. The buffer, the prescaler and the logic (synthesised onto kit cells) stay schematic.
The band search, the Python model, the logic flow and the datasheet come later.

```
 IBIAS -> reference diode -[hold]-> band_dac (base + 63 units) -> coarse master -[RC filter, bypass]---> pcoarse, ncoarse -+
 VTUNE -> vtoi (LVT NMOS, poly degeneration) -> fine master ----------------------------------------------> pfine, nfine -----+
                                                                                                                               v
                                               ring: 3 stages, coarse and fine starving devices in parallel, reservoirs on sp and sn
                                               n3 -> buffer -> CLK_OUT (clamped low in sleep)
                                                        +---> prescaler TSPC /16 -> DIV_OUT (clamped low in sleep)
 REF -> PD-forced gate -> logic: band latches, BAND_LOAD, pending flag, PD synchroniser, bypass count -> BAND, DONE, FAULT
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
| BAND[5:0], DONE, FAULT | digital out | band code, no search pending, search fault (tied low until the search exists) |

## Results

Every figure below was made by `signoff run signoff/veecal.toml` in the clean-clone `.ci/run` of
2026-12-25 (doc/ci.rst gives its time), except where a row names another run. The wake figures are
that run's waveforms read by the present post script (`python3 -m veecal.post wake`), and the core row
comes from `signoff run signoff/core.toml` run on its own the same day, which ended on SIGNOFF PASS.
The core (vtoi, band_dac and ring) is its extracted layout in every run; the buffer, prescaler and logic
are schematic, so each whole-circuit figure is "extracted core, schematic output path". signoff judges every row against the
specification's limit, and the full table is in `build/signoff/veecal/spec/table.md` after a run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| band found by the trim search at 0.9 V | codes 4 to 59 (plan) | 29 | 57 | 49 | 14 | 7 | within the plan's range |
| tuning_low, f at 0.6 V in the band (GHz) | at most 2.40 | 2.232 | 2.337 | 2.343 | 2.136 | 2.147 | met |
| tuning_high, f at 1.2 V in the band (GHz) | at least 2.48 | 2.627 | 2.541 | 2.530 | 2.744 | 2.721 | met |
| half-spans below and above 0.9 V (%) | each at least 5 (plan) | 8.4 / 7.8 | 4.4 / 4.0 | 4.2 / 3.5 | 12.6 / 12.3 | 12.3 / 11.2 | short at ss (plan) |
| whole_in_window, f at the band (GHz) | 2.40 to 2.48 | 2.408 (band 29) | | | | | met |
| active_power at the band (mW) | at most 2.2 | 1.469 | | | | | met |
| free_running, band 32, 0.9 V (GHz) | reported | 2.390 | 2.036 | 1.998 | 2.893 | 3.047 | reported |
| whole_divides, codes 0 and 63, tuning 0 and 1.8 V | at most 0.1% | fails | fails | fails | fails | fails | missed, see below |
| band_overlap, worst of 20 samples (%) | at least 50 | no value in 9 samples | 91.36 | no value in 14 samples | | | missed, see below |
| wake_time, after 2 us of sleep (ns) | at most 100 | 84.3 | 162.5 | 23.3 | 170.4 | 70.7 | missed at ss_cold and ff_cold |
| wake_time, after a long sleep | at most 100 | not settled in 300 ns | not settled | not settled | not settled | not settled | missed, see below |
| wake_code_held (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| powerdown_current (uA) | at most 2 | | | | | 0.027 | met (run below) |
| supply_pushing at band 32 (GHz/V) | at most 1 (stretch) | no value | 1.012 | 0.960 | no value | 0.630 | stretch |
| core_tuning_high, core alone (GHz), band | at least 2.48 | 2.638 (28) | | 2.531 (47) | 2.755 (13) | | met (core run below) |
| logic_reset, unknown outputs | 0 | 0 | | | | | met (Icarus, RTL) |

The core is clean in Magic and KLayout DRC and matched by netgen, 59,734 um², and the planted layout fault
(a DAC unit's gate left off its line) is caught by LVS (`signoff run signoff/core.toml`).

Known misses, each listed in `signoff/pending`:

- The ring now swings from about 0.1 V to between 1.3 and 1.7 V, depending on its current, while the
  buffer's first stage switches at a fixed 0.72 V. Where the swing's centre moves away from that point
  (the slowest and fastest settings, and ss at 1.89 V and 85 C) CLK_OUT stops toggling. That is why
  whole_divides fails at every corner and why band_overlap, whose worst transitions often sit at low
  codes, gives no value in many samples at tt and ss_hot. An input stage that follows the swing is the
  fix.
- wake_time: the held DAC gate line leaks towards its equilibrium in a long sleep and recharges from
  IBIAS alone after release. A precharge through followers was tried and taken out (doc/design_notes.rst).
- The sleep run of the clean-clone CI failed on a deck error (the ring rails' extracted names), which is
  fixed; the powerdown_current figure is from `signoff sim signoff/veecal.toml sleep --corner ff_hot`
  on the fixed deck.

The rows of the band search, the model, the noise estimate and the logic flow are not built yet and stand
in `signoff/pending`, which CI prints. The whole-circuit figures use the logic cells and load their band
with BAND_LOAD; the search trials, tuning, overlap and pushing runs use the core and output path with the
band code driven directly.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, and the Python packages numpy and
gdstk. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The whole macro is meant to
end on `SIGNOFF OPEN`, with every open item listed in `signoff/pending`; the last clean-clone run ended on
`SIGNOFF FAIL` on two rows that are listed now and on a sleep-deck error that is fixed (doc/ci.rst), and
the core's own run ends on `SIGNOFF PASS`.

The core's GDS is drawn from the block netlists into `build/layout/core.gds` (it is never committed):

    make layout

The main job runs the band search on the transistors at typical and then the whole circuit, with its logic
cells, at the chosen band, and prints the frequency, power and band:

    make whole

The tests are the project's unit tests, the logic benches in Icarus and the two sign-off runs, the whole
macro (`signoff/veecal.toml`) and the drawn core alone with its DRC, LVS and planted layout fault
(`signoff/core.toml`):

    make test

`make sim BENCH=wake CORNER=ff_hot` runs one bench at one corner while designing, and `make tables` sweeps
the gm/ID and inverter delay tables that the sizes were taken from into `build/tables/`.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, the core `core.sp`, the top level `veecal.sp` and the generated logic netlist |
| layout/ | the gdstk script that draws the core and the script that makes its picture |
| rtl/, syn/, mk/ | the logic in SystemVerilog, its Yosys script and SPICE writer, and its make rules |
| benches/ | the sign-off benches; `benches/design/` holds the block benches used while sizing, and the crossings |
| veecal/ | measurement, band-search, post-script and command-bench code |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tools/ | the gm/ID and delay table sweep |
| tests/ | unit tests of the measurement code, the logic benches and the planted faults |
| doc/ | design review, design notes, CI timing and the core layout picture |
