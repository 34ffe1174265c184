"""The catalogue of sized primitives, as listed in a signoff configuration."""

import tomllib
from pathlib import Path

from .checks.dtmos import dtmos_devices, schematic_devices
from .primitives import build


class CatalogueError(ValueError):
    pass


def names(config):
    path = Path(config)
    if not path.is_file():
        raise CatalogueError(f"no catalogue at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CatalogueError(f"{path} is not TOML: {error}") from error
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise CatalogueError(f"{path} lists no [library] cells")
    return list(cells)


def require(rows, names):
    """Fails where a block's (instance, cell, nets) rows name a cell that the catalogue does not list."""
    missing = sorted({cell for _, cell, _ in rows if cell not in names})
    if missing:
        raise CatalogueError(f"the catalogue lacks {', '.join(missing)}")


def cells(config, kit="sky130"):
    return [build(name, kit=kit) for name in names(config)]


def has_dtmos(name, kit="sky130"):
    cell = build(name, kit=kit)
    return bool(dtmos_devices(schematic_devices(cell.spice, name, cell.name)))
