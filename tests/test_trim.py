import math

import pytest

from nsadc import trim


def linear_fida(beta1=0.1218, beta2_gamma=0.0625, gain0=13.0, step=0.45):
    """Coefficients of a FIDA whose gain rises by STEP a code."""
    calls = []

    def measure(code):
        calls.append(code)
        gain = gain0 + step * code
        return gain * beta1, gain * beta2_gamma

    return measure, calls


def brute_force(measure):
    return min(trim.CODES, key=lambda code: trim.worst_error(*measure(code)))


def test_errors_are_relative_to_the_targets():
    assert trim.coefficient_errors(1.949, 1.0) == (0.0, 0.0)
    first, second = trim.coefficient_errors(2.0469, 0.9)
    assert first == pytest.approx(0.05022, abs=1e-4)
    assert second == pytest.approx(-0.1)


@pytest.mark.parametrize("gain0", [8.0, 11.0, 12.5, 13.0, 14.2, 15.9, 17.0, 20.0])
def test_code_matches_brute_force(gain0):
    measure, calls = linear_fida(gain0=gain0)
    result = trim.choose_code(measure)
    assert result["code"] == brute_force(lambda code: linear_fida(gain0=gain0)[0](code))
    assert len(set(calls)) == len(calls) == result["evaluations"] <= 6


def test_known_code_and_figures():
    # G = 13 + 0.45 code; 16.0 is reached at code 6.67, so code 7 (G = 16.15) wins
    measure, _ = linear_fida()
    result = trim.choose_code(measure)
    assert result["code"] == 7
    assert result["g_beta1"] == pytest.approx(16.15 * 0.1218)
    assert result["g_beta2_gamma"] == pytest.approx(16.15 * 0.0625)
    assert result["error"] == pytest.approx(16.15 * 0.0625 - 1.0)


def test_ends_of_the_range():
    low, _ = linear_fida(gain0=30.0)
    high, _ = linear_fida(gain0=2.0)
    assert trim.choose_code(low)["code"] == 0
    assert trim.choose_code(high)["code"] == 15


def test_worse_coefficient_sets_the_code_either_way():
    # the first coefficient alone asks for code 3, the second alone for code 11
    def first_low(code):
        gain = 13.0 + 0.45 * code
        return gain * 1.949 / 14.35, gain / 17.95

    def second_low(code):
        gain = 13.0 + 0.45 * code
        return gain * 1.949 / 17.95, gain / 14.35

    for measure in (first_low, second_low):
        result = trim.choose_code(measure)
        assert result["code"] == brute_force(measure)
        assert 5 <= result["code"] <= 8
        errors = trim.coefficient_errors(result["g_beta1"], result["g_beta2_gamma"])
        assert errors[0] * errors[1] < 0


def test_one_coefficient_far_off_decides():
    # with the second tap 20 % high at every code, the best code pulls G down for it
    def measure(code):
        gain = 13.0 + 0.45 * code
        return gain * 0.1218, gain * 0.0625 * 1.2

    result = trim.choose_code(measure)
    assert result["code"] == brute_force(measure)
    assert result["code"] < 7


@pytest.mark.parametrize("bad", [None, "1.9 1.0", (1.9,), (1.9, "x"), (math.nan, 1.0), (1.9, math.inf)])
def test_garbled_measurement_raises(bad):
    with pytest.raises(ValueError):
        trim.choose_code(lambda code: bad)


def test_missing_measurement_raises():
    def measure(code):
        raise KeyError("g_beta1")

    with pytest.raises(KeyError):
        trim.choose_code(measure)


def test_negative_second_tap_is_a_result_not_an_error():
    # Cd wired straight: the search still returns a code, and the sign reaches the bench
    result = trim.choose_code(lambda code: ((13 + 0.45 * code) * 0.1218, -(13 + 0.45 * code) * 0.0625))
    assert result["g_beta2_gamma"] < 0
    assert result["code"] in trim.CODES
