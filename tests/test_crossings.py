import shutil
from pathlib import Path

import pytest

from conftest import ROOT, replace_once
from northresh_cells import crossings, runs as run_readers
from northresh_cells.crossings import CrossingsError, main, table

# signoff's own spec files from two crossing runs of the schematic, and from the same two on the extracted netlist
FIXTURES = ROOT / "tests" / "fixtures" / "crossings"
EXTRACTED = ROOT / "tests" / "fixtures" / "crossings_extracted"
CROSSINGS = ["ff_hot_low_supply", "ss_hot_mim_low"]
BENCHES = ["loop", "supply", "swing", "startup"]


def copy_runs(fixtures, folder):
    shutil.copytree(fixtures, folder, dirs_exist_ok=True)
    for crossing in CROSSINGS:
        for bench in BENCHES:
            (folder / crossing / "spec" / bench / crossing).mkdir(parents=True)
    return folder


@pytest.fixture
def runs(tmp_path):
    return copy_runs(FIXTURES, tmp_path)


@pytest.fixture
def extracted(tmp_path):
    return copy_runs(EXTRACTED, tmp_path)


def edit(runs, crossing, name, old, new):
    replace_once(runs / crossing / "spec" / name, old, new)


def drop_row(runs, crossing, row, about):
    for name, start in (("values.csv", f"{row},"), ("table.md", f"| {about}")):
        path = runs / crossing / "spec" / name
        lines = path.read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(start)]
        assert len(kept) < len(lines)
        path.write_text("".join(kept))


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(found) == 1, text
    return found[0]


# gathering

def test_table_keeps_signoffs_words(runs):
    text = table(runs, CROSSINGS, BENCHES)
    assert text.splitlines()[0] == "| Row | Unit | ff_hot_low_supply | ss_hot_mim_low |"
    assert line_of(text, "ugf") == "| ugf | kHz | 16.16, missed | 31.98, met |"
    assert line_of(text, "phase_margin") == "| phase_margin | deg | 75.4, met | 48.78, missed |"
    assert line_of(text, "startup_settle") == "| startup_settle | mV | 0.13, met (stretch) | 1.357, missed (stretch) |"


def test_table_lists_each_point_of_a_row(runs):
    text = table(runs, CROSSINGS, BENCHES)
    assert line_of(text, "ugf_cm50") == ("| ugf_cm50 | kHz | 27.02 at vcm=0.05 / 6.279 at vcm=-0.05, missed"
                                         " | 32.83 at vcm=0.05 / 29.39 at vcm=-0.05, met |")


def test_status_is_not_judged_here(runs):
    edit(runs, "ff_hot_low_supply", "table.md", "| 16.157 | 16.157 | missed on the schematic |",
         "| 16.157 | 16.157 | met on the schematic |")
    assert line_of(table(runs, CROSSINGS, BENCHES), "ugf") == "| ugf | kHz | 16.16, met | 31.98, met |"


def test_command_writes_the_table(runs, capsys):
    assert main([str(runs), *CROSSINGS, "--benches", *BENCHES]) == 0
    assert "| dc_gain | dB | 46.51, met | 53.96, met |" in capsys.readouterr().out


# what must fail

def test_missing_values_fails(runs, capsys):
    (runs / "ss_hot_mim_low" / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingsError, match="values.csv is missing"):
        table(runs, CROSSINGS, BENCHES)
    assert main([str(runs), *CROSSINGS, "--benches", *BENCHES]) == 2
    assert capsys.readouterr().out == ""


def test_missing_table_fails(runs):
    (runs / "ff_hot_low_supply" / "spec" / "table.md").unlink()
    with pytest.raises(CrossingsError, match="table.md is missing"):
        table(runs, CROSSINGS, BENCHES)


def test_missing_crossing_fails(runs):
    with pytest.raises(CrossingsError, match="crossing ff_hot_mim_high has no run folder"):
        table(runs, [*CROSSINGS, "ff_hot_mim_high"], BENCHES)


def test_missing_bench_fails(runs):
    shutil.rmtree(runs / "ss_hot_mim_low" / "spec" / "swing")
    with pytest.raises(CrossingsError, match="bench swing has no run at ss_hot_mim_low"):
        table(runs, CROSSINGS, BENCHES)


def test_rows_missing_at_one_crossing_fail(runs):
    drop_row(runs, "ss_hot_mim_low", "supply_current", "current out of VDD")
    with pytest.raises(CrossingsError, match="ss_hot_mim_low holds the rows"):
        table(runs, CROSSINGS, BENCHES)


