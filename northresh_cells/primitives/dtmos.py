from dataclasses import dataclass

from .. import sizes
from ..kit import LIMITS, NFET, PFET, check_kit, snap
from ..layout import Box, Layout
from . import rules
from .cell import Cell
from .guard_ring import mcon_pad, paint_ring

FLAVOURS = {
    "p": {"model": PFET, "diffusion": "pdiff", "contact": "pdc", "gate": "pfetlvt", "body": "n"},
    "n": {"model": NFET, "diffusion": "ndiff", "contact": "ndc", "gate": "nfetlvt", "body": "p"},
}

BAR = 0.35
BAR_GAP = 0.27
BUS = 0.34
BUS_GAP = 0.45


def check_sizes(model, w, l, fingers):
    limits = LIMITS[model]
    if fingers < 1 or fingers != int(fingers):
        raise sizes.SizeError(f"fingers f = {fingers} must be a whole number of at least 1")
    finger = w / fingers
    if l < limits["l"]:
        raise sizes.SizeError(f"{model} L = {l} um is under the least allowed, {limits['l']} um")
    if finger < limits["w"] - 1e-9:
        raise sizes.SizeError(f"{model} finger W = {finger:g} um (W = {w} um over {fingers:g} fingers) "
                              f"is under the least allowed, {limits['w']} um")
    if abs(snap(finger) - finger) > 1e-9 or abs(snap(l) - l) > 1e-9:
        raise sizes.SizeError(f"W/f = {finger:g} um or L = {l} um is off the 0.005 um grid")
    return snap(finger)


def diffusions(finger, l, fingers):
    """Source and drain regions from left to right: (x1, x2, net), sources at both ends."""
    pitch = rules.SOURCE_DRAIN + l
    return [(index * pitch, index * pitch + rules.SOURCE_DRAIN, "S" if index % 2 == 0 else "D")
            for index in range(fingers + 1)]


def junctions(finger, l, fingers):
    """as, ad, ps and pd of each finger, from the drawn diffusion.

    A region shared by two fingers is split between them, as Magic's extraction does. Perimeters take in
    the edge along the gate, because the kit's models run with permod = 1 and take the gate width off again."""
    regions = diffusions(finger, l, fingers)
    rows = []
    for index in range(fingers):
        left, right = regions[index], regions[index + 1]
        pair = {}
        for (x1, x2, net), outer in ((left, index == 0), (right, index == fingers - 1)):
            length = x2 - x1
            share = 1 if outer else 0.5
            area = length * finger * share
            perimeter = (2 * length + 2 * finger) * share
            pair[net] = (area, perimeter)
        rows.append({"as": pair["S"][0], "ps": pair["S"][1], "ad": pair["D"][0], "pd": pair["D"][1]})
    return rows


def fingers_of(model, finger, l, fingers, prefix, nets, start=1):
    """One kit device line a finger, named PREFIX1, PREFIX2 and so on from start, on the nets d g s b."""
    return [f"{prefix}{number} {nets} {model} w={finger:g} l={l:g} "
            f"as={row['as']:.6g} ad={row['ad']:.6g} ps={row['ps']:.6g} pd={row['pd']:.6g}"
            for number, row in enumerate(junctions(finger, l, fingers), start=start)]


def paint_contacts(layout, contact, regions, finger, source_bus, drain_bus):
    """A contact column on every source and drain region, each joined on metal1 to its bus, then the buses."""
    half = rules.CONTACT / 2
    for x1, x2, net in regions:
        centre_x = (x1 + x2) / 2
        cut = Box(centre_x - half, rules.DIFF_ENCLOSE_CONTACT, centre_x + half, finger - rules.DIFF_ENCLOSE_CONTACT)
        layout.paint(contact, cut)
        layout.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
        layout.paint("mcon", cut)
        strip = cut.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON)
        bus = source_bus if net == "S" else drain_bus
        layout.paint("m1", strip.union(Box(strip.x1, bus.y1, strip.x2, bus.y2)))
    layout.paint("m1", source_bus)
    layout.paint("m1", drain_bus)


