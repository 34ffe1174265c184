"""Second calculations of ct_comparator's delay and offset, set against signoff's ct_step and ct_offset benches."""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from northresh_cells import runs
from northresh_cells.analysis import offset_budget, sizing, spice
from northresh_cells.analysis.opamp import AnalysisError
from northresh_cells.analysis.poles import instance, subcircuits

ROOT = Path(__file__).resolve().parents[2]

CONFIG = Path("signoff/comparator.toml")
CELL = "ct_comparator"
CORNER = "tt_cold"
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
CHAIN = ("XINV1", "XINV2")
STEP_DECK = Path("benches/comparator/ct_step.sp")
BUDGET = Path("tests/cases/offset_budget")
FOLDER = Path("build/comparator/crosscheck")

# delay
# the estimate came within 0.7 percent of the bench at tt_cold and the two edges differ by 17 percent, so the
# tolerance sits well under that difference to fail an estimate set against the other edge
DELAY_TOLERANCE = 0.10
LEVELS = 20
PROBE_HZ = 1e3
HOLD_AT = 10e-6
SETTLE = 80e-6
SWEEP_STEP = 0.2e-3

# offset
OFFSET_TOLERANCE = offset_budget.TOLERANCE
SAMPLES = 30
COPIES = 100
SEED = 1
GAIN_STEP = 0.05e-3
SPREAD_SPAN = 0.06
SPREAD_STEP = 0.5e-3

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class CrosscheckError(ValueError):
    """The second calculation cannot be made or compared."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise CrosscheckError(f"cannot read the SPICE number {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


# bench and netlist

@dataclass(frozen=True)
class Step:
    low: float
    high: float
    ramp: float
    load: float


def read_step(path):
    """Input levels, edge time and OUT load of the step bench."""
    text = Path(path).read_text()
    source = re.search(r"(?im)^vinp\s+inp\s+0\s+pwl\s*\(([^)]*)\)", text)
    load = re.search(r"(?im)^cout\s+out\s+0\s+(\S+)\s*$", text)
    if source is None or load is None:
        raise CrosscheckError(f"{path} has no pwl source vinp or no capacitor cout on OUT")
    words = [spice_number(word) for word in source[1].split()]
    if len(words) < 6 or len(words) % 2:
        raise CrosscheckError(f"{path}: the pwl of vinp is not a list of time and value pairs")
    times, values = words[0::2], words[1::2]
    low = values[0]
    rising = next((index for index, value in enumerate(values) if value != low), None)
    if rising is None or values[rising] <= low or low not in values[rising:]:
        raise CrosscheckError(f"{path}: INP does not step up from {low:g} V and back")
    return Step(low, values[rising], times[rising] - times[rising - 1], spice_number(load[1]))


def netlist_path(config, root=ROOT):
    """The schematic netlist that signoff simulates for the comparator."""
    cells = [entry for entry in runs.load_config(config, root).get("cell", []) if entry.get("name") == CELL]
    if len(cells) != 1 or not cells[0].get("schematic"):
        raise CrosscheckError(f"{config} names no schematic netlist of {CELL}")
    path = Path(root) / cells[0]["schematic"]
    if not path.is_file():
        raise CrosscheckError(f"no {path}; make comparator writes it")
    return path


def comparator_lines(text):
    """Instance lines of the comparator, to be placed at the top level of a deck on the same net names."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise CrosscheckError(f"the netlist holds no subcircuit {CELL}")
    ports, lines = cells[CELL]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise CrosscheckError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nets = {name.upper(): set(nodes) for name, nodes, _, _ in map(instance, lines)}
    for name, wanted in zip(CHAIN, ({"o1", "n1"}, {"n1", "out"})):
        if not wanted <= nets.get(name, set()):
            raise CrosscheckError(f"{CELL} has no instance {name} on {' and '.join(sorted(wanted))}")
    return lines


