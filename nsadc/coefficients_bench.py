"""Error-feedback coefficients, trim search and input transfer of the analog core."""
import math
import os
import sys

import numpy as np
from scipy.optimize import minimize_scalar

from nsadc import sim, timing, trim

PERIOD_NS = timing.SLOTS * timing.CLK_NS
START_NS = 40.0
RESET_NS = (10.0, 30.0)     # one clearing pulse, once the supplies have settled
FULL_SCALE_V = 1.0          # differential peak at the pins, 2.0 Vppd
VCM = 0.5
RESIDUE_V = 2e-3            # differential input of the residue conversions
TRANSFER_V = 0.25           # differential input of the STF and LSB conversions
STEP_INDEX = 6              # decision of weight 16, toggled for the LSB
GAIN_TIMES_NS = (2, 4, 6, 10, 15, 20, 30, 40, 50, 60)

CORE = sim.ROOT / "spice" / "nsadc.spice"
# Both differences are taken as the comparator sees them (TOPN above TOPP for INP above INN),
# so STF, the LSB, G and both taps come out positive.
VECTORS = {
    "tops": "v(xcore.topn)-v(xcore.topp)",
    "cres1": "v(xcore.xfir.r1n)-v(xcore.xfir.r1p)",
}
SAVES = "save v(xcore.topp) v(xcore.topn) v(xcore.xfir.r1p) v(xcore.xfir.r1n)"
FIDA_GATES = ["xcore.xfida.gp", "xcore.xfida.gn"]
DECISION_PINS = [f"POS{i}" for i in range(10, -1, -1)] + [f"NEG{i}" for i in range(10, -1, -1)]
PHASE_PINS = ["PHT", "SAMPLE", "DRIVE", "PH1", "PH2", "PH3", "PH4", "PH5"]

# A 1 ns step limit moves G and the taps by under 0.1 % against 0.25 ns.
TRAN = "tran 1n {stop:.3f}n 0 1n uic"

# SIMULATOR OPTIONS
# Chosen by the convergence run (make convergence). NSADC_TOLERANCE_SCALE multiplies
# reltol and vntol for that run only. The FIDA's integration needs the 1 ns step limit
# of TRAN: 5 ns moves G by 1 %, while reltol 1e-3 against 1e-4 moves it by 0.02 %.
OPTIONS = {"reltol": 1e-3, "vntol": 1e-6}
SCALE_VARIABLE = "NSADC_TOLERANCE_SCALE"


def tolerance_scale() -> float:
    text = os.environ.get(SCALE_VARIABLE, "1")
    try:
        scale = float(text)
    except ValueError as error:
        raise ValueError(f"{SCALE_VARIABLE}={text!r} is not a number") from error
    if not 0 < scale <= 1:
        raise ValueError(f"{SCALE_VARIABLE}={text!r} must lie in (0, 1]")
    return scale


def options_line(options: dict) -> str:
    scale = tolerance_scale()
    return (f".options method=gear reltol={options['reltol'] * scale:.4g} "
            f"vntol={options['vntol'] * scale:.4g} klu")


# TIMING

def at_ns(conversion: int, slot: float) -> float:
    return START_NS + conversion * PERIOD_NS + slot * timing.CLK_NS


def ph4_start_ns(conversion: int) -> float:
    return at_ns(conversion, timing.PHASES["ph4"][0])


# PURE MEASUREMENTS

def _finite(values) -> None:
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"non-numeric or non-finite value {value!r}")


def slope(out_a: float, out_b: float, in_a: float, in_b: float) -> float:
    """Slope between two points of opposite input, so that offsets cancel."""
    _finite([out_a, out_b, in_a, in_b])
    if abs(in_a - in_b) < 1e-9:
        raise ValueError("the two points have the same input")
    return (out_a - out_b) / (in_a - in_b)


def gain(first: dict, second: dict) -> float:
    """FIDA gain from two conversions: change of Cres1 in ph4 over the residue."""
    return slope(first["cres1_after"] - first["cres1_before"], second["cres1_after"] - second["cres1_before"],
                 first["vres"], second["vres"])


def taps(runs: dict) -> dict:
    """G, G*beta1 and G*beta2*gamma from the residue runs of both polarities.

    Each run gives vres (top plates before ph4 of the first conversion), cres1_before and
    cres1_after (around that ph4), vx1 and vx2 (top plates after ph5 of the next two
    conversions, with no residue amplified in the middle one).
    """
    pos, neg = runs["pos"], runs["neg"]
    return {
        "gain": gain(pos, neg),
        "g_beta1": slope(pos["vx1"], neg["vx1"], pos["vres"], neg["vres"]),
        "g_beta2_gamma": -slope(pos["vx2"], neg["vx2"], pos["vres"], neg["vres"]),
    }


