# ---------------------------------------------------------------------------
# test_trim.py: trim code search
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from qc.trim import CODES, TARGET_V, TRIM_VDD, code_bits, least_tc, nearest_code, pin_levels, search_and_hold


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


# ---------------------------------------------------------------------------
# One code for every supply
# ---------------------------------------------------------------------------

class SupplyCore:
    """A core whose VREF rises 10 mV a volt of supply, with the pin levels it was last given."""

    def __init__(self):
        self.supply = None
        self.code = None
        self.calls = []

    def set_supply(self, vdd):
        self.supply = vdd
        self.calls.append(("supply", vdd))

    def set_code(self, code):
        self.code = code
        self.calls.append(("code", code))

    def vref(self):
        assert self.supply is not None and self.code is not None
        return TARGET_V + 0.008 * (self.code - 8) + 0.010 * (self.supply - TRIM_VDD)


def test_code_chosen_at_3v3_is_held_at_5v5():
    # At 5.5 V this core would trim to code 5, at 3.0 V to code 8
    core = SupplyCore()
    code, vrefs = search_and_hold(core, 5.5)
    assert code == 8
    assert vrefs[8] == pytest.approx(TARGET_V)
    assert (core.supply, core.code) == (5.5, 8)
    assert core.calls[0] == ("supply", TRIM_VDD)
    assert core.calls[-2:] == [("code", 8), ("supply", 5.5)]
    assert [call for call in core.calls if call[0] == "supply"] == [("supply", TRIM_VDD), ("supply", 5.5)]


def test_code_is_the_same_at_both_sweep_supplies():
    low, high = SupplyCore(), SupplyCore()
    assert search_and_hold(low, 3.0)[0] == search_and_hold(high, 5.5)[0] == 8


def test_code_follows_the_trim_supply_when_asked():
    core = SupplyCore()
    code, _ = search_and_hold(core, 3.3, trim_vdd=5.5)
    assert code == 5
    assert (core.supply, core.code) == (3.3, 5)


def test_pin_levels_follow_the_supply():
    assert pin_levels(8, 3.3) == [0, 0, 0, pytest.approx(3.3)]
    assert pin_levels(9, 5.5) == [pytest.approx(5.5), 0, 0, pytest.approx(5.5)]
    with pytest.raises(ValueError):
        pin_levels(8, 0)
    with pytest.raises(ValueError):
        pin_levels(16, 3.3)


def test_search_fails_on_a_core_that_gives_no_vref():
    class Dead(SupplyCore):
        def vref(self):
            return math.nan

    with pytest.raises(ValueError, match="code 0000"):
        search_and_hold(Dead(), 3.0)


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []


def load_trim_search():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "scripts/trim_search.py"
    spec = importlib.util.spec_from_file_location("trim_search", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_moves_the_pins_with_the_supply():
    core = load_trim_search().Core(Recorder())
    core.set_code(9)
    core.set_supply(5.5)
    last = core.session.commands[-1].splitlines()
    assert core.session.commands[-2] == "alter vsup dc = 5.5"
    assert last == ["alter vt0 dc = 5.5", "alter vt1 dc = 0.0", "alter vt2 dc = 0.0", "alter vt3 dc = 5.5"]


# ---------------------------------------------------------------------------
# Least box TC between codes
# ---------------------------------------------------------------------------

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
CENTRE_C = 42.5


def bowed_ladder(best=7.3, tilt=20e-6, bow=2e-3, step=8e-3):
    """Curves whose tilt vanishes at code position `best`, on a bow symmetric about the range's centre."""
    half = (TEMPERATURES[-1] - TEMPERATURES[0]) / 2
    shape = 1.2 - bow * ((TEMPERATURES - CENTRE_C) / half) ** 2
    return np.array([shape + step * (code - 8) + tilt * (code - best) * (TEMPERATURES - CENTRE_C)
                     for code in range(CODES)])


def test_least_tc_finds_the_position_without_tilt():
    curves = bowed_ladder()
    position, tc, vref = least_tc(TEMPERATURES, curves)
    assert position == pytest.approx(7.3, abs=2e-3)
    expected = np.interp(27, TEMPERATURES, curves[7] + 0.3 * (curves[8] - curves[7]))
    assert vref == pytest.approx(expected, abs=1e-6)
    # The bow alone remains: 2 mV over 165 C
    assert tc == pytest.approx(2e-3 / (np.mean(curves[7] + 0.3 * (curves[8] - curves[7])) * 165) * 1e6, rel=1e-3)


def test_least_tc_on_a_span_of_codes():
    curves = bowed_ladder(best=6.6)
    position, _, vref = least_tc(TEMPERATURES, curves[5:9], first_code=5)
    assert position == pytest.approx(6.6, abs=2e-3)
    assert vref == pytest.approx(least_tc(TEMPERATURES, curves)[2], abs=1e-6)


def test_least_tc_in_both_orders():
    curves = bowed_ladder(best=4.2)
    assert least_tc(TEMPERATURES, curves)[0] == pytest.approx(4.2, abs=2e-3)
    assert least_tc(TEMPERATURES, curves[::-1])[0] == pytest.approx(15 - 4.2, abs=2e-3)


def test_least_tc_stops_at_the_end_of_the_span():
    position, _, _ = least_tc(TEMPERATURES, bowed_ladder(best=11.5)[7:10], first_code=7)
    assert position == pytest.approx(9.0)


def test_least_tc_rejects_bad_input():
    curves = bowed_ladder()
    with pytest.raises(ValueError, match="at least 2"):
        least_tc(TEMPERATURES, curves[:1])
    with pytest.raises(ValueError, match="pass code 15"):
        least_tc(TEMPERATURES, curves[:4], first_code=13)
    with pytest.raises(ValueError, match="temperatures must rise"):
        least_tc(TEMPERATURES[::-1], curves)
    with pytest.raises(ValueError, match="outside the sweep"):
        least_tc(TEMPERATURES, curves, at=150)
    garbled = curves.copy()
    garbled[3, 5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        least_tc(TEMPERATURES, garbled)
