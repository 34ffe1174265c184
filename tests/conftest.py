import shutil
import subprocess
from pathlib import Path

import pytest

from northresh_cells.kit import magicrc

ROOT = Path(__file__).resolve().parent.parent
CATALOGUE = ROOT / "signoff" / "primitives.toml"
BUILT = ROOT / "build" / "primitives"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="session")
def built():
    """The catalogue as make builds it; a cell that is missing fails the test."""
    subprocess.run(["make", "-C", str(ROOT), "primitives"], check=True, capture_output=True, text=True)
    return BUILT


def replace_once(path, old, new):
    """Edit a test's copy of a file: the first old becomes new, and old must be there."""
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def magic(script, folder):
    path = Path(folder) / "run.tcl"
    path.write_text(script)
    result = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(path)],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result


def draw_cells(folder, names):
    """Magic's .mag and .gds of each cell and its subcircuit, written from the generator into folder."""
    from northresh_cells.primitives import build
    for name in names:
        cell = build(name)
        (folder / f"{name}.spice").write_text(cell.spice)
        result = magic(cell.tcl(), folder)
        assert f"Generating output for cell {name}" in result.stdout + result.stderr, result.stdout + result.stderr
    return folder


def extract_cells(folder, names):
    """signoff's extracted netlists of cells drawn by draw_cells, in build/extracted."""
    cells = ", ".join(f'"{name}"' for name in names)
    config = folder / "extract.toml"
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "{folder}/{{cell}}.mag"\nschematic = "{folder}/{{cell}}.spice"\n')
    extracted = ROOT / "build" / "extracted"
    for name in names:
        (extracted / f"{name}.spice").unlink(missing_ok=True)
    subprocess.run([tool("signoff"), "extract", str(config), *names], cwd=ROOT, check=True, capture_output=True,
                   text=True)
    return extracted
