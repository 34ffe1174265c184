"""Figures of the multiplier bench, from the table that its deck writes into mult.txt and the tail target that it
prints into run.log.

The deck writes one table with one grid point a row, after setting wr_singlescale and wr_vecnames, so that the
first line names the columns and ngspice's sweep variable comes first:

    wrdata mult.txt vx vy io ib tail_vds junction_v junction_i idd

| column | quantity | unit |
|---|---|---|
| (first) | ngspice's sweep variable, not read | |
| vx | V(VXP) - V(VXN) | V |
| vy | V(VYP) - V(VYN) | V |
| io | output current, positive out of IOUT into the 0 V source at analog ground | A |
| ib | tail current | A |
| tail_vds | drain-source voltage of the tail | V |
| junction_v | largest p-well to source forward bias of the core devices | V |
| junction_i | current into the core's bodies from the VX inputs | A |
| idd | current drawn from VDD | A |

The grid must contain the point (0, 0), the four points at |vx| = |vy| = 50 mV, and points of both product signs
with |vx| and |vy| within 5 mV. Every point appears once. The deck also prints the tail's mirrored target once:

    ib_target_na = 50

At the 5 mV points io is about 0.2 percent of the tail current, so ngspice's default abstol of 1 pA moves k_ratio
by up to about a percent at a 50 nA tail. The deck must set abstol well below that (1e-15 or less).

kappa is read from cells/ulv_multiplier/kappa.toml, one entry a corner:

    [[corner]]
    process = "tt"
    temp = 0
    kappa = 0.70
"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy

COLUMNS = ("vx", "vy", "io", "ib", "tail_vds", "junction_v", "junction_i", "idd")
FIT_SPAN = 5e-3
FULL_SCALE = 50e-3
TOLERANCE = 10e-6
KAPPA = Path(__file__).resolve().parents[1] / "cells" / "ulv_multiplier" / "kappa.toml"

# the row on zero_ratio is the project's own, so signoff/multiplier.toml must carry this same limit
ZERO_RATIO_LIMIT = 0.01

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TARGET = re.compile(r"^\s*ib_target_na\s*=\s*(\S*)(.*)$")


class MultError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def read_table(text, where="mult.txt"):
    """{column: array} of the wrdata table, checked against COLUMNS."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MultError(f"{where} is empty")
    names = lines[0].split()
    if tuple(names[1:]) != COLUMNS:
        raise MultError(f"{where} names its columns '{' '.join(names)}', not '<scale> {' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) + 1 or not all(map(math.isfinite, values)):
            raise MultError(f"{where} line {number}: cannot read '{line.strip()}'")
        rows.append(values[1:])
    if not rows:
        raise MultError(f"{where} holds no rows")
    data = numpy.array(rows)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_target(text, where="run.log"):
    """The tail's mirrored target in nA, printed exactly once."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = TARGET.match(line)
        if not match:
            continue
        try:
            value = float(match[1])
        except ValueError:
            value = math.nan
        if match[2].strip() or not math.isfinite(value) or value <= 0:
            raise MultError(f"{where} line {number}: cannot read '{line.strip()}'")
        found.append(value)
    if not found:
        raise MultError(f"{where} holds no ib_target_na")
    if len(found) > 1:
        raise MultError(f"{where} prints ib_target_na {len(found)} times")
    return found[0]


def kappa(process, temp, path=KAPPA):
    """kappa of the corner from the table, which must hold it exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MultError(f"no {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise MultError(f"{path}: {error}") from None
    if not isinstance(entries, list):
        raise MultError(f"{path} has no [[corner]] entries")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("process"), str) or not all(
                isinstance(entry.get(key), (int, float)) and not isinstance(entry.get(key), bool)
                for key in ("temp", "kappa")):
            raise MultError(f"{path}: cannot read the entry {entry}")
        if not 0 < entry["kappa"] < 1:
            raise MultError(f"{path}: kappa {entry['kappa']:g} at {entry['process']} and {entry['temp']:g} C "
                            "is not between 0 and 1")
        if entry["process"] == process and abs(entry["temp"] - temp) < 1e-6:
            found.append(float(entry["kappa"]))
    if len(found) != 1:
        state = "no" if not found else f"{len(found)} entries for"
        raise MultError(f"{path} has {state} {process} at {temp:g} C")
    return found[0]


def point(table, vx, vy):
    """Row index of the grid point (vx, vy)."""
    near = numpy.flatnonzero((abs(table["vx"] - vx) <= TOLERANCE) & (abs(table["vy"] - vy) <= TOLERANCE))
    if len(near) != 1:
        state = "no grid point" if not len(near) else f"{len(near)} grid points"
        raise MultError(f"mult.txt has {state} at vx = {vx * 1e3:g} mV, vy = {vy * 1e3:g} mV")
    return near[0]


def figures(table, kappa_value, temp, target_na, fit_span=FIT_SPAN):
    """{name: value} in the order they are printed."""
    product = table["vx"] * table["vy"]
    io = table["io"]
    zero = point(table, 0, 0)
    for row in range(len(io)):
        point(table, table["vx"][row], table["vy"][row])

    ib = table["ib"][zero]
    if not ib > 0:
        raise MultError(f"the tail current at zero input is {ib:g} A, not positive")

    # slope near zero input, with an intercept
    near = (abs(table["vx"]) <= fit_span + TOLERANCE) & (abs(table["vy"]) <= fit_span + TOLERANCE)
    if not ((product[near] > 0).any() and (product[near] < 0).any()):
        raise MultError(f"mult.txt has no points of both product signs within {fit_span * 1e3:g} mV")
    centred = product[near] - product[near].mean()
    slope = (centred * (io[near] - io[near].mean())).sum() / (centred * centred).sum()
    k_ratio = slope / (ib * kappa_value * (1 - kappa_value) / (4 * thermal_voltage(temp) ** 2))

    # full scale and quadrants
    output = io - io[zero]
    full = abs(output[point(table, FULL_SCALE, FULL_SCALE)])
    if full == 0:
        raise MultError("the output at 50 mV equals the output at zero input")
    quadrants = sum(output[point(table, sign_x * FULL_SCALE, sign_y * FULL_SCALE)] * sign_x * sign_y > 0
                    for sign_x in (1, -1) for sign_y in (1, -1))

    # best-fit product over the grid, through the zero-input output
    k = (product * output).sum() / (product * product).sum()
    linearity = 100 * abs(output - k * product).max() / full

    return {
        "k_ratio": k_ratio,
        "quadrants": int(quadrants),
        "linearity_pct": linearity,
        "zero_ratio": abs(io[zero]) / full,
        "tail_vds_mv": 1e3 * table["tail_vds"][zero],
        "tail_ratio": ib / (target_na * 1e-9),
        "junction_mv": 1e3 * table["junction_v"].max(),
        "junction_na": 1e9 * abs(table["junction_i"]).max(),
        "ib_na": 1e9 * ib,
        "idd_na": 1e9 * table["idd"][zero],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.mult")
    parser.add_argument("folder", nargs="?", help="the run's folder with mult.txt and run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"), help="default: $SIGNOFF_PROCESS")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--kappa", default=str(KAPPA), help="kappa table")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder or not arguments.process or arguments.temp is None:
        print("mult: name the folder, process and temperature, or run under signoff", file=sys.stderr)
        return 2

    try:
        try:
            temp = float(arguments.temp)
        except ValueError:
            raise MultError(f"cannot read the temperature '{arguments.temp}'") from None
        paths = {name: Path(folder) / name for name in ("mult.txt", "run.log")}
        for path in paths.values():
            if not path.is_file():
                raise MultError(f"no {path}")
        table = read_table(paths["mult.txt"].read_text(errors="replace"), str(paths["mult.txt"]))
        target = read_target(paths["run.log"].read_text(errors="replace"), str(paths["run.log"]))
        values = figures(table, kappa(arguments.process, temp, arguments.kappa), temp, target)
    except MultError as error:
        print(f"mult: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
