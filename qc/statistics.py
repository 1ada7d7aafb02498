# ---------------------------------------------------------------------------
# statistics.py: model mismatch draws and trimmed-TC statistics
# ---------------------------------------------------------------------------
"""Turns the block mismatch records into the draw_* terms of the model,
draws parts from their covariances, trims recorded parts and summarises the
trimmed box TC."""

import math
from pathlib import Path

import numpy as np

from qc.measure import BOLTZMANN_OVER_CHARGE, MeasureError
from qc.mc import KELVIN, TRIM_TEMP
from qc.ngspice import VREF_RANGE
from qc.trim import CODES, TRIM_VDD, search_and_hold

LN8 = math.log(8.0)
TEMPERATURES = np.array([-40.0, 27.0, 125.0])
POINTS = ("m40", "27", "125")

# Instance parameters of the model, each a value at 27 C and a slope
PARAMETERS = ("core_offset", "buffer_offset", "gain", "array", "correction")

# Groups of terms drawn together, in the order of the draws, so that a seed
# gives the same parts. Each term adds to the instance parameter named beside
# it. The terms of one group come from one bench and share its devices.
GROUPS = (
    ("core_offset", (("core_offset", "core_offset"),)),
    ("buffer_offset", (("buffer_offset", "buffer_offset"),)),
    ("gain", (("gain", "gain"),)),
    ("array", (("array", "array"), ("pair", "correction"))),
    ("correction", (("correction", "correction"),)),
    ("returns", (("return_gain", "gain"), ("return_array", "array"))),
)
TERMS = tuple(term for _, terms in GROUPS for term, _ in terms)


def draw_names(name):
    return f"draw_{name}", f"draw_{name}_slope"


def group_draw_names(group):
    """The draws of a group, in the order of its covariance."""
    for name, terms in GROUPS:
        if name == group:
            return [draw for term, _ in terms for draw in draw_names(term)]
    raise MeasureError(f"draws: no group {group}")


# ---------------------------------------------------------------------------
# Records to mismatch terms
# ---------------------------------------------------------------------------

def _by_temperature(table, stem, suffix, bench):
    columns = []
    for point in POINTS:
        name = f"{stem}_{point}_{suffix}"
        if name not in table:
            raise MeasureError(f"{bench}: no figure {name} in the records")
        columns.append(np.asarray(table[name], dtype=float))
    if len({len(column) for column in columns}) != 1:
        raise MeasureError(f"{bench}: the figures of {stem} differ in sample count")
    values = np.stack(columns, axis=1)
    if len(values) < 3:
        raise MeasureError(f"{bench}: {len(values)} samples, at least 3 needed for a covariance")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{bench}: a figure of {stem} is not finite")
    return values


def _less_mean(terms):
    return {name: values - values.mean(axis=0) for name, values in terms.items()}


def mismatch_terms(opamp, buffer, ratios, array):
    """Every block error in the model's units at -40, 27 and 125 C, less its mean over the samples.

    Each argument is a table of read_samples. The offsets are in V at their
    inputs, the gain a fraction, the array error in V at REF and the pair
    error (V(S0) - V(CE) of QO and QF at one current) in V across Rb. A
    higher A0 or A1 source raises V(A1) and a higher B0 source raises V(B1),
    each by VT times its relative error, so the stack sources move 2 dVBE by
    (a0 + a1 - b0) VT.
    """
    core = 1e-3 * _by_temperature(opamp, "offset", "mv", "opamp_offset")
    output = 1e-3 * _by_temperature(buffer, "offset", "mv", "buffer_offset")
    stack = (_by_temperature(ratios, "a0", "pct", "source_ratio")
             + _by_temperature(ratios, "a1", "pct", "source_ratio")
             - _by_temperature(ratios, "b0", "pct", "source_ratio"))
    gain = (_by_temperature(ratios, "ref", "pct", "source_ratio") + stack / (2 * LN8)) / 100
    cells = _by_temperature(array, "core", "v", "array_error")
    pair = 1e-3 * _by_temperature(array, "dv", "mv", "array_error")
    if len(pair) != len(cells):
        raise MeasureError("array_error: the core and pair figures differ in sample count")
    return _less_mean({"core_offset": core, "buffer_offset": output, "gain": gain, "array": cells, "pair": pair})


def correction_terms(curvature):
    """The correction's error across Rb at -40, 27 and 125 C, less its mean over the samples.

    curvature is a table of read_samples of the curvature_offset bench. The
    dV loop's offset adds to the voltage across Rb. The copy into REF carries
    the Rb current times one plus its error, which is the voltage across Rb
    times that error. A QF current high by a share e, from its feed, sink or
    return, raises VBE(QF) by VT e and lowers dV by as much, and the VBE/R_F
    loop's offset raises the R_F current, which QF copies, by itself over
    V(S0).
    """
    offset = 1e-3 * _by_temperature(curvature, "offset", "mv", "curvature_offset")
    copy = _by_temperature(curvature, "copy", "pct", "curvature_offset") / 100
    drop = 1e-3 * _by_temperature(curvature, "drop", "mv", "curvature_offset")
    feed = _by_temperature(curvature, "feed", "pct", "curvature_offset") / 100
    loop = 1e-3 * _by_temperature(curvature, "rf_offset", "mv", "curvature_offset")
    s0 = _by_temperature(curvature, "s0", "v", "curvature_offset")
    if len({len(offset), len(copy), len(drop), len(feed), len(loop), len(s0)}) != 1:
        raise MeasureError("curvature_offset: the figures differ in sample count")
    vt = BOLTZMANN_OVER_CHARGE * (TEMPERATURES + KELVIN)
    return _less_mean({"correction": offset + copy * drop - vt * (feed + loop / s0)})


