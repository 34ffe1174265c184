"""The datasheet of ulv_opamp, written from one signoff run and the plots' own simulations."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import runs
from .opamp_crosscheck import CrosscheckError, read_samples

CONFIG = Path("signoff/opamp.toml")
VIEWS = Path("cells/ulv_opamp/views.toml")
PENDING = Path("signoff/pending")
RUN = Path("build/signoff/opamp")
DOC = Path("doc")
WORK = Path("build/views/datasheet")
NAME = "ulv_opamp_datasheet.md"
LAYOUT = "ulv_opamp_layout.png"
TYPICAL = "tt_cold"
PREFIXES = ("opamp:", "unbuilt:opamp:")
SAMPLES = " of "
LARGEST_PNG = 100_000

PINS = [
    ("INP", "input", "non-inverting input, common mode at analog ground"),
    ("INN", "input", "inverting input"),
    ("OUT", "output", "drives 10 pF"),
    ("IBIAS", "input", "20 nA sunk from the pin to VSS by the user"),
    ("VDD", "supply", "+0.25 V"),
    ("VSS", "supply", "-0.25 V, also the substrate"),
]


class DatasheetError(ValueError):
    pass


def shown(path, root=runs.ROOT):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


def number(value):
    if value == 0:
        return "0"
    if 1e3 <= abs(value) < 1e7:
        return f"{value:.0f}"
    return f"{value:.4g}" if 1e-3 <= abs(value) else f"{value:.3e}"


def spec_rows(config, root=runs.ROOT):
    loaded = runs.load_config(config, root)
    corners = [corner["name"] for corner in loaded.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{config} lists no corner")
    rows = loaded.get("spec", [])
    if not rows:
        raise DatasheetError(f"{config} lists no spec row")
    return rows, corners


def is_cell_figure(spec):
    bench, _, _ = spec["figure"].partition(".")
    return bench == runs.CELL


def expected_count(spec):
    """Values per corner that signoff writes for a row: one per point, or the two 3 sigma tails."""
    if spec.get("samples") and spec.get("statistic") == "3sigma":
        return 2
    points = [value if isinstance(value, list) else [value] for value in spec.get("at", {}).values()]
    return math.prod(len(value) for value in points) if points else 1


def check_values(values, specs, corners):
    """Every row of the configuration at every corner it names, in one unit; a row missing fails."""
    for spec in specs:
        found = [value for value in values if value.row == spec["name"]]
        if is_cell_figure(spec):
            if not found and values and values[0].netlist != "schematic":
                raise DatasheetError(f"values.csv holds no {spec['name']} although a layout was measured")
            continue
        for corner in spec.get("corners", corners):
            count = len([value for value in found if value.corner == corner])
            if count != expected_count(spec):
                raise DatasheetError(f"values.csv holds {count} values of {spec['name']} at {corner}, "
                                     f"not {expected_count(spec)}")
        units = {value.unit for value in found}
        if spec.get("unit") and units != {spec["unit"]}:
            raise DatasheetError(f"values.csv gives {spec['name']} in {', '.join(sorted(units))}, not {spec['unit']}")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    text = " and ".join(parts) or "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst_and_margin(spec, numbers):
    """The value nearest its limit and its distance from it; the largest under a max, the least over a min."""
    if "max" in spec and "min" not in spec:
        worst = max(numbers)
        return worst, spec["max"] - worst
    if "min" in spec and "max" not in spec:
        worst = min(numbers)
        return worst, worst - spec["min"]
    if "min" in spec and "max" in spec:
        margins = [min(value - spec["min"], spec["max"] - value) for value in numbers]
        index = margins.index(min(margins))
        return numbers[index], margins[index]
    return None, None


def statuses(report, netlist):
    """Signoff's status of each row, from the item of the netlist that the values come from."""
    found = {}
    for item in report["checks"]["spec"].get("items", []):
        name, _, part = item.get("name", "").partition("/")
        if part == "schematic" and netlist == "schematic" or part == "" and name not in found:
            found[name] = item.get("status", "unknown")
    return found


def lines_of(spec, values):
    """(label, {corner: [values]}) lines of one row: a line per point, the two 3 sigma tails on one line."""
    found = [value for value in values if value.row == spec["name"]]
    points = list(dict.fromkeys(value.point.strip(" ,") for value in found))
    lines = []
    for point in points:
        by_corner = {}
        for value in found:
            if value.point.strip(" ,") == point:
                by_corner.setdefault(value.corner, []).append(value.value)
        lines.append((point, {corner: sorted(numbers) for corner, numbers in by_corner.items()}))
    return lines