def chain_lines(lines, suffix="", nets=None):
    """The two inverters alone, their nets renamed by nets and their names given suffix."""
    nets = nets or {}
    found = []
    for line in lines:
        name, nodes, cell, parameters = instance(line)
        if name.upper() in CHAIN:
            words = [f"{name}{suffix}", *(nets.get(node, node) for node in nodes), cell,
                     *(f"{key}={value}" for key, value in parameters.items())]
            found.append(" ".join(words))
    return found


def load_corner(config, name, root=ROOT):
    try:
        row = runs.corner(config, name, root)
        return offset_budget.Corner(row["name"], row["process"], float(row["temp"]), float(row["vdd"]),
                                    row.get("res"), row.get("cap"))
    except (runs.RunError, KeyError, TypeError, ValueError) as error:
        raise CrosscheckError(f"cannot read the corner {name} of {config}: {error}") from None


def supplies(corner):
    return [f"vvdd vdd 0 {corner.vdd / 2:g}", f"vvss vss 0 {-corner.vdd / 2:g}"]


def deck(title, corner, netlist, body, control, mismatch=False, seed=None):
    lines = [f"ct_comparator {title} at {corner.name}", *offset_budget.header(corner, mismatch)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {netlist}", *supplies(corner), *body, ".control", "set numdgt=10", *control, ".endc",
              *offset_budget.switches(mismatch), ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name, names):
    try:
        output = spice.run(text, folder, name)
        return offset_budget.read_figures(output, names)
    except (spice.SimulationError, AnalysisError) as error:
        raise CrosscheckError(f"{Path(folder) / name}.sp: {error}") from None


def comparator(lines, level, load):
    return ["ibias ibias vss 20n", "vinn inn 0 0", f"vinp inp 0 dc {level:g}", *lines, f"cout out 0 {load:g}"]


# delay

@dataclass(frozen=True)
class Edge:
    """One edge of the step, with every piece of its delay estimate (volts, amperes, farads, seconds)."""
    name: str
    final_input: float
    start: float
    final: float
    trip: float
    levels: tuple
    currents: tuple
    capacitances: tuple
    lag: float
    chain: float

    @property
    def slew(self):
        """Time for the held-level currents to carry o1 from its start to the trip point."""
        step = np.diff(np.asarray(self.levels))
        inverse = np.asarray(self.capacitances) / np.abs(np.asarray(self.currents))
        return float(np.sum(np.abs(step) * (inverse[1:] + inverse[:-1]) / 2))

    @property
    def first_order(self):
        """C dV / I with the current and capacitance at the start level alone."""
        return self.capacitances[0] * abs(self.trip - self.start) / abs(self.currents[0]) + self.chain

    @property
    def total(self):
        return self.lag + self.slew + self.chain


def start_levels(lines, step, corner, netlist, folder):
    """o1 with the input at each level of the step, the comparator free."""
    control = ["op", "let o1_low = v(o1)", "print o1_low", f"alter vinp dc = {step.high:g}", "op",
               "let o1_high = v(o1)", "print o1_high"]
    text = deck("o1 levels", corner, netlist, comparator(lines, step.low, step.load), control)
    values = simulate(text, folder, "levels", ["o1_low", "o1_high"])
    return values["o1_low"], values["o1_high"]


def chain_trip(lines, corner, netlist, folder):
    """Level of o1 that puts OUT at analog ground, from a DC sweep of the two inverters alone."""
    half = corner.vdd / 2
    body = [f"vo1 o1 0 dc {-half:g}", *chain_lines(lines)]
    control = [f"dc vo1 {-half:g} {half:g} {SWEEP_STEP:g}", "meas dc trip when v(out)=0 cross=1"]
    return simulate(deck("chain trip point", corner, netlist, body, control), folder, "trip", ["trip"])["trip"]


