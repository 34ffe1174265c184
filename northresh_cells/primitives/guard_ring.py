from .. import sizes
from ..kit import check_kit, snap
from ..layout import Box, Layout
from . import rules
from .cell import Cell

TAPS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


def paint_ring(layout, kind, inner):
    """A closed tap ring whose inner edge is the box inner; returns the ring's outer box and its li sides."""
    diffusion, contact = TAPS[kind]
    width = rules.TAP
    outer = inner.grow(width)
    sides = [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, outer.y1, inner.x1, outer.y2),
        Box(inner.x2, outer.y1, outer.x2, outer.y2),
    ]
    for side in sides:
        layout.paint(diffusion, side)

    # contacts stop short of the corners, where the sides overlap
    half = rules.CONTACT / 2
    inset = rules.CONTACT_RING_INSET
    li = []
    for index, side in enumerate(sides):
        centre_x, centre_y = (side.x1 + side.x2) / 2, (side.y1 + side.y2) / 2
        if index < 2:
            strip = Box(side.x1, centre_y - half, side.x2, centre_y + half)
            cut = Box(side.x1 + inset, strip.y1, side.x2 - inset, strip.y2)
        else:
            strip = Box(centre_x - half, side.y1, centre_x + half, side.y2)
            cut = Box(strip.x1, side.y1 + inset, strip.x2, side.y2 - inset)
        layout.paint(contact, cut)
        li.append(strip)
    for strip in li:
        layout.paint("li", strip)
    return outer, li


def mcon_pad(layout, strip, vertical, length=0.6):
    """An mcon with its metal1 pad on the middle of an li strip; returns the metal1 box."""
    centre_x, centre_y = (strip.x1 + strip.x2) / 2, (strip.y1 + strip.y2) / 2
    half = rules.CONTACT / 2
    if vertical:
        cut = Box(centre_x - half, snap(centre_y - length / 2), centre_x + half, snap(centre_y + length / 2))
    else:
        cut = Box(snap(centre_x - length / 2), centre_y - half, snap(centre_x + length / 2), centre_y + half)
    layout.paint("mcon", cut)
    ends = (rules.M1_ENCLOSE_MCON, rules.M1_END_MCON) if vertical else (rules.M1_END_MCON, rules.M1_ENCLOSE_MCON)
    return layout.paint("m1", cut.grow(*ends))


def guard_ring(kind, width, height, kit="sky130"):
    check_kit(kit)
    if kind not in TAPS:
        raise sizes.SizeError(f"guard ring type '{kind}' is neither p nor n")
    if kind != "p":
        raise sizes.SizeError("a lone n-tap ring floats in its own well; draw it inside a DTMOS cell instead")
    least = snap(2 * rules.CONTACT_RING_INSET + rules.CONTACT - 2 * rules.TAP)
    for what, value in (("w", width), ("h", height)):
        if value < least:
            raise sizes.SizeError(f"guard ring {what} = {value} um is under {least} um, the least that holds a contact")
        if snap(value) != value:
            raise sizes.SizeError(f"guard ring {what} = {value} um is off the 0.005 um grid")

    name = sizes.name("guard_ring_" + kind, w=width, h=height)
    layout = Layout(name)
    inner = Box(0, 0, width, height)
    _, li = paint_ring(layout, kind, inner)
    pad = mcon_pad(layout, li[2], vertical=True)
    layout.port("RING", "metal1", pad)
    spice = f"* written by northresh_cells.primitives.guard_ring\n.subckt {name} RING\n.ends {name}\n"
    return Cell(name, ["RING"], layout, spice, "northresh_cells.primitives.guard_ring")


def _from_name(name, kit="sky130"):
    prefix = "guard_ring_"
    kind = name[len(prefix):].split("_")[0] if name.startswith(prefix) else ""
    values = sizes.parse(name, prefix + kind, ["w", "h"])
    return guard_ring(kind, values["w"], values["h"], kit=kit)


guard_ring.from_name = _from_name
