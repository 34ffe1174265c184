import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import CATALOGUE, ROOT, draw_cells, extract_cells, tool
from northresh_cells import catalogue, sizes
from northresh_cells.analysis import spice
from northresh_cells.checks.centroid import misses
from northresh_cells.kit import KitError
from northresh_cells.netlist import junction_misses, junction_totals
from northresh_cells.primitives import build
from northresh_cells.primitives.pair import OFFSET_CELL, diff_pair, pair_mc
from northresh_cells.sizes import SizeError

CASES = ROOT / "tests" / "cases" / "pair"
NAMED = ["diff_pair_dp_w8_l1_f4", "diff_pair_dp_w80_l0p5_f16"]
PAIRS = list(dict.fromkeys(NAMED + [name for name in catalogue.names(CATALOGUE) if name.startswith("diff_pair_")]))

DUMMY_JUNCTIONS = ("Magic gives one dummy on a gate net the whole net's dummy diffusion as its source and every dummy "
                   "its own drain region again, so the extracted total is 1.5 times the drawn diffusion. The "
                   "dummies carry no current, because all four terminals share the net.")


def fingers_of(name):
    return int(sizes.parse(name, "diff_pair_dp", ["w", "l", "f"])["f"])


def test_catalogue_lists_the_pairs():
    listed = catalogue.names(CATALOGUE)
    assert [name for name in NAMED if name not in listed] == []


# sizes at and past the limits

def test_least_finger_builds():
    cell = diff_pair("dp", 0.84, 0.35, 2)
    assert cell.name == "diff_pair_dp_w0p84_l0p35_f2"
    assert " w=0.42 l=0.35 " in cell.spice


def test_finger_just_under_the_least_width_is_refused():
    with pytest.raises(SizeError, match="W = 0.415 um"):
        diff_pair("dp", 0.83, 0.35, 2)


def test_length_just_under_the_least_is_refused():
    with pytest.raises(SizeError, match="L = 0.345 um"):
        diff_pair("dp", 0.84, 0.345, 2)


@pytest.mark.parametrize("fingers", [1, 3, 13])
def test_odd_finger_count_is_refused(fingers):
    with pytest.raises(SizeError, match=f"f = {fingers} cannot be split"):
        diff_pair("dp", fingers, 1, fingers)


@pytest.mark.parametrize("fingers", [0, -2, 2.5])
def test_finger_count_that_is_no_whole_number_of_at_least_one_is_refused(fingers):
    with pytest.raises(SizeError, match=f"f = {fingers:g} must be a whole number"):
        diff_pair("dp", 4, 1, fingers)


@pytest.mark.parametrize("name, words", [
    ("diff_pair_dp_w8_l1", "needs the sizes w, l, f"),
    ("diff_pair_dp_w8_l1_f4_x2", "needs the sizes w, l, f"),
    ("diff_pair_dp_w8_lx_f4", "garbled size l"),
    ("diff_pair_dp_w8_f4_l1", "expected size 'l'"),
    ("diff_pair_dp", "is not a diff_pair_dp cell"),
])
def test_garbled_name_is_refused(name, words):
    with pytest.raises(SizeError, match=words):
        build(name)


