"""Forward-biased source-body junctions of the DTMOS devices."""

import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ..kit import MODELS
from ..primitives.dtmos import check_sizes, fingers_of
from ..sizes import SizeError
from . import spice

# source-body forward bias of the simulated points, in V; the drain sits at mid-rail
BIASES = (0.25, 0.5)
WORKERS = 3
SIZING = Path("cells/ulv_opamp/sizing.toml")
FOLDER = Path("build/analysis/junction")
NAME = re.compile(r"^[A-Za-z0-9_.-]+$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
MARKER = "showmod of "


class JunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    w: float
    finger: float
    length: float
    # False leaves as, ad, ps and pd at the kit's zero defaults (the fault of design review R6)
    areas: bool = True


class Row(NamedTuple):
    device: str
    corner: str
    bias: float
    body: float
    drain: float

    @property
    def ratio(self):
        return self.body / self.drain


class Worst(NamedTuple):
    device: str
    corner: str
    bias: float
    forward_bias: float
    body: float
    drain: float

    @property
    def ratio(self):
        return self.body / self.drain


@dataclass(frozen=True)
class Sizing:
    path: Path
    devices: list
    forward_bias: dict


def fingers(device):
    """Finger count and snapped finger width of a device, checked against the kit's limits."""
    if device.flavour not in MODELS:
        raise JunctionError(f"device {device.name}: flavour '{device.flavour}' is neither p nor n")
    if not NAME.match(device.name):
        raise JunctionError(f"device name '{device.name}' must be letters, digits, '_', '.' or '-'")
    if not (device.finger > 0 and device.w > 0 and device.length > 0):
        raise JunctionError(f"device {device.name}: w, finger and length must be positive")
    count = device.w / device.finger
    if abs(count - round(count)) < 1e-6:
        count = round(count)
    finger = check_sizes(MODELS[device.flavour], device.w, device.length, count)
    return count, finger


def instance(index, device):
    """The model instance inside a device's first finger, as showmod and @ vectors name it."""
    return f"m.xd{index}_1.m{MODELS[device.flavour]}"


def _device_lines(index, device):
    count, finger = fingers(device)
    gate, source = ("pgate", "vdd") if device.flavour == "p" else ("ngate", "vss")
    lines = [
        f"* {device.name}: {count} fingers of {finger:g} um, L = {device.length:g} um",
        f"vbody{index} {gate} body{index} 0",
        f"vdrain{index} mid drain{index} 0",
    ]
    written = fingers_of(MODELS[device.flavour], finger, device.length, count, f"xd{index}_",
                         f"drain{index} {gate} {source} body{index}")
    if not device.areas:
        written = [line.split(" as=")[0] for line in written]
    return lines + written


def deck(devices, corners):
    """One deck for corners that share a process; the temperature is switched between them."""
    if len({corner.process for corner in corners}) != 1:
        raise JunctionError("one deck holds the corners of one process only")
    lines = [
        f"junction currents of {' '.join(device.name for device in devices)} at "
        f"{' '.join(corner.name for corner in corners)}",
        *spice.header(corners[0]),
        f"vvdd vdd 0 {spice.VDD / 2:g}",
        f"vvss vss 0 {-spice.VDD / 2:g}",
        "vmid mid 0 0",
        f"vforward forward 0 {BIASES[0]:g}",
        # gates and bodies sit the forward bias below VDD for a pfet and above VSS for an nfet
        "epgate pgate vdd forward 0 -1",
        "engate ngate vss forward 0 1",
    ]
    for index, device in enumerate(devices, start=1):
        lines.append("")
        lines += _device_lines(index, device)

    lines += ["", ".control"]
    for step, corner in enumerate(corners):
        lines.append(f"option temp={corner.temp:g}")
        for point, bias in enumerate(BIASES):
            lines += [f"alter vforward dc={bias:g}", "op", "let forward = v(forward)",
                      f"echo \"forward_{step}_{point} = $&forward\""]
            for index, _ in enumerate(devices, start=1):
                lines += [f"let current = i(vbody{index})",
                          f"echo \"body_{index}_{step}_{point} = $&current\"",
                          f"let current = i(vdrain{index})",
                          f"echo \"drain_{index}_{step}_{point} = $&current\""]
    for index, device in enumerate(devices, start=1):
        lines += [f"echo \"{MARKER}{device.name}\"", f"showmod {instance(index, device)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(devices, corners, folder):
    output = spice.run(deck(devices, corners), folder, name="junction")

    # every analysis must have run at the temperature asked for
    wanted = [corner.temp for corner in corners for _ in BIASES]
    found = [float(text) for text in TEMPERATURE.findall(output)]
    if len(found) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
        raise spice.SimulationError(f"{folder}: analyses ran at {found} C, not at {wanted} C")

    values = spice.figures(output)
    results = {}
    for step, corner in enumerate(corners):
        for point, bias in enumerate(BIASES):
            forward = values.get(f"forward_{step}_{point}")
            if forward is None or abs(forward - bias) > 1e-6:
                raise spice.SimulationError(f"{folder}: forward bias {forward} V where {bias} V was set")
            for index, device in enumerate(devices, start=1):
                names = (f"body_{index}_{step}_{point}", f"drain_{index}_{step}_{point}")
                missing = [name for name in names if name not in values]
                if missing:
                    raise spice.SimulationError(f"{folder}: ngspice printed no {', '.join(missing)}")
                # the currents are read into the body and drain, so a pfet's forward current is negative
                sign = -1 if device.flavour == "p" else 1
                results[device.name, corner.name, bias] = (sign * values[names[0]], sign * values[names[1]])
    return results


def junction_currents(devices, corners, folder):
    """Body and drain current of every DTMOS device at every corner and forward bias.

    Corners that share a process run in one ngspice process, because only the temperature differs."""
    devices, corners = list(devices), list(corners)
    if not devices or not corners:
        raise JunctionError("no devices or no corners to simulate")
    for names, what in (([device.name for device in devices], "device"), ([corner.name for corner in corners], "corner")):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise JunctionError(f"{what} listed twice: {', '.join(repeated)}")
    for device in devices:
        fingers(device)

    groups = {}
    for corner in corners:
        groups.setdefault(corner.process, []).append(corner)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(_run, devices, group, folder / process) for process, group in groups.items()]
        results = {}
        for future in futures:
            results.update(future.result())

    return [Row(device.name, corner.name, bias, *results[device.name, corner.name, bias])
            for device in devices for corner in corners for bias in BIASES]


def model_parameters(folder, process):
    """showmod parameters of each device's first finger, from the run of one process."""
    path = Path(folder) / process / "junction.log"
    cards = {}
    card = None
    for line in path.read_text().splitlines():
        if line.startswith(MARKER):
            card = cards.setdefault(line[len(MARKER):].strip(), {})
            continue
        fields = line.split()
        if card is None or len(fields) != 2:
            continue
        try:
            card[fields[0]] = float(fields[1])
        except ValueError:
            card[fields[0]] = fields[1]
    if not cards:
        raise spice.SimulationError(f"{path} holds no showmod output")
    return cards


def worst(rows, forward_bias):
    """The device with the largest forward bias in use, at the corner of its largest body over drain current."""
    rows = list(rows)
    if not rows:
        raise JunctionError("no junction currents to judge")
    simulated = {row.device for row in rows}
    unknown = sorted(set(forward_bias) - simulated)
    unbiased = sorted(simulated - set(forward_bias))
    if unknown or unbiased:
        raise JunctionError(f"devices without currents: {unknown}; devices without a forward bias: {unbiased}")

    largest = max(forward_bias.values())
    candidates = []
    for name in forward_bias:
        if forward_bias[name] != largest:
            continue
        # take the simulated bias at or above the one in use rather than interpolate, so the
        # junction current is overstated, never understated
        biases = sorted({row.bias for row in rows if row.device == name})
        above = [bias for bias in biases if bias >= largest - 1e-9]
        if not above:
            raise JunctionError(f"{name} sees {largest:g} V, above the largest simulated bias {biases[-1]:g} V")
        for row in rows:
            if row.device == name and row.bias == above[0]:
                if not row.drain > 0:
                    raise JunctionError(f"{name} at {row.corner}: drain current {row.drain:g} A leaves no ratio")
                candidates.append(row)

    found = max(candidates, key=lambda row: row.ratio)
    return Worst(found.device, found.corner, found.bias, largest, found.body, found.drain)


def _value(path, index, table, key, kinds, what):
    label = f"{path}: device {index}"
    if "name" in table and isinstance(table["name"], str):
        label = f"{path}: device {table['name']}"
    if key not in table:
        raise JunctionError(f"{label}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) != (bool in kinds) or not isinstance(value, kinds):
        raise JunctionError(f"{label}: key '{key}' = {value!r} is not {what}")
    return value


def load_sizing(path):
    """The DTMOS devices of the op-amp and their largest forward bias in use, from the sizing table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise JunctionError(f"{path}: no such sizing file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise JunctionError(f"{path}: cannot read the TOML ({error})") from None
    tables = data.get("device")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise JunctionError(f"{path}: key 'device' must be a list of [[device]] tables")

    devices, forward_bias, names = [], {}, set()
    for index, table in enumerate(tables, start=1):
        name = _value(path, index, table, "name", (str,), "a name")
        if not NAME.match(name):
            raise JunctionError(f"{path}: key 'name' = {name!r} must be letters, digits, '_', '.' or '-'")
        if name in names:
            raise JunctionError(f"{path}: key 'name' = {name!r} is given twice")
        names.add(name)
        flavour = _value(path, index, table, "flavour", (str,), "p or n")
        if flavour not in MODELS:
            raise JunctionError(f"{path}: device {name}: key 'flavour' = {flavour!r} is not p or n")
        if not _value(path, index, table, "dtmos", (bool,), "true or false"):
            continue

        sizes = {}
        for key in ("w", "finger", "length", "forward_bias_v"):
            value = _value(path, index, table, key, (int, float), "a number")
            if not math.isfinite(value) or value < 0 or (value == 0 and key != "forward_bias_v"):
                raise JunctionError(f"{path}: device {name}: key '{key}' = {value!r} is out of range")
            sizes[key] = float(value)
        device = Device(name, flavour, sizes["w"], sizes["finger"], sizes["length"])
        try:
            fingers(device)
        except SizeError as error:
            raise JunctionError(f"{path}: device {name}: keys 'w', 'finger' and 'length': {error}") from None
        devices.append(device)
        forward_bias[name] = sizes["forward_bias_v"]

    if not devices:
        raise JunctionError(f"{path}: no device has key 'dtmos' = true")
    return Sizing(path, devices, forward_bias)


def table(rows):
    """Lines of the junction table, one a device and corner."""
    heading = ["device", "corner"]
    for bias in BIASES:
        heading += [f"body {bias:g} V (A)", f"drain {bias:g} V (A)", f"ratio {bias:g} V"]
    lines = [heading]
    by_point = {(row.device, row.corner, row.bias): row for row in rows}
    for device, corner in dict.fromkeys((row.device, row.corner) for row in rows):
        line = [device, corner]
        for bias in BIASES:
            row = by_point[device, corner, bias]
            line += [f"{row.body:.2e}", f"{row.drain:.2e}", f"{row.ratio:.2e}"]
        lines.append(line)
    widths = [max(len(line[column]) for line in lines) for column in range(len(heading))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def describe(found):
    return (f"worst: {found.device} at {found.corner}, body over drain current {found.ratio:.2e} "
            f"({found.body:.2e} A over {found.drain:.2e} A) at {found.bias:g} V, "
            f"for {found.forward_bias:g} V of forward bias in use")


def add_arguments(parser):
    parser.add_argument("--sizing", type=Path, default=SIZING,
                        help=f"device table written by the sizing script (default {SIZING})")
    parser.add_argument("--folder", type=Path, default=FOLDER,
                        help=f"run folders, one a process corner (default {FOLDER})")


def main(arguments):
    try:
        sizing = load_sizing(arguments.sizing)
        rows = junction_currents(sizing.devices, spice.CORNERS, arguments.folder)
        found = worst(rows, sizing.forward_bias)
    except (ValueError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    print(describe(found))
    return 0


def add_command(commands):
    parser = commands.add_parser("junction", help="forward-bias junction check of the op-amp's DTMOS devices")
    add_arguments(parser)
    parser.set_defaults(run=main)
