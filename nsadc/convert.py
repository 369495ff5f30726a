"""Figures of the whole-converter run, from its sampled waveforms."""
import numpy as np

from nsadc import timing

WINDOW = 8
STARTUP = 2                 # conversions allowed before every residue must resolve
RESIDUE_LIMIT_LSB = 1.0


def logic_bit(voltage: float, vdd: float) -> int:
    """A logic level; anything between 20 % and 80 % of VDD is no valid bit."""
    if not np.isfinite(voltage):
        raise ValueError(f"non-finite logic level {voltage}")
    if voltage > 0.8 * vdd:
        return 1
    if voltage < 0.2 * vdd:
        return 0
    raise ValueError(f"logic level {voltage:.3f} V is neither 0 nor 1 at VDD {vdd} V")


def decode(levels, vdd: float) -> int:
    """Output code from DOUT10..DOUT0, most significant first."""
    if len(levels) != timing.DECISIONS:
        raise ValueError(f"expected {timing.DECISIONS} DOUT levels, got {len(levels)}")
    code = 0
    for level in levels:
        code = 2 * code + logic_bit(level, vdd)
    if code > timing.CODE_MAX:
        raise ValueError(f"code {code} is above {timing.CODE_MAX}")
    return code


def ideal_code(vin, stf: float, lsb: float):
    """Code that a converter of this STF and LSB gives for a sampled differential input."""
    if lsb <= 0 or stf <= 0:
        raise ValueError(f"STF {stf} and LSB {lsb} must be positive")
    return timing.CODE_MID + stf * np.asarray(vin, dtype=float) / lsb


def track_error(codes, vin, stf: float, lsb: float, window: int = WINDOW) -> float:
    """Largest distance, over every run of WINDOW conversions, between the mean code
    and the mean ideal code of the sampled inputs. No gain or offset is fitted."""
    codes = np.asarray(codes, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if codes.shape != vin.shape:
        raise ValueError(f"{codes.size} codes against {vin.size} inputs")
    if codes.size < window:
        raise ValueError(f"{codes.size} conversions, fewer than a window of {window}")
    error = codes - ideal_code(vin, stf, lsb)
    means = [error[start:start + window].mean() for start in range(codes.size - window + 1)]
    return float(max(means, key=abs))


def residue_max(residues_v, lsb: float) -> float:
    residues = np.asarray(residues_v, dtype=float)
    if residues.size == 0 or lsb <= 0:
        raise ValueError("no residues, or a non-positive LSB")
    return float(np.max(np.abs(residues)) / lsb)


def startup_conversions(residues_v, lsb: float, limit: float = RESIDUE_LIMIT_LSB) -> int:
    """Conversions after reset release before every later residue stays within LIMIT.

    A run whose last residue is still above LIMIT never settled, and gets all its
    conversions.
    """
    residues = np.abs(np.asarray(residues_v, dtype=float)) / lsb
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise ValueError("no residues, or a non-finite one")
    bad = np.nonzero(residues > limit)[0]
    if bad.size == 0:
        return 0
    return int(bad[-1] + 1)


def loop_error(vx, vin, vres, stf: float, g_beta1: float, g_beta2_gamma: float, lsb: float) -> float:
    """Largest distance of the quantizer input after ph5 from
    STF*Vin(n) + G*beta1*Vres(n-1) - G*beta2*gamma*Vres(n-2), in LSB."""
    vx, vin, vres = (np.asarray(values, dtype=float) for values in (vx, vin, vres))
    if not vx.size == vin.size == vres.size or vx.size < 3:
        raise ValueError("need matching vx, vin and residue series of three conversions or more")
    predicted = stf * vin[2:] + g_beta1 * vres[1:-1] - g_beta2_gamma * vres[:-2]
    return float(np.max(np.abs(vx[2:] - predicted)) / lsb)


def model_error(codes, model_codes) -> float:
    """Largest code difference between the transistors and the model, conversion by conversion."""
    codes = np.asarray(codes, dtype=float)
    model_codes = np.asarray(model_codes, dtype=float)
    if codes.shape != model_codes.shape or codes.size == 0:
        raise ValueError(f"{codes.size} codes against {model_codes.size} from the model")
    return float(np.max(np.abs(codes - model_codes)))


def average_power(time, supplies) -> float:
    """Mean power of SUPPLIES, a list of (voltage, current drawn) arrays, over TIME."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise through two points or more")
    energy = 0.0
    for voltage, current in supplies:
        power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
        if power.shape != time.shape:
            raise ValueError("supply waveform does not match the time axis")
        energy += np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time))
    return float(energy / (time[-1] - time[0]))
