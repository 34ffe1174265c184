from dataclasses import dataclass

from .. import sizes
from ..checks.centroid import centroid
from ..kit import check_kit
from ..layout import Box, Layout
from . import rules
from .cell import Cell
from .dtmos import FLAVOURS as DTMOS_FLAVOURS
from .dtmos import (BUS, BUS_GAP, check_sizes, diffusions, fingers_of, paint_contacts, paint_gate, paint_gate_bar,
                    via1)
from .guard_ring import mcon_pad, paint_ring

GENERATOR = "diff_pair"

FLAVOURS = {"dp": DTMOS_FLAVOURS["p"]}

PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]

# a dummy has a diffusion of its own, so that none of its terminals lands on S or a drain
DUMMY_GAP = 0.27
# substrate rings of neighbouring wells stay one tap spacing apart, so each stays a rectangle of its own
RING_GAP = 0.27
RING_MARGIN = rules.DIFF_TO_TAP + rules.TAP + rules.NWELL_ENCLOSE_TAP + rules.WELL_TO_SUBSTRATE_TAP + rules.TAP


# offset testbench: the op-amp's input pair (M4, M5)
OFFSET_CELL = "diff_pair_dp_w80_l0p5_f16"
TAIL_CURRENT = "20n"
DRAIN_BELOW_SOURCE = 0.15
LOOP_GAIN = 1000
LOAD_GM = 1e-8


@dataclass
class Well:
    device: str
    gates: list
    dummies: list
    source_bus: Box
    drain_bus: Box
    gate_pad: Box
    substrate: Box
    substrate_li: list


def check_fingers(f):
    if f < 1 or f != int(f):
        raise sizes.SizeError(f"fingers f = {f:g} must be a whole number of at least 1")
    if int(f) % 2:
        raise sizes.SizeError(f"fingers f = {f:g} cannot be split into the two halves of device A in ABBA; "
                              "give an even f")
    return int(f)


def _well(layout, facts, device, origin, finger, l, count):
    """A DTMOS well at x = origin: count fingers of one device between two end dummies, both rings around."""
    dummy = diffusions(finger, l, 1)
    dummy_width = dummy[-1][1]
    strip = origin + dummy_width + DUMMY_GAP
    regions = [(strip + x1, strip + x2, net) for x1, x2, net in diffusions(finger, l, count)]
    right_dummy = regions[-1][1] + DUMMY_GAP
    islands = [[(start + x1, start + x2) for x1, x2, _ in dummy] for start in (origin, right_dummy)]
    right = islands[1][-1][1]

    # diffusion
    for island in islands:
        layout.paint(facts["diffusion"], Box(island[0][0], 0, island[-1][1], finger))
    layout.paint(facts["diffusion"], Box(regions[0][0], 0, regions[-1][1], finger))

    # gates, the two dummies painted first
    def gate(x1):
        return paint_gate(layout, facts["gate"], Box(x1, 0, x1 + l, finger))

    dummies = [gate(island[0][1]) for island in islands]
    gates = [gate(regions[index][1]) for index in range(count)]

    # gate bar under every gate
    gate_li = paint_gate_bar(layout, [dummies[0], *gates, dummies[1]])
    half = rules.CONTACT / 2

    # device contacts on metal1 to the buses
    source_bus = Box(regions[0][0], finger + BUS_GAP, regions[-1][1], finger + BUS_GAP + BUS)
    drain_bus = Box(regions[0][0], gate_li.y1 - BUS_GAP - BUS, regions[-1][1], gate_li.y1 - BUS_GAP)
    paint_contacts(layout, facts["contact"], regions, finger, source_bus, drain_bus)

    # dummy contacts run on li down to the gate bar, which puts every dummy terminal on the gate net
    for island in islands:
        for x1, x2 in island:
            centre_x = (x1 + x2) / 2
            cut = Box(centre_x - half, rules.DIFF_ENCLOSE_CONTACT, centre_x + half,
                      finger - rules.DIFF_ENCLOSE_CONTACT)
            layout.paint(facts["contact"], cut)
            layout.paint("li", Box(cut.x1, gate_li.y1, cut.x2, cut.y2 + rules.LI_ENCLOSE_CONTACT))

    # inner ring on the body, strapped to the gate bar at both ends
    inner = Box(origin - rules.DIFF_TO_TAP, drain_bus.y1 - 0.3, right + rules.DIFF_TO_TAP, source_bus.y2 + 0.3)
    inner_outer, inner_li = paint_ring(layout, facts["body"], inner)
    layout.paint("li", Box(inner_li[2].x1, gate_li.y1, inner_li[3].x2, gate_li.y2))
    gate_pad = mcon_pad(layout, inner_li[2], vertical=True)

    well = inner_outer.grow(rules.NWELL_ENCLOSE_TAP)
    layout.paint("nwell", well)
    substrate, substrate_li = paint_ring(layout, "p", well.grow(rules.WELL_TO_SUBSTRATE_TAP))
    return Well(device, gates, dummies, source_bus, drain_bus, gate_pad, substrate, substrate_li)


def _device_lines(model, finger, l, wells, device, nets):
    lines = []
    for well in (well for well in wells if well.device == device):
        lines += fingers_of(model, finger, l, len(well.gates), f"XM{device}", nets, start=len(lines) + 1)
    return lines


def _dummy_lines(model, finger, l, wells):
    """One single-finger device a dummy, all four terminals on its well's gate net."""
    lines = []
    for well in wells:
        net = "G" + well.device
        for _ in well.dummies:
            lines += fingers_of(model, finger, l, 1, "XMD", f"{net} {net} {net} {net}", start=len(lines) + 1)
    return lines


