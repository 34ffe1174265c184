"""Placement and routing of the op-amp's first stage, shared by the blocks built on it, as Magic Tcl."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import catalogue
from .kit import snap
from .layout import Box, Layout
from .primitives import rules
from .primitives.guard_ring import paint_ring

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
RING_MARGIN = 3.0
PIN_LENGTH = 1.0
GB_RISE = 2.3

# left channel, one metal3 column a net
VDD_COLUMN = -3.0
D2_COLUMN = -5.5

FIRST_STAGE = ("XBIAS", "XPAIR", "XLOADA", "XLOADB", "XFOLD")
METALS = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4"}

# ports of a block built on the first stage, with their LEF direction and use, in the subcircuit's order
PORT_KINDS = {"INP": ("input", "signal"), "INN": ("input", "signal"), "OUT": ("output", "signal"),
              "IBIAS": ("input", "analog"), "VDD": ("inout", "power"), "VSS": ("inout", "ground")}
ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "ulv_opamp" / "sizing.toml"
CATALOGUE = ROOT / "signoff" / "primitives.toml"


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

    def check(self):
        shorts = self.shorts()
        if shorts:
            lines = [f"{layer} {net} against {other}: {box} and {other_box}"
                     for layer, net, other, box, other_box in shorts]
            raise LayoutError("wires of different nets meet:\n" + "\n".join(lines))


def _touch(a, b, space):
    return a.x1 < b.x2 + space and b.x1 < a.x2 + space and a.y1 < b.y2 + space and b.y1 < a.y2 + space


def centre(box):
    return snap((box.x1 + box.x2) / 2), snap((box.y1 + box.y2) / 2)


def reference_x(cell):
    for label in cell.layout.labels:
        if label.text == "REF":
            return (label.box.x1 + label.box.x2) / 2
    raise LayoutError(f"cell {cell.name} has no REF port")


class Floorplan:
    """Cells of a block by instance, placed one at a time with their lower left corner at a point."""

    def __init__(self, cells):
        self.cells = cells
        self.placed = {}

    def at(self, instance, left, bottom):
        cell, nets, box = self.cells[instance]
        self.placed[instance] = Placed(instance, cell, nets, snap(left - box.x1), snap(bottom - box.y1), box)
        return self.placed[instance].box

    def first_stage(self, bottom):
        """The NMOS loads at bottom, the pair above them, then the bias and fold mirrors; the fold mirror's box."""
        # the NMOS mirrors side by side, their diodes' gates symmetric about the pair's axis
        pair = self.cells["XPAIR"][2]
        load = self.cells["XLOADA"][2]
        axis = (pair.x2 - pair.x1) / 2
        reference = reference_x(self.cells["XLOADA"][0]) - load.x1
        half = (load.x2 - load.x1 + LOAD_GAP) / 2
        loads = self.at("XLOADA", axis - half - reference, bottom)
        self.at("XLOADB", axis + half - reference, bottom)

        # the pair above them, then the bias mirror and the fold mirror
        pairs = self.at("XPAIR", 0.0, loads.y2 + ROW_GAP)
        bias = self.at("XBIAS", 0.0, pairs.y2 + ROW_GAP)
        return self.at("XFOLD", 0.0, bias.y2 + ROW_GAP)


def block_box(placed):
    everything = [item.box for item in placed.values()]
    return Box(min(box.x1 for box in everything), min(box.y1 for box in everything),
               max(box.x2 for box in everything), max(box.y2 for box in everything))


