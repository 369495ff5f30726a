import math

import numpy as np
import pytest

from nsadc import timing
from nsadc import transfer_bench as bench


def test_harmonics_of_a_known_polynomial():
    levels = np.linspace(-0.9, 0.9, 17)
    amplitude = 0.891
    # y = x + a2 x^2 + a3 x^3: HD2 = a2 A / 2, HD3 = a3 A^2 / 4 over (1 + 3/4 a3 A^2)
    a2, a3 = 1e-3, -4e-3
    outputs = levels + a2 * levels ** 2 + a3 * levels ** 3
    hd2, hd3 = bench.harmonics(levels, outputs, amplitude)
    fundamental = 1 + 0.75 * a3 * amplitude ** 2
    assert hd2 == pytest.approx(20 * math.log10(a2 * amplitude / 2 / fundamental), abs=0.01)
    assert hd3 == pytest.approx(20 * math.log10(abs(a3) * amplitude ** 2 / 4 / fundamental), abs=0.01)


def test_harmonics_of_a_straight_line_are_negligible():
    levels = np.linspace(-0.9, 0.9, 17)
    hd2, hd3 = bench.harmonics(levels, 0.74 * levels + 1e-4, 0.891)
    assert hd2 < -200 and hd3 < -200


def test_harmonics_rejects_bad_input():
    levels = np.linspace(-0.9, 0.9, 17)
    with pytest.raises(ValueError):
        bench.harmonics(levels[:5], levels[:5], 0.5)
    with pytest.raises(ValueError):
        bench.harmonics(levels, np.where(levels > 0.5, np.nan, levels), 0.5)
    with pytest.raises(ValueError):
        bench.harmonics(levels, levels, 1.2)



@pytest.mark.parametrize("value", [0.0, 0.3, -0.3, 1.7, -250.2, 519.0, -519.0, 37.49])
def test_sar_decisions_leave_half_an_lsb(value):
    decisions = bench.sar_decisions(value)
    assert len(decisions) == timing.DECISIONS
    code = timing.decision_code(decisions)
    assert abs(value - (code - timing.CODE_MID)) <= 0.5


def test_sar_decisions_follow_the_sign_of_the_input():
    assert bench.sar_decisions(100.0)[0] == 1
    assert bench.sar_decisions(-100.0)[0] == 0
    assert timing.decision_code(bench.sar_decisions(100.0)) > timing.decision_code(bench.sar_decisions(-100.0))
    with pytest.raises(ValueError):
        bench.sar_decisions(math.nan)


def test_decisions_are_set_on_the_falling_edges_of_slots_4_to_14():
    assert bench.decision_slot(10) == 4.5
    assert bench.decision_slot(0) == 14.5
    with pytest.raises(ValueError):
        bench.decision_slot(11)


def test_cubic_error_of_a_known_cubic():
    levels = np.linspace(-0.9, 0.9, 17)
    # x^3 over [-0.9, 0.9] against its best line: the largest distance is at the ends
    outputs = 0.75 * levels + 1e-4 * levels ** 3
    cubic = 1e-4 * levels ** 3
    line = np.polyval(np.polyfit(levels, cubic, 1), levels)
    assert bench.cubic_error(levels, outputs) == pytest.approx(np.max(np.abs(cubic - line)), rel=1e-6)
    assert bench.cubic_error(levels, 0.75 * levels - 3e-3) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        bench.cubic_error(levels[:3], levels[:3])


def test_staircase_starts_with_a_warm_up_one_step_below():
    levels = bench.staircase(17, 0.9)
    assert levels.size == 18
    assert levels[1] == pytest.approx(-0.9) and levels[-1] == pytest.approx(0.9)
    assert np.allclose(np.diff(levels), 0.1125)
    with pytest.raises(ValueError):
        bench.staircase(1, 0.9)
    with pytest.raises(ValueError):
        bench.staircase(17, 1.5)


def test_zero_input_value_picks_the_zero_conversion():
    levels = bench.staircase(17, 0.9)[1:]
    values = 1e-3 * levels + 2.5e-4
    values[8] = -4.2e-3
    assert bench.zero_input_value(levels, values) == pytest.approx(-4.2e-3, abs=1e-15)
    assert bench.zero_input_value(levels[::-1], values[::-1]) == pytest.approx(-4.2e-3, abs=1e-15)
    assert bench.zero_input_value(-levels, values) == pytest.approx(-4.2e-3, abs=1e-15)


def test_zero_input_value_rejects_bad_input():
    levels = bench.staircase(17, 0.9)[1:]
    values = np.full(levels.size, 1e-3)
    with pytest.raises(ValueError):
        bench.zero_input_value(bench.staircase(16, 0.9)[1:], np.zeros(16))
    with pytest.raises(ValueError):
        bench.zero_input_value(levels, values[:-1])
    with pytest.raises(ValueError):
        bench.zero_input_value(levels, np.where(np.abs(levels) < 1e-12, np.nan, values))
    with pytest.raises(ValueError):
        bench.zero_input_value(np.append(levels, 0.0), np.append(values, 0.0))
