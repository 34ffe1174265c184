"""Hand analysis and sizing of ulv_multiplier, the body-driven four-quadrant multiplier of section 4.2."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ..kit import MODELS
from ..primitives.dtmos import check_sizes, fingers_of
from . import fits, spice

SIZING = fits.ROOT / "cells" / "ulv_multiplier" / "sizing.toml"
KAPPA = fits.ROOT / "cells" / "ulv_multiplier" / "kappa.toml"
FIXTURE = fits.ROOT / "tests" / "cases" / "multiplier" / "op.csv"
RUNS = fits.ROOT / "build" / "analysis" / "multiplier"
COMMAND = "python3 -m northresh_cells.analysis multiplier"
HEADER = f"# written by {COMMAND} --simulate"
COLUMNS = ("corner", "point", "vg", "vd", "vs", "vb", "id", "gm", "gmbs", "ibody")

# inputs about analog ground; the body input of a point is v_x, split as +-v_x/2 over the two bodies
GATE_BIAS = 0.0
BODY_BIAS = 0.0
INPUT = 0.05
POINTS = {"zero": 0.0, "input": INPUT}

# tail headroom points: (corner, total supply)
HEADROOM_POINTS = (("ss_cold", 0.5), ("ss_cold", 0.45), ("ff_hot", 0.45))
HEADROOM_THERMAL_VOLTAGES = 3

# the kappa second simulation and the linear input range are both held to 10 percent
COUPLING_TOLERANCE = 0.10
LINEARITY = 0.10

COMPARE_CORNER = "ss_cold"

# fixed choices
# 20 nA is the least tail of the tile's budget. The headroom at ss_cold fixes the core's current density, so a
# larger tail buys no bandwidth at the drains, only core area and supply current.
IB = 20e-9
# At L = 2 um the fitted ideal k_ratio, kappa_b / (1 - kappa), of the nfet core is 0.79 to 1.03 over the
# corners. At 1 um it falls to 0.64 under the 0.75 row, and at 4 um it reaches 1.24 against the 1.25 row.
CORE_LENGTH, CORE_FINGER = 2.0, 10.0
TAIL_LENGTH, TAIL_FINGER, TAIL_FINGERS = 4.0, 5.0, 2
# the short load keeps the core's drain-source voltage above 4 V_t at ss_cold and 0.45 V
LOAD_LENGTH, LOAD_FINGER, LOAD_FINGERS = 1.0, 5.0, 2

# searched choice: the least core fingers that keep the tail's headroom
CORE_FINGERS = range(1, 101)
# the core sits in weak inversion at least this far under its threshold at every corner
INVERSION_MARGIN = fits.WEAK_INVERSION_MARGIN
# extra tail headroom that the search asks for beyond 3 V_t, for the fit's error on the threshold
HEADROOM_MARGIN = 0.005

WORKERS = 2
GMIN = 1e-15
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class MultiplierError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    flavour: str
    w: float
    finger: float
    length: float
    dtmos: bool = False

    @property
    def fingers(self):
        return round(self.w / self.finger)


@dataclass(frozen=True)
class Design:
    ib: float
    core: Device
    tail: Device
    load: Device

    @property
    def sign(self):
        """+1 for an nfet core; a pfet core is solved in mirrored voltages."""
        return 1 if self.core.flavour == "n" else -1


@dataclass(frozen=True)
class Point:
    """Operating point, every voltage in the core's own sense (negated for a pfet core)."""
    corner: str
    supply: float
    vx: float
    vy: float
    cs: float
    drains: tuple
    currents: tuple
    tail_current: float
    tail_gate: float

    @property
    def tail_vds(self):
        return self.cs + self.supply / 2

    @property
    def core_vds(self):
        return min(self.drains) - self.cs


def devices(ib, core_fingers, core_flavour="n", core_length=CORE_LENGTH, core_finger=CORE_FINGER):
    """Core, tail and load of the four-quadrant cell; the tail and loads use the fixed sizes above."""
    load_flavour = "p" if core_flavour == "n" else "n"
    return Design(
        ib,
        Device("M1", "core", core_flavour, core_fingers * core_finger, core_finger, core_length),
        Device("M7", "tail", core_flavour, TAIL_FINGERS * TAIL_FINGER, TAIL_FINGER, TAIL_LENGTH),
        Device("M5", "load", load_flavour, LOAD_FINGERS * LOAD_FINGER, LOAD_FINGER, LOAD_LENGTH, dtmos=True),
    )


