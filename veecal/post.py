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


FIGURES = {"divide": divide}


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
