# ---------------------------------------------------------------------------
# test_statistics.py: model mismatch draws and trimmed-TC statistics
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from qc import statistics
from qc.mc import KELVIN
from qc.measure import BOLTZMANN_OVER_CHARGE, MeasureError
from qc.trim import CODES, TARGET_V

POINTS = statistics.POINTS


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def offsets(rows):
    rows = np.asarray(rows, dtype=float)
    return {f"offset_{point}_mv": rows[:, index] for index, point in enumerate(POINTS)}


def ratios(**stems):
    count = len(next(iter(stems.values())))
    table = {}
    for stem in ("ref", "a0", "a1", "b0"):
        rows = np.asarray(stems.get(stem, np.zeros((count, 3))), dtype=float)
        table.update({f"{stem}_{point}_pct": rows[:, index] for index, point in enumerate(POINTS)})
    return table


def array(rows, pair=None):
    rows = np.asarray(rows, dtype=float)
    pair = np.zeros_like(rows) if pair is None else np.asarray(pair, dtype=float)
    table = {f"core_{point}_v": rows[:, index] for index, point in enumerate(POINTS)}
    table.update({f"dv_{point}_mv": pair[:, index] for index, point in enumerate(POINTS)})
    return table


ZEROS = np.zeros((3, 3))
SPREAD = np.array([[1.0] * 3, [0.0] * 3, [-1.0] * 3])


def returns(share=0.0, **nodes):
    count = len(next(iter(nodes.values()))) if nodes else 3
    table = {}
    for node in ("a1", "b1", "s0"):
        rows = share + np.asarray(nodes.get(node, np.zeros((count, 3))), dtype=float)
        table.update({f"ret_{node}_{point}_pct": rows[:, index] for index, point in enumerate(POINTS)})
    return table


def terms(**changes):
    parts = {"opamp": offsets(ZEROS), "buffer": offsets(ZEROS), "ratios": ratios(ref=ZEROS), "array": array(ZEROS)}
    parts.update(changes)
    return statistics.mismatch_terms(parts["opamp"], parts["buffer"], parts["ratios"], parts["array"])


# ---------------------------------------------------------------------------
# Records to terms
# ---------------------------------------------------------------------------

def test_gain_error_of_each_source_has_its_sign_and_size():
    stack = 0.01 / (2 * math.log(8))
    assert terms(ratios=ratios(ref=SPREAD))["gain"][0] == pytest.approx([0.01] * 3)
    assert terms(ratios=ratios(a0=SPREAD))["gain"][0] == pytest.approx([stack] * 3)
    assert terms(ratios=ratios(a1=SPREAD))["gain"][0] == pytest.approx([stack] * 3)
    assert terms(ratios=ratios(b0=SPREAD))["gain"][0] == pytest.approx([-stack] * 3)


def test_offsets_in_volts_less_their_mean_with_value_and_slope():
    celsius = statistics.TEMPERATURES
    line = 1.0 + 0.01 * (celsius - 27.0)
    result = terms(opamp=offsets([line + 0.5, line - 0.5, line]))
    assert result["core_offset"][0] == pytest.approx([0.5e-3] * 3)
    value, slope, residual = statistics.temperature_lines(result["core_offset"] + 1e-5 * (celsius - 27.0))
    assert value == pytest.approx([0.5e-3, -0.5e-3, 0.0], abs=1e-15)
    assert slope == pytest.approx([1e-5] * 3)
    assert np.allclose(residual, 0, atol=1e-15)


def test_share_left_by_the_line():
    straight = np.outer([1.0, -1.0, 0.5, -0.5], statistics.TEMPERATURES - 27.0) * 1e-6
    # the one shape of three points that no line holds
    bow = np.cross(np.ones(3), statistics.TEMPERATURES - 27.0)
    bent = straight + np.outer([1.0, -1.0, 1.0, -1.0], bow / np.linalg.norm(bow)) * 1e-6
    figures, _ = statistics.group_statistics({term: straight for term in statistics.TERMS})
    assert figures["gain"]["left_share"] == pytest.approx(0, abs=1e-9)
    figures, _ = statistics.group_statistics({term: bent for term in statistics.TERMS})
    assert figures["gain"]["left_rms"] == pytest.approx(1e-6 / math.sqrt(3), rel=1e-9)
    assert 0 < figures["gain"]["left_share"] < 1


