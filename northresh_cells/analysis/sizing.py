"""Sizing of ulv_opamp from the fitted model, and the reference paper's inverter output stage beside it."""

import itertools
import math
from concurrent.futures import ProcessPoolExecutor
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import capacitance, fits, junction, opamp, spice
from .opamp import VDD, AnalysisError, Circuit, Design, Device

IBIAS = 20e-9
SIZING = Path("cells/ulv_opamp/sizing.toml")
FREQUENCIES = np.logspace(0, 7, 141)

LIMITS = fits.ROOT / "signoff" / "opamp.limits.toml"
# the specification's binding rows that the sizing aims at: row name, bound, the unit the row is written in,
# and the factor that takes it to SI
ROWS = {
    "dc_gain": ("min", "dB", 1.0),
    "ugf": ("min", "kHz", 1e3),
    "phase_margin": ("min", "deg", 1.0),
    "supply_current": ("max", "uA", 1e-6),
    "offset": ("max", "mV", 1e-3),
    "offset_neg": ("max", "mV", 1e-3),
    "swing_high": ("max", "mV", 1e-3),
    "swing_low": ("max", "mV", 1e-3),
}


def spec_limits(path=LIMITS):
    """The limit of each row of ROWS, in SI units, read from the specification's locked limits file."""
    path = Path(path)
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"cannot read the op-amp's limits from {path}: {error!r}") from None
    limits = {}
    for name, (bound, unit, scale) in ROWS.items():
        row = rows.get(name)
        if row is None or bound not in row:
            raise AnalysisError(f"{path} has no {bound} for the row {name}")
        if row.get("unit") != unit:
            raise AnalysisError(f"{path}: row {name} is in {row.get('unit')!r}, where the sizing reads {unit!r}")
        if not isinstance(row[bound], (int, float)):
            raise AnalysisError(f"{path}: row {name} has {bound} = {row[bound]!r}, which is not a number")
        limits[name] = row[bound] * scale
    return limits


def bounds(limits):
    """Gain, UGF, phase margin, supply, offset and swing bounds of the sizing, in that order.

    The sizing holds one offset for both signs and one bound for both swing margins, so each takes the
    tighter of its two rows."""
    return (limits["dc_gain"], limits["ugf"], limits["phase_margin"], limits["supply_current"],
            min(limits["offset"], limits["offset_neg"]), min(limits["swing_high"], limits["swing_low"]))


GAIN_DB, UGF_HZ, PM_DEG, SUPPLY_A, OFFSET_V, SWING_V = bounds(spec_limits())

# budget
UGF_TT_HZ = 35e3
# The tail at ss_cold and the pair at ff_hot share the half rail. At 0.15 V the pair went into triode
# at ff_hot with -50 mV, so the tail gives up some of its room at ss_cold with +50 mV.
PAIR_VSG_SS_COLD = 0.19
OFFSET_SHARE = 0.8

# the loop rows hold at analog ground and at +-50 mV, the memristor tile's drive
COMMON_MODES = (0.0, 0.05, -0.05)

# pair headroom, aimed at 3 V_t of source-drain voltage where it is least
HEADROOM_SUPPLY = 0.45
HEADROOM_COMMON_MODE = -0.05
HEADROOM_THERMAL_VOLTAGES = 3

# The hand model gave 12 to 16 degrees more phase margin and up to 8 dB more gain than ngspice on
# the same devices (doc/analysis.md), so the search asks for that much more. Its unity-gain frequency
# at tt_cold ran 14 percent over ngspice, which the Miller capacitor takes into account.
PM_OPTIMISM_DEG = 16
GAIN_OPTIMISM_DB = 8
UGF_OPTIMISM = 1.14

# fixed choices
# two fingers each, because a 1:1:1 mirror of single fingers has no common centroid
BIAS_LENGTH, BIAS_FINGER, BIAS_FINGERS = 4.0, 5.0, 2
TAIL_FINGERS = BIAS_FINGERS
# 0.5 um rather than the least length, because the longer pfet sits about 50 mV higher and so keeps
# the pair out of triode at ff_hot with -50 mV; the mirrors follow at 0.5 um for their gain
PAIR_LENGTH, PAIR_FINGER = 0.5, 5.0
MIRROR_LENGTH, MIRROR_FINGER = 0.5, 10.0
FOLD_LENGTH, FOLD_FINGER = 2.0, 5.0
OUTPUT_LENGTH, OUTPUT_FINGER = 2.0, 5.0
SINK_LENGTH, SINK_FINGER = 1.0, 10.0
SINK_DIODE_FINGERS = 2

