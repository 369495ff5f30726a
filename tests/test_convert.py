import numpy as np
import pytest

from nsadc import convert

VDD = 1.2
STF = 0.75
LSB = 1.875e-3


def levels(code):
    return [VDD if (code >> bit) & 1 else 0.0 for bit in range(10, -1, -1)]


def test_decode_known_codes():
    assert convert.decode(levels(0), VDD) == 0
    assert convert.decode(levels(1039), VDD) == 1039
    assert convert.decode(levels(861), VDD) == 861


@pytest.mark.parametrize("bad", [levels(5)[:10], levels(5) + [0.0], levels(1040)])
def test_decode_rejects_wrong_length_or_range(bad):
    with pytest.raises(ValueError):
        convert.decode(bad, VDD)


def test_decode_rejects_a_mid_rail_bit():
    garbled = levels(5)
    garbled[3] = 0.6
    with pytest.raises(ValueError):
        convert.decode(garbled, VDD)


def test_ideal_code_scale_and_sign():
    assert convert.ideal_code(0.1, STF, LSB) == pytest.approx(519.5 + 40.0)
    assert convert.ideal_code(-0.1, STF, LSB) == pytest.approx(519.5 - 40.0)


def shaped_codes(vin):
    """Codes of an ideal second-order loop with the target coefficients."""
    codes, residues = [], [0.0, 0.0]
    for value in vin:
        vx = STF * value / LSB + 1.949 * residues[-1] - 1.0 * residues[-2]
        code = int(np.clip(np.floor(vx + 519.5 + 0.5), 0, 1039))
        codes.append(code)
        residues.append(vx - (code - 519.5))
    return np.array(codes), np.array(residues[2:])


def test_track_error_of_an_ideal_loop_is_small():
    vin = np.linspace(0.845, 0.855, 12)
    codes, _ = shaped_codes(vin)
    assert abs(convert.track_error(codes, vin, STF, LSB)) < 0.5


def test_track_error_sees_a_factor_of_two_and_a_sign():
    vin = np.linspace(0.4, 0.41, 12)
    codes, _ = shaped_codes(vin)
    assert abs(convert.track_error(codes, vin, 2 * STF, LSB)) > 100
    assert abs(convert.track_error(codes, -vin, STF, LSB)) > 100


def test_track_error_picks_the_worst_window_in_either_order():
    vin = np.zeros(10)
    rising = 519.5 + np.array([0, 0, 0, 0, 0, 0, 0, 0, 8, 16], dtype=float)
    falling = rising[::-1]
    assert convert.track_error(rising, vin, STF, LSB) == pytest.approx(3.0)
    assert convert.track_error(falling, vin, STF, LSB) == pytest.approx(3.0)
    assert convert.track_error(1039 - rising, vin, STF, LSB) == pytest.approx(-3.0)


def test_track_error_rejects_short_or_unmatched_series():
    with pytest.raises(ValueError):
        convert.track_error([1, 2, 3], [0, 0, 0], STF, LSB)
    with pytest.raises(ValueError):
        convert.track_error(np.ones(9), np.zeros(8), STF, LSB)


def test_residue_and_startup():
    residues = np.array([5.0, -2.0, 0.3, -0.4, 0.2]) * LSB
    assert convert.residue_max(residues[2:], LSB) == pytest.approx(0.4)
    assert convert.startup_conversions(residues, LSB) == 2
    assert convert.startup_conversions(residues[::-1][:3], LSB) == 0
    assert convert.startup_conversions(residues[::-1], LSB) == 5
    with pytest.raises(ValueError):
        convert.startup_conversions([], LSB)
    with pytest.raises(ValueError):
        convert.startup_conversions([0.1 * LSB, float("nan")], LSB)


