# ---------------------------------------------------------------------------
# test_trim.py: trim code search
# ---------------------------------------------------------------------------
import math

import pytest

from qc.trim import CODES, TARGET_V, code_bits, nearest_code


def ladder(centre=1.2312, step=0.008):
    return [centre + step * (code - 8) for code in range(CODES)]


def test_nearest_code_on_an_ideal_ladder():
    assert nearest_code(ladder(), 1.2312) == 8
    assert nearest_code(ladder(), 1.2312 - 0.024) == 5
    assert nearest_code(ladder(), 1.2312 + 0.0039) == 8
    assert nearest_code(ladder(), 1.2312 + 0.0041) == 9


def test_nearest_code_clamps_outside_the_range():
    assert nearest_code(ladder(), 1.0) == 0
    assert nearest_code(ladder(), 1.5) == 15


def test_nearest_code_on_a_falling_ladder():
    # A ladder wired the wrong way round still gets the code nearest the target
    falling = ladder()[::-1]
    assert nearest_code(falling, 1.2312 + 0.016) == 5


def test_nearest_code_in_both_orders():
    values = ladder()
    values[3], values[11] = values[11], values[3]
    assert nearest_code(values, values[3]) == 3
    assert nearest_code(values, values[11]) == 11


def test_nearest_code_tie_goes_to_the_lower_code():
    assert nearest_code(ladder(), 1.2312 - 0.004) == 7


def test_default_target_is_the_typical_target():
    assert nearest_code(ladder(centre=TARGET_V)) == 8


def test_nearest_code_rejects_bad_input():
    with pytest.raises(ValueError, match="15 VREF values"):
        nearest_code(ladder()[:15])
    values = ladder()
    values[4] = math.nan
    with pytest.raises(ValueError, match="code 0100"):
        nearest_code(values)
    values[4] = "1.2"
    with pytest.raises(ValueError, match="code 0100"):
        nearest_code(values)


def test_code_bits_puts_trim3_last():
    assert code_bits(8) == [0, 0, 0, 1]
    assert code_bits(1) == [1, 0, 0, 0]
    assert code_bits(12) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        code_bits(16)
