"""The Verilog-A model of ulv_opamp against the transistor netlist that signoff measures, at one corner."""

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from northresh_cells import runs
from northresh_cells.analysis import spice

VIEWS = Path("cells/ulv_opamp/views.toml")
MODEL = Path("cells/ulv_opamp/ulv_opamp.va")
CORNER = "tt_cold"
FOLDER = Path("build/views/compare")
RELATIVE = 0.10
GAIN_DB = 1.0


@dataclass(frozen=True)
class Figure:
    label: str
    bench: str
    name: str
    unit: str
    decibels: bool = False


FIGURES = [
    Figure("DC gain", "loop", "dc_gain_db", "dB", decibels=True),
    Figure("unity-gain frequency", "loop", "ugf_khz", "kHz"),
    Figure("phase margin", "loop", "phase_margin_deg", "deg"),
    Figure("supply current", "supply", "idd_ua", "uA"),
    Figure("high swing margin", "swing", "high_margin_mv", "mV"),
    Figure("low swing margin", "swing", "low_margin_mv", "mV"),
    Figure("overshoot of a 10 mV step", "step", "overshoot_pct", "%"),
]
BENCHES = sorted({figure.bench for figure in FIGURES})

WRAPPER = """\
.subckt ulv_opamp inp inn out ibias vdd vss
nmodel inp inn out ibias vdd vss ulv_opamp_model
.ends
.model ulv_opamp_model ulv_opamp
"""


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Line:
    figure: Figure
    transistor: float
    model: float

    @property
    def met(self):
        return agrees(self.figure, self.transistor, self.model)

    @property
    def rule(self):
        return f"{GAIN_DB:g} dB" if self.figure.decibels else f"{RELATIVE:.0%}"


def agrees(figure, transistor, model):
    if figure.decibels:
        return abs(model - transistor) <= GAIN_DB
    return abs(model - transistor) <= RELATIVE * abs(transistor)


def compile_model(source, folder):
    """The .osdi of a Verilog-A file, built by openvaf into folder."""
    binary = shutil.which("openvaf")
    if binary is None:
        raise CheckError("openvaf is not on PATH")
    source = Path(source)
    if not source.is_file():
        raise CheckError(f"{source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (source.stem + ".osdi")
    target.unlink(missing_ok=True)
    result = subprocess.run([binary, str(source.resolve()), "-o", str(target.resolve())], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise CheckError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return target


def model_deck(bench_text, osdi, vdd, temp):
    """A bench with the corner's supply and temperature, the model in place of the subcircuit, and the
    model loaded at the start of its control block."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise CheckError("the bench has no title line")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise CheckError(f"the bench has {len(starts)} control blocks, not one")
    body = lines[1:]
    start = starts[0] - 1
    body.insert(start + 1, f"pre_osdi {Path(osdi).resolve()}")
    return "\n".join([lines[0], f".param vdd={vdd:g}", f".temp {temp:g}", ".include model.spice", *body]) + "\n"


def model_figures(osdi, folder, corner=CORNER, views=VIEWS, root=runs.ROOT):
    """{bench: {figure: value}} of the model in plain ngspice, each bench in its own folder."""
    config = runs.write_config(runs.read_views(views, root), Path(folder) / "views.toml", root)
    settings = runs.corner(config, corner, root)
    decks = {entry["name"]: entry["deck"] for entry in runs.load_config(config, root).get("bench", [])}
    found = {}
    for bench in BENCHES:
        if bench not in decks:
            raise CheckError(f"{config} has no bench {bench}")
        where = Path(folder) / bench
        where.mkdir(parents=True, exist_ok=True)
        (where / "model.spice").write_text(WRAPPER)
        deck = model_deck((Path(root) / decks[bench]).read_text(), osdi, settings["vdd"], settings["temp"])
        try:
            found[bench] = spice.figures(spice.run(deck, where))
        except spice.SimulationError as error:
            raise CheckError(str(error)) from None
    return found


def transistor_figures(folder, corner=CORNER, views=VIEWS, root=runs.ROOT):
    """{bench: {figure: value}} of the netlist that signoff measures now, with the command that ran."""
    block = runs.read_views(views, root)
    config = runs.write_config(block, Path(folder) / "views.toml", root)
    netlist = runs.configured_netlist(block.config, block.cell, root)
    output, command = runs.simulate(config, BENCHES, [corner], Path(folder) / "sim", netlist, root)
    return {bench: runs.bench_figures(output, bench, corner) for bench in BENCHES}, netlist, command


def compare(transistor, model):
    lines = []
    for figure in FIGURES:
        sides = []
        for name, found in (("transistor netlist", transistor), ("model", model)):
            value = found.get(figure.bench, {}).get(figure.name)
            if value is None:
                raise CheckError(f"the {name} printed no {figure.bench}.{figure.name}")
            sides.append(value)
        lines.append(Line(figure, *sides))
    return lines


def table(lines, netlist):
    rows = [f"| figure | unit | {netlist} netlist | model | allowed | verdict |", "|---|---|---|---|---|---|"]
    for line in lines:
        verdict = "within" if line.met else "outside"
        rows.append(f"| {line.figure.label} | {line.figure.unit} | {line.transistor:.4g} | {line.model:.4g} "
                    f"| {line.rule} | {verdict} |")
    return "\n".join(rows)


def model_netlist(source):
    """The netlist named on the second line of a generated model."""
    lines = Path(source).read_text().splitlines()
    words = lines[1].split() if len(lines) > 1 else []
    if len(words) < 6 or words[:4] != ["//", "figures", "of", "the"] or words[5] != "netlist":
        raise CheckError(f"{source} does not name the netlist that it was generated from")
    return words[4]


def check(source, folder=FOLDER, corner=CORNER, views=VIEWS, root=runs.ROOT):
    folder = Path(root) / folder
    osdi = compile_model(Path(root) / source, folder)
    model = model_figures(osdi, folder / "model", corner, views, root)
    transistor, netlist, command = transistor_figures(folder / "transistor", corner, views, root)
    return compare(transistor, model), netlist, command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 cells/ulv_opamp/model_check.py",
                                     description="compare the Verilog-A model of ulv_opamp with its transistor netlist")
    parser.add_argument("model", nargs="?", type=Path, default=MODEL)
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        generated = model_netlist(args.model)
        lines, netlist, command = check(args.model, args.out, args.corner)
    except (CheckError, runs.RunError) as error:
        print(f"model check cannot run: {error}")
        return 2
    print(" ".join(["signoff", *command[1:]]).replace(f"{runs.ROOT}/", ""))
    print(table(lines, netlist))
    status = 0
    if generated != netlist:
        print(f"{args.model} was generated from the {generated} netlist, but signoff measures the {netlist} netlist")
        status = 1
    misses = [line for line in lines if not line.met]
    for line in misses:
        print(f"miss: {line.figure.label} {line.model:.4g} {line.figure.unit} against {line.transistor:.4g}")
    return 1 if misses else status


if __name__ == "__main__":
    sys.exit(main())
