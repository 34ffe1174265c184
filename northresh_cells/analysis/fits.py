import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import linprog, minimize_scalar

from . import spice

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_FOLDER = ROOT / "tests" / "cases" / "analysis"
HEADER = "# written by python3 -m northresh_cells.analysis sweep"
COLUMNS = ("flavour", "finger", "length", "sweep", "vgs", "vds", "vsb", "id", "vth")

# swept grid, every device drawn with two fingers
FINGER_WIDTHS = (1.0, 2.0, 5.0, 10.0)
# the shortest lengths are the pfet's least (0.35 um) and an nfet length for fast mirrors
LENGTHS = {"p": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0), "n": (0.25, 0.5, 1.0, 2.0, 4.0, 8.0)}
FLAVOURS = ("p", "n")
FINGERS = 2

# sweeps as (start, stop, step), magnitudes for both flavours
GATE_SWEEP = (-0.2, 0.40, 0.01)
DRAIN_SWEEP = (0.0, 0.5, 0.01)
BODY_SWEEP = (-0.5, 0.5, 0.025)
DRAIN = 0.25
GATES = (0.0, 0.15, 0.25)
BODY_GATES = (0.15, 0.25)
VTH_GATE = 0.15

# fitted ranges
# the short pfets of the pair run at negative VGS at the hot corners, so the range reaches below zero;
# points under CURRENT_FLOOR a square are junction leakage at the cold corners and are left out
# the fit stops WEAK_INVERSION_MARGIN under the device's own V_TH, because equation (11) holds in weak
# inversion only and the short pfets at ff reach their threshold near 0.14 V
GATE_RANGE = (-0.15, 0.30)
CURRENT_FLOOR = 1e-12
WEAK_INVERSION_MARGIN = 0.05
DRAIN_RANGE = (0.15, 0.5)
BODY_RANGE = (-0.5, 0.5)
# the pfet shift is close to linear over +-0.5 V, so its 2 Phi_F often ends on the ceiling
PHI2_RANGE = (0.5, 10.0)
DIBL_RANGE = (0.1, 1000.0)

# largest errors over every corner and grid size, from `python3 -m northresh_cells.analysis fits`
# (pfet 0.442 and 21.0 mV, nfet 0.390 and 10.6 mV)
CURRENT_ERROR = 0.6
THRESHOLD_ERROR = 0.025

SWEEP_NAMES = ("vgs", "vds", "vsb", "vth")
TOLERANCE = 1e-6


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Subthreshold:
    i_s: float
    v_th: float
    n: float
    v_dibl: float
    error: float


@dataclass(frozen=True)
class BodyEffect:
    v_t0: float
    gamma: float
    phi2: float
    error: float


@dataclass
class Sweeps:
    """Measured currents of one grid device at one corner, keyed by bias."""
    vth: float = None
    gate: dict = field(default_factory=dict)
    drain: dict = field(default_factory=lambda: {gate: {} for gate in GATES})
    body: dict = field(default_factory=lambda: {gate: {} for gate in BODY_GATES})


def on_grid(value, grid):
    for point in grid:
        if abs(value - point) < TOLERANCE:
            return point
    return None


def describe(flavour, finger, length):
    return f"{flavour}fet {finger:g}/{length:g} um"


def fixture(folder, corner):
    return Path(folder) / f"sweep_{corner}.csv"


