"""Places the catalogue cells of ulv_opamp and routes them, as a Magic Tcl script."""

import sys
from pathlib import Path

from northresh_cells import floorplan, kit
from northresh_cells.floorplan import (FIRST_STAGE, PIN_LENGTH, PORT_KINDS, RING_MARGIN, ROW_GAP, STRAP, FirstStage,
                                       Floorplan, LayoutError, Router, block_box, bounds, centre)
from northresh_cells.kit import snap
from northresh_cells.layout import Box
from northresh_cells.primitives import build, rules

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import schematic  # noqa: E402

NAME = "ulv_opamp"
PORTS = list(PORT_KINDS)

MIM_GAP = 5.5
B14_COLUMN = -8.0
OUT_COLUMN_GAP = 4.0


def place(sizing, names):
    """Every instance at its place in the floorplan, keyed by instance name."""
    cells = {}
    for instance, name, nets in schematic.instances(sizing, names):
        cell = build(name)
        cells[instance] = (cell, nets, bounds(cell))
    expected = {*FIRST_STAGE, "XOUT", "XSINK", "XMILLER"}
    if set(cells) != expected:
        raise LayoutError(f"the floorplan places {', '.join(sorted(expected))}, the schematic has "
                          f"{', '.join(sorted(cells))}")
    plan = Floorplan(cells)

    # bottom row: the output sink, then the first stage, then M10
    row = plan.at("XSINK", 0.0, 0.0)
    fold = plan.first_stage(row.y2 + ROW_GAP)
    plan.at("XOUT", 0.0, fold.y2 + ROW_GAP)

    # the Miller array beside the middle rows, clear of the pair's routing channel
    placed = plan.placed
    right = max(placed[name].box.x2 for name in ("XPAIR", "XLOADB", "XBIAS", "XFOLD"))
    plan.at("XMILLER", right + MIM_GAP, placed["XLOADA"].box.y1 + ROW_GAP)
    return placed


def route(placed, layout):
    router = Router(layout)
    p = placed
    block = block_box(p)
    out_column = block.x2 + OUT_COLUMN_GAP
    edge = block.x1 - RING_MARGIN - rules.TAP - PIN_LENGTH
    stage = FirstStage(p, router, edge)
    pin = stage.pin

    ibias, inp, inn = stage.inputs()
    stage.tail()
    stage.drains()
    stage.fold()

    # b14: the bias leg round the left to the sink mirror's diode
    out, _ = pin("XBIAS", "OUT2")
    _, y = centre(out)
    router.horizontal("m2", y, out.x1 + 0.5, B14_COLUMN, "b14")
    router.via("m2", B14_COLUMN, y, "b14")
    below_loads = stage.below_loads
    router.vertical("m3", B14_COLUMN, y, below_loads, "b14")
    router.via("m3", B14_COLUMN, below_loads, "b14")
    reference, layer = pin("XSINK", "REF")
    x, bottom = centre(reference)
    router.horizontal("m4", below_loads, B14_COLUMN, x, "b14")
    router.via("m3", x, below_loads, "b14")
    router.vertical("m3", x, below_loads, bottom, "b14")
    router.stack(layer, "m3", x, bottom, "b14")

    # o1 on to the gate of M10 and the Miller array's top plate, on one metal4 run under M10
    column = snap((p["XPAIR"].box.x2 + p["XMILLER"].box.x1) / 2)
    trunk = snap((p["XFOLD"].box.y2 + p["XOUT"].box.y1) / 2)
    stage.output(column, trunk)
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
    sheet_y = centre(mim)[1]
    router.horizontal("m3", sheet_y, mim.x2 - 3.0, out_column, "OUT", width=STRAP)
    out_pin = Box(out_column - STRAP / 2, high, out_column + STRAP / 2, high + STRAP)

    # VDD: the source buses of the PMOS cells on one metal3 strap at the left
    vdd_pin = stage.supply([("XBIAS", "S"), ("XFOLD", "S"), ("XOUT", "S")])

    # VSS: a substrate ring round the block on metal1, every cell's ring pad and the NMOS sources to it
    inner = block.grow(RING_MARGIN)
    inner = Box(min(inner.x1, B14_COLUMN - RING_MARGIN), inner.y1, max(inner.x2, out_column + RING_MARGIN), inner.y2)
    outer, left_strip, ring_x = stage.substrate(layout, inner, ("XBIAS", "XPAIR", "XFOLD", "XOUT", "XLOADA"))
    # the sink's source bus ends beside its ring pad, so one sheet takes both to the ring
    bus, _ = pin("XSINK", "S")
    pad, _ = pin("XSINK", "VSS")
    router.paint("m1", Box(ring_x, min(bus.y1, pad.y1), bus.x1 + 0.5, max(bus.y2, pad.y2)), "VSS")
    stage.load_sources(ring_x)

    floorplan.label_ports(layout, inp, inn, out_pin, ibias, vdd_pin, left_strip)
    router.check()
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
    return floorplan.draw(NAME, place, route, sizing, names)


if __name__ == "__main__":
    sys.exit(floorplan.main(sys.argv, NAME, place, route, "cells/ulv_opamp/layout.py"))
