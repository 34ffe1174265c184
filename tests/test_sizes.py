import pytest

from northresh_cells import catalogue, sizes
from northresh_cells.kit import KitError
from northresh_cells.primitives import build, dtmos_nfet, dtmos_pfet, guard_ring


def test_pfet_length_just_under_the_limit_is_refused():
    with pytest.raises(sizes.SizeError, match="L = 0.345 um"):
        dtmos_pfet(4, 0.345, 2)


def test_pfet_length_at_the_limit_is_drawn():
    assert dtmos_pfet(4, 0.35, 2).name == "dtmos_pfet_w4_l0p35_f2"


def test_nfet_finger_just_under_the_limit_is_refused():
    with pytest.raises(sizes.SizeError, match="finger W = 0.415 um"):
        dtmos_nfet(0.83, 1, 2)


def test_nfet_finger_at_the_limit_is_drawn():
    assert dtmos_nfet(0.84, 1, 2).name == "dtmos_nfet_w0p84_l1_f2"


def test_pfet_finger_just_under_the_limit_is_refused():
    with pytest.raises(sizes.SizeError, match="finger W = 0.415 um"):
        build("dtmos_pfet_w0p415_l1_f1")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        dtmos_pfet(4, 2, 2, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        build("dtmos_nfet_w4_l2_f2", kit="nokit")


@pytest.mark.parametrize("name, value", [
    ("dtmos_pfet_w4x_l2_f2", "4x"),
    ("dtmos_pfet_w4_l2.5_f2", "2.5"),
    ("dtmos_nfet_w_l2_f2", "''"),
    ("dtmos_nfet_w4_l2_f1p5", "1.5"),
])
def test_garbled_size_is_refused_by_value(name, value):
    with pytest.raises(sizes.SizeError) as error:
        build(name)
    assert value.strip("'") in str(error.value)


def test_missing_size_is_refused():
    with pytest.raises(sizes.SizeError, match="needs the sizes w, l, f"):
        build("dtmos_pfet_w4_l2")


def test_off_grid_finger_is_refused():
    with pytest.raises(sizes.SizeError, match="off the 0.005 um grid"):
        build("dtmos_pfet_w2_l1_f3")


def test_unknown_generator_is_refused():
    with pytest.raises(ValueError, match="no generator makes 'mystery_w1'"):
        build("mystery_w1")


def test_guard_ring_just_under_its_least_size_is_refused():
    with pytest.raises(sizes.SizeError, match="w = 0.385 um"):
        guard_ring("p", 0.385, 5)
    assert guard_ring("p", 0.39, 5).name == "guard_ring_p_w0p39_h5"


def test_names_round_trip():
    for name in catalogue.names("signoff/primitives.toml"):
        assert build(name).name == name


def test_missing_catalogue_fails(tmp_path):
    with pytest.raises(catalogue.CatalogueError, match="no catalogue"):
        catalogue.names(tmp_path / "absent.toml")


def test_garbled_catalogue_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\ncells = [")
    with pytest.raises(catalogue.CatalogueError, match="not TOML"):
        catalogue.names(path)
    path.write_text("[library]\nlayout = 'x'\n")
    with pytest.raises(catalogue.CatalogueError, match="lists no"):
        catalogue.names(path)
