"""Run report and plots"""

import csv
import json
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from wearsheet import kit  # noqa: E402
from wearsheet.tables import DELAY_TABLES  # noqa: E402

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
KIND_NAMES = {"setup": "setup", "hold": "hold", "delay": "delay and slew", "capacitance": "pin capacitance"}
BINS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]


class ReportError(Exception):
    pass


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def kit_errors(path):
    """Per-entry error against the kit, in percent for delays and slews and in ps for constraints"""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    delays, constraints = [], []
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ReportError(f"{path}: no entries")
    for row in rows:
        try:
            own, reference = float(row["own_ps"]), float(row["kit_ps"])
        except (KeyError, ValueError):
            raise ReportError(f"{path}: unreadable row {row}") from None
        if row["table"] in DELAY_TABLES:
            delays.append(100 * (own - reference) / reference)
        else:
            constraints.append(own - reference)
    if not delays:
        raise ReportError(f"{path}: no delay or slew entries")
    return delays, constraints


def histogram_rows(values, bins):
    edges = [float("-inf"), *bins, float("inf")]
    rows = []
    for low, high in zip(edges, edges[1:]):
        count = sum(1 for value in values if low <= value < high)
        label = f"below {high:g}" if low == float("-inf") else f"{low:g} and above" if high == float("inf") \
            else f"{low:g} to {high:g}"
        rows.append((label, count))
    return rows


def plot_histogram(delays, constraints, corner, run, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.5))
    left.hist(delays, bins=30, color="tab:blue")
    left.set_xlabel("delay and slew error against the kit (%)")
    left.set_ylabel("entries")
    right.hist(constraints, bins=30, color="tab:orange")
    right.set_xlabel("setup and hold difference from the kit (ps)")
    figure.suptitle(f"{corner}, run {run}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def constraint_ranges(tables):
    rows = []
    for entry in tables["constraints"]:
        for edge in ("rise", "fall"):
            values = [value for row in entry[f"{edge}_constraint"] for value in row if value is not None]
            if values:
                rows.append((entry["pin"], entry["timing_type"], edge, min(values), max(values)))
    return rows


def check_rows(signoff):
    rows = []
    for name, check in signoff["checks"].items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item["status"] == "pass")
        rows.append((name, check["status"], f"{passed} of {len(items)}"))
    return rows


def arc_rows(signoff):
    rows = []
    for item in signoff["checks"].get("arcs", {}).get("items", []):
        if "/delay/" in item["name"] or "/slew/" in item["name"]:
            rows.append((item["name"], item["status"], item["text"]))
    return rows


def budget_rows(budget):
    rows = budget.get("rows")
    if budget.get("check") != "budget" or not rows:
        raise ReportError("the budget check wrote no rows")
    return rows


def move_text(moves):
    """The greatest move of a setup or hold entry against the committed sample"""
    greatest = moves.get("greatest")
    if moves.get("check") != "sample" or greatest is None:
        raise ReportError("the sample check compared no table")
    where = (f"{greatest['timing_type']} {greatest['table']} of {greatest['pin']} at "
             f"({greatest['index_1']:g}, {greatest['index_2']:g}) ps")
    return (f"greatest move {greatest['move_ps']:.3f} ps, at {where}, against `{moves['committed']}` "
            f"(bound {moves['bound_ps']:g} ps), {moves['verdict']}")


