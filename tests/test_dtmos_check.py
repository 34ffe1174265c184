import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import ROOT, magic, tool
from northresh_cells import catalogue
from northresh_cells.checks import dtmos

CASES = ROOT / "tests" / "cases" / "dtmos"
PLANTED = tomllib.loads((CASES / "cases.toml").read_text())["case"]
DTMOS_CELLS = [name for name in catalogue.names(ROOT / "signoff" / "primitives.toml") if catalogue.has_dtmos(name)]

# planted cases that the check does not catch, with the reason; each still runs and must keep failing
MISSES = {}

# the clean cell that the tests of unreadable input edit
CLEAN = "dtmos_pfet_w4_l2_f2"


def run_check(gds, schematic, *extra):
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.dtmos", str(gds), str(schematic), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_edited(built, tmp_path, old, new, count=-1):
    """The check on the clean PMOS cell's GDS against its schematic with old replaced by new."""
    schematic = tmp_path / f"{CLEAN}.spice"
    schematic.write_text((built / f"{CLEAN}.spice").read_text().replace(old, new, count))
    status, output = run_check(built / f"{CLEAN}.gds", schematic)
    return status, output, schematic


def magic_script(folder, cell):
    magic((folder / f"{cell}.tcl").read_text(), folder)
    gds = folder / f"{cell}.gds"
    assert gds.is_file(), f"magic wrote no {gds}"
    return gds


def plant(case, folder, built):
    folder.mkdir(parents=True)
    for suffix in (".tcl", ".spice"):
        shutil.copy(built / f"{case['cell']}{suffix}", folder)
    with open(CASES / case["patch"]) as patch:
        applied = subprocess.run([tool("patch"), "-p1", "-s"], cwd=folder, stdin=patch, capture_output=True,
                                 text=True)
    assert applied.returncode == 0, f"{case['name']}: {applied.stdout}{applied.stderr}"
    return magic_script(folder, case["cell"])


@pytest.fixture(scope="module")
def planted(built, tmp_path_factory):
    """GDS of every planted case, made by Magic from the patched script of a clean catalogue cell."""
    root = tmp_path_factory.mktemp("planted")
    with ThreadPoolExecutor(max_workers=4) as pool:
        made = pool.map(lambda case: (case["name"], plant(case, root / case["name"], built)), PLANTED)
        return dict(made)


# clean catalogue

@pytest.mark.parametrize("cell", DTMOS_CELLS)
def test_clean_catalogue_cell_passes(built, cell):
    status, output = run_check(built / f"{cell}.gds", built / f"{cell}.spice")
    assert status == 0, output
    lines = output.strip().splitlines()
    assert all(line.startswith(f"{cell} XM") and line.endswith(" pass") for line in lines[:-1]), output
    assert lines[-1].endswith(" 0 fail"), output


def test_catalogue_holds_both_flavours():
    assert any(cell.startswith("dtmos_pfet") for cell in DTMOS_CELLS)
    assert any(cell.startswith("dtmos_nfet") for cell in DTMOS_CELLS)


# planted cases

def _planted_params():
    for case in PLANTED:
        marks = [pytest.mark.xfail(reason=MISSES[case["name"]], strict=True)] if case["name"] in MISSES else []
        yield pytest.param(case, id=case["name"], marks=marks)


@pytest.mark.parametrize("case", list(_planted_params()))
def test_planted_case(planted, built, case):
    gds = planted[case["name"]]
    status, output = run_check(gds, gds.with_suffix(".spice"))
    if case["expect"] == "pass":
        assert status == 0, output
        return
    assert status == 1, output
    assert case["expect"] in output, output


def test_planted_cases_cover_every_ring():
    rings = {case["ring"] for case in PLANTED}
    assert {"inner", "substrate", "deep n-well", "strap"} <= rings


# two devices in one cell, in both orders

def _pair(built, planted, folder, first_bad):
    clean, bad = "dtmos_pfet_w20_l1_f4", "dtmos_pfet_w4_l2_f2"
    layout = db.Layout()
    layout.read(str(built / f"{clean}.gds"))
    other = db.Layout()
    other.read(str(planted["pfet_strap_cut"]))
    copy = layout.create_cell(bad)
    copy.copy_tree(other.cell(bad))
    top = layout.create_cell("pair_case")
    instances = [(layout.cell(clean), 0), (copy, 40000)]
    if first_bad:
        instances.reverse()
    for cell, x in instances:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, 0))))
    gds = folder / "pair_case.gds"
    layout.write(str(gds))

    lines = [(built / f"{clean}.spice").read_text(), (built / f"{bad}.spice").read_text(),
             ".subckt pair_case D1 D2 G1 G2 S VSS"]
    instances = [f"X1 D1 G1 S VSS {clean}", f"X2 D2 G2 S VSS {bad}"]
    if first_bad:
        instances.reverse()
    schematic = folder / "pair_case.spice"
    schematic.write_text("\n".join(lines + instances + [".ends pair_case", ""]))
    return gds, schematic


