import importlib.util
import re
import shutil
import subprocess
import sys
from collections import defaultdict

import pytest

from conftest import CATALOGUE, ROOT, draw_cells, extract_cells, replace_once
from northresh_cells import catalogue, sizes
from northresh_cells.analysis import fits, native, spice
from northresh_cells.checks.centroid import misses
from northresh_cells.kit import NFET, PFET, KitError
from northresh_cells.netlist import junction_misses
from northresh_cells.primitives import build
from northresh_cells.primitives.plain import plain_nfet, plain_pfet
from northresh_cells.primitives.plain_pair import NVT, plain_pair
from northresh_cells.xschem import check_ports

PREFIXES = ("plain_nfet_", "plain_pfet_", "plain_pair_")
LISTED = [name for name in catalogue.names(CATALOGUE) if name.startswith(PREFIXES)]
# sizes off the catalogue: least finger and length, odd finger counts, pairs whose A halves are odd and so
# break the diffusion, the native device's longest length
EXTRA = ["plain_nfet_w0p42_l0p15_f1", "plain_pfet_w3_l0p35_f3", "plain_pair_lvt_w0p84_l0p15_f2",
         "plain_pair_nvt_w0p84_l0p5_f2", "plain_pair_nvt_w2p52_l0p9_f6"]
DRAWN = LISTED + EXTRA
PAIRS = [name for name in DRAWN if name.startswith("plain_pair_")]

LAYERS = {NFET: ("ndiff", "nfetlvt"), PFET: ("pdiff", "pfetlvt"), NVT: ("mvndiff", "nnfet")}

# comparison with the nfet_01v8_lvt at VGS = VDS = 0.25 V, tt and 0 C, both 4/0.5 um in two 2 um fingers:
# the native device passes 148.45 uA (native_tt_cold.csv) and the lvt device 0.74704 nA (sweep_tt_cold.csv)
COMPARISON_CORNER = "tt_cold"
COMPARISON_GATE = 0.25
RATIO = 1.987e5
RATIO_TOLERANCE = 0.10
# the catalogue pair's device A (4 um in four 1 um fingers) against the fixture's two 2 um fingers
PAIR_TOLERANCE = 0.10


def devices(text):
    """[(nets d g s b, model, {parameter: value})] of the kit transistors of a subcircuit, native ones included."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            continue
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            assert equals, f"cannot read '{word}' in {line}"
            values[key] = float(value)
        found.append((tuple(words[1:5]), words[5], values))
    assert found, "no kit transistor"
    return found


def totals(text, active=False):
    """{net: (area, perimeter)} of the sources and drains; with active, only devices whose source and drain
    differ, because Magic books a net's whole diffusion on a dummy whose source and drain share it."""
    summed = defaultdict(lambda: [0.0, 0.0])
    for (drain, _, source, _), _, values in devices(text):
        if active and drain == source:
            continue
        for net, area, perimeter in ((source, "as", "ps"), (drain, "ad", "pd")):
            summed[net][0] += values[area]
            summed[net][1] += values[perimeter]
    return {net: tuple(value) for net, value in summed.items()}


def test_catalogue_lists_the_latch_cells():
    wanted = ["plain_nfet_w1_l0p5_f2", "plain_pfet_w1_l0p5_f2", "plain_pair_lvt_w4_l0p5_f4",
              "plain_pair_nvt_w4_l0p5_f4"]
    assert [name for name in wanted if name not in LISTED] == []


# names and sizes

@pytest.mark.parametrize("name", [
    "plain_nfet_w1_l0p5",
    "plain_nfet_w1_l0p5_f2_x1",
    "plain_nfet_w1_lx_f2",
    "plain_pfet_w1_f2_l0p5",
    "plain_pfet_w1.5_l0p5_f2",
    "plain_pair_nvt_w4_l0p5",
    "plain_pair_nvt_w4_l0p5_f4_",
    "plain_pair_lvt_w4p_l0p5_f4",
    "plain_pair_",
])
def test_garbled_or_missing_size_is_refused(name):
    with pytest.raises(sizes.SizeError):
        build(name)


