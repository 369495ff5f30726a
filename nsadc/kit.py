"""Corner headers of the kit for decks run outside signoff."""
import os
from pathlib import Path

CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 105},
}


def models_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def header(corner: str) -> str:
    """Model and temperature lines of one corner."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    values = CORNERS[corner]
    models = models_dir()
    return (
        f".lib {models}/cornerMOSlv.lib {values['mos']}\n"
        f".lib {models}/cornerRES.lib {values['res']}\n"
        f".lib {models}/cornerCAP.lib {values['cap']}\n"
        f".temp {values['temp']}\n"
        f".param vdd={values['vdd']}\n"
    )


def spiceinit() -> str:
    return (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
