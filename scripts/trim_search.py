#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py: trim at 27 C, then box TC over temperature
# ---------------------------------------------------------------------------
"""Steps the 16 codes at 27 C and 3.3 V, keeps the code nearest the trim
target, moves the supply to the bench's and sweeps -40 to 125 C in 5 C steps
with that code, all in one ngspice run so that a mismatch sample keeps its
draw. Prints tc_ppm, code and vref_trimmed (at 27 C and 3.3 V).

With --least-tc it sweeps the chosen code and its neighbours at 3.3 V
instead, widening the span until the least box TC between codes lies inside
it, and prints that least-TC VREF at 27 C beside the trim target, which is
the least-TC VREF of tt.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Exits non-zero when a simulation fails.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from qc.ngspice import Core, Session, SimulationError, run_folder, signoff_environment, top_deck  # noqa: E402
from qc.trim import CODES, POSITION_STEP, TARGET_V, TRIM_VDD, least_tc, search_and_hold  # noqa: E402

TRIM_TEMP = 27
SWEEP = (-40, 125, 5)


def sweep(session, record):
    start, stop, step = SWEEP
    session.command(f"dc temp {start} {stop} {step}\nwrdata {record} v(VREF)")
    temperatures, (vref,) = read_wrdata(record, 1)
    expected = (stop - start) // step + 1
    if len(temperatures) != expected:
        raise SimulationError(f"trim_search: {record.name} has {len(temperatures)} points, expected {expected}")
    return temperatures, vref


def least_tc_around(session, core, chosen, folder):
    """Sweeps codes around the chosen one until the least box TC between them lies inside the span."""
    curves = {}
    first, last = max(chosen - 1, 0), min(chosen + 1, CODES - 1)
    while True:
        for code in range(first, last + 1):
            if code not in curves:
                core.set_code(code)
                temperatures, curves[code] = sweep(session, folder / f"code_{code:02d}.data")
        position, tc, vref = least_tc(temperatures, [curves[code] for code in range(first, last + 1)], first)
        if position < first + POSITION_STEP / 2 and first > 0:
            first -= 1
        elif position > last - POSITION_STEP / 2 and last < CODES - 1:
            last += 1
        else:
            return position, tc, vref


def main(least=False):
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
        if least:
            chosen, vrefs = search_and_hold(core, TRIM_VDD)
            position, tc, vref = least_tc_around(session, core, chosen, folder)
        else:
            chosen, vrefs = search_and_hold(core, vdd)
            temperatures, vref = sweep(session, folder / "sweep.data")
    finally:
        session.close()

    print(f"code = {chosen}")
    if least:
        print(f"least_tc_position = {position:.3f}")
        print(f"least_tc_ppm = {tc:.4f}")
        print(f"least_tc_vref_v = {vref:.6f}")
        print(f"target_v = {TARGET_V:.6f}")
        print(f"least_tc_shift_mv = {abs(vref - TARGET_V) * 1e3:.4f}")
        return
    for code, value in enumerate(vrefs):
        print(f"vref_code_{code:04b} = {value:.6f}")
    print(f"vref_trimmed = {vrefs[chosen]:.6f}")
    print(f"vref_peak_to_peak_mv = {(vref.max() - vref.min()) * 1e3:.4f}")
    print(f"tc_ppm = {box_tc_ppm(temperatures, vref):.4f}")


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser(description="Trim search of quellcurve as a signoff command bench")
        parser.add_argument("--least-tc", action="store_true", help="print the least-TC VREF between codes")
        main(least=parser.parse_args().least_tc)
    except (SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
