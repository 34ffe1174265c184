import json
import shutil

import numpy as np
import pytest

from conftest import ROOT, replace_once
from northresh_cells import datasheet, runs
from northresh_cells.datasheet import DatasheetError

# report.json and values.csv of a signoff run on the layout netlist, and the loop bench's curves at the
# corners of the least and the greatest phase margin
FIXTURES = ROOT / "tests" / "fixtures" / "views"
LOOP_CORNERS = ["ff_cold", "ff_hot"]
CORNERS = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 30
SECTIONS = ["# ulv_opamp datasheet", "## Pins", "## Figures by corner", "## Offset", "## Loop gain",
            "## Step response", "## Layout", "## Open items"]
PICTURES = ["ulv_opamp_offset.png", "ulv_opamp_bode.png", "ulv_opamp_step.png"]


def write_samples(folder, corner, count):
    """Mismatch sample folders as signoff leaves them, with made-up offsets spread over a few millivolts."""
    for seed in range(1, count + 1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* sample\n.option seed={seed}\n")
        (sample / "run.log").write_text(f"vos_mv = {(seed - count / 2) * 0.3 + CORNERS.index(corner) * 0.1:.4f}\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(FIXTURES / "report.json", folder / "report.json")
    shutil.copy(FIXTURES / "values.csv", folder / "spec" / "values.csv")
    for corner in LOOP_CORNERS:
        (folder / "spec" / "loop" / corner).mkdir(parents=True)
        shutil.copy(FIXTURES / "loop" / corner / "bode.txt", folder / "spec" / "loop" / corner / "bode.txt")
    for corner in CORNERS:
        write_samples(folder, corner, SAMPLES)
    return folder


def edit(run, old, new):
    replace_once(run / "spec" / "values.csv", old, new)


def write(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:opamp:lef                   LEF view is not written\n"
                       "unbuilt:comparator:ct_comparator    continuous-time comparator is not built\n")
    return datasheet.write(run, doc=tmp_path / "doc", work=tmp_path / "work", pending=pending)


# inputs that must fail before anything is simulated

@pytest.mark.parametrize("old, new", [
    ("ugf,ss_cold,26.4997,kHz,layout\n", ""),
    ("dc_gain_cm50,ff_hot vcm=-0.05,52.5941,dB,layout\n", ""),
    ("area,the bounding box of ulv_opamp,16052.8498,um2,layout\n", ""),
    ("psrr,ss_cold,44.412,dB,layout\n", ""),
])
def test_values_with_a_row_missing_fail(run, tmp_path, old, new):
    edit(run, old, new)
    with pytest.raises(DatasheetError):
        write(run, tmp_path)
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("old, new", [
    ("phase_margin,ff_cold,58.1381", "phase_margin,ff_cold,58.13.81"),
    ("supply_current,ff_hot,1.37997", "supply_current,ff_hot,"),
    ("swing_high,ss_hot,4.46927,mV,layout", "swing_high,ss_hot,4.46927,mV"),
    ("swing_low,ff_hot,0.952413,mV", "swing_low,ff_hot,0.952413,V"),
])
def test_values_with_a_garbled_line_fail(run, tmp_path, old, new):
    edit(run, old, new)
    with pytest.raises(ValueError):
        write(run, tmp_path)
    assert not (tmp_path / "work").exists()


def test_missing_report_fails(run, tmp_path):
    (run / "report.json").unlink()
    with pytest.raises(runs.RunError):
        write(run, tmp_path)


def test_missing_loop_curve_fails(run, tmp_path):
    (run / "spec" / "loop" / "ff_hot" / "bode.txt").unlink()
    with pytest.raises(DatasheetError, match="loop/ff_hot/bode.txt is missing"):
        write(run, tmp_path)
    assert not (tmp_path / "work").exists()


def test_missing_offset_sample_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "offset" / "ss_hot_sample_7")
    with pytest.raises(DatasheetError, match="29 offset samples at ss_hot"):
        write(run, tmp_path)


# picks and margins

def values_of(row, numbers):
    return [runs.Value(row, corner, "", value, "deg", "layout") for corner, value in zip(CORNERS, numbers)]


def test_extreme_corners_either_order():
    values = values_of("phase_margin", [60, 55, 70, 61, 62, 63])
    assert datasheet.extreme_corners(values, "phase_margin") == ("tt_hot", "ss_cold")
    values = values_of("phase_margin", [60, 70, 55, 61, 62, 63])
    assert datasheet.extreme_corners(values, "phase_margin") == ("ss_cold", "tt_hot")


def test_extreme_corners_of_the_row_named():
    values = values_of("phase_margin", [60, 55, 70, 61, 62, 63]) + values_of("ct_delay", [9, 8, 7, 6, 12, 11])
    assert datasheet.extreme_corners(values, "ct_delay") == ("ss_hot", "ff_cold")


def test_extreme_corners_without_the_row_fail():
    with pytest.raises(DatasheetError):
        datasheet.extreme_corners(values_of("ugf", [1, 2, 3, 4, 5, 6]), "phase_margin")


def test_worst_under_a_max_is_the_largest_either_order():
    spec = {"max": 15}
    assert datasheet.worst_and_margin(spec, [-8.0, 9.0]) == (9.0, 6.0)
    assert datasheet.worst_and_margin(spec, [9.0, -8.0]) == (9.0, 6.0)


def test_worst_over_a_min_is_the_least_either_order():
    spec = {"min": 20}
    assert datasheet.worst_and_margin(spec, [20.3, 26.0]) == pytest.approx((20.3, 0.3))
    assert datasheet.worst_and_margin(spec, [26.0, 20.3]) == pytest.approx((20.3, 0.3))


def test_worst_between_two_limits_is_the_nearer_either_order():
    spec = {"min": 0, "max": 10}
    assert datasheet.worst_and_margin(spec, [1.5, 9.0]) == (9.0, 1.0)
    assert datasheet.worst_and_margin(spec, [9.0, 1.5]) == (9.0, 1.0)
    assert datasheet.worst_and_margin(spec, [0.5, 8.0]) == (0.5, 0.5)
    assert datasheet.worst_and_margin(spec, [8.0, 0.5]) == (0.5, 0.5)


def test_margin_just_past_a_limit_is_negative():
    assert datasheet.worst_and_margin({"min": 20}, [19.99])[1] < 0
    assert datasheet.worst_and_margin({"max": 2}, [2.01])[1] < 0
    assert datasheet.worst_and_margin({"min": 0, "max": 10}, [10.01])[1] < 0
    assert datasheet.worst_and_margin({"min": 0, "max": 10}, [-0.01])[1] < 0
    assert datasheet.worst_and_margin({}, [1.0]) == (None, None)


def test_pending_rows_of_the_opamp_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("opamp:spec:ugf*      reason one\nunbuilt:opamp:lef   reason two\n"
                    "unbuilt:comparator:x  other block\nmultiplier:spec:k*  other block\n")
    prefixes = runs.read_views(runs.views_path("ulv_opamp")).pending
    assert datasheet.pending_rows(path, prefixes) == [("opamp:spec:ugf*", "reason one"),
                                                      ("unbuilt:opamp:lef", "reason two")]
    with pytest.raises(DatasheetError):
        datasheet.pending_rows(tmp_path / "absent", prefixes)


def test_garbled_plot_data_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" 1.0 60.0 1.0 -1.0\n 2.0 6x.0 2.0 -2.0\n")
    with pytest.raises(DatasheetError):
        datasheet.read_columns(path)
    with pytest.raises(DatasheetError):
        datasheet.read_columns(tmp_path / "absent.txt")


