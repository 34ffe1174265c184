from .. import sizes
from ..kit import check_kit
from ..layout import Layout
from . import rules
from .cell import Cell
from .dtmos import FLAVOURS, check_sizes, fingers_of, gate_pad, paint_row
from .guard_ring import mcon_pad, paint_ring

PORTS = {"n": ["D", "G", "S", "VSS"], "p": ["D", "G", "S", "VDD", "VSS"]}
BODIES = {"n": "VSS", "p": "VDD"}


def _plain(flavour, w, l, fingers, kit):
    check_kit(kit)
    facts = FLAVOURS[flavour]
    fingers = int(fingers) if fingers == int(fingers) else fingers
    finger = check_sizes(facts["model"], w, l, fingers)
    name = sizes.name(f"plain_{flavour}fet", w=w, l=l, f=fingers)
    layout = Layout(name)
    row = paint_row(layout, facts, finger, l, fingers)
    ports = {"D": row.drain_bus, "G": gate_pad(layout, row), "S": row.source_bus}

    # the pfet's n-well and its n-tap ring on VDD
    guard = row.inner
    if flavour == "p":
        well_outer, well_li = paint_ring(layout, "n", row.inner)
        ports["VDD"] = mcon_pad(layout, well_li[2], vertical=True)
        well = well_outer.grow(rules.NWELL_ENCLOSE_TAP)
        layout.paint("nwell", well)
        guard = well.grow(rules.WELL_TO_SUBSTRATE_TAP)

    # substrate ring on VSS
    _, substrate_li = paint_ring(layout, "p", guard)
    ports["VSS"] = mcon_pad(layout, substrate_li[2], vertical=True)

    order = PORTS[flavour]
    for port in order:
        layout.port(port, "metal1", ports[port])
    lines = ["* written by northresh_cells.primitives.plain", f".subckt {name} {' '.join(order)}"]
    lines += fingers_of(facts["model"], finger, l, fingers, "XM", f"D G S {BODIES[flavour]}")
    lines.append(f".ends {name}")
    return Cell(name, order, layout, "\n".join(lines) + "\n", "northresh_cells.primitives.plain")


def plain_nfet(w, l, f=1, kit="sky130"):
    return _plain("n", w, l, f, kit)


def plain_pfet(w, l, f=1, kit="sky130"):
    return _plain("p", w, l, f, kit)


def _parser(generator, function):
    def from_name(name, kit="sky130"):
        values = sizes.parse(name, generator, ["w", "l", "f"])
        cell = function(values["w"], values["l"], values["f"], kit=kit)
        if cell.name != name:
            raise sizes.SizeError(f"cell '{name}' is written '{cell.name}'")
        return cell
    return from_name


plain_nfet.from_name = _parser("plain_nfet", plain_nfet)
plain_pfet.from_name = _parser("plain_pfet", plain_pfet)
