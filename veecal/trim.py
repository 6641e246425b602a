"""Command benches that run the band search on the transistors, then measure the chosen band."""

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
CORE_DECK = ROOT / "benches" / "core_run.sp"
WHOLE_DECK = ROOT / "benches" / "whole_circuit.sp"
RUN_SECONDS = 900


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def deck_text(template, parameters, control=None):
    """The template deck with the corner's header and cells, absolute includes and the given parameters.

    A control block given here replaces the template's own.
    """
    lines = Path(template).read_text().splitlines()
    if control is not None:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        stop = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines = lines[:start + 1] + control.strip().splitlines() + lines[stop:]
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        if line.strip().lower() == ".control":
            body.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
        body.append(line)
    head = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {KIT_CELLS}"]
    return "\n".join(head + body) + "\n"


def simulate(template, folder, parameters, control=None):
    """Run one deck in its own folder; return the printed figures and the folder."""
    folder = Path(environment("SIGNOFF_DIR")) / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(template, parameters, control))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}: ngspice ran past {RUN_SECONDS} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, folder


def clock_frequency(folder):
    level = float(environment("SIGNOFF_VDD")) / 2
    wave = measure.read_wrdata(folder / "wave.txt", ["v(clk_out)"])
    return measure.frequency(wave["time"], wave["v(clk_out)"], level)


def core_frequency(code, vtune):
    _, folder = simulate(CORE_DECK, f"core_code{code}_vtune{vtune}", {"code": code, "vtune": vtune})
    return clock_frequency(folder)


def trim_search(report):
    """Band search with the logic's rules, each window a core run at 0.9 V tuning."""
    frequencies = {}

    def count(code):
        frequencies[code] = core_frequency(code, 0.9)
        value = search.window_count(frequencies[code])
        report(f"trial code {code}: {frequencies[code] / 1e9:.4f} GHz, count {value}")
        return value

    result = search.band_search(count)
    return result, frequencies


def whole_at(code, vtune=0.9):
    figures, folder = simulate(WHOLE_DECK, f"whole_code{code}_vtune{vtune}", {"code": code, "vtune": vtune})
    return clock_frequency(folder), figures


def report(line):
    print(f"# {line}", flush=True)


def bench_whole(arguments):
    result, _ = trim_search(report)
    f_whole, _ = whole_at(result.code)
    print(f"band = {result.code}")
    print(f"fault = {int(result.fault)}")
    print(f"f_out_ghz = {f_whole / 1e9:.5f}")


def bench_power(arguments):
    result, _ = trim_search(report)
    f_whole, figures = whole_at(result.code)
    if "active_mw" not in figures:
        raise SimulationError("the whole-circuit run printed no active_mw")
    print(f"band = {result.code}")
    print(f"f_out_ghz = {f_whole / 1e9:.5f}")
    print(f"active_mw = {figures['active_mw']:.4f}")


def bench_tuning(arguments):
    result, frequencies = trim_search(report)
    f_mid = frequencies.get(result.code) or core_frequency(result.code, 0.9)
    f_low = core_frequency(result.code, 0.6)
    f_high = core_frequency(result.code, 1.2)
    low_span, high_span = measure.half_spans_pct(f_low, f_mid, f_high)
    print(f"band = {result.code}")
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"low_half_span_pct = {low_span:.3f}")
    print(f"high_half_span_pct = {high_span:.3f}")


GROUP_CODES = [0, 1, 2, 4, 8, 16, 32]

# Every run of a sample uses the same netlist text, so that the seeded mismatch draw is the same in each.
GROUP_CONTROL = """
set num_threads=1
foreach code_value {codes}
alterparam code = $code_value
reset
op
let dac_current = -i(vdac)
echo "dac_current_$code_value = $&dac_current"
end
""".format(codes=" ".join(str(code) for code in GROUP_CODES))


def bench_overlap(arguments):
    figures, _ = simulate(CORE_DECK, "groups", {"code": 0, "vtune": 0.9}, control=GROUP_CONTROL)
    try:
        currents = [figures[f"dac_current_{code}"] for code in GROUP_CODES]
    except KeyError as missing:
        raise SimulationError(f"the operating points printed no {missing}") from None
    base = currents[0]
    groups = [current - base for current in currents[1:]]
    worst = measure.worst_transition(base, groups)
    report("group currents (uA): " + ", ".join(f"{group * 1e6:.4f}" for group in groups))
    bands = []
    for code in (worst, worst + 1):
        bands.append((core_frequency(code, 0.6), core_frequency(code, 1.2)))
    print(f"worst_code = {worst}")
    print(f"worst_pct = {measure.overlap_pct(*bands):.3f}")


BENCHES = {"whole": bench_whole, "power": bench_power, "tuning": bench_tuning, "overlap": bench_overlap}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments)
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
