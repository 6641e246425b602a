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

All figures are from the schematic (no layout is extracted yet), made by the sign-off run
`signoff run signoff/veecal.toml` that `.ci/run` made on a clean clone on 2026-12-25 (doc/ci.rst gives
its time). Each row is judged by signoff against the specification's limit, and the whole list of rows
and their status is in `build/signoff/veecal/spec/table.md` after a run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| whole_in_window, f at the searched band, 0.9 V (GHz) | 2.40 to 2.48 | 2.447 (band 25) | | | met |
| whole_divides, ratio error at codes 0/63, tuning 0/1.8 V (%) | at most 0.1 | 0 (1.60 to 2.99 GHz) | 0 (1.65 to 2.73 GHz) | 0 (1.58 to 3.17 GHz) | met |
| free_running, band 32, 0.9 V (GHz) | reported | 2.510 | 2.270 | 2.711 | reported |
| tuning_low, f at 0.6 V in the searched band (GHz) | at most 2.40 | 2.197 | 2.284 | 2.094 | met on the schematic |
| tuning_high, f at 1.2 V in the searched band (GHz) | at least 2.48 | 2.628 | 2.567 | 2.674 | met on the schematic |
| band searched at 0.9 V (transistor trim search) | codes 4 to 59 (plan) | 25 | 60 | 7 | ss_cold has 3 codes to spare |
| half-spans below and above 0.9 V (%) | each at least 5 (plan) | 10.3 / 7.3 | 6.6 / 4.95 | 14.2 / 9.6 | ss_cold upper half short |
| band_overlap, worst of 20 samples (%) | at least 50 | 97.48 | 97.39 | | met on the schematic |
| supply_pushing at band 32 (GHz/V) | at most 1 (stretch) | 0.94 | 1.25 | 0.79 | missed at ss_cold |
| wake_time after 2 us of sleep (ns) | at most 100 | 18.5 | 3.0 | 31.1 | met |
| wake_code_held (bits) | 0 | 0 | 0 | 0 | met |
| powerdown_current (uA) | at most 2 | | | 0.020 | met |
| active_power at 2.44 GHz (mW) | at most 2.2 | 1.835 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met (Icarus, RTL) |

The rows of the band search, the model, the noise estimate and the logic flow are not measured yet and
stand in `signoff/pending`, which CI prints. The tuning and overlap rows are judged on the extracted core
by the specification and are measured on the schematic until the core is drawn. The whole-circuit
figures use the logic cells and load their band with BAND_LOAD; the search trials, tuning, overlap and
pushing runs use the core and output path with the band code driven directly.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, and the Python packages numpy and
gdstk. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; the project ends on
`SIGNOFF OPEN` today, with every open item listed in `signoff/pending`.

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