def paint_gate(layout, layer, gate, below=-BAR_GAP):
    """A gate box with its poly down to the level below (the gate bar's top) and its end cap above."""
    layout.paint("poly", Box(gate.x1, below, gate.x2, 0))
    layout.paint("poly", Box(gate.x1, gate.y2, gate.x2, gate.y2 + rules.POLY_ENDCAP))
    return layout.paint(layer, gate)


def paint_gate_bar(layout, gates):
    """A poly bar under the gates, from the first to the last, with a poly contact under each gate.

    Returns the li box over the contacts, which the caller paints once it has set its ends."""
    bar = Box(gates[0].x1 - 0.2, -BAR_GAP - BAR, gates[-1].x2 + 0.2, -BAR_GAP)
    layout.paint("poly", bar)
    half = rules.CONTACT / 2
    centre_y = (bar.y1 + bar.y2) / 2
    for gate in gates:
        centre_x = (gate.x1 + gate.x2) / 2
        layout.paint("pc", Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half))
    return Box(bar.x1, centre_y - half - rules.LI_ENCLOSE_CONTACT, bar.x2, centre_y + half + rules.LI_ENCLOSE_CONTACT)


def via1(centre_x, centre_y):
    """The box of a via1 cut centred on the point."""
    half = rules.VIA1 / 2
    return Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half)


@dataclass
class Device:
    """What paint_device drew: the port boxes on metal1, the substrate ring's outer box and the li sides of
    the outer rings."""
    ports: dict
    substrate: Box
    substrate_li: list
    deep_li: list = None


@dataclass
class Row:
    """What paint_row drew: the source and drain regions, the gate bar's li (not yet painted), the two buses
    and the box that a ring around the row encloses."""
    regions: list
    gate_li: Box
    source_bus: Box
    drain_bus: Box
    inner: Box


def paint_row(layout, facts, finger, l, fingers, origin=0.0):
    """The fingers of one device on one diffusion strip, its leftmost diffusion at x = origin, with the gate
    bar below, sources on a metal1 bus above and drains on a metal1 bus below the gate bar."""
    regions = [(origin + x1, origin + x2, net) for x1, x2, net in diffusions(finger, l, fingers)]
    left, right = regions[0][0], regions[-1][1]

    # fingers
    layout.paint(facts["diffusion"], Box(left, 0, right, finger))
    gates = []
    for index in range(fingers):
        x1 = regions[index][1]
        gates.append(paint_gate(layout, facts["gate"], Box(x1, 0, x1 + l, finger)))

    # gate bar under the fingers
    gate_li = paint_gate_bar(layout, gates)

    # source and drain contacts, metal1 to the buses
    source_bus = Box(left, finger + BUS_GAP, right, finger + BUS_GAP + BUS)
    drain_bus = Box(left, gate_li.y1 - BUS_GAP - BUS, right, gate_li.y1 - BUS_GAP)
    paint_contacts(layout, facts["contact"], regions, finger, source_bus, drain_bus)

    inner = Box(left - rules.DIFF_TO_TAP, drain_bus.y1 - 0.3, right + rules.DIFF_TO_TAP, source_bus.y2 + 0.3)
    return Row(regions, gate_li, source_bus, drain_bus, inner)


def gate_pad(layout, row, pad=0.6):
    """G on metal1 at the gate bar's left end, under the first source region, where no drain strip runs."""
    first = row.regions[0]
    centre_x = (first[0] + first[1]) / 2
    centre_y = (row.gate_li.y1 + row.gate_li.y2) / 2
    layout.paint("li", Box(snap(centre_x - pad / 2), row.gate_li.y1, row.gate_li.x2, row.gate_li.y2))
    return mcon_pad(layout, Box(centre_x, centre_y, centre_x, centre_y), vertical=False, length=pad)


