# ---------------------------------------------------------------------------
# test_measure.py: box TC, rejection, settling, start-up, loop margins, readers
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from qc import post
from qc.measure import (
    MeasureError,
    box_tc_ppm,
    core_difference_v,
    LoopMargins,
    loop_margins,
    peak_deviation,
    read_operating_point,
    read_wrdata,
    rejection_db,
    settle_time,
    settled_level,
    startup_settling,
)

CASES = Path(__file__).parent / "cases"
OPERATING_POINT = ("op_vref", "op_dvbe", "op_celsius")


# ---------------------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------------------

def test_reader_splits_scale_and_vectors(tmp_path):
    record = tmp_path / "two.data"
    record.write_text(" 1.0\t2.0\t1.0\t3.0\n 2.0\t4.0\t2.0\t5.0\n")
    scale, (first, second) = read_wrdata(record, 2)
    assert list(scale) == [1.0, 2.0]
    assert list(first) == [2.0, 4.0]
    assert list(second) == [3.0, 5.0]


def test_reader_rejects_garbled_record():
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(CASES / "garbled.data", 1)


def test_reader_rejects_wrong_column_count():
    with pytest.raises(MeasureError, match="3 columns, expected 2"):
        read_wrdata(CASES / "short_row.data", 1)


def test_reader_rejects_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        read_wrdata(tmp_path / "absent.data", 1)


# ---------------------------------------------------------------------------
# Box TC
# ---------------------------------------------------------------------------

def test_box_tc_known_answer():
    temperatures = np.arange(-40, 130, 5)
    vref = 1.2 + 1e-6 * (temperatures + 40)
    # 165 uV over 165 C around a mean of 1.2000825 V
    assert box_tc_ppm(temperatures, vref) == pytest.approx(1e-6 / 1.2000825 * 1e6, rel=1e-9)


def test_box_tc_is_the_same_for_a_falling_curve():
    temperatures = np.array([-40.0, 42.5, 125.0])
    assert box_tc_ppm(temperatures, [1.2, 1.201, 1.2005]) == pytest.approx(box_tc_ppm(temperatures, [1.2005, 1.201, 1.2]))


def test_box_tc_rejects_bad_input():
    with pytest.raises(MeasureError, match="differ in length"):
        box_tc_ppm([1, 2, 3], [1.2, 1.2])
    with pytest.raises(MeasureError, match="not finite"):
        box_tc_ppm([1, 2], [1.2, math.nan])
    with pytest.raises(MeasureError, match="span no range"):
        box_tc_ppm([27, 27], [1.2, 1.21])


# ---------------------------------------------------------------------------
# Rejection
# ---------------------------------------------------------------------------

def test_rejection_known_answer():
    assert rejection_db(2.5, 2.5e-3) == pytest.approx(60.0)
    assert rejection_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)


def test_rejection_ignores_the_sign_of_either_change():
    assert rejection_db(-2.5, 2.5e-3) == rejection_db(2.5, -2.5e-3) == pytest.approx(60.0)


def test_rejection_rejects_empty_changes():
    with pytest.raises(MeasureError, match="supply did not change"):
        rejection_db(0.0, 1e-3)
    with pytest.raises(MeasureError, match="did not move"):
        rejection_db(2.5, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        rejection_db(2.5, math.inf)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.24 * (1 - np.exp(-time / 10e-6))
    # 1 % band is reached at tau ln 100
    assert settle_time(time, value, 1.24, 0.01) == pytest.approx(10e-6 * math.log(100), rel=1e-3)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.24 * (1 - np.exp(-time / 10e-6))
    assert settle_time(time, value, 1.24, 0.01, start=20e-6) == pytest.approx(10e-6 * math.log(100) - 20e-6, rel=1e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    rising = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0])
    falling = np.array([2.0, 1.0, 1.0, 0.5, 1.0, 1.0])
    assert settle_time(time, rising, 1.0, 0.01) == pytest.approx(settle_time(time, falling, 1.0, 0.01))
    assert 3.0 < settle_time(time, rising, 1.0, 0.01) <= 4.0


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(time, np.linspace(0, 1, 11) * 0.5, 1.0, 0.01)


# ---------------------------------------------------------------------------
# Line step
# ---------------------------------------------------------------------------

