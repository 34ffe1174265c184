"""Places the catalogue cells of ulv_opamp and routes them, as a Magic Tcl script."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from northresh_cells import catalogue, kit
from northresh_cells.kit import snap
from northresh_cells.layout import Box, Layout
from northresh_cells.primitives import build, rules
from northresh_cells.primitives.guard_ring import paint_ring

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import schematic  # noqa: E402

NAME = "ulv_opamp"
PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
PORT_KINDS = {"INP": ("input", "signal"), "INN": ("input", "signal"), "OUT": ("output", "signal"),
              "IBIAS": ("input", "analog"), "VDD": ("inout", "power"), "VSS": ("inout", "ground")}

# routing layers: metal3 runs up and down, metal4 across; the cells use neither but the MIM array
M2_WIDTH = 0.3
M3_WIDTH = 0.4
M4_WIDTH = 0.4
STRAP = 1.0
# drawn via sizes as Magic takes them, the metal enclosure included, and the pads around them
VIA2 = 0.28
VIA3 = 0.32
PADS = {"m1": 0.32, "m2": 0.42, "m3": 0.5, "m4": 0.5}

# floorplan
ROW_GAP = 6.0
LOAD_GAP = 3.0
MIM_GAP = 5.5
RING_MARGIN = 3.0
PIN_LENGTH = 1.0
GB_RISE = 2.3

# left channel, one metal3 column a net, and the right one for OUT
VDD_COLUMN = -3.0
D2_COLUMN = -5.5
B14_COLUMN = -8.0
OUT_COLUMN_GAP = 4.0


class LayoutError(ValueError):
    pass


@dataclass
class Placed:
    instance: str
    cell: object
    nets: dict
    x: float
    y: float
    bounds: Box

    def pin(self, port):
        """The global box of a port's label."""
        for label in self.cell.layout.labels:
            if label.text == port:
                return self.shift(label.box), label.layer
        raise LayoutError(f"{self.instance}: cell {self.cell.name} has no port {port}")

    def shift(self, box):
        return Box(snap(box.x1 + self.x), snap(box.y1 + self.y), snap(box.x2 + self.x), snap(box.y2 + self.y))

    @property
    def box(self):
        return self.shift(self.bounds)


def bounds(cell):
    shapes = [box for _, box in cell.layout.shapes]
    if not shapes:
        raise LayoutError(f"cell {cell.name} draws nothing")
    return Box(min(box.x1 for box in shapes), min(box.y1 for box in shapes),
               max(box.x2 for box in shapes), max(box.y2 for box in shapes))


class Router:
    def __init__(self, layout):
        self.layout = layout
        self.wires = []

    def paint(self, layer, box, net):
        box = Box(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2))
        self.layout.paint(layer, box)
        self.wires.append((layer, box, net))
        return box

    def square(self, layer, x, y, size, net):
        half = size / 2
        return self.paint(layer, Box(x - half, y - half, x + half, y + half), net)

    def via(self, lower, x, y, net):
        """One via from lower to the metal above it, with pads on both."""
        cut, size, upper = {"m1": ("via1", rules.VIA1, "m2"), "m2": ("via2", VIA2, "m3"),
                            "m3": ("via3", VIA3, "m4")}[lower]
        self.square(lower, x, y, PADS[lower], net)
        self.square(upper, x, y, PADS[upper], net)
        self.square(cut, x, y, size, net)

    def stack(self, bottom, top, x, y, net):
        order = ["m1", "m2", "m3", "m4"]
        for layer in order[order.index(bottom):order.index(top)]:
            self.via(layer, x, y, net)

    def vertical(self, layer, x, y1, y2, net, width=None):
        half = (width or {"m1": 0.3, "m2": M2_WIDTH, "m3": M3_WIDTH, "m4": M4_WIDTH}[layer]) / 2
        return self.paint(layer, Box(x - half, min(y1, y2) - half, x + half, max(y1, y2) + half), net)

    def horizontal(self, layer, y, x1, x2, net, width=None):
        half = (width or {"m1": 0.3, "m2": M2_WIDTH, "m3": M3_WIDTH, "m4": M4_WIDTH}[layer]) / 2
        return self.paint(layer, Box(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half), net)

    def shorts(self):
        """Pairs of wires of different nets that touch on one layer."""
        found = []
        for index, (layer, box, net) in enumerate(self.wires):
            for other_layer, other, other_net in self.wires[index + 1:]:
                if layer == other_layer and net != other_net and _touch(box, other, 0.3):
                    found.append((layer, net, other_net, box, other))
        return found