def test_rows_missing_at_first_crossing_fail(runs):
    drop_row(runs, "ff_hot_low_supply", "supply_current", "current out of VDD")
    with pytest.raises(CrossingsError, match="ss_hot_mim_low holds the rows"):
        table(runs, CROSSINGS, BENCHES)


def test_unmeasured_row_fails(runs):
    path = runs / "ff_hot_low_supply" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("ugf,")))
    with pytest.raises(CrossingsError, match="was not measured"):
        table(runs, CROSSINGS, BENCHES)


@pytest.mark.parametrize("garbled", ["16.15.72", "16,1572", "", "nan", "inf"])
def test_garbled_number_fails(runs, garbled):
    edit(runs, "ff_hot_low_supply", "values.csv", "ugf,ff_hot_low_supply,16.1572,", f'ugf,ff_hot_low_supply,"{garbled}",')
    with pytest.raises(CrossingsError, match="not a finite number"):
        table(runs, CROSSINGS, BENCHES)


def test_garbled_header_fails(runs):
    edit(runs, "ss_hot_mim_low", "values.csv", "row,where,value,unit,netlist", "row,where,value,unit")
    with pytest.raises(CrossingsError, match="header"):
        table(runs, CROSSINGS, BENCHES)


def test_row_from_another_corner_fails(runs):
    edit(runs, "ss_hot_mim_low", "values.csv", "dc_gain,ss_hot_mim_low,", "dc_gain,ss_hot,")
    with pytest.raises(CrossingsError, match="is at ss_hot, not ss_hot_mim_low"):
        table(runs, CROSSINGS, BENCHES)


def test_layout_figure_fails(runs):
    edit(runs, "ss_hot_mim_low", "values.csv", "53.9634,dB,schematic", "53.9634,dB,layout")
    with pytest.raises(CrossingsError, match="layout netlist"):
        table(runs, CROSSINGS, BENCHES)


def test_extracted_runs_make_a_table(extracted):
    text = table(extracted, CROSSINGS, BENCHES, netlist="layout")
    assert line_of(text, "ugf").split(" | ")[2:] == ["25.48, met", "32.14, met |"]


def test_extracted_runs_fail_as_schematic(extracted):
    with pytest.raises(CrossingsError, match="on the layout netlist, not the schematic"):
        table(extracted, CROSSINGS, BENCHES)


def test_schematic_runs_fail_as_extracted(runs):
    with pytest.raises(CrossingsError, match="on the schematic netlist, not the layout"):
        table(runs, CROSSINGS, BENCHES, netlist="layout")


def test_one_schematic_line_among_extracted_fails(extracted):
    edit(extracted, "ff_hot_low_supply", "values.csv", "kHz,layout", "kHz,schematic")
    with pytest.raises(CrossingsError, match="line 3 is on the schematic netlist"):
        table(extracted, CROSSINGS, BENCHES, netlist="layout")


def test_unknown_netlist_fails(extracted, capsys):
    assert main([str(extracted), *CROSSINGS, "--benches", *BENCHES, "--netlist", "extract"]) == 2
    assert "neither of schematic, layout" in capsys.readouterr().err


def test_table_out_of_step_with_values_fails(runs):
    edit(runs, "ff_hot_low_supply", "table.md", "| at least 45 | 46.512 | dB |", "| at least 45 | 46.512 | kHz |")
    with pytest.raises(CrossingsError, match="does not list row dc_gain"):
        table(runs, CROSSINGS, BENCHES)


def test_rows_out_of_order_fail(runs):
    path = runs / "ff_hot_low_supply" / "spec" / "table.md"
    lines = path.read_text().splitlines(keepends=True)
    high = next(index for index, line in enumerate(lines) if line.startswith("| VDD minus the highest output"))
    assert lines[high + 1].startswith("| lowest output minus VSS")
    lines[high], lines[high + 1] = lines[high + 1], lines[high]
    path.write_text("".join(lines))
    with pytest.raises(CrossingsError, match="does not list row swing_high"):
        table(runs, CROSSINGS, BENCHES)


# values.csv holds 6.27898 and 27.0192; the table rounds to five figures and may differ by 1e-4 of the value
@pytest.mark.parametrize("least, greatest", [("6.2798", "27.019"), ("6.279", "27.023"), ("27.019", "6.279"),
                                             ("6.2x79", "27.019")])
