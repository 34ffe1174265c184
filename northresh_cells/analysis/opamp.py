"""The op-amp as the fitted model sees it: operating point, loop gain, supply, swing and offset."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from ..kit import MODELS, PFET
from ..primitives.dtmos import fingers_of
from . import spice

VDD = spice.VDD / 2
VSS = -spice.VDD / 2
LOAD = 10e-12
STEP = 1e-4

# Pelgrom coefficients of vth0, from sw_mm_vth0_* in the PDK's continuous/models_global.spice, in V um
MISMATCH = {"p": 10.89e-3, "n": 5.456e-3}


class AnalysisError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    flavour: str
    w: float
    finger: float
    length: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def fingers(self):
        return round(self.w / self.finger)

    @property
    def dtmos(self):
        return self.gate == self.body


@dataclass(frozen=True)
class Design:
    devices: tuple
    ibias: float
    cc: float
    variant: str = "product"

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise AnalysisError(f"no device {name}")


# nodes solved at DC; the rails and INP are fixed, INN follows OUT in the buffer
NODES = ["ibias", "b14", "tail", "d4", "d5", "d2", "o1", "out"]
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}


def drain_current(model, corner, device, voltages):
    """Current into the drain terminal, from the node voltages."""
    d, g, s, b = (voltages[net] for net in (device.drain, device.gate, device.source, device.body))
    if device.flavour == "n":
        sign = 1.0 if d >= s else -1.0
        high, low = (d, s) if d >= s else (s, d)
        current = model.current(corner, "n", device.w, device.finger, device.length, g - low, high - low, low - b)
        return sign * current
    sign = 1.0 if s >= d else -1.0
    high, low = (s, d) if s >= d else (d, s)
    current = model.current(corner, "p", device.w, device.finger, device.length, high - g, high - low, b - high)
    return -sign * current


class Circuit:
    def __init__(self, model, corner, design, junctions=None, supply=spice.VDD):
        """junctions, where given, maps (device name, forward bias) to the body current of a DTMOS device.

        supply is the total between the rails, split evenly about analog ground."""
        self.model, self.corner, self.design, self.junctions = model, corner, design, junctions
        self.vdd, self.vss = supply / 2, -supply / 2

    def currents(self, voltages):
        return {device.name: drain_current(self.model, self.corner, device, voltages)
                for device in self.design.devices}

    def current(self, name, voltages):
        return drain_current(self.model, self.corner, self.design.device(name), voltages)

    def well_current(self, node, voltages):
        """Junction current into a node from the sources of the DTMOS devices whose body it is."""
        if self.junctions is None:
            return 0.0
        return sum(self.junctions(device.name, voltages[device.source] - voltages[node])
                   for device in self.design.devices if device.dtmos and device.body == node)

    def _solve(self, node, function, low=None, high=None):
        """The root of a monotone function of one node voltage between the rails."""
        low = self.vss if low is None else low
        high = self.vdd if high is None else high
        try:
            return brentq(function, low, high, xtol=1e-9, maxiter=200)
        except ValueError:
            raise AnalysisError(f"{self.corner}: node {node} has no balance between "
                                f"{low:.2f} V and {high:.2f} V") from None

    def _first_stage(self, voltages):
        """Tail, pair drains, mirror and output nodes for the inputs and bias nodes in voltages."""
        v = voltages

        def drain_of(pair, load, tail):
            v["tail"] = tail
            node = "d4" if pair == "M4" else "d5"

            def balance(value):
                v[node] = value
                return -self.current(pair, v) - self.current(load, v)
            v[node] = self._solve(node, balance)
            return -self.current(pair, v)

        def tail_balance(tail):
            supplied = -self.current("M1", {**v, "tail": tail})
            return supplied - drain_of("M4", "M6", tail) - drain_of("M5", "M9", tail)

        v["tail"] = self._solve("tail", tail_balance)
        drain_of("M4", "M6", v["tail"])
        drain_of("M5", "M9", v["tail"])

        def mirror_balance(value):
            v["d2"] = value
            return self.current("M7", v) + self.current("M2", v)
        v["d2"] = self._solve("d2", mirror_balance)

        def first_output(value):
            v["o1"] = value
            return self.current("M8", v) + self.current("M3", v)
        v["o1"] = self._solve("o1", first_output)

        def second_output(value):
            v["out"] = value
            return self.current("M11", v) + self.current("M10", v)
        v["out"] = self._solve("out", second_output)
        return v

    def operating_point(self, inp=0.0, inn=None):
        """Node voltages with INP at inp and INN at inn, or INN on OUT (the buffer) when inn is None."""
        v = {"vdd": self.vdd, "vss": self.vss, "inp": inp, "inn": 0.0 if inn is None else inn, "out": 0.0}

        def bias(value):
            v["ibias"] = value
            return -self.current("M12", v) + self.well_current("ibias", v) - self.design.ibias
        v["ibias"] = self._solve("ibias", bias)
        if self.design.variant == "product":
            def leg(value):
                v["b14"] = value
                return self.current("M14", v) + self.current("M13", v)
            v["b14"] = self._solve("b14", leg)
        else:
            v["b14"] = self.vss

        if inn is not None:
            return self._first_stage(v)

        def follower(value):
            v["inn"] = value
            return self._first_stage(v)["out"] - value
        v["inn"] = self._solve("inn", follower)
        return self._first_stage(v)

    def conductances(self, voltages):
        """{device: {terminal: dI_drain/dV}} by central differences of the fitted model."""
        table = {}
        for device in self.design.devices:
            row = {}
            for terminal in "dgsb":
                net = getattr(device, TERMINALS[terminal])
                up, down = dict(voltages), dict(voltages)
                # a terminal is moved alone, even where two share a net
                up_device = _with_terminal(device, terminal, "__probe")
                up["__probe"] = voltages[net] + STEP
                down["__probe"] = voltages[net] - STEP
                row[terminal] = (drain_current(self.model, self.corner, up_device, up)
                                 - drain_current(self.model, self.corner, up_device, down)) / (2 * STEP)
            table[device.name] = row
        return table

    def small_signal(self, voltages, capacitances):
        """Conductance and capacitance matrices over the solved nodes, with the drive from INN."""
        used = {getattr(device, field) for device in self.design.devices for field in ("drain", "gate", "source", "body")}
        nodes = [node for node in NODES if node in used]
        index = {node: position for position, node in enumerate(nodes)}
        size = len(nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        drive_g = np.zeros(size)
        drive_c = np.zeros(size)

        def stamp(matrix, drive, row_net, column_net, value):
            if row_net not in index:
                return
            if column_net in index:
                matrix[index[row_net], index[column_net]] += value
            elif column_net == "inn":
                drive[index[row_net]] -= value

        # the rails and INP are in no row or column, so they stand at AC ground
        table = self.conductances(voltages)
        for device in self.design.devices:
            for terminal, value in table[device.name].items():
                column = getattr(device, TERMINALS[terminal])
                stamp(conductance, drive_g, device.drain, column, value)
                stamp(conductance, drive_g, device.source, column, -value)
            matrix = capacitances.matrix(device.flavour, device.length, device.w)
            for (row, column), value in matrix.items():
                stamp(capacitance, drive_c, getattr(device, TERMINALS[row]), getattr(device, TERMINALS[column]), value)

        for a, b, value in (("o1", "out", self.design.cc), ("out", None, LOAD)):
            capacitance[index[a], index[a]] += value
            if b is not None:
                capacitance[index[b], index[b]] += value
                capacitance[index[a], index[b]] -= value
                capacitance[index[b], index[a]] -= value
        return SmallSignal(nodes, conductance, capacitance, drive_g, drive_c)

    def loop_gain(self, voltages, capacitances, frequencies):
        """Open-loop gain V(OUT)/V(INN) at each frequency, INP and the rails at AC ground."""
        network = self.small_signal(voltages, capacitances)
        out = network.nodes.index("out")
        gains = []
        for frequency in frequencies:
            omega = 2j * math.pi * frequency
            solution = np.linalg.solve(network.conductance + omega * network.capacitance,
                                       network.drive_g + omega * network.drive_c)
            gains.append(solution[out])
        return np.array(gains)


@dataclass(frozen=True)
class SmallSignal:
    """G and C over nodes (G + sC times the node voltages equals drive_g + s drive_c times V(INN))."""
    nodes: list
    conductance: np.ndarray
    capacitance: np.ndarray
    drive_g: np.ndarray
    drive_c: np.ndarray


def _with_terminal(device, terminal, net):
    return replace(device, **{TERMINALS[terminal]: net})


def loop_figures(gains, frequencies):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees of T = -V(OUT)/V(INN)."""
    loop = -gains
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    dc_gain = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise AnalysisError("the loop gain never crosses unity in the swept band")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_frequency = math.log(frequencies[k - 1]) + fraction * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return dc_gain, math.exp(log_frequency), 180.0 + crossing_phase


