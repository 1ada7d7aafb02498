# ---------------------------------------------------------------------------
# model.py: parameter fits of the behavioural model
# ---------------------------------------------------------------------------
"""Fits of the terms of model/quellcurve.va to block simulations, and the
parameter file that the compiled model reads."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from qc.measure import BOLTZMANN_OVER_CHARGE, MeasureError, read_wrdata

KELVIN = 273.15
TNOM = 27.0
LN8 = math.log(8.0)

# Points of the R1/R0 tables, as model/quellcurve.va reads them
TABLE_CELSIUS = tuple(-40.0 + 15.0 * index for index in range(12))

# Temperature sweep of every block run, C
SWEEP = (-40, 125, 5)

# Least points of each fit, so that a short record can't fit exactly
LEAST_POINTS = 8


def _checked(celsius, values, what, least=LEAST_POINTS):
    celsius = np.asarray(celsius, dtype=float)
    values = np.asarray(values, dtype=float)
    if celsius.shape != values.shape or celsius.ndim != 1:
        raise MeasureError(f"{what}: {celsius.shape} temperatures against {values.shape} values")
    if len(celsius) < least:
        raise MeasureError(f"{what}: {len(celsius)} points, at least {least} needed")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a point is not finite")
    if len(np.unique(celsius)) != len(celsius):
        raise MeasureError(f"{what}: a temperature is repeated")
    return celsius, values


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def sweep_command(record, vectors, sweep=SWEEP):
    """The ngspice commands of a temperature sweep whose vectors go to a wrdata record."""
    start, stop, step = sweep
    return f"dc temp {start} {stop} {step}\nwrdata {record} {' '.join(vectors)}"


def read_sweep(record, count, sweep=SWEEP):
    """A temperature sweep record of `count` vectors, checked to hold every point of the sweep."""
    celsius, vectors = read_wrdata(record, count)
    start, stop, step = sweep
    expected = np.arange(start, stop + step / 2, step)
    if len(celsius) != len(expected) or not np.allclose(celsius, expected):
        raise MeasureError(f"{record}: {len(celsius)} points, expected {len(expected)} from {start} to {stop} C")
    return celsius, vectors


def read_point(record):
    """The value of a wrdata record of one point of one vector."""
    record = Path(record)
    if not record.is_file():
        raise MeasureError(f"{record}: no such record")
    words = record.read_text().split()
    if len(words) != 2:
        raise MeasureError(f"{record}: expected one point of one vector, read {words!r}")
    try:
        value = float(words[1])
    except ValueError:
        raise MeasureError(f"{record}: not a number in {words!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{record}: {value} is not finite")
    return value


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(celsius, dtype=float) + KELVIN)


# ---------------------------------------------------------------------------
# Output VBE
# ---------------------------------------------------------------------------

def fit_vbe(celsius, vbe, tnom=TNOM):
    """VG, VBE0 and eta of VBE = VG - (VG - VBE0) T/T0 - eta VT ln(T/T0).

    The form is linear in its three parameters, so the fit is a linear least
    squares. Returns the parameters and the largest residual in V.
    """
    celsius, vbe = _checked(celsius, vbe, "VBE fit")
    ratio = (celsius + KELVIN) / (tnom + KELVIN)
    basis = np.column_stack([1.0 - ratio, ratio, -thermal_voltage(celsius) * np.log(ratio)])
    (vg, vbe0, eta), *_ = np.linalg.lstsq(basis, vbe, rcond=None)
    residual = np.max(np.abs(basis @ np.array([vg, vbe0, eta]) - vbe))
    return {"vg": vg, "vbe0": vbe0, "eta": eta}, residual


def vbe_curve(celsius, vg, vbe0, eta, tnom=TNOM):
    ratio = (np.asarray(celsius, dtype=float) + KELVIN) / (tnom + KELVIN)
    return vg - (vg - vbe0) * ratio - eta * thermal_voltage(celsius) * np.log(ratio)


# ---------------------------------------------------------------------------
# Core difference
# ---------------------------------------------------------------------------

def fit_core_difference(celsius, difference, tnom=TNOM):
    """e0 to e3 of V(A1) - V(B1) = 2 VT ln 8 (1 + e0 + e1 dT + e2 dT^2 + e3 dT^3).

    A line leaves about 0.1 % of 2 dVBE, near 0.45 mV at VREF, because the
    reverse Early and high-injection terms grow faster when hot, so the
    polynomial is cubic. Returns the parameters and the largest residual in V.
    """
    celsius, difference = _checked(celsius, difference, "core difference fit")
    ideal = 2.0 * thermal_voltage(celsius) * LN8
    error = difference / ideal - 1.0
    coefficients = np.polynomial.polynomial.polyfit(celsius - tnom, error, 3)
    residual = np.max(np.abs((1.0 + np.polynomial.polynomial.polyval(celsius - tnom, coefficients)) * ideal
                             - difference))
    return {f"e{order}": value for order, value in enumerate(coefficients)}, residual


# ---------------------------------------------------------------------------
# Curvature correction
# ---------------------------------------------------------------------------

def fit_correction(celsius, voltage, tnom=TNOM):
    """c0 to c3 of a correction voltage VT (c0 + c1 dT + c2 dT^2 + c3 dT^3).

    The correction current times R0 is dV over Rb/R0, and dV is VT times the
    log of the current ratio of QO and QF, so VT times a cubic follows it to
    a few uV where a table of 15 C steps leaves near 10 uV between points.
    Returns the parameters and the largest residual in V.
    """
    celsius, voltage = _checked(celsius, voltage, "correction fit")
    vt = thermal_voltage(celsius)
    dt = celsius - tnom
    basis = np.column_stack([vt * dt ** order for order in range(4)])
    coefficients, *_ = np.linalg.lstsq(basis, voltage, rcond=None)
    residual = np.max(np.abs(basis @ coefficients - voltage))
    return {f"c{order}": value for order, value in enumerate(coefficients)}, residual


def correction_curve(celsius, c0, c1, c2, c3, tnom=TNOM):
    dt = np.asarray(celsius, dtype=float) - tnom
    return thermal_voltage(celsius) * (c0 + dt * (c1 + dt * (c2 + dt * c3)))


# ---------------------------------------------------------------------------
# Straight lines and tables over temperature
# ---------------------------------------------------------------------------

def fit_line(x, y, at=TNOM, what="line fit", least=LEAST_POINTS):
    """Value at `at` and slope of a least-squares line, with the largest residual."""
    x, y = _checked(x, y, what, least)
    slope, value = np.polyfit(x - at, y, 1)
    residual = np.max(np.abs(value + slope * (x - at) - y))
    return value, slope, residual


def fit_quadratic(celsius, values, tnom=TNOM, what="quadratic fit"):
    """Value at tnom and the first- and second-order coefficients relative to it."""
    celsius, values = _checked(celsius, values, what)
    second, first, value = np.polyfit(celsius - tnom, values, 2)
    residual = np.max(np.abs(np.polyval([second, first, value], celsius - tnom) - values)) / abs(value)
    return value, first / value, second / value, residual


def tabulate(celsius, values, points=TABLE_CELSIUS, what="table"):
    """Values at the table's temperatures, each of which must be a point of the record."""
    celsius, values = _checked(celsius, values, what)
    result = []
    for point in points:
        match = np.flatnonzero(np.abs(celsius - point) < 1e-6)
        if len(match) != 1:
            raise MeasureError(f"{what}: the record has no point at {point:g} C")
        result.append(values[match[0]])
    return result


