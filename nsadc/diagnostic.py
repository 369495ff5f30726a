"""Converter bench on a diagnostic copy of the kit's MOS model cards, with gate current, GIDL and impact ionisation off."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nsadc import kit, sim

# The kit's compiled PSP model returns NaN (the square root of a small negative number) in
# some Newton iterations of the whole converter, and the run then stops with 'timestep too
# small'. With gate current, GIDL and impact ionisation off in this copy the bench runs
# through. The product and signoff never use it.
SWITCHES = ("swigate", "swgidl", "swimpact")
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
COPY = Path(tempfile.gettempdir()) / "nsadc-diagnostic-models"

LIMITS = sim.ROOT / "signoff" / "nsadc.limits.toml"
CELLS_BENCH = "top_cv"          # the cheapest bench whose run folder holds the extracted core cells
CONTROLLER = sim.ROOT / "build" / "spice" / "sar_controller.spice"
RUNS = sim.ROOT / "build" / "diagnostic"
FIGURES = ("trim_code", "stf", "lsb_mv", "track_error_signed_lsb", "track_error_lsb", "residue_max_lsb",
           "startup_conversions", "loop_error_lsb", "power_uw", "codes", "residues_lsb")


# MODELS

def diagnostic_models(source: Path, target: Path) -> Path:
    """Copy the kit's model folder to TARGET with the SWITCHES of every low-voltage MOS card at 0."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    path = target / PARAMETER_FILE
    text = path.read_text()
    for switch in SWITCHES:
        text, count = re.subn(rf"(\b{switch}\s*=\s*)1\.0\b", r"\g<1>0.0", text)
        if count == 0:
            raise RuntimeError(f"{path}: no {switch} = 1.0 to switch off")
    path.write_text(text)
    return target


def corners() -> list:
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner: dict, models: Path) -> str:
    """The lines that signoff writes for CORNER, with the models taken from MODELS."""
    process = corner["process"]
    passives = {kind: corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    lines = [
        f"* {corner['name']}, diagnostic models",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives['res']}",
        f".lib {models}/cornerCAP.lib cap_{passives['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{passives['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines.append(f'.include "{Path(os.environ["PDK_ROOT"])}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
    return "\n".join(lines) + "\n"


# CELLS

def core_cells(folder: Path) -> tuple:
    """Cells of the converter and signoff's .spiceinit: extracted FIDA and FIR network, schematic leaves."""
    out = folder / "cells_run"
    done = subprocess.run(["signoff", "sim", "signoff/nsadc.toml", CELLS_BENCH, "--corner", "typ",
                           "--out", str(out)], cwd=sim.ROOT, capture_output=True, text=True)
    found = sorted(out.glob(f"spec/{CELLS_BENCH}/*/cells.spice"))
    if done.returncode != 0 or not found:
        raise RuntimeError(f"signoff sim {CELLS_BENCH} left no cells netlist:\n{done.stdout}{done.stderr}")
    text = found[0].read_text()
    for cell in ("fida", "fir_network"):
        if f"* {cell}, extracted" not in text:
            raise RuntimeError(f"{found[0]}: {cell} is not the extracted view")
    if not CONTROLLER.is_file():
        raise RuntimeError(f"missing {CONTROLLER}; run make first")
    path = folder / "cells.spice"
    path.write_text(f"* cells of the converter, extracted core\n.include \"{CONTROLLER}\"\n" + text)
    init = out / "spice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"signoff sim {CELLS_BENCH} left no {init}")
    return path, init


# RUNS
# The typ corner also runs at the reference options of the convergence record, so that the
# bench's options are compared with reltol 1e-4 on the same models.
REFERENCE = ("typ", "reference")


def run_corner(corner: dict, models: Path, cells: Path, init: Path, options: str = "") -> Path:
    folder = RUNS / "convert" / (f"{corner['name']}_{options}" if options else corner["name"])
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner, models))
    # signoff's own start file: the kit's compiled models and one thread a simulator
    shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner["name"], SIGNOFF_PROCESS=corner["process"],
                       SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="1")
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.get("params", {}).items()})
    if options:
        environment["NSADC_CONVERT_OPTIONS"] = options
    done = subprocess.run([sys.executable, "-m", "nsadc.convert_bench"], cwd=sim.ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + "\n" + done.stderr)
    (folder / "exit_code").write_text(f"{done.returncode}\n")
    return folder