def test_loop_error_known_answer_and_swapped_feedback():
    vin = np.linspace(0.1, 0.2, 6)
    vres = np.array([0.4, -0.3, 0.2, 0.45, -0.1, 0.0]) * LSB
    vx = STF * vin.copy()
    vx[2:] += 1.949 * vres[1:-1] - 1.0 * vres[:-2]
    assert convert.loop_error(vx, vin, vres, STF, 1.949, 1.0, LSB) == pytest.approx(0.0, abs=1e-9)
    assert convert.loop_error(vx, vin, vres, STF, 1.949, -1.0, LSB) > 0.5
    assert convert.loop_error(vx, vin, -vres, STF, 1.949, 1.0, LSB) > 0.5


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 101)
    assert convert.average_power(time, [(np.full(101, 1.2), np.full(101, 50e-6))]) == pytest.approx(60e-6)
    pulse = np.where(time < 0.5e-6, 100e-6, 0.0)
    assert convert.average_power(time, [(np.full(101, 1.0), pulse)]) == pytest.approx(50e-6, rel=0.02)


def test_average_power_rejects_garbled_time():
    with pytest.raises(ValueError):
        convert.average_power([0, 0], [([1, 1], [1, 1])])
    with pytest.raises(ValueError):
        convert.average_power([0, 1, 2], [([1, 1], [1, 1])])


# CONVERTER BENCH

from nsadc import convert_bench, cosim, timing  # noqa: E402


def test_strobe_common_mode_known_answer():
    time = np.arange(0, 2 * convert_bench.PERIOD_NS, 0.25) * 1e-9
    slots = time * 1e9 / timing.CLK_NS
    strobing = (slots % timing.SLOTS >= timing.FIRST_DECISION_SLOT) \
        & (slots % timing.SLOTS < timing.FIRST_DECISION_SLOT + timing.DECISIONS) & (slots % 1 < 0.5)
    cmpclk = np.where(strobing, VDD, 0.0)
    # common mode falls by 1 mV a strobe from 0.5 V, with a differential part that must cancel
    common = 0.5 - 1e-3 * np.floor(slots - timing.FIRST_DECISION_SLOT + 0.25).clip(0, None)
    topp, topn = common + 0.2, common - 0.2
    low, high = convert_bench.strobe_common_mode(time, topp, topn, cmpclk, VDD, 0.0, convert_bench.PERIOD_NS)
    assert high == pytest.approx(0.5, abs=2e-4)
    assert low == pytest.approx(0.5 - 10e-3, abs=2e-4)
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.strobe_common_mode(time, topp, topn, cmpclk, VDD, 0.0, 2 * convert_bench.PERIOD_NS - 300)
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.strobe_common_mode(time, topp, topn, np.zeros_like(time), VDD, 0.0, convert_bench.PERIOD_NS)


def cleared(**moves):
    values = {name: 0.5 for name in convert_bench.CLEARED_NODES}
    values.update(moves)
    return values


def test_reset_clearing_each_node_and_pair():
    found = convert_bench.reset_clearing(cleared(cres1p=0.5012, cdn=0.4995), 0.5)
    assert found["cres1p"] == pytest.approx(1.2e-3)
    assert found["cres1_diff"] == pytest.approx(1.2e-3)
    assert found["cd_diff"] == pytest.approx(0.5e-3)
    assert found["top_diff"] == 0
    assert convert_bench.worst_clearing(found) == pytest.approx(1.2e-3)


def test_reset_clearing_sees_a_differential_offset_that_the_common_mode_hides():
    found = convert_bench.reset_clearing(cleared(topp=0.5008, topn=0.4992), 0.5)
    assert convert_bench.worst_clearing(found) == pytest.approx(1.6e-3)
    swapped = convert_bench.reset_clearing(cleared(topp=0.4992, topn=0.5008), 0.5)
    assert convert_bench.worst_clearing(swapped) == pytest.approx(1.6e-3)


