import math

import pytest

from nsadc import trim


def fida(gain0=13.0, ratio=1.028, bend=0.0, beta1=0.1218, beta2_gamma=0.0625):
    """Gain and tap runs of a FIDA whose gain rises by the factor RATIO a code."""
    calls = []

    def gain(code):
        return gain0 * ratio ** code * math.exp(bend * code * (code - 15))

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
    line = trim.gain_curve({0: 13.0, 15: 13.0 * 1.028 ** 15})
    assert line(7) == pytest.approx(13.0 * 1.028 ** 7)
    assert line(7) < 13.0 + (13.0 * 1.028 ** 15 - 13.0) * 7 / 15
    bent = trim.gain_curve({0: 13.0, 15: 13.0 * 1.028 ** 15, 5: 15.2})
    assert bent(5) == pytest.approx(15.2)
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
    # G = 13.3 * 1.028 ** code reaches 16.0 at code 6.7, so code 7 (G = 16.136) wins
    measure_gain, measure_taps, calls, _ = fida(gain0=13.3)
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    gain = 13.3 * 1.028 ** 7
    assert result["code"] == 7
    assert result["gain"] == pytest.approx(gain)
    assert result["g_beta1"] == pytest.approx(gain * 0.1218)
    assert result["g_beta2_gamma"] == pytest.approx(gain * 0.0625)
    assert result["error"] == pytest.approx(gain * 0.0625 - 1.0)
    assert calls == [("gain", 0), ("gain", 15), ("taps", 7)]
    assert result["end_gains"] == {0: 13.3, 15: pytest.approx(13.3 * 1.028 ** 15)}


def test_a_wrong_guess_costs_a_second_tap_run():
    # the guessed ratios are 10 % low, so the first tap run lands four codes too high
    measure_gain, measure_taps, calls, brute_force = fida(gain0=13.3)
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
    measure_gain, measure_taps, calls, brute_force = fida(gain0=16.0 / 1.028 ** 6.5 + 0.001)
    result = trim.search(measure_gain, measure_taps, 0.1218, 0.0625)
    assert sorted(code for kind, code in calls if kind == "taps") == [6, 7]
    assert result["code"] == brute_force()


def test_bank_words_widen_the_reservoir_steps():
    units = [trim.reservoir_units(code) for code in trim.CODES]
    assert units == [33, 35, 37, 39, 42, 44, 46, 48, 52, 59, 66, 73, 82, 95, 115, 143]
    ratios = [larger / smaller for smaller, larger in zip(units, units[1:])]
    assert all(ratio > 1.04 for ratio in ratios)
    assert max(ratios[:4]) < 1.08 and min(ratios[-3:]) > 1.12
    assert len(set(trim.BANK_WORDS)) == 16 and max(trim.BANK_WORDS) < 2 ** len(trim.BANK_UNITS)


def test_bank_bits_put_bank5_first():
    assert trim.BANK_PINS == ["BANK5", "BANK4", "BANK3", "BANK2", "BANK1", "BANK0"]
    assert trim.bank_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.bank_bits(4) == [0, 0, 0, 1, 0, 0]
    assert trim.bank_bits(13) == [1, 0, 0, 1, 1, 0]
    assert trim.reservoir_units(13) == 33 + 49 + 9 + 4


@pytest.mark.parametrize("bad", [-1, 16, 3.0, True, "4", None])
def test_bank_rejects_codes_outside_the_trim(bad):
    with pytest.raises(ValueError):
        trim.bank_bits(bad)
    with pytest.raises(ValueError):
        trim.reservoir_units(bad)


def prior_shaped(scale=1.0, tilt=0.0, beta1=0.1166, beta2_gamma=0.0584):
    """Tap runs of a FIDA whose G is the prior curve, scaled and tilted on log G."""
    calls = []

    def gain(code):
        return scale * trim.prior_curve({})(code) * math.exp(tilt * code)

    def measure_taps(code):
        calls.append(code)
        return gain(code), gain(code) * beta1, gain(code) * beta2_gamma

    def brute_force():
        return min(trim.CODES, key=lambda code: trim.worst_error(gain(code) * beta1, gain(code) * beta2_gamma))

    return measure_taps, calls, brute_force


def test_prior_curve_is_the_prior_scaled_and_tilted_through_the_points():
    prior = trim.prior_curve({})
    for code, gain in trim.PRIOR_GAINS.items():
        assert prior(code) == pytest.approx(gain)
    scaled = trim.prior_curve({8: 2 * trim.PRIOR_GAINS[8]})
    assert scaled(3) == pytest.approx(2 * prior(3))
    tilted = trim.prior_curve({4: 17.0, 12: 19.0})
    assert tilted(4) == pytest.approx(17.0) and tilted(12) == pytest.approx(19.0)


@pytest.mark.parametrize("points", [{4: math.nan}, {4: -1.0}, {4: "x"}])
def test_prior_curve_rejects_bad_points(points):
    with pytest.raises(ValueError):
        trim.prior_curve(points)


@pytest.mark.parametrize("scale", [0.8, 0.9, 1.0, 1.1, 1.25])
@pytest.mark.parametrize("tilt", [0.0, 0.005, -0.005])
def test_search_on_the_prior_makes_no_gain_run_and_finds_the_code(scale, tilt):
    measure_taps, calls, brute_force = prior_shaped(scale, tilt)

    def measure_gain(code):
        raise AssertionError("no gain run with the prior")

    result = trim.search(measure_gain, measure_taps, 0.1166, 0.0584, use_prior=True)
    assert result["code"] == brute_force()
    assert result["end_gains"] == {}
    assert 1 <= len(calls) <= trim.MAX_TAP_RUNS


def test_an_inverting_fida_ends_the_search_at_its_first_taps():
    _, measure_taps, calls, _ = fida()

    def inverted(code):
        return tuple(-value for value in measure_taps(code))

    found = trim.search(None, inverted, 0.1218, 0.0625, use_prior=True)
    assert len(calls) == 1
    assert found["gain"] < 0 and found["g_beta1"] < 0 and found["g_beta2_gamma"] < 0
    assert found["error"] > 1.9
