import re
import subprocess

import pytest

from conftest import ROOT, tool
from northresh_cells import sizes
from northresh_cells.analysis import spice
from northresh_cells.kit import KitError, pdk_root
from northresh_cells.primitives import build
from northresh_cells.primitives.mim import GREATEST_UNIT, LEAST_UNIT, MODEL, mim_array, mim_bench

CASES = ROOT / "tests" / "cases" / "mim"
PDK = pdk_root() / "sky130A" / "libs.tech"
CELLS = ["mim_array_w10_l10_r4_c4", "mim_array_w9p4_l9p4_r2_c3"]
TT = spice.BY_NAME["tt_cold"]
PARAMETER = re.compile(r"^\.param (sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*"
                       r"\{\s*([-0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.eE]+)\s*\}", re.MULTILINE)


def kit_mim(process="tt"):
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) as the combined library's section for process sets them."""
    library = PDK / "combined" / "sky130.lib.spice"
    section = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", library.read_text(), re.MULTILINE | re.DOTALL)
    if section is None:
        pytest.fail(f"no .lib {process} section in {library}")
    factor = re.search(r"^\.param corner_factor\s*=\s*(\S+)", section.group(1), re.MULTILINE)
    if factor is None:
        pytest.fail(f"section {process} of {library} sets no corner_factor")
    values = {}
    for include in re.findall(r"^\.include (\S+)", section.group(1), re.MULTILINE):
        text = (library.parent / include).read_text()
        for name, base, step in PARAMETER.findall(text):
            values[name] = float(base) + float(factor.group(1)) * float(step)
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        pytest.fail(f"section {process} of {library} gives {values}, not both MIM parameters")

    # the area and perimeter terms of the tests hold only while the model grows each side by dw
    model = re.sub(r"\s+", "", (library.parent / "continuous" / "models_capacitors.spice").read_text())
    for term in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if term not in model:
            pytest.fail(f"the kit's {MODEL} model no longer reads {term}")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def unit_pf(w, l, process="tt"):
    area, growth = kit_mim(process)
    return 1e12 * area * (w + growth) * (l + growth)


def loaded(bench, subcircuits, corner=TT):
    """A bench deck with the kit loaded by .lib and the given subcircuits standing in for the cells."""
    title, _, body = bench.partition("\n")
    return "\n".join([title, *spice.header(corner), f".param vdd={spice.VDD:g}", subcircuits, body])


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} = ")]


# refusals

@pytest.mark.parametrize("rows, cols, w, l, value", [
    (4, 4, 1.995, 10, "w = 1.995 um"),
    (4, 4, 10, 1.995, "l = 1.995 um"),
    (4, 4, 30.005, 10, "w = 30.005 um"),
    (4, 4, 10, 30.005, "l = 30.005 um"),
    (0, 4, 10, 10, "rows r = 0"),
    (4, 0, 10, 10, "columns c = 0"),
    (1.5, 4, 10, 10, "rows r = 1.5"),
    (4, 4, 10.002, 10, "w = 10.002 um is off the 0.005 um grid"),
])
def test_size_past_a_limit_is_refused(rows, cols, w, l, value):
    with pytest.raises(sizes.SizeError, match=re.escape(value)):
        mim_array(rows, cols, w, l)


@pytest.mark.parametrize("rows, cols, w, l, name", [
    (1, 1, 2, 2, "mim_array_w2_l2_r1_c1"),
    (1, 3, 30, 30, "mim_array_w30_l30_r1_c3"),
    (2, 1, 2, 30, "mim_array_w2_l30_r2_c1"),
])
def test_size_at_a_limit_is_drawn(rows, cols, w, l, name):
    assert mim_array(rows, cols, w, l).name == name


