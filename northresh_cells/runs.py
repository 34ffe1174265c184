"""Reading what a signoff run left behind, a block's views file, and running signoff sim for the views."""

import csv
import json
import math
import re
import shutil
import subprocess
import tomllib
import typing
from dataclasses import MISSING, dataclass, field, fields, is_dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff writes "layout" in values.csv for the extracted netlist
NETLISTS = ("schematic", "layout")
ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+|nan|inf|-inf)(?:,\s*|$)")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\b")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def configured_netlist(config, cell, root=ROOT):
    """The netlist that signoff measures for a cell: the layout's once one is named, else the schematic."""
    cells = [entry for entry in load_config(config, root).get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1:
        raise RunError(f"{config} lists {len(cells)} cells named {cell}")
    return "layout" if cells[0].get("layout") else "schematic"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    description: str


@dataclass(frozen=True)
class Corners:
    row: str
    about: str


@dataclass(frozen=True)
class Offset:
    bench: str
    figure: str
    axis: str


@dataclass(frozen=True)
class Loop:
    bench: str
    file: str
    about: str


@dataclass(frozen=True)
class Step:
    bench: str
    file: str
    figure: str
    label: str
    about: str
    input: str
    output: str


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str


@dataclass(frozen=True)
class Crossings:
    config: str
    corners: tuple[str, ...]
    benches: tuple[str, ...]


@dataclass(frozen=True)
class Views:
    cell: str
    config: str
    noun: str
    summary: str
    typical: str
    pending: tuple[str, ...]
    pin: tuple[Pin, ...]
    corners: Corners
    offset: Offset
    step: Step
    loop: Loop | None = None
    bench: tuple[Bench, ...] = ()
    crossings: Crossings | None = None

    @property
    def run(self):
        """signoff's own run folder for the block's configuration."""
        return Path("build/signoff") / Path(self.config).stem

    def simulated(self, bench):
        return bench in {entry.name for entry in self.bench}


def _parse(kind, data, where):
    """A dataclass from a TOML table, every key known and of its field's type."""
    if not isinstance(data, dict):
        raise RunError(f"{where} is not a table")
    known = {entry.name: entry for entry in fields(kind)}
    unknown = sorted(set(data) - set(known))
    if unknown:
        raise RunError(f"{where} holds the unknown key {unknown[0]}")
    values = {}
    for name, entry in known.items():
        if name in data:
            values[name] = _value(entry.type, data[name], f"{where}.{name}")
        elif entry.default is MISSING:
            raise RunError(f"{where} has no {name}")
    return kind(**values)


def _value(kind, data, where):
    options = [option for option in typing.get_args(kind) if option is not type(None)]
    if typing.get_origin(kind) is tuple:
        if not isinstance(data, list) or not data:
            raise RunError(f"{where} is not a list with an entry")
        return tuple(_value(options[0], item, f"{where}[{index}]") for index, item in enumerate(data))
    if options:
        return _value(options[0], data, where)
    if is_dataclass(kind):
        return _parse(kind, data, where)
    if not isinstance(data, str) or not data.strip():
        raise RunError(f"{where} is not text")
    return data


def figure_source(spec):
    return spec.get("figure", "").rpartition(".")[0]


def cell_names(loaded):
    return [entry.get("name") for entry in loaded.get("cell", [])]


def bench_names(loaded):
    """Benches of a configuration: its [[bench]] entries and the benches that its rows' figures name."""
    cells = set(cell_names(loaded))
    named = {figure_source(spec) for spec in loaded.get("spec", [])} - cells - {""}
    return {entry.get("name") for entry in loaded.get("bench", [])} | named


def block_rows(loaded, cell):
    """The spec rows of one cell: those that name it, or name no cell and measure no other cell's layout."""
    others = set(cell_names(loaded)) - {cell}
    return [spec for spec in loaded.get("spec", [])
            if spec.get("cell", cell) == cell and figure_source(spec) not in others]


def views_path(block, root=ROOT):
    """cells/BLOCK/views.toml, or else the one cells/*/BLOCK.views.toml of a folder that holds several blocks."""
    own = Path("cells") / block / "views.toml"
    if (Path(root) / own).is_file():
        return own
    shared = sorted(Path(root).glob(f"cells/*/{block}.views.toml"))
    if len(shared) > 1:
        raise RunError(f"{block} has views files in {len(shared)} folders: "
                       f"{', '.join(str(path.relative_to(root)) for path in shared)}")
    return shared[0].relative_to(root) if shared else own


def read_views(path, root=ROOT):
    """A block's views file, with every bench, row and corner that it names found in the block's configuration."""
    file = Path(root) / path
    if not file.is_file():
        raise RunError(f"{path} is missing")
    try:
        with file.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path} is not TOML: {error}") from None
    views = _parse(Views, data, str(path))

    loaded = load_config(views.config, root)
    if cell_names(loaded).count(views.cell) != 1:
        raise RunError(f"{views.config} does not list the cell {views.cell} once")
    if views.typical not in [corner.get("name") for corner in loaded.get("corner", [])]:
        raise RunError(f"{path} names the corner {views.typical}, which {views.config} does not list")
    names = [pin.name for pin in views.pin]
    if len(set(names)) != len(names):
        raise RunError(f"{path} lists a pin twice")

    benches = bench_names(loaded)
    for entry in views.bench:
        if entry.name in benches:
            raise RunError(f"{path} adds the bench {entry.name}, which {views.config} already has")
        if not (Path(root) / entry.deck).is_file():
            raise RunError(f"{path} gives the bench {entry.name} the deck {entry.deck}, which is missing")
    benches |= {entry.name for entry in views.bench}
    for where, table in (("offset", views.offset), ("step", views.step), ("loop", views.loop)):
        if table is not None and table.bench not in benches:
            raise RunError(f"{path} names the {where} bench {table.bench}, which {views.config} does not have")

    rows = {spec.get("name"): spec for spec in block_rows(loaded, views.cell)}
    if views.corners.row not in rows:
        raise RunError(f"{path} picks the corners by the row {views.corners.row}, which is not a row of {views.cell}")
    offset = f"{views.offset.bench}.{views.offset.figure}"
    if not any(spec.get("figure") == offset and spec.get("samples") for spec in rows.values()):
        raise RunError(f"{views.cell} has no row with mismatch samples of {offset}")
    step = f"{views.step.bench}.{views.step.figure}"
    if not views.simulated(views.step.bench) and not any(spec.get("figure") == step for spec in rows.values()):
        raise RunError(f"{views.cell} has no row of {step}, and {path} does not simulate {views.step.bench}")

    if views.crossings is not None:
        crossing = load_config(views.crossings.config, root)
        if views.cell not in cell_names(crossing):
            raise RunError(f"{views.crossings.config} does not list the cell {views.cell}")
        corners = [corner.get("name") for corner in crossing.get("corner", [])]
        for name in views.crossings.corners:
            if name not in corners:
                raise RunError(f"{path} names the crossing {name}, which {views.crossings.config} does not list")
        for name in views.crossings.benches:
            if name not in bench_names(crossing):
                raise RunError(f"{path} names the crossing bench {name}, which {views.crossings.config} does not have")
    return views