def read_fixture(path):
    """Parse one corner's fixture into {(flavour, finger, length): Sweeps}."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing, remake it with python3 -m northresh_cells.analysis sweep")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise FitError(f"{path}:1: expected the header line '{HEADER}'")
    if len(lines) < 2 or lines[1].strip() != ",".join(COLUMNS):
        raise FitError(f"{path}:2: expected the columns {','.join(COLUMNS)}")

    devices = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        fields = line.strip().split(",")
        if len(fields) != len(COLUMNS):
            raise FitError(f"{where}: expected {len(COLUMNS)} fields, found {len(fields)}")
        flavour, finger_text, length_text, kind, *numbers, vth_text = fields
        if flavour not in FLAVOURS:
            raise FitError(f"{where}: flavour '{flavour}' is neither p nor n")
        if kind not in SWEEP_NAMES:
            raise FitError(f"{where}: sweep '{kind}' is not one of {', '.join(SWEEP_NAMES)}")
        try:
            finger, length, vgs, vds, vsb, current = (float(text) for text in
                                                      (finger_text, length_text, *numbers))
            vth = float(vth_text) if kind == "vth" else None
        except ValueError:
            raise FitError(f"{where}: cannot read '{line.strip()}'") from None
        if kind != "vth" and vth_text.strip():
            raise FitError(f"{where}: a {kind} row carries no threshold")
        if not all(math.isfinite(value) for value in (vgs, vds, vsb, current)):
            raise FitError(f"{where}: cannot read '{line.strip()}'")
        if current <= 0:
            raise FitError(f"{where}: drain current {current:g} A is not positive")
        if vth is not None and not (math.isfinite(vth) and vth > 0):
            raise FitError(f"{where}: threshold {vth:g} V is not a positive magnitude")
        grid_finger, grid_length = on_grid(finger, FINGER_WIDTHS), on_grid(length, LENGTHS[flavour])
        if grid_finger is None or grid_length is None:
            raise FitError(f"{where}: {finger:g}/{length:g} um is not on the grid")

        sweeps = devices.setdefault((flavour, grid_finger, grid_length), Sweeps())
        if kind == "vth":
            if sweeps.vth is not None:
                raise FitError(f"{where}: second threshold row for {describe(flavour, finger, length)}")
            sweeps.vth = vth
            continue
        gate = on_grid(vgs, GATES)
        if kind == "vgs":
            table, key = sweeps.gate, round(vgs, 6)
        elif gate is None:
            raise FitError(f"{where}: VGS {vgs:g} V is not one of the swept gate voltages")
        elif kind == "vds":
            table, key = sweeps.drain[gate], round(vds, 6)
        elif gate in sweeps.body:
            table, key = sweeps.body[gate], round(vsb, 6)
        else:
            raise FitError(f"{where}: VGS {vgs:g} V is not one of the body-sweep gate voltages")
        if key in table:
            raise FitError(f"{where}: second {kind} point at {key:g} V for {describe(flavour, finger, length)}")
        table[key] = current

    for flavour in FLAVOURS:
        for finger in FINGER_WIDTHS:
            for length in LENGTHS[flavour]:
                check_complete(path, (flavour, finger, length), devices.get((flavour, finger, length)))
    return devices


def within(table, bounds):
    low, high = bounds
    return sorted((bias, current) for bias, current in table.items()
                  if low - TOLERANCE <= bias <= high + TOLERANCE)


def check_complete(path, key, sweeps):
    name = describe(*key)
    if sweeps is None:
        raise FitError(f"{path}: no rows for {name}")
    if sweeps.vth is None:
        raise FitError(f"{path}: no threshold row for {name}")
    if len(within(sweeps.gate, GATE_RANGE)) < 3:
        raise FitError(f"{path}: fewer than 3 VGS points in the fitted range for {name}")
    for gate in GATES:
        if len(within(sweeps.drain[gate], DRAIN_RANGE)) < 3:
            raise FitError(f"{path}: fewer than 3 VDS points at VGS {gate:g} V for {name}")
    for gate in BODY_GATES:
        if 0.0 not in sweeps.body[gate] or len(within(sweeps.body[gate], BODY_RANGE)) < 3:
            raise FitError(f"{path}: no VSB = 0 point or fewer than 3 VSB points at VGS {gate:g} V for {name}")


def largest_error(predicted, measured):
    """Largest relative error of predicted against measured currents."""
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    if predicted.size == 0 or predicted.shape != measured.shape:
        raise FitError("no points to judge the fit on")
    return float(np.max(np.abs(predicted / measured - 1)))


# every fit minimises the largest deviation, because that is what the bounds hold
def minimax_line(x, y):
    """Slope and intercept of the line with the least largest deviation from (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    ones = np.ones_like(x)
    constraints = np.vstack([np.column_stack([ones, x, -ones]), np.column_stack([-ones, -x, -ones])])
    result = linprog([0, 0, 1], A_ub=constraints, b_ub=np.concatenate([y, -y]),
                     bounds=[(None, None)] * 3, method="highs")
    if not result.success:
        raise FitError(f"line fit failed: {result.message}")
    intercept, slope, _ = result.x
    return slope, intercept


# The drain term carries barrier lowering as exp(V_DS/v_dibl) rather than a linear Early factor, because
# the short pfets of the pair sit near 1 V_t of V_DS at the hot corners, where a linear factor fitted in
# saturation overstates their current by half.
def drain_factor(vds, vt, v_dibl):
    return (1 - math.exp(-vds / vt)) * math.exp(vds / v_dibl)


def weak_gates(top):
    gates = [gate for gate in GATES if gate <= top + TOLERANCE]
    if not gates:
        raise FitError(f"no swept gate voltage is in weak inversion (under {top:.3f} V)")
    return gates


def fit_dibl(sweeps, vt, top, floor):
    """v_dibl from the shape of the VDS sweeps in weak inversion, with a free prefactor at each gate voltage."""
    curves = []
    for gate in weak_gates(top):
        points = np.array([point for point in within(sweeps.drain[gate], DRAIN_RANGE) if point[1] >= floor])
        if len(points) < 3:
            continue
        vds, current = points[:, 0], points[:, 1]
        curves.append((vds, np.log(current) - np.log1p(-np.exp(-vds / vt))))
    if not curves:
        raise FitError("no VDS sweep in weak inversion above the current floor")

    # with the slope 1/v_dibl fixed, the best prefactor is the midrange, so one scalar search remains
    def spread(inverse):
        return max(np.ptp(logs - inverse * vds) for vds, logs in curves)

    low, high = 1 / DIBL_RANGE[1], 1 / DIBL_RANGE[0]
    result = minimize_scalar(spread, bounds=(-1, high), method="bounded", options={"xatol": 1e-7})
    if result.x > high * (1 - 1e-3):
        raise FitError(f"v_dibl is under {DIBL_RANGE[0]:g} V (1/v_dibl = {result.x:.3g} /V)")

    # a long device whose current sags with VDS, by its own junction leakage, is taken as flat
    return float(1 / max(result.x, low))


def fit_subthreshold(sweeps, corner, width_over_length):
    vt = spice.thermal_voltage(spice.BY_NAME[corner].temp)

    # V_TH is the model's own vth at the threshold point, because I_S and V_TH cannot be told apart
    # from currents alone, so only I_S and n are fitted
    v_th = sweeps.vth
    top = min(GATE_RANGE[1], v_th - WEAK_INVERSION_MARGIN)
    floor = CURRENT_FLOOR * width_over_length
    v_dibl = fit_dibl(sweeps, vt, top, floor)
    points = [(bias, value) for bias, value in within(sweeps.gate, (GATE_RANGE[0], top)) if value >= floor]
    if len(points) < 3:
        raise FitError(f"fewer than 3 VGS points above {CURRENT_FLOOR:g} A a square")
    points = np.array(points)
    vgs, current = points[:, 0], points[:, 1]
    logs = np.log(current) - math.log(drain_factor(DRAIN, vt, v_dibl))
    slope, intercept = minimax_line(vgs, logs)
    if slope <= 0:
        raise FitError("current does not rise with VGS")
    n = float(1 / (slope * vt))
    i_s = float(math.exp(intercept + slope * v_th) / width_over_length)

    fit = Subthreshold(i_s, v_th, n, v_dibl, 0.0)
    predicted, measured = [], []
    for gate_voltage, value in zip(vgs, current):
        predicted.append(equation(fit, None, vt, width_over_length, gate_voltage, DRAIN))
        measured.append(value)
    for gate in weak_gates(top):
        for drain_voltage, value in within(sweeps.drain[gate], DRAIN_RANGE):
            if value >= floor:
                predicted.append(equation(fit, None, vt, width_over_length, gate, drain_voltage))
                measured.append(value)
    return Subthreshold(i_s, v_th, n, v_dibl, largest_error(predicted, measured))


def shifts(sweeps, sub, vt, floor):
    """Threshold shift at each VSB, from the current at fixed VGS."""
    points = []
    for gate in BODY_GATES:
        reference = sweeps.body[gate][0.0]
        if reference < floor:
            continue
        for vsb, current in within(sweeps.body[gate], BODY_RANGE):
            if current >= floor:
                points.append((vsb, -sub.n * vt * math.log(current / reference)))
    if len(points) < 3:
        raise FitError("fewer than 3 VSB points above the current floor")
    return np.array(points)


def fit_body(sweeps, corner, sub, width_over_length):
    vt = spice.thermal_voltage(spice.BY_NAME[corner].temp)
    points = shifts(sweeps, sub, vt, CURRENT_FLOOR * width_over_length)
    vsb, shift = points[:, 0], points[:, 1]

    def gamma_at(phi2):
        root = np.sqrt(phi2 + vsb) - math.sqrt(phi2)
        result = minimize_scalar(lambda gamma: np.max(np.abs(gamma * root - shift)), bounds=(0, 10),
                                 method="bounded", options={"xatol": 1e-7})
        return result.x, result.fun

    low, high = PHI2_RANGE
    result = minimize_scalar(lambda phi2: gamma_at(phi2)[1], bounds=(low, high), method="bounded",
                             options={"xatol": 1e-4})
    phi2 = result.x
    if phi2 < low + 1e-3:
        raise FitError(f"2 Phi_F ran down to its floor of {low} V")
    gamma, error = gamma_at(phi2)
    return BodyEffect(sub.v_th, float(gamma), float(phi2), float(error))


def equation(sub, body, vt, width_over_length, vgs, vds, vsb=0.0):
    """Equations (10) and (11) of "An Ultra Low-Voltage Ultra Low-Power Memristor" (sections 3 and 4.1)."""
    return prefactor(sub, body, vt, width_over_length, vgs, vsb) * drain_factor(vds, vt, sub.v_dibl)


def threshold(sub, body, vsb):
    if body is None or vsb == 0:
        return sub.v_th
    if body.phi2 + vsb <= 0:
        raise FitError(f"VSB {vsb:g} V is past -2 Phi_F = {-body.phi2:.3f} V")
    return body.v_t0 + body.gamma * (math.sqrt(body.phi2 + vsb) - math.sqrt(body.phi2))


def prefactor(sub, body, vt, width_over_length, vgs, vsb):
    return sub.i_s * width_over_length * math.exp((vgs - threshold(sub, body, vsb)) / (sub.n * vt))


class Model:
    def __init__(self, fits):
        self.fits = fits

    def _lookup(self, corner, flavour, finger, length):
        if corner not in spice.BY_NAME:
            raise FitError(f"no fits at corner '{corner}'")
        if flavour not in FLAVOURS:
            raise FitError(f"flavour '{flavour}' is neither p nor n")
        grid_finger, grid_length = on_grid(finger, FINGER_WIDTHS), on_grid(length, LENGTHS[flavour])
        if grid_finger is None or grid_length is None:
            raise FitError(f"{describe(flavour, finger, length)} is not fitted; fingers are "
                           f"{', '.join(f'{value:g}' for value in FINGER_WIDTHS)} um and lengths "
                           f"{', '.join(f'{value:g}' for value in LENGTHS[flavour])} um")
        return self.fits[(corner, flavour, grid_finger, grid_length)]

    def sub(self, corner, flavour, finger, length):
        return self._lookup(corner, flavour, finger, length)[0]

    def body(self, corner, flavour, finger, length):
        return self._lookup(corner, flavour, finger, length)[1]

    def _terms(self, corner, flavour, w, finger, length):
        sub, body = self._lookup(corner, flavour, finger, length)
        count = w / finger
        if count < 1 - TOLERANCE or abs(count - round(count)) > TOLERANCE:
            raise FitError(f"W = {w:g} um is not a whole number of {finger:g} um fingers")
        return sub, body, spice.thermal_voltage(spice.BY_NAME[corner].temp), w / length

    def current(self, corner, flavour, w, finger, length, vgs, vds, vsb=0.0):
        sub, body, vt, ratio = self._terms(corner, flavour, w, finger, length)
        return equation(sub, body, vt, ratio, vgs, vds, vsb)

    def gm(self, corner, flavour, w, finger, length, vgs, vds, vsb=0.0):
        sub, body, vt, ratio = self._terms(corner, flavour, w, finger, length)
        return equation(sub, body, vt, ratio, vgs, vds, vsb) / (sub.n * vt)

    def gds(self, corner, flavour, w, finger, length, vgs, vds, vsb=0.0):
        sub, body, vt, ratio = self._terms(corner, flavour, w, finger, length)
        decay = math.exp(-vds / vt)
        slope = math.exp(vds / sub.v_dibl) * (decay / vt + (1 - decay) / sub.v_dibl)
        return prefactor(sub, body, vt, ratio, vgs, vsb) * slope

    def dtmos_current(self, corner, flavour, w, finger, length, vgs, vds):
        return self.current(corner, flavour, w, finger, length, vgs, vds, vsb=-vgs)

    def dtmos_gain(self, corner, flavour, finger, length, vgs=0.2, vds=0.25):
        plain = self.current(corner, flavour, finger, finger, length, vgs, vds)
        return self.dtmos_current(corner, flavour, finger, finger, length, vgs, vds) / plain


def check(path, key, sub, body):
    name = f"{path}: {describe(*key)}"
    if sub.error > CURRENT_ERROR:
        raise FitError(f"{name} sub-threshold fit misses by {sub.error:.3f}, over CURRENT_ERROR = {CURRENT_ERROR}")
    if body.error > THRESHOLD_ERROR:
        raise FitError(f"{name} body-effect fit misses by {body.error * 1000:.1f} mV, "
                       f"over THRESHOLD_ERROR = {THRESHOLD_ERROR * 1000:g} mV")


def fit_corner(path, corner):
    """Fits of every grid device in one corner's fixture, before the bounds are applied."""
    fits = {}
    for key, sweeps in read_fixture(path).items():
        _, finger, length = key
        try:
            sub = fit_subthreshold(sweeps, corner, FINGERS * finger / length)
            body = fit_body(sweeps, corner, sub, FINGERS * finger / length)
        except FitError as error:
            raise FitError(f"{path}: {describe(*key)}: {error}") from None
        fits[key] = (sub, body)
    return fits


def load(folder=DEFAULT_FOLDER):
    fits = {}
    for corner in spice.CORNERS:
        path = fixture(folder, corner.name)
        for key, (sub, body) in fit_corner(path, corner.name).items():
            check(path, key, sub, body)
            fits[(corner.name, *key)] = (sub, body)
    return Model(fits)


def add_command(commands):
    parser = commands.add_parser("fits", help="print the fitted sub-threshold and body-effect parameters")
    parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    parser.set_defaults(run=main)


def largest_errors(model):
    """Largest current and threshold errors of each flavour over every corner and size."""
    worst = {}
    for (_, flavour, _, _), (sub, body) in model.fits.items():
        current, shift = worst.get(flavour, (0.0, 0.0))
        worst[flavour] = (max(current, sub.error), max(shift, body.error))
    return worst


def main(arguments):
    model = load(arguments.folder)
    print(f"{'corner':8} {'flavour':7} {'finger':>6} {'length':>6} {'I_S (A)':>10} {'V_TH':>6} {'n':>5} "
          f"{'V_D':>6} {'gamma':>6} {'2PhiF':>6} {'current':>7} {'VTH (mV)':>8}")
    for (corner, flavour, finger, length), (sub, body) in model.fits.items():
        print(f"{corner:8} {flavour:7} {finger:6g} {length:6g} {sub.i_s:10.3e} {sub.v_th:6.3f} {sub.n:5.3f} "
              f"{sub.v_dibl:6.2f} {body.gamma:6.3f} {body.phi2:6.3f} {sub.error:7.3f} {body.error * 1000:8.1f}")
    print()
    for flavour, (current, shift) in largest_errors(model).items():
        print(f"largest errors, {flavour}fet: current {current:.3f} (bound {CURRENT_ERROR}), "
              f"threshold {shift * 1000:.1f} mV (bound {THRESHOLD_ERROR * 1000:g} mV)")
    return 0
