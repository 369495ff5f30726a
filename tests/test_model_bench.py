import numpy as np
import pytest

from nsadc import model_bench, sndr, transfer_bench


def test_cubic_harmonics_of_known_terms():
    amplitude = 0.9
    hd2, hd3 = model_bench.cubic_harmonics([0.0, 390.0, 0.0, -0.39], amplitude)
    expected = 20 * np.log10(0.25 * 0.39 * amplitude ** 3 / (390 * amplitude - 0.75 * 0.39 * amplitude ** 3))
    assert hd3 == pytest.approx(expected, abs=1e-9)
    assert hd2 < -250
    hd2, _ = model_bench.cubic_harmonics([0.0, 390.0, 0.039, 0.0], amplitude)
    assert hd2 == pytest.approx(20 * np.log10(0.5 * 0.039 * amplitude / 390), abs=1e-9)


def test_cubic_harmonics_agree_with_the_transfer_bench_fit():
    levels = transfer_bench.staircase()[1:]
    polynomial = [0.1, 386.0, 0.4, -0.9]
    output = np.polynomial.polynomial.polyval(levels, polynomial)
    amplitude = 10 ** (-1 / 20)
    fitted = transfer_bench.harmonics(levels, output, amplitude)
    assert model_bench.cubic_harmonics(polynomial, amplitude) == pytest.approx(fitted, abs=0.2)


def test_transfer_polynomial_recovers_a_cubic_from_five_points():
    levels = transfer_bench.staircase(model_bench.STATIC_POINTS)[1:]
    polynomial = [-0.15, 386.1, 0.004, -0.13]
    fitted = model_bench.transfer_polynomial(levels, np.polynomial.polynomial.polyval(levels, polynomial))
    assert fitted == pytest.approx(polynomial, rel=1e-6, abs=1e-9)
    with pytest.raises(ValueError):
        model_bench.transfer_polynomial(levels[:3], levels[:3])
    with pytest.raises(ValueError):
        model_bench.transfer_polynomial(levels, np.r_[levels[:-1], np.nan])


def test_the_tone_record_starts_with_the_warm_up():
    inputs = model_bench.tone_inputs()
    assert inputs.size == model_bench.WARM_UP + sndr.POINTS
    assert np.max(np.abs(inputs)) == pytest.approx(10 ** (-1 / 20), rel=1e-3)
