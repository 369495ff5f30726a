"""Conversion timing shared by the controller, the block benches and the converter bench.

Times are in slots of one CLK period from the rising edge that starts a conversion.
Every phase is given by its start and end instants, so a block bench drives exactly
the edges that the controller makes.
"""

CLK_NS = 20.0
SLOTS = 20

# PHASES (start, end) in slots
PHASES = {
    "pht": (0.0, 2.0),      # top switch: top plates shorted and on VCM
    "sample": (0.0, 2.5),   # input switches: bottom plates on the input; reservoir recharge
    "drive": (3.0, 19.5),   # CDAC drivers on; every half floats outside this window
    "ph5": (3.0, 3.5),      # Cres1 straight and Cd crossed onto the top plates
    "ph1": (4.0, 5.0),      # Cd to VCM
    "ph2": (5.5, 7.0),      # Cd shares with Cres2
    "ph3": (7.5, 9.0),      # Cres1, Cres2 and FIDA outputs to VCM
    "ph4": (16.0, 19.0),    # FIDA amplifies the residue onto Cres1 and Cres2
    "dvalid": (19.0, 20.0),
}

# DECISIONS
FIRST_DECISION_SLOT = 4     # comparator clock high in the first half of slots 4 to 14
DECISIONS = 11
RESIDUE_SLOT = 15           # last half step done; the residue sits on the top plates
DAC_CLEAR_SLOT = 19.5       # DAC controls return to the reset state as the drivers float

# RESET
# RST_N holds every phase off, so every gate booster charges. The first conversion after
# release is a clearing pass that pulses only these phases in their own slots, and the
# conversions counted after it start from a cleared FIR and top plates on VCM.
CLEARING_CONVERSIONS = 1
CLEARING_PHASES = ("pht", "ph1", "ph3")

# CDAC weights in unit capacitors, by decision index (10 is decided first)
WEIGHTS = [0.5, 1, 2, 4, 8, 8, 16, 32, 64, 128, 256]
UNITS_PER_SIDE = 520
CODE_MAX = 1039
CODE_MID = 519.5


def ns(slot: float) -> float:
    return slot * CLK_NS


def window_ns(phase: str) -> tuple:
    start, end = PHASES[phase]
    return ns(start), ns(end)


def decision_code(decisions) -> int:
    """Output code from the 11 decisions, index 10 first; 1 means the comparator saw TOPP > TOPN."""
    if len(decisions) != DECISIONS:
        raise ValueError(f"expected {DECISIONS} decisions, got {len(decisions)}")
    code = 0
    for index, bit in enumerate(decisions):
        weight_index = DECISIONS - 1 - index
        if bit not in (0, 1):
            raise ValueError(f"decision {index} is {bit!r}, not 0 or 1")
        code += bit * (1 if weight_index == 0 else int(2 * WEIGHTS[weight_index]))
    return code
