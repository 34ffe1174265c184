import math
import re
import subprocess

import pytest

from conftest import ROOT, tool
from northresh_cells.analysis import capacitance, fits, sizing

CORNER = "tt_cold"
FACTOR = 1.5


@pytest.fixture(scope="module")
def predicted():
    return sizing.evaluate(fits.load(), capacitance.load(), sizing.load_design(ROOT / sizing.SIZING), CORNER)


@pytest.fixture(scope="module")
def bench():
    figures = {}
    for name in ("loop", "supply", "swing"):
        result = subprocess.run([tool("signoff"), "sim", "signoff/opamp.toml", name, "--corner", CORNER,
                                 "--schematic", "-j", "1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} {CORNER}:")]
        assert len(lines) == 1, result.stdout
        for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0]):
            figures[key] = float(value)
    return figures


def within(predicted, measured, factor=FACTOR):
    return predicted > 0 and measured > 0 and max(predicted / measured, measured / predicted) <= factor


def test_factor_rule_just_past_either_way():
    assert within(1.5, 1.0) and within(1.0, 1.5)
    assert not within(1.501, 1.0) and not within(1.0, 1.501)
    assert not within(0.0, 1.0)


# The drain term under-predicts the output conductance of the short devices, so the predicted gain runs
# high (the pfet gds case of tests/test_analysis_fits.py misses for the same reason).
@pytest.mark.xfail(strict=True, reason="listed miss: predicted DC gain 66.7 dB (2163) against 61.3 dB (1161) on the "
                   "loop bench at tt_cold, a factor of 1.86")
def test_dc_gain(predicted, bench):
    assert within(10 ** (predicted.dc_gain_db / 20), 10 ** (bench["dc_gain_db"] / 20))


def test_dc_gain_within_a_factor_of_two(predicted, bench):
    assert within(10 ** (predicted.dc_gain_db / 20), 10 ** (bench["dc_gain_db"] / 20), factor=2)


def test_unity_gain_frequency(predicted, bench):
    assert within(predicted.ugf_hz / 1e3, bench["ugf_khz"])


def test_phase_margin(predicted, bench):
    assert within(predicted.phase_margin_deg, bench["phase_margin_deg"])


def test_supply_current(predicted, bench):
    assert within(predicted.supply_a * 1e6, bench["idd_ua"])


# With 0.5 V on its gate M10 is far into strong inversion, where equation (11) overstates its current
# many times, so the model pulls OUT to VDD. In ngspice M10's own junction current also holds the
# first-stage output near 90 mV above VSS at the hot corners.
@pytest.mark.xfail(strict=True, reason="listed miss: predicted high swing margin 0.00 mV against 2.01 mV on the "
                   "swing bench at tt_cold")
def test_high_swing_margin(predicted, bench):
    assert within(predicted.high_margin_v * 1e3, bench["high_margin_mv"])


def test_high_swing_margins_are_both_far_inside_the_row(predicted, bench):
    assert predicted.high_margin_v * 1e3 < 10 and bench["high_margin_mv"] < 10


def test_low_swing_margins_are_both_under_a_tenth_of_a_millivolt(predicted, bench):
    # a ratio means nothing for two figures of a few microvolts
    assert abs(predicted.low_margin_v * 1e3) < 0.1 and abs(bench["low_margin_mv"]) < 0.1
    assert math.isfinite(bench["low_margin_mv"])