def test_pair_error_is_taken_across_rb_in_volts():
    result = terms(array=array(ZEROS, pair=SPREAD * 0.2))
    assert result["pair"][0] == pytest.approx([0.2e-3] * 3)
    assert result["pair"][2] == pytest.approx([-0.2e-3] * 3)
    assert result["array"] == pytest.approx(np.zeros((3, 3)), abs=1e-15)


def test_missing_or_garbled_records_fail():
    broken = offsets(ZEROS)
    del broken["offset_125_mv"]
    with pytest.raises(MeasureError, match="no figure offset_125_mv"):
        terms(opamp=broken)
    garbled = array(ZEROS)
    garbled["core_27_v"] = np.array([0.0, np.nan, 0.0])
    with pytest.raises(MeasureError, match="not finite"):
        terms(array=garbled)
    short = offsets(ZEROS)
    short["offset_m40_mv"] = np.zeros(2)
    with pytest.raises(MeasureError, match="sample count"):
        terms(buffer=short)
    with pytest.raises(MeasureError, match="at least 3"):
        terms(opamp=offsets(ZEROS[:2]), buffer=offsets(ZEROS[:2]), ratios=ratios(ref=ZEROS[:2]),
              array=array(ZEROS[:2]))


# ---------------------------------------------------------------------------
# Errors of the correction
# ---------------------------------------------------------------------------

VT = BOLTZMANN_OVER_CHARGE * (statistics.TEMPERATURES + KELVIN)
DROP = np.array([2.5, 14.0, 41.6])
S0 = np.array([0.807, 0.688, 0.505])


def curvature(**stems):
    count = len(next(iter(stems.values()))) if stems else 3
    table = {}
    for stem, unit in (("offset", "mv"), ("copy", "pct"), ("feed", "pct"), ("rf_offset", "mv")):
        rows = np.asarray(stems.get(stem, np.zeros((count, 3))), dtype=float)
        table.update({f"{stem}_{point}_{unit}": rows[:, index] for index, point in enumerate(POINTS)})
    table.update({f"drop_{point}_mv": np.full(count, DROP[index]) for index, point in enumerate(POINTS)})
    table.update({f"s0_{point}_v": np.full(count, S0[index]) for index, point in enumerate(POINTS)})
    return table


def test_correction_errors_have_their_sign_and_size():
    result = statistics.correction_terms(curvature(offset=SPREAD * 0.4))["correction"]
    assert result[0] == pytest.approx([0.4e-3] * 3)
    # a copy 1 % high carries 1 % more than Rb's drop
    result = statistics.correction_terms(curvature(copy=SPREAD))["correction"]
    assert result[0] == pytest.approx(0.01e-3 * DROP)
    # QF 1 % high raises its VBE by VT/100 and lowers dV as much
    result = statistics.correction_terms(curvature(feed=SPREAD))["correction"]
    assert result[0] == pytest.approx(-0.01 * VT)
    # 5 mV on the VBE/R_F loop raises QF's current by 5 mV over V(S0)
    result = statistics.correction_terms(curvature(rf_offset=SPREAD * 5))["correction"]
    assert result[0] == pytest.approx(-VT * 5e-3 / S0)


def test_correction_errors_are_less_their_mean():
    result = statistics.correction_terms(curvature(feed=7.0 + SPREAD))["correction"]
    assert result.mean(axis=0) == pytest.approx(np.zeros(3), abs=1e-15)
    assert result[1] == pytest.approx(np.zeros(3), abs=1e-15)


def test_missing_or_garbled_correction_records_fail():
    broken = curvature()
    del broken["copy_27_pct"]
    with pytest.raises(MeasureError, match="no figure copy_27_pct"):
        statistics.correction_terms(broken)
    garbled = curvature()
    garbled["s0_125_v"] = np.array([0.5, np.nan, 0.5])
    with pytest.raises(MeasureError, match="not finite"):
        statistics.correction_terms(garbled)
    short = curvature()
    short["feed_m40_pct"] = np.zeros(2)
    with pytest.raises(MeasureError, match="sample count"):
        statistics.correction_terms(short)


