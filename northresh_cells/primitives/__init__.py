from .cell import Cell
from .dtmos import dtmos_nfet, dtmos_pfet
from .guard_ring import guard_ring

GENERATORS = {
    "dtmos_pfet": dtmos_pfet,
    "dtmos_nfet": dtmos_nfet,
    "guard_ring": guard_ring,
}


def build(name, kit="sky130"):
    """The cell whose name carries its generator and sizes."""
    for generator, function in GENERATORS.items():
        if name.startswith(generator + "_"):
            return function.from_name(name, kit=kit)
    raise ValueError(f"no generator makes '{name}'; the generators are {', '.join(GENERATORS)}")
