"""Whole converter: analog core on transistors, controller as Icarus logic with its boundary cells on transistors."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nsadc import coefficients_bench, convert, cosim, model, sim, timing

CONVERSIONS = 10
RAMP_NS = 100.0
RESET_RELEASE_NS = 191.0          # just after a falling CLK edge
FIRST_CONVERSION_NS = 200.0       # first rising CLK edge after release: the clearing pass
PERIOD_NS = timing.SLOTS * timing.CLK_NS
COUNTED_START_NS = FIRST_CONVERSION_NS + timing.CLEARING_CONVERSIONS * PERIOD_NS
STOP_NS = COUNTED_START_NS + CONVERSIONS * PERIOD_NS

# input ramp near full scale; the extreme corners run the other polarity, so that
# every half of every CDAC bit moves in some run
RAMP_FS = {"typ": (0.845, 0.855), "slow_cold": (-0.845, -0.855), "fast_hot": (0.845, 0.855)}
FULL_SCALE_V = 1.0                # differential peak
VCM = 0.5

# source impedances (ohm)
R_SUPPLY = 1.0
R_REFERENCE = 20.0
R_INPUT = 1000.0
R_CLOCK = 50.0
R_STATIC = 1000.0

# SAMPLING INSTANTS (slots)
SAMPLED_SLOT = timing.PHASES["pht"][1]       # the top charge freezes as the top switch opens
VX_SLOT = 3.75
RESIDUE_SLOT = timing.RESIDUE_SLOT + 0.5
CODE_SLOT = 19.5
CLEAR_SLOT = timing.PHASES["ph5"][0] - 0.05  # 1 ns before the first counted ph5
# The top plates hold their sampled charge from the opening of the top switch on, and the
# input switches then move them with the input, so they are read 1 ns before it opens.
TOP_CLEAR_SLOT = timing.PHASES["pht"][1] - 0.05
TOP_NODES = ("topp", "topn")

# SIMULATOR OPTIONS
# At reltol 1e-3 (vntol 0.1 mV, abstol 1 nA) the deck stops with 'timestep too small' in the
# first counted conversion at typ, so the bench runs at reltol 1e-4 and is held against a
# run at half its reltol and vntol (make convergence). NSADC_CONVERT_OPTIONS picks the set.
OPTION_SETS = {
    "bench": "method=gear reltol=1e-4 klu",
    "reference": "method=gear reltol=5e-5 vntol=5e-7 klu",
}
OPTIONS_VARIABLE = "NSADC_CONVERT_OPTIONS"
# At slow_cold the bench set stopped with 'timestep too small' 1.2 ns into a strobe, as the
# comparator's latch nodes parted, and a run at reltol 8e-5 went through. Such a run of the bench set is
# repeated once at this tighter set, and the bench prints the set that it used.
FALLBACK_OPTIONS = "method=gear reltol=8e-5 klu"
# Every slow_cold run of the bench set so far has stopped so (at 801.18 ns, and at 3261.2 ns
# with the comparator's kickback neutralizer; signoff sim runs of 2026-12-21), so that corner
# starts at the fallback set instead of paying for a stopped run first.
FALLBACK_CORNERS = ("slow_cold",)
# ngspice drops trtol to 1 for any XSPICE device, which would tighten the truncation error of
# the whole analog core sevenfold; the bridges need no such care, so trtol stays at its default.
TRTOL = 7

# The bench's own time limit in signoff governs; this only ends a hung simulator.
DECK_TIMEOUT_S = 5400

# controller alone on transistors, for its share of the power at typ
POWER_CORNERS = ("typ",)
# One conversion after the clearing pass: the deck stopped with 'timestep too small' 19 ns
# before the end of a second one at these options.
CONTROLLER_CONVERSIONS = 1
CONTROLLER_OPTIONS = "method=gear vntol=1e-4 abstol=1e-9 klu"
CONTROLLER_LOAD_FF = 20.0         # a block input and its share of the routing, on every output

# FIR and top-plate nodes held to VCM before the first counted ph5, by the name printed
CLEARED_NODES = {"topp": "x1.xcore.topp", "topn": "x1.xcore.topn",
                 "cres1p": "x1.xcore.xfir.r1p", "cres1n": "x1.xcore.xfir.r1n",
                 "cres2p": "x1.xcore.xfir.r2p", "cres2n": "x1.xcore.xfir.r2n",
                 "cdp": "x1.xcore.xfir.dp", "cdn": "x1.xcore.xfir.dn"}
CLEARED_PAIRS = {"top": ("topp", "topn"), "cres1": ("cres1p", "cres1n"), "cres2": ("cres2p", "cres2n"),
                 "cd": ("cdp", "cdn")}


def option_sets(corner: str) -> list:
    """Option sets to try in turn: the chosen set, then the fallback for the bench set."""
    name = os.environ.get(OPTIONS_VARIABLE, "bench")
    if name not in OPTION_SETS:
        raise KeyError(f"{OPTIONS_VARIABLE}={name!r} names no option set")
    if name != "bench":
        return [OPTION_SETS[name]]
    if corner in FALLBACK_CORNERS:
        return [FALLBACK_OPTIONS]
    return [OPTION_SETS[name], FALLBACK_OPTIONS]


def stop_time_ns(message: str) -> float:
    """Instant (ns) of a 'timestep too small' stop, from ngspice's message."""
    found = re.search(r"time\s*=\s*([-+0-9.eE]+)", message)
    if not found:
        raise sim.SimulationError(f"no stop instant in {message!r}")
    return float(found.group(1)) * 1e9


