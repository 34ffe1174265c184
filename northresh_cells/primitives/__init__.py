import importlib

from .cell import Cell
from .dtmos import dtmos_nfet, dtmos_pfet
from .guard_ring import guard_ring

# generator name: (module, function), imported when a cell of that generator is built
GENERATORS = {
    "dtmos_pfet": ("dtmos", "dtmos_pfet"),
    "dtmos_nfet": ("dtmos", "dtmos_nfet"),
    "guard_ring": ("guard_ring", "guard_ring"),
    "diff_pair": ("pair", "diff_pair"),
    "current_mirror": ("mirror", "current_mirror"),
    "mim_array": ("mim", "mim_array"),
    "inverter": ("inverter", "inverter"),
    "plain_nfet": ("plain", "plain_nfet"),
    "plain_pfet": ("plain", "plain_pfet"),
    "plain_pair": ("plain_pair", "plain_pair"),
    "bulk_nfet": ("dtmos", "bulk_nfet"),
}


def generator(name):
    module, function = GENERATORS[name]
    return getattr(importlib.import_module(f"{__name__}.{module}"), function)


def build(name, kit="sky130"):
    """The cell whose name carries its generator and sizes."""
    for prefix in GENERATORS:
        if name.startswith(prefix + "_"):
            return generator(prefix).from_name(name, kit=kit)
    raise ValueError(f"no generator makes '{name}'; the generators are {', '.join(GENERATORS)}")
