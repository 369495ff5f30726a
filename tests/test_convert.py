import numpy as np
import pytest

from nsadc import convert

VDD = 1.2
STF = 0.75
LSB = 1.875e-3


def levels(code):
    return [VDD if (code >> bit) & 1 else 0.0 for bit in range(10, -1, -1)]


def test_decode_known_codes():
    assert convert.decode(levels(0), VDD) == 0
    assert convert.decode(levels(1039), VDD) == 1039
    assert convert.decode(levels(861), VDD) == 861


@pytest.mark.parametrize("bad", [levels(5)[:10], levels(5) + [0.0], levels(1040)])
def test_decode_rejects_wrong_length_or_range(bad):
    with pytest.raises(ValueError):
        convert.decode(bad, VDD)


def test_decode_rejects_a_mid_rail_bit():
    garbled = levels(5)
    garbled[3] = 0.6
    with pytest.raises(ValueError):
        convert.decode(garbled, VDD)


def test_ideal_code_scale_and_sign():
    assert convert.ideal_code(0.1, STF, LSB) == pytest.approx(519.5 + 40.0)
    assert convert.ideal_code(-0.1, STF, LSB) == pytest.approx(519.5 - 40.0)


def shaped_codes(vin):
    """Codes of an ideal second-order loop with the target coefficients."""
    codes, residues = [], [0.0, 0.0]
    for value in vin:
        vx = STF * value / LSB + 1.949 * residues[-1] - 1.0 * residues[-2]
        code = int(np.clip(np.floor(vx + 519.5 + 0.5), 0, 1039))
        codes.append(code)
        residues.append(vx - (code - 519.5))
    return np.array(codes), np.array(residues[2:])


def test_track_error_of_an_ideal_loop_is_small():
    vin = np.linspace(0.845, 0.855, 12)
    codes, _ = shaped_codes(vin)
    assert abs(convert.track_error(codes, vin, STF, LSB)) < 0.5


def test_track_error_sees_a_factor_of_two_and_a_sign():
    vin = np.linspace(0.4, 0.41, 12)
    codes, _ = shaped_codes(vin)
    assert abs(convert.track_error(codes, vin, 2 * STF, LSB)) > 100
    assert abs(convert.track_error(codes, -vin, STF, LSB)) > 100


def test_track_error_picks_the_worst_window_in_either_order():
    vin = np.zeros(10)
    rising = 519.5 + np.array([0, 0, 0, 0, 0, 0, 0, 0, 8, 16], dtype=float)
    falling = rising[::-1]
    assert convert.track_error(rising, vin, STF, LSB) == pytest.approx(3.0)
    assert convert.track_error(falling, vin, STF, LSB) == pytest.approx(3.0)
    assert convert.track_error(1039 - rising, vin, STF, LSB) == pytest.approx(-3.0)


def test_track_error_rejects_short_or_unmatched_series():
    with pytest.raises(ValueError):
        convert.track_error([1, 2, 3], [0, 0, 0], STF, LSB)
    with pytest.raises(ValueError):
        convert.track_error(np.ones(9), np.zeros(8), STF, LSB)


def test_residue_and_startup():
    residues = np.array([5.0, -2.0, 0.3, -0.4, 0.2]) * LSB
    assert convert.residue_max(residues[2:], LSB) == pytest.approx(0.4)
    assert convert.startup_conversions(residues, LSB) == 2
    assert convert.startup_conversions(residues[::-1][:3], LSB) == 0
    with pytest.raises(ValueError):
        convert.startup_conversions(residues[::-1], LSB)


def test_loop_error_known_answer_and_swapped_feedback():
    vin = np.linspace(0.1, 0.2, 6)
    vres = np.array([0.4, -0.3, 0.2, 0.45, -0.1, 0.0]) * LSB
    vx = STF * vin.copy()
    vx[2:] += 1.949 * vres[1:-1] - 1.0 * vres[:-2]
    assert convert.loop_error(vx, vin, vres, STF, 1.949, 1.0, LSB) == pytest.approx(0.0, abs=1e-9)
    assert convert.loop_error(vx, vin, vres, STF, 1.949, -1.0, LSB) > 0.5
    assert convert.loop_error(vx, vin, -vres, STF, 1.949, 1.0, LSB) > 0.5


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 101)
    assert convert.average_power(time, [(np.full(101, 1.2), np.full(101, 50e-6))]) == pytest.approx(60e-6)
    pulse = np.where(time < 0.5e-6, 100e-6, 0.0)
    assert convert.average_power(time, [(np.full(101, 1.0), pulse)]) == pytest.approx(50e-6, rel=0.02)


def test_average_power_rejects_garbled_time():
    with pytest.raises(ValueError):
        convert.average_power([0, 0], [([1, 1], [1, 1])])
    with pytest.raises(ValueError):
        convert.average_power([0, 1, 2], [([1, 1], [1, 1])])