def test_reset_clearing_rejects_a_missing_or_garbled_node():
    values = cleared()
    del values["cres2n"]
    with pytest.raises(ValueError):
        convert_bench.reset_clearing(values, 0.5)
    with pytest.raises(ValueError):
        convert_bench.reset_clearing(cleared(cdp=float("nan")), 0.5)
    with pytest.raises(ValueError):
        convert_bench.worst_clearing({})


SUPPLIES = {"vdd": 60e-6, "vref": 5e-6, "vcm": 1e-6, "boundary": 12e-6}


def test_power_breakdown_known_answer():
    figures = convert_bench.power_breakdown(SUPPLIES, 34e-6)
    assert figures["power_uw"] == pytest.approx(100.0)
    assert figures["power_core_uw"] == pytest.approx(54.0)
    assert figures["power_boundary_uw"] == pytest.approx(12.0)
    assert figures["power_controller_share"] == pytest.approx(0.34)
    assert sum(figures[f"power_{name}_share"] for name in ("core", "boundary", "controller")) == pytest.approx(1)


def test_power_breakdown_without_the_controller_run_has_no_total():
    figures = convert_bench.power_breakdown(SUPPLIES, None)
    assert "power_uw" not in figures
    assert figures["power_core_uw"] == pytest.approx(54.0)


def test_power_breakdown_rejects_a_missing_supply():
    with pytest.raises(ValueError):
        convert_bench.power_breakdown({"vdd": 1e-6, "vref": 1e-6, "vcm": 1e-6}, 1e-6)


def controller_run(conversions, current=50e-6):
    start = convert_bench.FIRST_CONVERSION_NS
    stop = start + (timing.CLEARING_CONVERSIONS + convert_bench.CONTROLLER_CONVERSIONS) * convert_bench.PERIOD_NS
    time = np.arange(0, stop + 0.5, 0.5) * 1e-9
    dvalid = np.zeros_like(time)
    for n in conversions:
        begin = (start + n * convert_bench.PERIOD_NS + 19 * timing.CLK_NS) * 1e-9
        dvalid[(time >= begin) & (time < begin + 20e-9)] = VDD
    columns = {"v(vdd_logic)": np.full_like(time, VDD), "i(vlogic)": np.full_like(time, current),
               "v(dvalid)": dvalid}
    return time, columns


def test_controller_power_known_answer():
    time, columns = controller_run(range(timing.CLEARING_CONVERSIONS + convert_bench.CONTROLLER_CONVERSIONS))
    assert convert_bench.controller_power(time, columns) == pytest.approx(60e-6)


def test_controller_power_needs_dvalid_in_every_conversion():
    time, columns = controller_run([0])
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.controller_power(time, columns)


def test_decision_windows_alternate_and_shift():
    high_p, high_n = convert_bench.decision_windows(2, 0.0)
    assert len(high_p) + len(high_n) == 2 * timing.DECISIONS
    first = timing.FIRST_DECISION_SLOT * timing.CLK_NS
    # high through the falling edge that takes the decision, low before the next strobe
    assert high_p[0] == (first + 1.0, first + timing.CLK_NS / 2 + 5.0)
    assert high_n[0][0] == first + timing.CLK_NS + 1.0
    # the second conversion starts with the other output
    assert any(start == convert_bench.PERIOD_NS + first + 1.0 for start, _ in high_n)


# CO-SIMULATION SPLIT

