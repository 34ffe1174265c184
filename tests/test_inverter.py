import re
import subprocess
import tomllib

import pytest

from conftest import CATALOGUE, ROOT, tool
from northresh_cells import catalogue, sizes
from northresh_cells.analysis import fits, spice
from northresh_cells.kit import NFET, PFET, KitError
from northresh_cells.netlist import junction_misses, junction_totals, transistors
from northresh_cells.primitives import build, inverter
from northresh_cells.primitives.inverter import TripError, hand_trip, read_trip, trip_bench_name, trip_benches
from northresh_cells.xschem import check_ports

INVERTERS = [name for name in catalogue.names(CATALOGUE) if name.startswith("inverter_")]
DRAWN = sorted(set(INVERTERS) | {"inverter_wp0p42_wn0p42_l0p35", "inverter_wp2_wn0p5_l0p5"})

# hand comparison: the second inverter, whose one-micron fingers and length are on the fits' grid, at ss_cold,
# where the fits and the bench agree within 1 mV; a factor of 2 in either device moves the trip point by
# 8 to 9 mV there
HAND_CELL = "inverter_wp1_wn1_l1"
HAND_CORNER = "ss_cold"
TRIP_TOLERANCE = 4.0
CURRENT_TOLERANCE = 0.25

OUTPUT = "trip = 1.2965e-02\nsupply = -6.987e-10\ntrip_mv = 12.965\ncrowbar_na = 0.6987\n"


# names and sizes

@pytest.mark.parametrize("name", [
    "inverter_wp1_wn1",
    "inverter_wp1_l1",
    "inverter_wp1_wn1_l1_f2",
    "inverter_wn1_wp1_l1",
    "inverter_wp_wn1_l1",
    "inverter_wp1x_wn1_l1",
    "inverter_wp1_wn1_l1.5",
    "inverter_wp1_wn1_l1_",
    "inverter_",
])
def test_garbled_or_missing_size_is_refused(name):
    with pytest.raises(sizes.SizeError):
        build(name)


def test_name_written_another_way_is_refused():
    with pytest.raises(sizes.SizeError, match="is written 'inverter_wp1_wn1_l1'"):
        build("inverter_wp1p0_wn1_l1")


@pytest.mark.parametrize("name, words", [
    ("inverter_wp1_wn1_l0p345", f"{PFET} L = 0.345 um"),
    ("inverter_wp1_wn0p415_l1", f"{NFET} finger W = 0.415 um"),
    ("inverter_wp0p415_wn1_l1", f"{PFET} finger W = 0.415 um"),
    ("inverter_wp1p002_wn1_l1", "off the 0.005 um grid"),
])
def test_size_just_past_a_limit_is_refused(name, words):
    with pytest.raises(sizes.SizeError, match=re.escape(words)):
        build(name)


def test_least_sizes_are_drawn():
    cell = build("inverter_wp0p42_wn0p42_l0p35")
    assert cell.name == "inverter_wp0p42_wn0p42_l0p35"
    assert [values["w"] for _, _, values in transistors(cell.spice)] == [0.42, 0.42]


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        build("inverter_wp1_wn1_l1", kit="nokit")


def test_catalogue_holds_both_inverters_of_the_comparator():
    assert INVERTERS == ["inverter_wp0p42_wn0p42_l3", "inverter_wp1_wn1_l1"]


# the subcircuit

@pytest.mark.parametrize("name", DRAWN)
def test_subcircuit_holds_one_dtmos_device_of_each_flavour(name):
    values = inverter.sizes_of(name)
    cell = build(name)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert check_ports(cell) == cell.ports
    found = transistors(cell.spice, name)
    assert [(nets, model) for nets, model, _ in found] == [(("Y", "A", "VDD", "A"), PFET),
                                                          (("Y", "A", "VSS", "A"), NFET)]
    for (_, _, parameters), width in zip(found, (values["wp"], values["wn"])):
        assert set(parameters) == {"w", "l", "as", "ad", "ps", "pd"}
        assert (parameters["w"], parameters["l"]) == (width, values["l"])
    assert " m=" not in cell.spice


@pytest.mark.parametrize("name", DRAWN)
def test_junctions_are_the_drawn_diffusion(name):
    cell = build(name)
    shapes = cell.layout.shapes
    for (_, _, parameters), (diffusion, gate) in zip(transistors(cell.spice, name),
                                                      (("pdiff", "pfetlvt"), ("ndiff", "nfetlvt"))):
        [strip] = [box for layer, box in shapes if layer == diffusion]
        [channel] = [box for layer, box in shapes if layer == gate]
        height = strip.y2 - strip.y1
        source, drain = channel.x1 - strip.x1, strip.x2 - channel.x2
        assert height == pytest.approx(parameters["w"])
        assert (parameters["as"], parameters["ad"]) == pytest.approx((source * height, drain * height))
        assert (parameters["ps"], parameters["pd"]) == pytest.approx((2 * (source + height), 2 * (drain + height)))


