import argparse
import importlib
import pkgutil
import sys

from . import __path__ as package_path
from .spice import SimulationError


def commands():
    """Modules of this package that offer a subcommand, in name order."""
    found = []
    for module in sorted(info.name for info in pkgutil.iter_modules(package_path)):
        if module.startswith("_"):
            continue
        imported = importlib.import_module(f"{__package__}.{module}")
        if hasattr(imported, "add_command"):
            found.append(imported)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.analysis")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for module in commands():
        module.add_command(subparsers)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ValueError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
