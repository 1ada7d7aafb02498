# ---------------------------------------------------------------------------
# test_datasheet_benches.py: posts of the load, trim-pin and terms benches
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from qc import post
from qc.measure import MeasureError, core_difference_v

WANTED_DVBE = core_difference_v(27.0)


def write(path, scale, *columns):
    path.write_text("".join(" ".join(f"{scale[index]:.12e} {column[index]:.12e}" for column in columns) + "\n"
                            for index in range(len(scale))))


def figures(function, folder, monkeypatch, capsys, vdd="3.3"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    function()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

def write_load(folder, ohms=10.0, dvbe=WANTED_DVBE):
    for name, sign in (("drawn", 1), ("pushed", -1)):
        current = sign * np.linspace(0, 10e-6, 21)
        vref = 1.2396 - ohms * current
        write(folder / f"load_{name}.data", current, vref, np.full(21, dvbe), np.full(21, 27.0))


def test_load_post_gives_the_output_resistance(tmp_path, monkeypatch, capsys):
    write_load(tmp_path, ohms=10.0)
    found = figures(post.load, tmp_path, monkeypatch, capsys)
    # 10 Ohm is 0.01 mV/uA, VREF 0.1 mV low with 10 uA drawn
    assert found["regulation_mv_ua"] == pytest.approx(0.01, rel=1e-3)
    assert found["slope_max_mv_ua"] == pytest.approx(0.01, rel=1e-3)
    assert found["vref_drawn_v"] == pytest.approx(1.2395, abs=1e-7)
    assert found["vref_pushed_v"] == pytest.approx(1.2397, abs=1e-7)


def test_load_post_fails_on_a_dead_core_or_a_short_sweep(tmp_path, monkeypatch, capsys):
    write_load(tmp_path, dvbe=0.0166)
    with pytest.raises(MeasureError, match="not the wanted state"):
        figures(post.load, tmp_path, monkeypatch, capsys)
    write_load(tmp_path)
    current = np.linspace(0, 5e-6, 11)
    write(tmp_path / "load_drawn.data", current, 1.2396 - 10 * current, np.full(11, WANTED_DVBE), np.full(11, 27.0))
    with pytest.raises(MeasureError, match="not from 0 to"):
        figures(post.load, tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Trim pin
# ---------------------------------------------------------------------------

def write_pin(folder, vdd=3.3, step=0.032, dvbe=WANTED_DVBE):
    pin = np.linspace(0, vdd, 101)
    share = pin / vdd
    # VREF steps as a smooth edge at 0.48 VDD, the supply current peaks there by 60 uA
    vref = 1.2396 + step / (1 + np.exp(-(share - 0.48) / 0.01))
    supply = 78.5e-6 + 60e-6 * np.exp(-((share - 0.48) / 0.05) ** 2)
    pin_current = 5e-9 * share
    write(folder / "trim_pin.data", pin, vref, pin, supply, pin_current, np.full(101, dvbe), np.full(101, 27.0))


def test_trim_pin_post_finds_threshold_levels_and_peak(tmp_path, monkeypatch, capsys):
    write_pin(tmp_path)
    found = figures(post.trim_pin, tmp_path, monkeypatch, capsys)
    assert found["threshold_share"] == pytest.approx(0.48, abs=2e-3)
    assert found["threshold_v"] == pytest.approx(0.48 * 3.3, abs=0.01)
    assert found["step_mv"] == pytest.approx(32, abs=0.01)
    # the edge is 0.18 of the supply away from each level, 18 widths of its logistic
    assert found["low_level_error_mv"] == pytest.approx(32 / (1 + math.exp(18)), rel=1e-2)
    assert found["idd_peak_ua"] == pytest.approx(138.5, abs=0.1)
    assert found["idd_peak_share"] == pytest.approx(0.48, abs=0.01)
    assert found["pulldown_na"] == pytest.approx(5.0)


def test_trim_pin_post_fails_without_a_step_or_a_wanted_core(tmp_path, monkeypatch, capsys):
    write_pin(tmp_path, step=0.001)
    with pytest.raises(MeasureError, match="moves by 1 mV"):
        figures(post.trim_pin, tmp_path, monkeypatch, capsys)
    write_pin(tmp_path, dvbe=0.0166)
    with pytest.raises(MeasureError, match="not the wanted state"):
        figures(post.trim_pin, tmp_path, monkeypatch, capsys)
    write_pin(tmp_path, vdd=3.0)
    with pytest.raises(MeasureError, match="of the supply, not 0 to 1"):
        figures(post.trim_pin, tmp_path, monkeypatch, capsys, vdd="3.3")


# ---------------------------------------------------------------------------
# Terms
# ---------------------------------------------------------------------------

def write_terms(folder, share=1.0):
    celsius = np.linspace(-40, 125, 34)
    ones = np.ones(34)
    dvbe = share * np.array([core_difference_v(value) for value in celsius])
    ref, s0 = 1.166 * ones, 0.69 * ones
    vref = ref * 17 / 16
    columns = [vref, vref * 16 / 17, 1.35 * ones, 1.35 * ones, 1.35 * ones - dvbe, ref, 0.73 * ones, 0.69 * ones, s0,
               s0, s0, s0 - 0.0425]
    columns[2] = columns[4] + dvbe
    write(folder / "terms.data", celsius, *columns)


def test_terms_post_bounds_the_coefficients(tmp_path, monkeypatch, capsys):
    write_terms(tmp_path)
    found = figures(post.terms, tmp_path, monkeypatch, capsys)
    # R1 from 1.166 to 0.69 V at 17/16 gives 0.506 uV a ppm
    assert found["r1_per_ppm_uv"] == pytest.approx(0.476 * 17 / 16, rel=1e-3)
    assert found["emitter_max_v"] == pytest.approx(1.35, abs=1e-3)
    for name in ("across_uv", "body_uv"):
        assert math.isfinite(found[name]) and found[name] > 0


def test_terms_post_fails_on_a_dead_core(tmp_path, monkeypatch, capsys):
    write_terms(tmp_path, share=0.15)
    with pytest.raises(MeasureError, match="not the wanted state"):
        figures(post.terms, tmp_path, monkeypatch, capsys)
