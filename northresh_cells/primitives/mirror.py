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
# rows, left out of a one-row name
ROWS = "y"

FLAVOURS = {"n": {**DTMOS_FLAVOURS["n"], "dummy": "S"}, "dp": {**DTMOS_FLAVOURS["p"], "dummy": "REF"}}

# diffusion is broken where two fingers cannot share a region
DIFF_BREAK = 0.3

OUT_BUS = 0.34
OUT_BUS_GAP = 0.3
RING_CLEARANCE = 0.3
POLY_ENCLOSE_CONTACT = 0.05
POLY_END_CONTACT = 0.08

# folded rows, joined by lanes beside them
LANE = rules.VIA1
LANE_GAP = 0.3
ROW_GAP = 0.4

# testbenches: 20 nA into every mirror's REF but the op-amp's first-stage mirrors, which carry 10 nA
REFERENCE_CURRENT = 20e-9
DESIGN_CURRENTS = {"current_mirror_n_w80_l0p5_f8_r1_o1": 10e-9, "current_mirror_dp_w10_l8_f2_r1_o1": 10e-9}
BENCH_RATIO = 2


@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    right: str

    def flipped(self):
        return Finger(self.device, self.right, self.left)


def check_counts(f, r, o, y=1):
    """Whole finger counts: the reference's, each output's and the rows', and the ratios as a tuple.

    r is one ratio for every output or a sequence with one for each output."""
    ratios = tuple(r) if isinstance(r, (list, tuple)) else None
    for ratio in ratios or (r,):
        if ratio <= 0:
            raise sizes.SizeError(f"ratio r = {sizes.word(r) if ratios else f'{r:g}'} must be above zero")
    if o < 1 or o != int(o):
        raise sizes.SizeError(f"output count o = {o:g} must be a whole number of at least 1")
    if f < 1 or f != int(f):
        raise sizes.SizeError(f"fingers f = {f:g} must be a whole number of at least 1")
    if ratios is not None and len(ratios) != o:
        raise sizes.SizeError(f"ratio r = {sizes.word(ratios)} gives {len(ratios)} ratios for o = {o:g} outputs; "
                              "give one ratio for every output, or one for each")
    outputs = []
    for index, ratio in enumerate(ratios or (r,) * int(o), start=1):
        count = ratio * f
        if abs(count - round(count)) > 1e-9:
            where = f" of OUT{index}" if ratios else ""
            raise sizes.SizeError(f"ratio r = {ratio:g}{where} times f = {f:g} fingers is no whole number of "
                                  "output fingers")
        outputs.append(int(round(count)))
    if y < 1 or y != int(y):
        raise sizes.SizeError(f"row count y = {y:g} must be a whole number of at least 1")
    shares = [("the reference's", int(f))] + [(f"OUT{index}'s", count) for index, count in enumerate(outputs, start=1)]
    for device, count in shares:
        if count % int(y):
            raise sizes.SizeError(f"row count y = {y:g} does not divide {device} {count} fingers; every row must "
                                  "hold the same share of every device")
    return int(f), outputs, int(o), int(y), ratios or (r,) * int(o)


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


