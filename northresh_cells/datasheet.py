"""The datasheet of a block, written from one signoff run and, where its views file asks, a simulation of its own."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import runs

BLOCK = "ulv_opamp"
PENDING = Path("signoff/pending")
DOC = Path("doc")
SAMPLES = " of "
LARGEST_PNG = 100_000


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


def spec_rows(config, cell, root=runs.ROOT):
    """The rows of one cell in a configuration, and the configuration's corners."""
    loaded = runs.load_config(config, root)
    corners = [corner["name"] for corner in loaded.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{config} lists no corner")
    rows = runs.block_rows(loaded, cell)
    if not rows:
        raise DatasheetError(f"{config} lists no spec row of {cell}")
    return rows, corners


def is_cell_figure(spec, cell):
    return runs.figure_source(spec) == cell


def expected_count(spec):
    """Values per corner that signoff writes for a row: one per point, or the two 3 sigma tails."""
    if spec.get("samples") and spec.get("statistic") == "3sigma":
        return 2
    points = [value if isinstance(value, list) else [value] for value in spec.get("at", {}).values()]
    return math.prod(len(value) for value in points) if points else 1


def check_values(values, specs, corners, cell):
    """Every row at every corner it names, in one unit; a row missing fails."""
    for spec in specs:
        found = [value for value in values if value.row == spec["name"]]
        if is_cell_figure(spec, cell):
            if not found and values and values[0].netlist != "schematic":
                raise DatasheetError(f"values.csv holds no {spec['name']} although a layout was measured")
            continue
        wanted = spec.get("corners", corners)
        if spec.get("samples") and "corners" not in spec:
            # signoff samples such a row at one typical corner of its own choosing
            wanted = sorted({value.corner for value in found})
            if len(wanted) != 1:
                raise DatasheetError(f"values.csv holds {spec['name']} at {len(wanted)} corners, not at one")
        for corner in wanted:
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


def corner_table(specs, values, corners, report, cell):
    status = statuses(report, values[0].netlist)
    head = ["row", "point", "unit", "limit", *corners, "worst", "margin", "signoff"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for spec in specs:
        if is_cell_figure(spec, cell):
            continue
        for label, by_corner in lines_of(spec, values):
            worst, margin = worst_and_margin(spec, [value for numbers in by_corner.values() for value in numbers])
            text = [" / ".join(number(value) for value in by_corner.get(corner, [])) for corner in corners]
            verdict = status.get(spec["name"], "stretch" if spec.get("stretch") else "not reported")
            rows.append("| " + " | ".join([spec["name"], label, spec.get("unit", ""), limit_text(spec), *text,
                                           "" if worst is None else number(worst),
                                           "" if margin is None else number(margin), verdict]) + " |")
    return "\n".join(rows)


def extreme_corners(values, row):
    """(least, greatest): the corners of the least and the greatest value of a row, the first on a tie."""
    found = [(value.value, value.corner) for value in values if value.row == row and not value.point]
    if not found:
        raise DatasheetError(f"values.csv holds no {row}")
    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    return least[1], greatest[1]


def offset_row(specs, offset):
    figure = f"{offset.bench}.{offset.figure}"
    found = [spec["name"] for spec in specs if spec.get("figure") == figure and spec.get("samples")]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} rows hold mismatch samples of {figure}, not one")
    return found[0]


def offset_samples(run, values, row, offset):
    """{corner: [value]} from the run's mismatch samples, as many at each corner as values.csv counts."""
    found = {}
    for value in values:
        if value.row != row or SAMPLES not in value.point:
            continue
        count = value.point.rsplit(SAMPLES, 1)[1].split()[0]
        if not count.isdigit():
            raise DatasheetError(f"cannot read the sample count of {value.where!r}")
        try:
            samples = runs.read_samples(Path(run) / "spec" / offset.bench, value.corner, offset.figure)
        except runs.RunError as error:
            raise DatasheetError(str(error)) from None
        if len(samples) != int(count):
            raise DatasheetError(f"{run} holds {len(samples)} {offset.bench} samples at {value.corner}, not {count}")
        found[value.corner] = [samples[seed] for seed in sorted(samples)]
    if not found:
        raise DatasheetError(f"values.csv holds no sampled {row} row")
    return found


def run_figures(values, row, corners):
    """{corner: value} of a row at the corners given, one value at each and no point."""
    found = {}
    for corner in corners:
        numbers = [value.value for value in values if value.row == row and value.corner == corner and not value.point]
        if len(numbers) != 1:
            raise DatasheetError(f"values.csv holds {len(numbers)} values of {row} at {corner}, not one")
        found[corner] = numbers[0]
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


def pending_rows(path, prefixes):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(tuple(prefixes)):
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


def plot_offset(samples, path, lines, axis):
    import matplotlib.pyplot as plt

    everything = [value for corner in samples for value in samples[corner]]
    bins = np.linspace(min(everything), max(everything), 16)
    columns = min(3, len(samples))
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
        axes.set_xlabel(axis, fontsize=8)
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


def plot_step(data, path, lines, step):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, columns in data.items():
        axes.plot(columns[:, 2] * 1e6, columns[:, 3] * 1e3, label=f"{step.output}, {corner}")
    first = next(iter(data.values()))
    axes.plot(first[:, 0] * 1e6, first[:, 1] * 1e3, color="0.5", linestyle="--", label=step.input)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (mV)")
    axes.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.28)
    save(figure, path, lines)


