import numpy as np
import pytest

from nsadc import linearity


def uniform_codes(first=100, last=900, per_code=20):
    return np.repeat(np.arange(first, last + 1), per_code)


def test_a_uniform_histogram_has_no_dnl_or_inl():
    dnl, inl = linearity.histogram(uniform_codes(), 100, 900)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)


def test_a_wide_code_and_a_missing_code():
    codes = list(uniform_codes())
    codes += [400] * 20
    codes = [code for code in codes if code != 600]
    dnl, _ = linearity.histogram(codes, 100, 900)
    assert dnl[400 - 100] == pytest.approx(1.0, abs=0.01)
    assert dnl[600 - 100] == pytest.approx(-1.0, abs=0.01)
    assert dnl[300 - 100] == pytest.approx(0.0, abs=0.01)


def test_a_bow_shows_in_the_inl_either_way():
    widths = np.rint(20 * (1 + 0.2 * np.sin(np.linspace(0, 2 * np.pi, 801)))).astype(int)
    codes = np.repeat(np.arange(100, 901), widths)
    _, inl = linearity.histogram(codes, 100, 900)
    assert np.max(np.abs(inl)) > 10
    _, inverted = linearity.histogram(np.repeat(np.arange(100, 901), widths[::-1]), 100, 900)
    assert np.max(np.abs(inverted)) == pytest.approx(np.max(np.abs(inl)), rel=0.05)


def test_averaged_inl_of_a_straight_and_a_bent_transfer():
    inputs = np.linspace(-1, 1, 4096)
    assert np.max(np.abs(linearity.averaged_inl(inputs, 519.5 + 390 * inputs))) < 1e-9
    bent = 519.5 + 390 * inputs + 2.0 * inputs ** 2
    error = linearity.averaged_inl(inputs, bent)
    assert np.max(error) - np.min(error) == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("codes", [[], [np.nan] * 100, list(range(100, 200))])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        linearity.histogram(codes, 100, 199)


def test_mismatched_ramp_fails():
    with pytest.raises(ValueError):
        linearity.averaged_inl(np.linspace(-1, 1, 100), np.zeros(99))
