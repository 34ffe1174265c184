import math
import os
import subprocess
import tomllib

import pytest

from conftest import ROOT, tool
from northresh_cells import mult
from northresh_cells.mult import MultError

CASES = ROOT / "tests" / "cases" / "mult"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "multiplier.limits.toml").read_text())["spec"]}

# tt at 0 C in the case table
KAPPA = 0.70
VT = 1.380649e-23 * 273.15 / 1.602176634e-19
IB = 50e-9
GAIN = IB * KAPPA * (1 - KAPPA) / (4 * VT ** 2)
FULL = GAIN * 0.05 * 0.05

STEPS = [step * 5e-3 for step in range(-10, 11)]
HEADER = "v-sweep " + " ".join(mult.COLUMNS)
JUST = 1e-3


def ideal(vx, vy):
    return GAIN * vx * vy


def compressed(vx, vy):
    return IB * math.tanh(KAPPA * vy / (2 * VT)) * math.tanh((1 - KAPPA) * vx / (2 * VT))


def write(output=ideal, steps=STEPS, **columns):
    """The table as the deck writes it; a column is a constant or a function of (vx, vy)."""
    values = {"ib": IB, "tail_vds": 0.082, "junction_v": lambda vx, vy: 0.168 + abs(vx) / 2, "junction_i": 1e-12,
              "idd": 120e-9} | columns
    lines = [HEADER]
    for vy in steps:
        for vx in steps:
            row = [vx, vx, vy, output(vx, vy)]
            row += [values[name](vx, vy) if callable(values[name]) else values[name] for name in mult.COLUMNS[3:]]
            lines.append(" ".join(f"{value: .10e}" for value in row))
    return "\n".join(lines) + "\n"


def figures(text, target=50, fit_span=mult.FIT_SPAN):
    return mult.figures(mult.read_table(text), KAPPA, 0, target, fit_span)


def at(values, default=0.0):
    """A column that holds the given values at the given points and default elsewhere."""
    return lambda vx, vy: values.get((round(vx * 1e3), round(vy * 1e3)), default)


# hand checks

def test_ideal_multiplier_reads_one():
    result = figures(write())
    assert result["k_ratio"] == pytest.approx(1, abs=1e-9)
    assert result["quadrants"] == 4
    assert result["linearity_pct"] == pytest.approx(0, abs=1e-6)
    assert result["zero_ratio"] == 0


def test_tanh_multiplier_by_hand():
    # the fit sees the 3 x 3 points at 0 and 5 mV, where the slope is tanh(a h) tanh(b h) / h^2
    a, b, h = KAPPA / (2 * VT), (1 - KAPPA) / (2 * VT), 5e-3
    hand = math.tanh(a * h) * math.tanh(b * h) / (a * b * h * h)
    assert hand == pytest.approx(0.99782, abs=1e-5)
    assert figures(write(compressed))["k_ratio"] == pytest.approx(hand, rel=1e-9)


def test_tanh_multiplier_fitted_at_full_scale_by_hand():
    a, b, h = KAPPA / (2 * VT), (1 - KAPPA) / (2 * VT), 0.05
    hand = math.tanh(a * h) * math.tanh(b * h) / (a * b * h * h)
    assert hand == pytest.approx(0.8214, abs=1e-4)
    result = figures(write(compressed, steps=[-0.05, 0, 0.05]), fit_span=0.05)
    assert result["k_ratio"] == pytest.approx(hand, rel=1e-9)


def test_figures_at_zero_input():
    # other points hold values on both sides of the zero-input one
    tail = at({(0, 0): 0.082, (50, 50): 0.09}, 0.07)
    supply = at({(0, 0): 120e-9, (50, 50): 130e-9}, 110e-9)
    tail_current = at({(0, 0): IB, (50, 50): 2 * IB}, IB / 2)
    result = figures(write(tail_vds=tail, idd=supply, ib=tail_current), target=40)
    assert result["tail_vds_mv"] == pytest.approx(82)
    assert result["idd_na"] == pytest.approx(120)
    assert result["ib_na"] == pytest.approx(50)
    assert result["tail_ratio"] == pytest.approx(1.25)
    assert result["k_ratio"] == pytest.approx(1, abs=1e-9)