# a good input; the schematic is named in place of the layout so that the plots' runs take seconds

def test_good_input_writes_every_section(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",layout\n", ",schematic\n"))
    path = write(run, tmp_path)
    text = path.read_text()
    for heading in SECTIONS:
        assert f"\n{heading}\n" in f"\n{text}"
    for picture in PICTURES:
        png = tmp_path / "doc" / picture
        assert png.is_file() and 0 < png.stat().st_size < datasheet.LARGEST_PNG
        assert f"]({picture})" in text
    assert "There is no layout picture" in text
    assert "| ugf |  | kHz | at least 20 | 32.73 |" in text
    assert "| offset | 3sigma of 30 samples | mV | at most 15 | -7.164 / 5.586 |" in text
    assert "ff_cold (58.14 deg in the run) and ff_hot (62.28 deg)" in text
    assert "| unbuilt:opamp:lef | LEF view is not written |" in text
    assert "comparator" not in text
    assert "commit " in text


# mismatch samples as signoff leaves them

def run_folder(parent, name, seed_line, log):
    folder = parent / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at tt, 0.5 V, 0 C\n{seed_line}\n.temp 0\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


GOOD_LOG = ("No. of Data Rows : 1\nvos_mv = -0.655601\nvos_neg_mv = 0.655601\n"
            "Note: Simulation executed from .control section\n")


def test_a_run_folder_is_read(tmp_path):
    folder = run_folder(tmp_path, "tt_cold_sample_1", ".option seed=1 ", GOOD_LOG)
    assert runs.read_sample(folder) == (1, -0.655601)
    assert runs.read_sample(folder, "vos_neg_mv") == (1, 0.655601)


