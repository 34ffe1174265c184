"""Types out the inverter-output study of ulv_opamp from the schematic's netlist.

The reference paper drives M10 and M11 together from the first-stage output. The study keeps every
primitive of the product schematic, leaves the bias leg's output M13 with no current (drain on VDD) and
puts M11 as plain PDK fingers on the first-stage output in place of the sink mirror."""

import re
import sys
from pathlib import Path

from northresh_cells.kit import NFET
from northresh_cells.primitives.dtmos import fingers_of

FINGER, LENGTH = 10.0, 1.0


def variant(netlist, fingers):
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == ["XBIAS"]:
            words[3] = "VDD"
            line = " ".join(words)
        elif words[:1] == ["XSINK"]:
            lines += fingers_of(NFET, FINGER, LENGTH, fingers, "XM11_", "OUT o1 VSS VSS")
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "XM11_1 " not in text or not re.search(r"^XBIAS IBIAS tail VDD ", text, re.MULTILINE):
        raise ValueError("the netlist has no XBIAS or XSINK line of the expected form")
    return text


def main(argv):
    if len(argv) != 4:
        print("usage: python3 cells/ulv_opamp/inverter.py NETLIST FINGERS OUTPUT")
        return 2
    Path(argv[3]).write_text(variant(Path(argv[1]).read_text(), int(argv[2])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