def return_terms(returns):
    """The base-current returns' errors in the model's units at -40, 27 and 125 C, less their mean.

    returns is a table of read_samples holding each returned current over I
    in %. A larger return at A1 raises V(A1) and one at B1 raises V(B1), each
    by VT times its error over I, so the two move the PTAT gain by
    (a1 - b1) / (2 ln 8). QO carries I and its own return, so an error at S0
    moves the output VBE by VT times the error over that emitter current,
    I (1 + s0) with s0 the mean share returned. It adds at REF as the array
    term does.
    """
    a1 = _by_temperature(returns, "ret_a1", "pct", "return_ratio") / 100
    b1 = _by_temperature(returns, "ret_b1", "pct", "return_ratio") / 100
    s0 = _by_temperature(returns, "ret_s0", "pct", "return_ratio") / 100
    if len({len(a1), len(b1), len(s0)}) != 1:
        raise MeasureError("return_ratio: the returns differ in sample count")
    vt = BOLTZMANN_OVER_CHARGE * (TEMPERATURES + KELVIN)
    return _less_mean({"return_gain": (a1 - b1) / (2 * LN8), "return_array": vt * s0 / (1 + s0.mean(axis=0))})


# ---------------------------------------------------------------------------
# Lines in temperature
# ---------------------------------------------------------------------------

