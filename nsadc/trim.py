"""Choice of the FIDA reservoir trim code from the two error-feedback coefficients."""
import math

CODES = range(16)
G_BETA1_TARGET = 1.949
G_BETA2_GAMMA_TARGET = 1.0
MAX_EVALUATIONS = 8


def coefficient_errors(g_beta1: float, g_beta2_gamma: float) -> tuple:
    """Relative errors of the two coefficients against their targets."""
    return g_beta1 / G_BETA1_TARGET - 1.0, g_beta2_gamma / G_BETA2_GAMMA_TARGET - 1.0


def worst_error(g_beta1: float, g_beta2_gamma: float) -> float:
    return max(abs(error) for error in coefficient_errors(g_beta1, g_beta2_gamma))


def _checked(code: int, value) -> tuple:
    try:
        g_beta1, g_beta2_gamma = (float(item) for item in value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"code {code}: measurement {value!r} is not a pair of numbers") from error
    if not (math.isfinite(g_beta1) and math.isfinite(g_beta2_gamma)):
        raise ValueError(f"code {code}: measurement {value!r} is not finite")
    return g_beta1, g_beta2_gamma


def choose_code(measure) -> dict:
    """Code 0..15 that minimises the larger coefficient error.

    MEASURE maps a code to (g_beta1, g_beta2_gamma). Both rise with the code, so the larger
    error falls while the sum of the two signed errors is negative and rises after it turns
    positive: a bisection finds that turn and the two codes beside it are compared.
    """
    seen = {}

    def evaluate(code):
        if code not in seen:
            if len(seen) >= MAX_EVALUATIONS:
                raise RuntimeError(f"trim search needed more than {MAX_EVALUATIONS} evaluations")
            seen[code] = _checked(code, measure(code))
        return seen[code]

    def rising(code):
        return sum(coefficient_errors(*evaluate(code))) >= 0.0

    low, high = CODES[0], CODES[-1] + 1
    while low < high:
        middle = (low + high) // 2
        if rising(middle):
            high = middle
        else:
            low = middle + 1
    candidates = [code for code in (low - 1, low) if code in CODES]
    best = min(candidates, key=lambda code: worst_error(*evaluate(code)))

    # a noisy or flat measurement can leave the best code one step further out
    step = -1 if best == low - 1 else 1
    while best + step in CODES and len(seen) < MAX_EVALUATIONS:
        neighbour = best + step
        if worst_error(*evaluate(neighbour)) >= worst_error(*evaluate(best)):
            break
        best = neighbour

    g_beta1, g_beta2_gamma = seen[best]
    return {
        "code": best,
        "g_beta1": g_beta1,
        "g_beta2_gamma": g_beta2_gamma,
        "error": worst_error(g_beta1, g_beta2_gamma),
        "evaluations": len(seen),
    }