def test_kappa_of_the_corner_is_used():
    table = mult.read_table(write())
    other = mult.figures(table, 0.68, 70, 50)
    expected = KAPPA * (1 - KAPPA) / VT ** 2 / (0.68 * 0.32 / mult.thermal_voltage(70) ** 2)
    assert other["k_ratio"] == pytest.approx(expected, rel=1e-9)
    assert mult.thermal_voltage(70) == pytest.approx(0.029570, abs=1e-6)


# sign and size errors

@pytest.mark.parametrize("output", [lambda vx, vy: ideal(-vx, vy), lambda vx, vy: ideal(vx, -vy)])
def test_swapped_input_sign_is_caught(output):
    result = figures(write(output))
    assert result["quadrants"] == 0
    assert result["k_ratio"] == pytest.approx(-1, abs=1e-9)


@pytest.mark.parametrize("wrong", [(50, 50), (-50, 50), (50, -50), (-50, -50)])
def test_one_quadrant_of_the_wrong_sign(wrong):
    def output(vx, vy):
        flip = -1 if (round(vx * 1e3), round(vy * 1e3)) == wrong else 1
        return flip * ideal(vx, vy)
    assert figures(write(output))["quadrants"] == 3


@pytest.mark.parametrize("offset", [2 * FULL, -2 * FULL])
def test_quadrants_after_the_zero_input_output(offset):
    assert figures(write(lambda vx, vy: offset + ideal(vx, vy)))["quadrants"] == 4


@pytest.mark.parametrize("offset", [0, FULL])
def test_quadrant_without_output_is_not_counted(offset):
    def output(vx, vy):
        return offset + (0 if (round(vx * 1e3), round(vy * 1e3)) == (-50, -50) else ideal(vx, vy))
    assert figures(write(output))["quadrants"] == 3


def test_doubled_tail_current_is_caught():
    assert figures(write(ib=2 * IB))["k_ratio"] == pytest.approx(0.5, rel=1e-9)
    assert figures(write(ib=2 * IB))["k_ratio"] < LIMITS["k_ratio_low"]["min"]
    assert figures(write(lambda vx, vy: 2 * ideal(vx, vy)))["k_ratio"] == pytest.approx(2, rel=1e-9)
    assert figures(write(lambda vx, vy: 2 * ideal(vx, vy)))["k_ratio"] > LIMITS["k_ratio_high"]["max"]


@pytest.mark.parametrize("scale", [0.75 - JUST, 0.75 + JUST, 1.25 - JUST, 1.25 + JUST])
def test_k_ratio_about_the_rows(scale):
    assert figures(write(lambda vx, vy: scale * ideal(vx, vy)))["k_ratio"] == pytest.approx(scale, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, caught", [(1 - JUST, False), (1 + JUST, True)])
def test_zero_input_current_about_its_limit(sign, factor, caught):
    offset = sign * factor * mult.ZERO_RATIO_LIMIT * FULL
    result = figures(write(lambda vx, vy: offset + ideal(vx, vy)))
    assert result["zero_ratio"] == pytest.approx(factor * mult.ZERO_RATIO_LIMIT, rel=1e-9)
    assert (result["zero_ratio"] > mult.ZERO_RATIO_LIMIT) == caught
    assert result["k_ratio"] == pytest.approx(1, abs=1e-9)
    assert result["quadrants"] == 4


# picks of the largest, in both orders

@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_largest_forward_bias(first, second):
    column = at({(50, 50): first, (-50, -50): second}, 0.17)
    assert figures(write(junction_v=column))["junction_mv"] == pytest.approx(210)


@pytest.mark.parametrize("first, second", [(2e-9, -3e-9), (-3e-9, 2e-9), (3e-9, -2e-9), (-2e-9, 3e-9)])
def test_largest_body_current(first, second):
    column = at({(50, 0): first, (0, 50): second}, 1e-12)
    assert figures(write(junction_i=column))["junction_na"] == pytest.approx(3)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02), (0.03, 0.02), (0.02, 0.03)])
