"""Deck assembly and ngspice runs for the command benches."""
import math
import os
import re
import resource
import subprocess
from pathlib import Path

from nsadc import timing

ROOT = Path(__file__).resolve().parent.parent
EDGE_NS = 0.1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def workdir() -> Path:
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner() -> dict:
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "vref": float(os.environ.get("SIGNOFF_VREF", "1.0")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def preamble() -> str:
    """Models, corner and the cells of this bench, as signoff hands them over."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return f".include {header}\n.include {netlist}\n"


def run(deck: str, name: str, timeout_s: int = 3000) -> str:
    """Write DECK as NAME.sp in the run folder, simulate it and return its output."""
    folder = workdir()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout_s} s") from error
    log.write_text(done.stdout + "\n" + done.stderr)
    # a stop is named before the exit status, so that a caller can tell it from a crash
    for line in (done.stdout + done.stderr).splitlines():
        if "timestep too small" in line.lower():
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    return done.stdout


def cpu_seconds() -> float:
    """CPU time of every simulator and compiler run of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(output: str, names) -> dict:
    """Read 'name = value' lines for each of NAMES; a missing or non-numeric one fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unparsed value in {line!r}") from error
            if not math.isfinite(value):
                raise SimulationError(f"non-finite value in {line!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def pulse_train(windows, high: float, edge_ns: float = EDGE_NS) -> str:
    """PWL text of a logic signal that is high inside each (start_ns, end_ns) window."""
    points = [(0.0, 0.0)]
    for start, end in sorted(windows):
        if start <= points[-1][0] or end - start <= 2 * edge_ns:
            raise ValueError(f"windows overlap or are too short near {start} ns")
        points += [(start, 0.0), (start + edge_ns, high), (end, high), (end + edge_ns, 0.0)]
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in points) + ")"


def phase_windows(phase: str, conversions: int, start_ns: float = 0.0):
    """Windows of one phase of the controller's table over several conversions."""
    first, last = timing.window_ns(phase)
    period = timing.SLOTS * timing.CLK_NS
    return [(start_ns + n * period + first, start_ns + n * period + last) for n in range(conversions)]