# searched choices
PAIR_FINGERS = (12, 14, 16, 18, 20)
FOLDS = ((30.0, 2.0), (20.0, 4.0), (10.0, 8.0))
# wider mirrors buy headroom at ff_hot, but in ngspice a 100 um mirror took 3.5 degrees more phase margin
# than an 80 um one at ss_hot with the MIM low, which the fitted capacitances do not show
MIRROR_WIDTHS = (60.0, 80.0)
MIRROR_RATIOS = (0.5, 1.0)
# M11 at 60 times M14 keeps the output pole far enough out for 60 degrees at ff_cold; at 40 times the
# margin was 58 degrees (doc/opamp.md)
SINK_RATIOS = (60,)
OUTPUT_LIMIT = 64
INVERTER_FINGERS = (2, 4, 8, 16, 32, 64, 128, 256)

# search processes, each evaluating whole candidates
WORKERS = 4



@dataclass
class Figures:
    corner: str
    voltages: dict
    currents: dict
    dc_gain_db: float
    ugf_hz: float
    phase_margin_deg: float
    supply_a: float
    offset_v: float
    sigma_v: float
    high_margin_v: float
    low_margin_v: float
    gm: dict
    common_mode: dict = field(default_factory=dict)
    headroom_v: float = math.nan


def devices(pair, mirror, ratio, fold, output_fingers, sink_ratio, variant="product", fold_length=None):
    """The fourteen devices (twelve in the inverter variant) with their nets."""
    p, n = "p", "n"
    rows = [
        Device("M12", "bias diode", p, BIAS_FINGERS * BIAS_FINGER, BIAS_FINGER, BIAS_LENGTH, "ibias", "ibias", "vdd", "ibias"),
        Device("M1", "tail", p, TAIL_FINGERS * BIAS_FINGER, BIAS_FINGER, BIAS_LENGTH, "tail", "ibias", "vdd", "ibias"),
        Device("M4", "input", p, pair, PAIR_FINGER, PAIR_LENGTH, "d4", "inp", "tail", "inp"),
        Device("M5", "input", p, pair, PAIR_FINGER, PAIR_LENGTH, "d5", "inn", "tail", "inn"),
        Device("M6", "mirror diode", n, mirror, MIRROR_FINGER, MIRROR_LENGTH, "d4", "d4", "vss", "vss"),
        Device("M7", "mirror", n, mirror * ratio, MIRROR_FINGER, MIRROR_LENGTH, "d2", "d4", "vss", "vss"),
        Device("M9", "mirror diode", n, mirror, MIRROR_FINGER, MIRROR_LENGTH, "d5", "d5", "vss", "vss"),
        Device("M8", "mirror", n, mirror * ratio, MIRROR_FINGER, MIRROR_LENGTH, "o1", "d5", "vss", "vss"),
        Device("M2", "fold diode", p, fold, FOLD_FINGER, fold_length or FOLD_LENGTH, "d2", "d2", "vdd", "d2"),
        Device("M3", "fold", p, fold, FOLD_FINGER, fold_length or FOLD_LENGTH, "o1", "d2", "vdd", "d2"),
        Device("M10", "output", p, output_fingers * OUTPUT_FINGER, OUTPUT_FINGER, OUTPUT_LENGTH, "out", "o1", "vdd", "o1"),
    ]
    sink = SINK_DIODE_FINGERS * SINK_FINGER
    if variant == "product":
        rows += [
            Device("M13", "bias leg", p, BIAS_FINGERS * BIAS_FINGER, BIAS_FINGER, BIAS_LENGTH, "b14", "ibias", "vdd", "ibias"),
            Device("M14", "sink diode", n, sink, SINK_FINGER, SINK_LENGTH, "b14", "b14", "vss", "vss"),
            Device("M11", "output sink", n, sink * sink_ratio, SINK_FINGER, SINK_LENGTH, "out", "b14", "vss", "vss"),
        ]
    else:
        rows.append(Device("M11", "output", n, sink * sink_ratio, SINK_FINGER, SINK_LENGTH, "out", "o1", "vss", "vss"))
    return tuple(rows)


