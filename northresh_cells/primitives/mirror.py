from dataclasses import dataclass

from .. import sizes
from ..checks.centroid import centroid
from ..kit import check_kit, snap
from ..layout import Box, Layout
from . import rules
from .cell import Cell
from .dtmos import FLAVOURS as DTMOS_FLAVOURS
from .dtmos import BAR_GAP, BUS, BUS_GAP, check_sizes, paint_gate, paint_gate_bar, via1
from .guard_ring import mcon_pad, paint_ring

GENERATOR = "current_mirror"
KEYS = ["w", "l", "f", "r", "o"]

FLAVOURS = {"n": {**DTMOS_FLAVOURS["n"], "dummy": "S"}, "dp": {**DTMOS_FLAVOURS["p"], "dummy": "REF"}}

# diffusion is broken where two fingers cannot share a region
DIFF_BREAK = 0.3

OUT_BUS = 0.34
OUT_BUS_GAP = 0.3
RING_CLEARANCE = 0.3
POLY_ENCLOSE_CONTACT = 0.05
POLY_END_CONTACT = 0.08

# testbench
REFERENCE_CURRENT = 20e-9
BENCH_RATIO = 2


@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    right: str

    def flipped(self):
        return Finger(self.device, self.right, self.left)


def check_counts(f, r, o):
    if r <= 0:
        raise sizes.SizeError(f"ratio r = {r:g} must be above zero")
    if o < 1 or o != int(o):
        raise sizes.SizeError(f"output count o = {o:g} must be a whole number of at least 1")
    if f < 1 or f != int(f):
        raise sizes.SizeError(f"fingers f = {f:g} must be a whole number of at least 1")
    outputs = r * f
    if abs(outputs - round(outputs)) > 1e-9:
        raise sizes.SizeError(f"ratio r = {r:g} times f = {f:g} fingers is no whole number of output fingers")
    return int(f), int(round(outputs)), int(o)


