import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from conftest import ROOT
from northresh_cells.analysis import capacitance, fits, junction, opamp, sizing, spice

SIZING = ROOT / "cells" / "ulv_opamp" / "sizing.toml"
CHECKED = ("tt_cold", "ss_cold")


def committed_design():
    return sizing.load_design(SIZING)


@pytest.fixture(scope="module")
def model():
    return fits.load()


@pytest.fixture(scope="module")
def predicted(model):
    capacitances = capacitance.load()
    design = committed_design()
    return {corner: sizing.evaluate(model, capacitances, design, corner) for corner in CHECKED}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    design = committed_design()

    def one(corner):
        output = spice.run(opamp.loop_deck(design, spice.BY_NAME[corner]), folder / corner)
        return corner, spice.figures(output)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, CHECKED))


# the committed sizing

def test_sizing_names_every_device_of_the_op_amp():
    names = [device.name for device in committed_design().devices]
    assert sorted(names) == sorted(f"M{number}" for number in range(1, 15))


def test_sizing_file_loads_for_the_junction_check():
    table = junction.load_sizing(SIZING)
    assert table.forward_bias["M10"] == pytest.approx(0.5)
    assert max(table.forward_bias, key=table.forward_bias.get) == "M10"


def test_pair_meets_the_source_gate_budget_at_ss_cold(predicted):
    voltages = predicted["ss_cold"].voltages
    assert voltages["tail"] - voltages["inp"] <= sizing.PAIR_VSG_SS_COLD


# against ngspice on the same devices, one point for each kind of figure

def test_tail_current_at_ss_cold_against_simulation(predicted, simulated):
    assert -predicted["ss_cold"].currents["M1"] == pytest.approx(simulated["ss_cold"]["tail_a"], rel=0.15)


def test_supply_current_against_simulation(predicted, simulated):
    assert predicted["tt_cold"].supply_a == pytest.approx(simulated["tt_cold"]["-i(vvdd)"], rel=0.15)


# The model's drain term under-predicts the output conductance of the short devices (see the gds
# miss in test_analysis_fits.py), so the predicted gain runs high.
@pytest.mark.xfail(strict=True, reason="listed miss: predicted DC gain 66.7 dB against 61.3 dB simulated at "
                   "tt_cold, beyond 3.5 dB (a factor of 1.5)")
def test_dc_gain_against_simulation(predicted, simulated):
    assert predicted["tt_cold"].dc_gain_db == pytest.approx(simulated["tt_cold"]["dc_gain_db"], abs=3.5)


def test_dc_gain_within_a_factor_of_two(predicted, simulated):
    assert abs(predicted["tt_cold"].dc_gain_db - simulated["tt_cold"]["dc_gain_db"]) < 20 * math.log10(2)


def test_unity_gain_frequency_against_simulation(predicted, simulated):
    assert predicted["tt_cold"].ugf_hz == pytest.approx(simulated["tt_cold"]["ugf_hz"], rel=0.25)


def test_phase_margin_against_simulation(predicted, simulated):
    assert predicted["tt_cold"].phase_margin_deg == pytest.approx(simulated["tt_cold"]["phase_margin_deg"],
                                                                  rel=0.25)


# rows and choice

def figures(**changes):
    base = sizing.Figures("tt_cold", {}, {}, 60.0, 30e3, 60.0, 1e-6, 0.0, 1e-3, 0.05, 0.05, {}, {}, 0.1)
    return replace(base, **changes)


@pytest.mark.parametrize("changes, row", [
    ({"dc_gain_db": 44.99}, "dc_gain"),
    ({"ugf_hz": 19.99e3}, "ugf"),
    ({"phase_margin_deg": 49.99}, "phase_margin"),
    ({"supply_a": 2.001e-6}, "supply_current"),
    ({"offset_v": 0.0, "sigma_v": 5.001e-3}, "offset"),
    ({"offset_v": -3e-3, "sigma_v": 4.001e-3}, "offset"),
    ({"high_margin_v": 0.1001}, "swing"),
    ({"low_margin_v": 0.1001}, "swing"),
])
def test_row_just_past_its_limit_is_a_miss(changes, row):
    assert sizing.misses([figures(**changes)]) == [f"{row} at tt_cold"]


@pytest.mark.parametrize("changes", [
    {"dc_gain_db": 45.0}, {"ugf_hz": 20e3}, {"phase_margin_deg": 50.0}, {"supply_a": 2e-6},
    {"offset_v": 0.0, "sigma_v": 4.999e-3}, {"high_margin_v": 0.1}, {"low_margin_v": 0.0999},
])
def test_row_at_its_limit_is_met(changes):
    assert sizing.misses([figures(**changes)]) == []


def test_choice_prefers_fewer_misses_in_either_order():
    good = [figures()]
    bad = [figures(ugf_hz=10e3)]
    assert sizing.score(good) > sizing.score(bad)
    candidates = [(sizing.score(results), name, results) for name, results in (("good", good), ("bad", bad))]
    assert max(candidates, key=lambda item: item[0])[1] == "good"
    assert max(reversed(candidates), key=lambda item: item[0])[1] == "good"