class FirstStage:
    """The first stage's routing in a block: its pins at the left edge, and its nets between the cells."""

    def __init__(self, placed, router, edge):
        self.placed = placed
        self.router = router
        self.edge = edge

    def pin(self, instance, port):
        box, layer = self.placed[instance].pin(port)
        return box, METALS[layer]

    @property
    def below_loads(self):
        return (self.placed["XLOADA"].box.y1 - ROW_GAP / 2) - 1.0

    def edge_pin(self, y):
        return Box(self.edge - M4_WIDTH / 2, y - M4_WIDTH / 2, self.edge + PIN_LENGTH, y + M4_WIDTH / 2)

    def inputs(self, positive="GA", negative="GB"):
        """IBIAS to the bias mirror's reference and the two inputs to the pair's gate pads, each on metal4 to the
        left edge; the pin boxes of IBIAS, INP and INN."""
        router, p, edge = self.router, self.placed, self.edge

        # bias current in, to the reference of the bias mirror
        box, layer = self.pin("XBIAS", "REF")
        x, y = centre(box)
        router.stack(layer, "m4", x, y, "IBIAS")
        router.horizontal("m4", y, x, edge, "IBIAS")
        ibias = self.edge_pin(y)

        # inputs, each to its gate pad
        pins = {}
        box, layer = self.pin("XPAIR", "GA")
        x, y = centre(box)
        net = "INP" if positive == "GA" else "INN"
        router.stack(layer, "m4", x, y, net)
        router.horizontal("m4", y, x, edge, net)
        pins[net] = self.edge_pin(y)
        # the pair joins its A gates on a metal2 line across the GB pad, so GB is taken up the B ring's li
        box, layer = self.pin("XPAIR", "GB")
        x, y = centre(box)
        y = snap(y + GB_RISE)
        net = "INN" if positive == "GA" else "INP"
        above_pair = (p["XPAIR"].box.y2 + p["XBIAS"].box.y1) / 2
        router.square("mcon", x, y, rules.CONTACT, net)
        router.stack("m1", "m3", x, y, net)
        router.vertical("m3", x, y, above_pair, net)
        router.via("m3", x, above_pair, net)
        router.horizontal("m4", above_pair, x, edge, net)
        pins[net] = self.edge_pin(above_pair)
        return ibias, pins["INP"], pins["INN"]

    def tail(self):
        """The bias mirror's OUT1 down to the pair's source bus."""
        router = self.router
        out1, _ = self.pin("XBIAS", "OUT1")
        source, _ = self.pin("XPAIR", "S")
        x = snap((max(out1.x1, source.x1) + min(out1.x2, source.x2)) / 2)
        _, top = centre(out1)
        _, bottom = centre(source)
        router.stack("m2", "m3", x, top, "tail")
        router.vertical("m3", x, top, bottom, "tail")
        router.stack("m1", "m3", x, bottom, "tail")

    def drains(self):
        """d4 and d5: matched runs from the pair's drains to the mirror diodes, one each side of the axis."""
        router, p = self.router, self.placed
        da, _ = self.pin("XPAIR", "DA")
        db, _ = self.pin("XPAIR", "DB")
        bus_y = centre(db)[1]
        axis = centre(p["XPAIR"].box)[0]
        offset = snap(min(db.x2 - axis, axis - db.x1) * 0.6)
        below_pair = (p["XPAIR"].box.y1 + p["XLOADA"].box.y2) / 2
        drop = snap(p["XPAIR"].box.y1 - 1.0)
        # DA's metal2 bus runs over DB, so d4 is taken from metal2 and d5 leaves DB on metal1 below the cell
        router.stack("m2", "m3", axis - offset, bus_y, "d4")
        router.vertical("m1", axis + offset, bus_y, drop, "d5")
        router.stack("m1", "m3", axis + offset, drop, "d5")
        for net, instance, start_x, start_y in (("d4", "XLOADA", axis - offset, bus_y),
                                                ("d5", "XLOADB", axis + offset, drop)):
            reference, layer = self.pin(instance, "REF")
            x, y = centre(reference)
            router.vertical("m3", start_x, start_y, below_pair, net)
            router.via("m3", start_x, below_pair, net)
            router.horizontal("m4", below_pair, start_x, x, net)
            router.via("m3", x, below_pair, net)
            router.vertical("m3", x, below_pair, y, net)
            router.stack(layer, "m3", x, y, net)

    def fold(self):
        """d2: the first mirror's output, round the left of the pair to the fold mirror's diode."""
        router = self.router
        out, _ = self.pin("XLOADA", "OUT1")
        _, y = centre(out)
        router.horizontal("m2", y, out.x1 + 0.5, D2_COLUMN, "d2")
        router.via("m2", D2_COLUMN, y, "d2")
        reference, layer = self.pin("XFOLD", "REF")
        x, top = centre(reference)
        router.vertical("m3", D2_COLUMN, y, top, "d2")
        router.via("m3", D2_COLUMN, top, "d2")
        router.horizontal("m4", top, D2_COLUMN, x, "d2")
        router.stack(layer, "m4", x, top, "d2")

    def output(self, column, trunk):
        """o1: the second mirror's output up a metal3 column at the right of the pair and the fold mirror's
        output, both onto a metal4 trunk at height trunk, which the block takes on to its own loads."""
        router = self.router
        out, _ = self.pin("XLOADB", "OUT1")
        _, y = centre(out)
        router.horizontal("m2", y, out.x2 - 0.5, column, "o1")
        router.via("m2", column, y, "o1")
        router.vertical("m3", column, y, trunk, "o1")
        router.via("m3", column, trunk, "o1")
        fold_out, _ = self.pin("XFOLD", "OUT1")
        fold_x = snap(fold_out.x2 - 2.0)
        router.stack("m2", "m3", fold_x, centre(fold_out)[1], "o1")
        router.vertical("m3", fold_x, centre(fold_out)[1], trunk, "o1")
        router.via("m3", fold_x, trunk, "o1")

    def supply(self, taps, reach=()):
        """The given (instance, port) buses on metal1 to one metal3 strap at the left, which also spans the
        heights in reach; the pin box of VDD."""
        router = self.router
        ends = list(reach)
        for instance, port in taps:
            bus, _ = self.pin(instance, port)
            _, y = centre(bus)
            router.horizontal("m1", y, bus.x1 + 0.5, VDD_COLUMN, "VDD")
            router.stack("m1", "m3", VDD_COLUMN, y, "VDD")
            ends.append(y)
        router.vertical("m3", VDD_COLUMN, min(ends), max(ends), "VDD", width=STRAP)
        return Box(VDD_COLUMN - STRAP / 2, max(ends), VDD_COLUMN + STRAP / 2, max(ends) + STRAP)

    def substrate(self, layout, inner, pads):
        """A substrate ring on metal1 round the box inner, and the VSS pads of the listed instances to its left
        side; the ring's outer box, its left li strip and the x of that strip."""
        router = self.router
        outer, li = paint_ring(layout, "p", inner)
        for strip in li:
            long = strip.grow(0, -rules.CONTACT_RING_INSET) if strip.y2 - strip.y1 > strip.x2 - strip.x1 else \
                strip.grow(-rules.CONTACT_RING_INSET, 0)
            layout.paint("mcon", long)
            router.paint("m1", strip.grow(rules.M1_ENCLOSE_MCON), "VSS")
        ring_x = centre(li[2])[0]
        for instance in pads:
            pad, _ = self.pin(instance, "VSS")
            _, y = centre(pad)
            router.horizontal("m1", y, pad.x2 - 0.1, ring_x, "VSS")
        return outer, li[2], ring_x

    def load_sources(self, ring_x):
        """The loads' sources and the second load's ring pad to the ring through a metal4 run under the loads."""
        router = self.router
        under = self.below_loads + 1.5
        router.stack("m1", "m4", ring_x, under, "VSS")
        starts = []
        for instance, port in (("XLOADA", "S"), ("XLOADB", "S"), ("XLOADB", "VSS")):
            box, layer = self.pin(instance, port)
            x, y = centre(box)
            if port == "S":
                x = snap(box.x2 - 3.0)
            router.stack(layer, "m3", x, y, "VSS")
            router.vertical("m3", x, y, under, "VSS")
            router.via("m3", x, under, "VSS")
            starts.append(x)
        router.horizontal("m4", under, ring_x, max(starts), "VSS")