def fit_tau0(times_ns, gains) -> tuple:
    """Amplitude, tau0 and start delay of G(t) = a ln(1 + (t - delay)/tau0), least squares.

    The drawn FIDA's enable logic can start the amplifier a few ns into ph4, so the points
    before the gain turns positive and rising are left out and the delay is fitted too.
    """
    t = np.asarray(times_ns, dtype=float)
    g = np.asarray(gains, dtype=float)
    if t.shape != g.shape or t.size < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(g))):
        raise ValueError("need four or more finite (time, gain) pairs")
    if np.any(t <= 0) or np.any(np.diff(t) <= 0):
        raise ValueError("times must rise from t > 0")
    first = t.size - 1
    while first > 0 and g[first - 1] > 0 and g[first - 1] < g[first]:
        first -= 1
    if g[first] <= 0 or t.size - first < 4:
        raise ValueError("fewer than four points where the gain is positive and rising")
    t, g = t[first:], g[first:]

    def residual(log_tau, delay):
        shape = np.log1p((t - delay) / math.exp(log_tau))
        amplitude = shape @ g / (shape @ shape)
        return float(np.sum((g - amplitude * shape) ** 2)), amplitude

    best = None
    for delay in np.linspace(0.0, 0.999 * t[0], 201):
        fit = minimize_scalar(lambda x: residual(x, delay)[0], bounds=(math.log(0.01), math.log(1000.0)),
                              method="bounded", options={"xatol": 1e-6})
        if best is None or fit.fun < best[0]:
            best = (fit.fun, fit.x, delay)
    _, log_tau, delay = best
    return residual(log_tau, delay)[1], math.exp(log_tau), float(delay)


# DECKS

def _input_pwl(levels, sign: str) -> str:
    """INP or INN holding one differential level a conversion; a level changes at slot 10 before."""
    def value(level):
        return f"{{{VCM}{sign}polarity*{level / 2:.8g}}}"

    points = [(0.0, value(levels[0]))]
    for conversion in range(1, len(levels)):
        change = at_ns(conversion - 1, 10.0)
        points += [(change, value(levels[conversion - 1])), (change + sim.EDGE_NS, value(levels[conversion]))]
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def stimulus(levels, code: int, skip=None, step=(), decisions=None) -> str:
    """Supplies, inputs and controls of the core for len(LEVELS) conversions.

    SKIP maps a phase (ph4) to the conversions in which it stays low. STEP lists the
    windows in which the decision of weight 16 is high. DECISIONS, if given, maps each
    decision pin (pos6) to its PWL source and replaces STEP. CMPCLK is held low, so the
    comparator only loads the top plates. A clearing pulse of the top switch, ph1 and ph3
    clears the FIR before the first conversion.
    """
    corner = sim.corner()
    vdd, vref = corner["vdd"], corner["vref"]
    skip = skip or {}
    sources = {}
    for pin in PHASE_PINS:
        phase = pin.lower()
        windows = [window for index, window in enumerate(sim.phase_windows(phase, len(levels), START_NS))
                   if index not in skip.get(phase, ())]
        if phase in timing.CLEARING_PHASES:
            windows.insert(0, RESET_NS)
        sources[pin.lower()] = sim.pulse_train(windows, vdd) if windows else "0"
    sources["cmpclk"] = "0"
    # the decoder's bank word for CODE, as the top level's trim decoder drives it
    for pin, bit in zip(trim.BANK_PINS, trim.bank_bits(code)):
        sources[pin.lower()] = f"{bit * vdd}"
    if decisions is None:
        decisions = {f"pos{STEP_INDEX}": sim.pulse_train(step, vdd)} if step else {}
    sources.update(decisions)
    sources["dac_low"] = "0"
    dac = [pin.lower() if pin.lower() in decisions else "dac_low" for pin in DECISION_PINS]
    pins = [p.lower() for p in PHASE_PINS] + ["cmpclk"] + dac + [p.lower() for p in trim.BANK_PINS]

    # every deck has the same instances in the same order, so that a mismatch sample draws
    # the same devices in each of its runs
    lines = [
        "* CORE, its comparator loaded by the controller inputs",
        f"xcore vdd 0 vref vcm inp inn {' '.join(pins)} cmpp cmpn nsadc_core",
        "xlp cmpp_load cmpp vdd 0 sg13g2_inv_1",
        "xln cmpn_load cmpn vdd 0 sg13g2_inv_1",
        "",
        "* SUPPLIES",
        *supply_lines(vdd, vref),
        "",
        "* INPUTS",
        f"vinp inp_src 0 {_input_pwl(levels, '+')}", "rinp inp_src inp 1k",
        f"vinn inn_src 0 {_input_pwl(levels, '-')}", "rinn inn_src inn 1k",
        "",
        "* CONTROLS, each through a kit buffer; the decision pins that stay low share one",
    ]
    for net, source in sources.items():
        lines += [f"v{net} {net}_src 0 {source}", f"xb{net} {net} {net}_src vdd 0 sg13g2_buf_2"]
    lines += [
        "",
        "* START STATE",
        "* ngspice finds no operating point of the core (floating plates, latches), so every run",
        "* starts from zero like a power-up. ph1 to ph3 reset the FIR before the first conversion;",
        "* an .ic cannot, as it misses the node inside each cap_cmim. The isolated FIDA inputs",
        "* start at VCM, where the previous ph4 leaves them.",
        ".ic " + " ".join(f"v({node})={VCM}" for node in FIDA_GATES),
    ]
    return "\n".join(lines)