def _touch(a, b, space):
    return a.x1 < b.x2 + space and b.x1 < a.x2 + space and a.y1 < b.y2 + space and b.y1 < a.y2 + space


def place(sizing, names):
    """Every instance at its place in the floorplan, keyed by instance name."""
    cells = {}
    for instance, name, nets in schematic.instances(sizing, names):
        cell = build(name)
        cells[instance] = (cell, nets, bounds(cell))
    expected = {"XBIAS", "XPAIR", "XLOADA", "XLOADB", "XFOLD", "XOUT", "XSINK", "XMILLER"}
    if set(cells) != expected:
        raise LayoutError(f"the floorplan places {', '.join(sorted(expected))}, the schematic has "
                          f"{', '.join(sorted(cells))}")

    placed = {}

    def at(instance, left, bottom):
        cell, nets, box = cells[instance]
        placed[instance] = Placed(instance, cell, nets, snap(left - box.x1), snap(bottom - box.y1), box)
        return placed[instance].box

    # bottom row: the output sink
    row = at("XSINK", 0.0, 0.0)

    # the NMOS mirrors side by side, their diodes' gates symmetric about the pair's axis
    pair = cells["XPAIR"][2]
    load = cells["XLOADA"][2]
    axis = (pair.x2 - pair.x1) / 2
    reference = _reference_x(cells["XLOADA"][0]) - load.x1
    half = (load.x2 - load.x1 + LOAD_GAP) / 2
    loads = at("XLOADA", axis - half - reference, row.y2 + ROW_GAP)
    at("XLOADB", axis + half - reference, row.y2 + ROW_GAP)

    # the pair above them, then the bias mirror and the fold mirror, then M10
    pairs = at("XPAIR", 0.0, loads.y2 + ROW_GAP)
    bias = at("XBIAS", 0.0, pairs.y2 + ROW_GAP)
    fold = at("XFOLD", 0.0, bias.y2 + ROW_GAP)
    at("XOUT", 0.0, fold.y2 + ROW_GAP)

    # the Miller array beside the middle rows, clear of the pair's routing channel
    right = max(pairs.x2, placed["XLOADB"].box.x2, bias.x2, fold.x2)
    at("XMILLER", right + MIM_GAP, loads.y1 + ROW_GAP)
    return placed


def _reference_x(cell):
    for label in cell.layout.labels:
        if label.text == "REF":
            return (label.box.x1 + label.box.x2) / 2
    raise LayoutError(f"cell {cell.name} has no REF port")


def centre(box):
    return snap((box.x1 + box.x2) / 2), snap((box.y1 + box.y2) / 2)


