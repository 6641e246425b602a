"""Band search bench: the search RTL in Icarus under cocotb, against a frequency table of the ring."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from veecal import search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/logic"
CASES_MODULE = "search_cases"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CODES = 1 << search.BITS
SEED = 1

# Cases beyond the band sit this far past code 0 or code 63, about five counts.
FAULT_MARGIN = 0.02


class TableError(ValueError):
    pass


@dataclass
class BenchResult:
    failures: int
    cycles: int           # worst REF cycles from a search's request to DONE
    band: int             # the search on the table as given
    fault: bool
    cases: list = field(default_factory=list)
    crashed: bool = False  # the build or the simulator stopped before every case had run


# TABLE

def read_table(path):
    """The ring's frequency at each code, checked for shape and sense."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read the frequency table {path}: {error}") from None
    if not isinstance(table, dict):
        raise TableError(f"{path} holds no table")
    for key, kind in (("corner", str), ("vtune", (int, float)), ("f_hz", list), ("source", str)):
        if not isinstance(table.get(key), kind) or isinstance(table.get(key), bool):
            raise TableError(f"{path}: '{key}' is missing or not a {getattr(kind, '__name__', 'number')}")
    frequencies = table["f_hz"]
    if len(frequencies) != CODES:
        raise TableError(f"{path}: {len(frequencies)} frequencies, not one for each of the {CODES} codes")
    for code, value in enumerate(frequencies):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise TableError(f"{path}: f_hz[{code}] = {value!r} is not a positive frequency")
    return {**table, "f_hz": [float(value) for value in frequencies]}


def scaled(frequencies, code, target_hz):
    """The table scaled so that the code runs at target_hz."""
    factor = target_hz / frequencies[code]
    return [value * factor for value in frequencies]


def nearest(frequencies, target_hz=search.TARGET_HZ):
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target_hz))


def one_count_hz(target_hz=search.TARGET_HZ):
    return target_hz / search.target_count(target_hz)


def acceptable(code, pick, frequencies, target_hz=search.TARGET_HZ):
    """The search's code is band_search's pick on the same counts, or within one count of the best."""
    best = abs(frequencies[nearest(frequencies, target_hz)] - target_hz)
    return code == pick or abs(frequencies[code] - target_hz) <= best + one_count_hz(target_hz)


def replay(trials, target_hz=search.TARGET_HZ, previous=search.RESET_CODE):
    """band_search on the counts that the RTL took, or the first place where its trials part from them."""
    remaining = list(trials)

    def measure(code):
        if not remaining:
            raise TableError(f"band_search asks for code {code} after the RTL's last window")
        trial, count = remaining.pop(0)
        if trial != code:
            raise TableError(f"band_search asks for code {code} where the RTL counted code {trial}")
        return count

    result = search.band_search(measure, target_hz, previous)
    if remaining:
        raise TableError(f"the RTL counted {len(remaining)} window(s) more than band_search")
    return result


# RING MODEL

@dataclass
class Settling:
    """One pole from start_hz towards end_hz: f(t) = end + (start - end) exp(-(t - anchor) / tau)."""
    start_hz: float
    end_hz: float
    tau_ns: float
    anchor_ns: float = 0.0

    def frequency(self, time_ns):
        return self.end_hz + (self.start_hz - self.end_hz) * math.exp(-(time_ns - self.anchor_ns) / self.tau_ns)

    def half_periods(self, start_ns, stop_ns):
        """DIV_OUT half periods between two times, the integral of 2 f / 16."""
        decay = self.tau_ns * (math.exp(-(start_ns - self.anchor_ns) / self.tau_ns)
                               - math.exp(-(stop_ns - self.anchor_ns) / self.tau_ns))
        return (self.end_hz * (stop_ns - start_ns) + (self.start_hz - self.end_hz) * decay) * 1e-9 / 8

    def time_after(self, start_ns, half_periods):
        """The time at which the given half periods have run since start_ns, by Newton steps."""
        step = half_periods * 8e9 / self.frequency(start_ns)
        for _ in range(8):
            error = self.half_periods(start_ns, start_ns + step) - half_periods
            step -= error * 8e9 / self.frequency(start_ns + step)
        return start_ns + step


# RESULTS

def case_records(path):
    """The cases' own records, one JSON object a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return []
    records = []
    for line in lines:
        try:
            record = json.loads(line)
        except ValueError:
            continue
        if isinstance(record, dict) and isinstance(record.get("name"), str):
            records.append(record)
    return records


def xml_outcomes(path):
    """Pass or fail of each cocotb test by name, from the xUnit file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError):
        return {}
    outcomes = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    return outcomes


def summarise(names, outcomes, records):
    """Failures over the expected cases: a case that did not run, or left no record, fails."""
    by_name = {record["name"]: record for record in records}
    failures = 0
    cases = []
    for name in names:
        record = by_name.get(name, {"name": name, "messages": ["the case left no record"]})
        passed = outcomes.get(name, False) and record.get("passed", False)
        failures += not passed
        cases.append({**record, "passed": passed})
    cycles = max((case["cycles"] for case in cases if isinstance(case.get("cycles"), int)), default=0)
    given = by_name.get("table_as_given", {})
    band = given.get("band") if isinstance(given.get("band"), int) else -1
    return BenchResult(failures=failures, cycles=cycles, band=band, fault=bool(given.get("fault", True)),
                       cases=cases, crashed=not set(names) <= set(outcomes))


# RUN

def case_names():
    """The cocotb tests of the case module, in file order."""
    names = []
    decorated = False
    for line in (CASES / f"{CASES_MODULE}.py").read_text().splitlines():
        if line.startswith("@cocotb.test"):
            decorated = True
        elif decorated and line.startswith("async def "):
            names.append(line.split()[2].split("(")[0])
            decorated = False
    return names


def run(table, folder, seed=SEED):
    """Build the RTL, run every case on the table and count the failures."""
    from cocotb_tools.runner import get_runner

    read_table(table)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = case_names()
    records_file = folder / "cases.jsonl"
    results_file = folder / "results.xml"
    for stale in (records_file, results_file):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", ROOT / "rtl/veecal_logic.sv"]
    environment = {"VEECAL_TABLE": str(Path(table).resolve()), "VEECAL_RECORDS": str(records_file),
                   "VEECAL_SEED": str(seed)}
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # cocotb's runner ends the process on a failed build or simulator, which here only ends the run.
    try:
        runner.build(sources=sources, hdl_toplevel="veecal_logic", build_dir=folder,
                     build_args=["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
        runner.test(test_module=CASES_MODULE, hdl_toplevel="veecal_logic", build_dir=folder, test_dir=folder,
                    results_xml=str(results_file), extra_env=environment, seed=seed,
                    log_file=folder / "test.log")
    except (SystemExit, Exception) as error:
        print(f"# the search bench stopped: {error!r}", file=sys.stderr)
    return summarise(names, xml_outcomes(results_file), case_records(records_file))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="JSON frequency table of the ring at one corner")
    parser.add_argument("--build", default=str(ROOT / "build/logic/search"), help="build and run folder")
    arguments = parser.parse_args()
    result = run(arguments.table, arguments.build)
    for case in result.cases:
        if not case["passed"]:
            for message in case.get("messages") or ["failed"]:
                print(f"# FAIL {case['name']}: {message}")
    print(f"failures = {result.failures}")
    print(f"cycles = {result.cycles}")
    print(f"band = {result.band}")
    print(f"fault = {int(result.fault)}")
    return 1 if result.crashed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