def arrange(counts, reference_outside):
    """Device labels from left to right, a palindrome, and the device of the centre finger (or None).

    counts maps each device to its finger count, reference first. Each half holds half of every device's
    fingers as same-device pairs spread evenly, and one single next to the centre, where it meets its mirror
    image. With reference_outside (dummies on the reference's net) an odd reference half puts its single at
    the outer end instead, with its drain beside the dummy."""
    odd = [device for device, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise sizes.SizeError(f"no common-centroid row exists for {', '.join(odd)} with an odd finger count "
                              "each; at most one device may have an odd count")
    halves = {device: count // 2 for device, count in counts.items()}

    outer = []
    if reference_outside and halves["REF"] % 2:
        outer.append("REF")
        halves["REF"] -= 1
    singles = [device for device, half in halves.items() if half % 2]
    pairs = []
    for rank, (device, half) in enumerate(halves.items()):
        count = half // 2
        pairs += [((index + 0.5) / count, rank, device) for index in range(count)]
    middle = [device for _, _, device in sorted(pairs) for _ in range(2)]
    left = outer + middle + singles[1:] + singles[:1]
    centre = odd[0] if odd else None
    return left + ([centre] if centre else []) + left[::-1], centre


def orient(labels, centre, dummy):
    """Each finger's (left, right) nets, dummies included, and the set of boundaries broken in diffusion.

    The left half is oriented for the fewest breaks, the right half mirrors it, and breaks are mirrored too,
    so that the row is drawn symmetric about its middle."""
    half = (len(labels) - (1 if centre else 0)) // 2

    # fewest breaks over the left half, from the dummy inwards, for each orientation of the last finger
    best = [(0, [Finger(None, dummy, dummy)])]
    for device in labels[:half]:
        options = [Finger(device, "S", device), Finger(device, device, "S")]
        best = [min(((cost + (path[-1].right != option.left), path + [option]) for cost, path in best),
                    key=lambda pair: pair[0]) for option in options]
    left = min(best, key=lambda pair: pair[0])[1][1:]

    middle = [Finger(centre, "S", centre)] if centre else []
    right = [finger.flipped() for finger in reversed(left)]
    fingers = [Finger(None, dummy, dummy)] + left + middle + right + [Finger(None, dummy, dummy)]

    last = len(fingers) - 2
    breaks = {index for index in range(last + 1) if fingers[index].right != fingers[index + 1].left}
    breaks |= {last - index for index in breaks}
    return fingers, breaks


def junction(region, finger):
    """A finger's share (area, perimeter) of a source or drain region (x1, x2, net, gates touching it).

    A region between two gates is split between them, as Magic's extraction splits it, and the perimeter
    takes in the gate edges, as in dtmos.junctions."""
    x1, x2, _, shared = region
    return (x2 - x1) * finger / shared, (2 * (x2 - x1) + 2 * finger) / shared


def current_mirror(flavour, w, l, f, r, o, kit="sky130"):
    check_kit(kit)
    if flavour not in FLAVOURS:
        raise sizes.SizeError(f"unknown mirror flavour '{flavour}': use {' or '.join(FLAVOURS)}")
    facts = FLAVOURS[flavour]
    f, per_output, o = check_counts(f, r, o)
    finger = check_sizes(facts["model"], w, l, f)
    name = sizes.name(f"{GENERATOR}_{flavour}", w=w, l=l, f=f, r=r, o=o)
    outputs = [f"OUT{index}" for index in range(1, o + 1)]
    counts = {"REF": f, **{output: per_output for output in outputs}}
    labels, centre = arrange(counts, facts["dummy"] == "REF")
    fingers, breaks = orient(labels, centre, facts["dummy"])
    layout = Layout(name)

    # regions and gates from left to right; a region is [x1, x2, net, gates touching it]
    regions = [[0.0, rules.SOURCE_DRAIN, fingers[0].left, 0]]
    islands = [[0.0, None]]
    sides = []
    gates = []
    x = rules.SOURCE_DRAIN
    for index, item in enumerate(fingers):
        left = len(regions) - 1
        regions[left][3] += 1
        gates.append(Box(snap(x), 0, snap(x + l), finger))
        x += l
        regions.append([x, x + rules.SOURCE_DRAIN, item.right, 1])
        x += rules.SOURCE_DRAIN
        sides.append((left, len(regions) - 1))
        if index in breaks and index != len(fingers) - 1:
            islands[-1][1] = x
            x += DIFF_BREAK
            islands.append([x, None])
            regions.append([x, x + rules.SOURCE_DRAIN, fingers[index + 1].left, 0])
            x += rules.SOURCE_DRAIN
    islands[-1][1] = x
    regions = [(snap(x1), snap(x2), net, shared) for x1, x2, net, shared in regions]
    row_left, row_right = regions[0][0], regions[-1][1]
    for x1, x2 in islands:
        layout.paint(facts["diffusion"], Box(snap(x1), 0, snap(x2), finger))

    # gates, and the gate bar under the fingers
    dummies = {0, len(fingers) - 1}
    on_bar = [index for index in range(len(gates)) if flavour == "dp" or index not in dummies]
    boxes = {}
    for index, gate in enumerate(gates):
        below = -BAR_GAP if index in on_bar else -rules.POLY_ENDCAP
        painted = paint_gate(layout, facts["gate"], gate, below)
        device = fingers[index].device
        if device is not None:
            boxes.setdefault(device, []).append((painted.x1, painted.y1, painted.x2, painted.y2))

    gate_li = paint_gate_bar(layout, [gates[index] for index in on_bar])
    half = rules.CONTACT / 2
    bar_y = (gate_li.y1 + gate_li.y2) / 2

    # buses: sources above, one metal2 bus for each output below the gate bar
    source_bus = Box(row_left, finger + BUS_GAP, row_right, finger + BUS_GAP + BUS)
    out_buses = {}
    top = gate_li.y1 - BUS_GAP
    for output in outputs:
        out_buses[output] = Box(row_left, top - OUT_BUS, row_right, top)
        top -= OUT_BUS + OUT_BUS_GAP
    bottom = min([bus.y1 for bus in out_buses.values()] + [gate_li.y1])

    # dummy gates of the plain nfet go to the source bus through a poly contact above the row
    if flavour == "n":
        bus_y = (source_bus.y1 + source_bus.y2) / 2
        for index in dummies:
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

    # region contacts and their metal1 to the right bus
    straps = []
    ref_strips = []
    for x1, x2, net, _ in regions:
        centre_x = (x1 + x2) / 2
        cut = Box(centre_x - half, rules.DIFF_ENCLOSE_CONTACT, centre_x + half, finger - rules.DIFF_ENCLOSE_CONTACT)
        layout.paint(facts["contact"], cut)
        layout.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
        layout.paint("mcon", cut)
        strip = cut.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON)
        if net == "S":
            layout.paint("m1", strip.union(Box(strip.x1, source_bus.y1, strip.x2, source_bus.y2)))
        elif net == "REF":
            # drain on the gate: the diode connection, made on the gate bar's li
            strap = Box(centre_x - half, bar_y - half, centre_x + half, bar_y + half)
            straps.append(strap)
            ref_strips.append(layout.paint("m1", strip.union(strap.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON))))
        else:
            bus = out_buses[net]
            bus_y = (bus.y1 + bus.y2) / 2
            via = via1(centre_x, bus_y)
            layout.paint("m1", strip.union(via.grow(0, rules.VIA1_SURROUND)))
            layout.paint("m2", via.grow(rules.VIA1_SURROUND, 0))
            layout.paint("via1", via)
    layout.paint("m1", source_bus)
    for bus in out_buses.values():
        layout.paint("m2", bus)

    # rings: the reference's n-tap ring inside an n-well for the DTMOS flavour, then the substrate ring
    inner = Box(row_left - rules.DIFF_TO_TAP, bottom - RING_CLEARANCE, row_right + rules.DIFF_TO_TAP,
                source_bus.y2 + RING_CLEARANCE)
    if flavour == "dp":
        inner_outer, inner_li = paint_ring(layout, "n", inner)
        gate_li = Box(inner_li[2].x1, gate_li.y1, inner_li[3].x2, gate_li.y2)
        well = inner_outer.grow(rules.NWELL_ENCLOSE_TAP)
        layout.paint("nwell", well)
        guard = well.grow(rules.WELL_TO_SUBSTRATE_TAP)
    else:
        # wide enough for a reference drain at either end of the active fingers
        first, last = regions[sides[on_bar[0]][0]], regions[sides[on_bar[-1]][1]]
        gate_li = Box(min(gate_li.x1, first[0]), gate_li.y1, max(gate_li.x2, last[1]), gate_li.y2)
        guard = inner
    layout.paint("li", gate_li)
    for strap in straps:
        layout.paint("mcon", strap)
    _, substrate_li = paint_ring(layout, "p", guard)
    vss = mcon_pad(layout, substrate_li[2], vertical=True)

    ports = ["REF", *outputs, "S", "VSS"]
    layout.port("REF", "metal1", ref_strips[0])
    for output in outputs:
        layout.port(output, "metal2", out_buses[output])
    layout.port("S", "metal1", source_bus)
    layout.port("VSS", "metal1", vss)

    # subcircuit, one kit device a finger
    body = "REF" if flavour == "dp" else "VSS"
    dummy = facts["dummy"]
    groups = {"DUMMY": [], "REF": [], **{output: [] for output in outputs}}
    for index, item in enumerate(fingers):
        key = item.device or "DUMMY"
        nets = f"{dummy} {dummy} {dummy} {body}" if item.device is None else f"{item.device} REF S {body}"
        left, right = (junction(regions[number], finger) for number in sides[index])
        source, drain = (left, right) if item.left == "S" else (right, left)
        groups[key].append(f"XM{key}_{len(groups[key]) + 1} {nets} {facts['model']} w={finger:g} l={l:g} "
                           f"as={source[0]:.6g} ad={drain[0]:.6g} ps={source[1]:.6g} pd={drain[1]:.6g}")
    lines = ["* written by northresh_cells.primitives.mirror", f".subckt {name} {' '.join(ports)}"]
    lines += [line for group in groups.values() for line in group]
    lines.append(f".ends {name}")

    centroids = {device: centroid(boxes[device]) for device in counts}
    return Cell(name, ports, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.mirror",
                centroids=centroids, matched=[["REF", *outputs]])


