# ---------------------------------------------------------------------------
# post.py: figures from the records that the benches write
# ---------------------------------------------------------------------------
"""Run in a bench's folder after ngspice, prints figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from qc.measure import MeasureError, phase_margin, read_wrdata, rejection_db, settle_time

SUPPLY_LOW, SUPPLY_HIGH = 3.0, 5.5
SETTLE_BAND = 0.01
DIP_RETURN_S = 180e-6


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def final_value(time, value):
    """Mean of the last tenth of a record, taken as the settled value."""
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    return float(np.mean(value[tail]))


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


def startup():
    time, (vref,) = read_wrdata(folder() / "startup.data", 1)
    final = final_value(time, vref)
    print(f"vref_final = {final:.6g}")
    print(f"settle_us = {settle_time(time, vref, final, SETTLE_BAND) * 1e6:.6g}")


def dip():
    time, (vref,) = read_wrdata(folder() / "dip.data", 1)
    final = final_value(time, vref)
    after = time >= DIP_RETURN_S
    print(f"vref_final = {final:.6g}")
    print(f"recover_us = {settle_time(time[after], vref[after], final, SETTLE_BAND, start=DIP_RETURN_S) * 1e6:.6g}")


FIGURES = {"line": line, "loop": loop, "startup": startup, "dip": dip}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise SystemExit(f"usage: python3 -m qc.post {{{','.join(FIGURES)}}}")
    try:
        FIGURES[argv[1]]()
    except MeasureError as error:
        raise SystemExit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