def test_choice_prefers_the_larger_worst_margin_in_either_order():
    wide = [figures(phase_margin_deg=80.0)]
    thin = [figures(phase_margin_deg=66.5)]
    candidates = [(sizing.score(results), name) for name, results in (("wide", wide), ("thin", thin))]
    assert max(candidates)[1] == "wide"
    assert max(reversed(candidates))[1] == "wide"


# common mode and headroom

@pytest.mark.parametrize("loop, row", [
    ((44.99, 30e3, 60.0), "dc_gain at +50 mV"),
    ((60.0, 19.99e3, 60.0), "ugf at +50 mV"),
    ((60.0, 30e3, 49.99), "phase_margin at +50 mV"),
])
def test_common_mode_row_just_past_its_limit_is_a_miss(loop, row):
    assert sizing.misses([figures(common_mode={0.05: loop})]) == [f"{row} at tt_cold"]


def test_common_mode_rows_at_their_limits_are_met():
    assert sizing.misses([figures(common_mode={0.05: (45.0, 20e3, 50.0), -0.05: (45.0, 20e3, 50.0)})]) == []


@pytest.mark.parametrize("first, second", [((60.0, 25e3, 55.0), (50.0, 35e3, 70.0)),
                                           ((50.0, 35e3, 70.0), (60.0, 25e3, 55.0))])
def test_loop_margins_take_the_worst_common_mode_in_either_order(first, second):
    found = sizing.margins(figures(dc_gain_db=70.0, ugf_hz=40e3, phase_margin_deg=80.0,
                                   common_mode={0.05: first, -0.05: second}))
    assert found["dc_gain"] == pytest.approx(50.0 / (sizing.GAIN_DB + sizing.GAIN_OPTIMISM_DB) - 1)
    assert found["ugf"] == pytest.approx(25e3 / sizing.UGF_HZ - 1)
    assert found["phase_margin"] == pytest.approx(55.0 / (sizing.PM_DEG + sizing.PM_OPTIMISM_DEG) - 1)


def test_headroom_target_is_three_thermal_voltages():
    assert sizing.headroom_target("tt_cold") == pytest.approx(3 * 0.023539, rel=1e-3)
    assert sizing.headroom_target("ff_hot") == pytest.approx(3 * 0.029571, rel=1e-3)


def test_headroom_just_under_its_target_is_short():
    target = sizing.headroom_target("tt_cold")
    assert sizing.short_headroom([figures(headroom_v=target * 0.999)]) == ["tt_cold"]
    assert sizing.short_headroom([figures(headroom_v=target * 1.001)]) == []
    assert sizing.margins(figures(headroom_v=target * 0.999))["headroom"] < 0


def test_choice_prefers_more_headroom_in_either_order():
    roomy = [figures(headroom_v=0.2)]
    tight = [figures(headroom_v=0.03)]
    candidates = [(sizing.score(results), name) for name, results in (("roomy", roomy), ("tight", tight))]
    assert max(candidates)[1] == "roomy"
    assert max(reversed(candidates))[1] == "roomy"


def test_missing_headroom_fails():
    with pytest.raises(ValueError):
        sizing.margins(figures(headroom_v=math.nan))


# the inverter output stage of the reference paper

def test_no_inverter_size_holds_both_rows(model):
    capacitances = capacitance.load()
    rows = sizing.inverter_study(model, capacitances, committed_design())
    assert rows
    for _, results in rows:
        found = sizing.misses(results)
        assert "phase_margin at ss_cold" in found or "supply_current at ff_hot" in found


# the limits come from the specification's locked file, not from copies in the sizing code

def test_limits_are_read_from_the_file(tmp_path):
    limits = tmp_path / "opamp.limits.toml"
    limits.write_text(sizing.LIMITS.read_text().replace("min = 45\n", "min = 46\n", 1))
    assert sizing.spec_limits(limits)["dc_gain"] == 46
    assert sizing.spec_limits()["dc_gain"] == sizing.GAIN_DB


@pytest.mark.parametrize("first, second", [("offset", "offset_neg"), ("offset_neg", "offset"),
                                           ("swing_high", "swing_low"), ("swing_low", "swing_high")])
def test_shared_bound_is_the_tighter_row_in_either_order(first, second):
    limits = sizing.spec_limits()
    limits[first], limits[second] = 0.014, 0.015
    offset, swing = sizing.bounds(limits)[4:]
    assert (offset if first.startswith("offset") else swing) == 0.014


def test_bounds_in_si_units():
    assert sizing.bounds(sizing.spec_limits()) == pytest.approx((45, 20e3, 50, 2e-6, 15e-3, 0.1))


@pytest.mark.parametrize("old, new, message", [
    ('unit = "kHz"', 'unit = "Hz"', "row ugf is in 'Hz'"),
    ('name = "swing_low"', 'name = "swing_bottom"', "no max for the row swing_low"),
    ("max = 2\n", 'max = "2"\n', "supply_current has max = '2'"),
    ("[[spec]]", "[[spec]", "cannot read the op-amp's limits"),
])
def test_unreadable_limits_fail(tmp_path, old, new, message):
    limits = tmp_path / "opamp.limits.toml"
    limits.write_text(sizing.LIMITS.read_text().replace(old, new, 1))
    with pytest.raises(opamp.AnalysisError, match=message):
        sizing.spec_limits(limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(opamp.AnalysisError, match="cannot read the op-amp's limits"):
        sizing.spec_limits(tmp_path / "absent.toml")
