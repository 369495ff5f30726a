"""Writes a synthesised module (the controller unless named) as a SPICE subcircuit of kit cells.

Usage: python3 synth/netlist.py NETLIST.json STDCELL.spice OUT.spice [MODULE]

The port order is fixed here, because the hand-written top level instantiates the
modules by position. Every output gets a kit buffer, so the analog loads never
sit on a flip-flop's internal node.
"""
import json
import re
import sys
from pathlib import Path

MODULE = "sar_controller"
SUPPLIES = ["VDD", "VSS"]
INPUTS = ["clk", "rst_n", "cmpp", "cmpn"]
OUTPUTS = ["pht", "sample", "drive", "ph1", "ph2", "ph3", "ph4", "ph5", "cmpclk", "pos", "neg", "dout",
           "dvalid"]
BUFFER = {"pos": "sg13g2_buf_4", "neg": "sg13g2_buf_4", "sample": "sg13g2_buf_2",
          "cmpclk": "sg13g2_buf_4"}
DEFAULT_BUFFER = "sg13g2_buf_2"

# PORTS OF EACH MODULE
# The trim decoder's outputs are static and drive only the FIDA's bank switches.
MODULES = {
    MODULE: {"inputs": INPUTS, "outputs": OUTPUTS, "buffers": BUFFER, "default_buffer": DEFAULT_BUFFER},
    "trim_decoder": {"inputs": ["trim"], "outputs": ["bank"], "buffers": {}, "default_buffer": "sg13g2_buf_1"},
}

# WIRE LOAD
# The cells cover about 3,900 um2, so the placed block is near 75 um on a side. A
# two-pin net is taken as about 7 um of Metal2 or Metal3 at 0.2 fF/um, and every
# further sink adds about 5 um. The top level adds the routing outside the block. The trim
# decoder's 190 um2 of cells take the same estimate, which errs high for them.
WIRE_BASE_FF = 1.5
WIRE_PER_SINK_FF = 1.0


def cell_pins(stdcell_spice: str) -> dict:
    pins = {}
    for line in stdcell_spice.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise ValueError("no .subckt found in the standard-cell netlist")
    return pins


def port_bits(module: dict, name: str) -> list:
    """Scalar SPICE names of a port, most significant bit first."""
    if name not in module["ports"]:
        raise KeyError(f"port {name} missing from the synthesised module")
    bits = module["ports"][name]["bits"]
    if len(bits) == 1:
        return [(name.upper(), bits[0])]
    return [(f"{name.upper()}{index}", bits[index]) for index in reversed(range(len(bits)))]


def sanitize(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def convert(netlist: dict, pins: dict, name: str = MODULE) -> str:
    if name not in MODULES:
        raise KeyError(f"no port list for module {name}")
    spec = MODULES[name]
    if name not in netlist["modules"]:
        raise KeyError(f"module {name} missing from the synthesised netlist")
    module = netlist["modules"][name]
    names = {}
    for net_name, net in sorted(module["netnames"].items(), key=lambda item: item[0].startswith("$")):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = "n_" + sanitize(net_name) + suffix

    ports = list(SUPPLIES)
    for port in spec["inputs"]:
        for spice_name, bit in port_bits(module, port):
            names[bit] = spice_name
            ports.append(spice_name)

    sinks = {}
    buffers = []
    for port in spec["outputs"]:
        for spice_name, bit in port_bits(module, port):
            internal = f"int_{spice_name}"
            if names.get(bit) in ports:
                raise ValueError(f"output {spice_name} is wired straight to an input")
            names[bit] = internal
            ports.append(spice_name)
            kind = spec["buffers"].get(port, spec["default_buffer"])
            nodes = {"A": internal, "X": spice_name, "VDD": "VDD", "VSS": "VSS"}
            buffers.append(f"xbuf_{spice_name} " + " ".join(nodes[pin] for pin in pins[kind]) + f" {kind}")
            sinks[internal] = sinks.get(internal, 0) + 1
            sinks.setdefault(spice_name, 0)

    lines = [f".subckt {name} " + " ".join(ports)]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {instance} is {kind}, which is no kit cell")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"cell {instance} ({kind}) has no connection on {pin}")
            bit = cell["connections"][pin][0]
            if not isinstance(bit, int):
                raise ValueError(f"cell {instance} pin {pin} is tied to constant {bit}; map ties first")
            nodes.append(names[bit])
            direction = cell.get("port_directions", {}).get(pin)
            if direction not in ("input", "output"):
                raise ValueError(f"cell {instance} ({kind}) pin {pin} has no known direction")
            sinks[names[bit]] = sinks.get(names[bit], 0) + (direction == "input")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines += buffers

    lines.append("* wire loads")
    for net in sorted(sinks):
        load = WIRE_BASE_FF + WIRE_PER_SINK_FF * sinks[net]
        lines.append(f"cw_{net} {net} VSS {load:g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    name = argv[4] if len(argv) == 5 else MODULE
    netlist = json.loads(Path(argv[1]).read_text())
    pins = cell_pins(Path(argv[2]).read_text())
    text = f"* generated by synth/netlist.py from the Yosys netlist of rtl/{name}.sv\n"
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[3]).write_text(text + convert(netlist, pins, name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
