"""Corners and a one-thread ngspice runner for the analysis decks."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kit import spice_library


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


# the six corners of the specification, at 0.5 V
CORNERS = [
    Corner("tt_cold", "tt", 0), Corner("tt_hot", "tt", 70),
    Corner("ss_cold", "ss", 0), Corner("ss_hot", "ss", 70),
    Corner("ff_cold", "ff", 0), Corner("ff_hot", "ff", 70),
]
BY_NAME = {corner.name: corner for corner in CORNERS}
VDD = 0.5

BOLTZMANN_OVER_Q = 8.617333262e-5


class SimulationError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def library():
    path = spice_library()
    if not path.is_file():
        raise SimulationError(f"no PDK library at {path}")
    return path


def header(corner):
    """Model and temperature lines of a deck at one corner."""
    return [f".lib {library()} {corner.process}", f".temp {corner.temp:g}"]


def run(deck, folder, name="run", timeout=600):
    """Run one deck in its own folder with one thread; the text it printed."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run([binary, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {path} in {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "Error" in output.replace("Reference value", ""):
        tail = "\n".join(output.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}):\n{tail}")
    return output


def figures(output):
    """name = number lines of a run."""
    values = {}
    for line in output.splitlines():
        name, equals, text = line.partition(" = ")
        if equals and name.strip() and " " not in name.strip():
            try:
                values[name.strip()] = float(text.split()[0])
            except (ValueError, IndexError):
                continue
    return values
