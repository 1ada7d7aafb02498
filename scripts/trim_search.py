#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py: trim at 27 C, then box TC over temperature
# ---------------------------------------------------------------------------
"""Steps the 16 codes at 27 C and 3.3 V, keeps the code nearest the trim
target, moves the supply to the bench's and sweeps -40 to 125 C in 5 C steps
with that code, all in one ngspice run so that a mismatch sample keeps its
draw. Prints tc_ppm, code and vref_trimmed (at 27 C and 3.3 V).

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Exits non-zero when a simulation fails.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from qc.ngspice import Core, Session, SimulationError, run_folder, signoff_environment, top_deck  # noqa: E402
from qc.trim import TRIM_VDD, search_and_hold  # noqa: E402

TRIM_TEMP = 27
SWEEP = (-40, 125, 5)


def main():
    header = signoff_environment("SIGNOFF_HEADER", "trim_search")
    netlist = signoff_environment("SIGNOFF_NETLIST", "trim_search")
    folder = Path(signoff_environment("SIGNOFF_DIR", "trim_search"))
    vdd = float(signoff_environment("SIGNOFF_VDD", "trim_search"))
    os.environ.update(run_folder(folder))
    deck_path = folder / "trim.sp"
    deck_path.write_text(top_deck("trim search of quellcurve", header, netlist, TRIM_VDD))

    session = Session(deck_path, folder / "trim.log", "trim_search")
    try:
        session.command(f"option temp={TRIM_TEMP}")
        core = Core(session)
        chosen, vrefs = search_and_hold(core, vdd)
        start, stop, step = SWEEP
        session.command(f"dc temp {start} {stop} {step}\nwrdata {folder / 'sweep.data'} v(VREF)")
    finally:
        session.close()

    temperatures, (vref,) = read_wrdata(folder / "sweep.data", 1)
    expected = (stop - start) // step + 1
    if len(temperatures) != expected:
        raise SimulationError(f"trim_search: the sweep has {len(temperatures)} points, expected {expected}")
    for code, value in enumerate(vrefs):
        print(f"vref_code_{code:04b} = {value:.6f}")
    print(f"code = {chosen}")
    print(f"vref_trimmed = {vrefs[chosen]:.6f}")
    print(f"vref_peak_to_peak_mv = {(vref.max() - vref.min()) * 1e3:.4f}")
    print(f"tc_ppm = {box_tc_ppm(temperatures, vref):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