def route(placed, layout):
    router = Router(layout)
    p = placed
    everything = [item.box for item in p.values()]
    block = Box(min(box.x1 for box in everything), min(box.y1 for box in everything),
                max(box.x2 for box in everything), max(box.y2 for box in everything))
    out_column = block.x2 + OUT_COLUMN_GAP
    edge = block.x1 - RING_MARGIN - rules.TAP - PIN_LENGTH

    def pin(instance, port):
        box, layer = p[instance].pin(port)
        return box, {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4"}[layer]

    # bias current in, to the reference of the bias mirror
    box, layer = pin("XBIAS", "REF")
    x, y = centre(box)
    router.stack(layer, "m4", x, y, "IBIAS")
    router.horizontal("m4", y, x, edge, "IBIAS")
    ibias = Box(edge - M4_WIDTH / 2, y - M4_WIDTH / 2, edge + PIN_LENGTH, y + M4_WIDTH / 2)

    # inputs, each to its gate pad
    box, layer = pin("XPAIR", "GA")
    x, y = centre(box)
    router.stack(layer, "m4", x, y, "INP")
    router.horizontal("m4", y, x, edge, "INP")
    inp = Box(edge - M4_WIDTH / 2, y - M4_WIDTH / 2, edge + PIN_LENGTH, y + M4_WIDTH / 2)
    # the pair joins its A gates on a metal2 line across the GB pad, so INN is taken up the B ring's li
    box, layer = pin("XPAIR", "GB")
    x, y = centre(box)
    y = snap(y + GB_RISE)
    above_pair = (p["XPAIR"].box.y2 + p["XBIAS"].box.y1) / 2
    router.square("mcon", x, y, rules.CONTACT, "INN")
    router.stack("m1", "m3", x, y, "INN")
    router.vertical("m3", x, y, above_pair, "INN")
    router.via("m3", x, above_pair, "INN")
    router.horizontal("m4", above_pair, x, edge, "INN")
    inn = Box(edge - M4_WIDTH / 2, above_pair - M4_WIDTH / 2, edge + PIN_LENGTH, above_pair + M4_WIDTH / 2)

    # tail: bias mirror OUT1 down to the pair's source bus
    out1, _ = pin("XBIAS", "OUT1")
    source, _ = pin("XPAIR", "S")
    x = snap((max(out1.x1, source.x1) + min(out1.x2, source.x2)) / 2)
    _, top = centre(out1)
    _, bottom = centre(source)
    router.stack("m2", "m3", x, top, "tail")
    router.vertical("m3", x, top, bottom, "tail")
    router.stack("m1", "m3", x, bottom, "tail")

    # d4 and d5: matched runs from the pair's drains to the mirror diodes, one each side of the axis
    da, _ = pin("XPAIR", "DA")
    db, _ = pin("XPAIR", "DB")
    bus_y = centre(db)[1]
    axis = centre(p["XPAIR"].box)[0]
    offset = snap(min(db.x2 - axis, axis - db.x1) * 0.6)
    below_pair = (p["XPAIR"].box.y1 + p["XLOADA"].box.y2) / 2
    drop = snap(p["XPAIR"].box.y1 - 1.0)
    # DA's metal2 bus runs over DB, so d4 is taken from metal2 and d5 leaves DB on metal1 below the cell
    router.stack("m2", "m3", axis - offset, bus_y, "d4")
    router.vertical("m1", axis + offset, bus_y, drop, "d5")
    router.stack("m1", "m3", axis + offset, drop, "d5")
    for net, instance, start_x, start_y in (("d4", "XLOADA", axis - offset, bus_y), ("d5", "XLOADB", axis + offset, drop)):
        reference, layer = pin(instance, "REF")
        x, y = centre(reference)
        router.vertical("m3", start_x, start_y, below_pair, net)
        router.via("m3", start_x, below_pair, net)
        router.horizontal("m4", below_pair, start_x, x, net)
        router.via("m3", x, below_pair, net)
        router.vertical("m3", x, below_pair, y, net)
        router.stack(layer, "m3", x, y, net)

    # d2: the first mirror's output, round the left of the pair to the fold mirror's diode
    out, _ = pin("XLOADA", "OUT1")
    _, y = centre(out)
    router.horizontal("m2", y, out.x1 + 0.5, D2_COLUMN, "d2")
    router.via("m2", D2_COLUMN, y, "d2")
    reference, layer = pin("XFOLD", "REF")
    x, top = centre(reference)
    router.vertical("m3", D2_COLUMN, y, top, "d2")
    router.via("m3", D2_COLUMN, top, "d2")
    router.horizontal("m4", top, D2_COLUMN, x, "d2")
    router.stack(layer, "m4", x, top, "d2")

    # b14: the bias leg round the left to the sink mirror's diode
    out, _ = pin("XBIAS", "OUT2")
    _, y = centre(out)
    router.horizontal("m2", y, out.x1 + 0.5, B14_COLUMN, "b14")
    router.via("m2", B14_COLUMN, y, "b14")
    below_loads = (p["XSINK"].box.y2 + p["XLOADA"].box.y1) / 2 - 1.0
    router.vertical("m3", B14_COLUMN, y, below_loads, "b14")
    router.via("m3", B14_COLUMN, below_loads, "b14")
    reference, layer = pin("XSINK", "REF")
    x, bottom = centre(reference)
    router.horizontal("m4", below_loads, B14_COLUMN, x, "b14")
    router.via("m3", x, below_loads, "b14")
    router.vertical("m3", x, below_loads, bottom, "b14")
    router.stack(layer, "m3", x, bottom, "b14")

    # o1: second mirror's output up the right of the pair, the fold mirror's output, the gate of M10
    # and the Miller array's top plate, joined on one metal4 run under M10
    out, _ = pin("XLOADB", "OUT1")
    _, y = centre(out)
    column = snap((p["XPAIR"].box.x2 + p["XMILLER"].box.x1) / 2)
    trunk = snap((p["XFOLD"].box.y2 + p["XOUT"].box.y1) / 2)
    router.horizontal("m2", y, out.x2 - 0.5, column, "o1")
    router.via("m2", column, y, "o1")
    router.vertical("m3", column, y, trunk, "o1")
    router.via("m3", column, trunk, "o1")
    fold_out, _ = pin("XFOLD", "OUT1")
    fold_x = snap(fold_out.x2 - 2.0)
    router.stack("m2", "m3", fold_x, centre(fold_out)[1], "o1")
    router.vertical("m3", fold_x, centre(fold_out)[1], trunk, "o1")
    router.via("m3", fold_x, trunk, "o1")
    gate, layer = pin("XOUT", "G")
    x, y = centre(gate)
    router.stack(layer, "m3", x, y, "o1")
    router.vertical("m3", x, y, trunk, "o1")
    router.via("m3", x, trunk, "o1")
    plate, _ = pin("XMILLER", "TOP")
    plate_x, _ = centre(plate)
    router.vertical("m4", plate_x, plate.y1, trunk, "o1", width=plate.x2 - plate.x1)
    router.horizontal("m4", trunk, x, plate_x, "o1")

    # OUT: the sink's output, the drain bus of M10 and the Miller array's bottom plate on one column
    sink_out, _ = pin("XSINK", "OUT1")
    _, low = centre(sink_out)
    router.horizontal("m2", low, sink_out.x2 - 0.5, out_column, "OUT")
    router.via("m2", out_column, low, "OUT")
    drain, _ = pin("XOUT", "D")
    _, high = centre(drain)
    router.horizontal("m1", high, drain.x2 - 0.5, out_column, "OUT")
    router.stack("m1", "m3", out_column, high, "OUT")
    router.vertical("m3", out_column, low, high, "OUT", width=STRAP)
    mim = p["XMILLER"].box
    plate, _ = pin("XMILLER", "BOT")
    sheet_y = centre(mim)[1]
    router.horizontal("m3", sheet_y, mim.x2 - 3.0, out_column, "OUT", width=STRAP)
    out_pin = Box(out_column - STRAP / 2, high, out_column + STRAP / 2, high + STRAP)

    # VDD: the source buses of the PMOS cells on one metal3 strap at the left
    ends = []
    for instance in ("XBIAS", "XFOLD", "XOUT"):
        bus, _ = pin(instance, "S")
        _, y = centre(bus)
        router.horizontal("m1", y, bus.x1 + 0.5, VDD_COLUMN, "VDD")
        router.stack("m1", "m3", VDD_COLUMN, y, "VDD")
        ends.append(y)
    router.vertical("m3", VDD_COLUMN, min(ends), max(ends), "VDD", width=STRAP)
    vdd_pin = Box(VDD_COLUMN - STRAP / 2, max(ends), VDD_COLUMN + STRAP / 2, max(ends) + STRAP)

    # VSS: a substrate ring round the block on metal1, every cell's ring pad and the NMOS sources to it
    inner = block.grow(RING_MARGIN)
    inner = Box(min(inner.x1, B14_COLUMN - RING_MARGIN), inner.y1, max(inner.x2, out_column + RING_MARGIN), inner.y2)
    outer, li = paint_ring(layout, "p", inner)
    for strip in li:
        long = strip.grow(0, -rules.CONTACT_RING_INSET) if strip.y2 - strip.y1 > strip.x2 - strip.x1 else \
            strip.grow(-rules.CONTACT_RING_INSET, 0)
        layout.paint("mcon", long)
        router.paint("m1", strip.grow(rules.M1_ENCLOSE_MCON), "VSS")
    ring_x = centre(li[2])[0]
    for instance in ("XBIAS", "XPAIR", "XFOLD", "XOUT", "XLOADA"):
        pad, _ = pin(instance, "VSS")
        _, y = centre(pad)
        router.horizontal("m1", y, pad.x2 - 0.1, ring_x, "VSS")
    # the sink's source bus ends beside its ring pad, so one sheet takes both to the ring
    bus, _ = pin("XSINK", "S")
    pad, _ = pin("XSINK", "VSS")
    router.paint("m1", Box(ring_x, min(bus.y1, pad.y1), bus.x1 + 0.5, max(bus.y2, pad.y2)), "VSS")

    # the loads' sources and the second load's ring pad through a metal4 run under the loads
    under = below_loads + 1.5
    router.stack("m1", "m4", ring_x, under, "VSS")
    starts = []
    for instance, port, x_at in (("XLOADA", "S", None), ("XLOADB", "S", None), ("XLOADB", "VSS", None)):
        box, layer = pin(instance, port)
        x, y = centre(box)
        if port == "S":
            x = snap(box.x2 - 3.0)
        router.stack(layer, "m3", x, y, "VSS")
        router.vertical("m3", x, y, under, "VSS")
        router.via("m3", x, under, "VSS")
        starts.append(x)
    router.horizontal("m4", under, ring_x, max(starts), "VSS")

    layout.port("INP", "metal4", inp)
    layout.port("INN", "metal4", inn)
    layout.port("OUT", "metal3", out_pin)
    layout.port("IBIAS", "metal4", ibias)
    layout.port("VDD", "metal3", vdd_pin)
    layout.port("VSS", "metal1", li[2].grow(rules.M1_ENCLOSE_MCON))
    shorts = router.shorts()
    if shorts:
        lines = [f"{layer} {net} against {other}: {box} and {other_box}" for layer, net, other, box, other_box in shorts]
        raise LayoutError("wires of different nets meet:\n" + "\n".join(lines))
    return outer, router


def substrate_capacitance(tech=None):
    """{layer: (aF per um2, aF per um)} to the substrate, from the first style of Magic's tech file."""
    tech = Path(tech) if tech else kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    wanted = {"allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4", "nwell": "nwell"}
    found = {}
    for line in tech.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0] not in ("defaultareacap", "defaultperimeter") or words[1] not in wanted:
            continue
        layer = wanted[words[1]]
        entry = found.setdefault(layer, {})
        if words[0] not in entry:
            entry[words[0]] = float(words[-1])
    missing = [layer for layer in wanted.values() if "defaultareacap" not in found.get(layer, {})]
    if missing:
        raise LayoutError(f"{tech} gives no area capacitance for {', '.join(missing)}")
    return {layer: (entry["defaultareacap"], entry.get("defaultperimeter", 0.0)) for layer, entry in found.items()}