def diff_pair(flavour, w, l, f, kit="sky130"):
    check_kit(kit)
    if flavour not in FLAVOURS:
        raise sizes.SizeError(f"diff_pair flavour '{flavour}' is not one of {', '.join(FLAVOURS)}")
    facts = FLAVOURS[flavour]
    fingers = check_fingers(f)
    finger = check_sizes(facts["model"], w, l, fingers)
    name = sizes.name(f"{GENERATOR}_{flavour}", w=w, l=l, f=fingers)
    layout = Layout(name)

    # ABBA: device A split into two wells at the ends, device B in the middle
    wells = []
    origin = 0.0
    for device, count in (("A", fingers // 2), ("B", fingers), ("A", fingers // 2)):
        well = _well(layout, facts, device, origin, finger, l, count)
        wells.append(well)
        origin = well.substrate.x2 + RING_GAP + RING_MARGIN
    left, middle, right = wells

    # sources: one metal1 bus over all three wells
    source = Box(left.source_bus.x1, left.source_bus.y1, right.source_bus.x2, left.source_bus.y2)
    layout.paint("m1", source)

    # drains of A joined on metal2 over the middle well
    vias = [layout.paint("via1", via1((well.drain_bus.x1 + well.drain_bus.x2) / 2,
                                      (well.drain_bus.y1 + well.drain_bus.y2) / 2)) for well in (left, right)]
    layout.paint("m2", Box(vias[0].x1 - rules.VIA1_SURROUND, left.drain_bus.y1, vias[1].x2 + rules.VIA1_SURROUND,
                           left.drain_bus.y2))

    # gates of A joined on metal2 from the gate pads
    vias = []
    for well in (left, right):
        pad = well.gate_pad
        via = layout.paint("via1", via1((pad.x1 + pad.x2) / 2, (pad.y1 + pad.y2) / 2))
        layout.paint("m1", Box(via.x1 - rules.VIA1_SURROUND, pad.y1, via.x2 + rules.VIA1_SURROUND, pad.y2))
        vias.append(via)
    layout.paint("m2", Box(vias[0].x1, vias[0].y1, vias[1].x2, vias[1].y2).grow(rules.VIA1_SURROUND,
                                                                               (BUS - rules.VIA1) / 2))

    # substrate rings joined across each gap on metal1
    ground = mcon_pad(layout, left.substrate_li[2], vertical=True)
    for first, second in zip(wells, wells[1:]):
        start = mcon_pad(layout, first.substrate_li[3], vertical=True)
        end = mcon_pad(layout, second.substrate_li[2], vertical=True)
        layout.paint("m1", start.union(end))

    ports = {"DA": left.drain_bus, "DB": middle.drain_bus, "GA": left.gate_pad, "GB": middle.gate_pad,
             "S": source, "VSS": ground}
    for port in PORTS:
        layout.port(port, "metal1", ports[port])

    model = facts["model"]
    lines = ["* written by northresh_cells.primitives.pair", f".subckt {name} {' '.join(PORTS)}"]
    lines += _device_lines(model, finger, l, wells, "A", "DA GA S GA")
    lines += _device_lines(model, finger, l, wells, "B", "DB GB S GB")
    lines += _dummy_lines(model, finger, l, wells)
    lines.append(f".ends {name}")

    centroids = {device: centroid((gate.x1, gate.y1, gate.x2, gate.y2)
                                  for well in wells if well.device == device for gate in well.gates)
                 for device in ("A", "B")}
    return Cell(name, PORTS, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.pair",
                centroids=centroids, matched=[["A", "B"]])


def _from_name(name, kit="sky130"):
    prefix = GENERATOR + "_"
    flavour = name[len(prefix):].split("_")[0] if name.startswith(prefix) else ""
    values = sizes.parse(name, prefix + flavour, ["w", "l", "f"])
    return diff_pair(flavour, values["w"], values["l"], values["f"], kit=kit)


diff_pair.from_name = _from_name


def pair_mc(names, cell=OFFSET_CELL):
    """Offset deck of the catalogue's DTMOS pair: ideal loads, ideal tail, both gates at analog ground."""
    if cell not in names:
        raise ValueError(f"the catalogue holds no {cell}, the pair that pair_mc measures")
    lines = [
        f"pair_mc {cell} input offset with ideal loads and a {TAIL_CURRENT}A ideal tail",
        "* written by northresh_cells.primitives.pair from the catalogue in signoff/primitives.toml",
        "vvdd vdd 0 {vdd/2}",
        "vvss vss 0 {-vdd/2}",
        f"itail vdd s {TAIL_CURRENT}",
        f"xdut da db ga gb s vss {cell}",
        "",
        "* loads: equal ideal current sinks, their common value set so that the drains sit "
        f"{DRAIN_BELOW_SOURCE} V under the sources",
        f"bcommon common 0 v = {LOOP_GAIN} * ((v(da) + v(db)) / 2 - v(s) + {DRAIN_BELOW_SOURCE})",
        f"gloada da vss common 0 {LOAD_GM:g}",
        f"gloadb db vss common 0 {LOAD_GM:g}",
        "",
        "* gates: a high-gain loop moves them apart about analog ground until the drain currents balance",
        f"edifference difference 0 db da {LOOP_GAIN}",
        "egatea ga 0 difference 0 -0.5",
        "egateb gb 0 difference 0 0.5",
        "",
        "* vos_mv is v(gb) - v(ga) at balance, the offset as a source in series with gate A",
        ".control",
        "op",
        "let vos = 1000 * (v(gb) - v(ga))",
        "echo \"vos_mv = $&vos\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
