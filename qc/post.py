# ---------------------------------------------------------------------------
# post.py: figures from the records that the benches write
# ---------------------------------------------------------------------------
"""Run in a bench's folder after ngspice, prints figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from qc.measure import (
    MeasureError,
    core_difference_error,
    phase_margin,
    read_operating_point,
    read_wrdata,
    rejection_db,
    startup_settling,
)

SUPPLY_LOW, SUPPLY_HIGH = 3.0, 5.5
SETTLE_BAND = 0.01
DIP_RETURN_S = 180e-6
OPERATING_POINT = ("op_vref", "op_dvbe", "op_celsius")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def line():
    supply, (vref,) = read_wrdata(folder() / "line.data", 1)
    if supply.min() > SUPPLY_LOW + 1e-9 or supply.max() < SUPPLY_HIGH - 1e-9:
        raise MeasureError(f"line: the sweep covers {supply.min()} to {supply.max()} V, not {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    keep = (supply >= SUPPLY_LOW - 1e-9) & (supply <= SUPPLY_HIGH + 1e-9)
    change = float(vref[keep].max() - vref[keep].min())
    print(f"vref_change_mv = {change * 1e3:.6g}")
    print(f"psrr_db = {rejection_db(SUPPLY_HIGH - SUPPLY_LOW, change):.6g}")


def loop():
    frequency, (real, imaginary) = read_wrdata(folder() / "loop.data", 2)
    margin, unity = phase_margin(frequency, real, imaginary)
    print(f"dc_loop_gain_db = {20 * np.log10(abs(complex(real[0], imaginary[0]))):.6g}")
    print(f"unity_khz = {unity / 1e3:.6g}")
    print(f"pm_deg = {margin:.6g}")


def settling(record, start=0.0):
    """Prints the operating point and the settling of a start-up record, returns the record."""
    point = read_operating_point(folder() / "operating.data", OPERATING_POINT)
    time, (vref,) = read_wrdata(folder() / record, 1)
    after = time >= start
    print(f"vref_op = {point['op_vref']:.6g}")
    print(f"dvbe_op_error_pct = {core_difference_error(point['op_dvbe'], point['op_celsius']) * 100:.4g}")
    print(f"vref_final = {vref[-1]:.6g}")
    settle = startup_settling(time[after], vref[after], point, SETTLE_BAND, start=start)
    return point, vref, settle


def startup():
    point, vref, settle = settling("startup.data")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"vref_peak_v = {vref.max():.6g}")
    print(f"overshoot_mv = {(vref.max() - point['op_vref']) * 1e3:.4g}")


def startup_pg():
    print(f"settle_us = {settling('startup.data')[2] * 1e6:.6g}")


def dip():
    print(f"recover_us = {settling('dip.data', start=DIP_RETURN_S)[2] * 1e6:.6g}")


FIGURES = {"line": line, "loop": loop, "startup": startup, "startup_pg": startup_pg, "dip": dip}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise SystemExit(f"usage: python3 -m qc.post {{{','.join(FIGURES)}}}")
    try:
        FIGURES[argv[1]]()
    except MeasureError as error:
        raise SystemExit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