def synthetic_module():
    """clk, rst_n, cmpp, cmpn (bits 2 to 5); a clock inverter, two gates on the comparator,
    a flop and an output gate on ph1."""
    def cell(kind, pins):
        return {"type": kind, "connections": {pin: [bit] for pin, (bit, _) in pins.items()},
                "port_directions": {pin: direction for pin, (_, direction) in pins.items()}}
    ports = {"clk": [2], "rst_n": [3], "cmpp": [4], "cmpn": [5], "pht": [20], "sample": [21], "drive": [22],
             "ph1": [23], "ph2": [24], "ph3": [25], "ph4": [26], "ph5": [27], "cmpclk": [28],
             "pos": [30, 31], "neg": [32, 33], "dout": [34, 35], "dvalid": [36]}
    cells = {
        "inverter": cell("sg13g2_inv_1", {"A": (2, "input"), "Y": (10, "output")}),
        "decide": cell("sg13g2_nor2b_1", {"A": (5, "input"), "B_N": (4, "input"), "Y": (11, "output")}),
        "flop": cell("sg13g2_dfrbpq_1", {"CLK": (10, "input"), "D": (11, "input"), "RESET_B": (3, "input"),
                                         "Q": (12, "output")}),
    }
    for index, bit in enumerate(range(20, 37)):
        if bit == 29:
            continue
        cells[f"out{index}"] = cell("sg13g2_and2_1", {"A": (12, "input"), "B": (2, "input"), "X": (bit, "output")})
    return {"ports": {name: {"bits": bits} for name, bits in ports.items()},
            "netnames": {name: {"bits": bits} for name, bits in ports.items()}
            | {"clock_inverted": {"bits": [10]}, "decision": {"bits": [11]}, "state": {"bits": [12]}},
            "cells": cells}


def test_split_moves_the_comparator_gates_out_of_the_logic():
    parts = cosim.split(synthetic_module())
    assert parts["boundary"] == ["decide", "inverter"]
    assert "decide" not in parts["logic"] and "flop" in parts["logic"]
    # the gate outputs become logic inputs; CMPP and CMPN do not reach the logic
    assert 11 in parts["to_logic"] and 10 in parts["to_logic"]
    assert 4 not in parts["to_logic"] and 5 not in parts["to_logic"]
    assert parts["to_logic"][:2] == [2, 3]
    assert parts["from_logic"][:3] == [20, 21, 22] and len(parts["from_logic"]) == 16


def test_split_fails_without_a_gate_on_the_comparator():
    module = synthetic_module()
    del module["cells"]["decide"]
    module["cells"]["flop"]["connections"]["D"] = [3]
    with pytest.raises(cosim.SplitError):
        cosim.split(module)


def test_every_cell_on_the_comparator_stays_on_transistors():
    module = synthetic_module()
    module["cells"]["flop"]["connections"]["D"] = [4]
    parts = cosim.split(module)
    assert "flop" in parts["boundary"]
    assert "sg13g2_dfrbpq_1" not in cosim.verilog(module, parts)
    # the flop's output now crosses into the logic, which drives the outputs from it
    assert 12 in parts["to_logic"]


def test_verilog_maps_the_vectors_most_significant_bit_first():
    module = synthetic_module()
    parts = cosim.split(module)
    text = cosim.verilog(module, parts)
    assert text.startswith("`timescale")
    width_in, width_out = len(parts["to_logic"]), len(parts["from_logic"])
    assert f"input [{width_in - 1}:0] from_analog0, output [{width_out - 1}:0] to_analog0)" in text
    assert "assign {n2, n3, " in text and "} = from_analog0;" in text
    assert "assign to_analog0 = {n20, n21, n22, " in text and ", n36};" in text
    assert "sg13g2_nor2b_1" not in text and "sg13g2_inv_1" not in text
    assert "sg13g2_dfrbpq_1 cell0 (.CLK(n10), .D(n11), .Q(n12), .RESET_B(n3));" in text


def test_verilog_cuts_wide_lists_into_words():
    module = synthetic_module()
    parts = dict(cosim.split(module))
    parts["from_logic"] = list(range(100, 170))
    text = cosim.verilog(module, parts)
    assert "output [31:0] to_analog0, output [31:0] to_analog1, output [5:0] to_analog2);" in text
    assert "assign to_analog1 = {n132, " in text and "assign to_analog2 = {n164, " in text
    assert text.count("to_analog") == 6


PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nor2b_1": ["Y", "A", "B_N", "VDD", "VSS"],
        "sg13g2_buf_2": ["X", "A", "VDD", "VSS"], "sg13g2_buf_4": ["X", "A", "VDD", "VSS"]}
