#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid_tables.py: gm/ID tables of the 5 V transistors
# ---------------------------------------------------------------------------
"""Sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice and writes gm/ID tables.

One deck for each device and temperature sweeps VGS at each length the design
uses, with VDS at 1 V. The tables hold VGS, ID/W, gm/ID and gds/ID, and are
written to build/tables/DEVICE_TEMP.csv.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.gmid import COLUMNS, write_table  # noqa: E402
from qc.measure import read_wrdata  # noqa: E402
from qc.ngspice import run_folder  # noqa: E402

DEVICES = {"nfet": ("sky130_fd_pr__nfet_g5v0d10v5", 1), "pfet": ("sky130_fd_pr__pfet_g5v0d10v5", -1)}
LENGTHS = (0.5, 1, 2, 4, 5, 6, 8, 10, 18, 20)
TEMPERATURES = (-40, 27, 125)
WIDTH = 10.0
VDS = 1.0


def deck(device, sign, length, temperature, models, record):
    name = DEVICES[device][0]
    inner = f"@m.xm.m{name}"
    return f"""* gm/ID sweep of {name} at l={length} and {temperature} C
.include {models}
.temp {temperature}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {name} w={WIDTH} l={length} ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}
.control
save {inner}[id] {inner}[gm] {inner}[gds]
dc vg 0 {sign * 3.3} {sign * 0.01}
let idrain = abs({inner}[id])
let gm = abs({inner}[gm])
let gds = abs({inner}[gds])
wrdata {record} idrain gm gds
.endc
.end
"""


def sweep(device, temperature, models, folder):
    name, sign = DEVICES[device]
    rows = []
    for length in LENGTHS:
        stem = folder / f"{device}_{temperature}C_l{str(length).replace('.', 'p')}"
        Path(f"{stem}.sp").write_text(deck(device, sign, length, temperature, models, stem.name + ".data"))
        done = subprocess.run(["ngspice", "-b", stem.name + ".sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "Error" in done.stdout:
            raise SystemExit(f"gmid_tables: ngspice failed for {stem.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        vgs, (idrain, gm, gds) = read_wrdata(Path(f"{stem}.data"), 3)
        keep = idrain > 1e-12
        for row in zip(np.abs(vgs[keep]), idrain[keep] / WIDTH, gm[keep] / idrain[keep], gds[keep] / idrain[keep]):
            rows.append((length, *row))
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / f"{arguments.corner}.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/kit_models.py"), arguments.corner, str(models)], check=True)
    os.environ.update(run_folder(folder))
    for device in DEVICES:
        for temperature in TEMPERATURES:
            table = sweep(device, temperature, models.resolve(), folder)
            path = folder / f"{device}_{arguments.corner}_{temperature}C.csv"
            write_table(path, table)
            print(f"gmid_tables: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(table)} rows, columns {', '.join(COLUMNS)})")


if __name__ == "__main__":
    main()
