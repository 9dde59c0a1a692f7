#!/usr/bin/env python3
"""Sweep the kit's core devices in ngspice and write gm/ID tables, one CSV a device and corner."""
import argparse
import concurrent.futures
import csv
import itertools
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "downmix.limits.toml"
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": {"sign": 1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8": {"sign": -1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]},
    "nfet_01v8_lvt": {"sign": 1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]},
}
DRAIN_VOLTS = [0.2, 0.4, 0.6, 0.9]
BODY_VOLTS = [0.0, 0.4, 0.8]
WIDTH = 5.0  # um, one finger
QUANTITIES = ["gm", "gds", "gmbs", "cgg", "vth"]


def corners():
    with open(LIMITS, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def deck(device, corner):
    sign = DEVICES[device]["sign"]
    model = f"sky130_fd_pr__{device}"
    diffusion = WIDTH * 0.29
    lines = [f"* gm/ID sweep of {device} at {corner['name']}",
             f".lib {LIBRARY} {corner['process']}",
             f".temp {corner['temp']}",
             f"vg g 0 0"]
    points = list(itertools.product(DEVICES[device]["lengths"], DRAIN_VOLTS, BODY_VOLTS))
    saves = []
    for index, (length, drain, body) in enumerate(points):
        lines.append(f"vd{index} d{index} 0 {sign * drain}")
        lines.append(f"vb{index} b{index} 0 {-sign * body}")
        lines.append(f"xm{index} d{index} gate{index} 0 b{index} {model} w={WIDTH} l={length} nf=1 "
                     f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
        lines.append(f"eg{index} gate{index} 0 g 0 {sign}")
        saves.append(f"i(vd{index})")
        saves += [f"@m.xm{index}.m{model}[{name}]" for name in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(g) " + " ".join(saves),
              f"dc vg 0 {corner['vdd']} 0.01",
              f"wrdata sweep.txt v(g) " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", points


def write_table(device, corner, folder):
    text, points = deck(device, corner)
    work = folder / f"work_{device}_{corner['name']}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0 or not (work / "sweep.txt").exists():
        sys.exit(f"ngspice failed on {device} at {corner['name']}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = [line.split() for line in (work / "sweep.txt").read_text().splitlines()]
    header, rows = rows[0], rows[1:]
    per_point = 1 + len(QUANTITIES)
    if len(header) != 2 + per_point * len(points):
        sys.exit(f"unexpected columns in {work / 'sweep.txt'}: {len(header)}")
    sign = DEVICES[device]["sign"]
    out = folder / f"{device}_{corner['name']}.csv"
    with open(out, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["l_um", "vds", "vsb", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "gmbs_per_um",
                         "cgg_per_um", "vth"])
        for index, (length, drain, body) in enumerate(points):
            base = 2 + per_point * index
            for row in rows:
                gate = float(row[0])
                current = -sign * float(row[base])
                gm, gds, gmbs, cgg, vth = (float(value) for value in row[base + 1:base + per_point])
                writer.writerow([length, drain, body, f"{gate:.3f}", f"{current / WIDTH:.6e}",
                                 f"{gm / WIDTH:.6e}", f"{gds / WIDTH:.6e}", f"{gmbs / WIDTH:.6e}",
                                 f"{cgg / WIDTH:.6e}", f"{abs(vth):.4f}"])
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--device", choices=sorted(DEVICES))
    parser.add_argument("--corner")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    work = [(device, corner) for corner in corners().values() for device in DEVICES
            if (not arguments.corner or corner["name"] == arguments.corner)
            and (not arguments.device or device == arguments.device)]
    if not work:
        sys.exit(f"no corner named {arguments.corner}")
    # one ngspice thread a sweep, several sweeps at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for path in pool.map(lambda job: write_table(*job, folder), work):
            print(path)


if __name__ == "__main__":
    main()
