import importlib.util
import math
import os
import re
import shutil
import statistics
from pathlib import Path

import pytest

from conftest import ROOT, tool


def load_crosscheck():
    path = ROOT / "cells" / "ct_comparator" / "crosscheck.py"
    spec = importlib.util.spec_from_file_location("comparator_crosscheck", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crosscheck = load_crosscheck()
CrosscheckError = crosscheck.CrosscheckError

# the project's configuration by default; a trial configuration (a stand-in netlist) can be named instead
CONFIG = Path(os.environ.get("NORTHRESH_COMPARATOR_CONFIG", "signoff/comparator.toml"))
CORNER = "tt_cold"
TOLERANCE = crosscheck.DELAY_TOLERANCE
JUST = 1e-6


@pytest.fixture(scope="session")
def delay(tmp_path_factory):
    tool("ngspice")
    tool("signoff")
    folder = tmp_path_factory.mktemp("comparator_delay")
    try:
        edges = crosscheck.estimate_delay(CONFIG, CORNER, folder / "hand")
        figures, _ = crosscheck.bench_delay(CONFIG, CORNER, folder / "ct_step")
    except CrosscheckError as error:
        pytest.fail(str(error))
    return edges, figures


@pytest.fixture(scope="session")
def offset(tmp_path_factory):
    tool("ngspice")
    tool("signoff")
    folder = tmp_path_factory.mktemp("comparator_offset")
    try:
        estimate = crosscheck.estimate_offset(CONFIG, CORNER, folder / "hand")
        samples, _ = crosscheck.bench_offset(CONFIG, CORNER, folder / "ct_offset")
    except CrosscheckError as error:
        pytest.fail(str(error))
    return estimate, samples, folder / "ct_offset" / "spec" / "ct_offset"


def microseconds(edges):
    return {name: edge.total * 1e6 for name, edge in edges.items()}


# delay at tt_cold

def test_delay_agrees_with_bench(delay):
    edges, figures = delay
    assert crosscheck.compare_delay(microseconds(edges), figures) == []


def test_estimate_set_against_the_other_edge_fails(delay):
    edges, figures = delay
    assert abs(figures["rise_us"] - figures["fall_us"]) > TOLERANCE * max(figures["rise_us"], figures["fall_us"])
    estimates = microseconds(edges)
    swapped = {"rise": estimates["fall"], "fall": estimates["rise"]}
    assert sorted(miss.what for miss in crosscheck.compare_delay(swapped, figures)) == ["fall_us", "rise_us"]


def test_edges_move_o1_towards_the_trip_point(delay):
    edges, _ = delay
    assert edges["rise"].start < edges["rise"].trip < edges["fall"].start
    assert all(current > 0 for current in edges["rise"].currents)
    assert all(current < 0 for current in edges["fall"].currents)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio, misses", [
    (1 + TOLERANCE + JUST, True),
    (1 - TOLERANCE - JUST, True),
    (1 + TOLERANCE - JUST, False),
    (1 - TOLERANCE + JUST, False),
])
def test_tolerance_edges(edge, ratio, misses):
    figures = {"rise_us": 6.4, "fall_us": 5.6}
    estimates = {"rise": 6.4, "fall": 5.6}
    estimates[edge] *= ratio
    found = [miss.what for miss in crosscheck.compare_delay(estimates, figures)]
    assert found == ([f"{edge}_us"] if misses else [])


@pytest.mark.parametrize("estimates, figures", [
    ({"rise": 6.4, "fall": 5.6}, {"rise_us": 5.6, "fall_us": 6.4}),
    ({"rise": 5.6, "fall": 6.4}, {"rise_us": 6.4, "fall_us": 5.6}),
])
def test_unequal_edges_swapped_miss_in_both_orders(estimates, figures):
    assert len(crosscheck.compare_delay(estimates, figures)) == 2


@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_misses(factor):
    misses = crosscheck.compare_delay({"rise": 6.4 * factor, "fall": 5.6 * factor}, {"rise_us": 6.4, "fall_us": 5.6})
    assert len(misses) == 2


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -6.4])
def test_unusable_figure_misses(value):
    assert len(crosscheck.compare_delay({"rise": 6.4, "fall": 5.6}, {"rise_us": value, "fall_us": 5.6})) == 1


