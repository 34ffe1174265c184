"""Process facts for the SKY130 kit as it lies under PDK_ROOT."""

import os
from pathlib import Path

KITS = ("sky130",)

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
MODELS = {"p": PFET, "n": NFET}

# smallest sizes the project allows, in um
LIMITS = {
    PFET: {"w": 0.42, "l": 0.35},
    NFET: {"w": 0.42, "l": 0.15},
}

GRID = 0.005


class KitError(ValueError):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this library is drawn for {', '.join(KITS)} only")
    return name


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return root


def magicrc():
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def spice_library():
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def snap(value):
    return round(round(value / GRID) * GRID, 3)
