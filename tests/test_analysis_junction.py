import argparse
import math

import pytest

from conftest import ROOT
from northresh_cells.analysis import spice
from northresh_cells.analysis.junction import (BIASES, Device, JunctionError, Row, add_arguments, deck, fingers,
                                               junction_currents, load_sizing, main, model_parameters, table, worst)
from northresh_cells.primitives.dtmos import junctions
from northresh_cells.sizes import SizeError

EXAMPLE = ROOT / "tests" / "cases" / "analysis" / "sizing_example.toml"

WIDE = Device("wide", "p", 400, 5, 2)
BARE = Device("bare", "p", 400, 5, 2, areas=False)
STRIPE = Device("stripe", "p", 400, 400, 2)
NARROW = Device("narrow", "n", 20, 5, 1)
CORNERS = [spice.BY_NAME[name] for name in ("tt_hot", "ff_cold", "ff_hot")]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Every simulation of this module: the tt and ff processes, two ngspice runs side by side."""
    folder = tmp_path_factory.mktemp("junction")
    rows = junction_currents([WIDE, BARE, STRIPE, NARROW], CORNERS, folder)
    return folder, {(row.device, row.corner, row.bias): row for row in rows}


# simulated currents

@pytest.mark.xfail(strict=True, reason="1.19 uA in design review R6 is one 400 um stripe (ps = 801 um); "
                   "80 fingers of 5 um keep a seventh of its sidewall and half its area, and give 0.21 uA")
def test_wide_device_passes_about_1p2_ua_at_ff_hot(simulated):
    _, rows = simulated
    assert rows["wide", "ff_hot", 0.5].body == pytest.approx(1.2e-6, rel=0.15)


def test_wide_device_hot_is_20_times_cold(simulated):
    _, rows = simulated
    assert rows["wide", "ff_hot", 0.5].body >= 20 * rows["wide", "ff_cold", 0.5].body


@pytest.mark.xfail(strict=True, reason="each of the 80 zero-area fingers takes ngspice's 1e-14 A floor, "
                   "together 0.19 uA against 0.21 uA with areas")
def test_zero_areas_give_much_less_at_70c(simulated):
    _, rows = simulated
    assert rows["bare", "ff_hot", 0.5].body < 0.1 * rows["wide", "ff_hot", 0.5].body


def test_zero_areas_fall_with_temperature(simulated):
    _, rows = simulated
    assert rows["bare", "ff_hot", 0.5].body < rows["bare", "ff_cold", 0.5].body
    assert rows["wide", "ff_hot", 0.5].body > rows["wide", "ff_cold", 0.5].body


def test_single_stripe_gives_the_r6_figures(simulated):
    _, rows = simulated
    assert rows["stripe", "ff_hot", 0.5].body == pytest.approx(1.19e-6, rel=0.15)
    assert rows["stripe", "ff_cold", 0.5].body == pytest.approx(6.0e-9, rel=0.15)


def test_currents_flow_forward(simulated):
    _, rows = simulated
    for row in rows.values():
        assert row.body > 0 and row.drain > 0, row
    for device in ("wide", "narrow"):
        assert rows[device, "tt_hot", 0.5].body > 100 * rows[device, "tt_hot", 0.25].body


def bsim4_body_current(card, device, temp, bias):
    """Source and drain junction currents by the BSIM4 equations (dioMod 1, tempMod 0, perMod 1)."""
    assert (card["diomod"], card["tempmod"], card["permod"]) == (1, 0, 1)
    count, finger = fingers(device)
    kelvin, nominal = temp + 273.15, card["tnom"]
    volts, volts_nominal = spice.thermal_voltage(temp), spice.thermal_voltage(nominal - 273.15)

    def gap(t):
        return 1.16 - 7.02e-4 * t * t / (t + 1108)

    weff = finger * 1e-6 + card["xw"] - 2 * card["dwj"]
    total = 0.0
    for side, voltage in (("s", bias), ("d", bias - spice.VDD / 2)):
        area_density, sidewall, gate_edge = card[f"js{side}"], card[f"jsw{side}"], card[f"jswg{side}"]
        emission, exponent = card[f"nj{side}"], card[f"xti{side}"]
        scale = math.exp((gap(nominal) / volts_nominal - gap(kelvin) / volts
                          + exponent * math.log(kelvin / nominal)) / emission)
        for row in junctions(finger, device.length, count):
            area = row[f"a{side}"] * 1e-12
            perimeter = row[f"p{side}"] * 1e-6 - weff
            saturation = (area * area_density + perimeter * sidewall + weff * gate_edge) * scale
            total += saturation * math.expm1(voltage / (emission * volts))
    return total


@pytest.mark.parametrize("device", [WIDE, NARROW], ids=["pfet", "nfet"])
@pytest.mark.parametrize("bias", BIASES)
def test_body_current_follows_the_bsim4_junction_equation(simulated, device, bias):
    folder, rows = simulated
    card = model_parameters(folder, "tt")[device.name]
    expected = bsim4_body_current(card, device, spice.BY_NAME["tt_hot"].temp, bias)
    assert rows[device.name, "tt_hot", bias].body == pytest.approx(expected, rel=0.3)


def test_equation_check_catches_a_factor_of_two(simulated):
    folder, rows = simulated
    card = model_parameters(folder, "tt")["wide"]
    expected = bsim4_body_current(card, WIDE, 70, 0.5)
    assert rows["wide", "tt_hot", 0.5].body != pytest.approx(2 * expected, rel=0.3)
    assert rows["wide", "tt_hot", 0.5].body != pytest.approx(expected / 2, rel=0.3)


# deck

def test_deck_writes_areas_on_every_finger():
    text = deck([WIDE, BARE], [spice.BY_NAME["ff_hot"]])
    wide = [line for line in text.splitlines() if line.startswith("xd1_")]
    bare = [line for line in text.splitlines() if line.startswith("xd2_")]
    assert len(wide) == len(bare) == 80
    assert all(all(f" {key}=" in line for key in ("as", "ad", "ps", "pd")) for line in wide)
    assert not any(" as=" in line or " ps=" in line for line in bare)
    assert "{" not in text.split(".control")[0]


def test_deck_refuses_two_processes():
    with pytest.raises(JunctionError, match="one process"):
        deck([WIDE], [spice.BY_NAME["tt_hot"], spice.BY_NAME["ff_hot"]])


def test_bad_devices_fail_before_simulation(tmp_path):
    with pytest.raises(SizeError, match="whole number"):
        junction_currents([Device("odd", "p", 10, 3, 1)], CORNERS, tmp_path)
    with pytest.raises(SizeError, match="L = 0.3"):
        junction_currents([Device("short", "p", 10, 5, 0.3)], CORNERS, tmp_path)
    with pytest.raises(JunctionError, match="neither p nor n"):
        junction_currents([Device("odd", "x", 10, 5, 1)], CORNERS, tmp_path)
    with pytest.raises(JunctionError, match="device listed twice: twin"):
        junction_currents([Device("twin", "p", 10, 5, 1)] * 2, CORNERS, tmp_path)
    with pytest.raises(JunctionError, match="must be positive"):
        junction_currents([Device("flat", "p", 10, 0, 1)], CORNERS, tmp_path)
    with pytest.raises(JunctionError, match="no devices"):
        junction_currents([], CORNERS, tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_parameters(tmp_path, "tt")


# worst

def rows_of(values):
    """Rows from {(device, corner): (body at 0.25 V, body at 0.5 V)}, drain current 1 uA."""
    rows = []
    for (device, corner), (low, high) in values.items():
        rows += [Row(device, corner, 0.25, low, 1e-6), Row(device, corner, 0.5, high, 1e-6)]
    return rows


def test_worst_picks_largest_bias_and_ratio_in_both_orders():
    values = {("M1", "tt_hot"): (1e-9, 5e-8), ("M1", "ss_hot"): (2e-9, 9e-8),
              ("M10", "ff_hot"): (1e-10, 3e-8), ("M10", "ss_hot"): (1e-10, 4e-8)}
    rows = rows_of(values)
    for order in (rows, rows[::-1]):
        for bias in ({"M1": 0.2, "M10": 0.5}, {"M10": 0.5, "M1": 0.2}):
            found = worst(order, bias)
            assert (found.device, found.corner, found.bias) == ("M10", "ss_hot", 0.5)
            assert found.ratio == pytest.approx(0.04)


def test_worst_names_another_device_when_m10_sees_less():
    rows = rows_of({("M4", "tt_hot"): (1e-9, 2e-8), ("M4", "ss_hot"): (3e-9, 1e-8),
                    ("M10", "ss_hot"): (1e-8, 9e-7)})
    found = worst(rows, {"M4": 0.3, "M10": 0.25})
    assert (found.device, found.corner) == ("M4", "tt_hot")
    found = worst(rows, {"M4": 0.25, "M10": 0.2})
    assert (found.device, found.corner, found.bias) == ("M4", "ss_hot", 0.25)


def test_worst_takes_the_simulated_bias_at_or_above():
    rows = rows_of({("M1", "tt_hot"): (5e-9, 1e-9), ("M1", "ss_hot"): (1e-9, 5e-9)})
    assert worst(rows, {"M1": 0.25}).corner == "tt_hot"
    assert worst(rows, {"M1": 0.2501}).corner == "ss_hot"
    assert worst(rows, {"M1": 0.5}).bias == 0.5
    with pytest.raises(JunctionError, match="above the largest simulated bias"):
        worst(rows, {"M1": 0.5001})


def test_worst_tie_in_bias_goes_to_the_larger_ratio_in_both_orders():
    rows = rows_of({("M4", "tt_hot"): (1e-9, 2e-8), ("M10", "ff_hot"): (1e-9, 3e-8)})
    for order in (rows, rows[::-1]):
        assert worst(order, {"M4": 0.5, "M10": 0.5}).device == "M10"
        assert worst(order, {"M10": 0.5, "M4": 0.5}).device == "M10"


def test_worst_with_nothing_to_judge_fails():
    rows = rows_of({("M10", "ff_hot"): (1e-9, 3e-8)})
    with pytest.raises(JunctionError, match="no junction currents"):
        worst([], {"M10": 0.5})
    with pytest.raises(JunctionError, match="without currents"):
        worst(rows, {"M10": 0.5, "M4": 0.15})
    with pytest.raises(JunctionError, match="without a forward bias"):
        worst(rows, {})
    with pytest.raises(JunctionError, match="leaves no ratio"):
        worst([row._replace(drain=0.0) for row in rows], {"M10": 0.5})


# sizing table

def test_example_sizing_loads_the_dtmos_devices():
    sizing = load_sizing(EXAMPLE)
    assert [device.name for device in sizing.devices] == ["M1", "M4", "M10"]
    assert sizing.forward_bias == {"M1": 0.2, "M4": 0.15, "M10": 0.5}
    assert sizing.devices[2] == Device("M10", "p", 100.0, 5.0, 1.0)
    assert fingers(sizing.devices[0]) == (4, 5.0)


def edited(tmp_path, old, new):
    text = EXAMPLE.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(JunctionError, match="absent.toml: no such sizing file"):
        load_sizing(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, message", [
    ("finger = 5.0\nlength = 1.0", "length = 1.0", "device M10: key 'finger' is missing"),
    ("forward_bias_v = 0.5", "", "device M10: key 'forward_bias_v' is missing"),
    ('name = "M4"\n', "", "device 2: key 'name' is missing"),
    ("dtmos = true\nw = 100.0\nfinger = 5.0\nlength = 1.0", "w = 100.0\nfinger = 5.0\nlength = 1.0",
     "device M10: key 'dtmos' is missing"),
], ids=["finger", "forward_bias", "name", "dtmos"])
def test_missing_key_names_file_and_key(tmp_path, old, new, message):
    with pytest.raises(JunctionError, match=f"sizing.toml: {message}"):
        load_sizing(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("w = 100.0\nfinger = 5.0\nlength = 1.0", 'w = "wide"\nfinger = 5.0\nlength = 1.0', "key 'w' = 'wide' is not a number"),
    ("forward_bias_v = 0.5", "forward_bias_v = true", "key 'forward_bias_v' = True is not a number"),
    ("forward_bias_v = 0.5", "forward_bias_v = -0.001", "key 'forward_bias_v' = -0.001 is out of range"),
    ('flavour = "p"\ndtmos = true\nw = 100.0\nfinger = 5.0\nlength = 1.0',
     'flavour = "q"\ndtmos = true\nw = 100.0\nfinger = 5.0\nlength = 1.0', "key 'flavour' = 'q' is not p or n"),
    ("dtmos = true\nw = 100.0\nfinger = 5.0\nlength = 1.0", 'dtmos = "yes"\nw = 100.0\nfinger = 5.0\nlength = 1.0',
     "key 'dtmos' = 'yes' is not true or false"),
    ("w = 100.0\nfinger = 5.0\nlength = 1.0", "w = 100.5\nfinger = 5.0\nlength = 1.0", "keys 'w', 'finger'"),
    ('name = "M4"', 'name = "M1"', "key 'name' = 'M1' is given twice"),
    ('name = "M10"', 'name = "M6"', "key 'name' = 'M6' is given twice"),
], ids=["w_text", "bias_bool", "bias_negative", "flavour", "dtmos_text", "part_finger", "name_twice", "plain_name_twice"])
def test_garbled_value_names_file_and_key(tmp_path, old, new, message):
    with pytest.raises(JunctionError, match=f"sizing.toml: .*{message}"):
        load_sizing(edited(tmp_path, old, new))


def test_forward_bias_of_zero_is_accepted(tmp_path):
    sizing = load_sizing(edited(tmp_path, "forward_bias_v = 0.5", "forward_bias_v = 0.0"))
    assert sizing.forward_bias["M10"] == 0.0


def test_garbled_toml_and_empty_table_fail(tmp_path):
    with pytest.raises(JunctionError, match="sizing.toml: cannot read the TOML"):
        load_sizing(edited(tmp_path, "w = 100.0", "w = 100.0.0"))
    path = tmp_path / "plain.toml"
    path.write_text("ibias_na = 20.0\n")
    with pytest.raises(JunctionError, match="plain.toml: key 'device'"):
        load_sizing(path)
    path.write_text('[[device]]\nname = "M6"\nflavour = "n"\ndtmos = false\n')
    with pytest.raises(JunctionError, match="plain.toml: no device has key 'dtmos' = true"):
        load_sizing(path)


# command

def test_table_lists_every_device_and_corner():
    rows = rows_of({("M10", "ff_hot"): (1e-10, 3e-8), ("M10", "ss_hot"): (2e-10, 4e-8)})
    lines = table(rows)
    assert lines[0].split()[:2] == ["device", "corner"]
    assert [line.split()[:2] for line in lines[1:]] == [["M10", "ff_hot"], ["M10", "ss_hot"]]
    assert lines[2].split()[-1] == "4.00e-02"


def test_command_fails_on_a_missing_sizing_file(tmp_path, capsys):
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    arguments = parser.parse_args(["--sizing", str(tmp_path / "absent.toml"), "--folder", str(tmp_path)])
    assert main(arguments) == 1
    assert "absent.toml: no such sizing file" in capsys.readouterr().err