def loop_at(model, capacitances, design, corner, common_mode):
    """DC gain, unity-gain frequency and phase margin of the buffer with its input at common_mode."""
    circuit = Circuit(model, corner, design)
    voltages = circuit.operating_point(inp=common_mode)
    return opamp.loop_figures(circuit.loop_gain(voltages, capacitances, FREQUENCIES), FREQUENCIES)


def headroom(model, design, corner, supply=HEADROOM_SUPPLY, common_mode=HEADROOM_COMMON_MODE):
    """Source-drain voltage of the input device M4 in the buffer at a low supply and common mode."""
    voltages = Circuit(model, corner, design, supply=supply).operating_point(inp=common_mode)
    return voltages["tail"] - voltages["d4"]


def evaluate(model, capacitances, design, corner):
    circuit = Circuit(model, corner, design)
    voltages = circuit.operating_point()
    gains = circuit.loop_gain(voltages, capacitances, FREQUENCIES)
    dc_gain, ugf, margin = opamp.loop_figures(gains, FREQUENCIES)
    currents = circuit.currents(voltages)
    supply = -sum(current for name, current in currents.items() if design.device(name).source == "vdd")
    high, low = opamp.swing(circuit)
    sigma = opamp.offset_sigma(circuit, voltages)
    table = circuit.conductances(voltages)
    gm = {name: abs(row["g"] + (row["b"] if design.device(name).dtmos else 0.0)) for name, row in table.items()}
    common_mode = {vcm: loop_at(model, capacitances, design, corner, vcm) for vcm in COMMON_MODES if vcm != 0.0}
    return Figures(corner, voltages, currents, dc_gain, ugf, margin, supply, voltages["out"] - voltages["inp"],
                   sigma, high, low, gm, common_mode, headroom(model, design, corner))


def headroom_target(corner):
    return HEADROOM_THERMAL_VOLTAGES * spice.thermal_voltage(spice.BY_NAME[corner].temp)


def margins(figures):
    """Normalised margin of each binding row at one corner, and of the pair's headroom; negative is a miss.

    The loop rows take their worst over the common modes."""
    if not math.isfinite(figures.headroom_v):
        raise AnalysisError(f"{figures.corner}: the pair's headroom was not evaluated")
    offset = abs(figures.offset_v) + 3 * figures.sigma_v
    loops = [(figures.dc_gain_db, figures.ugf_hz, figures.phase_margin_deg), *figures.common_mode.values()]
    return {
        "dc_gain": min(gain for gain, _, _ in loops) / (GAIN_DB + GAIN_OPTIMISM_DB) - 1,
        "ugf": min(ugf for _, ugf, _ in loops) / UGF_HZ - 1,
        "phase_margin": min(margin for _, _, margin in loops) / (PM_DEG + PM_OPTIMISM_DEG) - 1,
        "supply_current": 1 - figures.supply_a / SUPPLY_A,
        "offset": 1 - offset / (OFFSET_SHARE * OFFSET_V),
        "swing": 1 - max(figures.high_margin_v, figures.low_margin_v) / SWING_V,
        "headroom": figures.headroom_v / headroom_target(figures.corner) - 1,
    }


def score(results):
    """Fewest missed rows first, then the least shortfall, then the best worst margin."""
    values = [value for figures in results for value in margins(figures).values()]
    return (-sum(1 for value in values if value < 0), sum(min(0.0, value) for value in values), min(values))


def pair_width(model, current):
    """Least pair width, in whole fingers, that carries current at the budget's VSG at ss and 0 C."""
    for fingers in range(1, 400):
        width = fingers * PAIR_FINGER
        if model.dtmos_current("ss_cold", "p", width, PAIR_FINGER, PAIR_LENGTH, PAIR_VSG_SS_COLD, 0.1) >= current:
            return width
    raise AnalysisError("no pair width up to 2 mm meets the source-gate budget at ss and 0 C")