# ---------------------------------------------------------------------------
# Base-current returns
# ---------------------------------------------------------------------------


def test_return_errors_have_their_sign_and_size():
    stack = 0.01 / (2 * math.log(8))
    result = statistics.return_terms(returns(a1=SPREAD))
    assert result["return_gain"][0] == pytest.approx([stack] * 3)
    assert result["return_array"] == pytest.approx(np.zeros((3, 3)), abs=1e-15)
    result = statistics.return_terms(returns(b1=SPREAD))
    assert result["return_gain"][0] == pytest.approx([-stack] * 3)
    result = statistics.return_terms(returns(s0=SPREAD))
    assert result["return_gain"] == pytest.approx(np.zeros((3, 3)), abs=1e-15)
    assert result["return_array"][0] == pytest.approx(0.01 * VT)
    assert result["return_array"][2] == pytest.approx(-0.01 * VT)


def test_return_error_at_s0_is_taken_over_the_emitter_current_of_qo():
    # 7.4 % of I returned at S0, one sample 1 % of I above it: QO carries 1.074 I
    result = statistics.return_terms(returns(share=7.4, s0=SPREAD))
    assert result["return_array"][0] == pytest.approx(0.01 * VT / 1.074)
    assert result["return_array"][0][1] == pytest.approx(0.2408e-3, rel=1e-3)


def all_terms(**changes):
    result = {term: np.zeros((4, 3)) for term in statistics.TERMS}
    result.update(changes)
    return result


def test_terms_of_one_group_are_drawn_together():
    celsius = statistics.TEMPERATURES
    samples = np.array([1.0, -1.0, 0.5, -0.5])
    sloped = np.outer(samples, 1.0 + 0.005 * (celsius - 27.0))
    level = np.outer(samples, np.ones(3))
    result = statistics.return_terms(returns(a1=sloped, s0=level))
    figures, groups = statistics.group_statistics(all_terms(**result))
    assert groups["returns"]["covariance"].shape == (4, 4)
    assert groups["returns"]["correlation"] == pytest.approx(1.0)
    assert figures["return_gain"]["sigma"] == pytest.approx(np.std(samples, ddof=1) / 100 / (2 * math.log(8)))
    assert figures["return_gain"]["left_share"] == pytest.approx(0, abs=1e-9)
    assert figures["return_array"]["sigma"] == pytest.approx(np.std(samples, ddof=1) / 100 * VT[1])
    assert figures["return_array"]["slope_sigma"] == pytest.approx(np.std(samples, ddof=1) / 100 * BOLTZMANN_OVER_CHARGE)
    assert groups["gain"]["covariance"].shape == (2, 2)
    assert groups["array"]["covariance"].shape == (4, 4)


def test_array_and_pair_correlate_through_qo():
    samples = np.array([1.0, -1.0, 0.5, -0.5])
    _, groups = statistics.group_statistics(all_terms(array=np.outer(samples, np.ones(3)) * 1e-3,
                                                      pair=-np.outer(samples, np.ones(3)) * 0.5e-3))
    assert groups["array"]["correlation"] == pytest.approx(-1.0)


def test_missing_or_garbled_return_records_fail():
    broken = returns()
    del broken["ret_b1_125_pct"]
    with pytest.raises(MeasureError, match="no figure ret_b1_125_pct"):
        statistics.return_terms(broken)
    garbled = returns()
    garbled["ret_s0_m40_pct"] = np.array([0.0, np.inf, 0.0])
    with pytest.raises(MeasureError, match="not finite"):
        statistics.return_terms(garbled)
    short = returns()
    short["ret_a1_27_pct"] = np.zeros(2)
    with pytest.raises(MeasureError, match="sample count"):
        statistics.return_terms(short)
    with pytest.raises(MeasureError, match="return_ratio"):
        statistics.return_terms({})
    missing = all_terms()
    del missing["return_array"]
    with pytest.raises(MeasureError, match="no mismatch term return_array"):
        statistics.group_statistics(missing)


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def scaled(sigmas, correlation):
    sigmas = np.diag(sigmas)
    return sigmas @ np.asarray(correlation, dtype=float) @ sigmas


