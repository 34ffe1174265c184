from .. import sizes
from ..checks.centroid import centroid
from ..kit import check_kit, snap
from ..layout import Box, Layout
from .cell import Cell

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# unit range of the kit's own device, wmin, lmin, wmax and lmax of
# sky130::sky130_fd_pr__cap_mim_m3_1_defaults in libs.tech/magic/sky130A.tcl
LEAST_UNIT = 2.0
GREATEST_UNIT = 30.0

GAP = 1.2
CONTACT_INSET = 0.2
PLATE_INSET = 0.15
ACTIVE_CONTACT = 1.0
VIA_SPACE = 0.5
VIA = 0.32
VIA_ENCLOSE = 0.05
MARGIN = 1.1
STRIP = 0.5
LABEL = 0.5


def check_sizes(rows, cols, w, l):
    for what, count in (("rows r", rows), ("columns c", cols)):
        if not count >= 1 or count != int(count):
            raise sizes.SizeError(f"{what} = {count:g} must be a whole number of at least 1")
    for what, value in (("w", w), ("l", l)):
        if not value >= LEAST_UNIT:
            raise sizes.SizeError(f"{MODEL} unit {what} = {value:g} um is under the kit's least, {LEAST_UNIT:g} um")
        if not value <= GREATEST_UNIT:
            raise sizes.SizeError(f"{MODEL} unit {what} = {value:g} um is over the kit's greatest, "
                                  f"{GREATEST_UNIT:g} um")
        if abs(snap(value) - value) > 1e-9:
            raise sizes.SizeError(f"unit {what} = {value:g} um is off the 0.005 um grid")
    return int(rows), int(cols)


def mim_array(rows, cols, w, l, kit="sky130"):
    check_kit(kit)
    rows, cols = check_sizes(rows, cols, w, l)
    name = sizes.name("mim_array", w=w, l=l, r=rows, c=cols)
    layout = Layout(name)
    pitch_x, pitch_y = snap(w + GAP), snap(l + GAP)
    all_columns, all_rows = cols + 2, rows + 2

    def unit(column, row):
        x, y = snap(column * pitch_x), snap(row * pitch_y)
        return Box(x, y, snap(x + w), snap(y + l))

    def active(column, row):
        return 1 <= column <= cols and 1 <= row <= rows

    # bottom plate, one metal3 sheet under every unit
    sheet = Box(-MARGIN, -MARGIN, snap(unit(all_columns - 1, all_rows - 1).x2 + MARGIN),
                snap(unit(all_columns - 1, all_rows - 1).y2 + MARGIN))
    layout.paint("m3", sheet)

    # units
    # An active unit is contacted by one strip down its middle, not over its whole plate, because Magic counts
    # metal4 over the top plate as metal4-to-metal3 overlap although the plate shields it. For a 4 x 4 array of
    # 10 um units signoff's extraction gave 182 fF from TOP to BOT with full contacts under one metal4 sheet,
    # and 53 fF with strips.
    units = [(column, row) for row in range(all_rows) for column in range(all_columns)]
    strips = []
    for column, row in units:
        box = unit(column, row)
        layout.paint("mimcap", box)
        if active(column, row):
            middle = snap((box.x1 + box.x2) / 2)
            half = min(ACTIVE_CONTACT, w - 2 * CONTACT_INSET) / 2
            contact = Box(snap(middle - half), box.y1 + CONTACT_INSET, snap(middle + half), box.y2 - CONTACT_INSET)
            layout.paint("mimcc", contact)
            strips.append(contact.grow(VIA_ENCLOSE, 0))
        else:
            layout.paint("mimcc", box.grow(-CONTACT_INSET))

    # top plates joined by one metal4 strip a column and a bar in the gap above the top active row,
    # led out between dummy columns 0 and 1
    first, last = unit(1, 1), unit(cols, rows)
    bar = Box(snap(first.x1 - GAP / 2 - STRIP / 2), snap(last.y2 + GAP / 2 - STRIP / 2),
              strips[-1].x2, snap(last.y2 + GAP / 2 + STRIP / 2))
    for strip in strips[:cols]:
        layout.paint("m4", Box(strip.x1, first.y1 + PLATE_INSET, strip.x2, bar.y2))
    layout.paint("m4", bar)
    top = layout.paint("m4", Box(bar.x1, bar.y1, snap(bar.x1 + STRIP), sheet.y2))

    # dummy top plates dropped to the bottom plate through via3 just outside the unit, on the outer side
    for column, row in units:
        if active(column, row):
            continue
        box = unit(column, row)
        plate = box.grow(-PLATE_INSET)
        if row in (0, all_rows - 1):
            outward = 1 if row else -1
            edge = box.y2 if row else box.y1
            near, far = sorted((edge + outward * VIA_SPACE, edge + outward * (VIA_SPACE + VIA)))
            via = Box(plate.x1 + VIA_ENCLOSE, snap(near), plate.x2 - VIA_ENCLOSE, snap(far))
        else:
            outward = 1 if column else -1
            edge = box.x2 if column else box.x1
            near, far = sorted((edge + outward * VIA_SPACE, edge + outward * (VIA_SPACE + VIA)))
            via = Box(snap(near), plate.y1 + VIA_ENCLOSE, snap(far), plate.y2 - VIA_ENCLOSE)
        layout.paint("via3", via)
        layout.paint("m4", plate.union(via.grow(VIA_ENCLOSE)))

    layout.port("TOP", "metal4", Box(top.x1, snap(top.y2 - LABEL), top.x2, top.y2))
    layout.port("BOT", "metal3", Box(sheet.x1, sheet.y1, snap(sheet.x1 + LABEL), snap(sheet.y1 + LABEL)))

    # subcircuit, actives then dummies with both plates on BOT
    size = f"w={w:g} l={l:g}"
    actives = [(column, row) for column, row in units if active(column, row)]
    dummies = [(column, row) for column, row in units if not active(column, row)]
    lines = ["* written by northresh_cells.primitives.mim", f".subckt {name} TOP BOT"]
    lines += [f"XC{number} TOP BOT {MODEL} {size}" for number in range(1, len(actives) + 1)]
    lines += [f"XCD{number} BOT BOT {MODEL} {size}" for number in range(1, len(dummies) + 1)]
    lines.append(f".ends {name}")

    boxes = [(box.x1, box.y1, box.x2, box.y2) for box in (unit(*place) for place in actives)]
    return Cell(name, ["TOP", "BOT"], layout, "\n".join(lines) + "\n", "northresh_cells.primitives.mim",
                centroids={"C": centroid(boxes)}, matched=[])