@pytest.mark.parametrize("name, written", [("plain_nfet_w1p0_l0p5_f2", "plain_nfet_w1_l0p5_f2"),
                                           ("plain_pair_nvt_w4_l0p50_f4", "plain_pair_nvt_w4_l0p5_f4")])
def test_name_written_another_way_is_refused(name, written):
    with pytest.raises(sizes.SizeError, match=f"is written '{written}'"):
        build(name)


@pytest.mark.parametrize("name, flavour", [("plain_pair_hvt_w4_l0p5_f4", "hvt"), ("plain_pair_dp_w4_l0p5_f4", "dp")])
def test_unknown_pair_flavour_is_refused(name, flavour):
    with pytest.raises(sizes.SizeError, match=f"flavour '{flavour}'"):
        build(name)


@pytest.mark.parametrize("length", [0.45, 0.495, 0.905, 0.95, 1.0])
def test_native_length_outside_the_models_is_refused(length):
    with pytest.raises(sizes.SizeError, match=f"L = {length:g} um is outside 0.5 to 0.9 um"):
        plain_pair("nvt", 4, length, 4)


@pytest.mark.parametrize("length", [0.5, 0.9])
def test_native_lengths_at_the_ends_of_the_models_are_drawn(length):
    assert plain_pair("nvt", 4, length, 4).name == sizes.name("plain_pair_nvt", w=4, l=length, f=4)


@pytest.mark.parametrize("generator, words", [
    (lambda: plain_pair("nvt", 0.83, 0.5, 2), f"{NVT} finger W = 0.415 um"),
    (lambda: plain_pair("lvt", 0.83, 0.5, 2), f"{NFET} finger W = 0.415 um"),
    (lambda: plain_nfet(0.83, 0.5, 2), f"{NFET} finger W = 0.415 um"),
    (lambda: plain_pfet(0.415, 0.5, 1), f"{PFET} finger W = 0.415 um"),
    (lambda: plain_pair("lvt", 4, 0.145, 4), f"{NFET} L = 0.145 um"),
    (lambda: plain_pfet(1, 0.345, 1), f"{PFET} L = 0.345 um"),
    (lambda: plain_pair("nvt", 4.002, 0.5, 2), "off the 0.005 um grid"),
])
def test_size_just_past_a_limit_is_refused(generator, words):
    with pytest.raises(sizes.SizeError, match=re.escape(words)):
        generator()


@pytest.mark.parametrize("flavour", ["lvt", "nvt"])
def test_least_finger_is_drawn(flavour):
    assert " w=0.42 " in plain_pair(flavour, 0.84, 0.5, 2).spice


@pytest.mark.parametrize("fingers, words", [(3, "f = 3 cannot be split"), (0, "f = 0 must be a whole number"),
                                            (2.5, "f = 2.5 must be a whole number")])
def test_pair_finger_count_without_two_halves_of_a_is_refused(fingers, words):
    with pytest.raises(sizes.SizeError, match=words):
        plain_pair("nvt", 6, 0.5, fingers)


def test_unknown_kit_is_refused():
    for name in LISTED:
        with pytest.raises(KitError, match="nokit"):
            build(name, kit="nokit")


# subcircuits

@pytest.mark.parametrize("name, ports, model, nets", [
    ("plain_nfet_w1_l0p5_f2", ["D", "G", "S", "VSS"], NFET, ("D", "G", "S", "VSS")),
    ("plain_pfet_w1_l0p5_f2", ["D", "G", "S", "VDD", "VSS"], PFET, ("D", "G", "S", "VDD")),
    ("plain_nfet_w0p42_l0p15_f1", ["D", "G", "S", "VSS"], NFET, ("D", "G", "S", "VSS")),
    ("plain_pfet_w3_l0p35_f3", ["D", "G", "S", "VDD", "VSS"], PFET, ("D", "G", "S", "VDD")),
])
def test_device_ports_and_fingers(name, ports, model, nets):
    values = sizes.parse(name, name.split("_w")[0], ["w", "l", "f"])
    cell = build(name)
    assert cell.ports == ports and check_ports(cell) == ports
    assert {label.text for label in cell.layout.labels} == set(ports)
    found = devices(cell.spice)
    assert len(found) == values["f"]
    for found_nets, found_model, parameters in found:
        assert (found_nets, found_model) == (nets, model)
        assert set(parameters) == {"w", "l", "as", "ad", "ps", "pd"}
        assert parameters["w"] * values["f"] == pytest.approx(values["w"])
        assert parameters["l"] == values["l"]
    assert " m=" not in cell.spice


