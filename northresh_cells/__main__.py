import argparse
import sys
from pathlib import Path

from . import benches, catalogue
from .primitives import build
from .primitives.inverter import trip_benches
from .primitives.mim import mim_bench
from .primitives.mirror import mirror_bench, mirror_mc_bench, ratio_benches
from .primitives.pair import pair_mc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("cells", help="print the catalogue's cell names")
    listing.add_argument("config")
    listing.add_argument("--dtmos", action="store_true", help="only cells that hold a DTMOS device")
    writing = commands.add_parser("write", help="write a cell's Magic script and subcircuit")
    writing.add_argument("cell")
    writing.add_argument("folder")
    writing.add_argument("--kit", default="sky130")
    decks = commands.add_parser("benches", help="write the catalogue's testbenches")
    decks.add_argument("config")
    decks.add_argument("folder")
    symbols = commands.add_parser("symbols", help="write the catalogue's xschem symbols")
    symbols.add_argument("config")
    symbols.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cells":
            names = catalogue.names(arguments.config)
            if arguments.dtmos:
                names = [name for name in names if catalogue.has_dtmos(name)]
            print("\n".join(names))
        elif arguments.command == "write":
            cell = build(arguments.cell, kit=arguments.kit)
            folder = Path(arguments.folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell.name}.tcl").write_text(cell.tcl())
            (folder / f"{cell.name}.spice").write_text(cell.spice)
        elif arguments.command == "benches":
            names = catalogue.names(arguments.config)
            folder = Path(arguments.folder)
            folder.mkdir(parents=True, exist_ok=True)
            for flavour in ("p", "n"):
                (folder / f"dtmos_{flavour}.sp").write_text(benches.current_gain(names, flavour))
            (folder / "mirror.sp").write_text(mirror_bench(names))
            (folder / "mirror_mc.sp").write_text(mirror_mc_bench(names))
            for bench, deck in ratio_benches(names).items():
                (folder / f"{bench}.sp").write_text(deck)
            (folder / "mim.sp").write_text(mim_bench(names))
            (folder / "pair_mc.sp").write_text(pair_mc(names))
            for bench, deck in trip_benches(names).items():
                (folder / f"{bench}.sp").write_text(deck)
        elif arguments.command == "symbols":
            from .xschem import write_symbols
            write_symbols(catalogue.cells(arguments.config), Path(arguments.folder))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