def test_least_or_greatest_out_of_step_fails(runs, least, greatest):
    edit(runs, "ff_hot_low_supply", "table.md", "| 6.279 | 27.019 |", f"| {least} | {greatest} |")
    with pytest.raises(CrossingsError, match="does not list row ugf_cm50"):
        table(runs, CROSSINGS, BENCHES)


def test_least_and_greatest_within_rounding_pass(runs):
    edit(runs, "ff_hot_low_supply", "table.md", "| 6.279 | 27.019 |", "| 6.2795 | 27.021 |")
    assert "27.02 at vcm=0.05 / 6.279 at vcm=-0.05, missed" in table(runs, CROSSINGS, BENCHES)


# the block's views file

def test_block_names_the_crossings_and_benches():
    config, names, benches = crossings.plan("ulv_opamp")
    assert config == "cells/ulv_opamp/crossings.toml"
    assert names == ["ss_cold_low_supply", "ff_hot_low_supply", "ss_hot_mim_low", "ff_hot_mim_high"]
    assert benches == BENCHES


def test_comparator_names_its_crossings():
    config, names, benches = crossings.plan("ct_comparator")
    assert config == "cells/ct_comparator/crossings.toml"
    assert names == ["ss_cold_low_supply", "ff_hot_low_supply"]
    assert benches == ["ct_resolve", "ct_step", "ct_hyst"]


def test_block_without_crossings_fails(tmp_path, monkeypatch):
    text = (ROOT / "cells" / "ct_comparator" / "views.toml").read_text()
    block = tmp_path / "cells" / "ct_comparator"
    block.mkdir(parents=True)
    (block / "views.toml").write_text(text[:text.index("[crossings]")])
    monkeypatch.setattr(crossings.runs, "views_path", lambda name: tmp_path / "cells" / name / "views.toml")
    with pytest.raises(CrossingsError, match="names no crossings"):
        crossings.plan("ct_comparator")
    with pytest.raises(CrossingsError, match="missing"):
        crossings.plan("absent_block")


def test_command_takes_the_lists_given_over_the_blocks(runs, capsys):
    assert main([str(runs), *CROSSINGS, "--block", "ulv_opamp"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "| Row | Unit | ff_hot_low_supply | ss_hot_mim_low |"


def test_command_without_crossings_fails(runs, capsys):
    assert main([str(runs), "--benches", *BENCHES]) == 2
    assert main([str(runs), *CROSSINGS]) == 2
    assert main([str(runs), *CROSSINGS, "--benches", *BENCHES, "--simulate"]) == 2
    assert "--simulate takes its configuration from --block" in capsys.readouterr().err


def fake_simulate(calls, status=None):
    def simulate(config, benches, corners, out, netlist, root=None, jobs=2, timeout=900):
        calls.append((config, list(benches), list(corners), Path(out).name, netlist, timeout))
        if status is not None:
            raise run_readers.RunError(f"signoff sim stopped with status {status}:\nERROR")
        return f"ran {corners[0]}\n", ["signoff", "sim"]
    return simulate


def test_simulate_runs_each_crossing_in_its_folder(runs, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(run_readers, "simulate", fake_simulate(calls))
    assert main([str(runs), *CROSSINGS, "--block", "ulv_opamp", "--simulate", "--netlist", "layout"]) == 2
    assert calls == [("cells/ulv_opamp/crossings.toml", BENCHES, [name], name, "layout", None) for name in CROSSINGS]
    assert (runs / "ss_hot_mim_low.log").read_text() == "ran ss_hot_mim_low\n"
    assert "ran ff_hot_low_supply" in capsys.readouterr().err


def test_simulate_then_table(runs, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(run_readers, "simulate", fake_simulate(calls))
    assert main([str(runs), *CROSSINGS, "--block", "ulv_opamp", "--simulate"]) == 0
    assert [call[4] for call in calls] == ["schematic", "schematic"]
    assert "| ugf | kHz | 16.16, missed | 31.98, met |" in capsys.readouterr().out


def test_simulate_that_stops_fails(runs, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(run_readers, "simulate", fake_simulate(calls, status=2))
    assert main([str(runs), *CROSSINGS, "--block", "ulv_opamp", "--simulate"]) == 2
    assert len(calls) == 1
    assert "at ff_hot_low_supply: signoff sim stopped with status 2" in capsys.readouterr().err


def test_simulate_with_an_unknown_netlist_runs_nothing(runs, monkeypatch):
    calls = []
    monkeypatch.setattr(run_readers, "simulate", fake_simulate(calls))
    assert main([str(runs), "--block", "ulv_opamp", "--simulate", "--netlist", "extract"]) == 2
    assert calls == []
