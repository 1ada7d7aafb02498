# ---------------------------------------------------------------------------
# post.py: figures from the records that the benches write
# ---------------------------------------------------------------------------
"""Run in a bench's folder after ngspice, prints figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from qc.measure import (
    BOLTZMANN_OVER_CHARGE,
    MeasureError,
    check_wanted_level,
    check_wanted_state,
    core_difference_error,
    loop_margins,
    peak_deviation,
    read_named_row,
    read_operating_point,
    read_wrdata,
    rejection_db,
    settle_time,
    settled_level,
    startup_settling,
)
from qc.noise import band_power, band_rms, block_shares, noise_shares, spectral_density

SUPPLY_LOW, SUPPLY_HIGH = 3.0, 5.5
SETTLE_BAND = 0.01
SETTLE_FINE_BAND = 0.0005
DIP_START_S = 150e-6
DIP_RETURN_S = 180e-6
OPERATING_POINT = ("op_vref", "op_dvbe", "op_celsius")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def line():
    supply, (vref, dvbe, celsius) = read_wrdata(folder() / "line.data", 3)
    if supply.min() > SUPPLY_LOW + 1e-9 or supply.max() < SUPPLY_HIGH - 1e-9:
        raise MeasureError(f"line: the sweep covers {supply.min()} to {supply.max()} V, not {SUPPLY_LOW} to {SUPPLY_HIGH} V")

    # A dead or half-started core also gives a flat VREF, so both ends must be the wanted state
    for end in (SUPPLY_LOW, SUPPLY_HIGH):
        index = int(np.argmin(np.abs(supply - end)))
        point = {"op_vref": vref[index], "op_dvbe": dvbe[index], "op_celsius": celsius[index]}
        check_wanted_level(point, f"line at {supply[index]:.3g} V")

    keep = (supply >= SUPPLY_LOW - 1e-9) & (supply <= SUPPLY_HIGH + 1e-9)
    change = float(vref[keep].max() - vref[keep].min())
    print(f"vref_change_mv = {change * 1e3:.6g}")
    print(f"psrr_db = {rejection_db(SUPPLY_HIGH - SUPPLY_LOW, change):.6g}")


def loop():
    frequency, (real, imaginary) = read_wrdata(folder() / "loop.data", 2)
    margins = loop_margins(frequency, real, imaginary)
    print(f"dc_loop_gain_db = {20 * np.log10(abs(complex(real[0], imaginary[0]))):.6g}")
    print(f"unity_khz = {margins.unity[0][0] / 1e3:.6g}")
    print(f"unity_crossings = {len(margins.unity)}")
    print(f"pm_deg = {margins.phase_margin:.6g}")
    print(f"phase_crossings = {len(margins.phase)}")
    if margins.phase:
        frequency_at = min(margins.phase, key=lambda crossing: crossing[1])[0]
        print(f"phase_crossover_khz = {frequency_at / 1e3:.6g}")
    else:
        # The phase never reaches -180 degrees, so the near miss stands in for the gain margin
        print(f"near_miss_khz = {margins.near_miss[0] / 1e3:.6g}")
        print(f"near_miss_db = {margins.near_miss[1]:.6g}")
    print(f"gain_margin_db = {margins.gain_margin:.6g}")


def settling(record, start=0.0):
    """Prints the operating point and the settling of a start-up record, returns the record."""
    point = read_operating_point(folder() / "operating.data", OPERATING_POINT)
    time, (vref,) = read_wrdata(folder() / record, 1)
    after = time >= start
    print(f"vref_op = {point['op_vref']:.6g}")
    print(f"dvbe_op_error_pct = {core_difference_error(point['op_dvbe'], point['op_celsius']) * 100:.4g}")
    print(f"vref_final = {vref[-1]:.6g}")
    settle = startup_settling(time[after], vref[after], point, SETTLE_BAND, start=start)
    return point, time, vref, settle


def startup():
    point, time, vref, settle = settling("startup.data")
    print(f"settle_us = {settle * 1e6:.6g}")

    # The correction's dV/Rb loop can still move VREF by a few mV inside the 1 % band
    print(f"settle_fine_us = {startup_settling(time, vref, point, SETTLE_FINE_BAND) * 1e6:.6g}")
    print(f"vref_peak_v = {vref.max():.6g}")
    print(f"overshoot_mv = {(vref.max() - point['op_vref']) * 1e3:.4g}")


def startup_pg():
    print(f"settle_us = {settling('startup.data')[3] * 1e6:.6g}")


def dip():
    point, time, vref, settle = settling("dip.data", start=DIP_RETURN_S)
    print(f"recover_us = {settle * 1e6:.6g}")
    print(f"vref_peak_v = {vref[time >= DIP_START_S].max():.6g}")


# ---------------------------------------------------------------------------
# Datasheet benches
# ---------------------------------------------------------------------------

NOISE_CODES = ("1111", "1000")
NOISE_SPOTS = (("10hz", 10.0), ("1khz", 1e3))
NOISE_BANDS = (("0p1_10hz", 0.1, 10.0), ("10hz_100khz", 10.0, 1e5))
NOISE_TOTAL_ERROR = 0.01
NOISE_NEGATIVE_LIMIT = 1e-3


def check_solver(log):
    """Fails unless the ngspice log shows the Sparse solver, since KLU can't run .noise."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such run log")
    text = log.read_text(errors="replace")
    if "Using KLU" in text or "Using SPARSE" not in text:
        raise MeasureError(f"{log}: the Sparse solver was not used")


