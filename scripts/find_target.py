#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# find_target.py: VREF of least box TC at the typical corner
# ---------------------------------------------------------------------------
"""Sweeps -40 to 125 C at every trim code at tt, 3.3 V, then finds the
resistance between codes that gives the least box TC. VREF is linear in the
R1 resistance at each temperature, so the curves of adjacent codes are
interpolated. Prints the VREF at 27 C of that optimum, the trim target.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import box_tc_ppm, read_wrdata  # noqa: E402
from qc.ngspice import run_folder  # noqa: E402
from qc.trim import CODES, code_bits, least_tc  # noqa: E402

CELLS = ("qc_startup", "qc_opamp", "qc_mirrors", "qc_curvature", "qc_array", "qc_trim", "qc_buffer", "quellcurve")
VDD = 3.3


def deck(models, folder):
    lines = [f"* trim target search at tt, {VDD} V", f".include {models}"]
    lines += [f".include {ROOT / 'cells' / name}.spice" for name in CELLS]
    lines += [f"vsup VDD 0 {VDD}"] + [f"vt{bit} t{bit} 0 0\nrt{bit} t{bit} T{bit} 1k" for bit in range(4)]
    lines += ["xdut VDD 0 T0 T1 T2 T3 VREF quellcurve", "cload VREF 0 10p", ".control", "save v(VREF)"]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {VDD * level}" for bit, level in enumerate(code_bits(code))]
        lines += ["dc temp -40 125 5", f"wrdata {folder / f'code_{code:02d}.data'} v(VREF)"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    folder = ROOT / "build/target"
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "tt.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/kit_models.py"), "tt", str(models)], check=True)
    (folder / "target.sp").write_text(deck(models, folder))
    done = subprocess.run(["ngspice", "-b", "target.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **run_folder(folder)})
    (folder / "target.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "rror" in done.stdout:
        raise SystemExit(f"find_target: ngspice failed, see {folder / 'target.log'}")

    curves = []
    for code in range(CODES):
        temperatures, (vref,) = read_wrdata(folder / f"code_{code:02d}.data", 1)
        curves.append(vref)
    curves = np.array(curves)
    at_27 = [np.interp(27, temperatures, curve) for curve in curves]

    position, least, target = least_tc(temperatures, curves)
    for code in range(CODES):
        print(f"code {code:04b}: VREF(27 C) {at_27[code]:.5f} V, box TC {box_tc_ppm(temperatures, curves[code]):.2f} ppm/C")
    print(f"least box TC {least:.2f} ppm/C at code position {position:.3f}")
    print(f"target_v = {target:.4f}")


if __name__ == "__main__":
    main()
