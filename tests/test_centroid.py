import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, tool
from northresh_cells import catalogue
from northresh_cells.checks import centroid
from northresh_cells.primitives import build
from northresh_cells.primitives.cell import Cell

CASES = ROOT / "tests" / "cases" / "centroid"
MATCHED = [name for name in catalogue.names(ROOT / "signoff" / "primitives.toml")
           if name.startswith(("diff_pair_", "current_mirror_"))]

# mirrors folded into rows or with outputs of unequal ratio, which the catalogue does not list
FOLDED = [
    "current_mirror_n_w20_l1_f2_r60_o1_y2",
    "current_mirror_n_w6_l1_f3_r2_o1_y3",
    "current_mirror_n_w4_l2_f4_r2x1_o2_y2",
    "current_mirror_dp_w10_l4_f4_r1_o2_y2",
    "current_mirror_dp_w10_l4_f2_r1x0p5_o2",
]


def cell(points, matched=(("A", "B"),)):
    return Cell("test_cell", [], None, "", "test", dict(points), [list(group) for group in matched])


# the check

def test_centroid_weights_by_area():
    assert centroid.centroid([(0, 0, 1, 1), (2, 0, 5, 1)]) == pytest.approx((2.75, 0.5))


def test_centroid_of_nothing_fails():
    with pytest.raises(centroid.CentroidError, match="no fingers"):
        centroid.centroid([])


def test_centroids_just_within_five_nm_pass():
    assert centroid.misses(cell({"A": (1.0, 2.0), "B": (1.0049, 2.0)})) == []


@pytest.mark.parametrize("points", [{"A": (1.0, 2.0), "B": (1.0051, 2.0)}, {"A": (1.0051, 2.0), "B": (1.0, 2.0)}])
def test_centroids_just_past_five_nm_fail_in_either_order(points):
    found = centroid.misses(cell(points))
    assert len(found) == 1 and "5.1 nm apart" in found[0]


def test_worst_pair_of_three_is_judged():
    points = {"REF": (0.0, 0.0), "OUT1": (0.003, 0.0), "OUT2": (-0.003, 0.0)}
    found = centroid.misses(cell(points, matched=(("REF", "OUT1", "OUT2"),)))
    assert len(found) == 1 and "6.0 nm apart" in found[0]


def test_cell_without_matched_devices_fails():
    with pytest.raises(centroid.CentroidError, match="names no devices"):
        centroid.misses(cell({"A": (0, 0)}, matched=()))


def test_device_without_centroid_fails():
    with pytest.raises(centroid.CentroidError, match="no centroid for B"):
        centroid.misses(cell({"A": (0, 0)}))


# the catalogue

@pytest.mark.parametrize("name", MATCHED)
def test_catalogue_pairs_and_mirrors_are_common_centroid(name):
    assert centroid.misses(build(name)) == []


@pytest.mark.parametrize("name", FOLDED)
def test_folded_and_unequal_mirrors_are_common_centroid_in_every_row(name):
    cell = build(name)
    rows = int(name.rsplit("_y", 1)[1]) if "_y" in name else 1
    assert len(cell.matched) == (rows + 1 if rows > 1 else 1)
    assert centroid.misses(cell) == []


def test_folded_mirror_passes_from_the_command_line():
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.centroid", FOLDED[0]], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"{FOLDED[0]}: centroids coincide"


# planted off-centre fingers, each a patch to a copy of the package

PLANTED = sorted(CASES.glob("*.patch"))


@pytest.mark.parametrize("patch", PLANTED, ids=[path.stem for path in PLANTED])
def test_off_centre_finger_fails(tmp_path, patch):
    shutil.copytree(ROOT / "northresh_cells", tmp_path / "northresh_cells",
                    ignore=shutil.ignore_patterns("__pycache__", "xschem"))
    with open(patch) as text:
        applied = subprocess.run([tool("patch"), "-p1", "-s"], cwd=tmp_path, stdin=text, capture_output=True,
                                 text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    name = patch.read_text().splitlines()[1].split()[-1]
    result = subprocess.run([sys.executable, "-m", "northresh_cells.checks.centroid", name], cwd=tmp_path,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert result.returncode == 1, result.stdout + result.stderr
    assert "apart" in result.stdout
    if "_y" in name:
        assert "_row" in result.stdout


def test_every_matched_generator_has_a_planted_case():
    planted = {path.stem.split("_off_centre")[0] for path in PLANTED}
    assert {"pair", "mirror"} <= planted
