"""Device capacitances per um of width, read from one ngspice operating point of each grid length."""

import math
from pathlib import Path

from ..kit import MODELS
from ..primitives.dtmos import fingers_of
from . import fits, spice

TERMINALS = "gdsb"
FINGER = 5.0
FINGERS = 2
GATE = 0.15
DRAIN = 0.25
CORNER = "tt_cold"
HEADER = "# written by python3 -m northresh_cells.analysis capacitance"
COLUMNS = ("flavour", "length", "name", "farad_per_um")

# ngspice's own names: cXY is dQX/dVY of the intrinsic device, capbd and capbs the junctions
MATRIX = [f"c{row}{column}" for row in TERMINALS for column in TERMINALS]
JUNCTIONS = ["capbd", "capbs"]
NAMES = MATRIX + JUNCTIONS


class CapacitanceError(ValueError):
    pass


def lengths_of(flavour):
    return fits.LENGTHS[flavour] if isinstance(fits.LENGTHS, dict) else fits.LENGTHS


def _instance(flavour, length):
    return f"x{flavour}{str(length).replace('.', 'p')}"


def deck():
    """Pfets as DTMOS devices and nfets with the body at the source, as the op-amp uses them."""
    lines = ["device capacitances at the op-amp's bias", *spice.header(spice.BY_NAME[CORNER]),
             "vvdd vdd 0 0.25", "vvss vss 0 -0.25",
             f"vpg pg 0 {0.25 - GATE:g}", f"vpd pd 0 {0.25 - DRAIN:g}",
             f"vng ng 0 {-0.25 + GATE:g}", f"vnd nd 0 {-0.25 + DRAIN:g}"]
    probes = []
    for flavour in ("p", "n"):
        for length in lengths_of(flavour):
            name = _instance(flavour, length)
            nets = "pd pg vdd pg" if flavour == "p" else "nd ng vss vss"
            lines += fingers_of(MODELS[flavour], FINGER, length, FINGERS, f"{name}_", nets)
            device = f"m.{name}_1.m{MODELS[flavour]}"
            probes += [f"print @{device}[{quantity}]" for quantity in NAMES]
    lines += [".control", "op", *probes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder):
    """{(flavour, length): {name: farad per um}} from one run; the first finger stands for both."""
    output = spice.run(deck(), Path(folder) / "capacitance")
    values = spice.figures(output)
    table = {}
    for flavour in ("p", "n"):
        for length in lengths_of(flavour):
            device = f"@m.{_instance(flavour, length)}_1.m{MODELS[flavour]}"
            row = {}
            for quantity in NAMES:
                key = f"{device}[{quantity}]"
                if key not in values:
                    raise CapacitanceError(f"ngspice printed no {key}")
                row[quantity] = values[key] / FINGER
            table[(flavour, length)] = row
    return table


def write(table, path):
    lines = [HEADER, ",".join(COLUMNS)]
    for (flavour, length), row in sorted(table.items()):
        lines += [f"{flavour},{length:g},{name},{row[name]:.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def load(path=None):
    path = Path(path or fits.DEFAULT_FOLDER / "capacitance.csv")
    if not path.is_file():
        raise CapacitanceError(f"{path}: missing, remake it with python3 -m northresh_cells.analysis capacitance")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != HEADER or lines[1] != ",".join(COLUMNS):
        raise CapacitanceError(f"{path}:1: expected the header '{HEADER}' and the columns {','.join(COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            flavour, length, name, value = fields[0], float(fields[1]), fields[2], float(fields[3])
        except (ValueError, IndexError):
            raise CapacitanceError(f"{path}:{number}: cannot read '{line}'") from None
        if flavour not in MODELS or name not in NAMES or len(fields) != 4 or not math.isfinite(value):
            raise CapacitanceError(f"{path}:{number}: cannot read '{line}'")
        table.setdefault((flavour, length), {})[name] = value
    for flavour in MODELS:
        for length in lengths_of(flavour):
            row = table.get((flavour, length), {})
            missing = [name for name in NAMES if name not in row]
            if missing:
                raise CapacitanceError(f"{path}: {flavour}fet L = {length:g} um lacks {', '.join(missing)}")
    return Capacitances(table)


class Capacitances:
    def __init__(self, table):
        self.table = table

    def matrix(self, flavour, length, width):
        """{(row, column): farad} of the intrinsic device with the junctions added between body and drain or source."""
        row = self.table.get((flavour, length))
        if row is None:
            raise CapacitanceError(f"no capacitances for a {flavour}fet of L = {length:g} um")
        matrix = {(a, b): row[f"c{a}{b}"] * width for a in TERMINALS for b in TERMINALS}
        for junction, other in (("capbd", "d"), ("capbs", "s")):
            value = row[junction] * width
            matrix[("b", "b")] += value
            matrix[(other, other)] += value
            matrix[("b", other)] -= value
            matrix[(other, "b")] -= value
        return matrix


def add_command(commands):
    parser = commands.add_parser("capacitance", help="remake the device capacitance fixture")
    parser.add_argument("--folder", type=Path, default=fits.DEFAULT_FOLDER)
    parser.set_defaults(run=main)


def main(arguments):
    table = measure(Path("build/analysis"))
    path = Path(arguments.folder) / "capacitance.csv"
    write(table, path)
    print(f"wrote {path}")
    return 0
