"""Plots of the datasheet, from the run folders of one sign-off run of signoff/veecal.toml.

python3 tools/datasheet_plots.py build/signoff/veecal doc/datasheet
"""

import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veecal import measure  # noqa: E402

SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}   # V, as locked
CORNERS = tuple(SUPPLY)
TUNING_CORNERS = ("tt", "ss_hot", "ff_cold")
OVERLAP_CORNERS = ("tt", "ss_cold", "ss_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SIZE = (5.6, 3.6)
DPI = 110


def figures(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such log")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    print(f"wrote {path}")


# TUNING

def tuning(run, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, colour in zip(TUNING_CORNERS, ("C0", "C1", "C2")):
        curves = json.loads((run / "spec/calibration" / corner / "curves.json").read_text())
        band = curves["band"]
        for code, values in curves["f_hz"].items():
            style = "-" if int(code) == band else ":"
            axes.plot(curves["vtune"], np.array(values) / 1e9, style, color=colour,
                      label=f"{corner}, band {band}" if int(code) == band else None)
        points = figures(run / "spec/tuning" / corner)
        axes.plot((0.6, 0.9, 1.2), [points[f"f_{end}_ghz"] for end in ("low", "mid", "high")], "o",
                  color=colour, markersize=4)
    axes.axvspan(0.6, 1.2, color="0.95", zorder=0)
    axes.axhspan(2.40, 2.48, color="0.8", zorder=0.5)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Chosen band (solid) and neighbours (dotted): model;\npoints: extracted core", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "tuning.png")


# WAKE

def wake(run, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = measure.read_wrdata(run / "spec/wake" / corner / "wave_parked.txt", ["v(clk_out)"])
        edges = measure.rising_crossings(wave["time"], wave["v(clk_out)"], SUPPLY[corner] / 2)
        periods = np.diff(edges)
        final = np.mean(periods[-40:])
        axes.plot(edges[1:] * 1e9, (final / periods - 1) * 100, linewidth=0.8, label=corner)
    axes.axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axes.set_ylim(-20, 20)
    axes.set_xlabel("time (ns), released at 60 ns")
    axes.set_ylabel("f against final (%)")
    axes.set_title("Wake from the parked state, code 0, cycle by cycle\n(extracted core, schematic output path)",
                   fontsize=9)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "wake.png")


# OVERLAP

def overlap(run, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for index, corner in enumerate(OVERLAP_CORNERS):
        samples = sorted((run / "spec/overlap").glob(f"{corner}_sample_*"))
        if not samples:
            raise measure.MeasureError(f"no overlap samples at {corner}")
        values = [figures(sample)["worst_pct"] for sample in samples]
        axes.plot(np.full(len(values), index) + np.linspace(-0.2, 0.2, len(values)), values, "o", markersize=4)
    axes.axhline(50, color="k", linewidth=0.8)
    axes.set_xticks(range(len(OVERLAP_CORNERS)), OVERLAP_CORNERS)
    axes.set_ylim(0, 100)
    axes.set_ylabel("worst overlap of adjacent bands (%)")
    axes.set_title("Band overlap, 20 mismatch samples a corner (extracted core); limit 50%", fontsize=9)
    save(figure, out / "overlap.png")


# PHASE NOISE

def noise(run, out):
    values = figures(run / "spec/noise/tt")
    paths = {"ring devices": "pn_ring_dbc", "coarse chain": "pn_coarse_dbc", "fine path": "pn_fine_dbc",
             "total": "pn_1mhz_dbc"}
    figure, axes = plot.subplots(figsize=SIZE)
    levels = [values[name] for name in paths.values()]
    axes.barh(list(paths), [level + 110 for level in levels], left=-110)
    for row, level in enumerate(levels):
        axes.text(level + 0.5, row, f"{level:.2f}", va="center", fontsize=8)
    axes.axvline(-86, color="k", linewidth=0.8)
    axes.axvline(-92, color="k", linewidth=0.8, linestyle=":")
    axes.set_xlim(-110, -70)
    axes.set_xlabel("L(1 MHz) at tt (dBc/Hz)")
    axes.set_title("Phase noise at 1 MHz, estimated from .noise (model);\nlimit -86, stretch -92", fontsize=9)
    save(figure, out / "phase_noise.png")


PLOTS = {"tuning": tuning, "wake": wake, "overlap": overlap, "noise": noise}


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    chosen = argv[2:] or list(PLOTS)
    for name in chosen:
        PLOTS[name](run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