PAIR = [[1.0, -0.9, 0.4, 0.0], [-0.9, 1.0, -0.3, 0.0], [0.4, -0.3, 1.0, 0.5], [0.0, 0.0, 0.5, 1.0]]
COVARIANCES = {
    "core_offset": scaled([0.49e-3, 0.48e-6], [[1.0, 0.53], [0.53, 1.0]]),
    "buffer_offset": scaled([0.72e-3, 0.67e-6], np.eye(2)),
    "gain": scaled([3.5e-3, 10.7e-6], [[1.0, -0.99], [-0.99, 1.0]]),
    "array": scaled([0.83e-3, 5.7e-6, 0.3e-3, 1e-6], PAIR),
    "correction": scaled([0.43e-3, 4e-6], [[1.0, 0.2], [0.2, 1.0]]),
    "returns": scaled([1e-3, 5e-6, 0.05e-3, 0.5e-6], PAIR),
}


def test_covariance_recovered_from_many_draws():
    draws = statistics.draw_parts(COVARIANCES, 200000, seed=7)
    for group, _ in statistics.GROUPS:
        covariance = COVARIANCES[group]
        found = np.cov(np.vstack([draws[name] for name in statistics.group_draw_names(group)]))
        assert np.allclose(found, covariance, rtol=0.05, atol=0.02 * np.sqrt(np.outer(np.diag(covariance),
                                                                                      np.diag(covariance))))
    assert abs(np.corrcoef(draws["draw_core_offset"], draws["draw_gain"])[0, 1]) < 0.01
    assert abs(np.corrcoef(draws["draw_gain"], draws["draw_return_gain"])[0, 1]) < 0.01
    assert abs(np.corrcoef(draws["draw_pair"], draws["draw_correction"])[0, 1]) < 0.01


def test_a_quiet_group_leaves_the_other_draws_of_a_seed_alone():
    first = statistics.draw_parts(COVARIANCES, 100, seed=1)
    quiet = statistics.draw_parts({**COVARIANCES, "returns": np.zeros((4, 4))}, 100, seed=1)
    for name in first:
        if not name.startswith("draw_return"):
            assert np.array_equal(first[name], quiet[name])
    assert not np.any(quiet["draw_return_array"])


def test_instance_parameters_add_each_term_to_its_own():
    draws = statistics.draw_parts(COVARIANCES, 100, seed=3)
    parameters = statistics.instance_parameters(draws)
    assert sorted(parameters) == sorted(name for parameter in statistics.PARAMETERS
                                        for name in statistics.draw_names(parameter))
    assert np.array_equal(parameters["draw_gain"], draws["draw_gain"] + draws["draw_return_gain"])
    assert np.array_equal(parameters["draw_array_slope"], draws["draw_array_slope"] + draws["draw_return_array_slope"])
    assert np.array_equal(parameters["draw_correction"], draws["draw_pair"] + draws["draw_correction"])
    assert np.array_equal(parameters["draw_core_offset"], draws["draw_core_offset"])
    del draws["draw_return_gain_slope"]
    with pytest.raises(MeasureError, match="draw_return_gain_slope"):
        statistics.instance_parameters(draws)


def test_draws_repeat_with_their_seed():
    first = statistics.draw_parts(COVARIANCES, 100, seed=1)
    again = statistics.draw_parts(COVARIANCES, 100, seed=1)
    other = statistics.draw_parts(COVARIANCES, 100, seed=2)
    assert all(np.array_equal(first[name], again[name]) for name in first)
    assert not np.array_equal(first["draw_gain"], other["draw_gain"])


def test_draws_refuse_a_bad_covariance():
    with pytest.raises(MeasureError, match="semidefinite"):
        statistics.draw_parts({**COVARIANCES, "gain": np.array([[1.0, 2.0], [2.0, 1.0]])}, 10, seed=1)
    with pytest.raises(MeasureError, match="finite"):
        statistics.draw_parts({**COVARIANCES, "correction": np.array([[np.nan, 0.0], [0.0, 1.0]])}, 10, seed=1)
    missing = dict(COVARIANCES)
    del missing["buffer_offset"]
    with pytest.raises(MeasureError, match="buffer_offset"):
        statistics.draw_parts(missing, 10, seed=1)
    with pytest.raises(MeasureError, match="4 x 4"):
        statistics.draw_parts({**COVARIANCES, "array": np.eye(2)}, 10, seed=1)
    with pytest.raises(MeasureError, match="no group"):
        statistics.group_draw_names("absent")


