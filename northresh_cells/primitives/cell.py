from dataclasses import dataclass

from ..layout import Layout


@dataclass
class Cell:
    name: str
    ports: list
    layout: Layout
    spice: str
    generator: str

    def tcl(self):
        return self.layout.tcl(self.generator)
