import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from northresh_cells.analysis import capacitance, fits, opamp, poles, sizing
from northresh_cells.analysis.opamp import AnalysisError

# the corner of the least phase margin and the corner of the least unity-gain frequency
CORNERS = ("ss_hot", "ff_hot")

# The capacitance fixture holds the intrinsic charges at one bias and no gate overlap, so the hand model
# misses the overlap of the 80 um mirrors (about 20 fF a side at d4, d5 and d2) and the forward-biased
# DTMOS junctions at the bias diode and the fold diode. Its drain term under-predicts the output
# conductance at o1, which puts the dominant pole low, and M10's current law overstates gm10.
LISTED = {
    ("ss_hot", "o1"): "dominant pole 18.5 Hz against 61.2 Hz",
    ("ss_hot", "d4"): "d4 pole 177 kHz against 115 kHz",
    ("ss_hot", "d5"): "d5 pole 192 kHz against 138 kHz",
    ("ss_hot", "out"): "output pole 444 kHz against 333 kHz",
    ("ss_hot", "d2"): "d2 pole 794 kHz against 270 kHz",
    ("ss_hot", poles.ZERO): "gm10/Cc 4.88 MHz against 3.52 MHz",
    ("ff_hot", "o1"): "dominant pole 34.8 Hz against 50.4 Hz",
    ("ff_hot", "d4"): "d4 pole 279 kHz against 131 kHz",
    ("ff_hot", "d2"): "d2 pole 830 kHz against 345 kHz",
}
NAMES = (*poles.COMPARED, poles.ZERO)
CASES = [(corner, name) for corner in CORNERS for name in NAMES]
MET = [case for case in CASES if case not in LISTED]


def case_id(case):
    return f"{case[0]}-{case[1].replace(' ', '_')}"


@pytest.fixture(scope="module")
def design():
    return sizing.load_design(ROOT / sizing.SIZING)


@pytest.fixture(scope="module")
def netlist(design):
    path = ROOT / poles.NETLIST
    if not path.is_file():
        pytest.fail(f"no {path}; make opamp writes it")
    text = path.read_text()
    poles.check_netlist(text, design)
    return text


@pytest.fixture(scope="module")
def model():
    return fits.load(), capacitance.load()


def hand_studies(model, design):
    return {corner: poles.hand(*model, design, corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def hand(model, design):
    return hand_studies(model, design)


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("poles")


@pytest.fixture(scope="module")
def simulated(design, netlist, run_folder):
    with ThreadPoolExecutor(max_workers=poles.WORKERS) as pool:
        done = pool.map(lambda corner: poles.simulate(design, netlist, corner, run_folder), CORNERS)
        return {study.corner: study for study in done}


def missed(hand_side, simulated_side):
    return {(corner, name) for corner, name, *_ in poles.compare(hand_side, simulated_side, CORNERS)}


# the hand model against ngspice on the schematic

@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(
    strict=True, reason=f"listed miss at {case[0]}: {LISTED[case]}")) if case in LISTED else case
    for case in CASES], ids=case_id)
def test_pole_against_ngspice(hand, simulated, case):
    assert case not in missed(hand, simulated)


@pytest.mark.parametrize("corner", CORNERS)
def test_fitted_roots_give_the_simulated_phase_margin(simulated, corner):
    study = simulated[corner]
    assert study.root_margin_deg() == pytest.approx(study.phase_margin_deg, abs=0.5)


@pytest.mark.parametrize("corner", CORNERS)
def test_dominant_pole_is_the_lowest(hand, simulated, corner):
    for study in (hand[corner], simulated[corner]):
        assert min(study.poles.values(), key=lambda pole: pole.hertz).node == "o1"


# faults in the hand model that the comparison must catch

def patched_poles(monkeypatch, change):
    original = poles.network_poles

    def network_poles(network, probe=poles.PROBE):
        return change(original(network, probe))
    monkeypatch.setattr(poles, "network_poles", network_poles)


