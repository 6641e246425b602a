"""Figures from the waveforms that the whole-circuit decks write into their run folder."""

import argparse
import os
import sys
from pathlib import Path

from veecal import measure

DIVIDE = 16


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def clock_figures(path, level, start=None, stop=None):
    """CLK_OUT frequency and the error of the DIV_OUT ratio from 16."""
    wave = measure.read_wrdata(path, ["v(clk_out)", "v(div_out)"])
    time, clock, divided = wave["time"], wave["v(clk_out)"], wave["v(div_out)"]
    f_clock = measure.frequency(time, clock, level, start, stop)
    ratio = measure.divide_ratio(time, clock, divided, level)
    return f_clock, abs(ratio / DIVIDE - 1.0) * 100.0


def whole(arguments):
    f_clock, ratio_error = clock_figures(run_folder() / "wave.txt", supply() / 2)
    print(f"f_ghz = {f_clock / 1e9:.5f}")
    print(f"ratio_error_pct = {ratio_error:.4f}")


def pushing(arguments):
    step = arguments.step
    level = supply() / 2
    high, _ = clock_figures(run_folder() / "wave_high.txt", level)
    low, _ = clock_figures(run_folder() / "wave_low.txt", level)
    print(f"f_high_supply_ghz = {high / 1e9:.5f}")
    print(f"f_low_supply_ghz = {low / 1e9:.5f}")
    print(f"ghz_per_v = {abs(high - low) / (2 * step) / 1e9:.4f}")


def wake(arguments):
    path = run_folder() / "wave.txt"
    level = supply() / 2
    wave = measure.read_wrdata(path, ["v(clk_out)"])
    time, clock = wave["time"], wave["v(clk_out)"]
    before = measure.frequency(time, clock, level, arguments.before[0], arguments.before[1])
    settle = measure.settle_time(time, clock, level, arguments.release, before, arguments.tolerance)
    after = measure.frequency(time, clock, level, arguments.release + settle)
    print(f"f_before_ghz = {before / 1e9:.5f}")
    print(f"f_after_ghz = {after / 1e9:.5f}")
    print(f"settle_ns = {settle * 1e9:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("whole").set_defaults(handler=whole)
    push = commands.add_parser("pushing")
    push.add_argument("--step", type=float, default=0.05)
    push.set_defaults(handler=pushing)
    wake_parser = commands.add_parser("wake")
    wake_parser.add_argument("--release", type=float, required=True)
    wake_parser.add_argument("--before", type=float, nargs=2, required=True)
    wake_parser.add_argument("--tolerance", type=float, default=0.005)
    wake_parser.set_defaults(handler=wake)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
