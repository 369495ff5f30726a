"""Datasheet figures from the waveform file of a convert bench run.

Usage: python3 -m nsadc.plots RUN_FOLDER OUT_FOLDER
RUN_FOLDER holds convert.dat, as the convert bench leaves it in its signoff run folder. The
last complete conversion in it is drawn.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nsadc import convert_bench, timing  # noqa: E402


def conversion_figure(time, columns, conversion: int, path: Path):
    start = convert_bench.COUNTED_START_NS + conversion * convert_bench.PERIOD_NS
    window = (time >= start * 1e-9) & (time <= (start + convert_bench.PERIOD_NS) * 1e-9)
    if time[-1] < (start + convert_bench.PERIOD_NS) * 1e-9 or window.sum() < 100:
        raise ValueError(f"conversion {conversion} is not in the waveforms")
    slots = (time[window] * 1e9 - start) / timing.CLK_NS
    vx = (columns["v(x1.xcore.topp)"] - columns["v(x1.xcore.topn)"])[window]
    common = 0.5 * (columns["v(x1.xcore.topp)"] + columns["v(x1.xcore.topn)"])[window]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(slots, vx * 1e3)
    upper.set_ylabel("TOPP - TOPN (mV)")
    upper.grid(True)
    lower.plot(slots, vx * 1e3)
    lower.set_ylim(-10, 10)
    lower.set_ylabel("zoom (mV)")
    lower.plot(slots, (common - 0.5) * 1e3, label="common mode - 0.5 V")
    lower.legend(loc="lower right", fontsize=8)
    lower.set_xlabel("slot (20 ns)")
    lower.grid(True)
    for name, (first, last) in timing.PHASES.items():
        if name in ("ph5", "ph4"):
            upper.axvspan(first, last, alpha=0.15)
            upper.text(first, upper.get_ylim()[1] * 0.85, name, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def codes_figure(codes, vin, stf: float, lsb: float, path: Path):
    ideal = convert_bench.convert.ideal_code(vin, stf, lsb)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(range(len(codes)), codes - ideal, "o-", label="code - (519.5 + STF Vin / LSB)")
    axis.axvspan(-0.5, convert_bench.convert.STARTUP - 0.5, alpha=0.15, label="start-up")
    axis.set_xlabel("conversion after reset release")
    axis.set_ylabel("LSB")
    axis.grid(True)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    time, columns = convert_bench.read_table(run / "convert.dat")
    out.mkdir(parents=True, exist_ok=True)
    complete = int((time[-1] * 1e9 - convert_bench.COUNTED_START_NS) // convert_bench.PERIOD_NS)
    last = min(complete, convert_bench.CONVERSIONS) - 1
    if last < 0:
        raise ValueError("the waveforms hold no complete conversion")
    conversion_figure(time, columns, last, out / "conversion.png")
    print(f"conversion {last} drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
