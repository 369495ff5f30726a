"""Choice of the FIDA reservoir trim code from the two error-feedback coefficients."""
import math

import numpy as np

CODES = range(16)
ENDS = (CODES[0], CODES[-1])
G_BETA1_TARGET = 1.949
G_BETA2_GAMMA_TARGET = 1.0
MAX_TAP_RUNS = 3
MARGIN = 0.005              # predicted error within which a neighbour is measured as well

# RESERVOIR BANK
# The FIDA's reservoir is a fixed part plus six switched bits of one MIM unit, and the trim
# decoder (rtl/trim_decoder.sv) turns each code into one bank word. G flattens as the
# reservoir grows (about its 0.45 power near 33 units, 0.15 to 0.2 above 120), so the words
# widen the reservoir steps from under 5 % to 24 % and the steps of G stay near 3 %.
FIXED_UNITS = 33
BANK_UNITS = (2, 4, 9, 15, 31, 49)      # BANK0 to BANK5
BANK_WORDS = (0b000000, 0b000001, 0b000010, 0b000011, 0b000100, 0b000101, 0b000110, 0b001000,
              0b001010, 0b001101, 0b010001, 0b010100, 0b100000, 0b100110, 0b110001, 0b111111)
BANK_PINS = [f"BANK{bit}" for bit in reversed(range(len(BANK_UNITS)))]

# PRIOR GAIN CURVE
# G of the extracted FIDA at typ (fida bench, signoff sim of 2026-12-21). A search that
# runs no gain runs of its own takes the shape of G against the reservoir from these.
PRIOR_GAINS = {0: 13.841, 8: 16.664, 15: 20.723}


def _code(code) -> int:
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not 0..15")
    return code


def bank_bits(code: int) -> list:
    """Levels of BANK_PINS (BANK5 first) for CODE."""
    word = BANK_WORDS[_code(code)]
    return [(word >> bit) & 1 for bit in reversed(range(len(BANK_UNITS)))]


def reservoir_units(code: int) -> int:
    word = BANK_WORDS[_code(code)]
    return FIXED_UNITS + sum(units for bit, units in enumerate(BANK_UNITS) if word >> bit & 1)


def coefficient_errors(g_beta1: float, g_beta2_gamma: float) -> tuple:
    """Relative errors of the two coefficients against their targets."""
    return g_beta1 / G_BETA1_TARGET - 1.0, g_beta2_gamma / G_BETA2_GAMMA_TARGET - 1.0


def worst_error(g_beta1: float, g_beta2_gamma: float) -> float:
    return max(abs(error) for error in coefficient_errors(g_beta1, g_beta2_gamma))


