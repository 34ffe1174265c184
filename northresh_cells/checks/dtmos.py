"""Layout check for DTMOS devices: each needs a strapped inner tap ring and closed outer rings.

Run as `python3 -m northresh_cells.checks.dtmos CELL.gds CELL.spice [--cell NAME]`, or with $PYTHON_EXE.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

# GDS layers as Magic writes them for sky130A
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

SUBSTRATE = "VSS"
DEEP_WELL_SUPPLY = "VDD"

# A ring side must carry contacts over half its inner length. Cuts less than RUN_GAP apart count as one
# run, so an ordinary contact array (0.17 um gaps) is one run, while a side whose cuts stop for more than
# a micron leaves that stretch to the tap's sheet resistance.
SIDE_FRACTION = 0.5
RUN_GAP = 1.0

# An outer ring farther than this from its well collects less of the lateral current and leaves room for
# a neighbour's well inside it, so it does not count as that well's ring. The generators draw 0.5 um.
OUTER_RING_REACH = 2.0

SIZE_TOLERANCE = 0.01


class CheckError(ValueError):
    """The check could not read its input, so it cannot judge."""


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple
    w: float
    l: float


@dataclass
class Verdict:
    device: Device
    misses: list = field(default_factory=list)


# schematic

def read_schematic(path, cell=None):
    """Every MOS device of the cell, flattened through the subcircuits that the file defines."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic at {path}")
    return schematic_devices(path.read_text(), path, cell)


def schematic_devices(text, path, cell=None):
    subcircuits = {}
    current = None
    for number, line in _joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path} line {number}: .subckt without a name")
            current = (words[1], words[2:], [])
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif head == ".end":
            break
        elif head[0] == "x" and current is not None:
            current[2].append((number, words))
        else:
            raise CheckError(f"{path} line {number}: cannot parse '{line}'")
    if not subcircuits:
        raise CheckError(f"{path} holds no .subckt")
    if cell is None:
        cell = next(iter(subcircuits)) if len(subcircuits) == 1 else None
        if cell is None:
            raise CheckError(f"{path} holds several subcircuits; name the cell")
    if cell not in subcircuits:
        raise CheckError(f"{path} has no subcircuit '{cell}'")
    _, ports, _ = subcircuits[cell]
    devices = []
    _flatten(path, subcircuits, cell, {port: port for port in ports}, "", devices, [])
    return devices


def _flatten(path, subcircuits, name, nets, prefix, devices, stack):
    if name in stack:
        raise CheckError(f"{path}: subcircuit {name} instantiates itself")
    _, ports, lines = subcircuits[name]
    for number, words in lines:
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise CheckError(f"{path} line {number}: instance {words[0]} names no subcircuit")
        model, connections = plain[-1], plain[:-1]
        local = [nets.get(net, prefix + net) for net in connections]
        instance = prefix + words[0]
        if model in subcircuits:
            inner_ports = subcircuits[model][1]
            if len(inner_ports) != len(local):
                raise CheckError(f"{path} line {number}: {words[0]} gives {len(local)} nets to {model}, "
                                 f"which has {len(inner_ports)} ports")
            _flatten(path, subcircuits, model, dict(zip(inner_ports, local)), instance + "/", devices,
                     stack + [name])
        elif model.startswith("sky130_fd_pr__") and ("fet_" in model):
            if len(local) != 4:
                raise CheckError(f"{path} line {number}: {model} needs four nets, d g s b")
            values = _parameters(path, number, words)
            if "w" not in values or "l" not in values:
                raise CheckError(f"{path} line {number}: {words[0]} has no w or l")
            kind = "p" if "pfet" in model else "n"
            devices.append(Device(instance, kind, tuple(local), values["w"], values["l"]))
        elif model.startswith("sky130_fd_pr__"):
            _parameters(path, number, words)
        else:
            raise CheckError(f"{path} line {number}: subcircuit {model} is not defined in the schematic")


