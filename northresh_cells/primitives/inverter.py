import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import sizes
from ..analysis import spice
from ..kit import NFET, PFET, check_kit, snap
from ..layout import Box, Layout
from . import rules
from .cell import Cell
from .dtmos import check_sizes, fingers_of, paint_device, via1
from .guard_ring import mcon_pad
from .pair import RING_GAP

GENERATOR = "inverter"
KEYS = ["wp", "wn", "l"]
PORTS = ["A", "Y", "VDD", "VSS"]

# the pfet's n-well must stay 4.5 um from the nfet's deep n-well (nwell.7), far more than the tap spacing
NWELL_TO_DNWELL = 4.5
DEEP_RING_REACH = 2 * (rules.WELL_TO_SUBSTRATE_TAP + rules.TAP) + rules.NWELL_OUT_OF_DNWELL
DEVICE_GAP = max(RING_GAP, NWELL_TO_DNWELL - DEEP_RING_REACH)

TRIP_STEP = 0.001
TRIP_FIGURES = ("trip_mv", "crowbar_na")


class TripError(ValueError):
    pass


def centre(box):
    return (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2


def route(layout, points):
    """Metal2 through via-sized corners at the points, with a via1 at both ends."""
    corners = [via1(*point) for point in points]
    for first, second in zip(corners, corners[1:]):
        layout.paint("m2", first.union(second).grow(rules.VIA1_SURROUND))
    for end in (corners[0], corners[-1]):
        layout.paint("via1", end)


def widen(layout, pad):
    """Widens a contact pad's metal1 to hold a via1 at its middle; returns the middle."""
    middle = centre(pad)
    layout.paint("m1", pad.union(via1(*middle).grow(rules.VIA1_SURROUND)))
    return middle


def subcircuit(name, finger_p, finger_n, l, nfet_body="A"):
    lines = ["* written by northresh_cells.primitives.inverter", f".subckt {name} {' '.join(PORTS)}"]
    lines += fingers_of(PFET, finger_p, l, 1, "XMP", "Y A VDD A")
    lines += fingers_of(NFET, finger_n, l, 1, "XMN", f"Y A VSS {nfet_body}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def inverter(wp, wn, l, kit="sky130"):
    check_kit(kit)
    finger_p = check_sizes(PFET, wp, l, 1)
    finger_n = check_sizes(NFET, wn, l, 1)
    name = sizes.name(GENERATOR, wp=wp, wn=wn, l=l)
    layout = Layout(name)

    # pfet at the origin, the nfet to its right
    pfet = paint_device(layout, "p", finger_p, l, 1)
    margin = -paint_device(Layout(name), "n", finger_n, l, 1).substrate.x1
    nfet = paint_device(layout, "n", finger_n, l, 1, origin=snap(pfet.substrate.x2 + DEVICE_GAP + margin))

    # Y: the drain buses joined on metal2
    route(layout, [centre(pfet.ports["D"]), centre(nfet.ports["D"])])

    # A: the gate pads joined on metal2, across at the pfet's pad and down or up at the nfet's
    gate_p, gate_n = widen(layout, pfet.ports["G"]), widen(layout, nfet.ports["G"])
    route(layout, [gate_p, (gate_n[0], gate_p[1]), gate_n])

    # VSS: the substrate rings joined across the gap on metal1, the nfet's source taken to the right side
    link = mcon_pad(layout, pfet.substrate_li[3], vertical=True)
    layout.paint("m1", link.union(nfet.ports["VSS"]))
    source_n = centre(nfet.ports["S"])
    side = nfet.substrate_li[3]
    tap = widen(layout, mcon_pad(layout, Box(side.x1, source_n[1] - 0.3, side.x2, source_n[1] + 0.3), vertical=True))
    route(layout, [source_n, tap])

    # VDD: the pfet's source bus taken over the top to the top side of the deep n-well ring
    source_p = centre(pfet.ports["S"])
    deep = widen(layout, mcon_pad(layout, nfet.deep_li[1], vertical=False))
    height = max(source_p[1], deep[1])
    route(layout, [source_p, (source_p[0], height), (deep[0], height), deep])

    ports = {"A": pfet.ports["G"], "Y": pfet.ports["D"], "VDD": nfet.ports["VDD"], "VSS": pfet.ports["VSS"]}
    for port in PORTS:
        layout.port(port, "metal1", ports[port])
    return Cell(name, PORTS, layout, subcircuit(name, finger_p, finger_n, l), "northresh_cells.primitives.inverter")


def sizes_of(name):
    return sizes.parse(name, GENERATOR, KEYS)


def _from_name(name, kit="sky130"):
    values = sizes_of(name)
    cell = inverter(values["wp"], values["wn"], values["l"], kit=kit)
    if cell.name != name:
        raise sizes.SizeError(f"cell '{name}' is written '{cell.name}'")
    return cell


inverter.from_name = _from_name


# testbenches

def trip_bench_name(name):
    """The bench of one catalogue inverter, trip_wp1_wn1_l1 for inverter_wp1_wn1_l1."""
    return "trip_" + name[len(GENERATOR) + 1:]


def trip_measures(suffix, a, y, supply):
    """Control lines that print trip_mv and crowbar_na of one inverter after a DC sweep."""
    return [
        f"let difference{suffix} = v({y}) - v({a})",
        f"meas dc trip{suffix} find v({a}) when difference{suffix}=0",
        f"meas dc supply{suffix} find i({supply}) when difference{suffix}=0",
        f"let trip_mv{suffix} = 1000 * trip{suffix}",
        f"let crowbar_na{suffix} = -1e9 * supply{suffix}",
        f"echo \"trip_mv{suffix} = $&trip_mv{suffix}\"",
        f"echo \"crowbar_na{suffix} = $&crowbar_na{suffix}\"",
    ]


def trip_benches(names):
    """{bench: deck} with a DC sweep of its own for every catalogue inverter."""
    decks = {}
    for name in names:
        if not name.startswith(GENERATOR + "_"):
            continue
        inverter.from_name(name)
        bench = trip_bench_name(name)
        lines = [
            f"{bench} {name} with A swept from VSS to VDD, the trip point where V(Y) = V(A) and the current "
            "from VDD there",
            "* written by northresh_cells.primitives.inverter from the catalogue in signoff/primitives.toml",
            "vvdd vdd 0 {vdd/2}",
            "vvss vss 0 {-vdd/2}",
            "vsweep sweep 0 0",
            "ea a 0 sweep 0 {vdd/2}",
            f"xdut a y vdd vss {name}",
            "",
            f".dc vsweep -1 1 {TRIP_STEP:g}",
            ".control",
            "run",
            *trip_measures("", "a", "y", "vvdd"),
            ".endc",
            ".end",
        ]
        decks[bench] = "\n".join(lines) + "\n"
    if not decks:
        raise ValueError(f"the catalogue holds no {GENERATOR} cell")
    return decks


def read_trip(output):
    """{'trip_mv': value, 'crowbar_na': value} from the text that a trip bench printed."""
    values = spice.figures(output)
    missing = [key for key in TRIP_FIGURES if key not in values]
    if missing:
        raise TripError(f"the bench printed no readable {' or '.join(missing)}")
    for key in TRIP_FIGURES:
        if not math.isfinite(values[key]):
            raise TripError(f"{key} is {values[key]}")
    if values["crowbar_na"] <= 0:
        raise TripError(f"crowbar_na = {values['crowbar_na']:g} is not a current drawn from VDD")
    return {key: values[key] for key in TRIP_FIGURES}


# hand analysis

def hand_trip(model, corner, wp, wn, l, supply=spice.VDD):
    """(trip point in mV, current in nA) where the fitted DTMOS currents of the two one-finger devices are equal.

    model is the fit of equations (10) and (11) (northresh_cells.analysis.fits.load()); both devices have
    their body on A, so the pfet sees VSG = VSD = VDD - V(A) and the nfet VGS = VDS = V(A) - VSS."""
    half = supply / 2

    def balance(voltage):
        up = model.dtmos_current(corner, "p", wp, wp, l, half - voltage, half - voltage)
        down = model.dtmos_current(corner, "n", wn, wn, l, half + voltage, half + voltage)
        return math.log(up / down)

    low, high = -half + 1e-3, half - 1e-3
    if balance(low) <= 0 or balance(high) >= 0:
        raise ValueError(f"the fitted currents of {sizes.name(GENERATOR, wp=wp, wn=wn, l=l)} do not cross "
                         f"between the rails at {corner}")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(middle) > 0 else (low, middle)
    trip = (low + high) / 2
    return trip * 1000, model.dtmos_current(corner, "p", wp, wp, l, half - trip, half - trip) * 1e9


# sizing study: candidates as (wp, wn, l, nfet body)

STUDY_SIZES = [
    (4, 2, 2, "A"), (4, 2, 2, "VSS"),
    (0.42, 0.42, 2, "A"), (0.42, 0.42, 3, "A"), (0.42, 0.42, 4, "A"), (0.42, 0.42, 3, "VSS"),
    (1, 1, 0.5, "A"), (1, 1, 1, "A"), (2, 2, 1, "A"), (1, 1, 1, "VSS"),
]
# o1 as the first stage's output current into its own drains and wiring, then the first and second inverter
STUDY_CHAINS = [((0.42, 0.42, 3), (1, 1, 1), "A"), ((0.42, 0.42, 3), (1, 1, 1), "VSS"),
                ((0.42, 0.42, 3), (1, 1, 0.5), "A"), ((0.42, 0.42, 3), (2, 2, 1), "A")]
STAGE_CURRENT = 10e-9
STAGE_CAPACITANCE = 25e-15
LOAD = 100e-15
HALF_PERIOD = 20e-6


def _study_cell(wp, wn, l, body):
    name = sizes.name("study", wp=wp, wn=wn, l=l) + ("" if body == "A" else "_plain")
    return name, subcircuit(name, check_sizes(PFET, wp, l, 1), check_sizes(NFET, wn, l, 1), l, nfet_body=body)


def _study_dc(corner, folder):
    lines = ["inverter study, DC", *spice.header(corner), "vvss vss 0 -0.25", "vvdd vdd 0 0.25", "va a 0 0",
             "vhigh high 0 0.25", "vlow low 0 -0.25"]
    control = []
    for index, size in enumerate(STUDY_SIZES):
        name, text = _study_cell(*size)
        lines += [text.strip(), f"vvdd{index} vdd{index} 0 0.25", f"xdut{index} a y{index} vdd{index} vss {name}",
                  f"vhigh{index} high h{index} 0", f"xhigh{index} h{index} yh{index} vdd vss {name}",
                  f"vlow{index} low l{index} 0", f"xlow{index} l{index} yl{index} vdd vss {name}"]
        control += trip_measures(index, "a", f"y{index}", f"vvdd{index}")
        control += [f"let slope{index} = deriv(v(y{index}))",
                    f"meas dc gain{index} find slope{index} when difference{index}=0",
                    f"meas dc high{index} find i(vhigh{index}) at=0",
                    f"meas dc low{index} find i(vlow{index}) at=0",
                    f"echo \"gain{index} = $&gain{index}\"", f"echo \"high{index} = $&high{index}\"",
                    f"echo \"low{index} = $&low{index}\""]
    lines += [".dc va -0.25 0.25 0.0005", ".control", "run", *control, ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder, "dc"))


def _study_tran(corner, folder):
    lines = ["inverter study, chain", *spice.header(corner), "vvss vss 0 -0.25", "vvdd vdd 0 0.25",
             f"vcommand command 0 pulse(-0.25 0.25 1u 1n 1n {HALF_PERIOD:g} {2 * HALF_PERIOD:g})"]
    control = []
    defined = set()
    for index, (first, second, body) in enumerate(STUDY_CHAINS):
        names = []
        for size in (first, second):
            name, text = _study_cell(*size, body)
            if name not in defined:
                lines.append(text.strip())
                defined.add(name)
            names.append(name)
        lines += [f"bstage{index} vdd o{index} i = {STAGE_CURRENT:g} * tanh((v(command) - v(o{index})) / 0.01)",
                  f"cstage{index} o{index} 0 {STAGE_CAPACITANCE:g}",
                  f"vinverters{index} inverters{index} 0 0.25",
                  f"xfirst{index} o{index} m{index} inverters{index} vss {names[0]}",
                  f"xsecond{index} m{index} out{index} inverters{index} vss {names[1]}",
                  f"cload{index} out{index} 0 {LOAD:g}"]
        for edge, start in (("rise", 1e-6), ("fall", 1e-6 + HALF_PERIOD)):
            away, near = (-0.2, 0.2) if edge == "rise" else (0.2, -0.2)
            control += [
                f"meas tran {edge}level{index} find v(o{index}) at={start + HALF_PERIOD - 1e-7:g}",
                f"meas tran o{edge}{index} trig at={start:g} targ v(o{index}) val=0 {edge}=1",
                f"meas tran out{edge}{index} trig v(out{index}) val={away} {edge}=1 "
                f"targ v(out{index}) val={near} {edge}=1",
                f"meas tran rail{edge}{index} trig at={start:g} targ v(out{index}) val={near} {edge}=1",
                f"meas tran {edge}supply{index} avg i(vinverters{index}) from={start + HALF_PERIOD - 2e-6:g} "
                f"to={start + HALF_PERIOD:g}",
                *(f"echo \"{figure}{index} = $&{figure}{index}\"" for figure in
                  (f"{edge}level", f"o{edge}", f"out{edge}", f"rail{edge}", f"{edge}supply"))]
    initial = " ".join(f"v(o{index})=-0.25 v(m{index})=0.25 v(out{index})=-0.25" for index in range(len(STUDY_CHAINS)))
    lines += [f".ic {initial}", f".tran 5n {1e-6 + 2 * HALF_PERIOD:g}", ".control", "run", *control, ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder, "tran"))


