import argparse
import sys
from pathlib import Path

import klayout.db as db

CELL = "dtmos_pfet_w4_l2_f2"
CUT = CELL + "_strap_cut"
TOP = "side_by_side"
LABEL = (68, 5)
LAYERS = {"nwell": (64, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}

# the right cell sits one ring width closer than the ring's outer width, so the two substrate rings share a side
PITCH = 8.880

# boxes in the cell's own coordinates (um)
STRAP_MIDDLE = (-0.560, -0.610, 6.210, -0.280)
GATE_CONTACT = (1.465, -0.530, 1.635, -0.360)
INNER_LEFT = (-0.730, -0.530, -0.560, -0.360)
INNER_RIGHT = (6.210, -0.530, 6.380, -0.360)

# far enough apart that the two substrate rings do not touch
APART = 10.880

# n-well over the shared side, as tall as the substrate ring's hole, so both devices sit in one well
BRIDGE = (6.620, -2.670, PITCH - 0.970, 4.060)


def box(values, dx=0.0):
    left, bottom, right, top = values
    return db.DBox(left + dx, bottom, right + dx, top)


def stack(cell, layout, contact, dx):
    """mcon, metal1, via and a metal2 pad over a li contact box."""
    middle = box(contact, dx).center()
    for layer, half in (("mcon", 0.085), ("met1", 0.145), ("via", 0.075), ("met2", 0.145)):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(middle.x - half, middle.y - half,
                                                                 middle.x + half, middle.y + half))
    return middle


def strap_cut_copy(layout, clean):
    """The cell with the li bar between its gate contacts and its inner ring taken out."""
    cut = layout.create_cell(CUT)
    cut.copy_shapes(clean)
    li = layout.layer(*LAYERS["li"])
    kept = db.Region(cut.shapes(li)) - db.Region(box(STRAP_MIDDLE).to_itype(layout.dbu))
    cut.shapes(li).clear()
    cut.shapes(li).insert(kept)
    return cut


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--built", required=True, help="folder of the built catalogue")
    parser.add_argument("--case", choices=["clean", "strap_to_neighbour", "shared_well", "apart"], default="clean")
    parser.add_argument("--swap", action="store_true", help="X1 on the right, X2 on the left")
    parser.add_argument("--labels", choices=["all", "gate", "none", "no_second_vss", "second_gnd"], default="all",
                        help="top labels on every port, on X1's gate and VSS only, none, all but X2's VSS, or all "
                             "with X2's VSS named GND")
    arguments = parser.parse_args()
    built, folder = Path(arguments.built), Path(arguments.folder)

    layout = db.Layout()
    layout.read(str(built / f"{CELL}.gds"))
    clean = layout.cell(CELL)
    if clean is None:
        sys.exit(f"{built / CELL}.gds has no cell {CELL}")
    second = strap_cut_copy(layout, clean) if arguments.case == "strap_to_neighbour" else clean
    top = layout.create_cell(TOP)

    pitch = APART if arguments.case == "apart" else PITCH
    places = {"X1": 0.0, "X2": pitch}
    if arguments.swap:
        places = {"X1": pitch, "X2": 0.0}
    cells = {"X1": clean, "X2": second}
    for name, dx in places.items():
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(dx, 0))))

    # top labels carry the schematic's nets on the cells' own port labels
    nets = {"X1": {"D": "D1", "G": "G1", "S": "S", "VSS": "VSS"}, "X2": {"D": "D2", "G": "G2", "S": "S", "VSS": "VSS"}}
    for name, dx in places.items():
        for label in cells[name].each_shape(layout.layer(*LABEL)):
            if not label.is_text():
                continue
            port = label.text.string
            if arguments.labels == "none" or (arguments.labels == "gate" and port != "VSS" and (name, port) != ("X1", "G")) \
                    or (arguments.labels == "no_second_vss" and (name, port) == ("X2", "VSS")):
                continue
            text = label.dtext.moved(db.DVector(dx, 0))
            text.string = "GND" if arguments.labels == "second_gnd" and (name, port) == ("X2", "VSS") else nets[name][port]
            top.shapes(layout.layer(*LABEL)).insert(text)

    if arguments.case == "strap_to_neighbour":
        # X2's gate contact up to metal2 and across to X1's inner ring
        facing = INNER_LEFT if places["X1"] > places["X2"] else INNER_RIGHT
        li = db.DBox(GATE_CONTACT[0] - 0.080, -0.610, GATE_CONTACT[2] + 0.080, -0.280).moved(
            db.DVector(places["X2"], 0))
        top.shapes(layout.layer(*LAYERS["li"])).insert(li)
        start = stack(top, layout, GATE_CONTACT, places["X2"])
        end = stack(top, layout, facing, places["X1"])
        top.shapes(layout.layer(*LAYERS["met2"])).insert(
            db.DBox(min(start.x, end.x) - 0.145, start.y - 0.145, max(start.x, end.x) + 0.145, start.y + 0.145))
    elif arguments.case == "shared_well":
        top.shapes(layout.layer(*LAYERS["nwell"])).insert(box(BRIDGE))

    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{TOP}.gds"
    layout.write(str(gds))

    catalogue = (built / f"{CELL}.spice").read_text()
    subcircuits = catalogue
    if arguments.case == "strap_to_neighbour":
        subcircuits += catalogue.replace(CELL, CUT)
    lines = [f"* two {CELL} cells side by side, case {arguments.case}", subcircuits.rstrip(),
             f".subckt {TOP} D1 G1 D2 G2 S VSS",
             f"X1 D1 G1 S VSS {CELL}",
             f"X2 D2 G2 S VSS {second.name}",
             f".ends {TOP}", ""]
    (folder / f"{TOP}.spice").write_text("\n".join(lines))
    print(gds)


if __name__ == "__main__":
    main()