def test_pfet_well_keeps_its_distance_from_the_deep_nwell():
    shapes = build("inverter_wp1_wn1_l1").layout.shapes
    deep = [box for layer, box in shapes if layer == "dnwell"]
    wells = [box for layer, box in shapes if layer == "nwell" and box.x2 < deep[0].x1]
    assert len(deep) == 1 and len(wells) == 1
    assert deep[0].x1 - wells[0].x2 == pytest.approx(inverter.NWELL_TO_DNWELL)


# layouts, built by make and extracted by signoff

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    targets = [f"build/primitives/{name}.mag" for name in DRAWN]
    subprocess.run(["make", "-C", str(ROOT), "-j3", *targets], check=True, capture_output=True, text=True)
    config = tmp_path_factory.mktemp("inverter_extract") / "inverters.toml"
    cells = ", ".join(f'"{name}"' for name in DRAWN)
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      'layout = "build/primitives/{cell}.mag"\nschematic = "build/primitives/{cell}.spice"\n')
    subprocess.run([tool("signoff"), "extract", str(config), *DRAWN], cwd=ROOT, check=True, capture_output=True,
                   text=True)
    return ROOT / "build" / "extracted"


@pytest.mark.parametrize("name", DRAWN)
def test_junctions_match_the_extraction(extracted, name):
    wanted = junction_totals(build(name).spice, name)
    assert set(wanted) == {"Y", "VDD", "VSS"}
    found = junction_totals((extracted / f"{name}.spice").read_text(), f"extracted {name}")
    assert junction_misses(wanted, found) == []


# benches

def test_every_catalogue_inverter_has_a_bench_and_two_stretch_rows():
    config = tomllib.loads(CATALOGUE.read_text())
    benches = {bench["name"]: bench["deck"] for bench in config.get("bench", [])}
    rows = {row["figure"]: row for row in config.get("spec", [])}
    decks = trip_benches(catalogue.names(CATALOGUE))
    assert set(decks) == {trip_bench_name(name) for name in INVERTERS}
    for name in INVERTERS:
        bench = trip_bench_name(name)
        assert benches[bench] == f"benches/primitives/{bench}.sp"
        assert (ROOT / benches[bench]).read_text() == decks[bench]
        for figure in ("trip_mv", "crowbar_na"):
            row = rows[f"{bench}.{figure}"]
            assert (row["cell"], row.get("stretch"), "min" in row or "max" in row) == (name, True, False)


def test_bench_sweeps_a_across_the_rails_and_prints_both_figures():
    lines = trip_benches(["dtmos_pfet_w4_l2_f2", HAND_CELL])["trip_wp1_wn1_l1"].splitlines()
    assert lines[0].startswith(f"trip_wp1_wn1_l1 {HAND_CELL} ")
    assert "ea a 0 sweep 0 {vdd/2}" in lines
    assert f"xdut a y vdd vss {HAND_CELL}" in lines
    assert ".dc vsweep -1 1 0.001" in lines
    assert "meas dc trip find v(a) when difference=0" in lines
    assert "let crowbar_na = -1e9 * supply" in lines
    assert [line for line in lines if line.startswith("echo")] == ['echo "trip_mv = $&trip_mv"',
                                                                   'echo "crowbar_na = $&crowbar_na"']


def test_benches_without_an_inverter_fail():
    with pytest.raises(ValueError, match="holds no inverter cell"):
        trip_benches(["dtmos_pfet_w4_l2_f2"])
    with pytest.raises(ValueError, match="holds no inverter cell"):
        trip_benches([])


def test_bench_with_a_garbled_inverter_name_fails():
    with pytest.raises(sizes.SizeError):
        trip_benches([HAND_CELL, "inverter_wp1_wn1"])


# the bench's output

def test_output_is_read():
    assert read_trip(OUTPUT) == {"trip_mv": 12.965, "crowbar_na": 0.6987}


@pytest.mark.parametrize("old, new, words", [
    ("trip_mv = 12.965\n", "", "printed no readable trip_mv"),
    ("crowbar_na = 0.6987\n", "", "printed no readable crowbar_na"),
    ("trip_mv = 12.965\ncrowbar_na = 0.6987\n", "", "printed no readable trip_mv or crowbar_na"),
    ("trip_mv = 12.965", "trip_mv = ", "printed no readable trip_mv"),
    ("trip_mv = 12.965", "trip_mv =", "printed no readable trip_mv"),
    ("crowbar_na = 0.6987", "crowbar_na = 0.69.87", "printed no readable crowbar_na"),
    ("trip_mv = 12.965", "trip_mv = nan", "trip_mv is nan"),
    ("crowbar_na = 0.6987", "crowbar_na = inf", "crowbar_na is inf"),
    ("crowbar_na = 0.6987", "crowbar_na = -0.6987", "not a current drawn from VDD"),
])
def test_missing_or_garbled_output_fails(old, new, words):
    assert old in OUTPUT
    with pytest.raises(TripError, match=words):
        read_trip(OUTPUT.replace(old, new))