def held_path(lines, step, corner, netlist, folder, edges):
    """Current into o1 and capacitance of o1 along each edge's path, o1 held by a source at each level."""
    body = [*comparator(lines, step.low, step.load), "vhold o1 0 dc 0 ac 1"]
    control, names = [], []
    for name, final_input, levels in edges:
        control.append(f"alter vinp dc = {final_input:g}")
        for index, level in enumerate(levels):
            current, capacitance = f"current_{name}_{index}", f"capacitance_{name}_{index}"
            control += [f"alter vhold dc = {level:.9g}", "op", f"let {current} = i(vhold)", f"print {current}",
                        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                        f"let {capacitance} = -imag(i(vhold)) / (2 * pi * {PROBE_HZ:g})", f"print {capacitance}"]
            names += [current, capacitance]
    return simulate(deck("o1 held", corner, netlist, body, control), folder, "held", names)


def stage_lag(lines, step, corner, netlist, folder, name, initial, final_input, level):
    """Delay of the first stage's output current after the input step, o1 held at its start level.

    The lag is the current's shortfall against its final value, integrated over the step and divided by the
    change of current, which is the delay of a step that delivers the same charge."""
    end = HOLD_AT + step.ramp
    stop = end + SETTLE
    body = ["ibias ibias vss 20n", "vinn inn 0 0",
            f"vinp inp 0 pwl(0 {initial:g} {HOLD_AT:g} {initial:g} {end:g} {final_input:g})", *lines,
            f"cout out 0 {step.load:g}", f"vhold o1 0 dc {level:.9g}"]
    control = [f"tran 0.02u {stop:g}", f"meas tran before find i(vhold) at={HOLD_AT:g}",
               f"meas tran settled find i(vhold) at={stop:g}", f"meas tran late find i(vhold) at={end + SETTLE / 2:g}",
               f"meas tran integral integ i(vhold) from={end:g} to={stop:g}", "let charge = integral",
               "print charge"]
    values = simulate(deck(f"stage lag, {name}", corner, netlist, body, control), folder, f"lag_{name}",
                      ["before", "settled", "late", "charge"])
    change = values["settled"] - values["before"]
    if change == 0 or abs(values["late"] - values["settled"]) > 0.01 * abs(change):
        raise CrosscheckError(f"{name}: the first stage's current has not settled {SETTLE * 1e6:g} us after the step")
    delivered = (values["charge"] - values["before"] * SETTLE) / change
    return SETTLE - delivered, values["settled"]


def chain_delay(lines, step, corner, netlist, folder, name, start, final, trip, rate):
    """OUT at analog ground after o1 passes the trip point, o1 ramped at the first stage's slew there."""
    duration = abs(final - start) / rate
    stop = HOLD_AT + duration + 10e-6
    body = [f"vo1 o1 0 pwl(0 {start:.9g} {HOLD_AT:g} {start:.9g} {HOLD_AT + duration:.9g} {final:.9g})",
            *chain_lines(lines), f"cout out 0 {step.load:g}"]
    control = [f"tran 0.01u {stop:.6g}", "meas tran crossing when v(out)=0 cross=1"]
    values = simulate(deck(f"chain delay, {name}", corner, netlist, body, control), folder, f"chain_{name}",
                      ["crossing"])
    return values["crossing"] - (HOLD_AT + abs(trip - start) / rate)