def noise():
    check_solver(folder() / "run.log")
    figures = {}
    for code in NOISE_CODES:
        point = read_operating_point(folder() / f"operating_{code}.data", OPERATING_POINT + ("op_lower_steps",))
        check_wanted_state(point, f"noise at code {code}")
        frequency, (power,) = read_wrdata(folder() / f"noise_{code}.data", 1)
        total, negative, poly = noise_shares(read_named_row(folder() / f"totals_{code}.data"))

        # ngspice's own integral over the whole record must agree with ours
        whole = band_power(frequency, power, frequency[0], frequency[-1])
        if abs(whole / total - 1) > NOISE_TOTAL_ERROR:
            raise MeasureError(f"noise at code {code}: the spectrum integrates to {whole:.4g} V^2, ngspice gives {total:.4g} V^2")
        if poly <= 0:
            raise MeasureError(f"noise at code {code}: the poly resistors make no noise")
        if code == NOISE_CODES[0] and -negative > NOISE_NEGATIVE_LIMIT:
            raise MeasureError(f"noise at code {code}: {-negative:.3%} of the total is negative noise, "
                               f"more than {NOISE_NEGATIVE_LIMIT:.1%}")

        prefix = "" if code == NOISE_CODES[0] else f"code{code}_"
        for name, at in NOISE_SPOTS:
            figures[f"{prefix}density_{name}_nv"] = spectral_density(frequency, power, at) * 1e9
        for name, low, high in NOISE_BANDS:
            figures[f"{prefix}rms_{name}_uv"] = band_rms(frequency, power, low, high) * 1e6
        figures[f"{prefix}lower_steps"] = point["op_lower_steps"]
        figures[f"{prefix}poly_share_pct"] = poly * 100
        figures[f"{prefix}negative_share_ppm"] = negative * 1e6
        if code == NOISE_CODES[0]:
            for group, share in block_shares(read_named_row(folder() / f"totals_{code}.data")).items():
                figures[f"share_{group}_pct"] = share * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Code 1111 must stay above code 1000, or it is no bound
    prefix = f"code{NOISE_CODES[1]}_"
    for name in [name for name in figures if name.startswith(("density_", "rms_"))]:
        if figures[name] < figures[prefix + name]:
            raise MeasureError(f"noise: code {NOISE_CODES[0]} gives {name} = {figures[name]:.4g}, below "
                               f"{figures[prefix + name]:.4g} at code {NOISE_CODES[1]}, so it bounds nothing")


LINE_STEP_V = 0.5
LINE_TOP_V = 5.5
LINE_EDGES = (("rise", 150e-6, LINE_STEP_V), ("fall", 300e-6, 0.0))
LINE_EDGE_S = 1e-6
LINE_WINDOW_S = 20e-6
LINE_SPREAD_V = 0.1e-3
LINE_SUPPLY_TOLERANCE_V = 5e-3
LINE_MATCH_V = 0.5e-3
LINE_SETTLE_BAND = 1e-3


def run_supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("the supply of the run, SIGNOFF_VDD, is not set") from None


