# ---------------------------------------------------------------------------
# test_curvature_sweep.py: least-TC search between trim codes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from curvature_sweep import least_tc  # noqa: E402
from qc.measure import MeasureError  # noqa: E402

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
MIDDLE = 42.5


def ladder(codes, zero_tilt=5.3, step=0.0075, bow=1e-3, slope=40e-6):
    """A symmetric bow about the middle of the range, tilted by every code away from zero_tilt."""
    curves = {}
    for code in codes:
        tilt = slope * (code - zero_tilt) * (TEMPERATURES - MIDDLE)
        curves[code] = 1.16 + step * (code - 8) - bow * ((TEMPERATURES - MIDDLE) / 82.5) ** 2 + tilt
    return curves


def test_the_untilted_position_is_found_between_two_codes():
    position, ppm, value = least_tc(TEMPERATURES, ladder((5, 6)))
    assert position == pytest.approx(5.3, abs=0.01)
    expected = 1.16 + 0.0075 * (5.3 - 8) - 1e-3 * ((27 - MIDDLE) / 82.5) ** 2
    assert value == pytest.approx(expected, abs=2e-5)
    assert ppm == pytest.approx(1e-3 / (expected * 165) * 1e6, rel=0.02)


def test_the_position_is_found_beyond_the_codes_given():
    # The first estimate of the bench extrapolates from two codes far apart
    assert least_tc(TEMPERATURES, ladder((4, 12), zero_tilt=9.6))[0] == pytest.approx(9.6, abs=0.01)
    assert least_tc(TEMPERATURES, ladder((4, 12), zero_tilt=2.2))[0] == pytest.approx(2.2, abs=0.01)


def test_the_order_of_the_codes_does_not_matter():
    curves = ladder((6, 5))
    reordered = {6: curves[6], 5: curves[5]}
    assert least_tc(TEMPERATURES, reordered)[0] == pytest.approx(least_tc(TEMPERATURES, ladder((5, 6)))[0])


def test_a_tilt_of_the_other_sign_moves_the_position_the_other_way():
    low = least_tc(TEMPERATURES, ladder((7, 8), zero_tilt=7.2))[0]
    high = least_tc(TEMPERATURES, ladder((7, 8), zero_tilt=7.8))[0]
    assert low == pytest.approx(7.2, abs=0.01)
    assert high == pytest.approx(7.8, abs=0.01)


def test_a_least_tc_beyond_the_ladder_fails():
    with pytest.raises(MeasureError, match="end of the ladder"):
        least_tc(TEMPERATURES, ladder((0, 1), zero_tilt=-3.0))


def test_a_missing_or_garbled_curve_fails():
    with pytest.raises(MeasureError):
        least_tc(TEMPERATURES, {5: ladder((5,))[5]})
    curves = ladder((5, 6))
    curves[6] = curves[6][:-1]
    with pytest.raises(MeasureError):
        least_tc(TEMPERATURES, curves)
    curves = ladder((5, 6))
    curves[5][3] = float("nan")
    with pytest.raises(MeasureError):
        least_tc(TEMPERATURES, curves)
