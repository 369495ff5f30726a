import math

import pytest

from nsadc import trim


def fida(gain0=13.0, step=0.45, bend=0.0, beta1=0.1218, beta2_gamma=0.0625):
    """Gain and tap runs of a FIDA whose gain rises by about STEP a code."""
    calls = []

    def gain(code):
        return gain0 + step * code + bend * code * (code - 15)

    def measure_gain(code):
        calls.append(("gain", code))
        return gain(code)

    def measure_taps(code):
        calls.append(("taps", code))
        return gain(code), gain(code) * beta1, gain(code) * beta2_gamma

    def brute_force():
        return min(trim.CODES, key=lambda code: trim.worst_error(gain(code) * beta1, gain(code) * beta2_gamma))

    return measure_gain, measure_taps, calls, brute_force


def test_errors_are_relative_to_the_targets():
    assert trim.coefficient_errors(1.949, 1.0) == (0.0, 0.0)
    first, second = trim.coefficient_errors(2.0469, 0.9)
    assert first == pytest.approx(0.05022, abs=1e-4)
    assert second == pytest.approx(-0.1)


def test_gain_curve_through_two_and_three_points():
    line = trim.gain_curve({0: 13.0, 15: 19.75})
    assert line(7) == pytest.approx(13.0 + 0.45 * 7)
    bent = trim.gain_curve({0: 13.0, 15: 19.75, 5: 14.75})
    assert bent(5) == pytest.approx(14.75)
    assert bent(10) != pytest.approx(line(10))


@pytest.mark.parametrize("points", [{0: 13.0}, {0: 13.0, 15: math.nan}, {0: 13.0, 15: -2.0}, {0: "x", 15: 1.0}])
def test_gain_curve_rejects_bad_points(points):
    with pytest.raises(ValueError):
        trim.gain_curve(points)


@pytest.mark.parametrize("gain0", [8.0, 11.0, 12.5, 13.0, 14.2, 15.9, 17.0, 20.0])
@pytest.mark.parametrize("bend", [0.0, 0.02, -0.02])
def test_code_matches_brute_force(gain0, bend):
    measure_gain, measure_taps, calls, brute_force = fida(gain0=gain0, bend=bend)
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    assert result["code"] == brute_force()
    assert [kind for kind, _ in calls].count("gain") == 2
    assert 1 <= [kind for kind, _ in calls].count("taps") <= trim.MAX_TAP_RUNS


def test_known_code_and_figures():
    # G = 13 + 0.45 code; 16.0 is reached at code 6.67, so code 7 (G = 16.15) wins
    measure_gain, measure_taps, calls, _ = fida()
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    assert result["code"] == 7
    assert result["gain"] == pytest.approx(16.15)
    assert result["g_beta1"] == pytest.approx(16.15 * 0.1218)
    assert result["g_beta2_gamma"] == pytest.approx(16.15 * 0.0625)
    assert result["error"] == pytest.approx(16.15 * 0.0625 - 1.0)
    assert calls == [("gain", 0), ("gain", 15), ("taps", 7)]
    assert result["end_gains"] == {0: 13.0, 15: pytest.approx(19.75)}


def test_a_wrong_guess_costs_a_second_tap_run():
    # the guessed ratios are 10 % low, so the first tap run lands two codes too high
    measure_gain, measure_taps, calls, brute_force = fida()
    result = trim.search(measure_gain, measure_taps, 0.1218 * 0.9, 0.0625 * 0.9)
    assert result["code"] == brute_force() == 7
    assert [kind for kind, _ in calls].count("taps") == 2
    assert calls[2][1] != 7


def test_ends_of_the_range():
    for gain0, code in ((30.0, 0), (2.0, 15)):
        measure_gain, measure_taps, _, _ = fida(gain0=gain0)
        assert trim.search(measure_gain, measure_taps, 0.1218, 0.0625)["code"] == code


def test_worse_coefficient_sets_the_code_either_way():
    # the first coefficient alone asks for code 3, the second alone for code 11
    for beta1, beta2_gamma in ((1.949 / 14.35, 1 / 17.95), (1.949 / 17.95, 1 / 14.35)):
        measure_gain, measure_taps, _, brute_force = fida(beta1=beta1, beta2_gamma=beta2_gamma)
        result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
        assert result["code"] == brute_force()
        assert 5 <= result["code"] <= 8
        errors = trim.coefficient_errors(result["g_beta1"], result["g_beta2_gamma"])
        assert errors[0] * errors[1] < 0


@pytest.mark.parametrize("bad", [None, "1.9 1.0", (16.0, 1.9), (16.0, 1.9, "x"), (16.0, math.nan, 1.0),
                                 (16.0, 1.9, math.inf)])
def test_garbled_tap_run_raises(bad):
    with pytest.raises(ValueError):
        trim.search(lambda code: 15.0, lambda code: bad, 0.12, 0.06)


def test_garbled_gain_run_raises():
    with pytest.raises(ValueError):
        trim.search(lambda code: math.nan, lambda code: (16.0, 1.9, 1.0), 0.12, 0.06)


def test_missing_measurement_raises():
    def measure(code):
        raise KeyError("g_beta1")

    with pytest.raises(KeyError):
        trim.search(lambda code: 15.0, measure, 0.12, 0.06)


def test_negative_second_tap_is_a_result_not_an_error():
    # Cd wired straight: the search still returns a code, and the sign reaches the bench
    measure_gain, measure_taps, _, _ = fida(beta2_gamma=-0.0625)
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    assert result["g_beta2_gamma"] < 0
    assert result["code"] in trim.CODES
    assert len(result["taps"]) <= trim.MAX_TAP_RUNS


def test_a_close_neighbour_is_measured_too():
    # G reaches 16.0 half-way between codes 6 and 7, so both are measured
    measure_gain, measure_taps, calls, brute_force = fida(gain0=16.0 - 0.45 * 6.5 + 0.001)
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    assert sorted(code for kind, code in calls if kind == "taps") == [6, 7]
    assert result["code"] == brute_force()
