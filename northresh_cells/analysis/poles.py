"""Poles of ulv_opamp: the hand model's G and C matrices, and the same matrices fitted to ngspice on the schematic."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import eig
from scipy.optimize import linear_sum_assignment

from ..kit import MODELS, pdk_root
from . import capacitance, fits, opamp, sizing, spice
from .opamp import AnalysisError

NETLIST = Path("build/opamp/ulv_opamp.spice")
FOLDER = Path("build/poles")
PORTS = {"INP": "inp", "INN": "inn", "OUT": "out", "IBIAS": "ibias", "VDD": "vdd", "VSS": "vss"}
WORKERS = 2

# each node's pole, by the role it plays in the op-amp
ROLES = {"o1": "dominant", "d4": "mirror d4", "d5": "mirror d5", "d2": "mirror d2", "out": "output",
         "tail": "tail", "ibias": "bias diode", "b14": "sink diode"}
COMPARED = ("o1", "d4", "d5", "d2", "out")
ZERO = "rhp zero"
TOLERANCE = 0.3

# added at one node to find the pole that it moves
PROBE = 10e-15

# a left-half-plane zero within this factor of a pole forms a doublet with it, and the two take their
# difference of phase (the sink mirror's gate node and one of the two NMOS mirrors are doublets)
DOUBLET = 1.25

# the fit band sits where the 1 GH loop break is open and the 1 F is a short
FIT_SWEEP = "dec 4 1k 1meg"
FIT_RESIDUAL = 1e-4
LOOP_SWEEP = "dec 40 1 10meg"

MIM = "sky130_fd_pr__cap_mim_m3_1"
# the kit's capacitor parameter files, read after the corner's own to set the MIM alone
MIM_SETTINGS = {"low": "parameters_cap_low.spice", "nominal": None, "high": "parameters_cap_high.spice"}


@dataclass(frozen=True)
class Pole:
    node: str
    s: complex

    @property
    def hertz(self):
        return abs(self.s) / (2 * math.pi)


@dataclass
class Study:
    corner: str
    mim: str
    poles: dict
    zeros: list
    zero_hz: float
    ugf_hz: float
    phase_margin_deg: float

    def lag_deg(self, s):
        """Phase that a root at s takes from the loop at the unity-gain frequency, as a pole."""
        return math.degrees(np.angle(1 - 2j * math.pi * self.ugf_hz / s))

    def doublets(self):
        """{node: zero} of the poles, other than the dominant one, that have a left-half-plane zero nearby."""
        nodes = [node for node in self.poles if node != "o1"]
        zeros = [zero for zero in self.zeros if zero.real < 0 and abs(zero.imag) <= 1e-6 * abs(zero)]
        if not nodes or not zeros:
            return {}
        cost = np.array([[abs(math.log(abs(zero) / abs(self.poles[node].s))) for zero in zeros] for node in nodes])
        rows, columns = linear_sum_assignment(cost)
        return {nodes[row]: zeros[column] for row, column in zip(rows, columns)
                if cost[row, column] <= math.log(DOUBLET)}

    def lags(self):
        """{name: degrees taken at the unity-gain frequency} of every pole, net of its doublet zero, and of
        the right-half-plane zero gm10/Cc."""
        paired = self.doublets()
        found = {node: self.lag_deg(pole.s) - (self.lag_deg(paired[node]) if node in paired else 0.0)
                 for node, pole in self.poles.items()}
        found[ZERO] = math.degrees(math.atan(self.ugf_hz / self.zero_hz))
        return found

    def root_margin_deg(self):
        """Phase margin summed from every pole and zero, which must agree with the one read from the AC."""
        return (180 - sum(self.lag_deg(pole.s) for pole in self.poles.values())
                + sum(self.lag_deg(zero) for zero in self.zeros))


# poles, zeros and their nodes

def eigen_poles(g, c):
    """Natural frequencies in rad/s, the roots of det(G + sC)."""
    values = eig(g, -c, right=False)
    if not np.all(np.isfinite(values)):
        raise AnalysisError("the capacitance matrix is singular, so a node has no pole")
    return values


def matched(base, moved):
    """moved, reordered so that each value sits beside the base value it came from."""
    cost = np.abs(np.log(np.asarray(moved)[None, :] / np.asarray(base)[:, None]))
    _, order = linear_sum_assignment(cost)
    return np.asarray(moved)[order]


def name_poles(base, moved, probe=PROBE):
    """{node: Pole} from the poles before and after adding probe farads at each node in turn.

    Every pole goes to one node, so that the product of the relative shifts is greatest."""
    nodes = list(moved)
    if len(nodes) != len(base):
        raise AnalysisError(f"{len(base)} poles for {len(nodes)} nodes")
    shift = np.empty((len(base), len(nodes)))
    for column, node in enumerate(nodes):
        if len(moved[node]) != len(base):
            raise AnalysisError(f"{len(moved[node])} poles with a capacitance added at {node}, {len(base)} without")
        shift[:, column] = np.abs(matched(base, moved[node]) / base - 1) / probe
    rows, columns = linear_sum_assignment(-np.log(np.maximum(shift, 1e-300)))
    return {nodes[column]: Pole(nodes[column], complex(base[row])) for row, column in zip(rows, columns)}


def network_poles(network, probe=PROBE):
    base = eigen_poles(network.conductance, network.capacitance)
    moved = {}
    for position, node in enumerate(network.nodes):
        added = network.capacitance.copy()
        added[position, position] += probe
        moved[node] = eigen_poles(network.conductance, added)
    return name_poles(base, moved, probe)


def transfer_zeros(network):
    """Finite zeros of V(OUT)/V(INN) in rad/s, from the pencil of the network bordered by its drive and output."""
    size = len(network.nodes)
    out = network.nodes.index("out")
    a = np.zeros((size + 1, size + 1))
    b = np.zeros((size + 1, size + 1))
    a[:size, :size], a[:size, size], a[size, out] = network.conductance, -network.drive_g, 1.0
    b[:size, :size], b[:size, size] = network.capacitance, -network.drive_c
    values = eig(a, -b, right=False)
    scale = np.max(np.abs(eigen_poles(network.conductance, network.capacitance)))
    return sorted((value for value in values if np.isfinite(value) and abs(value) < 1e3 * scale), key=abs)


def miller_zero_hz(network):
    """gm10/Cc, with Cc the whole capacitance from o1 to OUT (the Miller capacitor and M10's gate-drain part)."""
    o1, out = network.nodes.index("o1"), network.nodes.index("out")
    return -network.conductance[out, o1] / network.capacitance[out, o1] / (2 * math.pi)


# the hand model

def hand(model, capacitances, design, corner, mim="nominal", factor=1.0):
    """The study of one corner, with the Miller capacitor scaled by factor."""
    design = replace(design, cc=design.cc * factor)
    circuit = opamp.Circuit(model, corner, design)
    voltages = circuit.operating_point()
    network = circuit.small_signal(voltages, capacitances)
    _, ugf, margin = opamp.loop_figures(circuit.loop_gain(voltages, capacitances, sizing.FREQUENCIES),
                                        sizing.FREQUENCIES)
    return Study(corner, mim, network_poles(network), transfer_zeros(network), miller_zero_hz(network), ugf, margin)


# the schematic netlist

def subcircuits(text):
    """{name: (ports, body lines)} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance(line):
    """(name, nodes, cell, parameters) of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if not words[0].upper().startswith("X") or len(positional) < 2:
        raise AnalysisError(f"cannot read the instance '{line}'")
    return words[0], [node.lower() for node in positional[:-1]], positional[-1].lower(), parameters


def kit_instances(text, top="ulv_opamp"):
    """Kit devices under the top cell as (cell, nodes, parameters), on the top cell's own net names."""
    cells = subcircuits(text)
    if top not in cells:
        raise AnalysisError(f"the netlist holds no subcircuit {top}")

    def expand(cell, mapping, prefix):
        ports, lines = cells[cell]
        for line in lines:
            if line.lstrip().startswith("+"):
                raise AnalysisError(f"continuation lines are not read: '{line}'")
            name, nodes, child, parameters = instance(line)
            nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nets):
                    raise AnalysisError(f"{name} has {len(nets)} nodes, {child} has {len(child_ports)} ports")
                yield from expand(child, dict(zip((port.lower() for port in child_ports), nets)),
                                  f"{prefix}{name.lower()}.")
            elif child.startswith("sky130_fd_pr__"):
                yield child, nets, parameters
            else:
                raise AnalysisError(f"{name}: no subcircuit {child} in the netlist")

    ports = [port.upper() for port in cells[top][0]]
    if sorted(ports) != sorted(PORTS):
        raise AnalysisError(f"{top} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return list(expand(top, {port.lower(): PORTS[port] for port in ports}, ""))


def _signature(flavour, length, drain, gate, source, body):
    return (flavour, round(length, 4), *sorted((drain, source)), gate, body)


def check_netlist(text, design):
    """Miller units (w, l, count) of a netlist whose transistors are exactly the design's; else AnalysisError.

    Dummies, whose drain, gate and source share one net, are left out."""
    flavours = {model: flavour for flavour, model in MODELS.items()}
    drawn, units = {}, {}
    for cell, nets, parameters in kit_instances(text):
        if cell == MIM:
            if nets[0] != nets[1]:
                if sorted(nets) != ["o1", "out"]:
                    raise AnalysisError(f"a MIM unit sits on {' '.join(nets)}, not between o1 and OUT")
                key = (float(parameters["w"]), float(parameters["l"]))
                units[key] = units.get(key, 0) + 1
            continue
        if cell not in flavours:
            raise AnalysisError(f"the netlist uses {cell}, which the hand model does not hold")
        drain, gate, source, body = nets
        if drain == gate == source:
            continue
        key = _signature(flavours[cell], float(parameters["l"]), drain, gate, source, body)
        drawn[key] = drawn.get(key, 0.0) + float(parameters["w"])
    sized = {}
    for device in design.devices:
        key = _signature(device.flavour, device.length, device.drain, device.gate, device.source, device.body)
        sized[key] = sized.get(key, 0.0) + device.w
    differ = sorted({key for key in drawn.keys() | sized.keys() if abs(drawn.get(key, 0) - sized.get(key, 0)) > 1e-6})
    if differ:
        listed = "; ".join(f"{flavour}fet L = {length:g} on {' '.join(nets)}: {drawn.get((flavour, length, *nets), 0):g} um "
                           f"drawn, {sized.get((flavour, length, *nets), 0):g} um sized"
                           for flavour, length, *nets in differ)
        raise AnalysisError(f"the netlist does not hold the sized devices ({listed}); remake it with make opamp")
    if len(units) != 1:
        raise AnalysisError(f"expected one size of Miller unit between o1 and OUT, found {len(units)}")
    (w, l), count = next(iter(units.items()))
    return w, l, count


def check_miller(design, unit_f, count, tolerance=0.02):
    """The drawn Miller array, count kit units of unit_f at the nominal setting, must be the sized one."""
    if abs(unit_f * count - design.cc) > tolerance * design.cc:
        raise AnalysisError(f"the netlist's Miller array holds {count} units of {unit_f * 1e15:.1f} fF, "
                            f"{unit_f * count * 1e12:.3g} pF, where the sizing asks {design.cc * 1e12:.3g} pF")


def top_level(text, top="ulv_opamp"):
    """The lines of the top cell with its ports on the analysis's net names, and every other subcircuit."""
    cells = subcircuits(text)
    ports, lines = cells[top]
    mapping = {port.lower(): PORTS[port.upper()] for port in ports}
    body = []
    for line in lines:
        name, nodes, cell, parameters = instance(line)
        words = [name, *(mapping.get(node, node) for node in nodes), cell]
        body.append(" ".join(words + [f"{key}={value}" for key, value in parameters.items()]))
    others, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        if inside not in (None, top) and not line.startswith("*"):
            others.append(line)
        if words and words[0].lower() == ".ends":
            inside = None
    return body, others


# ngspice

def corner_header(corner, mim):
    lines = spice.header(corner)
    if MIM_SETTINGS[mim]:
        lines.insert(1, f".include {pdk_root() / 'sky130A/libs.tech/combined/continuous' / MIM_SETTINGS[mim]}")
    return lines


def mim_deck(w, l, mim):
    """One kit unit driven by 1 V of AC at 1 MHz; prints its capacitance."""
    lines = [f"one {MIM} unit, MIM {mim}", *corner_header(spice.BY_NAME["tt_cold"], mim),
             "va a 0 dc 0 ac 1", f"xunit a 0 {MIM} w={w:g} l={l:g}",
             ".control", "set numdgt=12", "ac lin 1 1meg 1meg", "let unit_f = -imag(i(va)) / (2 * pi * 1e6)",
             "print unit_f", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_units(w, l, folder=FOLDER / "mim"):
    """{setting: farads} of one unit at the kit's low, nominal and high MIM settings."""
    def one(mim):
        values = spice.figures(spice.run(mim_deck(w, l, mim), Path(folder) / mim))
        if "unit_f" not in values:
            raise AnalysisError(f"ngspice printed no unit_f for the MIM {mim} setting")
        return mim, values["unit_f"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, MIM_SETTINGS))


def deck(design, text, corner, mim="nominal", nodes=opamp.NODES):
    """The schematic as a buffer at analog ground, the loop broken for AC by 1 GH and 1 F.

    A current of 1 A AC is put into each node in turn, with PROBE farads added at no node and then at each
    node, and every node voltage is written out. Then INN is driven and the loop gain -V(OUT)/V(INN) measured."""
    body, others = top_level(text)
    voltages = " ".join(f"v({node})" for node in nodes)
    lines = [f"ulv_opamp poles at {corner.name}, MIM {mim}", *corner_header(corner, mim),
             f"vvdd vdd 0 {opamp.VDD:g}", f"vvss vss 0 {opamp.VSS:g}", f"ibias ibias vss {design.ibias:.4g}",
             "vinp inp 0 0", f"cload out 0 {opamp.LOAD:.4g}",
             "lbreak out inn 1e9", "cbreak inn drive 1", "vdrive drive 0 dc 0 ac 0",
             *(f"iinject_{node} 0 {node} dc 0 ac 0" for node in nodes),
             *(f"cprobe_{node} {node} 0 0" for node in nodes),
             *body, ".control", "set numdgt=15", "set wr_singlescale"]
    for probe in ["none", *nodes]:
        if probe != "none":
            lines.append(f"alter cprobe_{probe} = {PROBE:g}")
        for node in nodes:
            lines += [f"alter iinject_{node} acmag=1", f"ac {FIT_SWEEP}", f"wrdata {probe}_{node}.txt {voltages}",
                      f"alter iinject_{node} acmag=0"]
        if probe != "none":
            lines.append(f"alter cprobe_{probe} = 0")
    lines += ["alter vdrive acmag=1", f"ac {FIT_SWEEP}", f"wrdata drive.txt {voltages} v(inn)",
              f"ac {LOOP_SWEEP}", "let loop = -v(out) / v(inn)", "let loop_db = db(loop)",
              "let loop_phase = 180 * cph(loop) / pi",
              "meas ac ugf_hz when loop_db=0", "meas ac crossing find loop_phase when loop_db=0",
              "let phase_margin_deg = 180 + crossing", "print phase_margin_deg", ".endc", *others, ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    """(frequencies, complex values of count vectors) from a wrdata file of one scale column."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise AnalysisError(f"{path}:{number}: cannot read '{line}'") from None
        if len(values) != 1 + 2 * count or not all(math.isfinite(value) for value in values):
            raise AnalysisError(f"{path}:{number}: expected {1 + 2 * count} numbers, read '{line}'")
        rows.append(values)
    if len(rows) < 2:
        raise AnalysisError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def fit(frequencies, response):
    """G and C of a response G + j 2 pi f C sampled along its first axis, by least squares, and the largest
    departure from it relative to the response."""
    omega = (2 * math.pi * frequencies).reshape(-1, *([1] * (response.ndim - 1)))
    conductance = response.real.mean(axis=0)
    capacitance_part = (response.imag * omega).sum(axis=0) / (omega ** 2).sum()
    error = response - (conductance + 1j * omega * capacitance_part)
    residual = max(np.linalg.norm(error[k]) / np.linalg.norm(response[k]) for k in range(len(frequencies)))
    return conductance, capacitance_part, residual


def _responses(folder, names, count):
    """(frequencies, [complex columns]) of several wrdata files that must share their frequencies."""
    frequencies, found = None, []
    for name in names:
        scale, values = read_columns(Path(folder) / name, count)
        if frequencies is not None and (len(scale) != len(frequencies) or np.any(scale != frequencies)):
            raise AnalysisError(f"{folder}/{name} has other frequencies than {names[0]}")
        frequencies = scale
        found.append(values)
    return frequencies, found


def fitted_network(folder, probe, nodes):
    """The SmallSignal fitted to the node voltages of one added-capacitance case, with the drive from INN
    where no capacitance was added."""
    size = len(nodes)
    names = [f"{probe}_{node}.txt" for node in nodes] + (["drive.txt"] if probe == "none" else [])
    frequencies, columns = _responses(folder, names[:size], size)
    admittance = np.linalg.inv(np.stack(columns, axis=2))
    conductance, capacitance_part, residual = fit(frequencies, admittance)
    if residual > FIT_RESIDUAL:
        raise AnalysisError(f"{folder}: the AC response with {PROBE:g} F at {probe} departs from G + sC by "
                            f"{residual:.2g} of |Y|")
    drive_g = drive_c = np.zeros(size)
    if probe == "none":
        scale, (values,) = _responses(folder, names[size:], size + 1)
        if len(scale) != len(frequencies) or np.any(scale != frequencies):
            raise AnalysisError(f"{folder}/drive.txt has other frequencies than {names[0]}")
        drive = np.einsum("kij,kj->ki", admittance, values[:, :-1] / values[:, -1:])
        drive_g, drive_c, residual = fit(frequencies, drive)
        if residual > FIT_RESIDUAL:
            raise AnalysisError(f"{folder}: the drive from INN departs from G + sC by {residual:.2g}")
    return opamp.SmallSignal(list(nodes), conductance, capacitance_part, drive_g, drive_c)


def read_study(folder, corner, mim, nodes=opamp.NODES):
    """The study of one corner from a finished run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise AnalysisError(f"{folder}: no run.log")
    values = spice.figures(log.read_text())
    for name in ("ugf_hz", "phase_margin_deg"):
        if name not in values:
            raise AnalysisError(f"{log}: ngspice printed no {name}")
    base = fitted_network(folder, "none", nodes)
    moved = {}
    for node in nodes:
        network = fitted_network(folder, node, nodes)
        moved[node] = eigen_poles(network.conductance, network.capacitance)
    named = name_poles(eigen_poles(base.conductance, base.capacitance), moved)
    return Study(corner, mim, named, transfer_zeros(base), miller_zero_hz(base), values["ugf_hz"],
                 values["phase_margin_deg"])


def simulate(design, text, corner, folder, mim="nominal"):
    check_netlist(text, design)
    folder = Path(folder) / f"{corner}_{mim}"
    for stale in folder.glob("*.txt"):
        stale.unlink()
    spice.run(deck(design, text, spice.BY_NAME[corner], mim), folder)
    return read_study(folder, corner, mim)


# comparison

def within(hand_value, simulated, tolerance=TOLERANCE):
    return simulated > 0 and hand_value > 0 and abs(hand_value - simulated) <= tolerance * simulated


def figures(study):
    """{name: Hz} of the compared poles and the right-half-plane zero."""
    found = {node: study.poles[node].hertz for node in COMPARED}
    found[ZERO] = study.zero_hz
    return found


def compare(hand_studies, simulated_studies, corners=None):
    """Misses as (corner, name, hand Hz, ngspice Hz); every corner asked for must be on both sides."""
    corners = corners or [corner.name for corner in spice.CORNERS]
    misses = []
    for corner in corners:
        for side, studies in (("hand", hand_studies), ("ngspice", simulated_studies)):
            if corner not in studies:
                raise AnalysisError(f"no {side} study at {corner}")
        simulated = figures(simulated_studies[corner])
        for name, hertz in figures(hand_studies[corner]).items():
            if not within(hertz, simulated[name]):
                misses.append((corner, name, hertz, simulated[name]))
    return misses


def margin_pole(study):
    """(name, degrees) of the pole, other than the dominant one, or the zero that takes most phase at the UGF."""
    lags = {name: lag for name, lag in study.lags().items() if name != "o1"}
    name = max(lags, key=lags.get)
    return name, lags[name]


# command

def _doublet_text(node, paired):
    return f"{abs(paired[node]) / (2 * math.pi):.4g}" if node in paired else ""


def table(hand_study, simulated_study=None):
    """Poles by frequency with their doublet zeros and the phase each takes at the UGF, hand beside ngspice."""
    sides = [("hand", hand_study)] + ([("ngspice", simulated_study)] if simulated_study else [])
    head = f"{'pole':12} {'node':5}" + "".join(f" {label + ' Hz':>11} {'zero Hz':>9} {'deg':>5}" for label, _ in sides)
    if simulated_study:
        head += f" {'ratio':>6}"
    lines = [f"{hand_study.corner}, MIM {hand_study.mim}", head]
    paired = {label: study.doublets() for label, study in sides}
    lags = {label: study.lags() for label, study in sides}
    order = sorted(hand_study.poles, key=lambda node: hand_study.poles[node].hertz) + [ZERO]
    for node in order:
        line = f"{'gm10/Cc' if node == ZERO else ROLES[node]:12} {'rhp' if node == ZERO else node:5}"
        values = []
        for label, study in sides:
            hertz = study.zero_hz if node == ZERO else study.poles[node].hertz
            values.append(hertz)
            line += f" {hertz:11.4g} {_doublet_text(node, paired[label]):>9} {lags[label][node]:5.1f}"
        if simulated_study:
            line += f" {values[0] / values[1]:6.2f}"
        lines.append(line)
    for label, study in sides:
        name, lag = margin_pole(study)
        zeros = ", ".join(f"{zero.real / (2 * math.pi):.4g}" + (f"{zero.imag / (2 * math.pi):+.3g}j" if zero.imag else "")
                          for zero in study.zeros)
        lines.append(f"{label}: UGF {study.ugf_hz / 1e3:.1f} kHz, PM {study.phase_margin_deg:.1f} deg "
                     f"({study.root_margin_deg():.1f} from the roots); most phase after the dominant pole: "
                     f"{'gm10/Cc' if name == ZERO else ROLES[name]}, {lag:.1f} deg")
        lines.append(f"{label}: zeros (Hz) {zeros}")
    return lines


def add_command(commands):
    parser = commands.add_parser("poles", help="poles of ulv_opamp from the hand model, and from ngspice with --simulate")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in spice.CORNERS])
    parser.add_argument("--mim", choices=list(MIM_SETTINGS), default="nominal")
    parser.add_argument("--simulate", action="store_true", help="fit the same poles to ngspice on the schematic")
    parser.add_argument("--sizing", type=Path, default=sizing.SIZING)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.set_defaults(run=main)