@pytest.mark.parametrize("first_bad", [False, True], ids=["clean_first", "bad_first"])
def test_one_bad_device_of_two_fails_in_either_order(built, planted, tmp_path, first_bad):
    gds, schematic = _pair(built, planted, tmp_path, first_bad)
    status, output = run_check(gds, schematic, "--cell", "pair_case")
    assert status == 1, output
    assert "pair_case X2/XM1 FAIL: strap missing" in output
    assert "pair_case X2/XM2 FAIL: strap missing" in output
    assert "pair_case X1/XM1 pass" in output
    assert output.strip().splitlines()[-1].endswith("6 DTMOS devices, 4 pass, 2 fail")


# the nearest substrate ring, drawn before or after a far one

def _with_far_ring(source, folder, cell, far_first, distance=3.0):
    layout = db.Layout()
    layout.read(str(source))
    original = layout.cell(cell)
    original.name = cell + "_body"
    box = original.bbox()
    ring = layout.create_cell("far_ring")
    inner = box.enlarged(round(distance * 1000))
    outer = inner.enlarged(290)
    for pair in ((65, 44), (94, 20)):
        ring.shapes(layout.layer(*pair)).insert(db.Region(outer) - db.Region(inner))
    top = layout.create_cell(cell)
    children = [original, ring] if not far_first else [ring, original]
    for child in children:
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("far_first", [False, True], ids=["near_first", "far_first"])
def test_far_ring_beside_the_near_one_passes(built, tmp_path, far_first):
    cell = "dtmos_pfet_w4_l2_f2"
    gds = _with_far_ring(built / f"{cell}.gds", tmp_path, cell, far_first)
    status, output = run_check(gds, built / f"{cell}.spice")
    assert status == 0, output


@pytest.mark.parametrize("far_first", [False, True], ids=["near_first", "far_first"])
def test_far_ring_alone_is_no_outer_ring(built, planted, tmp_path, far_first):
    cell = "dtmos_pfet_w4_l2_f2"
    gds = _with_far_ring(planted["pfet_substrate_ring_removed"], tmp_path, cell, far_first)
    status, output = run_check(gds, built / f"{cell}.spice")
    assert status == 1, output
    assert "substrate ring missing" in output


# inputs the check cannot read

def test_missing_gds_fails(built, tmp_path):
    status, output = run_check(tmp_path / "absent.gds", built / "dtmos_pfet_w4_l2_f2.spice",
                               "--cell", "dtmos_pfet_w4_l2_f2")
    assert status == 2
    assert f"no GDS at {tmp_path / 'absent.gds'}" in output


def test_missing_schematic_fails(built, tmp_path):
    status, output = run_check(built / "dtmos_pfet_w4_l2_f2.gds", tmp_path / "absent.spice")
    assert status == 2
    assert f"no schematic at {tmp_path / 'absent.spice'}" in output


def test_unparsable_schematic_line_fails(built, tmp_path):
    status, output, schematic = run_edited(built, tmp_path, "XM2 ", "RM2 ")
    assert status == 2
    assert f"{schematic} line 4: cannot parse 'RM2 D G S G" in output


def test_garbled_parameter_fails(built, tmp_path):
    status, output, _ = run_edited(built, tmp_path, "l=2 ", "l=2u2 ", 1)
    assert status == 2
    assert "line 3: cannot read 'l=2u2'" in output


def test_cell_not_in_gds_fails(built):
    status, output = run_check(built / "dtmos_pfet_w4_l2_f2.gds", built / "dtmos_pfet_w20_l1_f4.spice")
    assert status == 2
    assert "has no cell 'dtmos_pfet_w4_l2_f2'" in output or "has no subcircuit 'dtmos_pfet_w4_l2_f2'" in output
    status, output = run_check(built / "dtmos_pfet_w4_l2_f2.gds", built / "dtmos_pfet_w20_l1_f4.spice",
                               "--cell", "dtmos_pfet_w20_l1_f4")
    assert status == 2
    assert "dtmos_pfet_w4_l2_f2.gds has no cell 'dtmos_pfet_w20_l1_f4'" in output


def test_empty_schematic_fails(built, tmp_path):
    schematic = tmp_path / "empty.spice"
    schematic.write_text("")
    status, output = run_check(built / "dtmos_pfet_w4_l2_f2.gds", schematic)
    assert status == 2
    assert "holds no .subckt" in output


def test_schematic_without_dtmos_device_fails(built, tmp_path):
    status, output, _ = run_edited(built, tmp_path, "D G S G", "D G S S")
    assert status == 2
    assert "holds no DTMOS device" in output


def test_garbled_gds_fails(built, tmp_path):
    gds = tmp_path / "dtmos_pfet_w4_l2_f2.gds"
    gds.write_bytes((built / "dtmos_pfet_w4_l2_f2.gds").read_bytes()[:300])
    status, output = run_check(gds, built / "dtmos_pfet_w4_l2_f2.spice")
    assert status == 2
    assert f"cannot read {gds}" in output


def test_devices_of_no_size_in_the_layout_fail(built, tmp_path):
    status, output, _ = run_edited(built, tmp_path, "w=2 l=2", "w=2 l=1")
    assert status == 2
    assert "none of the 2 DTMOS devices" in output


