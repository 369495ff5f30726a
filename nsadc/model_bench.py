"""Real-number model of the converter at one corner, its parameters from block simulations."""
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nsadc import coefficients_bench, model, noise, sim, sndr, timing, transfer_bench

# Five whole conversions fit the cubic of the static transfer that the model samples through.
# The distortion rows keep their own 17 in the transfer bench.
STATIC_POINTS = 5
WARM_UP = 64                # conversions before the record, while the FIR settles
FULL_SCALE_V = 1.0          # differential peak
GAMMA = 0.5                 # Cres2 and Cd are both 62 units
NOISE_SEED = 1
CDAC_SIGMA = 0.005          # the kit's mismatch of one 2 x 2 um cap_cmim
# SNDR with mismatched units spreads by 15 dB between draws, so the stretch row takes the
# worst of five fixed seeds.
CDAC_SEEDS = (1, 2, 3, 4, 5)
CDAC_SEED = CDAC_SEEDS[0]
PARAMETERS_FILE = "model_parameters.json"   # read back by the datasheet figures
NOISE_NAMES = ("top_noise_v", "ph5_noise_v", "cres1_noise_v", "cres2_noise_v", "cd_noise_v",
               "fida_noise_v", "comparator_noise_v")


def transfer_polynomial(levels, output_lsb) -> np.ndarray:
    """c0 to c3 of the static transfer in LSB against the differential input in V."""
    levels = np.asarray(levels, dtype=float)
    output_lsb = np.asarray(output_lsb, dtype=float)
    if levels.shape != output_lsb.shape or levels.size < 5:
        raise ValueError("the static transfer needs five or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(output_lsb))):
        raise ValueError("the static transfer holds a value that is not finite")
    return np.polynomial.polynomial.polyfit(levels, output_lsb, 3)


def cubic_harmonics(polynomial, amplitude: float) -> tuple:
    """HD2 and HD3 in dBc of a sine of AMPLITUDE through c0 + c1 x + c2 x^2 + c3 x^3."""
    _, c1, c2, c3 = (float(value) for value in polynomial)
    fundamental = abs(c1 * amplitude + 0.75 * c3 * amplitude ** 3)
    if not fundamental > 0:
        raise ValueError("the static transfer has no gain")
    second = abs(0.5 * c2 * amplitude ** 2)
    third = abs(0.25 * c3 * amplitude ** 3)
    return tuple(20 * math.log10(max(value, 1e-300) / fundamental) for value in (second, third))


def tone_inputs(dbfs: float = sndr.TONE_DBFS, points: int = sndr.POINTS) -> np.ndarray:
    """Differential input at each sampling instant: the warm-up, then the record."""
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    return sndr.tone(amplitude, WARM_UP + points)


def parameters(chosen: dict, transfer: dict, polynomial, estimates: dict) -> dict:
    """The model's parameters from this corner's block simulations."""
    values = {
        "lsb_v": transfer["lsb_v"],
        "share": transfer["stf"] / transfer["k"],
        "g": chosen["gain"],
        "g_beta1": chosen["g_beta1"],
        "g_beta2_gamma": chosen["g_beta2_gamma"],
        "gamma": GAMMA,
        "comparator_offset_v": estimates["comparator_offset_v"],
        "cdac_unit_sigma": 0.0,
        "start_residue1_v": 0.0,
        "start_residue2_v": 0.0,
        "cdac_seed": CDAC_SEED,
        "noise_seed": NOISE_SEED,
    }
    values.update({f"c{power}": float(value) for power, value in enumerate(polynomial)})
    values.update({name: estimates[name] for name in NOISE_NAMES})
    # The FIDA's noise is estimated at one code, and its variance goes with G.
    values["fida_noise_v"] *= math.sqrt(abs(chosen["gain"]) / abs(estimates["fida_gain"]))
    return values


def record_sndr(parameters_: dict, inputs, name: str) -> dict:
    """SNDR at OSR 8 and 16 of the model's codes after its warm-up."""
    output = model.run(parameters_, inputs, sim.workdir() / name)
    codes = np.asarray(output["codes"])[WARM_UP:]
    return {osr: sndr.sndr(codes, osr)["sndr_db"] for osr in sndr.BANDS_HZ}


def block_simulations() -> tuple:
    """Trim search, input transfer and static transfer, and the noise estimates, side by side."""

    def transfers():
        chosen = coefficients_bench.trim_search(use_prior=True)
        transfer = coefficients_bench.measure_transfer(chosen["code"])
        return chosen, transfer

    with ThreadPoolExecutor(max_workers=2) as pool:
        trimmed = pool.submit(transfers)
        estimates = pool.submit(noise.estimates)
        chosen, transfer = trimmed.result()
        static = pool.submit(transfer_bench.measure_static, transfer["stf"], transfer["lsb_v"], STATIC_POINTS)
        return chosen, transfer, static.result(), estimates.result()


def main() -> int:
    chosen, transfer, static, estimates = block_simulations()
    lsb_v = transfer["lsb_v"]
    output_lsb = static["codes"] - timing.CODE_MID + static["stages"]["residue"] / lsb_v
    polynomial = transfer_polynomial(static["levels"], output_lsb)
    hd2, hd3 = cubic_harmonics(polynomial, FULL_SCALE_V * 10 ** (sndr.TONE_DBFS / 20))

    nominal = parameters(chosen, transfer, polynomial, estimates)
    (sim.workdir() / PARAMETERS_FILE).write_text(json.dumps(nominal, indent=1))
    inputs = tone_inputs()
    found = record_sndr(nominal, inputs, "model_nominal")
    quiet = record_sndr({**nominal, **{name: 0.0 for name in NOISE_NAMES}}, inputs, "model_noiseless")
    mismatched = {seed: record_sndr({**nominal, "cdac_unit_sigma": CDAC_SIGMA, "cdac_seed": seed}, inputs,
                                    f"model_cdac_seed{seed}")
                  for seed in CDAC_SEEDS}

    print(f"trim_code = {chosen['code']}")
    print(f"gain = {chosen['gain']:.4f}")
    print(f"g_beta1 = {chosen['g_beta1']:.5f}")
    print(f"g_beta2_gamma = {chosen['g_beta2_gamma']:.5f}")
    print(f"stf = {transfer['stf']:.5f}")
    print(f"k = {transfer['k']:.5f}")
    print(f"lsb_mv = {lsb_v * 1e3:.5f}")
    for power, value in enumerate(polynomial):
        print(f"transfer_c{power} = {value:.6g}")
    print(f"static_hd2_dbc = {hd2:.1f}")
    print(f"static_hd3_dbc = {hd3:.1f}")
    print(f"comparator_offset_mv = {estimates['comparator_offset_v'] * 1e3:.4f}")
    print("noise below: .noise estimates, since ngspice has no periodic noise analysis")
    for name in NOISE_NAMES:
        print(f"{name[:-2]}_uv = {estimates[name] * 1e6:.2f}")
    print(f"sqnr_osr8_db = {quiet[8]:.2f}")
    print(f"sqnr_osr16_db = {quiet[16]:.2f}")
    print(f"sndr_osr8_db = {found[8]:.2f}")
    print(f"sndr_osr16_db = {found[16]:.2f}")
    for seed, found_at in mismatched.items():
        print(f"sndr_osr8_cdac_seed{seed}_db = {found_at[8]:.2f}")
    print(f"sndr_osr8_cdac_mismatch_db = {min(found_at[8] for found_at in mismatched.values()):.2f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, model.ModelError, sndr.RecordError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