def open_items(report, specs, loaded):
    """Spec items that did not pass: the block's rows, and items that are no row of any cell."""
    mine = {spec["name"] for spec in specs}
    rows = {spec.get("name") for spec in loaded.get("spec", [])}
    failed = []
    for item in report["checks"]["spec"].get("items", []):
        name = item.get("name", "").partition("/")[0]
        if item.get("status") != "pass" and (name in mine or name not in rows):
            failed.append(item)
    return failed


def write(run=None, views=runs.views_path(BLOCK), doc=DOC, work=None, pending=PENDING, command=None, root=runs.ROOT):
    root = Path(root)
    block = runs.read_views(views, root)
    cell = block.cell
    run = root / (run or block.run)
    doc = root / doc
    work = root / (work or Path("build/views") / cell / "datasheet")
    report = runs.read_report(run / "report.json")
    values = runs.read_values(run / "spec" / "values.csv")
    netlist = runs.netlist_of(values)
    specs, corners = spec_rows(block.config, cell, root)
    check_values(values, specs, corners, cell)
    offset = offset_row(specs, block.offset)
    samples = offset_samples(run, values, offset, block.offset)
    rows = pending_rows(root / pending, block.pending)
    least, greatest = extreme_corners(values, block.corners.row)
    chosen = list(dict.fromkeys([least, greatest, block.typical]))
    revision = runs.revision(root)
    command = command or f"python3 -m northresh_cells.datasheet {shown(run, root)}"
    picked = {value.corner: value.value for value in values if value.row == block.corners.row and not value.point}
    unit = next(spec.get("unit", "") for spec in specs if spec["name"] == block.corners.row)

    # curves that the run's benches wrote; a step bench of the views file's own is simulated here
    bode = {}
    if block.loop is not None:
        bode = {corner: read_columns(run / "spec" / block.loop.bench / corner / block.loop.file)
                for corner in (least, greatest)}
    step, sim_text = block.step, None
    if block.simulated(step.bench):
        config = runs.write_config(block, work.with_name(f"{work.name}.toml"), root)
        output, sim = runs.simulate(config, [step.bench], chosen, work, netlist, root)
        sim_text = " ".join(["signoff", *sim[1:]]).replace(str(root) + "/", "")
        waves = {corner: read_columns(work / "spec" / step.bench / corner / step.file) for corner in chosen}
        figures = {}
        for corner in chosen:
            printed = runs.bench_figures(output, step.bench, corner)
            if step.figure not in printed:
                raise DatasheetError(f"{step.bench} printed no {step.figure} at {corner}")
            figures[corner] = printed[step.figure]
    else:
        row = next(spec["name"] for spec in specs if spec.get("figure") == f"{step.bench}.{step.figure}")
        figures = run_figures(values, row, chosen)
        waves = {corner: read_columns(run / "spec" / step.bench / corner / step.file) for corner in chosen}

    doc.mkdir(parents=True, exist_ok=True)
    drawn = f"drawn by {command} at {revision}"
    source = f"the signoff run in {shown(run, root)}"
    plot_offset(samples, doc / f"{cell}_offset.png", [f"offset samples of {source}", drawn], block.offset.axis)
    if bode:
        plot_bode(bode, doc / f"{cell}_bode.png", [f"{block.loop.bench} bench of {source}", drawn])
    made = f"simulated by {sim_text}" if sim_text else f"{step.bench} bench of {source}"
    plot_step(waves, doc / f"{cell}_step.png", [made, drawn], step)

    area = [value for spec in specs if is_cell_figure(spec, cell) and spec["figure"].endswith(".area_um2")
            for value in values if value.row == spec["name"]]
    layout = f"{cell}_layout.png"
    written = f"The datasheet was written by `{command}` at {revision}"
    written += f", and its step plot was simulated at the same tree by `{sim_text}`." if sim_text else "."
    text = [
        f"# {cell} datasheet",
        "",
        block.summary,
        "",
        f"Every figure below comes from {source} on the {netlist} netlist, whose verdict was {report['verdict']}. "
        + written,
        "",
        "## Pins",
        "",
        "| pin | direction | description |",
        "|---|---|---|",
        *[f"| {pin.name} | {pin.direction} | {pin.description} |" for pin in block.pin],
        "",
        "## Figures by corner",
        "",
        "The margin is the distance of the worst value from its limit. The signoff column gives the verdict of the "
        "run for the row.",
        "",
        corner_table(specs, values, corners, report, cell),
        "",
        "## Offset",
        "",
        f"The histogram holds every mismatch sample of the {block.offset.bench} bench in the run, at each corner of "
        f"the {offset} row.",
        "",
        f"![offset samples]({cell}_offset.png)",
        "",
    ]
    if bode:
        text += [
            "## Loop gain",
            "",
            f"{block.loop.about} is plotted at the corners of the least and the greatest {block.corners.about}, "
            f"{least} ({number(picked[least])} {unit} in the run) and {greatest} ({number(picked[greatest])} {unit}), "
            f"from the curves that the run's {block.loop.bench} bench wrote.",
            "",
            f"![loop gain]({cell}_bode.png)",
            "",
        ]
    text += ["## Step response", "", step.about, ""]
    if not sim_text:
        text += [f"The curves are those that the run's {step.bench} bench wrote, at the corners of the least and the "
                 f"greatest {block.corners.about} and at {block.typical}.", ""]
    text += [
        f"| corner | {step.label} |",
        "|---|---|",
        *[f"| {corner} | {number(value)} |" for corner, value in figures.items()],
        "",
        f"![step response]({cell}_step.png)",
        "",
        "## Layout",
        "",
    ]
    if (doc / layout).is_file():
        text += [f"![layout]({layout})", ""]
    else:
        text += [f"There is no layout picture ({layout} does not exist).", ""]
    if area:
        text += [f"The area of the layout is {number(area[0].value)} {area[0].unit}, measured by signoff on "
                 f"{area[0].where}.",
                 ""]
    elif isinstance(report.get("figures", {}).get(f"{cell}.area_um2"), (int, float)):
        text += [f"The area of the layout is {number(report['figures'][f'{cell}.area_um2'])} um2, the bounding box "
                 "that signoff's layout checks measured.", ""]
    else:
        text += ["The area was not measured, because the run holds no layout figure.", ""]
    text += ["## Open items", ""]
    failed = open_items(report, specs, runs.load_config(block.config, root))
    if failed:
        text += ["Rows that the run did not pass:", "", "| item | status | signoff's words |", "|---|---|---|",
                 *[f"| {item['name']} | {item['status']} | {item.get('text', '')} |" for item in failed], ""]
    else:
        text += ["The run passed every row of the specification.", ""]
    if rows:
        text += [f"Pending rows of {block.noun} in {shown(root / pending, root)}:", "", "| key | reason |",
                 "|---|---|", *[f"| {key} | {reason} |" for key, reason in rows], ""]
    else:
        text += [f"{shown(root / pending, root)} holds no row of {block.noun}.", ""]
    path = doc / f"{cell}_datasheet.md"
    path.write_text("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m northresh_cells.datasheet",
                                     description="write the datasheet of a block from one signoff run")
    parser.add_argument("run", nargs="?", type=Path, help="signoff's run folder (default: that of the block's "
                                                          "configuration)")
    parser.add_argument("--block", default=BLOCK, help=f"the cell whose cells/CELL/views.toml is read (default {BLOCK})")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m northresh_cells.datasheet", *(argv if argv is not None else sys.argv[1:])])
    try:
        path = write(args.run, runs.views_path(args.block), args.doc, args.work, command=command)
    except (DatasheetError, runs.RunError) as error:
        print(f"datasheet cannot be written: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