def temperature_lines(values, temperatures=TEMPERATURES, at=TRIM_TEMP):
    """Value at `at`, slope and residual of each sample's least-squares line."""
    values = np.asarray(values, dtype=float)
    temperatures = np.asarray(temperatures, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(temperatures) or len(temperatures) < 3:
        raise MeasureError(f"lines: {values.shape} values against {len(temperatures)} temperatures")
    basis = np.column_stack([np.ones_like(temperatures), temperatures - at])
    coefficients, *_ = np.linalg.lstsq(basis, values.T, rcond=None)
    residual = values - (basis @ coefficients).T
    return coefficients[0], coefficients[1], residual


def _line_figures(values):
    value, slope, residual = temperature_lines(values)
    covariance = np.cov(np.vstack([value, slope]), ddof=1)
    total = math.sqrt(float(np.mean(np.asarray(values) ** 2)))
    left = math.sqrt(float(np.mean(residual ** 2)))
    scale = math.sqrt(covariance[0, 0] * covariance[1, 1])
    figures = {"samples": len(value), "sigma": math.sqrt(covariance[0, 0]), "slope_sigma": math.sqrt(covariance[1, 1]),
               "correlation": covariance[0, 1] / scale if scale > 0 else 0.0,
               "left_rms": left, "left_share": left / total if total > 0 else 0.0}
    return figures, value, slope


def group_statistics(terms):
    """The figures of each term's line, and each group's covariance of values and slopes.

    Returns two dicts, by term and by group. left_rms is the RMS over samples
    and temperatures of what the line misses, and left_share that over the
    RMS of the term itself. A group's covariance is ordered as
    group_draw_names(), and its correlation is that of the values at 27 C of
    its first two terms.
    """
    figures_by_term, result = {}, {}
    for group, members in GROUPS:
        rows = []
        for term, _ in members:
            if term not in terms:
                raise MeasureError(f"draws: no mismatch term {term}")
            figures_by_term[term], value, slope = _line_figures(terms[term])
            rows += [value, slope]
        if len({len(row) for row in rows}) != 1:
            raise MeasureError(f"draws: the terms of {group} differ in sample count")
        covariance = np.atleast_2d(np.cov(np.vstack(rows), ddof=1))
        figures = {"covariance": covariance}
        if len(members) > 1:
            scale = math.sqrt(covariance[0, 0] * covariance[2, 2])
            figures["correlation"] = covariance[0, 2] / scale if scale > 0 else 0.0
        result[group] = figures
    return figures_by_term, result


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def _checked_covariance(covariances, group, size):
    if group not in covariances:
        raise MeasureError(f"draws: no covariance of {group}")
    covariance = np.asarray(covariances[group], dtype=float)
    if covariance.shape != (size, size) or not np.all(np.isfinite(covariance)):
        raise MeasureError(f"draws: the covariance of {group} is not a finite {size} x {size} matrix")
    if not np.allclose(covariance, covariance.T) or np.min(np.linalg.eigvalsh(covariance)) < \
            -1e-12 * np.max(np.abs(covariance)):
        raise MeasureError(f"draws: the covariance of {group} is not symmetric positive semidefinite")
    return covariance


def draw_parts(covariances, count, seed):
    """count parts, each group drawn from its own covariance, the groups independent.

    Returns every term's value and slope by draw name, one array each.
    """
    if count < 2:
        raise MeasureError(f"draws: {count} parts, at least 2 needed")
    generator = np.random.default_rng(seed)
    draws = {}
    for group, _ in GROUPS:
        names = group_draw_names(group)
        covariance = _checked_covariance(covariances, group, len(names))
        rows = generator.multivariate_normal(np.zeros(len(names)), covariance, size=count)
        for index, name in enumerate(names):
            draws[name] = rows[:, index]
    return draws


def instance_parameters(draws):
    """The model's draw_* instance parameters, each the sum of the terms that add to it."""
    parameters = {name: 0.0 for parameter in PARAMETERS for name in draw_names(parameter)}
    for _, members in GROUPS:
        for term, parameter in members:
            for name, target in zip(draw_names(term), draw_names(parameter)):
                if name not in draws:
                    raise MeasureError(f"draws: no {name}")
                parameters[target] = parameters[target] + np.asarray(draws[name], dtype=float)
    return parameters


# ---------------------------------------------------------------------------
# Trim of recorded parts
# ---------------------------------------------------------------------------

class RecordedPart:
    """A part whose VREF at every code was recorded at the trim temperature and supply.

    It stands for the core of search_and_hold, which asks for VREF only at
    the trim supply. Its code and supply after the search are those held.
    """

    def __init__(self, vref_by_code, trim_vdd=TRIM_VDD):
        values = np.asarray(vref_by_code, dtype=float)
        if values.shape != (CODES,):
            raise MeasureError(f"trim: {values.size} VREF values, expected one for each of {CODES} codes")
        if not np.all(np.isfinite(values)):
            raise MeasureError("trim: a recorded VREF is not finite")
        self.values = values
        self.trim_vdd = trim_vdd
        self.supply = None
        self.code = None

    def set_supply(self, vdd):
        self.supply = vdd

    def set_code(self, code):
        if not 0 <= code < CODES:
            raise MeasureError(f"trim: code {code} is outside 0 to {CODES - 1}")
        self.code = code

    def vref(self):
        if self.supply != self.trim_vdd:
            raise MeasureError(f"trim: VREF was recorded at {self.trim_vdd} V, not at {self.supply} V")
        if self.code is None:
            raise MeasureError("trim: VREF asked for before a code was set")
        return float(self.values[self.code])


def trim_codes(vref_table, sweep_vdd):
    """The code that search_and_hold picks for each row of VREF by code."""
    table = np.asarray(vref_table, dtype=float)
    if table.ndim != 2 or table.shape[1] != CODES:
        raise MeasureError(f"trim: a table of {table.shape} values, expected {CODES} codes a part")
    codes = []
    for row in table:
        part = RecordedPart(row)
        code, _ = search_and_hold(part, sweep_vdd)
        if part.code != code or part.supply != sweep_vdd:
            raise MeasureError("trim: the search did not leave its code held at the sweep supply")
        codes.append(code)
    return np.array(codes, dtype=int)


# ---------------------------------------------------------------------------
# Operating state
# ---------------------------------------------------------------------------

def check_vref_window(values, what, window=VREF_RANGE):
    """Every VREF must lie inside the window, else a part did not reach its wanted state."""
    values = np.asarray(values, dtype=float)
    bad = ~np.isfinite(values) | (values <= window[0]) | (values >= window[1])
    if np.any(bad):
        index = np.unravel_index(int(np.argmax(bad)), values.shape)
        raise MeasureError(f"{what}: VREF is {values[index]} V at {index}, outside {window[0]} to {window[1]} V, "
                           f"in {int(bad.sum())} places")
    return values


# ---------------------------------------------------------------------------
# Trimmed-TC figures
# ---------------------------------------------------------------------------

def worse_of(first, second):
    """The larger of two figures of the same parts, part by part."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"worse of: {first.shape} against {second.shape} parts")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("worse of: a figure is not finite")
    return np.maximum(first, second)


def tc_summary(values, limit):
    """Mean, sample sigma, 99.9th percentile, highest and the share at or below limit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("TC summary: at least 2 parts are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("TC summary: a figure is not finite")
    return {"n": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "p999": float(np.percentile(values, 99.9)), "max": float(values.max()),
            "yield": float(np.mean(values <= limit)), "limit": limit}


# ---------------------------------------------------------------------------
# Parts record
# ---------------------------------------------------------------------------

def read_parts(path, columns, count):
    """Columns of a parts record, whose last comment line names its columns.

    The record must name exactly the columns asked for and hold count rows of
    finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            header = line[1:].split()
            continue
        words = line.split()
        if not words:
            continue
        if header is None:
            raise MeasureError(f"{path}:{number}: a row before the line naming the columns")
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if header != list(columns):
        raise MeasureError(f"{path}: the columns are {header}, expected {list(columns)}")
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} parts, expected {count}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}