def write_config(views, path, root=ROOT):
    """The signoff configuration of the block with the views file's own benches added, for signoff sim."""
    lines = [f"# written from the views file of {views.cell} by northresh_cells.runs", "",
             f"include = {json.dumps(views.config)}"]
    for entry in views.bench:
        lines += ["", "[[bench]]", f"name = {json.dumps(entry.name)}", f"deck = {json.dumps(entry.deck)}"]
    path = Path(root) / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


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
    try:
        figures = {name: float(number) for name, number in pairs}
    except ValueError:
        raise RunError(f"cannot read the figures of {lines[0]!r}") from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise RunError(f"{lines[0]!r} holds a figure that is not finite")
    return figures


def read_sample(folder, figure="vos_mv"):
    """(seed, value) of one run folder that signoff left: the seed from run.sp, the figure from run.log."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise RunError(f"{folder} has no run.sp or no run.log")
    seeds = SEED.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise RunError(f"{deck} sets {len(seeds)} seeds, not one")
    lines = [line for line in log.read_text(errors="replace").splitlines() if re.match(rf"\s*{figure}\s*=", line)]
    if len(lines) != 1:
        raise RunError(f"{log} prints {figure} {len(lines)} times, not once")
    value = re.fullmatch(rf"\s*{figure}\s*=\s*({NUMBER})\s*", lines[0])
    if value is None:
        raise RunError(f"{log} prints {lines[0].strip()!r}, which is not one number")
    return int(seeds[0]), float(value[1])


def read_samples(folder, corner, figure="vos_mv"):
    """{seed: value} of every mismatch sample of a bench at a corner, from signoff's spec/BENCH folder."""
    found = {}
    for run in sorted(Path(folder).glob(f"{corner}_sample_*")):
        seed, value = read_sample(run, figure)
        if seed in found:
            raise RunError(f"seed {seed} appears twice in {folder}")
        found[seed] = value
    if not found:
        raise RunError(f"{folder} holds no sample at {corner}")
    return found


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