@pytest.mark.parametrize("name", PAIRS)
def test_pair_ports_and_fingers(name):
    flavour = name.split("_")[2]
    fingers = int(sizes.parse(name, f"plain_pair_{flavour}", ["w", "l", "f"])["f"])
    cell = build(name)
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "VSS"] and check_ports(cell) == cell.ports
    assert {label.text: label.layer for label in cell.layout.labels} == {
        "DA": "metal2", "DB": "metal2", "GA": "metal1", "GB": "metal1", "S": "metal1", "VSS": "metal1"}
    found = devices(cell.spice)
    nets = [" ".join(found_nets) for found_nets, _, _ in found]
    assert nets.count("DA GA S VSS") == fingers
    assert nets.count("DB GB S VSS") == fingers
    assert nets.count("S S S VSS") == 2
    assert len(nets) == 2 * fingers + 2
    assert {model for _, model, _ in found} == {NVT if flavour == "nvt" else NFET}
    assert " m=" not in cell.spice


# junctions against the drawn diffusion

@pytest.mark.parametrize("name", DRAWN)
def test_junctions_add_up_to_the_drawn_diffusion(name):
    cell = build(name)
    found = devices(cell.spice)
    diffusion, gate_layer = LAYERS[found[0][1]]
    islands = [box for layer, box in cell.layout.shapes if layer == diffusion]
    gates = [box for layer, box in cell.layout.shapes if layer == gate_layer]
    assert len(gates) == len(found)

    # every island cut at its gates into source and drain regions
    area = perimeter = 0.0
    for island in islands:
        inside = sorted(gate.x1 for gate in gates if island.x1 < gate.x1 < island.x2)
        edges = [island.x1] + [x for x1 in inside for x in (x1, x1 + found[0][2]["l"])] + [island.x2]
        height = island.y2 - island.y1
        assert height == pytest.approx(found[0][2]["w"])
        for left, right in zip(edges[::2], edges[1::2]):
            area += (right - left) * height
            perimeter += 2 * (right - left + height)
    assert sum(values["as"] + values["ad"] for _, _, values in found) == pytest.approx(area)
    assert sum(values["ps"] + values["pd"] for _, _, values in found) == pytest.approx(perimeter)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cells(tmp_path_factory.mktemp("latch_devices"), DRAWN)


@pytest.fixture(scope="module")
def extracted(drawn):
    return extract_cells(drawn, DRAWN)


@pytest.mark.parametrize("name", DRAWN)
def test_junctions_match_the_extraction(extracted, name):
    text = (extracted / f"{name}.spice").read_text()
    wanted = totals(build(name).spice, active=True)
    assert set(wanted) == ({"D", "S"} if not name.startswith("plain_pair_") else {"DA", "DB", "S"})
    assert junction_misses(wanted, totals(text, active=True)) == []
    assert sorted(model for _, model, _ in devices(text)) == sorted(model for _, model, _ in devices(build(name).spice))


@pytest.mark.parametrize("name", DRAWN)
def test_ring_check_passes(drawn, name):
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.dtmos", str(drawn / f"{name}.gds"),
                             str(drawn / f"{name}.spice"), "--rings"], cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    rings = 2 if name.startswith("plain_pfet_") else 1
    assert f"ring check {name}: {rings} closed tap ring{'s' if rings > 1 else ''}, {rings} pass, 0 fail" in output


def test_native_pair_is_drawn_in_thick_oxide_layers():
    shapes = build("plain_pair_nvt_w4_l0p5_f4").layout.shapes
    layers = {layer for layer, _ in shapes}
    assert {"mvndiff", "mvndc", "nnfet", "mvpsd", "mvpsc"} <= layers
    assert not layers & {"ndiff", "ndc", "nfetlvt", "psd", "psc"}


# centroids

@pytest.mark.parametrize("name", PAIRS)
def test_pair_centroids_coincide(name):
    cell = build(name)
    assert cell.matched == [["A", "B"]]
    assert misses(cell) == []


