#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sim_summary.py: rows of a make sim run with limits and verdicts
# ---------------------------------------------------------------------------
"""Prints every row of `signoff sim` runs of signoff/quellcurve.toml with its
figure, conditions, limit and verdict, and the trim code that the trim bench
chose. Each run folder FOLDER has the output of its signoff sim in FOLDER.txt.
Usage: sim_summary.py FOLDER..."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from corners_report import ReportError, configuration, read_values  # noqa: E402
from datasheet import PENDING, SPEC_CONFIG, conditions, limit_text, number, pending_reason, read_pending  # noqa: E402

TRIM_LINE = re.compile(r"^trim (\S+)((?: [\w.]+=[^\s:]+)*): (.*)$")


def verdict(row, value, pending):
    inside = row.get("min", value) <= value <= row.get("max", value)
    text = "met" if inside else "missed"
    if row.get("stretch"):
        text += " (stretch)"
    elif not inside and pending_reason(row["name"], pending) is not None:
        text += " (pending)"
    return text


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__.split("\n")[-1].strip())
    folders = [Path(argument) for argument in argv[1:]]
    values = {}
    try:
        corners, rows = configuration(SPEC_CONFIG)
        for folder in folders:
            for name, entries in read_values(folder).items():
                values.setdefault(name, []).extend(entries)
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
    lines = [line for folder in folders if folder.with_suffix(".txt").is_file()
             for line in folder.with_suffix(".txt").read_text(errors="replace").splitlines()]
    for line in lines:
        found = TRIM_LINE.match(line)
        if not found:
            continue
        figures = dict(item.split("=", 1) for item in found[3].split(", ") if "=" in item)
        settings = dict(word.split("=", 1) for word in found[2].split())
        supply = float(settings.get("vdd", by_name[found[1]]["vdd"]))
        if "code" in figures and "vref_trimmed" in figures and (found[1], supply) not in printed:
            printed.add((found[1], supply))
            print(f"trim at {found[1]}: code {int(float(figures['code'])):04b}, chosen at 27 C and 3.3 V, "
                  f"VREF after trim {figures['vref_trimmed']} V at 27 C and {supply:.1f} V")


if __name__ == "__main__":
    main(sys.argv)
