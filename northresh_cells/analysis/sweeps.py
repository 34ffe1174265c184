import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import MODELS
from ..primitives.dtmos import check_sizes, fingers_of
from . import spice
from .fits import (BODY_GATES, BODY_SWEEP, COLUMNS, DEFAULT_FOLDER, DRAIN, DRAIN_SWEEP, FINGER_WIDTHS, FINGERS, FLAVOURS,
                   GATE_SWEEP, GATES, HEADER, LENGTHS, ROOT, VTH_GATE)

WORKERS = 3
GMIN = 1e-15
RUNS = ROOT / "build" / "analysis" / "sweeps"

# output files of the control block: (file, swept source, sweep name, fixed gate voltage)
SWEEPS = [("gate.txt", "vgate", "vgs", None)]
SWEEPS += [(f"drain_{index}.txt", "vdrain", "vds", gate) for index, gate in enumerate(GATES)]
SWEEPS += [(f"body_{index}.txt", "vbody", "vsb", gate) for index, gate in enumerate(BODY_GATES)]


def devices():
    return [(flavour, finger, length) for flavour in FLAVOURS for finger in FINGER_WIDTHS for length in LENGTHS[flavour]]


def instance(index, flavour):
    return f"m.x{flavour}{index}_1.m{MODELS[flavour]}"


def deck(corner):
    lines = [f"lvt sweeps at {corner.name}, every grid size on its own drain ammeter"]
    lines += spice.header(corner)
    lines += [
        "* gmin across every junction passes 0.25 pA a finger at VDS = 0.25 V, as much as the channel of a",
        "* narrow long device near VGS = 0.05 V, so it is set far below the junction leakage",
        f".option gmin={GMIN:g}",
        "",
        "vgate gate 0 0",
        f"vdrain drain 0 {DRAIN:g}",
        "vbody body 0 0",
        "",
        "* controls are magnitudes, with vbody as VSB (positive is reverse bias)",
        "egate_p gate_p 0 gate 0 -1",
        "edrain_p drain_p 0 drain 0 -1",
        "ebody_n body_n 0 body 0 -1",
    ]
    nets = {"p": ("drain_p", "gate_p", "body"), "n": ("drain", "gate", "body_n")}
    for index, (flavour, finger, length) in enumerate(devices(), start=1):
        model = MODELS[flavour]
        check_sizes(model, finger * FINGERS, length, FINGERS)
        drain, gate, body = nets[flavour]
        lines += ["", f"* {flavour}fet {FINGERS} x {finger:g} / {length:g} um",
                  f"vam{index} {drain} d{index} 0"]
        lines += fingers_of(model, finger, length, FINGERS, f"x{flavour}{index}_", f"d{index} {gate} 0 {body}")

    ammeters = " ".join(f"i(vam{index})" for index in range(1, len(devices()) + 1))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]

    # threshold point
    lines += [f"alter vgate dc = {VTH_GATE:g}", "op"]
    for index, (flavour, _, _) in enumerate(devices(), start=1):
        lines.append(f"print @{instance(index, flavour)}[vth]")
        lines.append(f"print i(vam{index})")

    for name, source, kind, gate in SWEEPS:
        start, stop, step = {"vgs": GATE_SWEEP, "vds": DRAIN_SWEEP, "vsb": BODY_SWEEP}[kind]
        lines += [f"alter vgate dc = {0 if gate is None else gate:g}", f"alter vdrain dc = {DRAIN:g}",
                  "alter vbody dc = 0", f"dc {source} {start:g} {stop:g} {step:g}", f"wrdata {name} {ammeters}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, count):
    """Scale and ammeter columns of a wrdata file."""
    rows = []
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count + 1:
            raise spice.SimulationError(f"{path}:{number}: expected {count + 1} columns, found {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise spice.SimulationError(f"{path}: no sweep points")
    return rows


def current(flavour, value):
    # the ammeter reads current into the drain, which is negative for a pfet
    return value if flavour == "n" else -value


def measure(corner, folder):
    """Run one corner and return its fixture rows and the seconds that ngspice took."""
    folder = Path(folder)
    started = time.monotonic()
    output = spice.run(deck(corner), folder, name=f"sweep_{corner.name}")
    seconds = time.monotonic() - started
    values = spice.figures(output)
    rows = []
    grid = devices()

    for index, (flavour, finger, length) in enumerate(grid, start=1):
        vth_key = f"@{instance(index, flavour)}[vth]"
        id_key = f"i(vam{index})"
        if vth_key not in values or id_key not in values:
            raise spice.SimulationError(f"{folder}: no threshold point printed for device {index}")
        rows.append((flavour, finger, length, "vth", VTH_GATE, DRAIN, 0.0,
                     current(flavour, values[id_key]), abs(values[vth_key])))

    for name, _, kind, gate in SWEEPS:
        for point in read_table(folder / name, len(grid)):
            swept = point[0]
            bias = {"vgs": gate, "vds": DRAIN, "vsb": 0.0}
            bias[kind] = round(swept, 4)
            # the drain current is zero by construction at VDS = 0, so that point is not written
            if kind == "vds" and bias["vds"] == 0:
                continue
            for index, (flavour, finger, length) in enumerate(grid, start=1):
                value = current(flavour, point[index])
                if value <= 0:
                    raise spice.SimulationError(
                        f"{folder / name}: {flavour}fet {finger:g}/{length:g} um drew {value:.3e} A "
                        f"at VGS {bias['vgs']:g} V, VDS {bias['vds']:g} V, VSB {bias['vsb']:g} V")
                rows.append((flavour, finger, length, kind, bias["vgs"], bias["vds"], bias["vsb"], value, None))
    return rows, seconds


def write_fixture(path, rows):
    lines = [HEADER, ",".join(COLUMNS)]
    for flavour, finger, length, kind, vgs, vds, vsb, value, vth in rows:
        vth_text = "" if vth is None else f"{vth:.5g}"
        lines.append(f"{flavour},{finger:g},{length:g},{kind},{vgs:g},{vds:g},{vsb:g},{value:.5g},{vth_text}")
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(folder=DEFAULT_FOLDER, runs=RUNS):
    """Run the six corners, three at a time, and write one fixture a corner; seconds per corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(corner):
        rows, seconds = measure(corner, Path(runs) / corner.name)
        write_fixture(folder / f"sweep_{corner.name}.csv", rows)
        return corner.name, seconds

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, spice.CORNERS))


def add_command(commands):
    parser = commands.add_parser("sweep", help="simulate the lvt sweeps and write the fit fixtures")
    parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    parser.set_defaults(run=main)


def main(arguments):
    for name, seconds in sweep(arguments.folder).items():
        print(f"{name}: {seconds:.1f} s, {arguments.folder / f'sweep_{name}.csv'}")
    return 0
