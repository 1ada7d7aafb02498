# ---------------------------------------------------------------------------
# noise.py: noise density and integrated noise from .noise records
# ---------------------------------------------------------------------------
"""Spot density, band-limited rms and the shares of an integrated-noise
record, from ngspice .noise runs made with sqrnoise (V^2/Hz and V^2)."""

import math
import re

import numpy as np

from qc.measure import MeasureError, _finite_pair

TOTAL = "onoise_total"
POLY_RESISTOR = re.compile(r"^onoise_total_r\.xdut\..*\.r(body|head)_(thermal|1overf)$")
DEVICE = re.compile(r"^onoise_total[._]([a-z])\.xdut\.(x\w+)\.")

# Groups of the shares by block, keyed by (device letter, instance), None for any device
BLOCKS = (("array_pnp", ("q", "xarray")), ("array_resistors", ("r", "xarray")), ("opamp", (None, "xopamp")),
          ("mirrors", (None, "xmirrors")), ("curvature", (None, "xcurv")), ("buffer", (None, "xbuffer")),
          ("startup", (None, "xstartup")), ("trim", (None, "xtrim")))


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def _spectrum(frequency, power):
    frequency, power = _finite_pair(frequency, power, "noise")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise: frequency must rise")
    if frequency[0] <= 0:
        raise MeasureError(f"noise: the record starts at {frequency[0]:g} Hz")
    bad = np.nonzero(power <= 0)[0]
    if len(bad):
        # A negative density is the fully-on switch hazard reaching the total
        raise MeasureError(f"noise: the density is {power[bad[0]]:.3g} V^2/Hz at {frequency[bad[0]]:.4g} Hz, not positive")
    return frequency, power


def _segment(frequency, power, at):
    """Index of the segment holding `at`, which must lie inside the record."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"noise: {at:g} Hz lies outside the record, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return min(int(np.searchsorted(frequency, at, side="right")) - 1, len(frequency) - 2)


def _power_between(f0, p0, f1, p1, at):
    """Density at `at` on the power law through two points."""
    slope = math.log(p1 / p0) / math.log(f1 / f0)
    return p0 * (at / f0) ** slope


def spectral_density(frequency, power, at):
    """Noise density at one frequency in V/rtHz, from a density in V^2/Hz.

    The density is taken as a power law between neighbouring points, which is
    exact for white and for 1/f noise.
    """
    frequency, power = _spectrum(frequency, power)
    index = _segment(frequency, power, at)
    return math.sqrt(_power_between(frequency[index], power[index], frequency[index + 1], power[index + 1], at))


def _power_law_integral(f0, p0, f1, p1):
    slope = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(slope + 1) < 1e-9:
        return p0 * f0 * math.log(f1 / f0)
    return p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)


def band_power(frequency, power, low, high):
    """Integral of a density in V^2/Hz from `low` to `high`, in V^2.

    Each segment is integrated as a power law, as ngspice does for its own
    integrated noise.
    """
    frequency, power = _spectrum(frequency, power)
    if not low < high:
        raise MeasureError(f"noise: the band {low:g} to {high:g} Hz is empty")
    first = _segment(frequency, power, low)
    last = _segment(frequency, power, high)
    points = [(low, _power_between(frequency[first], power[first], frequency[first + 1], power[first + 1], low))]
    points += [(frequency[index], power[index]) for index in range(first + 1, last + 1) if low < frequency[index] < high]
    points.append((high, _power_between(frequency[last], power[last], frequency[last + 1], power[last + 1], high)))
    return sum(_power_law_integral(f0, p0, f1, p1) for (f0, p0), (f1, p1) in zip(points, points[1:]))


def band_rms(frequency, power, low, high):
    """rms noise in V from `low` to `high` Hz."""
    return math.sqrt(band_power(frequency, power, low, high))


# ---------------------------------------------------------------------------
# Shares of the integrated noise
# ---------------------------------------------------------------------------

def _leaves(totals):
    names = [name for name in totals if name.startswith(TOTAL) and name != TOTAL]
    if not names:
        raise MeasureError("noise: the record holds no device's share; run .noise with a points-per-summary value")
    parents = set()
    for name in names:
        for index, character in enumerate(name):
            if character in "._" and index > len(TOTAL):
                parents.add(name[:index])
    return {name: totals[name] for name in names if name not in parents}


def block_shares(totals):
    """Share of the integrated noise of each group of BLOCKS, and of the bench ("bench"), as fractions."""
    total = totals.get(TOTAL)
    if not total or not math.isfinite(total) or total <= 0:
        raise MeasureError(f"noise: {TOTAL} is {total}")
    shares = {name: 0.0 for name, _ in BLOCKS}
    shares["bench"] = 0.0
    for name, value in _leaves(totals).items():
        found = DEVICE.match(name)
        group = "bench"
        if found:
            letter, instance = found.groups()
            group = next((group for group, (kind, block) in BLOCKS if block == instance and kind in (None, letter)), "bench")
        shares[group] += value / total
    return shares


def noise_shares(totals):
    """Total, negative share and poly-resistor share of an integrated-noise record.

    `totals` maps ngspice's noise2 names to V^2. Each device has a total and
    one entry for each of its noise mechanisms, named by suffix, so only the
    entries that no other name extends (the leaves) are summed. Their sum
    must be the total. Returns the total in V^2, the summed negative leaves
    over the total and the poly resistors' leaves over the total.
    """
    if TOTAL not in totals:
        raise MeasureError(f"noise: the record has no {TOTAL}")
    total = totals[TOTAL]
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"noise: {TOTAL} is {total}")
    leaves = _leaves(totals)
    bad = [name for name, value in leaves.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"noise: {bad[0]} is {leaves[bad[0]]}")
    summed = sum(leaves.values())
    if abs(summed - total) > 1e-6 * total:
        raise MeasureError(f"noise: the devices' shares add up to {summed:.6g} V^2, not {TOTAL} = {total:.6g} V^2")
    negative = sum(value for value in leaves.values() if value < 0)
    poly = sum(value for name, value in leaves.items() if POLY_RESISTOR.match(name))
    return total, negative / total, poly / total
