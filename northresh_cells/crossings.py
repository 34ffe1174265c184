"""Figures of a block's crossing runs, gathered from signoff's spec folders into one markdown table.

Each crossing is a run folder that `signoff sim --out FOLDER/CROSSING` left. The values come from its
spec/values.csv and every status from its spec/table.md, in signoff's own words, so nothing is judged here.
Every value must come from the one netlist asked for: the schematic (`--schematic`), or the extracted
layout, which signoff's values.csv calls "layout". The crossings, their benches and configuration can be
taken from the block's views file, and --simulate runs them first.
"""

import argparse
import math
import sys
from pathlib import Path

from . import runs


class CrossingsError(Exception):
    """A run folder is missing or cannot be read."""


def plan(block, root=runs.ROOT):
    """(configuration, crossings, benches) from the block's views file."""
    try:
        views = runs.read_views(runs.views_path(block), root)
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None
    if views.crossings is None:
        raise CrossingsError(f"the views file of {block} names no crossings")
    return views.crossings.config, list(views.crossings.corners), list(views.crossings.benches)


def simulate(folder, config, crossings, benches, netlist="schematic", root=runs.ROOT):
    """A signoff sim run for each crossing into FOLDER/CROSSING, with its output kept in FOLDER/CROSSING.log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for crossing in crossings:
        try:
            # a crossing runs for minutes on the extracted netlist, so no time limit is set
            output, _ = runs.simulate(config, benches, [crossing], folder / crossing, netlist, root, timeout=None)
        except runs.RunError as error:
            raise CrossingsError(f"at {crossing}: {error}") from None
        (folder / f"{crossing}.log").write_text(output)
        sys.stderr.write(output)


def read_values(path, crossing, netlist="schematic"):
    """{row: (unit, [(point, value)])} in the order that signoff wrote the rows."""
    try:
        values = runs.read_values(path)
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None

    rows = {}
    for value in values:
        if value.corner != crossing:
            raise CrossingsError(f"{path} line {value.line} is at {value.corner}, not {crossing}")
        if value.netlist != netlist:
            raise CrossingsError(f"{path} line {value.line} is on the {value.netlist} netlist, not the {netlist}")
        row_unit, points = rows.setdefault(value.row, (value.unit, []))
        if value.unit != row_unit:
            raise CrossingsError(f"{path} line {value.line} gives row {value.row} in {value.unit}, not {row_unit}")
        point = value.point.strip()
        if point in (known for known, _ in points):
            raise CrossingsError(f"{path} line {value.line} repeats row {value.row} at {value.where}")
        points.append((point, value.value))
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
    if netlist not in runs.NETLISTS:
        raise CrossingsError(f"netlist {netlist!r} is neither of {', '.join(runs.NETLISTS)}")
    done = [read_crossing(Path(folder), crossing, benches, netlist) for crossing in crossings]
    first, _ = done[0]
    for crossing, (rows, _) in zip(crossings, done):
        if [(name, unit) for name, (unit, _) in rows.items()] != [(name, unit) for name, (unit, _) in first.items()]:
            raise CrossingsError(f"{crossing} holds the rows {', '.join(rows)}, "
                                 f"where {crossings[0]} holds {', '.join(first)}")

    lines = ["| Row | Unit | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
    for name, (unit, _) in first.items():
        cells = []
        for rows, statuses in done:
            figures = " / ".join(f"{value:.4g} at {point}" if point else f"{value:.4g}" for point, value in rows[name][1])
            cells.append(f"{figures}, {statuses[name]}")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.crossings",
                                     description="gather the crossing runs' figures and signoff's statuses into one table")
    parser.add_argument("folder", type=Path, help="the folder that holds one signoff run folder per crossing")
    parser.add_argument("crossings", nargs="*", help="the crossings (default: those of --block)")
    parser.add_argument("--benches", nargs="+", help="the benches run (default: those of --block)")
    parser.add_argument("--block", help="the cell whose cells/CELL/views.toml names the crossings")
    parser.add_argument("--simulate", action="store_true",
                        help="run signoff sim at each crossing first, on the configuration that --block names")
    parser.add_argument("--netlist", default="schematic",
                        help="schematic, or layout for runs on the extracted netlist (default schematic)")
    args = parser.parse_args(argv)
    try:
        config, crossings, benches = plan(args.block) if args.block else (None, [], [])
        crossings, benches = args.crossings or crossings, args.benches or benches
        if not crossings or not benches:
            raise CrossingsError("name the crossings and --benches, or a --block whose views file names them")
        if args.simulate:
            if config is None:
                raise CrossingsError("--simulate takes its configuration from --block")
            if args.netlist not in runs.NETLISTS:
                raise CrossingsError(f"netlist {args.netlist!r} is neither of {', '.join(runs.NETLISTS)}")
            simulate(args.folder, config, crossings, benches, args.netlist)
        text = table(args.folder, crossings, benches, args.netlist)
    except CrossingsError as error:
        print(f"crossing table cannot be made: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
