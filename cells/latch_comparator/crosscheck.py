"""Second calculations of the latches' delay and offset, on their schematic and extracted netlists."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from northresh_cells import runs
from northresh_cells.analysis import offset_budget
from northresh_cells.analysis.opamp import AnalysisError

ROOT = Path(__file__).resolve().parents[2]

CONFIG = Path("signoff/comparator.toml")
BENCHES = Path("benches/comparator")
SCHEMATICS = Path("build/comparator")
EXTRACTED = Path("build/signoff/comparator/netlists")
FOLDER = Path("build/comparator/latch_crosscheck")
PREFIX = {"latch_comparator": "latch_", "latch_comparator_nvt": "latch_nvt_"}
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
CORNER = "tt_cold"
INIT = ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
READ_BEFORE_END = 0.1e-6

# delay
# on the extracted native latch the estimate came within 2 percent of latch_nvt_step at tt_cold, and a time
# constant doubled or halved moves it by +25 or -12 percent of the bench, so the tolerance sits between
DELAY_CELL = "latch_comparator_nvt"
DELAY_TOLERANCE = 0.10
START = 0.02
POINTS = 9
PROBE_HZ = 1e3
HELD = ("dip", "din")
PROBES = ("inp", "inn", "clk", "outp", "outn", *HELD)
KINDS = {"sky130_fd_pr__pfet_01v8_lvt": "pfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet"}
# the latch devices on each output: kind, gate net and the net at the other end of the channel
SIDES = {"OUTP": {"XLPP": ("pfet", "OUTN", "lt"), "XLNP": ("nfet", "OUTN", "VSS"), "XSWP": ("nfet", "dip", "VSS")},
         "OUTN": {"XLPN": ("pfet", "OUTP", "lt"), "XLNN": ("nfet", "OUTP", "VSS"), "XSWN": ("nfet", "din", "VSS")}}

# offset
# near the offset the decisions can alternate over several periods of the fine ramp, which moves 0.05 mV a
# period, so the search must fall in the band that the decisions span, widened by one step
SEEDS = (8, 13, 16)
OFFSET_MARGIN = 0.05e-3
DITHER = 8
COARSE = (-30e-3, 30e-3, 60)
FINE_SPAN = 1.5e-3
FINE_PERIODS = 60

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|\bfailed\b|"
                     r"unable to open|is not a valid|could not find", re.IGNORECASE)


class CrosscheckError(ValueError):
    """The second calculation cannot be made or compared."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise CrosscheckError(f"cannot read the SPICE number {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


# netlists

def netlist(path, cell):
    """A netlist file, checked for the subcircuit cell and its port order."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"no {path}")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*?)\s*$", path.read_text())
    if match is None or tuple(match[1].split()) != PORTS:
        raise CrosscheckError(f"{path} defines no subcircuit {cell} with the ports {' '.join(PORTS)}")
    return path


def schematic(cell, root=ROOT):
    """The hierarchical netlist that make comparator writes from the schematic."""
    return netlist(Path(root) / SCHEMATICS / f"{cell}.spice", cell)


def extracted(cell, folder=None, root=ROOT):
    """The flat netlist with R and C that signoff extracts from the layout, by default where signoff run leaves it."""
    return netlist(Path(folder if folder is not None else Path(root) / EXTRACTED) / f"{cell}.spice", cell)


def body(text, cell):
    """Index of the .subckt line of cell, index of its .ends, and the lines between."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(heads) != 1:
        raise CrosscheckError(f"the netlist defines {cell} {len(heads)} times")
    ends = [index for index in range(heads[0] + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise CrosscheckError(f"the subcircuit {cell} has no .ends")
    return heads[0], ends[0], lines[heads[0] + 1:ends[0]]


def net(node):
    """The net that one of Magic's pieces belongs to (OUTP__label3xt5 is a piece of OUTP)."""
    return node.split("__")[0]


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


def kit_devices(path, cell):
    """The transistors of cell in a flat netlist; an instance of anything but a kit device fails."""
    _, _, lines = body(Path(path).read_text(), cell)
    if any(line.startswith("+") for line in lines):
        raise CrosscheckError(f"{path} continues a line, which a flat netlist from Magic does not")
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            raise CrosscheckError(f"{path} is not flat: '{line.strip()}' is no kit device")
        devices.append(Device(words[0].lower(), tuple(words[1:5]), words[5]))
    return devices


def latch_devices(path, cell):
    """{XLPP: [Device, ...], ...}: the fingers of the latch stage in a flat netlist, found by their nets."""
    found = {role: [] for roles in SIDES.values() for role in roles}
    for device in kit_devices(path, cell):
        drain, gate, source = (net(node) for node in device.nodes[:3])
        for output, roles in SIDES.items():
            for role, (kind, gate_net, far) in roles.items():
                if KINDS.get(device.model) == kind and gate == gate_net and {drain, source} == {output, far}:
                    found[role].append(device)
    missing = [role for role, devices in found.items() if not devices]
    if missing:
        raise CrosscheckError(f"{path} has no latch devices {', '.join(missing)}")
    for winner, loser in zip(SIDES["OUTP"], SIDES["OUTN"]):
        if len(found[winner]) != len(found[loser]):
            raise CrosscheckError(f"{path}: {winner} has {len(found[winner])} fingers and {loser} "
                                  f"{len(found[loser])}")
    return found


def held_netlist(path, cell, levels):
    """Text of a copy of a netlist with dip and din held inside cell by sources at the given levels."""
    text = Path(path).read_text()
    _, end, lines = body(text, cell)
    nodes = {word for line in lines if line.split() and line.split()[0][0] in "xXmMrRcC" for word in line.split()[1:]}
    missing = [name for name in HELD if name not in nodes]
    if missing:
        raise CrosscheckError(f"{path} has no node {', '.join(missing)} in {cell}")
    sources = [f"vhold_{name} {name} 0 {levels[name]:.9g}" for name in HELD]
    all_lines = text.splitlines()
    return "\n".join([*all_lines[:end], *sources, *all_lines[end:]]) + "\n"


def wiring(path, cell, name):
    """Capacitance of Magic's wiring between the pieces of one net and any other net, in farads."""
    total = 0.0
    for line in body(Path(path).read_text(), cell)[2]:
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC" and (net(words[1]) == name) != (net(words[2]) == name):
            total += spice_number(words[3])
    return total


# decks and runs

def bench(cell, kind, root=ROOT):
    """Text of the committed bench of one kind (resolve, step, offset, kick) for a latch."""
    if cell not in PREFIX:
        raise CrosscheckError(f"no benches for {cell}")
    path = Path(root) / BENCHES / f"{PREFIX[cell]}{kind}.sp"
    if not path.is_file():
        raise CrosscheckError(f"no {path}")
    text = path.read_text()
    dut(text, cell, path)
    return text


def dut(text, cell, where="the deck"):
    """The instance line of cell in a deck, on inp inn clk outp outn vdd vss."""
    match = re.search(rf"(?im)^x\S*\s+inp\s+inn\s+clk\s+outp\s+outn\s+vdd\s+vss\s+{re.escape(cell)}\s*$", text)
    if match is None:
        raise CrosscheckError(f"{where} does not instantiate {cell} on inp inn clk outp outn vdd vss")
    return match[0]


def instantiated(text):
    """The latches that a deck instantiates."""
    return [cell for cell in PREFIX if re.search(rf"(?im)^x\S*\s.*\s{re.escape(cell)}\s*$", text)]


def load_corner(name, vdd=None, config=CONFIG, root=ROOT):
    try:
        row = runs.corner(config, name, root)
        return offset_budget.Corner(row["name"], row["process"], float(row["temp"]),
                                    float(vdd if vdd is not None else row["vdd"]), row.get("res"), row.get("cap"))
    except (runs.RunError, KeyError, TypeError, ValueError) as error:
        raise CrosscheckError(f"cannot read the corner {name} of {config}: {error}") from None


def assemble(text, netlists, corner, seed=None):
    """A deck as signoff runs it: the title, the models of the corner, the cells, then the deck's own lines."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in ".*+":
        raise CrosscheckError("the deck has no title line")
    own = [line for line in lines[1:] if re.match(r"(?i)^\s*\.(lib|inc|include)\b", line)]
    if own:
        raise CrosscheckError(f"the deck loads models or cells itself: {own[0].strip()}")
    try:
        models = offset_budget.header(corner, seed is not None)
    except Exception as error:
        raise CrosscheckError(f"no models for {corner.name}: {error}") from None
    return "\n".join([lines[0], *models, f".option seed={seed or 1}", f".param vdd={corner.vdd:g}",
                      *(f".include {path}" for path in netlists), *lines[1:]]) + "\n"


def simulate(text, folder, name="run"):
    """Run a deck with one thread in its own folder; the text it printed. Any error line fails the run."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise CrosscheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run([binary, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise CrosscheckError(f"ngspice failed on {folder / name}.sp: {failed[0] if failed else result.returncode}")
    return output


def figures(output, names):
    """{name: value} of the 'name = number' lines; each name exactly once and finite."""
    try:
        return offset_budget.read_figures(output, names)
    except AnalysisError as error:
        raise CrosscheckError(str(error)) from None


def with_lines(text, lines):
    """The deck with lines added at the end of its control block."""
    if len(re.findall(r"(?im)^\.endc\s*$", text)) != 1:
        raise CrosscheckError("the deck has no single .endc")
    return re.sub(r"(?im)^\.endc\s*$", lambda match: "\n".join([*lines, match[0]]), text)


def read_columns(path, count):
    """Columns of a wrdata file: the time, then one value for each of count vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CrosscheckError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise CrosscheckError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(data)):
        raise CrosscheckError(f"{path} holds a value that is not a finite number")
    times = data[:, 0]
    if np.any(np.diff(times) < 0) or any(not np.array_equal(times, data[:, 2 * index]) for index in range(count)):
        raise CrosscheckError(f"{path}: the time columns disagree or run backwards")
    return times, [data[:, 2 * index + 1] for index in range(count)]


@dataclass(frozen=True)
class Clock:
    delay: float
    high: float
    period: float


def read_clock(text):
    """Delay, high time and period of the bench's CLK pulse."""
    match = re.search(r"(?im)^vclk\s+clk\s+0\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)", text)
    if match is None:
        raise CrosscheckError("the deck has no pulse source vclk on clk")
    delay, rise, _, width, period = (spice_number(word) for word in match.groups())
    if not 0 < delay < period or not 0 < width + rise < period:
        raise CrosscheckError("the CLK pulse is not one reset and one evaluation a period")
    return Clock(delay, width + rise, period)


def read_load(text):
    match = re.search(r"(?im)^coutp\s+outp\s+0\s+(\S+)\s*$", text)
    if match is None:
        raise CrosscheckError("the deck has no capacitor coutp on outp")
    return spice_number(match[1])


# delay

@dataclass(frozen=True)
class Point:
    """One instant of the regeneration: OUTP - OUTN and every probe's level (volts), and the latch's differential
    conductance and output capacitance there (siemens, farads)."""
    difference: float
    levels: dict
    conductance: float = math.nan
    capacitance: float = math.nan

    @property
    def tau(self):
        return self.capacitance / self.conductance


@dataclass(frozen=True)
class Regeneration:
    """The positive edge of the step bench from the instant its outputs differ by START (seconds after the edge),
    with the time constant at POINTS instants up to OUTP's crossing of analog ground."""
    edge: float
    start: float
    points: tuple

    @property
    def regeneration(self):
        """Time from START to the crossing, the difference growing exponentially with a time constant that is
        interpolated linearly in ln(OUTP - OUTN) between the points."""
        return sum((first.tau + second.tau) / 2 * math.log(second.difference / first.difference)
                   for first, second in zip(self.points, self.points[1:]))

    @property
    def first_order(self):
        """The same with the time constant of the first point throughout."""
        return self.points[0].tau * math.log(self.points[-1].difference / self.points[0].difference)

    @property
    def estimate(self):
        return self.start + self.regeneration


def control_block(text):
    """The lines before .control, the lines between .control and .endc, and the lines from .endc on."""
    lines = text.splitlines()
    opens = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.control\s*$", line)]
    closes = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.endc\s*$", line)]
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise CrosscheckError("the deck has no single .control block")
    return lines[:opens[0] + 1], lines[opens[0] + 1:closes[0]], lines[closes[0]:]


def tran_line(lines):
    """tstep, tstop and the rest of the words of the first tran line among lines."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "tran":
            if len(words) < 3:
                raise CrosscheckError(f"cannot read the line '{line.strip()}'")
            return words[1], words[2], words[3:]
    raise CrosscheckError("the deck runs no tran")


def step_wave(cell, path, corner, folder, root=ROOT):
    """The step bench's figures and its waveforms of PROBES, run on one netlist."""
    text = bench(cell, "step", root)
    instance = dut(text, cell).split()[0]
    vectors = [f"v({instance}.{name})" if name in HELD else f"v({name})" for name in PROBES]
    text = with_lines(text, [f"wrdata regeneration.txt {' '.join(vectors)}"])
    output = simulate(assemble(text, [path], corner), folder, "step")
    values = figures(output, ["pos_edge", "pos_ns", "neg_ns", "delay_ns"])
    times, columns = read_columns(Path(folder) / "regeneration.txt", len(PROBES))
    return values, times, dict(zip(PROBES, columns))


def trajectory(times, columns, edge, high, count=POINTS):
    """Time after the edge at which OUTP - OUTN first reaches START, and count points from there to OUTP's crossing
    of analog ground, evenly spaced in ln(OUTP - OUTN), each with every probe's level where the difference first
    reaches it. OUTP must win the positive step."""
    inside = (times >= edge) & (times <= edge + high)
    if np.count_nonzero(inside) < 2:
        raise CrosscheckError("the waveform holds no evaluation after the positive clock edge")
    times = times[inside]
    columns = {name: values[inside] for name, values in columns.items()}
    outp = columns["outp"]
    difference = outp - columns["outn"]
    if np.any(difference <= -START):
        raise CrosscheckError("OUTN rises on the positive step")
    crossed = np.flatnonzero((outp[:-1] < 0) & (outp[1:] >= 0))
    if np.count_nonzero(difference >= START) == 0 or difference[0] >= START or crossed.size == 0:
        raise CrosscheckError(f"OUTP does not rise to analog ground and {START * 1e3:g} mV above OUTN")
    after = crossed[0]
    part = -outp[after] / (outp[after + 1] - outp[after])
    crossing = float(difference[after] + part * (difference[after + 1] - difference[after]))
    if crossing <= START or np.flatnonzero(difference >= START)[0] > after:
        raise CrosscheckError(f"OUTP crosses analog ground before the outputs differ by {START * 1e3:g} mV")

    def at(target):
        index = np.flatnonzero(difference >= target)[0]
        share = (target - difference[index - 1]) / (difference[index] - difference[index - 1])
        return {name: float(values[index - 1] + share * (values[index] - values[index - 1]))
                for name, values in [("time", times), *columns.items()]}

    targets = np.exp(np.linspace(math.log(START), math.log(crossing), count))
    targets[-1] = crossing
    points = []
    for target in targets:
        levels = at(target)
        points.append((levels.pop("time"), Point(float(target), levels)))
    return points[0][0] - edge, [point for _, point in points]


def held_deck(cell, text, devices, levels):
    """The step bench at one instant: its rails and loads, INP, INN, CLK, OUTP and OUTN held at their levels, and
    an operating point with gm and gds of the latch devices, then OUTP and OUTN driven in opposition at PROBE_HZ."""
    kept = [line for line in text.splitlines() if re.match(r"(?i)^(vvdd|vvss|coutp|coutn)\s", line)]
    if len(kept) != 4:
        raise CrosscheckError("the bench lacks one of vvdd, vvss, coutp and coutn")
    options = [line for line in text.splitlines() if re.match(r"(?i)^\.options?\s", line)]
    instance = dut(text, cell)
    prefix = instance.split()[0].lower()
    control = ["op"]
    for role, fingers in devices.items():
        for device in fingers:
            for parameter in ("gm", "gds"):
                name = f"{parameter}_{role.lower()}_{device.name}"
                control += [f"let {name} = @m.{prefix}.{device.name}.m{device.model}[{parameter}]", f"print {name}"]
    control += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                f"let c_outp = -imag(i(vop)) / (2 * pi * {PROBE_HZ:g})", "print c_outp",
                f"let c_outn = imag(i(von)) / (2 * pi * {PROBE_HZ:g})", "print c_outn"]
    return "\n".join([f"{cell} held at one instant of its step bench", *kept,
                      f"vinp inp 0 {levels['inp']:.9g}", f"vinn inn 0 {levels['inn']:.9g}",
                      f"vclk clk 0 {levels['clk']:.9g}", f"vop outp 0 dc {levels['outp']:.9g} ac 1",
                      f"von outn 0 dc {levels['outn']:.9g} ac 1 180", instance, *options,
                      ".control", *control, ".endc", ".end"]) + "\n"


def time_constant(cell, path, text, levels, corner, folder):
    """Differential conductance of the latch from the gm and gds of its devices, and its output capacitance from
    an AC run, in the whole extracted cell with the inputs, CLK, OUTP, OUTN, dip and din held at the given
    levels."""
    devices = latch_devices(path, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "held.spice"
    copy.write_text(held_netlist(path, cell, levels))
    output = simulate(assemble(held_deck(cell, text, devices, levels), [copy], corner), folder, "held")
    names = [f"{parameter}_{role.lower()}_{device.name}" for role, fingers in devices.items() for device in fingers
             for parameter in ("gm", "gds")]
    values = figures(output, [*names, "c_outp", "c_outn"])

    def total(role, parameter):
        return sum(value for name, value in values.items() if name.startswith(f"{parameter}_{role.lower()}_"))

    halves = []
    for roles in SIDES.values():
        pfet, nfet, switch = roles
        gain = total(pfet, "gm") + total(nfet, "gm")
        loss = total(pfet, "gds") + total(nfet, "gds") + total(switch, "gds")
        halves.append(gain - loss)
    return sum(halves) / 2, (values["c_outp"] + values["c_outn"]) / 2


def estimate_delay(cell, path, corner, folder, root=ROOT):
    """The step bench's figures on one flat netlist and the regeneration estimate of its positive edge."""
    text = bench(cell, "step", root)
    clock = read_clock(text)
    latch_devices(path, cell)
    values, times, columns = step_wave(cell, path, corner, Path(folder) / "step", root)
    start, points = trajectory(times, columns, values["pos_edge"], clock.high)
    found = []
    for number, point in enumerate(points):
        conductance, capacitance = time_constant(cell, path, text, point.levels, corner,
                                                 Path(folder) / f"held{number}")
        if conductance <= 0:
            raise CrosscheckError(f"{cell} is not regenerating when its outputs differ by "
                                  f"{point.difference * 1e3:.1f} mV (net conductance {conductance * 1e9:.0f} nS)")
        found.append(Point(point.difference, point.levels, conductance, capacitance))
    return values, Regeneration(values["pos_edge"], start, tuple(found))


def compare_delay(estimate_ns, bench_ns, tolerance=DELAY_TOLERANCE):
    """Lines naming a miss: the estimate against the bench's positive-edge delay."""
    for name, value in (("estimate", estimate_ns), ("bench", bench_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CrosscheckError(f"the {name} delay {value!r} is not a positive number")
    ratio = estimate_ns / bench_ns - 1
    if abs(ratio) > tolerance:
        return [f"pos_ns: estimate {estimate_ns:.1f} ns against {bench_ns:.1f} ns ({ratio:+.1%})"]
    return []


def delay_lines(cell, corner, path, values, found, load):
    first, last = found.points[0], found.points[-1]
    lines = [f"{cell} at {corner} on {path}, positive step: {PREFIX[cell]}step pos_ns {values['pos_ns']:.1f} ns",
             f"outputs {START * 1e3:g} mV apart at {found.start * 1e9:.1f} ns, OUTP - OUTN "
             f"{last.difference * 1e3:.1f} mV where OUTP crosses analog ground",
             f"load {load * 1e15:g} fF, Magic's wiring {wiring(path, cell, 'OUTP') * 1e15:.1f} fF on OUTP and "
             f"{wiring(path, cell, 'OUTN') * 1e15:.1f} fF on OUTN",
             "OUTP - OUTN (mV), OUTP, OUTN, dip, din (V), net conductance (nS), output capacitance (fF), tau (ns):"]
    for point in found.points:
        levels = ", ".join(f"{point.levels[name]:+.4f}" for name in ("outp", "outn", "dip", "din"))
        lines.append(f"  {point.difference * 1e3:7.1f}  {levels}  {point.conductance * 1e9:6.0f}  "
                     f"{point.capacitance * 1e15:5.1f}  {point.tau * 1e9:6.2f}")
    lines += [f"regeneration {found.regeneration * 1e9:.1f} ns, estimate {found.estimate * 1e9:.1f} ns",
              f"first order, tau {first.tau * 1e9:.2f} ns throughout: regeneration {found.first_order * 1e9:.1f} ns, "
              f"estimate {(found.start + found.first_order) * 1e9:.1f} ns (not compared)"]
    return lines


# offset

def search_offset(cell, seed, corner, folder, root=ROOT):
    """vos_mv of the committed offset bench for one mismatch sample on the schematic netlist, in volts."""
    text = assemble(bench(cell, "offset", root), [schematic(cell, root)], corner, seed)
    return figures(simulate(text, folder, "search"), ["vos_mv"])["vos_mv"] * 1e-3


def ramp_deck(cell, text, start, stop, periods):
    """INP ramped from start to stop over periods clock periods, with the bench's rails, clock, loads, options,
    time step and largest step."""
    kept = [line for line in text.splitlines() if re.match(r"(?i)^(vvdd|vvss|vclk|coutp|coutn)\s", line)]
    if len(kept) != 5:
        raise CrosscheckError("the bench lacks one of vvdd, vvss, vclk, coutp and coutn")
    options = [line for line in text.splitlines() if re.match(r"(?i)^\.options?\s", line)]
    step, _, rest = tran_line(control_block(text)[1])
    end = periods * read_clock(text).period
    return "\n".join([f"{cell} ramp of INP from {start * 1e3:.4f} mV to {stop * 1e3:.4f} mV over {periods} periods",
                      *kept, "vinn inn 0 0", f"vinp inp 0 pwl(0 {start:.9g} {end:.9g} {stop:.9g})",
                      dut(text, cell), *options, ".control", " ".join(["tran", step, f"{end:.9g}", *rest]),
                      "wrdata ramp.txt v(inp) v(outp) v(outn)", ".endc", ".end"]) + "\n"


def ramp_decisions(times, columns, clock, periods):
    """(INP at the rising clock edge, OUTP above OUTN at the read time) of every period."""
    inp, outp, outn = columns
    decided = []
    for period in range(periods):
        edge = period * clock.period + clock.delay
        read = edge + clock.high - READ_BEFORE_END
        if read > times[-1]:
            raise CrosscheckError(f"the ramp's waveform ends before period {period + 1} is read")
        level = float(np.interp(edge, times, inp))
        decided.append((level, bool(np.interp(read, times, outp) > np.interp(read, times, outn))))
    return decided


def bracket(decided, dither=DITHER):
    """The inputs of the last period below and the first period above the change from OUTN high to OUTP high.
    Near the offset the decisions may alternate over up to dither periods, which the bracket then spans."""
    signs = [positive for _, positive in decided]
    if not signs or signs[0] or not signs[-1]:
        raise CrosscheckError("the ramp does not run from OUTN high to OUTP high")
    first = signs.index(True)
    last = len(signs) - 1 - signs[::-1].index(False)
    if last - first + 1 > dither:
        raise CrosscheckError(f"the decisions alternate over {last - first + 1} periods along the ramp, "
                              f"more than {dither}")
    return decided[min(first, last + 1) - 1][0], decided[max(first, last + 1)][0]


def ramp(cell, seed, corner, folder, start, stop, periods, root=ROOT):
    text = bench(cell, "offset", root)
    deck = assemble(ramp_deck(cell, text, start, stop, periods), [schematic(cell, root)], corner, seed)
    simulate(deck, folder, "ramp")
    times, columns = read_columns(Path(folder) / "ramp.txt", 3)
    return bracket(ramp_decisions(times, columns, read_clock(text), periods))


def ramp_offset(cell, seed, corner, folder, root=ROOT):
    """The band of inputs over which the decisions change, from a coarse ramp and then a fine ramp about the
    coarse crossing, in volts."""
    low, high, periods = COARSE
    coarse = ramp(cell, seed, corner, Path(folder) / "coarse", low, high, periods, root)
    middle = sum(coarse) / 2
    return ramp(cell, seed, corner, Path(folder) / "fine", middle - FINE_SPAN, middle + FINE_SPAN, FINE_PERIODS,
                root)


def compare_offset(band, searched, margin=OFFSET_MARGIN):
    """Lines naming a miss: the search's offset outside the ramp's band widened by margin, all in volts."""
    try:
        low, high = band
    except (TypeError, ValueError):
        raise CrosscheckError(f"the ramp's band {band!r} is not a low and a high input") from None
    for value in (low, high, searched):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrosscheckError(f"the offset {value!r} is not a finite number")
    if low > high:
        raise CrosscheckError(f"the ramp's band {band!r} runs from high to low")
    if not low - margin <= searched <= high + margin:
        return [f"vos_mv: search {searched * 1e3:+.3f} mV outside the ramp's {low * 1e3:+.3f} to {high * 1e3:+.3f} mV"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 cells/latch_comparator/crosscheck.py",
                                     description="benches on the latches' built netlists, and the second "
                                                 "calculations of their delay and offset")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="run a deck on the latches it instantiates and print its figures")
    run.add_argument("deck", type=Path)
    run.add_argument("--corner", nargs="+", default=[CORNER])
    run.add_argument("--vdd", type=float)
    run.add_argument("--seed", type=int)
    run.add_argument("--extracted", type=Path, nargs="?", const=EXTRACTED,
                     help="take the latches' extracted netlists from this folder (default: where signoff run "
                          "leaves them) instead of their schematic netlists")
    run.add_argument("--netlist", type=Path, nargs="*", default=[], help="more netlists to include")
    delay = commands.add_parser("delay", help="the regeneration estimate against the step bench, on the "
                                              "extracted netlist")
    delay.add_argument("--cell", default=DELAY_CELL, choices=sorted(PREFIX))
    delay.add_argument("--corner", default=CORNER)
    delay.add_argument("--extracted", type=Path, default=EXTRACTED, help=f"folder of CELL.spice (default {EXTRACTED})")
    offset = commands.add_parser("offset", help="the ramp against the offset bench's search, on the schematic "
                                                "netlist")
    offset.add_argument("--cell", nargs="+", default=sorted(PREFIX), choices=sorted(PREFIX))
    offset.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    offset.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    folder = ROOT / FOLDER
    try:
        if args.command == "bench":
            if not (ROOT / args.deck).is_file():
                raise CrosscheckError(f"no {args.deck}")
            text = (ROOT / args.deck).read_text()
            cells = instantiated(text)
            if args.extracted:
                netlists = [extracted(cell, ROOT / args.extracted) for cell in cells]
            else:
                netlists = [schematic(cell) for cell in cells]
            netlists += [ROOT / path for path in args.netlist]
            kind = "extracted" if args.extracted else "schematic"
            for name in args.corner:
                corner = load_corner(name, args.vdd)
                where = folder / "bench" / kind / f"{args.deck.stem}_{name}_{corner.vdd:g}" / f"seed{args.seed or 0}"
                output = simulate(assemble(text, netlists, corner, args.seed), where)
                print(f"{args.deck.stem} at {name}, {corner.vdd:g} V" + (f", seed {args.seed}" if args.seed else "")
                      + "".join(f", {path}" for path in netlists))
                for line in output.splitlines():
                    if re.match(r"^[a-z_]\w* = \S+$", line.strip()) or line.startswith("levels at"):
                        print(f"  {line.strip()}")
            return 0
        if args.command == "delay":
            corner = load_corner(args.corner)
            path = extracted(args.cell, ROOT / args.extracted)
            values, found = estimate_delay(args.cell, path, corner, folder / "delay" / args.cell)
            load = read_load(bench(args.cell, "step"))
            print("\n".join(delay_lines(args.cell, args.corner, path, values, found, load)))
            misses = compare_delay(found.estimate * 1e9, values["pos_ns"])
        else:
            corner = load_corner(args.corner)
            misses = []
            for cell in args.cell:
                for seed in args.seeds:
                    where = folder / "offset" / cell / f"seed{seed}"
                    searched = search_offset(cell, seed, corner, where)
                    low, high = ramp_offset(cell, seed, corner, where)
                    print(f"{cell} seed {seed}: search {searched * 1e3:+.3f} mV, ramp {low * 1e3:+.3f} to "
                          f"{high * 1e3:+.3f} mV")
                    misses += [f"{cell} seed {seed}: {miss}" for miss in compare_offset((low, high), searched)]
    except CrosscheckError as error:
        print(f"{args.command} cannot run: {error}")
        return 2
    for miss in misses:
        print(f"miss: {miss}")
    print(f"{len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