CAPACITANCE = {"sg13g2_dfrbpq_1": {"CLK": 0.003, "D": 0.0015, "RESET_B": 0.005},
               "sg13g2_and2_1": {"A": 0.002, "B": 0.002}}


def test_spice_keeps_the_boundary_on_transistors_and_bridges_the_rest():
    module = synthetic_module()
    parts = cosim.split(module)
    text = cosim.spice(module, parts, PINS, CAPACITANCE, 1.2, "/run/controller_logic")
    assert text.splitlines()[0].startswith(f".subckt {cosim.SUBCKT} VDD VSS CLK RST_N CMPP CMPN PHT")
    assert "n_decision CMPN CMPP VDDB VSS sg13g2_nor2b_1" in text
    assert "xbuf_POS1 POS1 int_POS1 VDDB VSS sg13g2_buf_4" in text
    assert "xbuf_PH1 PH1 int_PH1 VDDB VSS sg13g2_buf_2" in text
    assert 'sim_args=["/run/controller_logic"]' in text
    assert "in_low=0.6 in_high=0.6" in text and "out_high=1.2" in text
    # CLK: the inverter, 16 output gates and the pin capacitance of those gates
    assert "cw_CLK CLK VSS 50.5f" in text
    # the flop's D pin (1.5 fF) on the decision, beside its one sink's wire
    assert "cw_n_decision n_decision VSS 4f" in text


def test_split_supply_moves_only_the_boundary_cells():
    text = "\n".join([".subckt sar_controller VDD VSS CLK RST_N", "x0 a CLK VDD VSS sg13g2_inv_1",
                      "x1 b a VDD VSS sg13g2_inv_1", "xbuf_PH1 PH1 int_PH1 VDD VSS sg13g2_buf_2",
                      ".ends sar_controller"])
    split = cosim.split_supply(text, ["x0", "xbuf_PH1"]).splitlines()
    assert split[0] == f".subckt {cosim.SPLIT_SUPPLY_SUBCKT} VDD VDDB VSS CLK RST_N"
    assert split[1] == "x0 a CLK VDDB VSS sg13g2_inv_1"
    assert split[2] == "x1 b a VDD VSS sg13g2_inv_1"
    assert split[3] == "xbuf_PH1 PH1 int_PH1 VDDB VSS sg13g2_buf_2"
    with pytest.raises(cosim.SplitError):
        cosim.split_supply(text, ["x7"])


def test_pin_capacitance_reads_the_pin_not_its_timing_groups():
    liberty = """library (kit) {
  cell ("sg13g2_inv_1") {
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      internal_power () {
        capacitance : 9;
      }
    }
    pin (Y) {
      direction : "output";
    }
  }
}"""
    assert cosim.pin_capacitance(liberty) == {"sg13g2_inv_1": {"A": 0.0025}}
    with pytest.raises(cosim.SplitError):
        cosim.pin_capacitance("library (kit) { }")


def test_cosim_top_swaps_only_the_controller():
    top = "\n".join([".subckt nsadc VDD VSS CLK", "xcore VDD VSS PHT nsadc_core",
                     "xctl VDD VSS CLK", "+ PHT sar_controller", "cwpht PHT VSS 10f", ".ends nsadc"])
    text = convert_bench.cosim_top(top)
    assert text.splitlines()[0] == ".subckt nsadc_cosim VDD VSS CLK"
    assert f"+ PHT {cosim.SUBCKT}" in text and "nsadc_core" in text and "cwpht PHT VSS 10f" in text
    assert text.rstrip().endswith(".ends nsadc_cosim")
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.cosim_top(top.replace("xctl", "xother"))