def estimate_delay(config=CONFIG, corner_name=CORNER, folder=FOLDER, root=ROOT, step_deck=STEP_DECK):
    """{rise, fall: Edge} at one corner on the netlist that the configuration names."""
    folder = Path(folder)
    corner = load_corner(config, corner_name, root)
    netlist = netlist_path(config, root)
    lines = comparator_lines(netlist.read_text())
    step = read_step(Path(root) / step_deck)

    low, high = start_levels(lines, step, corner, netlist, folder)
    trip = chain_trip(lines, corner, netlist, folder)
    # OUT is high for INP above INN, so o1 must sit below the trip point at the low input and above it at the high one
    if not low < trip < high:
        raise CrosscheckError(f"o1 sits at {low:.4f} V and {high:.4f} V for the two inputs, which do not straddle "
                              f"the trip point {trip:.4f} V")

    plans = [("rise", step.low, step.high, low, high), ("fall", step.high, step.low, high, low)]
    paths = [(name, final_input, tuple(np.linspace(start, trip, LEVELS + 1)))
             for name, _, final_input, start, _ in plans]
    held = held_path(lines, step, corner, netlist, folder, paths)

    edges = {}
    for (name, initial, final_input, start, final), (_, _, levels) in zip(plans, paths):
        currents = tuple(held[f"current_{name}_{index}"] for index in range(len(levels)))
        capacitances = tuple(held[f"capacitance_{name}_{index}"] for index in range(len(levels)))
        sense = 1 if final > start else -1
        stalled = [level for level, current in zip(levels, currents) if sense * current <= 0]
        if stalled:
            raise CrosscheckError(f"{name}: the first stage cannot move o1 past {stalled[0]:.4f} V "
                                  "toward the trip point")
        if min(capacitances) <= 0:
            raise CrosscheckError(f"{name}: o1 reads a capacitance of {min(capacitances):g} F")
        lag, settled = stage_lag(lines, step, corner, netlist, folder, name, initial, final_input, start)
        # the settled current of the lag run is the held current at the start level, run again
        if not math.isclose(settled, currents[0], rel_tol=0.02):
            raise CrosscheckError(f"{name}: the lag run settles at {settled:.4g} A, "
                                  f"the held level draws {currents[0]:.4g} A")
        rate = abs(currents[-1]) / capacitances[-1]
        chain = chain_delay(lines, step, corner, netlist, folder, name, start, final, trip, rate)
        edges[name] = Edge(name, final_input, start, final, trip, levels, currents, capacitances, lag, chain)
    return edges


@dataclass(frozen=True)
class Miss:
    what: str
    estimate: float
    figure: float

    def __str__(self):
        return f"{self.what}: estimate {self.estimate:.4g} against {self.figure:.4g}"


def within(estimate, figure, tolerance):
    return (math.isfinite(estimate) and math.isfinite(figure) and estimate > 0 and figure > 0
            and abs(estimate - figure) <= tolerance * figure)


def compare_delay(estimates, figures, tolerance=DELAY_TOLERANCE):
    """Misses of {rise, fall: estimated us} against the bench's {rise_us, fall_us}."""
    misses = []
    for edge in ("rise", "fall"):
        if edge not in estimates:
            raise CrosscheckError(f"no {edge} estimate")
        key = f"{edge}_us"
        if key not in figures:
            raise CrosscheckError(f"the bench printed no {key}")
        if not within(estimates[edge], figures[key], tolerance):
            misses.append(Miss(key, estimates[edge], figures[key]))
    return misses


def delay_figures(output, corner):
    """{rise_us, fall_us, ...} from what signoff sim printed for ct_step at one corner."""
    # bench_figures lets float() raise its own ValueError on a number such as 5.55.59, so both are caught
    try:
        figures = runs.bench_figures(output, "ct_step", corner)
    except ValueError as error:
        raise CrosscheckError(f"cannot read the ct_step figures at {corner}: {error}") from None
    missing = [key for key in ("rise_us", "fall_us") if key not in figures]
    if missing:
        raise CrosscheckError(f"ct_step printed no {', '.join(missing)} at {corner}")
    return figures


def bench_delay(config, corner, out, root=ROOT):
    """Figures of ct_step at one corner on the schematic netlist, and the command that made them."""
    try:
        output, command = runs.simulate(config, ["ct_step"], [corner], out, "schematic", root=root, jobs=1)
    except runs.RunError as error:
        raise CrosscheckError(str(error)) from None
    try:
        return delay_figures(output, corner), command
    except CrosscheckError as error:
        raise CrosscheckError(f"{' '.join(command)}: {error}\n{output}") from None


# offset

@dataclass(frozen=True)
class OffsetEstimate:
    budget: float
    trip_sigma: float
    gain: float

    @property
    def inverter(self):
        """Trip-point spread of the inverters referred to the input."""
        return self.trip_sigma / self.gain

    @property
    def predicted(self):
        return math.hypot(self.budget, self.inverter)


