#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curvature_sweep.py: least-TC V(REF) and trimmed drift of the core
# ---------------------------------------------------------------------------
"""Least-TC V(REF) of a corner, and its drift after one trim to the typical corner's.

V(REF) is read ahead of the buffer, so the figures hold whatever gain the
buffer has. Run by signoff as a command bench, it exits non-zero when a
simulation fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from qc.ngspice import Core, Session, SimulationError, run_folder, signoff_environment, top_deck  # noqa: E402
from qc.trim import CODES, TRIM_VDD, search_and_hold  # noqa: E402

# Least-TC V(REF) at tt_027C_3v30, printed by this bench there
REF_TARGET_V = 1.1665

TRIM_TEMP = 27
SWEEP = (-40, 125, 5)
SWEEP_SUPPLIES = (3.0, 5.5)
FIRST_CODES = (4, 12)
REF_RANGE = (0.9, 1.5)
VALUE = re.compile(r"^\s*v\(xdut\.ref\)\s*=\s*(\S+)", re.I)


class ReferenceCore(Core):
    """The whole circuit in a session, read at REF."""

    def vref(self):
        lines = self.session.command("op\nprint v(xdut.REF)")
        values = [float(match[1]) for match in map(VALUE.match, lines) if match]
        if len(values) != 1:
            raise SimulationError("curvature_sweep: no V(REF) printed after the operating point")
        if not REF_RANGE[0] < values[0] < REF_RANGE[1]:
            raise SimulationError(f"curvature_sweep: V(REF) is {values[0]} V at the operating point, so the core did not start")
        return values[0]


def least_tc(temperatures, curves):
    """Position between codes of least box TC, its TC in ppm/C and its value at the trim temperature.

    curves maps codes to curves against temperatures. V(REF) is linear in
    the R1 resistance at each temperature, so the curves of the two codes
    nearest a position are interpolated, or extrapolated beyond the codes
    given. The search stays within the ladder, and a least TC at either end
    of it means the ladder does not reach it, which raises.
    """
    codes = sorted(curves)
    if len(codes) < 2:
        raise MeasureError(f"least TC: curves of {len(codes)} codes, at least two are needed")
    for code in codes:
        curve = np.asarray(curves[code], dtype=float)
        if curve.shape != (len(temperatures),) or not np.all(np.isfinite(curve)):
            raise MeasureError(f"least TC: the curve of code {code} is not {len(temperatures)} finite points")

    def curve_at(position):
        low = max(code for code in codes[:-1] if code <= position) if position >= codes[0] else codes[0]
        high = codes[codes.index(low) + 1]
        share = (position - low) / (high - low)
        return np.asarray(curves[low]) + share * (np.asarray(curves[high]) - np.asarray(curves[low]))

    search = minimize_scalar(lambda position: box_tc_ppm(temperatures, curve_at(position)),
                             bounds=(0, CODES - 1), method="bounded", options={"xatol": 1e-4})
    if search.x < 0.01 or search.x > CODES - 1.01:
        raise MeasureError(f"least TC: the least box TC lies at code position {search.x:.3f}, at the end of the ladder")
    value = float(np.interp(TRIM_TEMP, temperatures, curve_at(search.x)))
    return float(search.x), float(search.fun), value


def sweep(session, folder, name):
    start, stop, step = SWEEP
    path = folder / f"{name}.data"
    session.command(f"dc temp {start} {stop} {step}\nwrdata {path} v(xdut.REF)")
    temperatures, (ref,) = read_wrdata(path, 1)
    if len(temperatures) != (stop - start) // step + 1:
        raise SimulationError(f"curvature_sweep: sweep {name} has {len(temperatures)} points")
    return temperatures, ref


def main():
    header = signoff_environment("SIGNOFF_HEADER", "curvature_sweep")
    netlist = signoff_environment("SIGNOFF_NETLIST", "curvature_sweep")
    folder = Path(signoff_environment("SIGNOFF_DIR", "curvature_sweep"))
    os.environ.update(run_folder(folder))
    deck_path = folder / "curvature.sp"
    deck_path.write_text(top_deck("curvature sweep of quellcurve", header, netlist, TRIM_VDD))

    session = Session(deck_path, folder / "curvature.log", "curvature_sweep")
    try:
        core = ReferenceCore(session)
        core.set_supply(TRIM_VDD)

        # two codes for a first estimate, then the two that bracket it
        curves = {}
        for code in FIRST_CODES:
            core.set_code(code)
            temperatures, curves[code] = sweep(session, folder, f"code_{code:02d}")
        position = least_tc(temperatures, curves)[0]
        low = min(int(position), CODES - 2)
        for code in (low, low + 1):
            if code not in curves:
                core.set_code(code)
                curves[code] = sweep(session, folder, f"code_{code:02d}")[1]
        position, least_ppm, least_value = least_tc(temperatures, {low: curves[low], low + 1: curves[low + 1]})

        # one trim, two supplies
        tc = {}
        for vdd in SWEEP_SUPPLIES:
            session.command(f"option temp={TRIM_TEMP}")
            chosen, refs = search_and_hold(core, vdd, target=REF_TARGET_V)
            tc[vdd] = box_tc_ppm(*sweep(session, folder, f"trimmed_{vdd:.1f}"))
    finally:
        session.close()

    print(f"least_tc_position = {position:.4f}")
    print(f"least_tc_3v3_ppm = {least_ppm:.4f}")
    print(f"least_tc_ref_v = {least_value:.6f}")
    print(f"least_tc_offset_mv = {abs(least_value - REF_TARGET_V) * 1e3:.4f}")
    print(f"ref_code_1000_v = {refs[8]:.6f}")
    print(f"code = {chosen}")
    print(f"ref_trimmed_v = {refs[chosen]:.6f}")
    print(f"tc_3v0_ppm = {tc[3.0]:.4f}")
    print(f"tc_5v5_ppm = {tc[5.5]:.4f}")
    print(f"tc_ppm = {max(tc.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