def test_largest_deviation(first, second):
    # bumps where vx vy = 0 leave the fitted product alone, so the figure is the larger bump
    bumps = at({(50, 0): first * FULL, (0, -50): second * FULL})
    result = figures(write(lambda vx, vy: ideal(vx, vy) + bumps(vx, vy)))
    assert result["linearity_pct"] == pytest.approx(3, rel=1e-9)


# limits of the grid

@pytest.mark.parametrize("edge, included", [(1 - JUST, True), (1 + JUST, False)])
def test_points_at_the_edge_of_the_fit(edge, included):
    def output(vx, vy):
        return ideal(vx, vy) * (2 if max(abs(vx), abs(vy)) > 0.0075 else 1)
    span = 0.010 - mult.TOLERANCE * edge
    k_ratio = figures(write(output), fit_span=span)["k_ratio"]
    assert (k_ratio > 1.1) == included


@pytest.mark.parametrize("shift, found", [(1 - JUST, True), (1 + JUST, False)])
def test_grid_point_tolerance(shift, found):
    steps = [*STEPS[:-1], 0.05 + mult.TOLERANCE * shift]
    if found:
        assert figures(write(steps=steps))["quadrants"] == 4
    else:
        with pytest.raises(MultError, match="no grid point at vx = 50 mV, vy = 50 mV"):
            figures(write(steps=steps))


# missing and garbled tables

def drop_row(vx, vy):
    lines = write().splitlines()
    kept = [line for line in lines if not (line.split()[1:3] == [f"{vx: .10e}".strip(), f"{vy: .10e}".strip()])]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


def replace_row(number, text):
    lines = write().splitlines()
    lines[number] = text
    return "\n".join(lines) + "\n"