def budget_sigma(folder=BUDGET, corner=CORNER):
    """Predicted offset sigma of the op-amp's first stage from a recorded offset budget run, in V."""
    folder = Path(folder)
    try:
        design = sizing.load_design(folder / "sizing.toml")
        sensitivity = offset_budget.read_sensitivity((folder / f"sensitivity_{corner}.out").read_text(), design,
                                                     corner)
        sigmas = offset_budget.read_sigmas((folder / f"sigma_{corner}.out").read_text(), design.devices)
        return offset_budget.budget(sensitivity, sigmas).predicted()
    except (OSError, AnalysisError) as error:
        raise CrosscheckError(f"cannot read the offset budget in {folder}: {error}") from None


def trip_spread(lines, corner, netlist, folder, copies=COPIES, seed=SEED):
    """Sigma of the level of o1 that puts OUT at analog ground, over mismatch copies of the two inverters."""
    nominal = chain_trip(lines, corner, netlist, folder)
    body = [f"vo1 o1 0 dc {nominal:.6g}"]
    for copy in range(1, copies + 1):
        body += chain_lines(lines, f"_{copy}", {"n1": f"n1_{copy}", "out": f"out_{copy}"})
    control = [f"dc vo1 {nominal - SPREAD_SPAN:.6g} {nominal + SPREAD_SPAN:.6g} {SPREAD_STEP:g}"]
    for copy in range(1, copies + 1):
        control.append(f"meas dc trip_{copy} when v(out_{copy})=0 cross=1")
    names = [f"trip_{copy}" for copy in range(1, copies + 1)]
    values = simulate(deck("trip-point spread", corner, netlist, body, control, mismatch=True, seed=seed),
                      folder, "trip_spread", names)
    trips = [values[name] for name in names]
    sigma = statistics.stdev(trips)
    if not sigma > 0:
        raise CrosscheckError(f"the {copies} inverter copies share one trip point, so mismatch did not act")
    return sigma


def stage_gain(lines, load, corner, netlist, folder):
    """Slope of o1 against INP where OUT crosses analog ground, the comparator without mismatch."""
    control = [f"dc vinp -20m 20m {GAIN_STEP:g}", "let slope = deriv(v(o1))",
               "meas dc gain find slope when v(out)=0 cross=1"]
    values = simulate(deck("first-stage gain", corner, netlist, comparator(lines, 0, load), control), folder, "gain",
                      ["gain"])
    if not values["gain"] > 1:
        raise CrosscheckError(f"o1 moves {values['gain']:.3g} V per volt of input at the threshold")
    return values["gain"]


def estimate_offset(config=CONFIG, corner_name=CORNER, folder=FOLDER, root=ROOT, budget=BUDGET, step_deck=STEP_DECK):
    folder = Path(folder)
    corner = load_corner(config, corner_name, root)
    netlist = netlist_path(config, root)
    lines = comparator_lines(netlist.read_text())
    load = read_step(Path(root) / step_deck).load
    return OffsetEstimate(budget_sigma(Path(root) / budget, corner_name), trip_spread(lines, corner, netlist, folder),
                          stage_gain(lines, load, corner, netlist, folder))


def sample_sigma(samples, count=SAMPLES):
    """Sigma in mV of {seed: vos_mv}, which must hold exactly the seeds 1 to count."""
    seeds = sorted(samples)
    if seeds != list(range(1, count + 1)):
        absent = sorted(set(range(1, count + 1)) - set(seeds))
        extra = sorted(set(seeds) - set(range(1, count + 1)))
        raise CrosscheckError(f"expected the seeds 1 to {count}; absent {absent or 'none'}, extra {extra or 'none'}")
    values = [samples[seed] for seed in seeds]
    if not all(math.isfinite(value) for value in values):
        raise CrosscheckError("a sample is not a finite number")
    return statistics.stdev(values)


def compare_offset(predicted_mv, sigma_mv, tolerance=OFFSET_TOLERANCE):
    if within(predicted_mv, sigma_mv, tolerance):
        return []
    return [Miss("offset sigma (mV)", predicted_mv, sigma_mv)]


