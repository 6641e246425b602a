# veecal

veecal is a power-gated, self-calibrating ring VCO hard macro for the 2.4 GHz synthesizer of a Bluetooth-
and Zigbee-class radio, on SKY130 at 1.8 V. A three-stage current-starved inverter ring runs from two
starving currents in parallel. The coarse current comes from a 6-bit band DAC on the 20 uA bias input and
is low-pass filtered below 100 kHz. The fine current comes from the V-to-I tuning converter (vtoi) and is
not filtered, so the tuning port stays fast. The band code lives in always-on logic, so wake-up needs no
new search. A held band covers 2.40 to 2.48 GHz only near the temperature of its search. At ss, a band
searched at one end of the temperature range misses the window at the other, so a new search (CAL) is
needed after the die temperature has moved. The buffer's first stage is AC-coupled and biases itself, so
it follows the centre of the ring's swing at every corner.

Sleep holds no analog state. PD drives every bias node of band_dac to a rail, so the macro wakes from the
same parked state after a sleep of any length. A PMOS follower, closed through the reference units on
the IBIAS pin, pulls the DAC gate line back within 28 to 45 ns, and the masters run at three times a
ring stage's coarse current so that the poles of the coarse chain stay under 8 ns at code 0 with 2 pF
filter capacitors (design benches wake_timeline and dac_poles at the five corners, schematic;
doc/design_notes.rst). The 3 pF capacitors that the phase noise needed put pcoarse's at 9.8 ns at ss_hot.
The IBIAS pin rises to the rail in sleep and is pulled back at release, so more capacitance on the pin
lengthens the wake. A bias line with 2 pF on the pin misses the 100 ns limit at ss_hot.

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
| IBIAS | analog in | 20 uA into the pin, from a source with at most 0.5 pF on the pin |
| REF | digital in | 32 MHz reference |
| RST_N | digital in | active-low reset; band 32, search pending |
| PD | digital in | 1 = sleep |
| CAL | digital in | rising edge requests a search (captured in sleep too) |
| BAND_IN[5:0], BAND_LOAD | digital in | manual band; the band latches are transparent while BAND_LOAD is high |
| CLK_OUT | digital out | VCO output; figures hold with one sky130_fd_sc_hd inv_4 input and 20 fF on the pin |
| DIV_OUT | digital out | CLK_OUT / 16; figures hold with one buf_2 input and 10 fF on the pin |
| BAND[5:0], DONE, FAULT | digital out | band code, no search pending, the target outside codes 0 to 63 or a dead ring |

## Results

