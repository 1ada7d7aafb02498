#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_models.py: writes the SKY130 model section of a corner as includes
# ---------------------------------------------------------------------------
"""Writes the cards of one section of the kit's combined model library.

The kit's .lib call costs about 12 s a run, so the section is flattened into
its .param lines and .include lines with whole paths, which load in a second.
"""

import os
import re
import sys
from pathlib import Path

SECTIONS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("kit_models: PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"kit_models: {path} is missing")
    return path


def section_lines(path, name):
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SystemExit(f"kit_models: section {name} is not in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_lines(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def main(argv):
    if len(argv) != 3 or argv[1] not in SECTIONS:
        raise SystemExit(f"usage: kit_models.py SECTION OUTPUT (SECTION is one of {', '.join(SECTIONS)})")
    lines = list(section_lines(library_path(), argv[1]))
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* {argv[1]} section of the SKY130 combined models, written by scripts/kit_models.py\n"
                             + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
