"""Static transfer of the analog core through whole conversions, and its distortion."""
import math
import sys

import numpy as np

from nsadc import coefficients_bench as core
from nsadc import sim, timing

POINTS = 17
FRACTION = 0.9
TONE_DBFS = -1.0
TRIM_CODE = 8               # ph4 is held low throughout, so the FIDA never acts

# A -85 dBc cubic leaves about 38 uV after the best line. At reltol 1e-4 and vntol 1 uV the
# fitted cubic moves by 3 uV against a run at half of both, within the 15 uV allowed.
OPTIONS = {"reltol": 1e-4, "vntol": 1e-6}

# READ-OUT INSTANTS (slots)
STAGES = {
    "top_open": 2.25,       # top switch open, input switches still on
    "inputs_open": 2.9,     # every plate floating
    "shared": 3.9,          # drivers on and ph5 done
    "residue": timing.RESIDUE_SLOT + 0.5,
}


# PURE MEASUREMENTS

def sar_decisions(value_lsb: float) -> list:
    """Decisions of an ideal SAR for a quantizer input in LSB, index 10 first.

    Each decision of weight w moves the input by -w for a 1 and +w for a 0; the last one
    is the half step of the last unit.
    """
    if not math.isfinite(value_lsb):
        raise ValueError(f"non-finite input {value_lsb}")
    decisions = []
    remainder = value_lsb
    for index in range(timing.DECISIONS - 1, -1, -1):
        bit = 1 if remainder > 0 else 0
        remainder -= (2 * bit - 1) * timing.WEIGHTS[index]
        decisions.append(bit)
    return decisions


def decision_slot(index: int) -> float:
    """Instant (slots) at which the controller sets the DAC controls of decision INDEX."""
    if not 0 <= index < timing.DECISIONS:
        raise ValueError(f"no decision {index}")
    return timing.FIRST_DECISION_SLOT + (timing.DECISIONS - 1 - index) + 0.5


def harmonics(inputs, outputs, amplitude: float) -> tuple:
    """HD2 and HD3 in dBc of a tone of AMPLITUDE through the fitted static transfer."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 7 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("need seven or more finite input and output pairs")
    scale = np.max(np.abs(x))
    if not 0 < amplitude <= scale:
        raise ValueError(f"amplitude {amplitude} is outside the measured range")
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, 5)
    angle = 2 * np.pi * np.arange(1024) / 1024
    wave = np.polynomial.polynomial.polyval(amplitude / scale * np.sin(angle), coefficients)
    spectrum = np.abs(np.fft.rfft(wave)) / 512
    if not spectrum[1] > 0:
        raise ValueError("no fundamental")
    floor = 1e-15 * spectrum[1]
    return tuple(20 * math.log10(max(spectrum[k], floor) / spectrum[1]) for k in (2, 3))


def zero_input_value(inputs, values) -> float:
    """Value at the one input that is exactly zero."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("inputs and values differ in shape")
    zeros = np.flatnonzero(np.abs(x) < 1e-12)
    if zeros.size != 1:
        raise ValueError(f"{zeros.size} zero inputs among {x.size}")
    value = float(y[zeros[0]])
    if not math.isfinite(value):
        raise ValueError("non-finite value at zero input")
    return value


