"""Self-checking Icarus bench of the controller, RTL and gate level."""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from nsadc import timing

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tb_sar_controller.sv"
MODEL = ROOT / "model" / "nsadc_model.sv"
RTL = [ROOT / "rtl" / "sar_controller.sv"]
GATES = [ROOT / "build" / "controller" / "sar_controller.v", ROOT / "build" / "controller" / "cells.v"]
FIGURES = ("failures", "unknown_outputs")
LINE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.M)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


class BenchError(RuntimeError):
    pass


def parse(log: str) -> dict:
    """Counts of the bench's closing lines; a missing or garbled summary is an error."""
    found = {name: int(value) for name, value in LINE.findall(log)}
    summary = SUMMARY.search(log)
    if set(found) != set(FIGURES) or not summary:
        raise BenchError("the bench did not print its closing lines")
    if int(summary.group(2)) != found["failures"]:
        raise BenchError("the failure count and the summary disagree")
    return found


def table_macros() -> list:
    """The timing table as iverilog macros, so the testbench checks the edges that the block benches drive."""
    macros = {"CLK_NS": timing.CLK_NS, "SLOTS": timing.SLOTS, "FIRST_DECISION_SLOT": timing.FIRST_DECISION_SLOT,
              "DECISIONS": timing.DECISIONS, "DAC_CLEAR_SLOT": timing.DAC_CLEAR_SLOT,
              "CLEARING_CONVERSIONS": timing.CLEARING_CONVERSIONS}
    for phase, (start, end) in timing.PHASES.items():
        macros[f"{phase.upper()}_RISE"] = float(start)
        macros[f"{phase.upper()}_FALL"] = float(end)
        macros[f"{phase.upper()}_CLEAR"] = "1'b1" if phase in timing.CLEARING_PHASES else "1'b0"
    unknown = set(timing.CLEARING_PHASES) - set(timing.PHASES)
    if unknown:
        raise BenchError(f"the clearing pass names phases not in the table: {sorted(unknown)}")
    return [f"-D{name}={value}" for name, value in macros.items()]


def simulate(sources) -> dict:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in [BENCH, MODEL, *sources]:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "bench.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", *table_macros(), "-s", "tb_sar_controller",
                                   "-o", str(image), str(BENCH), str(MODEL), *map(str, sources)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
        done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=300)
    print(done.stdout[-4000:])
    return parse(done.stdout)


def main() -> int:
    rtl = simulate(RTL)
    gates = simulate(GATES)
    print(f"failures = {rtl['failures'] + gates['failures']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