@pytest.mark.parametrize("estimates, figures", [
    ({"rise": 6.4, "fall": 5.6}, {"rise_us": 6.4}),
    ({"rise": 6.4, "fall": 5.6}, {"fall_us": 5.6, "delay_us": 6.4}),
    ({"rise": 6.4}, {"rise_us": 6.4, "fall_us": 5.6}),
])
def test_missing_figure_cannot_run(estimates, figures):
    with pytest.raises(CrosscheckError):
        crosscheck.compare_delay(estimates, figures)


PRINTED = "ct_step tt_cold: rise=2.6387e-05, fall=0.00012557, delay_us=6.3772, rise_us=6.3772, fall_us=5.5559"


def test_printed_figures_are_read():
    figures = crosscheck.delay_figures(f"{PRINTED}\nrow ct_delay, measured on the schematic\n", CORNER)
    assert (figures["rise_us"], figures["fall_us"]) == (6.3772, 5.5559)


@pytest.mark.parametrize("output", [
    PRINTED.replace("fall_us=5.5559", "fall_us=5.55.59"),
    PRINTED.replace("rise_us=6.3772", "rise_us=nan"),
    PRINTED.replace(", fall_us=5.5559", ""),
    PRINTED.replace("tt_cold", "tt_hot"),
    f"{PRINTED}\n{PRINTED}",
    "",
])
def test_garbled_or_missing_printed_figure_fails(output):
    with pytest.raises(CrosscheckError):
        crosscheck.delay_figures(output, CORNER)


# the bench and the netlist as read

def test_step_bench_is_read():
    step = crosscheck.read_step(ROOT / crosscheck.STEP_DECK)
    assert (step.low, step.high) == (-0.01, 0.01)
    assert math.isclose(step.ramp, 10e-9) and math.isclose(step.load, 100e-15)


@pytest.mark.parametrize("old, new", [
    ("vinp inp 0 pwl(", "vinp inp 0 sin("),
    ("cout out 0 100f", "cout out 0 100x"),
    ("20.01u 10m", "20.01u -20m"),
])
def test_garbled_step_bench_fails(tmp_path, old, new):
    deck = tmp_path / "ct_step.sp"
    text = (ROOT / crosscheck.STEP_DECK).read_text()
    assert old in text
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(CrosscheckError):
        crosscheck.read_step(deck)


NETLIST = """.subckt inv_a A Y VDD VSS
XP Y A VDD A sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XN Y A VSS A sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
.ends
.subckt ct_comparator INP INN OUT IBIAS VDD VSS
XPAIR d4 d5 INN INP tail VSS diff_pair_dp_w80_l0p5_f16
XLOADB d5 o1 VSS VSS current_mirror_n_w80_l0p5_f8_r1_o1
XINV1 o1 n1 VDD VSS inv_a
XINV2 n1 OUT VDD VSS inv_a
.ends
"""


def test_chain_copies_are_renamed():
    lines = crosscheck.comparator_lines(NETLIST)
    copy = crosscheck.chain_lines(lines, "_7", {"n1": "n1_7", "out": "out_7"})
    assert copy == ["XINV1_7 o1 n1_7 vdd vss inv_a", "XINV2_7 n1_7 out_7 vdd vss inv_a"]


@pytest.mark.parametrize("old, new", [
    ("XINV2 n1 OUT VDD VSS inv_a\n", ""),
    (".subckt ct_comparator INP INN OUT", ".subckt ct_comparator INP IN OUT"),
    ("XINV1 o1 n1", "XINV1 o2 n1"),
    (".subckt ct_comparator", ".subckt nokit_comparator"),
])
def test_unexpected_netlist_fails(old, new):
    with pytest.raises(CrosscheckError):
        crosscheck.comparator_lines(NETLIST.replace(old, new, 1))


def test_missing_netlist_fails(tmp_path):
    config = tmp_path / "comparator.toml"
    config.write_text(f'[[cell]]\nname = "ct_comparator"\nschematic = "{tmp_path / "none.spice"}"\n')
    with pytest.raises(CrosscheckError, match="make comparator"):
        crosscheck.netlist_path(config)


