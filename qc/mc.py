# ---------------------------------------------------------------------------
# mc.py: mismatch sample records and their statistics
# ---------------------------------------------------------------------------
"""Reads per-sample figures from signoff's run folders, and splits an error
at VREF into the part that the 27 C trim removes and the tilt it leaves."""

import math
import re
from pathlib import Path

import numpy as np

from qc.measure import MeasureError

KELVIN = 273.15
TRIM_TEMP = 27.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_figures(path):
    """Every "name = number" line of a run log, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match[1]] = value
    return figures


def read_samples(folder, names, log="run.log", prefix=""):
    """Arrays of the named figures over the sample folders under folder, in seed order.

    Every sample must hold every name, and at least two samples are needed.
    """
    folder = Path(folder)
    runs = []
    for run in folder.iterdir() if folder.is_dir() else []:
        match = SAMPLE.search(run.name)
        if match and run.name.startswith(prefix):
            runs.append((int(match[1]), run))
    if len(runs) < 2:
        raise MeasureError(f"{folder}: {len(runs)} sample folders, at least 2 needed")
    runs.sort()
    table = {name: [] for name in names}
    for seed, run in runs:
        figures = read_figures(run / log)
        for name in names:
            if name not in figures:
                raise MeasureError(f"{run / log}: no figure {name}")
            table[name].append(figures[name])
    return [seed for seed, _ in runs], {name: np.array(values) for name, values in table.items()}


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def summary(values, limit=None):
    """Mean, sample sigma, mean plus three sigma, worst magnitude and the share at or below limit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("summary: at least 2 samples are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("summary: a sample is not finite")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    result = {"n": len(values), "mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma,
              "min": float(values.min()), "max": float(values.max()),
              "worst": float(values[np.argmax(np.abs(values - mean))])}
    if limit is not None:
        result["yield"] = float(np.mean(values <= limit))
    return result


# ---------------------------------------------------------------------------
# Error left after the trim
# ---------------------------------------------------------------------------

def residual_after_trim(temperatures, error, shape=None):
    """The error at VREF left after a 27 C trim.

    The trim moves VREF by a multiple of one code step, whose shape over
    temperature is `shape` (proportional to absolute temperature when it is
    not given, as a plain PTAT core's step is). It cancels error(27 C), so
    what is left is error(T) - error(T0) shape(T) / shape(T0). The 27 C point
    must be among the temperatures.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    error = np.asarray(error, dtype=float)
    if temperatures.ndim != 1 or error.shape[-1] != len(temperatures):
        raise MeasureError("residual: the temperatures and errors differ in length")
    hits = np.flatnonzero(np.isclose(temperatures, TRIM_TEMP))
    if len(hits) != 1:
        raise MeasureError(f"residual: the temperatures must hold {TRIM_TEMP} C once")
    if not np.all(np.isfinite(error)):
        raise MeasureError("residual: an error is not finite")
    scale = temperatures + KELVIN if shape is None else np.asarray(shape, dtype=float)
    if scale.shape != temperatures.shape or not np.all(np.isfinite(scale)) or np.any(scale <= 0):
        raise MeasureError("residual: the step shape must be positive and finite at every temperature")
    scale = scale / scale[hits[0]]
    return error - error[..., hits[0]:hits[0] + 1] * scale


def tilt_span(temperatures, error, shape=None):
    """Residual at the hottest point minus that at the coldest, for each sample."""
    temperatures = np.asarray(temperatures, dtype=float)
    residual = residual_after_trim(temperatures, error, shape)
    return residual[..., np.argmax(temperatures)] - residual[..., np.argmin(temperatures)]