def offset_width(flavour, length, finger, sigma):
    """Least width, in whole fingers, whose Pelgrom sigma is at most sigma."""
    area = (opamp.MISMATCH[flavour] / sigma) ** 2
    return max(1, math.ceil(area / length / finger)) * finger


def matched_output(model, pair, mirror, ratio, fold, fold_length, sink_ratio):
    """M10 fingers whose source-gate voltage at its current equals that of M2 at tt and 0 C.

    With the two equal the first-stage output sits at the voltage of the mirror's diode, so M7 and M8
    see the same drain voltage and the short mirrors add no systematic offset."""
    trial = Design(devices(pair, mirror, ratio, fold, 1, sink_ratio, fold_length=fold_length), IBIAS, 1e-12)
    circuit = Circuit(model, "tt_cold", trial)
    voltages = circuit.operating_point()
    gate = VDD - voltages["d2"]
    sink = circuit.current("M11", voltages)
    finger = model.dtmos_current("tt_cold", "p", OUTPUT_FINGER, OUTPUT_FINGER, OUTPUT_LENGTH, gate, VDD)
    fingers = max(1, round(sink / finger))
    if fingers > OUTPUT_LIMIT:
        raise AnalysisError(f"M10 would need {fingers} fingers to match M2, over {OUTPUT_LIMIT}")
    return fingers


def well_junctions(design, corner, folder):
    """Body current of each DTMOS device of the tail's well against forward bias, from the junction check.

    Between and beyond its two simulated points the current is taken as exponential in the bias."""
    devices = [junction.Device(device.name, device.flavour, device.w, device.finger, device.length)
               for device in design.devices if device.dtmos and device.body == "ibias"]
    rows = junction.junction_currents(devices, [spice.BY_NAME[corner]], folder)
    points = {}
    for row in rows:
        points.setdefault(row.device, {})[row.bias] = row.body
    low, high = junction.BIASES

    def current(name, bias):
        if bias <= 0:
            return 0.0
        at_low, at_high = points[name][low], points[name][high]
        return at_low * (at_high / at_low) ** ((bias - low) / (high - low))
    return current


def balanced_output(model, pair, mirror, ratio, fold, fold_length, sink_ratio, span=8):
    """M10 fingers near the tt_cold match that give the least systematic offset over the six corners.

    The match holds at one corner only, and at ff_hot the pair works in triode, where a few mV between
    the drains of M7 and M8 is already a millivolt of offset."""
    start = matched_output(model, pair, mirror, ratio, fold, fold_length, sink_ratio)
    best = None
    for fingers in range(max(1, start - span), min(OUTPUT_LIMIT, start + span) + 1):
        design = Design(devices(pair, mirror, ratio, fold, fingers, sink_ratio, fold_length=fold_length), IBIAS, 1e-12)
        worst = 0.0
        for corner in spice.CORNERS:
            voltages = Circuit(model, corner.name, design).operating_point()
            worst = max(worst, abs(voltages["out"] - voltages["inp"]))
        if best is None or worst < best[0]:
            best = (worst, fingers)
    return best[1]


def tail_current(model, corner, pair, folder=Path("build/analysis/tail")):
    """Tail current from the bias diode, the tail's real source-drain voltage and the junctions of its well."""
    design = Design(devices(pair, MIRROR_WIDTHS[0], 1.0, FOLD_FINGER, 8, SINK_RATIOS[0]), IBIAS, 1e-12)
    junctions = well_junctions(design, corner, folder)
    circuit = Circuit(model, corner, design, junctions)
    voltages = circuit.operating_point()
    return -circuit.current("M1", voltages), circuit.well_current("ibias", voltages), voltages