def test_one_device_of_no_size_in_the_layout_is_a_miss(built, tmp_path):
    status, output, _ = run_edited(built, tmp_path, ".ends", "XM3 D G S G sky130_fd_pr__pfet_01v8_lvt w=2 l=2\n.ends")
    assert status == 1
    assert "XM3 FAIL: no pfet channel of W = 2 um and L = 2 um in the layout" in output


# ring sides

def test_side_just_under_half_fails():
    assert dtmos.side_misses("inner ring", "top", [(0.0, 4.99)], 0.0, 10.0) == \
        ["inner ring top side has contacts over 4.99 of 10.00 um, under 50%"]


def test_side_at_half_passes():
    assert dtmos.side_misses("inner ring", "top", [(0.0, 5.0)], 0.0, 10.0) == []


def test_side_without_cut_fails():
    assert dtmos.side_misses("substrate ring", "left", [], 0.0, 10.0) == ["substrate ring left side has no contact"]


def test_cuts_just_within_the_run_gap_make_one_run():
    cuts = [(0.0, 0.17), (1.17, 1.34), (2.34, 2.51)]
    assert dtmos.covered_length(cuts, 0.0, 10.0) == pytest.approx(2.51)
    assert dtmos.covered_length(list(reversed(cuts)), 0.0, 10.0) == pytest.approx(2.51)


def test_cuts_just_past_the_run_gap_split():
    cuts = [(0.0, 0.17), (1.18, 1.35)]
    assert dtmos.covered_length(cuts, 0.0, 10.0) == pytest.approx(0.34)
    assert dtmos.covered_length(list(reversed(cuts)), 0.0, 10.0) == pytest.approx(0.34)


def test_cuts_past_the_side_ends_are_clipped():
    assert dtmos.covered_length([(-1.0, 3.0), (8.0, 12.0)], 0.0, 10.0) == pytest.approx(5.0)


# schematic reading

SCHEMATIC = """* two levels
.subckt leaf D G S VSS
XM1 D G S G sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends leaf
.subckt top A B VSS
X1 A B VSS VSS leaf
XM9 A VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends top
"""


def test_hierarchy_is_flattened_and_substrate_bodies_are_not_dtmos():
    devices = dtmos.schematic_devices(SCHEMATIC, "top.spice", "top")
    assert [(device.name, device.nets) for device in devices] == [
        ("X1/XM1", ("A", "B", "VSS", "B")), ("XM9", ("A", "VSS", "VSS", "VSS"))]
    assert [device.name for device in dtmos.dtmos_devices(devices)] == ["X1/XM1"]


def test_undefined_subcircuit_fails():
    with pytest.raises(dtmos.CheckError, match="line 6: subcircuit leaf2 is not defined"):
        dtmos.schematic_devices(SCHEMATIC.replace("VSS leaf\n", "VSS leaf2\n"), "top.spice", "top")


def test_wrong_net_count_fails():
    with pytest.raises(dtmos.CheckError, match="gives 3 nets to leaf, which has 4 ports"):
        dtmos.schematic_devices(SCHEMATIC.replace("X1 A B VSS VSS leaf", "X1 A B VSS leaf"), "top.spice", "top")


def test_transistor_without_four_nets_fails():
    with pytest.raises(dtmos.CheckError, match="needs four nets"):
        dtmos.schematic_devices(SCHEMATIC.replace("XM1 D G S G ", "XM1 D G S "), "top.spice", "top")


# a plain device of the same size as a DTMOS device

@pytest.mark.xfail(strict=True, reason="listed miss: devices are matched to channels by type and size from the "
                   "lower left, so a plain device of the same size placed first is judged in place of the DTMOS one")
def test_plain_device_of_the_same_size_does_not_hide_a_cut_strap(built, planted, tmp_path):
    cell = "dtmos_pfet_w4_l2_f2"
    layout = db.Layout()
    layout.read(str(built / f"{cell}.gds"))
    plain = layout.cell(cell)
    plain.name = "plain_w4"
    cut = db.Layout()
    cut.read(str(planted["pfet_strap_cut"]))
    copy = layout.create_cell(cell)
    copy.copy_tree(cut.cell(cell))
    top = layout.create_cell("mixed_case")
    top.insert(db.CellInstArray(plain.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(40000, 0))))
    gds = tmp_path / "mixed_case.gds"
    layout.write(str(gds))

    dtmos_text = (built / f"{cell}.spice").read_text()
    plain_text = dtmos_text.replace(cell, "plain_w4").replace("D G S G", "D G S S")
    schematic = tmp_path / "mixed_case.spice"
    schematic.write_text(dtmos_text + plain_text + ".subckt mixed_case D1 D2 G1 G2 S VSS\n"
                         f"X1 D1 G1 S VSS plain_w4\nX2 D2 G2 S VSS {cell}\n.ends mixed_case\n")
    status, output = run_check(gds, schematic, "--cell", "mixed_case")
    assert status == 1, output
    assert "X2/XM1 FAIL: strap missing" in output
