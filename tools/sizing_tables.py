#!/usr/bin/env python3
"""gm/ID and inverter delay tables of the kit devices, swept out of ngspice."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# name: (process, vdd, temp, res and cap section)
CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.71, -20),
    "ff_hot": ("ff", 1.89, 85),
}

# device: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_hvt": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
}

WIDTH = 5.0                       # um, results are given per um
QUANTITIES = ["id", "gm", "gds", "vdsat", "vth", "cgg"]


def run_ngspice(deck: str) -> str:
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return result.stdout


def device_deck(corner: str, device: str, length: float) -> str:
    process, vdd, temp = CORNERS[corner]
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    saves = " ".join(f"{inner}[{name}]" for name in QUANTITIES)
    prints = " ".join(f"abs({inner}[{name}])" if name in ("id", "vdsat") else f"{inner}[{name}]"
                      for name in QUANTITIES)
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return f"""gm/ID sweep {device} L={length} {corner}
.lib {LIBRARY} {process}
.temp {temp}
XM1 d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
Vd d 0 {sign * vdd / 2}
Vg g 0 0
Vb b 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc Vg 0 {sign * vdd} {sign * 0.02}
wrdata sweep.txt {prints}
shell cat sweep.txt
.endc
.end
"""


def device_table(corner: str, device: str, length: float) -> list[dict]:
    output = run_ngspice(device_deck(corner, device, length))
    lines = output.splitlines()
    header_index = next(i for i, line in enumerate(lines) if line.strip().startswith("v-sweep"))
    rows = []
    for line in lines[header_index + 1:]:
        fields = line.split()
        if len(fields) != 1 + len(QUANTITIES):
            break
        vgs, current, gm, gds, vdsat, vth, cgg = (float(field) for field in fields)
        if current <= 0 or gm <= 0:
            continue
        rows.append({
            "l_um": length,
            "vgs_v": round(abs(vgs), 4),
            "id_ua_per_um": current / WIDTH * 1e6,
            "gm_id_per_v": gm / current,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "vdsat_mv": vdsat * 1e3,
            "vth_mv": abs(vth) * 1e3,
            "cgg_ff_per_um": abs(cgg) / WIDTH * 1e15,
        })
    if not rows:
        raise RuntimeError(f"no rows for {device} L={length} at {corner}")
    return rows


def inverter_deck(corner: str, wn: float, fanout: int) -> str:
    process, vdd, temp = CORNERS[corner]
    wp = 2 * wn
    def areas(width):
        return f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}"
    loads = "\n".join(
        f"XLN{k} l{k} y 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {areas(wn)}\n"
        f"XLP{k} l{k} y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {areas(wp)}"
        for k in range(fanout))
    return f"""inverter delay wn={wn} fanout={fanout} {corner}
.lib {LIBRARY} {process}
.temp {temp}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 40p 40p 960p 2n)
XDN a in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {areas(wn)}
XDP a in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {areas(wp)}
XN y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {areas(wn)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {areas(wp)}
{loads}
.control
set num_threads=1
tran 1p 4n
meas tran fall trig v(a) val={vdd / 2} fall=2 targ v(y) val={vdd / 2} rise=2
meas tran rise trig v(a) val={vdd / 2} rise=2 targ v(y) val={vdd / 2} fall=2
echo "result $&fall $&rise"
.endc
.end
"""


def inverter_row(corner: str, wn: float, fanout: int) -> dict:
    output = run_ngspice(inverter_deck(corner, wn, fanout))
    line = next((line for line in output.splitlines() if line.startswith("result ")), None)
    if line is None:
        raise RuntimeError(f"no inverter result for wn={wn} fanout={fanout} at {corner}")
    fall, rise = (float(value) for value in line.split()[1:3])
    return {"wn_um": wn, "wp_um": 2 * wn, "fanout": fanout,
            "tpd_rise_ps": rise * 1e12, "tpd_fall_ps": fall * 1e12,
            "tpd_ps": (rise + fall) / 2 * 1e12}


def write_csv(path: Path, rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args()

    jobs = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for corner in arguments.corners:
            for device, (_, lengths) in DEVICES.items():
                for length in lengths:
                    jobs[(corner, device, length)] = pool.submit(device_table, corner, device, length)
            for wn in (0.42, 0.5, 1.0, 2.0, 4.0):
                for fanout in (1, 2, 4):
                    jobs[(corner, "inverter", wn, fanout)] = pool.submit(inverter_row, corner, wn, fanout)

    for corner in arguments.corners:
        folder = Path(arguments.out) / corner
        for device, (_, lengths) in DEVICES.items():
            rows = [row for length in lengths for row in jobs[(corner, device, length)].result()]
            write_csv(folder / f"{device}.csv", rows)
        rows = [jobs[key].result() for key in jobs if key[0] == corner and key[1] == "inverter"]
        write_csv(folder / "inverter.csv", rows)
        print(f"tables: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
