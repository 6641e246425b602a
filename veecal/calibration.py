"""Calibration bench: the model, fitted on this corner's block runs, runs the search RTL in Icarus, and the
whole circuit confirms the chosen band at 0.9 V tuning."""

import json
import sys
from pathlib import Path

from veecal import measure, model, search, search_bench
from veecal.benches import BENCHES, SimulationError, environment, name_of, report, simulate, supply

VTUNE = 0.9
CURVE_VTUNE = [0.5 + 0.05 * step for step in range(17)]    # 0.5 to 1.3 V, for the datasheet's plot
SETTLED = 0.1e-2        # the two halves of the whole-circuit window must agree this well
HALVES = ((50e-9, 75e-9), (75e-9, 100e-9))


def settled_frequency(time, clock, level):
    """f over the whole window, once the frequencies of its two halves agree within SETTLED."""
    halves = [measure.frequency(time, clock, level, start, stop, minimum_cycles=20) for start, stop in HALVES]
    if abs(halves[1] / halves[0] - 1) > SETTLED:
        raise measure.NotSettled(f"{halves[0] / 1e9:.5f} GHz, then {halves[1] / 1e9:.5f} GHz")
    return measure.frequency(time, clock, level, HALVES[0][0], HALVES[-1][1], minimum_cycles=40)


def whole_frequency(code):
    parameters = {"code": code, "vtune": VTUNE, "supply_step": 0, "ref_on": 1, "pd_at_start": 0,
                  "t_sleep": 1, "t_wake": 2}
    _, folder = simulate(BENCHES / "calibration.sp", "whole_" + name_of(code=code), parameters)
    wave = measure.read_wrdata(folder / "wave.txt", ["v(clk_out)"])
    try:
        return settled_frequency(wave["time"], wave["v(clk_out)"], supply() / 2)
    except measure.NotSettled as error:
        raise SimulationError(f"the whole circuit at code {code} had not settled: {error}") from None


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")

    # MODEL
    fitted = model.fit(folder / "model")
    frequencies = [fitted.frequency(code, VTUNE) for code in range(64)]
    table = folder / "table.json"
    table.write_text(json.dumps({"corner": corner, "vtune": VTUNE, "f_hz": frequencies,
                                 "source": "the model fitted on this corner's block runs (extracted core)"},
                                indent=1) + "\n")

    # SEARCH RTL AGAINST THE MODEL
    result = search_bench.run(table, folder / "search")
    if result.crashed:
        raise SimulationError(f"the search bench stopped before every case had run, see {folder / 'search'}")
    report(f"search bench: {result.failures} failures, {result.cycles} cycles, band {result.band}")
    codes = [code for code in (result.band - 1, result.band, result.band + 1) if 0 <= code < 64]
    (folder / "curves.json").write_text(json.dumps({
        "corner": corner, "band": result.band, "vtune": CURVE_VTUNE,
        "f_hz": {code: [fitted.frequency(code, vtune) for vtune in CURVE_VTUNE] for code in codes},
        "source": "the model fitted on this corner's block runs (extracted core)"}, indent=1) + "\n")

    # WHOLE CIRCUIT AT THE CHOSEN BAND
    report("whole circuit from its operating point at the band, f from 50 to 100 ns with the bypass closed, "
           "as in the search's windows; the wake bench prints the step when the bypass opens")
    f_whole = whole_frequency(result.band)
    f_model = frequencies[result.band]
    for code in codes:
        report(f"model at code {code}: {frequencies[code] / 1e9:.5f} GHz")
    print(f"band = {result.band}")
    print(f"fault = {int(result.fault)}")
    print(f"failures = {result.failures}")
    print(f"cycles = {result.cycles}")
    print(f"f_model_ghz = {f_model / 1e9:.5f}")
    print(f"f_whole_ghz = {f_whole / 1e9:.5f}")
    print(f"model_error_pct = {abs(f_model / f_whole - 1) * 100:.3f}")
    print(f"freq_error_pct = {abs(f_whole / search.TARGET_HZ - 1) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
