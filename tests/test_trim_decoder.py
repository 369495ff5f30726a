import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nsadc import trim

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "trim_decoder.sv"]
GATES = [ROOT / "build" / "trim_decoder" / "trim_decoder.v", ROOT / "build" / "controller" / "cells.v"]
LINE = re.compile(r"^code (\d+) word ([01]{6})$", re.M)

BENCH = """\
`timescale 1ns / 1ps
module tb;
  logic [3:0] trim;
  wire [5:0] bank;
  trim_decoder dut (.trim(trim), .bank(bank));
  initial begin
    for (int code = 0; code < 16; code++) begin
      trim = code;
      #10 $display("code %0d word %b", code, bank);
    end
    $finish;
  end
endmodule
"""


def words(log: str) -> dict:
    """Bank word by code from the bench's lines; all 16 codes, each once, with no unknown bit."""
    found = {}
    for code, word in LINE.findall(log):
        if int(code) in found:
            raise ValueError(f"code {code} printed twice")
        found[int(code)] = int(word, 2)
    if sorted(found) != list(trim.CODES):
        raise ValueError(f"codes printed: {sorted(found)}")
    return found


def simulate(sources, work: Path) -> dict:
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    for source in sources:
        assert Path(source).is_file(), f"missing {source}"
    bench = work / "tb.sv"
    bench.write_text(BENCH)
    image = work / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60)
    return words(done.stdout)


@pytest.mark.parametrize("sources", [RTL, GATES], ids=["rtl", "gates"])
def test_decoder_matches_the_table_of_the_block_bench(sources, tmp_path):
    assert simulate(sources, tmp_path) == dict(enumerate(trim.BANK_WORDS))


def test_missing_source_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate([tmp_path / "absent.sv"], tmp_path)


@pytest.mark.parametrize("log", ["", "code 0 word 000000\n",
                                 "".join(f"code {code} word 0000x1\n" for code in range(16)),
                                 "".join(f"code {code} word 000001\n" for code in [0] + list(range(15)))])
def test_short_or_garbled_output_fails(log):
    with pytest.raises(ValueError):
        words(log)


def test_a_swapped_word_is_seen(tmp_path):
    swapped = tmp_path / "trim_decoder.sv"
    swapped.write_text(RTL[0].read_text().replace("6'b001010;  // 52", "6'b010001;  // 52"))
    assert swapped.read_text() != RTL[0].read_text()
    assert simulate([swapped], tmp_path) != dict(enumerate(trim.BANK_WORDS))


def test_spice_netlist_keeps_the_core_port_order():
    text = (ROOT / "build" / "spice" / "trim_decoder.spice").read_text()
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["trim_decoder", "VDD", "VSS", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
                                  *trim.BANK_PINS]
