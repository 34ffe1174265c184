"""Types out the xschem schematic of ulv_multiplier from catalogue cells."""

import importlib.util
import sys
import tomllib
from pathlib import Path

from northresh_cells import catalogue

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NAME = "ulv_multiplier"

# the op-amp's script is also named schematic, so it is loaded by path under a name of its own
_spec = importlib.util.spec_from_file_location("ulv_opamp_schematic", ROOT / "cells" / "ulv_opamp" / "schematic.py")
opamp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opamp)

PORTS = [("VXP", "ipin"), ("VXN", "ipin"), ("VYP", "ipin"), ("VYN", "ipin"), ("IOUT", "opin"),
         ("IBIAS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")]

# M1 to M4: gates on VY, bodies on VX; M1 and M4 join on da, M2 and M3 on db, so that I(da) - I(db) has the sign
# of vx vy
CORE = [("XM1", "da", "VYP", "VXP"), ("XM2", "db", "VYN", "VXP"), ("XM3", "db", "VYP", "VXN"),
        ("XM4", "da", "VYN", "VXN")]


def instances(choice, names):
    """(instance, cell, {port: net}) of every primitive, from the table of chosen cells."""
    cells = choice.get("cells")
    if not isinstance(cells, dict):
        raise ValueError("the table of chosen cells has no [cells] table")
    wanted = ("core", "tail", "bias", "load", "output")
    missing = [key for key in wanted if not isinstance(cells.get(key), str)]
    if missing:
        raise ValueError(f"the table of chosen cells has no {', '.join(missing)}")
    rows = [(instance, cells["core"], {"D": drain, "G": gate, "S": "cs", "B": body})
            for instance, drain, gate, body in CORE]
    rows += [
        # the user sinks IBIAS; the bias mirror feeds the tail mirror's reference nb
        ("XBIAS", cells["bias"], {"REF": "IBIAS", "OUT1": "nb", "S": "VDD"}),
        ("XTAIL", cells["tail"], {"REF": "nb", "OUT1": "cs", "S": "VSS"}),
        # M5 with M8 and M6 with M10: DTMOS diode loads, each copied to the output side
        ("XLOADA", cells["load"], {"REF": "da", "OUT1": "IOUT", "S": "VDD"}),
        ("XLOADB", cells["load"], {"REF": "db", "OUT1": "nm", "S": "VDD"}),
        # M9 and M11 turn db's copy round and take it from IOUT
        ("XOUTN", cells["output"], {"REF": "nm", "OUT1": "IOUT", "S": "VSS"}),
    ]
    catalogue.require(rows, names)
    return rows


def schematic(choice, names):
    return opamp.typed_out(instances(choice, names), PORTS,
                           "cells/ulv_multiplier/schematic.py from cells/ulv_multiplier/cells.toml")


def main(argv):
    choice = tomllib.loads((HERE / "cells.toml").read_text())
    names = catalogue.names(ROOT / "signoff" / "primitives.toml")
    output = Path(argv[1]) if len(argv) > 1 else HERE / f"{NAME}.sch"
    output.write_text(schematic(choice, names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
