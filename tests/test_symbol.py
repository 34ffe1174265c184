import dataclasses
import re
import shutil
import subprocess

import pytest

from northresh_cells.primitives import build
from northresh_cells.xschem import SymbolError, symbol, write_symbols

CELLS = ["dtmos_pfet_w4_l2_f2", "dtmos_nfet_w4_l2_f2"]
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


@pytest.fixture
def home(tmp_path, monkeypatch):
    # xschem can exit 1 without a netlist when HOME has no .xschem folder
    folder = tmp_path / "home"
    (folder / ".xschem").mkdir(parents=True)
    monkeypatch.setenv("HOME", str(folder))
    return folder


def xschem(*arguments, cwd):
    binary = shutil.which("xschem")
    if binary is None:
        pytest.fail("xschem is not on PATH")
    result = subprocess.run([binary, *arguments], cwd=cwd, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    return result


def pin_points(text):
    points = {}
    for line in text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*\bname=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            points[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return points


@pytest.mark.parametrize("name", CELLS)
def test_netlist_follows_port_order(name, tmp_path, home):
    cell = build(name)
    [path] = write_symbols([cell], tmp_path)
    assert path == tmp_path / f"{name}.sym"
    points = pin_points(path.read_text())
    assert sorted(points) == sorted(cell.ports)

    # one instance, a label on every pin
    placements = [f"C {{{path.name}}} 0 0 0 0 {{name=X1}}"]
    for index, port in enumerate(cell.ports, start=1):
        x, y = points[port]
        placements.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {int(x > 0)} {{name=p{index} lab=n_{port}}}")
    schematic = tmp_path / "bench.sch"
    schematic.write_text(HEADER + "\n".join(placements) + "\n")

    output = tmp_path / "netlist"
    output.mkdir()
    xschem("-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(output), str(schematic),
           cwd=tmp_path)
    netlist = (output / "bench.spice").read_text()

    instances = [line.split() for line in netlist.splitlines() if line.startswith("X1 ")]
    assert len(instances) == 1, netlist
    assert instances[0] == ["X1", *(f"n_{port}" for port in cell.ports), name]
    assert f".subckt {name}" not in netlist.lower()


@pytest.mark.parametrize("name", CELLS)
def test_xschem_saves_symbol_unchanged(name, tmp_path, home):
    cell = build(name)
    [path] = write_symbols([cell], tmp_path)
    saved = tmp_path / "saved.sym"
    xschem("-q", "-x", "--command", f"xschem saveas {saved} symbol; exit", str(path), cwd=tmp_path)
    assert saved.read_text() == path.read_text()


def test_symbol_names_generator():
    cell = build("dtmos_nfet_w4_l2_f2")
    text = symbol(cell)
    assert f"written by northresh_cells.xschem from {cell.generator}" in text
    assert 'format="@name @pinlist @symname"' in text
    assert "type=subcircuit" in text


@pytest.mark.parametrize("change", [
    {"ports": []},
    {"ports": None},
    {"ports": ["D", "G", "S"]},
    {"ports": ["G", "D", "S", "VSS"]},
    {"ports": ["D", "G", "S", "S"]},
    {"ports": ["D", "G", "S", "V SS"]},
    {"ports": ["D", "G", "S", 4]},
    {"spice": "* no subcircuit\n"},
    {"generator": ""},
])
def test_bad_ports_raise(change):
    cell = dataclasses.replace(build("dtmos_pfet_w4_l2_f2"), **change)
    with pytest.raises(SymbolError):
        symbol(cell)
