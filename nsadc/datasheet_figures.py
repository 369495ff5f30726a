"""Datasheet curves from the run folder of a sign-off (signoff run or signoff sim).

Usage: python3 -m nsadc.datasheet_figures RUN_FOLDER OUT_FOLDER LABEL
RUN_FOLDER is the folder that signoff leaves (build/signoff/nsadc, or the --out of signoff
sim), whose spec/BENCH/CORNER/ folders hold each command bench's log and files. LABEL names
the run in every figure.
"""
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nsadc import model, model_bench, sndr, transfer_bench  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1)
GAIN_CODES = {"gain_code0": 0, "gain_nominal_code": 8, "gain_code15": 15}


def finish(figure, axis, title: str, path: Path, legend: bool = True):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    if legend:
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def bench_folder(run: Path, bench: str, corner: str) -> Path:
    folder = run / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise FileNotFoundError(f"no log of the {bench} bench at {corner} under {run}")
    return folder


def printed(log: str, name: str) -> str:
    match = re.search(rf"^{name} = (.+)$", log, re.M)
    if not match:
        raise ValueError(f"the log prints no {name}")
    return match.group(1).strip()


def model_parameters(run: Path, corner: str = "typ") -> dict:
    path = bench_folder(run, "model", corner) / model_bench.PARAMETERS_FILE
    if not path.is_file():
        raise FileNotFoundError(f"no {path.name} in the model bench's folder at {corner}")
    return json.loads(path.read_text())


def spectrum_figure(parameters: dict, folder: Path, label: str, path: Path):
    codes = model.run(parameters, model_bench.tone_inputs(), folder)["codes"][model_bench.WARM_UP:]
    power = sndr.spectrum(codes)
    # the tone's peak bin is drawn at -1 dBFS
    reference = power.max() / 10 ** (sndr.TONE_DBFS / 10)
    frequency = np.arange(power.size) * sndr.SAMPLE_RATE_HZ / sndr.POINTS
    found = {osr: sndr.sndr(codes, osr)["sndr_db"] for osr in sndr.BANDS_HZ}
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.6)
    for row, (osr, edge) in enumerate(sndr.BANDS_HZ.items()):
        axis.axvline(edge, color="gray", linestyle="--", linewidth=0.8)
        axis.text(edge, -25 - 15 * row, f"SNDR at OSR {osr}: {found[osr]:.1f} dB ", fontsize=8, ha="right")
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 8192 points)")
    finish(figure, axis, f"Model output spectrum at -1 dBFS, typ ({label})", path, legend=False)


def level_figure(parameters: dict, folder: Path, label: str, path: Path):
    curves = {osr: [] for osr in sndr.BANDS_HZ}
    for level in LEVELS_DBFS:
        codes = model.run(parameters, model_bench.tone_inputs(level), folder / f"level{-level}")["codes"]
        for osr in curves:
            curves[osr].append(sndr.sndr(codes[model_bench.WARM_UP:], osr)["sndr_db"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for osr, values in curves.items():
        axis.plot(LEVELS_DBFS, values, "o-", label=f"OSR {osr}")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    finish(figure, axis, f"Model SNDR against input level, typ ({label})", path)
    return curves


def gain_figure(run: Path, label: str, path: Path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        log = (bench_folder(run, "fida", corner) / "command.log").read_text()
        points = {code: float(printed(log, name)) for name, code in GAIN_CODES.items()}
        points[int(printed(log, "trim_code"))] = float(printed(log, "gain"))
        codes = sorted(points)
        axis.plot(codes, [points[code] for code in codes], "o-", label=corner)
    axis.axhspan(14.5, 17.5, alpha=0.12, color="green", label="trimmed range")
    axis.set_xlabel("trim code")
    axis.set_ylabel("FIDA gain")
    finish(figure, axis, f"FIDA gain against trim code, extracted FIDA ({label})", path)


def transfer_figure(run: Path, label: str, path: Path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    levels = transfer_bench.staircase()[1:]
    for corner in CORNERS:
        log = (bench_folder(run, "transfer", corner) / "command.log").read_text()
        codes = np.array(printed(log, "codes").split(), dtype=float)
        residues = np.array(printed(log, "residues_lsb").split(), dtype=float)
        if codes.size != levels.size or residues.size != levels.size:
            raise ValueError(f"the transfer bench at {corner} printed {codes.size} codes for {levels.size} inputs")
        output = codes + residues
        line = np.polynomial.polynomial.polyfit(levels, output, 1)
        error = output - np.polynomial.polynomial.polyval(levels, line)
        axis.plot(levels, error, "o-", label=corner)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("error from the best line (LSB)")
    finish(figure, axis, f"Static transfer through whole conversions ({label})", path)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, out, label = Path(argv[1]), Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path("build") / "datasheet_figures"
    parameters = model_parameters(run)
    spectrum_figure(parameters, scratch / "spectrum", label, out / "model_spectrum.png")
    curves = level_figure(parameters, scratch / "levels", label, out / "model_sndr_level.png")
    gain_figure(run, label, out / "fida_gain_trim.png")
    transfer_figure(run, label, out / "static_transfer_error.png")
    for osr, values in curves.items():
        print(f"sndr_osr{osr}_by_level_db = " + " ".join(f"{value:.1f}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
