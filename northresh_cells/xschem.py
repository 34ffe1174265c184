import re
from pathlib import Path

VERSION = "xschem version=3.4.7 file_version=1.2"
PITCH = 20
HALF_WIDTH = 60
STUB = 20
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
SUPPLY = re.compile(r"(VDD|VSS|VCC|VEE|VPWR|VGND|VPB|VNB|GND)\d*$", re.IGNORECASE)


class SymbolError(ValueError):
    pass


def subckt_ports(cell):
    lines = (cell.spice or "").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            fields += following[1:].split()
        if len(fields) < 2 or fields[1] != cell.name:
            raise SymbolError(f"{cell.name}: the .subckt line names '{' '.join(fields[1:2])}', not the cell")
        return [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
    raise SymbolError(f"{cell.name}: the SPICE view has no .subckt line")


def check_ports(cell):
    if not isinstance(cell.name, str) or not PORT_NAME.match(cell.name):
        raise SymbolError(f"cell name {cell.name!r} cannot name a symbol file")
    ports = cell.ports
    if not isinstance(ports, (list, tuple)) or not ports:
        raise SymbolError(f"{cell.name}: the cell has no ports")
    for port in ports:
        if not isinstance(port, str) or not PORT_NAME.match(port):
            raise SymbolError(f"{cell.name}: port {port!r} is not a plain net name")
    repeated = sorted({port for port in ports if list(ports).count(port) > 1})
    if repeated:
        raise SymbolError(f"{cell.name}: port {', '.join(repeated)} is listed more than once")
    listed = subckt_ports(cell)
    if listed != list(ports):
        raise SymbolError(f"{cell.name}: ports {' '.join(ports)} differ from the .subckt order {' '.join(listed)}")
    return list(ports)


def on_right(port):
    return port == "S" or bool(SUPPLY.match(port))


def symbol(cell):
    ports = check_ports(cell)
    if not isinstance(cell.generator, str) or not cell.generator:
        raise SymbolError(f"{cell.name}: the cell does not name its generator")
    left = [port for port in ports if not on_right(port)]
    right = [port for port in ports if on_right(port)]
    top = -PITCH
    bottom = max(len(left), len(right)) * PITCH
    edge = HALF_WIDTH - STUB

    # body
    lines = [
        (-edge, top, edge, top),
        (-edge, bottom, edge, bottom),
        (-edge, top, -edge, bottom),
        (edge, top, edge, bottom),
    ]
    boxes = []
    texts = []

    # pins in port order, numbered so that @pinlist keeps it
    for number, port in enumerate(ports, start=1):
        if on_right(port):
            y = right.index(port) * PITCH
            lines.append((edge, y, HALF_WIDTH, y))
            boxes.append((HALF_WIDTH, y, port, number))
            texts.append((port, edge - 4, y - 6, 1, 0.2, ""))
        else:
            y = left.index(port) * PITCH
            lines.append((-HALF_WIDTH, y, -edge, y))
            boxes.append((-HALF_WIDTH, y, port, number))
            texts.append((port, -edge + 4, y - 6, 0, 0.2, ""))

    # labels
    texts += [
        ("@symname", -edge, top - 16, 0, 0.25, ""),
        ("@name", -edge, bottom + 4, 0, 0.2, ""),
        (f"written by northresh_cells.xschem from {cell.generator}", -edge, bottom + 20, 0, 0.15, "hide=instance"),
    ]

    # records in the order xschem saves them, so a save from the editor changes nothing.
    # spice_primitive stops xschem from writing an empty .subckt for the symbol, which
    # would clash with the subcircuit from the SPICE view.
    records = [
        f"v {{{VERSION}}}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=X1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    records += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in lines]
    records += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout sim_pinnumber={number}}}"
                for x, y, port, number in boxes]
    records += [f"T {{{text}}} {x} {y} 0 {flip} {size} {size} {{{properties}}}"
                for text, x, y, flip, size, properties in texts]
    return "\n".join(records) + "\n"


def write_symbols(cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells:
        path = folder / f"{cell.name}.sym"
        path.write_text(symbol(cell))
        paths.append(path)
    return paths
