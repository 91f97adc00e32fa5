#!/usr/bin/env python3
"""gm/ID and delay tables for sizing, from the kit's own models."""

import argparse
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = Path(PDK_ROOT) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, 0),
    "ff_hot": ("ff", 1.98, 85),
}
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
LENGTHS = {
    "nfet": [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet": [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet_lvt": [0.35, 0.5, 1.0, 2.0, 4.0],
}
WIDTH = 2.0
VDS_FRACTION = 0.5


def device_deck(kind, process, vdd, temp, length, out):
    model = DEVICES[kind]
    sign = 1 if kind.startswith("nfet") else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    # pfet is swept with its source at the rail and gate below it
    lines = [
        f"{kind} {model} l={length}",
        f".lib {LIBRARY} {process}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS_FRACTION * vdd}",
        "vg g 0 0",
        f"xm d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {sign * vdd} {sign * 0.01}",
        "let id = abs(i(vd))",
        "let gm = abs(deriv(id))",
        f"wrdata {out} id gm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def read_columns(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 4:
            rows.append((abs(float(fields[0])), float(fields[1]), float(fields[3])))
    if not rows:
        sys.exit(f"no data in {path}")
    return rows


def gmid_table(kind, corner, folder):
    process, vdd, temp = CORNERS[corner]
    lines = ["l_um,vgs_v,id_per_um_a,gm_id_per_v"]
    for length in LENGTHS[kind]:
        out = Path(folder) / f"{kind}_{length}.txt"
        run(device_deck(kind, process, vdd, temp, length, out), folder)
        for vgs, current, gm in read_columns(out):
            if current > 0:
                lines.append(f"{length},{vgs:.3f},{current / WIDTH:.4e},{gm / current:.3f}")
    return "\n".join(lines) + "\n"


def delay_deck(process, vdd, temp, out):
    # fanout-of-four inverter chain of kit devices, 1 um / 0.5 um unit
    stages = []
    for index in range(4):
        size = 4 ** index
        wp, wn = 1.0 * size, 0.5 * size
        stages.append(
            f"xp{index} n{index + 1} n{index} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={0.29 * wp:.3f} as={0.29 * wp:.3f} pd={2 * (wp + 0.29):.3f} ps={2 * (wp + 0.29):.3f}"
        )
        stages.append(
            f"xn{index} n{index + 1} n{index} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"ad={0.29 * wn:.3f} as={0.29 * wn:.3f} pd={2 * (wn + 0.29):.3f} ps={2 * (wn + 0.29):.3f}"
        )
    lines = [
        "fo4 delay",
        f".lib {LIBRARY} {process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vin n0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)",
        *stages,
        "cl n4 0 20f",
        ".control",
        "set num_threads=1",
        "tran 2p 6n",
        f"meas tran rise trig v(n1) val={vdd / 2} fall=1 targ v(n2) val={vdd / 2} rise=1",
        f"meas tran fall trig v(n1) val={vdd / 2} rise=1 targ v(n2) val={vdd / 2} fall=1",
        f"echo \"$&rise $&fall\" > {out}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(kind, corner, out) for corner in CORNERS for kind in DEVICES]
    with multiprocessing.Pool(min(len(jobs), args.jobs)) as pool:
        pool.starmap(write_gmid, jobs)
        delays = pool.map(fo4_delay, CORNERS)
    (out / "delay.csv").write_text("\n".join(["corner,fo4_rise_ps,fo4_fall_ps", *delays]) + "\n")


def write_gmid(kind, corner, out):
    with tempfile.TemporaryDirectory() as folder:
        (out / f"gmid_{kind}_{corner}.csv").write_text(gmid_table(kind, corner, folder))


def fo4_delay(corner):
    process, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        result = Path(folder) / "delay.txt"
        run(delay_deck(process, vdd, temp, result), folder)
        fields = result.read_text().split()
    if len(fields) != 2:
        sys.exit(f"delay run at {corner} gave {fields}")
    rise, fall = (float(value) * 1e12 for value in fields)
    return f"{corner},{rise:.1f},{fall:.1f}"


if __name__ == "__main__":
    main()