@pytest.mark.parametrize("case", MET, ids=case_id)
def test_doubled_hand_pole_is_caught(monkeypatch, model, design, simulated, case):
    corner, name = case
    if name == poles.ZERO:
        original = poles.miller_zero_hz
        monkeypatch.setattr(poles, "miller_zero_hz", lambda network: 2 * original(network))
    else:
        patched_poles(monkeypatch, lambda named: {**named, name: replace(named[name], s=2 * named[name].s)})
    assert case in missed(hand_studies(model, design), simulated)


def test_d4_pole_reported_as_d5s_is_caught(monkeypatch, model, design, simulated):
    patched_poles(monkeypatch, lambda named: {**named, "d4": named["d5"], "d5": named["d4"]})
    assert ("ff_hot", "d5") in missed(hand_studies(model, design), simulated)


@pytest.mark.parametrize("source, target, case", [
    ("d5", "d4", ("ff_hot", "d5")),
    ("out", "o1", ("ff_hot", "out")),
])
def test_capacitance_stamped_on_another_node_is_caught(monkeypatch, model, design, simulated, source, target, case):
    original = opamp.Circuit.small_signal

    def small_signal(self, voltages, capacitances):
        network = original(self, voltages, capacitances)
        moved = network.capacitance.copy()
        a, b = network.nodes.index(source), network.nodes.index(target)
        grounded = moved[a].sum()
        moved[a, a] -= grounded
        moved[b, b] += grounded
        return replace(network, capacitance=moved)
    monkeypatch.setattr(opamp.Circuit, "small_signal", small_signal)
    assert case in MET
    assert case in missed(hand_studies(model, design), simulated)


# comparison rule

@pytest.mark.parametrize("hand_value, simulated_value, met", [
    (130.0, 100.0, True), (70.0, 100.0, True),
    (130.01, 100.0, False), (69.99, 100.0, False),
    (0.0, 100.0, False), (100.0, 0.0, False),
])
def test_thirty_percent_just_past_either_way(hand_value, simulated_value, met):
    assert poles.within(hand_value, simulated_value) is met


def test_missing_corner_fails(hand, simulated):
    for hand_side, simulated_side in (({"ss_hot": hand["ss_hot"]}, simulated), (hand, {"ff_hot": simulated["ff_hot"]})):
        with pytest.raises(AnalysisError, match="study at"):
            poles.compare(hand_side, simulated_side, CORNERS)


# naming a pole by the node whose added capacitance moves it

def ladder(order):
    """Two RC nodes an octave apart, weakly coupled, listed in the given order."""
    conductance = {"slow": 1e-6, "fast": 8e-6}
    capacitance_f = {"slow": 1e-12, "fast": 1e-12}
    nodes = list(order)
    g = np.diag([conductance[node] for node in nodes])
    g[0, 1] = g[1, 0] = -1e-8
    c = np.diag([capacitance_f[node] for node in nodes])
    return opamp.SmallSignal(nodes, g, c, np.zeros(2), np.zeros(2))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_pole_goes_to_its_own_node_in_either_order(order):
    named = poles.network_poles(ladder(order))
    assert named["slow"].hertz == pytest.approx(1e-6 / 1e-12 / (2 * math.pi), rel=1e-3)
    assert named["fast"].hertz == pytest.approx(8e-6 / 1e-12 / (2 * math.pi), rel=1e-3)


def test_naming_needs_one_pole_a_node():
    with pytest.raises(AnalysisError, match="poles for"):
        poles.name_poles(np.array([-1.0, -2.0]), {"a": np.array([-1.0, -2.0])})


# the pole that sets the margin

def study(**hertz):
    named = {node: poles.Pole(node, -2 * math.pi * value) for node, value in hertz.items()}
    return poles.Study("ss_hot", "low", named, [], 1e9, 30e3, 60.0)


@pytest.mark.parametrize("order", [("d4", "d5"), ("d5", "d4")])
def test_margin_pole_is_the_largest_lag_in_either_order(order):
    frequencies = {"d4": 200e3, "d5": 100e3}
    assert poles.margin_pole(study(o1=10.0, **{node: frequencies[node] for node in order}))[0] == "d5"


