import importlib.util
import sys

import pytest

from conftest import ROOT
from northresh_cells import catalogue
from northresh_cells.floorplan import LayoutError

FOLDER = ROOT / "cells" / "latch_comparator"


def load(name):
    # both scripts share their names with the op-amp's, so each is loaded under a name of its own
    spec = importlib.util.spec_from_file_location(f"latch_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(FOLDER))
    try:
        sys.modules.pop("schematic", None)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(FOLDER))
        sys.modules.pop("schematic", None)
    return module


schematic = load("schematic")
layout = load("layout")


def names():
    return catalogue.names(ROOT / "signoff" / "primitives.toml")


@pytest.fixture(scope="module", params=["lvt", "nvt"])
def drawn(request):
    return request.param, layout.draw(request.param, names())


# schematic

def test_flavours_differ_in_the_pair_alone():
    lvt = schematic.instances("lvt", names())
    nvt = schematic.instances("nvt", names())
    changed = [(a, b) for a, b in zip(lvt, nvt) if a != b]
    assert [(a[0], a[1], b[1]) for a, b in changed] == [
        ("XPAIR", "plain_pair_lvt_w16_l0p5_f16", "plain_pair_nvt_w8_l0p9_f8")]
    assert (schematic.name("lvt"), schematic.name("nvt")) == ("latch_comparator", "latch_comparator_nvt")


def test_unknown_flavour_fails():
    with pytest.raises(ValueError, match="no latch flavour 'nokit'"):
        schematic.instances("nokit", names())
    assert schematic.main(["schematic.py", "nokit"]) == 2
    assert schematic.main(["schematic.py"]) == 2


def test_catalogue_without_a_cell_fails():
    with pytest.raises(ValueError, match="lacks plain_pfet_w8_l0p75_f8"):
        schematic.instances("lvt", [name for name in names() if name != "plain_pfet_w8_l0p75_f8"])


# layout

def test_layout_has_no_short_and_labels_every_port_once(drawn):
    flavour, (placed, top, outer, router) = drawn
    router.check()
    labels = [label.text for label in top.labels]
    assert labels == list(layout.PORT_KINDS)
    assert all(label.layer == "metal4" for label in top.labels)
    for label in top.labels:
        box = label.box
        assert outer.x1 <= box.x1 and box.x2 <= outer.x2 and outer.y1 <= box.y1 and box.y2 <= outer.y2


def test_inputs_at_the_left_edge_and_outputs_at_the_right(drawn):
    _, (placed, top, outer, _) = drawn
    boxes = {label.text: label.box for label in top.labels}
    cells = [item.box for item in placed.values()]
    left = min(box.x1 for box in cells)
    right = max(box.x2 for box in cells)
    assert all(boxes[port].x2 < left for port in ("INP", "INN", "CLK"))
    assert all(boxes[port].x1 > right for port in ("OUTP", "OUTN"))


def test_rows_hold_pfets_above_nfets(drawn):
    _, (placed, _, _, _) = drawn
    upper = min(placed[name].box.y1 for name in layout.UPPER)
    lower = max(placed[name].box.y2 for name in layout.LOWER)
    assert upper > lower
    assert all("pfet" in placed[name].cell.name for name in layout.UPPER)
    assert not any("pfet" in placed[name].cell.name for name in layout.LOWER)


def test_columns_of_two_nets_keep_apart():
    channel = layout.Channel()
    channel.take(0.0, 0.0, 10.0, "dip")
    assert not channel.clear(layout.COLUMN_CLEAR - 0.01, 5.0, 12.0, "din")
    assert channel.clear(layout.COLUMN_CLEAR + 0.01, 5.0, 12.0, "din")
    assert channel.clear(0.0, 11.0, 20.0, "din")
    assert not channel.clear(0.0, 10.4, 20.0, "din")


def test_columns_of_one_net_share_an_x_or_keep_apart():
    channel = layout.Channel()
    channel.take(0.0, 0.0, 10.0, "dip")
    assert channel.clear(0.0, 5.0, 12.0, "dip")
    assert not channel.clear(0.3, 5.0, 12.0, "dip")


def test_bus_without_a_free_column_fails():
    channel = layout.Channel()
    channel.take(1.0, 0.0, 10.0, "dip")
    with pytest.raises(LayoutError, match="no column for din"):
        channel.choose(0.3, 1.7, 4.15, 10.0, "din", 1.0)
    assert channel.choose(0.3, 3.7, 4.15, 10.0, "din", 1.0) == pytest.approx(
        1.0 + layout.COLUMN_CLEAR, abs=layout.COLUMN_STEP)


def test_layout_usage_fails():
    assert layout.main(["layout.py", "nokit", "out.tcl", "build/primitives"]) == 2
    assert layout.main(["layout.py", "lvt"]) == 2