def swing(circuit):
    """VDD minus the highest output and the lowest output minus VSS, input overdriven by 0.25 V each way."""
    high = circuit.operating_point(inp=0.25, inn=-0.25)
    low = circuit.operating_point(inp=-0.25, inn=0.25)
    return circuit.vdd - high["out"], low["out"] - circuit.vss


def offset_sigma(circuit, voltages):
    """Input-referred sigma of the offset from the Pelgrom coefficients, in V."""
    design = circuit.design
    table = circuit.conductances(voltages)
    input_gm = abs(table["M4"]["g"] + table["M4"]["b"])
    variance = 0.0
    for names in (("M4", "M5"), ("M6", "M7"), ("M9", "M8"), ("M2", "M3")):
        for name in names:
            device = design.device(name)
            sigma = MISMATCH[device.flavour] / math.sqrt(device.w * device.length)
            current = abs(drain_current(circuit.model, circuit.corner, device, voltages))
            sub = circuit.model.sub(circuit.corner, device.flavour, device.finger, device.length)
            sensitivity = current / (sub.n * spice.thermal_voltage(spice.BY_NAME[circuit.corner].temp))
            scale = 1.0 if name in ("M4", "M5") else _branch_scale(design, name)
            variance += (sigma * sensitivity * scale / input_gm) ** 2
    return math.sqrt(variance)


