"""Real-number model of the converter, run in Icarus."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from nsadc import logic_bench

SOURCE = logic_bench.ROOT / "model" / "nsadc_model.sv"

REAL_PARAMETERS = ("lsb_v", "c0", "c1", "c2", "c3", "share", "g", "g_beta1", "g_beta2_gamma", "gamma",
                   "top_noise_v", "ph5_noise_v", "cres1_noise_v", "cres2_noise_v", "cd_noise_v", "fida_noise_v",
                   "comparator_offset_v", "comparator_noise_v", "cdac_unit_sigma",
                   "start_residue1_v", "start_residue2_v")
SEED_PARAMETERS = ("cdac_seed", "noise_seed")
PARAMETERS = REAL_PARAMETERS + SEED_PARAMETERS

# Cd = Cres2 in the plan. Without noise the loop depends on G*beta2*gamma alone.
DESIGN_GAMMA = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\d+) ({NUMBER}) ({NUMBER})$")


class ModelError(RuntimeError):
    pass


def converter_parameters(lsb_v: float, stf: float, k: float, g: float, g_beta1: float, g_beta2_gamma: float,
                         transfer=None, gamma: float = DESIGN_GAMMA) -> dict:
    """Settings of a converter without noise or mismatch.

    TRANSFER holds the static transfer's coefficients in LSB against the pin voltage, lowest
    order first; None is the straight line of slope STF / LSB.
    """
    coefficients = [0.0, stf / lsb_v] if transfer is None else [float(value) for value in transfer]
    if not 2 <= len(coefficients) <= 4:
        raise ModelError(f"the transfer is a line to a cubic, got {len(coefficients)} coefficients")
    coefficients += [0.0] * (4 - len(coefficients))
    parameters = {f"c{order}": value for order, value in enumerate(coefficients)}
    parameters.update(lsb_v=lsb_v, share=stf / k, g=g, g_beta1=g_beta1, g_beta2_gamma=g_beta2_gamma, gamma=gamma)
    for name in REAL_PARAMETERS:
        parameters.setdefault(name, 0.0)
    parameters.update(cdac_seed=1, noise_seed=1)
    return parameters


def plusargs(parameters: dict) -> list:
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if missing or unknown:
        raise ModelError(f"missing parameters {missing}, unknown parameters {unknown}")
    arguments = []
    for name in REAL_PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        arguments.append(f"+{name}={value!r}")
    for name in SEED_PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or int(value) != value or not 0 <= value < 2 ** 63:
            raise ModelError(f"{name} must be a whole number from 0 to 2**63 - 1, got {value!r}")
        arguments.append(f"+{name}={int(value)}")
    return arguments


def parse(text: str, count: int) -> dict:
    """Code, residue and vx of each conversion; a short, long or garbled file is an error."""
    lines = text.splitlines()
    if len(lines) != count:
        raise ModelError(f"the model wrote {len(lines)} lines for {count} inputs")
    codes, residues, vx = [], [], []
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.strip())
        if not match:
            raise ModelError(f"line {number} of the model's output is not code, residue and vx: {line!r}")
        codes.append(int(match.group(1)))
        residues.append(float(match.group(2)))
        vx.append(float(match.group(3)))
    return {"codes": np.array(codes), "residues_v": np.array(residues), "vx_v": np.array(vx)}


def compile_model(folder: Path) -> Path:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    image = folder / "nsadc_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *logic_bench.table_macros(), "-s", "nsadc_model",
                               "-o", str(image), str(SOURCE)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    return image


def run(parameters: dict, inputs, folder) -> dict:
    """Converts INPUTS (differential pin voltages, one per counted conversion) in FOLDER."""
    arguments = plusargs(parameters)
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("inputs must be a non-empty list of finite voltages")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    input_file = folder / "inputs.txt"
    codes_file = folder / "codes.txt"
    input_file.write_text("".join(f"{value!r}\n" for value in values.tolist()))
    codes_file.unlink(missing_ok=True)

    image = compile_model(folder)
    done = subprocess.run(["vvp", "-n", str(image), *arguments, f"+inputs={input_file}", f"+codes={codes_file}",
                           f"+conversions={values.size}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise ModelError(f"the model run failed:\n{(done.stdout + done.stderr)[-2000:]}")
    if not codes_file.is_file():
        raise ModelError("the model wrote no output")
    return parse(codes_file.read_text(), values.size)
