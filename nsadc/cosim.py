"""The synthesised controller as Icarus logic inside ngspice, with its boundary cells on transistors."""
import json
import re
import shutil
import subprocess
from pathlib import Path

from synth import netlist as gates

ROOT = Path(__file__).resolve().parent.parent
SYNTHESIS = ROOT / "build" / "controller" / "sar_controller.json"
CELL_MODELS = ROOT / "build" / "controller" / "cells.v"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
STDCELL_SPICE = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
# Pin loads come from the typical Liberty at every corner: the kit's other files pair the
# voltages with other temperatures, and pin capacitance moves by a few percent between them.
LIBERTY = f"{KIT_CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

SUBCKT = "sar_controller_cosim"
SPLIT_SUPPLY_SUBCKT = "sar_controller_split_supply"
LOGIC_MODULE = "controller_logic"
LOGIC_IMAGE = "controller_logic"
CLOCK = "clk"
COMPARATOR = ("cmpp", "cmpn")

# BRIDGES
# The gate models carry no delay, so the logic's outputs are held back by one clock-to-output
# time of the kit's flip-flop (sg13g2_dfrbpq_1 at 0.1 ns clock slew into a buffer's input,
# typical Liberty).
LOGIC_DELAY_S = 0.2e-9
INPUT_DELAY_S = 1e-12
OUTPUT_EDGE_S = 0.1e-9
# d_cosim's Icarus shim passes each port through one 32-bit VPI word and drops the bits above
PORT_BITS = 32


class SplitError(ValueError):
    pass


def pin_capacitance(liberty: str) -> dict:
    """Input capacitance of every pin (pF), by cell, from a Liberty file."""
    found = {}
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    for line in liberty.splitlines():
        stripped = line.strip()
        opened = re.match(r'cell\s*\(\s*"?([\w]+)"?\s*\)', stripped)
        if opened and "{" in stripped:
            cell, cell_depth = opened.group(1), depth + 1
            found[cell] = {}
        opened = re.match(r'pin\s*\(\s*"?([\w]+)"?\s*\)', stripped)
        if opened and cell and "{" in stripped:
            pin, pin_depth = opened.group(1), depth + 1
        value = re.match(r"capacitance\s*:\s*([0-9.eE+-]+)\s*;", stripped)
        if value and pin and depth == pin_depth:
            found[cell][pin] = float(value.group(1))
        depth += stripped.count("{") - stripped.count("}")
        if pin and depth < pin_depth:
            pin = None
        if cell and depth < cell_depth:
            cell = None
    if not any(found.values()):
        raise SplitError("no pin capacitance found in the Liberty text")
    return found


def split(module: dict) -> dict:
    """Cells that stay on transistors, the rest, and the nets that cross between them.

    The boundary is every cell with an input on CMPP or CMPN, and every single-input cell
    on CLK (the first cell of the inverted clock path)."""
    cells = module["cells"]
    port_bit = {name: gates.port_bits(module, name)[0][1] for name in gates.INPUTS}
    boundary = []
    for name, cell in sorted(cells.items()):
        inputs = [pin for pin, direction in cell["port_directions"].items() if direction == "input"]
        bits = [cell["connections"][pin][0] for pin in inputs]
        if any(port_bit[port] in bits for port in COMPARATOR):
            boundary.append(name)
        elif bits and all(bit == port_bit[CLOCK] for bit in bits):
            boundary.append(name)
    if not any(port_bit[port] in cells[name]["connections"][pin]
               for name in boundary for port in COMPARATOR for pin in cells[name]["connections"]):
        raise SplitError("no cell of the netlist loads CMPP or CMPN")

    logic = [name for name in sorted(cells) if name not in boundary]
    driven_by_boundary, read_by_boundary, read_by_logic, driven_by_logic = set(), set(), set(), set()
    for group, driven, read in ((boundary, driven_by_boundary, read_by_boundary),
                                (logic, driven_by_logic, read_by_logic)):
        for name in group:
            cell = cells[name]
            for pin, bits in cell["connections"].items():
                bit = bits[0]
                if not isinstance(bit, int):
                    raise SplitError(f"cell {name} pin {pin} is tied to constant {bit}")
                (driven if cell["port_directions"][pin] == "output" else read).add(bit)

    outputs = [bit for port in gates.OUTPUTS for _, bit in gates.port_bits(module, port)]
    analog_inputs = set(port_bit.values())
    if any(port_bit[port] in read_by_logic for port in COMPARATOR):
        raise SplitError("a comparator output still reaches the event-driven logic")
    # logic inputs: controller inputs and boundary outputs that the logic reads
    to_logic = [port_bit[port] for port in gates.INPUTS if port_bit[port] in read_by_logic]
    to_logic += sorted(bit for bit in driven_by_boundary if bit in read_by_logic)
    # logic outputs: controller outputs and boundary inputs that the logic drives
    from_logic = []
    for bit in outputs + sorted(read_by_boundary):
        if bit in analog_inputs:
            if bit in outputs:
                raise SplitError("a controller output is wired straight to an input")
            continue
        if bit in driven_by_logic and bit not in from_logic:
            from_logic.append(bit)
        elif bit not in driven_by_boundary:
            raise SplitError(f"net {bit} has no driver")
    return {"boundary": boundary, "logic": logic, "to_logic": to_logic, "from_logic": from_logic,
            "port_bit": port_bit}


