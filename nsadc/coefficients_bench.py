"""Error-feedback coefficients, input transfer and hold droop of the analog core."""
import math
import sys

import numpy as np
from scipy.optimize import minimize_scalar

from nsadc import sim, timing, trim

PERIOD_NS = timing.SLOTS * timing.CLK_NS
START_NS = 40.0
RESET_NS = (10.0, 30.0)     # ph1, ph2 and ph3 together, once the supplies have settled
FULL_SCALE_V = 1.0          # differential peak at the pins, 2.0 Vppd
VCM = 0.5
RESIDUE_V = 2e-3            # differential input of the residue conversions
TRANSFER_V = 0.25           # differential input of the STF and LSB conversions
STEP_INDEX = 6              # decision of weight 16, toggled for the LSB
SWEEP_POINTS = 9
SWEEP_FRACTION = 0.9
TONE_DBFS = -1.0
GAIN_TIMES_NS = (2, 4, 6, 10, 15, 20, 30, 40, 50, 60)

CORE = sim.ROOT / "spice" / "nsadc.spice"
VECTORS = {
    "tops": "v(xcore.topp)-v(xcore.topn)",
    "cres1": "v(xcore.xfir.r1p)-v(xcore.xfir.r1n)",
}
SAVES = "save v(xcore.topp) v(xcore.topn) v(xcore.xfir.r1p) v(xcore.xfir.r1n)"
FIDA_GATES = ["xcore.xfida.gp", "xcore.xfida.gn"]
DECISION_PINS = [f"POS{i}" for i in range(10, -1, -1)] + [f"NEG{i}" for i in range(10, -1, -1)]
TRIM_PINS = ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]
PHASE_PINS = ["SAMPLE", "PH1", "PH2", "PH3", "PH4", "PH5"]

# A 1 ns step limit moves G and the taps by under 0.1 % against 0.25 ns.
TRAN = "tran 1n {stop:.3f}n 0 1n uic"


# TIMING

def at_ns(conversion: int, slot: float) -> float:
    return START_NS + conversion * PERIOD_NS + slot * timing.CLK_NS


def ph4_start_ns(conversion: int) -> float:
    return at_ns(conversion, timing.PHASES["ph4"][0])


def trim_bits(code: int) -> list:
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
        raise ValueError(f"trim code {code!r} is not 0..15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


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
    """Amplitude and tau0 of G(t) = a ln(1 + t/tau0), least squares."""
    t = np.asarray(times_ns, dtype=float)
    g = np.asarray(gains, dtype=float)
    if t.shape != g.shape or t.size < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(g))):
        raise ValueError("need four or more finite (time, gain) pairs")
    if np.any(t <= 0) or np.any(np.diff(t) <= 0) or np.any(np.diff(g) <= 0):
        raise ValueError("times and gains must rise from t > 0")

    def residual(log_tau):
        shape = np.log1p(t / math.exp(log_tau))
        amplitude = shape @ g / (shape @ shape)
        return float(np.sum((g - amplitude * shape) ** 2)), amplitude

    best = minimize_scalar(lambda x: residual(x)[0], bounds=(math.log(0.01), math.log(1000.0)),
                           method="bounded", options={"xatol": 1e-6})
    tau0 = math.exp(best.x)
    return residual(best.x)[1], tau0


def droop(vx_sampled: float, vx_before_ph5: float, vx_after_ph5: float, vx_residue: float) -> float:
    """Top-plate change from the end of sampling to the residue slot, referred past ph5."""
    _finite([vx_sampled, vx_before_ph5, vx_after_ph5, vx_residue])
    if abs(vx_before_ph5) < 1e-6:
        raise ValueError("no signal on the top plates before ph5")
    sharing = vx_after_ph5 / vx_before_ph5
    return (vx_before_ph5 - vx_sampled) * sharing + (vx_residue - vx_after_ph5)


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


