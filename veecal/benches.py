"""Command benches: band searches and the overlap run, which need several decks, print the figures that the
sign-off rows read."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from veecal import measure, search

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCHES = ROOT / "benches"
RUN_SECONDS = 3000
OVERLAP_ENDS = ("low", "high")     # 0.6 and 1.2 V, as the deck names its waveforms
OVERLAP_CYCLES = 8
OVERLAP_REDRAW = 1e-5   # the same operating point reads the same to about 1e-10
WHOLE_CYCLES = 50


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def supply():
    return float(environment("SIGNOFF_VDD"))


# DECKS

def deck_text(template, parameters, control=None):
    """The template with the corner's header and cells in front and the parameters before its body.

    Subcircuits take a parameter when they are expanded, so the parameters must lead. A control block
    given here replaces the template's own.
    """
    lines = Path(template).read_text().splitlines()
    if control is not None:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        stop = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines = lines[:start + 1] + control.strip().splitlines() + lines[stop:]
    head = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {KIT_CELLS}",
            ".param " + " ".join(f"{name}={value}" for name, value in parameters.items())]
    return "\n".join(head + lines[1:]) + "\n"


def simulate(template, folder, parameters, control=None, seconds=RUN_SECONDS):
    """Run one deck in its own folder; return the figures it printed and the folder."""
    folder = Path(environment("SIGNOFF_DIR")) / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(template, parameters, control))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}: ngspice ran past {seconds} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(error|.*timestep too small)", result.stdout + result.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise SimulationError(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return figures, folder


def name_of(**parameters):
    return "_".join(f"{key}{value}" for key, value in parameters.items())


def read_clock(folder, names=("v(clk_out)",)):
    return measure.read_wrdata(folder / "wave.txt", list(names))


def core_frequency(code, vtune):
    parameters = {"code": code, "vtune": vtune, "supply_step": 0}
    _, folder = simulate(BENCHES / "core_run.sp", "core_" + name_of(code=code, vtune=vtune), parameters)
    wave = read_clock(folder)
    return measure.frequency(wave["time"], wave["v(clk_out)"], supply() / 2)


def core_alone_frequency(code, vtune):
    """f of the core alone (band_dac, vtoi and ring as one cell), which finds its own operating point."""
    figures, _ = simulate(BENCHES / "core_alone.sp", "core_alone_" + name_of(code=code, vtune=vtune),
                          {"code": code, "vtune": vtune})
    if "f_ghz" not in figures:
        raise SimulationError(f"the core-alone run at code {code}, {vtune} V printed no f_ghz")
    return figures["f_ghz"] * 1e9


def whole_run(code, vtune):
    parameters = {"code": code, "vtune": vtune, "supply_step": 0, "ref_on": 1, "pd_at_start": 0,
                  "t_sleep": 1, "t_wake": 2}
    return simulate(BENCHES / "whole_circuit.sp", name_of(whole=code, vtune=vtune), parameters)


def report(line):
    print(f"# {line}", flush=True)


# SEARCH

def trim_search(run=None):
    """Band search with the logic's rules, each window a core run at 0.9 V tuning."""
    run = run or core_frequency
    frequencies = {}

    def count(code):
        frequencies[code] = run(code, 0.9)
        value = search.window_count(frequencies[code])
        report(f"trial code {code}: {frequencies[code] / 1e9:.4f} GHz, count {value}")
        return value

    return search.band_search(count), frequencies


# BENCHES

def bench_whole(arguments):
    result, _ = trim_search()
    _, folder = whole_run(result.code, 0.9)
    wave = read_clock(folder, ("v(clk_out)", "v(vdd)", "i(vdd)"))
    time = wave["time"]
    first, last, cycles = measure.cycle_span(time, wave["v(clk_out)"], supply() / 2, minimum_cycles=WHOLE_CYCLES)
    power = -wave["v(vdd)"] * wave["i(vdd)"]
    print(f"band = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"f_out_ghz = {cycles / (last - first) / 1e9:.5f}")
    print(f"active_mw = {measure.time_average(time, power, first, last) * 1e3:.4f}")


def bench_tuning(arguments):
    result, frequencies = trim_search()
    f_mid = frequencies.get(result.code) or core_frequency(result.code, 0.9)
    f_low = core_frequency(result.code, 0.6)
    f_high = core_frequency(result.code, 1.2)
    low_span, high_span = measure.half_spans_pct(f_low, f_mid, f_high)
    print(f"band = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"low_half_span_pct = {low_span:.3f}")
    print(f"high_half_span_pct = {high_span:.3f}")


def bench_core(arguments):
    result, frequencies = trim_search(core_alone_frequency)
    f_high = core_alone_frequency(result.code, 1.2)
    print(f"band = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"f_mid_ghz = {frequencies[result.code] / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")


def bench_overlap(arguments):
    figures, folder = simulate(BENCHES / "groups.sp", "sample", {"code": 0, "vtune": 0.9})
    try:
        currents = [figures[f"supply_current_{code}"] for code in range(64)]
        picked = figures["worst_code"]
        reparsed = figures["reparsed_current"]
    except KeyError as missing:
        raise SimulationError(f"the sample run printed no {missing}") from None
    # vtoi draws the same at every code, and the copy branch and the ring follow the DAC, so the steps
    # of the supply current are proportional to the DAC's, which is all that the worst transition needs.
    worst = measure.worst_transition(currents)
    if picked != worst:
        raise SimulationError(f"the deck ran the band edges of code {picked:g}, the currents give {worst}")
    if abs(reparsed / currents[worst] - 1) > OVERLAP_REDRAW:
        raise SimulationError(f"code {worst} drew {reparsed * 1e6:.4f} uA once parsed again, "
                              f"{currents[worst] * 1e6:.4f} uA in the sweep: the mismatch draw moved")
    report(f"largest step {(currents[worst + 1] - currents[worst]) * 1e6:.4f} uA at code {worst}")
    level = supply() / 2
    bands = []
    for band in ("lower", "upper"):
        edges = []
        for end in OVERLAP_ENDS:
            wave = measure.read_wrdata(folder / f"wave_{band}_{end}.txt", ["v(out)"])
            edges.append(measure.frequency(wave["time"], wave["v(out)"], level, minimum_cycles=OVERLAP_CYCLES))
        report(f"code {worst + (band == 'upper')}: " + ", ".join(f"{f / 1e9:.5f}" for f in edges) + " GHz")
        bands.append(tuple(edges))
    print(f"worst_code = {worst}")
    print(f"worst_pct = {measure.overlap_pct(*bands):.3f}")


COMMANDS = {"whole": bench_whole, "tuning": bench_tuning, "overlap": bench_overlap, "core": bench_core}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)
    try:
        COMMANDS[arguments.bench](arguments)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