def size(model, capacitances, report=print):
    """The searched design with the best worst margin over the six rows and six corners."""
    # the pair must carry half the tail at ss and 0 C within the source-gate budget
    # the tail's voltage depends on the pair, so the two are found together
    least_pair = PAIR_FINGER
    for _ in range(4):
        tail, well, _ = tail_current(model, "ss_cold", least_pair)
        wider = pair_width(model, tail / 2)
        if wider == least_pair:
            break
        least_pair = wider
    pairs = [fingers * PAIR_FINGER for fingers in PAIR_FINGERS if fingers * PAIR_FINGER >= least_pair]
    if not pairs:
        pairs = [least_pair]
    report(f"tail current at ss_cold {tail * 1e9:.1f} nA of {IBIAS * 1e9:.0f} nA, with {well * 1e12:.2f} pA of junction "
           f"current in the tail's well; least pair W = {least_pair:g} um")

    choices = list(itertools.product(pairs, FOLDS, MIRROR_WIDTHS, MIRROR_RATIOS, SINK_RATIOS))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(_candidate, itertools.repeat(model), itertools.repeat(capacitances), choices))

    best = None
    for label, outcome in outcomes:
        if isinstance(outcome, str):
            report(f"  {label}: {outcome}")
            continue
        best = outcome if best is None else max(best, outcome, key=lambda item: item[0])
    if best is None:
        raise AnalysisError("no searched design has an operating point and a loop gain at every corner")
    return best


def _candidate(model, capacitances, choice):
    """(label, (score, design, results)) of one searched choice, or (label, the reason it has none)."""
    pair, (fold, fold_length), mirror, ratio, sink_ratio = choice
    label = f"pair {pair:g} um, fold {fold:g}/{fold_length:g} um, mirror {mirror:g} um x{ratio:g}, sink x{sink_ratio}"
    try:
        output_fingers = balanced_output(model, pair, mirror, ratio, fold, fold_length, sink_ratio)
        parts = devices(pair, mirror, ratio, fold, output_fingers, sink_ratio, fold_length=fold_length)

        # Miller capacitor from the tt budget, rounded to 0.05 pF
        _, ugf, _ = loop_at(model, capacitances, Design(parts, IBIAS, 1e-12), "tt_cold", 0.0)
        cc = max(0.3e-12, round(ugf * 1e-12 / (UGF_TT_HZ * UGF_OPTIMISM) / 0.05e-12) * 0.05e-12)
        design = Design(parts, IBIAS, cc)
        results = []
        for corner in spice.CORNERS:
            try:
                results.append(evaluate(model, capacitances, design, corner.name))
            except AnalysisError as error:
                raise AnalysisError(f"{corner.name}: {error}") from None
    except AnalysisError as error:
        return label, str(error)
    return label, (score(results), design, results)


def inverter_study(model, capacitances, design, report=print):
    """The paper's inverter output stage on the same first stage and Miller capacitor, M11 widened step by step."""
    base = {device.name: device for device in design.devices}
    pair, mirror = base["M4"].w, base["M6"].w
    ratio, fold, fold_length = base["M7"].w / mirror, base["M2"].w, base["M2"].length
    output_fingers = round(base["M10"].w / OUTPUT_FINGER)
    rows = []
    for sink_fingers in INVERTER_FINGERS:
        parts = devices(pair, mirror, ratio, fold, output_fingers, sink_fingers / SINK_DIODE_FINGERS,
                        variant="inverter", fold_length=fold_length)
        trial = Design(parts, IBIAS, design.cc, variant="inverter")
        try:
            results = [evaluate(model, capacitances, trial, corner.name) for corner in spice.CORNERS]
        except AnalysisError as error:
            report(f"  inverter with M11 of {sink_fingers} fingers: {error}")
            continue
        rows.append((sink_fingers, results))
    return rows


def study_table(rows):
    lines = [f"{'M11':>4} {'I10 ss_cold nA':>14} {'I10 ff_hot nA':>13} {'PM ss_cold':>10} {'UGF ss_cold kHz':>15} "
             f"{'IDD ff_hot uA':>13}  misses"]
    for label, results in rows:
        by = {figures.corner: figures for figures in results}
        cold, hot = by["ss_cold"], by["ff_hot"]
        lines.append(f"{label:>4} {-cold.currents['M10'] * 1e9:14.1f} {-hot.currents['M10'] * 1e9:13.0f} "
                     f"{cold.phase_margin_deg:10.1f} {cold.ugf_hz / 1e3:15.1f} {hot.supply_a * 1e6:13.3f}  "
                     + (", ".join(misses(results)) or "none"))
    return lines


