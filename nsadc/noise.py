"""Noise and offset of the analog core for the real-number model, as .noise estimates."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from nsadc import coefficients_bench as core
from nsadc import sim, timing, trim

BOLTZMANN = 1.380649e-23
VCM = core.VCM

# SPECTRA
POINTS_PER_DECADE = 10
# The band starts well under every switch's corner. Below it the off switches' channel
# noise takes over, which is leakage over a hold, not a sampled kT/C. With the top switch
# off in ph5 that happens below about 1 MHz at fast_hot, so that charge is read from there.
SPECTRUM_HZ = (1e5, 1e13)
PH5_FROM_HZ = 1e6
GRID_TOLERANCE = 1e-3       # relative spread of the log step that a grid may show

# The FIDA and comparator nodes integrate their devices' current above the pole that their
# output resistance sets, up to the next switch or gate pole.
BAND_FROM_POLE = (5.0, 25.0)
INTEGRATOR_SPREAD = 0.2

# FROZEN OPERATING POINTS
# Nodes that float at DC get a noiseless resistor (noisy=0) to their level, and nodes that
# carry a DC current an inductor from a source; both are open inside the integrated band.
# At fast_hot the junctions and off switches leak about a nanoampere from each node, so a
# feed must be low enough to hold its node within millivolts.
FEED_OHM = 1e7
BOOST_FEED_OHM = 1e8        # a boosted line leaks nanoamperes through its protection device
FEED_HENRY = 1e3
NOMINAL_CODE = 8
FIDA_START_NS = 5.0
FIDA_CLEAR_NS = 10.0        # ph3 settles the FIR within a nanosecond
FIDA_TIMES_NS = (0.25, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32, 44, 60)

FIR_NODES = ("r1p", "r1n", "r2p", "r2n", "dp", "dn")
STATES = {
    "hold": {"drive"},
    "sampling": {"pht", "sample"},
    "ph5": {"drive", "ph5"},
    "ph1": {"drive", "ph1"},
    "ph3": {"drive", "ph3"},
    "ph4": {"drive", "ph4"},
}
CONTROLS = ["pht", "sample", "drive", "ph1", "ph2", "ph3", "ph4", "ph5", "cmpclk"]
# boosted gate lines: (instance path, node, phase)
BOOSTERS = [
    (("xtop", "xboost"), "ct", "pht"),
    (("xfir", "xg1"), "ct", "ph1"),
    (("xfir", "xg2"), "ct", "ph2"),
    (("xfir", "xg3"), "ct", "ph3"),
    (("xfir", "xg4"), "ct", "ph4"),
    (("xbsp",), "bt", "sample"),
    (("xbsn",), "bt", "sample"),
    (("xfir", "xb5r1p"), "bt", "ph5"),
    (("xfir", "xb5r1n"), "bt", "ph5"),
    (("xfir", "xb5dp"), "bt", "ph5"),
    (("xfir", "xb5dn"), "bt", "ph5"),
]
CELL_OF = {"xtop": "top_switch", "xfir": "fir_network", "xfida": "fida"}
# FIDA enable chain: True where the node is high in ph4 (it is the opposite outside ph4)
FIDA_CHAIN = {"ampb": False, "chen": False, "chb": True, "ch": False, "ampen": True,
              "ab": False, "a": True, "ab2": False, "a2": True}


# PURE HELPERS

def log_grid(freq) -> np.ndarray:
    """FREQ as an array, checked to rise in equal ratios; a missing point fails."""
    f = np.asarray(freq, dtype=float)
    if f.ndim != 1 or f.size < 3:
        raise ValueError("a spectrum needs three or more points")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    steps = np.diff(np.log(f))
    if np.any(steps <= 0):
        raise ValueError("frequencies must rise")
    if np.max(np.abs(steps / np.median(steps) - 1.0)) > GRID_TOLERANCE:
        raise ValueError("the frequency grid has a gap or an uneven step")
    return f


def _values(values, size: int, label: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != (size,):
        raise ValueError(f"{label}: {array.shape} values for {size} frequencies")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: non-finite value")
    return array


def integrate_psd(freq, psd) -> float:
    """Integral of a one-sided PSD over its logarithmic grid.

    Trapezoids are taken on f*S against ln f, which stays smooth across a pole where
    S against f does not.
    """
    f = log_grid(freq)
    s = _values(psd, f.size, "PSD")
    if np.any(s < 0):
        raise ValueError("PSD: negative value")
    return float(np.trapezoid(f * s, np.log(f)))


def charge_psd(freq, current_psd) -> np.ndarray:
    """PSD of the charge that a noise current moves, S_i / (2 pi f)^2."""
    f = log_grid(freq)
    return _values(current_psd, f.size, "current PSD") / (2 * math.pi * f) ** 2


def ktc_v(capacitance_f: float, temp_c: float) -> float:
    """RMS voltage of kT/C."""
    if not (math.isfinite(capacitance_f) and capacitance_f > 0):
        raise ValueError(f"capacitance {capacitance_f!r} must be positive")
    kelvin = temp_c + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance_f)


def integration_variance(freq, onoise, gain) -> float:
    """Output variance per unit of integration gain, pi*f*onoise^2/|H|, above the node's pole.

    A node of capacitance C that integrates a white device current (PSD S_i, transconductance
    gm) shows onoise = sqrt(S_i)/(2 pi f C) and |H| = gm/(2 pi f C) above the pole that its
    output resistance sets, so this figure is S_i/(2 gm C). Integrated over a window in
    which the devices reach a gain A = (integral of gm dt)/C, the current leaves a variance
    of A*S_i/(2 gm C), which is A times the figure, for a single node or a differential pair
    alike. It is read from 5 to 25 times the pole, where it must stay flat.
    """
    f = log_grid(freq)
    noise = _values(onoise, f.size, "onoise")
    transfer = _values(gain, f.size, "gain")
    if np.any(noise < 0):
        raise ValueError("noise must be non-negative")
    inside = _integrating(f, transfer)
    level = math.pi * f[inside] * noise[inside] ** 2 / transfer[inside]
    middle = float(np.median(level))
    if not middle > 0 or np.max(np.abs(level / middle - 1.0)) > INTEGRATOR_SPREAD:
        raise ValueError(f"pi*f*onoise^2/|H| varies by more than {INTEGRATOR_SPREAD:.0%} from "
                         f"{f[inside][0]:g} to {f[inside][-1]:g} Hz: not an integrating node")
    return middle


def _integrating(f: np.ndarray, transfer: np.ndarray) -> np.ndarray:
    """Points from 5 to 25 times the pole of a gain that is flat at the lowest frequencies."""
    if np.any(transfer <= 0):
        raise ValueError("gain must be positive")
    if abs(transfer[1] / transfer[0] - 1.0) > 0.01:
        raise ValueError("the gain is not flat at the lowest frequencies")
    below = np.nonzero(transfer < transfer[0] / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("the gain has no pole inside the grid")
    pole = f[below[0]]
    inside = (f >= BAND_FROM_POLE[0] * pole) & (f <= BAND_FROM_POLE[1] * pole)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points from {BAND_FROM_POLE[0]} to {BAND_FROM_POLE[1]} "
                         f"times the pole at {pole:g} Hz")
    return inside


def integration_rate(freq, gain) -> float:
    """gm/C of an integrating node, 2*pi*f*|H| read where integration_variance reads."""
    f = log_grid(freq)
    transfer = _values(gain, f.size, "gain")
    inside = _integrating(f, transfer)
    return float(np.median(2 * math.pi * f[inside] * transfer[inside]))


def switch_weight(times_s, gains, rate_per_s: float) -> float:
    """Weight of a white input voltage noise against the frozen estimate, over one window.

    Such a noise leaves a variance of S_e/2 times the integral of (dG/dt)^2, where the
    frozen estimate takes S_e/2 times rate*G, the rate (gm/C) of the frozen operating point.
    G(t) is taken as straight between the samples, from G = 0 at t = 0.
    """
    t = np.concatenate([[0.0], np.asarray(times_s, dtype=float)])
    g = np.concatenate([[0.0], np.asarray(gains, dtype=float)])
    if t.size < 3 or g.shape != t.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(g))):
        raise ValueError("need two or more finite (time, gain) samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("times must rise from t > 0")
    if not (math.isfinite(rate_per_s) and rate_per_s > 0) or not g[-1] > 0:
        raise ValueError("rate and final gain must be positive")
    return float(np.sum(np.diff(g) ** 2 / np.diff(t)) / (rate_per_s * g[-1]))


def flip_point(inputs, decisions) -> float:
    """Input at which the decisions turn from 0 to 1, halfway between the two neighbours."""
    x = np.asarray(inputs, dtype=float)
    d = list(decisions)
    if x.ndim != 1 or x.size != len(d) or x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("need two or more finite inputs, one decision each")
    if any(bit not in (0, 1) for bit in d):
        raise ValueError(f"decisions must be 0 or 1: {d}")
    order = np.argsort(x)
    x, d = x[order], [d[i] for i in order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("inputs must differ")
    flips = [i for i in range(len(d) - 1) if d[i] != d[i + 1]]
    if len(flips) != 1 or d[flips[0]] != 0:
        raise ValueError(f"decisions do not turn once from 0 to 1 over the inputs: {d}")
    return float((x[flips[0]] + x[flips[0] + 1]) / 2)


def read_columns(text: str, columns: int) -> np.ndarray:
    """Rows of an ngspice wrdata file; a short, garbled or non-finite row fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise ValueError(f"row {number}: unparsed {line!r}") from error
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ValueError(f"row {number}: expected {columns} finite values in {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError("no rows")
    return np.array(rows)


# NETLIST

def netlist_text(path=None, depth: int = 0) -> str:
    """The cells of this bench as signoff hands them over, includes followed."""
    path = Path(path or sim.environment("SIGNOFF_NETLIST"))
    if depth > 4:
        raise sim.SimulationError(f"includes nested too deep at {path}")
    if not path.is_file():
        raise sim.SimulationError(f"missing {path}")
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            child = Path(match.group(1))
            parts.append(netlist_text(child if child.is_absolute() else path.parent / child, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def subckt_text(netlist: str, name: str) -> str:
    matches = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b", netlist, re.S | re.M | re.I)
    if not matches:
        raise sim.SimulationError(f"no subcircuit {name} in the bench's netlist")
    return matches[-1]


def internal_node(netlist: str, path: tuple, node: str) -> str:
    """Name of NODE inside instance PATH of the core, as ngspice flattens it.

    A schematic keeps its subcells (xfir.xg4.ct); an extracted cell is flat and names
    the net after the subcell (xfir.xg4_ct).
    """
    if len(path) == 1:
        return f"xcore.{path[0]}.{node}"
    cell = subckt_text(netlist, CELL_OF[path[0]])
    if re.search(rf"^{path[1]}\s", cell, re.M | re.I):
        return f"xcore.{'.'.join(path)}.{node}"
    if re.search(rf"\b{path[1]}_{node}\b", cell, re.I):
        return f"xcore.{path[0]}.{path[1]}_{node}"
    raise sim.SimulationError(f"no node {node} of {path[1]} in {CELL_OF[path[0]]}")


def reroute(body: str, instance: str, pins: dict) -> str:
    """BODY with the named nets of one instance line replaced."""
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise sim.SimulationError(f"expected one instance {instance} in nsadc_core, found {len(found)}")
    tokens = lines[found[0]].split()
    for old, new in pins.items():
        places = [i for i in range(1, len(tokens) - 1) if tokens[i] == old]
        if len(places) != 1:
            raise sim.SimulationError(f"{instance}: net {old} appears {len(places)} times")
        tokens[places[0]] = new
    lines[found[0]] = " ".join(tokens)
    return "\n".join(lines)


def probed_core() -> str:
    """nsadc_core with 0 V ammeters on the top-plate pins of the top switch and FIR network.

    Each ammeter's current is copied onto a node of its own (1 V per A), so that .noise can
    read the current noise that moves charge onto and off the top plates.
    """
    text = core.CORE.read_text()
    match = re.search(r"^\.subckt nsadc_core\s.*?^\.ends nsadc_core\s*$", text, re.S | re.M)
    if not match:
        raise sim.SimulationError(f"no nsadc_core in {core.CORE}")
    body = match.group(0).replace(".subckt nsadc_core", ".subckt noise_core", 1)
    body = body.replace(".ends nsadc_core", ".ends noise_core")
    body = reroute(body, "xtop", {"TOPP": "TOPP_TOP", "TOPN": "TOPN_TOP"})
    body = reroute(body, "xfir", {"TOPP": "TOPP_FIR", "TOPN": "TOPN_FIR"})
    probes = [
        "* charge probes",
        "vamtopp TOPP TOPP_TOP 0", "vamtopn TOPN TOPN_TOP 0",
        "vamfirp TOPP TOPP_FIR 0", "vamfirn TOPN TOPN_FIR 0",
        "hqtopp QTOPP VSS vamtopp 1", "hqtopn QTOPN VSS vamtopn 1",
        "hqfirp QFIRP VSS vamfirp 1", "hqfirn QFIRN VSS vamfirn 1",
    ]
    return body.replace(".ends noise_core", "\n".join(probes) + "\n.ends noise_core")


# CORE DECKS

def core_body(state: str, code: int = NOMINAL_CODE, pulses=None) -> str:
    """The probed core held in one phase state, its floating nodes fed to their levels.

    PULSES maps a control or a decision pin (pos2) to PWL text that replaces its static
    level. The top plates are fed from feed_topp and feed_topn.
    """
    high = STATES[state]
    vdd = sim.corner()["vdd"]
    vref = sim.corner()["vref"]
    netlist = netlist_text()
    levels = {net: (vdd if net in high else 0.0) for net in CONTROLS}
    levels.update(pulses or {})
    for pin, bit in zip(trim.BANK_PINS, trim.bank_bits(code)):
        levels[pin.lower()] = bit * vdd
    levels["dac_low"] = 0.0
    dac = " ".join(pin.lower() if pin.lower() in levels else "dac_low" for pin in core.DECISION_PINS)
    banks = " ".join(pin.lower() for pin in trim.BANK_PINS)

    lines = [
        probed_core(),
        "",
        "* CORE, its comparator loaded by the controller inputs",
        f"xcore vdd 0 vref vcm inp inn pht sample drive ph1 ph2 ph3 ph4 ph5 cmpclk {dac} {banks} "
        "cmpp cmpn noise_core",
        "xlp cmpp_load cmpp vdd 0 sg13g2_inv_1",
        "xln cmpn_load cmpn vdd 0 sg13g2_inv_1",
        "",
        "* SUPPLIES AND INPUTS",
        *core.supply_lines(vdd, vref),
        f"vinp inp_src 0 dc {VCM} ac 1", "rinp inp_src inp 1k",
        f"vinn inn_src 0 dc {VCM}", "rinn inn_src inn 1k",
        "",
        "* CONTROLS, static, each through a kit buffer",
    ]
    for net, level in levels.items():
        lines += [f"v{net} {net}_src 0 {level}", f"xb{net} {net} {net}_src vdd 0 sg13g2_buf_2"]

    lines += [
        "",
        "* FEEDS",
        f"vfeedvcm feed_vcm 0 {VCM}",
        f"vfeedvdd feed_vdd 0 {vdd}",
        f"vfeedboost feed_boost 0 {vdd + VCM}",
        f"vfeedtopp feed_topp 0 {VCM}",
        f"vfeedtopn feed_topn 0 {VCM}",
        f"rfeedtopp feed_topp xcore.topp {FEED_OHM:g} noisy=0",
        f"rfeedtopn feed_topn xcore.topn {FEED_OHM:g} noisy=0",
    ]
    floating = ["xcore.fidap", "xcore.fidan", "xcore.xfida.gp",
                "xcore.xfida.gn"] + [f"xcore.xfir.{node}" for node in FIR_NODES]
    for index, node in enumerate(floating):
        lines.append(f"rfeed{index} feed_vcm {node} {FEED_OHM:g} noisy=0")
    lines += [f"rfeedps feed_vcm xcore.xfida.ps {FEED_OHM:g} noisy=0",
              f"rfeedns feed_vcm xcore.xfida.ns {FEED_OHM:g} noisy=0"]
    # The FIDA's enable chain is a loop of gates that Newton can settle either way, so each
    # node is pulled gently towards the level it has in this state.
    amplifying = "ph4" in high
    for node, level in FIDA_CHAIN.items():
        feed = "feed_vdd" if level == amplifying else "0"
        lines.append(f"rchain{node} {feed} xcore.xfida.{node} {BOOST_FEED_OHM:g} noisy=0")
    # a boosted line on holds VCM + VDD, an idle one has its capacitor charged to VDD
    for index, (path, node, phase) in enumerate(BOOSTERS):
        feed = "feed_boost" if phase in high else "feed_vdd"
        lines.append(f"rboost{index} {feed} {internal_node(netlist, path, node)} {BOOST_FEED_OHM:g} noisy=0")
    if "ph4" in high:
        # Frozen as ph4 starts: the reservoir as recharged (RT on VDD, RB on VSS) and the
        # outputs on VCM, each held at DC by an inductor, so every node is defined although
        # the inverters' currents differ. Above a few kHz all of them float again.
        lines += [f"lfeedrt feed_vdd xcore.xfida.rt {FEED_HENRY:g}",
                  f"lfeedrb 0 xcore.xfida.rb {FEED_HENRY:g}",
                  f"lfeedfidap feed_vcm xcore.fidap {FEED_HENRY:g}",
                  f"lfeedfidan feed_vcm xcore.fidan {FEED_HENRY:g}"]
    return "\n".join(lines)


def core_deck(title: str, state: str, control: str, pulses=None) -> str:
    return (f"* {title}\n{sim.preamble()}.options method=gear\n\n"
            f"{core_body(state, pulses=pulses)}\n\n"
            f".control\nset filetype=ascii\n{control}\n.endc\n.end\n")


def spectrum_control(output: str, name: str) -> str:
    """.noise at OUTPUT; the spectrum goes to NAME.txt, ngspice's total is printed."""
    start, stop = SPECTRUM_HZ
    return "\n".join([
        f"noise {output} vinp dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "setplot noise2",
        f'echo "{name}_total = $&onoise_total"',
        "setplot noise1",
        f"wrdata {name}.txt onoise_spectrum",
    ])


def clear_spectra(*names) -> None:
    """Remove spectra of an earlier run, so that a run that writes none cannot pass."""
    for name in names:
        (sim.workdir() / f"{name}.txt").unlink(missing_ok=True)


def read_spectrum(name: str) -> tuple:
    path = sim.workdir() / f"{name}.txt"
    if not path.is_file():
        raise sim.SimulationError(f"{name}: no spectrum written")
    try:
        rows = read_columns(path.read_text(), 2)
        return log_grid(rows[:, 0]), rows[:, 1]
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from error


# CORE MEASUREMENTS

def _run(deck: str, name: str, names) -> dict:
    return sim.figures(sim.run(deck, name), names)


def measure_capacitances() -> dict:
    """Differential capacitance of the top plates and of each FIR pair, every switch open.

    An AC current of 1 A goes into one node of each pair and out of the other, so
    C = 2/(2 pi f |v|). At 10 MHz the feeds are over 300 times the reactance.
    """
    pairs = {"top": ("xcore.topn", "xcore.topp"), "cres1": ("xcore.xfir.r1n", "xcore.xfir.r1p"),
             "cres2": ("xcore.xfir.r2n", "xcore.xfir.r2p"), "cd": ("xcore.xfir.dn", "xcore.xfir.dp")}
    probes, lets = [], []
    for name, (plus, minus) in pairs.items():
        probes += [f"iprobe{name}n 0 {plus} dc 0 ac 1", f"iprobe{name}p 0 {minus} dc 0 ac 1 180"]
        lets += [f"let c_{name} = 2 / (2 * pi * 1e7 * mag(v({plus}) - v({minus})))",
                 f'echo "c_{name} = $&c_{name}"']
    control = "\n".join(["ac lin 1 1e7 1e7", *lets])
    deck = core_deck("top-plate and FIR capacitances, every switch open", "hold", control)
    deck = deck.replace("\n* FEEDS", "\n* AC PROBES\n" + "\n".join(probes) + "\n\n* FEEDS", 1)
    values = _run(deck, "capacitances", [f"c_{name}" for name in pairs])
    for name, value in values.items():
        if not value > 0:
            raise sim.SimulationError(f"{name} = {value}: not a capacitance")
    return {name[2:]: value for name, value in values.items()}


def frozen_charge_v(state: str, probe: str, capacitance_f: float, from_hz: float = SPECTRUM_HZ[0]) -> float:
    """RMS differential voltage of the charge frozen on the top plates as STATE ends.

    The ammeters on the conducting block's pins carry every current that moves charge onto
    or off the top plates, so their difference, integrated over time, is the charge that
    stays when the switch opens. It shows as a voltage over the top plates' own capacitance.
    The spectrum is integrated from FROM_HZ.
    """
    name = f"{state}_charge"
    output = f"v(xcore.q{probe}n, xcore.q{probe}p)"
    clear_spectra(name)
    _run(core_deck(f"top-plate charge noise, {state} on", state, spectrum_control(output, name)),
         name, [f"{name}_total"])
    freq, current = read_spectrum(name)
    inside = freq >= from_hz * (1 - GRID_TOLERANCE)
    variance = integrate_psd(freq[inside], charge_psd(freq[inside], current[inside] ** 2))
    return math.sqrt(variance) / capacitance_f


def node_noise_v(state: str, plus: str, minus: str, name: str) -> float:
    """RMS differential voltage of a node pair with its reset switches on, over all frequencies."""
    output = f"v({plus}, {minus})"
    clear_spectra(name)
    values = _run(core_deck(f"{name} reset noise, {state} on", state, spectrum_control(output, name)),
                  name, [f"{name}_total"])
    freq, noise = read_spectrum(name)
    rms = math.sqrt(integrate_psd(freq, noise ** 2))
    # ngspice's own integral over the same points is a check on the reading
    if abs(rms / values[f"{name}_total"] - 1.0) > 0.02:
        raise sim.SimulationError(f"{name}: {rms:.4g} V against ngspice's {values[name + '_total']:.4g} V")
    return rms


def isolation_switches(netlist: str) -> list:
    """Instances of the FIDA's input switches: gate on A, one end on INP or INN."""
    names = []
    for line in subckt_text(netlist, "fida").splitlines():
        tokens = line.lower().split()
        if len(tokens) > 5 and tokens[0].startswith("x") and tokens[2] == "a" and \
                ({tokens[1], tokens[3]} & {"inp", "inn"}):
            names.append(tokens[0])
    if not names:
        raise sim.SimulationError("no FIDA input switch (gate on A, end on INP or INN) in the netlist")
    return names


def measure_fida_level() -> dict:
    """pi*f*onoise^2/|H| of Cres1 in ph4, from the top plates to R1N - R1P.

    Also the share of the FIDA's input switches in it, and the rate gm/C of the frozen
    operating point, which switch_weight needs.
    """
    start, stop = SPECTRUM_HZ
    switches = [f"onoise_n.xcore.xfida.{name}.nsg13_lv_nmos" for name in isolation_switches(netlist_text())]
    control = "\n".join([
        # one summary a point keeps every device's spectrum
        f"noise v(xcore.xfir.r1n, xcore.xfir.r1p) vinp dec {POINTS_PER_DECADE} {start:g} {stop:g} 1",
        "setplot noise1",
        "wrdata fida.txt onoise_spectrum",
        f"wrdata fida_switches.txt {' '.join(switches)}",
        f"ac dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "let gain = mag((v(xcore.xfir.r1n) - v(xcore.xfir.r1p)) / (v(xcore.topn) - v(xcore.topp)))",
        "wrdata fida_gain.txt gain",
    ])
    deck = core_deck("FIDA output noise in ph4, reservoir full", "ph4", control)
    # the differential drive for the transfer enters through the top plates' feeds
    deck = deck.replace(f"vfeedtopp feed_topp 0 {VCM}", f"vfeedtopp feed_topp 0 dc {VCM} ac 1 180", 1)
    deck = deck.replace(f"vfeedtopn feed_topn 0 {VCM}", f"vfeedtopn feed_topn 0 dc {VCM} ac 1", 1)
    clear_spectra("fida", "fida_gain", "fida_switches")
    sim.run(deck, "fida")
    freq, onoise = read_spectrum("fida")
    gain_freq, gain = read_spectrum("fida_gain")
    path = sim.workdir() / "fida_switches.txt"
    try:
        rows = read_columns(path.read_text() if path.is_file() else "", 2 * len(switches))
        if gain_freq.shape != freq.shape or np.any(np.abs(gain_freq / freq - 1) > 1e-9) or \
                rows.shape[0] != freq.size or np.any(np.abs(rows[:, 0] / freq - 1) > 1e-9):
            raise ValueError("noise, switch noise and transfer on different frequencies")
        switch_noise = np.sqrt(np.sum(rows[:, 1::2] ** 2, axis=1))
        return {"level": integration_variance(freq, onoise, gain),
                "switch_level": integration_variance(freq, switch_noise, gain),
                "rate": integration_rate(freq, gain)}
    except ValueError as error:
        raise sim.SimulationError(f"fida: {error}") from error


def measure_fida_gain() -> dict:
    """G of the FIDA onto Cres1, from two ph4 windows with residues of opposite sign, and G(t).

    The run starts from the operating point just before a conversion's ph3, with the
    reservoir recharged. The decision of weight 2 puts a residue on the top plates for the
    first window (NEG2) and the opposite one for the second (POS2), so that the FIDA's own
    offset cancels, and ph3 clears the FIR before each window.
    """
    vdd = sim.corner()["vdd"]
    width = (timing.PHASES["ph4"][1] - timing.PHASES["ph4"][0]) * timing.CLK_NS
    clear = FIDA_CLEAR_NS
    windows = []
    start = FIDA_START_NS
    for _ in range(2):
        windows.append(((start, start + clear), (start + clear + 10.0, start + clear + 10.0 + width)))
        start += clear + width + 20.0
    (clear1, first), (clear2, second) = windows
    swap_ns = clear2[0] + 2.0
    measures = [("vres1", "tops", first[0] - 1), ("before1", "cres1", first[0] - 1),
                ("after1", "cres1", first[1] + 5), ("vres2", "tops", second[0] - 1),
                ("before2", "cres1", second[0] - 1), ("after2", "cres1", second[1] + 5)]
    measures += [(f"during{k}_{index}", "cres1", window[0] + time)
                 for k, window in ((1, first), (2, second)) for index, time in enumerate(FIDA_TIMES_NS)]
    control = [
        "save v(xcore.topp) v(xcore.topn) v(xcore.xfir.r1p) v(xcore.xfir.r1n)",
        f"tran 0.1n {second[1] + 10:.1f}n 0 0.5n",
        "let tops = v(xcore.topn) - v(xcore.topp)",
        "let cres1 = v(xcore.xfir.r1n) - v(xcore.xfir.r1p)",
    ] + [f"meas tran {name} find {vector} at={time:.1f}n" for name, vector, time in measures]
    pulses = {"ph4": sim.pulse_train([first, second], vdd), "ph3": sim.pulse_train([clear1, clear2], vdd),
              "neg2": sim.pulse_train([(2.0, swap_ns)], vdd),
              "pos2": sim.pulse_train([(swap_ns, second[1] + 10)], vdd)}
    deck = core_deck("FIDA gain over two ph4 windows", "hold", "\n".join(control), pulses)
    values = _run(deck, "fida_gain", [name for name, _, _ in measures])
    if not values["vres2"] < 0 < values["vres1"]:
        raise sim.SimulationError(f"FIDA gain: residues {values['vres1']:.4g} and {values['vres2']:.4g} V "
                                  "are not of opposite sign")
    runs = [{"vres": values[f"vres{k}"], "cres1_before": values[f"before{k}"],
             "cres1_after": values[f"after{k}"]} for k in (1, 2)]
    during = [core.slope(values[f"during1_{index}"] - values["before1"], values[f"during2_{index}"] - values["before2"],
                         values["vres1"], values["vres2"]) for index in range(len(FIDA_TIMES_NS))]
    return {"gain": core.gain(*runs), "times_s": [time * 1e-9 for time in FIDA_TIMES_NS], "gains": during}


# COMPARATOR

# Top plates at a strobe sit between 0.4753 and 0.4817 V over the corners (converter bench).
STROBE_CM = 0.478
TOP_UNITS = 536             # CDAC units plus the top plate's parasitics, as the comparator bench
STROBE_NS = 6.0
CYCLE_NS = 10.0             # precharge with CMPCLK low, then a strobe of 4 ns
OFFSET_STAGES = (12e-3, 3e-3, 0.6e-3)   # half range of each grid, one step of the grid before
OFFSET_LEVELS = 9
LATCH_PMOS = "w=1u l=0.3u"  # M6 and M7 of the comparator
LATCH_PMOS_RATIO = 1 / 0.3
GAIN_INPUT_V = 1e-3


def comparator_body(inputs, frozen: bool = False) -> str:
    """The comparator on CDAC-sized top plates, one precharge and strobe per input.

    Each cycle the top plates are precharged to STROBE_CM -+ input/2 through 50 ohm and a
    kit NMOS whose gate is lifted above VDD, as a bootstrapped switch does, and float for
    1.5 ns before CMPCLK rises. A first cycle at the last input sets the latches. FROZEN
    holds CMPCLK high and the precharge switches open.
    """
    vdd = sim.corner()["vdd"]
    levels = [inputs[-1]] + list(inputs)

    def pwl(sign):
        values = [STROBE_CM + sign * level / 2 for level in levels]
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            start = index * CYCLE_NS
            points += [(start + 0.2, values[index - 1]), (start + 0.3, values[index])]
        return "pwl(" + " ".join(f"{t:.4f}n {v:.8g}" for t, v in points) + ")"

    cycles = range(len(levels))
    switch = sim.pulse_train([(k * CYCLE_NS + 0.5, k * CYCLE_NS + 4.5) for k in cycles], vdd + VCM)
    clock = sim.pulse_train([(k * CYCLE_NS + STROBE_NS, k * CYCLE_NS + 9.8) for k in cycles], vdd)
    if frozen:
        switch, clock = "0", f"{vdd}"
    return "\n".join([
        "* COMPARATOR, loaded by the controller inputs",
        "xcmp vdd 0 topn topp cmpclk cmpp cmpn comparator",
        "xlp cmpp_load cmpp vdd 0 sg13g2_inv_1",
        "xln cmpn_load cmpn vdd 0 sg13g2_inv_1",
        f"xctopp topp 0 cap_cmim w=2u l=2u m={TOP_UNITS}",
        f"xctopn topn 0 cap_cmim w=2u l=2u m={TOP_UNITS}",
        "",
        "* SUPPLY AND CLOCK",
        f"vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 2",
        f"vclk cmpclk_src 0 {clock}", "xbclk cmpclk cmpclk_src vdd 0 sg13g2_buf_2",
        "",
        "* TOP PLATES",
        f"vsrcp srcp 0 {pwl(-1)}", "rsrcp srcp swp 50",
        f"vsrcn srcn 0 {pwl(+1)}", "rsrcn srcn swn 50",
        f"vsample sample 0 {switch}",
        "xswp swp sample topp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
        "xswn swn sample topn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
    ])


def comparator_deck(title: str, body: str, control: str) -> str:
    return (f"* {title}\n{sim.preamble()}.options method=gear reltol=1e-4\n\n{body}\n\n"
            f".control\n{control}\n.endc\n.end\n")


def strobe_measures(count: int) -> list:
    """Input just before each strobe and the decision at its end (cycle 0 sets the latches)."""
    lines = ["let input = v(topn) - v(topp)", "let output = v(cmpp) - v(cmpn)"]
    for index in range(1, count + 1):
        start = index * CYCLE_NS
        lines += [f"meas tran x{index} find input at={start + STROBE_NS - 0.1:.3f}n",
                  f"meas tran out{index} find output at={start + 9.7:.3f}n"]
    return lines


def decisions(values: dict, count: int) -> tuple:
    """Inputs and decisions (1: TOPN above TOPP) of COUNT strobes; an undecided one fails."""
    vdd = sim.corner()["vdd"]
    inputs, bits = [], []
    for index in range(1, count + 1):
        out = values[f"out{index}"]
        if abs(out) < vdd / 2:
            raise sim.SimulationError(f"strobe {index}: outputs {out:.3f} V apart, undecided")
        inputs.append(values[f"x{index}"])
        bits.append(1 if out > 0 else 0)
    return inputs, bits


def measure_offset() -> tuple:
    """Trip point of TOPN - TOPP, from grids of strobes that close in on it.

    The last stage strobes its grid rising and then falling, and the trip point is the
    mean of the two, so that the latch's memory of the previous decision cancels.
    """
    centre, spread = 0.0, 0.0
    for stage, half in enumerate(OFFSET_STAGES):
        grid = list(centre + np.linspace(-half, half, OFFSET_LEVELS))
        last = stage == len(OFFSET_STAGES) - 1
        inputs = grid + grid[::-1] if last else grid
        count = len(inputs)
        control = "\n".join([f"tran 10p {(count + 1) * CYCLE_NS:.1f}n 0 0.2n uic", *strobe_measures(count)])
        names = [f"{kind}{index}" for index in range(1, count + 1) for kind in ("x", "out")]
        values = _run(comparator_deck(f"comparator trip point, stage {stage}", comparator_body(inputs),
                                      control), f"offset{stage}", names)
        seen, bits = decisions(values, count)
        try:
            rising = flip_point(seen[:len(grid)], bits[:len(grid)])
            falling = flip_point(seen[len(grid):], bits[len(grid):]) if last else rising
        except ValueError as error:
            raise sim.SimulationError(f"offset stage {stage}: {error}") from error
        centre, spread = (rising + falling) / 2, abs(rising - falling)
    return centre, spread


def measure_latch_vth() -> float:
    """|Vth| of the latch PMOS: 100 nA times W/L at |Vds| = 50 mV, as the headroom table."""
    vdd = sim.corner()["vdd"]
    body = "\n".join([
        f"vvths vth_s 0 {vdd}", f"vvthd vth_d 0 {vdd - 0.05}", f"vvthg vth_g 0 {vdd}",
        f"xvth vth_d vth_g vth_s vth_s sg13_lv_pmos {LATCH_PMOS} ng=1 m=1",
    ])
    control = "\n".join([
        f"dc vvthg {vdd} {vdd - 1.0:.3f} -2m",
        "let vsg = v(vth_s) - v(vth_g)",
        "let drain = abs(i(vvthd))",
        f"meas dc vth_p find vsg when drain={100e-9 * LATCH_PMOS_RATIO:.6g} cross=1",
    ])
    return _run(comparator_deck("threshold of the latch PMOS", body, control), "latch_vth", ["vth_p"])["vth_p"]


def measure_comparator_gain(vth_p: float, trip_v: float) -> dict:
    """Gain from the inputs to DN - DP at its peak, and the drains' level halfway to it.

    The input pair integrates onto DP and DN until the latch NMOS take over and move the
    signal onto LP and LN, so the gain is read at the peak of DN - DP before LP and LN have
    fallen by VTH_P below VDD. The two inputs lie either side of the trip point TRIP_V and
    are read at the same instant, because under mismatch DN - DP need not change sign
    where the decision does.
    """
    vdd = sim.corner()["vdd"]
    inputs = [trip_v + GAIN_INPUT_V, trip_v - GAIN_INPUT_V]
    level = vdd - vth_p
    lines = [
        f"tran 2p {3 * CYCLE_NS:.1f}n 0 20p uic",
        "let input = v(topn) - v(topp)",
        "let drains = v(xcmp.dn) - v(xcmp.dp)",
        "let latch = (v(xcmp.lp) + v(xcmp.ln)) / 2",
        "let mid = (v(xcmp.dp) + v(xcmp.dn)) / 2",
    ]
    names = []
    for index in (1, 2):
        start = index * CYCLE_NS
        lines += [
            f"meas tran x{index} find input at={start + STROBE_NS - 0.1:.3f}n",
            f"meas tran t_clk{index} when v(cmpclk)={vdd / 2:.4f} rise=1 td={start:.3f}n",
        ]
        names += [f"x{index}", f"t_clk{index}", f"d{index}", f"mid{index}"]
    lines += [
        f"meas tran t_end1 when latch={level:.4f} fall=1 td={CYCLE_NS:.3f}n",
        "meas tran t_peak max_at drains from=$&t_clk1 to=$&t_end1",
        "let window = t_peak - t_clk1",
        "let t_peak2 = t_clk2 + window",
        "let t_mid1 = t_clk1 + window / 2",
        "let t_mid2 = t_clk2 + window / 2",
        "meas tran d1 find drains at=$&t_peak",
        "meas tran d2 find drains at=$&t_peak2",
        "meas tran mid1 find mid at=$&t_mid1",
        "meas tran mid2 find mid at=$&t_mid2",
    ]
    names += ["t_end1", "t_peak"]
    values = _run(comparator_deck("comparator integration gain", comparator_body(inputs), "\n".join(lines)),
                  "comparator_gain", names)
    gain = (values["d1"] - values["d2"]) / (values["x1"] - values["x2"])
    window_ns = (values["t_peak"] - values["t_clk1"]) * 1e9
    if not gain > 0 or not window_ns > 0:
        raise sim.SimulationError(f"comparator: gain {gain:.4g} over {window_ns:.4g} ns")
    return {"gain": gain, "window_ns": window_ns, "mid_v": (values["mid1"] + values["mid2"]) / 2}


def measure_comparator_level(mid_v: float) -> float:
    """pi*f*onoise^2/|H| of DN - DP with CMPCLK high and the drains held at MID_V."""
    vdd = sim.corner()["vdd"]
    start, stop = SPECTRUM_HZ
    body = comparator_body([0.0], frozen=True)
    body += "\n".join([
        "", "* FEEDS",
        f"vfeedtopp feed_topp 0 dc {STROBE_CM} ac 1 180", f"vfeedtopn feed_topn 0 dc {STROBE_CM} ac 1",
        f"rfeedtopp feed_topp topp {FEED_OHM:g} noisy=0", f"rfeedtopn feed_topn topn {FEED_OHM:g} noisy=0",
        f"vfeeddrain feed_drain 0 {mid_v:.6g}", f"vfeedlatch feed_latch 0 {vdd}",
        f"lfeeddp feed_drain xcmp.dp {FEED_HENRY:g}", f"lfeeddn feed_drain xcmp.dn {FEED_HENRY:g}",
        f"lfeedlp feed_latch xcmp.lp {FEED_HENRY:g}", f"lfeedln feed_latch xcmp.ln {FEED_HENRY:g}",
    ])
    control = "\n".join([
        "set filetype=ascii",
        f"noise v(xcmp.dn, xcmp.dp) vfeedtopn dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "setplot noise1",
        "wrdata comparator.txt onoise_spectrum",
        f"ac dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "let gain = mag((v(xcmp.dn) - v(xcmp.dp)) / (v(topn) - v(topp)))",
        "wrdata comparator_gain.txt gain",
    ])
    clear_spectra("comparator", "comparator_gain")
    sim.run(comparator_deck("comparator noise in its integration, drains held", body, control), "comparator_noise")
    freq, onoise = read_spectrum("comparator")
    gain_freq, gain = read_spectrum("comparator_gain")
    if gain_freq.shape != freq.shape or np.any(np.abs(gain_freq / freq - 1) > 1e-9):
        raise sim.SimulationError("comparator: noise and transfer on different frequencies")
    try:
        return integration_variance(freq, onoise, gain)
    except ValueError as error:
        raise sim.SimulationError(f"comparator: {error}") from error


# ESTIMATES

FIGURES = ("top_noise_v", "ph5_noise_v", "cres1_noise_v", "cres2_noise_v", "cd_noise_v",
           "fida_noise_v", "comparator_noise_v", "comparator_offset_v")


def estimates() -> dict:
    """The model's eight figures at this corner (differential volts), and what they rest on."""
    capacitance = measure_capacitances()
    result = {
        "top_noise_v": frozen_charge_v("sampling", "top", capacitance["top"]),
        "ph5_noise_v": frozen_charge_v("ph5", "fir", capacitance["top"], PH5_FROM_HZ),
        "cres1_noise_v": node_noise_v("ph3", "xcore.xfir.r1n", "xcore.xfir.r1p", "cres1"),
        "cres2_noise_v": node_noise_v("ph3", "xcore.xfir.r2n", "xcore.xfir.r2p", "cres2"),
        "cd_noise_v": node_noise_v("ph1", "xcore.xfir.dn", "xcore.xfir.dp", "cd"),
    }

    # The noise goes with the size of G, so FIDA outputs swapped (a planted fault of the
    # model) still give their figure here and are left to the model to catch.
    # The input switches' noise is a voltage at the inverters' gates, so it adds with gm^2
    # and not with gm; its share is weighted by G(t) over the window.
    fida = measure_fida_gain()
    fida_gain = fida["gain"]
    if not abs(fida_gain) > 1:
        raise sim.SimulationError(f"FIDA gain {fida_gain:.4g} at code {NOMINAL_CODE}: no amplification")
    frozen = measure_fida_level()
    sign = 1.0 if fida_gain > 0 else -1.0
    weight = switch_weight(fida["times_s"], [sign * value for value in fida["gains"]], frozen["rate"])
    result["fida_noise_v"] = math.sqrt(abs(fida_gain) * (frozen["level"] - frozen["switch_level"]
                                                         + weight * frozen["switch_level"]))

    result["comparator_offset_v"], hysteresis = measure_offset()
    vth_p = measure_latch_vth()
    integration = measure_comparator_gain(vth_p, result["comparator_offset_v"])
    result["comparator_noise_v"] = math.sqrt(measure_comparator_level(integration["mid_v"]) / integration["gain"])

    temp = sim.corner()["temp"]
    result.update({
        "c_top_f": capacitance["top"], "c_cres1_f": capacitance["cres1"], "c_cres2_f": capacitance["cres2"],
        "c_cd_f": capacitance["cd"],
        "top_ktc_v": ktc_v(capacitance["top"], temp) * math.sqrt(2.0),
        "ph5_ktc_v": math.sqrt(2 * BOLTZMANN * (temp + 273.15)
                               * (1 / capacitance["top"] - 1 / (capacitance["top"] + capacitance["cres1"]
                                                                + capacitance["cd"]))),
        "cres1_ktc_v": ktc_v(capacitance["cres1"] / 2, temp),
        "cres2_ktc_v": ktc_v(capacitance["cres2"] / 2, temp),
        "cd_ktc_v": ktc_v(capacitance["cd"] / 2, temp),
        "fida_gain": fida_gain, "fida_code": NOMINAL_CODE,
        "fida_frozen_noise_v": math.sqrt(abs(fida_gain) * frozen["level"]),
        "fida_switch_share": frozen["switch_level"] / frozen["level"], "fida_switch_weight": weight,
        "comparator_gain": integration["gain"], "comparator_window_ns": integration["window_ns"],
        "latch_vth_p_v": vth_p, "comparator_hysteresis_v": hysteresis,
    })
    return result


def main() -> int:
    try:
        result = estimates()
    except (sim.SimulationError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    missing = [name for name in FIGURES if not math.isfinite(result.get(name, math.nan))]
    if missing:
        print(f"noise bench failed: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    print("# .noise estimates at frozen operating points (differential, volts), and the offset")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
