"""Types out the xschem schematic of ct_comparator: the op-amp's first stage at its sizes and two inverters."""

import importlib.util
import sys
import tomllib
from pathlib import Path

from northresh_cells import catalogue
from northresh_cells.floorplan import FIRST_STAGE

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# the op-amp's script is also named schematic, so it is loaded by path under a name of its own
_spec = importlib.util.spec_from_file_location("ulv_opamp_schematic", ROOT / "cells" / "ulv_opamp" / "schematic.py")
opamp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opamp)

NAME = "ct_comparator"
PORTS = [("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("IBIAS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")]

# the first inverter sits on o1 and is long to hold its crowbar current down, the second drives OUT
INVERTERS = ("inverter_wp0p42_wn0p42_l3", "inverter_wp1_wn1_l1")

# o1 falls as the pair's A side rises, and two inverters keep that sense, so INP goes to the B side. The
# bias leg M13 has no load here, so its drain sits on VDD and it carries no current.
CHANGES = {"XBIAS": {"OUT2": "VDD"}, "XPAIR": {"GA": "INN", "GB": "INP"}}


def instances(sizing, names):
    """(instance, cell, {port: net}) of every primitive."""
    rows = []
    for instance, cell, nets in opamp.instances(sizing, names):
        if instance in FIRST_STAGE:
            rows.append((instance, cell, nets | CHANGES.get(instance, {})))
    rows += [("XINV1", INVERTERS[0], {"A": "o1", "Y": "n1"}), ("XINV2", INVERTERS[1], {"A": "n1", "Y": "OUT"})]
    catalogue.require(rows, names)
    return rows


def schematic(sizing, names):
    return opamp.typed_out(instances(sizing, names), PORTS,
                           "cells/ct_comparator/schematic.py from cells/ulv_opamp/sizing.toml")


def main(argv):
    sizing = tomllib.loads((ROOT / "cells" / "ulv_opamp" / "sizing.toml").read_text())
    names = catalogue.names(ROOT / "signoff" / "primitives.toml")
    output = Path(argv[1]) if len(argv) > 1 else HERE / f"{NAME}.sch"
    output.write_text(schematic(sizing, names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