def forward_bias(results, design):
    """Largest source-body forward bias of each DTMOS device over the corners; M10 sees the whole supply."""
    table = {}
    for device in design.devices:
        if not device.dtmos:
            continue
        if device.name == "M10":
            table[device.name] = spice.VDD
            continue
        table[device.name] = max(
            (figures.voltages[device.source] - figures.voltages[device.gate]) for figures in results)
    return table


def write_sizing(design, results, path):
    bias = forward_bias(results, design)
    lines = ["# written by python3 -m northresh_cells.analysis size", f"ibias_na = {design.ibias * 1e9:g}",
             f"cc_pf = {design.cc * 1e12:.2f}", ""]
    for device in design.devices:
        lines += ["[[device]]", f'name = "{device.name}"', f'role = "{device.role}"', f'flavour = "{device.flavour}"',
                  f"dtmos = {'true' if device.dtmos else 'false'}", f"w = {device.w:g}", f"finger = {device.finger:g}",
                  f"length = {device.length:g}", f"fingers = {device.fingers}",
                  f'nets = "{device.drain} {device.gate} {device.source} {device.body}"']
        if device.dtmos:
            lines.append(f"forward_bias_v = {max(0.0, bias[device.name]):.3f}")
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def load_design(path=SIZING):
    """The design that write_sizing wrote to path."""
    data = tomllib.loads(Path(path).read_text())
    parts = []
    for row in data["device"]:
        drain, gate, source, body = row["nets"].split()
        parts.append(Device(row["name"], row["role"], row["flavour"], row["w"], row["finger"], row["length"],
                            drain, gate, source, body))
    return Design(tuple(parts), data["ibias_na"] * 1e-9, data["cc_pf"] * 1e-12)


def device_table(design):
    lines = [f"{'device':7} {'role':13} {'type':6} {'W (um)':>8} {'L (um)':>7} {'fingers':>7}"]
    for device in design.devices:
        kind = ("DTMOS " if device.dtmos else "") + device.flavour + "fet"
        lines.append(f"{device.name:7} {device.role:13} {kind:6} {device.w:8g} {device.length:7g} {device.fingers:7d}")
    return lines


def figure_table(results):
    lines = [f"{'corner':8} {'tail nA':>7} {'I10 nA':>6} {'VSG4 mV':>7} {'VSD4 mV':>7} {'gm4 nS':>6} {'gm10 nS':>7} "
             f"{'gain dB':>7} {'UGF kHz':>7} {'PM deg':>6} {'IDD uA':>6} {'Vos mV':>6} {'3sig mV':>7} {'high mV':>7} "
             f"{'low mV':>6}"]
    for figures in results:
        v, currents = figures.voltages, figures.currents
        lines.append(
            f"{figures.corner:8} {-currents['M1'] * 1e9:7.1f} {-currents['M10'] * 1e9:6.0f} "
            f"{(v['tail'] - v['inp']) * 1e3:7.0f} {(v['tail'] - v['d4']) * 1e3:7.0f} {figures.gm['M4'] * 1e9:6.0f} "
            f"{figures.gm['M10'] * 1e9:7.0f} {figures.dc_gain_db:7.1f} {figures.ugf_hz / 1e3:7.1f} "
            f"{figures.phase_margin_deg:6.1f} {figures.supply_a * 1e6:6.3f} {figures.offset_v * 1e3:6.2f} "
            f"{3 * figures.sigma_v * 1e3:7.2f} {figures.high_margin_v * 1e3:7.1f} {figures.low_margin_v * 1e3:6.1f}")
    return lines


def common_mode_table(results):
    """Loop figures at each common mode, and the pair's headroom against its target, at every corner."""
    columns = [vcm for vcm in COMMON_MODES if vcm != 0.0]
    head = " ".join(f"{f'gain/UGF/PM at {vcm * 1e3:+.0f} mV':>24}" for vcm in columns)
    lines = [f"{'corner':8} {head} {'VSD4 at ' + f'{HEADROOM_SUPPLY:g} V, {HEADROOM_COMMON_MODE * 1e3:+.0f} mV':>22} "
             f"{'target mV':>9}"]
    for figures in results:
        cells = " ".join(f"{f'{gain:.1f}/{ugf / 1e3:.1f}/{margin:.1f}':>24}"
                         for gain, ugf, margin in (figures.common_mode[vcm] for vcm in columns))
        lines.append(f"{figures.corner:8} {cells} {figures.headroom_v * 1e3:22.1f} "
                     f"{headroom_target(figures.corner) * 1e3:9.1f}")
    return lines


