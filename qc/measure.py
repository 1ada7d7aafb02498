# ---------------------------------------------------------------------------
# measure.py: figures computed from simulation records
# ---------------------------------------------------------------------------
"""Box TC, supply rejection, settling time, start-up state, loop margins and the ngspice record readers."""

import math
from dataclasses import dataclass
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


def check_wanted_level(point, what):
    """Fails unless an operating point is the wanted state and its VREF lies within FINAL_VREF_RANGE."""
    check_wanted_state(point, what)
    low, high = FINAL_VREF_RANGE
    if not low <= point["op_vref"] <= high:
        raise MeasureError(f"{what}: VREF is {point['op_vref']:.6g} V, outside {low} to {high} V")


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
# Loop margins
# ---------------------------------------------------------------------------

NEAR_MISS_DEG = 30.0


@dataclass(frozen=True)
class LoopMargins:
    """Margins of a return ratio T, each crossing as (frequency in Hz, margin).

    Unity crossings carry the phase margin in degrees and phase crossings
    (T on the negative real axis) the gain margin in dB. Where the phase never
    reaches -180 degrees, near_miss holds the frequency and |T| in dB of the
    largest |T| within NEAR_MISS_DEG of -180 degrees.
    """

    unity: tuple
    phase: tuple
    near_miss: tuple = None

    @property
    def phase_margin(self):
        return min(margin for _, margin in self.unity)

    @property
    def gain_margin(self):
        """Worst gain margin in dB, or the margin to the near miss where the phase never reaches -180."""
        if self.phase:
            return min(margin for _, margin in self.phase)
        return -self.near_miss[1]


def _loop_record(frequency, real, imaginary):
    frequency, real = _finite_pair(frequency, real, "loop")
    _, imaginary = _finite_pair(frequency, imaginary, "loop")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop: frequency must be above 0 and rise")
    loop = real + 1j * imaginary
    if loop[0].real <= 0:
        raise MeasureError(f"loop: T at {frequency[0]:.3g} Hz is {loop[0]:.3g}, so the feedback is not negative there")
    if abs(loop[0]) <= 1:
        raise MeasureError(f"loop: |T| is {abs(loop[0]):.3g} at the lowest frequency")
    if np.any(loop == 0):
        raise MeasureError("loop: T is exactly 0 at some frequency")
    return frequency, loop


def _crossings(value):
    """Each interval where `value` changes sign, as (index, share of the interval)."""
    above = value > 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = value[index] / (value[index] - value[index + 1])
        found.append((int(index), float(share)))
    return found


def _between(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def loop_margins(frequency, real, imaginary):
    """Phase margin at every unity crossing and gain margin at every phase crossing of T.

    T is positive at low frequency for negative feedback. The phase margin is
    180 plus the unwrapped phase of T, so a crossing past -180 degrees gives a
    negative margin. Crossings are interpolated in log frequency, on log |T|
    for unity and on the angle from the negative real axis for the phase.
    """
    frequency, loop = _loop_record(frequency, real, imaginary)
    decade = np.log10(frequency)
    level = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    unity = tuple((float(10 ** _between(decade, index, share)), float(180 + _between(phase, index, share)))
                  for index, share in _crossings(level))
    if not unity:
        raise MeasureError("loop: |T| never falls below 1")

    # T crosses the negative real axis where the angle of -T changes sign near 0
    away = np.degrees(np.angle(-loop))
    phase_crossings = tuple((float(10 ** _between(decade, index, share)), float(-20 * _between(level, index, share)))
                            for index, share in _crossings(away)
                            if abs(away[index]) < 90 and abs(away[index + 1]) < 90)
    if phase_crossings:
        return LoopMargins(unity, phase_crossings)

    # Largest |T| within NEAR_MISS_DEG of -180, taking the window's edges between samples too
    inside = NEAR_MISS_DEG - np.abs(away)
    if inside.max() < 0:
        raise MeasureError(f"loop: the phase comes no nearer than {np.abs(away).min():.1f} "
                           f"degrees to -180 up to {frequency[-1]:.3g} Hz, so the record is too short for a gain margin")
    candidates = [(decade[index], level[index]) for index in np.nonzero(inside >= 0)[0]]
    candidates += [(_between(decade, index, share), _between(level, index, share))
                   for index, share in _crossings(inside)]
    at, worst = max(candidates, key=lambda candidate: candidate[1])
    return LoopMargins(unity, (), (float(10 ** at), float(20 * worst)))