def _branch_scale(design, name):
    """Signal gain from a device's current to the first-stage output, against the pair's half current."""
    ratio = design.device("M7").w / design.device("M6").w
    return 1.0 / ratio if name in ("M7", "M8", "M2", "M3") else 1.0


def netlist(design):
    """Kit device lines of the design, one a finger, on the analysis's node names."""
    lines = []
    for device in design.devices:
        model = MODELS[device.flavour]
        nets = " ".join((device.drain, device.gate, device.source, device.body))
        lines += fingers_of(model, device.finger, device.length, device.fingers, f"x{device.name.lower()}_", nets)
    lines.append(f"cc o1 out {design.cc:.4g}")
    return lines


def loop_deck(design, corner):
    """ngspice deck of the design as a buffer at analog ground, the loop broken for AC by a large L and C.

    It prints the supply current, the tail current and dc_gain_db, ugf_hz and phase_margin_deg of the
    loop gain -V(OUT)/V(INN)."""
    tail = f"@m.xm1_1.m{PFET}[id]"
    lines = [f"ulv_opamp hand-analysis check at {corner.name}", *spice.header(corner),
             f"vvdd vdd 0 {VDD:g}", f"vvss vss 0 {VSS:g}", f"ibias ibias vss {design.ibias:.4g}",
             "vinp inp 0 0", f"cload out 0 {LOAD:.4g}", "lbreak out inn 1e9", "cbreak inn drive 1", "vdrive drive 0 0 ac 1",
             *netlist(design),
             ".control", "op", "print -i(vvdd)", f"let tail_a = {tail} * {design.device('M1').fingers}",
             "print tail_a", "print v(out)",
             "ac dec 40 1 10meg", "let loop = -v(out)/v(inn)", "let loop_db = db(loop)",
             "let loop_phase = 180 * cph(loop) / pi",
             "meas ac dc_gain_db find loop_db at=1", "meas ac ugf_hz when loop_db=0",
             "meas ac crossing find loop_phase when loop_db=0", "let phase_margin_deg = 180 + crossing",
             "print phase_margin_deg", ".endc", ".end"]
    return "\n".join(lines) + "\n"