def supply_lines(vdd: float, vref: float) -> list:
    """VDD, VREF and VCM through the source impedances of the benches."""
    return [f"vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 2",
            f"vvref vref_src 0 {vref}", "rvref vref_src vref 20",
            f"vvcm vcm_src 0 {VCM}", "rvcm vcm_src vcm 20"]


def deck(title: str, body: str, control: str, options=None) -> str:
    return (f"* {title}\n{sim.preamble()}.include {CORE}\n"
            f"{options_line(options or OPTIONS)}\n.param polarity=1\n\n"
            f"{body}\n\n.control\n{control}\n.endc\n.end\n")


def transient(stop_ns: float, measures, suffix: str = "") -> list:
    """Control lines of one transient and its measures (name, vector, time_ns)."""
    lines = [TRAN.format(stop=stop_ns)]
    lines += [f"let {name} = {expression}" for name, expression in VECTORS.items()]
    lines += [f"meas tran {name}{suffix} find {vector} at={time:.4f}n" for name, vector, time in measures]
    return lines


def polarity_runs(stop_ns: float, measures) -> str:
    """Control text of two transients, input positive then negative (NAME_pos, NAME_neg)."""
    lines = [SAVES]
    for suffix, polarity in (("pos", 1), ("neg", -1)):
        lines += [f"alterparam polarity={polarity}", "reset"]
        lines += transient(stop_ns, measures, f"_{suffix}")
    return "\n".join(lines)


def read_runs(output: str, names, suffixes=("pos", "neg")) -> dict:
    keys = [f"{name}_{suffix}" for name in names for suffix in suffixes]
    values = sim.figures(output, keys)
    return {suffix: {name: values[f"{name}_{suffix}"] for name in names} for suffix in suffixes}


# CORE MEASUREMENTS

def residue_measures(conversion: int, times=()) -> list:
    """Residue before ph4 of CONVERSION and Cres1 around it (and during it at TIMES)."""
    start = ph4_start_ns(conversion)
    ph4_slots = timing.PHASES["ph4"][1] - timing.PHASES["ph4"][0]
    measures = [
        ("vres", "tops", start - 2.0),
        ("cres1_before", "cres1", start - 2.0),
        ("cres1_after", "cres1", start + ph4_slots * timing.CLK_NS + 5.0),
    ]
    return measures + [(f"cres1_t{t}", "cres1", start + t) for t in times]


def measure_gain(code: int) -> dict:
    """G at CODE from two conversions of opposite residue with ph5 held low.

    Also G(t) through ph4 and the fit of a ln(1 + (t - delay)/tau0) to it.
    """
    body = stimulus([RESIDUE_V, -RESIDUE_V], code, skip={"ph5": (0, 1)})
    measures = gain_measures()
    control = "\n".join([SAVES] + transient(ph4_start_ns(1) + 70.0, measures))
    output = sim.run(deck(f"FIDA gain at trim code {code}", body, control), f"gain_code{code}")
    return gain_from_runs(sim.figures(output, [name for name, _, _ in measures]))


def gain_measures() -> list:
    """Measures of the two conversions of a gain run (NAME_c0, NAME_c1)."""
    return [(f"{name}_c{k}", vector, time) for k in (0, 1)
            for name, vector, time in residue_measures(k, GAIN_TIMES_NS)]


def gain_from_runs(values: dict) -> dict:
    """G, G(t) through ph4 and its fit from the measures of gain_measures."""
    names = ("vres", "cres1_before", "cres1_after", *(f"cres1_t{t}" for t in GAIN_TIMES_NS))
    first, second = ({name: values[f"{name}_c{k}"] for name in names} for k in (0, 1))
    result = {"gain": gain(first, second)}
    result["gain_t"] = [slope(first[f"cres1_t{t}"] - first["cres1_before"],
                              second[f"cres1_t{t}"] - second["cres1_before"], first["vres"], second["vres"])
                        for t in GAIN_TIMES_NS]
    result["amplitude"], result["tau0_ns"], result["delay_ns"] = fit_tau0(GAIN_TIMES_NS, result["gain_t"])
    return result