def bump(first, second):
    """1.2 V with a first excursion at 10 us and a second of the other sign at 20 us."""
    time = np.linspace(0, 40e-6, 4001)
    value = 1.2 + first * np.exp(-((time - 10e-6) / 1e-6) ** 2) + second * np.exp(-((time - 20e-6) / 1e-6) ** 2)
    return time, value


def test_peak_deviation_known_answer_in_both_orders():
    time, value = bump(0.13, -0.02)
    up, down = peak_deviation(time, value, 5e-6, 40e-6, 1.2)
    assert up == pytest.approx(0.13, rel=1e-6)
    assert down == pytest.approx(-0.02, rel=1e-3)
    time, value = bump(-0.13, 0.02)
    up, down = peak_deviation(time, value, 5e-6, 40e-6, 1.2)
    assert up == pytest.approx(0.02, rel=1e-3)
    assert down == pytest.approx(-0.13, rel=1e-6)


def test_peak_deviation_keeps_its_window_and_signs():
    time, value = bump(0.13, -0.02)
    # only the second excursion lies after 15 us
    assert peak_deviation(time, value, 15e-6, 40e-6, 1.2) == pytest.approx((0.0, -0.02), abs=1e-6)
    with pytest.raises(MeasureError, match="fewer than 2 points"):
        peak_deviation(time, value, 50e-6, 60e-6, 1.2)


def test_settled_level_of_a_flat_and_a_moving_window():
    time, value = bump(0.13, -0.02)
    assert settled_level(time, value, 30e-6, 40e-6, 1e-4) == pytest.approx(1.2, abs=1e-9)
    with pytest.raises(MeasureError, match="moves by"):
        settled_level(time, value, 5e-6, 40e-6, 1e-4)
    value[3500] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        settled_level(time, value, 30e-6, 40e-6, 1e-4)


# ---------------------------------------------------------------------------
# Operating-point record
# ---------------------------------------------------------------------------

def test_operating_point_reads_named_columns():
    point = read_operating_point(CASES / "operating_wanted.data", OPERATING_POINT)
    assert point == {"op_vref": 1.2262742367, "op_dvbe": 0.14446210875, "op_celsius": 125.0}


def test_operating_point_rejects_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        read_operating_point(tmp_path / "absent.data", OPERATING_POINT)
    with pytest.raises(MeasureError, match="not a number"):
        read_operating_point(CASES / "operating_garbled.data", OPERATING_POINT)
    with pytest.raises(MeasureError, match="no column op_tilt"):
        read_operating_point(CASES / "operating_wanted.data", OPERATING_POINT + ("op_tilt",))