def write_report(flow, run, build, reports, wall_seconds=None, signoff_folder=None):
    build, reports = Path(build), Path(reports)
    signoff_folder = Path(signoff_folder or build / "signoff" / "wearsheet")
    summary = read_json(build / "runs" / run / "summary.json")
    signoff = read_json(signoff_folder / "report.json")
    if summary.get("run") != run:
        raise ReportError(f"{build / 'runs' / run / 'summary.json'}: holds run {summary.get('run')}, not {run}")
    figures = signoff.get("figures", {})
    lines = [f"# Run {run}", ""]

    # design of the run
    cells = ", ".join(flow["cells"])
    corners = ", ".join(flow["corners"])
    lines += [f"Run {run} characterised {cells} fresh at {corners} with ngspice and the kit's BSIM-CMG cards, "
              "wrote the Liberty file and ran `signoff run signoff/wearsheet.toml` on it. "
              f"Every figure below comes from run {run}.", ""]

    # what was run
    budget = read_json(build / "checks" / "budget.json")
    moves = read_json(build / "checks" / "sample.json")
    lines += ["## What was run", "", "| Step | Result |", "| --- | --- |"]
    for entry in summary["cells"]:
        lines.append(f"| Fresh tables of {entry['cell']} at {entry['corner']} | {entry['jobs']} ngspice jobs, "
                     f"{entry['core_seconds'] / 60:.1f} core-minutes from the runner's job times, "
                     f"{entry['failed']} failed entries |")
    retried = sum(1 for job in summary["jobs"].values() if job["retried"])
    lines.append(f"| Jobs rerun with gear after a failed try | {retried} of {len(summary['jobs'])} |")
    for row in budget_rows(budget):
        lines.append(f"| Transients a setup or hold entry, {row['cell']} at {row['corner']} | "
                     f"{row['mean']:.2f} on the mean over the four tables (budget {budget['bound']:g}), "
                     f"greatest {row['greatest']}, {'met' if row['met'] else 'missed'} |")
    lines.append(f"| Setup and hold against the committed sample | {move_text(moves)} |")
    lines.append(f"| signoff | {signoff['verdict']} |")
    if wall_seconds is not None:
        cores = len(os.sched_getaffinity(0))
        lines.append(f"| CI wall time | {wall_seconds / 60:.1f} minutes on {cores} cores, from the start of "
                     "`.ci/run` to this report |")
    else:
        lines.append("| CI wall time | not measured in this run |")
    lines.append("")

    # transients of each table kind
    lines += ["## Transients", "",
              "Each deck counts its own transients, and the runner reads the count. The mean counts every "
              "transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the "
              "most trials that one setup or hold entry took, and a delay point or capacitance state is one "
              "transient. The yardstick is the same short clock pulse at the start of every job, and the last "
              "column divides the core time of a transient by it, so that runs on a loaded machine compare.", "",
              "| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | "
              "Core-minutes | Yardstick (ms) | Transient over yardstick |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for entry in summary["cells"]:
        for kind, count in entry["kinds"].items():
            ratio = count["core_seconds"] / count["transients"] / count["yardstick_seconds"]
            lines.append(f"| {entry['cell']} | {entry['corner']} | {KIND_NAMES.get(kind, kind)} | {count['jobs']} | "
                         f"{count['entries']} | {count['transients']} | {count['transients'] / count['entries']:.2f} | "
                         f"{count['greatest']} | {count['core_seconds'] / 60:.1f} | "
                         f"{1000 * count['yardstick_seconds']:.0f} | {ratio:.2f} |")
    lines.append("")

    # signoff checks
    lines += ["## signoff checks", "", "| Check | Status | Items passed |", "| --- | --- | --- |"]
    lines += [f"| {name} | {status} | {passed} |" for name, status, passed in check_rows(signoff)]
    lines.append("")

    # kit median
    lines += ["## Error against the kit", "", "| Corner | Median error of delays and slews | Bound |",
              "| --- | --- | --- |"]
    for corner in flow["corners"]:
        if not kit.corner(corner).kit_tables:
            lines.append(f"| {corner} | the kit has no tables at this corner | none |")
            continue
        figure = f"kit_median_error_{corner}_plain_pct"
        if figure not in figures:
            raise ReportError(f"{signoff_folder / 'report.json'}: no figure {figure}")
        lines.append(f"| {corner} | {figures[figure]:.2f}% | 10% |")
    lines.append("")
    for corner in flow["corners"]:
        if not kit.corner(corner).kit_tables:
            continue
        delays, constraints = kit_errors(signoff_folder / "models" / f"reference.{corner}.csv")
        plot = build / "plots" / f"kit_error_{corner}.png"
        plot_histogram(delays, constraints, corner, run, plot)
        lines += [f"Per-entry error of the delays and slews against the kit at {corner}, from signoff's "
                  f"comparison (the plot is `{plot}`).", "", "| Error (%) | Entries |", "| --- | --- |"]
        lines += [f"| {label} | {count} |" for label, count in histogram_rows(delays, BINS)]
        lines.append("")

    # delays between grid points
    lines += ["## Delays and slews against signoff's own runs", "", "| Item | Status | signoff's words |",
              "| --- | --- | --- |"]
    lines += [f"| {name} | {status} | {text} |" for name, status, text in arc_rows(signoff)]
    lines.append("")

    # setup and hold
    lines += ["## Setup and hold", "", "| Pin | Table | Data edge | Least (ps) | Greatest (ps) |",
              "| --- | --- | --- | --- | --- |"]
    for corner in flow["corners"]:
        for cell in flow["cells"]:
            tables = read_json(build / "tables" / corner / f"{cell}.json")
            for pin, timing_type, edge, least, greatest in constraint_ranges(tables):
                lines.append(f"| {pin} | {timing_type} | {edge} | {least:.1f} | {greatest:.1f} |")
    lines += ["", "Setup and hold are compared only roughly by signoff. One entry of each is held to a "
              "0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.", ""]

    # not run
    lines += ["## Not run", "", "Ageing, the other cells and corners, SDF, Verilog and the timed paths are not "
              "built yet. Each stands in `signoff/pending` with its reason.", ""]

    reports.mkdir(parents=True, exist_ok=True)
    path = reports / f"{run}.md"
    path.write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)
    return path
