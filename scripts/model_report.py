#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_report.py: model cards, agreement plot and parameter table
# ---------------------------------------------------------------------------
"""Reads the model bench runs of `make model` at the locked corners, writes
each corner's parameter card under model/, prints the agreement at each, and
writes the plot of model against transistors and the datasheet's model section
from the typical run. Fails when the typical agreement misses its row."""

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.document import DocumentError, replace_sections  # noqa: E402
from qc.mc import read_figures  # noqa: E402
from qc.measure import MeasureError  # noqa: E402
from qc.model import read_card  # noqa: E402

CORNERS = ("tt_027C_3v30", "ss_n40C_3v00", "ff_125C_5v50", "sf_n40C_3v00")
TYPICAL = CORNERS[0]
LIMITS = ROOT / "signoff/quellcurve.limits.toml"
CARD = "quellcurve_parameters.spice"

# ---------------------------------------------------------------------------
# Table rows: figure, description, scale, unit, format
# ---------------------------------------------------------------------------

AGREEMENT = [
    ("max_error_mv", "Largest error of the model's VREF, -40 to 125 C, code 1000, 3.3 V", 1, "mV", ".4f"),
    ("mean_error_mv", "Mean error over the same sweep", 1, "mV", ".4f"),
    ("vref_v", "Model VREF at 27 C, 3.3 V, code 1000", 1, "V", ".6f"),
    ("circuit_vref_v", "Whole circuit VREF at 27 C, 3.3 V, code 1000", 1, "V", ".6f"),
    ("vref_3v0_v", "Model VREF at 27 C, 3.0 V", 1, "V", ".6f"),
    ("circuit_vref_3v0_v", "Whole circuit VREF at 27 C, 3.0 V", 1, "V", ".6f"),
    ("vref_5v5_v", "Model VREF at 27 C, 5.5 V", 1, "V", ".6f"),
    ("circuit_vref_5v5_v", "Whole circuit VREF at 27 C, 5.5 V", 1, "V", ".6f"),
    ("tc_trimmed_ppm", "Model box TC after trim, worse of 3.0 and 5.5 V", 1, "ppm/C", ".2f"),
]

PARAMETERS = [
    ("vg", "VG of the output VBE", 1, "V", ".5g"),
    ("vbe0", "Output VBE at 27 C", 1, "V", ".5g"),
    ("eta", "eta of the output VBE", 1, "", ".4g"),
    ("e0", "Core difference error at 27 C", 100, "%", ".4g"),
    ("e1", "Its first-order coefficient", 1e6, "ppm/C", ".3g"),
    ("e2", "Its second-order coefficient", 1e6, "ppm/C2", ".4g"),
    ("e3", "Its third-order coefficient", 1e9, "ppb/C3", ".3g"),
    ("k0", "Output current against R0 current at 27 C", 1, "", ".6g"),
    ("k1", "Its slope", 1e6, "ppm/C", ".3g"),
    ("c0", "Correction current times R0 over VT at 27 C", 1, "", ".5g"),
    ("c1", "Its first-order coefficient", 1, "1/C", ".4e"),
    ("c2", "Its second-order coefficient", 1, "1/C2", ".3e"),
    ("c3", "Its third-order coefficient", 1, "1/C3", ".3e"),
    ("rb_ratio", "Rb against R0", 1, "", ".5g"),
    ("core_offset", "Systematic op-amp offset at 27 C", 1e6, "uV", ".2g"),
    ("core_offset_slope", "Its slope", 1e9, "nV/C", ".2g"),
    ("buffer_offset", "Systematic buffer offset at its input, 27 C", 1e6, "uV", ".3g"),
    ("buffer_offset_slope", "Its slope", 1e9, "nV/C", ".2g"),
    ("buffer_gain", "Buffer gain, VREF over the divider tap", 1, "", ".6g"),
    ("fixed_0", "R1 above S4 against R0 at -40 C", 1, "", ".6g"),
    ("fixed_11", "R1 above S4 against R0 at 125 C", 1, "", ".6g"),
    ("step_0", "One trim step against R0 at -40 C", 1, "", ".6g"),
    ("step_11", "One trim step against R0 at 125 C", 1, "", ".6g"),
    ("r0", "R0 at 27 C", 1e-3, "kOhm", ".3g"),
    ("r0_tc1", "R0 first-order coefficient", 1e6, "ppm/C", ".1g"),
    ("switch_beta", "Closed switch, beta", 1e3, "mS/V", ".4g"),
    ("switch_exponent", "Closed switch, temperature exponent", 1, "", ".3g"),
    ("switch_threshold", "Closed switch, threshold at 27 C", 1, "V", ".3g"),
    ("supply_slope", "Signed supply slope of VREF", 1e6, "uV/V", ".2g"),
]

