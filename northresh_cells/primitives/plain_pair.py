from .. import sizes
from ..checks.centroid import centroid
from ..kit import NFET, check_kit, snap
from ..layout import Box, Layout
from . import rules
from .cell import Cell
from .dtmos import BAR, BAR_GAP, BUS, BUS_GAP, check_sizes, paint_gate, via1
from .guard_ring import mcon_pad, paint_ring
from .mirror import DIFF_BREAK, OUT_BUS, OUT_BUS_GAP, POLY_END_CONTACT, POLY_ENCLOSE_CONTACT, RING_CLEARANCE
from .mirror import junction, orient
from .pair import check_fingers

GENERATOR = "plain_pair"
PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
NVT = "sky130_fd_pr__nfet_03v3_nvt"

# the kit models the native device from 0.5 to 0.9 um only, and finds no model for a longer one
NVT_LENGTHS = (0.5, 0.9)
NVT_WIDTH = 0.42

FLAVOURS = {
    "lvt": {"model": NFET, "diffusion": "ndiff", "contact": "ndc", "gate": "nfetlvt", "tap": "psd",
            "tap_contact": "psc"},
    # thick-oxide layers throughout, the ring included, so that the marker Magic grows crosses no device
    "nvt": {"model": NVT, "diffusion": "mvndiff", "contact": "mvndc", "gate": "nnfet", "tap": "mvpsd",
            "tap_contact": "mvpsc"},
}

DRAINS = {"A": "DA", "B": "DB"}
# the gate bars stop this far past their outer gates, so that neighbouring bars keep the poly spacing
BAR_OVERHANG = 0.1
PAD = 0.6
# Magic draws the thick-oxide marker 0.185 to 0.21 um around the row and inside the ring, and the gap left
# above the source bus must stay at least 0.7 um (hvi.2a)
TOP_CLEARANCE = 0.4


def check_native(w, l, fingers):
    """The finger width of an nfet_03v3_nvt pair, with L inside the kit's model range."""
    low, high = NVT_LENGTHS
    if not low - 1e-9 <= l <= high + 1e-9:
        raise sizes.SizeError(f"{NVT} L = {l:g} um is outside {low:g} to {high:g} um, the lengths that the kit "
                              "models")
    finger = w / fingers
    if finger < NVT_WIDTH - 1e-9:
        raise sizes.SizeError(f"{NVT} finger W = {finger:g} um (W = {w:g} um over {fingers} fingers) is under the "
                              f"least allowed, {NVT_WIDTH} um")
    if abs(snap(finger) - finger) > 1e-9 or abs(snap(l) - l) > 1e-9:
        raise sizes.SizeError(f"W/f = {finger:g} um or L = {l:g} um is off the 0.005 um grid")
    return snap(finger)


def paint_bar(layout, gates, level):
    """A poly bar under the gates with a poly contact under each, level 0 just under the row and level 1
    one bar lower. Returns the li box over the contacts, which the caller paints."""
    top = -BAR_GAP - level * (BAR + BAR_GAP)
    bar = Box(gates[0].x1 - BAR_OVERHANG, top - BAR, gates[-1].x2 + BAR_OVERHANG, top)
    layout.paint("poly", bar)
    half = rules.CONTACT / 2
    centre_y = (bar.y1 + bar.y2) / 2
    for gate in gates:
        centre_x = (gate.x1 + gate.x2) / 2
        layout.paint("pc", Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half))
    return Box(bar.x1, centre_y - half - rules.LI_ENCLOSE_CONTACT, bar.x2, centre_y + half + rules.LI_ENCLOSE_CONTACT)


def paint_tap_ring(layout, facts, inner):
    """paint_ring's p-tap ring in the flavour's own tap layers."""
    drawn = Layout(layout.name)
    outer, li = paint_ring(drawn, "p", inner)
    layers = {"psd": facts["tap"], "psc": facts["tap_contact"]}
    for layer, box in drawn.shapes:
        layout.paint(layers.get(layer, layer), box)
    return outer, li


def pad_at(layout, li, centre_x):
    """A metal1 pad on an mcon at centre_x on a gate bar's li, the li widened to hold it; returns the pad."""
    centre_y = (li.y1 + li.y2) / 2
    reach = Box(snap(centre_x - PAD / 2), li.y1, snap(centre_x + PAD / 2), li.y2)
    layout.paint("li", li.union(reach))
    return mcon_pad(layout, Box(centre_x, centre_y, centre_x, centre_y), vertical=False, length=PAD)


