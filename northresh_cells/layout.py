"""Rectangles and port labels in um, written out as a Magic Tcl script."""

from dataclasses import dataclass, field

from .kit import snap


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"box with negative size: {self}")

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


@dataclass
class Label:
    text: str
    layer: str
    box: Box
    port: int


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, box):
        self.shapes.append((layer, box))
        return box

    def port(self, text, layer, box):
        self.labels.append(Label(text, layer, box, len(self.labels) + 1))

    def tcl(self, generator):
        lines = [
            f"# written by {generator}",
            "drc off",
            f"file delete -force {self.name}.mag",
            f"load {self.name} -silent",
        ]

        # painting order matters in Magic: contacts go on after the layers they join
        for layer, box in self.shapes:
            lines.append(f"box values {_um(box.x1)} {_um(box.y1)} {_um(box.x2)} {_um(box.y2)}")
            lines.append(f"paint {layer}")

        for label in self.labels:
            box = label.box
            lines.append(f"box values {_um(box.x1)} {_um(box.y1)} {_um(box.x2)} {_um(box.y2)}")
            lines.append(f"label {label.text} c {label.layer}")
            lines.append(f"port make {label.port}")

        lines += [
            "select top cell",
            f"save {self.name}",
            f"gds write {self.name}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


def _um(value):
    return f"{snap(value):.3f}um"
