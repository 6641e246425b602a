"""Wake bench: release from the parked state at every corner, and at ss_cold and ff_hot also a release
10 ns into a sleep that interrupts the running ring. It prints the worse of the cases it ran."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from veecal import measure
from veecal.benches import BENCHES, SimulationError, environment, simulate, supply

CODE = 0                    # least master current, so the slowest restore
TOLERANCE = 0.005
FINAL_WINDOW = 30e-9        # end of the run, after the bypass has opened
STEP_WINDOW = 20e-9         # each side of the bypass opening
PEAK_WINDOW = 40e-9         # after the release
RATIO = 16
INTERRUPTED_CORNERS = ("ss_cold", "ff_hot")
SECONDS = 4000              # within the bench's minutes
SIGNALS = ("v(clk_out) v(div_out) v(xdut.bypass) i(vdd) "
           + " ".join(f"v(band{bit})" for bit in range(6)))


@dataclass(frozen=True)
class Case:
    wave: str
    release: float
    control: str


# The parked case is the deck's own control block; the release times follow benches/wake.sp.
CASES = {
    "parked": Case("wave_parked.txt", 60e-9, None),
    "interrupted": Case("wave_interrupted.txt", 50e-9, f"""
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam asleep = 0
alterparam t_sleep = 40n
alterparam t_wake = 50n
alterparam t_ref = 2.5n
reset
tran 10p 290n 0 200p
wrdata wave_interrupted.txt {SIGNALS}
"""),
}


# MEASUREMENTS

def falling_crossings(time, value, level):
    return measure.rising_crossings(time, -np.asarray(value, dtype=float), -level)


def divide_exact_from(time, fast, slow, level, start, ratio=RATIO, confirm_periods=4):
    """Time after start from which every period of slow holds exactly ratio periods of fast, counted as
    measure.divided_cycles counts them, so a lost or extra edge reads as a whole cycle."""
    slow_edges, cycles = measure.divided_cycles(time, fast, slow, level, start)
    if cycles.size < confirm_periods:
        raise measure.MeasureError(f"{cycles.size} divided periods after the release, {confirm_periods} needed")
    wrong = np.nonzero(np.abs(cycles - ratio) >= 0.5)[0]
    if wrong.size and wrong[-1] >= cycles.size - confirm_periods:
        raise measure.NotSettled("the division is not exact at the end of the run")
    first_exact = wrong[-1] + 1 if wrong.size else 0
    return slow_edges[first_exact] - start


def case_figures(wave, release, vdd):
    level = vdd / 2
    time, clock = wave["time"], wave["v(clk_out)"]
    stop = time[-1]

    before = measure.band_code(wave, release - 1e-9, level)
    after = measure.band_code(wave, stop, level)
    if before != CODE:
        raise measure.MeasureError(f"band {before} before the release, {CODE} was loaded")

    opening = falling_crossings(time, wave["v(xdut.bypass)"], level)
    opening = opening[opening > release]
    if not opening.size:
        raise measure.MeasureError("the filter bypass did not open after the release")
    opening = opening[0]
    if stop - opening < FINAL_WINDOW + 2e-9:
        raise measure.MeasureError(f"the bypass opened {(stop - opening) * 1e9:.1f} ns before the end of the run")

    final = measure.frequency(time, clock, level, stop - FINAL_WINDOW, stop)
    figures = {"f_final_ghz": final / 1e9, "band_before": before, "band_after": after,
               "code_changes": bin(before ^ after).count("1"),
               "bypass_open_ns": (opening - release) * 1e9}
    try:
        figures["settle_ns"] = measure.settle_time(time, clock, level, release, final, TOLERANCE, window=2) * 1e9
        figures["settled"] = 1
    except measure.NotSettled:
        figures["settle_ns"] = (stop - release) * 1e9
        figures["settled"] = 0

    f_before = measure.frequency(time, clock, level, opening - STEP_WINDOW, opening)
    f_after = measure.frequency(time, clock, level, opening, opening + STEP_WINDOW)
    figures["bypass_step_pct"] = (f_after - f_before) / final * 100

    figures["divide_exact_ns"] = divide_exact_from(time, clock, wave["v(div_out)"], level, release) * 1e9

    supply_current = -np.asarray(wave["i(vdd)"])
    after_release = (time >= release) & (time <= release + PEAK_WINDOW)
    if not np.any(after_release):
        raise measure.MeasureError("no supply current samples after the release")
    figures["peak_supply_ma"] = float(supply_current[after_release].max()) * 1e3
    return figures


def report(folder, cases, vdd):
    """Print each case's figures and the worse of them."""
    names = list(SIGNALS.split())
    results = {}
    for name in cases:
        case = CASES[name]
        wave = measure.read_wrdata(Path(folder) / case.wave, ["time"] + names)
        results[name] = case_figures(wave, case.release, vdd)
    for name, figures in results.items():
        for key, value in figures.items():
            text = f"{value:.4f}" if isinstance(value, float) else f"{value}"
            print(f"{key}_{name} = {text}")
    worst = lambda key: max(figures[key] for figures in results.values())
    print(f"settle_ns = {worst('settle_ns'):.2f}")
    print(f"code_changes = {worst('code_changes')}")
    print(f"divide_exact_ns = {worst('divide_exact_ns'):.2f}")
    print(f"peak_supply_ma = {worst('peak_supply_ma'):.3f}")
    step = max((figures["bypass_step_pct"] for figures in results.values()), key=abs)
    print(f"bypass_step_pct = {step:.4f}")
    return results


# BENCH

def main():
    corner = environment("SIGNOFF_CORNER")
    cases = ["parked"] + (["interrupted"] if corner in INTERRUPTED_CORNERS else [])

    def run(name):
        _, folder = simulate(BENCHES / "wake.sp", f"wake_{name}", {"code": CODE, "vtune": 0.9},
                             control=CASES[name].control, seconds=SECONDS)
        return folder

    try:
        with ThreadPoolExecutor(max_workers=len(cases)) as pool:
            folders = dict(zip(cases, pool.map(run, cases)))
        here = Path(environment("SIGNOFF_DIR"))
        for name, folder in folders.items():
            (here / CASES[name].wave).write_bytes((folder / CASES[name].wave).read_bytes())
        report(here, cases, supply())
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