def current_mirror(flavour, w, l, f, r, o, y=1, kit="sky130"):
    check_kit(kit)
    if flavour not in FLAVOURS:
        raise sizes.SizeError(f"unknown mirror flavour '{flavour}': use {' or '.join(FLAVOURS)}")
    facts = FLAVOURS[flavour]
    f, per_output, o, y, ratios = check_counts(f, r, o, y)
    finger = check_sizes(facts["model"], w, l, f)
    ratio = ratios[0] if len(set(ratios)) == 1 else ratios
    name = sizes.name(f"{GENERATOR}_{flavour}", w=w, l=l, f=f, r=ratio, o=o, **({ROWS: y} if y > 1 else {}))
    outputs = [f"OUT{index}" for index in range(1, o + 1)]
    counts = {"REF": f // y, **{output: count // y for output, count in zip(outputs, per_output)}}
    try:
        labels, centre = arrange(counts, facts["dummy"] == "REF")
    except sizes.SizeError as error:
        raise sizes.SizeError(f"{error} (counts are per row, y = {y})" if y > 1 else str(error)) from None
    fingers, breaks = orient(labels, centre, facts["dummy"])
    layout = Layout(name)

    # one row is drawn at the origin, then placed once for each row
    row = Layout(name)
    folded = y > 1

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
        row.paint(facts["diffusion"], Box(snap(x1), 0, snap(x2), finger))

    # lanes beside the rows: S on metal1 at the left, over REF's li in the plain nfet, and each output's
    # metal1 at the right, nearest first
    source_lane = (snap(row_left - LANE_GAP - BUS), snap(row_left - LANE_GAP))
    out_lanes = {output: snap(row_right + LANE_GAP + LANE / 2 + index * (LANE + LANE_GAP))
                 for index, output in enumerate(outputs)}

    # gates, and the gate bar under the fingers
    dummies = {0, len(fingers) - 1}
    on_bar = [index for index in range(len(gates)) if flavour == "dp" or index not in dummies]
    gate_shapes = {}
    for index, gate in enumerate(gates):
        below = -BAR_GAP if index in on_bar else -rules.POLY_ENDCAP
        paint_gate(row, facts["gate"], gate, below)
        if fingers[index].device is not None:
            gate_shapes[len(row.shapes) - 1] = fingers[index].device

    gate_li = paint_gate_bar(row, [gates[index] for index in on_bar])
    half = rules.CONTACT / 2
    bar_y = (gate_li.y1 + gate_li.y2) / 2

    # buses: sources above, one metal2 bus for each output below the gate bar
    source_bus = Box(source_lane[0] if folded else row_left, finger + BUS_GAP, row_right, finger + BUS_GAP + BUS)
    out_buses = {}
    top = gate_li.y1 - BUS_GAP
    for output in outputs:
        end = out_lanes[output] + rules.VIA1 / 2 + rules.VIA1_SURROUND if folded else row_right
        out_buses[output] = Box(row_left, top - OUT_BUS, end, top)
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
            row.paint("poly", Box(gate.x1, finger, gate.x2, cut.y1))
            row.paint("poly", Box(centre_x - reach, cut.y1 - POLY_END_CONTACT, centre_x + reach,
                                  cut.y2 + POLY_END_CONTACT))
            row.paint("pc", cut)
            row.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
            row.paint("mcon", cut)

    # region contacts and their metal1 to the right bus
    straps = []
    ref_strips = []
    for x1, x2, net, _ in regions:
        centre_x = (x1 + x2) / 2
        cut = Box(centre_x - half, rules.DIFF_ENCLOSE_CONTACT, centre_x + half, finger - rules.DIFF_ENCLOSE_CONTACT)
        row.paint(facts["contact"], cut)
        row.paint("li", cut.grow(0, rules.LI_ENCLOSE_CONTACT))
        row.paint("mcon", cut)
        strip = cut.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON)
        if net == "S":
            row.paint("m1", strip.union(Box(strip.x1, source_bus.y1, strip.x2, source_bus.y2)))
        elif net == "REF":
            # drain on the gate: the diode connection, made on the gate bar's li
            strap = Box(centre_x - half, bar_y - half, centre_x + half, bar_y + half)
            straps.append(strap)
            ref_strips.append(row.paint("m1", strip.union(strap.grow(rules.M1_ENCLOSE_MCON, rules.M1_END_MCON))))
        else:
            bus = out_buses[net]
            bus_y = (bus.y1 + bus.y2) / 2
            via = via1(centre_x, bus_y)
            row.paint("m1", strip.union(via.grow(0, rules.VIA1_SURROUND)))
            row.paint("m2", via.grow(rules.VIA1_SURROUND, 0))
            row.paint("via1", via)
    row.paint("m1", source_bus)
    for bus in out_buses.values():
        row.paint("m2", bus)
    if folded:
        for output, bus in out_buses.items():
            row.paint("via1", via1(out_lanes[output], (bus.y1 + bus.y2) / 2))

    # rows stacked upwards, and the lanes that join them
    pitch = snap(source_bus.y2 - bottom + ROW_GAP)
    offsets = [snap(index * pitch) for index in range(y)]
    placed = [{device: [] for device in counts} for _ in offsets]
    for number, offset in enumerate(offsets):
        for index, (layer, box) in enumerate(row.shapes):
            painted = layout.paint(layer, shifted(box, offset))
            if index in gate_shapes:
                placed[number][gate_shapes[index]].append((painted.x1, painted.y1, painted.x2, painted.y2))
    if folded:
        layout.paint("m1", Box(source_lane[0], source_bus.y1, source_lane[1], source_bus.y2 + offsets[-1]))
        for output, bus in out_buses.items():
            bus_y = (bus.y1 + bus.y2) / 2
            lowest, highest = via1(out_lanes[output], bus_y), via1(out_lanes[output], bus_y + offsets[-1])
            layout.paint("m1", lowest.union(highest).grow(0, rules.VIA1_SURROUND))
    ceiling = source_bus.y2 + offsets[-1]

    # rings: the reference's n-tap ring inside an n-well for the DTMOS flavour, then the substrate ring
    inner_left, inner_right = row_left - rules.DIFF_TO_TAP, row_right + rules.DIFF_TO_TAP
    if folded:
        inner_left = min(inner_left, source_lane[0] - RING_CLEARANCE)
        inner_right = max(inner_right, out_lanes[outputs[-1]] + LANE / 2 + RING_CLEARANCE)
    inner = Box(inner_left, bottom - RING_CLEARANCE, inner_right, ceiling + RING_CLEARANCE)
    if flavour == "dp":
        inner_outer, inner_li = paint_ring(layout, "n", inner)
        gate_li = Box(inner_li[2].x1, gate_li.y1, inner_li[3].x2, gate_li.y2)
        well = inner_outer.grow(rules.NWELL_ENCLOSE_TAP)
        layout.paint("nwell", well)
        guard = well.grow(rules.WELL_TO_SUBSTRATE_TAP)
    else:
        # wide enough for a reference drain at either end of the active fingers, and out to the lane that
        # joins the rows' gate bars
        first, last = regions[sides[on_bar[0]][0]], regions[sides[on_bar[-1]][1]]
        gate_li = Box(min(gate_li.x1, first[0]), gate_li.y1, max(gate_li.x2, last[1]), gate_li.y2)
        if folded:
            gate_li = Box(source_lane[0], gate_li.y1, gate_li.x2, gate_li.y2)
            layout.paint("li", Box(source_lane[0], gate_li.y1, source_lane[1], gate_li.y2 + offsets[-1]))
        guard = inner
    for offset in offsets:
        layout.paint("li", shifted(gate_li, offset))
        for strap in straps:
            layout.paint("mcon", shifted(strap, offset))
    _, substrate_li = paint_ring(layout, "p", guard)
    vss = mcon_pad(layout, substrate_li[2], vertical=True)

    ports = ["REF", *outputs, "S", "VSS"]
    layout.port("REF", "metal1", ref_strips[0])
    for output in outputs:
        layout.port(output, "metal2", out_buses[output])
    layout.port("S", "metal1", source_bus)
    layout.port("VSS", "metal1", vss)

    # subcircuit, one kit device a finger, row by row
    body = "REF" if flavour == "dp" else "VSS"
    dummy = facts["dummy"]
    groups = {"DUMMY": [], "REF": [], **{output: [] for output in outputs}}
    for _ in offsets:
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

    # centroids of the gates as placed, over the whole cell and in every row where there are more
    centroids = {device: centroid([box for boxes in placed for box in boxes[device]]) for device in counts}
    matched = [["REF", *outputs]]
    if folded:
        for number, boxes in enumerate(placed, start=1):
            centroids.update({row_key(device, number): centroid(boxes[device]) for device in counts})
            matched.append([row_key(device, number) for device in counts])
    return Cell(name, ports, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.mirror",
                centroids=centroids, matched=matched)


