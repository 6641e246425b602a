"""Figures that ngspice cannot measure, read from a bench's waveform file after its run."""

import argparse
import os
import sys
from pathlib import Path

from veecal import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set: run this script as a signoff post script")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise measure.MeasureError("SIGNOFF_VDD is not set: run this script as a signoff post script")
    return float(value)


def divide(folder, vdd):
    wave = measure.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(div_out)"])
    level = vdd / 2
    ratio = measure.divide_ratio(wave["time"], wave["v(clk_out)"], wave["v(div_out)"], level)
    print(f"f_ghz = {measure.frequency(wave['time'], wave['v(clk_out)'], level) / 1e9:.5f}")
    print(f"ratio = {ratio:.4f}")
    print(f"ratio_error_pct = {abs(ratio / 16 - 1) * 100:.4f}")


# WAKE
# The release times follow benches/wake.sp.
WAKE_CODE = 40
WAKE_SETTLED = 100e-9   # end of the run, after the bypass has opened
WAKE_TOLERANCE = 0.005
WAKE_CASES = {"short": ("wave_short.txt", 2120e-9), "long": ("wave_long.txt", 100e-9)}


def wake(folder, vdd):
    """Both wake cases against the settled frequency of the short one, which is the awake frequency at
    the loaded code; a case still off at the end of its run reads as its whole window, a lower bound."""
    level = vdd / 2
    names = ["v(clk_out)"] + [f"v(band{bit})" for bit in range(6)]
    waves = {case: measure.read_wrdata(folder / file, names) for case, (file, _) in WAKE_CASES.items()}
    short = waves["short"]
    stop = short["time"][-1]
    settled = measure.frequency(short["time"], short["v(clk_out)"], level, stop - WAKE_SETTLED, stop)
    print(f"f_settled_ghz = {settled / 1e9:.5f}")
    settle, changes = {}, {}
    for case, wave in waves.items():
        time, clock = wave["time"], wave["v(clk_out)"]
        release = WAKE_CASES[case][1]
        before = measure.band_code(wave, release - 1e-9, level)
        after = measure.band_code(wave, time[-1], level)
        if before != WAKE_CODE:
            raise measure.MeasureError(f"{case}: band {before} before the release, {WAKE_CODE} was loaded")
        changes[case] = bin(before ^ after).count("1")
        try:
            settle[case] = measure.settle_time(time, clock, level, release, settled, WAKE_TOLERANCE, window=2)
            print(f"settled_{case} = 1")
        except measure.NotSettled:
            settle[case] = time[-1] - release
            print(f"settled_{case} = 0")
        end = measure.frequency(time, clock, level, time[-1] - WAKE_SETTLED, time[-1])
        print(f"f_end_{case}_ghz = {end / 1e9:.5f}")
        print(f"band_before_{case} = {before}")
        print(f"band_after_{case} = {after}")
        print(f"settle_{case}_ns = {settle[case] * 1e9:.2f}")
    print(f"settle_ns = {max(settle.values()) * 1e9:.2f}")
    print(f"code_changes = {max(changes.values())}")


# START-UP
# The times follow benches/startup.sp. A single period reads to about 0.1%, so 16 are averaged.
T_RAMP = 200e-9
STARTUP_SETTLED = 200e-9
STARTUP_TOLERANCE = 0.001
STARTUP_WINDOW = 16


def startup(folder, vdd):
    level = vdd / 2
    wave = measure.read_wrdata(folder / "wave_startup.txt", ["v(clk_out)"])
    time, clock = wave["time"], wave["v(clk_out)"]
    stop = time[-1]
    settled = measure.frequency(time, clock, level, stop - STARTUP_SETTLED, stop)
    start = measure.settle_time(time, clock, level, T_RAMP, settled, STARTUP_TOLERANCE, window=STARTUP_WINDOW)
    print(f"f_settled_ghz = {settled / 1e9:.5f}")
    print(f"startup_ns = {start * 1e9:.2f}")


FIGURES = {"divide": divide, "wake": wake, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    arguments = parser.parse_args(argv)
    try:
        FIGURES[arguments.bench](run_folder(), supply())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