def test_operating_point_rejects_a_record_of_the_wrong_shape(tmp_path):
    record = tmp_path / "two_rows.data"
    lines = (CASES / "operating_wanted.data").read_text().splitlines()
    record.write_text("\n".join(lines + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="expected a header and one row"):
        read_operating_point(record, OPERATING_POINT)
    record.write_text(lines[0] + "\n 1.0 1.0 0.1\n")
    with pytest.raises(MeasureError, match="4 names but 3 values"):
        read_operating_point(record, OPERATING_POINT)


# ---------------------------------------------------------------------------
# Start-up against the operating point
# ---------------------------------------------------------------------------

WANTED = {"op_vref": 1.2262742367, "op_dvbe": 0.14446210875, "op_celsius": 125.0}


def ramp_and_settle(level, tau=10e-6):
    time = np.linspace(0, 300e-6, 30001)
    return time, level * (1 - np.exp(-time / tau))


def test_core_difference_known_answer():
    # 2 VT ln 8 is 107.6 mV at 27 C and scales with absolute temperature
    assert core_difference_v(27.0) == pytest.approx(0.10757, abs=2e-5)
    assert core_difference_v(125.0) / core_difference_v(-40.0) == pytest.approx(398.15 / 233.15)


def test_startup_settles_onto_the_operating_point():
    time, vref = ramp_and_settle(WANTED["op_vref"])
    assert startup_settling(time, vref, WANTED, 0.01) == pytest.approx(10e-6 * math.log(100), rel=1e-3)


def test_startup_onto_a_wrong_level_fails():
    # 2 % below the operating point, inside the final window
    time, vref = ramp_and_settle(0.98 * WANTED["op_vref"])
    with pytest.raises(MeasureError, match="outside 1.000% of 1.22627"):
        startup_settling(time, vref, WANTED, 0.01)


def test_startup_of_a_dead_core_fails():
    time, (vref,) = read_wrdata(CASES / "startup_dead.data", 1)
    with pytest.raises(MeasureError, match="ends at VREF = 0.6091 V, outside 1.15 to 1.32 V"):
        startup_settling(time, vref, WANTED, 0.01)
    # The run's own last value would have passed it
    assert settle_time(time, vref, vref[-1], 0.01) < 100e-6


def test_startup_fails_unless_the_operating_point_is_the_wanted_state():
    time, vref = ramp_and_settle(WANTED["op_vref"])
    dead = read_operating_point(CASES / "operating_dead.data", OPERATING_POINT)
    with pytest.raises(MeasureError, match="not the wanted state"):
        startup_settling(time, vref, dead, 0.01)
    ideal = core_difference_v(125.0)
    for dvbe in (0.969 * ideal, 1.031 * ideal, -ideal):
        with pytest.raises(MeasureError, match="not the wanted state"):
            startup_settling(time, vref, dict(WANTED, op_dvbe=dvbe), 0.01)
    # 2.9 % above 2 VT ln 8 is still the wanted state
    near = dict(WANTED, op_dvbe=1.029 * ideal)
    assert startup_settling(time, vref, near, 0.01) > 0


def test_startup_post_prints_settling_and_peak(tmp_path, monkeypatch, capsys):
    time, vref = ramp_and_settle(WANTED["op_vref"])
    vref[10000:] += 0.05 * np.exp(-(time[10000:] - 100e-6) / 5e-6)
    (tmp_path / "startup.data").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, vref)))
    (tmp_path / "operating.data").write_text((CASES / "operating_wanted.data").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the 50 mV step at 100 us decays into the 12.3 mV band after 5 us ln(50 / 12.26)
    assert float(figures["settle_us"]) == pytest.approx(100 + 5 * math.log(50 / 12.2627), abs=0.05)
    assert float(figures["overshoot_mv"]) == pytest.approx(50, abs=0.1)
    # and into the 0.05 % band, 0.613 mV, after 5 us ln(50 / 0.6131)
    assert float(figures["settle_fine_us"]) == pytest.approx(100 + 5 * math.log(50 / 0.61314), abs=0.05)


def test_startup_post_sees_a_late_step_inside_the_1_percent_band(tmp_path, monkeypatch, capsys):
    # VREF sits 3.9 mV low until 90 us, then steps onto the operating point
    time, vref = ramp_and_settle(WANTED["op_vref"], tau=3e-6)
    vref[time < 90e-6] -= 3.9e-3
    (tmp_path / "startup.data").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, vref)))
    (tmp_path / "operating.data").write_text((CASES / "operating_wanted.data").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the ramp enters the 12.26 mV band, 3.9 mV low, after 3 us ln(1226.27 / 8.363)
    assert float(figures["settle_us"]) == pytest.approx(3 * math.log(1226.2742367 / (12.262742367 - 3.9)), abs=0.05)
    assert float(figures["settle_fine_us"]) == pytest.approx(90, abs=0.02)


def test_startup_post_fails_without_its_operating_point(tmp_path, monkeypatch):
    (tmp_path / "startup.data").write_text((CASES / "startup_dead.data").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such record"):
        post.startup()


# ---------------------------------------------------------------------------
# Loop margins
# ---------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 9, 721)


def poles(frequency, *corners):
    return np.prod([1 / (1 + 1j * frequency / corner) for corner in corners], axis=0)


def resonance(frequency, centre, quality):
    x = frequency / centre
    return 1 / (1 - x ** 2 + 1j * x / quality)


def margins_of(loop, frequency=FREQUENCY):
    return loop_margins(frequency, loop.real, loop.imag)


def test_three_equal_poles_known_answer():
    # T = 2 / (1 + s/p)^3 is 1 at f = 0.766 p and -180 degrees at f = sqrt(3) p, where |T| = 1/4
    margins = margins_of(2 * poles(FREQUENCY, 1e5, 1e5, 1e5))
    assert len(margins.unity) == 1 and len(margins.phase) == 1
    assert margins.unity[0][0] == pytest.approx(1e5 * math.sqrt(2 ** (2 / 3) - 1), rel=1e-3)
    assert margins.phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(2 ** (2 / 3) - 1))), abs=0.05)
    assert margins.phase[0][0] == pytest.approx(1e5 * math.sqrt(3), rel=1e-3)
    assert margins.gain_margin == pytest.approx(20 * math.log10(4), abs=0.01)
    assert margins.near_miss is None


