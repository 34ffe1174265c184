import re
import subprocess

import pytest

from conftest import ROOT, tool
from northresh_cells.analysis import fits, sizing

# the sizing's headroom point, checked on the schematic at every corner where the model is asked to hold
CORNERS = ("tt_cold", "ff_hot")
TOLERANCE_V = 0.010


def simulated_headroom(output, corner):
    """vsd4_mv of the headroom bench at one corner, in V, from the lines that signoff sim prints."""
    found = [line for line in output.splitlines() if line.startswith(f"headroom {corner} ")]
    if len(found) != 1:
        raise ValueError(f"expected one headroom line at {corner}, found {len(found)}")
    match = re.search(r"\bvsd4_mv=([-+0-9.eE]+)(?:,|$)", found[0])
    if match is None:
        raise ValueError(f"no vsd4_mv in {found[0]!r}")
    return float(match.group(1)) * 1e-3


def agrees(hand, simulated, tolerance=TOLERANCE_V):
    return abs(hand - simulated) <= tolerance


@pytest.fixture(scope="module")
def simulated():
    result = subprocess.run(
        [tool("signoff"), "sim", "signoff/opamp.toml", "headroom", "--corner", ",".join(CORNERS), "--schematic",
         "-j", "1", "--at", f"vdd={sizing.HEADROOM_SUPPLY}", "--at", f"vcm={sizing.HEADROOM_COMMON_MODE}"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {corner: simulated_headroom(result.stdout, corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def predicted():
    model = fits.load()
    design = sizing.load_design(ROOT / sizing.SIZING)
    return {corner: sizing.headroom(model, design, corner) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_printed_headroom_matches_the_schematic(predicted, simulated, corner):
    assert agrees(predicted[corner], simulated[corner])


def test_doubled_headroom_is_caught(predicted, simulated):
    assert not agrees(2 * predicted["tt_cold"], simulated["tt_cold"])


def test_agreement_just_past_the_tolerance():
    assert agrees(0.060, 0.0699)
    assert not agrees(0.060, 0.0701)
    assert not agrees(0.0701, 0.060)


@pytest.mark.parametrize("output", [
    "",
    "headroom tt_cold vcm=-0.05 vdd=0.45: tail_vsd_mv=151.1\n",
    "headroom tt_cold vcm=-0.05 vdd=0.45: vsd4_mv=6x7.9, tail_vsd_mv=151.1\n",
    "headroom tt_cold vcm=-0.05 vdd=0.45: vsd4_mv=67.9\nheadroom tt_cold vcm=-0.05 vdd=0.45: vsd4_mv=67.9\n",
])
def test_missing_or_garbled_bench_output_fails(output):
    with pytest.raises(ValueError):
        simulated_headroom(output, "tt_cold")


def test_bench_line_is_read():
    line = "headroom ff_hot vcm=-0.05 vdd=0.45: vsd4_mv=16.315, tail_vsd_mv=332.06\n"
    assert simulated_headroom(line, "ff_hot") == pytest.approx(0.016315)
