"""Layout check for DTMOS devices and tap rings: each DTMOS device needs a strapped inner tap ring and closed
outer rings, and every closed tap ring needs contacts along each side.

Run as `python3 -m northresh_cells.checks.dtmos CELL.gds CELL.spice [--cell NAME] [--rings]`, or with $PYTHON_EXE.
"""

import argparse
import sys
from collections import defaultdict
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
    instance: str = ""


@dataclass
class Instance:
    """A subcircuit instance of the flattened schematic; path "" is the top cell."""
    path: str
    subcircuit: str
    ports: dict

    def net(self, local):
        return self.ports.get(local, f"{self.path}/{local}" if self.path else local)


@dataclass
class Netlist:
    devices: list
    instances: dict


@dataclass
class Verdict:
    device: Device
    misses: list = field(default_factory=list)


@dataclass
class RingVerdict:
    name: str
    misses: list = field(default_factory=list)


# schematic

def read_schematic(path, cell=None):
    """Every MOS device of the cell, flattened through the subcircuits that the file defines."""
    return read_netlist(path, cell).devices


def read_netlist(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic at {path}")
    return schematic_netlist(path.read_text(), path, cell)


def schematic_devices(text, path, cell=None):
    return schematic_netlist(text, path, cell).devices


def schematic_netlist(text, path, cell=None):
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
    netlist = Netlist([], {})
    _flatten(path, subcircuits, cell, {port: port for port in ports}, "", netlist, [])
    return netlist


def _flatten(path, subcircuits, name, nets, prefix, netlist, stack):
    if name in stack:
        raise CheckError(f"{path}: subcircuit {name} instantiates itself")
    _, ports, lines = subcircuits[name]
    here = prefix.removesuffix("/")
    netlist.instances[here] = Instance(here, name, dict(nets))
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
            _flatten(path, subcircuits, model, dict(zip(inner_ports, local)), instance + "/", netlist,
                     stack + [name])
        elif model.startswith("sky130_fd_pr__") and ("fet_" in model):
            if len(local) != 4:
                raise CheckError(f"{path} line {number}: {model} needs four nets, d g s b")
            values = _parameters(path, number, words)
            if "w" not in values or "l" not in values:
                raise CheckError(f"{path} line {number}: {words[0]} has no w or l")
            kind = "p" if "pfet" in model else "n"
            netlist.devices.append(Device(instance, kind, tuple(local), values["w"], values["l"], here))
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


def is_dtmos(device):
    """Gate and body share a net; a body on the substrate net is the substrate's, not its own."""
    return device.nets[1] == device.nets[3] and device.nets[3] != SUBSTRATE


def dtmos_devices(devices):
    return [device for device in devices if is_dtmos(device)]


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

@dataclass
class Placement:
    """A cell of the GDS named after a schematic subcircuit, as placed in the top cell; key () is the top."""
    cell: str
    key: tuple
    origin: object
    labels: list
    boxes: list
    instance: str | None = None


@dataclass
class Channel:
    polygon: object
    box: object
    kind: str
    w: float
    l: float
    gate: object
    ends: tuple
    well: object
    well_nets: frozenset
    owner: tuple = ()


class Layout:
    def __init__(self, path, cell, subcircuits=()):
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
        self.dbu = layout.dbu

        # hierarchy first, because the regions below are taken from the flattened top cell
        placed = self._placed(layout, top, set(subcircuits) - {cell})
        top.flatten(True)
        self.regions = {key: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
                        for key, pair in LAYERS.items()}
        self._connect(layout, top)

        regions = self.regions
        self.ntap = regions["tap"] & regions["nsdm"]
        self.ptap = regions["tap"] & regions["psdm"]
        self.channel_regions = {
            "p": (regions["poly"] & regions["diff"] & regions["psdm"]).merged(),
            "n": (regions["poly"] & regions["diff"] & regions["nsdm"]).merged(),
        }
        self.source_drain = regions["diff"] - regions["poly"]
        self.pwells = (regions["dnwell"] - regions["nwell"]).merged()
        self.substrate_taps = (self.ptap - regions["nwell"] - regions["dnwell"]).merged()

        self.placements = [Placement(name, key, origin, [(text, self.net(self.layers[layer], point))
                                                        for text, layer, point in labels], boxes)
                           for name, key, origin, labels, boxes in placed]
        self._well_nets = {}
        self.channels = [channel for kind in ("p", "n") for channel in self._channels(kind)]

    def _placed(self, layout, top, names):
        """Name, key, origin, labels and channel boxes of the top cell and of every placed subcircuit cell."""
        db = self.db
        found = [(top, (), db.ICplxTrans())]
        iterator = top.begin_instances_rec()
        while not iterator.at_end():
            child = iterator.inst_cell()
            if child.name in names:
                path = list(iterator.path()) + [iterator.current_inst_element()]
                key = tuple((item.cell_inst().cell_index, str(item.specific_trans())) for item in path)
                found.append((child, key, iterator.trans() * iterator.inst_trans()))
            iterator.next()

        # shapes of placed subcells belong to those, not to the cell that holds them
        inner = [cell.cell_index() for cell, key, _ in found if key]
        own = {}
        result = []
        for cell, key, trans in found:
            if cell.cell_index() not in own:
                own[cell.cell_index()] = self._own_shapes(layout, cell, [index for index in inner
                                                                        if index != cell.cell_index()])
            labels, channels = own[cell.cell_index()]
            placed_labels = [(text, layer, trans * point) for text, layer, point in labels]
            boxes = [polygon.bbox() for polygon in channels.transformed(trans).each()]
            origin = trans * db.Point(0, 0)
            result.append((cell.name, key, origin, placed_labels, boxes))
        return result

    def _own_shapes(self, layout, cell, skipped):
        db = self.db

        def shapes(pair):
            iterator = db.RecursiveShapeIterator(layout, cell, layout.layer(*pair))
            if skipped:
                iterator.unselect_cells(skipped)
            return iterator

        labels = []
        for key, pair in LABELS.items():
            iterator = shapes(pair)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text
                    labels.append((text.string, key, iterator.trans() * db.Point(text.x, text.y)))
                iterator.next()
        channels = (db.Region(shapes(LAYERS["poly"])) & db.Region(shapes(LAYERS["diff"]))).merged()
        return labels, channels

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
        l2n.extract_netlist()
        self.l2n, self.layers, self.tap_layer, self.source_drain_layer = l2n, layers, tap, source_drain

    def net(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return None if net is None else net.cluster_id

    def top_names(self, net):
        """Names that labels of the top cell itself put on a net; a placed cell's own port labels do not count,
        because they name the net inside that cell whether or not the top cell wires it."""
        return {text for text, labelled in self.placements[0].labels if labelled == net and net is not None}

    def tap_net(self, tap):
        inside = tap.decompose_trapezoids()[0].bbox().center()
        return self.net(self.tap_layer, inside)

    def um(self, value):
        return value * self.dbu

    def _channels(self, kind):
        db = self.db
        for polygon in self.channel_regions[kind].each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise CheckError(f"the channel at {_where(self, box)} is not a rectangle")
            left = db.Region(db.Box(box.left - 2, box.bottom + 2, box.left, box.top - 2))
            centre = box.center()
            if not self.source_drain.interacting(left).is_empty():
                w, l = self.um(box.height()), self.um(box.width())
                points = [db.Point(box.left - 1, centre.y), db.Point(box.right + 1, centre.y)]
            else:
                w, l = self.um(box.width()), self.um(box.height())
                points = [db.Point(centre.x, box.bottom - 1), db.Point(centre.x, box.top + 1)]
            ends = tuple(self.net(self.source_drain_layer, point) for point in points)
            well = self._well(kind, polygon)
            yield Channel(polygon, box, kind, w, l, self.net(self.layers["poly"], centre), ends, well,
                          self.well_nets(kind, well), self._owner(centre))

    def _well(self, kind, polygon):
        """The well polygon around a channel, or None for the substrate or no well."""
        wells = (self.regions["nwell"] if kind == "p" else self.pwells).covering(self.db.Region(polygon))
        return next(iter(wells.each()), None)

    def well_nets(self, kind, well):
        """Nets of the taps in a well; the substrate's taps where an n-channel has no p-well."""
        key = (kind, None if well is None else well.bbox())
        if key not in self._well_nets:
            if well is None:
                taps = self.substrate_taps if kind == "n" else self.db.Region()
            else:
                taps = ((self.ntap if kind == "p" else self.ptap) & self.db.Region(well)).merged()
            nets = {self.tap_net(tap) for tap in taps.each()}
            self._well_nets[key] = frozenset(nets - {None})
        return self._well_nets[key]

    def _owner(self, point):
        """Key of the deepest placement whose own channels hold the point."""
        best = ()
        for placement in self.placements:
            if len(placement.key) > len(best) and any(box.contains(point) for box in placement.boxes):
                best = placement.key
        return best


def _where(layout, box):
    return f"({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) to ({layout.um(box.right):.3f}, " \
           f"{layout.um(box.top):.3f}) um"


def _at(layout, point):
    return f"({layout.um(point.x):.3f}, {layout.um(point.y):.3f}) um"


# matching

class Evidence:
    """The schematic nets that labels name on layout nets."""

    def __init__(self):
        self.layout = defaultdict(set)
        self.schematic = defaultdict(set)

    def learn(self, placement, instance):
        for text, net in placement.labels:
            if net is not None:
                name = instance.net(text)
                self.layout[name].add(net)
                self.schematic[net].add(name)

    def score(self, name, net):
        """1 where a label puts the schematic net on the layout net, -1 where labels put either elsewhere."""
        if net is None:
            return 0
        if net in self.layout.get(name, ()):
            return 1
        if self.layout.get(name) or self.schematic.get(net):
            return -1
        return 0


def place(layout, netlist):
    """The placement of every schematic instance whose subcircuit is a cell of the GDS, matched by the nets
    that the labels of the top cell and of every placed cell name, and the evidence gathered on the way."""
    placements = layout.placements
    top = placements[0]
    top.instance = ""
    placed = {"": top}
    evidence = Evidence()
    evidence.learn(top, netlist.instances[""])
    holding = {device.instance.rsplit("/", index)[0] for device in dtmos_devices(netlist.devices)
               for index in range(device.instance.count("/") + 1)}
    cells = {placement.cell for placement in placements[1:]}
    waiting = [instance for path, instance in netlist.instances.items() if path and instance.subcircuit in cells]

    for depth in sorted({instance.path.count("/") for instance in waiting}):
        groups = defaultdict(list)
        for instance in waiting:
            if instance.path.count("/") == depth:
                anchor = placed[_nearest(placed, instance.path.rpartition("/")[0])]
                groups[(anchor.key, instance.subcircuit)].append(instance)
        candidates = {group: [placement for placement in placements if placement.instance is None
                              and placement.cell == group[1] and len(placement.key) > len(group[0])
                              and placement.key[:len(group[0])] == group[0]]
                      for group in groups}

        # single placements first, so that their labels help to tell the others apart
        order = sorted(groups, key=lambda group: (len(groups[group]) != 1 or len(candidates[group]) != 1))
        for group in order:
            instances = groups[group]
            free = [placement for placement in candidates[group] if placement.instance is None]
            for instance, placement in _assign_placements(instances, free, evidence, holding):
                placement.instance = instance.path
                placed[instance.path] = placement
                evidence.learn(placement, instance)
    return placed, evidence


def _nearest(placed, path):
    while path not in placed:
        path = path.rpartition("/")[0]
    return path


def _assign_placements(instances, free, evidence, holding):
    import numpy
    from scipy.optimize import linear_sum_assignment
    if not free:
        return []
    scores = numpy.array([[sum(evidence.score(instance.net(text), net) for text, net in placement.labels)
                           for placement in free] for instance in instances], dtype=float)
    rows, columns = linear_sum_assignment(scores, maximize=True)
    chosen = dict(zip(rows, columns))
    for row, column in chosen.items():
        if instances[row].path not in holding:
            continue
        for other in range(len(free)):
            if other == column:
                continue
            rival = next((item for item, value in chosen.items() if value == other), None)
            if rival is None:
                tied = scores[row, other] >= scores[row, column]
            else:
                tied = scores[row, other] + scores[rival, column] >= scores[row, column] + scores[rival, other]
            if tied:
                against = instances[rival].path if rival is not None else "an unused placement"
                raise CheckError(f"{instances[row].path} and {against} of {instances[row].subcircuit} cannot be "
                                 f"told apart by the nets that labels name; label their nets in the top cell")
    return [(instances[row], free[column]) for row, column in chosen.items()]


def _compatible(device, channel):
    return device.kind == channel.kind and abs(channel.w - device.w) <= SIZE_TOLERANCE * device.w \
        and abs(channel.l - device.l) <= SIZE_TOLERANCE * device.l


def _score(evidence, device, channel):
    drain, gate, source, body = device.nets
    first, second = channel.ends
    ends = max(evidence.score(drain, first) + evidence.score(source, second),
               evidence.score(drain, second) + evidence.score(source, first))
    well = max((evidence.score(body, net) for net in channel.well_nets), default=0)
    return evidence.score(gate, channel.gate) + ends + well


def _device_signature(device):
    drain, gate, source, body = device.nets
    return gate, frozenset((drain, source)), body


def _channel_signature(channel):
    return channel.gate, frozenset(channel.ends), None if channel.well is None else channel.well.bbox()


# every compatible pair outweighs any net score, so the assignment places as many devices as it can
PAIRED = 100


def match(layout, netlist):
    """The layout channel of each schematic device, by placement and then by the nets that labels name."""
    placed, evidence = place(layout, netlist)
    devices = defaultdict(list)
    for device in netlist.devices:
        devices[placed[_nearest(placed, device.instance)].key].append(device)
    channels = defaultdict(list)
    for channel in layout.channels:
        channels[channel.owner].append(channel)

    found = {}
    for key, group in devices.items():
        for kind in ("p", "n"):
            rows = [device for device in group if device.kind == kind]
            columns = [channel for channel in channels[key] if channel.kind == kind]
            if rows and columns:
                found.update(_assign_channels(layout, rows, columns, evidence))
    return found


def _assign_channels(layout, devices, channels, evidence):
    import numpy
    from scipy.optimize import linear_sum_assignment
    scores = numpy.full((len(devices), len(channels)), numpy.nan)
    for row, device in enumerate(devices):
        for column, channel in enumerate(channels):
            if _compatible(device, channel):
                scores[row, column] = _score(evidence, device, channel)
    weights = numpy.where(numpy.isnan(scores), 0.0, scores + PAIRED)
    chosen = {row: column for row, column in zip(*linear_sum_assignment(weights, maximize=True))
              if not numpy.isnan(scores[row, column])}

    # a DTMOS device that nets cannot tell from a device or channel on other nets is judged at random
    holder = {column: row for row, column in chosen.items()}
    for row, column in chosen.items():
        device = devices[row]
        if not is_dtmos(device):
            continue
        for other, channel in enumerate(channels):
            if other == column or numpy.isnan(scores[row, other]):
                continue
            if _channel_signature(channel) == _channel_signature(channels[column]):
                continue
            rival = holder.get(other)
            if rival is None:
                if scores[row, other] >= scores[row, column]:
                    raise CheckError(f"{device.name} cannot be told by its nets from the channel at "
                                     f"{_at(layout, channel.box.center())}; label its nets")
            elif _device_signature(devices[rival]) != _device_signature(device) \
                    and not numpy.isnan(scores[rival, column]) \
                    and scores[row, other] + scores[rival, column] >= scores[row, column] + scores[rival, other]:
                raise CheckError(f"{device.name} and {devices[rival].name} cannot be told apart by their nets; "
                                 "label their nets")
    return {devices[row].name: channels[column] for row, column in chosen.items()}


@dataclass
class Ring:
    hull: object
    hole: object
    polygon: object


def _rings(layout, region):
    """Closed rings of a tap region, one for each hole; a ring that is no rectangle fails."""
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


def _sides(layout, ring):
    """Each side as the tap next to the hole's edge, its axis and its extent along that axis."""
    db = layout.db
    hull, hole = ring.hull, ring.hole
    strips = {
        "bottom": (db.Box(hole.left, hull.bottom, hole.right, hole.bottom),
                   db.Box(hole.left, hole.bottom - 1, hole.right, hole.bottom), "x"),
        "top": (db.Box(hole.left, hole.top, hole.right, hull.top),
                db.Box(hole.left, hole.top, hole.right, hole.top + 1), "x"),
        "left": (db.Box(hull.left, hole.bottom, hole.left, hole.top),
                 db.Box(hole.left - 1, hole.bottom, hole.left, hole.top), "y"),
        "right": (db.Box(hole.right, hole.bottom, hull.right, hole.top),
                  db.Box(hole.right, hole.bottom, hole.right + 1, hole.top), "y"),
    }

    # a polygon with several holes reaches past a hole's side to the next hole, so keep only the tap
    # that touches this hole
    body = db.Region(ring.polygon)
    sides = {}
    for side, (strip, edge, axis) in strips.items():
        tap = (body & db.Region(strip)).interacting(db.Region(edge))
        extent = (hole.left, hole.right) if axis == "x" else (hole.bottom, hole.top)
        sides[side] = (tap, axis, extent)
    return sides


def _contact_misses(layout, name, ring):
    misses = []
    for side, (tap, axis, (start, end)) in _sides(layout, ring).items():
        cuts = (layout.regions["licon"] & tap).each()
        if axis == "x":
            spans = [(layout.um(cut.bbox().left), layout.um(cut.bbox().right)) for cut in cuts]
        else:
            spans = [(layout.um(cut.bbox().bottom), layout.um(cut.bbox().top)) for cut in cuts]
        misses += [miss.strip() for miss in side_misses(name, side, spans, layout.um(start), layout.um(end))]
    return misses


def judge_rings(layout):
    """Every closed tap ring of the cell, DTMOS or not, with contacts along each side."""
    verdicts = []
    for kind, region in (("n-tap", layout.ntap), ("p-tap", layout.ptap)):
        rings, _ = _rings(layout, region.merged())
        for ring in sorted(rings, key=lambda item: (item.hole.left, item.hole.bottom)):
            verdicts.append(RingVerdict(f"{kind} ring around {_where(layout, ring.hole)}",
                                        _contact_misses(layout, "", ring)))
    return verdicts


def judge_substrate(layout):
    """Every substrate tap on a net that the top cell labels, on SUBSTRATE where the top cell has that port;
    None for a cell without substrate taps. A tap that only the substrate ties to the rail passes LVS, because
    extraction joins every tap through the substrate."""
    taps = list(layout.substrate_taps.each())
    if not taps:
        return None
    substrate = any(text == SUBSTRATE for text, _ in layout.placements[0].labels)
    misses = []
    for tap in sorted(taps, key=lambda item: (item.bbox().left, item.bbox().bottom)):
        names = layout.top_names(layout.tap_net(tap))
        where = _where(layout, tap.bbox())
        if not names:
            misses.append(f"the tap at {where} is on no port of the top cell, so only the substrate ties it")
        elif substrate and SUBSTRATE not in names:
            misses.append(f"the tap at {where} is on {', '.join(sorted(names))}, not on {SUBSTRATE}")
    return RingVerdict(f"substrate taps ({len(taps)})", misses)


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
        if supply not in layout.top_names(net):
            misses.append(f"{name} is not on {supply}")
    return ring, misses


def _who(layout, channels, names):
    """Device names of the channels, or the place of the first where none is matched."""
    named = sorted({names[id(channel)] for channel in channels if id(channel) in names})
    if not named:
        return f"a channel at {_at(layout, channels[0].box.center())}"
    if len(named) > 2:
        return f"{named[0]}, {named[1]} and {len(named) - 2} more"
    return " and ".join(named)


def judge_device(layout, device, channel, names):
    db = layout.db
    box = channel.box
    channel_region = db.Region(channel.polygon)
    misses = []

    # own well
    if channel.well is None:
        return ["not in an n-well" if device.kind == "p" else "not in a p-well over deep n-well"]
    wells = db.Region(channel.well)
    well_box = channel.well.bbox()
    neighbours = [other for other in layout.channels if other.kind == channel.kind and other.well is not None
                  and other.well.bbox() == well_box and other.gate != channel.gate]
    if neighbours:
        misses.append(f"well shared with {_who(layout, neighbours, names)} on another gate net")

    # inner ring and strap
    taps = (layout.ntap if device.kind == "p" else layout.ptap).merged() & wells
    rings, pieces = _rings(layout, taps.merged())
    around = [ring for ring in rings if _inside(box, ring.hole)]
    if not around:
        misses.append("inner ring open" if pieces else "inner ring missing")
    else:
        ring = min(around, key=lambda item: item.hole.area())
        misses += _contact_misses(layout, "inner ring", ring)
        point = db.Point(ring.hull.left + 1, (ring.hull.bottom + ring.hull.top) // 2)
        strap = layout.net(layout.tap_layer, point)
        if channel.gate is None or channel.gate != strap:
            elsewhere = [other for other in layout.channels if other.kind == channel.kind
                         and other.well is not None and other.well.bbox() != well_box
                         and channel.gate in other.well_nets]
            if channel.gate is not None and elsewhere:
                misses.append(f"strap on the wrong net: the gate is tied to the well of "
                              f"{_who(layout, elsewhere, names)}, not to its own inner ring")
            else:
                misses.append("strap missing: the inner ring is not on the gate's net")

    # outer rings
    if device.kind == "p":
        _, found = _ring_around(layout, "substrate ring", layout.substrate_taps, well_box, SUBSTRATE,
                                OUTER_RING_REACH)
        misses += found
    else:
        deep = layout.regions["dnwell"].covering(channel_region)
        deep_box = next(iter(deep.each())).bbox()
        deep_taps = (layout.ntap & layout.regions["nwell"]).merged().interacting(deep)
        _, found = _ring_around(layout, "deep n-well ring", deep_taps, well_box, DEEP_WELL_SUPPLY)
        misses += found
        _, found = _ring_around(layout, "substrate ring", layout.substrate_taps, deep_box, SUBSTRATE,
                                OUTER_RING_REACH)
        misses += found
    return misses


def check(gds, schematic, cell, rings=False):
    """Verdicts on every DTMOS device, on every closed tap ring and on the substrate taps (None where there are
    none); with rings, a cell may hold no DTMOS."""
    netlist = read_netlist(schematic, cell)
    devices = dtmos_devices(netlist.devices)
    if not devices and not rings:
        raise CheckError(f"{schematic} holds no DTMOS device in {cell}, so there is nothing to judge")
    layout = Layout(gds, cell, {instance.subcircuit for instance in netlist.instances.values()})
    substrate = judge_substrate(layout)
    ring_verdicts = judge_rings(layout)
    if not devices:
        return [], ring_verdicts, substrate

    channels = match(layout, netlist)
    if not any(device.name in channels for device in devices):
        raise CheckError(f"none of the {len(devices)} DTMOS devices of {cell} is found in {gds}")
    names = {id(channel): name for name, channel in channels.items()}
    verdicts = []
    for device in devices:
        if device.name not in channels:
            verdicts.append(Verdict(device, [f"no {device.kind}fet channel of W = {device.w:g} um and "
                                             f"L = {device.l:g} um left in the layout"]))
            continue
        verdicts.append(Verdict(device, judge_device(layout, device, channels[device.name], names)))
    return verdicts, ring_verdicts, substrate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.checks.dtmos")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name without .gds)")
    parser.add_argument("--rings", action="store_true",
                        help="allow a cell without DTMOS devices, whose tap rings alone are judged")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or Path(arguments.gds).name.removesuffix(".gds")

    try:
        verdicts, ring_verdicts, substrate = check(arguments.gds, arguments.schematic, cell, arguments.rings)
    except CheckError as error:
        print(f"{cell}: dtmos check cannot run: {error}")
        print(f"dtmos check {cell}: ERROR")
        return 2

    # substrate and rings first, so that the last line stays the DTMOS count
    failed_substrate = bool(substrate and substrate.misses)
    if substrate:
        print(f"{cell} {substrate.name} " + (f"FAIL: {'; '.join(substrate.misses)}" if substrate.misses else "pass"))
    failed_rings = 0
    for verdict in ring_verdicts:
        if verdict.misses:
            failed_rings += 1
            print(f"{cell} {verdict.name} FAIL: {'; '.join(verdict.misses)}")
        else:
            print(f"{cell} {verdict.name} pass")
    count = f"{len(ring_verdicts)} closed tap ring" + ("" if len(ring_verdicts) == 1 else "s")
    print(f"ring check {cell}: {count}, {len(ring_verdicts) - failed_rings} pass, {failed_rings} fail")

    failed = 0
    for verdict in verdicts:
        if verdict.misses:
            failed += 1
            print(f"{cell} {verdict.device.name} FAIL: {'; '.join(verdict.misses)}")
        else:
            print(f"{cell} {verdict.device.name} pass")
    print(f"dtmos check {cell}: {len(verdicts)} DTMOS devices, {len(verdicts) - failed} pass, {failed} fail")
    return 1 if failed or failed_rings or failed_substrate else 0


if __name__ == "__main__":
    sys.exit(main())
