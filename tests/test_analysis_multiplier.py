import math
import tomllib

import pytest

from conftest import ROOT
from northresh_cells.analysis import fits, spice
from northresh_cells.analysis import multiplier as mult
from northresh_cells.analysis.multiplier import MultiplierError

FIXTURE = ROOT / "tests" / "cases" / "multiplier" / "op.csv"
HOT = ("tt_hot", "ss_hot", "ff_hot")


@pytest.fixture(scope="module")
def model():
    return fits.load()


@pytest.fixture(scope="module")
def design(model):
    return mult.choose(model)


@pytest.fixture(scope="module")
def pairs(model, design):
    return mult.compare(model, design, mult.read_fixture(FIXTURE))


# sizing

def test_committed_sizing_is_the_search_result(design):
    assert (ROOT / "cells" / "ulv_multiplier" / "sizing.toml").read_text() == mult.sizing_text(design)


def test_sizing_names_every_instance(design):
    table = tomllib.loads(mult.sizing_text(design))
    names = [row["name"] for row in table["device"]]
    assert names == ["M1", "M2", "M3", "M4", "M5", "M8", "M6", "M10", "M7", "M12"]
    assert table["ib_na"] == 20
    assert mult.sizing_text(design).startswith("# written by python3 -m northresh_cells.analysis multiplier\n")


def test_one_finger_fewer_misses_the_headroom(model, design):
    narrower = mult.devices(design.ib, design.core.fingers - 1)
    assert mult.short_headroom(mult.headroom(model, narrower), mult.HEADROOM_MARGIN)
    assert not mult.short_headroom(mult.headroom(model, design), mult.HEADROOM_MARGIN)


# operating point

def test_currents_balance(model, design):
    point = mult.operating_point(model, "tt_cold", design, vx=0.05, vy=0.03)
    assert sum(point.currents) == pytest.approx(point.tail_current, rel=1e-6)
    load = design.load
    for node, members in ((0, (0, 3)), (1, (1, 2))):
        drop = spice.VDD / 2 - point.drains[node]
        carried = model.dtmos_current("tt_cold", "p", load.w, load.finger, load.length, drop, drop)
        assert carried == pytest.approx(sum(point.currents[index] for index in members), rel=1e-6)


def test_product_has_the_sign_of_vx_vy(model, design):
    for vx, vy in ((0.02, 0.02), (-0.02, 0.02), (0.02, -0.02), (-0.02, -0.02)):
        point = mult.operating_point(model, "tt_cold", design, vx=vx, vy=vy)
        difference = point.currents[0] + point.currents[3] - point.currents[1] - point.currents[2]
        assert math.copysign(1, difference) == math.copysign(1, vx * vy)


def test_unknown_corner_fails(model, design):
    with pytest.raises(MultiplierError, match="tt_warm"):
        mult.operating_point(model, "tt_warm", design)


# couplings from the fits

def test_couplings_are_the_fitted_slopes(model, design):
    vg, vd, vs, vb = mult.bias_of(mult.operating_point(model, "ss_cold", design))
    sub, body = model.sub("ss_cold", "n", 10, 2), model.body("ss_cold", "n", 10, 2)
    kappa, kappa_b = mult.couplings(model, design, "ss_cold", vg, vd, vs, vb)
    assert kappa == pytest.approx(1 / sub.n, rel=1e-9)
    assert kappa_b == pytest.approx(body.gamma / (2 * sub.n * math.sqrt(body.phi2 + vs - vb)), rel=1e-6)


def test_forward_body_bias_raises_kappa_b(model, design):
    _, kappa_b = mult.couplings(model, design, "ss_cold", 0.0, 0.0, -0.15, 0.0)
    _, reverse = mult.couplings(model, design, "ss_cold", 0.0, 0.0, -0.15, -0.1)
    assert kappa_b > reverse


# second simulation: gm/I and gmb/I from ngspice

@pytest.mark.parametrize("corner", [corner.name for corner in spice.CORNERS])
def test_kappa_within_10_percent_of_ngspice(pairs, corner):
    for point in mult.POINTS:
        (kappa, _), (simulated, _) = pairs[f"{corner} {point}"]
        assert abs(kappa / simulated - 1) <= mult.COUPLING_TOLERANCE


@pytest.mark.parametrize("corner", [
    pytest.param(corner.name, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the body-effect fit over +-0.5 V gives kappa_b 0.168 to 0.179 at 70 C, "
                            "10 to 13 percent under ngspice's gmb V_t / I of 0.193 to 0.201"))
    if corner.name in HOT else corner.name for corner in spice.CORNERS])