Every figure below comes from one clean-clone CI run (`.ci/run`) of commit c5419da on 2026-12-26, started
19:13 UTC, which ended on `SIGNOFF PASS` for the macro and for the core; the commits after it change
documents, the plot generator and its plots, the reasons in `signoff/pending`, the name of one test
input, the calibration bench's settling check, moved into a tested function with the same rule (re-run at
tt: the same figures), and how the benches run: ngspice now solves with KLU, the sleep bench's stopped
REF puts no breakpoints into its runs, and the core's sign-off runs beside the macro's. The clean-clone
CI run of 11548e8, with those changes, ended on `SIGNOFF PASS` for both and printed the same figures at
this table's precision but for a few, within 0.9 ns on wake_time and 0.013 percentage points on the
bypass step, which doc/ci.rst lists; every row keeps its status. The core (vtoi, band_dac and ring) is
its extracted layout in every run that holds it (`build/signoff/veecal/netlists/core.spice`, "extracted
by Magic"), and the buffer, the prescaler and the logic (synthesised onto kit cells) are schematic, so
each whole-circuit figure is "extracted core, schematic output path". The calibration, model and noise
figures come from the model, fitted at each corner on runs of the extracted core (the noise estimate from
`.noise` of the schematic blocks, with df/dI scaled to the extracted core's frequency). signoff's own
table labels every row of this configuration "on the schematic", because the configuration is of kind
models, which does not say which cells are drawn. signoff judges every row against the specification's
limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| wake_time from the parked state, code 0, 0.5 pF on IBIAS (ns) | at most 100 | 61.7 | 74.2 | 77.3 | 56.1 | 60.1 | met |
| wake_time, release 10 ns into a sleep (ns) | at most 100 | | 69.5 | | | 56.0 | met |
| wake_code_held (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| f step when the bypass opens after a wake (%) | within 0.1 (plan) | -0.002 | +0.090 | +0.011 | -0.092 | -0.139 | missed at ff_hot (plan) |
| calibrated_error, whole circuit at the searched band (%) | at most 1.5 | 0.167 | 0.058 | 0.165 | 0.025 | 0.594 | met |
| band that the search RTL picks against the model | | 29 | 53 | 48 | 14 | 8 | |
| search_cycles, start to DONE (REF cycles) | at most 256 | 235 | 235 | 235 | 235 | 235 | met |
| search_bench, cocotb failures | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model_agreement (%) | at most 3 | 0.85 | 0.80 | 0.62 | 1.27 | 0.88 | met |
| tuning_low, f at 0.6 V in the band (GHz) | at most 2.40 | 2.241 | 2.335 | 2.339 | 2.127 | 2.131 | met |
| tuning_high, f at 1.2 V in the band (GHz) | at least 2.48 | 2.624 | 2.536 | 2.523 | 2.732 | 2.697 | met |
| half-spans below and above 0.9 V (%) | each at least 5 (plan) | 8.1 / 7.6 | 4.3 / 4.0 | 4.1 / 3.5 | 12.9 / 11.9 | 12.3 / 11.0 | short at ss (plan) |
| whole_in_window, f at the band (GHz) | 2.40 to 2.48 | 2.435 (band 29) | | | | | met |
| active_power at the band, with CLK_OUT and DIV_OUT at the loads in the ports table (mW) | at most 2.2 | 1.922 | | | | | met |
| free_running, band 32, 0.9 V (GHz) | reported | 2.504 | 2.085 | 2.194 | 2.952 | 3.065 | reported |
| whole_divides, codes 0 and 63, tuning 0 and 1.8 V | at most 0.1% | 0 in 4 runs | 0 in 4 | 0 in 4 | 0 in 4 | 0 in 4 | met |
| band_overlap, worst of 20 samples (%) | at least 50 | 93.56 | 92.21 | 92.10 | | | met |
| buffer_bias_stability, phase margin (deg) | at least 60 | 81.1 | 72.3 | 75.8 | 86.1 | 86.5 | met |
| reference loop phase margin (deg) | not locked | 78.0 | 75.3 | 77.9 | 79.2 | 80.5 | reported (stability bench) |
| powerdown_current (uA) | at most 2 | | | | | 0.266 | met |
| phase_noise at 1 MHz (dBc/Hz, model estimate) | at most -86 | -86.45 | | | | | met |
| phase_noise_stretch (dBc/Hz) | at most -92 (stretch) | -86.45 | | | | | stretch, missed |
| supply_pushing at band 32 (GHz/V) | at most 1 (stretch) | 0.852 | 1.178 | 1.031 | 0.755 | 0.712 | stretch, missed at ss_cold and ss_hot |
| core_tuning_high, core alone (GHz) | at least 2.48 | 2.628 | | 2.531 | 2.736 | | met (core run) |
| logic_reset, unknown outputs | 0 | 0 | | | | | met (Icarus, RTL) |
| logic_bench, failures | 0 | 0 | | | | | met (Icarus, RTL, typical model table) |
| flow_setup, flow_hold: worst slack (ns) | at least 0 | 0.054 / 0.172 | | | | | met (slow and fast cell corners, 5% derate) |
| flow_violations | 0 | 0 | | | | | met |

The core is clean in Magic and KLayout DRC and matched by netgen, 56,487 um², and its planted layout
fault is caught by LVS. The three planted faults of the macro (a buffer feedback switch on the wrong
sleep line, the coarse filter's bypass switches on the wrong polarity, the search's neighbour window
comparing the wrong way) are caught by powerdown_current, phase_noise and logic_bench, in the run of
c5419da and in that of 11548e8. The clean clone of c5419da took 53 min 0 s and 334.6 CPU minutes, and
that of 11548e8 90 min 28 s and 600.8 CPU minutes on a slower machine (doc/ci.rst). The band search on
the transistors from power-up at typical (`make cosim`, schematic core, logic in Verilator) chose band 19
without FAULT, the band that the model fitted on the schematic core picks, with DONE at 6333.8 ns
(doc/design_notes.rst).

Known misses, each listed in `signoff/pending`:

- CI takes longer than the aim of 45 minutes and the plan's 300 CPU minutes (ci_time). On an 8-core
  machine on which the run of 2f6ea3c took 148 min 26 s and 938.9 CPU minutes, over CI's 120 minutes,
  the clean-clone run of 11548e8 took 90 min 28 s and 600.8 CPU minutes; the run of c5419da took 53
  minutes and 334.6 CPU minutes on the machine before (doc/ci.rst).
- The logic with the search is 334 cells against the plan's about 100 (logic_cells).
- The frequency steps by -0.139% at ff_hot when the filter bypass opens after a wake, against the plan's
  0.1% (bypass_step), and pcoarse's bypassed pole is 9.8 ns at ss_hot against the plan's 8 ns with the
  3 pF filter capacitors that the noise needed (pcoarse_pole).
- The plan's half-spans of 5% are short at ss (half_span_ss), and the fine share and the DAC's DNL are
  over the plan's figures (fine_share, dac_dnl).
- The reference loop's phase margin is printed at every corner but is not a locked row
  (reference_stability).

The stretch rows supply_pushing and phase_noise_stretch are missed; signoff prints them as stretch
misses, and `signoff/pending` lists them. The whole-circuit figures use the logic cells built without
the search and load their band with BAND_LOAD; the sleep bench holds the whole logic. The search trials,
tuning, overlap and pushing runs use the core and output path with the band code driven directly, and
the search trials and the calibration bench's whole-circuit window keep the filter bypass closed, as the
search's own windows do. The wake bench releases at code 0, where the masters carry the least current,
so its final frequency lies below the band.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice, Yosys (with read_slang), Icarus
Verilog, Verilator, Magic, netgen, KLayout, OpenROAD and the OpenROAD flow scripts (`$FLOW_HOME`), the
sky130A kit under `$PDK_ROOT`, and the Python packages numpy, scipy, cocotb, matplotlib and gdstk
(`.ci/run` installs the pinned versions). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Both runs ended on `SIGNOFF PASS` in the last CI run. `signoff/pending` lists what is still open
against the plan's own targets, and CI prints it.

The core's GDS is drawn from the block netlists into `build/layout/core.gds` (it is never committed):

    make layout

The main job runs the band search on the transistors at typical and then the whole circuit, with its logic
cells, at the chosen band, and prints the frequency, power and band:

    make whole

The tests are the project's unit tests, the logic benches in Icarus and the two sign-off runs side by
side, the whole macro (`signoff/veecal.toml`, with its planted circuit and logic faults) and the drawn
core alone with its DRC, LVS and planted layout fault (`signoff/core.toml`, whose output follows the
macro's):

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
