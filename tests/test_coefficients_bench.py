import math

import numpy as np
import pytest

from nsadc import coefficients_bench as bench


def residue_run(vres, gain, tap1, tap2, offset=0.0, cres1_offset=0.0):
    return {
        "vres": vres + offset,
        "cres1_before": cres1_offset,
        "cres1_after": cres1_offset + gain * (vres + offset),
        "vx1": tap1 * (vres + offset) + 3e-4,
        "vx2": -tap2 * (vres + offset) - 2e-4,
    }


def test_taps_known_answer_with_offsets():
    runs = {"pos": residue_run(1.5e-3, 16.0, 1.955, 1.0, offset=2e-4, cres1_offset=1e-3),
            "neg": residue_run(-1.5e-3, 16.0, 1.955, 1.0, offset=2e-4, cres1_offset=1e-3)}
    result = bench.taps(runs)
    assert result["gain"] == pytest.approx(16.0)
    assert result["g_beta1"] == pytest.approx(1.955)
    assert result["g_beta2_gamma"] == pytest.approx(1.0)


def test_straight_cd_gives_a_negative_second_tap():
    runs = {"pos": residue_run(1.5e-3, 16.0, 1.955, -1.0), "neg": residue_run(-1.5e-3, 16.0, 1.955, -1.0)}
    assert bench.taps(runs)["g_beta2_gamma"] == pytest.approx(-1.0)


def test_swapped_polarities_give_the_same_taps():
    pos, neg = residue_run(1.5e-3, 16.0, 1.9, 0.97), residue_run(-1.5e-3, 16.0, 1.9, 0.97)
    assert bench.taps({"pos": pos, "neg": neg}) == pytest.approx(bench.taps({"pos": neg, "neg": pos}))


def test_missing_or_garbled_run_raises():
    pos = residue_run(1.5e-3, 16.0, 1.9, 1.0)
    with pytest.raises(KeyError):
        bench.taps({"pos": pos})
    broken = dict(pos, vx2=math.nan)
    with pytest.raises(ValueError):
        bench.taps({"pos": pos, "neg": dict(broken, vres=-1.5e-3)})
    with pytest.raises(ValueError):
        bench.slope(1.0, 2.0, 1e-3, 1e-3)
    with pytest.raises(ValueError):
        bench.slope("1.0", 2.0, 1e-3, -1e-3)


def test_gain_from_two_conversions_cancels_the_fida_offset():
    offset = 3e-4
    first = {"vres": 2e-3, "cres1_before": 1e-4, "cres1_after": 1e-4 + 15.0 * (2e-3 + offset)}
    second = {"vres": -2e-3, "cres1_before": -3e-4, "cres1_after": -3e-4 + 15.0 * (-2e-3 + offset)}
    assert bench.gain(first, second) == pytest.approx(15.0)
    assert bench.gain(second, first) == pytest.approx(15.0)


@pytest.mark.parametrize("tau0", [0.8, 3.0, 11.0])
def test_fit_tau0_recovers_a_log_law(tau0):
    times = np.array(bench.GAIN_TIMES_NS, dtype=float)
    gains = 5.5 * np.log1p(times / tau0)
    amplitude, fitted, delay = bench.fit_tau0(times, gains)
    assert fitted == pytest.approx(tau0, rel=1e-3)
    assert amplitude == pytest.approx(5.5, rel=1e-3)
    assert delay == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("delay", [1.3, 4.5])
def test_fit_tau0_finds_a_late_start(delay):
    times = np.array(bench.GAIN_TIMES_NS, dtype=float)
    gains = np.where(times > delay, 5.5 * np.log1p(np.clip(times - delay, 0, None) / 6.0), -0.01)
    amplitude, fitted, found = bench.fit_tau0(times, gains)
    assert found == pytest.approx(delay, abs=0.05)
    assert fitted == pytest.approx(6.0, rel=0.02)
    assert amplitude == pytest.approx(5.5, rel=0.02)


def test_fit_tau0_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.fit_tau0([2, 4, 6], [1, 2, 3])
    with pytest.raises(ValueError):
        bench.fit_tau0([2, 4, 6, 10], [1, 2, math.nan, 4])
    with pytest.raises(ValueError):
        bench.fit_tau0([2, 4, 6, 10], [4, 3, 2, 1])
    with pytest.raises(ValueError):
        bench.fit_tau0([2, 4, 6, 10, 15], [-1, -2, 1, 2, 3])


def test_input_levels_change_mid_conversion():
    text = bench._input_pwl([2e-3, 0.0], "+")
    change = bench.at_ns(0, 10.0)
    assert text.startswith("pwl(0.0000n {0.5+polarity*0.001}")
    assert f"{change:.4f}n {{0.5+polarity*0.001}}" in text
    assert f"{change + 0.1:.4f}n {{0.5+polarity*0}}" in text


def test_tolerance_scale_multiplies_reltol_and_vntol(monkeypatch):
    monkeypatch.delenv(bench.SCALE_VARIABLE, raising=False)
    assert bench.options_line({"reltol": 1e-4, "vntol": 1e-6}) == ".options method=gear reltol=0.0001 vntol=1e-06 klu"
    monkeypatch.setenv(bench.SCALE_VARIABLE, "0.5")
    assert bench.options_line({"reltol": 1e-4, "vntol": 1e-6}) == ".options method=gear reltol=5e-05 vntol=5e-07 klu"
    for bad in ("0", "2", "half", "-0.5"):
        monkeypatch.setenv(bench.SCALE_VARIABLE, bad)
        with pytest.raises(ValueError):
            bench.tolerance_scale()


def test_trim_search_measures_the_ends_then_the_taps(monkeypatch):
    runs = []

    def measure_coefficients(code):
        runs.append(("taps", code))
        gain = 13.0 + 0.45 * code
        return {"gain": gain, "g_beta1": gain * 0.1218, "g_beta2_gamma": gain * 0.0625}

    def measure_gain(code):
        runs.append(("gain", code))
        return {"gain": 13.0 + 0.45 * code, "tau0_ns": 2.0}

    monkeypatch.setattr(bench, "measure_coefficients", measure_coefficients)
    monkeypatch.setattr(bench, "measure_gain", measure_gain)
    result = bench.trim_search()
    assert runs[:2] == [("gain", 0), ("gain", 15)]
    assert result["code"] == 7
    assert result["gain"] == pytest.approx(16.15)
    assert result["g_beta1"] == pytest.approx(16.15 * 0.1218)
    assert result["taps"][7]["g_beta2_gamma"] == pytest.approx(16.15 * 0.0625)
    assert set(result["gains"]) == {0, 15}
    assert result["gains"][15]["tau0_ns"] == 2.0
