"""FIDA gain, error-feedback taps and trim code of the drawn FIDA and FIR network alone."""
import sys

from nsadc import coefficients_bench as core
from nsadc import sim, timing, trim

CELLS = ("fida", "fir_network")
PHASE_PINS = ["PH1", "PH2", "PH3", "PH4", "PH5"]
SAMPLING = "pht"            # the top switch's windows, reset included

# TOP-PLATE LOAD
TOP_UNITS = timing.UNITS_PER_SIDE
CORE_WIRING = "20f"         # nsadc_core, cwtopp and cwtopn
CDAC_WIRING = "40f"         # cdac, CWTOP
COMPARATOR_INPUT = "12f"    # one input gate, CMPCLK low, at VCM (typ)

BANK_WIRING = "\n".join(f"cw{pin.lower()} {pin} VSS 10f" for pin in trim.BANK_PINS)

# The wrapper keeps the instance and net names of nsadc_core (xcore, xfida, xfir, TOPP, TOPN),
# so the probes, vectors and FIDA start state of the core benches apply unchanged.
BLOCK_CORE = f"""\
.subckt block_core VDD VSS VCM LEVELP LEVELN SAMPLING PH1 PH2 PH3 PH4 PH5 {" ".join(trim.BANK_PINS)}
xfida VDD VSS TOPP TOPN PH4 {" ".join(trim.BANK_PINS)} FIDAP FIDAN fida
xfir VDD VSS VCM TOPP TOPN PH1 PH2 PH3 PH4 PH5 FIDAP FIDAN fir_network

* top plates: the CDAC units with their bottom plates held on VSS, wiring, comparator input
xctopp TOPP VSS cap_cmim w=2u l=2u m={TOP_UNITS}
xctopn TOPN VSS cap_cmim w=2u l=2u m={TOP_UNITS}
cwtopp TOPP VSS {CORE_WIRING}
cwtopn TOPN VSS {CORE_WIRING}
cwdacp TOPP VSS {CDAC_WIRING}
cwdacn TOPN VSS {CDAC_WIRING}
ccmpp TOPP VSS {COMPARATOR_INPUT}
ccmpn TOPN VSS {COMPARATOR_INPUT}

* top switch and sampling: ideal switches to the residue levels
stopp LEVELP TOPP SAMPLING VSS sampling_switch
stopn LEVELN TOPN SAMPLING VSS sampling_switch

* bank lines from the trim decoder, wire loads as in nsadc_core
{BANK_WIRING}

* decoupling as in nsadc_core
xdecvdd VDD VSS cap_cmim w=20u l=20u m=16
xdecvcm VCM VSS cap_cmim w=20u l=20u m=4
.ends block_core"""

# Ideal switches: ron gives a 0.17 ns time constant on the 3.4 pF top plate, roff leaks under 1 uV a conversion.
SWITCH_MODEL = ".model sampling_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12"


# DECKS

def _windows(phase: str, conversions: int, skip: dict) -> list:
    windows = [window for index, window in enumerate(sim.phase_windows(phase, conversions, core.START_NS))
               if index not in skip.get(phase, ())]
    if phase in timing.CLEARING_PHASES:
        windows.insert(0, core.RESET_NS)
    return windows


