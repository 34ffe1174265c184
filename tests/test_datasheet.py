import shutil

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
    assert datasheet.extreme_corners(values_of("phase_margin", [60, 55, 70, 61, 62, 63])) == ("tt_hot", "ss_cold")
    assert datasheet.extreme_corners(values_of("phase_margin", [60, 70, 55, 61, 62, 63])) == ("ss_cold", "tt_hot")


def test_extreme_corners_without_the_row_fail():
    with pytest.raises(DatasheetError):
        datasheet.extreme_corners(values_of("ugf", [1, 2, 3, 4, 5, 6]))


def test_worst_under_a_max_is_the_largest_either_order():
    spec = {"max": 15}
    assert datasheet.worst_and_margin(spec, [-8.0, 9.0]) == (9.0, 6.0)
    assert datasheet.worst_and_margin(spec, [9.0, -8.0]) == (9.0, 6.0)


def test_worst_over_a_min_is_the_least_either_order():
    spec = {"min": 20}
    assert datasheet.worst_and_margin(spec, [20.3, 26.0]) == pytest.approx((20.3, 0.3))
    assert datasheet.worst_and_margin(spec, [26.0, 20.3]) == pytest.approx((20.3, 0.3))


def test_margin_just_past_a_limit_is_negative():
    assert datasheet.worst_and_margin({"min": 20}, [19.99])[1] < 0
    assert datasheet.worst_and_margin({"max": 2}, [2.01])[1] < 0
    assert datasheet.worst_and_margin({}, [1.0]) == (None, None)


def test_pending_rows_of_the_opamp_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("opamp:spec:ugf*      reason one\nunbuilt:opamp:lef   reason two\n"
                    "unbuilt:comparator:x  other block\nmultiplier:spec:k*  other block\n")
    assert datasheet.pending_rows(path) == [("opamp:spec:ugf*", "reason one"), ("unbuilt:opamp:lef", "reason two")]
    with pytest.raises(DatasheetError):
        datasheet.pending_rows(tmp_path / "absent")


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