def stimulus(levels, code: int, skip=None, step=()) -> str:
    """Supplies, inputs and controls of the core for len(LEVELS) conversions.

    SKIP maps a phase (ph4) to the conversions in which it stays low. STEP lists the
    windows in which the decision of weight 16 is high. CMPCLK is held low, so the
    comparator only loads the top plates.
    """
    corner = sim.corner()
    vdd, vref = corner["vdd"], corner["vref"]
    skip = skip or {}
    sources = {}
    for pin in PHASE_PINS:
        phase = "sample" if pin == "SAMPLE" else pin.lower()
        windows = [window for index, window in enumerate(sim.phase_windows(phase, len(levels), START_NS))
                   if index not in skip.get(phase, ())]
        if phase in ("ph1", "ph2", "ph3"):
            windows.insert(0, RESET_NS)
        sources[pin.lower()] = sim.pulse_train(windows, vdd) if windows else "0"
    sources["cmpclk"] = "0"
    for pin, bit in zip(TRIM_PINS, trim_bits(code)):
        sources[pin.lower()] = f"{bit * vdd}"
    stepped = f"pos{STEP_INDEX}"
    sources[stepped] = sim.pulse_train(step, vdd) if step else "0"
    sources["dac_low"] = "0"
    dac = [pin.lower() if pin.lower() == stepped else "dac_low" for pin in DECISION_PINS]
    pins = [p.lower() for p in PHASE_PINS] + ["cmpclk"] + dac + [p.lower() for p in TRIM_PINS]

    # every deck has the same instances in the same order, so that a mismatch sample draws
    # the same devices in each of its runs
    lines = [
        "* CORE, its comparator loaded by the controller inputs",
        f"xcore vdd 0 vref vcm inp inn {' '.join(pins)} cmpp cmpn nsadc_core",
        "xlp cmpp_load cmpp vdd 0 sg13g2_inv_1",
        "xln cmpn_load cmpn vdd 0 sg13g2_inv_1",
        "",
        "* SUPPLIES",
        f"vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 2",
        f"vvref vref_src 0 {vref}", "rvref vref_src vref 20",
        f"vvcm vcm_src 0 {VCM}", "rvcm vcm_src vcm 20",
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


def deck(title: str, body: str, control: str) -> str:
    return (f"* {title}\n{sim.preamble()}.include {CORE}\n"
            ".options method=gear reltol=1e-4\n.param polarity=1\n\n"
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

    Also G(t) through ph4 and the fit of a ln(1 + t/tau0) to it.
    """
    body = stimulus([RESIDUE_V, -RESIDUE_V], code, skip={"ph5": (0, 1)})
    measures = [(f"{name}_c{k}", vector, time) for k in (0, 1)
                for name, vector, time in residue_measures(k, GAIN_TIMES_NS)]
    control = "\n".join([SAVES] + transient(ph4_start_ns(1) + 70.0, measures))
    output = sim.run(deck(f"FIDA gain at trim code {code}", body, control), f"gain_code{code}")
    values = sim.figures(output, [name for name, _, _ in measures])
    first, second = ({name: values[f"{name}_c{k}"] for name in
                      ("vres", "cres1_before", "cres1_after", *(f"cres1_t{t}" for t in GAIN_TIMES_NS))}
                     for k in (0, 1))
    result = {"gain": gain(first, second)}
    result["gain_t"] = [slope(first[f"cres1_t{t}"] - first["cres1_before"],
                              second[f"cres1_t{t}"] - second["cres1_before"], first["vres"], second["vres"])
                        for t in GAIN_TIMES_NS]
    result["amplitude"], result["tau0_ns"] = fit_tau0(GAIN_TIMES_NS, result["gain_t"])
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


def measure_transfer(code: int) -> dict:
    """STF (top plates after ph5 over the pin input, FIR holding zero) and the LSB at the top plates.

    Two conversions of opposite input with ph4 held low; in each, the decision of weight 16
    is toggled at slot 5.5 and the top-plate step is divided by 16.
    """
    weight = timing.WEIGHTS[STEP_INDEX]
    steps = [(at_ns(k, 5.5), at_ns(k, timing.DAC_CLEAR_SLOT)) for k in (0, 1)]
    body = stimulus([TRANSFER_V, -TRANSFER_V], code, skip={"ph4": (0, 1)}, step=steps)
    measures = [(f"{name}_c{k}", "tops", at_ns(k, slot)) for k in (0, 1)
                for name, slot in (("vx", 5.4), ("vx_step", 6.4))]
    control = "\n".join([SAVES] + transient(at_ns(1, 6.5), measures))
    output = sim.run(deck(f"input transfer at trim code {code}", body, control), f"transfer_code{code}")
    values = sim.figures(output, [name for name, _, _ in measures])
    stf = slope(values["vx_c0"], values["vx_c1"], TRANSFER_V, -TRANSFER_V)
    lsb_v = sum(values[f"vx_c{k}"] - values[f"vx_step_c{k}"] for k in (0, 1)) / (2 * weight)
    if not lsb_v > 0:
        raise sim.SimulationError(f"decision step of the wrong sign: {lsb_v} V")
    return {"stf": stf, "lsb_v": lsb_v}


def measure_sweep(code: int) -> dict:
    """Top plates from sampling to the residue slot for DC inputs across +-0.9 FS, ph4 held low."""
    levels = list(np.linspace(-SWEEP_FRACTION, SWEEP_FRACTION, SWEEP_POINTS) * FULL_SCALE_V)
    body = stimulus(levels, code, skip={"ph4": range(len(levels))})
    slots = {"sampled": 2.6, "before_ph5": 2.95, "after_ph5": 3.9, "residue": float(timing.RESIDUE_SLOT)}
    measures = [(f"{name}_c{k}", "tops", at_ns(k, slot)) for k in range(len(levels)) for name, slot in slots.items()]
    control = "\n".join([SAVES] + transient(at_ns(len(levels) - 1, timing.RESIDUE_SLOT + 0.1), measures))
    output = sim.run(deck(f"static transfer at trim code {code}", body, control), f"sweep_code{code}")
    values = sim.figures(output, [name for name, _, _ in measures])
    points = [{name: values[f"{name}_c{k}"] for name in slots} for k in range(len(levels))]
    return {"levels": levels, "points": points}


def main() -> int:
    try:
        chosen = trim.search()
        code = chosen["code"]
        coefficients = chosen["coefficients"]
        if coefficients["code"] != code:
            coefficients = dict(measure_coefficients(code), code=code)
        transfer = measure_transfer(code)
        sweep = measure_sweep(code)
        lsb_v = transfer["lsb_v"]
        ends = {"pos": sweep["points"][-1], "neg": sweep["points"][0]}
        droops = {side: droop(p["sampled"], p["before_ph5"], p["after_ph5"], p["residue"]) / lsb_v
                  for side, p in ends.items()}
        amplitude = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
        hd2, hd3 = harmonics(sweep["levels"], [p["residue"] for p in sweep["points"]], amplitude)
    except (sim.SimulationError, ValueError, RuntimeError) as error:
        print(f"coefficients bench failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"g_beta1 = {coefficients['g_beta1']:.5f}")
    print(f"g_beta2_gamma = {coefficients['g_beta2_gamma']:.5f}")
    print(f"stf = {transfer['stf']:.5f}")
    print(f"lsb_mv = {lsb_v * 1e3:.5f}")
    print(f"droop_pos_lsb = {droops['pos']:.4f}")
    print(f"droop_neg_lsb = {droops['neg']:.4f}")
    print(f"hd2_dbc = {hd2:.1f}")
    print(f"hd3_dbc = {hd3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
