"""Places the catalogue cells of a double-tail latch in two rows and routes them, as a Magic Tcl script.

The pfet cells stand in the upper row and the nfet cells with the input pair in the lower one. Each net but the
supplies runs on one metal4 trunk in the channel between the rows, and each pin reaches its trunk on a metal3
column. VDD and VSS run on metal4 rails above the upper row, and VSS also on a rail below the lower one, joined
to the upper VSS rail at the right edge. The input flavour changes the pair cell alone.
"""

import sys
from pathlib import Path

from northresh_cells import catalogue, floorplan
from northresh_cells.floorplan import PADS, PIN_LENGTH, STRAP, Floorplan, LayoutError, Router, bounds, centre
from northresh_cells.kit import snap
from northresh_cells.layout import Box, Layout
from northresh_cells.primitives import build

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import schematic  # noqa: E402

# the rows, left to right; the switches flank the pair and the precharge pfets stand over them, so dip and din
# stay short
UPPER = ("XCLKBP", "XCLKDP", "XLPP", "XRESETP", "XLTAIL", "XRESETN", "XLPN")
LOWER = ("XCLKBN", "XCLKDN", "XTAIL", "XLNP", "XSWP", "XPAIR", "XSWN", "XLNN")

# ports of the latches in the subcircuit's order, with their LEF direction and use
PORT_KINDS = {"INP": ("input", "signal"), "INN": ("input", "signal"), "CLK": ("input", "signal"),
              "OUTP": ("output", "signal"), "OUTN": ("output", "signal"), "VDD": ("inout", "power"),
              "VSS": ("inout", "ground")}

# the channel's trunks from the lower row up, nets of the lower row's pins low and of the upper row's high, so
# that few columns cross; a pin's column reaches the trunk of its net. dip, din and the outputs see the same
# neighbours on either side, VSS shields where nothing else matches, because a coupling to one side alone
# shifts the decision: with din beside OUTP, ff_hot at 0.45 V decided -5 mV the wrong way
TRUNKS = ("cs", "INP", "INN", "SHIELD_1", "dip", "SHIELD_2", "din", "SHIELD_3", "OUTP", "OUTN", "SHIELD_4", "clkd",
          "clkb", "CLK", "lt")
SHIELDS = ("SHIELD_1", "SHIELD_2", "SHIELD_3", "SHIELD_4")
SHIELDED = ("dip", "din", "OUTP", "OUTN")
EDGE_LEFT = ("INP", "INN", "CLK")
EDGE_RIGHT = ("OUTP", "OUTN")

CELL_GAP = 1.5
TRUNK_PITCH = 1.0
CHANNEL_MARGIN = 1.5
RAIL_GAP = 1.5
EDGE_GAP = 2.0
# a column's pad is 0.5 um wide and metal3 needs 0.3 um between nets
COLUMN_CLEAR = PADS["m3"] / 2 + 0.35 + PADS["m3"] / 2
COLUMN_STEP = 0.05
BUS_INSET = 0.3
JOG = 2.0


def place(flavour, names):
    """Every instance at its place in the two rows, keyed by instance name."""
    cells = {}
    for instance, name, nets in schematic.instances(flavour, names):
        cell = build(name)
        cells[instance] = (cell, nets, bounds(cell))
    expected = {*UPPER, *LOWER}
    if set(cells) != expected:
        raise LayoutError(f"the floorplan places {', '.join(sorted(expected))}, the schematic has "
                          f"{', '.join(sorted(cells))}")
    plan = Floorplan(cells)
    x = 0.0
    for instance in LOWER:
        x = plan.at(instance, x, 0.0).x2 + CELL_GAP
    lower_top = max(plan.placed[name].box.y2 for name in LOWER)
    bottom = lower_top + 2 * CHANNEL_MARGIN + (len(TRUNKS) - 1) * TRUNK_PITCH
    x = 0.0
    for instance in UPPER:
        x = plan.at(instance, x, bottom).x2 + CELL_GAP
    return plan.placed


def pins_of(placed):
    """(instance, port, net, box, layer, row) of every port of every cell."""
    found = []
    for instance, item in placed.items():
        row = "upper" if instance in UPPER else "lower"
        for port in item.cell.ports:
            net = item.nets.get(port, port if port in ("VDD", "VSS") else None)
            if net is None:
                raise LayoutError(f"{instance}: no net on port {port}")
            box, layer = item.pin(port)
            found.append((instance, port, net, box, floorplan.METALS[layer], row))
    return found


