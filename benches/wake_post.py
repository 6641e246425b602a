"""Wake settling of both wake cases from the waveforms that benches/wake.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veecal import measure  # noqa: E402

CODE = 40
T_SLEEP = 240e-9
T_WAKE = 2240e-9
SETTLED = 100e-9        # window at the end of the run, after the bypass has opened, that gives the settled frequency
TOLERANCE = 0.005
CONFIRM = 20            # periods that must follow the last one outside the tolerance
CASES = {"short": "wave_short.txt", "long": "wave_long.txt"}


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
        settle[case] = measure.settle_time(time, clock, level, T_WAKE, settled, TOLERANCE, CONFIRM,
                                           window=2)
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