def paint_device(layout, flavour, finger, l, fingers, origin=0.0, strap=True):
    """One DTMOS device with both of its rings, its leftmost diffusion at x = origin. Without the strap the
    body ring is a port of its own, B, and the gate has its own pad."""
    facts = FLAVOURS[flavour]
    row = paint_row(layout, facts, finger, l, fingers, origin)
    gate_li, source_bus, drain_bus = row.gate_li, row.source_bus, row.drain_bus

    # inner ring on the body, strapped to the gate bar at both ends unless the body is a port
    inner_outer, inner_li = paint_ring(layout, facts["body"], row.inner)
    if strap:
        layout.paint("li", Box(inner_li[2].x1, gate_li.y1, inner_li[3].x2, gate_li.y2))
        ports = {"D": drain_bus, "G": mcon_pad(layout, inner_li[2], vertical=True), "S": source_bus}
    else:
        ports = {"D": drain_bus, "G": gate_pad(layout, row), "S": source_bus,
                 "B": mcon_pad(layout, inner_li[2], vertical=True)}
    deep_li = None
    if flavour == "p":
        well = inner_outer.grow(rules.NWELL_ENCLOSE_TAP)
        layout.paint("nwell", well)
        guard = well.grow(rules.WELL_TO_SUBSTRATE_TAP)
    else:
        well = inner_outer.grow(rules.NWELL_ENCLOSE_TAP)
        layout.paint("pwell", well)
        deep = well.grow(rules.PWELL_TO_DNWELL_EDGE)
        layout.paint("dnwell", deep)
        outward, inward = rules.NWELL_OUT_OF_DNWELL, rules.NWELL_INTO_DNWELL
        for side in (
            Box(deep.x1 - outward, deep.y1 - outward, deep.x2 + outward, deep.y1 + inward),
            Box(deep.x1 - outward, deep.y2 - inward, deep.x2 + outward, deep.y2 + outward),
            Box(deep.x1 - outward, deep.y1 - outward, deep.x1 + inward, deep.y2 + outward),
            Box(deep.x2 - inward, deep.y1 - outward, deep.x2 + outward, deep.y2 + outward),
        ):
            layout.paint("nwell", side)
        middle = (inward - outward) / 2
        tap_inner = deep.grow(-(middle + rules.TAP / 2))
        _, deep_li = paint_ring(layout, "n", tap_inner)
        ports["VDD"] = mcon_pad(layout, deep_li[2], vertical=True)
        guard = deep.grow(outward + rules.WELL_TO_SUBSTRATE_TAP)

    # substrate ring on VSS
    substrate, substrate_li = paint_ring(layout, "p", guard)
    ports["VSS"] = mcon_pad(layout, substrate_li[2], vertical=True)
    return Device(ports, substrate, substrate_li, deep_li)


def _dtmos(flavour, w, l, fingers, kit, strap=True):
    check_kit(kit)
    facts = FLAVOURS[flavour]
    fingers = int(fingers) if fingers == int(fingers) else fingers
    finger = check_sizes(facts["model"], w, l, fingers)
    generator = f"dtmos_{flavour}fet" if strap else f"bulk_{flavour}fet"
    name = sizes.name(generator, w=w, l=l, f=fingers)
    layout = Layout(name)
    device = paint_device(layout, flavour, finger, l, fingers, strap=strap)

    order = ["D", "G", "S", "VDD", "VSS"] if flavour == "n" else ["D", "G", "S", "VSS"]
    if not strap:
        order.insert(3, "B")
    for port in order:
        layout.port(port, "metal1", device.ports[port])

    lines = ["* written by northresh_cells.primitives.dtmos", f".subckt {name} {' '.join(order)}"]
    lines += fingers_of(facts["model"], finger, l, fingers, "XM", "D G S G" if strap else "D G S B")
    lines.append(f".ends {name}")
    return Cell(name, order, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.dtmos")


def dtmos_pfet(w, l, f=1, kit="sky130"):
    return _dtmos("p", w, l, f, kit)


def dtmos_nfet(w, l, f=1, kit="sky130"):
    return _dtmos("n", w, l, f, kit)


def bulk_nfet(w, l, f=1, kit="sky130"):
    """An nfet in an isolated p-well over deep n-well whose body is the port B, for devices driven at the body."""
    return _dtmos("n", w, l, f, kit, strap=False)


def _parser(generator, function):
    def from_name(name, kit="sky130"):
        values = sizes.parse(name, generator, ["w", "l", "f"])
        return function(values["w"], values["l"], values["f"], kit=kit)
    return from_name


dtmos_pfet.from_name = _parser("dtmos_pfet", dtmos_pfet)
dtmos_nfet.from_name = _parser("dtmos_nfet", dtmos_nfet)
bulk_nfet.from_name = _parser("bulk_nfet", bulk_nfet)
