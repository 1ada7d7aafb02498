# ---------------------------------------------------------------------------
# test_model.py: fits of the behavioural model
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from qc import model
from qc.measure import MeasureError

CELSIUS = np.arange(-40.0, 125.1, 5.0)


# ---------------------------------------------------------------------------
# Output VBE
# ---------------------------------------------------------------------------

def test_vbe_fit_recovers_known_parameters():
    vbe = model.vbe_curve(CELSIUS, 1.1048, 0.6875, 5.06)
    values, residual = model.fit_vbe(CELSIUS, vbe)
    assert values["vg"] == pytest.approx(1.1048, abs=1e-9)
    assert values["vbe0"] == pytest.approx(0.6875, abs=1e-9)
    assert values["eta"] == pytest.approx(5.06, abs=1e-6)
    assert residual < 1e-9


def test_vbe_fit_tells_eta_apart_from_a_line():
    # Same VG and VBE0, eta halved: the fit must not return the first eta
    values, _ = model.fit_vbe(CELSIUS, model.vbe_curve(CELSIUS, 1.1048, 0.6875, 2.53))
    assert values["eta"] == pytest.approx(2.53, abs=1e-6)


def test_vbe_fit_reports_its_residual():
    vbe = model.vbe_curve(CELSIUS, 1.17, 0.65, 4.0) + 1e-4 * np.sin(CELSIUS / 20.0)
    _, residual = model.fit_vbe(CELSIUS, vbe)
    assert 1e-5 < residual < 2e-4


# ---------------------------------------------------------------------------
# Core difference
# ---------------------------------------------------------------------------

def test_core_difference_fit_recovers_the_polynomial():
    ideal = 2 * model.thermal_voltage(CELSIUS) * math.log(8)
    dt = CELSIUS - 27.0
    known = (0.008, 5.7e-5, -2.6e-7, 1.3e-9)
    difference = ideal * (1 + known[0] + known[1] * dt + known[2] * dt ** 2 + known[3] * dt ** 3)
    values, residual = model.fit_core_difference(CELSIUS, difference)
    for order, value in enumerate(known):
        assert values[f"e{order}"] == pytest.approx(value, rel=1e-6)
    assert residual < 1e-12


def test_core_difference_of_an_ideal_core_is_zero_error():
    values, _ = model.fit_core_difference(CELSIUS, 2 * model.thermal_voltage(CELSIUS) * math.log(8))
    assert all(abs(value) < 1e-12 for value in values.values())


def test_core_difference_at_half_gain_is_caught():
    values, _ = model.fit_core_difference(CELSIUS, model.thermal_voltage(CELSIUS) * math.log(8))
    assert values["e0"] == pytest.approx(-0.5, abs=1e-9)


# ---------------------------------------------------------------------------
# Lines, tables, R0
# ---------------------------------------------------------------------------

def test_line_fit_gives_value_at_27_and_slope_in_both_signs():
    for slope in (2e-8, -2e-8):
        value, fitted, residual = model.fit_line(CELSIUS, 3e-6 + slope * (CELSIUS - 27.0))
        assert value == pytest.approx(3e-6, rel=1e-9)
        assert fitted == pytest.approx(slope, rel=1e-9)
        assert residual < 1e-15


def test_line_fit_against_supply_at_its_own_point():
    supplies = np.array([3.0, 3.3, 5.5])
    value, slope, _ = model.fit_line(supplies, 1.2314 - 2e-5 * (supplies - 3.3), at=3.3, least=3)
    assert value == pytest.approx(1.2314, abs=1e-12)
    assert slope == pytest.approx(-2e-5, rel=1e-9)


def test_table_takes_the_record_at_its_points_and_interpolates_between():
    values = 4.4168 - 1e-5 * (CELSIUS + 40.0) + 1e-8 * (CELSIUS + 40.0) ** 2
    table = model.tabulate(CELSIUS, values)
    assert len(table) == 12
    assert table[0] == pytest.approx(values[0])
    assert table[-1] == pytest.approx(values[-1])
    assert np.max(np.abs(model.interpolate_table(CELSIUS, table) - values)) < 1e-6


