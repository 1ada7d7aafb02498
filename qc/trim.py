# ---------------------------------------------------------------------------
# trim.py: trim code search at 27 C
# ---------------------------------------------------------------------------
"""Picks the trim code whose VREF lies nearest the trim target."""

import math

import numpy as np

CODES = 16

# VREF of least box TC at tt, 3.3 V, printed by `make target` (scripts/find_target.py)
TARGET_V = 1.2393


def nearest_code(vref_by_code, target=TARGET_V):
    """The code (index into vref_by_code) whose VREF is nearest the target.

    A tie goes to the lower code. Every code must have a finite VREF.
    """
    values = list(vref_by_code)
    if len(values) != CODES:
        raise ValueError(f"trim: {len(values)} VREF values, expected one for each of {CODES} codes")
    for code, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"trim: VREF at code {code:04b} is {value!r}")
    if not math.isfinite(target):
        raise ValueError(f"trim: target {target!r} is not finite")
    return min(range(CODES), key=lambda code: (abs(values[code] - target), code))


def code_bits(code):
    """TRIM0 to TRIM3 of a code, TRIM3 the most significant."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim: code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(4)]


# ---------------------------------------------------------------------------
# One code for every supply
# ---------------------------------------------------------------------------

TRIM_VDD = 3.3


def pin_levels(code, vdd):
    """Voltages of the sources on TRIM0 to TRIM3 for a code at a supply."""
    if not vdd > 0:
        raise ValueError(f"trim: supply {vdd!r} is not positive")
    return [vdd * level for level in code_bits(code)]


def search_and_hold(core, sweep_vdd, trim_vdd=TRIM_VDD, target=TARGET_V):
    """Chooses the code at the trim supply, then moves the core to the sweep supply with that code held.

    core has set_supply(vdd), set_code(code) and vref(), the last at the trim
    temperature. A chip is trimmed once on the tester, so the code found at
    trim_vdd is the code of every later supply. Returns the code and the VREF
    of every code at trim_vdd.
    """
    core.set_supply(trim_vdd)
    vrefs = []
    for code in range(CODES):
        core.set_code(code)
        vrefs.append(core.vref())
    chosen = nearest_code(vrefs, target)
    core.set_code(chosen)
    core.set_supply(sweep_vdd)
    return chosen, vrefs


# ---------------------------------------------------------------------------
# Least box TC between codes
# ---------------------------------------------------------------------------

POSITION_STEP = 1e-3


def least_tc(temperatures, curves, first_code=0, at=27.0):
    """Code position, box TC in ppm/C and VREF at `at` of the least box TC between codes.

    curves holds VREF against temperature at consecutive codes from
    first_code. VREF is linear in the R1 resistance at each temperature and
    the codes are equal steps of it, so a position between two codes is their
    linear blend. Returns the position, the box TC and the VREF at `at`.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] != len(temperatures):
        raise ValueError(f"trim: {curves.shape} VREF curves, expected at least 2 of {len(temperatures)} temperatures")
    if not 0 <= first_code <= CODES - len(curves):
        raise ValueError(f"trim: {len(curves)} codes from {first_code} pass code {CODES - 1}")
    if len(temperatures) < 3 or not np.all(np.diff(temperatures) > 0):
        raise ValueError("trim: the temperatures must rise, at least 3 of them")
    if not (np.all(np.isfinite(curves)) and np.all(np.isfinite(temperatures))):
        raise ValueError("trim: a VREF curve holds a value that is not finite")
    if not temperatures[0] <= at <= temperatures[-1]:
        raise ValueError(f"trim: {at} C lies outside the sweep")

    last = len(curves) - 1
    positions = np.arange(0, last + POSITION_STEP / 2, POSITION_STEP)
    low = np.minimum(np.floor(positions).astype(int), last - 1)
    share = (positions - low)[:, None]
    blends = curves[low] + share * (curves[low + 1] - curves[low])
    span = temperatures[-1] - temperatures[0]
    tc = (blends.max(axis=1) - blends.min(axis=1)) / (blends.mean(axis=1) * span) * 1e6
    best = int(np.argmin(tc))
    return float(first_code + positions[best]), float(tc[best]), float(np.interp(at, temperatures, blends[best]))
