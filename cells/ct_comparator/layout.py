"""Places the catalogue cells of ct_comparator and routes them, as a Magic Tcl script."""

import sys
from pathlib import Path

from northresh_cells import floorplan
from northresh_cells.floorplan import (D2_COLUMN, FIRST_STAGE, PIN_LENGTH, RING_MARGIN, ROW_GAP, STRAP, VDD_COLUMN,
                                       FirstStage, Floorplan, LayoutError, Router, block_box, bounds, centre)
from northresh_cells.kit import snap
from northresh_cells.layout import Box
from northresh_cells.primitives import build, rules

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import schematic  # noqa: E402

NAME = schematic.NAME
INVERTERS = ("XINV1", "XINV2")

O1_COLUMN_GAP = 2.5
OUT_COLUMN_GAP = 4.0
LANE = 1.5


def place(sizing, names):
    """Every instance at its place in the floorplan, keyed by instance name."""
    cells = {}
    for instance, name, nets in schematic.instances(sizing, names):
        cell = build(name)
        cells[instance] = (cell, nets, bounds(cell))
    expected = {*FIRST_STAGE, *INVERTERS}
    if set(cells) != expected:
        raise LayoutError(f"the floorplan places {', '.join(sorted(expected))}, the schematic has "
                          f"{', '.join(sorted(cells))}")
    plan = Floorplan(cells)

    # the first stage as in the op-amp, then one inverter a row above it, so that every supply run to the
    # left edge passes no other cell
    fold = plan.first_stage(0.0)
    first = plan.at("XINV1", 0.0, fold.y2 + ROW_GAP)
    plan.at("XINV2", 0.0, first.y2 + ROW_GAP)
    return plan.placed


def route(placed, layout):
    router = Router(layout)
    p = placed
    block = block_box(p)
    edge = block.x1 - RING_MARGIN - rules.TAP - PIN_LENGTH
    stage = FirstStage(p, router, edge)
    pin = stage.pin

    ibias, inp, inn = stage.inputs(positive="GB")
    stage.tail()
    stage.drains()
    stage.fold()

    # the bias leg has no load here: its drain goes to the VDD strap
    out2, _ = pin("XBIAS", "OUT2")
    _, leg_y = centre(out2)
    router.horizontal("m2", leg_y, out2.x1 + 0.5, VDD_COLUMN, "VDD")
    router.via("m2", VDD_COLUMN, leg_y, "VDD")

    # o1 up the right of the first stage to a metal4 trunk under the first inverter, and down to its input
    column = snap(max(p[name].box.x2 for name in FIRST_STAGE) + O1_COLUMN_GAP)
    trunk = snap((p["XFOLD"].box.y2 + p["XINV1"].box.y1) / 2)
    stage.output(column, trunk)
    gate, layer = pin("XINV1", "A")
    x, y = centre(gate)
    router.stack(layer, "m3", x, y, "o1")
    router.vertical("m3", x, y, trunk, "o1")
    router.via("m3", x, trunk, "o1")
    fold_x = snap(pin("XFOLD", "OUT1")[0].x2 - 2.0)
    router.horizontal("m4", trunk, min(x, fold_x), column, "o1")

    # n1 from the first inverter's output up to the second one's input, on a metal3 column
    out, layer = pin("XINV1", "Y")
    gate, gate_layer = pin("XINV2", "A")
    x, y = centre(out)
    gate_x, gate_y = centre(gate)
    lane = snap((p["XINV1"].box.y2 + p["XINV2"].box.y1) / 2)
    router.stack(layer, "m3", x, y, "n1")
    router.vertical("m3", x, y, lane, "n1")
    router.via("m3", x, lane, "n1")
    router.horizontal("m4", lane, x, gate_x, "n1")
    router.via("m3", gate_x, lane, "n1")
    router.vertical("m3", gate_x, lane, gate_y, "n1")
    router.stack(gate_layer, "m3", gate_x, gate_y, "n1")

    # OUT from the second inverter's output on metal4 to a metal3 column at the right edge
    out_column = snap(block.x2 + OUT_COLUMN_GAP)
    out, layer = pin("XINV2", "Y")
    x, y = centre(out)
    router.stack(layer, "m4", x, y, "OUT")
    router.horizontal("m4", y, x, out_column, "OUT")
    router.via("m3", out_column, y, "OUT")
    router.vertical("m3", out_column, y, y + STRAP, "OUT", width=STRAP)
    out_pin = Box(out_column - STRAP / 2, y, out_column + STRAP / 2, y + STRAP)

    # VDD: an inverter's supply pad lies between its devices, under the metal2 of its input, so metal1 takes it
    # down out of the cell and metal4 across to the strap
    ends = [leg_y]
    for instance in INVERTERS:
        pad, layer = pin(instance, "VDD")
        x, y = centre(pad)
        below = snap(p[instance].box.y1 - LANE)
        router.vertical(layer, x, y, below, "VDD")
        router.stack(layer, "m4", x, below, "VDD")
        router.horizontal("m4", below, x, VDD_COLUMN, "VDD")
        router.via("m3", VDD_COLUMN, below, "VDD")
        ends.append(below)
    vdd_pin = stage.supply([("XBIAS", "S"), ("XFOLD", "S")], reach=ends)

    # VSS: a substrate ring round the block, every cell's ring pad and the NMOS sources to it
    inner = block.grow(RING_MARGIN)
    inner = Box(min(inner.x1, D2_COLUMN - RING_MARGIN), inner.y1, max(inner.x2, out_column + RING_MARGIN), inner.y2)
    outer, left_strip, ring_x = stage.substrate(layout, inner, ("XBIAS", "XPAIR", "XFOLD", "XLOADA", *INVERTERS))
    stage.load_sources(ring_x)

    floorplan.label_ports(layout, inp, inn, out_pin, ibias, vdd_pin, left_strip)
    router.check()
    return outer, router


def layout(sizing, names):
    return floorplan.draw(NAME, place, route, sizing, names)


if __name__ == "__main__":
    sys.exit(floorplan.main(sys.argv, NAME, place, route, "cells/ct_comparator/layout.py"))