def _current(model, corner, device, vgs, vds, vsb=0.0):
    return model.current(corner, device.flavour, device.w, device.finger, device.length, vgs, vds, vsb)


def tail_gate(model, corner, design):
    """Gate voltage of the tail over its rail, from a reference diode of the tail's size carrying I_b."""
    tail = design.tail
    return brentq(lambda vgs: _current(model, corner, tail, vgs, vgs) - design.ib, 0.01, 0.8, xtol=1e-9)


def _inputs(vx, vy):
    # (gate, body) of M1 to M4 about their biases, drains as (M1, M4) on the first node and (M2, M3) on the second
    return ((vy / 2, vx / 2), (-vy / 2, vx / 2), (vy / 2, -vx / 2), (-vy / 2, -vx / 2))


DRAIN_OF = (0, 1, 1, 0)


def operating_point(model, corner, design, supply=spice.VDD, vx=0.0, vy=0.0):
    """Common source and drains of the cell with its tail mirrored from a diode at I_b."""
    if corner not in spice.BY_NAME:
        raise MultiplierError(f"no corner '{corner}'")
    core, tail, load = design.core, design.tail, design.load
    low, high = -supply / 2, supply / 2
    gate = tail_gate(model, corner, design)
    terminals = [(GATE_BIAS + gate_input, BODY_BIAS + body_input) for gate_input, body_input in _inputs(vx, vy)]

    def core_current(index, cs, drain):
        gate_voltage, body = terminals[index]
        return _current(model, corner, core, gate_voltage - cs, drain - cs, cs - body)

    def tail_current(cs):
        return _current(model, corner, tail, gate, cs - low)

    def load_current(drain):
        return model.dtmos_current(corner, load.flavour, load.w, load.finger, load.length, high - drain, high - drain)

    drains = [high - 0.15, high - 0.15]
    cs = low
    for _ in range(100):
        top = min(drains) - 1e-6

        def balance(voltage):
            drawn = sum(core_current(index, voltage, drains[DRAIN_OF[index]]) for index in range(4))
            return drawn - tail_current(voltage)

        cs_new = brentq(balance, low + 1e-6, top, xtol=1e-10)
        new = []
        for node in (0, 1):
            members = [index for index in range(4) if DRAIN_OF[index] == node]
            new.append(brentq(lambda drain: load_current(drain) - sum(core_current(index, cs_new, drain)
                                                                      for index in members),
                              cs_new + 1e-6, high - 1e-6, xtol=1e-10))
        moved = max(abs(cs_new - cs), *(abs(a - b) for a, b in zip(new, drains)))
        cs, drains = cs_new, new
        if moved < 1e-9:
            break
    else:
        raise MultiplierError(f"{corner}: operating point did not settle")

    currents = tuple(core_current(index, cs, drains[DRAIN_OF[index]]) for index in range(4))
    return Point(corner, supply, vx, vy, cs, tuple(drains), currents, tail_current(cs), gate)


def bias_of(point, index=0):
    """(vg, vd, vs, vb) of one core device, in the core's own sense."""
    gate_input, body_input = _inputs(point.vx, point.vy)[index]
    return GATE_BIAS + gate_input, point.drains[DRAIN_OF[index]], point.cs, BODY_BIAS + body_input


def couplings(model, design, corner, vg, vd, vs, vb, step=1e-4):
    """kappa (gm V_t / I) and kappa_b (gmb V_t / I) of the fitted core device at one bias."""
    core = design.core
    vt = spice.thermal_voltage(spice.BY_NAME[corner].temp)
    current = _current(model, corner, core, vg - vs, vd - vs, vs - vb)
    kappa = model.gm(corner, core.flavour, core.w, core.finger, core.length, vg - vs, vd - vs, vs - vb) * vt / current
    above = _current(model, corner, core, vg - vs, vd - vs, vs - vb + step)
    below = _current(model, corner, core, vg - vs, vd - vs, vs - vb - step)
    kappa_b = vt * math.log(below / above) / (2 * step)
    return kappa, kappa_b


def weak_inversion_margin(model, design, corner, vg, vs, vb):
    """How far the core's gate-source voltage sits under its fitted threshold at that body bias."""
    core = design.core
    sub, body = model.sub(corner, core.flavour, core.finger, core.length), \
        model.body(corner, core.flavour, core.finger, core.length)
    return fits.threshold(sub, body, vs - vb) - (vg - vs)