def line_step():
    low = min(run_supply(), LINE_TOP_V - LINE_STEP_V)
    point = read_operating_point(folder() / "operating.data", OPERATING_POINT)
    check_wanted_state(point, "line step")
    time, (vref, supply) = read_wrdata(folder() / "line_step.data", 2)
    if time[-1] < LINE_EDGES[-1][1] + 2 * LINE_WINDOW_S:
        raise MeasureError(f"line step: the record ends at {time[-1] * 1e6:.4g} us")

    # The supply record must show the edges where they are expected
    level = low
    for name, edge, above in LINE_EDGES:
        after = low + above
        for at, expected in ((edge - LINE_EDGE_S, level), (edge + 2 * LINE_EDGE_S, after)):
            found = float(np.interp(at, time, supply))
            if abs(found - expected) > LINE_SUPPLY_TOLERANCE_V:
                raise MeasureError(f"line step: the supply is {found:.4g} V at {at * 1e6:.4g} us, expected {expected} V")
        level = after

    # Each edge starts from a settled VREF, and the first from the operating point at 3.0 V
    ends = [edge for _, edge, _ in LINE_EDGES[1:]] + [time[-1]]
    for (name, edge, _), end in zip(LINE_EDGES, ends):
        before = settled_level(time, vref, edge - LINE_WINDOW_S, edge, LINE_SPREAD_V)
        if name == LINE_EDGES[0][0] and abs(before - point["op_vref"]) > LINE_MATCH_V:
            raise MeasureError(f"line step: VREF is {before:.6g} V before the first edge, "
                               f"the operating point at {low:g} V gives {point['op_vref']:.6g} V")
        after = settled_level(time, vref, end - LINE_WINDOW_S, end, LINE_SPREAD_V)
        up, down = peak_deviation(time, vref, edge, end, before)
        keep = (time >= edge) & (time <= end)
        settle = settle_time(time[keep], vref[keep], after, LINE_SETTLE_BAND, start=edge)
        print(f"{name}_up_mv = {up * 1e3:.4g}")
        print(f"{name}_down_mv = {down * 1e3:.4g}")
        print(f"{name}_settle_us = {settle * 1e6:.4g}")
    print(f"supply_low_v = {low:.4g}")
    if abs(after - point["op_vref"]) > LINE_MATCH_V:
        raise MeasureError(f"line step: VREF ends at {after:.6g} V, the operating point gives {point['op_vref']:.6g} V")


LOAD_A = 10e-6
LOAD_ZERO_A = 1e-12


def load():
    ends = {}
    for name in ("drawn", "pushed"):
        current, (vref, dvbe, celsius) = read_wrdata(folder() / f"load_{name}.data", 3)
        if abs(current[0]) > LOAD_ZERO_A or abs(abs(current[-1]) - LOAD_A) > LOAD_ZERO_A:
            raise MeasureError(f"load: the {name} sweep runs from {current[0]:.3g} to {current[-1]:.3g} A, "
                               f"not from 0 to {LOAD_A:.3g} A")

        # A dead core holds its level under load as well, so each end must be the wanted state
        for index in (0, -1):
            point = {"op_vref": vref[index], "op_dvbe": dvbe[index], "op_celsius": celsius[index]}
            check_wanted_level(point, f"load at {current[index] * 1e6:+.3g} uA")
        ends[name] = (current, vref)

    unloaded = ends["drawn"][1][0]
    drawn = ends["drawn"][1][-1]
    pushed = ends["pushed"][1][-1]
    current = np.concatenate([ends["pushed"][0][::-1], ends["drawn"][0][1:]])
    vref = np.concatenate([ends["pushed"][1][::-1], ends["drawn"][1][1:]])
    slopes = np.diff(vref) / np.diff(current)
    print(f"vref_unloaded_v = {unloaded:.7g}")
    print(f"vref_drawn_v = {drawn:.7g}")
    print(f"vref_pushed_v = {pushed:.7g}")
    print(f"regulation_mv_ua = {(pushed - drawn) / (2 * LOAD_A) * 1e-3:.4g}")
    print(f"slope_max_mv_ua = {np.abs(slopes).max() * 1e-3:.4g}")


PIN_LOW_SHARE = 0.3
PIN_HIGH_SHARE = 0.7
PIN_STEP_MIN_V = 5e-3