def corner_table(specs, values, corners, report):
    status = statuses(report, values[0].netlist)
    head = ["row", "point", "unit", "limit", *corners, "worst", "margin", "signoff"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for spec in specs:
        if is_cell_figure(spec):
            continue
        for label, by_corner in lines_of(spec, values):
            worst, margin = worst_and_margin(spec, [value for numbers in by_corner.values() for value in numbers])
            text = [" / ".join(number(value) for value in by_corner.get(corner, [])) for corner in corners]
            verdict = status.get(spec["name"], "stretch" if spec.get("stretch") else "not reported")
            rows.append("| " + " | ".join([spec["name"], label, spec.get("unit", ""), limit_text(spec), *text,
                                           "" if worst is None else number(worst),
                                           "" if margin is None else number(margin), verdict]) + " |")
    return "\n".join(rows)


def extreme_corners(values, row="phase_margin"):
    """(worst, best): the corners of the least and the greatest value of a row, the first on a tie."""
    found = [(value.value, value.corner) for value in values if value.row == row and not value.point]
    if not found:
        raise DatasheetError(f"values.csv holds no {row}")
    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    return least[1], greatest[1]


def offset_samples(run, values):
    """{corner: [vos_mv]} from the run's mismatch samples, as many at each corner as values.csv counts."""
    found = {}
    for value in values:
        if value.row != "offset" or SAMPLES not in value.point:
            continue
        count = value.point.rsplit(SAMPLES, 1)[1].split()[0]
        if not count.isdigit():
            raise DatasheetError(f"cannot read the sample count of {value.where!r}")
        try:
            samples = read_samples(Path(run) / "spec" / "offset", value.corner)
        except CrosscheckError as error:
            raise DatasheetError(str(error)) from None
        if len(samples) != int(count):
            raise DatasheetError(f"{run} holds {len(samples)} offset samples at {value.corner}, not {count}")
        found[value.corner] = [samples[seed] for seed in sorted(samples)]
    if not found:
        raise DatasheetError("values.csv holds no sampled offset row")
    return found


def read_columns(path, columns=4):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} does not hold {columns} finite columns")
    return data


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PREFIXES):
            rows.append((key, reason.strip()))
    return rows


