#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sim_summary.py: rows of a make sim run with limits and verdicts
# ---------------------------------------------------------------------------
"""Prints every row of a `signoff sim` run of signoff/quellcurve.toml with its
figure, conditions, limit and verdict, and the trim code that the trim bench
chose. Usage: sim_summary.py RUN_FOLDER SIGNOFF_OUTPUT"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from corners_report import ReportError, configuration, read_values  # noqa: E402
from datasheet import PENDING, SPEC_CONFIG, conditions, limit_text, number, pending_reason, read_pending  # noqa: E402

TRIM_LINE = re.compile(r"^trim (\S+)(?: [^:]*?)?(?: vdd=([\d.]+))?: (.*)$")


def verdict(row, value, pending):
    inside = row.get("min", value) <= value <= row.get("max", value)
    text = "met" if inside else "missed"
    if row.get("stretch"):
        text += " (stretch)"
    elif not inside and pending_reason(row["name"], pending) is not None:
        text += " (pending)"
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.split("\n")[-1].strip())
    folder, output = Path(argv[1]), Path(argv[2])
    try:
        corners, rows = configuration(SPEC_CONFIG)
        values = read_values(folder)
    except ReportError as error:
        raise SystemExit(f"sim_summary: {error}")
    by_name = {corner["name"]: corner for corner in corners}
    pending = read_pending(PENDING, Path(SPEC_CONFIG).stem)

    table = [("Row", "Figure", "Unit", "Conditions", "Limit", "Verdict")]
    for row in rows:
        for where, value, unit, _ in values.get(row["name"], []):
            table.append((row["name"], number(value, 5), unit, conditions(row, where, by_name), limit_text(row),
                          verdict(row, value, pending)))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())

    # The code is chosen at 27 C and 3.3 V in every trim run, and held at the supply it sweeps
    printed = set()
    for line in output.read_text(errors="replace").splitlines() if output.is_file() else []:
        found = TRIM_LINE.match(line)
        if not found:
            continue
        figures = dict(item.split("=", 1) for item in found[3].split(", ") if "=" in item)
        supply = float(found[2] or by_name[found[1]]["vdd"])
        if "code" in figures and "vref_trimmed" in figures and (found[1], supply) not in printed:
            printed.add((found[1], supply))
            print(f"trim at {found[1]}: code {int(float(figures['code'])):04b}, chosen at 27 C and 3.3 V, "
                  f"VREF after trim {figures['vref_trimmed']} V at 27 C and {supply:.1f} V")


if __name__ == "__main__":
    main(sys.argv)