def test_two_pole_loop_has_no_gain_margin_but_its_near_miss():
    loop = 1e4 * poles(FREQUENCY, 100.0, 1e6)
    margins = margins_of(loop)
    # Unity gain at 786 kHz, where the second pole takes 38 degrees
    assert margins.unity[0][0] == pytest.approx(786e3, rel=0.01)
    assert margins.phase_margin == pytest.approx(51.8, abs=0.3)
    assert margins.phase == ()
    # The phase passes -150 degrees near 1.73 MHz, where |T| is near -10.8 dB, and |T| only falls after that
    dense = np.logspace(5, 8, 300001)
    exact = 1e4 * poles(dense, 100.0, 1e6)
    first = np.nonzero(np.degrees(np.angle(exact)) <= -150)[0][0]
    assert margins.near_miss[0] == pytest.approx(dense[first], rel=0.015)
    assert margins.near_miss[1] == pytest.approx(20 * np.log10(abs(exact[first])), abs=0.15)
    assert margins.gain_margin == -margins.near_miss[1] == pytest.approx(10.8, abs=0.2)


def test_a_loop_that_rises_back_through_unity_reads_its_worst_crossing():
    # One pole to 1 MHz, then a resonance at 5 MHz with a Q of 10 lifts |T| back to 2
    margins = margins_of(1e3 * poles(FREQUENCY, 1e3) * resonance(FREQUENCY, 5e6, 10))
    assert len(margins.unity) == 3
    assert margins.unity[0][1] == pytest.approx(88.8, abs=0.1)
    assert margins.phase_margin == margins.unity[2][1] == pytest.approx(-54.8, abs=1.0)
    assert margins.phase[0][0] == pytest.approx(5e6, rel=1e-3)
    assert margins.gain_margin == pytest.approx(-20 * math.log10(2), abs=0.2)


def test_the_worst_phase_margin_is_found_first_or_last():
    # A notch at 200 kHz dips |T| below 1 with 12 degrees of margin, and the loop crosses again at 778 kHz
    notch = resonance(FREQUENCY, 2e5, 0.5) / resonance(FREQUENCY, 2e5, 20)
    first = margins_of(1e3 * poles(FREQUENCY, 1e3, 1.5e6) * notch)
    assert [round(margin) for _, margin in first.unity] == [12, 150, 91]
    assert first.phase_margin == first.unity[0][1]
    last = margins_of(1e3 * poles(FREQUENCY, 1e3) * resonance(FREQUENCY, 5e6, 10))
    assert last.unity[0][1] > 80 and last.phase_margin == last.unity[-1][1] < 0


def test_the_worst_gain_margin_is_found_first_or_last():
    # Two resonances and a zero pair take the phase through -180 degrees three times
    loop = 1e3 * poles(FREQUENCY, 1e3) * resonance(FREQUENCY, 4e6, 0.7) / resonance(FREQUENCY, 4e7, 0.7)
    margins = margins_of(loop * resonance(FREQUENCY, 2e8, 1))
    assert [round(margin) for _, margin in margins.phase] == [17, 70, 84]
    assert margins.gain_margin == margins.phase[0][1]
    for order in ((20.0, 8.0), (8.0, 20.0)):
        crossings = tuple((frequency, margin) for frequency, margin in zip((2e6, 5e6), order))
        assert LoopMargins(((1e6, 60.0),), crossings).gain_margin == 8.0
        assert LoopMargins(tuple((frequency, margin + 40) for frequency, margin in crossings), ()).phase_margin == 48.0