def test_unit_limits_are_the_kits():
    text = (PDK / "magic" / "sky130A.tcl").read_text()
    defaults = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{(.*?)\}", text,
                         re.DOTALL)
    assert defaults, "the kit's Magic library defines no cap_mim_m3_1 defaults"
    words = defaults.group(1).replace("\\", " ").split()
    kit = dict(zip(words[::2], words[1::2]))
    assert float(kit["wmin"]) == float(kit["lmin"]) == LEAST_UNIT
    assert float(kit["wmax"]) == float(kit["lmax"]) == GREATEST_UNIT


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        mim_array(4, 4, 10, 10, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        build("mim_array_w10_l10_r4_c4", kit="nokit")


@pytest.mark.parametrize("name, value", [
    ("mim_array_w1o_l10_r4_c4", "1o"),
    ("mim_array_w10_l10_r4_c4.5", "4.5"),
    ("mim_array_w10_l10_c4_r4", "c4"),
    ("mim_array_w10_l10_r4", "needs the sizes w, l, r, c"),
    ("mim_array_w10_l10_r4_c4_f1", "needs the sizes w, l, r, c"),
    ("mim_array_w10_l10_r_c4", "garbled size r"),
])
def test_garbled_name_is_refused_by_value(name, value):
    with pytest.raises(sizes.SizeError) as error:
        build(name)
    assert value in str(error.value)


def test_name_round_trips():
    for name in CELLS:
        assert build(name).name == name


# views

def test_subcircuit_lists_every_unit_top_plate_first():
    cell = build("mim_array_w9p4_l9p4_r2_c3")
    lines = cell.spice.splitlines()
    assert lines[1] == ".subckt mim_array_w9p4_l9p4_r2_c3 TOP BOT"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 4 * 5
    assert all(line.startswith("XC") and line.endswith(f" {MODEL} w=9.4 l=9.4") for line in devices)
    assert sum(line.split()[1:3] == ["TOP", "BOT"] for line in devices) == 6
    assert sum(line.split()[1:3] == ["BOT", "BOT"] for line in devices) == 14
    assert "m=" not in cell.spice
    assert cell.ports == ["TOP", "BOT"]


def test_ports_are_labelled_on_their_plates_metal():
    cell = build("mim_array_w10_l10_r4_c4")
    assert [(label.text, label.layer) for label in cell.layout.labels] == [("TOP", "metal4"), ("BOT", "metal3")]


def test_centroid_is_the_middle_of_the_active_units():
    cell = build("mim_array_w10_l10_r3_c2")
    # unit pitch 11.2 um, active columns 1 and 2, rows 1 to 3
    assert cell.centroids["C"] == pytest.approx(((11.2 + 2 * 11.2 + 10) / 2, (11.2 + 3 * 11.2 + 10) / 2))
    assert cell.matched == []


def test_bench_needs_a_mim_cell():
    with pytest.raises(ValueError, match="no mim_array cell"):
        mim_bench(["dtmos_pfet_w4_l2_f2"])
    with pytest.raises(sizes.SizeError, match="needs the sizes"):
        mim_bench(["mim_array_w10_l10_r4"])


# bench runs

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    subcircuits = "".join(build(name).spice for name in CELLS)
    return spice.run(loaded(mim_bench(CELLS), subcircuits), tmp_path_factory.mktemp("mim_schematic"))


def test_bench_capacitance_agrees_with_area_and_perimeter(schematic_run):
    area, growth = kit_mim()
    # the model grows each side by dw, which is dw / 2 of area capacitance on every um of perimeter
    edge = area * growth / 2
    measured = printed(schematic_run, "cap_pf")
    assert len(measured) == len(CELLS), schematic_run
    for name, value in zip(CELLS, measured):
        values = sizes.parse(name, "mim_array", ["w", "l", "r", "c"])
        w, l, units = values["w"], values["l"], values["r"] * values["c"]
        expected = 1e12 * units * (area * w * l + edge * 2 * (w + l))
        assert value == pytest.approx(expected, rel=0.15), name


def test_bench_error_is_nil_on_the_schematic(schematic_run):
    errors = printed(schematic_run, "cap_error_pct")
    assert len(errors) == len(CELLS), schematic_run
    assert all(0 <= error < 0.01 for error in errors), errors


# ideal capacitors standing in for arrays just past and just inside the 10 percent row, high and low
STAND_INS = [
    ("mim_array_w10_l10_r4_c4", 1.105),
    ("mim_array_w10_l10_r2_c2", 0.895),
    ("mim_array_w10_l10_r1_c3", 1.095),
    ("mim_array_w10_l10_r3_c1", 0.905),
]


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    subcircuits = []
    for name, scale in STAND_INS:
        values = sizes.parse(name, "mim_array", ["w", "l", "r", "c"])
        value = scale * values["r"] * values["c"] * unit_pf(values["w"], values["l"])
        subcircuits += [f".subckt {name} TOP BOT", f"c1 TOP BOT {value:.9g}p", f".ends {name}"]
    names = [name for name, _ in STAND_INS]
    return spice.run(loaded(mim_bench(names), "\n".join(subcircuits)), tmp_path_factory.mktemp("mim_stand_in"))


def test_bench_error_is_a_magnitude_either_side_of_the_row(stand_in_run):
    errors = printed(stand_in_run, "cap_error_pct")
    assert errors == pytest.approx([10.5, 10.5, 9.5, 9.5], abs=0.01), stand_in_run
    assert errors[0] > 10 and errors[1] > 10
    assert errors[2] < 10 and errors[3] < 10


@pytest.fixture(scope="module")
def planted_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_planted")
    (folder / "mim.sp").write_text(mim_bench(CELLS))
    with open(CASES / "count_one_short.patch") as patch:
        applied = subprocess.run([tool("patch"), "-p1", "-s"], cwd=folder, stdin=patch, capture_output=True,
                                 text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    subcircuits = "".join(build(name).spice for name in CELLS)
    errors = printed(spice.run(loaded((folder / "mim.sp").read_text(), subcircuits), folder / "run"), "cap_error_pct")
    assert len(errors) == len(CELLS)
    return dict(zip(CELLS, errors))


def test_bench_counting_one_unit_short_fails_the_row_on_six_units(planted_run):
    assert planted_run["mim_array_w9p4_l9p4_r2_c3"] > 10


@pytest.mark.xfail(strict=True, reason="one unit short of 16 reads 6.7 percent, inside the 10 percent row; "
                                      "the row catches a miscount of one unit only in arrays of 10 units or fewer")
def test_bench_counting_one_unit_short_fails_the_row_on_sixteen_units(planted_run):
    assert planted_run["mim_array_w10_l10_r4_c4"] > 10