class Channel:
    """Columns of metal3 from the pins to their trunks, each placed clear of the columns of other nets."""

    def __init__(self):
        self.columns = []

    def clear(self, x, y1, y2, net):
        low, high = min(y1, y2), max(y1, y2)
        for other_x, other_low, other_high, other_net in self.columns:
            # columns of one net may share an x, but at different x their vias need the same room
            if other_net == net and abs(other_x - x) < 1e-6:
                continue
            if abs(other_x - x) < COLUMN_CLEAR and low - COLUMN_CLEAR < other_high and other_low < high + COLUMN_CLEAR:
                return False
        return True

    def take(self, x, y1, y2, net):
        self.columns.append((x, min(y1, y2), max(y1, y2), net))

    def choose(self, low, high, y, target, net, prefer):
        """The x from low to high at which a column can run from y to target, the nearest to prefer."""
        steps = int(round((high - low) / COLUMN_STEP))
        options = sorted((snap(low + index * COLUMN_STEP) for index in range(steps + 1)),
                         key=lambda x: (abs(x - prefer), x))
        for x in options:
            if self.clear(x, y, target, net):
                return x
        raise LayoutError(f"no column for {net} from x = {low:.3f} to {high:.3f} um at y = {y:.3f} um")


def route(placed, layout):
    router = Router(layout)
    p = placed
    lower_top = max(p[name].box.y2 for name in LOWER)
    upper_bottom = min(p[name].box.y1 for name in UPPER)
    upper_top = max(p[name].box.y2 for name in UPPER)
    lower_bottom = min(p[name].box.y1 for name in LOWER)
    left = min(item.box.x1 for item in p.values())
    right = max(item.box.x2 for item in p.values())

    trunk_y = {net: snap(lower_top + CHANNEL_MARGIN + index * TRUNK_PITCH) for index, net in enumerate(TRUNKS)}
    if trunk_y[TRUNKS[-1]] + CHANNEL_MARGIN > upper_bottom + 1e-6:
        raise LayoutError("the channel holds fewer trunks than it is given")
    rails = {"VDD": snap(upper_top + RAIL_GAP), "VSS": snap(upper_top + 2 * RAIL_GAP),
             "VSS_LOW": snap(lower_bottom - RAIL_GAP)}

    def target(net, row, y):
        """The height that a pin's column reaches: its trunk, or the rail of a supply on its side."""
        if net == "VDD":
            return rails["VDD"]
        if net == "VSS":
            return rails["VSS"] if row == "upper" else rails["VSS_LOW"]
        if net not in trunk_y:
            raise LayoutError(f"net {net} has no trunk")
        return trunk_y[net]

    # pads first, since their columns have no choice; then the buses, each column at the free x nearest the
    # middle of its net's pins
    channel = Channel()
    columns = []
    pins = pins_of(p)
    pads = [pin for pin in pins if pin[3].x2 - pin[3].x1 < 1.0]
    # supply buses go first: their columns run through the cell, across the rows of its other pins
    buses = sorted((pin for pin in pins if pin[3].x2 - pin[3].x1 >= 1.0), key=lambda pin: pin[2] not in ("VDD", "VSS"))
    for instance, port, net, box, layer, row in pads:
        x, y = centre(box)
        end = target(net, row, y)
        cell = p[instance].box
        low = max(x - JOG, min(x, cell.x1 + BUS_INSET))
        high = min(x + JOG, max(x, cell.x2 - BUS_INSET))
        column = channel.choose(low, high, y, end, net, x)
        channel.take(column, y, end, net)
        columns.append((net, layer, x, column, y, end))
    middles = {}
    for _, _, net, box, _, _ in pins:
        middles.setdefault(net, []).append(centre(box)[0])
    for instance, port, net, box, layer, row in buses:
        _, y = centre(box)
        end = target(net, row, y)
        x = channel.choose(box.x1 + BUS_INSET, box.x2 - BUS_INSET, y, end, net, sum(middles[net]) / len(middles[net]))
        channel.take(x, y, end, net)
        columns.append((net, layer, x, x, y, end))

    # a pad whose own column is taken reaches its column on a short metal2 jog; the cells draw no metal2 at
    # their pads
    spans = {}
    for net, layer, start, x, y, end in columns:
        if x != start:
            if layer != "m1":
                raise LayoutError(f"a {net} pad on {layer} needs a jog")
            router.via("m1", start, y, net)
            router.horizontal("m2", y, start, x, net)
            router.via("m2", x, y, net)
        else:
            router.stack(layer, "m3", x, y, net)
        router.vertical("m3", x, y, end, net)
        router.via("m3", x, end, net)
        key = "VSS_LOW" if net == "VSS" and end == rails["VSS_LOW"] else net
        spans.setdefault(key, []).append(x)

    missing = [net for net in (*EDGE_LEFT, *EDGE_RIGHT, *SHIELDED, "VDD", "VSS", "VSS_LOW") if net not in spans]
    if missing:
        raise LayoutError(f"no pin reaches {', '.join(missing)}")

    # trunks and rails, the nets of the ports taken to the edges
    edge_left = snap(left - EDGE_GAP)
    edge_right = snap(right + EDGE_GAP)
    strap_x = snap(right + EDGE_GAP / 2)
    pins = {}

    # the trunks of each pair of nets span the same length, so that their wiring loads them alike
    for pair in (("dip", "din"), ("OUTP", "OUTN")):
        both = [x for net in pair for x in spans[net]]
        for net in pair:
            spans[net] += [min(both), max(both)]

    # shields on VSS as long as the widest of the nets they guard, joined to the strap
    shield_x = snap(min(min(spans[net]) for net in SHIELDED) - 1.0)
    for shield in SHIELDS:
        router.horizontal("m4", trunk_y[shield], shield_x, strap_x, "VSS")
        router.via("m3", strap_x, trunk_y[shield], "VSS")

    for net, xs in spans.items():
        y = rails.get(net, trunk_y.get(net))
        x1, x2 = min(xs), max(xs)
        if net in EDGE_LEFT:
            x1 = edge_left
            pins[net] = Box(edge_left - PIN_LENGTH, y - STRAP / 4, edge_left, y + STRAP / 4)
        if net in EDGE_RIGHT:
            x2 = edge_right
            pins[net] = Box(edge_right, y - STRAP / 4, edge_right + PIN_LENGTH, y + STRAP / 4)
        if net in ("VSS", "VSS_LOW"):
            x2 = strap_x
        router.horizontal("m4", y, x1 - (PIN_LENGTH if net in EDGE_LEFT else 0),
                          x2 + (PIN_LENGTH if net in EDGE_RIGHT else 0), "VSS" if net == "VSS_LOW" else net)

    # the two VSS rails joined on a metal3 strap beyond the right edge of the cells
    router.via("m3", strap_x, rails["VSS"], "VSS")
    router.via("m3", strap_x, rails["VSS_LOW"], "VSS")
    router.vertical("m3", strap_x, rails["VSS_LOW"], rails["VSS"], "VSS", width=STRAP)

    vdd_x = min(spans["VDD"])
    pins["VDD"] = Box(vdd_x, rails["VDD"] - STRAP / 4, vdd_x + PIN_LENGTH, rails["VDD"] + STRAP / 4)
    low_x = min(spans["VSS_LOW"])
    pins["VSS"] = Box(low_x, rails["VSS_LOW"] - STRAP / 4, low_x + PIN_LENGTH, rails["VSS_LOW"] + STRAP / 4)
    for port in PORT_KINDS:
        layout.port(port, "metal4", pins[port])
    router.check()
    outer = Box(edge_left - PIN_LENGTH, rails["VSS_LOW"] - PADS["m4"], edge_right + PIN_LENGTH,
                rails["VSS"] + PADS["m4"])
    return outer, router


def draw(flavour, names):
    placed = place(flavour, names)
    top = Layout(schematic.name(flavour))
    outer, router = route(placed, top)
    return placed, top, outer, router


def main(argv):
    """OUTPUT.tcl for one flavour, with the catalogue's cells from PRIMITIVES_FOLDER."""
    generator = "cells/latch_comparator/layout.py"
    if len(argv) != 4 or argv[1] not in schematic.FLAVOURS:
        print(f"usage: {generator} {{{','.join(schematic.FLAVOURS)}}} OUTPUT.tcl PRIMITIVES_FOLDER", file=sys.stderr)
        return 2
    flavour = argv[1]
    names = catalogue.names(floorplan.CATALOGUE)
    placed, top, _, _ = draw(flavour, names)
    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(floorplan.tcl(schematic.name(flavour), placed, top, Path(argv[3]).resolve(),
                                    f"{generator} {flavour}", PORT_KINDS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