def test_kappa_b_within_10_percent_of_ngspice(pairs, corner):
    for point in mult.POINTS:
        (_, kappa_b), (_, simulated) = pairs[f"{corner} {point}"]
        assert abs(kappa_b / simulated - 1) <= mult.COUPLING_TOLERANCE


@pytest.mark.parametrize("corner", [corner.name for corner in spice.CORNERS])
def test_hand_drain_current_within_10_percent_of_ngspice(model, design, corner):
    rows = mult.read_fixture(FIXTURE)
    for point, vx in mult.POINTS.items():
        hand = mult.operating_point(model, corner, design, vx=vx).currents[0]
        assert hand == pytest.approx(rows[corner, point][4], rel=0.10)


def test_coupling_limit():
    inside = {"a": ((0.8 * 1.099, 0.2), (0.8, 0.2))}
    outside = {"a": ((0.8 * 1.101, 0.2), (0.8, 0.2))}
    low = {"a": ((0.8, 0.2 * 0.899), (0.8, 0.2))}
    assert mult.coupling_misses(inside) == []
    assert mult.coupling_misses(outside) == ["a kappa: fit 0.881, ngspice 0.800"]
    assert mult.coupling_misses(low) == ["a kappa_b: fit 0.180, ngspice 0.200"]


def test_factor_of_two_and_swapped_pair_miss():
    assert len(mult.coupling_misses({"a": ((0.4, 0.1), (0.8, 0.2))})) == 2
    assert len(mult.coupling_misses({"a": ((0.2, 0.8), (0.8, 0.2))})) == 2


def test_garbled_coupling_fails():
    with pytest.raises(MultiplierError):
        mult.coupling_misses({"a": ((math.nan, 0.2), (0.8, 0.2))})
    with pytest.raises(MultiplierError):
        mult.coupling_misses({"a": ((0.8, 0.2), (0.8, 0.0))})


def test_stale_fixture_fails(model, design, tmp_path):
    lines = FIXTURE.read_text().splitlines()
    corner, point, vg, vd, vs, *rest = lines[2].split(",")
    lines[2] = ",".join([corner, point, vg, vd, f"{float(vs) + 0.005:.7g}", *rest])
    path = tmp_path / "stale.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MultiplierError, match="not the hand's"):
        mult.compare(model, design, mult.read_fixture(path))


# fixture reader

def broken(tmp_path, edit):
    lines = FIXTURE.read_text().splitlines()
    path = tmp_path / "broken.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "header"),
    (lambda lines: [lines[0], "corner,point"] + lines[2:], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace(",", ";", 1)] + lines[3:], "fields"),
    (lambda lines: lines[:2] + [lines[2][:-3] + "abc"] + lines[3:], "cannot read"),
    (lambda lines: lines[:-1], "no rows for ff_hot input"),
    (lambda lines: lines + [lines[-1]], "second row"),
    (lambda lines: lines[:2] + [lines[2].replace("tt_cold", "tt_warm")] + lines[3:], "unknown corner"),
])
def test_garbled_fixture_fails(tmp_path, edit, message):
    with pytest.raises(MultiplierError, match=message):
        mult.read_fixture(broken(tmp_path, edit))


def test_negative_gm_in_fixture_fails(tmp_path):
    def edit(lines):
        fields = lines[2].split(",")
        fields[7] = "-" + fields[7]
        return lines[:2] + [",".join(fields)] + lines[3:]
    with pytest.raises(MultiplierError, match="positive"):
        mult.read_fixture(broken(tmp_path, edit))


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(MultiplierError, match="missing"):
        mult.read_fixture(tmp_path / "none.csv")


# ngspice output reader

