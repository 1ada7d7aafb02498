#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_vref.py: trimmed VREF against temperature at each corner
# ---------------------------------------------------------------------------
"""Plots the temperature sweeps that the trim bench left in a signoff run
folder (build/signoff/quellcurve/spec/trim/*/sweep.data) into a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import box_tc_ppm, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/quellcurve/spec/trim"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_vref.png"))
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    # Mismatch samples of the tc_trimmed_mismatch row are left out, so each curve is a corner
    records = sorted(path for path in Path(arguments.runs).glob("*/sweep.data") if "_sample_" not in path.parent.name)
    if not records:
        raise SystemExit(f"plot_vref: no sweep.data under {arguments.runs}; run signoff first")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for record in records:
        temperatures, (vref,) = read_wrdata(record, 1)
        label = f"{record.parent.name} ({box_tc_ppm(temperatures, vref):.1f} ppm/C)"
        axes.plot(temperatures, vref * 1e3, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF after trim at 27 C (mV)")
    if arguments.title:
        axes.set_title(arguments.title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_vref.py"})
    print(f"plot_vref: wrote {arguments.out}")


if __name__ == "__main__":
    main()