GARBLED = {
    "swapped columns": (lambda: write().replace(" io ib ", " ib io ", 1), "names its columns"),
    "no header": (lambda: "\n".join(write().splitlines()[1:]), "names its columns"),
    "a scale before every column": (lambda: write().replace(HEADER, HEADER.replace(" ", " v-sweep ")), "names its columns"),
    "letters": (lambda: replace_row(5, write().splitlines()[5].replace("e-", "x-", 1)), "line 6: cannot read"),
    "short row": (lambda: replace_row(5, " ".join(write().splitlines()[5].split()[:-1])), "line 6: cannot read"),
    "nan": (lambda: replace_row(5, write().splitlines()[5].replace(write().splitlines()[5].split()[3], "nan")),
            "line 6: cannot read"),
    "empty": (lambda: "", "is empty"),
    "header only": (lambda: HEADER + "\n", "holds no rows"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(case):
    make, message = GARBLED[case]
    with pytest.raises(MultError, match=message):
        figures(make())


@pytest.mark.parametrize("vx, vy", [(0, 0), (0.05, 0.05), (-0.05, 0.05), (0.05, -0.05), (-0.05, -0.05)])
def test_missing_grid_point_fails(vx, vy):
    with pytest.raises(MultError, match="no grid point"):
        figures(drop_row(vx, vy))


def test_repeated_grid_point_fails():
    lines = write().splitlines()
    with pytest.raises(MultError, match="2 grid points"):
        figures("\n".join([*lines, lines[7]]) + "\n")


def test_fit_of_one_product_sign_fails():
    with pytest.raises(MultError, match="both product signs"):
        figures(write(steps=[-0.05, 0, 0.005, 0.05]))


def test_tail_current_not_positive_fails():
    with pytest.raises(MultError, match="not positive"):
        figures(write(ib=-IB))


def test_dead_output_fails():
    with pytest.raises(MultError, match="output at 50 mV equals"):
        figures(write(lambda vx, vy: 1e-12))


# tail target line

def test_target_read():
    assert mult.read_target("noise\nib_target_na = 47.5\nmore noise\n") == 47.5


@pytest.mark.parametrize("text, message", [
    ("noise\n", "holds no ib_target_na"),
    ("ib_target_na = 50\nib_target_na = 50\n", "2 times"),
    ("ib_target_na = 5x0\n", "cannot read"),
    ("ib_target_na = 50 60\n", "cannot read"),
    ("ib_target_na =\n", "cannot read"),
    ("ib_target_na = -50\n", "cannot read"),
    ("ib_target_na = nan\n", "cannot read"),
])
def test_bad_target_fails(text, message):
    with pytest.raises(MultError, match=message):
        mult.read_target(text)


# kappa table

@pytest.mark.parametrize("process, temp, expected", [("tt", 0, 0.70), ("tt", 70, 0.72), ("ss", 0, 0.68),
                                                     ("ff", 70.0, 0.74)])
def test_kappa_of_a_corner(process, temp, expected):
    assert mult.kappa(process, temp, CASES / "kappa.toml") == expected


@pytest.mark.parametrize("process, temp", [("tt", 27), ("sf", 0), ("nokit", 70)])
def test_corner_missing_from_kappa_table_fails(process, temp):
    with pytest.raises(MultError, match=f"has no {process} at {temp:g} C"):
        mult.kappa(process, temp, CASES / "kappa.toml")


ENTRY = '[[corner]]\nprocess = "tt"\ntemp = 0\nkappa = {}\n'


@pytest.mark.parametrize("text, message", [
    (ENTRY.format(0.7) * 2, "2 entries for tt at 0 C"),
    (ENTRY.format(1.2), "not between 0 and 1"),
    (ENTRY.format(0), "not between 0 and 1"),
    (ENTRY.format('"0.7"'), "cannot read the entry"),
    ('[[corner]]\nprocess = "tt"\ntemp = 0\n', "cannot read the entry"),
    ("[[corner]\n", "kappa.toml: "),
    ('kappa = 0.7\n', "no \\[\\[corner\\]\\] entries"),
])
def test_bad_kappa_table_fails(tmp_path, text, message):
    path = tmp_path / "kappa.toml"
    path.write_text(text)
    with pytest.raises(MultError, match=message):
        mult.kappa("tt", 0, path)


def test_absent_kappa_table_fails(tmp_path):
    with pytest.raises(MultError, match="no .*absent.toml"):
        mult.kappa("tt", 0, tmp_path / "absent.toml")


# command line

TARGET = "ib_target_na = 50\n"


def run_folder(folder, table, log=TARGET):
    if table is not None:
        (folder / "mult.txt").write_text(table)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def command(folder, *extra):
    return mult.main([str(folder), "--process", "tt", "--temp", "0", "--kappa", str(CASES / "kappa.toml"), *extra])


def test_command_line(tmp_path, capsys):
    assert command(run_folder(tmp_path, write())) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(mult.figures(mult.read_table(write()), KAPPA, 0, 50))
    assert "quadrants = 4" in lines
    assert "tail_ratio = 1" in lines


@pytest.mark.parametrize("table, log", [(None, TARGET), (write(), None), (write(), "noise\n"), (write()[:-200], TARGET),
                                        (drop_row(0, 0), TARGET)])
def test_command_line_prints_nothing_on_bad_input(tmp_path, capsys, table, log):
    assert command(run_folder(tmp_path, table, log)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("mult: ")


def test_command_line_corner_missing_from_kappa(tmp_path, capsys):
    folder = run_folder(tmp_path, write())
    assert mult.main([str(folder), "--process", "tt", "--temp", "27", "--kappa", str(CASES / "kappa.toml")]) == 1
    assert capsys.readouterr().out == ""
    assert mult.main([str(folder), "--process", "tt", "--temp", "cold", "--kappa", str(CASES / "kappa.toml")]) == 1


def test_command_line_reads_signoff_environment(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, write())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "0.0")
    assert mult.main(["--kappa", str(CASES / "kappa.toml")]) == 0
    assert "k_ratio = 1" in capsys.readouterr().out.splitlines()
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert mult.main(["--kappa", str(CASES / "kappa.toml")]) == 2


# the table written by ngspice from a behavioural multiplier

STAND_IN = """* multiplier bench with a behavioural multiplier
.param vt=0.0235382458
.subckt ulv_multiplier VXP VXN VYP VYN IOUT IBIAS VDD VSS
rload VDD cs 1.5meg
vtail cs tail 0
rtail tail VSS 0.8meg
rbias VDD IBIAS 10meg
rbody VXP VSS 1g
bout 0 IOUT i = i(vtail) * tanh(0.70 * v(VYP, VYN) / (2 * vt)) * tanh(0.30 * v(VXP, VXN) / (2 * vt))
.ends ulv_multiplier
.temp 0
.options reltol=1e-6 abstol=1e-18
vdd VDD 0 0.25
vss VSS 0 -0.25
vxp VXP 0 0
exn VXN 0 VXP 0 -1
vyp VYP 0 0
eyn VYN 0 VYP 0 -1
vout IOUT 0 0
ibias IBIAS VSS 50n
xdut VXP VXN VYP VYN IOUT IBIAS VDD VSS ulv_multiplier
.control
set wr_singlescale
set wr_vecnames
dc vxp -25m 25m 2.5m vyp -25m 25m 2.5m
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let io = i(vout)
let ib = i(v.xdut.vtail)
let tail_vds = v(xdut.tail) - v(vss)
let junction_v = (v(vxp) + v(vxn) + abs(v(vxp) - v(vxn))) / 2 - v(xdut.cs)
let junction_i = -(i(vxp) + i(exn))
let idd = -i(vdd)
wrdata mult.txt vx vy io ib tail_vds junction_v junction_i idd
echo "ib_target_na = 200"
.endc
.end
"""


def test_table_written_by_ngspice(tmp_path):
    (tmp_path / "run.sp").write_text(STAND_IN)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, stdin=subprocess.DEVNULL)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="0")
    post = subprocess.run(["python3", "-m", "northresh_cells.mult", "--kappa", str(CASES / "kappa.toml")], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=60)
    assert post.returncode == 0, post.stderr
    result = {name: float(value) for name, value in (line.split(" = ") for line in post.stdout.splitlines())}

    # by hand: 0.5 V over 2.3 Mohm in the tail, 50 nA more through rbias, 0.275 V over 1 Gohm at vx = 50 mV
    tail = 0.5 / 2.3e6
    a, b, h = 0.70 / (2 * VT), 0.30 / (2 * VT), 5e-3
    assert result["k_ratio"] == pytest.approx(math.tanh(a * h) * math.tanh(b * h) / (a * b * h * h), rel=1e-5)
    assert result["quadrants"] == 4
    assert result["zero_ratio"] < 1e-9
    assert result["ib_na"] == pytest.approx(tail * 1e9, rel=1e-5)
    assert result["tail_ratio"] == pytest.approx(tail / 200e-9, rel=1e-5)
    assert result["tail_vds_mv"] == pytest.approx(tail * 0.8e6 * 1e3, rel=1e-5)
    assert result["junction_mv"] == pytest.approx((0.025 - (0.25 - tail * 1.5e6)) * 1e3, rel=1e-5)
    assert result["junction_na"] == pytest.approx(0.275, rel=1e-5)
    assert result["idd_na"] == pytest.approx((tail + 50e-9) * 1e9, rel=1e-5)
    assert 0 < result["linearity_pct"] < 10