def constants(ib, kappa, kappa_b, vt):
    """Equation (12)'s k = I_b kappa (1 - kappa) / 4 V_t^2, and the same with the body's own coupling."""
    scale = ib / (4 * vt * vt)
    return scale * kappa * (1 - kappa), scale * kappa * kappa_b


def compression(x):
    return 1.0 if abs(x) < 1e-9 else math.tanh(x) / x


def input_range(kappa, kappa_b, vt, limit=LINEARITY):
    """Largest |v_y| alone, |v_x| alone and equal |v_x| = |v_y| whose tanh product is within limit of linear."""
    if not (kappa > 0 and kappa_b > 0 and vt > 0):
        raise MultiplierError(f"couplings {kappa:g} and {kappa_b:g} must be positive")

    def edge(ratio):
        return brentq(lambda volts: ratio(volts) - (1 - limit), 1e-9, 10.0, xtol=1e-12)

    return (edge(lambda v: compression(kappa * v / (2 * vt))),
            edge(lambda v: compression(kappa_b * v / (2 * vt))),
            edge(lambda v: compression(kappa * v / (2 * vt)) * compression(kappa_b * v / (2 * vt))))


def headroom_target(corner):
    return HEADROOM_THERMAL_VOLTAGES * spice.thermal_voltage(spice.BY_NAME[corner].temp)


def headroom(model, design, points=HEADROOM_POINTS):
    """(corner, supply, tail drain-source voltage) at each headroom point, inputs at zero."""
    return [(corner, supply, operating_point(model, corner, design, supply).tail_vds) for corner, supply in points]


def least_headroom(rows):
    """The headroom row with the least tail voltage over its 3 V_t target."""
    rows = list(rows)
    if not rows:
        raise MultiplierError("no headroom points to judge")
    for corner, supply, vds in rows:
        if not math.isfinite(vds):
            raise MultiplierError(f"{corner} at {supply:g} V: tail voltage {vds} is not a number")
    return min(rows, key=lambda row: row[2] / headroom_target(row[0]))


def short_headroom(rows, margin=0.0):
    return [row for row in rows if row[2] < headroom_target(row[0]) + margin]


def choose(model, ib=IB):
    """The fewest core fingers that keep the tail 3 V_t plus HEADROOM_MARGIN above VSS at every headroom point
    and the core in weak inversion at every corner."""
    for count in CORE_FINGERS:
        design = devices(ib, count)
        if short_headroom(headroom(model, design), HEADROOM_MARGIN):
            continue
        inversion = []
        for corner in spice.CORNERS:
            vg, _, vs, vb = bias_of(operating_point(model, corner.name, design))
            inversion.append(weak_inversion_margin(model, design, corner.name, vg, vs, vb))
        if min(inversion) >= INVERSION_MARGIN:
            return design
    raise MultiplierError(f"no core up to {CORE_FINGERS[-1]} fingers keeps the tail's headroom at {ib * 1e9:g} nA")


# second simulation