@pytest.mark.parametrize("log", [
    None,
    "",
    "No. of Data Rows : 1\nNote: Simulation executed from .control section\n",
    "vos_mv = \n",
    "vos_mv = -0.6556.01\n",
    "vos_mv = nan\n",
    "vos_mv = -0.655601\nvos_mv = -0.655601\n",
    "vos_mv = 1.2 mV\n",
])
def test_missing_or_garbled_sample_output_fails(tmp_path, log):
    run_folder(tmp_path, "tt_cold_sample_1", ".option seed=1", log)
    with pytest.raises(runs.RunError):
        runs.read_samples(tmp_path, "tt_cold")


@pytest.mark.parametrize("seed_line", ["", ".option seed=", ".option seed=1\n.option seed=2"])
def test_unknown_seed_fails(tmp_path, seed_line):
    folder = run_folder(tmp_path, "tt_cold_sample_1", seed_line, GOOD_LOG)
    with pytest.raises(runs.RunError):
        runs.read_sample(folder)


def test_a_seed_twice_fails(tmp_path):
    run_folder(tmp_path, "tt_cold_sample_1", ".option seed=1", GOOD_LOG)
    run_folder(tmp_path, "tt_cold_sample_2", ".option seed=1", GOOD_LOG)
    with pytest.raises(runs.RunError):
        runs.read_samples(tmp_path, "tt_cold")


def test_no_sample_at_the_corner_fails(tmp_path):
    run_folder(tmp_path, "ff_hot_sample_1", ".option seed=1", GOOD_LOG)
    with pytest.raises(runs.RunError):
        runs.read_samples(tmp_path, "tt_cold")


# the comparator, from a run made up in signoff's format (tests/cases/datasheet_comparator) with the limits'
# rows and the project's ct_resolve row; the step waveforms and offset samples are written here

COMPARATOR = ROOT / "tests" / "cases" / "datasheet_comparator"
STEP_CORNERS = ["ff_hot", "ss_cold", "tt_cold"]


@pytest.fixture
def comparator(tmp_path):
    folder = tmp_path / "comparator"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(COMPARATOR / "report.json", folder / "report.json")
    shutil.copy(COMPARATOR / "values.csv", folder / "spec" / "values.csv")
    for seed in range(1, SAMPLES + 1):
        sample = folder / "spec" / "ct_offset" / f"tt_cold_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* sample\n.option seed={seed}\n")
        (sample / "run.log").write_text(f"vos_mv = {(seed - 15.5) * 0.25 + 0.4:.4f}\nrise_us = 1\n")
    time = np.linspace(0, 220e-6, 400)
    for number, corner in enumerate(CORNERS):
        inp = np.where((time > 20e-6) & (time < 120e-6), 0.01, -0.01)
        out = np.where((time > 30e-6 + number * 1e-6) & (time < 130e-6 + number * 1e-6), 0.25, -0.25)
        (folder / "spec" / "ct_step" / corner).mkdir(parents=True)
        np.savetxt(folder / "spec" / "ct_step" / corner / "step.txt", np.column_stack([time, inp, time, out]))
    views = tmp_path / "views.toml"
    views.write_text((ROOT / "cells" / "ct_comparator" / "views.toml").read_text())
    replace_once(views, 'config = "signoff/comparator.toml"',
                 'config = "tests/cases/datasheet_comparator/comparator.toml"')
    return folder, views


def write_comparator(comparator, tmp_path):
    run, views = comparator
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:opamp:lef                   LEF view is not written\n"
                       "unbuilt:comparator:ct_comparator    continuous-time comparator is not built\n"
                       "unbuilt:comparator:latch_comparator dynamic latch is not built\n"
                       "comparator:spec:run                 tool: no binding row is measured\n")
    return datasheet.write(run, views=views, doc=tmp_path / "doc", work=tmp_path / "work", pending=pending)


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, text
    return found[0]


