import os
import subprocess

import pytest

from conftest import ROOT, tool
from northresh_cells import decisions
from northresh_cells.decisions import DecisionError

DECK = ROOT / "benches" / "comparator" / "ct_resolve.sp"
RAILS = "vdd_v = 0.25\nvss_v = -0.25\n"
JUST = 1e-4


def levels(**values):
    lines = [RAILS] + [f"{name}_v = {value}" for name, value in values.items()]
    return decisions.read_levels("\n".join(lines) + "\n")


# one output

def test_both_signs_decided():
    assert decisions.decisions(levels(pos_high=0.2491, neg_low=-0.2493)) == 2


def test_swapped_sense_gives_none():
    assert decisions.decisions(levels(pos_high=-0.2493, neg_low=0.2491)) == 0


@pytest.mark.parametrize("distance, counted", [(0.05 - JUST, True), (0.05 + JUST, False), (0.051, False)])
def test_distance_to_the_rail(distance, counted):
    assert decisions.decisions(levels(pos_high=0.25 - distance, neg_low=-0.2493)) == 1 + counted
    assert decisions.decisions(levels(pos_high=0.2491, neg_low=-0.25 + distance)) == 1 + counted


def test_one_sign_missed_in_either_order():
    assert decisions.decisions(levels(pos_high=0.15, neg_low=-0.2493)) == 1
    assert decisions.decisions(levels(pos_high=0.2491, neg_low=-0.15)) == 1


def test_output_past_the_rail_counts():
    assert decisions.decisions(levels(pos_high=0.2501, neg_low=-0.2502)) == 2


# two outputs

def test_two_outputs_decided():
    assert decisions.decisions(levels(pos_high=0.249, pos_low=-0.249, neg_high=0.249, neg_low=-0.249)) == 2


@pytest.mark.parametrize("bad", ["pos_high", "pos_low", "neg_high", "neg_low"])
def test_two_outputs_one_short_of_its_rail(bad):
    values = {"pos_high": 0.249, "pos_low": -0.249, "neg_high": 0.249, "neg_low": -0.249}
    values[bad] += -0.051 if bad.endswith("high") else 0.051
    assert decisions.decisions(levels(**values)) == 1


def test_two_outputs_both_at_one_rail_decide_nothing():
    assert decisions.decisions(levels(pos_high=0.249, pos_low=0.249, neg_high=0.249, neg_low=0.249)) == 0


# missing and garbled lines

@pytest.mark.parametrize("dropped", ["vdd_v", "vss_v", "pos_high_v", "neg_low_v"])
def test_missing_line_fails(dropped):
    text = RAILS + "pos_high_v = 0.249\nneg_low_v = -0.249\n"
    text = "\n".join(line for line in text.splitlines() if not line.startswith(dropped))
    with pytest.raises(DecisionError, match=f"holds no {dropped}"):
        decisions.read_levels(text)


@pytest.mark.parametrize("line", ["pos_high_v = 0.2x9", "pos_high_v = nan", "pos_high_v =", "pos_high_v = 0.2 0.3"])
def test_garbled_line_fails(line):
    with pytest.raises(DecisionError, match="cannot read"):
        decisions.read_levels(RAILS + line + "\nneg_low_v = -0.249\n")


def test_line_printed_twice_fails():
    with pytest.raises(DecisionError, match="printed twice"):
        decisions.read_levels(RAILS + "pos_high_v = 0.249\npos_high_v = 0.249\nneg_low_v = -0.249\n")


def test_second_output_of_one_sign_only_fails():
    with pytest.raises(DecisionError, match="one sign only"):
        decisions.read_levels(RAILS + "pos_high_v = 0.249\npos_low_v = -0.249\nneg_low_v = -0.249\n")


def test_rails_the_wrong_way_round_fail():
    with pytest.raises(DecisionError, match="not above VSS"):
        decisions.read_levels("vdd_v = -0.25\nvss_v = 0.25\npos_high_v = 0.249\nneg_low_v = -0.249\n")


def test_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("ngspice noise\n" + RAILS + "pos_high_v = 0.249\nneg_low_v = -0.1\n")
    assert decisions.main([str(log)]) == 0
    assert capsys.readouterr().out.strip() == "decisions = 1"
    assert decisions.main([str(tmp_path / "absent.log")]) == 1


def test_command_line_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(RAILS + "pos_high_v = 0.249\nneg_low_v = -0.249\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decisions.main([]) == 0
    assert capsys.readouterr().out.strip() == "decisions = 2"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert decisions.main([]) == 2


# the resolve deck with ideal comparators in place of the circuit

IDEAL = """.subckt ct_comparator INP INN OUT IBIAS VDD VSS
bout OUT 0 v = {level} * tanh(({sense}) * 1e4 * (v(INP) - v(INN)))
.ends ct_comparator
"""


def resolve(tmp_path, level, sense):
    deck = DECK.read_text().splitlines()
    text = "\n".join([deck[0], ".param vdd=0.5", IDEAL.format(level=level, sense=sense), *deck[1:]]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, stdin=subprocess.DEVNULL)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run(["python3", "-m", "northresh_cells.decisions"], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=60)
    return post.returncode, post.stdout.strip()


@pytest.mark.parametrize("level, sense, expected", [
    (0.25, 1, "decisions = 2"),
    (0.25, -1, "decisions = 0"),
    (0.199, 1, "decisions = 0"),
    (0.201, 1, "decisions = 2"),
])
def test_resolve_deck_on_ideal_comparators(tmp_path, level, sense, expected):
    assert resolve(tmp_path, level, sense) == (0, expected)