def net_names(module: dict) -> dict:
    """SPICE name of each bit, as the netlist writer gives them."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[0].startswith("$")):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = "n_" + gates.sanitize(name) + suffix
    for port in gates.INPUTS + gates.OUTPUTS:
        for spice_name, bit in gates.port_bits(module, port):
            names[bit] = f"int_{spice_name}" if port in gates.OUTPUTS else spice_name
    return names


def chunks(bits: list) -> list:
    return [bits[start:start + PORT_BITS] for start in range(0, len(bits), PORT_BITS)]


def verilog(module: dict, parts: dict) -> str:
    """The logic part as one module whose ports are the bridge lists cut into vectors."""
    inputs, outputs = chunks(parts["to_logic"]), chunks(parts["from_logic"])
    ports = [f"input [{len(bits) - 1}:0] from_analog{index}" for index, bits in enumerate(inputs)]
    ports += [f"output [{len(bits) - 1}:0] to_analog{index}" for index, bits in enumerate(outputs)]
    # d_cosim's Icarus shim scales its ticks by the time unit, so unit and precision are equal
    lines = ["`timescale 1ps/1ps", f"module {LOGIC_MODULE}(" + ", ".join(ports) + ");"]
    used = set(parts["to_logic"]) | set(parts["from_logic"])
    for name in parts["logic"]:
        used |= {bits[0] for bits in module["cells"][name]["connections"].values()}
    lines += [f"  wire n{bit};" for bit in sorted(used)]
    # each vector runs most significant bit first, as the bridge list does
    for index, bits in enumerate(inputs):
        lines.append("  assign {" + ", ".join(f"n{bit}" for bit in bits) + f"}} = from_analog{index};")
    for index, bits in enumerate(outputs):
        lines.append(f"  assign to_analog{index} = {{" + ", ".join(f"n{bit}" for bit in bits) + "};")
    for number, name in enumerate(parts["logic"]):
        cell = module["cells"][name]
        connections = ", ".join(f".{pin}(n{bits[0]})" for pin, bits in sorted(cell["connections"].items()))
        lines.append(f"  {cell['type']} cell{number} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(module: dict, parts: dict, pins: dict, capacitance: dict, vdd: float, image: str) -> str:
    """Subcircuit with the ports of sar_controller: boundary cells and output buffers on
    transistors, the rest in Icarus behind bridges."""
    names = net_names(module)
    ports = list(gates.SUPPLIES)
    for port in gates.INPUTS + gates.OUTPUTS:
        ports += [spice_name for spice_name, _ in gates.port_bits(module, port)]
    sinks, pin_load = {}, {}

    lines = [f".subckt {SUBCKT} " + " ".join(ports),
             "* boundary supply apart, to read its share of the power",
             "vboundary VDD VDDB 0",
             "", "* BOUNDARY CELLS"]
    for name in parts["boundary"]:
        cell = module["cells"][name]
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in gates.SUPPLIES:
                nodes.append("VDDB" if pin == "VDD" else pin)
                continue
            net = names[cell["connections"][pin][0]]
            nodes.append(net)
            if cell["port_directions"][pin] == "input":
                sinks[net] = sinks.get(net, 0) + 1
        lines.append(f"x{gates.sanitize(name).strip('_')} " + " ".join(nodes) + f" {cell['type']}")

    lines += ["", "* OUTPUT BUFFERS"]
    for port in gates.OUTPUTS:
        kind = gates.BUFFER.get(port, gates.DEFAULT_BUFFER)
        for spice_name, _ in gates.port_bits(module, port):
            nodes = {"A": f"int_{spice_name}", "X": spice_name, "VDD": "VDDB", "VSS": "VSS"}
            lines.append(f"xbuf_{spice_name} " + " ".join(nodes[pin] for pin in pins[kind]) + f" {kind}")
            sinks[f"int_{spice_name}"] = sinks.get(f"int_{spice_name}", 0) + 1
            sinks.setdefault(spice_name, 0)

    # pins of the event-driven cells on the bridged nets
    for name in parts["logic"]:
        cell = module["cells"][name]
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input" and bits[0] in parts["to_logic"]:
                net = names[bits[0]]
                sinks[net] = sinks.get(net, 0) + 1
                if pin not in capacitance.get(cell["type"], {}):
                    raise SplitError(f"no Liberty capacitance for {cell['type']} pin {pin}")
                pin_load[net] = pin_load.get(net, 0.0) + capacitance[cell["type"]][pin]
    for port in gates.INPUTS:
        sinks.setdefault(names[parts["port_bit"][port]], 0)

    into = [names[bit] for bit in parts["to_logic"]]
    out_of = [names[bit] for bit in parts["from_logic"]]
    lines += ["", "* BRIDGES",
              "ainput [" + " ".join(into) + "] [" + " ".join(f"d_{net}" for net in into) + "] input_bridge",
              f".model input_bridge adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}"
              f" rise_delay={INPUT_DELAY_S:g} fall_delay={INPUT_DELAY_S:g}",
              "alogic [" + " ".join(f"d_{net}" for net in into) + "] ["
              + " ".join(f"d_{net}" for net in out_of) + "] logic",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY_S:g}',
              "aoutput [" + " ".join(f"d_{net}" for net in out_of) + "] [" + " ".join(out_of) + "] output_bridge",
              f".model output_bridge dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g}"
              f" t_rise={OUTPUT_EDGE_S:g} t_fall={OUTPUT_EDGE_S:g}",
              "", "* WIRE AND PIN LOADS"]
    for net in sorted(sinks):
        load = gates.WIRE_BASE_FF + gates.WIRE_PER_SINK_FF * sinks[net] + 1e3 * pin_load.get(net, 0.0)
        lines.append(f"cw_{net} {net} VSS {load:.4g}f")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


def boundary_instances(module: dict, parts: dict) -> list:
    """Instance names that the netlist writer gives the boundary cells and output buffers."""
    index = {name: number for number, name in enumerate(sorted(module["cells"]))}
    names = [f"x{index[name]}" for name in parts["boundary"]]
    for port in gates.OUTPUTS:
        names += [f"xbuf_{spice_name}" for spice_name, _ in gates.port_bits(module, port)]
    return names


def split_supply(controller_spice: str, instances) -> str:
    """The controller's transistor netlist with its boundary cells on their own supply VDDB."""
    wanted = set(instances)
    lines, inside, found = [], False, set()
    for line in controller_spice.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", gates.MODULE]:
            inside = True
            lines.append(f".subckt {SPLIT_SUPPLY_SUBCKT} VDD VDDB " + " ".join(fields[3:]))
            continue
        if inside and fields and fields[0] == ".ends":
            inside = False
            lines.append(f".ends {SPLIT_SUPPLY_SUBCKT}")
            continue
        if inside and fields and fields[0] in wanted:
            found.add(fields[0])
            line = " ".join("VDDB" if field == "VDD" else field for field in fields)
        if inside:
            lines.append(line)
    missing = wanted - found
    if missing:
        raise SplitError(f"boundary cells missing from the controller netlist: {sorted(missing)[:5]}")
    if not lines:
        raise SplitError(f"no subcircuit {gates.MODULE} in the controller netlist")
    return "\n".join(lines) + "\n"


def build(folder: Path, vdd: float, pdk_root: str) -> dict:
    """Writes and compiles the logic in FOLDER; returns the subcircuit text and the split."""
    for path in (SYNTHESIS, CELL_MODELS):
        if not path.is_file():
            raise SplitError(f"missing {path}: run make controller")
    if shutil.which("iverilog") is None:
        raise SplitError("iverilog is not installed")
    module = json.loads(SYNTHESIS.read_text())["modules"][gates.MODULE]
    pins = gates.cell_pins(Path(pdk_root, STDCELL_SPICE).read_text())
    capacitance = pin_capacitance(Path(pdk_root, LIBERTY).read_text())
    parts = split(module)
    source = folder / f"{LOGIC_MODULE}.v"
    source.write_text(verilog(module, parts))
    image = folder / LOGIC_IMAGE
    done = subprocess.run(["iverilog", "-g2012", "-s", LOGIC_MODULE, "-o", str(image), str(source),
                           str(CELL_MODELS)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SplitError(f"iverilog failed:\n{done.stderr[-2000:]}")
    return {"spice": spice(module, parts, pins, capacitance, vdd, str(image)), "module": module, "parts": parts}
