import math
from dataclasses import replace

import pytest

from conftest import ROOT, tool
from northresh_cells.analysis import offset_budget, sizing
from northresh_cells.analysis.opamp import AnalysisError

CASES = ROOT / "tests" / "cases" / "offset_budget"
CORNER = "tt_cold"
CORNERS = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
JUST = 1e-6


@pytest.fixture(scope="module")
def case_design():
    return sizing.load_design(CASES / "sizing.toml")


@pytest.fixture(scope="module")
def case_sensitivity(case_design):
    return offset_budget.read_sensitivity((CASES / f"sensitivity_{CORNER}.out").read_text(), case_design, CORNER)


@pytest.fixture(scope="module")
def case_budget(case_design, case_sensitivity):
    sigmas = offset_budget.read_sigmas((CASES / f"sigma_{CORNER}.out").read_text(), case_design.devices)
    return offset_budget.budget(case_sensitivity, sigmas)


@pytest.fixture(scope="module")
def case_monte_carlo():
    return offset_budget.read_monte_carlo(CASES / "values.csv", CORNERS)


# budget from the recorded runs

def test_recorded_budget_agrees(case_budget, case_monte_carlo):
    assert offset_budget.compare({CORNER: case_budget}, case_monte_carlo, [CORNER]) == []


def test_doubled_sensitivity_is_caught(case_design, case_budget, case_monte_carlo):
    # a slope taken over one step instead of two
    text = (CASES / f"sensitivity_{CORNER}.out").read_text()
    doubled = offset_budget.read_sensitivity(text, case_design, CORNER, shift=offset_budget.SHIFT / 2)
    wrong = offset_budget.budget(doubled, case_budget.sigmas)
    assert [miss[0] for miss in offset_budget.compare({CORNER: wrong}, case_monte_carlo, [CORNER])] == [CORNER]


def test_doubled_pair_sensitivity_is_caught(case_budget, case_monte_carlo):
    slopes = {name: value * (2 if name in ("M4", "M5") else 1) for name, value in case_budget.slopes.items()}
    wrong = replace(case_budget, slopes=slopes)
    assert [miss[0] for miss in offset_budget.compare({CORNER: wrong}, case_monte_carlo, [CORNER])] == [CORNER]


def test_shares_add_up(case_budget):
    assert math.isclose(sum(case_budget.shares().values()), 1.0)


# largest share

@pytest.mark.parametrize("shares, expected", [
    ({"M4/M5": 0.6, "M2/M3": 0.4}, "M4/M5"),
    ({"M4/M5": 0.4, "M2/M3": 0.6}, "M2/M3"),
    ({"M2/M3": 0.6, "M4/M5": 0.4}, "M2/M3"),
    ({"M2/M3": 0.4, "M4/M5": 0.6}, "M4/M5"),
])
def test_largest_share(shares, expected):
    assert offset_budget.largest_share(shares) == (expected, shares[expected])


def test_largest_share_of_nothing_fails():
    with pytest.raises(AnalysisError):
        offset_budget.largest_share({})


# the 25 percent comparison

@pytest.mark.parametrize("ratio, inside", [
    (1 + offset_budget.TOLERANCE - JUST, True),
    (1 + offset_budget.TOLERANCE + JUST, False),
    (1 - offset_budget.TOLERANCE + JUST, True),
    (1 - offset_budget.TOLERANCE - JUST, False),
])
def test_tolerance_edges(ratio, inside):
    assert offset_budget.within(2.6e-3 * ratio, 2.6e-3) is inside


def test_comparison_just_past_fails(case_budget):
    predicted = case_budget.predicted()
    inside = {CORNER: predicted / (1 + offset_budget.TOLERANCE - JUST)}
    past = {CORNER: predicted / (1 + offset_budget.TOLERANCE + JUST)}
    assert offset_budget.compare({CORNER: case_budget}, inside, [CORNER]) == []
    assert len(offset_budget.compare({CORNER: case_budget}, past, [CORNER])) == 1


# missing and garbled inputs

def test_missing_corner_fails(case_budget, case_monte_carlo):
    with pytest.raises(AnalysisError, match="no budget at tt_hot"):
        offset_budget.compare({CORNER: case_budget}, case_monte_carlo, [CORNER, "tt_hot"])
    with pytest.raises(AnalysisError, match="no Monte Carlo sigma"):
        offset_budget.compare({CORNER: case_budget}, {}, [CORNER])


