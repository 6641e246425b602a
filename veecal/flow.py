"""The logic through the kit's stock OpenROAD flow, then setup and hold at the slow and fast corners."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": f"{LIBRARY}/sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": f"{LIBRARY}/sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_SECONDS = 1800
TIMING_SECONDS = 300
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)


class FlowError(RuntimeError):
    pass


def run(command, folder, log, seconds, environment):
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return result.stdout


def slacks(text):
    found = dict(SLACK.findall(text))
    try:
        setup, hold = float(found["max"]), float(found["min"])
    except (KeyError, ValueError):
        raise FlowError("the timing report has no worst setup or hold slack") from None

    # An infinite slack means that no path was timed.
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError(f"the timing report timed no path (setup {setup}, hold {hold})")
    return setup, hold


def route_violations(metrics):
    data = json.loads(Path(metrics).read_text())
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError(f"{metrics} has no detailed-routing violation count")
    return int(data["detailedroute__route__drc_errors"])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    environment = dict(os.environ, VEECAL_ROOT=str(ROOT), PDK_ROOT=PDK_ROOT, TMPDIR="/tmp")

    # FLOW
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
         "NUM_CORES=2", "FLOW_VARIANT=veecal"], work, work / "flow.log", FLOW_SECONDS, environment)
    results = work / "results/sky130hd/veecal_logic/veecal"
    violations = route_violations(work / "logs/sky130hd/veecal_logic/veecal/5_2_route.json")

    # TIMING
    setup = {}
    hold = {}
    for corner, library in CORNERS.items():
        text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")], work,
                   work / f"timing_{corner}.log", TIMING_SECONDS,
                   dict(environment, RESULTS=str(results), CORNER_LIB=library))
        setup[corner], hold[corner] = slacks(text)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