def plant(tmp_path_factory, move):
    """plain_pair.py with the first finger of A moved right by move um, loaded beside the package's modules."""
    folder = tmp_path_factory.mktemp("planted_plain_pair")
    path = folder / "plain_pair.py"
    shutil.copy(ROOT / "northresh_cells" / "primitives" / "plain_pair.py", path)
    replace_once(path, "gates.append(Box(snap(x), 0, snap(x + l), finger))",
                 "gates.append(Box(snap(x), 0, snap(x + l), finger) if index != 1 else "
                 f"Box(snap(x + {move}), 0, snap(x + l + {move}), finger))")
    name = f"northresh_cells.primitives.planted_plain_pair_{str(move).replace('.', 'p')}"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return name, module


@pytest.fixture(scope="module")
def planted_pair(tmp_path_factory):
    name, module = plant(tmp_path_factory, 0.05)
    yield module
    del sys.modules[name]


@pytest.fixture(scope="module")
def planted_pair_far(tmp_path_factory):
    name, module = plant(tmp_path_factory, 0.1)
    yield module
    del sys.modules[name]


def fingers(name):
    return sizes.parse(name, "plain_pair_" + name.split("_")[2], ["w", "l", "f"])["f"]


def moved(module, name):
    flavour, values = name.split("_")[2], sizes.parse(name, "plain_pair_" + name.split("_")[2], ["w", "l", "f"])
    return misses(module.plain_pair(flavour, values["w"], values["l"], values["f"]))


# a 0.05 um move of one finger in 16 shifts A's centroid by 3.1 nm, under the check's 5 nm, so the case that was
# written for pairs of four and eight fingers misses the lvt latch's pair; it stays as a listed miss
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="50 nm over 16 fingers is 3.1 nm, under 5 nm"))
    if fingers(name) >= 10 else name for name in PAIRS if name in LISTED])
def test_moved_finger_is_a_miss(planted_pair, name):
    found = moved(planted_pair, name)
    assert len(found) == 1 and "nm apart" in found[0]


@pytest.mark.parametrize("name", [name for name in PAIRS if name in LISTED])
def test_finger_moved_twice_as_far_is_a_miss(planted_pair_far, name):
    found = moved(planted_pair_far, name)
    assert len(found) == 1 and "nm apart" in found[0]


# native device characterisation

@pytest.mark.parametrize("corner", [corner.name for corner in spice.CORNERS])
def test_committed_fixture_covers_the_sweep(corner):
    currents = native.read_fixture(native.fixture(fits.DEFAULT_FOLDER, corner))
    assert len(currents) == native.POINTS == 76
    assert min(currents) == -0.25 and max(currents) == 0.5
    gates = sorted(currents)
    assert all(currents[low] < currents[high] for low, high in zip(gates, gates[1:]))


def test_fixture_written_again_equals_the_committed_one(tmp_path):
    corner = spice.BY_NAME["tt_cold"]
    native.characterise(tmp_path / "fixtures", tmp_path / "runs", [corner])
    written = native.fixture(tmp_path / "fixtures", corner.name).read_text()
    assert written == native.fixture(fits.DEFAULT_FOLDER, corner.name).read_text()


def ratio_misses(nvt, lvt):
    ratio = nvt / lvt
    if abs(ratio / RATIO - 1) > RATIO_TOLERANCE:
        return [f"nvt over lvt at VGS {COMPARISON_GATE:g} V is {ratio:.4g}, written down as {RATIO:.4g}"]
    return []


@pytest.fixture(scope="module")
def comparison():
    nvt = native.read_fixture(native.fixture(fits.DEFAULT_FOLDER, COMPARISON_CORNER))[COMPARISON_GATE]
    lvt = fits.read_fixture(fits.fixture(fits.DEFAULT_FOLDER, COMPARISON_CORNER))[("n", 2.0, 0.5)].gate[COMPARISON_GATE]
    return nvt, lvt


def test_native_current_over_the_lvt_device_is_as_written(comparison):
    assert comparison[0] == pytest.approx(148.45e-6, rel=1e-4)
    assert comparison[1] == pytest.approx(0.74704e-9, rel=1e-4)
    assert ratio_misses(*comparison) == []