def test_monte_carlo_missing_corner_fails(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if "ff_hot" not in line) + "\n")
    with pytest.raises(AnalysisError, match="no offset row at ff_hot"):
        offset_budget.read_monte_carlo(path, CORNERS)


def test_monte_carlo_garbled_row_fails(tmp_path):
    text = (CASES / "values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text.replace('offset,"tt_cold, 3sigma of 30 samples",-', 'offset,"tt_cold, 3sigma of 30 samples",x', 1))
    with pytest.raises(AnalysisError, match="cannot read"):
        offset_budget.read_monte_carlo(path, CORNERS)


def test_monte_carlo_missing_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="no "):
        offset_budget.read_monte_carlo(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("line, garbled", [
    ("vos_m4_plus = ", "vos_m4_plus = 7.7e-04.1"),
    ("vos_m4_plus = ", "vos_m4_plus = nan"),
    ("v(tail) = ", "v(tail) = 0.11 V"),
])
def test_unparsed_sensitivity_line_fails(case_design, line, garbled):
    text = (CASES / f"sensitivity_{CORNER}.out").read_text().splitlines()
    index = next(number for number, row in enumerate(text) if row.startswith(line))
    text[index] = garbled
    with pytest.raises(AnalysisError, match="cannot read the ngspice line"):
        offset_budget.read_sensitivity("\n".join(text), case_design, CORNER)


def test_missing_sensitivity_line_fails(case_design):
    text = (CASES / f"sensitivity_{CORNER}.out").read_text().splitlines()
    kept = [row for row in text if not row.startswith("vos_m5_minus = ")]
    with pytest.raises(AnalysisError, match="printed no vos_m5_minus"):
        offset_budget.read_sensitivity("\n".join(kept), case_design, CORNER)


def test_unparsed_sigma_line_fails(case_design):
    text = (CASES / f"sigma_{CORNER}.out").read_text().replace("v(g_m6_7) = ", "v(g_m6_7) = x", 1)
    with pytest.raises(AnalysisError, match="cannot read the ngspice line"):
        offset_budget.read_sigmas(text, case_design.devices)


def test_budget_without_a_device_fails(case_sensitivity, case_budget):
    sigmas = {name: value for name, value in case_budget.sigmas.items() if name != "M8"}
    with pytest.raises(AnalysisError, match="M8"):
        offset_budget.budget(case_sensitivity, sigmas)


# simulations at one corner

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    tool("ngspice")
    netlist = ROOT / offset_budget.NETLIST
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; make opamp writes it")
    design = sizing.load_design(ROOT / sizing.SIZING)
    parts = offset_budget.fingers(netlist.read_text(), design)
    corner = offset_budget.load_corners(ROOT / offset_budget.LIMITS)[CORNER]
    folder = tmp_path_factory.mktemp("offset_budget")
    return design, corner, folder, offset_budget.simulate(parts, design, corner, folder)


def test_pair_shifts_move_offset_opposite_ways(simulated):
    _, _, _, (sensitivity, _) = simulated
    m4 = sensitivity.plus["M4"] - sensitivity.nominal
    m5 = sensitivity.plus["M5"] - sensitivity.nominal
    assert m4 * m5 < 0
    assert min(abs(m4), abs(m5)) > 0.5 * offset_budget.SHIFT


def test_budget_agrees_with_signoff(simulated):
    tool("signoff")
    design, corner, folder, (sensitivity, sigmas) = simulated
    values = offset_budget.run_monte_carlo(folder / "monte_carlo", [CORNER], root=ROOT)
    monte_carlo = offset_budget.read_monte_carlo(values, [CORNER])
    budget = offset_budget.budget(sensitivity, sigmas)
    assert offset_budget.compare({CORNER: budget}, monte_carlo, [CORNER]) == []

    # the deck's models are the ones signoff used
    run = next((folder / "monte_carlo" / "spec" / "offset").glob(f"{CORNER}_sample_*/run.sp"))
    theirs = [line for line in run.read_text().splitlines() if line.startswith((".include /", ".param MC_"))]
    ours = [line for line in offset_budget.header(corner, mismatch=True) if line.startswith((".include /", ".param MC_"))]
    assert ours == theirs[:len(ours)]
