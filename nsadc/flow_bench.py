"""Controller through the stock OpenROAD flow: slack at the slow and fast corners and routing violations."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
ROUTE_LOG = Path("logs/ihp-sg13g2/sar_controller/base/5_2_route.log")
DRC_REPORT = Path("reports/ihp-sg13g2/sar_controller/base/5_route_drc.rpt")

WORST = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
SIZE = re.compile(r"^(cells|core_area_um2) = (\S+)$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ROUTED = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"^\s*violation type:", re.M)
COMPLAINT = re.compile(r"^\[(?:WARNING|ERROR) .*$", re.M)


class FlowError(RuntimeError):
    pass


def number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"not a finite number: {text!r}")
    return value


def slacks(log: str) -> dict:
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    # A constraint that matches nothing is only a warning in OpenSTA, and would
    # leave its paths untimed.
    complaints = COMPLAINT.findall(log)
    if complaints:
        raise FlowError("the timing session complained: " + "; ".join(complaints[:5]))
    found = {}
    for kind, value in WORST.findall(log):
        if kind in found:
            raise FlowError(f"worst {kind} slack printed twice")
        found[kind] = number(value)
    if set(found) != {"max", "min"}:
        raise FlowError("the timing log lacks a worst max or min slack")
    return {"setup": found["max"], "hold": found["min"]}


def size(log: str) -> dict:
    """Cell count and core area from the timing log."""
    found = {}
    for name, value in SIZE.findall(log):
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = number(value)
    if set(found) != {"cells", "core_area_um2"}:
        raise FlowError("the timing log lacks the cell count or the core area")
    if found["cells"] != int(found["cells"]) or found["cells"] <= 0 or found["core_area_um2"] <= 0:
        raise FlowError(f"implausible size: {found}")
    return {"cells": int(found["cells"]), "core_area_um2": found["core_area_um2"]}


def route_violations(log: str, report: str) -> int:
    """Violations left by detailed routing; its log and its report must agree."""
    if ROUTED not in log:
        raise FlowError("detailed routing did not complete")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    last = int(counts[-1])
    markers = len(MARKER.findall(report))
    if markers != last:
        raise FlowError(f"the routing log ends at {last} violations, its report lists {markers}")
    return last


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(run: Path) -> dict:
    result = {}
    sizes = []
    for corner in CORNERS:
        log = read(run / f"slack_{corner}.log")
        slack = slacks(log)
        result[f"setup_{corner}_ns"] = slack["setup"]
        result[f"hold_{corner}_ns"] = slack["hold"]
        result[f"slack_{corner}_ns"] = min(slack.values())
        sizes.append(size(log))
    if sizes[0] != sizes[1]:
        raise FlowError(f"the corners read different designs: {sizes}")
    result.update(sizes[0])
    result["route_violations"] = route_violations(read(run / ROUTE_LOG), read(run / DRC_REPORT))
    return result


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    if not SCRIPT.is_file():
        raise FlowError(f"missing {SCRIPT}")
    run = Path(folder).resolve() / "flow"
    if run.exists():
        shutil.rmtree(run)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["bash", str(SCRIPT), str(run)], cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (Path(folder) / "flow_script.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print((done.stdout + done.stderr)[-4000:], file=sys.stderr)
        raise FlowError(f"flow/run.sh exited with {done.returncode}")

    result = figures(run)
    for name in ("slack_slow_ns", "slack_fast_ns", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns",
                 "hold_fast_ns"):
        print(f"{name} = {result[name]:.3f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"cells = {result['cells']}")
    print(f"core_area_um2 = {result['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