@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_in_either_current_is_a_miss(comparison, factor):
    nvt, lvt = comparison
    assert ratio_misses(nvt * factor, lvt) != []
    assert ratio_misses(nvt, lvt * factor) != []


@pytest.mark.parametrize("scale", [1 + RATIO_TOLERANCE + 0.001, 1 - RATIO_TOLERANCE - 0.001])
def test_ratio_just_past_the_tolerance_is_a_miss(scale):
    assert ratio_misses(RATIO * scale, 1.0) != []
    assert ratio_misses(RATIO * (1 + (scale - 1) * 0.99), 1.0) == []


def test_catalogue_pair_conducts_the_fixture_current(tmp_path):
    """Device A of the native pair from its subcircuit, at the fixture's bias, as a second simulation."""
    name = "plain_pair_nvt_w4_l0p5_f4"
    deck = "\n".join([f"{name} at VGS = VDS = {COMPARISON_GATE:g} V", *spice.header(spice.BY_NAME[COMPARISON_CORNER]),
                      build(name).spice.strip(), f"vvss vss 0 {-spice.VDD / 2:g}",
                      f"vgate gate vss {COMPARISON_GATE:g}", f"vdrain drain vss {native.DRAIN:g}",
                      "vama drain da 0", "vamb drain db 0", f"xpair da db gate gate vss vss {name}",
                      ".control", "op", "let ida = i(vama)", "let idb = i(vamb)", 'echo "ida = $&ida"',
                      'echo "idb = $&idb"', ".endc", ".end"]) + "\n"
    values = spice.figures(spice.run(deck, tmp_path, "pair"))
    expected = native.read_fixture(native.fixture(fits.DEFAULT_FOLDER, COMPARISON_CORNER))[COMPARISON_GATE]
    assert values["ida"] == pytest.approx(values["idb"], rel=1e-6)
    assert values["ida"] == pytest.approx(expected, rel=PAIR_TOLERANCE)


# the fixture reader

@pytest.fixture
def copied(tmp_path):
    path = tmp_path / "native_tt_cold.csv"
    shutil.copy(native.fixture(fits.DEFAULT_FOLDER, "tt_cold"), path)
    return path


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(native.NativeError, match="missing"):
        native.read_fixture(tmp_path / "native_tt_cold.csv")


@pytest.mark.parametrize("old, new, words", [
    (native.HEADER, "# written by another script", "expected the header"),
    ("model,w,l,fingers,vgs,vds,id", "model,w,l,vgs,vds,id", "expected the columns"),
    (",0.25,0.25,0.00014845", ",0.25,0.25,0.000148x45", "cannot read"),
    (",0.25,0.25,0.00014845", ",0.25,0.25,nan", "cannot read"),
    (",0.25,0.25,0.00014845", ",0.25,0.5,0.00014845", "at VDS 0.25 V"),
    (",0.25,0.25,0.00014845", ",0.25,0.25,0", "is not positive"),
    (",0.25,0.25,0.00014845", ",0.24,0.25,0.00014845", "second point at VGS 0.24 V"),
    (",0.25,0.25,0.00014845", ",0.255,0.25,0.00014845", "off the sweep"),
    ("sky130_fd_pr__nfet_03v3_nvt,4,0.5,2,0.25,", "sky130_fd_pr__nfet_01v8_lvt,4,0.5,2,0.25,", "found"),
    ("sky130_fd_pr__nfet_03v3_nvt,4,0.5,2,0.25,", "sky130_fd_pr__nfet_03v3_nvt,2,0.5,2,0.25,", "found"),
])
def test_garbled_fixture_fails(copied, old, new, words):
    replace_once(copied, old, new)
    with pytest.raises(native.NativeError, match=words):
        native.read_fixture(copied)


def test_fixture_with_a_point_missing_fails(copied):
    replace_once(copied, "sky130_fd_pr__nfet_03v3_nvt,4,0.5,2,0.25,0.25,0.00014845\n", "")
    with pytest.raises(native.NativeError, match=r"missing \[0.25\]"):
        native.read_fixture(copied)