def save(figure, path, lines):
    """The figure with its provenance lines at the foot, written as a PNG of at most LARGEST_PNG bytes."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", va="bottom")
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {LARGEST_PNG}")


def plot_offset(samples, path, lines):
    import matplotlib.pyplot as plt

    everything = [value for corner in samples for value in samples[corner]]
    bins = np.linspace(min(everything), max(everything), 16)
    columns = 3
    count = math.ceil(len(samples) / columns)
    figure, grid = plt.subplots(count, columns, figsize=(6, 1.6 * count + 1.2), sharex=True, sharey=True,
                                squeeze=False)
    for axes, (corner, corner_samples) in zip(grid.flat, samples.items()):
        axes.hist(corner_samples, bins=bins, color="tab:blue")
        axes.set_title(f"{corner}, {len(corner_samples)} samples", fontsize=8)
        axes.tick_params(labelsize=7)
    for axes in list(grid.flat)[len(samples):]:
        axes.set_visible(False)
    for axes in grid[-1]:
        axes.set_xlabel("V(OUT) - V(INP) (mV)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("samples", fontsize=8)
    figure.subplots_adjust(bottom=0.24, hspace=0.45)
    save(figure, path, lines)


def plot_bode(data, path, lines):
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, columns in data.items():
        magnitude.semilogx(columns[:, 0], columns[:, 1], label=corner)
        phase.semilogx(columns[:, 2], columns[:, 3], label=corner)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    phase.axhline(-180, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.2)
    save(figure, path, lines)


def plot_step(data, path, lines):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, columns in data.items():
        axes.plot(columns[:, 2] * 1e6, columns[:, 3] * 1e3, label=f"OUT, {corner}")
    first = next(iter(data.values()))
    axes.plot(first[:, 0] * 1e6, first[:, 1] * 1e3, color="0.5", linestyle="--", label="INP")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (mV)")
    axes.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.28)
    save(figure, path, lines)


def write(run=RUN, config=CONFIG, doc=DOC, work=WORK, pending=PENDING, views=VIEWS, command=None,
          root=runs.ROOT):
    root = Path(root)
    run, doc, work = root / run, root / doc, root / work
    report = runs.read_report(run / "report.json")
    values = runs.read_values(run / "spec" / "values.csv")
    netlist = runs.netlist_of(values)
    specs, corners = spec_rows(config, root)
    check_values(values, specs, corners)
    samples = offset_samples(run, values)
    rows = pending_rows(root / pending)
    worst, best = extreme_corners(values)
    revision = runs.revision(root)
    command = command or f"python3 -m northresh_cells.datasheet {shown(run, root)}"

    # loop gain as the run's loop bench wrote it; the step is not a signoff bench, so it runs here
    bode = {corner: read_columns(run / "spec" / "loop" / corner / "bode.txt") for corner in (worst, best)}
    chosen = list(dict.fromkeys([worst, best, TYPICAL]))
    output, sim = runs.simulate(views, ["step"], chosen, work, netlist, root)
    sim_text = " ".join(["signoff", *sim[1:]]).replace(str(root) + "/", "")
    step = {corner: read_columns(work / "spec" / "step" / corner / "step.txt") for corner in chosen}
    overshoot = {corner: runs.bench_figures(output, "step", corner)["overshoot_pct"] for corner in chosen}

    doc.mkdir(parents=True, exist_ok=True)
    drawn = f"drawn by {command} at {revision}"
    plot_offset(samples, doc / "ulv_opamp_offset.png", [f"offset samples of the signoff run in {shown(run, root)}",
                                                          drawn])
    plot_bode(bode, doc / "ulv_opamp_bode.png", [f"loop bench of the signoff run in {shown(run, root)}", drawn])
    plot_step(step, doc / "ulv_opamp_step.png", [f"simulated by {sim_text}", drawn])

    area = [value for value in values if value.row == "area"]
    layout = doc / LAYOUT
    phase = {value.corner: value.value for value in values if value.row == "phase_margin" and not value.point}
    text = [
        "# ulv_opamp datasheet",
        "",
        "ulv_opamp is a two-stage DTMOS op-amp for a 0.5 V supply split as +0.25 V and -0.25 V, biased by 20 nA "
        "sunk at IBIAS and compensated for a 10 pF load. The design is described in the document ulv_opamp.",
        "",
        f"Every figure below comes from the signoff run in {shown(run, root)} on the {netlist} netlist, "
        f"whose verdict was {report['verdict']}. The datasheet was written by `{command}` at {revision}, "
        f"and its step plot was simulated at the same tree by `{sim_text}`.",
        "",
        "## Pins",
        "",
        "| pin | direction | description |",
        "|---|---|---|",
        *[f"| {pin} | {direction} | {description} |" for pin, direction, description in PINS],
        "",
        "## Figures by corner",
        "",
        "The margin is the distance of the worst value from its limit. The signoff column gives the verdict of the "
        "run for the row.",
        "",
        corner_table(specs, values, corners, report),
        "",
        "## Offset",
        "",
        "The histogram holds every mismatch sample of the offset bench in the run, at each corner of the offset row.",
        "",
        "![offset samples](ulv_opamp_offset.png)",
        "",
        "## Loop gain",
        "",
        f"The loop gain of the unity-gain buffer is plotted at the corners of the least and the greatest phase "
        f"margin, {worst} ({number(phase[worst])} deg in the run) and {best} ({number(phase[best])} deg), "
        "from the curves that the run's loop bench wrote.",
        "",
        "![loop gain](ulv_opamp_bode.png)",
        "",
        "## Step response",
        "",
        "The buffer's input steps by 10 mV at 20 us.",
        "",
        "| corner | overshoot (%) |",
        "|---|---|",
        *[f"| {corner} | {number(value)} |" for corner, value in overshoot.items()],
        "",
        "![step response](ulv_opamp_step.png)",
        "",
        "## Layout",
        "",
    ]
    if layout.is_file():
        text += [f"![layout]({LAYOUT})", ""]
    else:
        text += [f"There is no layout picture ({LAYOUT} does not exist).", ""]
    if area:
        text += [f"The area of the layout is {number(area[0].value)} {area[0].unit}, measured by signoff on "
                 f"{area[0].where}.",
                 ""]
    else:
        text += ["The area was not measured, because the run holds no layout figure.", ""]
    text += ["## Open items", ""]
    failed = [item for item in report["checks"]["spec"].get("items", []) if item.get("status") != "pass"]
    if failed:
        text += ["Rows that the run did not pass:", "", "| item | status | signoff's words |", "|---|---|---|",
                 *[f"| {item['name']} | {item['status']} | {item.get('text', '')} |" for item in failed], ""]
    else:
        text += ["The run passed every row of the specification.", ""]
    if rows:
        text += [f"Pending rows of the op-amp in {shown(root / pending, root)}:", "", "| key | reason |", "|---|---|",
                 *[f"| {key} | {reason} |" for key, reason in rows], ""]
    else:
        text += [f"{shown(root / pending, root)} holds no row of the op-amp.", ""]
    path = doc / NAME
    path.write_text("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.datasheet",
                                     description="write the datasheet of ulv_opamp from one signoff run")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="signoff's run folder")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m northresh_cells.datasheet", *(argv if argv is not None else sys.argv[1:])])
    try:
        path = write(args.run, args.config, args.doc, args.work, command=command)
    except (DatasheetError, runs.RunError) as error:
        print(f"datasheet cannot be written: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
