#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py: model against transistors, VREF over temperature
# ---------------------------------------------------------------------------
"""Plots comparison.data of a model bench run (whole circuit and model at
code 1000, 3.3 V) and their difference into a PNG."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", help="comparison.data of the model bench")
    parser.add_argument("--out", default=str(ROOT / "doc/model_agreement.png"))
    parser.add_argument("--run", required=True, help="the run named in the title, e.g. a commit")
    arguments = parser.parse_args()
    record = Path(arguments.record)
    if not record.is_file():
        raise SystemExit(f"plot_model: no record {record}; run make model first")
    table = np.loadtxt(record, ndmin=2)
    if table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise SystemExit(f"plot_model: {record} is not three finite columns")
    celsius, circuit, behaviour = table.T

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(celsius, circuit * 1e3, "o", markersize=3, label="transistors, extracted core")
    upper.plot(celsius, behaviour * 1e3, "-", label="Verilog-A model")
    upper.set_ylabel("VREF (mV)")
    upper.set_title(f"tt, 3.3 V, code 1000 ({arguments.run})", fontsize=8)
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(celsius, (behaviour - circuit) * 1e3, "-")
    lower.set_xlabel("Temperature (C)")
    lower.set_ylabel("Error (mV)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_model.py"})
    print(f"plot_model: wrote {arguments.out}")


if __name__ == "__main__":
    main()
