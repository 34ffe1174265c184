"""Figures of the op-amp's crossing runs, gathered from signoff's spec folders into one markdown table.

Each crossing is a run folder that `signoff sim --out FOLDER/CROSSING` left. The values come from its
spec/values.csv and every status from its spec/table.md, in signoff's own words, so nothing is judged here.
Every value must come from the one netlist asked for: the schematic (`--schematic`), or the extracted
layout, which signoff's values.csv calls "layout".
"""

import argparse
import csv
import math
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")


class CrossingsError(Exception):
    """A run folder is missing or cannot be read."""


def read_values(path, crossing, netlist="schematic"):
    """{row: (unit, [(point, value)])} in the order that signoff wrote the rows."""
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path} does not begin with the header {','.join(HEADER)}")

    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CrossingsError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, found = line
        corner, _, point = where.partition(" ")
        if corner != crossing:
            raise CrossingsError(f"{path} line {number} is at {corner}, not {crossing}")
        if found != netlist:
            raise CrossingsError(f"{path} line {number} is on the {found} netlist, not the {netlist}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingsError(f"{path} line {number} holds {text!r}, which is not a finite number")
        row_unit, points = rows.setdefault(name, (unit, []))
        if unit != row_unit:
            raise CrossingsError(f"{path} line {number} gives row {name} in {unit}, not {row_unit}")
        if point in (known for known, _ in points):
            raise CrossingsError(f"{path} line {number} repeats row {name} at {where}")
        points.append((point, value))
    return rows


def read_statuses(path, rows):
    """{row: status}, pairing signoff's table rows with the rows of values.csv in order."""
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    cells = [line.strip().strip("|").split("|") for line in path.read_text().splitlines()[2:] if line.strip()]
    if len(cells) != len(rows):
        raise CrossingsError(f"{path} lists {len(cells)} rows where values.csv holds {len(rows)}; "
                             "a row without a value was not measured")

    # signoff's table names a row only by its prose, so each pairing is checked on the unit, least and greatest;
    # the cells are counted from the right
    statuses = {}
    for (name, (unit, points)), row in zip(rows.items(), cells):
        values = [value for _, value in points]
        if len(row) < 8 or row[-5].strip() != unit or not (same(row[-3], min(values)) and same(row[-2], max(values))):
            raise CrossingsError(f"{path} does not list row {name} where values.csv does")
        statuses[name] = row[-1].strip().replace(" on the schematic", "")
    return statuses


def same(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=1e-4)
    except ValueError:
        return False


def read_crossing(folder, crossing, benches, netlist="schematic"):
    spec = folder / crossing / "spec"
    if not spec.is_dir():
        raise CrossingsError(f"crossing {crossing} has no run folder {spec}")
    for bench in benches:
        if not (spec / bench / crossing).is_dir():
            raise CrossingsError(f"bench {bench} has no run at {crossing} under {spec}")
    rows = read_values(spec / "values.csv", crossing, netlist)
    return rows, read_statuses(spec / "table.md", rows)


def table(folder, crossings, benches, netlist="schematic"):
    if netlist not in NETLISTS:
        raise CrossingsError(f"netlist {netlist!r} is neither of {', '.join(NETLISTS)}")
    runs = [read_crossing(Path(folder), crossing, benches, netlist) for crossing in crossings]
    first, _ = runs[0]
    for crossing, (rows, _) in zip(crossings, runs):
        if [(name, unit) for name, (unit, _) in rows.items()] != [(name, unit) for name, (unit, _) in first.items()]:
            raise CrossingsError(f"{crossing} holds the rows {', '.join(rows)}, "
                                 f"where {crossings[0]} holds {', '.join(first)}")

    lines = ["| Row | Unit | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
    for name, (unit, _) in first.items():
        cells = []
        for rows, statuses in runs:
            figures = " / ".join(f"{value:.4g} at {point}" if point else f"{value:.4g}" for point, value in rows[name][1])
            cells.append(f"{figures}, {statuses[name]}")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.crossings",
                                     description="gather the crossing runs' figures and signoff's statuses into one table")
    parser.add_argument("folder", type=Path, help="the folder that holds one signoff run folder per crossing")
    parser.add_argument("crossings", nargs="+")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--netlist", default="schematic",
                        help="schematic, or layout for runs on the extracted netlist (default schematic)")
    args = parser.parse_args(argv)
    try:
        text = table(args.folder, args.crossings, args.benches, args.netlist)
    except CrossingsError as error:
        print(f"crossing table cannot be made: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
