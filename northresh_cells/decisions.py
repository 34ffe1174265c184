"""Right decisions of a comparator bench, from the output levels that its deck printed into run.log.

The deck prints, for each sign of the input (pos, neg), the output that must be high and, where the comparator
has a second output, the one that must be low, and the rails as they were measured:

    vdd_v = 0.25            vss_v = -0.25
    pos_high_v = 0.2491     neg_low_v = -0.2493     (one output)
    pos_low_v = ...         neg_high_v = ...        (two outputs)

A sign counts as decided when every output that it names is within MARGIN of its rail."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MARGIN = 0.05
SIGNS = ("pos", "neg")
LINE = re.compile(r"^\s*(vdd_v|vss_v|(?:pos|neg)_(?:high|low)_v)\s*=\s*(\S+)\s*$")


class DecisionError(ValueError):
    pass


def read_levels(text, where="run.log"):
    """{name: volts} of the level lines; each at most once, the rails and both signs' high output required."""
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match:
            if re.match(r"^\s*(vdd_v|vss_v|(pos|neg)_(high|low)_v)\b", line):
                raise DecisionError(f"{where} line {number}: cannot read '{line.strip()}'")
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DecisionError(f"{where} line {number}: cannot read '{line.strip()}'")
        if name in levels:
            raise DecisionError(f"{where} line {number}: {name} is printed twice")
        levels[name] = value
    missing = [name for name in ("vdd_v", "vss_v", "pos_high_v", "neg_low_v") if name not in levels]
    if missing:
        raise DecisionError(f"{where} holds no {', '.join(missing)}")
    if ("pos_low_v" in levels) != ("neg_high_v" in levels):
        raise DecisionError(f"{where} names a second output for one sign only")
    if not levels["vdd_v"] > levels["vss_v"]:
        raise DecisionError(f"{where}: VDD at {levels['vdd_v']:g} V is not above VSS at {levels['vss_v']:g} V")
    return levels


def decided(levels, sign, margin=MARGIN):
    """True where every output of the sign is within margin of the rail it must reach."""
    checks = []
    for role, rail in (("high", "vdd_v"), ("low", "vss_v")):
        name = f"{sign}_{role}_v"
        if name in levels:
            checks.append(abs(levels[rail] - levels[name]) <= margin)
    return bool(checks) and all(checks)


def decisions(levels, margin=MARGIN):
    return sum(decided(levels, sign, margin) for sign in SIGNS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.decisions")
    parser.add_argument("log", nargs="?", help="the deck's output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--margin", type=float, default=MARGIN, help="distance from the rail in V")
    arguments = parser.parse_args(argv)
    if arguments.log:
        path = Path(arguments.log)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("decisions: name the log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        if not path.is_file():
            raise DecisionError(f"no {path}")
        levels = read_levels(path.read_text(errors="replace"), str(path))
    except DecisionError as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 1
    print(f"decisions = {decisions(levels, arguments.margin)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
