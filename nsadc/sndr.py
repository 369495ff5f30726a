"""SNDR of an output-code record: 8192-point Hann FFT, tone in bin 57, DC excluded."""
import numpy as np

POINTS = 8192
SAMPLE_RATE_HZ = 2.5e6
TONE_HZ = 17395.01953125
TONE_BIN = 57
TONE_DBFS = -1.0
BANDS_HZ = {8: 156250.0, 16: 78125.0}
DC_BINS = 3                 # the Hann window spreads DC over bins 0 to 2
TONE_BINS = 3               # the tone's main lobe on either side of its bin


class RecordError(ValueError):
    pass


def tone_bin(points: int = POINTS, sample_rate_hz: float = SAMPLE_RATE_HZ, tone_hz: float = TONE_HZ) -> int:
    position = tone_hz / sample_rate_hz * points
    if abs(position - round(position)) > 1e-9:
        raise RecordError(f"the tone at {tone_hz} Hz falls between bins ({position:.4f})")
    return int(round(position))


def band_edge_bin(osr: int, points: int = POINTS) -> int:
    """Last bin inside the band of OSR, fs/(2 OSR)."""
    if osr not in BANDS_HZ:
        raise RecordError(f"no band for OSR {osr}")
    edge = BANDS_HZ[osr] / SAMPLE_RATE_HZ * points
    return int(np.floor(edge + 1e-9))


def spectrum(codes) -> np.ndarray:
    """Power in each bin from DC to fs/2 of the Hann-windowed record."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size != POINTS:
        raise RecordError(f"a record must hold {POINTS} codes, not {record.size}")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    window = np.hanning(POINTS + 1)[:-1]
    transform = np.fft.rfft((record - record.mean()) * window)
    return np.abs(transform) ** 2


def sndr(codes, osr: int) -> dict:
    """Signal over noise and distortion in the band of OSR, in dB."""
    power = spectrum(codes)
    signal_bin = tone_bin()
    edge = band_edge_bin(osr)
    bins = np.arange(power.size)
    tone = np.abs(bins - signal_bin) <= TONE_BINS
    band = (bins >= DC_BINS) & (bins <= edge)
    signal = power[tone].sum()
    noise = power[band & ~tone].sum()
    peak = DC_BINS + int(np.argmax(power[DC_BINS:edge + 1]))
    if abs(peak - signal_bin) > 1:
        raise RecordError(f"the largest bin in band is {peak}, not the tone's {signal_bin}")
    if not noise > 0:
        raise RecordError("no noise in band: the record is not a converter's output")
    return {"sndr_db": 10 * np.log10(signal / noise), "signal_bin": signal_bin, "edge_bin": edge,
            "signal_power": signal, "noise_power": noise}


def tone(amplitude: float, points: int = POINTS, phase: float = 0.0) -> np.ndarray:
    """The test tone of bin 57 at each sampling instant, peak AMPLITUDE."""
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * TONE_HZ / SAMPLE_RATE_HZ * n + phase)