def test_doublet_takes_only_its_difference():
    cancelled = study(o1=10.0, b14=30e3, d5=100e3)
    cancelled.zeros = [-2 * math.pi * 31e3]
    name, lag = poles.margin_pole(cancelled)
    assert name == "d5" and lag == pytest.approx(math.degrees(math.atan(0.3)))
    assert cancelled.lags()["b14"] < 1.0


def test_margin_pole_can_be_the_right_half_plane_zero():
    found = study(o1=10.0, d5=1e6)
    found.zero_hz = 100e3
    assert poles.margin_pole(found)[0] == poles.ZERO


# ngspice output that cannot be read

def copied_run(simulated, run_folder, tmp_path):
    target = tmp_path / "ss_hot_nominal"
    shutil.copytree(run_folder / "ss_hot_nominal", target)
    return target


@pytest.mark.parametrize("garble", ["word", "short", "nan"])
def test_unparsed_wrdata_line_fails(simulated, run_folder, tmp_path, garble):
    folder = copied_run(simulated, run_folder, tmp_path)
    path = folder / "none_d4.txt"
    lines = path.read_text().splitlines()
    lines[3] = {"word": lines[3].replace(" ", " x", 1),
                "short": " ".join(lines[3].split()[:-1]),
                "nan": " ".join(lines[3].split()[:-1] + ["nan"])}[garble]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match="none_d4.txt:4"):
        poles.read_study(folder, "ss_hot", "nominal")


def test_missing_wrdata_file_fails(simulated, run_folder, tmp_path):
    folder = copied_run(simulated, run_folder, tmp_path)
    (folder / "o1_out.txt").unlink()
    with pytest.raises(AnalysisError, match="wrote no"):
        poles.read_study(folder, "ss_hot", "nominal")


def test_missing_printed_margin_fails(simulated, run_folder, tmp_path):
    folder = copied_run(simulated, run_folder, tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "phase_margin_deg" not in line))
    with pytest.raises(AnalysisError, match="no phase_margin_deg"):
        poles.read_study(folder, "ss_hot", "nominal")


def test_response_off_g_plus_sc_fails(simulated, run_folder, tmp_path):
    folder = copied_run(simulated, run_folder, tmp_path)
    path = folder / "none_out.txt"
    rows = np.loadtxt(path)
    rows[-1, 1:] *= 1.5
    np.savetxt(path, rows)
    with pytest.raises(AnalysisError, match="departs from G"):
        poles.read_study(folder, "ss_hot", "nominal")


# the netlist and the Miller capacitor

def test_netlist_of_other_sizes_fails(design, netlist):
    wider = tuple(replace(device, w=device.w + device.finger) if device.name == "M10" else device
                  for device in design.devices)
    with pytest.raises(AnalysisError, match="does not hold the sized devices"):
        poles.check_netlist(netlist, replace(design, devices=wider))


def test_miller_array_of_another_size_fails(design):
    poles.check_miller(design, design.cc / 6, 6)
    with pytest.raises(AnalysisError, match="Miller array"):
        poles.check_miller(design, design.cc / 6 * 1.021, 6)


def test_mim_settings_follow_the_kit(netlist, tmp_path):
    w, l, _ = poles.check_netlist(netlist, sizing.load_design(ROOT / sizing.SIZING))
    units = poles.mim_units(w, l, tmp_path)

    # sw_cap_mim_ca and sw_cap_mim_dw of the kit's nominal, low and high capacitor parameter files
    area = {"low": 1.78e-15, "nominal": 2e-15, "high": 2.23e-15}
    grow = {"low": 0.055, "nominal": 0.15, "high": 0.245}
    for mim, value in units.items():
        assert value == pytest.approx(area[mim] * (w + grow[mim]) * (l + grow[mim]), rel=1e-3)
    assert units["low"] < units["nominal"] < units["high"]
