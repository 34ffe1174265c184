import subprocess

import pytest

from conftest import CATALOGUE, ROOT, tool
from northresh_cells import catalogue
from northresh_cells.netlist import NetlistError, junction_misses, junction_totals
from northresh_cells.primitives import build

DTMOS = [name for name in catalogue.names(CATALOGUE) if name.startswith("dtmos_")]

SUBCIRCUIT = """.subckt cell D G S VSS
XM1 D G S G sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=1 ad=0.5 ps=5 pd=2.5
.ends cell
"""


@pytest.fixture(scope="module")
def extracted(built):
    subprocess.run([tool("signoff"), "extract", str(CATALOGUE), *DTMOS], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return ROOT / "build" / "extracted"


@pytest.mark.parametrize("name", DTMOS)
def test_subcircuit_junctions_match_the_extraction(extracted, name):
    wanted = junction_totals(build(name).spice, name)
    found = junction_totals((extracted / f"{name}.spice").read_text(), f"extracted {name}")
    assert set(wanted) == {"S", "D"}
    assert junction_misses(wanted, found) == []


def test_area_just_past_one_percent_is_a_miss():
    wanted = {"S": (1.0, 5.0)}
    assert junction_misses(wanted, {"S": (1.0099, 5.0)}) == []
    assert junction_misses(wanted, {"S": (1.0101, 5.0)}) != []
    assert junction_misses(wanted, {"S": (0.9899, 5.0)}) != []


def test_perimeter_just_past_one_percent_is_a_miss():
    wanted = {"D": (1.0, 5.0)}
    assert junction_misses(wanted, {"D": (1.0, 5.049)}) == []
    assert junction_misses(wanted, {"D": (1.0, 5.051)}) != []


def test_a_net_on_one_side_only_is_a_miss():
    assert junction_misses({"S": (1, 5)}, {"S": (1, 5), "D": (1, 5)}) == ["D: only in the extraction"]
    assert junction_misses({"S": (1, 5), "D": (1, 5)}, {"S": (1, 5)}) == ["D: only in the subcircuit"]


def test_totals_add_both_fingers_on_a_shared_net():
    text = SUBCIRCUIT.replace(".ends", "XM2 S G D G sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.5 ad=1 ps=2.5 pd=5\n.ends")
    totals = junction_totals(text)
    assert totals["S"] == (2.0, 10.0)
    assert totals["D"] == (1.0, 5.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        junction_totals((tmp_path / "absent.spice").read_text())


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="cannot read 'as=1..0'"):
        junction_totals(SUBCIRCUIT.replace("as=1 ", "as=1..0 "))


def test_missing_area_fails():
    with pytest.raises(NetlistError, match="no as or ps"):
        junction_totals(SUBCIRCUIT.replace("as=1 ", ""))


def test_netlist_without_transistor_or_subcircuit_fails():
    with pytest.raises(NetlistError, match="no kit transistor"):
        junction_totals(".subckt cell A\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        junction_totals("")


@pytest.mark.parametrize("text, value", [("1.477k", 1477.0), ("2.5u", 2.5e-6), ("3meg", 3e6), ("4e-1", 0.4)])
def test_scale_suffix_is_read(text, value):
    totals = junction_totals(SUBCIRCUIT.replace("ps=5 ", f"ps={text} "))
    assert totals["S"][1] == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.477kk", "1.4x", "k"])
def test_garbled_suffix_fails(text):
    with pytest.raises(NetlistError, match="cannot read"):
        junction_totals(SUBCIRCUIT.replace("ps=5 ", f"ps={text} "))