def _finite(label, values) -> tuple:
    try:
        numbers = tuple(float(value) for value in values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: {values!r} is not a set of numbers") from error
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{label}: {values!r} is not finite")
    return numbers


def gain_curve(points: dict):
    """G against code through measured (code: G) points.

    The bank words make G rise by nearly the same ratio every code, so log G is nearly
    linear in the code. A quadratic in log G through three or more points takes up the
    bend, a line serves two.
    """
    if len(points) < 2:
        raise ValueError("a gain curve needs two codes or more")
    codes = np.array(sorted(points), dtype=float)
    gains = np.array(_finite("gain curve", [points[code] for code in sorted(points)]))
    if np.any(gains <= 0):
        raise ValueError(f"non-positive gain in {points}")
    order = min(2, len(points) - 1)
    coefficients = np.polynomial.polynomial.polyfit(codes, np.log(gains), order)
    return lambda code: float(np.exp(np.polynomial.polynomial.polyval(code, coefficients)))


def best_code(curve, beta1: float, beta2_gamma: float) -> int:
    """Code whose predicted taps, G(code) times each ratio, have the smallest larger error."""
    return min(CODES, key=lambda code: worst_error(curve(code) * beta1, curve(code) * beta2_gamma))


def prior_curve(points: dict):
    """G against code: the shape of PRIOR_GAINS through measured (code: G) points.

    With no point it is the prior itself, one point scales it, and two or more also tilt
    it by a line in the code on log G, which takes up most of the change of shape between
    corners.
    """
    known = sorted(PRIOR_GAINS)
    size = np.log([reservoir_units(code) for code in known])
    shape = np.polynomial.polynomial.polyfit(size, np.log([PRIOR_GAINS[code] for code in known]), 2)

    def prior(code):
        return float(np.polynomial.polynomial.polyval(math.log(reservoir_units(code)), shape))

    codes = sorted(points)
    gains = np.array(_finite("prior curve", [points[code] for code in codes]))
    if np.any(gains <= 0):
        raise ValueError(f"non-positive gain in {points}")
    correction = np.zeros(2)
    if len(codes) == 1:
        correction[0] = math.log(gains[0]) - prior(codes[0])
    elif codes:
        offsets = np.log(gains) - np.array([prior(code) for code in codes])
        correction = np.polynomial.polynomial.polyfit(np.array(codes, dtype=float), offsets, 1)
    return lambda code: float(np.exp(prior(code) + np.polynomial.polynomial.polyval(code, correction)))


def search(measure_gain, measure_taps, beta1_guess: float, beta2_gamma_guess: float,
           use_prior: bool = False) -> dict:
    """Trim code of one corner and sample, from gain runs at both ends and tap runs.

    MEASURE_GAIN maps a code to G. MEASURE_TAPS maps a code to (G, G*beta1, G*beta2*gamma).
    The taps at a code are the ratios beta1 and beta2*gamma, which no code changes, times
    G there. The ends of the trim give the gain curve, the guessed ratios the first code,
    and each tap run refines both until the best code is one whose taps were measured.
    With USE_PRIOR no gain run is made: the gain curve is the prior's shape through the G
    of the tap runs.
    """
    if use_prior:
        gains = {}
        fit = prior_curve
    else:
        gains = {code: _finite(f"gain at code {code}", [measure_gain(code)])[0] for code in ENDS}
        fit = gain_curve
    taps = {}

    def curve():
        return fit({**gains, **{known: value["gain"] for known, value in taps.items()}})

    code = best_code(curve(), beta1_guess, beta2_gamma_guess)
    while code not in taps:
        if len(taps) == MAX_TAP_RUNS:
            break
        gain, g_beta1, g_beta2_gamma = _finite(f"taps at code {code}", measure_taps(code))
        taps[code] = {"gain": gain, "g_beta1": g_beta1, "g_beta2_gamma": g_beta2_gamma}
        # A FIDA that inverts has no gain curve to search on, so its first taps are
        # returned as measured and fail every row that holds them.
        if gain <= 0:
            return _result(code, taps, gains)
        code = best_code(curve(), g_beta1 / gain, g_beta2_gamma / gain)
        # a line through the ends cannot show the bend next to them
        if not use_prior and len({**gains, **taps}) == 2 and code in taps:
            code += 1 if code == ENDS[0] else -1

    # a neighbour predicted within MARGIN of the measured code is measured too
    if code in taps and len(taps) < MAX_TAP_RUNS:
        measured = taps[code]
        predicted = curve()
        ratios = measured["g_beta1"] / measured["gain"], measured["g_beta2_gamma"] / measured["gain"]
        neighbours = [near for near in (code - 1, code + 1) if near in CODES and near not in taps]
        close = [near for near in neighbours
                 if worst_error(predicted(near) * ratios[0], predicted(near) * ratios[1])
                 < worst_error(measured["g_beta1"], measured["g_beta2_gamma"]) + MARGIN]
        for near in close[:MAX_TAP_RUNS - len(taps)]:
            gain, g_beta1, g_beta2_gamma = _finite(f"taps at code {near}", measure_taps(near))
            taps[near] = {"gain": gain, "g_beta1": g_beta1, "g_beta2_gamma": g_beta2_gamma}
    code = min(taps, key=lambda known: worst_error(taps[known]["g_beta1"], taps[known]["g_beta2_gamma"]))
    return _result(code, taps, gains)


def _result(code: int, taps: dict, gains: dict) -> dict:
    chosen = taps[code]
    return {
        "code": code,
        "gain": chosen["gain"],
        "g_beta1": chosen["g_beta1"],
        "g_beta2_gamma": chosen["g_beta2_gamma"],
        "error": worst_error(chosen["g_beta1"], chosen["g_beta2_gamma"]),
        "end_gains": gains,
        "taps": taps,
    }
