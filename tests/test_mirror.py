import hashlib
import re
import subprocess
import sys
import tomllib
from collections import Counter, defaultdict

import pytest

from conftest import CATALOGUE, ROOT, tool
from northresh_cells import catalogue, sizes
from northresh_cells.analysis import spice
from northresh_cells.checks import centroid
from northresh_cells.kit import NFET, KitError
from northresh_cells.layout import Box, Layout
from northresh_cells.netlist import NetlistError, junction_misses, transistors
from northresh_cells.primitives import build, mirror, rules
from northresh_cells.primitives.cell import Cell
from northresh_cells.primitives.mirror import current_mirror, mirror_bench, mirror_mc_bench, ratio_benches

PRIMITIVES = ROOT / "build" / "primitives"

# the mirrors drawn for the catalogue, and any other that it lists
DRAWN = [
    "current_mirror_n_w4_l2_f2_r2_o1",
    "current_mirror_n_w5_l1_f1_r4_o1",
    "current_mirror_dp_w10_l8_f2_r1_o1",
    "current_mirror_dp_w5_l4_f2_r1_o2",
    "current_mirror_n_w200_l0p25_f20_r1_o1",
    "current_mirror_n_w20_l1_f2_r40_o1",
]
# one-row mirrors here; folded ones, the catalogue's among them, are in FOLDED and have tests of their own
LISTED = [name for name in catalogue.names(CATALOGUE) if name.startswith("current_mirror_")]
MIRRORS = sorted(set(DRAWN) | {name for name in LISTED if not re.search(r"_y[0-9]+$", name)})
RATIO_CELL = "current_mirror_n_w4_l2_f2_r2_o1"

# folded rows and outputs of unequal ratio, drawn and extracted beside the catalogue
FOLDED = [
    "current_mirror_n_w20_l1_f2_r60_o1_y2",
    "current_mirror_n_w4_l2_f4_r2x1_o2_y2",
    "current_mirror_n_w6_l1_f3_r2_o1_y3",
    "current_mirror_dp_w10_l4_f4_r1_o2_y2",
    "current_mirror_dp_w10_l4_f2_r1x0p5_o2",
]
FOLDED += sorted({name for name in LISTED if re.search(r"_y[0-9]+$", name)} - set(FOLDED))
ONE_ROW = ROOT / "tests" / "cases" / "mirror" / "one_row.sha256"

# output current of the bench against plain kit fingers; a factor of 2 must fail
CURRENT_TOLERANCE = 0.05
# ngspice echoes six digits, so an error worked out from a printed current is good to about 1e-3 percent
PRINTED = 1e-3


def devices(cell):
    """{device: [(nets, {parameter: value})]} from a cell's subcircuit, devices named XM<device>_<n>."""
    found = defaultdict(list)
    for line in cell.spice.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
            found[words[0][2:].rsplit("_", 1)[0]].append((tuple(words[1:5]), values))
    return found


# refusals

@pytest.mark.parametrize("name, words", [
    ("current_mirror_n_w0p415_l1_f1_r2_o1", "finger W = 0.415 um"),
    ("current_mirror_n_w0p83_l1_f2_r2_o1", "finger W = 0.415 um"),
    ("current_mirror_dp_w0p415_l1_f1_r2_o1", "finger W = 0.415 um"),
    ("current_mirror_dp_w4_l0p345_f2_r2_o1", "L = 0.345 um"),
    ("current_mirror_n_w4_l0p145_f2_r2_o1", "L = 0.145 um"),
    ("current_mirror_n_w4_l2_f2_r0_o1", "ratio r = 0 "),
    ("current_mirror_n_w4_l2_f2_r2_o0", "output count o = 0 "),
    ("current_mirror_n_w4_l2_f0_r2_o1", "fingers f = 0 "),
    ("current_mirror_n_w4_l2_f1p5_r2_o1", "fingers f = 1.5 "),
    ("current_mirror_n_w4_l2_f2_r2_o1p5", "output count o = 1.5 "),
    ("current_mirror_n_w4_l2_f1_r0p5_o1", "r = 0.5 times f = 1 fingers"),
])
def test_size_just_past_a_limit_is_refused(name, words):
    with pytest.raises(sizes.SizeError, match=re.escape(words)):
        build(name)


@pytest.mark.parametrize("name", [
    "current_mirror_n_w0p42_l1_f1_r2_o1",
    "current_mirror_n_w0p84_l1_f2_r2_o1",
    "current_mirror_dp_w0p42_l1_f1_r2_o1",
    "current_mirror_dp_w4_l0p35_f2_r2_o1",
    "current_mirror_n_w4_l0p15_f2_r2_o1",
    "current_mirror_n_w4_l2_f2_r0p5_o1",
    "current_mirror_n_w4_l2_f1_r2_o1",
])
def test_size_at_a_limit_is_drawn(name):
    cell = build(name)
    assert cell.name == name
    assert centroid.misses(cell) == []