def run_converter(corner: dict, code: int, controller: str, top_level: str) -> tuple:
    """Output of the converter deck, the option set it ran at, and the stop instants (ns) of
    the runs before it. Each run keeps its own log: convert, then convert_fallback."""
    stops = []
    *first, last = option_sets(corner["name"])
    for option_set in first:
        try:
            return sim.run(deck(corner, code, controller, top_level, option_set), "convert", DECK_TIMEOUT_S), \
                option_set, stops
        except sim.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stops.append(stop_time_ns(str(error)))
    name = "convert_fallback" if stops else "convert"
    return sim.run(deck(corner, code, controller, top_level, last), name, DECK_TIMEOUT_S), last, stops


PROBES = (["v(inp)", "v(inn)", "v(vdd)", "v(vref)", "v(vcm)", "v(x1.cmpclk)", "v(x1.ph5)",
           "i(vvdd)", "i(vvref)", "i(vvcm)", "i(v.x1.xctl.vboundary)"]
          + [f"v({node})" for node in CLEARED_NODES.values()]
          + [f"v(dout{bit})" for bit in range(10, -1, -1)])


def input_ramp(corner: str):
    if corner not in RAMP_FS:
        raise KeyError(f"no input ramp for corner {corner}")
    return tuple(FULL_SCALE_V * value for value in RAMP_FS[corner])


def cosim_top(top_level: str) -> str:
    """The top level of spice/nsadc.spice with the controller taken from the co-simulation."""
    match = re.search(r"^\.subckt nsadc .*?^\.ends nsadc\s*$", top_level, re.M | re.S)
    if not match:
        raise sim.SimulationError("no subcircuit nsadc in the top level")
    text = match.group(0)
    controller = re.compile(rf"^(xctl .*?){cosim.gates.MODULE}\s*$", re.M | re.S)
    if len(controller.findall(text)) != 1:
        raise sim.SimulationError("the top level has no single controller instance xctl")
    text = controller.sub(lambda found: found.group(1) + cosim.SUBCKT, text)
    text = re.sub(r"^\.subckt nsadc ", ".subckt nsadc_cosim ", text, flags=re.M)
    return re.sub(r"^\.ends nsadc\s*$", ".ends nsadc_cosim", text, flags=re.M) + "\n"


def sources(vdd: float, vref: float) -> list:
    return [
        "* SUPPLIES",
        f"vvdd vdd_src 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"rvdd vdd_src vdd {R_SUPPLY}",
        f"vvref vref_src 0 pwl(0 0 {RAMP_NS}n {vref})",
        f"rvref vref_src vref {R_REFERENCE}",
        f"vvcm vcm_src 0 pwl(0 0 {RAMP_NS}n {VCM})",
        f"rvcm vcm_src vcm {R_REFERENCE}",
        "",
        "* CLOCK AND RESET",
        f"vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n {timing.CLK_NS / 2 - 0.1}n {timing.CLK_NS}n)",
        f"rclk clk_src clk {R_CLOCK}",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {vdd})",
        f"rrst rst_src rst_n {R_STATIC}",
    ]