def _parameters(path, number, words):
    values = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, _, text = word.partition("=")
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise CheckError(f"{path} line {number}: cannot read '{word}'") from None
    return values


def _joined(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def dtmos_devices(devices):
    """Devices whose gate and body share a net; a body on the substrate net is the substrate's, not its own."""
    return [device for device in devices if device.nets[1] == device.nets[3] and device.nets[3] != SUBSTRATE]


# ring sides

def covered_length(cuts, start, end):
    """Length of [start, end] that runs of contact cuts cover; cuts are (low, high) along the side."""
    clipped = sorted((max(low, start), min(high, end)) for low, high in cuts if high > start and low < end)
    covered = 0.0
    run = None
    for low, high in clipped:
        if run is not None and low - run[1] <= RUN_GAP:
            run[1] = max(run[1], high)
            continue
        if run is not None:
            covered += run[1] - run[0]
        run = [low, high]
    if run is not None:
        covered += run[1] - run[0]
    return covered


def side_misses(ring, side, cuts, start, end):
    """A line naming the side when its contacts cover less than SIDE_FRACTION of it."""
    length = end - start
    covered = covered_length(cuts, start, end)
    if covered <= 0:
        return [f"{ring} {side} side has no contact"]
    if covered < SIDE_FRACTION * length:
        return [f"{ring} {side} side has contacts over {covered:.2f} of {length:.2f} um, "
                f"under {SIDE_FRACTION:.0%}"]
    return []


# layout

class Layout:
    def __init__(self, path, cell):
        import klayout.db as db
        self.db = db
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no GDS at {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}") from None
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell '{cell}'")
        top.flatten(True)
        self.dbu = layout.dbu
        self.regions = {key: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
                        for key, pair in LAYERS.items()}
        self._connect(layout, top)

        regions = self.regions
        self.ntap = regions["tap"] & regions["nsdm"]
        self.ptap = regions["tap"] & regions["psdm"]
        self.channels = {
            "p": (regions["poly"] & regions["diff"] & regions["psdm"]).merged(),
            "n": (regions["poly"] & regions["diff"] & regions["nsdm"]).merged(),
        }
        self.source_drain = regions["diff"] - regions["poly"]
        self.pwells = (regions["dnwell"] - regions["nwell"]).merged()

    def _connect(self, layout, top):
        db = self.db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {key: l2n.make_layer(layout.layer(*LAYERS[key]), key) for key in ["poly", "licon", *STACK]}
        tap = l2n.make_layer(layout.layer(*LAYERS["tap"]), "tap")
        diff = l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff")
        source_drain = diff - layers["poly"]
        l2n.register(source_drain, "source_drain")
        for key in ("poly", "licon", *STACK):
            l2n.connect(layers[key])
        l2n.connect(tap)
        l2n.connect(source_drain)
        for lower in ("poly", "li"):
            l2n.connect(layers["licon"], layers[lower])
        l2n.connect(layers["licon"], tap)
        l2n.connect(layers["licon"], source_drain)
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        texts = []
        for key, pair in LABELS.items():
            text = l2n.make_text_layer(layout.layer(*pair), key + "_label")
            l2n.connect(layers[key], text)
            texts.append((key, text))
        l2n.extract_netlist()
        self.l2n, self.layers, self.tap_layer = l2n, layers, tap

        self.labels = {}
        for key, text in texts:
            for item in text.each():
                net = l2n.probe_net(layers[key], item.bbox().center())
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(item.string)

    def net(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return None if net is None else net.cluster_id

    def net_names(self, net):
        return self.labels.get(net, set())

    def um(self, value):
        return value * self.dbu


@dataclass
class Ring:
    hull: object
    hole: object
    polygon: object


def _rings(layout, region):
    """Closed rings of a tap region, as (hull box, hole box) pairs; a ring that is no rectangle fails."""
    rings, open_pieces = [], []
    for polygon in region.each():
        if polygon.holes() == 0:
            open_pieces.append(polygon)
            continue
        hull = polygon.bbox()
        if polygon.num_points_hull() != 4:
            raise CheckError(f"a tap ring at {_where(layout, hull)} is not a rectangle; the check judges "
                             "rectangular rings only")
        for index in range(polygon.holes()):
            hole = layout.db.Polygon(list(polygon.each_point_hole(index)))
            if not hole.is_box():
                raise CheckError(f"a tap ring at {_where(layout, hull)} has a hole that is not a rectangle")
            rings.append(Ring(hull, hole.bbox(), polygon))
    return rings, open_pieces


def _where(layout, box):
    return f"({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) to ({layout.um(box.right):.3f}, " \
           f"{layout.um(box.top):.3f}) um"


def _sides(ring):
    hull, hole = ring.hull, ring.hole
    db_box = type(hull)
    return {
        "bottom": (db_box(hole.left, hull.bottom, hole.right, hole.bottom), "x"),
        "top": (db_box(hole.left, hole.top, hole.right, hull.top), "x"),
        "left": (db_box(hull.left, hole.bottom, hole.left, hole.top), "y"),
        "right": (db_box(hole.right, hole.bottom, hull.right, hole.top), "y"),
    }


def _contact_misses(layout, name, ring):
    db = layout.db
    misses = []
    for side, (box, axis) in _sides(ring).items():
        cuts = (layout.regions["licon"] & db.Region(box)).each()
        if axis == "x":
            spans = [(layout.um(cut.bbox().left), layout.um(cut.bbox().right)) for cut in cuts]
            start, end = layout.um(box.left), layout.um(box.right)
        else:
            spans = [(layout.um(cut.bbox().bottom), layout.um(cut.bbox().top)) for cut in cuts]
            start, end = layout.um(box.bottom), layout.um(box.top)
        misses += side_misses(name, side, spans, start, end)
    return misses


def _inside(inner, outer):
    return outer.left <= inner.left and outer.bottom <= inner.bottom and \
        inner.right <= outer.right and inner.top <= outer.top


def _reach(inner, outer):
    return max(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right,
               outer.top - inner.top)


def _ring_around(layout, name, region, target, supply, reach=None):
    """Misses for the innermost closed ring of region around the box target, on the net named supply."""
    rings, pieces = _rings(layout, region)
    around = [ring for ring in rings if _inside(target, ring.hole)]
    if reach is not None:
        around = [ring for ring in around if layout.um(_reach(target, ring.hole)) <= reach]
    if not around:
        near = target.enlarged(round((reach or OUTER_RING_REACH) / layout.dbu) + 1)
        if any(piece.bbox().overlaps(near) for piece in pieces):
            return None, [f"{name} open"]
        return None, [f"{name} missing"]
    ring = min(around, key=lambda item: item.hole.area())
    misses = _contact_misses(layout, name, ring)
    if supply is not None:
        point = layout.db.Point(ring.hull.left + 1, (ring.hull.bottom + ring.hull.top) // 2)
        net = layout.net(layout.tap_layer, point)
        if supply not in layout.net_names(net):
            misses.append(f"{name} is not on {supply}")
    return ring, misses


def _channel_size(layout, channel):
    db = layout.db
    box = channel.bbox()
    if not channel.is_box():
        raise CheckError(f"the channel at {_where(layout, box)} is not a rectangle")
    left = db.Region(db.Box(box.left - 2, box.bottom + 2, box.left, box.top - 2))
    if not layout.source_drain.interacting(left).is_empty():
        return layout.um(box.height()), layout.um(box.width())
    return layout.um(box.width()), layout.um(box.height())


def _match(layout, devices):
    """The layout channel of each device: same type, W and L, taken from the lower left."""
    free = {}
    for kind, region in layout.channels.items():
        free[kind] = sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    found = {}
    for device in devices:
        for channel in free[device.kind]:
            w, l = _channel_size(layout, channel)
            if abs(w - device.w) <= SIZE_TOLERANCE * device.w and abs(l - device.l) <= SIZE_TOLERANCE * device.l:
                found[device.name] = channel
                free[device.kind].remove(channel)
                break
    return found


def judge_device(layout, device, channel):
    db = layout.db
    box = channel.bbox()
    channel_region = db.Region(channel)
    misses = []

    # own well
    if device.kind == "p":
        wells = layout.regions["nwell"].covering(channel_region)
        if wells.is_empty():
            return ["not in an n-well"]
    else:
        wells = layout.pwells.covering(channel_region)
        if wells.is_empty():
            return ["not in a p-well over deep n-well"]
    well = next(iter(wells.each()))
    well_box = well.bbox()

    # inner ring and strap
    taps = (layout.ntap if device.kind == "p" else layout.ptap).merged() & wells
    rings, pieces = _rings(layout, taps.merged())
    around = [ring for ring in rings if _inside(box, ring.hole)]
    if not around:
        misses.append("inner ring open" if pieces else "inner ring missing")
    else:
        ring = min(around, key=lambda item: item.hole.area())
        misses += _contact_misses(layout, "inner ring", ring)
        gate = layout.net(layout.layers["poly"], box.center())
        point = db.Point(ring.hull.left + 1, (ring.hull.bottom + ring.hull.top) // 2)
        strap = layout.net(layout.tap_layer, point)
        if gate is None or gate != strap:
            misses.append("strap missing: the inner ring is not on the gate's net")

    # outer rings
    outside = layout.regions["nwell"] + layout.regions["dnwell"]
    substrate_taps = (layout.ptap - outside).merged()
    if device.kind == "p":
        _, found = _ring_around(layout, "substrate ring", substrate_taps, well_box, SUBSTRATE, OUTER_RING_REACH)
        misses += found
    else:
        deep = layout.regions["dnwell"].covering(channel_region)
        deep_box = next(iter(deep.each())).bbox()
        deep_taps = (layout.ntap & layout.regions["nwell"]).merged().interacting(deep)
        _, found = _ring_around(layout, "deep n-well ring", deep_taps, well_box, DEEP_WELL_SUPPLY)
        misses += found
        _, found = _ring_around(layout, "substrate ring", substrate_taps, deep_box, SUBSTRATE, OUTER_RING_REACH)
        misses += found
    return misses


def check(gds, schematic, cell):
    devices = dtmos_devices(read_schematic(schematic, cell))
    if not devices:
        raise CheckError(f"{schematic} holds no DTMOS device in {cell}, so there is nothing to judge")
    layout = Layout(gds, cell)
    channels = _match(layout, devices)
    if not channels:
        raise CheckError(f"none of the {len(devices)} DTMOS devices of {cell} is found in {gds}")
    verdicts = []
    for device in devices:
        if device.name not in channels:
            verdicts.append(Verdict(device, [f"no {device.kind}fet channel of W = {device.w:g} um and "
                                             f"L = {device.l:g} um in the layout"]))
            continue
        verdicts.append(Verdict(device, judge_device(layout, device, channels[device.name])))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.checks.dtmos")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name without .gds)")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or Path(arguments.gds).name.removesuffix(".gds")

    try:
        verdicts = check(arguments.gds, arguments.schematic, cell)
    except CheckError as error:
        print(f"{cell}: dtmos check cannot run: {error}")
        print(f"dtmos check {cell}: ERROR")
        return 2

    failed = 0
    for verdict in verdicts:
        if verdict.misses:
            failed += 1
            print(f"{cell} {verdict.device.name} FAIL: {'; '.join(verdict.misses)}")
        else:
            print(f"{cell} {verdict.device.name} pass")
    print(f"dtmos check {cell}: {len(verdicts)} DTMOS devices, {len(verdicts) - failed} pass, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