def study(folder, report=print, workers=3):
    """Print trip point, crowbar current, gain and rail input currents of every candidate, then the chain's edges."""
    folder = Path(folder)

    def corner_run(corner):
        return corner.name, (_study_dc(corner, folder / corner.name / "dc"),
                             _study_tran(corner, folder / corner.name / "tran"))

    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(corner_run, spice.CORNERS))

    report("DC sweep of A: trip point (mV), current from VDD there (nA), gain dV(Y)/dV(A) there, and the current "
           "drawn from A held at VDD and at VSS (nA)")
    report(f"{'candidate':34} {'corner':8} {'trip':>7} {'crowbar':>8} {'gain':>7} {'A high':>8} {'A low':>8}")
    for index, size in enumerate(STUDY_SIZES):
        name, _ = _study_cell(*size)
        for corner in spice.CORNERS:
            values = results[corner.name][0]
            report(f"{name:34} {corner.name:8} {values[f'trip_mv{index}']:7.1f} {values[f'crowbar_na{index}']:8.3g} "
                   f"{values[f'gain{index}']:7.1f} {values[f'high{index}'] * 1e9:8.3g} "
                   f"{-values[f'low{index}'] * 1e9:8.3g}")
    report("")
    report(f"chain: {STAGE_CURRENT * 1e9:g} nA into {STAGE_CAPACITANCE * 1e15:g} fF and the first inverter at o1, "
           f"the second inverter into {LOAD * 1e15:g} fF. Times in us from the step of the stage's target: o1 at "
           "mid-rail, OUT at 50 mV from its new rail, and OUT's own edge from 50 mV inside one rail to 50 mV inside "
           "the other. o1's settled levels in V, and the settled current from VDD into both inverters in nA")
    report(f"{'first, second':58} {'corner':8} {'o1 up':>6} {'OUT':>6} {'edge':>6} {'o1 down':>7} {'OUT':>6} "
           f"{'edge':>6} {'o1 high':>7} {'o1 low':>7} {'IDD high':>8} {'IDD low':>8}")
    for index, (first, second, body) in enumerate(STUDY_CHAINS):
        label = f"{_study_cell(*first, body)[0]}, {_study_cell(*second, body)[0]}"
        for corner in spice.CORNERS:
            values = {key[:-len(str(index))]: value for key, value in results[corner.name][1].items()
                      if key.endswith(str(index))}
            times = [values[key] * 1e6 for key in ("orise", "railrise", "outrise", "ofall", "railfall", "outfall")]
            report(f"{label:58} {corner.name:8} {times[0]:6.2f} {times[1]:6.2f} {times[2]:6.2f} {times[3]:7.2f} "
                   f"{times[4]:6.2f} {times[5]:6.2f} {values['riselevel']:7.3f} {values['falllevel']:7.3f} "
                   f"{-values['risesupply'] * 1e9:8.3g} {-values['fallsupply'] * 1e9:8.3g}")
    return results


def hand(report=print, corner="ss_cold", name="inverter_wp1_wn1_l1"):
    from ..analysis import fits
    values = sizes_of(name)
    trip, current = hand_trip(fits.load(), corner, values["wp"], values["wn"], values["l"])
    report(f"{name} at {corner} from the fits of equations (10) and (11): trip point {trip:.1f} mV, "
           f"current {current:.3g} nA")
    return trip, current


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.primitives.inverter")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("study", help="the sizing study over the six corners")
    sweep.add_argument("--folder", default="build/inverter_study")
    commands.add_parser("hand", help="the trip point of the second inverter from the fits")
    arguments = parser.parse_args(argv)
    if arguments.command == "study":
        study(arguments.folder)
    else:
        hand()
    return 0


if __name__ == "__main__":
    sys.exit(main())
