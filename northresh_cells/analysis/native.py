"""Drain current of the native nfet_03v3_nvt against gate-source voltage at the six corners."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..primitives.dtmos import fingers_of
from ..primitives.plain_pair import NVT, check_native
from . import spice
from .fits import DEFAULT_FOLDER, ROOT
from .sweeps import GMIN, WORKERS, read_table

HEADER = "# written by python3 -m northresh_cells.analysis native"
COLUMNS = ("model", "w", "l", "fingers", "vgs", "vds", "id")
RUNS = ROOT / "build" / "analysis" / "native"

# drawn as the lvt fit grid draws its devices, two fingers from the generator's own junctions
WIDTH = 4.0
LENGTH = 0.5
FINGERS = 2

# the latch's range, with the source and body on VSS
GATE_SWEEP = (-0.25, 0.5, 0.01)
DRAIN = 0.25
POINTS = round((GATE_SWEEP[1] - GATE_SWEEP[0]) / GATE_SWEEP[2]) + 1


class NativeError(ValueError):
    pass


def fixture(folder, corner):
    return Path(folder) / f"native_{corner}.csv"


def deck(corner):
    finger = check_native(WIDTH, LENGTH, FINGERS)
    start, stop, step = GATE_SWEEP
    lines = [f"nfet_03v3_nvt {WIDTH:g}/{LENGTH:g} um at {corner.name}, drain current against VGS",
             *spice.header(corner),
             f".option gmin={GMIN:g}",
             f"vvss vss 0 {-spice.VDD / 2:g}",
             "vgate gate vss 0",
             f"vdrain drain vss {DRAIN:g}",
             "vam drain d 0"]
    lines += fingers_of(NVT, finger, LENGTH, FINGERS, "xn", "d gate vss vss")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vgate {start:g} {stop:g} {step:g}", "wrdata native.txt i(vam)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, folder):
    """[(vgs, drain current in A)] of one corner."""
    folder = Path(folder)
    spice.run(deck(corner), folder, name=f"native_{corner.name}")
    rows = [(round(vgs, 4), current) for vgs, current in read_table(folder / "native.txt", 1)]
    if len(rows) != POINTS:
        raise spice.SimulationError(f"{folder / 'native.txt'}: {len(rows)} points, expected {POINTS}")
    for vgs, current in rows:
        if not current > 0:
            raise spice.SimulationError(f"{folder / 'native.txt'}: {current:.3e} A at VGS {vgs:g} V is not a drain "
                                        "current into the drain")
    return rows


def write_fixture(path, rows):
    lines = [HEADER, ",".join(COLUMNS)]
    lines += [f"{NVT},{WIDTH:g},{LENGTH:g},{FINGERS},{vgs:g},{DRAIN:g},{current:.5g}" for vgs, current in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fixture(path):
    """{vgs: drain current in A} of one corner's fixture, every point of the sweep present once."""
    path = Path(path)
    if not path.is_file():
        raise NativeError(f"{path}: missing, remake it with python3 -m northresh_cells.analysis native")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise NativeError(f"{path}:1: expected the header line '{HEADER}'")
    if len(lines) < 2 or lines[1] != ",".join(COLUMNS):
        raise NativeError(f"{path}:2: expected the columns {','.join(COLUMNS)}")
    device = [NVT, f"{WIDTH:g}", f"{LENGTH:g}", str(FINGERS)]
    currents = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or fields[:4] != device:
            raise NativeError(f"{path}:{number}: expected a row of the {WIDTH:g}/{LENGTH:g} um {NVT} "
                              f"in {FINGERS} fingers, found '{line}'")
        try:
            vgs, vds, current = (float(text) for text in fields[4:])
        except ValueError:
            raise NativeError(f"{path}:{number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in (vgs, vds, current)) or abs(vds - DRAIN) > 1e-9:
            raise NativeError(f"{path}:{number}: cannot read '{line}' at VDS {DRAIN:g} V")
        if current <= 0:
            raise NativeError(f"{path}:{number}: drain current {current:g} A is not positive")
        key = round(vgs, 4)
        if key in currents:
            raise NativeError(f"{path}:{number}: second point at VGS {key:g} V")
        currents[key] = current
    wanted = {round(GATE_SWEEP[0] + index * GATE_SWEEP[2], 4) for index in range(POINTS)}
    if set(currents) != wanted:
        missing = sorted(wanted - set(currents))
        extra = sorted(set(currents) - wanted)
        raise NativeError(f"{path}: VGS points missing {missing[:3]} or off the sweep {extra[:3]}")
    return currents


def characterise(folder=DEFAULT_FOLDER, runs=RUNS, corners=None):
    """Run the corners, three at a time, and write one fixture a corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(corner):
        write_fixture(fixture(folder, corner.name), measure(corner, Path(runs) / corner.name))
        return corner.name

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, corners or spice.CORNERS))


def table(folder=DEFAULT_FOLDER, gates=(-0.25, 0.0, 0.25, 0.5)):
    """Lines of drain current in uA at a few gate voltages, one line a corner."""
    lines = [f"{'corner':8} " + " ".join(f"{f'VGS {gate:g} V':>12}" for gate in gates)]
    for corner in spice.CORNERS:
        currents = read_fixture(fixture(folder, corner.name))
        lines.append(f"{corner.name:8} " + " ".join(f"{currents[round(gate, 4)] * 1e6:12.4g}" for gate in gates))
    return lines


def add_command(commands):
    parser = commands.add_parser("native", help="simulate the nfet_03v3_nvt sweeps and write their fixtures")
    parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    parser.set_defaults(run=main)


def main(arguments):
    for name in characterise(arguments.folder):
        print(f"{name}: {fixture(arguments.folder, name)}")
    print("drain current (uA), VDS = 0.25 V")
    print("\n".join(table(arguments.folder)))
    return 0
