import pytest

from conftest import ROOT, replace_once
from northresh_cells import runs
from northresh_cells.runs import RunError

OPAMP = ROOT / "cells" / "ulv_opamp" / "views.toml"
COMPARATOR = ROOT / "cells" / "ct_comparator" / "views.toml"
CASE = "tests/cases/datasheet_comparator/comparator.toml"


@pytest.fixture
def opamp(tmp_path):
    path = tmp_path / "views.toml"
    path.write_text(OPAMP.read_text())
    return path


def edit(path, old, new):
    replace_once(path, old, new)


# the committed files

def test_opamp_views_are_read():
    views = runs.read_views(OPAMP)
    assert views.cell == "ulv_opamp" and views.run.as_posix() == "build/signoff/opamp"
    assert [pin.name for pin in views.pin] == ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
    assert views.simulated("step") and not views.simulated("loop")
    assert views.crossings.benches == ("loop", "supply", "swing", "startup")


def test_comparator_views_are_read():
    views = runs.read_views(COMPARATOR)
    assert views.cell == "ct_comparator" and views.run.as_posix() == "build/signoff/comparator"
    assert views.loop is None and not views.simulated("ct_step")
    assert list(views.crossings.corners) == ["ss_cold_low_supply", "ff_hot_low_supply"]
    assert (views.offset.bench, views.step.bench, views.corners.row) == ("ct_offset", "ct_step", "ct_delay")


def test_latch_views_are_read_from_their_shared_folder():
    for cell, prefix in (("latch_comparator", "latch_"), ("latch_comparator_nvt", "latch_nvt_")):
        path = runs.views_path(cell)
        assert path.as_posix() == f"cells/latch_comparator/{cell}.views.toml"
        views = runs.read_views(path)
        assert views.cell == cell and views.run.as_posix() == "build/signoff/comparator"
        assert (views.offset.bench, views.step.bench, views.corners.row) == (
            f"{prefix}offset", f"{prefix}step", f"{prefix}delay")
        assert [pin.name for pin in views.pin] == ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]


def test_views_in_two_folders_fail(tmp_path):
    for folder in ("one", "two"):
        (tmp_path / "cells" / folder).mkdir(parents=True)
        (tmp_path / "cells" / folder / "block.views.toml").write_text("")
    with pytest.raises(RunError, match="views files in 2 folders"):
        runs.views_path("block", tmp_path)