def test_loop_margins_reject_bad_records():
    loop = 2 * poles(FREQUENCY, 1e5, 1e5, 1e5)
    with pytest.raises(MeasureError, match="not negative"):
        margins_of(-loop)
    with pytest.raises(MeasureError, match="at the lowest frequency"):
        margins_of(0.5 * loop)
    with pytest.raises(MeasureError, match="never falls below 1"):
        margins_of(loop[:100], FREQUENCY[:100])
    with pytest.raises(MeasureError, match="must be above 0 and rise"):
        margins_of(loop, FREQUENCY[::-1])
    with pytest.raises(MeasureError, match="differ in length"):
        loop_margins(FREQUENCY, loop.real, loop.imag[:-1])
    broken = loop.copy()
    broken[300] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        margins_of(broken)
    # One pole never comes within 30 degrees of -180, so the sweep says nothing of a gain margin
    with pytest.raises(MeasureError, match="too short for a gain margin"):
        margins_of(1e3 * poles(FREQUENCY, 1e3))


def write_loop(folder, loop, frequency=FREQUENCY):
    (folder / "loop.data").write_text("".join(f" {f:.9e} {t.real:.9e} {f:.9e} {t.imag:.9e}\n"
                                              for f, t in zip(frequency, loop)))


def test_loop_post_prints_the_worst_margins(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, 1e3 * poles(FREQUENCY, 1e3) * resonance(FREQUENCY, 5e6, 10))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.loop()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dc_loop_gain_db"]) == pytest.approx(60, abs=1e-3)
    assert float(figures["unity_khz"]) == pytest.approx(1045, abs=1)
    assert figures["unity_crossings"] == "3" and figures["phase_crossings"] == "1"
    assert float(figures["pm_deg"]) == pytest.approx(-54.8, abs=1.0)
    assert float(figures["gain_margin_db"]) == pytest.approx(-6.02, abs=0.2)
    assert "near_miss_db" not in figures


