# ---------------------------------------------------------------------------
# test_mc.py: mismatch records and the error left after trim
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from qc.mc import KELVIN, read_figures, read_samples, residual_after_trim, summary, tilt_span
from qc.measure import MeasureError

TEMPERATURES = np.array([-40.0, 27.0, 125.0])


def test_ptat_error_is_removed_by_the_trim():
    error = 3.0 * (TEMPERATURES + KELVIN) / (27 + KELVIN)
    assert np.allclose(residual_after_trim(TEMPERATURES, error), 0, atol=1e-12)
    assert tilt_span(TEMPERATURES, error) == pytest.approx(0, abs=1e-12)


def test_constant_offset_becomes_a_tilt():
    # Vo (1 - T/T0): +0.223 Vo at -40 C, -0.326 Vo at 125 C
    residual = residual_after_trim(TEMPERATURES, np.full(3, 2.0))
    assert residual[0] == pytest.approx(2.0 * 67 / 300.15, rel=1e-9)
    assert residual[1] == pytest.approx(0, abs=1e-12)
    assert residual[2] == pytest.approx(-2.0 * 98 / 300.15, rel=1e-9)
    assert tilt_span(TEMPERATURES, np.full(3, 2.0)) == pytest.approx(-2.0 * 165 / 300.15, rel=1e-9)


def test_residual_takes_samples_in_rows():
    errors = np.array([[1.0, 1.0, 1.0], [-1.0, -1.0, -1.0]])
    spans = tilt_span(TEMPERATURES, errors)
    assert spans[0] == pytest.approx(-spans[1])
    assert spans[0] < 0


def test_residual_needs_the_trim_temperature():
    with pytest.raises(MeasureError, match="27"):
        residual_after_trim([-40, 25, 125], [1, 1, 1])
    with pytest.raises(MeasureError, match="length"):
        residual_after_trim(TEMPERATURES, [1, 1])
    with pytest.raises(MeasureError, match="finite"):
        residual_after_trim(TEMPERATURES, [1, np.nan, 1])


def test_summary_known_answer():
    stats = summary([30.0, 32.0, 34.0, 40.0], limit=35)
    assert stats["mean"] == pytest.approx(34.0)
    assert stats["sigma"] == pytest.approx(np.sqrt(56 / 3))
    assert stats["mean_3sigma"] == pytest.approx(34.0 + 3 * np.sqrt(56 / 3))
    assert stats["yield"] == pytest.approx(0.75)
    assert stats["worst"] == 40.0
    with pytest.raises(MeasureError):
        summary([1.0])
    with pytest.raises(MeasureError):
        summary([1.0, np.inf])


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_read_samples_in_seed_order(tmp_path):
    write_run(tmp_path, "tt_027C_3v30_sample_10", "offset_27_mv = 0.5\n")
    write_run(tmp_path, "tt_027C_3v30_sample_2", "noise\noffset_27_mv = -0.25\n")
    write_run(tmp_path, "tt_027C_3v30_vdd_3.0_sample_1", "offset_27_mv = 9\n")
    seeds, table = read_samples(tmp_path, ["offset_27_mv"], prefix="tt_027C_3v30_sample")
    assert seeds == [2, 10]
    assert list(table["offset_27_mv"]) == [-0.25, 0.5]


def test_read_samples_fails_on_a_missing_figure(tmp_path):
    write_run(tmp_path, "tt_027C_3v30_sample_1", "offset_27_mv = 0.5\n")
    write_run(tmp_path, "tt_027C_3v30_sample_2", "offset_27_mv = garbled\n")
    with pytest.raises(MeasureError, match="no figure offset_27_mv"):
        read_samples(tmp_path, ["offset_27_mv"])
    with pytest.raises(MeasureError, match="0 sample folders"):
        read_samples(tmp_path / "absent", ["offset_27_mv"])
    with pytest.raises(MeasureError, match="no such run log"):
        read_figures(tmp_path / "absent.log")


def test_residual_follows_the_shape_of_the_step():
    # an error with the step's own shape is removed whatever that shape is
    shape = np.array([0.6, 1.0, 1.5])
    assert np.allclose(residual_after_trim(TEMPERATURES, 2.0 * shape, shape), 0, atol=1e-12)
    # a constant against a step that grows faster than PTAT leaves a larger tilt
    plain = tilt_span(TEMPERATURES, np.ones(3))
    steep = tilt_span(TEMPERATURES, np.ones(3), shape)
    assert steep == pytest.approx(1.0 - 1.5 - (1.0 - 0.6))
    assert steep < plain < 0
    with pytest.raises(MeasureError, match="shape"):
        residual_after_trim(TEMPERATURES, np.ones(3), [1.0, 0.0, 1.0])