def test_table_needs_every_point():
    with pytest.raises(MeasureError, match="no point at -25"):
        model.tabulate(CELSIUS[CELSIUS != -25.0], np.ones(len(CELSIUS) - 1))


def test_quadratic_fit_of_r0():
    dt = CELSIUS - 27.0
    value, first, second, residual = model.fit_quadratic(CELSIUS, 42935.0 * (1 + 4.97e-4 * dt + 1.2e-6 * dt ** 2))
    assert value == pytest.approx(42935.0, rel=1e-9)
    assert first == pytest.approx(4.97e-4, rel=1e-6)
    assert second == pytest.approx(1.2e-6, rel=1e-6)
    assert residual < 1e-12


# ---------------------------------------------------------------------------
# Closed switch
# ---------------------------------------------------------------------------

def test_switch_fit_recovers_known_parameters():
    celsius = np.tile(CELSIUS, 3)
    vdd = np.repeat([3.0, 3.3, 5.5], len(CELSIUS))
    known = (3.5e-3, 1.2, 1.3, -1.5e-3)
    resistance = model.switch_resistance(celsius, vdd, *known)
    values, residual = model.fit_switch(celsius, vdd, resistance)
    assert values["switch_beta"] == pytest.approx(known[0], rel=1e-4)
    assert values["switch_exponent"] == pytest.approx(known[1], rel=1e-4)
    assert values["switch_threshold"] == pytest.approx(known[2], rel=1e-4)
    assert values["switch_threshold_slope"] == pytest.approx(known[3], rel=1e-3)
    assert residual < 1e-6


def test_switch_fit_needs_two_supplies():
    with pytest.raises(MeasureError, match="two supplies"):
        model.fit_switch(CELSIUS, np.full(len(CELSIUS), 3.3), np.full(len(CELSIUS), 80.0))


def test_switch_fit_refuses_a_negative_resistance():
    celsius = np.tile(CELSIUS, 2)
    vdd = np.repeat([3.0, 5.5], len(CELSIUS))
    resistance = np.full(len(celsius), 80.0)
    resistance[4] = -80.0
    with pytest.raises(MeasureError, match="positive"):
        model.fit_switch(celsius, vdd, resistance)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fit", [model.fit_vbe, model.fit_core_difference, model.fit_line, model.fit_quadratic])
def test_fits_refuse_short_or_broken_records(fit):
    with pytest.raises(MeasureError):
        fit(CELSIUS[:4], np.ones(4))
    broken = np.ones(len(CELSIUS))
    broken[7] = math.nan
    with pytest.raises(MeasureError):
        fit(CELSIUS, broken)
    with pytest.raises(MeasureError):
        fit(CELSIUS, np.ones(len(CELSIUS) - 1))


def write_sweep(path, celsius, vectors):
    path.write_text("".join(" ".join(f"{t:g} {v[i]:.9g}" for v in vectors) + "\n" for i, t in enumerate(celsius)))


def test_sweep_record_is_read_with_every_point(tmp_path):
    record = tmp_path / "sweep.data"
    write_sweep(record, CELSIUS, [np.linspace(0.8, 0.5, len(CELSIUS)), np.full(len(CELSIUS), 1.23)])
    celsius, (s0, ref) = model.read_sweep(record, 2)
    assert np.allclose(celsius, CELSIUS)
    assert s0[0] == pytest.approx(0.8)
    assert ref[-1] == pytest.approx(1.23)


def test_sweep_record_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        model.read_sweep(tmp_path / "absent.data", 1)
    short = tmp_path / "short.data"
    write_sweep(short, CELSIUS[:-3], [np.ones(len(CELSIUS) - 3)])
    with pytest.raises(MeasureError, match="points"):
        model.read_sweep(short, 1)
    garbled = tmp_path / "garbled.data"
    write_sweep(garbled, CELSIUS, [np.ones(len(CELSIUS))])
    garbled.write_text(garbled.read_text().replace("1\n", "one\n", 1))
    with pytest.raises(MeasureError, match="not a number"):
        model.read_sweep(garbled, 1)