def wiring_estimate(placed, router, net, table):
    """Capacitance to the substrate in F of a net's routed wires, the cell buses on it and the n-wells of
    the DTMOS cells whose gate it is, from drawn areas and perimeters."""
    boxes = [(layer, box) for layer, box, owner in router.wires if owner == net and layer in table]
    layers = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4"}
    for item in placed.values():
        for label in item.cell.layout.labels:
            if item.nets.get(label.text) == net and layers[label.layer] in table:
                boxes.append((layers[label.layer], item.shift(label.box)))
        gate = item.nets.get("G") if item.cell.name.startswith("dtmos_pfet_") else \
            item.nets.get("REF") if item.cell.name.startswith("current_mirror_dp_") else None
        if gate == net:
            boxes += [("nwell", item.shift(box)) for layer, box in item.cell.layout.shapes if layer == "nwell"]
    if not boxes:
        raise LayoutError(f"no drawn wire or well is on {net}")
    total = 0.0
    for layer, box in boxes:
        area, perimeter = table[layer]
        width, height = box.x2 - box.x1, box.y2 - box.y1
        total += (width * height * area + 2 * (width + height) * perimeter) * 1e-18
    return total


def layout(sizing, names):
    placed = place(sizing, names)
    top = Layout(NAME)
    outer, router = route(placed, top)
    return placed, top, outer, router