def main(arguments):
    corners = arguments.corner or [corner.name for corner in spice.CORNERS]
    design = sizing.load_design(arguments.sizing)
    if not arguments.netlist.is_file():
        raise AnalysisError(f"no {arguments.netlist}; make opamp writes it")
    text = arguments.netlist.read_text()
    w, l, count = check_netlist(text, design)
    units = mim_units(w, l, arguments.folder / "mim")
    check_miller(design, units["nominal"], count)
    factor = units[arguments.mim] / units["nominal"]
    print(f"MIM unit {w:g} x {l:g} um: " + ", ".join(f"{mim} {value * 1e15:.2f} fF" for mim, value in units.items())
          + f"; Miller capacitor {design.cc * 1e12:.3g} pF x {factor:.3f}")

    model, capacitances = fits.load(), capacitance.load()
    hand_studies = {corner: hand(model, capacitances, design, corner, arguments.mim, factor) for corner in corners}
    simulated = {}
    if arguments.simulate:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = pool.map(lambda corner: simulate(design, text, corner, arguments.folder, arguments.mim), corners)
            simulated = {study.corner: study for study in done}
    for corner in corners:
        print()
        print("\n".join(table(hand_studies[corner], simulated.get(corner))))
    if arguments.simulate:
        misses = compare(hand_studies, simulated, corners)
        print()
        for corner, name, hertz, other in misses:
            print(f"beyond {TOLERANCE:.0%}: {corner} {'gm10/Cc' if name == ZERO else ROLES[name]}, "
                  f"hand {hertz:.4g} Hz, ngspice {other:.4g} Hz")
        print(f"{len(misses)} of {len(corners) * (len(COMPARED) + 1)} figures beyond {TOLERANCE:.0%}")
    return 0