def trim_pin():
    vdd = run_supply()
    pin_v, (vref, pin, supply_current, pin_current, dvbe, celsius) = read_wrdata(folder() / "trim_pin.data", 6)
    share = pin_v / vdd
    if share[0] > 1e-9 or share[-1] < 1 - 1e-6:
        raise MeasureError(f"trim pin: the sweep covers {share[0]:.3g} to {share[-1]:.3g} of the supply, not 0 to 1")
    for index in (0, -1):
        point = {"op_vref": vref[index], "op_dvbe": dvbe[index], "op_celsius": celsius[index]}
        check_wanted_level(point, f"trim pin at {share[index]:.3g} of the supply")

    # The pin sets one bit, so VREF must take two levels, the higher with the pin high
    low, high = vref[0], vref[-1]
    if high - low < PIN_STEP_MIN_V:
        raise MeasureError(f"trim pin: VREF moves by {(high - low) * 1e3:.4g} mV from pin low to pin high")
    crossing = int(np.nonzero(vref >= (low + high) / 2)[0][0])
    threshold = float(np.interp((low + high) / 2, vref[crossing - 1:crossing + 1], share[crossing - 1:crossing + 1]))
    print(f"step_mv = {(high - low) * 1e3:.4g}")
    print(f"threshold_share = {threshold:.4g}")
    print(f"threshold_v = {threshold * vdd:.4g}")
    print(f"low_level_error_mv = {abs(np.interp(PIN_LOW_SHARE, share, vref) - low) * 1e3:.4g}")
    print(f"high_level_error_mv = {abs(np.interp(PIN_HIGH_SHARE, share, vref) - high) * 1e3:.4g}")
    print(f"idd_low_ua = {supply_current[0] * 1e6:.4g}")
    print(f"idd_high_ua = {supply_current[-1] * 1e6:.4g}")
    peak = int(np.argmax(supply_current))
    print(f"idd_peak_ua = {supply_current[peak] * 1e6:.4g}")
    print(f"idd_peak_share = {share[peak]:.4g}")
    print(f"pulldown_na = {pin_current[-1] * 1e9:.4g}")
    print(f"pin_current_max_na = {np.abs(pin_current).max() * 1e9:.4g}")


# Strips of each chain in circuit at code 1000
R0_STRIPS, R1_UNIT_STRIPS, R1_STEP_STRIPS, RB_STRIPS, RF_STRIPS = 4, 15, 8, 14, 43
DIVIDER_TOP_STRIPS, DIVIDER_BOTTOM_STRIPS = 1, 16
COEFFICIENT = 1e-3


def terms():
    celsius, columns = read_wrdata(folder() / "terms.data", 12)
    vref, fb, a1, vb, b1, ref, s4, s3, s0, cf, cx, ce = columns
    for index in range(len(celsius)):
        point = {"op_vref": vref[index], "op_dvbe": a1[index] - b1[index], "op_celsius": celsius[index]}
        check_wanted_level(point, f"terms at {celsius[index]:.4g} C")

    # Chains as (top, bottom, strips). R1 runs from REF to S0 through the open
    # 8-step segment, and the closed switches hold S3 near S0.
    chains = {"r0": (vb, b1, R0_STRIPS), "r1": (ref, s0, None), "rb": (cx, ce, RB_STRIPS), "rf": (cf, 0.0 * cf, RF_STRIPS),
              "top": (vref, fb, DIVIDER_TOP_STRIPS), "bottom": (fb, 0.0 * fb, DIVIDER_BOTTOM_STRIPS)}
    gain = vref / ref
    r1_drop = ref - s0
    correction = (cx - ce) / (vb - b1) * R0_STRIPS / RB_STRIPS
    kelvin = celsius + 273.15

    # VREF moved by a relative change of each chain, to first order
    def shift(relative):
        at_ref = (r1_drop * relative["r1"] - r1_drop / (1 + correction) * relative["r0"]
                  - r1_drop * correction / (1 + correction) * (relative["rb"] - BOLTZMANN_OVER_CHARGE * kelvin / (cx - ce) * relative["rf"]))
        return gain * at_ref + ref * (gain - 1) * (relative["top"] - relative["bottom"])

    # Across each strip the change is the coefficient times its own voltage, so
    # a chain changes by the sum of the squared strip voltages over its own
    relative = {name: COEFFICIENT * (top - bottom) / strips for name, (top, bottom, strips) in chains.items() if strips}
    relative["r1"] = COEFFICIENT * ((ref - s4) ** 2 / R1_UNIT_STRIPS + (s4 - s3) ** 2 / R1_STEP_STRIPS) / r1_drop
    across = shift(relative)
    body = shift({name: COEFFICIENT * (top + bottom) / 2 for name, (top, bottom, _) in chains.items()})
    print(f"across_uv = {np.abs(across).max() * 1e6:.4g}")
    print(f"across_span_uv = {np.ptp(across) * 1e6:.4g}")
    print(f"body_uv = {np.abs(body).max() * 1e6:.4g}")
    print(f"body_span_uv = {np.ptp(body) * 1e6:.4g}")
    print(f"r1_per_ppm_uv = {np.abs(gain * r1_drop).max():.4g}")
    print(f"emitter_max_v = {max(a1.max(), vb.max()):.4g}")


FIGURES = {"line": line, "loop": loop, "startup": startup, "startup_pg": startup_pg, "dip": dip,
           "noise": noise, "line_step": line_step,
           "load": load, "trim_pin": trim_pin, "terms": terms}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise SystemExit(f"usage: python3 -m qc.post {{{','.join(FIGURES)}}}")
    try:
        FIGURES[argv[1]]()
    except MeasureError as error:
        raise SystemExit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
