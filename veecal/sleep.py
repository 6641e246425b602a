"""Sleep bench: the whole macro asleep in each rail and divider state with REF stopped, and once with REF
running, one ngspice run a case, three at a time."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from veecal import measure
from veecal.benches import BENCHES, SimulationError, name_of, report, simulate

SECONDS = 3000


@dataclass(frozen=True)
class Case:
    rail: float         # V, switched rails at the start of sleep
    divider: int        # the divider's last state
    ref_on: int


# The rail and divider states run with REF stopped and steps of up to 10 ns, since nothing switches in
# them: with 1 ns steps each case took about five CPU minutes with the whole logic's 334 cells. Stopped,
# REF's source puts no breakpoints into the run (benches/harness.sp). REF's own share is taken in one
# state, where the gate on it is the only difference.
STOPPED = [Case(rail, divider, 0) for rail in (0.3, 0.9, 1.5) for divider in (0, 1)]
RUNNING = Case(1.5, 1, 1)
CASES = STOPPED + [RUNNING]
STEP = {0: "10n", 1: "1n"}
FIGURES = ("case_ua", "ibias_ua", "vbias_v")
WORKERS = 3

CONTROL = """
set num_threads=1
tran {step} 3u 0 {step}
meas tran idd_avg avg i(Vdd) from=2u to=3u
meas tran ibias_avg avg i(Vibias) from=2u to=3u
meas tran vbias find v(IBIAS) at=2.99u
let case_ua = (ibias_avg - idd_avg) * 1e6
let ibias_ua = ibias_avg * 1e6
echo "case_ua = $&case_ua"
echo "ibias_ua = $&ibias_ua"
echo "vbias_v = $&vbias"
"""


def run_case(case):
    parameters = {"code": 32, "vtune": 0.9, "supply_step": 0, "ref_on": case.ref_on, "pd_at_start": 1,
                  "t_sleep": 1, "t_wake": 2, "rail_start": case.rail, "div_state": case.divider}
    figures, _ = simulate(BENCHES / "sleep.sp", name_of(rail=case.rail, divider=case.divider, ref=case.ref_on),
                          parameters, control=CONTROL.format(step=STEP[case.ref_on]), seconds=SECONDS)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"the sleep case {case} printed no {', '.join(missing)}")
    return figures


def summary(results):
    """The worst supply current over the cases, and REF's share in the state that runs both ways."""
    if RUNNING not in results or not any(case in results for case in STOPPED):
        raise measure.MeasureError("the sleep cases are incomplete")
    stopped = Case(RUNNING.rail, RUNNING.divider, 0)
    if stopped not in results:
        raise measure.MeasureError("no REF-stopped case in the state of the REF-running one")
    running = results[RUNNING]
    return {
        "idd_ua": max(figures["case_ua"] for figures in results.values()),
        "ibias_ua": running["ibias_ua"],
        "vbias_v": running["vbias_v"],
        "idd_ref_stopped_ua": results[stopped]["case_ua"],
        "idd_ref_running_ua": running["case_ua"],
    }


def main():
    # Each run holds about 2.7 GB with the whole logic, so three run at once, the longest first.
    order = [RUNNING] + [case for case in CASES if case != RUNNING]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        finished = dict(zip(order, pool.map(run_case, order)))
    results = {case: finished[case] for case in CASES}
    for case, figures in results.items():
        report(f"rail {case.rail} V, divider {case.divider}, REF {'running' if case.ref_on else 'stopped'}: "
               f"{figures['case_ua']:.6f} uA")
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
