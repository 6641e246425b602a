#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
BUILD = os.path.join(ROOT, "build/logic/tests")
BENCH_SECONDS = 600

DESIGNS = {
    "rtl": "rtl/veecal_logic.sv",
    "netlist": "build/logic/veecal_logic_syn.v",
    "no_search": "build/logic/veecal_logic_no_search_syn.v",
}
BENCHES = ["reset_tb", "veecal_logic_tb"]

# The netlist without the search, which the whole-circuit decks hold, takes the reset test only.
BENCHES_OF = {"no_search": ["reset_tb"]}
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)


def run(bench, design):
    executable = os.path.join(BUILD, f"{bench}_{design}.vvp")
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", bench, "-o", executable,
        os.path.join(KIT, "primitives.v"), os.path.join(KIT, "sky130_fd_sc_hd.v"),
        os.path.join(ROOT, DESIGNS[design]), os.path.join(ROOT, "tests/logic", f"{bench}.sv"),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        return None, 0, "did not compile"
    try:
        result = subprocess.run(["vvp", "-n", executable], capture_output=True, text=True, timeout=BENCH_SECONDS)
    except subprocess.TimeoutExpired:
        return None, 0, f"ran past {BENCH_SECONDS} s"
    log = result.stdout + result.stderr
    with open(os.path.join(BUILD, f"{bench}_{design}.log"), "w") as handle:
        handle.write(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}")

    # A bench that ends without its summary line counts as failed.
    found = SUMMARY.findall(log)
    if result.returncode != 0 or not found:
        return None, 0, "ended without a summary"
    passed, failed = (int(value) for value in found[-1])
    if passed == 0:
        return None, 0, "checked nothing"
    unknowns = [int(value) for value in UNKNOWNS.findall(log)]
    return failed, max(unknowns, default=0), f"{passed} passed, {failed} failed"


def search_cases(table):
    """The cocotb cases of the band search on one frequency table: failures, and whether they all ran."""
    sys.path.insert(0, ROOT)
    from veecal import search_bench

    try:
        result = search_bench.run(table, os.path.join(ROOT, "build/logic/search"))
    except search_bench.TableError as error:
        print(f"search cases: {error}")
        return 1, False
    for case in result.cases:
        state = "passed" if case["passed"] else "FAILED"
        print(f"search case {case['name']}: {state}, {case.get('cycles')} REF cycles, band {case.get('band')}")
        if not case["passed"]:
            for message in case.get("messages") or []:
                print(f"  FAIL {message}")
    return result.failures, not result.crashed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("designs", nargs="*", help=f"any of {', '.join(DESIGNS)}; all by default")
    # The sign-off reset row runs the reset test alone and takes only its unknown count.
    parser.add_argument("--reset-only", action="store_true")
    parser.add_argument("--table", help="frequency table for the search cases, which run on the RTL")
    arguments = parser.parse_args()
    os.makedirs(BUILD, exist_ok=True)

    designs = arguments.designs or list(DESIGNS)
    unknown = set(designs) - set(DESIGNS)
    if unknown:
        parser.error(f"no design called {', '.join(sorted(unknown))}")
    benches = ["reset_tb"] if arguments.reset_only else BENCHES
    failures = 0
    unknowns = 0
    broken = 0
    for design in designs:
        for bench in [bench for bench in benches if bench in BENCHES_OF.get(design, BENCHES)]:
            failed, bench_unknowns, summary = run(bench, design)
            print(f"{bench} on {design}: {summary}")
            if failed is None:
                broken += 1
            else:
                failures += failed
                unknowns = max(unknowns, bench_unknowns)
    if arguments.table and not arguments.reset_only:
        failed, complete = search_cases(arguments.table)
        failures += failed
        broken += not complete

    # A bench that could not run counts as one failure, leaves the unknown count open and ends the
    # command with an error. Failures of benches that ran are figures, not errors.
    if not arguments.reset_only:
        print(f"failures = {failures + broken}")
    if broken == 0:
        print(f"reset_unknowns = {unknowns}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
