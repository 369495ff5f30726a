import importlib.util
import json
import os
import subprocess
from pathlib import Path

import pytest

from nsadc import logic_bench, timing


def test_rtl_and_gates_follow_the_timing_table():
    assert logic_bench.simulate(logic_bench.RTL) == {"failures": 0, "unknown_outputs": 0}
    assert logic_bench.simulate(logic_bench.GATES) == {"failures": 0, "unknown_outputs": 0}


def test_bench_catches_sampling_into_ph5(tmp_path):
    fault = logic_bench.ROOT / "tests" / "faults" / "ph5_overlap.patch"
    assert fault.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    copy = tmp_path / "rtl" / "sar_controller.sv"
    copy.write_text(logic_bench.RTL[0].read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=tmp_path, check=True)
    assert copy.read_text() != logic_bench.RTL[0].read_text()
    assert logic_bench.simulate([copy])["failures"] > 0


def test_bench_takes_its_edges_from_the_timing_table(monkeypatch):
    monkeypatch.setitem(timing.PHASES, "pht", (0.0, 2.5))
    assert logic_bench.simulate(logic_bench.RTL)["failures"] > 0


def test_bench_takes_its_clearing_pass_from_the_timing_table(monkeypatch):
    monkeypatch.setattr(timing, "CLEARING_PHASES", ("pht", "ph1"))
    assert logic_bench.simulate(logic_bench.RTL)["failures"] > 0
    monkeypatch.setattr(timing, "CLEARING_PHASES", ("pht", "ph1", "ph3", "phx"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(logic_bench.RTL)
    monkeypatch.setattr(timing, "CLEARING_PHASES", ("pht", "ph1", "ph3"))
    monkeypatch.setattr(timing, "CLEARING_CONVERSIONS", 2)
    assert logic_bench.simulate(logic_bench.RTL)["failures"] > 0


def test_parse_reads_the_closing_lines():
    log = "unknown_outputs = 2\nfailures = 5\n10 passed, 5 failed\n"
    assert logic_bench.parse(log) == {"failures": 5, "unknown_outputs": 2}


@pytest.mark.parametrize("log", ["", "failures = 1\n", "unknown_outputs = 0\nfailures = 1\n3 passed, 2 failed\n",
                                 "unknown_outputs = 0\nfailures = x\n3 passed, 0 failed\n"])
def test_parse_rejects_missing_or_garbled_summaries(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate([tmp_path / "absent.sv"])


def load_netlist_writer():
    spec = importlib.util.spec_from_file_location("netlist", logic_bench.ROOT / "synth" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_spice_netlist_port_order_and_wire_loads():
    writer = load_netlist_writer()
    synthesised = json.loads((logic_bench.ROOT / "build" / "controller" / "sar_controller.json").read_text())
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = writer.convert(synthesised, writer.cell_pins(stdcells.read_text()))
    lines = text.splitlines()

    buses = [f"{name}{bit}" for name in ("POS", "NEG", "DOUT") for bit in range(10, -1, -1)]
    expected = ["VDD", "VSS", "CLK", "RST_N", "CMPP", "CMPN", "PHT", "SAMPLE", "DRIVE", "PH1", "PH2", "PH3",
                "PH4", "PH5", "CMPCLK", *buses, "DVALID"]
    assert lines[0].split()[2:] == expected

    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cw_")}
    nets = {node for line in lines if line.startswith("x") for node in line.split()[1:-1]} - {"VDD", "VSS"}
    assert nets == set(loads)
    assert set(expected[2:]) <= set(loads)
    clock_pins = sum(line.split()[1:-1].count("CLK") for line in lines if line.startswith("x"))
    assert loads["CLK"] == f"{writer.WIRE_BASE_FF + writer.WIRE_PER_SINK_FF * clock_pins:g}f"


@pytest.mark.parametrize("original, fault", [
    ("assign decision = cmpp & ~cmpn;", "assign decision = cmpn & ~cmpp;"),
    ("{6'd0, pos[5], 4'd0}", "{7'd0, pos[5], 3'd0}"),
    ("assign index    = 4'(LAST_DECISION - slot);", "assign index    = 4'(LAST_DECISION - slot + 1);"),
])
def test_bench_checks_codes_against_the_model(tmp_path, original, fault):
    text = logic_bench.RTL[0].read_text()
    assert text.count(original) == 1
    copy = tmp_path / "sar_controller.sv"
    copy.write_text(text.replace(original, fault))
    assert logic_bench.simulate([copy])["failures"] > 0