def deck(corner: dict, code: int, controller: str, top_level: str, option_set: str) -> str:
    vdd, vref = corner["vdd"], corner["vref"]
    start, end = input_ramp(corner["name"])
    trim = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    dout = " ".join(f"dout{bit}" for bit in range(10, -1, -1))
    lines = [
        "* whole converter with the controller as event-driven logic",
        sim.preamble().rstrip(),
        f".include {sim.ROOT}/spice/nsadc.spice",
        "",
        "* CONTROLLER IN ICARUS",
        controller.rstrip(),
        "",
        "* TOP LEVEL WITH THAT CONTROLLER",
        cosim_top(top_level).rstrip(),
        "",
    ] + sources(vdd, vref) + ["", "* TRIM"]
    for index, bit in enumerate(trim):
        name = f"trim{3 - index}"
        lines += [f"v{name} {name}_src 0 pwl(0 0 {RAMP_NS}n {bit * vdd})",
                  f"r{name} {name}_src {name} {R_STATIC}"]
    lines += [
        "",
        "* INPUT",
        f"vinp inp_src 0 pwl(0 {VCM + start / 2} {STOP_NS}n {VCM + end / 2})",
        f"rinp inp_src inp {R_INPUT}",
        f"vinn inn_src 0 pwl(0 {VCM - start / 2} {STOP_NS}n {VCM - end / 2})",
        f"rinn inn_src inn {R_INPUT}",
        "",
        "* CONVERTER",
        f"x1 vdd 0 vref vcm inp inn clk rst_n trim3 trim2 trim1 trim0 {dout} dvalid nsadc_cosim",
        "cdvalid dvalid 0 10f",
    ]
    lines += [f"cdout{bit} dout{bit} 0 10f" for bit in range(10, -1, -1)]
    lines += [
        "",
        f".options {option_set}",
        ".save " + " ".join(PROBES),
        f".tran 1n {STOP_NS}n uic",
        ".control",
        f"set xtrtol={TRTOL}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata convert.dat " + " ".join(PROBES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decision_windows(conversions: int, start_ns: float) -> tuple:
    """Windows in which a stand-in comparator holds CMPP or CMPN high, from 1 ns into each
    strobe until 5 ns past the falling CLK edge on which the controller takes the decision.

    The decisions alternate and the pattern shifts by one every conversion, so every SAR bit
    and both DAC controls of each bit toggle."""
    high_p, high_n = [], []
    for conversion in range(conversions):
        for index in range(timing.DECISIONS):
            begin = start_ns + conversion * PERIOD_NS + (timing.FIRST_DECISION_SLOT + index) * timing.CLK_NS
            window = (begin + 1.0, begin + timing.CLK_NS / 2 + 5.0)
            (high_p if (index + conversion) % 2 == 0 else high_n).append(window)
    return high_p, high_n


def controller_deck(corner: dict, controller: str) -> str:
    """The controller alone on transistors over whole conversions after reset and its
    clearing pass, with its logic and its boundary cells on separate supplies."""
    vdd = corner["vdd"]
    conversions = timing.CLEARING_CONVERSIONS + CONTROLLER_CONVERSIONS
    stop = FIRST_CONVERSION_NS + conversions * PERIOD_NS
    high_p, high_n = decision_windows(conversions, FIRST_CONVERSION_NS)
    outputs = ["pht", "sample", "drive", "ph1", "ph2", "ph3", "ph4", "ph5", "cmpclk"]
    outputs += [f"pos{bit}" for bit in range(10, -1, -1)] + [f"neg{bit}" for bit in range(10, -1, -1)]
    outputs += [f"dout{bit}" for bit in range(10, -1, -1)] + ["dvalid"]
    lines = [
        "* controller alone on transistors: logic supply over whole conversions",
        sim.preamble().rstrip(),
        controller.rstrip(),
        "",
    ] + sources(vdd, corner["vref"]) + [
        "",
        "* COMPARATOR OUTPUTS",
        f"vcmpp cmpp_src 0 {sim.pulse_train(high_p, vdd)}",
        f"rcmpp cmpp_src cmpp {R_CLOCK}",
        f"vcmpn cmpn_src 0 {sim.pulse_train(high_n, vdd)}",
        f"rcmpn cmpn_src cmpn {R_CLOCK}",
        "",
        "* CONTROLLER",
        "vlogic vdd vdd_logic 0",
        f"xctl vdd_logic vdd 0 clk rst_n cmpp cmpn {' '.join(outputs)} {cosim.SPLIT_SUPPLY_SUBCKT}",
    ]
    lines += [f"c{name} {name} 0 {CONTROLLER_LOAD_FF:g}f" for name in outputs]
    lines += [
        "",
        f".options {CONTROLLER_OPTIONS}",
        ".save v(vdd_logic) i(vlogic) v(dvalid)",
        f".tran 1n {stop}n uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata controller.dat v(vdd_logic) i(vlogic) v(dvalid)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path) -> tuple:
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 100:
        raise sim.SimulationError(f"{path}: {data.shape} does not fit its header of {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    return columns["time"], columns


def at(time, values, instants_ns):
    instants = np.asarray(instants_ns) * 1e-9
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise sim.SimulationError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def instants(slot: float, conversions: int = CONVERSIONS, start_ns: float = COUNTED_START_NS):
    return [start_ns + n * PERIOD_NS + slot * timing.CLK_NS for n in range(conversions)]


def column(columns, name):
    if name not in columns:
        raise sim.SimulationError(f"no column {name} in the converter waveforms")
    return columns[name]


def rising_edges(time, values, threshold: float):
    """Instants (s) at which VALUES rises through THRESHOLD, interpolated."""
    values = np.asarray(values, dtype=float)
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_common_mode(time, topp, topn, cmpclk, vdd: float, start_ns: float, stop_ns: float):
    """Common mode of the top plates at each rising CMPCLK edge inside the counted conversions."""
    edges = rising_edges(time, cmpclk, vdd / 2)
    edges = edges[(edges >= start_ns * 1e-9) & (edges <= stop_ns * 1e-9)]
    conversions = round((stop_ns - start_ns) / PERIOD_NS)
    if edges.size != conversions * timing.DECISIONS:
        raise sim.SimulationError(f"{edges.size} comparator strobes in {conversions} conversions, "
                                  f"expected {timing.DECISIONS} each")
    common = 0.5 * (np.interp(edges, time, topp) + np.interp(edges, time, topn))
    return float(common.min()), float(common.max())


def reset_clearing(values: dict, vcm: float) -> dict:
    """Distance from VCM (V) of each cleared node, and the difference of each P/N pair."""
    missing = set(CLEARED_NODES) - set(values)
    if missing:
        raise ValueError(f"no value for {', '.join(sorted(missing))}")
    found = {name: values[name] - vcm for name in CLEARED_NODES}
    for pair, (positive, negative) in CLEARED_PAIRS.items():
        found[f"{pair}_diff"] = values[positive] - values[negative]
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError("a cleared node is not finite")
    return found


def measure(columns, time, vdd: float, stf: float, lsb: float, g_beta1: float, g_beta2_gamma: float) -> dict:
    vin = at(time, column(columns, "v(inp)") - column(columns, "v(inn)"), instants(SAMPLED_SLOT))
    # as the comparator sees it: TOPN above TOPP for INP above INN
    topp, topn = column(columns, "v(x1.xcore.topp)"), column(columns, "v(x1.xcore.topn)")
    top = topn - topp
    residues = at(time, top, instants(RESIDUE_SLOT))
    vx = at(time, top, instants(VX_SLOT))
    bits = [at(time, column(columns, f"v(dout{bit})"), instants(CODE_SLOT)) for bit in range(10, -1, -1)]
    codes = np.array([convert.decode([bit[n] for bit in bits], vdd) for n in range(CONVERSIONS)])

    # the first counted ph5 must still be ahead
    clear_ns = instants(CLEAR_SLOT, 1)[0]
    if at(time, column(columns, "v(x1.ph5)"), [clear_ns])[0] > 0.2 * vdd:
        raise sim.SimulationError(f"ph5 is already high at {clear_ns} ns")
    top_ns = instants(TOP_CLEAR_SLOT, 1)[0]
    cleared = {name: at(time, column(columns, f"v({node})") - column(columns, "v(vcm)"),
                        [top_ns if name in TOP_NODES else clear_ns])[0]
               for name, node in CLEARED_NODES.items()}
    clearing = reset_clearing(cleared, 0.0)
    cm_min, cm_max = strobe_common_mode(time, topp, topn, column(columns, "v(x1.cmpclk)"), vdd,
                                        COUNTED_START_NS, STOP_NS)

    settled = slice(convert.STARTUP, CONVERSIONS)
    first = COUNTED_START_NS + convert.STARTUP * PERIOD_NS
    window = (time >= first * 1e-9) & (time <= STOP_NS * 1e-9)
    supplies = {name: (column(columns, f"v({name})")[window], -column(columns, f"i(v{name})")[window])
                for name in ("vdd", "vref", "vcm")}
    # an ammeter's current is positive into its first node, a supply's negative
    supplies["boundary"] = (supplies["vdd"][0], column(columns, "i(v.x1.xctl.vboundary)")[window])
    power = {name: convert.average_power(time[window], [supply]) for name, supply in supplies.items()}
    return {
        "codes": codes,
        "vin": vin,
        "residues": residues,
        "track_error_lsb": convert.track_error(codes[settled], vin[settled], stf, lsb),
        "residue_max_lsb": convert.residue_max(residues[settled], lsb),
        "startup_conversions": convert.startup_conversions(residues, lsb),
        "loop_error_lsb": convert.loop_error(vx, vin, residues, stf, g_beta1, g_beta2_gamma, lsb),
        "cm_min_v": cm_min,
        "cm_max_v": cm_max,
        "clearing": clearing,
        "power": power,
    }


def worst_clearing(clearing: dict) -> float:
    if not clearing:
        raise ValueError("no cleared nodes")
    return max(abs(value) for value in clearing.values())


def power_breakdown(supplies: dict, controller) -> dict:
    """Power figures (uW) by supply and by share from the converter run's supplies (W) and the
    controller's logic supply (W) from its own run; without the latter, no total."""
    missing = {"vdd", "vref", "vcm", "boundary"} - set(supplies)
    if missing:
        raise ValueError(f"no power for {', '.join(sorted(missing))}")
    uw = {name: value * 1e6 for name, value in supplies.items()}
    converter = uw["vdd"] + uw["vref"] + uw["vcm"]
    figures = {f"power_{name}_uw": uw[name] for name in ("vdd", "vref", "vcm")}
    figures["power_core_uw"] = converter - uw["boundary"]
    figures["power_boundary_uw"] = uw["boundary"]
    if controller is None:
        return figures
    figures["power_controller_uw"] = controller * 1e6
    total = converter + figures["power_controller_uw"]
    if total <= 0:
        raise ValueError(f"total power {total} uW is not positive")
    for name in ("core", "boundary", "controller"):
        figures[f"power_{name}_share"] = figures[f"power_{name}_uw"] / total
    figures["power_uw"] = total
    return figures


def controller_power(time, columns) -> float:
    """Mean power of the controller's logic supply over its counted conversions."""
    start = FIRST_CONVERSION_NS + timing.CLEARING_CONVERSIONS * PERIOD_NS
    stop = start + CONTROLLER_CONVERSIONS * PERIOD_NS
    window = (time >= start * 1e-9) & (time <= stop * 1e-9)
    if time[-1] < stop * 1e-9 * (1 - 1e-9):
        raise sim.SimulationError("the controller run ended before its last conversion")
    edges = rising_edges(time, column(columns, "v(dvalid)"), 0.5 * column(columns, "v(vdd_logic)")[-1])
    if np.sum((edges > start * 1e-9) & (edges < stop * 1e-9)) != CONTROLLER_CONVERSIONS:
        raise sim.SimulationError("the controller alone did not raise DVALID once a conversion")
    return convert.average_power(time[window], [(column(columns, "v(vdd_logic)")[window],
                                                 column(columns, "i(vlogic)")[window])])


def controller_netlist() -> str:
    """The controller's transistor netlist as signoff hands it over, inline or included."""
    text = Path(sim.environment("SIGNOFF_NETLIST")).read_text()
    if re.search(rf"^\.subckt {cosim.gates.MODULE} ", text, re.M):
        return text
    for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M):
        if Path(path).name == f"{cosim.gates.MODULE}.spice":
            return Path(path).read_text()
    raise sim.SimulationError(f"the bench's netlist holds no {cosim.gates.MODULE}")


def main() -> int:
    corner = sim.corner()
    folder = sim.workdir()
    built = cosim.build(folder, corner["vdd"], sim.environment("PDK_ROOT"))
    chosen = coefficients_bench.trim_search(use_prior=True)
    transfer = coefficients_bench.measure_transfer(chosen["code"])
    top_level = (sim.ROOT / "spice" / "nsadc.spice").read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        converter = pool.submit(run_converter, corner, chosen["code"], built["spice"], top_level)
        alone = None
        if corner["name"] in POWER_CORNERS:
            split = cosim.split_supply(controller_netlist(), cosim.boundary_instances(built["module"], built["parts"]))
            alone = pool.submit(sim.run, controller_deck(corner, split), "controller", DECK_TIMEOUT_S)
        converter_output, option_set, stops = converter.result()
        outputs = {"convert": converter_output}
        if alone is not None:
            outputs["controller"] = alone.result()

    time, columns = read_table(folder / "convert.dat")
    result = measure(columns, time, corner["vdd"], transfer["stf"], transfer["lsb_v"],
                     chosen["g_beta1"], chosen["g_beta2_gamma"])
    lsb = transfer["lsb_v"]

    print("codes = " + " ".join(str(code) for code in result["codes"]))
    print("residues_lsb = " + " ".join(f"{value / lsb:.3f}" for value in result["residues"]))
    for name, output in outputs.items():
        for line in output.splitlines():
            if line.startswith(("Total elapsed time", "Total analysis time")):
                print(f"{name}: {line.strip()}")
    reltol = re.search(r"reltol=(\S+)", option_set)
    print(f"convert_reltol = {reltol.group(1) if reltol else '0.001'}")
    # The stop itself stays in the first run's log: its figures are not used.
    print(f"fallback_runs = {len(stops)}")
    for number, instant in enumerate(stops):
        print(f"fallback_stop{number}_ns = {instant:.2f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    print(f"trim_code = {chosen['code']}")
    print(f"stf = {transfer['stf']:.5f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    # the row bounds the size of the worst window's error; its sign is printed apart
    print(f"track_error_signed_lsb = {result['track_error_lsb']:.4g}")
    print(f"track_error_lsb = {abs(result['track_error_lsb']):.4g}")
    for name in ("residue_max_lsb", "startup_conversions", "loop_error_lsb"):
        print(f"{name} = {result[name]:.4g}")
    print(f"cm_min_v = {result['cm_min_v']:.4f}")
    print(f"cm_max_v = {result['cm_max_v']:.4f}")
    for name, value in result["clearing"].items():
        print(f"clear_{name}_mv = {value * 1e3:.4f}")
    print(f"reset_clear_mv = {worst_clearing(result['clearing']) * 1e3:.4f}")

    # MODEL
    # The model converts the sampled inputs after start-up from the FIR that the transistors'
    # last two residues left, with this bench's own trim search, transfer and offset, and no
    # noise, as the transistors have none in a transient. One flipped decision moves the next
    # two codes, so a model that starts from reset would not follow the transistor run.
    settled = slice(convert.STARTUP, CONVERSIONS)
    line = [transfer["offset_v"] / lsb, transfer["stf"] / lsb]
    parameters = model.converter_parameters(lsb, transfer["stf"], transfer["k"], chosen["gain"],
                                            chosen["g_beta1"], chosen["g_beta2_gamma"], line)
    parameters.update(start_residue1_v=result["residues"][convert.STARTUP - 1],
                      start_residue2_v=result["residues"][convert.STARTUP - 2])
    modelled = model.run(parameters, result["vin"][settled], folder / "model")
    model_codes = np.asarray(modelled["codes"])
    print("model_codes = " + " ".join(str(int(code)) for code in model_codes))
    print("model_residues_lsb = " + " ".join(f"{value / lsb:.3f}" for value in modelled["residues_v"]))
    print(f"transfer_offset_lsb = {transfer['offset_v'] / lsb:.4f}")
    print(f"model_error_lsb = {convert.model_error(result['codes'][settled], model_codes):.4g}")

    # POWER
    logic = None
    if "controller" in outputs:
        time, columns = read_table(folder / "controller.dat")
        logic = controller_power(time, columns)
    else:
        print(f"controller alone: not run at {corner['name']}, since the power row holds typ only")
    for name, value in power_breakdown(result["power"], logic).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, cosim.SplitError, model.ModelError, ValueError, KeyError) as error:
        print(f"convert bench failed: {error}", file=sys.stderr)
        sys.exit(1)
