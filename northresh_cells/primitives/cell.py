from dataclasses import dataclass, field

from ..layout import Layout


@dataclass
class Cell:
    name: str
    ports: list
    layout: Layout
    spice: str
    generator: str
    # centroid (x, y) in um of each device's fingers or units, and the devices whose centroids must coincide
    centroids: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)

    def tcl(self):
        return self.layout.tcl(self.generator)