def plain_pair(flavour, w, l, f, kit="sky130"):
    check_kit(kit)
    if flavour not in FLAVOURS:
        raise sizes.SizeError(f"{GENERATOR} flavour '{flavour}' is not one of {', '.join(FLAVOURS)}")
    facts = FLAVOURS[flavour]
    fingers = check_fingers(f)
    finger = check_native(w, l, fingers) if flavour == "nvt" else check_sizes(facts["model"], w, l, fingers)
    name = sizes.name(f"{GENERATOR}_{flavour}", w=w, l=l, f=fingers)
    layout = Layout(name)

    # ABBA: half of A at each end, B in the middle, a dummy on S at both ends
    labels = ["A"] * (fingers // 2) + ["B"] * fingers + ["A"] * (fingers // 2)
    row, breaks = orient(labels, None, "S")

    # regions [x1, x2, net, gates touching it] and gates from left to right
    regions = [[0.0, rules.SOURCE_DRAIN, row[0].left, 0]]
    islands = [[0.0, None]]
    sides = []
    gates = []
    x = rules.SOURCE_DRAIN
    for index, item in enumerate(row):
        regions[-1][3] += 1
        left = len(regions) - 1
        gates.append(Box(snap(x), 0, snap(x + l), finger))
        x += l
        regions.append([x, x + rules.SOURCE_DRAIN, item.right, 1])
        x += rules.SOURCE_DRAIN
        sides.append((left, len(regions) - 1))
        if index in breaks and index != len(row) - 1:
            islands[-1][1] = x
            x += DIFF_BREAK
            islands.append([x, None])
            regions.append([x, x + rules.SOURCE_DRAIN, row[index + 1].left, 0])
            x += rules.SOURCE_DRAIN
    islands[-1][1] = x
    regions = [(snap(x1), snap(x2), DRAINS.get(net, net), shared) for x1, x2, net, shared in regions]
    row_left, row_right = regions[0][0], regions[-1][1]
    for x1, x2 in islands:
        layout.paint(facts["diffusion"], Box(snap(x1), 0, snap(x2), finger))

    # gates: dummies end at their cap and go up to S, A reaches down past B's bar to its own
    dummies = {0, len(row) - 1}
    levels = {"A": 1, "B": 0}
    for index, gate in enumerate(gates):
        device = row[index].device
        below = -rules.POLY_ENDCAP if index in dummies else -BAR_GAP - levels[device] * (BAR + BAR_GAP)
        paint_gate(layout, facts["gate"], gate, below)

    # gate bars: B on level 0, one for the whole of A on level 1 under it
    bar_b = paint_bar(layout, [gate for gate, item in zip(gates, row) if item.device == "B"], 0)
    bar_a = paint_bar(layout, [gate for gate, item in zip(gates, row) if item.device == "A"], 1)

    # buses: sources above the row, the drains' metal2 buses under A's bar
    source_bus = Box(row_left, finger + BUS_GAP, row_right, finger + BUS_GAP + BUS)
    drain_buses = {}
    top = bar_a.y1 - BUS_GAP
    for net in ("DA", "DB"):
        drain_buses[net] = Box(row_left, top - OUT_BUS, row_right, top)
        top -= OUT_BUS + OUT_BUS_GAP
    bottom = top + OUT_BUS_GAP

    # dummy gates to the source bus through a poly contact above the row
    half = rules.CONTACT / 2
    bus_y = (source_bus.y1 + source_bus.y2) / 2
    for index in sorted(dummies):
        gate = gates[index]
        centre_x = (gate.x1 + gate.x2) / 2
        cut = Box(centre_x - half, bus_y - half, centre_x + half, bus_y + half)
        reach = max(gate.x2 - gate.x1, rules.CONTACT + 2 * POLY_ENCLOSE_CONTACT) / 2
        layout.paint("poly", Box(gate.x1, finger, gate.x2, cut.y1))
        layout.paint("poly", Box(centre_x - reach, cut.y1 - POLY_END_CONTACT, centre_x + reach,
                                 cut.y2 + POLY_END_CONTACT))
        layout.paint("pc", cut)
        layout.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
        layout.paint("mcon", cut)

    # region contacts: sources up to their bus on metal1, drains down to their metal2 bus
    for x1, x2, net, _ in regions:
        centre_x = (x1 + x2) / 2
        cut = Box(centre_x - half, rules.DIFF_ENCLOSE_CONTACT, centre_x + half, finger - rules.DIFF_ENCLOSE_CONTACT)
        layout.paint(facts["contact"], cut)
        layout.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
        layout.paint("mcon", cut)
        strip = cut.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON)
        if net == "S":
            layout.paint("m1", strip.union(Box(strip.x1, source_bus.y1, strip.x2, source_bus.y2)))
        else:
            bus = drain_buses[net]
            via = via1(centre_x, (bus.y1 + bus.y2) / 2)
            layout.paint("m1", strip.union(via.grow(0, rules.VIA1_SURROUND)))
            layout.paint("m2", via.grow(rules.VIA1_SURROUND, 0))
            layout.paint("via1", via)
    layout.paint("m1", source_bus)
    for bus in drain_buses.values():
        layout.paint("m2", bus)

    # gate pads where no drain strip crosses the bars: GA under the left end region, GB under the source
    # region next to a B gate nearest the middle
    gate_a = pad_at(layout, bar_a, (regions[0][0] + regions[0][1]) / 2)
    middle = (row_left + row_right) / 2
    beside_b = [regions[number] for index, item in enumerate(row) if item.device == "B"
                for number in sides[index] if regions[number][2] == "S"]
    nearest = min(beside_b, key=lambda region: abs((region[0] + region[1]) / 2 - middle))
    gate_b = pad_at(layout, bar_b, (nearest[0] + nearest[1]) / 2)

    # substrate ring
    inner = Box(row_left - rules.DIFF_TO_TAP, bottom - RING_CLEARANCE, row_right + rules.DIFF_TO_TAP,
                source_bus.y2 + TOP_CLEARANCE)
    _, substrate_li = paint_tap_ring(layout, facts, inner)
    ground = mcon_pad(layout, substrate_li[2], vertical=True)

    ports = {"DA": (drain_buses["DA"], "metal2"), "DB": (drain_buses["DB"], "metal2"), "GA": (gate_a, "metal1"),
             "GB": (gate_b, "metal1"), "S": (source_bus, "metal1"), "VSS": (ground, "metal1")}
    for port in PORTS:
        box, layer = ports[port]
        layout.port(port, layer, box)

    # subcircuit: A, then B, then the dummies, each in row order
    model = facts["model"]
    groups = {"A": [], "B": [], "D": []}
    for index, item in enumerate(row):
        key = item.device or "D"
        nets = "S S S VSS" if item.device is None else f"{DRAINS[item.device]} G{item.device} S VSS"
        left, right = (junction(regions[number], finger) for number in sides[index])
        source, drain = (left, right) if item.left == "S" else (right, left)
        groups[key].append(f"XM{key}{len(groups[key]) + 1} {nets} {model} w={finger:g} l={l:g} "
                           f"as={source[0]:.6g} ad={drain[0]:.6g} ps={source[1]:.6g} pd={drain[1]:.6g}")
    lines = ["* written by northresh_cells.primitives.plain_pair", f".subckt {name} {' '.join(PORTS)}"]
    lines += [line for group in groups.values() for line in group]
    lines.append(f".ends {name}")

    centroids = {device: centroid((gate.x1, gate.y1, gate.x2, gate.y2)
                                  for gate, item in zip(gates, row) if item.device == device)
                 for device in ("A", "B")}
    return Cell(name, PORTS, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.plain_pair",
                centroids=centroids, matched=[["A", "B"]])


def sizes_of(name):
    """(flavour, {w, l, f}) from a pair's name."""
    prefix = GENERATOR + "_"
    flavour = name[len(prefix):].split("_")[0] if name.startswith(prefix) else ""
    return flavour, sizes.parse(name, prefix + flavour, ["w", "l", "f"])


def _from_name(name, kit="sky130"):
    flavour, values = sizes_of(name)
    cell = plain_pair(flavour, values["w"], values["l"], values["f"], kit=kit)
    if cell.name != name:
        raise sizes.SizeError(f"cell '{name}' is written '{cell.name}'")
    return cell


plain_pair.from_name = _from_name