def deck(design, corner, biases):
    """One core device per point, its terminals held at the hand's bias, in the real voltage sense."""
    core = design.core
    count = core.fingers
    check_sizes(MODELS[core.flavour], core.w, core.length, count)
    # gmin is set far under the junction currents at 0 C, as in the fit sweeps
    lines = [f"ulv_multiplier core device {core.w:g}/{core.length:g} um at {corner.name}", *spice.header(corner),
             f".option gmin={GMIN:g}"]
    probes = []
    sign = design.sign
    for index, (name, (vg, vd, vs, vb)) in enumerate(biases.items()):
        lines += ["", f"* point {name}"]
        lines += [f"v{terminal}{index} {terminal}{index} 0 {sign * voltage:.6f}"
                  for terminal, voltage in zip("gdsb", (vg, vd, vs, vb))]
        lines += fingers_of(MODELS[core.flavour], core.finger, core.length, count, f"xc{index}_",
                            f"d{index} g{index} s{index} b{index}")
        instances = [f"@m.xc{index}_{finger}.m{MODELS[core.flavour]}" for finger in range(1, count + 1)]
        for quantity in ("gm", "gmbs"):
            probes += [f"let {quantity}_{index} = {' + '.join(f'{instance}[{quantity}]' for instance in instances)}",
                       f"echo \"{quantity}_{index} = $&{quantity}_{index}\""]
        # currents into the drain and body terminals, read through their sources
        probes += [f"let id_{index} = -i(vd{index})", f"echo \"id_{index} = $&id_{index}\"",
                   f"let ibody_{index} = -i(vb{index})", f"echo \"ibody_{index} = $&ibody_{index}\""]
    lines += ["", ".control", "op", *probes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(output, corner, names, sign=1):
    """{point: (id, gm, gmbs, ibody)} from one run's printed lines, in the core's own sense."""
    found = [float(text) for text in TEMPERATURE.findall(output)]
    if len(found) != 1 or abs(found[0] - corner.temp) > 1e-6:
        raise spice.SimulationError(f"{corner.name}: operating point ran at {found} C, not at {corner.temp:g} C")
    values = spice.figures(output)
    results = {}
    for index, name in enumerate(names):
        keys = [f"{quantity}_{index}" for quantity in ("id", "gm", "gmbs", "ibody")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise spice.SimulationError(f"{corner.name}: ngspice printed no {', '.join(missing)}")
        drain, gm, gmbs, body = (values[key] for key in keys)
        drain, body = sign * drain, sign * body
        if not all(math.isfinite(value) for value in (drain, gm, gmbs, body)) or drain <= 0 or gm <= 0 or gmbs <= 0:
            raise spice.SimulationError(f"{corner.name} point {name}: id {drain:g} A, gm {gm:g} S and gmbs "
                                        f"{gmbs:g} S must be positive")
        results[name] = (drain, gm, gmbs, body)
    return results


def simulate(model, design, folder=RUNS):
    """Rows of the fixture: the hand's bias and ngspice's id, gm, gmbs and body current at every corner and point."""
    def one(corner):
        biases = {name: bias_of(operating_point(model, corner.name, design, vx=vx)) for name, vx in POINTS.items()}
        output = spice.run(deck(design, corner, biases), Path(folder) / corner.name, name="core")
        measured = read_run(output, corner, list(biases), design.sign)
        return [(corner.name, name, *biases[name], *measured[name]) for name in biases]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [row for rows in pool.map(one, spice.CORNERS) for row in rows]


def write_fixture(path, rows):
    lines = [HEADER, ",".join(COLUMNS)]
    for corner, point, *numbers in rows:
        lines.append(",".join([corner, point, *(f"{value:.7g}" for value in numbers)]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_fixture(path=FIXTURE):
    """{(corner, point): (vg, vd, vs, vb, id, gm, gmbs, ibody)}, every corner and point present once."""
    path = Path(path)
    if not path.is_file():
        raise MultiplierError(f"{path}: missing, remake it with {COMMAND} --simulate")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise MultiplierError(f"{path}:1: expected the header line '{HEADER}'")
    if len(lines) < 2 or lines[1].strip() != ",".join(COLUMNS):
        raise MultiplierError(f"{path}:2: expected the columns {','.join(COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.strip().split(",")
        if len(fields) != len(COLUMNS):
            raise MultiplierError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
        corner, point, *texts = fields
        if corner not in spice.BY_NAME or point not in POINTS:
            raise MultiplierError(f"{path}:{number}: unknown corner '{corner}' or point '{point}'")
        try:
            values = tuple(float(text) for text in texts)
        except ValueError:
            raise MultiplierError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values) or min(values[4:7]) <= 0:
            raise MultiplierError(f"{path}:{number}: id, gm and gmbs must be positive numbers")
        if (corner, point) in rows:
            raise MultiplierError(f"{path}:{number}: second row for {corner} {point}")
        rows[corner, point] = values
    missing = [f"{corner.name} {point}" for corner in spice.CORNERS for point in POINTS
               if (corner.name, point) not in rows]
    if missing:
        raise MultiplierError(f"{path}: no rows for {', '.join(missing)}")
    return rows


def simulated_couplings(row, corner):
    """gm V_t / I and gmb V_t / I of one fixture row."""
    drain, gm, gmbs = row[4:7]
    vt = spice.thermal_voltage(spice.BY_NAME[corner].temp)
    return gm * vt / drain, gmbs * vt / drain


def coupling_misses(pairs, tolerance=COUPLING_TOLERANCE):
    """Labels of the fitted couplings further than tolerance from their simulated values.

    pairs maps a label to ((kappa, kappa_b) fitted, (kappa, kappa_b) simulated)."""
    found = []
    for label, (fitted, simulated) in pairs.items():
        for name, fit, sim in zip(("kappa", "kappa_b"), fitted, simulated):
            if not (math.isfinite(fit) and math.isfinite(sim) and sim > 0):
                raise MultiplierError(f"{label}: {name} fitted {fit} against simulated {sim}")
            if abs(fit / sim - 1) > tolerance:
                found.append(f"{label} {name}: fit {fit:.3f}, ngspice {sim:.3f}")
    return found


def compare(model, design, rows, bias_tolerance=1e-3):
    """Fitted against simulated couplings at the fixture's bias, after checking the bias is the hand's own."""
    pairs = {}
    for corner in spice.CORNERS:
        for name, vx in POINTS.items():
            row = rows[corner.name, name]
            hand = bias_of(operating_point(model, corner.name, design, vx=vx))
            if max(abs(a - b) for a, b in zip(hand, row[:4])) > bias_tolerance:
                raise MultiplierError(f"{corner.name} {name}: the fixture's bias {row[:4]} is not the hand's "
                                      f"{tuple(round(value, 4) for value in hand)}, remake it with {COMMAND} --simulate")
            pairs[f"{corner.name} {name}"] = (couplings(model, design, corner.name, *row[:4]),
                                              simulated_couplings(row, corner.name))
    return pairs


# tables

def corner_rows(model, design):
    rows = []
    for corner in spice.CORNERS:
        vt = spice.thermal_voltage(corner.temp)
        point = operating_point(model, corner.name, design)
        kappa, kappa_b = couplings(model, design, corner.name, *bias_of(point))
        k12, kbody = constants(point.tail_current, kappa, kappa_b, vt)
        rows.append((corner.name, point, kappa, kappa_b, k12, kbody, input_range(kappa, kappa_b, vt)))
    return rows


# instances of each sized device: (name, role, drain gate source body), on the nets of the schematic
# the output mirror M9 and M11 is sized for the output at zero input, not here
INSTANCES = {
    "core": (("M1", "core", "da VYP cs VXP"), ("M2", "core", "db VYN cs VXP"), ("M3", "core", "db VYP cs VXN"),
             ("M4", "core", "da VYN cs VXN")),
    "load": (("M5", "load", "da da VDD da"), ("M8", "load copy", "IOUT da VDD da"),
             ("M6", "load", "db db VDD db"), ("M10", "load copy", "nm db VDD db")),
    "tail": (("M7", "tail", "cs nb VSS VSS"), ("M12", "tail diode", "nb nb VSS VSS")),
}


def sizing_text(design):
    lines = [f"# written by {COMMAND}", f"ib_na = {design.ib * 1e9:g}", ""]
    for device in (design.core, design.load, design.tail):
        for name, role, nets in INSTANCES[device.role]:
            lines += ["[[device]]", f'name = "{name}"', f'role = "{role}"', f'flavour = "{device.flavour}"',
                      f"dtmos = {'true' if device.dtmos else 'false'}", f"w = {device.w:g}", f"finger = {device.finger:g}",
                      f"length = {device.length:g}", f"fingers = {device.fingers}", f'nets = "{nets}"', ""]
    return "\n".join(lines)


def kappa_text(rows):
    """The fitted kappa of each corner, in the table that the mult bench's post script reads."""
    lines = [f"# written by {COMMAND}; kappa of the core device at its bias, for python3 -m northresh_cells.mult"]
    for name, _, kappa, _, _, _, _ in rows:
        corner = next(corner for corner in spice.CORNERS if corner.name == name)
        lines += ["", "[[corner]]", f'process = "{corner.process}"', f"temp = {corner.temp:g}", f"kappa = {kappa:.4f}"]
    return "\n".join(lines) + "\n"


def add_command(commands):
    parser = commands.add_parser("multiplier", help="hand analysis and sizing of ulv_multiplier")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--kappa", type=Path, default=KAPPA)
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--simulate", action="store_true",
                        help="rerun the core device in ngspice at every corner and rewrite the fixture")
    parser.set_defaults(run=main)


def main(arguments):
    model = fits.load()
    design = choose(model)
    core, tail, load = design.core, design.tail, design.load
    print(f"I_b {design.ib * 1e9:g} nA; core M1 to M4 nfet {core.w:g}/{core.length:g} um ({core.fingers} fingers), "
          f"tail M7 nfet {tail.w:g}/{tail.length:g} um, loads M5 and M6 DTMOS pfet {load.w:g}/{load.length:g} um")
    arguments.sizing.parent.mkdir(parents=True, exist_ok=True)
    arguments.sizing.write_text(sizing_text(design))
    print(f"wrote {arguments.sizing}")
    arguments.kappa.write_text(kappa_text(corner_rows(model, design)))
    print(f"wrote {arguments.kappa}")

    print("\nbias and couplings at zero input, k in nA/V^2, input ranges in mV")
    print(f"{'corner':8} {'I_tail nA':>9} {'CS mV':>6} {'drain mV':>8} {'VDS core mV':>11} {'kappa':>6} {'kappa_b':>7} "
          f"{'sum':>5} {'k_ratio':>7} {'k':>6} {'k_b':>6} {'vy':>5} {'vx':>5} {'both':>5}")
    for corner, point, kappa, kappa_b, k12, kbody, (vy, vx, both) in corner_rows(model, design):
        print(f"{corner:8} {point.tail_current * 1e9:9.2f} {point.cs * 1e3:6.1f} {point.drains[0] * 1e3:8.1f} "
              f"{point.core_vds * 1e3:11.1f} {kappa:6.3f} {kappa_b:7.3f} {kappa + kappa_b:5.3f} {kbody / k12:7.3f} "
              f"{k12 * 1e9:6.1f} {kbody * 1e9:6.1f} {vy * 1e3:5.1f} {vx * 1e3:5.1f} {both * 1e3:5.1f}")

    print(f"\ntail headroom, target {HEADROOM_THERMAL_VOLTAGES} V_t")
    rows = headroom(model, design)
    for corner, supply, vds in rows:
        print(f"{corner:8} {supply:4g} V  tail VDS {vds * 1e3:5.1f} mV, target {headroom_target(corner) * 1e3:4.1f} mV")
    corner, supply, vds = least_headroom(rows)
    print(f"least: {corner} at {supply:g} V, {vds / headroom_target(corner):.2f} times the target")

    print(f"\nnfet and pfet cores of the same size at {COMPARE_CORNER}, zero input")
    print(f"{'core':5} {'CS mV':>6} {'tail VDS mV':>11} {'kappa':>6} {'kappa_b':>7} {'1-kappa':>7} {'k_ratio':>7}")
    for flavour in ("n", "p"):
        trial = devices(design.ib, core.fingers, flavour)
        point = operating_point(model, COMPARE_CORNER, trial)
        kappa, kappa_b = couplings(model, trial, COMPARE_CORNER, *bias_of(point))
        print(f"{flavour}fet  {trial.sign * point.cs * 1e3:6.1f} {point.tail_vds * 1e3:11.1f} {kappa:6.3f} "
              f"{kappa_b:7.3f} {1 - kappa:7.3f} {kappa_b / (1 - kappa):7.3f}")

    if arguments.simulate:
        write_fixture(arguments.fixture, simulate(model, design))
        print(f"\nwrote {arguments.fixture}")
    fixture = read_fixture(arguments.fixture)
    pairs = compare(model, design, fixture)
    print(f"\nngspice operating point of M1 at the hand's bias ({arguments.fixture.name}); the input point has "
          f"v_x = {INPUT * 1e3:g} mV, so M1's body sits {INPUT * 500:g} mV above analog ground")
    print(f"{'corner':8} {'point':6} {'hand nA':>7} {'id nA':>6} {'kappa':>6} {'sim':>6} {'kappa_b':>7} {'sim':>6} "
          f"{'forward mV':>10} {'body pA':>8} {'I_tail nA':>9}")
    for corner in spice.CORNERS:
        for name, vx in POINTS.items():
            row = fixture[corner.name, name]
            (kappa, kappa_b), (sim, sim_b) = pairs[f"{corner.name} {name}"]
            point = operating_point(model, corner.name, design, vx=vx)
            print(f"{corner.name:8} {name:6} {point.currents[0] * 1e9:7.2f} {row[4] * 1e9:6.2f} {kappa:6.3f} {sim:6.3f} "
                  f"{kappa_b:7.3f} {sim_b:6.3f} {(row[3] - row[2]) * 1e3:10.1f} {row[7] * 1e12:8.3f} "
                  f"{point.tail_current * 1e9:9.2f}")
    missed = coupling_misses(pairs)
    print("couplings beyond 10 percent of ngspice: " + (", ".join(missed) if missed else "none"))
    short = short_headroom(rows)
    print("tail headroom under 3 V_t: " + (", ".join(f"{corner} at {supply:g} V" for corner, supply, _ in short)
                                           if short else "none"))
    return 0 if not missed and not short else 1
