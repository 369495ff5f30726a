"""FIDA gain on the analog core: at the trimmed code, at one fixed code and at both ends of the trim."""
import sys

from nsadc import sim
from nsadc.coefficients_bench import measure_gain, trim_search

NOMINAL_CODE = 8            # the code that typ chooses, held at every corner for the stretch row


def gains_at(codes, known: dict) -> dict:
    """measure_gain results for CODES, reusing those of the trim search in KNOWN."""
    found = dict(known)
    for code in codes:
        if code not in found:
            found[code] = measure_gain(code)
    return found


def main() -> int:
    # A mismatch sample is judged on the trimmed gain alone, so it searches on the prior gain
    # curve, as the coefficients bench does, and leaves out the runs at fixed codes.
    sample = bool(sim.corner()["seed"])
    try:
        chosen = trim_search(use_prior=sample)
        gains = {} if sample else gains_at((0, 15, NOMINAL_CODE), chosen["gains"])
    except (sim.SimulationError, ValueError, RuntimeError) as error:
        print(f"fida bench failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {chosen['code']}")
    print(f"gain = {chosen['gain']:.4f}")
    if sample:
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return 0
    print(f"gain_nominal_code = {gains[NOMINAL_CODE]['gain']:.4f}")
    print(f"gain_code0 = {gains[0]['gain']:.4f}")
    print(f"gain_code15 = {gains[15]['gain']:.4f}")
    print(f"tau0_ns_code15 = {gains[15]['tau0_ns']:.3f}")
    print(f"delay_ns_code15 = {gains[15]['delay_ns']:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
