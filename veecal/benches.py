"""Command benches: band searches and the overlap run, which need several decks, print the figures that the
sign-off rows read."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from veecal import measure, post, search

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCHES = ROOT / "benches"
RUN_SECONDS = 3000
WAKE_SECONDS = 5000     # within the bench's 90 minutes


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
    wave = read_clock(folder)
    print(f"band = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"f_out_ghz = {measure.frequency(wave['time'], wave['v(clk_out)'], supply() / 2) / 1e9:.5f}")


def bench_power(arguments):
    result, _ = trim_search()
    figures, folder = whole_run(result.code, 0.9)
    if "active_mw" not in figures:
        raise SimulationError("the whole-circuit run printed no active_mw")
    wave = read_clock(folder)
    print(f"band = {result.code}")
    print(f"f_out_ghz = {measure.frequency(wave['time'], wave['v(clk_out)'], supply() / 2) / 1e9:.5f}")
    print(f"active_mw = {figures['active_mw']:.4f}")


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


CODE_CONTROL = """
set num_threads=1
let code_value = 0
while code_value < 64
alterparam code = $&code_value
reset
op
let supply_current = -i(vdd)
echo "supply_current_$&code_value = $&supply_current"
let code_value = code_value + 1
end
"""


def bench_overlap(arguments):
    # Every run of a sample uses the same core netlist first in its deck, so the seeded draw is the same.
    figures, _ = simulate(BENCHES / "groups.sp", "codes", {"code": 0, "vtune": 0.9}, control=CODE_CONTROL)
    try:
        currents = [figures[f"supply_current_{code}"] for code in range(64)]
    except KeyError as missing:
        raise SimulationError(f"the operating points printed no {missing}") from None
    # vtoi draws the same at every code, and the copy branch and the ring follow the DAC, so the steps
    # of the supply current are proportional to the DAC's, which is all that the worst transition needs.
    worst = measure.worst_transition(currents)
    report(f"largest step {(currents[worst + 1] - currents[worst]) * 1e6:.4f} uA at code {worst}")
    bands = [(core_frequency(code, 0.6), core_frequency(code, 1.2)) for code in (worst, worst + 1)]
    print(f"worst_code = {worst}")
    print(f"worst_pct = {measure.overlap_pct(*bands):.3f}")


# WAKE
# The two cases of benches/wake.sp, each in its own ngspice run, side by side, because together they are
# the longest bench of the sign-off run.
WAKE_CONTROL = {
    "short": """
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2420n 0 1n
wrdata wave_short.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
""",
    "long": """
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam first_wake = 0
alterparam t_sleep = 50n
alterparam t_ref = 60n
alterparam t_wake = 100n
reset
tran 10p 400n 0 200p
wrdata wave_long.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
""",
}


def bench_wake(arguments):
    def run(case):
        _, folder = simulate(BENCHES / "wake.sp", f"wake_{case}", {"code": post.WAKE_CODE, "vtune": 0.9},
                             control=WAKE_CONTROL[case], seconds=WAKE_SECONDS)
        return folder

    with ThreadPoolExecutor(max_workers=len(WAKE_CONTROL)) as pool:
        folders = list(pool.map(run, WAKE_CONTROL))
    here = Path(environment("SIGNOFF_DIR"))
    for case, folder in zip(WAKE_CONTROL, folders):
        name = post.WAKE_CASES[case][0]
        shutil.copyfile(folder / name, here / name)
    post.wake(here, supply())


COMMANDS = {
    "whole": bench_whole, "power": bench_power, "tuning": bench_tuning, "overlap": bench_overlap,
    "core": bench_core, "wake": bench_wake,
}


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
