"""Wake settling of both wake cases from the waveforms that benches/wake.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veecal import measure  # noqa: E402

CODE = 40
T_SLEEP = 340e-9
T_WAKE = 2340e-9
SETTLED = 150e-9        # window at the end of the run that gives the settled awake frequency
TOLERANCE = 0.005
CONFIRM = 20            # periods that must follow the last one outside the tolerance
CASES = {"short": "wave_short.txt", "long": "wave_long.txt"}


def settle_time(time, clock, level, settled):
    """Time from the release until every later pair of periods is within the tolerance.

    A REF edge breaks the solver's step and can move a single crossing by a few ps, which reads as a
    +1.4%, -1.4% pair at ff_hot. The mean of each two adjacent periods cancels it and still follows
    any real change of frequency within two cycles.
    """
    edges = measure.rising_crossings(time, clock, level)
    edges = edges[edges > T_WAKE]
    pairs = (edges[2:] - edges[:-2]) / 2
    outside = np.nonzero(np.abs(pairs * settled - 1) > TOLERANCE)[0]
    if outside.size and outside[-1] >= pairs.size - CONFIRM:
        raise measure.MeasureError("not settled within the simulated time")
    return edges[outside[-1] + 2] - T_WAKE if outside.size else edges[2] - T_WAKE


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    names = ["v(clk_out)"] + [f"v(band{bit})" for bit in range(6)]
    settle = {}
    changes = {}
    for case, file in CASES.items():
        wave = measure.read_wrdata(folder / file, names)
        time, clock = wave["time"], wave["v(clk_out)"]
        stop = time[-1]
        settled = measure.frequency(time, clock, level, stop - SETTLED, stop)
        settle[case] = settle_time(time, clock, level, settled)
        before = measure.band_code(wave, T_WAKE - 1e-9, level)
        after = measure.band_code(wave, stop, level)
        if before != CODE:
            raise measure.MeasureError(f"{case}: band {before} before the release, {CODE} was loaded")
        changes[case] = bin(before ^ after).count("1")
        print(f"f_settled_{case}_ghz = {settled / 1e9:.5f}")
        if case == "short":
            awake = measure.frequency(time, clock, level, T_SLEEP - SETTLED, T_SLEEP - 1e-9)
            print(f"f_before_sleep_ghz = {awake / 1e9:.5f}")
        print(f"band_before_{case} = {before}")
        print(f"band_after_{case} = {after}")
        print(f"settle_{case}_ns = {settle[case] * 1e9:.2f}")
    print(f"settle_ns = {max(settle.values()) * 1e9:.2f}")
    print(f"code_changes = {max(changes.values())}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