def label_ports(layout, inp, inn, out, ibias, vdd, ring_strip):
    """The block's pins in the order of PORT_KINDS: the inputs and IBIAS on metal4, OUT and VDD on metal3 and
    VSS on the substrate ring's metal1."""
    for port, layer, box in (("INP", "metal4", inp), ("INN", "metal4", inn), ("OUT", "metal3", out),
                             ("IBIAS", "metal4", ibias), ("VDD", "metal3", vdd),
                             ("VSS", "metal1", ring_strip.grow(rules.M1_ENCLOSE_MCON))):
        layout.port(port, layer, box)


def draw(name, place, route, sizing, names):
    placed = place(sizing, names)
    top = Layout(name)
    outer, router = route(placed, top)
    return placed, top, outer, router


def main(argv, name, place, route, generator):
    """The command line of a block's layout script: OUTPUT.tcl PRIMITIVES_FOLDER."""
    if len(argv) != 3:
        print(f"usage: {generator} OUTPUT.tcl PRIMITIVES_FOLDER", file=sys.stderr)
        return 2
    sizing = tomllib.loads(SIZING.read_text())
    placed, top, _, _ = draw(name, place, route, sizing, catalogue.names(CATALOGUE))
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(tcl(name, placed, top, Path(argv[2]).resolve(), generator, PORT_KINDS))
    return 0


def tcl(name, placed, top, library, generator, kinds):
    """The block's Magic script: the placed cells, the top cell's own paint and labels, port directions and
    uses for the LEF, then the abstract with everything but the pins as obstruction."""
    lines = [f"# written by {generator}", "drc off", f"addpath {library}",
             f"file delete -force {name}.mag", f"load {name} -silent", "select top cell", "edit"]
    for item in placed.values():
        lines += [f"box values {item.x:.3f}um {item.y:.3f}um {item.x:.3f}um {item.y:.3f}um",
                  f"getcell {item.cell.name} child 0 0", f"identify {item.instance}"]
    body = top.tcl(generator).splitlines()
    start = body.index(f"load {name} -silent") + 1
    body = body[start:]

    save = body.index("select top cell")
    extra = []
    for port, (direction, use) in kinds.items():
        extra += [f"port {port} class {direction}", f"port {port} use {use}"]
    body = body[:save] + extra + body[save:]
    quit_line = body.index("quit -noprompt")
    body = body[:quit_line] + [f"lef write {name} -hide"] + body[quit_line:]
    return "\n".join(lines + body) + "\n"
