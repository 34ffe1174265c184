"""Offset budget of ulv_opamp on its schematic netlist, against signoff's Monte Carlo."""

import csv
import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import MODELS, pdk_root
from . import opamp, poles, sizing, spice
from .opamp import AnalysisError

NETLIST = poles.NETLIST
LIMITS = Path("signoff/opamp.limits.toml")
CONFIG = Path("signoff/opamp.toml")
FOLDER = Path("build/offset_budget")
WORKERS = 2

SHIFT = 1e-3
COPIES = 100
SEED = 1
SAMPLES = 30
TOLERANCE = 0.25
LOAD = 10e-12
SERVO_GAIN = 1e4

GROUPS = {
    "M4/M5": ("M4", "M5"),
    "M6/M7": ("M6", "M7"),
    "M9/M8": ("M9", "M8"),
    "M2/M3": ("M2", "M3"),
    "M1/M12/M13": ("M1", "M12", "M13"),
    "M10": ("M10",),
    "M14/M11": ("M14", "M11"),
}
DEVICES = [name for names in GROUPS.values() for name in names]

KIT_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
# parameter file and rescap file of each res and cap setting
RESCAP = {None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
SWITCHES = ("MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str | None = None
    cap: str | None = None


@dataclass(frozen=True)
class Finger:
    device: str
    cell: str
    nets: tuple
    parameters: str


@dataclass
class Sensitivity:
    corner: str
    shift: float
    nominal: float
    plus: dict
    minus: dict
    currents: dict
    voltages: dict

    def slope(self, name):
        """Change of the input-referred offset per volt of threshold shift on one device."""
        return (self.plus[name] - self.minus[name]) / (2 * self.shift)


@dataclass
class Budget:
    corner: str
    slopes: dict
    sigmas: dict

    def contributions(self):
        return {name: abs(self.slopes[name]) * self.sigmas[name] for name in DEVICES}

    def predicted(self):
        return math.sqrt(sum(value ** 2 for value in self.contributions().values()))

    def shares(self):
        parts = self.contributions()
        total = sum(value ** 2 for value in parts.values())
        if total <= 0:
            raise AnalysisError(f"{self.corner}: every device contributes nothing to the offset")
        return {group: sum(parts[name] ** 2 for name in names) / total for group, names in GROUPS.items()}


# corners and kit

def load_corners(path=LIMITS):
    """{name: Corner} of the specification's corners."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["corner"]
        corners = {row["name"]: Corner(row["name"], row["process"], float(row["temp"]), float(row["vdd"]),
                                       row.get("res"), row.get("cap")) for row in rows}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"cannot read the corners of {path}: {error!r}") from None
    if not corners:
        raise AnalysisError(f"{path} holds no corner")
    return corners


def switches(mismatch):
    return [f".param MC_MM_SWITCH={1 if mismatch else 0}", *(f".param {switch}" for switch in SWITCHES)]


def header(corner, mismatch):
    """Model lines of one corner as signoff writes them, with the kit's mismatch on or off."""
    if corner.res != corner.cap or corner.res not in RESCAP:
        raise AnalysisError(f"{corner.name}: res {corner.res} and cap {corner.cap} must both be low, high or unset")
    parameters, rescap = RESCAP[corner.res]
    kit = pdk_root() / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice",
             *(f"continuous/models_{part}.spice" for part in KIT_FILES),
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise AnalysisError(f"the kit under {kit} lacks {', '.join(missing)}")
    return [*switches(mismatch), *(f".include {kit / name}" for name in files), f".temp {corner.temp:g}"]


# the schematic netlist, flattened

def fingers(text, design):
    """Kit devices of the op-amp, each transistor finger named by the sized device it belongs to.

    Dummies, whose drain, gate and source share one net, and the Miller units have no device name."""
    poles.check_netlist(text, design)
    flavours = {model: flavour for flavour, model in MODELS.items()}
    by_nets = {(device.flavour, device.drain, device.gate, device.source, device.body): device
               for device in design.devices}
    found = []
    for cell, nets, parameters in poles.kit_instances(text):
        text_parameters = " ".join(f"{key}={value}" for key, value in parameters.items())
        name = ""
        if cell in flavours and not nets[0] == nets[1] == nets[2]:
            device = by_nets.get((flavours[cell], *nets))
            if device is None:
                raise AnalysisError(f"a {cell} finger on {' '.join(nets)} belongs to no sized device")
            if float(parameters["w"]) != device.finger or float(parameters["l"]) != device.length:
                raise AnalysisError(f"a finger of {device.name} is {parameters['w']}/{parameters['l']} um, "
                                    f"sized {device.finger:g}/{device.length:g} um")
            name = device.name
        found.append(Finger(name, cell, tuple(nets), text_parameters))
    for device in design.devices:
        count = sum(1 for finger in found if finger.device == device.name)
        if count != device.fingers:
            raise AnalysisError(f"{device.name} has {count} fingers in the netlist and {device.fingers} sized")
    missing = sorted(set(DEVICES) - {device.name for device in design.devices})
    if missing:
        raise AnalysisError(f"the sizing lacks {', '.join(missing)}")
    return found


def probe(name, number, flavour):
    return f"@m.x{name.lower()}_{number}.m{MODELS[flavour]}[id]"


def polarity(flavour):
    """Gate move, per volt of shift, that raises the magnitude of a device's threshold."""
    return -1 if flavour == "n" else 1


# sensitivity

def sensitivity_deck(parts, design, corner, shift=SHIFT):
    """The buffer at analog ground with a zero source in series with the gate of every device, each then set to
    +shift and -shift in turn; the body stays on its own net."""
    flavours = {device.name: device.flavour for device in design.devices}
    lines = [f"ulv_opamp offset sensitivity at {corner.name}", *header(corner, mismatch=False),
             f"vvdd vdd 0 {corner.vdd / 2:g}", f"vvss vss 0 {-corner.vdd / 2:g}", f"ibias ibias vss {design.ibias:.4g}",
             "vinp inp 0 0", "vfollow inn out 0", f"cload out 0 {LOAD:g}"]
    lines += [f"vshift_{device.name.lower()} g_{device.name.lower()} {device.gate} dc 0" for device in design.devices]

    counts, probes = {}, []
    for finger in parts:
        key = finger.device or "other"
        counts[key] = counts.get(key, 0) + 1
        if finger.device:
            drain, _, source, body = finger.nets
            nets = f"{drain} g_{finger.device.lower()} {source} {body}"
            probes.append(f"print {probe(finger.device, counts[key], flavours[finger.device])}")
        else:
            nets = " ".join(finger.nets)
        lines.append(f"x{key.lower()}_{counts[key]} {nets} {finger.cell} {finger.parameters}")

    nets = sorted({net for device in design.devices for net in (device.drain, device.gate, device.source, device.body)})
    lines += [".control", "set numdgt=12", "op", "let vos_nominal = v(out) - v(inp)", "print vos_nominal",
              *(f"print v({net})" for net in nets), *probes]
    for device in design.devices:
        name = device.name.lower()
        for label, sign in (("plus", 1), ("minus", -1)):
            lines += [f"alter vshift_{name} dc = {sign * polarity(device.flavour) * shift:.6g}", "op",
                      f"let vos_{name}_{label} = v(out) - v(inp)", f"print vos_{name}_{label}"]
        lines.append(f"alter vshift_{name} dc = 0")
    lines += [".endc", *switches(mismatch=False), ".end"]
    return "\n".join(lines) + "\n"


def read_figures(output, names):
    """{name: value} of the 'name = number' lines that ngspice printed; each name exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        name, equals, text = line.strip().partition(" = ")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue
        words = text.split()
        try:
            value = float(words[0]) if len(words) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AnalysisError(f"cannot read the ngspice line '{line.strip()}'")
        if name in found:
            raise AnalysisError(f"ngspice printed {name} twice")
        found[name] = value
    missing = sorted(wanted - found.keys())
    if missing:
        raise AnalysisError(f"ngspice printed no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def read_sensitivity(output, design, corner, shift=SHIFT):
    nets = sorted({net for device in design.devices for net in (device.drain, device.gate, device.source, device.body)})
    probes = {device.name: [probe(device.name, number, device.flavour) for number in range(1, device.fingers + 1)]
              for device in design.devices}
    names = (["vos_nominal"] + [f"v({net})" for net in nets] + [name for group in probes.values() for name in group]
             + [f"vos_{device.name.lower()}_{label}" for device in design.devices for label in ("plus", "minus")])
    values = read_figures(output, names)
    return Sensitivity(
        corner, shift, values["vos_nominal"],
        {device.name: values[f"vos_{device.name.lower()}_plus"] for device in design.devices},
        {device.name: values[f"vos_{device.name.lower()}_minus"] for device in design.devices},
        {name: abs(sum(values[key.lower()] for key in group)) for name, group in probes.items()},
        {net: values[f"v({net})"] for net in nets})


# device sigma

def sigma_deck(parts, devices, corner, sensitivity, copies=COPIES, seed=SEED):
    """copies of each of devices as sized, with mismatch on, each at its operating point in the op-amp.

    Source, body and drain are held at their operating voltages and the drain current is forced, while a
    high-gain source sets the gate, so the spread of the gate voltage is the spread of the gate-only shift
    that the sensitivity run applies. Copies wired as diodes would not do, because the input pair's gate
    sits above its source at the hot corners and a diode at its current would have a few mV across it."""
    lines = [f"ulv_opamp device mismatch at {corner.name}", *header(corner, mismatch=True),
             f".option seed={seed}", ".option klu"]
    probes = []
    for device in devices:
        name = device.name.lower()
        voltages = sensitivity.voltages
        own = [finger for finger in parts if finger.device == device.name]
        lines += [f"vsource_{name} s_{name} 0 {voltages[device.source]:.9g}",
                  f"vbody_{name} b_{name} 0 {voltages[device.body]:.9g}",
                  f"vdrain_{name} dref_{name} 0 {voltages[device.drain]:.9g}",
                  f"vgate_{name} gref_{name} 0 {voltages[device.gate]:.9g}"]
        for copy in range(1, copies + 1):
            drain, gate = f"d_{name}_{copy}", f"g_{name}_{copy}"
            ends = f"0 {drain}" if device.flavour == "n" else f"{drain} 0"
            lines += [f"i_{name}_{copy} {ends} {sensitivity.currents[device.name]:.9g}",
                      f"e_{name}_{copy} {gate} gref_{name} {drain} dref_{name} {SERVO_GAIN:g}"]
            lines += [f"x{name}_{copy}_{number} {drain} {gate} s_{name} b_{name} {finger.cell} {finger.parameters}"
                      for number, finger in enumerate(own, start=1)]
            probes.append(f"print v({gate})")
    lines += [".control", "set numdgt=12", "op", *probes, ".endc", *switches(mismatch=True), ".end"]
    return "\n".join(lines) + "\n"


def read_sigmas(output, devices, copies=COPIES):
    """{device: sigma of the gate voltage over its copies}."""
    names = {device.name: [f"v(g_{device.name.lower()}_{copy})" for copy in range(1, copies + 1)]
             for device in devices}
    values = read_figures(output, [name for group in names.values() for name in group])
    sigmas = {}
    for device, group in names.items():
        sigma = float(np.std([values[name] for name in group], ddof=1))
        if not sigma > 0:
            raise AnalysisError(f"the {copies} copies of {device} share one gate voltage, so mismatch did not act")
        sigmas[device] = sigma
    return sigmas


def pelgrom(device):
    """Sigma of the kit's vth0 mismatch over all fingers of a device."""
    return opamp.MISMATCH[device.flavour] / math.sqrt(device.w * device.length)


# budget and comparison

def budget(sensitivity, sigmas):
    missing = [name for name in DEVICES if name not in sensitivity.plus or name not in sigmas]
    if missing:
        raise AnalysisError(f"{sensitivity.corner}: no sensitivity or sigma for {', '.join(missing)}")
    return Budget(sensitivity.corner, {name: sensitivity.slope(name) for name in DEVICES},
                  {name: sigmas[name] for name in DEVICES})


def largest_share(shares):
    """(group, share) of the group that adds most variance."""
    if not shares:
        raise AnalysisError("no shares to pick from")
    group = max(shares, key=shares.get)
    return group, shares[group]


def within(predicted, measured, tolerance=TOLERANCE):
    return measured > 0 and predicted > 0 and abs(predicted - measured) <= tolerance * measured


def compare(budgets, monte_carlo, corners, tolerance=TOLERANCE):
    """Misses as (corner, predicted sigma, Monte Carlo sigma); every corner must be on both sides."""
    misses = []
    for corner in corners:
        if corner not in budgets:
            raise AnalysisError(f"no budget at {corner}")
        if corner not in monte_carlo:
            raise AnalysisError(f"no Monte Carlo sigma at {corner}")
        predicted, measured = budgets[corner].predicted(), monte_carlo[corner]
        if not within(predicted, measured, tolerance):
            misses.append((corner, predicted, measured))
    return misses


# signoff's Monte Carlo

WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")


def read_monte_carlo(path, corners, row="offset"):
    """{corner: sigma in V} from signoff's values.csv, which holds mean - 3 sigma and mean + 3 sigma of a 3sigma row."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no {path}")
    bounds = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise AnalysisError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            match = WHERE.match(record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not match or record["unit"] != "mV" or record["netlist"] != "schematic" or not math.isfinite(value):
                raise AnalysisError(f"{path}:{number}: cannot read the {row} row '{','.join(map(str, record.values()))}'")
            bounds.setdefault(match.group(1), []).append(value * 1e-3)
    sigmas = {}
    for corner in corners:
        values = bounds.get(corner)
        if values is None:
            raise AnalysisError(f"{path} has no {row} row at {corner}")
        if len(values) != 2:
            raise AnalysisError(f"{path} has {len(values)} {row} values at {corner}, not mean - 3 sigma and mean + 3 sigma")
        sigmas[corner] = (max(values) - min(values)) / 6
    return sigmas


def run_monte_carlo(folder, corners, samples=SAMPLES, config=CONFIG, root=Path(".")):
    """signoff's offset bench on the schematic, run from the project's root; the path of the values.csv it wrote."""
    binary = shutil.which("signoff")
    if binary is None:
        raise AnalysisError("signoff is not on PATH")
    folder = Path(folder).resolve()
    command = [binary, "sim", "-j", str(WORKERS), "--out", str(folder), str(config), "offset", "--schematic",
               "--samples", str(samples), "--corner", ",".join(corners)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    values = folder / "spec" / "values.csv"
    if result.returncode != 0 or not values.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise AnalysisError(f"{' '.join(command)} failed (exit {result.returncode}):\n{tail}")
    return values


# runs

def folder_name(group):
    return group.lower().replace("/", "_")


def simulate(parts, design, corner, folder, copies=COPIES, shift=SHIFT, seed=SEED):
    """(Sensitivity, sigmas) of one corner.

    The mismatch copies run one group a deck, because ngspice's subcircuit expansion grows faster than the
    instance count, and each deck has its own seed so that no two groups draw the same numbers."""
    folder = Path(folder) / corner.name
    output = spice.run(sensitivity_deck(parts, design, corner, shift), folder / "sensitivity")
    sensitivity = read_sensitivity(output, design, corner.name, shift)
    sigmas = {}
    for index, (group, names) in enumerate(GROUPS.items()):
        devices = [design.device(name) for name in names]
        deck = sigma_deck(parts, devices, corner, sensitivity, copies, seed + index)
        sigmas.update(read_sigmas(spice.run(deck, folder / f"sigma_{folder_name(group)}"), devices, copies))
    return sensitivity, sigmas


def share_table(budgets, monte_carlo, corners):
    lines = [f"{'group':12}" + "".join(f" {corner:>8}" for corner in corners)]
    for group in GROUPS:
        lines.append(f"{group:12}" + "".join(f" {100 * budgets[corner].shares()[group]:7.1f}%" for corner in corners))
    lines.append(f"{'largest':12}" + "".join(f" {largest_share(budgets[corner].shares())[0]:>8}" for corner in corners))
    lines.append(f"{'predicted':12}" + "".join(f" {1e3 * budgets[corner].predicted():8.3f}" for corner in corners))
    lines.append(f"{'Monte Carlo':12}" + "".join(f" {1e3 * monte_carlo[corner]:8.3f}" for corner in corners))
    lines.append(f"{'ratio':12}" + "".join(f" {budgets[corner].predicted() / monte_carlo[corner]:8.3f}"
                                           for corner in corners))
    return lines


def device_table(budgets, design, corners):
    lines = [f"{'device':6} {'Pelgrom':>8}" + "".join(f" {corner:>17}" for corner in corners),
             f"{'':6} {'mV':>8}" + "".join(f" {'sigma mV':>8} {'slope':>8}" for _ in corners)]
    for name in DEVICES:
        line = f"{name:6} {1e3 * pelgrom(design.device(name)):8.3f}"
        for corner in corners:
            line += f" {1e3 * budgets[corner].sigmas[name]:8.3f} {budgets[corner].slopes[name]:+8.3f}"
        lines.append(line)
    return lines


def add_command(commands):
    parser = commands.add_parser("offset", help="offset budget of ulv_opamp against signoff's Monte Carlo")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--copies", type=int, default=COPIES, help="mismatch copies of each device")
    parser.add_argument("--values", type=Path,
                        help="signoff's values.csv of a finished offset run, in place of running signoff sim")
    parser.add_argument("--sizing", type=Path, default=sizing.SIZING)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.set_defaults(run=main)


def main(arguments):
    available = load_corners()
    names = arguments.corner or list(available)
    unknown = [name for name in names if name not in available]
    if unknown:
        raise AnalysisError(f"no corner {', '.join(unknown)} in {LIMITS}")
    if arguments.copies < 30:
        raise AnalysisError("at least 30 copies of each device are needed for a sigma")
    design = sizing.load_design(arguments.sizing)
    if not arguments.netlist.is_file():
        raise AnalysisError(f"no {arguments.netlist}; make opamp writes it")
    if arguments.values is None and arguments.netlist.resolve() != NETLIST.resolve():
        raise AnalysisError(f"signoff's offset bench reads {NETLIST}, so {arguments.netlist} needs --values")
    text = arguments.netlist.read_text()
    parts = fingers(text, design)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(lambda name: simulate(parts, design, available[name], arguments.folder, arguments.copies),
                             names))
    budgets = {name: budget(*result) for name, result in zip(names, done)}

    values = arguments.values
    if values is None:
        values = run_monte_carlo(arguments.folder / "monte_carlo", names)
    elif values.stat().st_mtime < arguments.netlist.stat().st_mtime:
        raise AnalysisError(f"{values} is older than {arguments.netlist}; run signoff sim again")
    monte_carlo = read_monte_carlo(values, names)
    if arguments.netlist.read_text() != text:
        raise AnalysisError(f"{arguments.netlist} changed during the run; run again")

    print(f"threshold shift {SHIFT * 1e3:g} mV each way, {arguments.copies} copies a device, seeds {SEED} to "
          f"{SEED + len(GROUPS) - 1}, Monte Carlo from {values}")
    print()
    print("\n".join(device_table(budgets, design, names)))
    print()
    print("\n".join(share_table(budgets, monte_carlo, names)))
    misses = compare(budgets, monte_carlo, names)
    print()
    for corner, predicted, measured in misses:
        print(f"beyond {TOLERANCE:.0%}: {corner}, predicted {predicted * 1e3:.3f} mV, Monte Carlo {measured * 1e3:.3f} mV")
    print(f"{len(misses)} of {len(names)} corners beyond {TOLERANCE:.0%}")
    return 1 if misses else 0