def test_point_record(tmp_path):
    record = tmp_path / "point.data"
    record.write_text(" 0.000000e+00  1.231625e+00\n")
    assert model.read_point(record) == pytest.approx(1.231625)
    record.write_text(" 0.000000e+00  nan\n")
    with pytest.raises(MeasureError):
        model.read_point(record)
    record.write_text(" 0 1.2 0 1.3\n")
    with pytest.raises(MeasureError, match="one point"):
        model.read_point(record)
    with pytest.raises(MeasureError, match="no such record"):
        model.read_point(tmp_path / "absent.data")


def test_parameter_card_refuses_a_value_that_is_not_finite():
    card = model.parameter_card({"vg": 1.1048, "eta": 5.06})
    assert card.splitlines()[0] == ".model quellcurve_model quellcurve"
    assert "+ vg" in card
    with pytest.raises(MeasureError, match="eta"):
        model.parameter_card({"vg": 1.1048, "eta": math.inf})


def test_sweep_command_covers_the_sweep_of_the_records():
    command = model.sweep_command("core.data", ["v(S0)", "v(A1)"])
    assert command.splitlines() == ["dc temp -40 125 5", "wrdata core.data v(S0) v(A1)"]


# ---------------------------------------------------------------------------
# Curvature correction
# ---------------------------------------------------------------------------

def test_correction_fit_recovers_vt_times_a_cubic():
    known = (0.1645, 1.80e-3, -7.8e-8, 4.2e-9)
    values, residual = model.fit_correction(CELSIUS, model.correction_curve(CELSIUS, *known))
    for order, value in enumerate(known):
        assert values[f"c{order}"] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert residual < 1e-12


def test_correction_at_half_strength_is_caught():
    full, _ = model.fit_correction(CELSIUS, model.correction_curve(CELSIUS, 0.1645, 1.8e-3, 0.0, 0.0))
    half, _ = model.fit_correction(CELSIUS, model.correction_curve(CELSIUS, 0.08225, 0.9e-3, 0.0, 0.0))
    assert half["c0"] == pytest.approx(full["c0"] / 2, rel=1e-9)
    assert half["c1"] == pytest.approx(full["c1"] / 2, rel=1e-9)


def test_correction_curve_is_vt_times_c0_at_27():
    assert model.correction_curve([27.0], 0.1645, 1.0, 1.0, 1.0)[0] == pytest.approx(
        0.1645 * model.thermal_voltage(27.0), rel=1e-12)


# ---------------------------------------------------------------------------
# Card and the model's equations
# ---------------------------------------------------------------------------

def plain_card(**changes):
    """A card with round values: no correction, ideal switches, G of 17/16."""
    card = {name: 0.0 for name in model.CARD_NAMES}
    card.update({"tnom": 27.0, "vdd_nominal": 3.3, "vg": 1.1, "vbe0": 0.69, "eta": 4.8, "k0": 1.0,
                 "buffer_gain": 17 / 16, "rb_ratio": 3.5, "r0": 43e3, "switch_beta": 1e3,
                 "switch_exponent": 1.0, "switch_threshold": 1.0})
    card.update({f"fixed_{index}": 4.0 for index in range(len(model.TABLE_CELSIUS))})
    card.update({f"step_{index}": 0.07 for index in range(len(model.TABLE_CELSIUS))})
    card.update(changes)
    return card


def difference_at(celsius):
    return 2 * model.thermal_voltage(celsius) * math.log(8)


def test_model_vref_of_the_plain_card_by_hand():
    # code 1000 opens the 8-step segment, and the closed switches are ~0
    expected = 17 / 16 * (0.69 + (4.0 + 8 * 0.07) * difference_at(27.0))
    assert model.model_vref(plain_card(), [27.0])[0] == pytest.approx(expected, abs=1e-8)