def test_controller_netlist_follows_the_include(tmp_path, monkeypatch):
    controller = tmp_path / "sar_controller.spice"
    controller.write_text(".subckt sar_controller VDD VSS\n.ends sar_controller\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{controller}"\n.subckt cdac A B\n.ends cdac\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert convert_bench.controller_netlist().startswith(".subckt sar_controller")
    netlist.write_text(".subckt cdac A B\n.ends cdac\n")
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.controller_netlist()


def fake_runs(monkeypatch, results):
    """sim.run answers each converter run in turn: text for an output, an error to raise."""
    seen = []

    def run(text, name, timeout_s):
        seen.append(text)
        answer = results[len(seen) - 1]
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(convert_bench.sim, "run", run)
    monkeypatch.setattr(convert_bench, "deck", lambda corner, code, logic, top, option_set: option_set)
    return seen


def test_a_stop_of_the_bench_set_is_run_again_at_the_fallback(monkeypatch):
    monkeypatch.delenv(convert_bench.OPTIONS_VARIABLE, raising=False)
    stop = convert_bench.sim.SimulationError("convert: doAnalyses: TRAN:  Timestep too small; time = 8.0118e-07")
    seen = fake_runs(monkeypatch, [stop, "done"])
    output, option_set, stops = convert_bench.run_converter({"name": "typ"}, 8, "", "")
    assert output == "done" and option_set == convert_bench.FALLBACK_OPTIONS
    assert seen == [convert_bench.OPTION_SETS["bench"], convert_bench.FALLBACK_OPTIONS]
    assert stops == [pytest.approx(801.18)]


def test_other_failures_and_a_second_stop_are_errors(monkeypatch):
    monkeypatch.delenv(convert_bench.OPTIONS_VARIABLE, raising=False)
    fake_runs(monkeypatch, [convert_bench.sim.SimulationError("convert: ngspice exited 1")])
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.run_converter({"name": "typ"}, 8, "", "")
    stop = convert_bench.sim.SimulationError("convert: Timestep too small; time = 1.5e-07, timestep = 1e-21")
    fake_runs(monkeypatch, [stop, stop])
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.run_converter({"name": "typ"}, 8, "", "")


def test_slow_cold_starts_at_the_fallback(monkeypatch):
    monkeypatch.delenv(convert_bench.OPTIONS_VARIABLE, raising=False)
    seen = fake_runs(monkeypatch, ["done"])
    output, option_set, stops = convert_bench.run_converter({"name": "slow_cold"}, 8, "", "")
    assert seen == [convert_bench.FALLBACK_OPTIONS] and stops == []
    fake_runs(monkeypatch, [convert_bench.sim.SimulationError("convert: Timestep too small; time = 1e-07")])
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.run_converter({"name": "slow_cold"}, 8, "", "")


def test_the_reference_set_has_no_fallback(monkeypatch):
    monkeypatch.setenv(convert_bench.OPTIONS_VARIABLE, "reference")
    fake_runs(monkeypatch, [convert_bench.sim.SimulationError("convert: timestep too small")])
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.run_converter({"name": "typ"}, 8, "", "")


def test_stop_instant_is_read_from_the_message():
    assert convert_bench.stop_time_ns("TRAN:  Timestep too small; time = 8.0118e-07, timestep = 1.25e-21") \
        == pytest.approx(801.18)
    with pytest.raises(convert_bench.sim.SimulationError):
        convert_bench.stop_time_ns("convert: timestep too small")


def test_model_error_is_the_largest_difference():
    codes = [520, 521, 519, 530, 540, 541, 542, 543]
    model_codes = [520, 522, 517, 530, 540, 541, 542, 543]
    assert convert.model_error(codes, model_codes) == 2
    assert convert.model_error(model_codes, codes) == 2
    assert convert.model_error(codes, codes) == 0


def test_model_error_needs_matching_records():
    with pytest.raises(ValueError):
        convert.model_error([1, 2, 3, 4], [1, 2, 3])
    with pytest.raises(ValueError):
        convert.model_error([], [])
