"""Testbench decks typed out from the catalogue, one line group per catalogue cell."""

from .kit import MODELS
from .primitives.dtmos import check_sizes, fingers_of
from . import sizes

# |VGS| and |VDS| of the current-gain rows
GATE = 0.2
DRAIN = 0.25


def _reference(index, flavour, values, source, drain, gate):
    model = MODELS[flavour]
    fingers = int(values["f"])
    finger = check_sizes(model, values["w"], values["l"], fingers)
    return fingers_of(model, finger, values["l"], fingers, f"xref{index}_", f"{drain} {gate} {source} {source}")


def current_gain(names, flavour):
    generator = f"dtmos_{flavour}fet"
    chosen = [name for name in names if name.startswith(generator + "_")]
    if not chosen:
        raise ValueError(f"the catalogue holds no {generator} cell")
    kind = "pfet" if flavour == "p" else "nfet"
    lines = [
        f"dtmos_{flavour} {' '.join(chosen)} against the same {kind} with its body at the source",
        f"* written by northresh_cells.benches from the catalogue in signoff/primitives.toml",
        "vvdd vdd 0 {vdd/2}",
        "vvss vss 0 {-vdd/2}",
    ]
    if flavour == "p":
        lines += [f"vgate gate 0 {{vdd/2-{GATE}}}", f"vdrain drain 0 {{vdd/2-{DRAIN}}}"]
        source = "vdd"
    else:
        lines += [f"vgate gate 0 {{-vdd/2+{GATE}}}", f"vdrain drain 0 {{-vdd/2+{DRAIN}}}"]
        source = "vss"

    for index, name in enumerate(chosen, start=1):
        values = sizes.parse(name, generator, ["w", "l", "f"])
        lines.append("")
        lines.append(f"* {name}")
        lines.append(f"vdut{index} drain dut{index} 0")
        lines.append(f"vref{index} drain ref{index} 0")
        rails = "vdd vss" if flavour == "n" else "vss"
        lines.append(f"xdut{index} dut{index} gate {source} {rails} {name}")
        lines += _reference(index, flavour, values, source, f"ref{index}", "gate")

    lines += ["", ".control", "op"]
    for index, _ in enumerate(chosen, start=1):
        lines.append(f"let gain{index} = i(vdut{index}) / i(vref{index})")
        lines.append(f"echo \"current_gain = $&gain{index}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
