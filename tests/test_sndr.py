import numpy as np
import pytest

from nsadc import sndr

AMPLITUDE = 350.0


def noisy_tone(sigma: float, seed: int = 3) -> np.ndarray:
    generator = np.random.default_rng(seed)
    return 519.5 + sndr.tone(AMPLITUDE, phase=0.3) + generator.normal(0.0, sigma, sndr.POINTS)


def expected_snr(sigma: float, osr: int) -> float:
    # white noise spreads evenly over the 4096 bins up to fs/2
    kept = (sndr.band_edge_bin(osr) - sndr.DC_BINS + 1 - (2 * sndr.TONE_BINS + 1)) / (sndr.POINTS / 2)
    return 10 * np.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * kept))


def test_the_tone_sits_in_bin_57_and_the_bands_end_at_fs_over_2_osr():
    assert sndr.tone_bin() == 57
    assert sndr.band_edge_bin(8) == 512
    assert sndr.band_edge_bin(16) == 256


@pytest.mark.parametrize("osr", [8, 16])
def test_white_noise_of_known_power(osr):
    sigma = 2.0
    found = sndr.sndr(noisy_tone(sigma), osr)["sndr_db"]
    assert found == pytest.approx(expected_snr(sigma, osr), abs=0.4)


def test_a_factor_of_two_in_noise_moves_sndr_by_6_db():
    assert sndr.sndr(noisy_tone(1.0), 8)["sndr_db"] - sndr.sndr(noisy_tone(2.0), 8)["sndr_db"] \
        == pytest.approx(6.02, abs=0.5)


def test_the_two_bands_differ_by_3_db_in_white_noise():
    record = noisy_tone(1.0)
    assert sndr.sndr(record, 16)["sndr_db"] - sndr.sndr(record, 8)["sndr_db"] == pytest.approx(3.0, abs=0.5)


def test_one_harmonic_sets_the_sndr():
    third = AMPLITUDE * 10 ** (-70 / 20) * np.sin(3 * 2 * np.pi * sndr.TONE_HZ / sndr.SAMPLE_RATE_HZ
                                                   * np.arange(sndr.POINTS))
    record = 519.5 + sndr.tone(AMPLITUDE) + third + np.random.default_rng(5).normal(0.0, 1e-4, sndr.POINTS)
    assert sndr.sndr(record, 8)["sndr_db"] == pytest.approx(70.0, abs=0.1)
    assert sndr.sndr(record, 16)["sndr_db"] == pytest.approx(70.0, abs=0.1)


def test_a_spur_between_the_band_edges_counts_at_osr_8_only():
    spur_bin = 400
    spur = 1.0 * np.sin(2 * np.pi * spur_bin / sndr.POINTS * np.arange(sndr.POINTS))
    clean = 519.5 + sndr.tone(AMPLITUDE) + np.random.default_rng(7).normal(0.0, 0.05, sndr.POINTS)
    assert sndr.sndr(clean + spur, 8)["sndr_db"] < sndr.sndr(clean, 8)["sndr_db"] - 10
    assert sndr.sndr(clean + spur, 16)["sndr_db"] == pytest.approx(sndr.sndr(clean, 16)["sndr_db"], abs=0.1)


def test_dc_is_excluded():
    record = noisy_tone(1.0)
    assert sndr.sndr(record + 200.0, 8)["sndr_db"] == pytest.approx(sndr.sndr(record, 8)["sndr_db"], abs=1e-9)


def test_a_larger_tone_reads_higher():
    small = sndr.sndr(519.5 + 0.5 * sndr.tone(AMPLITUDE) + np.random.default_rng(3).normal(0, 1.0, sndr.POINTS), 8)
    large = sndr.sndr(noisy_tone(1.0), 8)
    assert large["sndr_db"] - small["sndr_db"] == pytest.approx(6.02, abs=0.5)


@pytest.mark.parametrize("record", [np.zeros(100), np.full(sndr.POINTS, 519.0), np.r_[noisy_tone(1.0)[:-1], np.nan]])
def test_a_missing_or_garbled_record_fails(record):
    with pytest.raises(sndr.RecordError):
        sndr.sndr(record, 8)


def test_a_record_whose_tone_is_elsewhere_fails():
    shifted = 519.5 + AMPLITUDE * np.sin(2 * np.pi * 80 / sndr.POINTS * np.arange(sndr.POINTS))
    with pytest.raises(sndr.RecordError):
        sndr.sndr(shifted + np.random.default_rng(1).normal(0, 1.0, sndr.POINTS), 8)


def test_an_unknown_osr_fails():
    with pytest.raises(sndr.RecordError):
        sndr.sndr(noisy_tone(1.0), 12)
