import math

import numpy as np
import pytest

from nsadc import model, timing, transfer_bench

LSB_V = 1.918e-3
STF = 0.752
K = 0.97
G = 16.0
G_BETA1 = 1.955
G_BETA2_GAMMA = 1.0
TRANSFER = (0.7, 392.0, -4.0, 9.0)      # LSB against volts, lowest order first
RAMP = np.linspace(-0.95, 0.95, 160)
GAMMA = 0.4
BETA2 = G_BETA2_GAMMA / (G * GAMMA)
FIDA_TAPS = (G_BETA1 / G, -BETA2 * GAMMA)     # one FIDA sample reaches two conversions


def settings(**changes):
    parameters = model.converter_parameters(LSB_V, STF, K, G, G_BETA1, G_BETA2_GAMMA, TRANSFER)
    parameters.update(changes)
    return parameters


def poly(vin):
    return np.polynomial.polynomial.polyval(vin, TRANSFER)


def loop_error_lsb(result, inputs):
    r = np.concatenate([[0.0, 0.0], result["residues_v"]])
    predicted = LSB_V * poly(np.asarray(inputs)) + G_BETA1 * r[1:-1] - G_BETA2_GAMMA * r[:-2]
    return (result["vx_v"] - predicted) / LSB_V


@pytest.fixture(scope="module")
def ramp(tmp_path_factory):
    return model.run(settings(), RAMP, tmp_path_factory.mktemp("ramp"))


# NOISE-FREE CONVERTER
def test_ramp_residues_and_loop_equation(ramp):
    assert len(ramp["codes"]) == len(RAMP)
    assert np.all(np.abs(ramp["residues_v"]) <= 0.5 * LSB_V + 1e-9)
    assert np.max(np.abs(loop_error_lsb(ramp, RAMP))) < 1e-6
    output_lsb = ramp["codes"] - timing.CODE_MID + ramp["residues_v"] / LSB_V
    assert np.allclose(output_lsb, ramp["vx_v"] / LSB_V, atol=1e-6)


def test_loop_coefficients_come_back_from_the_ramp(ramp):
    r = ramp["residues_v"]
    left = ramp["vx_v"][2:] - LSB_V * poly(RAMP[2:])
    fitted, *_ = np.linalg.lstsq(np.column_stack([r[1:-1], -r[:-2]]), left, rcond=None)
    assert fitted == pytest.approx([G_BETA1, G_BETA2_GAMMA], abs=1e-6)


@pytest.mark.parametrize("vin", [-0.61, 0.0, 0.2537])
def test_dc_mean_code(tmp_path, vin):
    result = model.run(settings(), [vin] * 64, tmp_path)
    assert np.all(np.abs(result["residues_v"]) <= 0.5 * LSB_V + 1e-9)
    assert np.max(np.abs(loop_error_lsb(result, [vin] * 64))) < 1e-6
    assert np.mean(result["codes"]) == pytest.approx(timing.CODE_MID + poly(vin), abs=0.05)


def test_straight_line_helper():
    parameters = model.converter_parameters(LSB_V, STF, K, G, G_BETA1, G_BETA2_GAMMA)
    assert parameters["c1"] == pytest.approx(STF / LSB_V)
    assert (parameters["c0"], parameters["c2"], parameters["c3"]) == (0.0, 0.0, 0.0)
    assert parameters["share"] == pytest.approx(STF / K)
    assert set(parameters) == set(model.PARAMETERS)
    quiet = [name for name in model.REAL_PARAMETERS if name.endswith(("noise_v", "offset_v", "sigma"))]
    assert len(quiet) == 9
    assert all(parameters[name] == 0.0 for name in quiet)


@pytest.mark.parametrize("changes", [{"g_beta1": -G_BETA1}, {"g_beta2_gamma": -G_BETA2_GAMMA},
                                     {"g_beta1": 2 * G_BETA1}, {"c1": -TRANSFER[1]}])
def test_wrong_gains_move_the_codes(tmp_path, ramp, changes):
    assert not np.array_equal(model.run(settings(**changes), RAMP, tmp_path)["codes"], ramp["codes"])


# CDAC MISMATCH
def test_cdac_seed(tmp_path, ramp):
    first = model.run(settings(cdac_unit_sigma=0.02, cdac_seed=11), RAMP, tmp_path / "first")
    again = model.run(settings(cdac_unit_sigma=0.02, cdac_seed=11), RAMP, tmp_path / "again")
    other = model.run(settings(cdac_unit_sigma=0.02, cdac_seed=12), RAMP, tmp_path / "other")
    none = model.run(settings(cdac_unit_sigma=0.0, cdac_seed=12), RAMP, tmp_path / "none")
    assert np.array_equal(first["codes"], again["codes"])
    assert np.array_equal(first["residues_v"], again["residues_v"])
    assert not np.array_equal(first["codes"], other["codes"])
    assert not np.array_equal(first["codes"], ramp["codes"])
    for name in ("codes", "residues_v", "vx_v"):
        assert np.array_equal(none[name], ramp[name])