# ---------------------------------------------------------------------------
# Trim of recorded parts
# ---------------------------------------------------------------------------

def ladder(nearest):
    return TARGET_V + 0.008 * (np.arange(CODES) - nearest) + 0.001


def test_recorded_parts_trim_to_the_nearest_code_in_either_order():
    assert list(statistics.trim_codes([ladder(5), ladder(11)], 3.0)) == [5, 11]
    assert list(statistics.trim_codes([ladder(11), ladder(5)], 5.5)) == [11, 5]


def test_recorded_part_answers_only_at_the_trim_supply():
    part = statistics.RecordedPart(ladder(3))
    part.set_supply(5.5)
    part.set_code(3)
    with pytest.raises(MeasureError, match="recorded at 3.3 V"):
        part.vref()
    with pytest.raises(MeasureError, match="16 codes"):
        statistics.RecordedPart(ladder(3)[:15])
    with pytest.raises(MeasureError, match="not finite"):
        statistics.RecordedPart(np.where(np.arange(CODES) == 4, np.nan, ladder(3)))


def test_a_part_outside_the_window_fails():
    assert statistics.check_vref_window([1.23, 1.24], "run") is not None
    with pytest.raises(MeasureError, match="outside"):
        statistics.check_vref_window([[1.23, 1.24], [1.23, 0.05]], "run")
    with pytest.raises(MeasureError, match="outside"):
        statistics.check_vref_window([1.23, np.nan], "run")


# ---------------------------------------------------------------------------
# Trimmed-TC figures
# ---------------------------------------------------------------------------

def test_worse_of_picks_the_larger_in_both_orders():
    assert list(statistics.worse_of([24.0, 40.0], [31.0, 29.0])) == [31.0, 40.0]
    assert list(statistics.worse_of([31.0, 29.0], [24.0, 40.0])) == [31.0, 40.0]
    with pytest.raises(MeasureError, match="parts"):
        statistics.worse_of([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError, match="finite"):
        statistics.worse_of([1.0, np.inf], [1.0, 2.0])


def test_percentile_and_yield_of_a_known_set():
    stats = statistics.tc_summary(np.arange(0.0, 1001.0), limit=35)
    assert stats["p999"] == pytest.approx(999.0)
    assert stats["yield"] == pytest.approx(36 / 1001)
    assert stats["mean"] == pytest.approx(500.0)
    assert stats["max"] == 1000.0
    stats = statistics.tc_summary([30.0, 35.0, 36.0, 20.0], limit=35)
    assert stats["yield"] == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        statistics.tc_summary([30.0], limit=35)
    with pytest.raises(MeasureError):
        statistics.tc_summary([30.0, np.nan], limit=35)


# ---------------------------------------------------------------------------
# Parts record
# ---------------------------------------------------------------------------

COLUMNS = ["part", "code", "tc_3v0_ppm"]


def test_parts_record_reads_back(tmp_path):
    path = tmp_path / "parts.data"
    np.savetxt(path, [[0, 8, 24.5], [1, 7, 31.25]], header=" ".join(COLUMNS), comments="# generated\n# ")
    table = statistics.read_parts(path, COLUMNS, 2)
    assert list(table["tc_3v0_ppm"]) == [24.5, 31.25]


@pytest.mark.parametrize("text, message", [
    ("# part code tc_3v0_ppm\n0 8 24.5\n1 7 garbled\n", "not a number"),
    ("# part code tc_3v0_ppm\n0 8 24.5\n1 7\n", "2 values"),
    ("# part code\n0 8\n1 7\n", "columns"),
    ("# part code tc_3v0_ppm\n0 8 24.5\n", "1 parts"),
    ("# part code tc_3v0_ppm\n0 8 24.5\n1 7 nan\n", "not finite"),
    ("0 8 24.5\n", "before the line naming"),
])
def test_parts_record_garbled_fails(tmp_path, text, message):
    path = tmp_path / "parts.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        statistics.read_parts(path, COLUMNS, 2)


def test_parts_record_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        statistics.read_parts(tmp_path / "absent.data", COLUMNS, 2)