@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("20.01u", 20.01e-6), ("-10m", -0.01), ("1meg", 1e6),
                                         ("2.5e-3", 2.5e-3)])
def test_spice_numbers(text, value):
    assert math.isclose(crosscheck.spice_number(text), value)


@pytest.mark.parametrize("text", ["", "10x", "1.2.3", "m"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CrosscheckError):
        crosscheck.spice_number(text)


# offset at tt_cold

def test_offset_agrees_with_budget(offset):
    estimate, samples, _ = offset
    assert crosscheck.compare_offset(estimate.predicted * 1e3, crosscheck.sample_sigma(samples)) == []


def test_inverter_share_is_small(offset):
    estimate, _, _ = offset
    assert estimate.inverter < 0.1 * estimate.budget


def test_budget_is_the_opamps():
    assert math.isclose(crosscheck.budget_sigma(ROOT / crosscheck.BUDGET, CORNER) * 1e3, 2.517, abs_tol=5e-4)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(CrosscheckError):
        crosscheck.budget_sigma(tmp_path, CORNER)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_scaled_sigma_misses(offset, factor):
    estimate, samples, _ = offset
    mean = statistics.fmean(samples.values())
    scaled = {seed: mean + factor * (value - mean) for seed, value in samples.items()}
    assert len(crosscheck.compare_offset(estimate.predicted * 1e3, crosscheck.sample_sigma(scaled))) == 1


@pytest.mark.parametrize("ratio, misses", [
    (1 + crosscheck.OFFSET_TOLERANCE + JUST, True),
    (1 - crosscheck.OFFSET_TOLERANCE - JUST, True),
    (1 + crosscheck.OFFSET_TOLERANCE - JUST, False),
    (1 - crosscheck.OFFSET_TOLERANCE + JUST, False),
])
def test_offset_tolerance_edges(ratio, misses):
    assert bool(crosscheck.compare_offset(2.6 * ratio, 2.6)) is misses


@pytest.mark.parametrize("drop, add", [([17], {}), ([], {31: 1.0}), ([1], {0: 1.0})])
def test_wrong_sample_count_fails(drop, add):
    samples = {seed: float(seed % 7) for seed in range(1, crosscheck.SAMPLES + 1) if seed not in drop} | add
    with pytest.raises(CrosscheckError):
        crosscheck.sample_sigma(samples)


def test_non_finite_sample_fails():
    samples = {seed: float(seed % 7) for seed in range(1, crosscheck.SAMPLES + 1)} | {5: math.nan}
    with pytest.raises(CrosscheckError):
        crosscheck.sample_sigma(samples)


@pytest.fixture
def sample_folders(offset, tmp_path):
    _, _, folder = offset
    copy = tmp_path / "ct_offset"
    for run in sorted(folder.glob(f"{CORNER}_sample_*")):
        (copy / run.name).mkdir(parents=True)
        for name in ("run.sp", "run.log"):
            shutil.copy(run / name, copy / run.name / name)
    return copy


def test_copied_samples_read_the_same(offset, sample_folders):
    _, samples, _ = offset
    assert crosscheck.offset_samples(sample_folders, CORNER) == samples


def test_missing_sample_folder_fails(sample_folders):
    shutil.rmtree(sample_folders / f"{CORNER}_sample_12")
    with pytest.raises(CrosscheckError, match="absent \\[12\\]"):
        crosscheck.sample_sigma(crosscheck.offset_samples(sample_folders, CORNER))


@pytest.mark.parametrize("replacement", ["vos_mv = 1.2.3", "vos_mv = nan", ""])
def test_garbled_sample_line_fails(sample_folders, replacement):
    log = sample_folders / f"{CORNER}_sample_3" / "run.log"
    text = log.read_text()
    assert re.search(r"(?m)^vos_mv = .*$", text)
    log.write_text(re.sub(r"(?m)^vos_mv = .*$", replacement, text, count=1))
    with pytest.raises(CrosscheckError):
        crosscheck.offset_samples(sample_folders, CORNER)
