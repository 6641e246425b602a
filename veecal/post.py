"""Figures that ngspice cannot measure, read from a bench's waveform file after its run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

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


# DIVIDE
# One lost or extra edge in fewer than 63 periods moves the mean ratio by more than 0.1%, and by 6.25% in
# its own period, so a few whole periods are enough.
DIVIDE_RATIO = 16
DIVIDE_PERIODS = 4


def divide(folder, vdd):
    wave = measure.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(div_out)"])
    level = vdd / 2
    counts = measure.divide_counts(wave["time"], wave["v(clk_out)"], wave["v(div_out)"], level)
    if counts.size < DIVIDE_PERIODS:
        raise measure.MeasureError(f"{counts.size} whole DIV_OUT periods in the window, {DIVIDE_PERIODS} needed")
    worst = counts[np.argmax(np.abs(counts - DIVIDE_RATIO))]
    print(f"f_ghz = {measure.frequency(wave['time'], wave['v(clk_out)'], level) / 1e9:.5f}")
    print(f"periods = {counts.size}")
    print(f"periods_off = {np.count_nonzero(counts != DIVIDE_RATIO)}")
    print(f"worst_count = {worst}")
    print(f"ratio = {counts.mean():.4f}")
    print(f"ratio_error_pct = {abs(worst / DIVIDE_RATIO - 1) * 100:.4f}")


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


FIGURES = {"divide": divide, "startup": startup}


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