def test_cdac_mismatch_size(tmp_path):
    # A plain SAR at half-LSB levels keeps every decision half an LSB from its threshold, so the
    # decisions are the ideal ones, and each code gives one weighted sum of the bits' step errors.
    sigma = 0.01
    levels_lsb = np.arange(-480, 480, 15) + 0.5
    decisions = np.array([transfer_bench.sar_decisions(level)[::-1] for level in levels_lsb]) * 2 - 1
    rows = decisions * np.array(timing.WEIGHTS)
    # An ideal SAR always takes opposite decisions 4 and 3, so only their sum comes back.
    assert np.all(decisions[:, 4] == -decisions[:, 3])
    assert np.linalg.matrix_rank(rows) == timing.DECISIONS - 1
    single = [index for index in range(timing.DECISIONS) if index not in (3, 4)]
    straight = model.converter_parameters(LSB_V, STF, K, G, 0.0, 0.0)
    inputs = levels_lsb / straight["c1"]
    spread = []
    for seed in range(24):
        straight.update(cdac_unit_sigma=sigma, cdac_seed=seed)
        result = model.run(straight, inputs, tmp_path)
        error_lsb = result["vx_v"] / LSB_V - (result["codes"] - timing.CODE_MID) - result["residues_v"] / LSB_V
        step_errors, *_ = np.linalg.lstsq(rows, error_lsb, rcond=None)
        assert np.max(np.abs(rows @ step_errors - error_lsb)) < 1e-9
        # each bit is the mean of its P and N units, so its step has sigma / sqrt(2 * units)
        spread.append(step_errors * np.sqrt(2 * np.array(timing.WEIGHTS)) / sigma)
    spread = np.array(spread)
    assert np.std(spread[:, single[1:]]) == pytest.approx(1.0, rel=0.15)
    assert np.std(spread[:, 0]) == pytest.approx(1.0, rel=0.25)


# OFFSET AND NOISE
def test_comparator_offset_shifts_the_mean_code(tmp_path):
    # Dither keeps a DC input out of limit cycles. The offset rides on the residue, so the loop
    # shapes it by the NTF at DC, and only a plain SAR moves by the whole offset.
    inputs = 0.1 + 0.002 * np.sin(np.arange(512) * 0.7)
    offset = 12 * LSB_V
    for gains, ntf_dc in (((0.0, 0.0), 1.0), ((G_BETA1, G_BETA2_GAMMA), 1 - G_BETA1 + G_BETA2_GAMMA)):
        plain = dict(g_beta1=gains[0], g_beta2_gamma=gains[1])
        base = model.run(settings(**plain), inputs, tmp_path / "base")
        moved = model.run(settings(comparator_offset_v=offset, **plain), inputs, tmp_path / "moved")
        shift = np.mean(moved["codes"][32:]) - np.mean(base["codes"][32:])
        assert shift == pytest.approx(ntf_dc * offset / LSB_V, abs=0.05)


@pytest.mark.parametrize("source, gain, lag", [
    ("ph5_noise_v", 1.0, 0.0),
    ("top_noise_v", STF / K, 0.0),
    ("cres1_noise_v", G_BETA1 / G, 0.0),
    ("cres2_noise_v", BETA2 * GAMMA, 0.0),
    ("cd_noise_v", BETA2 * (1 - GAMMA), 0.0),
    ("fida_noise_v", math.hypot(*FIDA_TAPS), FIDA_TAPS[0] * FIDA_TAPS[1] / math.hypot(*FIDA_TAPS) ** 2),
])
def test_noise_source_reaches_vx_with_its_gain(tmp_path, source, gain, lag):
    sigma = 2e-3
    inputs = np.full(512, 0.3)
    result = model.run(settings(**{source: sigma, "noise_seed": 5, "gamma": GAMMA}), inputs, tmp_path)
    left_v = loop_error_lsb(result, inputs)[2:] * LSB_V
    assert np.std(left_v) == pytest.approx(gain * sigma, rel=0.1)
    assert np.corrcoef(left_v[1:], left_v[:-1])[0, 1] == pytest.approx(lag, abs=0.1)


