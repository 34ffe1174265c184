from dataclasses import dataclass, field

from ..layout import Layout


@dataclass
class Cell:
    name: str
    ports: list
    layout: Layout
    spice: str
    generator: str
    pins: dict = field(default_factory=dict)

    def tcl(self):
        return self.layout.tcl(self.generator)