def row_key(device, number):
    """The centroid key of a device's fingers in one row, rows counted from 1 at the bottom."""
    return f"{device}_row{number}"


def shifted(box, offset):
    return Box(box.x1, box.y1 + offset, box.x2, box.y2 + offset)


def sizes_of(name):
    """(flavour, {key: value}) from a mirror's name; r is a tuple where the outputs' ratios differ, and y is
    there only where the name holds it."""
    prefix = GENERATOR + "_"
    flavour = name[len(prefix):].split("_")[0] if name.startswith(prefix) else ""
    if name.startswith(prefix) and flavour not in FLAVOURS:
        raise sizes.SizeError(f"cell '{name}': unknown mirror flavour '{flavour}', use {' or '.join(FLAVOURS)}")
    return flavour, sizes.parse(name, prefix + flavour, KEYS, lists=("r",), optional=(ROWS,))


def _from_name(name, kit="sky130"):
    flavour, values = sizes_of(name)
    cell = current_mirror(flavour, *(values[key] for key in KEYS), y=values.get(ROWS, 1), kit=kit)
    if cell.name != name:
        raise sizes.SizeError(f"cell '{name}' is written '{cell.name}'")
    return cell


current_mirror.from_name = _from_name


# testbenches

def design_current(name):
    return DESIGN_CURRENTS.get(name, REFERENCE_CURRENT)


