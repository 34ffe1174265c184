"""Types out the xschem schematic of a double-tail latch, latch_comparator or latch_comparator_nvt, from catalogue
cells; the input pair's flavour is the one difference between the two."""

import importlib.util
import sys
from pathlib import Path

from northresh_cells import catalogue

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# the op-amp's script is also named schematic, so it is loaded by path under a name of its own
_spec = importlib.util.spec_from_file_location("ulv_opamp_schematic", ROOT / "cells" / "ulv_opamp" / "schematic.py")
opamp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opamp)

# the input pair's flavour: its cell name and the cell's pair cell
FLAVOURS = {"lvt": ("latch_comparator", "plain_pair_lvt_w16_l0p5_f16"),
            "nvt": ("latch_comparator_nvt", "plain_pair_nvt_w8_l0p9_f8")}
PORTS = [("INP", "ipin"), ("INN", "ipin"), ("CLK", "ipin"), ("OUTP", "opin"), ("OUTN", "opin"),
         ("VDD", "iopin"), ("VSS", "iopin")]

PFET_2 = "plain_pfet_w2_l0p75_f2"
NFET_1 = "plain_nfet_w1_l0p5_f2"

# (instance, cell, {port: net}); a pfet cell's body is VDD and an nfet cell's VSS, so neither is listed
COMMON = [
    # CLK to CLKB, which turns the latch tail on, then CLKB to CLKD, which turns the preamplifier on a gate later
    ("XCLKBP", PFET_2, {"D": "clkb", "G": "CLK", "S": "VDD"}),
    ("XCLKBN", NFET_1, {"D": "clkb", "G": "CLK", "S": "VSS"}),
    ("XCLKDP", PFET_2, {"D": "clkd", "G": "clkb", "S": "VDD"}),
    ("XCLKDN", NFET_1, {"D": "clkd", "G": "clkb", "S": "VSS"}),
    # preamplifier: tail, pair (below), and the precharge of its drains while CLKD is low
    ("XTAIL", NFET_1, {"D": "cs", "G": "clkd", "S": "VSS"}),
    ("XRESETP", PFET_2, {"D": "dip", "G": "clkd", "S": "VDD"}),
    ("XRESETN", PFET_2, {"D": "din", "G": "clkd", "S": "VDD"}),
    # latch: its tail from VDD, the cross-coupled pfets and nfets, and the switches that hold the outputs
    ("XLTAIL", "plain_pfet_w4_l0p75_f4", {"D": "lt", "G": "clkb", "S": "VDD"}),
    ("XLPP", "plain_pfet_w8_l0p75_f8", {"D": "OUTP", "G": "OUTN", "S": "lt"}),
    ("XLPN", "plain_pfet_w8_l0p75_f8", {"D": "OUTN", "G": "OUTP", "S": "lt"}),
    ("XLNP", NFET_1, {"D": "OUTP", "G": "OUTN", "S": "VSS"}),
    ("XLNN", NFET_1, {"D": "OUTN", "G": "OUTP", "S": "VSS"}),
    ("XSWP", "plain_nfet_w4_l0p5_f8", {"D": "OUTP", "G": "dip", "S": "VSS"}),
    ("XSWN", "plain_nfet_w4_l0p5_f8", {"D": "OUTN", "G": "din", "S": "VSS"}),
]


def instances(flavour, names):
    """(instance, cell, {port: net}) of every primitive of the latch with the given input flavour."""
    if flavour not in FLAVOURS:
        raise ValueError(f"no latch flavour '{flavour}': {', '.join(FLAVOURS)}")
    pair = ("XPAIR", FLAVOURS[flavour][1], {"DA": "dip", "GA": "INP", "DB": "din", "GB": "INN", "S": "cs"})
    rows = COMMON[:5] + [pair] + COMMON[5:]
    catalogue.require(rows, names)
    return rows


def name(flavour):
    return FLAVOURS[flavour][0]


def schematic(flavour, names):
    return opamp.typed_out(instances(flavour, names), PORTS, f"cells/latch_comparator/schematic.py {flavour}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FLAVOURS:
        print(f"usage: cells/latch_comparator/schematic.py {{{','.join(FLAVOURS)}}} [OUTPUT.sch]", file=sys.stderr)
        return 2
    flavour = argv[1]
    names = catalogue.names(ROOT / "signoff" / "primitives.toml")
    output = Path(argv[2]) if len(argv) == 3 else HERE / f"{name(flavour)}.sch"
    output.write_text(schematic(flavour, names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
