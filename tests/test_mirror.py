import re
import subprocess
import sys
from collections import defaultdict

import pytest

from conftest import CATALOGUE, ROOT, tool
from northresh_cells import catalogue, sizes
from northresh_cells.analysis import spice
from northresh_cells.checks import centroid
from northresh_cells.kit import NFET, KitError
from northresh_cells.layout import Box, Layout
from northresh_cells.netlist import junction_misses, transistors
from northresh_cells.primitives import build, mirror, rules
from northresh_cells.primitives.mirror import current_mirror, mirror_bench, mirror_mc_bench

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
MIRRORS = sorted(set(DRAWN) | {name for name in catalogue.names(CATALOGUE) if name.startswith("current_mirror_")})
RATIO_CELL = "current_mirror_n_w4_l2_f2_r2_o1"

# output current of the bench against plain kit fingers; a factor of 2 must fail
CURRENT_TOLERANCE = 0.05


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


# layouts, built by make and extracted by signoff

@pytest.fixture(scope="module")
def drawn():
    targets = [f"build/primitives/{name}.mag" for name in MIRRORS]
    subprocess.run(["make", "-C", str(ROOT), "-j3", *targets], check=True, capture_output=True, text=True)
    return PRIMITIVES


@pytest.fixture(scope="module")
def extracted(drawn, tmp_path_factory):
    config = tmp_path_factory.mktemp("mirror_extract") / "mirrors.toml"
    cells = ", ".join(f'"{name}"' for name in MIRRORS)
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      'layout = "build/primitives/{cell}.mag"\nschematic = "build/primitives/{cell}.spice"\n')
    subprocess.run([tool("signoff"), "extract", str(config), *MIRRORS], cwd=ROOT, check=True, capture_output=True,
                   text=True)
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


@pytest.mark.parametrize("name", MIRRORS)
def test_subcircuit_junctions_match_the_extraction(extracted, name):
    text = (extracted / f"{name}.spice").read_text()
    wanted = active_totals(build(name).spice, name)
    assert set(wanted) == {"REF", "S", *(net for net in wanted if net.startswith("OUT"))}
    assert junction_misses(wanted, active_totals(text, f"extracted {name}")) == []
    assert len(transistors(text)) == len(transistors(build(name).spice))


@pytest.mark.parametrize("name", [name for name in MIRRORS if name.startswith("current_mirror_dp_")])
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


# second calculation: the bench's output current against plain kit fingers in a DC sweep

def plain_sweep(name, corner, folder):
    values = sizes.parse(name, "current_mirror_n", mirror.KEYS)
    fingers = int(values["f"])
    finger = values["w"] / fingers
    area, perimeter = rules.SOURCE_DRAIN * finger / 2, rules.SOURCE_DRAIN + finger
    lines = [f"plain kit fingers of {name}", *spice.header(corner), "vgate gate 0 0",
             "vref gate dref 0", "vout gate dout 0"]
    for label, drain, count in (("r", "dref", fingers), ("o", "dout", round(values["r"] * fingers))):
        lines += [f"x{label}{index} {drain} gate 0 0 {NFET} w={finger:g} l={values['l']:g} as={area:g} ad={area:g} "
                  f"ps={perimeter:g} pd={perimeter:g}" for index in range(count)]
    lines += [".dc vgate 0.05 0.6 0.0005", ".control", "run",
              f"meas dc iout find i(vout) when i(vref)={mirror.REFERENCE_CURRENT:g}",
              'echo "plain_iout = $&iout"', ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder, "plain"))["plain_iout"]


def bench_run(name, corner, extracted, folder):
    title, body = mirror_bench([name]).split("\n", 1)
    body = body.replace(".endc", "let iout = i(vsense1_1)\necho \"bench_iout = $&iout\"\n.endc")
    deck = "\n".join([title, *spice.header(corner), f".param vdd={spice.VDD}",
                      f".include {extracted / f'{name}.spice'}", body])
    return spice.figures(spice.run(deck, folder, "bench"))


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