def stimulus(levels, code: int, skip=None) -> str:
    """The two drawn cells, their top-plate load and controls for len(LEVELS) conversions.

    Each conversion, ideal switches hold the top plates on VCM -+ LEVEL/2 in the top
    switch's window and open at its end, before ph5, as the real sampling leaves them.
    SKIP maps a phase (ph4) to the conversions in which it stays low.
    """
    vdd = sim.corner()["vdd"]
    skip = skip or {}
    sources = {}
    for pin in PHASE_PINS:
        windows = _windows(pin.lower(), len(levels), skip)
        sources[pin.lower()] = sim.pulse_train(windows, vdd) if windows else "0"
    # the decoder's word for CODE, as the core's trim decoder drives the bank pins
    for pin, bit in zip(trim.BANK_PINS, trim.bank_bits(code)):
        sources[pin.lower()] = f"{bit * vdd}"
    pins = [pin.lower() for pin in PHASE_PINS + trim.BANK_PINS]

    lines = [
        "* DRAWN CELLS AND THEIR LOAD",
        BLOCK_CORE,
        f"xcore vdd 0 vcm levelp leveln sampling {' '.join(pins)} block_core",
        SWITCH_MODEL,
        "",
        "* SUPPLIES",
        f"vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 2",
        f"vvcm vcm_src 0 {core.VCM}", "rvcm vcm_src vcm 20",
        "",
        "* RESIDUE ON THE TOP PLATES",
        f"vlevelp levelp 0 {core._input_pwl(levels, '-')}",
        f"vleveln leveln 0 {core._input_pwl(levels, '+')}",
        f"vsampling sampling 0 {sim.pulse_train(_windows(SAMPLING, len(levels), {}), 1.0)}",
        "",
        "* CONTROLS, each through a kit buffer",
    ]
    for net, source in sources.items():
        lines += [f"v{net} {net}_src 0 {source}", f"xb{net} {net} {net}_src vdd 0 sg13g2_buf_2"]
    lines += [
        "",
        "* START STATE",
        "* Every run starts from zero, as the core benches do; the reset windows clear the FIR.",
        ".ic " + " ".join(f"v({node})={core.VCM}" for node in core.FIDA_GATES),
    ]
    return "\n".join(lines)


def deck(title: str, body: str, control: str) -> str:
    return (f"* {title}\n{sim.preamble()}{core.options_line(core.OPTIONS)}\n.param polarity=1\n\n"
            f"{body}\n\n.control\n{control}\n.endc\n.end\n")


def gain_deck(code: int) -> tuple:
    """Deck and measures of two conversions of opposite residue with ph5 held low."""
    body = stimulus([core.RESIDUE_V, -core.RESIDUE_V], code, skip={"ph5": (0, 1)})
    measures = core.gain_measures()
    control = "\n".join([core.SAVES] + core.transient(core.ph4_start_ns(1) + 70.0, measures))
    return deck(f"block FIDA gain at trim code {code}", body, control), measures


def coefficients_deck(code: int) -> tuple:
    """Deck and measures of three conversions, a residue in the first and ph4 only there."""
    body = stimulus([core.RESIDUE_V, 0.0, 0.0], code, skip={"ph4": (1, 2)})
    measures = core.residue_measures(0) + [("vx1", "tops", core.at_ns(1, 3.9)),
                                           ("vx2", "tops", core.at_ns(2, 3.9))]
    control = core.polarity_runs(core.at_ns(2, 4.0), measures)
    return deck(f"block residue conversions at trim code {code}", body, control), measures


# MEASUREMENTS

def measure_gain(code: int) -> dict:
    """G at CODE, G(t) through ph4 and its fit, as coefficients_bench.measure_gain."""
    text, measures = gain_deck(code)
    return core.gain_from_runs(sim.figures(sim.run(text, f"gain_code{code}"), [name for name, _, _ in measures]))


def measure_coefficients(code: int) -> dict:
    """G, G*beta1 and G*beta2*gamma at CODE, as coefficients_bench.measure_coefficients."""
    text, measures = coefficients_deck(code)
    output = sim.run(text, f"residue_code{code}")
    return core.taps(core.read_runs(output, [name for name, _, _ in measures]))


def main() -> int:
    try:
        chosen = core.trim_search(measure_gain, measure_coefficients)
    except (sim.SimulationError, ValueError, RuntimeError) as error:
        print(f"block bench failed: {error}", file=sys.stderr)
        return 1
    ends = chosen["gains"]
    print(f"trim_code = {chosen['code']}")
    print(f"gain = {chosen['gain']:.4f}")
    print(f"g_beta1 = {chosen['g_beta1']:.5f}")
    print(f"g_beta2_gamma = {chosen['g_beta2_gamma']:.5f}")
    print(f"tap_runs = {len(chosen['taps'])}")
    print(f"gain_code0 = {ends[0]['gain']:.4f}")
    print(f"gain_code15 = {ends[15]['gain']:.4f}")
    print(f"tau0_ns_code15 = {ends[15]['tau0_ns']:.3f}")
    print(f"delay_ns_code15 = {ends[15]['delay_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
