import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, tool
from northresh_cells import catalogue
from northresh_cells.layout import Box, Layout
from northresh_cells.netlist import NetlistError, net_capacitance

sys.path.insert(0, str(ROOT / "cells" / "ulv_opamp"))
import layout  # noqa: E402

SIZING = ROOT / "cells" / "ulv_opamp" / "sizing.toml"
FACTOR = 1.5


def sizing():
    return tomllib.loads(SIZING.read_text())


def names():
    return catalogue.names(ROOT / "signoff" / "primitives.toml")


@pytest.fixture(scope="module")
def drawn():
    return layout.layout(sizing(), names())


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run([tool("signoff"), "extract", "signoff/opamp.toml", "ulv_opamp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / "build" / "extracted" / "ulv_opamp.spice").read_text()


# inputs of the placement script

def test_sizing_without_a_device_fails_naming_it():
    table = sizing()
    table["device"] = [row for row in table["device"] if row["name"] != "M14"]
    with pytest.raises(ValueError, match="lacks M14"):
        layout.layout(table, names())


def test_cell_outside_the_catalogue_fails_naming_it():
    listed = [name for name in names() if not name.startswith("diff_pair_dp_w80")]
    with pytest.raises(ValueError, match="lacks diff_pair_dp_w80_l0p5_f16"):
        layout.layout(sizing(), listed)


def test_drawn_block_has_no_wires_of_two_nets_meeting(drawn):
    _, _, _, router = drawn
    assert router.shorts() == []


def test_wires_of_two_nets_meeting_are_found():
    router = layout.Router(Layout("scratch"))
    router.horizontal("m4", 0.0, 0.0, 5.0, "d4")
    router.horizontal("m4", 0.5, 4.0, 9.0, "d5")
    router.horizontal("m3", 0.5, 4.0, 9.0, "d5")
    assert [(layer, net, other) for layer, net, other, _, _ in router.shorts()] == [("m4", "d4", "d5")]


def test_ports_are_labelled_in_order(drawn):
    _, top, _, _ = drawn
    assert [label.text for label in top.labels] == layout.PORTS


# wiring capacitance of o1, drawn against extracted

def test_o1_wiring_against_the_extraction(drawn, extracted):
    placed, _, _, router = drawn
    hand = layout.wiring_estimate(placed, router, "o1", layout.substrate_capacitance())
    found = net_capacitance(extracted, "o1", "VSS")
    assert hand / FACTOR <= found <= hand * FACTOR
    assert not (2 * hand / FACTOR <= found <= 2 * hand * FACTOR)


def test_net_without_wires_fails(drawn):
    placed, _, _, router = drawn
    with pytest.raises(layout.LayoutError, match="nowhere"):
        layout.wiring_estimate(placed, router, "nowhere", layout.substrate_capacitance())


def test_tech_file_without_a_layer_fails(tmp_path):
    tech = tmp_path / "short.tech"
    tech.write_text("defaultareacap allm1 metal1 25.78\ndefaultperimeter allm1 metal1 40.57\n")
    with pytest.raises(layout.LayoutError, match="m2"):
        layout.substrate_capacitance(tech)


NETLIST = """.subckt top A B
Cw0 o1__w_1 VSS 1e-15
Cw1 VSS o1 2f
Cw2 o1__a OUT__label3 3e-15
Cw3 OUT VSS 4e-15
.ends top
"""


def test_capacitance_is_summed_over_a_net_in_either_order():
    assert net_capacitance(NETLIST, "o1", "VSS") == pytest.approx(3e-15)
    assert net_capacitance(NETLIST, "o1") == pytest.approx(6e-15)
    assert net_capacitance(NETLIST, "OUT") == pytest.approx(7e-15)


@pytest.mark.parametrize("text, net", [(NETLIST, "d4"), (NETLIST.replace("2f", "2x"), "o1"),
                                       (NETLIST.replace("Cw3 OUT VSS 4e-15", "Cw3 OUT"), "OUT")])
def test_missing_net_or_garbled_capacitor_fails(text, net):
    with pytest.raises(NetlistError):
        net_capacitance(text, net)