@pytest.mark.parametrize("name, odd", [
    ("current_mirror_dp_w5_l4_f1_r1_o2", "REF, OUT1, OUT2"),
    ("current_mirror_n_w4_l2_f1_r1_o1", "REF, OUT1"),
    ("current_mirror_n_w4_l2_f1_r3_o1", "REF, OUT1"),
])
def test_two_devices_of_odd_finger_count_have_no_common_centroid(name, odd):
    with pytest.raises(sizes.SizeError, match=f"no common-centroid row exists for {odd} with an odd"):
        build(name)


@pytest.mark.parametrize("name", [
    "current_mirror_n_w4_l2_f2_r2",
    "current_mirror_n_w4_l2_f2_o1_r2",
    "current_mirror_n_w4x_l2_f2_r2_o1",
    "current_mirror_n_w4_l2.5_f2_r2_o1",
    "current_mirror_n_w4_l2_f2_r2_o1_",
    "current_mirror_n_w4p0_l2_f2_r2_o1",
    "current_mirror_",
])
def test_garbled_name_is_refused(name):
    with pytest.raises(sizes.SizeError):
        build(name)


@pytest.mark.parametrize("name, flavour", [
    ("current_mirror_p_w4_l2_f2_r2_o1", "p"),
    ("current_mirror_dn_w4_l2_f2_r2_o1", "dn"),
])
def test_unknown_flavour_is_refused(name, flavour):
    with pytest.raises(sizes.SizeError, match=f"unknown mirror flavour '{flavour}'"):
        build(name)
    with pytest.raises(sizes.SizeError, match=f"unknown mirror flavour '{flavour}'"):
        current_mirror(flavour, 4, 2, 2, 2, 1)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        build(RATIO_CELL, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        current_mirror("n", 4, 2, 2, 2, 1, kit="nokit")


@pytest.mark.parametrize("name, words", [
    ("current_mirror_n_w20_l1_f2_r60_o1_y3", "row count y = 3 does not divide the reference's 2 fingers"),
    ("current_mirror_n_w4_l2_f4_r0p5_o1_y4", "row count y = 4 does not divide OUT1's 2 fingers"),
    ("current_mirror_n_w4_l2_f4_r2x0p5_o2_y4", "row count y = 4 does not divide OUT2's 2 fingers"),
    ("current_mirror_n_w20_l1_f2_r60_o1_y0", "row count y = 0 must be a whole number of at least 1"),
    ("current_mirror_n_w4_l2_f2_r2_o1_y1p5", "row count y = 1.5 must be a whole number"),
    ("current_mirror_dp_w10_l4_f2_r1_o2_y2", "at most one device may have an odd count (counts are per row, y = 2)"),
    ("current_mirror_dp_w10_l4_f2_r1x0p25_o2", "ratio r = 0.25 of OUT2 times f = 2 fingers"),
    ("current_mirror_dp_w10_l4_f2_r0p25x1_o2", "ratio r = 0.25 of OUT1 times f = 2 fingers"),
    ("current_mirror_dp_w10_l4_f2_r1x0p5_o3", "ratio r = 1x0p5 gives 2 ratios for o = 3 outputs"),
    ("current_mirror_dp_w10_l4_f2_r1x0p5x1_o2", "ratio r = 1x0p5x1 gives 3 ratios for o = 2 outputs"),
    ("current_mirror_dp_w10_l4_f2_r1x0_o2", "ratio r = 1x0 must be above zero"),
    ("current_mirror_n_w4_l2_f2_r2_o1_y1", "is written 'current_mirror_n_w4_l2_f2_r2_o1'"),
    ("current_mirror_dp_w10_l4_f2_r1x1_o2", "is written 'current_mirror_dp_w10_l4_f2_r1_o2'"),
])
def test_rows_or_ratios_past_a_limit_are_refused(name, words):
    with pytest.raises(sizes.SizeError, match=re.escape(words)):
        build(name)


@pytest.mark.parametrize("name", [
    "current_mirror_n_w20_l1_f2_r60_o1_y2",
    "current_mirror_n_w6_l1_f3_r2_o1_y3",
    "current_mirror_n_w4_l2_f4_r0p5_o1_y2",
    "current_mirror_dp_w10_l4_f2_r1x0p5_o2",
    "current_mirror_dp_w10_l4_f2_r0p5x1_o2",
])
def test_rows_or_ratios_at_a_limit_are_drawn(name):
    cell = build(name)
    assert cell.name == name
    assert centroid.misses(cell) == []


@pytest.mark.parametrize("name, field", [
    ("current_mirror_dp_w10_l4_f2_r1x_o2", "'1x'"),
    ("current_mirror_dp_w10_l4_f2_rx1_o2", "'x1'"),
    ("current_mirror_dp_w10_l4_f2_r1xx0p5_o2", "'1xx0p5'"),
    ("current_mirror_dp_w10_l4_f2_r1X0p5_o2", "'1X0p5'"),
    ("current_mirror_dp_w10_l4_f2_r1x0.5_o2", "'1x0.5'"),
    ("current_mirror_n_w4_l2_f2_r2_o1_y", "''"),
    ("current_mirror_n_w4_l2_f2_r2_o1_y2x2", "'2x2'"),
    ("current_mirror_n_w4_l2_f2_r2_o1_x2", "where 'x2' stands"),
    ("current_mirror_n_w4_l2_f2_r2_o1_y2_y2", "may end with y"),
])
def test_garbled_rows_or_ratios_are_refused(name, field):
    with pytest.raises(sizes.SizeError, match=re.escape(field)):
        build(name)


def test_sizes_write_and_read_a_ratio_for_each_output():
    assert sizes.name("current_mirror_dp", w=10, l=4, f=2, r=(1, 0.5), o=2) == "current_mirror_dp_w10_l4_f2_r1x0p5_o2"
    values = sizes.parse("current_mirror_dp_w10_l4_f2_r1x0p5_o2_y2", "current_mirror_dp", mirror.KEYS, lists=("r",),
                         optional=("y",))
    assert values == {"w": 10, "l": 4, "f": 2, "r": (1, 0.5), "o": 2, "y": 2}
    assert sizes.parse("current_mirror_dp_w10_l4_f2_r1_o2", "current_mirror_dp", mirror.KEYS, lists=("r",),
                       optional=("y",)) == {"w": 10, "l": 4, "f": 2, "r": 1, "o": 2}
    with pytest.raises(sizes.SizeError, match="garbled size r"):
        sizes.parse("current_mirror_dp_w10_l4_f2_r1x0p5_o2", "current_mirror_dp", mirror.KEYS)


# the subcircuit

@pytest.mark.parametrize("name", MIRRORS)
def test_every_finger_is_a_kit_device_with_numbers_only(name):
    values = sizes.parse(name, "current_mirror_" + name.split("_")[2], mirror.KEYS)
    cell = build(name)
    found = devices(cell)
    outputs = [f"OUT{index}" for index in range(1, int(values["o"]) + 1)]
    assert cell.ports == ["REF", *outputs, "S", "VSS"]
    assert len(found["REF"]) == values["f"]
    assert len(found["DUMMY"]) == 2
    dtmos = name.startswith("current_mirror_dp_")
    body = "REF" if dtmos else "VSS"
    for output in outputs:
        assert len(found[output]) == values["r"] * values["f"]
        assert {nets for nets, _ in found[output]} == {(output, "REF", "S", body)}
    assert {nets for nets, _ in found["REF"]} == {("REF", "REF", "S", body)}
    assert {nets for nets, _ in found["DUMMY"]} == {("REF",) * 4 if dtmos else ("S", "S", "S", "VSS")}
    for group in found.values():
        for _, parameters in group:
            assert set(parameters) == {"w", "l", "as", "ad", "ps", "pd"}
            assert parameters["w"] == pytest.approx(values["w"] / values["f"])
            assert parameters["l"] == values["l"]
    assert " m=" not in cell.spice


@pytest.mark.parametrize("name", MIRRORS)
def test_row_is_symmetric_with_a_dummy_at_each_end(name):
    cell = build(name)
    gate = mirror.FLAVOURS[name.split("_")[2]]["gate"]
    boxes = sorted((box for layer, box in cell.layout.shapes if layer == gate), key=lambda box: box.x1)
    assert len(boxes) == sum(len(group) for group in devices(cell).values())
    middle = (boxes[0].x1 + boxes[-1].x2) / 2
    for left, right in zip(boxes, reversed(boxes)):
        assert left.x1 + right.x2 == pytest.approx(2 * middle, abs=1e-6)


@pytest.mark.parametrize("counts, dummy, broken", [
    ({"REF": 2, "OUT1": 4}, "S", 0),
    ({"REF": 1, "OUT1": 4}, "S", 2),
    ({"REF": 2, "OUT1": 2}, "REF", 0),
    ({"REF": 2, "OUT1": 2}, "S", 2),
    ({"REF": 2, "OUT1": 2, "OUT2": 2}, "REF", 2),
    ({"REF": 20, "OUT1": 20}, "S", 0),
    ({"REF": 2, "OUT1": 80}, "S", 0),
])
def test_fingers_share_a_region_only_on_one_net(counts, dummy, broken):
    labels, centre = mirror.arrange(counts, dummy == "REF")
    assert labels == labels[::-1]
    assert {label: labels.count(label) for label in counts} == counts
    fingers, breaks = mirror.orient(labels, centre, dummy)
    assert fingers[0].device is None and fingers[-1].device is None
    assert [finger.device for finger in fingers[1:-1]] == labels
    for index, (left, right) in enumerate(zip(fingers, fingers[1:])):
        assert index in breaks or left.right == right.left
    assert breaks == {len(fingers) - 2 - index for index in breaks}
    assert len(breaks) == broken


# centroids

@pytest.mark.parametrize("name", MIRRORS)
def test_catalogue_mirror_is_common_centroid(name):
    cell = build(name)
    assert set(cell.centroids) == {"REF", *(f"OUT{index}" for index in range(1, len(cell.ports) - 2))}
    assert cell.matched == [["REF", *cell.ports[1:-2]]]
    assert centroid.misses(cell) == []


@pytest.mark.parametrize("name", MIRRORS)
def test_moved_finger_is_seen(monkeypatch, name):
    gate = mirror.FLAVOURS[name.split("_")[2]]["gate"]

    class Moved(Layout):
        def paint(self, layer, box):
            if layer == gate:
                self.gates = getattr(self, "gates", 0) + 1
                if self.gates == 2:
                    box = Box(box.x1 + 0.5, box.y1, box.x2 + 0.5, box.y2)
            return super().paint(layer, box)

    monkeypatch.setattr(mirror, "Layout", Moved)
    found = centroid.misses(build(name))
    assert len(found) == 1 and "apart" in found[0]


# folded rows and unequal ratios

def shares(name):
    """(flavour, rows, {device: fingers in the whole cell}) from the name."""
    flavour, values = mirror.sizes_of(name)
    rows = int(values.get("y", 1))
    ratios = values["r"] if isinstance(values["r"], tuple) else (values["r"],) * int(values["o"])
    fingers = int(values["f"])
    return flavour, rows, {"REF": fingers, **{f"OUT{index}": round(ratio * fingers)
                                              for index, ratio in enumerate(ratios, start=1)}}


def read_rows(cell, flavour):
    """[[(device or None, gate box) from left to right] for each row from the bottom], from the layout alone.

    A finger's device is the net of the region beside it that is not S: a metal1 strip up to the source bus is S,
    one with a via1 is an output (OUT1 on the highest bus of its row), and one down to the gate bar is REF. A
    finger with the same net on both sides is a dummy."""
    facts = mirror.FLAVOURS[flavour]
    shapes = cell.layout.shapes
    gates = [box for layer, box in shapes if layer == facts["gate"]]
    contacts = [box for layer, box in shapes if layer == facts["contact"]]
    strips = [box for layer, box in shapes if layer == "m1"]
    vias = [box for layer, box in shapes if layer == "via1"]

    def within(inner, outer):
        return outer.x1 <= inner.x1 and inner.x2 <= outer.x2 and outer.y1 <= inner.y1 and inner.y2 <= outer.y2

    def nets_of(row_contacts):
        found = {}
        levels = {}
        for contact in row_contacts:
            strip = min((box for box in strips if within(contact, box)), key=lambda box: box.x2 - box.x1)
            via = [box for box in vias if within(box, strip)]
            if strip.y2 > contact.y2 + 0.2:
                found[contact] = "S"
            elif via:
                levels[contact] = via[0].y1
            else:
                found[contact] = "REF"
        ranks = sorted(set(levels.values()), reverse=True)
        found.update({contact: f"OUT{ranks.index(level) + 1}" for contact, level in levels.items()})
        return found

    rows = []
    for bottom in sorted({gate.y1 for gate in gates}):
        row_gates = sorted((gate for gate in gates if gate.y1 == bottom), key=lambda box: box.x1)
        row_contacts = [box for box in contacts if bottom <= box.y1 <= row_gates[0].y2]
        nets = nets_of(row_contacts)
        row = []
        for gate in row_gates:
            left = max((box for box in row_contacts if box.x2 <= gate.x1), key=lambda box: box.x2)
            right = min((box for box in row_contacts if box.x1 >= gate.x2), key=lambda box: box.x1)
            sides = {nets[left], nets[right]}
            assert len(sides) == 1 or "S" in sides, f"a finger between {sides}"
            row.append(((sides - {"S"}).pop() if len(sides) == 2 else None, gate))
        rows.append(row)
    return rows


@pytest.mark.parametrize("name", FOLDED)
def test_every_row_holds_an_equal_share_with_a_dummy_at_each_end(name):
    flavour, count, fingers = shares(name)
    rows = read_rows(build(name), flavour)
    assert len(rows) == count
    for row in rows:
        labels = [device for device, _ in row]
        assert labels[0] is None and labels[-1] is None
        assert None not in labels[1:-1]
        assert Counter(labels[1:-1]) == {device: number // count for device, number in fingers.items()}


@pytest.mark.parametrize("name", FOLDED)
def test_subcircuit_holds_every_finger_of_every_row(name):
    flavour, count, fingers = shares(name)
    cell = build(name)
    found = devices(cell)
    assert {device: len(group) for device, group in found.items()} == {"DUMMY": 2 * count, **fingers}
    body = "REF" if flavour == "dp" else "VSS"
    for device in fingers:
        assert {nets for nets, _ in found[device]} == {(device, "REF", "S", body)}
    assert cell.ports == ["REF", *sorted(set(fingers) - {"REF"}), "S", "VSS"]
    assert " m=" not in cell.spice


@pytest.mark.parametrize("name", FOLDED)
def test_centroids_coincide_in_every_row_and_overall(name):
    flavour, count, fingers = shares(name)
    cell = build(name)
    rows = read_rows(cell, flavour)
    points = {}
    for number, row in enumerate(rows, start=1):
        for device in fingers:
            boxes = [(box.x1, box.y1, box.x2, box.y2) for label, box in row if label == device]
            points[f"{device} {number}"] = centroid.centroid(boxes)
    for device in fingers:
        points[device] = centroid.centroid([(box.x1, box.y1, box.x2, box.y2) for row in rows
                                            for label, box in row if label == device])
    groups = [list(fingers)] + [[f"{device} {number}" for device in fingers] for number in range(1, count + 1)]
    read = Cell(name, [], None, "", "test", points, groups)
    assert centroid.misses(read) == []
    assert centroid.misses(cell) == []
    assert len(cell.matched) == (1 if count == 1 else count + 1)
    for device in fingers:
        assert cell.centroids[device] == pytest.approx(points[device], abs=1e-9)


def test_finger_moved_in_the_top_row_is_seen(monkeypatch):
    name = "current_mirror_n_w20_l1_f2_r60_o1_y2"

    # gates of the upper row are the only ones painted above y = 0, and its second is an OUT1 finger; one of 120
    # moved by 1 um shifts the whole cell's OUT1 centroid by 8 nm
    class Moved(Layout):
        def paint(self, layer, box):
            if layer == "nfetlvt" and box.y1 > 0:
                self.upper = getattr(self, "upper", 0) + 1
                if self.upper == 2:
                    box = Box(box.x1 + 1, box.y1, box.x2 + 1, box.y2)
            return super().paint(layer, box)

    monkeypatch.setattr(mirror, "Layout", Moved)
    found = centroid.misses(build(name))
    assert len(found) == 2
    assert all("apart" in line for line in found)
    assert any("REF_row2" in line for line in found) and not any("REF_row1" in line for line in found)


@pytest.mark.parametrize("name, counts", [
    ("current_mirror_dp_w10_l4_f2_r1x0p5_o2", {"REF": 2, "OUT1": 2, "OUT2": 1}),
    ("current_mirror_dp_w10_l4_f2_r0p5x1_o2", {"REF": 2, "OUT1": 1, "OUT2": 2}),
    ("current_mirror_n_w4_l2_f2_r2x0p5_o2", {"REF": 2, "OUT1": 4, "OUT2": 1}),
    ("current_mirror_n_w4_l2_f2_r0p5x2_o2", {"REF": 2, "OUT1": 1, "OUT2": 4}),
    ("current_mirror_n_w4_l2_f4_r2x1_o2_y2", {"REF": 4, "OUT1": 8, "OUT2": 4}),
])
def test_each_output_gets_the_fingers_of_its_own_ratio(name, counts):
    found = devices(build(name))
    finger = mirror.sizes_of(name)[1]["w"] / counts["REF"]
    assert {device: len(found[device]) for device in counts} == counts
    for device in counts:
        assert [values["w"] for _, values in found[device]] == pytest.approx([finger] * counts[device])


def test_equal_ratios_keep_the_name_of_one_ratio():
    cell = current_mirror("dp", 10, 4, 2, (1, 1), 2)
    assert cell.name == "current_mirror_dp_w10_l4_f2_r1_o2"
    assert cell.tcl() == build("current_mirror_dp_w10_l4_f2_r1_o2").tcl()


def one_row_digests():
    rows = [line.split() for line in ONE_ROW.read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 3 for row in rows), f"{ONE_ROW} is garbled"
    return {name: (tcl, spice_digest) for name, tcl, spice_digest in rows}


# digests of the Magic script and subcircuit of each one-row name as drawn before rows and ratios were added
@pytest.mark.parametrize("name", sorted(one_row_digests()))
def test_one_row_names_are_drawn_as_before(name):
    cell = build(name)
    assert (hashlib.sha256(cell.tcl().encode()).hexdigest(),
            hashlib.sha256(cell.spice.encode()).hexdigest()) == one_row_digests()[name]


# layouts, built by make and extracted by signoff

@pytest.fixture(scope="module")
def drawn():
    targets = [f"build/primitives/{name}.mag" for name in MIRRORS + FOLDED]
    subprocess.run(["make", "-C", str(ROOT), "-j3", *targets], check=True, capture_output=True, text=True)
    return PRIMITIVES


@pytest.fixture(scope="module")
def extracted(drawn, tmp_path_factory):
    config = tmp_path_factory.mktemp("mirror_extract") / "mirrors.toml"
    cells = ", ".join(f'"{name}"' for name in MIRRORS + FOLDED)
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      'layout = "build/primitives/{cell}.mag"\nschematic = "build/primitives/{cell}.spice"\n')
    subprocess.run([tool("signoff"), "extract", str(config), *MIRRORS, *FOLDED], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return ROOT / "build" / "extracted"


def active_totals(text, where):
    """{net: (area, perimeter)} over transistors whose source and drain differ.

    Magic books the whole of a net's diffusion on a dummy whose source and drain share that net, so shorted
    dummies are left out on both sides; LVS drops them too."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for (drain, _, source, _), _, values in transistors(text, where):
        if drain == source:
            continue
        for net, area, perimeter in ((source, "as", "ps"), (drain, "ad", "pd")):
            totals[net][0] += values[area]
            totals[net][1] += values[perimeter]
    return {net: tuple(value) for net, value in totals.items()}


# Magic books the whole S perimeter of a 1:60 mirror on one dummy and writes it with a unit prefix
# (ps=1.477k folded, 1.3504k in one row)
@pytest.mark.parametrize("name", sorted(set(MIRRORS + FOLDED)))
def test_subcircuit_junctions_match_the_extraction(extracted, name):
    text = (extracted / f"{name}.spice").read_text()
    wanted = active_totals(build(name).spice, name)
    assert set(wanted) == {"REF", "S", *(net for net in wanted if net.startswith("OUT"))}
    assert junction_misses(wanted, active_totals(text, f"extracted {name}")) == []
    assert len(transistors(text)) == len(transistors(build(name).spice))


@pytest.mark.parametrize("name", [name for name in MIRRORS + FOLDED if name.startswith("current_mirror_dp_")])
def test_dtmos_layout_check_passes(drawn, name):
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.dtmos", str(drawn / f"{name}.gds"),
                             str(drawn / f"{name}.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1].endswith(" 0 fail")


# benches

def test_bench_holds_only_the_one_to_two_nfet_mirror():
    deck = mirror_bench(MIRRORS + ["dtmos_pfet_w4_l2_f2", "current_mirror_dp_w4_l2_f2_r2_o1"])
    assert deck.splitlines()[0].startswith(f"mirror {RATIO_CELL} at 20 nA")
    assert re.findall(r"^xdut\d+ .*$", deck, re.MULTILINE) == [f"xdut1 ref1 out1_1 vss vss {RATIO_CELL}"]
    assert "let error1_1 = abs((i(vsense1_1) / 4e-08 - 1) * 100)" in deck
    assert deck.count("ratio_error_pct = ") == 1


def test_mismatch_bench_keeps_the_sign():
    deck = mirror_mc_bench([RATIO_CELL])
    assert deck.splitlines()[0].startswith(f"mirror_mc {RATIO_CELL}")
    assert "let error1_1 = (i(vsense1_1) / 4e-08 - 1) * 100" in deck
    assert "abs(" not in deck


def test_bench_holds_every_output_of_every_one_to_two_mirror():
    deck = mirror_bench(["current_mirror_n_w4_l2_f2_r2_o2", RATIO_CELL])
    assert "xdut1 ref1 out1_1 out1_2 vss vss current_mirror_n_w4_l2_f2_r2_o2" in deck
    assert "xdut2 ref2 out2_1 vss vss" in deck
    assert deck.count("ratio_error_pct = ") == 3


def test_bench_without_a_one_to_two_nfet_mirror_fails():
    with pytest.raises(ValueError, match="no 1:2 current_mirror_n cell"):
        mirror_bench(["current_mirror_n_w5_l1_f1_r4_o1", "current_mirror_dp_w4_l2_f2_r2_o1"])
    with pytest.raises(ValueError, match="no 1:2 current_mirror_n cell"):
        mirror_mc_bench([])


def test_bench_with_a_garbled_mirror_name_fails():
    with pytest.raises(sizes.SizeError):
        mirror_bench([RATIO_CELL, "current_mirror_n_w4_l2_f2"])


def test_one_to_two_bench_leaves_out_folded_and_unequal_mirrors():
    names = [RATIO_CELL, "current_mirror_n_w6_l1_f3_r2_o1_y3", "current_mirror_n_w4_l2_f2_r2x0p5_o2"]
    assert mirror_bench(names) == mirror_bench([RATIO_CELL])
    assert mirror_mc_bench(names) == mirror_mc_bench([RATIO_CELL])


def test_every_catalogue_mirror_has_a_ratio_bench_and_row():
    config = tomllib.loads(CATALOGUE.read_text())
    benches = {bench["name"]: bench["deck"] for bench in config.get("bench", [])}
    rows = {row["figure"]: row for row in config.get("spec", [])}
    catalogued = [name for name in catalogue.names(CATALOGUE) if name.startswith("current_mirror_")]
    decks = ratio_benches(catalogue.names(CATALOGUE))
    assert set(decks) == {mirror.ratio_bench_name(name) for name in catalogued}
    for name in catalogued:
        bench = mirror.ratio_bench_name(name)
        assert benches[bench] == f"benches/primitives/{bench}.sp"
        row = rows[f"{bench}.ratio_error_pct"]
        assert (row["max"], row["cell"], row.get("stretch", False)) == (1, name, False)


@pytest.mark.parametrize("name, feed, divisor", [
    ("current_mirror_n_w4_l2_f2_r2_o1", "iref1 vdd ref1 20n", "4e-08"),
    ("current_mirror_n_w80_l0p5_f8_r1_o1", "iref1 vdd ref1 10n", "1e-08"),
    ("current_mirror_n_w20_l1_f2_r40_o1", "iref1 vdd ref1 20n", "8e-07"),
    ("current_mirror_n_w20_l1_f2_r60_o1_y2", "iref1 vdd ref1 20n", "1.2e-06"),
    ("current_mirror_dp_w10_l8_f2_r1_o1", "iref1 ref1 vss 10n", "1e-08"),
    ("current_mirror_dp_w10_l4_f2_r1_o2", "iref1 ref1 vss 20n", "2e-08"),
])
def test_ratio_bench_feeds_the_design_current(name, feed, divisor):
    deck = ratio_benches([name])[mirror.ratio_bench_name(name)]
    assert deck.splitlines()[0].startswith(f"{mirror.ratio_bench_name(name)} {name} at {feed.split()[-1][:-1]} nA")
    assert feed in deck.splitlines()
    assert f"let error1_1 = abs((i(vsense1_1) / {divisor} - 1) * 100)" in deck


def test_ratio_bench_of_unequal_dtmos_outputs():
    name = "current_mirror_dp_w10_l4_f2_r1x0p5_o2"
    decks = ratio_benches(["dtmos_pfet_w4_l2_f2", name])
    assert list(decks) == ["ratio_dp_w10_l4_f2_r1x0p5_o2"]
    lines = decks["ratio_dp_w10_l4_f2_r1x0p5_o2"].splitlines()
    assert f"xdut1 ref1 out1_1 out1_2 vdd vss {name}" in lines
    assert "vsense1_1 out1_1 hold1_1 0" in lines and "vsense1_2 out1_2 hold1_2 0" in lines
    assert "let error1_1 = abs((i(vsense1_1) / 2e-08 - 1) * 100)" in lines
    assert "let error1_2 = abs((i(vsense1_2) / 1e-08 - 1) * 100)" in lines
    assert sum(line.startswith("echo \"ratio_error_pct = ") for line in lines) == 2


def test_ratio_benches_without_a_mirror_fail():
    with pytest.raises(ValueError, match="holds no current_mirror cell"):
        ratio_benches(["dtmos_pfet_w4_l2_f2", "mim_array_w10_l10_r4_c4"])
    with pytest.raises(ValueError, match="holds no current_mirror cell"):
        ratio_benches([])


@pytest.mark.parametrize("name", [
    "current_mirror_n_w4_l2_f2_r2x_o1",
    "current_mirror_dp_w10_l4_f2_r1x0p5_o3",
    "current_mirror_n_w20_l1_f2_r60_o1_y3",
    "current_mirror_n_w4_l2_f2",
])
def test_ratio_bench_with_a_garbled_mirror_name_fails(name):
    with pytest.raises(sizes.SizeError):
        ratio_benches([RATIO_CELL, name])


# second calculation: the bench's output current against plain kit fingers in a DC sweep

def plain_sweep(name, corner, folder):
    _, values = mirror.sizes_of(name)
    fingers = int(values["f"])
    finger = values["w"] / fingers
    area, perimeter = rules.SOURCE_DRAIN * finger / 2, rules.SOURCE_DRAIN + finger
    lines = [f"plain kit fingers of {name}", *spice.header(corner), "vgate gate 0 0",
             "vref gate dref 0", "vout gate dout 0"]
    for label, drain, count in (("r", "dref", fingers), ("o", "dout", round(values["r"] * fingers))):
        lines += [f"x{label}{index} {drain} gate 0 0 {NFET} w={finger:g} l={values['l']:g} as={area:g} ad={area:g} "
                  f"ps={perimeter:g} pd={perimeter:g}" for index in range(count)]
    lines += [".dc vgate 0.05 0.6 0.0005", ".control", "run",
              f"meas dc iout find i(vout) when i(vref)={mirror.design_current(name):g}",
              'echo "plain_iout = $&iout"', ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder, "plain"))["plain_iout"]


def deck_run(deck, name, outputs, corner, extracted, folder):
    """A bench deck on the extracted cell, with each output's current and error printed under names of its own."""
    title, body = deck.split("\n", 1)
    extra = []
    for number in range(1, outputs + 1):
        extra += [f"let iout{number} = i(vsense1_{number})", f"echo \"bench_iout{number} = $&iout{number}\"",
                  f"echo \"bench_error{number} = $&error1_{number}\""]
    body = body.replace(".endc", "\n".join(extra) + "\n.endc")
    deck = "\n".join([title, *spice.header(corner), f".param vdd={spice.VDD}",
                      f".include {extracted / f'{name}.spice'}", body])
    return spice.figures(spice.run(deck, folder, "bench"))


def bench_run(name, corner, extracted, folder):
    figures = deck_run(mirror_bench([name]), name, 1, corner, extracted, folder)
    return {**figures, "bench_iout": figures["bench_iout1"]}


@pytest.fixture(scope="module")
def currents(extracted, tmp_path_factory):
    corner = spice.BY_NAME["tt_cold"]
    folder = tmp_path_factory.mktemp("mirror_current")
    bench = bench_run(RATIO_CELL, corner, extracted, folder / "bench")
    return bench, plain_sweep(RATIO_CELL, corner, folder / "plain")


def test_bench_output_current_matches_plain_fingers(currents):
    bench, plain = currents
    assert bench["bench_iout"] == pytest.approx(plain, rel=CURRENT_TOLERANCE)
    assert bench["bench_iout"] != pytest.approx(plain / 2, rel=CURRENT_TOLERANCE)


def test_bench_error_is_the_output_current_over_twice_the_reference(currents):
    bench, _ = currents
    expected = abs(bench["bench_iout"] / (mirror.BENCH_RATIO * mirror.REFERENCE_CURRENT) - 1) * 100
    assert bench["ratio_error_pct"] == pytest.approx(expected, abs=1e-6)
    assert bench["ratio_error_pct"] < 1


# the ratio benches of a folded and an unequal mirror on their extracted layouts

@pytest.fixture(scope="module")
def folded_currents(extracted, tmp_path_factory):
    name = "current_mirror_n_w20_l1_f2_r60_o1_y2"
    corner = spice.BY_NAME["tt_cold"]
    folder = tmp_path_factory.mktemp("folded_current")
    deck = ratio_benches([name])[mirror.ratio_bench_name(name)]
    return deck_run(deck, name, 1, corner, extracted, folder / "bench"), plain_sweep(name, corner, folder / "plain")


def test_folded_bench_output_current_matches_plain_fingers(folded_currents):
    bench, plain = folded_currents
    assert bench["bench_iout1"] == pytest.approx(plain, rel=CURRENT_TOLERANCE)
    assert bench["bench_iout1"] != pytest.approx(plain / 2, rel=CURRENT_TOLERANCE)
    assert bench["ratio_error_pct"] == pytest.approx(abs(bench["bench_iout1"] / 1.2e-6 - 1) * 100, abs=PRINTED)
    assert bench["ratio_error_pct"] < 1


def test_unequal_dtmos_outputs_carry_their_own_currents(extracted, tmp_path):
    name = "current_mirror_dp_w10_l4_f2_r1x0p5_o2"
    deck = ratio_benches([name])[mirror.ratio_bench_name(name)]
    bench = deck_run(deck, name, 2, spice.BY_NAME["tt_cold"], extracted, tmp_path)
    for number, expected in ((1, 20e-9), (2, 10e-9)):
        assert bench[f"bench_iout{number}"] == pytest.approx(expected, rel=0.01)
        assert bench[f"bench_error{number}"] == pytest.approx(
            abs(bench[f"bench_iout{number}"] / expected - 1) * 100, abs=PRINTED)
        assert bench[f"bench_error{number}"] < 1
