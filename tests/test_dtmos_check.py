import contextlib
import io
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
CELLS = catalogue.names(ROOT / "signoff" / "primitives.toml")
DTMOS_CELLS = [name for name in CELLS if catalogue.has_dtmos(name)]
PLAIN_CELLS = [name for name in CELLS if name not in DTMOS_CELLS]
SIDE_BY_SIDE = CASES / "side_by_side.py"

# planted cases that the check does not catch, with the reason; each still runs and must keep failing
MISSES = {}

# the clean cell that the tests of unreadable input edit
CLEAN = "dtmos_pfet_w4_l2_f2"


def run_check(gds, schematic, *extra):
    """The check's command line, run in this process so that scipy and klayout load once."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = dtmos.main([str(gds), str(schematic), *extra])
    return status, output.getvalue()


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
    devices = [line for line in lines if line.startswith(f"{cell} XM")]
    rings = [line for line in lines if line.startswith(f"{cell} n-tap ring") or line.startswith(f"{cell} p-tap ring")]
    assert len(devices) + len(rings) + 3 == len(lines), output
    assert devices and rings, output
    assert all(line.endswith(" pass") for line in devices + rings), output
    assert lines[0].startswith(f"{cell} substrate taps (") and lines[0].endswith(") pass"), output
    assert lines[1 + len(rings)] == f"ring check {cell}: {len(rings)} closed tap rings, {len(rings)} pass, 0 fail"
    assert lines[-1] == f"dtmos check {cell}: {len(devices)} DTMOS devices, {len(devices)} pass, 0 fail", output


@pytest.mark.parametrize("cell", PLAIN_CELLS)
def test_clean_plain_catalogue_cell_passes_its_rings(built, cell):
    status, output = run_check(built / f"{cell}.gds", built / f"{cell}.spice", "--rings")
    assert status == 0, output
    lines = output.strip().splitlines()
    assert all(line.endswith(" pass") for line in lines[:-2]), output
    assert lines[-2].startswith(f"ring check {cell}: ") and lines[-2].endswith(" 0 fail"), output
    assert lines[-1] == f"dtmos check {cell}: 0 DTMOS devices, 0 pass, 0 fail", output

    # MIM arrays draw no tap
    assert (len(lines) == 2) == cell.startswith("mim_array_"), output


def test_plain_cells_include_ringed_ones():
    assert "guard_ring_p_w5_h5" in PLAIN_CELLS and "current_mirror_n_w4_l2_f2_r2_o1" in PLAIN_CELLS


def test_plain_cell_without_rings_flag_is_refused(built):
    cell = "current_mirror_n_w4_l2_f2_r2_o1"
    status, output = run_check(built / f"{cell}.gds", built / f"{cell}.spice")
    assert status == 2, output
    assert "holds no DTMOS device" in output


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
    status, output = run_check(gds, gds.with_suffix(".spice"), *(["--rings"] if case.get("rings") else []))
    if case["expect"] == "pass":
        assert status == 0, output
        return
    assert status == 1, output
    assert case["expect"] in output, output


def test_planted_cases_cover_every_ring():
    rings = {case["ring"] for case in PLANTED}
    assert {"inner", "substrate", "deep n-well", "strap", "plain substrate"} <= rings


# two devices in one cell, in both orders

def lift_vss(layout, cell, top, move):
    """The cell's VSS labels repeated in the top cell, as a block that wires the cell's rings to VSS has them."""
    label = layout.layer(68, 5)
    for shape in cell.each_shape(label):
        if shape.is_text() and shape.text.string == "VSS":
            top.shapes(label).insert(shape.text.transformed(move))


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
        lift_vss(layout, cell, top, db.Trans(db.Vector(x, 0)))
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
    cuts = db.Region(inner.enlarged(230)) - db.Region(inner.enlarged(60))
    ring.shapes(layout.layer(66, 44)).insert(cuts)
    # li over the ring with a VSS label, so the far ring is on the rail like the near one
    ring.shapes(layout.layer(67, 20)).insert(db.Region(outer) - db.Region(inner))
    ring.shapes(layout.layer(67, 5)).insert(db.Text("VSS", db.Trans(db.Vector(outer.left + 145, outer.center().y))))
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


def test_unparsable_schematic_line_fails_in_rings_mode(built, tmp_path):
    schematic = tmp_path / f"{CLEAN}.spice"
    schematic.write_text((built / f"{CLEAN}.spice").read_text().replace("XM2 ", "RM2 "))
    status, output = run_check(built / f"{CLEAN}.gds", schematic, "--rings")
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
    assert "XM3 FAIL: no pfet channel of W = 2 um and L = 2 um left in the layout" in output


def test_ring_of_another_shape_stops_the_check(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / f"{CLEAN}.gds"))
    cell = layout.cell(CLEAN)
    for pair in ((65, 44), (94, 20)):
        cell.shapes(layout.layer(*pair)).insert(db.Box(7410, 0, 8000, 1000))
    gds = tmp_path / f"{CLEAN}.gds"
    layout.write(str(gds))
    status, output = run_check(gds, built / f"{CLEAN}.spice")
    assert status == 2, output
    assert "a tap ring at (-1.760, -2.960) to (8.000, 4.350) um is not a rectangle" in output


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


# a plain device of the same size as a DTMOS device, placed before or after it

def _mixed(built, planted, folder, plain_first, renamed=False):
    """A plain copy of the clean PMOS cell and its strap-cut copy; renamed hides which cell is which."""
    cell = "dtmos_pfet_w4_l2_f2"
    layout = db.Layout()
    layout.read(str(built / f"{cell}.gds"))
    plain = layout.cell(cell)
    plain.name = "plain_w4"
    cut = db.Layout()
    cut.read(str(planted["pfet_strap_cut"]))
    copy = layout.create_cell(cell)
    copy.copy_tree(cut.cell(cell))
    if renamed:
        plain.name, copy.name = "left_cell", "right_cell"
    top = layout.create_cell("mixed_case")
    places = (0, 40000) if plain_first else (40000, 0)
    top.insert(db.CellInstArray(plain.cell_index(), db.Trans(db.Vector(places[0], 0))))
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(places[1], 0))))
    gds = folder / "mixed_case.gds"
    layout.write(str(gds))

    dtmos_text = (built / f"{cell}.spice").read_text()
    plain_text = dtmos_text.replace(cell, "plain_w4").replace("D G S G", "D G S S")
    schematic = folder / "mixed_case.spice"
    schematic.write_text(dtmos_text + plain_text + ".subckt mixed_case D1 D2 G1 G2 S VSS\n"
                         f"X1 D1 G1 S VSS plain_w4\nX2 D2 G2 S VSS {cell}\n.ends mixed_case\n")
    return gds, schematic


@pytest.mark.parametrize("plain_first", [True, False], ids=["plain_first", "plain_last"])
def test_plain_device_of_the_same_size_does_not_hide_a_cut_strap(built, planted, tmp_path, plain_first):
    gds, schematic = _mixed(built, planted, tmp_path, plain_first)
    status, output = run_check(gds, schematic, "--cell", "mixed_case")
    assert status == 1, output
    assert "X2/XM1 FAIL: strap missing" in output
    assert "X2/XM2 FAIL: strap missing" in output
    assert output.strip().splitlines()[-1].endswith("2 DTMOS devices, 0 pass, 2 fail")


def test_plain_and_dtmos_devices_that_nothing_tells_apart_fail(built, planted, tmp_path):
    gds, schematic = _mixed(built, planted, tmp_path, True, renamed=True)
    status, output = run_check(gds, schematic, "--cell", "mixed_case")
    assert status == 2, output
    assert "X2/XM1 and X1/XM" in output and "cannot be told apart by their nets" in output


# two catalogue cells side by side

def side_by_side(built, folder, case="clean", *options):
    result = subprocess.run([sys.executable, str(SIDE_BY_SIDE), str(folder), "--built", str(built), "--case", case,
                             *options], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "side_by_side.gds", folder / "side_by_side.spice"


ORDERS = [pytest.param([], id="x1_left"), pytest.param(["--swap"], id="x1_right")]


@pytest.mark.parametrize("order", ORDERS)
def test_side_by_side_clean_pair_passes(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "clean", *order)
    status, output = run_check(gds, schematic)
    assert status == 0, output
    assert output.strip().splitlines()[-1] == "dtmos check side_by_side: 4 DTMOS devices, 4 pass, 0 fail"
    assert "ring check side_by_side: 4 closed tap rings, 4 pass, 0 fail" in output


@pytest.mark.parametrize("order", ORDERS)
def test_side_by_side_placements_follow_the_labels(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "clean", *order)
    netlist = dtmos.read_netlist(schematic, "side_by_side")
    layout = dtmos.Layout(gds, "side_by_side", {instance.subcircuit for instance in netlist.instances.values()})
    placed, _ = dtmos.place(layout, netlist)
    left, right = ("X1", "X2") if not order else ("X2", "X1")
    assert layout.um(placed[left].origin.x) == pytest.approx(0.0)
    assert layout.um(placed[right].origin.x) == pytest.approx(8.88)


@pytest.mark.parametrize("order", ORDERS)
def test_rings_apart_on_top_labels_pass(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "apart", *order)
    status, output = run_check(gds, schematic)
    assert status == 0, output
    assert "side_by_side substrate taps (2) pass" in output


@pytest.mark.parametrize("order", ORDERS)
def test_ring_tied_by_the_substrate_alone_fails(built, tmp_path, order):
    # X2's substrate ring carries its own cell's VSS label, which names the net inside the cell only
    gds, schematic = side_by_side(built, tmp_path, "apart", "--labels", "no_second_vss", *order)
    status, output = run_check(gds, schematic)
    assert status == 1, output
    lines = output.splitlines()
    substrate = next(line for line in lines if line.startswith("side_by_side substrate taps (2) FAIL: "))
    assert substrate.count("is on no port of the top cell, so only the substrate ties it") == 1, output
    # X2's ring starts 1.76 um left of its cell's origin
    assert f"the tap at ({'-1.760' if order else '9.120'}, -2.960)" in substrate, output
    for finger in ("XM1", "XM2"):
        assert f"side_by_side X2/{finger} FAIL: substrate ring is not on VSS" in lines, output
        assert f"side_by_side X1/{finger} pass" in lines, output


def test_shared_ring_needs_one_top_label(built, tmp_path):
    gds, schematic = side_by_side(built, tmp_path, "clean", "--labels", "no_second_vss")
    status, output = run_check(gds, schematic)
    assert status == 0, output


@pytest.mark.parametrize("order", ORDERS)
def test_ring_on_another_top_port_fails(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "apart", "--labels", "second_gnd", *order)
    status, output = run_check(gds, schematic)
    assert status == 1, output
    assert "is on GND, not on VSS" in output, output
    assert "side_by_side X2/XM1 FAIL: substrate ring is not on VSS" in output, output


def test_judge_substrate_without_taps_is_none(built):
    layout = dtmos.Layout(built / "mim_array_w10_l10_r4_c4.gds", "mim_array_w10_l10_r4_c4")
    assert dtmos.judge_substrate(layout) is None


def test_one_gate_label_tells_the_placements_apart(built, tmp_path):
    gds, schematic = side_by_side(built, tmp_path, "clean", "--swap", "--labels", "gate")
    status, output = run_check(gds, schematic)
    assert status == 0, output


def test_unlabelled_placements_of_one_cell_fail(built, tmp_path):
    gds, schematic = side_by_side(built, tmp_path, "clean", "--labels", "none")
    status, output = run_check(gds, schematic)
    assert status == 2, output
    assert "X1 and X2 of dtmos_pfet_w4_l2_f2 cannot be told apart by the nets that labels name" in output


@pytest.mark.parametrize("order", ORDERS)
def test_strap_tied_to_the_neighbours_ring_fails(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "strap_to_neighbour", *order)
    status, output = run_check(gds, schematic)
    assert status == 1, output
    for finger in ("XM1", "XM2"):
        assert f"side_by_side X2/{finger} FAIL: strap on the wrong net: the gate is tied to the well of X1/XM1 and " \
               "X1/XM2, not to its own inner ring" in output
        assert f"side_by_side X1/{finger} pass" in output


@pytest.mark.parametrize("order", ORDERS)
def test_well_shared_by_two_gate_nets_fails(built, tmp_path, order):
    gds, schematic = side_by_side(built, tmp_path, "shared_well", *order)
    status, output = run_check(gds, schematic)
    assert status == 1, output
    for own, other in (("X1", "X2"), ("X2", "X1")):
        for finger in ("XM1", "XM2"):
            assert f"side_by_side {own}/{finger} FAIL: well shared with {other}/XM1 and {other}/XM2 on another " \
                   "gate net" in output
    assert "ring check side_by_side: 4 closed tap rings, 4 pass, 0 fail" in output


# the op-amp's schematic on a row of its catalogue cells

@pytest.fixture(scope="module")
def opamp_schematic(built):
    subprocess.run(["make", "-C", str(ROOT), "opamp"], check=True, capture_output=True, text=True)
    return ROOT / "build" / "opamp" / "ulv_opamp.spice"


def test_opamp_schematic_is_read_through_its_subcircuits(opamp_schematic):
    netlist = dtmos.read_netlist(opamp_schematic, "ulv_opamp")
    devices = dtmos.dtmos_devices(netlist.devices)
    assert devices
    for device in devices:
        instance = netlist.instances[device.instance]
        assert device.instance and "/" not in device.instance
        assert catalogue.has_dtmos(instance.subcircuit)
        assert device.nets[1] in instance.ports.values()
    holding = {netlist.instances[device.instance].subcircuit for device in devices}
    assert holding == {instance.subcircuit for path, instance in netlist.instances.items()
                       if path and catalogue.has_dtmos(instance.subcircuit)}


def opamp_row(built, netlist, folder, vss_labels):
    """The op-amp's catalogue cells in a row, 5 um apart and unwired; with vss_labels each cell's VSS label is
    repeated in the top cell, as a block that wires every ring to VSS would have it."""
    layout = db.Layout()
    for name in sorted({instance.subcircuit for path, instance in netlist.instances.items() if path}):
        layout.read(str(built / f"{name}.gds"))
    top = layout.create_cell("ulv_opamp")
    x = 0
    for path, instance in netlist.instances.items():
        if not path:
            continue
        cell = layout.cell(instance.subcircuit)
        move = db.Trans(db.Vector(x - cell.bbox().left, 0))
        top.insert(db.CellInstArray(cell.cell_index(), move))
        if vss_labels:
            lift_vss(layout, cell, top, move)
        x += cell.bbox().width() + 5000
    gds = folder / "ulv_opamp.gds"
    layout.write(str(gds))
    return gds


def test_opamp_row_of_catalogue_cells_passes(built, opamp_schematic, tmp_path):
    netlist = dtmos.read_netlist(opamp_schematic, "ulv_opamp")
    status, output = run_check(opamp_row(built, netlist, tmp_path, vss_labels=True), opamp_schematic)
    count = len(dtmos.dtmos_devices(netlist.devices))
    assert status == 0, output
    assert output.strip().splitlines()[-1] == f"dtmos check ulv_opamp: {count} DTMOS devices, {count} pass, 0 fail"


def test_opamp_row_without_top_vss_fails(built, opamp_schematic, tmp_path):
    netlist = dtmos.read_netlist(opamp_schematic, "ulv_opamp")
    status, output = run_check(opamp_row(built, netlist, tmp_path, vss_labels=False), opamp_schematic)
    assert status == 1, output
    substrate = next(line for line in output.splitlines() if line.startswith("ulv_opamp substrate taps ("))
    pieces = int(substrate.removeprefix("ulv_opamp substrate taps (").partition(")")[0])
    assert pieces >= 7 and substrate.count("is on no port of the top cell") == pieces, output
    assert "FAIL: substrate ring is not on VSS" in output


# matching by labelled nets

def test_evidence_scores_agreement_and_conflict():
    evidence = dtmos.Evidence()
    placement = dtmos.Placement("cell", (), None, [("G", 7), ("D", 8)], [])
    evidence.learn(placement, dtmos.Instance("X1", "cell", {"G": "G1", "D": "D1"}))
    assert evidence.score("G1", 7) == 1
    assert evidence.score("G1", 8) == -1
    assert evidence.score("D1", 7) == -1
    assert evidence.score("G2", 7) == -1
    assert evidence.score("G2", 9) == 0
    assert evidence.score("G1", None) == 0


def test_instance_names_its_internal_nets():
    instance = dtmos.Instance("X1/X2", "cell", {"A": "top_a"})
    assert instance.net("A") == "top_a"
    assert instance.net("inner") == "X1/X2/inner"
    assert dtmos.Instance("", "top", {"A": "A"}).net("inner") == "inner"


def _sized(w, l):
    return dtmos.Channel(None, None, "p", w, l, None, (None, None), None, frozenset())


def test_size_just_within_the_tolerance_matches():
    device = dtmos.Device("XM1", "p", ("D", "G", "S", "G"), 100.0, 10.0)
    assert dtmos._compatible(device, _sized(101.0, 10.0))
    assert dtmos._compatible(device, _sized(99.0, 10.1))


def test_size_just_past_the_tolerance_does_not_match():
    device = dtmos.Device("XM1", "p", ("D", "G", "S", "G"), 100.0, 10.0)
    assert not dtmos._compatible(device, _sized(101.01, 10.0))
    assert not dtmos._compatible(device, _sized(100.0, 9.899))


def test_command_line_reports_a_missing_gds(tmp_path, built):
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.dtmos", str(tmp_path / "absent.gds"),
                             str(built / "dtmos_pfet_w4_l2_f2.spice"), "--rings"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert result.stdout.strip().splitlines()[-1] == "dtmos check absent: ERROR"