def read_run(folder: Path) -> dict:
    """Figures, exit code and deck CPU time of one run folder; a missing log fails."""
    for name in ("bench.log", "exit_code"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"{folder / name}: the run did not finish")
    result = {"run": folder.name, "exit": int((folder / "exit_code").read_text()), "error": ""}
    for line in (folder / "bench.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            result[name] = value.strip()
        elif "failed" in line:
            result["error"] = line.strip()
    # one single-threaded simulator a run, so the deck's wall time is close to its CPU time
    deck, log = folder / "convert.sp", folder / "convert.log"
    if deck.is_file() and log.is_file():
        result["deck_minutes"] = f"{(log.stat().st_mtime - deck.stat().st_mtime) / 60:.1f}"
    return result


def compare(bench: dict, reference: dict) -> dict:
    """Conversions whose codes differ, and the largest residue difference in LSB."""
    for run in (bench, reference):
        if "codes" not in run or "residues_lsb" not in run:
            raise ValueError(f"{run['run']} printed no codes or residues")
    codes = [bench["codes"].split(), reference["codes"].split()]
    residues = [[float(value) for value in run["residues_lsb"].split()] for run in (bench, reference)]
    if len(codes[0]) != len(codes[1]) or len(residues[0]) != len(residues[1]):
        raise ValueError("the two runs converted a different number of times")
    return {"code_differences": [index for index, (a, b) in enumerate(zip(*codes)) if a != b],
            "residue_lsb": max(abs(a - b) for a, b in zip(*residues))}


def table(results: list, comparison=None) -> str:
    lines = [
        "Converter bench on diagnostic models",
        "====================================",
        "",
        "This file is generated by ``make convert-diagnostic`` (``python3 -m nsadc.diagnostic``) from the",
        "run folders in build/diagnostic/convert. Each run is the converter bench",
        "(``python3 -m nsadc.convert_bench``, unchanged) on a copy of the kit's model cards with",
        f"{', '.join(SWITCHES)} set to 0 in {PARAMETER_FILE}, the extracted FIDA and FIR network and",
        "the schematic leaves. These are not sign-off figures. They stand in for the converter rows while",
        "the kit's compiled PSP model stops the bench (Design notes, Converter bench). In the run",
        "typ_reference the converter deck runs at the reference option set (reltol 1e-4) of the",
        "convergence record, with everything else as in typ.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ]
    lines += [f"     - {result['run']}" for result in results]
    for name in ("exit",) + FIGURES[:-2] + ("deck_minutes",):
        lines.append(f"   * - {name}")
        lines += [f"     - {result.get(name, 'not printed')}" for result in results]
    lines.append("")
    for result in results:
        lines += [f"{result['run']}, codes: {result.get('codes', 'not printed')}", "",
                  f"{result['run']}, residues (LSB): {result.get('residues_lsb', 'not printed')}", ""]
        if result["exit"] != 0:
            lines += [f"{result['run']} failed: {result['error'] or 'no message'}", ""]
    if comparison is not None:
        differing = ", ".join(str(index) for index in comparison["code_differences"]) or "none"
        lines += [f"Bench options against reltol 1e-4 at typ: conversions with a different code: {differing}; "
                  f"largest residue difference {comparison['residue_lsb']:.3f} LSB.", ""]
    return "\n".join(lines)


def write_table(path: Path) -> int:
    folders = [RUNS / "convert" / corner["name"] for corner in corners()]
    folders.append(RUNS / "convert" / "_".join(REFERENCE))
    results = [read_run(folder) for folder in folders]
    comparison = None
    if results[0]["exit"] == 0 and results[-1]["exit"] == 0:
        comparison = compare(results[0], results[-1])
    path.write_text(table(results, comparison))
    failed = [result["run"] for result in results if result["exit"] != 0]
    if failed:
        print(f"converter bench failed on diagnostic models: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def main(argv) -> int:
    if len(argv) != 3 or argv[1] not in ("run", "table"):
        print("usage: python3 -m nsadc.diagnostic run|table TABLE.rst", file=sys.stderr)
        return 2
    if argv[1] == "run":
        RUNS.mkdir(parents=True, exist_ok=True)
        models = diagnostic_models(kit.models_dir(), COPY)
        cells, init = core_cells(RUNS)
        jobs = [(corner, "") for corner in corners()]
        jobs.append((next(corner for corner in corners() if corner["name"] == REFERENCE[0]), REFERENCE[1]))
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            list(pool.map(lambda job: run_corner(job[0], models, cells, init, job[1]), jobs))
    return write_table(Path(argv[2]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
