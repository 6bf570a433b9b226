#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices, from ngspice DC sweeps.

    gmid.py build [--jobs N]             tables in build/gmid/DEVICE.CORNER.csv
    gmid.py lookup DEVICE L GMID [--corner C]
    gmid.py plot FILE.png
"""

import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
WIDTH_UM = 5.0
VDS = 0.9

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.5, 1, 2, 4, 8, 12]),
    "nfet_01v8_lvt": (+1, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": (-1, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2, 4, 8]),
}
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 70)}
COLUMNS = ["l_um", "vgs", "id_a", "jd_ua_per_um", "gm_s", "gds_s", "cgg_f", "gm_id", "gain", "ft_hz"]


def deck(device, corner, folder):
    sign, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    lines = [f"gm/ID sweep of {device} at {corner}",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}", ".option gmin=1e-15", "vg g 0 0"]
    saves, names = [], []
    for index, length in enumerate(lengths):
        # source and bulk at 0, drain at VDS; the pfet sees the mirror image
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        area, perimeter = 0.29 * WIDTH_UM, 2 * (WIDTH_UM + 0.29)
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH_UM} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        inner = f"@m.xm{index}.m{model}"
        names.append(length)
        saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]
    out = folder / f"{device}.{corner}.txt"
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.005}",
              f"wrdata {out} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", out, names


def simulate(device, corner):
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        text, out, lengths = deck(device, corner, folder)
        (folder / "sweep.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or not out.exists():
            raise RuntimeError(f"ngspice failed on {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [list(map(float, line.split())) for line in out.read_text().splitlines() if line.strip()]
    table = []
    for index, length in enumerate(lengths):
        for row in rows:
            # wrdata writes the sweep value before every vector
            vgs = abs(row[0])
            current, gm, gds, cgg = (abs(row[8 * index + 2 * k + 1]) for k in range(4))
            if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                continue
            table.append([length, vgs, current, current / WIDTH_UM * 1e6, gm, gds, cgg,
                          gm / current, gm / gds, gm / (2 * math.pi * cgg)])
    return table


def build(jobs):
    TABLES.mkdir(parents=True, exist_ok=True)
    work = [(device, corner) for device in DEVICES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for (device, corner), table in zip(work, pool.map(lambda pair: simulate(*pair), work)):
            path = TABLES / f"{device}.{corner}.csv"
            with open(path, "w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(COLUMNS)
                writer.writerows([f"{value:.6g}" for value in row] for row in table)
            print(f"{path.relative_to(ROOT)}: {len(table)} points")


def read(device, corner):
    path = TABLES / f"{device}.{corner}.csv"
    if not path.exists():
        raise SystemExit(f"gmid: no table {path.relative_to(ROOT)}; run 'make gmid' first")
    with open(path) as stream:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


def lookup(table, length, gm_id):
    """The point of one length where gm/ID equals the asked value, interpolated from the strong-inversion side."""
    curve = sorted((row for row in table if math.isclose(row["l_um"], length)), key=lambda row: row["vgs"])
    if not curve:
        raise ValueError(f"no curve at L = {length} um; lengths are {sorted({row['l_um'] for row in table})}")
    for low, high in zip(curve, curve[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"gm/ID {gm_id} is outside the curve at L = {length} um "
                     f"({min(row['gm_id'] for row in curve):.3g} to {max(row['gm_id'] for row in curve):.3g})")


def plot(target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), dpi=72)
    for axis, device in zip(axes.flat, DEVICES):
        for length in DEVICES[device][1]:
            curve = [row for row in read(device, "tt") if math.isclose(row["l_um"], length) and row["gm_id"] > 1]
            axis.loglog([row["jd_ua_per_um"] for row in curve], [row["gm_id"] for row in curve], label=f"L {length:g} um")
        axis.set_title(f"{device}, tt, 27 C, |VDS| {VDS} V", fontsize=9)
        axis.set_xlabel("ID/W (uA/um)", fontsize=8)
        axis.set_ylabel("gm/ID (1/V)", fontsize=8)
        axis.set_xlim(1e-4, 1e3)
        axis.set_ylim(1, 40)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build")
    build_command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "4")))
    lookup_command = commands.add_parser("lookup")
    lookup_command.add_argument("device", choices=DEVICES)
    lookup_command.add_argument("length", type=float)
    lookup_command.add_argument("gm_id", type=float)
    lookup_command.add_argument("--corner", default="tt", choices=CORNERS)
    plot_command = commands.add_parser("plot")
    plot_command.add_argument("target")
    args = parser.parse_args(argv)

    if args.command == "build":
        build(args.jobs)
    elif args.command == "lookup":
        try:
            point = lookup(read(args.device, args.corner), args.length, args.gm_id)
        except ValueError as error:
            raise SystemExit(f"gmid: {error}")
        print(f"{args.device} {args.corner} L={args.length:g} um gm/ID={args.gm_id:g}: VGS={point['vgs']:.3f} V "
              f"ID/W={point['jd_ua_per_um']:.4g} uA/um gm/gds={point['gain']:.3g} fT={point['ft_hz'] / 1e6:.4g} MHz")
    else:
        plot(args.target)


if __name__ == "__main__":
    main(sys.argv[1:])
