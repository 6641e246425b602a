#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
BUILD = os.path.join(ROOT, "build/logic/tests")

DESIGNS = {
    "rtl": "rtl/veecal_logic.sv",
    "netlist": "build/logic/veecal_logic_syn.v",
}
BENCHES = ["reset_tb", "veecal_logic_tb"]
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
    result = subprocess.run(["vvp", "-n", executable], capture_output=True, text=True, timeout=600)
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


def main():
    os.makedirs(BUILD, exist_ok=True)
    arguments = sys.argv[1:]
    # The sign-off reset row runs the reset test alone and takes only its unknown count.
    reset_only = "--reset-only" in arguments
    arguments = [argument for argument in arguments if argument != "--reset-only"]
    designs = arguments or list(DESIGNS)
    benches = ["reset_tb"] if reset_only else BENCHES
    failures = 0
    unknowns = 0
    broken = 0
    for design in designs:
        for bench in benches:
            failed, bench_unknowns, summary = run(bench, design)
            print(f"{bench} on {design}: {summary}")
            if failed is None:
                broken += 1
            else:
                failures += failed
                unknowns = max(unknowns, bench_unknowns)

    # A bench that could not run counts as one failure and leaves the unknown count open.
    if not reset_only:
        print(f"failures = {failures + broken}")
    if broken == 0:
        print(f"reset_unknowns = {unknowns}")
    return 1 if failures or broken else 0


if __name__ == "__main__":
    sys.exit(main())
