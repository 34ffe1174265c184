import importlib.util
import tomllib

import pytest

from conftest import ROOT
from northresh_cells import catalogue, sizes
from northresh_cells.primitives import build
from northresh_cells.primitives.dtmos import bulk_nfet

FOLDER = ROOT / "cells" / "ulv_multiplier"


def load():
    # the op-amp's script is also named schematic, so this one is loaded under a name of its own
    spec = importlib.util.spec_from_file_location("ulv_multiplier_schematic", FOLDER / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


schematic = load()


def names():
    return catalogue.names(ROOT / "signoff" / "primitives.toml")


def choice():
    return tomllib.loads((FOLDER / "cells.toml").read_text())


# the body-driven nfet

def test_bulk_nfet_has_its_body_on_b():
    cell = build("bulk_nfet_w20_l1_f4")
    assert cell.ports == ["D", "G", "S", "B", "VDD", "VSS"]
    devices = [line.split() for line in cell.spice.splitlines() if line.startswith("XM")]
    assert len(devices) == 4
    assert all(device[1:5] == ["D", "G", "S", "B"] for device in devices)
    assert all("nfet_01v8_lvt" in device[5] and "w=5" in device for device in devices)


def test_bulk_nfet_labels_gate_and_body_apart():
    cell = build("bulk_nfet_w20_l1_f4")
    boxes = {label.text: label.box for label in cell.layout.labels}
    assert set(boxes) == set(cell.ports)
    gate, body = boxes["G"], boxes["B"]
    assert gate.x2 < body.x1 or body.x2 < gate.x1 or gate.y2 < body.y1 or body.y2 < gate.y1


def test_bulk_nfet_name_round_trip():
    assert build("bulk_nfet_w460_l2_f46").name == "bulk_nfet_w460_l2_f46"
    with pytest.raises(sizes.SizeError):
        bulk_nfet(1, 1, 4)
    with pytest.raises(ValueError, match="nokit"):
        bulk_nfet(20, 1, 4, kit="nokit")


# the schematic

def test_core_devices_give_the_sign_of_the_product():
    rows = schematic.instances(choice(), names())
    sign = {"VYP": 1, "VYN": -1, "VXP": 1, "VXN": -1}
    core = [(nets["D"], sign[nets["G"]] * sign[nets["B"]]) for instance, _, nets in rows if instance.startswith("XM")]
    assert len(core) == 4
    assert sorted(product for drain, product in core if drain == "da") == [1, 1]
    assert sorted(product for drain, product in core if drain == "db") == [-1, -1]


def test_output_takes_da_less_db():
    nets = {instance: (cell, ports) for instance, cell, ports in schematic.instances(choice(), names())}
    assert nets["XLOADA"][1] == {"REF": "da", "OUT1": "IOUT", "S": "VDD"}
    assert nets["XLOADB"][1]["REF"] == "db" and nets["XOUTN"][1] == {"REF": "nm", "OUT1": "IOUT", "S": "VSS"}
    assert nets["XBIAS"][1]["REF"] == "IBIAS" and nets["XTAIL"][1] == {"REF": "nb", "OUT1": "cs", "S": "VSS"}


def test_missing_role_or_cell_fails():
    table = choice()
    del table["cells"]["output"]
    with pytest.raises(ValueError, match="no output"):
        schematic.instances(table, names())
    with pytest.raises(ValueError, match="no \\[cells\\]"):
        schematic.instances({}, names())
    with pytest.raises(ValueError, match="lacks bulk_nfet_w460_l2_f46"):
        schematic.instances(choice(), [name for name in names() if name != "bulk_nfet_w460_l2_f46"])


def test_core_cell_takes_the_sizing_table():
    sizing = tomllib.loads((FOLDER / "sizing.toml").read_text())
    core = next(device for device in sizing["device"] if device["name"] == "M1")
    name = sizes.name("bulk_nfet", w=core["w"], l=core["length"], f=core["fingers"])
    assert choice()["cells"]["core"] == name

