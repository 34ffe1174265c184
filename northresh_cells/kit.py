"""Process facts for the SKY130 kit."""

KITS = ("sky130",)

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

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


def snap(value):
    return round(round(value / GRID) * GRID, 3)