def test_loop_equation_holds_at_another_gamma(tmp_path):
    result = model.run(settings(gamma=GAMMA), RAMP, tmp_path)
    assert np.max(np.abs(loop_error_lsb(result, RAMP))) < 1e-6


def test_comparator_noise_size(tmp_path):
    # A plain SAR with its input 0.25 LSB above a code boundary takes the upper code with the
    # probability that the noise leaves the last decision where it belongs.
    sigma_lsb = 0.25
    boundary_lsb = 100
    plain = dict(g_beta1=0.0, g_beta2_gamma=0.0, comparator_noise_v=sigma_lsb * LSB_V, noise_seed=8)
    inputs = np.full(1024, (boundary_lsb + 0.25) / TRANSFER[1])
    result = model.run(settings(c0=0.0, c2=0.0, c3=0.0, **plain), inputs, tmp_path)
    lower, upper = timing.CODE_MID + boundary_lsb - 0.5, timing.CODE_MID + boundary_lsb + 0.5
    assert set(result["codes"]) <= {lower, upper}
    assert np.mean(result["codes"] == upper) == pytest.approx(0.5 * (1 + math.erf(0.25 / sigma_lsb / math.sqrt(2))),
                                                                abs=0.04)


def test_comparator_noise_is_seeded(tmp_path):
    first = model.run(settings(comparator_noise_v=1e-3, noise_seed=3), RAMP, tmp_path / "first")
    again = model.run(settings(comparator_noise_v=1e-3, noise_seed=3), RAMP, tmp_path / "again")
    other = model.run(settings(comparator_noise_v=1e-3, noise_seed=4), RAMP, tmp_path / "other")
    assert np.array_equal(first["codes"], again["codes"])
    assert not np.array_equal(first["residues_v"], other["residues_v"])


# BROKEN RUNS
def test_missing_or_unknown_parameter_fails(tmp_path):
    parameters = settings()
    del parameters["gamma"]
    with pytest.raises(model.ModelError):
        model.run(parameters, RAMP, tmp_path)
    with pytest.raises(model.ModelError):
        model.run(settings(g_beta_1=1.0), RAMP, tmp_path)


def test_missing_plusarg_is_fatal_in_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "plusargs", lambda parameters: [])
    with pytest.raises(model.ModelError, match="missing"):
        model.run(settings(), RAMP[:4], tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(model.ModelError):
        model.run(settings(), RAMP[:4], tmp_path)


def test_parse_reads_lines():
    parsed = model.parse("5 -1.5e-4 0.25\n1039 2e-3 -1\n", 2)
    assert parsed["codes"].tolist() == [5, 1039]
    assert parsed["residues_v"].tolist() == [-1.5e-4, 2e-3]
    assert parsed["vx_v"].tolist() == [0.25, -1.0]


@pytest.mark.parametrize("text", ["5 -1.5e-4 0.25\n", "", "5 -1.5e-4 0.25\n6 1e-4\n", "x 1e-4 0.2\n6 1e-4 0.2\n",
                                  "5 -1.5e-4 0.25\n6 nan 0.2\n", "5 -1.5e-4 0.25\n6 1e-4 0.2\n7 0 0\n"])
def test_parse_rejects_short_or_garbled_output(text):
    with pytest.raises(model.ModelError):
        model.parse(text, 2)


def test_an_inverting_fida_follows_the_loop_equation_with_its_signs(tmp_path):
    inputs = np.linspace(-0.3, 0.3, 48)
    inverted = model.run(settings(g=-G, g_beta1=-G_BETA1, g_beta2_gamma=-G_BETA2_GAMMA), inputs, tmp_path)
    r = np.concatenate([[0.0, 0.0], inverted["residues_v"]])
    predicted = LSB_V * poly(inputs) - G_BETA1 * r[1:-1] + G_BETA2_GAMMA * r[:-2]
    assert np.max(np.abs(inverted["vx_v"] - predicted)) / LSB_V < 1e-6


def test_a_zero_gain_is_fatal(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(settings(g=0.0), [0.0] * 4, tmp_path)


def test_a_run_takes_up_the_state_of_an_earlier_one(tmp_path, ramp):
    later = model.run(settings(start_residue1_v=ramp["residues_v"][1], start_residue2_v=ramp["residues_v"][0]),
                      RAMP[2:], tmp_path)
    assert np.array_equal(later["codes"], ramp["codes"][2:])
    assert np.allclose(later["residues_v"], ramp["residues_v"][2:], atol=1e-12)
    cold = model.run(settings(), RAMP[2:], tmp_path / "cold")
    assert not np.allclose(cold["vx_v"][:2], ramp["vx_v"][2:4], atol=1e-6)