def ratio_bench_name(name):
    """The bench of one catalogue mirror, ratio_n_w4_l2_f2_r2_o1 for current_mirror_n_w4_l2_f2_r2_o1."""
    return "ratio_" + name[len(GENERATOR) + 1:]


def _ratio_cells(names):
    chosen = []
    for name in names:
        if not name.startswith(f"{GENERATOR}_n_"):
            continue
        # a folded 1:2 mirror is measured by its own ratio bench only
        _, values = sizes_of(name)
        if values["r"] == BENCH_RATIO and ROWS not in values:
            chosen.append((name, "n", (BENCH_RATIO,) * int(values["o"])))
    if not chosen:
        raise ValueError(f"the catalogue holds no 1:{BENCH_RATIO} {GENERATOR}_n cell")
    return chosen


def _ratio_deck(bench, chosen, signed, current=REFERENCE_CURRENT):
    """chosen: (name, flavour, ratio of each output) of every mirror in the deck, all fed the same current."""
    nano = f"{current * 1e9:g}"
    direction = "into" if all(flavour == "n" for _, flavour, _ in chosen) else "out of"
    lines = [
        f"{bench} {' '.join(name for name, _, _ in chosen)} at {nano} nA {direction} REF, "
        "outputs held at the reference's drain voltage",
        "* written by northresh_cells.primitives.mirror from the catalogue in signoff/primitives.toml",
        "vvdd vdd 0 {vdd/2}",
        "vvss vss 0 {-vdd/2}",
    ]
    expected = {}
    for index, (name, flavour, ratios) in enumerate(chosen, start=1):
        own = [f"{index}_{number}" for number in range(1, len(ratios) + 1)]
        outs = " ".join(f"out{suffix}" for suffix in own)
        # a pfet mirror's sources sit on VDD, so its reference current is drawn out of REF
        if flavour == "n":
            lines += ["", f"* {name}", f"iref{index} vdd ref{index} {nano}n",
                      f"xdut{index} ref{index} {outs} vss vss {name}"]
        else:
            lines += ["", f"* {name}", f"iref{index} ref{index} vss {nano}n",
                      f"xdut{index} ref{index} {outs} vdd vss {name}"]
        # an ideal follower holds each output at the reference's drain voltage
        # and its sense source is turned so that an nfet's sunk and a pfet's sourced current both read positive
        for suffix, ratio in zip(own, ratios):
            sense = f"hold{suffix} out{suffix}" if flavour == "n" else f"out{suffix} hold{suffix}"
            lines += [f"ehold{suffix} hold{suffix} 0 ref{index} 0 1", f"vsense{suffix} {sense} 0"]
            expected[suffix] = ratio * current

    lines += ["", ".control", "op"]
    for suffix, value in expected.items():
        error = f"(i(vsense{suffix}) / {value:g} - 1) * 100"
        lines.append(f"let error{suffix} = {error if signed else f'abs({error})'}")
        lines.append(f"echo \"ratio_error_pct = $&error{suffix}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_bench(names):
    """The mirror deck: ratio error of each catalogue 1:2 nfet mirror in percent, as a magnitude."""
    return _ratio_deck("mirror", _ratio_cells(names), signed=False)


def mirror_mc_bench(names):
    """The mirror_mc deck: the same error with its sign, so that the spread over samples is not folded."""
    return _ratio_deck("mirror_mc", _ratio_cells(names), signed=True)


def ratio_benches(names):
    """{bench: deck} with a deck of its own for every catalogue mirror, at its design current, as a magnitude."""
    decks = {}
    for name in names:
        if not name.startswith(GENERATOR + "_"):
            continue
        flavour, values = sizes_of(name)
        *_, ratios = check_counts(values["f"], values["r"], values["o"], values.get(ROWS, 1))
        bench = ratio_bench_name(name)
        decks[bench] = _ratio_deck(bench, [(name, flavour, ratios)], signed=False, current=design_current(name))
    if not decks:
        raise ValueError(f"the catalogue holds no {GENERATOR} cell")
    return decks