def cubic_error(inputs, outputs) -> float:
    """Largest distance of the fitted cubic term from its own best line, over the inputs."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 5 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("need five or more finite input and output pairs")
    cubic = np.polynomial.polynomial.polyfit(x, y, 3)[3] * x ** 3
    line = np.polynomial.polynomial.polyval(x, np.polynomial.polynomial.polyfit(x, cubic, 1))
    return float(np.max(np.abs(cubic - line)))


# DECK

def decision_sources(codes_decisions, vdd: float) -> dict:
    """PWL sources of every POS and NEG pin for a list of decision sets, one a conversion.

    Every bit is set at the first decision instant. The top plates are floating capacitors,
    so where they end does not depend on the order in which the halves move, and one step
    instead of eleven keeps the run short.
    """
    windows = {f"{side}{index}": [] for side in ("pos", "neg") for index in range(timing.DECISIONS)}
    for conversion, decisions in enumerate(codes_decisions):
        clear = core.at_ns(conversion, timing.DAC_CLEAR_SLOT)
        start = core.at_ns(conversion, decision_slot(timing.DECISIONS - 1))
        for position, bit in enumerate(decisions):
            index = timing.DECISIONS - 1 - position
            windows[f"pos{index}" if bit else f"neg{index}"].append((start, clear))
    return {pin: sim.pulse_train(spans, vdd) for pin, spans in windows.items() if spans}


def staircase(points: int = POINTS, fraction: float = FRACTION) -> np.ndarray:
    """Input levels (V) of the warm-up conversion and the POINTS measured ones.

    The levels rise in equal steps across +-FRACTION of full scale, and the warm-up
    conversion sits one step below the first, so every measured conversion follows one a
    step lower.
    """
    if points < 2 or not 0 < fraction <= 1:
        raise ValueError(f"{points} points over +-{fraction} of full scale")
    step = 2 * fraction / (points - 1)
    return np.linspace(-fraction - step, fraction, points + 1) * core.FULL_SCALE_V


def measure_static(stf: float, lsb_v: float, points: int = POINTS) -> dict:
    """Quantizer input at each stage of POINTS conversions across +-FRACTION of full scale,
    with the DAC driven to the code that an ideal SAR reaches from STF and LSB.

    The first conversion after the bench's reset reads a few hundred uV off at fast_hot
    with the drawn FIR network, and each later one keeps about 0.04 % of the step from
    the level before it, so a warm-up conversion is converted first and not read.
    """
    levels = list(staircase(points, FRACTION))
    decisions = [sar_decisions(stf * level / lsb_v) for level in levels]
    codes = [timing.decision_code(bits) for bits in decisions]
    vdd = sim.corner()["vdd"]
    body = core.stimulus(levels, TRIM_CODE, skip={"ph4": range(len(levels))},
                         decisions=decision_sources(decisions, vdd))
    read = range(1, len(levels))
    measures = [(f"{stage}_c{k}", "tops", core.at_ns(k, slot)) for k in read for stage, slot in STAGES.items()]
    stop = core.at_ns(len(levels) - 1, STAGES["residue"] + 0.1)
    control = "\n".join([core.SAVES] + core.transient(stop, measures))
    output = sim.run(core.deck("static transfer through whole conversions", body, control, OPTIONS),
                     "static" if points == POINTS else f"static{points}")
    values = sim.figures(output, [name for name, _, _ in measures])
    stages = {stage: np.array([values[f"{stage}_c{k}"] for k in read]) for stage in STAGES}
    return {"levels": np.array(levels[1:]), "codes": np.array(codes[1:]), "stages": stages}


def main() -> int:
    try:
        transfer = core.measure_transfer(TRIM_CODE)
        lsb_v = transfer["lsb_v"]
        static = measure_static(transfer["stf"], lsb_v)
        levels = static["levels"]
        output_lsb = static["codes"] - timing.CODE_MID + static["stages"]["residue"] / lsb_v
        amplitude = core.FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
        hd2, hd3 = harmonics(levels, output_lsb, amplitude)
        stage_hd3 = {stage: harmonics(levels, static["stages"][stage], amplitude)[1]
                     for stage in ("shared",)}
        cubic_uv = cubic_error(levels, output_lsb * lsb_v) * 1e6
        # The zero-input conversion follows one a step lower, so the small memory term of the
        # FIR network is in this offset too. Its sense is the quantizer's, TOPN - TOPP.
        ph5_offset_v = zero_input_value(levels, static["stages"]["shared"])
        gain = np.polynomial.polynomial.polyfit(levels, output_lsb, 1)
    except (sim.SimulationError, ValueError, RuntimeError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        return 1
    residues = static["stages"]["residue"] / lsb_v
    print("codes = " + " ".join(str(code) for code in static["codes"]))
    print("residues_lsb = " + " ".join(f"{value:.3f}" for value in residues))
    for stage in ("top_open", "inputs_open"):
        spread = np.ptp(static["stages"][stage]) * 1e6
        print(f"stage_{stage}_spread_uv = {spread:.2f}")
    print(f"stage_shared_hd3_dbc = {stage_hd3['shared']:.1f}")
    print(f"stf = {transfer['stf']:.5f}")
    print(f"k = {transfer['k']:.5f}")
    print(f"lsb_mv = {lsb_v * 1e3:.5f}")
    print(f"code_gain_per_v = {gain[1]:.3f}")
    print(f"code_offset_lsb = {gain[0]:.3f}")
    print(f"ph5_offset_mv = {ph5_offset_v * 1e3:.3f}")
    print(f"residue_max_lsb = {np.max(np.abs(residues)):.3f}")
    print(f"cubic_uv = {cubic_uv:.2f}")
    print(f"hd2_dbc = {hd2:.1f}")
    print(f"hd3_dbc = {hd3:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