def interpolate_table(celsius, table, points=TABLE_CELSIUS):
    """The table read as model/quellcurve.va reads it, linear between points."""
    return np.interp(celsius, points, table)


# ---------------------------------------------------------------------------
# Closed trim switch
# ---------------------------------------------------------------------------

def switch_resistance(celsius, vdd, beta, exponent, threshold, threshold_slope, tnom=TNOM):
    ratio = (np.asarray(celsius, dtype=float) + KELVIN) / (tnom + KELVIN)
    drive = np.maximum(np.asarray(vdd, dtype=float) - threshold - threshold_slope * (np.asarray(celsius) - tnom), 0.1)
    return 1.0 / (beta * ratio ** -exponent * drive)


def fit_switch(celsius, vdd, resistance, tnom=TNOM):
    """beta, exponent, threshold and its slope of 1/Ron = beta (T/T0)^-exponent (VDD - Vth(T)).

    The fit is made on the conductance, relative to each point, so that every
    supply counts alike. Returns the parameters and the largest relative residual.
    """
    celsius = np.asarray(celsius, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if not celsius.shape == vdd.shape == resistance.shape or celsius.ndim != 1:
        raise MeasureError("switch fit: temperatures, supplies and resistances differ in length")
    if len(celsius) < LEAST_POINTS or len(np.unique(vdd)) < 2:
        raise MeasureError("switch fit: needs at least 8 points at two supplies or more")
    if not (np.all(np.isfinite(resistance)) and np.all(resistance > 0)):
        raise MeasureError("switch fit: a resistance is not finite and positive")

    def relative_error(parameters):
        return switch_resistance(celsius, vdd, *parameters, tnom=tnom) / resistance - 1.0

    # Start from a line of conductance against the supply at tnom
    nearest = np.abs(celsius - tnom) == np.min(np.abs(celsius - tnom))
    slope, intercept = np.polyfit(vdd[nearest], 1.0 / resistance[nearest], 1)
    start = [slope, 1.5, -intercept / slope, 0.0]
    solution = least_squares(relative_error, start, x_scale=[abs(slope), 1.0, 1.0, 1e-3])
    if not solution.success:
        raise MeasureError(f"switch fit: did not converge ({solution.message})")
    names = ("switch_beta", "switch_exponent", "switch_threshold", "switch_threshold_slope")
    return dict(zip(names, solution.x)), np.max(np.abs(relative_error(solution.x)))


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

MODEL_NAME = "quellcurve_model"
CARD_LINE = re.compile(r"^\+\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parameter_card(parameters, module="quellcurve"):
    """A .model card of the compiled model, one parameter a line."""
    lines = [f".model {MODEL_NAME} {module}"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value!r}")
        lines.append(f"+ {name:<24} = {value:.10g}")
    return "\n".join(lines) + "\n"


def read_card(path):
    """The parameters of a card written by parameter_card, every one finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter card")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0].split()[:2] != [".model", MODEL_NAME]:
        raise MeasureError(f"{path}: no .model {MODEL_NAME} line")
    parameters = {}
    for line in lines[1:]:
        match = CARD_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: can't read {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match[1]} is {value!r}")
        parameters[match[1]] = value
    missing = [name for name in CARD_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return parameters


# ---------------------------------------------------------------------------
# The model's equations in numpy
# ---------------------------------------------------------------------------
# The same equations as model/quellcurve.va, for the mismatch records, which
# take each block error to VREF through them. make mc holds the two against
# each other on the typical part.

CARD_NAMES = (["tnom", "vdd_nominal", "vg", "vbe0", "eta", "e0", "e1", "e2", "e3", "k0", "k1",
               "core_offset", "core_offset_slope", "buffer_offset", "buffer_offset_slope",
               "buffer_gain", "buffer_gain_slope", "c0", "c1", "c2", "c3", "rb_ratio", "rb_ratio_slope",
               "r0", "r0_tc1", "r0_tc2", "switch_beta", "switch_exponent", "switch_threshold",
               "switch_threshold_slope", "supply_slope"]
              + [f"fixed_{index}" for index in range(len(TABLE_CELSIUS))]
              + [f"step_{index}" for index in range(len(TABLE_CELSIUS))])

# Errors of a part, as the draw_* instance parameters hold them at a temperature
ERRORS = ("core_offset", "buffer_offset", "gain", "array", "correction")


def model_vref(card, celsius, code=8, vdd=3.3, **errors):
    """VREF of the model at each temperature, for a part with the errors given.

    Each error is a value at every temperature (or a constant), broadcast
    against celsius, in the units of its draw_* parameter: the op-amp offset
    and the buffer offset at their inputs, the gain as a fraction of the
    PTAT current, the array error at REF and the correction error across Rb.
    """
    unknown = sorted(set(errors) - set(ERRORS))
    if unknown:
        raise MeasureError(f"model: no error {', '.join(unknown)}")
    error = {name: np.asarray(errors.get(name, 0.0), dtype=float) for name in ERRORS}
    c = card
    celsius = np.asarray(celsius, dtype=float)
    temperature = celsius + KELVIN
    nominal = c["tnom"] + KELVIN
    dt = celsius - c["tnom"]
    vt = thermal_voltage(celsius)

    vbe = vbe_curve(celsius, c["vg"], c["vbe0"], c["eta"], c["tnom"])
    difference = 2 * vt * LN8 * (1 + c["e0"] + dt * (c["e1"] + dt * (c["e2"] + dt * c["e3"])))
    offset = c["core_offset"] + c["core_offset_slope"] * dt + error["core_offset"]

    ratio_current = c["k0"] + c["k1"] * dt
    ptat_typical = ratio_current * difference
    ptat = ratio_current * (1 + error["gain"]) * (difference + offset)
    correction_typical = correction_curve(celsius, c["c0"], c["c1"], c["c2"], c["c3"], c["tnom"])
    rb = c["rb_ratio"] + c["rb_ratio_slope"] * dt
    correction = correction_typical + error["correction"] / rb
    current = np.log((ptat + correction) / (ptat_typical + correction_typical))
    correction = correction + vt * current / rb
    current = np.log((ptat + correction) / (ptat_typical + correction_typical))
    vbe = vbe + vt * current

    fixed = interpolate_table(celsius, [c[f"fixed_{index}"] for index in range(len(TABLE_CELSIUS))])
    step = interpolate_table(celsius, [c[f"step_{index}"] for index in range(len(TABLE_CELSIUS))])
    resistor0 = c["r0"] * (1 + dt * (c["r0_tc1"] + dt * c["r0_tc2"]))
    switch = switch_resistance(celsius, vdd, c["switch_beta"], c["switch_exponent"], c["switch_threshold"],
                               c["switch_threshold_slope"], c["tnom"]) / resistor0
    ratio = fixed
    for bit in range(4):
        segment = 2 ** bit * step
        ratio = ratio + (segment if (code >> bit) & 1 else segment * switch / (segment + switch))

    ref = vbe + ratio * (ptat + correction) + error["array"]
    gain = c["buffer_gain"] + c["buffer_gain_slope"] * dt
    return (gain * (ref + c["buffer_offset"] + c["buffer_offset_slope"] * dt + error["buffer_offset"])
            + c["supply_slope"] * (vdd - c["vdd_nominal"]))