RESIDUALS = [
    ("residual_vbe_mv", "Output VBE fit", "mV"),
    ("residual_core_difference_mv", "Core difference fit", "mV"),
    ("residual_current_ratio_ppm", "Current ratio line", "ppm"),
    ("residual_correction_mv", "Correction current times R0", "mV"),
    ("residual_table_ppm", "R1/R0 tables, linear between points", "ppm"),
    ("residual_switch_relative", "Closed switch fit, relative", ""),
]


def rows(entries, figures, run_log):
    lines = []
    for name, description, scale, unit, form in entries:
        if name not in figures:
            raise MeasureError(f"{run_log}: no figure {name}")
        lines += [f"   * - ``{name}``", f"     - {description}", f"     - {figures[name] * scale:{form}}",
                  f"     - {unit}"]
    return lines


def table(figures, run, run_log, corners):
    header = [".. list-table::", "   :header-rows: 1", "   :widths: 22 50 16 12", "",
              "   * - Figure", "     - Description", "     - Value", "     - Unit"]
    lines = [f".. Generated by scripts/model_report.py (make model) from {run}. Do not edit.", ""]
    lines += [f"The model bench printed the figures below at {TYPICAL} ({run}).", ""]
    lines += header + rows(AGREEMENT, figures, run_log) + [""]
    lines += [f"The fitted parameters below are a selection of the parameter card of the same run "
              f"(model/{card_name(TYPICAL)}), which holds every table point.", ""]
    lines += header + rows(PARAMETERS, figures, run_log) + [""]
    lines += ["The largest residual of each fit of the same run is given below.", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 40 30 30", "",
              "   * - Fit", "     - Largest residual", "     - Unit"]
    for name, description, unit in RESIDUALS:
        if name not in figures:
            raise MeasureError(f"{run_log}: no figure {name}")
        lines += [f"   * - {description}", f"     - {figures[name]:.3g}", f"     - {unit}"]
    lines += ["", "The same run fitted the model at every locked corner and compared it with the whole circuit "
              "there. Only the typical corner is held to the agreement row, and the other corners are given "
              "below.", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 28 18 18 18 18", "",
              "   * - Corner", "     - Largest error (mV)", "     - Model VREF (V)", "     - Circuit VREF (V)",
              "     - Model box TC after trim (ppm/C)"]
    for corner, values in corners.items():
        lines += [f"   * - {corner}", f"     - {values['max_error_mv']:.4f}", f"     - {values['vref_v']:.6f}",
                  f"     - {values['circuit_vref_v']:.6f}", f"     - {values['tc_trimmed_ppm']:.2f}"]
    return "\n".join(lines) + "\n"


