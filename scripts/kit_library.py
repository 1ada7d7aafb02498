#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_library.py: the block on the kit's standard ngspice library
# ---------------------------------------------------------------------------
"""Loads the whole circuit once on the kit's standard ngspice library
(libs.tech/ngspice/sky130.lib.spice, binned cards) and once on the models
that signoff supplies, and prints both VREF at code 1000 and their difference.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD set. Exits non-zero
when a simulation fails or a card is missing.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.ngspice import Core, Session, SimulationError, run_folder, signoff_environment, top_deck  # noqa: E402

LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
CELLS = ("qc_startup", "qc_opamp", "qc_mirrors", "qc_curvature", "qc_array", "qc_trim", "qc_buffer")


def library_header(folder, process):
    """A header that loads the standard library's section for the process and nothing else."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("kit_library: PDK_ROOT is not set")
    library = Path(pdk) / LIBRARY
    if not library.is_file():
        raise SimulationError(f"kit_library: the kit's standard library {library} is missing")
    if process not in SECTIONS:
        raise SimulationError(f"kit_library: the standard library has no section for process {process!r}")
    header = folder / "standard_library.spice"
    header.write_text(f".lib {library} {process}\n")
    return header


def vref(folder, name, header, netlist, temperature, vdd):
    deck = folder / f"{name}.sp"
    text = top_deck(f"quellcurve on the {name.replace('_', ' ')}", header, netlist, vdd)

    # Without a start near the wanted state the first Newton step overflows the
    # standard library's behavioural poly resistors, which ngspice reports as an error
    deck.write_text(text.replace(".end\n", f".nodeset v(xdut.PG)={vdd - 1.4:.3f}\n.end\n"))
    with Session(deck, folder / f"{name}.log", f"kit_library {name}") as session:
        session.command(f"option temp={temperature}")
        core = Core(session)
        core.set_supply(vdd)
        return core.vref()


def main():
    header = signoff_environment("SIGNOFF_HEADER", "kit_library")
    netlist = signoff_environment("SIGNOFF_NETLIST", "kit_library")
    folder = Path(signoff_environment("SIGNOFF_DIR", "kit_library"))
    process = signoff_environment("SIGNOFF_PROCESS", "kit_library")
    temperature = float(signoff_environment("SIGNOFF_TEMP", "kit_library"))
    vdd = float(signoff_environment("SIGNOFF_VDD", "kit_library"))
    os.environ.update(run_folder(folder))

    # An integrator gets the hand-written cells, so the standard library loads those
    cells = folder / "schematic_cells.spice"
    cells.write_text("".join(f".include {ROOT / 'cells' / name}.spice\n" for name in CELLS))

    combined = vref(folder, "combined_models", header, netlist, temperature, vdd)
    standard = vref(folder, "standard_library", library_header(folder, process), cells, temperature, vdd)
    print(f"vref_combined_v = {combined:.6f}")
    print(f"vref_standard_v = {standard:.6f}")
    print(f"library_shift_mv = {abs(standard - combined) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
