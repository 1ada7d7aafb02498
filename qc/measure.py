# ---------------------------------------------------------------------------
# measure.py: figures computed from simulation records
# ---------------------------------------------------------------------------
"""Box TC, supply rejection, settling time, start-up state and the ngspice record readers."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record that can't give the figure asked for."""


# ---------------------------------------------------------------------------
# Record reader
# ---------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors.

    wrdata writes a scale and a value column for every vector, so a file of
    n vectors has 2 n columns. Returns the scale and one array per vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 2 needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def read_named_row(path):
    """Reads a one-row record written with wr_vecnames and wr_singlescale.

    A header line names every column. Returns a dict of every column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, expected a header and one row")
    header, row = lines
    if len(header) != len(row):
        raise MeasureError(f"{path}: {len(header)} names but {len(row)} values")
    try:
        values = [float(word) for word in row]
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(row)[:200]!r}") from None
    return dict(zip(header, values))


def read_operating_point(path, names):
    """Reads the named values of an operating-point record (one wrdata row with a header)."""
    table = read_named_row(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    point = {name: table[name] for name in names}
    if not all(math.isfinite(value) for value in point.values()):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return point


def _finite_pair(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: the two records differ in length")
    if len(x) < 2:
        raise MeasureError(f"{what}: at least 2 points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a value is not finite")
    return x, y


# ---------------------------------------------------------------------------
# Box temperature coefficient
# ---------------------------------------------------------------------------

def box_tc_ppm(temperatures, vref):
    """Peak-to-peak VREF over its mean and the temperature span, in ppm/C."""
    temperatures, vref = _finite_pair(temperatures, vref, "box TC")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("box TC: the temperatures span no range")
    mean = vref.mean()
    if mean <= 0:
        raise MeasureError(f"box TC: mean VREF is {mean} V")
    return float((vref.max() - vref.min()) / (mean * span) * 1e6)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def rejection_db(supply_change, output_change):
    """Supply rejection, 20 log10 of the supply change over the output change."""
    for name, value in (("supply change", supply_change), ("output change", output_change)):
        if not math.isfinite(value):
            raise MeasureError(f"rejection: the {name} is not finite")
    if supply_change == 0:
        raise MeasureError("rejection: the supply did not change")
    if output_change == 0:
        raise MeasureError("rejection: the output did not move, so the record can't be right")
    return 20 * math.log10(abs(supply_change) / abs(output_change))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_time(time, value, final, tolerance, start=0.0):
    """Time from `start` after which `value` stays within `tolerance` (a fraction) of `final`.

    The record must end inside the band, else the output never settled.
    """
    time, value = _finite_pair(time, value, "settling")
    if np.any(np.diff(time) < 0):
        raise MeasureError("settling: time runs backwards")
    if final == 0 or tolerance <= 0:
        raise MeasureError("settling: needs a final value that is not 0 and a tolerance above 0")
    outside = np.abs(value - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError(f"settling: the record ends at {value[-1]:.6g}, outside {tolerance:.3%} of {final:.6g}")
    if not outside.any():
        return max(float(time[0]) - start, 0.0)
    last = int(np.nonzero(outside)[0][-1])
    # Interpolate the crossing back into the band
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = final + math.copysign(tolerance * abs(final), v0 - final)
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(min(max(crossing, t0), t1) - start)


# ---------------------------------------------------------------------------
# Line step
# ---------------------------------------------------------------------------

def _window(time, value, start, stop, what):
    time, value = _finite_pair(time, value, what)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"{what}: fewer than 2 points from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    return value[keep]


def settled_level(time, value, start, stop, spread):
    """Mean of `value` from `start` to `stop`, where it may move by at most `spread` peak to peak."""
    window = _window(time, value, start, stop, "settled level")
    moved = float(window.max() - window.min())
    if moved > spread:
        raise MeasureError(f"settled level: moves by {moved:.4g} from {start * 1e6:.4g} to {stop * 1e6:.4g} us, "
                           f"more than {spread:.4g}")
    return float(window.mean())


def peak_deviation(time, value, start, stop, level):
    """Largest excursions of `value` above and below `level` from `start` to `stop`.

    Returns (up, down), where up is at least 0 and down at most 0.
    """
    window = _window(time, value, start, stop, "peak deviation")
    return max(float(window.max() - level), 0.0), min(float(window.min() - level), 0.0)


# ---------------------------------------------------------------------------
# Start-up state
# ---------------------------------------------------------------------------

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
WANTED_DVBE_TOLERANCE = 0.03
FINAL_VREF_RANGE = (1.15, 1.32)


def core_difference_v(celsius):
    """2 VT ln 8, the voltage across R0 of the wanted state."""
    return 2 * BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * math.log(8)


def core_difference_error(dvbe, celsius):
    """V(A1) - V(B1) against 2 VT ln 8, as a fraction."""
    if celsius < -273.15:
        raise MeasureError(f"start-up: the temperature of {celsius} C is below absolute zero")
    return dvbe / core_difference_v(celsius) - 1


def check_wanted_state(point, what):
    """Fails unless V(A1) - V(B1) of an operating point (op_dvbe at op_celsius) is near 2 VT ln 8."""
    error = core_difference_error(point["op_dvbe"], point["op_celsius"])
    if abs(error) > WANTED_DVBE_TOLERANCE:
        raise MeasureError(
            f"{what}: the operating point is not the wanted state, V(A1) - V(B1) is "
            f"{point['op_dvbe'] * 1e3:.4g} mV against 2 VT ln 8 = {core_difference_v(point['op_celsius']) * 1e3:.4g} mV "
            f"at {point['op_celsius']:.4g} C ({error:+.2%}, at most {WANTED_DVBE_TOLERANCE:.0%})")


def startup_settling(time, vref, point, tolerance, start=0.0):
    """Settling time of VREF onto the operating-point VREF of the same run.

    `point` holds op_vref, op_dvbe and op_celsius. The operating point must be
    the wanted state and the record must end at a plausible VREF, because a
    dead core settles onto its own level just as well.
    """
    time, vref = _finite_pair(time, vref, "start-up")
    check_wanted_state(point, "start-up")
    low, high = FINAL_VREF_RANGE
    if not low <= vref[-1] <= high:
        raise MeasureError(f"start-up: the record ends at VREF = {vref[-1]:.6g} V, outside {low} to {high} V")
    return settle_time(time, vref, point["op_vref"], tolerance, start)


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees of a return ratio T given as real and imaginary parts.

    T is positive at low frequency for negative feedback. The margin is 180
    plus the unwrapped phase of T where |T| first falls through 1.
    """
    frequency, real = _finite_pair(frequency, real, "phase margin")
    _, imaginary = _finite_pair(frequency, imaginary, "phase margin")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("phase margin: frequency must rise")
    loop = real + 1j * imaginary
    magnitude = np.abs(loop)
    if loop[0].real <= 0:
        raise MeasureError(f"phase margin: T at {frequency[0]:.3g} Hz is {loop[0]:.3g}, so the feedback is not negative there")
    if magnitude[0] <= 1:
        raise MeasureError(f"phase margin: |T| is {magnitude[0]:.3g} at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("phase margin: |T| never falls below 1")
    index = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Interpolate in log frequency and log magnitude
    x0, x1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = x0 / (x0 - x1)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    unity = 10 ** (np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    return float(180 + crossing_phase), float(unity)