def test_comparator_datasheet_from_the_run_alone(comparator, tmp_path):
    text = write_comparator(comparator, tmp_path).read_text()
    for heading in ["# ct_comparator datasheet", "## Pins", "## Figures by corner", "## Offset", "## Step response",
                    "## Layout", "## Open items"]:
        assert f"\n{heading}\n" in f"\n{text}"
    assert "## Loop gain" not in text and "simulated" not in text
    assert not (tmp_path / "work").exists() and not (tmp_path / "work.toml").exists()
    for picture in ["ct_comparator_offset.png", "ct_comparator_step.png"]:
        png = tmp_path / "doc" / picture
        assert png.is_file() and 0 < png.stat().st_size < datasheet.LARGEST_PNG
        assert f"]({picture})" in text
    assert not (tmp_path / "doc" / "ct_comparator_bode.png").exists()

    assert "| OUT | output | rail-to-rail logic output |" in text
    assert line_of(text, "| ct_resolve |  |").endswith("| at least 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 0 | pass |")
    assert line_of(text, "| ct_offset |").startswith(
        "| ct_offset | 3sigma of 30 samples | mV | none (stretch) | -6.203 / 7.003 |  |  |  |  |  |")
    assert "| ct_delay |  | us | none (stretch) | 12.41 |" in text
    assert "mismatch sample of the ct_offset bench in the run, at each corner of the ct_offset row" in text
    assert "at the corners of the least and the greatest delay and at tt_cold" in text
    assert "| corner | delay (us) |\n|---|---|\n| ff_hot | 7.603 |\n| ss_cold | 16.09 |\n| tt_cold | 12.41 |" in text
    assert "The area was not measured" in text
    assert "The run passed every row of the specification." in text
    assert "| unbuilt:comparator:ct_comparator | continuous-time comparator is not built |" in text
    assert "| comparator:spec:run | tool: no binding row is measured |" in text
    assert "latch_comparator" not in text and "opamp:lef" not in text


def test_comparator_area_from_the_run_figures(comparator, tmp_path):
    run, _ = comparator
    replace_once(run / "report.json", '"spec.ct_delay"', '"ct_comparator.area_um2": 7635.24, "spec.ct_delay"')
    text = write_comparator(comparator, tmp_path).read_text()
    assert "The area of the layout is 7635 um2, the bounding box that signoff's layout checks measured." in text
    assert "The area was not measured" not in text


def test_comparator_miss_is_listed(comparator, tmp_path):
    run, _ = comparator
    replace_once(run / "spec" / "values.csv", "ct_resolve,ss_hot,2,", "ct_resolve,ss_hot,1,")
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0] |= {"status": "fail", "text": "1 (at least 2) at ss_hot; 6 values from 1 to 2"}
    report["checks"]["spec"]["items"].append({"name": "latch_delay", "status": "fail", "text": "another cell's row"})
    (run / "report.json").write_text(json.dumps(report))
    text = write_comparator(comparator, tmp_path).read_text()
    assert line_of(text, "| ct_resolve |  |").endswith("| 2 | 2 | 2 | 1 | 2 | 2 | 1 | -1 | fail |")
    assert "| ct_resolve | fail | 1 (at least 2) at ss_hot; 6 values from 1 to 2 |" in text
    assert "latch_delay" not in text


def test_comparator_step_corners_follow_the_delay_either_order(comparator, tmp_path):
    run, _ = comparator
    replace_once(run / "spec" / "values.csv", "ct_delay,ss_cold,16.0892,", "ct_delay,ss_cold,5.1,")
    text = write_comparator(comparator, tmp_path).read_text()
    assert "| corner | delay (us) |\n|---|---|\n| ss_cold | 5.1 |\n| ss_hot | 12.94 |\n| tt_cold | 12.41 |" in text


def test_comparator_without_its_step_waveform_fails(comparator, tmp_path):
    run, _ = comparator
    (run / "spec" / "ct_step" / "ss_cold" / "step.txt").unlink()
    with pytest.raises(DatasheetError, match="ct_step/ss_cold/step.txt is missing"):
        write_comparator(comparator, tmp_path)


def test_comparator_missing_offset_sample_fails(comparator, tmp_path):
    run, _ = comparator
    shutil.rmtree(run / "spec" / "ct_offset" / "tt_cold_sample_30")
    with pytest.raises(DatasheetError, match="29 ct_offset samples at tt_cold"):
        write_comparator(comparator, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("ct_resolve,ff_hot,2,,layout\n", ""),
    ("ct_delay,tt_hot,9.83051,us,layout\n", ""),
    ('ct_offset,"tt_cold, 3sigma of 30 samples",7.002556323122128,mV,layout\n', ""),
    ('ct_offset,"tt_cold, 3sigma', 'ct_offset,"tt_hot, 3sigma'),
    ("ct_hysteresis,ff_cold,0.0597,mV", "ct_hysteresis,ff_cold,0.0597,V"),
])
def test_comparator_values_with_a_row_missing_or_garbled_fail(comparator, tmp_path, old, new):
    run, _ = comparator
    replace_once(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError):
        write_comparator(comparator, tmp_path)