def _from_name(name, kit="sky130"):
    values = sizes.parse(name, "mim_array", ["w", "l", "r", "c"])
    return mim_array(values["r"], values["c"], values["w"], values["l"], kit=kit)


mim_array.from_name = _from_name


def mim_bench(names, frequency=1e6):
    """Deck that prints cap_error_pct and cap_pf for every MIM array among the catalogue names."""
    chosen = [name for name in names if name.startswith("mim_array_")]
    if not chosen:
        raise ValueError("the catalogue holds no mim_array cell")
    lines = [
        f"mim {' '.join(chosen)} against their active units times one kit unit",
        "* written by northresh_cells.primitives.mim from the catalogue in signoff/primitives.toml",
        "vdrive drive 0 dc {vdd/2} ac 1",
        "vvss vss 0 {-vdd/2}",
    ]
    counts = []
    for index, name in enumerate(chosen, start=1):
        values = sizes.parse(name, "mim_array", ["w", "l", "r", "c"])
        rows, cols = check_sizes(values["r"], values["c"], values["w"], values["l"])
        counts.append(rows * cols)
        lines += [
            "",
            f"* {name}, {rows * cols} active units",
            f"vdut{index} drive top{index} 0",
            f"vref{index} drive ref{index} 0",
            f"xdut{index} top{index} vss {name}",
            f"xref{index} ref{index} vss {MODEL} w={values['w']:g} l={values['l']:g}",
        ]

    # the reference unit sits in this deck so that it follows the corner's capacitance setting
    lines += ["", ".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    for index, count in enumerate(counts, start=1):
        lines += [
            f"let array{index} = mag(i(vdut{index}))",
            f"let units{index} = {count} * mag(i(vref{index}))",
            f"let error{index} = 100 * abs(array{index} / units{index} - 1)",
            f"let pf{index} = 1e12 * array{index} / (2 * pi * {frequency:g})",
            f"echo \"cap_error_pct = $&error{index}\"",
            f"echo \"cap_pf = $&pf{index}\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