@pytest.mark.parametrize("name, flavour", [("diff_pair_xp_w8_l1_f4", "xp"), ("diff_pair_n_w8_l1_f4", "n")])
def test_unknown_flavour_is_refused(name, flavour):
    with pytest.raises(SizeError, match=f"flavour '{flavour}'"):
        build(name)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        diff_pair("dp", 8, 1, 4, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        build("diff_pair_dp_w8_l1_f4", kit="nokit")


def test_name_carries_the_sizes():
    assert build("diff_pair_dp_w60_l0p35_f12").name == "diff_pair_dp_w60_l0p35_f12"


# subcircuit

@pytest.mark.parametrize("name", PAIRS)
def test_subcircuit_lists_every_finger_and_dummy(name):
    cell = build(name)
    fingers = fingers_of(name)
    lines = cell.spice.splitlines()
    assert lines[1] == f".subckt {name} DA DB GA GB S VSS"
    devices = [line.split() for line in lines if line.startswith("XM")]
    nets = [" ".join(words[1:5]) for words in devices]
    assert nets.count("DA GA S GA") == fingers
    assert nets.count("DB GB S GB") == fingers
    assert nets.count("GA GA GA GA") == 4
    assert nets.count("GB GB GB GB") == 2
    assert len(nets) == 2 * fingers + 6
    for words in devices:
        keys = [word.split("=")[0] for word in words[6:]]
        assert keys == ["w", "l", "as", "ad", "ps", "pd"]
        for word in words[6:]:
            float(word.split("=")[1])


# centroids

@pytest.mark.parametrize("name", PAIRS)
def test_centroids_coincide(name):
    cell = build(name)
    assert cell.matched == [["A", "B"]]
    assert set(cell.centroids) == {"A", "B"}
    assert misses(cell) == []


@pytest.fixture(scope="module")
def planted_pair(tmp_path_factory):
    """pair.py with one finger of B moved, loaded beside the package's own modules."""
    folder = tmp_path_factory.mktemp("planted_pair")
    shutil.copy(ROOT / "northresh_cells" / "primitives" / "pair.py", folder)
    with open(CASES / "finger_moved.patch") as patch:
        applied = subprocess.run([tool("patch"), "-p1", "-s"], cwd=folder, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    name = "northresh_cells.primitives.planted_pair"
    spec = importlib.util.spec_from_file_location(name, folder / "pair.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    try:
        spec.loader.exec_module(module)
        yield module
    finally:
        del sys.modules[name]


@pytest.mark.parametrize("name", PAIRS)
def test_moved_finger_is_a_miss(planted_pair, name):
    values = sizes.parse(name, "diff_pair_dp", ["w", "l", "f"])
    planted = planted_pair.diff_pair("dp", values["w"], values["l"], values["f"])
    clean = build(name)
    shift = planted.centroids["B"][0] - clean.centroids["B"][0]
    assert shift == pytest.approx(0.1 / fingers_of(name), abs=1e-9)
    assert planted.centroids["A"] == pytest.approx(clean.centroids["A"], abs=1e-9)
    found = misses(planted)
    assert len(found) == 1 and "nm apart" in found[0]


# layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cells(tmp_path_factory.mktemp("pairs"), PAIRS)


@pytest.fixture(scope="module")
def extracted(drawn):
    return extract_cells(drawn, PAIRS)


def _junction_params():
    for name in PAIRS:
        for net in ("DA", "DB", "S", "GA", "GB"):
            marks = [pytest.mark.xfail(reason=DUMMY_JUNCTIONS, strict=True)] if net.startswith("G") else []
            yield pytest.param(name, net, id=f"{name}-{net}", marks=marks)


@pytest.mark.parametrize("name, net", list(_junction_params()))
def test_junctions_match_the_extraction(extracted, name, net):
    wanted = junction_totals(build(name).spice, name)
    found = junction_totals((extracted / f"{name}.spice").read_text(), f"extracted {name}")
    assert set(found) == set(wanted)
    assert junction_misses({net: wanted[net]}, {net: found[net]}) == []


@pytest.mark.parametrize("name", PAIRS)
def test_dtmos_check_passes(drawn, name):
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.dtmos", str(drawn / f"{name}.gds"),
                             str(drawn / f"{name}.spice")], cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert output.strip().splitlines()[-1].endswith(f"{2 * fingers_of(name) + 6} pass, 0 fail"), output


# offset bench

def test_bench_refuses_a_catalogue_without_its_pair():
    with pytest.raises(ValueError, match=OFFSET_CELL):
        pair_mc(["dtmos_pfet_w4_l2_f2", "diff_pair_dp_w8_l1_f4"])


def test_bench_patches_say_they_are_deliberate():
    for patch in CASES.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch


def offset(folder, patch=None):
    """vos_mv of the bench at tt_cold without mismatch, on the schematic subcircuit."""
    folder.mkdir()
    deck = folder / "pair_mc.sp"
    deck.write_text(pair_mc(PAIRS))
    if patch is not None:
        with open(CASES / patch) as text:
            applied = subprocess.run([tool("patch"), "-p1", "-s"], cwd=folder, stdin=text, capture_output=True,
                                     text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    lines = deck.read_text().splitlines()
    header = spice.header(spice.BY_NAME["tt_cold"])
    text = "\n".join([lines[0], *header, ".param vdd=0.5", build(OFFSET_CELL).spice.rstrip(), *lines[1:]]) + "\n"
    values = spice.figures(spice.run(text, folder, name="offset"))
    assert "vos_mv" in values
    return values["vos_mv"]


def test_offset_without_mismatch_is_zero(tmp_path):
    assert abs(offset(tmp_path / "clean")) < 0.1


@pytest.mark.parametrize("patch, expected", [("gate_a_plus_5mv.patch", 5.0), ("gate_b_plus_5mv.patch", -5.0)])
def test_gate_offset_reads_back(tmp_path, patch, expected):
    assert offset(tmp_path / "planted", patch) == pytest.approx(expected, abs=0.5)
