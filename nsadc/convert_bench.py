"""Whole converter on transistors: supply ramp, reset and a slow input ramp."""
import os
import sys

import numpy as np

from nsadc import coefficients_bench, convert, sim, timing

CONVERSIONS = 10
RAMP_NS = 100.0
RESET_RELEASE_NS = 191.0          # just after a falling CLK edge
FIRST_CONVERSION_NS = 200.0       # first rising CLK edge after release
PERIOD_NS = timing.SLOTS * timing.CLK_NS
STOP_NS = FIRST_CONVERSION_NS + CONVERSIONS * PERIOD_NS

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

# SIMULATOR OPTIONS
# The bench runs at the loosest set whose codes and residues match the reference set
# (make convergence). NSADC_CONVERT_OPTIONS picks another set for that comparison.
OPTION_SETS = {
    "bench": "method=gear vntol=1e-4 abstol=1e-9 klu",
    "reference": "method=gear reltol=1e-4 klu",
}
OPTIONS_VARIABLE = "NSADC_CONVERT_OPTIONS"

# The bench's own time limit in signoff governs; this only ends a hung simulator.
DECK_TIMEOUT_S = 5400


def options() -> str:
    name = os.environ.get(OPTIONS_VARIABLE, "bench")
    if name not in OPTION_SETS:
        raise KeyError(f"{OPTIONS_VARIABLE}={name!r} names no option set")
    return ".options " + OPTION_SETS[name]


PROBES = ["v(inp)", "v(inn)", "v(x1.xcore.topp)", "v(x1.xcore.topn)", "v(vdd)", "v(vref)", "v(vcm)",
          "i(vvdd)", "i(vvref)", "i(vvcm)"] + [f"v(dout{bit})" for bit in range(10, -1, -1)]


def input_ramp(corner: str):
    if corner not in RAMP_FS:
        raise KeyError(f"no input ramp for corner {corner}")
    return tuple(FULL_SCALE_V * value for value in RAMP_FS[corner])


def deck(corner: dict, code: int) -> str:
    vdd, vref = corner["vdd"], corner["vref"]
    start, end = input_ramp(corner["name"])
    trim = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    dout = " ".join(f"dout{bit}" for bit in range(10, -1, -1))
    lines = [
        "* whole converter: supply ramp, reset, slow input ramp",
        sim.preamble().rstrip(),
        f".include {sim.ROOT}/spice/nsadc.spice",
        "",
        "* SUPPLIES",
        f"vvdd vdd_src 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"rvdd vdd_src vdd {R_SUPPLY}",
        f"vvref vref_src 0 pwl(0 0 {RAMP_NS}n {vref})",
        f"rvref vref_src vref {R_REFERENCE}",
        f"vvcm vcm_src 0 pwl(0 0 {RAMP_NS}n {VCM})",
        f"rvcm vcm_src vcm {R_REFERENCE}",
        "",
        "* CLOCK, RESET AND TRIM",
        f"vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n {timing.CLK_NS / 2 - 0.1}n {timing.CLK_NS}n)",
        f"rclk clk_src clk {R_CLOCK}",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {vdd})",
        f"rrst rst_src rst_n {R_STATIC}",
    ]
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
        f"x1 vdd 0 vref vcm inp inn clk rst_n trim3 trim2 trim1 trim0 {dout} dvalid nsadc",
        "cdvalid dvalid 0 10f",
    ]
    lines += [f"cdout{bit} dout{bit} 0 10f" for bit in range(10, -1, -1)]
    lines += [
        "",
        options(),
        ".save " + " ".join(PROBES),
        f".tran 1n {STOP_NS}n uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata convert.dat " + " ".join(PROBES),
        "rusage totaltime",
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


def instants(slot: float):
    return [FIRST_CONVERSION_NS + n * PERIOD_NS + slot * timing.CLK_NS for n in range(CONVERSIONS)]


def column(columns, name):
    if name not in columns:
        raise sim.SimulationError(f"no column {name} in the converter waveforms")
    return columns[name]


def measure(columns, time, vdd: float, stf: float, lsb: float, g_beta1: float, g_beta2_gamma: float) -> dict:
    vin = at(time, column(columns, "v(inp)") - column(columns, "v(inn)"), instants(SAMPLED_SLOT))
    # as the comparator sees it: TOPN above TOPP for INP above INN
    top = column(columns, "v(x1.xcore.topn)") - column(columns, "v(x1.xcore.topp)")
    residues = at(time, top, instants(RESIDUE_SLOT))
    vx = at(time, top, instants(VX_SLOT))
    bits = [at(time, column(columns, f"v(dout{bit})"), instants(CODE_SLOT)) for bit in range(10, -1, -1)]
    codes = np.array([convert.decode([bit[n] for bit in bits], vdd) for n in range(CONVERSIONS)])

    settled = slice(convert.STARTUP, CONVERSIONS)
    first = FIRST_CONVERSION_NS + convert.STARTUP * PERIOD_NS
    window = (time >= first * 1e-9) & (time <= STOP_NS * 1e-9)
    supplies = [(column(columns, f"v({name})")[window], -column(columns, f"i(v{name})")[window])
                for name in ("vdd", "vref", "vcm")]
    return {
        "codes": codes,
        "vin": vin,
        "residues": residues,
        "track_error_lsb": convert.track_error(codes[settled], vin[settled], stf, lsb),
        "residue_max_lsb": convert.residue_max(residues[settled], lsb),
        "startup_conversions": convert.startup_conversions(residues, lsb),
        "loop_error_lsb": convert.loop_error(vx, vin, residues, stf, g_beta1, g_beta2_gamma, lsb),
        "power_uw": convert.average_power(time[window], supplies) * 1e6,
    }


def main() -> int:
    corner = sim.corner()
    chosen = coefficients_bench.trim_search()
    transfer = coefficients_bench.measure_transfer(chosen["code"])
    output = sim.run(deck(corner, chosen["code"]), "convert", timeout_s=DECK_TIMEOUT_S)
    time, columns = read_table(sim.workdir() / "convert.dat")
    result = measure(columns, time, corner["vdd"], transfer["stf"], transfer["lsb_v"],
                     chosen["g_beta1"], chosen["g_beta2_gamma"])

    print("codes = " + " ".join(str(code) for code in result["codes"]))
    print("residues_lsb = " + " ".join(f"{value / transfer['lsb_v']:.3f}" for value in result["residues"]))
    for line in output.splitlines():
        if "Total" in line and "time" in line:
            print("simulator: " + line.strip())
    print(f"trim_code = {chosen['code']}")
    print(f"stf = {transfer['stf']:.5f}")
    print(f"lsb_mv = {transfer['lsb_v'] * 1e3:.5f}")
    # the row bounds the size of the worst window's error; its sign is printed apart
    print(f"track_error_signed_lsb = {result['track_error_lsb']:.4g}")
    print(f"track_error_lsb = {abs(result['track_error_lsb']):.4g}")
    for name in ("residue_max_lsb", "startup_conversions", "loop_error_lsb", "power_uw"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"convert bench failed: {error}", file=sys.stderr)
        sys.exit(1)