def measure_coefficients(code: int) -> dict:
    """G, G*beta1 and G*beta2*gamma at CODE from three conversions of the core.

    A residue is sampled in the first conversion and amplified in its ph4; the second
    conversion samples zero and skips ph4, so its ph5 shows the first tap and the third
    conversion's ph5 the second tap alone.
    """
    body = stimulus([RESIDUE_V, 0.0, 0.0], code, skip={"ph4": (1, 2)})
    measures = residue_measures(0) + [("vx1", "tops", at_ns(1, 3.9)), ("vx2", "tops", at_ns(2, 3.9))]
    control = polarity_runs(at_ns(2, 4.0), measures)
    output = sim.run(deck(f"residue conversions at trim code {code}", body, control), f"residue_code{code}")
    return taps(read_runs(output, [name for name, _, _ in measures]))


def measure_transfer(code: int, options=None) -> dict:
    """STF and k at the quantizer, and the LSB at the top plates.

    Four conversions of +-TRANSFER_V with ph4 held low, so the FIR holds zero. The first
    two share with Cres1 and Cd in ph5 (STF); the last two skip ph5 (k = Cdac/Ctop). In the
    first two, the decision of weight 16 is set at slot 5.5 and the top-plate step is
    divided by 16.
    """
    weight = timing.WEIGHTS[STEP_INDEX]
    steps = [(at_ns(k, 5.5), at_ns(k, timing.DAC_CLEAR_SLOT)) for k in (0, 1)]
    levels = [TRANSFER_V, -TRANSFER_V, TRANSFER_V, -TRANSFER_V]
    body = stimulus(levels, code, skip={"ph4": range(4), "ph5": (2, 3)}, step=steps)
    measures = [(f"vx_c{k}", "tops", at_ns(k, 5.4)) for k in range(4)]
    measures += [(f"vx_step_c{k}", "tops", at_ns(k, 6.4)) for k in (0, 1)]
    control = "\n".join([SAVES] + transient(at_ns(3, 6.5), measures))
    output = sim.run(deck(f"input transfer at trim code {code}", body, control, options),
                     f"transfer_code{code}")
    values = sim.figures(output, [name for name, _, _ in measures])
    stf = slope(values["vx_c0"], values["vx_c1"], TRANSFER_V, -TRANSFER_V)
    k = slope(values["vx_c2"], values["vx_c3"], TRANSFER_V, -TRANSFER_V)
    lsb_v = sum(values[f"vx_c{k}"] - values[f"vx_step_c{k}"] for k in (0, 1)) / (2 * weight)
    if not lsb_v > 0:
        raise sim.SimulationError(f"decision step of the wrong sign: {lsb_v} V")
    if not stf > 0:
        raise sim.SimulationError(f"input transfer of the wrong sign: STF {stf}")
    # the quantizer input with zero input and the FIR empty, from the two opposite inputs
    offset_v = 0.5 * (values["vx_c0"] + values["vx_c1"])
    return {"stf": stf, "k": k, "lsb_v": lsb_v, "offset_v": offset_v}


# TRIM SEARCH

# Tap ratios of the core at typ (coefficients bench, trim code 4). They only pick the
# first code that the search measures.
BETA1_GUESS = 0.1166
BETA2_GAMMA_GUESS = 0.0584


def trim_search(gain_run=None, taps_run=None, use_prior=False) -> dict:
    """Trim code of this corner and sample, chosen on the transistors.

    Gain runs at codes 0 and 15 give the gain curve, or with USE_PRIOR the prior gain curve
    through the residue runs does; residue runs give the taps at the codes that the search
    visits (trim.search). The result also carries the gain runs ("gains" by code) and the
    residue runs ("taps" by code). GAIN_RUN and TAPS_RUN replace measure_gain and
    measure_coefficients for another deck of the same blocks.
    """
    gain_run = gain_run or measure_gain
    taps_run = taps_run or measure_coefficients
    gains = {}

    def gain_at(code):
        gains[code] = gain_run(code)
        return gains[code]["gain"]

    def taps_at(code):
        taps = taps_run(code)
        return taps["gain"], taps["g_beta1"], taps["g_beta2_gamma"]

    result = trim.search(gain_at, taps_at, BETA1_GUESS, BETA2_GAMMA_GUESS, use_prior)
    result["gains"] = gains
    return result


def main() -> int:
    try:
        # G at the ends is not printed here, so the search runs on the prior gain curve
        chosen = trim_search(use_prior=True)
    except (sim.SimulationError, ValueError, RuntimeError) as error:
        print(f"coefficients bench failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {chosen['code']}")
    print(f"gain = {chosen['gain']:.4f}")
    print(f"g_beta1 = {chosen['g_beta1']:.5f}")
    print(f"g_beta2_gamma = {chosen['g_beta2_gamma']:.5f}")
    print(f"tap_runs = {len(chosen['taps'])}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