def moved_by_hand(ptat, correction, typical):
    """VREF change of the plain card for a PTAT and a correction term, with QO's VBE and its pass through dV."""
    vt = model.thermal_voltage(27.0)
    correction = correction + vt * math.log((ptat + correction) / typical) / 3.5
    vbe = vt * math.log((ptat + correction) / typical)
    return 17 / 16 * (vbe + 4.56 * (ptat + correction - typical))


def test_model_offsets_and_array_reach_vref_with_their_gains():
    card = plain_card()
    typical = model.model_vref(card, [27.0])[0]
    assert model.model_vref(card, [27.0], buffer_offset=1e-3)[0] - typical == pytest.approx(17 / 16 * 1e-3, rel=1e-9)
    assert model.model_vref(card, [27.0], array=-1e-3)[0] - typical == pytest.approx(-17 / 16 * 1e-3, rel=1e-9)
    # an op-amp offset goes through R1/R0 and moves QO's current with it
    vos = 0.5e-3
    expected = moved_by_hand(difference_at(27.0) + vos, 0.0, difference_at(27.0))
    assert expected == pytest.approx(17 / 16 * 4.56 * vos, rel=0.15)
    assert model.model_vref(card, [27.0], core_offset=vos)[0] - typical == pytest.approx(expected, rel=1e-6)
    assert model.model_vref(card, [27.0], core_offset=-vos)[0] - typical < 0


def test_model_correction_error_reaches_vref_through_r1_over_rb():
    card = plain_card()
    typical = model.model_vref(card, [27.0])[0]
    moved = model.model_vref(card, [27.0], correction=1e-3)[0] - typical
    assert moved == pytest.approx(moved_by_hand(difference_at(27.0), 1e-3 / 3.5, difference_at(27.0)), rel=1e-6)
    assert moved == pytest.approx(17 / 16 * 4.56 / 3.5 * 1e-3, rel=0.15)


def test_model_code_step_is_one_step_of_r1():
    card = plain_card(c0=0.16)
    step = model.model_vref(card, [27.0], code=9)[0] - model.model_vref(card, [27.0], code=8)[0]
    current = difference_at(27.0) + model.correction_curve([27.0], 0.16, 0, 0, 0)[0]
    assert step == pytest.approx(17 / 16 * 0.07 * current, rel=1e-4)


def test_model_supply_slope_is_signed():
    card = plain_card(supply_slope=-2e-5)
    moved = model.model_vref(card, [27.0], vdd=5.5)[0] - model.model_vref(card, [27.0])[0]
    assert moved == pytest.approx(-4.4e-5, abs=1e-8)


def test_model_refuses_an_unknown_error():
    with pytest.raises(MeasureError, match="no error offset"):
        model.model_vref(plain_card(), [27.0], offset=1e-3)


def test_card_reads_back_and_refuses_garbled_or_missing_input(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text("* card of a test\n" + model.parameter_card(plain_card()))
    assert model.read_card(path)["buffer_gain"] == pytest.approx(17 / 16)
    with pytest.raises(MeasureError, match="no such parameter card"):
        model.read_card(tmp_path / "absent.spice")
    path.write_text(model.parameter_card(plain_card()).replace("+ eta", "+ eta garbled"))
    with pytest.raises(MeasureError, match="can't read"):
        model.read_card(path)
    path.write_text(model.parameter_card(plain_card()).replace("= 3.5", "= nan"))
    with pytest.raises(MeasureError, match="rb_ratio"):
        model.read_card(path)
    short = plain_card()
    del short["c3"]
    path.write_text(model.parameter_card(short))
    with pytest.raises(MeasureError, match="no c3"):
        model.read_card(path)
    path.write_text("+ vg = 1.1\n")
    with pytest.raises(MeasureError, match=".model"):
        model.read_card(path)