def _from_name(name, kit="sky130"):
    prefix = GENERATOR + "_"
    flavour = name[len(prefix):].split("_")[0] if name.startswith(prefix) else ""
    if name.startswith(prefix) and flavour not in FLAVOURS:
        raise sizes.SizeError(f"cell '{name}': unknown mirror flavour '{flavour}', use {' or '.join(FLAVOURS)}")
    values = sizes.parse(name, prefix + flavour, KEYS)
    cell = current_mirror(flavour, *(values[key] for key in KEYS), kit=kit)
    if cell.name != name:
        raise sizes.SizeError(f"cell '{name}' is written '{cell.name}'")
    return cell


current_mirror.from_name = _from_name


# testbenches

def _ratio_cells(names):
    chosen = []
    for name in names:
        if not name.startswith(f"{GENERATOR}_n_"):
            continue
        values = sizes.parse(name, f"{GENERATOR}_n", KEYS)
        if values["r"] == BENCH_RATIO:
            chosen.append((name, int(values["o"])))
    if not chosen:
        raise ValueError(f"the catalogue holds no 1:{BENCH_RATIO} {GENERATOR}_n cell")
    return chosen


def _ratio_deck(names, bench, signed):
    chosen = _ratio_cells(names)
    lines = [
        f"{bench} {' '.join(name for name, _ in chosen)} at {REFERENCE_CURRENT * 1e9:g} nA into REF, "
        "outputs held at the reference's drain voltage",
        "* written by northresh_cells.primitives.mirror from the catalogue in signoff/primitives.toml",
        "vvdd vdd 0 {vdd/2}",
        "vvss vss 0 {-vdd/2}",
    ]
    suffixes = []
    for index, (name, outputs) in enumerate(chosen, start=1):
        own = [f"{index}_{number}" for number in range(1, outputs + 1)]
        lines += ["", f"* {name}", f"iref{index} vdd ref{index} {REFERENCE_CURRENT * 1e9:g}n",
                  f"xdut{index} ref{index} {' '.join(f'out{suffix}' for suffix in own)} vss vss {name}"]
        # an ideal follower holds each output at the reference's drain voltage
        for suffix in own:
            lines += [f"ehold{suffix} hold{suffix} 0 ref{index} 0 1", f"vsense{suffix} hold{suffix} out{suffix} 0"]
        suffixes += own

    lines += ["", ".control", "op"]
    expected = BENCH_RATIO * REFERENCE_CURRENT
    for suffix in suffixes:
        error = f"(i(vsense{suffix}) / {expected:g} - 1) * 100"
        lines.append(f"let error{suffix} = {error if signed else f'abs({error})'}")
        lines.append(f"echo \"ratio_error_pct = $&error{suffix}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_bench(names):
    """The mirror deck: ratio error of each catalogue 1:2 nfet mirror in percent, as a magnitude."""
    return _ratio_deck(names, "mirror", signed=False)


def mirror_mc_bench(names):
    """The mirror_mc deck: the same error with its sign, so that the spread over samples is not folded."""
    return _ratio_deck(names, "mirror_mc", signed=True)
