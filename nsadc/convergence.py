"""Convergence runs of the precision benches at typical, and their table.

Usage:
  python3 -m nsadc.convergence run BENCH SETTING    one signoff sim, figures into build/convergence
  python3 -m nsadc.convergence table OUT.rst        the table from the stored runs
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "convergence"
CONFIG = "signoff/nsadc.toml"
CORNER = "typ"

# bench: (setting: environment), the first setting being the bench's own
SETTINGS = {
    "coefficients": {"own": {}, "half": {"NSADC_TOLERANCE_SCALE": "0.5"}},
    "fida": {"own": {}, "half": {"NSADC_TOLERANCE_SCALE": "0.5"}},
    "transfer": {"own": {}, "half": {"NSADC_TOLERANCE_SCALE": "0.5"}, "tight": {"NSADC_TOLERANCE_SCALE": "0.3"}},
    "model": {"own": {}, "half": {"NSADC_TOLERANCE_SCALE": "0.5"}},
    # the trim search keeps its own options, which its benches' pairs hold, so the codes
    # compare the converter's options alone
    "convert": {"own": {}, "reference": {"NSADC_CONVERT_OPTIONS": "reference"}},
}

# figure: (allowed move, what the allowance is)
ALLOWED = {
    "gain": (0.15, "a tenth of the 1.5 half-width of fida_gain"),
    "gain_nominal_code": (0.4, "a tenth of the 4.0 half-width of fida_gain_one_code"),
    "g_beta1": (0.0097, "a tenth of 5 % of 1.949"),
    "g_beta2_gamma": (0.005, "a tenth of 5 % of 1"),
    "stf": (0.00045, "relative: a tenth of 2 LSB in 443 LSB at 0.85 FS (model_agreement)"),
    "k": (0.00045, "relative: as STF"),
    "lsb_mv": (0.00045, "relative: as STF"),
    "cubic_uv": (15.0, "the 15 uV that the distortion budget allows"),
    "ph5_offset_mv": (0.05, "a tenth of the 0.5 mV of ph5_offset"),
    "residue_max_lsb": (0.1, "a tenth of the 1 LSB of convert_corners"),
    "track_error_lsb": (0.1, "a tenth of the 1 LSB of convert_typical"),
    "loop_error_lsb": (0.02, "a tenth of the 0.2 LSB of loop_equation"),
    "reset_clear_mv": (0.1, "a tenth of the 1 mV to which reset must clear the FIR and top plates"),
    "power_uw": (16.0, "a tenth of the 160 uW of power"),
    "sndr_osr8_db": (7.2, "a tenth of the 72 dB of sndr_osr8"),
    "sndr_osr16_db": (7.8, "a tenth of the 78 dB of sndr_osr16"),
}
RELATIVE = {"stf", "k", "lsb_mv"}
SERIES = {"codes": 0, "residues_lsb": 0.1}   # series figure: largest move allowed per conversion

LINE = re.compile(r"^\s*(\w+)\s+(\w+):\s+(.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,\s|$)")


def parse(output: str, bench: str, corner: str = CORNER) -> dict:
    """Figures of BENCH at CORNER from the summary line of signoff sim's output."""
    figures = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            for name, value in PAIR.findall(match.group(3)):
                try:
                    figures[name] = float(value)
                except ValueError:
                    continue
    if not figures:
        raise ValueError(f"signoff printed no figures of {bench} at {corner}")
    return figures


def series(log: str) -> dict:
    found = {}
    for name in SERIES:
        match = re.search(rf"^{name} = (.*)$", log, re.M)
        if match:
            found[name] = [float(value) for value in match.group(1).split()]
    return found


def run(bench: str, setting: str) -> dict:
    if bench not in SETTINGS or setting not in SETTINGS[bench]:
        raise KeyError(f"no convergence setting {bench}/{setting}")
    environment = dict(os.environ, **SETTINGS[bench][setting])
    # signoff sim exits 1 when a row is missed; the run counts as long as the bench printed
    out = STORE / "runs" / f"{bench}-{setting}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
                           "--out", str(out)], cwd=ROOT, env=environment, capture_output=True, text=True)
    try:
        figures = parse(done.stdout, bench)
    except ValueError as error:
        raise RuntimeError(f"signoff sim {bench} exited {done.returncode}:\n{done.stdout[-2000:]}") from error
    log = out / "spec" / bench / CORNER / "command.log"
    record = {"figures": figures, "series": series(log.read_text()) if log.is_file() else {}}
    (STORE / f"{bench}-{setting}.json").write_text(json.dumps(record, indent=1))
    return record


def moves(own: dict, other: dict) -> list:
    """(figure, own value, other value, move, allowed, within) for every judged figure."""
    rows = []
    for name, (allowed, _) in ALLOWED.items():
        if name in own["figures"] and name in other["figures"]:
            a, b = own["figures"][name], other["figures"][name]
            move = abs(b - a) / abs(a) if name in RELATIVE else abs(b - a)
            rows.append((name, a, b, move, allowed, move < allowed))
    for name, allowed in SERIES.items():
        if name in own["series"] and name in other["series"]:
            a, b = own["series"][name], other["series"][name]
            if len(a) != len(b):
                rows.append((name, len(a), len(b), float("inf"), allowed, False))
                continue
            move = max(abs(x - y) for x, y in zip(a, b))
            rows.append((name, "series", "series", move, allowed, move <= allowed))
    return rows


def table(out: Path) -> None:
    lines = ["Convergence of the precision benches", "=" * 36, "",
             "This file is generated by ``python3 -m nsadc.convergence table`` from the stored runs of",
             "``python3 -m nsadc.convergence run BENCH SETTING``, which ``make convergence`` calls for",
             "each pair (signoff sim at typical, one run per setting). Each bench runs at its own",
             "options and again with reltol and vntol scaled down. A figure passes when it moves by less",
             "than a tenth of its limit, and a series when no conversion moves by more than its",
             "allowance. A bench or setting with no stored run is named as not run.", ""]
    for bench, settings in SETTINGS.items():
        names = list(settings)
        path = STORE / f"{bench}-{names[0]}.json"
        lines += [bench, "-" * len(bench), ""]
        if not path.is_file():
            lines += ["Not run.", ""]
            continue
        own = json.loads(path.read_text())
        dates = sorted({time.strftime("%Y-%m-%d", time.gmtime(stored.stat().st_mtime))
                        for stored in STORE.glob(f"{bench}-*.json")})
        lines += [f"Stored runs of {', '.join(dates)}.", ""]
        for setting in names[1:]:
            other_path = STORE / f"{bench}-{setting}.json"
            if not other_path.is_file():
                lines += [f"Setting {setting}: not run.", ""]
                continue
            other = json.loads(other_path.read_text())
            lines += [f"Own options against setting ``{setting}`` ({settings[setting]}).", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - Figure", "     - Own", f"     - {setting}", "     - Move", "     - Allowed",
                      "     - Within"]
            for name, a, b, move, allowed, within in moves(own, other):
                lines += [f"   * - {name}", f"     - {a:.6g}" if isinstance(a, float) else f"     - {a}",
                          f"     - {b:.6g}" if isinstance(b, float) else f"     - {b}",
                          f"     - {move:.3g}", f"     - {allowed:g}", f"     - {'yes' if within else 'no'}"]
            lines.append("")
    out.write_text("\n".join(lines) + "\n")


def main(argv) -> int:
    if len(argv) == 3 and argv[0] == "run":
        run(argv[1], argv[2])
        return 0
    if len(argv) == 2 and argv[0] == "table":
        table(Path(argv[1]))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