def offset_samples(folder, corner):
    """{seed: vos_mv} of signoff's ct_offset run folders at one corner."""
    try:
        return runs.read_samples(folder, corner)
    except runs.RunError as error:
        raise CrosscheckError(str(error)) from None


def bench_offset(config, corner, out, samples=SAMPLES, root=ROOT, jobs=3):
    """{seed: vos_mv} of ct_offset's mismatch samples at one corner on the schematic netlist, and the command."""
    binary = shutil.which("signoff")
    if binary is None:
        raise CrosscheckError("signoff is not on PATH")
    command = [binary, "sim", "-j", str(jobs), "--out", str(out), str(config), "ct_offset", "--schematic",
               "--samples", str(samples), "--corner", corner]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    try:
        return offset_samples(Path(out) / "spec" / "ct_offset", corner), command
    except CrosscheckError as error:
        raise CrosscheckError(f"{' '.join(command)}: {error}\n{result.stdout}{result.stderr}") from None


# command line

def delay_table(edges, figures):
    lines = [f"{'edge':5} {'start V':>8} {'trip V':>8} {'I start nA':>10} {'I trip nA':>9} {'C start fF':>10} "
             f"{'C trip fF':>9} {'lag us':>7} {'slew us':>7} {'chain us':>8} {'estimate':>8} {'first order':>11} "
             f"{'bench us':>8}"]
    for name, edge in edges.items():
        lines.append(f"{name:5} {edge.start:+8.4f} {edge.trip:+8.4f} {abs(edge.currents[0]) * 1e9:10.3f} "
                     f"{abs(edge.currents[-1]) * 1e9:9.3f} {edge.capacitances[0] * 1e15:10.1f} "
                     f"{edge.capacitances[-1] * 1e15:9.1f} {edge.lag * 1e6:7.3f} {edge.slew * 1e6:7.3f} "
                     f"{edge.chain * 1e6:8.3f} {edge.total * 1e6:8.3f} {edge.first_order * 1e6:11.3f} "
                     f"{figures.get(f'{name}_us', math.nan):8.3f}")
    return lines


def offset_line(estimate, samples, sigma):
    mean = statistics.fmean(samples.values())
    return (f"budget {estimate.budget * 1e3:.3f} mV, inverter trip spread {estimate.trip_sigma * 1e3:.3f} mV over a "
            f"first-stage gain of {estimate.gain:.1f} is {estimate.inverter * 1e3:.3f} mV, predicted "
            f"{estimate.predicted * 1e3:.3f} mV; {len(samples)} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV; "
            f"predicted over samples {estimate.predicted * 1e3 / sigma:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 cells/ct_comparator/crosscheck.py",
                                     description="second calculations of ct_comparator's delay and offset")
    parser.add_argument("figure", choices=["delay", "offset"])
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--budget", type=Path, default=BUDGET, help="a recorded offset budget run of the op-amp")
    args = parser.parse_args(argv)
    folder = ROOT / args.folder / args.corner
    try:
        if args.figure == "delay":
            edges = estimate_delay(args.config, args.corner, folder)
            figures, command = bench_delay(args.config, args.corner, folder / "ct_step")
            print(" ".join(command))
            print("\n".join(delay_table(edges, figures)))
            misses = compare_delay({name: edge.total * 1e6 for name, edge in edges.items()}, figures)
            tolerance = DELAY_TOLERANCE
        else:
            estimate = estimate_offset(args.config, args.corner, folder, budget=args.budget)
            samples, command = bench_offset(args.config, args.corner, folder / "ct_offset")
            sigma = sample_sigma(samples)
            print(" ".join(command))
            print(offset_line(estimate, samples, sigma))
            misses = compare_offset(estimate.predicted * 1e3, sigma)
            tolerance = OFFSET_TOLERANCE
    except CrosscheckError as error:
        print(f"{args.figure} cross-check cannot run: {error}")
        return 2
    for miss in misses:
        print(f"beyond {tolerance:.0%}: {miss}")
    print(f"{len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