def test_loop_post_prints_the_near_miss_where_the_phase_never_reaches_180(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, 1e4 * poles(FREQUENCY, 100.0, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.loop()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["phase_crossings"] == "0"
    assert float(figures["near_miss_db"]) == pytest.approx(-10.8, abs=0.2)
    assert float(figures["gain_margin_db"]) == -float(figures["near_miss_db"])
    assert "phase_crossover_khz" not in figures


def test_loop_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such record"):
        post.loop()
    (tmp_path / "loop.data").write_text((CASES / "garbled.data").read_text())
    with pytest.raises(MeasureError, match="columns, expected 4|not a number"):
        post.loop()


# ---------------------------------------------------------------------------
# Line post
# ---------------------------------------------------------------------------

def write_line(folder, vref=None, dvbe_scale=1.0, rows=None):
    """The wanted record of the line bench, with VREF replaced or V(A1) - V(B1) scaled."""
    supply, (level, dvbe, celsius) = read_wrdata(CASES / "line_wanted.data", 3)
    if vref is not None:
        level = vref(supply)
    dvbe = dvbe * (dvbe_scale(supply) if callable(dvbe_scale) else dvbe_scale)
    keep = slice(None) if rows is None else rows
    (folder / "line.data").write_text("".join(f" {s:.9e} {v:.9e} {s:.9e} {d:.9e} {s:.9e} {c:.9e}\n"
                                              for s, v, d, c in zip(supply[keep], level[keep], dvbe[keep], celsius[keep])))


def line_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.line()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_line_post_passes_the_wanted_record(tmp_path, monkeypatch, capsys):
    write_line(tmp_path)
    figures = line_figures(tmp_path, monkeypatch, capsys)
    assert 0.1 < float(figures["vref_change_mv"]) < 1
    # 1 mV over the 2.5 V sweep is 68 dB
    write_line(tmp_path, vref=lambda supply: 1.24 + 1e-3 * (supply - 3.0) / 2.5)
    figures = line_figures(tmp_path, monkeypatch, capsys)
    assert float(figures["vref_change_mv"]) == pytest.approx(1.0, rel=1e-6)
    assert float(figures["psrr_db"]) == pytest.approx(67.96, abs=0.01)


def test_line_post_fails_a_dead_record(tmp_path, monkeypatch, capsys):
    # Every source off: V(A1) - V(B1) near 17 mV and VREF near 0.61 V, flat over the supply
    write_line(tmp_path, vref=lambda supply: 0.6091 + 0 * supply, dvbe_scale=0.16)
    with pytest.raises(MeasureError, match="line at 3 V: the operating point is not the wanted state"):
        line_figures(tmp_path, monkeypatch, capsys)


def test_line_post_checks_both_ends_and_the_level(tmp_path, monkeypatch, capsys):
    # Wanted at 3.0 V, lost on the way to 5.5 V
    write_line(tmp_path, dvbe_scale=lambda supply: np.where(supply > 5.0, 0.5, 1.0))
    with pytest.raises(MeasureError, match="line at 5.5 V: the operating point is not the wanted state"):
        line_figures(tmp_path, monkeypatch, capsys)
    # Right 2dVBE but VREF outside 1.15 to 1.32 V
    write_line(tmp_path, vref=lambda supply: 1.36 + 0 * supply)
    with pytest.raises(MeasureError, match="VREF is 1.36 V, outside 1.15 to 1.32 V"):
        line_figures(tmp_path, monkeypatch, capsys)


def test_line_post_fails_on_a_short_or_old_record(tmp_path, monkeypatch, capsys):
    write_line(tmp_path, rows=slice(0, 30))
    with pytest.raises(MeasureError, match="the sweep covers 3.0 to 4.45 V"):
        line_figures(tmp_path, monkeypatch, capsys)
    # A record of VREF alone, as the bench wrote before it checked the state
    supply, (level, _, _) = read_wrdata(CASES / "line_wanted.data", 3)
    (tmp_path / "line.data").write_text("".join(f" {s:.9e} {v:.9e}\n" for s, v in zip(supply, level)))
    with pytest.raises(MeasureError, match="2 columns, expected 6"):
        line_figures(tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Line-step post
# ---------------------------------------------------------------------------

def line_step_run(folder, level=WANTED["op_vref"], rise_at=None, low=3.0):
    rise, fall = (edge for _, edge, _ in post.LINE_EDGES)
    rise_at = rise if rise_at is None else rise_at
    end = fall + 150e-6
    time = np.linspace(0, end, int(round(end / 1e-8)) + 1)
    high = low + 0.5
    supply = np.interp(time, [0, 20e-6, rise_at, rise_at + 1e-6, fall, fall + 1e-6, end], [0, low, low, high, high, low, low])
    vref = np.full(len(time), level)
    vref[time < 60e-6] = level * time[time < 60e-6] / 60e-6
    after = time - rise
    vref += np.where(after > 0, 0.13 * after / 1e-6 * np.exp(1 - after / 1e-6), 0)
    after = time - fall
    vref -= np.where(after > 0, 0.17 * after / 1e-6 * np.exp(1 - after / 1e-6), 0)
    (folder / "line_step.data").write_text("".join(f" {t:.9e} {v:.9e} {t:.9e} {s:.9e}\n" for t, v, s in zip(time, vref, supply)))
    (folder / "operating.data").write_text((CASES / "operating_wanted.data").read_text())


def test_line_step_post_prints_each_edge(tmp_path, monkeypatch, capsys):
    line_step_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    post.line_step()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rise_up_mv"]) == pytest.approx(130, abs=0.01)
    assert float(figures["rise_down_mv"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["fall_up_mv"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["fall_down_mv"]) == pytest.approx(-170, abs=0.01)
    # t e^(1 - t) falls to 1.226 mV / 130 mV near 7.6 us after the edge
    assert 7 < float(figures["rise_settle_us"]) < 8
    assert float(figures["supply_low_v"]) == 3.0


def test_line_step_post_steps_from_5v_at_the_top_of_the_range(tmp_path, monkeypatch, capsys):
    line_step_run(tmp_path, low=5.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "5.5")
    post.line_step()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["supply_low_v"]) == 5.0
    assert float(figures["rise_up_mv"]) == pytest.approx(130, abs=0.01)


def test_line_step_post_fails_before_start_up_or_with_moved_edges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    line_step_run(tmp_path, level=0.98 * WANTED["op_vref"])
    with pytest.raises(MeasureError, match="before the first edge"):
        post.line_step()
    line_step_run(tmp_path, rise_at=post.LINE_EDGES[0][1] - 10e-6)
    with pytest.raises(MeasureError, match="the supply is"):
        post.line_step()
    (tmp_path / "operating.data").write_text((CASES / "operating_dead.data").read_text())
    with pytest.raises(MeasureError, match="not the wanted state"):
        post.line_step()
    # run at another supply than the record's
    line_step_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError, match="the supply is 3 V"):
        post.line_step()