def tcl(placed, top, library):
    lines = ["# written by cells/ulv_opamp/layout.py", "drc off", f"addpath {library}",
             f"file delete -force {NAME}.mag", f"load {NAME} -silent", "select top cell", "edit"]
    for item in placed.values():
        lines += [f"box values {item.x:.3f}um {item.y:.3f}um {item.x:.3f}um {item.y:.3f}um",
                  f"getcell {item.cell.name} child 0 0", f"identify {item.instance}"]
    body = top.tcl("cells/ulv_opamp/layout.py").splitlines()
    start = body.index(f"load {NAME} -silent") + 1
    body = body[start:]

    # port directions and uses for the LEF, then the abstract with everything but the pins as obstruction
    save = body.index("select top cell")
    extra = []
    for port, (direction, use) in PORT_KINDS.items():
        extra += [f"port {port} class {direction}", f"port {port} use {use}"]
    body = body[:save] + extra + body[save:]
    quit_line = body.index("quit -noprompt")
    body = body[:quit_line] + [f"lef write {NAME} -hide"] + body[quit_line:]
    return "\n".join(lines + body) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: layout.py OUTPUT.tcl PRIMITIVES_FOLDER", file=sys.stderr)
        return 2
    sizing = tomllib.loads((HERE / "sizing.toml").read_text())
    names = catalogue.names(ROOT / "signoff" / "primitives.toml")
    placed, top, _, _ = layout(sizing, names)
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(tcl(placed, top, Path(argv[2]).resolve()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
