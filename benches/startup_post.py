"""Start-up time of benches/startup.sp: from the end of the supply ramp until f stays within 0.1%."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veecal import measure  # noqa: E402

T_RAMP = 200e-9
SETTLED = 200e-9        # window at the end of the run that gives the settled frequency
TOLERANCE = 0.001
AVERAGE = 16            # periods in each window, because a single period reads to about 0.1%


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    wave = measure.read_wrdata(folder / "wave_startup.txt", ["v(clk_out)"])
    time, clock = wave["time"], wave["v(clk_out)"]
    stop = time[-1]
    settled = measure.frequency(time, clock, level, stop - SETTLED, stop)
    edges = measure.rising_crossings(time, clock, level)
    edges = edges[edges > T_RAMP]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} edges after the ramp")
    start = measure.settle_time(time, clock, level, T_RAMP, settled, TOLERANCE, window=AVERAGE)
    print(f"f_settled_ghz = {settled / 1e9:.5f}")
    print(f"first_edge_ns = {(edges[0] - T_RAMP) * 1e9:.2f}")
    print(f"startup_ns = {start * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
