"""Reading what a signoff run left behind, and running signoff sim for the op-amp's views."""

import csv
import json
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff writes "layout" in values.csv for the extracted netlist
NETLISTS = ("schematic", "layout")
CELL = "ulv_opamp"
ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+|nan|inf|-inf)(?:,\s*|$)")


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    point: str
    value: float
    unit: str
    netlist: str
    # the line of values.csv that holds the value, for messages
    line: int = field(default=0, compare=False)

    @property
    def where(self):
        return f"{self.corner}{self.point}"


def read_values(path):
    """Every line of a spec/values.csv, checked for its header, field count, netlist and a finite number."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path} does not begin with the header {','.join(HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise RunError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = line
        if netlist not in NETLISTS:
            raise RunError(f"{path} line {number} names the netlist {netlist!r}")
        match = re.fullmatch(r"([A-Za-z0-9_]+)(.*)", where)
        if not row or match is None:
            raise RunError(f"{path} line {number} has no row or corner")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path} line {number} holds {text!r} for {row}, which is not a finite number")
        values.append(Value(row, match[1], match[2], value, unit, netlist, number))
    if not values:
        raise RunError(f"{path} holds no value")
    return values


def netlist_of(values):
    found = {value.netlist for value in values}
    if len(found) != 1:
        raise RunError(f"the values come from more than one netlist: {', '.join(sorted(found))}")
    return found.pop()


def pick(values, row, corner, unit, point="", count=1):
    """The values of a row at one corner and point, exactly count of them, in the unit given."""
    found = [value for value in values if value.row == row and value.corner == corner and value.point == point]
    if len(found) != count:
        raise RunError(f"expected {count} value(s) of {row} at {corner}{point}, found {len(found)}")
    for value in found:
        if value.unit != unit:
            raise RunError(f"{row} at {corner}{point} is given in {value.unit}, not {unit}")
    return [value.value for value in found] if count > 1 else found[0].value


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise RunError(f"{path} has no verdict or no spec check")
    return report


def load_config(path, root=ROOT):
    """A configuration with its includes added in, as signoff adds them: lists joined, tables merged."""
    path = Path(root) / path
    merged = {}
    seen = set()

    def add(file):
        if file.resolve() in seen:
            raise RunError(f"{file} is included twice")
        seen.add(file.resolve())
        if not file.is_file():
            raise RunError(f"{file} is missing")
        with file.open("rb") as handle:
            data = tomllib.load(handle)
        include = data.pop("include", None)
        if include:
            add(Path(root) / include)
        for key, item in data.items():
            if isinstance(item, list):
                merged.setdefault(key, []).extend(item)
            elif isinstance(item, dict):
                merged.setdefault(key, {}).update(item)
            else:
                merged[key] = item

    add(path)
    return merged


def configured_netlist(config, cell=CELL, root=ROOT):
    """The netlist that signoff measures for a cell: the layout's once one is named, else the schematic."""
    cells = [entry for entry in load_config(config, root).get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1:
        raise RunError(f"{config} lists {len(cells)} cells named {cell}")
    return "layout" if cells[0].get("layout") else "schematic"


def corner(config, name, root=ROOT):
    found = [entry for entry in load_config(config, root).get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise RunError(f"{config} lists {len(found)} corners named {name}")
    return found[0]


def bench_figures(output, bench, corner):
    """{figure: value} from the one line that signoff sim prints for a bench at a corner with no point."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RunError(f"expected one line for {bench} at {corner}, found {len(lines)}")
    text = lines[0][len(prefix):].strip()
    pairs = FIGURE.findall(text)
    if not pairs or ", ".join(f"{name}={number}" for name, number in pairs) != text:
        raise RunError(f"cannot read the figures of {lines[0]!r}")
    figures = {name: float(number) for name, number in pairs}
    if not all(math.isfinite(value) for value in figures.values()):
        raise RunError(f"{lines[0]!r} holds a figure that is not finite")
    return figures


def simulate(config, benches, corners, out, netlist, root=ROOT, jobs=2, timeout=900):
    """Run signoff sim on the netlist named; the text it printed. A missed row still prints its figures."""
    if netlist not in NETLISTS:
        raise RunError(f"unknown netlist {netlist!r}")
    binary = shutil.which("signoff")
    if binary is None:
        raise RunError("signoff is not on PATH")
    command = [binary, "sim", str(config), *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"signoff sim did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    # exit 1 is a missed row as well as a failed run; a failed run prints no figures, which the reader catches
    if result.returncode > 1:
        raise RunError(f"signoff sim stopped with status {result.returncode}:\n{output}")
    return output, command


def revision(root=ROOT):
    """Short commit of the tree, with a note when it holds uncommitted changes."""
    git = shutil.which("git")
    if git is None:
        raise RunError("git is not on PATH")
    head = subprocess.run([git, "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise RunError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run([git, "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise RunError(f"git status failed: {status.stderr.strip()}")
    dirty = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{dirty}"
