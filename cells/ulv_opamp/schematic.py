"""Types out the xschem schematic of ulv_opamp from its sizing table and the library's catalogue cells."""

import re
import sys
import tomllib
from pathlib import Path

from northresh_cells import catalogue, sizes
from northresh_cells.primitives import build
from northresh_cells.xschem import HALF_WIDTH, PITCH, on_right

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
DEVICES = [f"M{number}" for number in range(1, 15)]
PORTS = [("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("IBIAS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")]

# cap_mim_m3_1 from the PDK's model file: 2 fF/um2 of plate and 0.15 fF/um of edge
MIM_AREA = 2e-15
MIM_EDGE = 0.15e-15


def mirror_name(flavour, reference, output, outputs):
    return sizes.name(f"current_mirror_{flavour}", w=reference["w"], l=reference["length"], f=reference["fingers"],
                      r=output["w"] / reference["w"], o=outputs)


def folded(name, names):
    """The catalogue cell of a mirror's sizes, in one row or folded into rows (a trailing _yN)."""
    found = [listed for listed in names if listed == name or re.fullmatch(re.escape(name) + r"_y[0-9]+", listed)]
    if len(found) > 1:
        raise ValueError(f"the catalogue lists {', '.join(found)} for one mirror")
    return found[0] if found else name


def device_name(generator, row):
    return sizes.name(generator, w=row["w"], l=row["length"], f=row["fingers"])


def mim_capacitance(name):
    cell = build(name)
    total = 0.0
    for line in cell.spice.splitlines():
        words = line.split()
        if not words or not words[0].startswith("XC") or words[1:3] != ["TOP", "BOT"]:
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        w, l = float(values["w"]), float(values["l"])
        total += w * l * MIM_AREA + 2 * (w + l) * MIM_EDGE
    return total


def miller_cell(names, farads, tolerance=0.02):
    """The catalogue MIM array within 2 percent of the sized Miller capacitor, by the model file's constants."""
    arrays = [name for name in names if name.startswith("mim_array_")]
    near = [name for name in arrays if abs(mim_capacitance(name) - farads) <= tolerance * farads]
    if not near:
        # 2 x 3 square units of side w hold 6 (2 fF w^2 + 0.6 fF w), solved for w to 0.1 um
        side = round((-0.6 + (0.36 + 8 * farads / 6e-15) ** 0.5) / 4, 1)
        raise ValueError(f"no catalogue MIM array lies within 2 percent of {farads * 1e12:.3g} pF; "
                         f"add {sizes.name('mim_array', w=side, l=side, r=2, c=3)}")
    return min(near, key=lambda name: abs(mim_capacitance(name) - farads))


def instances(sizing, names):
    """(instance, cell, {port: net}) of every primitive, from the sizing table's devices."""
    devices = {row["name"]: row for row in sizing["device"]}
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise ValueError(f"the sizing table lacks {', '.join(missing)}")
    m12, m1, m13 = devices["M12"], devices["M1"], devices["M13"]
    ratios = [m1["w"] / m12["w"], m13["w"] / m12["w"]]
    bias = sizes.name("current_mirror_dp", w=m12["w"], l=m12["length"], f=m12["fingers"],
                      r=ratios[0] if ratios[0] == ratios[1] else ratios, o=2)
    rows = [
        ("XBIAS", bias, {"REF": "IBIAS", "OUT1": "tail", "OUT2": "b14", "S": "VDD"}),
        ("XPAIR", device_name("diff_pair_dp", devices["M4"]),
         {"DA": "d4", "DB": "d5", "GA": "INP", "GB": "INN", "S": "tail"}),
        ("XLOADA", mirror_name("n", devices["M6"], devices["M7"], 1), {"REF": "d4", "OUT1": "d2", "S": "VSS"}),
        ("XLOADB", mirror_name("n", devices["M9"], devices["M8"], 1), {"REF": "d5", "OUT1": "o1", "S": "VSS"}),
        ("XFOLD", mirror_name("dp", devices["M2"], devices["M3"], 1), {"REF": "d2", "OUT1": "o1", "S": "VDD"}),
        ("XOUT", device_name("dtmos_pfet", devices["M10"]), {"D": "OUT", "G": "o1", "S": "VDD"}),
        ("XSINK", folded(mirror_name("n", devices["M14"], devices["M11"], 1), names),
         {"REF": "b14", "OUT1": "OUT", "S": "VSS"}),
        ("XMILLER", miller_cell(names, sizing["cc_pf"] * 1e-12), {"TOP": "o1", "BOT": "OUT"}),
    ]
    catalogue.require(rows, names)
    return rows


def schematic(sizing, names):
    return typed_out(instances(sizing, names), PORTS, "cells/ulv_opamp/schematic.py from cells/ulv_opamp/sizing.toml")


def typed_out(rows, ports, source):
    """An xschem schematic of the primitives in rows, (instance, cell, {port: net}), with the block's ports."""
    records = [f"T {{typed out by {source}}} -400 -80 0 0 0.3 0.3 {{}}"]

    # ports, in the order of the subcircuit
    for index, (port, kind) in enumerate(ports):
        records.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # primitives in a column, a label on every pin
    for row, (instance, name, nets) in enumerate(rows):
        cell = build(name)
        y = row * 200
        records.append(f"C {{{name}.sym}} 0 {y} 0 0 {{name={instance}}}")
        left = [port for port in cell.ports if not on_right(port)]
        right = [port for port in cell.ports if on_right(port)]
        for port in cell.ports:
            net = nets.get(port, "VDD" if port == "VDD" else "VSS" if port == "VSS" else None)
            if net is None:
                raise ValueError(f"{instance}: no net for port {port} of {name}")
            side = right if port in right else left
            x = HALF_WIDTH if port in right else -HALF_WIDTH
            records.append(f"C {{lab_pin.sym}} {x} {y + side.index(port) * PITCH} 0 {int(x > 0)} "
                           f"{{name=l_{instance.lower()}_{port.lower()} lab={net}}}")
    return HEADER + "\n".join(records) + "\n"


def main(argv):
    sizing = tomllib.loads((ROOT / "cells" / "ulv_opamp" / "sizing.toml").read_text())
    names = catalogue.names(ROOT / "signoff" / "primitives.toml")
    text = schematic(sizing, names)
    output = Path(argv[1]) if len(argv) > 1 else HERE / "ulv_opamp.sch"
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
