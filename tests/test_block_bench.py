import re

import pytest

from nsadc import block_bench, sim, timing

BENCH_PARTS = {"block_core", "cap_cmim", "sg13g2_buf_2"}
UNDRAWN = ("nsadc_core", "cdac", "comparator", "top_switch", "bootstrap_switch", "gate_booster", "nsadc.spice")


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("NSADC_TOLERANCE_SCALE", raising=False)
    return tmp_path


def instances(text: str) -> dict:
    """Instance name to the subcircuit it calls, for every X line of a deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0].lower()] = nodes[-1]
    return found


def source(text: str, name: str) -> str:
    match = re.search(rf"^{name} \S+ \S+ (.*)$", text, re.MULTILINE)
    assert match, f"no source {name}"
    return match.group(1)


@pytest.mark.parametrize("build", [block_bench.gain_deck, block_bench.coefficients_deck])
def test_decks_hold_only_the_drawn_cells_and_bench_parts(corner, build):
    text, _ = build(4)
    called = instances(text)
    assert set(called.values()) == set(block_bench.CELLS) | BENCH_PARTS
    assert called["xfida"] == "fida" and called["xfir"] == "fir_network"
    assert called["xcore"] == "block_core"
    for pin in ("ph1", "ph2", "ph3", "ph4", "ph5", "bank5", "bank4", "bank3", "bank2", "bank1", "bank0"):
        assert called[f"xb{pin}"] == "sg13g2_buf_2"
    netlist = "\n".join(line for line in text.lower().splitlines() if not line.startswith("*"))
    for word in UNDRAWN:
        assert word not in netlist
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f".include {corner / 'header.spice'}", f".include {corner / 'netlist.spice'}"]


def test_top_plates_carry_the_cdac_units_and_the_sampling_switches(corner):
    text, _ = block_bench.coefficients_deck(4)
    for side in ("p", "n"):
        assert f"xctop{side} TOP{side.upper()} VSS cap_cmim w=2u l=2u m={timing.UNITS_PER_SIDE}" in text
        assert f"cwtop{side} TOP{side.upper()} VSS 20f" in text
        assert f"stop{side} LEVEL{side.upper()} TOP{side.upper()} SAMPLING VSS sampling_switch" in text
    assert block_bench.SWITCH_MODEL in text
    assert ".ic v(xcore.xfida.gp)=0.5 v(xcore.xfida.gn)=0.5" in text


def test_sampling_opens_before_ph5_in_every_conversion(corner):
    text, _ = block_bench.coefficients_deck(4)
    sampling = re.findall(r"([\d.]+)n 1 ([\d.]+)n 1 ", source(text, "vsampling"))
    ph5 = re.findall(r"([\d.]+)n 1.2 ([\d.]+)n 1.2 ", source(text, "vph5"))
    assert len(sampling) == 4 and len(ph5) == 3
    for (_, opens), (starts, _) in zip(sampling[1:], ph5):
        assert float(opens) < float(starts)


def test_phases_and_trim_follow_the_controller(corner):
    # code 5 is 0b000101 and code 13 is 0b100110 in the decoder's table
    text, _ = block_bench.coefficients_deck(5)
    assert [source(text, f"vbank{bit}") for bit in (5, 4, 3, 2, 1, 0)] == ["0.0", "0.0", "0.0", "1.2", "0.0", "1.2"]
    other, _ = block_bench.gain_deck(13)
    assert [source(other, f"vbank{bit}") for bit in (5, 4, 3, 2, 1, 0)] == ["1.2", "0.0", "0.0", "1.2", "1.2", "0.0"]
    assert "xfida VDD VSS TOPP TOPN PH4 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 FIDAP FIDAN fida" in text
    assert source(text, "vph4") == sim.pulse_train(sim.phase_windows("ph4", 1, 40.0), 1.2)
    gain_text, _ = block_bench.gain_deck(5)
    assert source(gain_text, "vph5") == "0"


def test_missing_figure_raises(corner, monkeypatch):
    text, measures = block_bench.gain_deck(0)
    printed = "\n".join(f"{name} = 1e-3" for name, _, _ in measures[1:])
    monkeypatch.setattr(sim, "run", lambda deck, name: printed)
    with pytest.raises(sim.SimulationError, match=measures[0][0]):
        block_bench.measure_gain(0)
    monkeypatch.setattr(sim, "run", lambda deck, name: "vres_pos = 1e-3\n")
    with pytest.raises(sim.SimulationError):
        block_bench.measure_coefficients(4)


def test_failed_run_exits_non_zero(corner, monkeypatch, capsys):
    monkeypatch.setattr(sim, "run", lambda deck, name: "")
    assert block_bench.main() == 1
    assert "block bench failed" in capsys.readouterr().err


def test_main_prints_the_trimmed_figures(monkeypatch, capsys):
    def measure_gain(code):
        return {"gain": 13.0 + 0.45 * code, "tau0_ns": 2.0, "delay_ns": 3.0}

    def measure_coefficients(code):
        gain = 13.0 + 0.45 * code
        return {"gain": gain, "g_beta1": gain * 0.1218, "g_beta2_gamma": gain * 0.0625}

    monkeypatch.setattr(block_bench, "measure_gain", measure_gain)
    monkeypatch.setattr(block_bench, "measure_coefficients", measure_coefficients)
    assert block_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "7"
    assert float(printed["gain"]) == pytest.approx(16.15)
    assert float(printed["g_beta2_gamma"]) == pytest.approx(16.15 * 0.0625, abs=1e-5)
    assert float(printed["gain_code0"]) == pytest.approx(13.0)
    assert float(printed["gain_code15"]) == pytest.approx(19.75)
