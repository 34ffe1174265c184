import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, tool
from northresh_cells.runs import RunError, read_samples


def load_crosscheck():
    spec = importlib.util.spec_from_file_location("opamp_crosscheck", ROOT / "cells" / "ulv_opamp" / "opamp_crosscheck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crosscheck = load_crosscheck()
CrosscheckError, compare, tolerance_mv = crosscheck.CrosscheckError, crosscheck.compare, crosscheck.tolerance_mv

# the project's configuration by default; a trial configuration (the stand-in netlist) can be named instead
CONFIG = Path(os.environ.get("NORTHRESH_OPAMP_CONFIG", "signoff/opamp.toml"))
CORNER = "tt_cold"
SAMPLES = 3
SWAP = ROOT / "tests" / "cases" / "opamp" / "offset_sweep_sign.patch"
JUST = 1e-6


def simulate(config, bench, out):
    """Run a bench's first SAMPLES seeds at CORNER on the schematic; the run folders are read, not the summary."""
    command = [tool("signoff"), "sim", "-j", str(SAMPLES), "--out", str(out), str(config), bench,
               "--samples", str(SAMPLES), "--corner", CORNER, "--schematic"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench
    if not folder.is_dir():
        pytest.fail(f"{' '.join(command)} left no {folder}:\n{result.stdout}{result.stderr}")
    return folder, result


def samples(folder, result):
    try:
        return read_samples(folder, CORNER)
    except RunError as error:
        pytest.fail(f"{error}\nsignoff printed:\n{result.stdout}{result.stderr}")


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    out = tmp_path_factory.mktemp("crosscheck")
    offset = simulate(CONFIG, "offset", out / "offset")
    sweep = simulate(CONFIG, "offset_sweep", out / "sweep")
    return samples(*offset), samples(*sweep)


@pytest.fixture(scope="session")
def swapped_sweep(tmp_path_factory):
    """The sweep deck with the planted sign swap, run as a bench of its own beside the project's."""
    copy = tmp_path_factory.mktemp("swapped")
    deck = copy / "benches" / "opamp" / "offset_sweep.sp"
    deck.parent.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "opamp" / "offset_sweep.sp", deck)
    patched = subprocess.run([tool("patch"), "-p1", "-d", str(copy), "-i", str(SWAP)], capture_output=True, text=True)
    if patched.returncode != 0:
        pytest.fail(f"{SWAP.name} does not apply to the sweep deck:\n{patched.stdout}{patched.stderr}")
    config = copy / "swapped.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "offset_sweep_swapped"\ndeck = "{deck}"\n')
    return samples(*simulate(config, "offset_sweep_swapped", copy / "out"))


# the two benches on the same seeds

def test_benches_ran_the_same_seeds(benches):
    offset, sweep = benches
    assert sorted(offset) == sorted(sweep) == list(range(1, SAMPLES + 1))


def test_sweep_agrees_with_buffer(benches):
    offset, sweep = benches
    assert compare(offset, sweep) == []


def test_mismatch_acts(benches):
    offset, _ = benches
    assert len(set(offset.values())) == SAMPLES


def test_swapped_sign_fails(benches, swapped_sweep):
    offset, _ = benches
    misses = compare(offset, swapped_sweep)
    assert misses
    # every sample further from zero than half the tolerance must be caught
    wide = {seed for seed, value in offset.items() if 2 * abs(value) > tolerance_mv(value)}
    assert wide and wide <= {miss.seed for miss in misses}


# tolerance

@pytest.mark.parametrize("buffer_mv, sweep_mv", [
    (2.0, 2.5 + JUST),
    (2.0, 1.5 - JUST),
    (-2.0, -2.5 - JUST),
    (-2.0, -1.5 + JUST),
    (20.0, 21.0 + JUST),
    (20.0, 19.0 - JUST),
    (-20.0, -21.0 - JUST),
    (0.0, 0.5 + JUST),
    (0.2, -0.2 - 0.1 - JUST),
])
def test_just_past_tolerance_misses(buffer_mv, sweep_mv):
    misses = compare({1: buffer_mv}, {1: sweep_mv})
    assert [miss.seed for miss in misses] == [1]


@pytest.mark.parametrize("buffer_mv, sweep_mv", [
    (2.0, 2.5 - JUST),
    (2.0, 1.5 + JUST),
    (-2.0, -2.5 + JUST),
    (20.0, 21.0 - JUST),
    (20.0, 19.0 + JUST),
    (-20.0, -19.0 - JUST),
    (0.0, -0.5 + JUST),
    (3.0, 3.0),
])
def test_just_inside_tolerance_passes(buffer_mv, sweep_mv):
    assert compare({1: buffer_mv}, {1: sweep_mv}) == []


@pytest.mark.parametrize("value, allowed", [(2.0, 0.5), (-2.0, 0.5), (10.0, 0.5), (20.0, 1.0), (-20.0, 1.0)])
def test_tolerance_is_the_larger_of_the_two(value, allowed):
    assert math.isclose(tolerance_mv(value), allowed)


@pytest.mark.parametrize("first, second", [(4.0, 3.0), (3.0, 4.0), (-4.0, -3.0), (-3.0, -4.0)])
def test_unequal_values_miss_in_both_orders(first, second):
    assert len(compare({7: first}, {7: second})) == 1
    assert len(compare({7: second}, {7: first})) == 1


def test_opposite_signs_miss():
    assert len(compare({1: 3.0, 2: -3.0}, {1: -3.0, 2: 3.0})) == 2


def test_only_the_missed_seed_is_named():
    misses = compare({1: 1.0, 2: 5.0, 3: -2.0}, {1: 1.1, 2: 6.0, 3: -2.1})
    assert [miss.seed for miss in misses] == [2]


# missing samples

def test_missing_sweep_sample_misses():
    misses = compare({1: 1.0, 2: 2.0}, {1: 1.0})
    assert [(miss.seed, miss.sweep_mv) for miss in misses] == [(2, None)]


def test_missing_offset_sample_misses():
    misses = compare({1: 1.0}, {1: 1.0, 2: 2.0})
    assert [(miss.seed, miss.offset_mv) for miss in misses] == [(2, None)]


@pytest.mark.parametrize("offset, sweep", [({}, {1: 1.0}), ({1: 1.0}, {}), ({}, {})])
def test_nothing_to_compare_cannot_run(offset, sweep):
    with pytest.raises(CrosscheckError):
        compare(offset, sweep)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_sweep_misses(value):
    assert len(compare({1: 1.0}, {1: value})) == 1
    assert len(compare({1: value}, {1: 1.0})) == 1
