import dataclasses
import importlib.util
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import ROOT, tool


def load_crosscheck():
    path = ROOT / "cells" / "latch_comparator" / "crosscheck.py"
    spec = importlib.util.spec_from_file_location("latch_crosscheck", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crosscheck = load_crosscheck()
CrosscheckError = crosscheck.CrosscheckError
CELLS = sorted(crosscheck.PREFIX)
SAMPLES = [(cell, seed) for cell in CELLS for seed in crosscheck.SEEDS]
DELAY_TOLERANCE = crosscheck.DELAY_TOLERANCE
MARGIN = crosscheck.OFFSET_MARGIN
JUST = 1e-6
CASES = ROOT / "tests" / "cases" / "latch"


@pytest.fixture(scope="session")
def corner():
    return crosscheck.load_corner(crosscheck.CORNER)


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Both latches extracted by signoff from the layouts that make comparator wrote, into a folder of the test's
    own, because signoff run has not yet left its netlists when the tests run."""
    tool("magic")
    folder = tmp_path_factory.mktemp("latch_extracted")
    result = subprocess.run([tool("signoff"), "extract", str(crosscheck.CONFIG), *CELLS, "--out", str(folder / "job"),
                             "--to", str(folder / "netlists")], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    return folder / "netlists"


def offset_sample(cell, seed, corner, folder):
    return crosscheck.search_offset(cell, seed, corner, folder), crosscheck.ramp_offset(cell, seed, corner, folder)


@pytest.fixture(scope="session")
def runs(tmp_path_factory, corner, extracted):
    """Every simulation of the file on three workers, the two delays on the extracted netlists first because
    they take longest."""
    tool("ngspice")
    folder = tmp_path_factory.mktemp("latch_runs")
    paths = {cell: crosscheck.extracted(cell, extracted) for cell in CELLS}
    with ThreadPoolExecutor(3) as pool:
        jobs = {("delay", cell): pool.submit(crosscheck.estimate_delay, cell, paths[cell], corner,
                                             folder / "delay" / cell)
                for cell in (crosscheck.DELAY_CELL, "latch_comparator")}
        for cell, seed in SAMPLES:
            where = folder / "offset" / cell / f"seed{seed}"
            jobs[(cell, seed)] = pool.submit(offset_sample, cell, seed, corner, where)
        yield jobs


@pytest.fixture(scope="session")
def delay(runs):
    try:
        return runs[("delay", crosscheck.DELAY_CELL)].result()
    except CrosscheckError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="session")
def offsets(runs):
    try:
        return {sample: runs[sample].result() for sample in SAMPLES}
    except CrosscheckError as error:
        pytest.fail(str(error))


def case_root(tmp_path):
    """A copy of the latch benches and schematic netlists, to be garbled by a test."""
    shutil.copytree(ROOT / crosscheck.BENCHES, tmp_path / crosscheck.BENCHES)
    (tmp_path / crosscheck.SCHEMATICS).mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(crosscheck.schematic(cell), tmp_path / crosscheck.SCHEMATICS / f"{cell}.spice")
    return tmp_path


def edited_copy(extracted, tmp_path, cell, edit):
    path = tmp_path / f"{cell}.spice"
    path.write_text(edit(crosscheck.extracted(cell, extracted).read_text()))
    return path


def without_first(pattern):
    return lambda text: re.sub(pattern, "", text, count=1, flags=re.MULTILINE)


def scaled(found, factor):
    points = tuple(dataclasses.replace(point, capacitance=point.capacitance * factor) for point in found.points)
    return dataclasses.replace(found, points=points)


# delay of latch_comparator_nvt at tt_cold on its extracted netlist

def test_delay_agrees_with_bench(delay):
    values, found = delay
    assert crosscheck.compare_delay(found.estimate * 1e9, values["pos_ns"]) == []


def test_regeneration_is_a_large_share_of_the_delay(delay):
    values, found = delay
    assert found.regeneration * 1e9 > 2 * DELAY_TOLERANCE * values["pos_ns"]


def test_every_point_regenerates_and_the_last_is_the_crossing(delay):
    _, found = delay
    assert len(found.points) == crosscheck.POINTS
    assert found.points[0].difference == pytest.approx(crosscheck.START)
    assert found.points[-1].levels["outp"] == pytest.approx(0, abs=1e-6)
    assert all(point.conductance > 0 and point.capacitance > 0 for point in found.points)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_time_constant_doubled_or_halved_fails(delay, factor):
    values, found = delay
    assert len(crosscheck.compare_delay(scaled(found, factor).estimate * 1e9, values["pos_ns"])) == 1


def test_delay_from_the_falling_clock_edge_fails(delay):
    values, found = delay
    clock = crosscheck.read_clock(crosscheck.bench(crosscheck.DELAY_CELL, "step"))
    assert len(crosscheck.compare_delay(found.estimate * 1e9, values["pos_ns"] + clock.high * 1e9)) == 1


@pytest.mark.xfail(strict=True, raises=CrosscheckError,
                   reason="latch_comparator is still held by its switches when its outputs differ by 20 mV, so its "
                          "delay is set by the fall of dip and din to where the switches let go, which this estimate "
                          "leaves out")
def test_delay_of_the_lvt_latch(runs):
    values, found = runs[("delay", "latch_comparator")].result()
    assert crosscheck.compare_delay(found.estimate * 1e9, values["pos_ns"]) == []


@pytest.mark.parametrize("ratio, misses", [(1 + DELAY_TOLERANCE + JUST, 1), (1 + DELAY_TOLERANCE - JUST, 0),
                                           (1 - DELAY_TOLERANCE - JUST, 1), (1 - DELAY_TOLERANCE + JUST, 0)])
def test_delay_just_past_tolerance(ratio, misses):
    assert len(crosscheck.compare_delay(194.0 * ratio, 194.0)) == misses


@pytest.mark.parametrize("estimate, bench", [(float("nan"), 194.0), (194.0, None), (-1.0, 194.0), (194.0, 0.0)])
def test_delay_not_a_number_fails(estimate, bench):
    with pytest.raises(CrosscheckError, match="not a positive number"):
        crosscheck.compare_delay(estimate, bench)


def test_regeneration_integrates_tau_over_the_log_of_the_difference():
    steady = crosscheck.Point(0.02, {}, 1e-6, 10e-15), crosscheck.Point(0.16, {}, 1e-6, 10e-15)
    assert crosscheck.Regeneration(0.0, 50e-9, steady).regeneration == pytest.approx(10e-9 * math.log(8))
    rising = crosscheck.Point(0.02, {}, 1e-6, 10e-15), crosscheck.Point(0.04, {}, 1e-6, 20e-15)
    found = crosscheck.Regeneration(0.0, 50e-9, rising)
    assert found.regeneration == pytest.approx(15e-9 * math.log(2))
    assert found.first_order == pytest.approx(10e-9 * math.log(2))
    assert found.estimate == pytest.approx(50e-9 + 15e-9 * math.log(2))


def synthetic_step(outp, outn):
    times = np.linspace(0, 1e-6, 1001)
    held = np.full(times.size, 0.2)
    return times, {"inp": held, "inn": held, "clk": held, "outp": outp(times), "outn": outn(times), "dip": held,
                   "din": held}


def test_trajectory_of_an_exponential():
    tau = 50e-9
    times, columns = synthetic_step(lambda time: -0.25 + 1e-3 * np.exp(time / tau),
                                    lambda time: np.full(time.size, -0.25))
    start, points = crosscheck.trajectory(times, columns, 0.0, 1e-6, 5)
    assert start == pytest.approx(tau * math.log(20), rel=1e-3)
    assert [point.difference for point in points] == pytest.approx(np.geomspace(0.02, 0.25, 5), rel=1e-6)
    assert points[-1].levels["outp"] == pytest.approx(0, abs=1e-6)


def test_trajectory_of_the_wrong_sense_fails():
    times, columns = synthetic_step(lambda time: -0.25 + 0 * time, lambda time: np.linspace(-0.25, 0.25, time.size))
    with pytest.raises(CrosscheckError, match="OUTN rises"):
        crosscheck.trajectory(times, columns, 0.0, 1e-6)


def test_trajectory_without_a_crossing_fails():
    times, columns = synthetic_step(lambda time: np.linspace(-0.25, -0.1, time.size), lambda time: -0.25 + 0 * time)
    with pytest.raises(CrosscheckError, match="does not rise to analog ground"):
        crosscheck.trajectory(times, columns, 0.0, 1e-6)


@pytest.mark.parametrize("text, match", [("abc def\n1 2\n", "cannot read"), ("0 0.1 0 0.2\n1e-9 nan 1e-9 0.2\n", "finite"),
                                         ("0 0.1 0 0.2 0\n1e-9 0.1 1e-9 0.2 0\n", "columns"),
                                         ("0 0.1 0 0.2\n1e-9 0.1 2e-9 0.2\n", "disagree")])
def test_garbled_waveform_fails(tmp_path, text, match):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match=match):
        crosscheck.read_columns(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="cannot read"):
        crosscheck.read_columns(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("output, match", [("pos_ns = 1.2x\n", "cannot read"), ("pos_ns = nan\n", "cannot read"),
                                           ("pos_ns = 1\npos_ns = 2\n", "twice"), ("delay_ns = 1\n", "printed no pos_ns"),
                                           ("vos_mv = outside\n", "cannot read")])
def test_garbled_figures_fail(output, match):
    name = "vos_mv" if "vos_mv" in output else "pos_ns"
    with pytest.raises(CrosscheckError, match=match):
        crosscheck.figures(output, [name])


# the latch devices and held nodes of the extracted netlists

def test_latch_devices_of_the_extracted_netlists(extracted):
    fingers = {"XLPP": 8, "XLPN": 8, "XLNP": 2, "XLNN": 2, "XSWP": 8, "XSWN": 8}
    for cell in CELLS:
        found = crosscheck.latch_devices(crosscheck.extracted(cell, extracted), cell)
        assert {role: len(devices) for role, devices in found.items()} == fingers


def test_extracted_netlist_without_the_switches_fails(extracted, tmp_path):
    cell = crosscheck.DELAY_CELL
    path = edited_copy(extracted, tmp_path, cell, lambda text: re.sub(r"(?m)^X\S+ \S+ din\S*\s.*\n", "", text))
    with pytest.raises(CrosscheckError, match="no latch devices XSWN"):
        crosscheck.latch_devices(path, cell)


def test_extracted_netlist_with_a_finger_less_on_one_side_fails(extracted, tmp_path):
    cell = crosscheck.DELAY_CELL
    finger = r"^X\S+ (OUTN|lt)\S* OUTP\S* (OUTN|lt)\S* VDD\S* sky130_fd_pr__pfet_01v8_lvt .*\n"
    path = edited_copy(extracted, tmp_path, cell, without_first(finger))
    with pytest.raises(CrosscheckError, match="XLPP has 8 fingers and XLPN 7"):
        crosscheck.latch_devices(path, cell)


def test_schematic_netlist_is_not_flat():
    cell = crosscheck.DELAY_CELL
    with pytest.raises(CrosscheckError, match="is not flat"):
        crosscheck.latch_devices(crosscheck.schematic(cell), cell)


def test_held_netlist_holds_dip_and_din_inside_the_cell(extracted):
    cell = crosscheck.DELAY_CELL
    text = crosscheck.held_netlist(crosscheck.extracted(cell, extracted), cell, {"dip": 0.125, "din": -0.0625})
    _, _, lines = crosscheck.body(text, cell)
    assert "vhold_dip dip 0 0.125" in lines and "vhold_din din 0 -0.0625" in lines


def test_held_netlist_without_the_node_dip_fails(extracted, tmp_path):
    cell = crosscheck.DELAY_CELL
    path = edited_copy(extracted, tmp_path, cell, lambda text: re.sub(r"\bdip\b", "dipx", text))
    with pytest.raises(CrosscheckError, match="no node dip"):
        crosscheck.held_netlist(path, cell, {"dip": 0.1, "din": 0.1})


def test_wiring_sums_the_capacitors_of_one_net():
    path = CASES / "wiring.spice"
    assert crosscheck.wiring(path, "wiring", "OUTP") == pytest.approx(3.5e-15)
    assert crosscheck.wiring(path, "wiring", "OUTN") == pytest.approx(2.25e-15)


# benches and netlists

def test_netlist_with_other_ports_fails(tmp_path):
    root = case_root(tmp_path)
    path = root / crosscheck.SCHEMATICS / "latch_comparator.spice"
    path.write_text(path.read_text().replace("INP INN CLK OUTP OUTN", "INN INP CLK OUTP OUTN"))
    with pytest.raises(CrosscheckError, match="with the ports"):
        crosscheck.schematic("latch_comparator", root)
    (root / crosscheck.SCHEMATICS / "latch_comparator_nvt.spice").unlink()
    with pytest.raises(CrosscheckError, match="no "):
        crosscheck.schematic("latch_comparator_nvt", root)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no "):
        crosscheck.extracted(crosscheck.DELAY_CELL, tmp_path)


def test_bench_of_another_cell_fails(tmp_path):
    root = case_root(tmp_path)
    path = root / crosscheck.BENCHES / "latch_nvt_step.sp"
    path.write_text(path.read_text().replace("vss latch_comparator_nvt", "vss latch_comparator"))
    with pytest.raises(CrosscheckError, match="does not instantiate"):
        crosscheck.bench("latch_comparator_nvt", "step", root)


@pytest.mark.parametrize("deck, cells", [("benches/comparator/latch_step.sp", ["latch_comparator"]),
                                         ("benches/comparator/latch_nvt_step.sp", ["latch_comparator_nvt"]),
                                         ("benches/studies/latch_topology.sp", ["latch_comparator"]),
                                         ("benches/studies/latch_devices.sp", [])])
def test_bench_command_includes_the_latches_a_deck_instantiates(deck, cells):
    assert crosscheck.instantiated((ROOT / deck).read_text()) == cells


@pytest.mark.parametrize("text, match", [("title\n.include models.spice\nv1 a 0 1\n", "loads models"),
                                         ("* comment\nv1 a 0 1\n", "no title")])
def test_deck_with_models_or_without_title_fails(corner, text, match):
    with pytest.raises(CrosscheckError, match=match):
        crosscheck.assemble(text, [], corner)


@pytest.mark.parametrize("line", ["vclk clk 0 pulse(-0.25 0.25 10u 1n 1n 9.999u)",
                                  "vclk clk 0 pulse(-0.25 0.25 30u 1n 1n 9.999u 20u)",
                                  "vclk clk 0 pulse(-0.25 0.25 10u 1n 1n 9.9x9u 20u)"])
def test_garbled_clock_fails(line):
    with pytest.raises(CrosscheckError):
        crosscheck.read_clock(f"title\n{line}\n")


# offset at tt_cold on the schematic netlists, three samples of each latch

@pytest.mark.parametrize("sample", SAMPLES, ids=[f"{cell}-seed{seed}" for cell, seed in SAMPLES])
def test_search_falls_in_the_ramp_band(offsets, sample):
    searched, band = offsets[sample]
    assert crosscheck.compare_offset(band, searched) == []


def test_samples_are_large_enough_and_of_both_signs(offsets):
    for cell in CELLS:
        found = [offsets[(cell, seed)][0] for seed in crosscheck.SEEDS]
        assert min(found) < 0 < max(found)
        assert min(abs(value) for value in found) > 2e-3


def test_ramp_bands_are_narrow(offsets):
    step = 2 * crosscheck.FINE_SPAN / crosscheck.FINE_PERIODS
    for sample, (_, (low, high)) in offsets.items():
        assert 0 < high - low <= (crosscheck.DITHER + 1) * step * (1 + 1e-6), sample


@pytest.mark.parametrize("change", [lambda value: -value, lambda value: 2 * value, lambda value: value / 2],
                         ids=["sign", "doubled", "halved"])
def test_wrong_offset_fails(offsets, change):
    for sample, (searched, band) in offsets.items():
        assert len(crosscheck.compare_offset(band, change(searched))) == 1, sample


@pytest.mark.parametrize("searched, misses", [(-6.10e-3 + MARGIN + JUST * 1e-3, 1), (-6.10e-3 + MARGIN - JUST * 1e-3, 0),
                                              (-6.15e-3 - MARGIN - JUST * 1e-3, 1), (-6.15e-3 - MARGIN + JUST * 1e-3, 0)])
def test_offset_just_past_the_band_on_either_side(searched, misses):
    assert len(crosscheck.compare_offset((-6.15e-3, -6.10e-3), searched)) == misses


@pytest.mark.parametrize("band, searched, match", [((float("nan"), 1e-3), 1e-3, "not a finite number"),
                                                   ((0.0, 1e-3), None, "not a finite number"),
                                                   ((0.0, float("inf")), 1e-3, "not a finite number"),
                                                   ((2e-3, 1e-3), 1e-3, "high to low"),
                                                   (1e-3, 1e-3, "not a low and a high")])
def test_garbled_offset_fails(band, searched, match):
    with pytest.raises(CrosscheckError, match=match):
        crosscheck.compare_offset(band, searched)


def decisions(signs):
    return [(index * 1e-3, sign == "+") for index, sign in enumerate(signs)]


@pytest.mark.parametrize("signs, expected", [("--++", (1e-3, 2e-3)), ("--+-++", (1e-3, 4e-3)),
                                             ("-+-+-++", (0.0, 5e-3))])
def test_bracket_spans_the_change(signs, expected):
    assert crosscheck.bracket(decisions(signs)) == pytest.approx(expected)


def test_bracket_of_alternating_decisions_just_past_the_limit_fails():
    limit = crosscheck.DITHER
    assert crosscheck.bracket(decisions("--" + "+-" * (limit // 2) + "++"))
    with pytest.raises(CrosscheckError, match="alternate over"):
        crosscheck.bracket(decisions("--" + "+-" * (limit // 2) + "-+" + "++"))


@pytest.mark.parametrize("signs", ["---", "+++", "+-+", "-+-", ""])
def test_ramp_that_does_not_cross_fails(signs):
    with pytest.raises(CrosscheckError, match="does not run from OUTN high to OUTP high"):
        crosscheck.bracket(decisions(signs))


def test_ramp_waveform_that_ends_early_fails():
    clock = crosscheck.Clock(10e-6, 10e-6, 20e-6)
    times = np.linspace(0, 30e-6, 301)
    level = np.zeros(301)
    with pytest.raises(CrosscheckError, match="ends before period 2"):
        crosscheck.ramp_decisions(times, [level, level, level], clock, 2)