def misses(results):
    """Rows whose predicted figure misses the specification's limit, without the search's allowances."""
    found = []
    for figures in results:
        offset = abs(figures.offset_v) + 3 * figures.sigma_v
        checks = {
            "dc_gain": figures.dc_gain_db >= GAIN_DB,
            "ugf": figures.ugf_hz >= UGF_HZ,
            "phase_margin": figures.phase_margin_deg >= PM_DEG,
            "supply_current": figures.supply_a <= SUPPLY_A,
            "offset": offset <= OFFSET_V,
            "swing": max(figures.high_margin_v, figures.low_margin_v) <= SWING_V,
        }
        for vcm, (gain, ugf, margin) in figures.common_mode.items():
            label = f"{vcm * 1e3:+.0f} mV"
            checks[f"dc_gain at {label}"] = gain >= GAIN_DB
            checks[f"ugf at {label}"] = ugf >= UGF_HZ
            checks[f"phase_margin at {label}"] = margin >= PM_DEG
        found += [f"{row} at {figures.corner}" for row, met in checks.items() if not met]
    return found


def short_headroom(results):
    """Corners where the pair's source-drain voltage at the headroom point is under its target."""
    return [figures.corner for figures in results if figures.headroom_v < headroom_target(figures.corner)]


def add_command(commands):
    parser = commands.add_parser("size", help="size ulv_opamp from the fitted model and print the predicted figures")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--inverter", action="store_true", help="also run the inverter output study")
    parser.add_argument("--simulate", action="store_true",
                        help="also simulate the sized devices in ngspice at every corner, the loop broken by L and C")
    parser.set_defaults(run=main)


def main(arguments):
    model = fits.load()
    capacitances = capacitance.load()
    score, design, results = size(model, capacitances)
    print(f"IBIAS {design.ibias * 1e9:g} nA, Miller capacitor {design.cc * 1e12:.2f} pF, "
          f"worst normalised margin {score[2]:+.2f}")
    print("\n".join(device_table(design)))
    print("\n".join(figure_table(results)))
    print("\n".join(common_mode_table(results)))
    missed = misses(results)
    print("predicted misses: " + (", ".join(missed) if missed else "none"))
    short = short_headroom(results)
    print(f"pair headroom under {HEADROOM_THERMAL_VOLTAGES} V_t at {HEADROOM_SUPPLY:g} V and "
          f"{HEADROOM_COMMON_MODE * 1e3:+.0f} mV: " + (", ".join(short) if short else "none"))
    write_sizing(design, results, arguments.sizing)
    print(f"wrote {arguments.sizing}")

    if arguments.simulate:
        print("\nngspice on the same devices (build/analysis/check)")
        print(f"{'corner':8} {'tail nA':>7} {'gain dB':>7} {'UGF kHz':>7} {'PM deg':>6} {'IDD uA':>6} {'Vos mV':>6}")
        for corner in spice.CORNERS:
            found = spice.figures(spice.run(opamp.loop_deck(design, corner), Path("build/analysis/check") / corner.name))
            print(f"{corner.name:8} {found['tail_a'] * 1e9:7.1f} {found['dc_gain_db']:7.1f} {found['ugf_hz'] / 1e3:7.1f} "
                  f"{found['phase_margin_deg']:6.1f} {found['-i(vvdd)'] * 1e6:6.3f} {found['v(out)'] * 1e3:6.2f}")

    if arguments.inverter:
        print("\ninverter output stage: M10 as sized, M11 (fingers of 10/1 um) on the first-stage output, "
              "no M13 and M14")
        rows = inverter_study(model, capacitances, design)
        product = [("prod", results)]
        print("\n".join(study_table(rows + product)))
    return 0