RUN = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
gm_0 = 1.68043e-07
gmbs_0 = 4.17119e-08
id_0 = 4.91913E-09
ibody_0 = 5.50292E-13
"""


def test_run_lines_are_read():
    found = mult.read_run(RUN, spice.BY_NAME["tt_cold"], ["zero"])
    assert found["zero"] == pytest.approx((4.91913e-9, 1.68043e-7, 4.17119e-8, 5.50292e-13))


@pytest.mark.parametrize("text, message", [
    (RUN.replace("gm_0 = 1.68043e-07", "gm_0 = "), "no gm_0"),
    (RUN.replace("gmbs_0 = 4.17119e-08", "gmbs_0 = nan"), "must be positive"),
    (RUN.replace("id_0 = 4.91913E-09", "id_0 = -4.91913E-09"), "must be positive"),
    (RUN.replace("TEMP = 0.000000", "TEMP = 27.000000"), "not at 0 C"),
    (RUN.replace("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n", ""), "not at 0 C"),
])
def test_garbled_run_fails(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        mult.read_run(text, spice.BY_NAME["tt_cold"], ["zero"])


def test_live_run_reproduces_the_fixture(model, design, tmp_path):
    corner = spice.BY_NAME["ss_cold"]
    biases = {name: mult.bias_of(mult.operating_point(model, corner.name, design, vx=vx))
              for name, vx in mult.POINTS.items()}
    output = spice.run(mult.deck(design, corner, biases), tmp_path, name="core")
    found = mult.read_run(output, corner, list(biases))
    rows = mult.read_fixture(FIXTURE)
    for name in biases:
        assert found[name] == pytest.approx(rows[corner.name, name][4:], rel=1e-3)


# constants and input range

def test_constants_by_hand():
    k, k_body = mult.constants(20e-9, 0.8, 0.1, 0.025)
    assert k == pytest.approx(20e-9 * 0.16 / 2.5e-3)
    assert k_body == pytest.approx(20e-9 * 0.08 / 2.5e-3)


def test_range_edge_is_10_percent():
    vt = 0.025
    vy, vx, both = mult.input_range(0.8, 0.2, vt)
    assert mult.compression(0.8 * vy * 0.999 / (2 * vt)) > 0.9
    assert mult.compression(0.8 * vy * 1.001 / (2 * vt)) < 0.9
    product = lambda v: mult.compression(0.8 * v / (2 * vt)) * mult.compression(0.2 * v / (2 * vt))
    assert product(both * 0.999) > 0.9 > product(both * 1.001)
    assert both < vy < vx


def test_range_follows_each_coupling():
    vy, vx, both = mult.input_range(0.8, 0.2, 0.025)
    swapped = mult.input_range(0.2, 0.8, 0.025)
    assert swapped[0] == pytest.approx(vx) and swapped[1] == pytest.approx(vy)
    assert swapped[2] == pytest.approx(both)


@pytest.mark.parametrize("kappa, kappa_b", [(0.0, 0.2), (0.8, -0.2), (math.nan, 0.2)])
def test_range_refuses_bad_couplings(kappa, kappa_b):
    with pytest.raises(MultiplierError):
        mult.input_range(kappa, kappa_b, 0.025)


# tail headroom

def test_headroom_met_at_every_point(model, design):
    rows = mult.headroom(model, design)
    assert [row[:2] for row in rows] == list(mult.HEADROOM_POINTS)
    assert mult.short_headroom(rows) == []


def test_headroom_limit():
    target = mult.headroom_target("ss_cold")
    assert mult.short_headroom([("ss_cold", 0.45, target * 0.999)])
    assert not mult.short_headroom([("ss_cold", 0.45, target * 1.001)])


def test_least_headroom_in_both_orders():
    # 80 mV at 0 C is 1.13 targets, 90 mV at 70 C only 1.01
    cold, hot = ("ss_cold", 0.45, 0.080), ("ff_hot", 0.45, 0.090)
    assert mult.least_headroom([cold, hot]) == hot
    assert mult.least_headroom([hot, cold]) == hot
    low = ("ss_cold", 0.5, 0.075)
    assert mult.least_headroom([cold, low]) == low
    assert mult.least_headroom([low, cold]) == low


@pytest.mark.parametrize("rows", [[], [("ss_cold", 0.45, math.nan)]])
def test_least_headroom_refuses_bad_rows(rows):
    with pytest.raises(MultiplierError):
        mult.least_headroom(rows)


# nfet against pfet core

def test_pfet_core_falls_under_the_k_ratio_row(model, design):
    ratios = {}
    for flavour in ("n", "p"):
        trial = mult.devices(design.ib, design.core.fingers, flavour)
        point = mult.operating_point(model, "ss_cold", trial)
        kappa, kappa_b = mult.couplings(model, trial, "ss_cold", *mult.bias_of(point))
        ratios[flavour] = kappa_b / (1 - kappa)
    assert 0.75 <= ratios["n"] <= 1.25
    assert ratios["p"] < 0.75


# junctions

def test_body_input_raises_the_forward_bias_and_junction_current():
    rows = mult.read_fixture(FIXTURE)
    for corner in spice.CORNERS:
        zero, driven = rows[corner.name, "zero"], rows[corner.name, "input"]
        forward_zero, forward_driven = zero[3] - zero[2], driven[3] - driven[2]
        assert forward_driven - forward_zero == pytest.approx(mult.INPUT / 2, abs=0.002)
        assert driven[7] > zero[7] > 0