# hand comparison: equations (10) and (11) against the bench on the extracted cell

class Scaled:
    """The fitted model with one flavour's current multiplied by a factor."""

    def __init__(self, model, flavour, factor):
        self.model, self.flavour, self.factor = model, flavour, factor

    def dtmos_current(self, corner, flavour, *arguments):
        current = self.model.dtmos_current(corner, flavour, *arguments)
        return current * self.factor if flavour == self.flavour else current


class Swapped:
    """The fitted model with the pfet's and nfet's fits exchanged."""

    def __init__(self, model):
        self.model = model

    def dtmos_current(self, corner, flavour, *arguments):
        return self.model.dtmos_current(corner, {"p": "n", "n": "p"}[flavour], *arguments)


def trip_misses(bench, hand):
    """What lies outside the tolerances, bench and hand each a (trip in mV, current in nA)."""
    misses = []
    if abs(bench[0] - hand[0]) > TRIP_TOLERANCE:
        misses.append(f"trip point {bench[0]:.2f} mV on the bench, {hand[0]:.2f} mV predicted")
    if abs(bench[1] / hand[1] - 1) > CURRENT_TOLERANCE:
        misses.append(f"current {bench[1]:.3g} nA on the bench, {hand[1]:.3g} nA predicted")
    return misses


@pytest.fixture(scope="module")
def model():
    return fits.load()


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    title, body = trip_benches([HAND_CELL])[trip_bench_name(HAND_CELL)].split("\n", 1)
    deck = "\n".join([title, *spice.header(spice.BY_NAME[HAND_CORNER]), f".param vdd={spice.VDD}",
                      f".include {extracted / f'{HAND_CELL}.spice'}", body])
    figures = read_trip(spice.run(deck, tmp_path_factory.mktemp("inverter_trip"), "trip"))
    return figures["trip_mv"], figures["crowbar_na"]


def hand(model):
    values = inverter.sizes_of(HAND_CELL)
    return hand_trip(model, HAND_CORNER, values["wp"], values["wn"], values["l"])


def test_trip_point_and_current_match_the_fits(model, bench):
    assert trip_misses(bench, hand(model)) == []


@pytest.mark.parametrize("flavour", ["p", "n"])
@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_in_one_device_is_a_miss(model, bench, flavour, factor):
    values = inverter.sizes_of(HAND_CELL)
    trip, _ = hand_trip(Scaled(model, flavour, factor), HAND_CORNER, values["wp"], values["wn"], values["l"])
    assert abs(bench[0] - trip) > TRIP_TOLERANCE


def test_swapped_devices_are_a_miss(model, bench):
    values = inverter.sizes_of(HAND_CELL)
    trip, _ = hand_trip(Swapped(model), HAND_CORNER, values["wp"], values["wn"], values["l"])
    assert abs(bench[0] - trip) > TRIP_TOLERANCE


def test_hand_current_off_by_two_is_a_miss(model, bench):
    trip, current = hand(model)
    assert trip_misses(bench, (trip, 2 * current)) != []
    assert trip_misses(bench, (trip, current / 2)) != []


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_point_just_past_the_tolerance_is_a_miss(sign):
    assert trip_misses((10.0 + sign * (TRIP_TOLERANCE - 0.01), 1.0), (10.0, 1.0)) == []
    assert trip_misses((10.0 + sign * (TRIP_TOLERANCE + 0.01), 1.0), (10.0, 1.0)) != []


@pytest.mark.parametrize("ratio", [1 + CURRENT_TOLERANCE + 0.001, 1 - CURRENT_TOLERANCE - 0.001])
def test_current_just_past_the_tolerance_is_a_miss(ratio):
    assert trip_misses((10.0, ratio), (10.0, 1.0)) != []
    assert trip_misses((10.0, 1 + (ratio - 1) * 0.99), (10.0, 1.0)) == []


def test_hand_trip_needs_a_crossing_between_the_rails(model):
    with pytest.raises(ValueError, match="do not cross"):
        hand_trip(Scaled(model, "p", 1e30), HAND_CORNER, 1, 1, 1)
    with pytest.raises(fits.FitError, match="not fitted"):
        hand_trip(model, HAND_CORNER, 0.42, 0.42, 3)