def plot(record, out, run):
    if not record.is_file():
        raise MeasureError(f"{record}: no such record; run make model first")
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{record}: not three finite columns")
    celsius, circuit, behaviour = data.T
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(celsius, circuit * 1e3, "o", markersize=3, label="transistors, extracted core")
    upper.plot(celsius, behaviour * 1e3, "-", label="Verilog-A model")
    upper.set_ylabel("VREF (mV)")
    upper.ticklabel_format(axis="y", useOffset=False)
    upper.set_title(f"tt, 3.3 V, code 1000, {run}", fontsize=8)
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(celsius, (behaviour - circuit) * 1e3, "-")
    lower.set_xlabel("Temperature (C)")
    lower.set_ylabel("Error (mV)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "scripts/model_report.py"})


def card_name(corner):
    return f"quellcurve_{corner}.spice"


def agreement_limit():
    """The locked limit of model_agreement, which the typical run must meet."""
    try:
        rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{LIMITS}: {error}") from None
    for row in rows:
        if row.get("name") == "model_agreement" and "max" in row:
            return float(row["max"])
    raise MeasureError(f"{LIMITS}: no row model_agreement with a max")


def corner_records(folder, corner):
    """The figures, card and comparison of one corner's model bench run, each checked."""
    records = folder / "spec" / "model" / corner
    figures = read_figures(records / "command.log")
    for name in ("max_error_mv", "vref_v", "circuit_vref_v", "tc_trimmed_ppm"):
        if name not in figures:
            raise MeasureError(f"{records / 'command.log'}: no figure {name}")
    read_card(records / CARD)
    if not (records / "comparison.data").is_file():
        raise MeasureError(f"{records / 'comparison.data'}: no such record")
    return records, figures


def write_card(records, corner, run, out):
    """The bench's card under model/, its first line naming the generator and the run."""
    body = [line for line in (records / CARD).read_text().splitlines() if not line.startswith("*")]
    path = out / card_name(corner)
    path.write_text(f"* {card_name(corner)}: model parameters at {corner}, fitted by scripts/model_bench.py in "
                    f"`{run}` (make model)\n" + "\n".join(body) + "\n")
    read_card(path)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/model/run"), help="the signoff folder of the model runs")
    parser.add_argument("--records", default=str(ROOT / "build/model"))
    parser.add_argument("--cards", default=str(ROOT / "model"))
    parser.add_argument("--plot", default=str(ROOT / "doc/model_agreement.png"))
    parser.add_argument("--document", default=str(ROOT / "doc/datasheet.rst"))
    arguments = parser.parse_args()
    folder, records_folder, cards = Path(arguments.run), Path(arguments.records), Path(arguments.cards)
    try:
        run_file = records_folder / "run.txt"
        if not run_file.is_file():
            raise MeasureError(f"{run_file}: no such record; run make model first")
        run = run_file.read_text().strip()
        limit = agreement_limit()
        corners = {}
        for corner in CORNERS:
            records, corners[corner] = corner_records(folder, corner)
            if corner == TYPICAL:
                typical = records
        for corner in CORNERS:
            write_card(folder / "spec" / "model" / corner, corner, run, cards)
        for name in ("command.log", "comparison.data", CARD):
            shutil.copy(typical / name, records_folder / name)
        figures = read_figures(typical / "command.log")
        document = Path(arguments.document)
        if not document.is_file():
            raise MeasureError(f"{document}: no such document")
        text = replace_sections(document.read_text(),
                                {"model": table(figures, f"`{run}`", typical / "command.log", corners)}, document)
        plot(typical / "comparison.data", arguments.plot, run.split(" at ")[-1])
    except (MeasureError, DocumentError) as error:
        raise SystemExit(f"model_report: {error}") from None
    document.write_text(text)

    print(f"{'corner':<14} {'max error':>10} {'model VREF':>11} {'circuit VREF':>13} {'model TC':>9}")
    for corner, values in corners.items():
        print(f"{corner:<14} {values['max_error_mv']:>7.4f} mV {values['vref_v']:>9.6f} V {values['circuit_vref_v']:>11.6f} V "
              f"{values['tc_trimmed_ppm']:>5.2f} ppm/C")
    print(f"model_report: wrote the cards of {', '.join(CORNERS)} under {cards}, {arguments.plot} and the model "
          f"section of {arguments.document}")
    if corners[TYPICAL]["max_error_mv"] > limit:
        raise SystemExit(f"model_report: the model misses the agreement row at {TYPICAL}, "
                         f"{corners[TYPICAL]['max_error_mv']:.4f} mV against {limit:g} mV")


if __name__ == "__main__":
    main()
