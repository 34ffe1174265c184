"""Reading the transistors of a flat SPICE subcircuit, enough to total their junctions per net."""

import re
from collections import defaultdict

PARAMETER = re.compile(r"^([a-z_]+)=([-+0-9.e]+(?:meg|[tgkmunpf])?)$")
MOSFETS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt")


class NetlistError(ValueError):
    pass


# SPICE scale suffixes; Magic writes large perimeters as 1.477k
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number_of(text):
    """A SPICE number with an optional scale suffix, such as 1.477k or 0.5u."""
    for suffix, scale in SCALES.items():
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def transistors(text, where="netlist"):
    """[(nets d g s b, model, {parameter: value})] of every kit transistor in the text."""
    found = []
    lines = _joined(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError(f"{where} holds no .subckt")
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        models = [index for index, word in enumerate(words) if word in MOSFETS]
        if not models:
            continue
        index = models[0]
        if index != 5:
            raise NetlistError(f"{where} line {number}: a transistor needs four nets before its model: {line}")
        values = {}
        for word in words[6:]:
            match = PARAMETER.match(word.lower())
            if not match:
                raise NetlistError(f"{where} line {number}: cannot read '{word}'")
            try:
                values[match.group(1)] = number_of(match.group(2))
            except ValueError:
                raise NetlistError(f"{where} line {number}: cannot read '{word}'") from None
        found.append((tuple(words[1:5]), words[5], values))
    return found


def junction_totals(text, where="netlist"):
    """{net: (area um2, perimeter um)} summed over the sources and drains that sit on each net."""
    totals = defaultdict(lambda: [0.0, 0.0])
    devices = transistors(text, where)
    if not devices:
        raise NetlistError(f"{where} holds no kit transistor")
    for (drain, _, source, _), _, values in devices:
        for net, area, perimeter in ((source, "as", "ps"), (drain, "ad", "pd")):
            if area not in values or perimeter not in values:
                raise NetlistError(f"{where}: a transistor on {net} has no {area} or {perimeter}")
            totals[net][0] += values[area]
            totals[net][1] += values[perimeter]
    return {net: tuple(value) for net, value in totals.items()}


def junction_misses(wanted, found, tolerance=0.01):
    """Lines naming each net whose area or perimeter differs by more than the tolerance, relative to wanted."""
    misses = []
    for net in sorted(set(wanted) | set(found)):
        if net not in wanted or net not in found:
            misses.append(f"{net}: only in {'the extraction' if net in found else 'the subcircuit'}")
            continue
        for what, mine, theirs in zip(("area", "perimeter"), wanted[net], found[net]):
            if mine <= 0 or abs(theirs - mine) > tolerance * mine:
                misses.append(f"{net}: {what} {mine:.4g} in the subcircuit, {theirs:.4g} extracted")
    return misses


def _joined(text):
    lines, number = [], 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def net_capacitance(text, net, to=None, where="netlist"):
    """Capacitance in F of every capacitor on a net of an extracted netlist, or only of those to the net to.

    Magic names the pieces of a net NET__something, so a node belongs to the net before its first '__'."""
    total, seen = 0.0, False
    for number, line in _joined(text):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"{where} line {number}: a capacitor needs two nodes and a value: {line}")
        first, second = (word.split("__")[0] for word in words[1:3])
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        if to is not None and other != to:
            continue
        try:
            value = number_of(words[3].lower())
        except ValueError:
            raise NetlistError(f"{where} line {number}: cannot read the value '{words[3]}'") from None
        total += value
        seen = True
    if not seen:
        raise NetlistError(f"{where} holds no capacitor on {net}" + (f" to {to}" if to else ""))
    return total