def test_own_folder_comes_before_a_shared_one(tmp_path):
    for path in ("cells/block/views.toml", "cells/shared/block.views.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    assert runs.views_path("block", tmp_path).as_posix() == "cells/block/views.toml"


def test_block_without_views_fails():
    path = runs.views_path("absent_block")
    assert path.as_posix() == "cells/absent_block/views.toml"
    with pytest.raises(RunError, match="missing"):
        runs.read_views(path)


def test_comparator_rows_leave_the_latches_out():
    loaded = runs.load_config(CASE)
    names = [spec["name"] for spec in runs.block_rows(loaded, "ct_comparator")]
    assert names == ["ct_delay", "ct_offset", "ct_hysteresis", "ct_resolve"]
    assert "latch_delay" in [spec["name"] for spec in runs.block_rows(loaded, "latch_comparator")]


def test_config_for_signoff_sim_adds_the_own_bench(tmp_path):
    path = runs.write_config(runs.read_views(OPAMP), tmp_path / "views.toml")
    loaded = runs.load_config(path)
    assert [entry["name"] for entry in loaded["bench"]][-1] == "step"
    assert loaded["cell"][0]["name"] == "ulv_opamp"


# what must fail

@pytest.mark.parametrize("old", [
    'cell = "ulv_opamp"\n',
    'typical = "tt_cold"\n',
    'noun = "the op-amp"\n',
    'figure = "vos_mv"\n',
    'axis = "V(OUT) - V(INP) (mV)"\n',
    'label = "overshoot (%)"\n',
    'description = "inverting input"\n',
    'row = "phase_margin"\n',
    'benches = ["loop", "supply", "swing", "startup"]\n',
])
def test_missing_key_fails(opamp, old):
    edit(opamp, old, "")
    with pytest.raises(RunError, match="has no"):
        runs.read_views(opamp)


def test_missing_table_fails(opamp):
    text = opamp.read_text()
    start = text.index("[offset]")
    opamp.write_text(text[:start] + text[text.index("[loop]"):])
    with pytest.raises(RunError, match="has no offset"):
        runs.read_views(opamp)


@pytest.mark.parametrize("old, new", [
    ('cell = "ulv_opamp"', "cell = 3"),
    ('pending = ["opamp:", "unbuilt:opamp:"]', 'pending = "opamp:"'),
    ('pending = ["opamp:", "unbuilt:opamp:"]', "pending = []"),
    ('pending = ["opamp:", "unbuilt:opamp:"]', 'pending = ["opamp:", 4]'),
    ('description = "drives 10 pF"', 'description = ""'),
    ('direction = "output"', "direction = true"),
    ('file = "bode.txt"', 'file = ["bode.txt"]'),
    ("[corners]", "[[corners]]"),
    ('[offset]', '[offset]\nsamples = 30'),
    ('typical = "tt_cold"', 'typical = "tt_cool"'),
    ('name = "VSS"', 'name = "VDD"'),
    ('config = "signoff/opamp.toml"', 'config = "signoff/absent.toml"'),
    ('cell = "ulv_opamp"', 'cell = "ct_comparator"'),
    ('row = "phase_margin"', 'row = "phase_margn"'),
    ('figure = "vos_mv"', 'figure = "vos_neg"'),
    ('deck = "benches/opamp/step.sp"', 'deck = "benches/opamp/stepped.sp"'),
    ('corners = ["ss_cold_low_supply",', 'corners = ["ss_cold_lowest_supply",'),
])
def test_garbled_value_fails(opamp, old, new):
    edit(opamp, old, new)
    with pytest.raises(RunError):
        runs.read_views(opamp)


def test_not_toml_fails(opamp):
    edit(opamp, 'cell = "ulv_opamp"', 'cell = "ulv_opamp')
    with pytest.raises(RunError, match="not TOML"):
        runs.read_views(opamp)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runs.read_views(tmp_path / "views.toml")


@pytest.mark.parametrize("table, old, new", [
    ("offset", 'bench = "offset"', 'bench = "offsets"'),
    ("loop", 'bench = "loop"', 'bench = "bode"'),
    ("step", 'bench = "step"\nfile', 'bench = "steps"\nfile'),
])
def test_unknown_bench_fails(opamp, table, old, new):
    edit(opamp, old, new)
    with pytest.raises(RunError, match=f"names the {table} bench"):
        runs.read_views(opamp)


def test_unknown_crossing_bench_fails(opamp):
    edit(opamp, '"swing", "startup"]', '"swing", "settle"]')
    with pytest.raises(RunError, match="crossing bench settle"):
        runs.read_views(opamp)


def test_own_bench_that_signoff_has_fails(opamp):
    edit(opamp, '[[bench]]\nname = "step"', '[[bench]]\nname = "loop"')
    with pytest.raises(RunError, match="already has"):
        runs.read_views(opamp)


def test_row_of_another_cell_fails(tmp_path):
    path = tmp_path / "views.toml"
    path.write_text(COMPARATOR.read_text().replace('config = "signoff/comparator.toml"', f'config = "{CASE}"'))
    runs.read_views(path)
    edit(path, 'row = "ct_delay"', 'row = "latch_delay"')
    with pytest.raises(RunError, match="not a row of ct_comparator"):
        runs.read_views(path)


def test_step_without_its_row_fails(tmp_path):
    path = tmp_path / "views.toml"
    path.write_text(COMPARATOR.read_text().replace('config = "signoff/comparator.toml"', f'config = "{CASE}"'))
    edit(path, 'figure = "delay_us"', 'figure = "rise_us"')
    with pytest.raises(RunError, match="no row of ct_step.rise_us"):
        runs.read_views(path)
