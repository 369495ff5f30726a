import math

import numpy as np
import pytest

from nsadc import noise

KELVIN = 300.15
KT = noise.BOLTZMANN * KELVIN


def rc_spectrum(resistance, capacitance, points_per_decade=20, decades=(-3, 5)):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = corner * np.logspace(decades[0], decades[1], (decades[1] - decades[0]) * points_per_decade + 1)
    psd = 4 * KT * resistance / (1 + (freq / corner) ** 2)
    return freq, psd


# PSD INTEGRATION

def test_rc_spectrum_integrates_to_ktc():
    freq, psd = rc_spectrum(1e3, 1e-12)
    assert noise.integrate_psd(freq, psd) == pytest.approx(KT / 1e-12, rel=0.01)


def test_ten_points_a_decade_are_enough():
    freq, psd = rc_spectrum(250.0, 3.4e-12, points_per_decade=10)
    assert noise.integrate_psd(freq, psd) == pytest.approx(KT / 3.4e-12, rel=0.01)


def test_integral_scales_with_the_psd():
    freq, psd = rc_spectrum(1e3, 1e-12)
    assert noise.integrate_psd(freq, 2 * psd) / noise.integrate_psd(freq, psd) == pytest.approx(2.0)


def test_missing_point_fails():
    freq, psd = rc_spectrum(1e3, 1e-12)
    with pytest.raises(ValueError, match="gap"):
        noise.integrate_psd(np.delete(freq, 40), np.delete(psd, 40))


def test_short_psd_fails():
    freq, psd = rc_spectrum(1e3, 1e-12)
    with pytest.raises(ValueError):
        noise.integrate_psd(freq, psd[:-1])


@pytest.mark.parametrize("bad", [float("nan"), -1e-20])
def test_garbled_psd_fails(bad):
    freq, psd = rc_spectrum(1e3, 1e-12)
    psd = psd.copy()
    psd[10] = bad
    with pytest.raises(ValueError):
        noise.integrate_psd(freq, psd)


def test_falling_frequencies_fail():
    freq, psd = rc_spectrum(1e3, 1e-12)
    with pytest.raises(ValueError):
        noise.integrate_psd(freq[::-1], psd[::-1])


# CHARGE AND kT/C

def test_charge_through_a_switch_gives_the_loop_ktc():
    # A switch R between two capacitors: the current noise through it integrates to a
    # charge of variance kT*Cs, Cs the two in series.
    resistance, c1, c2 = 500.0, 3.4e-12, 0.8e-12
    series = c1 * c2 / (c1 + c2)
    freq, _ = rc_spectrum(resistance, series, decades=(-4, 5))
    omega = 2 * math.pi * freq
    current = 4 * KT / resistance * (omega * resistance * series) ** 2 / (1 + (omega * resistance * series) ** 2)
    charge = noise.integrate_psd(freq, noise.charge_psd(freq, current))
    assert charge == pytest.approx(KT * series, rel=0.01)


def test_ktc_value():
    assert noise.ktc_v(1e-12, 27.0) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.ktc_v(4e-12, 27.0) == pytest.approx(noise.ktc_v(1e-12, 27.0) / 2)


@pytest.mark.parametrize("capacitance, temp", [(0.0, 27.0), (-1e-12, 27.0), (1e-12, -300.0),
                                               (float("nan"), 27.0)])
def test_ktc_rejects_nonsense(capacitance, temp):
    with pytest.raises(ValueError):
        noise.ktc_v(capacitance, temp)


# INTEGRATING NODES

def integrator(gm=1e-3, capacitance=1e-12, resistance=1e5, excess=1.5):
    """A transconductor into R and C: onoise and |H| of its output."""
    freq = np.logspace(5, 12, 71)
    omega = 2 * math.pi * freq
    impedance = resistance / np.abs(1 + 1j * omega * resistance * capacitance)
    current_psd = 4 * KT * excess * gm
    return freq, np.sqrt(current_psd) * impedance, gm * impedance


def test_integration_variance_reads_the_current_noise():
    freq, onoise, gain = integrator()
    expected = 4 * KT * 1.5 * 1e-3 / (2 * 1e-3 * 1e-12)
    assert noise.integration_variance(freq, onoise, gain) == pytest.approx(expected, rel=0.05)


def test_integration_variance_needs_a_pole():
    freq, onoise, gain = integrator(resistance=1e-3)
    with pytest.raises(ValueError, match="pole"):
        noise.integration_variance(freq, onoise, gain)


def test_integration_variance_rejects_a_white_floor():
    freq, onoise, gain = integrator()
    with pytest.raises(ValueError, match="integrating"):
        noise.integration_variance(freq, np.hypot(onoise, 3e-8), gain)


def test_integration_rate_is_gm_over_c():
    freq, _, gain = integrator()
    assert noise.integration_rate(freq, gain) == pytest.approx(1e-3 / 1e-12, rel=0.05)


# SWITCH WEIGHT

def test_switch_weight_of_a_constant_rate_is_one():
    times = np.linspace(1e-9, 60e-9, 60)
    assert noise.switch_weight(times, 2e9 * times, 2e9) == pytest.approx(1.0)


def test_switch_weight_of_a_decaying_rate():
    # G = a ln(1 + t/tau) starts at the rate a/tau
    amplitude, tau, window = 4.0, 1e-9, 60e-9
    times = np.linspace(window / 2400, window, 2400)
    gains = amplitude * np.log1p(times / tau)
    expected = (1 - tau / (tau + window)) / math.log1p(window / tau)
    assert noise.switch_weight(times, gains, amplitude / tau) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("times, gains, rate", [([1e-9, 2e-9], [1.0], 1e9), ([2e-9, 1e-9], [1.0, 2.0], 1e9),
                                                ([1e-9, 2e-9], [1.0, 2.0], 0.0),
                                                ([1e-9, 2e-9], [1.0, float("nan")], 1e9)])
def test_switch_weight_rejects_nonsense(times, gains, rate):
    with pytest.raises(ValueError):
        noise.switch_weight(times, gains, rate)


# TRIP POINT

def test_flip_point_between_neighbours():
    assert noise.flip_point([-2e-3, -1e-3, 0.0, 1e-3], [0, 0, 1, 1]) == pytest.approx(-0.5e-3)


def test_flip_point_in_any_order():
    assert noise.flip_point([1e-3, -1e-3, 0.0, -2e-3], [1, 0, 1, 0]) == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1], [0, 0, 2, 1]])
def test_flip_point_needs_one_rising_flip(bits):
    with pytest.raises(ValueError):
        noise.flip_point([-2e-3, -1e-3, 0.0, 1e-3], bits)


# WRDATA FILES

def test_read_columns():
    rows = noise.read_columns(" 1.0e+05  2.5e-07\n 1.2e+05  2.4e-07\n", 2)
    assert rows.shape == (2, 2) and rows[1, 1] == pytest.approx(2.4e-7)


@pytest.mark.parametrize("text", ["", "1.0e5 2e-7\n1.2e5\n", "1.0e5 abc\n", "1.0e5 nan\n"])
def test_read_columns_rejects_garbled_files(text):
    with pytest.raises(ValueError):
        noise.read_columns(text, 2)
