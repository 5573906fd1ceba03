"""Run report and plots"""

import csv
import dataclasses
import json
import math
import os
import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from wearsheet import ageing, bti, corners, workload  # noqa: E402
from wearsheet.runner import STEPS  # noqa: E402
from wearsheet.tables import DELAY_TABLES  # noqa: E402
from wearsheet.write import plots  # noqa: E402
from wearsheet.write.liberty import constraint_groups, slowest  # noqa: E402

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
KIND_NAMES = {"setup": "setup", "hold": "hold", "delay": "delay and slew", "capacitance": "pin capacitance"}
BINS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]
KINDS = ("delay", "slew", "setup", "hold")

# the operating point of specify values, index 2 on both axes
SPECIFY_POINT = (20.0, 2.88)

AGED_SUMMARY = Path("aged") / "summary.json"
STATED_LIFETIME = 1e8
PAPER = "Comparative Analysis of RD and Atomistic Trap-Based BTI models on SRAM Sense Amplifier"
MODEL_PHRASES = {"reaction_diffusion": "reaction-diffusion", "traps": "the trap-based model"}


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
    """Least and greatest entry of each written constraint table, with its condition or 'any' for the group
    without one, which holds the worse of the conditions"""
    rows = []
    for entry in constraint_groups(tables["constraints"]):
        for edge in ("rise", "fall"):
            values = [value for row in entry[f"{edge}_constraint"] for value in row if value is not None]
            if values:
                rows.append((entry["pin"], entry.get("when") or "any", entry["timing_type"], edge, min(values),
                             max(values)))
    return rows


def delay_ranges(tables):
    """Least and greatest entry of each written delay and slew table, the slowest side state at each point"""
    rows = []
    for arc in tables["delays"]:
        picked = slowest(arc["states"])
        for table in DELAY_TABLES:
            values = [value for row in picked[table] for value in row if value is not None]
            if values:
                rows.append((f"{arc['related']} to {arc['output']}", table, min(values), max(values)))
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


def own_rows(verdict, check, key):
    """The rows that one of the project's checks wrote"""
    rows = verdict.get(key)
    if verdict.get("check") != check or not rows:
        raise ReportError(f"the {check} check wrote no rows")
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


def value_at(tables, related, output, table, slew, load):
    """One Liberty value of a delay arc, the slowest side state's, at a grid point"""
    for entry in tables["delays"]:
        if entry["related"] == related and entry["output"] == output:
            if slew not in entry["index_1"] or load not in entry["index_2"]:
                raise ReportError(f"{tables['cell']} at {tables['corner']}: ({slew:g} ps, {load:g} fF) is not a grid point")
            picked = slowest(entry["states"])
            return picked[table][entry["index_1"].index(slew)][entry["index_2"].index(load)]
    raise ReportError(f"{tables['cell']} at {tables['corner']}: no arc {related} to {output}")


def shift_rows(record):
    """Least and greatest shift of each device type at an aged corner, in mV"""
    rows = []
    for kind in ("pmos", "nmos"):
        devices = [device for device in record["transistors"] if device["type"] == kind]
        if not devices:
            raise ReportError(f"{record['cell']} at {record['corner']['name']}: no {kind} in the shift record")
        least = min(devices, key=lambda device: abs(device["shift"]))
        greatest = max(devices, key=lambda device: abs(device["shift"]))
        rows.append((kind.upper(), least, greatest))
    return rows


def greatest_duty(devices, duties, kind):
    """The transistor of a type with the greatest duty, the first of equal ones"""
    found = None
    for device in devices:
        if device["type"] != kind:
            continue
        if device["name"] not in duties:
            raise ReportError(f"transistor {device['name']} has no duty")
        if found is None or duties[device["name"]] > duties[found]:
            found = device["name"]
    if found is None:
        raise ReportError(f"no {kind} among the transistors")
    return found, duties[found]


def preset_lines(cell, base, record, devices, sets, curves, plot):
    """Greatest shifts of each model and preset, their ratios, and the best preset under both idle readings"""
    lines = [f"Greatest shift of {cell} at {base} for each model and preset, from the models alone and the "
             f"stressed transistors of each state that `{record}` records (the plot against lifetime is "
             f"`{plot}`):", "",
             "| Model | Preset | PMOS at 1 s (mV) | PMOS at 1e8 s (mV) | NMOS at 1e8 s (mV) |",
             "| --- | --- | --- | --- | --- |"]
    for model in plots.MODELS:
        for name in plots.PRESETS:
            lines.append(f"| {ageing.MODEL_NAMES[model]} | {name} | {curves[(model, name, 'pmos')][0]:.2f} | "
                         f"{curves[(model, name, 'pmos')][-1]:.2f} | {curves[(model, name, 'nmos')][-1]:.2f} |")
    lines += ["", "| Model | Best over worst, PMOS at 1e8 s | 1 s over 1e8 s, worst PMOS |", "| --- | --- | --- |"]
    for model in plots.MODELS:
        worst = curves[(model, "worst", "pmos")]
        lines.append(f"| {ageing.MODEL_NAMES[model]} | {curves[(model, 'best', 'pmos')][-1] / worst[-1]:.3f} | "
                     f"{worst[0] / worst[-1]:.3f} |")
    lines.append("")

    # best preset under both readings
    best = workload.preset("best")
    readings = {idle: dataclasses.replace(best, idle=idle) for idle in workload.IDLE}
    idle_curves = plots.greatest_shifts(cell, base, devices, sets, readings)
    lines += ["The best preset under both idle readings at 1e8 s, its greatest duty and shift of each type:", "",
              "| Idle | Type | Greatest duty | Reaction-diffusion (mV) | Trap-based (mV) |",
              "| --- | --- | --- | --- | --- |"]
    for idle, chosen in readings.items():
        duties = workload.duties_of_sets(devices, sets, chosen)
        for kind in ("pmos", "nmos"):
            name, duty = greatest_duty(devices, duties, kind)
            lines.append(f"| {idle} | {kind.upper()} | {duty:.3f} ({name}) | "
                         f"{idle_curves[('reaction_diffusion', idle, kind)][-1]:.2f} | "
                         f"{idle_curves[('traps', idle, kind)][-1]:.2f} |")
    lines.append("")
    return lines


def base_preset_lines(cell, base, aged, run, build):
    """The preset shifts of a base corner, from the states that the first of its aged corners records"""
    first = next(name for name in aged if corners.lookup(name).base.name == base)
    record = build / "ageing" / first / f"{cell}.json"
    plot = build / "plots" / f"shift_lifetime_{cell}_{base}.png"
    try:
        _, devices, sets = plots.recorded_states(record)
        curves = plots.shift_plot(cell, base, devices, sets, run, plot)
    except (plots.PlotError, bti.BtiError, workload.WorkloadError) as error:
        raise ReportError(str(error)) from None
    return preset_lines(cell, base, record, devices, sets, curves, plot)


def ageing_lines(flow, run, build):
    """Shifts and CLK to QN change of each aged corner, the stress library and the planted faults"""
    aged = [name for name in flow["corners"] if corners.is_aged(corners.lookup(name))]
    lines = ["## Ageing", "",
             "The parameters of the BTI card `cards/bti.toml` and of the stress card `cards/stress.toml` are "
             "assumptions, not fitted to silicon. The prefactors were set so that the worst preset at tt shifts a "
             "stressed PMOS by 30 to 80 mV at 1e8 s with both models, where the reference paper's sense amplifier "
             "slows by about 7% (Comparative Analysis of RD and Atomistic Trap-Based BTI models on SRAM Sense "
             "Amplifier, Section IV.A). The trap time constants were set so that the best preset's greatest PMOS "
             "shift is 0.15 to 0.45 of the worst preset's with both models (Section IV.B) and the trap model's "
             "shift at 1 s at most a quarter of its 1e8 s value (Section IV.A). Each aged table below is "
             "predicted by the regression from the fresh tables and the transistors' shifts, with no simulation "
             "of its corner.", ""]

    # shifts of each aged corner
    lines += ["| Cell | Corner | Type | Least shift (mV) | Greatest shift (mV) |", "| --- | --- | --- | --- | --- |"]
    for name in aged:
        for cell in flow["cells"]:
            record = read_json(build / "ageing" / name / f"{cell}.json")
            for kind, least, greatest in shift_rows(record):
                lines.append(f"| {cell} | {name} | {kind} | {1000 * least['shift'] + 0.0:.2f} ({least['name']}, duty "
                             f"{least['duty']:.3f}) | {1000 * greatest['shift'] + 0.0:.2f} ({greatest['name']}, duty "
                             f"{greatest['duty']:.3f}) |")
    lines.append("")

    # clock to output, fresh and aged
    slew, load = SPECIFY_POINT
    lines += [f"CLK to QN at clock slew {slew:g} ps and load {load:g} fF, fresh and aged:", "",
              "| Cell | Corner | Rise (ps) | Change | Fall (ps) | Change |", "| --- | --- | --- | --- | --- | --- |"]
    for cell in flow["cells"]:
        fresh_corners = {corners.lookup(name).base.name for name in aged}
        for base in sorted(fresh_corners):
            fresh = read_json(build / "tables" / base / f"{cell}.json")
            rise = value_at(fresh, "CLK", "QN", "cell_rise", slew, load)
            fall = value_at(fresh, "CLK", "QN", "cell_fall", slew, load)
            lines.append(f"| {cell} | {base} | {rise:.2f} | fresh | {fall:.2f} | fresh |")
            for name in aged:
                if corners.lookup(name).base.name != base:
                    continue
                tables = read_json(build / "tables" / name / f"{cell}.json")
                aged_rise = value_at(tables, "CLK", "QN", "cell_rise", slew, load)
                aged_fall = value_at(tables, "CLK", "QN", "cell_fall", slew, load)
                lines.append(f"| {cell} | {name} | {aged_rise:.2f} | {100 * (aged_rise / rise - 1):+.2f}% | "
                             f"{aged_fall:.2f} | {100 * (aged_fall / fall - 1):+.2f}% |")
    lines.append("")

    # workloads of the card
    try:
        workloads = workload.load_workloads()
    except workload.WorkloadError as error:
        raise ReportError(str(error)) from None
    lines += [f"The workloads come from `cards/{workload.WORKLOADS.name}`. With the idle reading off the cell is "
              "powered down while idle and every transistor relaxes. With clock_low the supply stays on, the clock "
              "is held low and the inputs and stored value are held, so a transistor stressed with the clock low "
              "is under DC stress while idle.", "",
              "| Workload | Active share | Clock duty | Data probability | Idle |", "| --- | --- | --- | --- | --- |"]
    for name, chosen in workloads.items():
        lines.append(f"| {name} | {chosen.active:.4g} | {chosen.clock:g} | {chosen.data:g} | {chosen.idle} |")
    lines.append("")

    # shift against lifetime, from the states of the first aged corner of each base
    for cell in flow["cells"]:
        for base in sorted({corners.lookup(name).base.name for name in aged}):
            lines += base_preset_lines(cell, base, aged, run, build)

    # stress library and faults
    faults = read_json(build / "checks" / "faults.json")
    lines += ["## Stress library and planted faults", "",
              "The `tt_stress` library comes from the product path (stress card, workload nbti_half, "
              "reaction-diffusion model, netlist under `build/stress/`), and the regression predicts every arc and "
              "constraint of it with no simulation. signoff simulates a netlist written from the shifts worked out "
              "by hand in `tests/cases/stress_shifts.toml`, so a fault in the model moves the table and not that "
              "netlist.", "",
              "Each planted fault's named table, from the fault-free stress library and from a direct run of the "
              "shifts that the fault gives (worked out by hand), must differ by more than the bound at every point "
              "of the table. The least ratio of the move to the bound over the table:", "",
              "| Fault | Item | Points | Least ratio | At | Table (ps) | With the fault (ps) | Bound (ps) | Met |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in own_rows(faults, "faults", "faults"):
        least = row["least_point"]
        lines.append(f"| {row['name']} | {row['item']} | {row['points']} | {row['least_ratio']:.3f} | "
                     f"{least['slew_ps']:g} ps, {least['load_ff']:g} fF | {least['table_ps']:.2f} | "
                     f"{least['faulted_ps']:.2f} | {least['bound_ps']:.2f} | {'yes' if row['met'] else 'no'} |")
    lines.append("")
    return lines


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def step_lines(budget, path):
    """CI's ngspice transients by step, the samples by source, against the ceiling and the aim"""
    steps = budget.get("steps")
    named = [row.get("step") if isinstance(row, dict) else None for row in steps] if isinstance(steps, list) else None
    if named != list(STEPS):
        raise ReportError(f"{path}: no counts of the steps {', '.join(STEPS)}")
    for row in steps:
        if not isinstance(row.get("name"), str) or not whole(row.get("jobs")) or not whole(row.get("transients")):
            raise ReportError(f"{path}: the count of step {row['step']} is garbled")
    sources = budget.get("sources")
    if not isinstance(sources, list) or not sources or not all(
            isinstance(row, dict) and isinstance(row.get("source"), str) and whole(row.get("samples"))
            and whole(row.get("transients")) for row in sources):
        raise ReportError(f"{path}: no counts of the samples by source")
    total, ceiling, aim = budget.get("transients"), budget.get("ceiling"), budget.get("aim")
    if not all(whole(value) for value in (total, ceiling, aim)) or not ceiling or not aim:
        raise ReportError(f"{path}: total {total!r}, ceiling {ceiling!r} or aim {aim!r} is not a whole number")

    # check the sums
    counted = sum(row["transients"] for row in steps)
    if counted != total:
        raise ReportError(f"{path}: the steps count {counted} transients, the total {total}")
    samples = next(row for row in steps if row["step"] == "samples")
    by_source = sum(row["transients"] for row in sources)
    if by_source != samples["transients"]:
        raise ReportError(f"{path}: the sources count {by_source} transients of the samples, the step "
                          f"{samples['transients']}")

    # A run that is not CI's, such as make datasheet, reports its total against CI's ceiling unjudged.
    judged = budget.get("judged", True)
    if not isinstance(judged, bool):
        raise ReportError(f"{path}: 'judged' is {judged!r}, not true or false")

    # table of the steps
    several = len({row.get("cell") for row in sources}) > 1
    held = (f"The budget check fails CI past the ceiling of {ceiling:,}" if judged else
            f"This run is not CI's, so the budget check reports it against CI's ceiling of {ceiling:,} and does "
            "not judge it")
    lines = ["## ngspice transients", "",
             f"Every transient of the run's ngspice jobs by step, as the runner counted them. {held}, and the aim "
             f"of {aim:,} is only reported.", "",
             "| Step | Jobs | Transients |", "| --- | --- | --- |"]
    for row in steps:
        lines.append(f"| {row['name']} | {row['jobs']} | {row['transients']} |")
        if row["step"] != "samples":
            continue
        for found in sources:
            cell = f" of {found.get('cell')}" if several else ""
            lines.append(f"| aged samples of {found['source']}{cell} | {found['samples']} | {found['transients']} |")

    # total against the ceiling and the aim
    against = "at the aim" if total == aim else f"{abs(total - aim)} {'over' if total > aim else 'under'}"
    lines += [f"| Total | {sum(row['jobs'] for row in steps)} | {total} |",
              f"| Ceiling of the budget check | | {ceiling}, {'met' if total <= ceiling else 'missed'}"
              f"{'' if judged else ', not judged'} |",
              f"| Aim, reported only | | {aim}, {against} |", ""]
    return lines


def checked_class(found, where):
    """A class of the held-out gate, refused when garbled"""
    if not isinstance(found, dict) or not isinstance(found.get("worst"), dict):
        raise ReportError(f"the holdout check's {where} has no worst point")
    worst, index = found["worst"], found["worst"].get("index")
    readable = (whole(found.get("count")) and number(found.get("median_ps")) and isinstance(found.get("met"), bool)
                and number(worst.get("error_ps")) and isinstance(worst.get("sample"), str)
                and isinstance(worst.get("table"), str) and isinstance(index, list) and len(index) == 2)
    if not readable:
        raise ReportError(f"the holdout check's {where} is garbled")


def checked_kinds(kinds, where):
    if not isinstance(kinds, dict):
        raise ReportError(f"the holdout check's {where} has no classes")
    for kind, found in kinds.items():
        if kind not in KINDS:
            raise ReportError(f"the holdout check's {where} has a class {kind!r}, not one of {', '.join(KINDS)}")
        checked_class(found, f"{kind} of {where}")


def unmeasured_source(source, entry, figures):
    """A source of the held-out gate that the flow did not measure, with its reason"""
    reason = entry.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise ReportError(f"the holdout check's source {source} is not measured and gives no reason")
    if set(entry) != {"measured", "reason"}:
        raise ReportError(f"the holdout check's source {source} is not measured and carries results")
    if source in figures:
        raise ReportError(f"the holdout check gives figures of {source}, which it did not measure")
    return dict(source=source, measured=False, reason=reason.strip(), gated=False, kinds={}, samples=0, outside=0,
                figures=None)


def gate_sources(holdout):
    """The sources of the held-out gate, each with its gated classes, how many of its samples lie outside the
    validated domain and its figures there, or the reason it was not measured. The sources without figures come
    first and those not measured last."""
    sources = holdout.get("sources")
    if not isinstance(sources, dict) or not sources:
        raise ReportError("the holdout check wrote no sources")
    outside = holdout.get("outside")
    figures = outside.get("figures") if isinstance(outside, dict) else None
    if not isinstance(figures, dict):
        raise ReportError("the holdout check wrote no figures outside the validated domain")
    strangers = [source for source in figures if source not in sources]
    if strangers:
        raise ReportError(f"the holdout check gives figures of {', '.join(strangers)}, which are not its sources")

    # read each source and its figures
    found = []
    for source, entry in sources.items():
        measured = entry.get("measured") if isinstance(entry, dict) else None
        if not isinstance(measured, bool):
            raise ReportError(f"the holdout check does not say whether source {source} was measured")
        if not measured:
            found.append(unmeasured_source(source, entry, figures))
            continue
        readable = (isinstance(entry.get("gated"), bool)
                    and isinstance(entry.get("samples"), list) and entry["samples"] and whole(entry.get("outside"))
                    and entry["outside"] <= len(entry["samples"]))
        if not readable:
            raise ReportError(f"the holdout check's source {source} is garbled")
        checked_kinds(entry.get("kinds"), f"source {source}")
        figure = figures.get(source)
        if figure is not None:
            if not isinstance(figure, dict) or not isinstance(figure.get("samples"), list) \
                    or len(figure["samples"]) != entry["outside"]:
                raise ReportError(f"the holdout check's figures of {source} are garbled")
            checked_kinds(figure.get("kinds"), f"figures of {source}")
        elif not entry["gated"]:
            raise ReportError(f"the holdout check neither gates {source} nor gives its figures")
        found.append(dict(source=source, measured=True, gated=entry["gated"], kinds=entry["kinds"],
                          samples=len(entry["samples"]), outside=entry["outside"], figures=figure))
    found.sort(key=lambda entry: (not entry["measured"], entry["figures"] is not None))
    if not found[0]["measured"] or not found[0]["gated"] or found[0]["figures"] is not None:
        raise ReportError("the holdout check gates every sample of no source")
    return found


def class_rows(name, kinds, gated):
    """A row of the held-out table for each class of a source's gated points or of its figures"""
    rows = []
    for kind in KINDS:
        found = kinds.get(kind)
        if found is None:
            rows.append(f"| {name} | {kind} | none | no points | | | | | {'no' if gated else 'no points'} |")
            continue
        worst = found["worst"]
        met = ("yes" if found["met"] else "no") if gated else "figure outside the domain"
        rows.append(f"| {name} | {kind} | {found['count']} | {worst['error_ps']:+.3f} | {worst['sample']} | "
                    f"{worst['table']} | ({worst['index'][0]}, {worst['index'][1]}) | {found['median_ps']:.3f} | "
                    f"{met} |")
    return rows


def gate_lines(holdout, found):
    """The held-out gate's sentence and its table by source and class"""
    held = [entry["source"] for entry in found if entry["measured"] and entry["figures"] is None]
    figured = [entry["source"] for entry in found if entry["figures"] is not None]
    absent = [entry["source"] for entry in found if not entry["measured"]]
    lines = ["Every held-out sample is compared with its prediction at points the fit never saw. Delays and slews "
             "train at the corners and the centre of the grid and are compared at (1,2), (2,5), (4,1) and (5,4), "
             "setup and hold at (2,4), (4,2), (6,1) and (1,6). Delays and slews must lie within 5% or 2 ps, "
             "whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate "
             f"holds every held-out sample of {listed(held)}."
             + (f" A held-out sample of {listed(figured)} is gated only inside the validated domain, and outside it "
                "its errors give a figure only." if figured else "")
             + (f" The held-out samples of {listed(absent)} were not measured in this run, so "
                f"{'it gives' if len(absent) == 1 else 'they give'} neither a gate nor a figure." if absent else "")
             + f" The gate's verdict is {holdout['verdict']}.", ""]
    table = ["| Source | Class | Points | Worst error (ps) | Sample | Table | Point | Median of abs error (ps) | Met |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for entry in found:
        source, figures = entry["source"], entry["figures"]
        if not entry["measured"]:
            table.append(f"| {source} | every class | none | not measured in this run, {entry['reason']} | | | | | "
                         "not measured |")
            continue
        if entry["gated"]:
            name = source if figures is None else f"{source} (inside the validated domain, gated)"
            table += class_rows(name, entry["kinds"], True)
        if figures is not None and figures["samples"]:
            table += class_rows(f"{source} (outside the validated domain, not gated)", figures["kinds"], False)
    return lines, table


def domain_lines(comparisons, cell, base, order, absent=()):
    """The validated domain of a cell and the held-out samples of each measured source outside it"""
    where = f"comparisons of {cell} at {base}"
    heldout = comparisons.get("heldout") if isinstance(comparisons, dict) else None
    sources = heldout.get("sources") if isinstance(heldout, dict) else None
    if not isinstance(sources, dict) or not sources or not all(
            isinstance(names, list) and names and all(isinstance(name, str) for name in names)
            for names in sources.values()):
        raise ReportError(f"{where}: the held-out samples have no sources")
    unmeasured = [source for source in sources if source in absent]
    if unmeasured:
        raise ReportError(f"{where}: the held-out samples have sources {', '.join(unmeasured)}, which the holdout "
                          "check did not measure")
    outside = heldout.get("outside")
    if not isinstance(outside, list) or not all(isinstance(name, str) for name in outside):
        raise ReportError(f"{where}: the held-out samples outside the validated domain are not listed")
    known = {name for names in sources.values() for name in names}
    strangers = [name for name in outside if name not in known]
    if strangers:
        raise ReportError(f"{where}: the samples outside the validated domain name {', '.join(strangers)}, which "
                          "are not held out")
    domain = comparisons.get("domain")
    if not isinstance(domain, dict) or not number(domain.get("limit")) or not domain["limit"] > 0 \
            or not isinstance(domain.get("farthest"), str) or not whole(domain.get("vectors")) \
            or not domain["vectors"]:
        raise ReportError(f"{where}: no validated domain")

    # count each source's samples outside
    rank = {source: place for place, source in enumerate(order)}
    counts = []
    for source in sorted(sources, key=lambda source: rank.get(source, len(rank))):
        beyond = sum(name in outside for name in sources[source])
        counts.append(f"{beyond} of {len(sources[source])}" + (" held-out samples" if not counts else "")
                      + f" of {source}")
    return [f"The validated domain of {cell} at {base} is built from {domain['vectors']} vectors, the model "
            "vectors that train the fit and those of workloads over the card's ranges and of the stress card. A shift "
            "vector lies inside it when the distance u M^-1 u of its losses of drive u, with M the second moment of "
            f"theirs, is at most the limit {domain['limit']:.4g}, the distance of {domain['farthest']}, the farthest "
            f"of them. Outside it lie {listed(counts)}.", ""]


def error_of(holder, kind):
    """The worst error of a class in a row of the learning curve, or None"""
    found = holder.get(kind) if isinstance(holder, dict) else None
    return found.get("error_ps") if isinstance(found, dict) else None


def source_label(entry):
    """A source's name, with how many of its held-out samples lie outside the validated domain"""
    if not entry["outside"]:
        return entry["source"]
    if entry["outside"] == entry["samples"]:
        return f"{entry['source']} (outside the domain)"
    return f"{entry['source']} ({entry['outside']} of {entry['samples']} outside the domain)"


def learning_lines(curve, cell, run, build, found, base=None):
    """Held-out worst error of each class over the gated points, and of setup and hold by source, against the
    number of training samples, with the base corner named where a run has several"""
    rows = curve.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"the learning curve of {cell} has no rows")
    for row in rows:
        if not isinstance(row, dict) or not whole(row.get("samples")):
            raise ReportError(f"the learning curve of {cell} has a garbled row")
    fitted = [row for row in rows if not row.get("refused")]

    # A source whose held-out samples all failed has no points in the gate nor in the curve, and a source not
    # measured has no row in the curve.
    measured = [entry for entry in found if entry["measured"]]
    known = {entry["source"] for entry in measured}
    absent = {entry["source"] for entry in found if not entry["measured"]}
    pointed = [entry for entry in measured
               if entry["kinds"] or (entry["figures"] is not None and entry["figures"]["kinds"])]
    empty = [entry["source"] for entry in measured if entry not in pointed]

    # check each fitted row against the gate's sources
    for row in fitted:
        kinds, sources = row.get("kinds"), row.get("sources")
        if not all(number(error_of(kinds, kind)) for kind in KINDS):
            raise ReportError(f"the learning curve of {cell} at {row['samples']} samples has no worst of each class")
        unmeasured = [source for source in sources if source in absent] if isinstance(sources, dict) else []
        if unmeasured:
            raise ReportError(f"the learning curve of {cell} at {row['samples']} samples has sources "
                              f"{', '.join(unmeasured)}, which the holdout check did not measure")
        strangers = [source for source in sources if source not in known] if isinstance(sources, dict) else []
        if strangers:
            raise ReportError(f"the learning curve of {cell} has sources {', '.join(strangers)}, which the holdout "
                              "check has not")
        for entry in pointed:
            errors = sources.get(entry["source"]) if isinstance(sources, dict) else None
            if not all(number(error_of(errors, kind)) for kind in ("setup", "hold")):
                raise ReportError(f"the learning curve of {cell} at {row['samples']} samples has no setup and hold "
                                  f"worst of {entry['source']}")

    # table of the gated worst
    plot = plots.learning_curve_plot(rows, cell, run, build / "plots" / (f"learning_curve_{base}.png" if base else
                                                                          "learning_curve.png"))
    lines = [f"## Learning curve{f' at {base}' if base else ''}", "",
             f"The held-out worst error of each class over the gated points for a fit on the first quarter, half, "
             f"three quarters and all of the training samples of {cell} in one fixed order (the plot is `{plot}`):",
             "", "| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |",
             "| --- | --- | --- | --- | --- |"]
    for row in rows:
        if row.get("refused"):
            lines.append(f"| {row['samples']} | the fit refuses: {row['refused']} | | | |")
            continue
        lines.append(f"| {row['samples']} | " + " | ".join(f"{row['kinds'][kind]['error_ps']:+.3f}"
                                                         for kind in KINDS) + " |")

    # table of each source's setup and hold
    lines += ["", "The worst setup and hold error of each source's held-out samples for the same fits, inside the "
              "validated domain or not:", "",
              "| Training samples | Source | Setup (ps) | Hold (ps) |", "| --- | --- | --- | --- |"]
    for row in fitted:
        for entry in pointed:
            errors = row["sources"][entry["source"]]
            lines.append(f"| {row['samples']} | {source_label(entry)} | {errors['setup']['error_ps']:+.3f} | "
                         f"{errors['hold']['error_ps']:+.3f} |")
    if empty:
        lines += ["", f"{listed(empty)} {'has' if len(empty) == 1 else 'have'} no held-out points."]
    if absent:
        lines += ["", f"{listed(sorted(absent))} {'was' if len(absent) == 1 else 'were'} not measured in this run."]
    lines.append("")
    return lines


FORM_TEXTS = {"delay": "the delay form, the features above",
              "constraint": "the constraint form, which adds u times the square root of each slew, u times the "
                            "logarithm of the data slew times the clock slew, u times the data slew times the "
                            "logarithm of the clock slew and u times the square root of the product of the slews"}


def form_text(fitted, path):
    """A sentence naming the classes of each form of features, from the fits"""
    models = fitted.get("models")
    if not isinstance(models, dict) or not models:
        raise ReportError(f"{path}: no models")
    forms = {form: {} for form in FORM_TEXTS}
    for key, model in models.items():
        form = model.get("form") if isinstance(model, dict) else None
        kind = model.get("kind") if isinstance(model, dict) else None
        if form not in FORM_TEXTS or kind not in KINDS:
            raise ReportError(f"{path}: fit {key} has form {form!r} and class {kind!r}, not one of "
                              f"{', '.join(FORM_TEXTS)} and of {', '.join(KINDS)}")
        forms[form][kind] = None
    parts = [f"{listed(sorted(kinds, key=KINDS.index))} {'takes' if len(kinds) == 1 else 'take'} {FORM_TEXTS[form]}"
             for form, kinds in forms.items() if kinds]
    sentence = ", and ".join(parts) + "."
    return sentence[0].upper() + sentence[1:]


def sample_lines(flow, run, build, summary, holdout_of=None):
    """Samples, fits, held-out gate, full-grid comparison and learning curve of each supply of a run, and its
    prediction times. A run of one supply reads the held-out verdict build/checks/holdout.json, and a run of
    several supplies a verdict for each."""
    if not summary.get("samples"):
        return []
    several = len(summary["samples"]) > 1
    if holdout_of is None:
        holdout_of = lambda base: build / "checks" / "holdout.json"  # noqa: E731
    lines = []
    for entry in summary["samples"]:
        holdout = read_json(holdout_of(entry["corner"]))
        if holdout.get("check") != "holdout" or not holdout.get("kinds"):
            raise ReportError(f"the holdout check of {entry['corner']} wrote no classes")
        lines += supply_lines(run, build, entry, holdout, entry["corner"] if several else None)

    # prediction time
    direct = [cell for cell in summary["cells"] if cell["corner"] in flow.get("direct", [])]
    lines += ["## Prediction time", "", "| Predicted corner | Prediction (s) | Direct run it replaces (core-minutes) | "
              "Ratio |", "| --- | --- | --- | --- |"]
    for prediction in summary.get("predictions", []):
        base = corners.lookup(prediction["corner"]).base.name
        for cell in direct:
            if corners.lookup(cell["corner"]).base.name != base:
                continue
            lines.append(f"| {prediction['corner']} | {prediction['seconds']:.2f} | {cell['core_seconds'] / 60:.1f} "
                         f"({cell['corner']}) | {cell['core_seconds'] / prediction['seconds']:.0f} |")
    lines.append("")
    return lines


def supply_lines(run, build, entry, holdout, named=None):
    """Samples, fits, held-out gate, full-grid comparison and learning curve of a cell at one base corner, its
    name in the headings where named"""
    cell, base = entry["cell"], entry["corner"]
    at = f" at {named}" if named else ""
    found = read_json(build / "samples" / base / f"{cell}.json")
    fitted = read_json(build / "fit" / base / f"{cell}.json")
    reach = found["reach"]

    # samples by source
    lines = [f"## Aged samples{at}", "",
             f"Each aged sample of {cell} is one shift vector at {base} ({found['vdd']:.2f} V) with one deck "
             f"that carries all of its measurements. The design's reach R is {1000 * reach['volts']:.1f} mV, "
             f"the larger of the stress card's S ({1000 * reach['stress']:.1f} mV) and the "
             f"{reach['percentile']}th percentile of the largest shift of {reach['draws']} single trap samples "
             f"at the {reach['preset']} preset and {reach['lifetime']:g} s ({1000 * reach['trap_percentile']:.1f} "
             f"mV). Its loss of gate drive |u| is {found['reach_u']:.3f} for the type it is greater for. An aged "
             "setup or hold entry starts from its fresh entry plus the change found before it in the same deck, "
             "and its trials exclude the reference runs, as the budget of 6 counts them.", "",
             "| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | "
             "Trials an entry | Greatest | Core-minutes | Transient over yardstick |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in found["sources"]:
        if not row["samples"]:
            lines.append(f"| {row['source']} | 0 | 0 | 0 | 0 | 0 | 0 | none | none | 0.0 | none |")
            continue
        mean = f"{row['trials_per_entry']:.2f}" if row["trials_per_entry"] is not None else "none"
        ratio = row["core_seconds"] / row["transients"] / row["yardstick_seconds"]
        lines.append(f"| {row['source']} | {row['samples']} | {row['training']} | {row['heldout']} | "
                     f"{len(row['failed'])} | {row['transients']} | {row['constraint_entries']} | {mean} | "
                     f"{row['greatest_trials'] if row['greatest_trials'] is not None else 'none'} | "
                     f"{row['core_seconds'] / 60:.1f} | {ratio:.2f} |")
    entries = sum(row["constraint_entries"] for row in found["sources"])
    trials = sum(row["constraint_trials"] for row in found["sources"])
    transients = sum(row["transients"] for row in found["sources"])
    core_minutes = sum(row["core_seconds"] for row in found["sources"]) / 60
    lines += ["", f"All sources: {transients} transients and {core_minutes:.1f} core-minutes, {trials / entries:.2f} "
              f"trials an aged setup or hold entry on the mean over {entries} entries (budget 6).", ""]
    failed = [record["name"] for record in found["samples"] if record["failed"]]
    lines += [f"Failed samples: {', '.join(failed) if failed else 'none'}.", ""]

    # largest |u| against the reach
    lines += ["Largest |u| of each sample against the reach's:", "",
              "| Source | Least | Median | Greatest | Samples beyond the reach |", "| --- | --- | --- | --- | --- |"]
    for source in dict.fromkeys(record["source"] for record in found["samples"]):
        values = sorted(record["largest_u"] for record in found["samples"] if record["source"] == source)
        beyond = [record for record in found["samples"]
                  if record["source"] == source and record["largest_u"] > found["reach_u"] + 1e-12]
        named_samples = ", ".join(f"{record['name']} ({record['largest_u']:.3f}, {record['largest_transistor']})"
                                  for record in beyond) or "none"
        lines.append(f"| {source} | {values[0]:.3f} | {values[len(values) // 2]:.3f} | {values[-1]:.3f} | "
                     f"{named_samples} |")
    lines.append("")

    # fits
    lines += [f"## Regression{at}", "",
              f"One ridge regression for each arc and table kind of {cell} at {base}, on the loss of gate drive "
              "u of each transistor, its products with both index values and their logarithms, and its square, "
              "after StandardScaler. Alpha is chosen by GroupKFold over samples. Delays and slews predict the "
              "relative change from the fresh table, setup and hold the change in ps. "
              + form_text(fitted, build / "fit" / base / f"{cell}.json"), "",
              "| Fit | Form | Rows | Training samples | Alpha |", "| --- | --- | --- | --- | --- |"]
    for key, model in fitted["models"].items():
        lines.append(f"| {key} | {model['form']} | {model['rows']} | {model['samples']} | {model['alpha']:.3g} |")
    lines.append("")

    # held-out gate
    gate = gate_sources(holdout)
    order = [source["source"] for source in gate if source["measured"]]
    absent = [source["source"] for source in gate if not source["measured"]]
    sentence, table = gate_lines(holdout, gate)
    lines += [f"## Held-out gate{at}", ""] + sentence
    comparisons = read_json(build / "fit" / base / f"{cell}.comparisons.json")
    lines += domain_lines(comparisons, cell, base, order, absent)
    lines += table
    if holdout.get("left_out"):
        one = len(holdout["left_out"]) == 1
        written = [kind for kind in holdout["kinds"] if kind not in holdout["left_out"]]
        lines += ["", f"{' and '.join(holdout['left_out']).capitalize()} "
                  f"{'misses its bounds' if one else 'miss their bounds'} at the held-out points or over the direct "
                  f"grid below, so every predicted library leaves {'it' if one else 'them'} out, and "
                  f"{'it stands' if one else 'they stand'} on the pending list with {'this error' if one else 'these errors'}. "
                  f"The {', '.join(written[:-1]) + ' and ' + written[-1] if len(written) > 1 else written[0]} tables are "
                  "written, and the gate holds them to their bounds."]
    grid = holdout["grid"]
    lines += ["", f"Every entry of {grid['corner']}, measured directly (its mean-shift vector is none of the samples), "
              "against its prediction, with the same bounds:", "",
              "| Table | Entries | Worst error (ps) | Point | Met |", "| --- | --- | --- | --- | --- |"]
    for table_entry in grid["tables"]:
        worst = table_entry["worst"]
        lines.append(f"| {table_entry['table']} | {table_entry['count']} | {worst['error_ps']:+.3f} | "
                     f"({worst['index'][0]}, {worst['index'][1]}) | {'yes' if table_entry['met'] else 'no'} |")
    lines.append("")

    # learning curve
    curve = read_json(build / "fit" / base / f"{cell}.learning.json")
    lines += learning_lines(curve, cell, run, build, gate, named)
    return lines


def committed_lines(build):
    """The digests of the committed ageing models and the held-out vector of each other supply"""
    found = read_json(build / "checks" / "digests.json")
    vectors = read_json(build / "checks" / "vectors.json")
    if found.get("check") != "digests" or not isinstance(found.get("models"), list) or not found["models"]:
        raise ReportError(f"{build / 'checks' / 'digests.json'}: no models")
    if vectors.get("check") != "vector" or not isinstance(vectors.get("vectors"), list) or not vectors["vectors"]:
        raise ReportError(f"{build / 'checks' / 'vectors.json'}: no vectors")
    lines = ["## Committed ageing models", "",
             "CI predicts a library of each other supply from its committed ageing model, which signoff's `arcs` "
             "runs on that corner's aged netlist, and measures one held-out vector of that supply directly at the "
             "held-out points under the held-out gate's bounds. It recomputes the content digest of each file that "
             "made each model.", "",
             "| Model | Run | Digests |", "| --- | --- | --- |"]
    for row in found["models"]:
        lines.append(f"| `{row['model']}` | {row['run']} | {row['failure'] or 'every file unchanged'} |")
    lines += ["", "| Supply | Vector | Class | Points | Worst error (ps) | Table | Point | Median of abs error (ps) | "
              "Met |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in vectors["vectors"]:
        checked_kinds(row.get("kinds"), f"vector of {row.get('corner')}")
        for kind in KINDS:
            summary = row["kinds"][kind]
            worst = summary["worst"]
            met = "yes" if summary["met"] else "no"
            if kind in row.get("left_out", []):
                met = f"{met}, left out of the supply's libraries, not gated"
            lines.append(f"| {row['corner']} | {row['sample']} ({row['source']}) | {kind} | {summary['count']} | "
                         f"{worst['error_ps']:+.3f} | {worst['table']} | ({worst['index'][0]}, {worst['index'][1]}) | "
                         f"{summary['median_ps']:.3f} | {met} |")
    lines += ["", f"The vectors' verdict is {vectors['verdict']}, the digests' {found['verdict']}.", ""]
    return lines


def table_lines(flow, summary, signoff, signoff_folder, run, build):
    """Transients, signoff's checks, the error against the kit, the arcs and the constraint ranges of a run"""
    figures = signoff.get("figures", {})
    lines = []

    # transients of each table kind
    lines += ["## Transients", "",
              "Each deck counts its own transients, and the runner reads the count. The mean counts every "
              "transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the "
              "most trials that one setup or hold entry took, or the most transients of one delay point, whose "
              "settle time doubles until both output edges reach their rails. A capacitance state is one "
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
        if not corners.lookup(corner).kit_tables:
            lines.append(f"| {corner} | the kit has no tables at this corner | none |")
            continue
        figure = f"kit_median_error_{corner}_plain_pct"
        if figure not in figures:
            raise ReportError(f"{signoff_folder / 'report.json'}: no figure {figure}")
        lines.append(f"| {corner} | {figures[figure]:.2f}% | 10% |")
    lines.append("")
    for corner in flow["corners"]:
        if not corners.lookup(corner).kit_tables:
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

    # delays and slews
    lines += ["## Delay and slew ranges", "",
              "Each written table is the slowest side state at every point.", "",
              "| Corner | Arc | Table | Least (ps) | Greatest (ps) |", "| --- | --- | --- | --- | --- |"]
    for corner in flow["corners"]:
        for cell in flow["cells"]:
            tables = read_json(build / "tables" / corner / f"{cell}.json")
            for arc, table, least, greatest in delay_ranges(tables):
                lines.append(f"| {corner} | {arc} | {table} | {least:.1f} | {greatest:.1f} |")
    lines.append("")

    # setup and hold
    lines += ["## Setup and hold", "",
              "A condition gives the levels of the cell's other data pins under which the table was measured. "
              "A table of condition 'any' is the one written without a `when`, the greater of the conditions' "
              "entries, where the pin has conditions.", "",
              "| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in flow["corners"]:
        for cell in flow["cells"]:
            tables = read_json(build / "tables" / corner / f"{cell}.json")
            left_out = left_out_of(flow, build, corner, cell)
            for pin, when, timing_type, edge, least, greatest in constraint_ranges(tables):
                if timing_type.split("_")[0] in left_out:
                    continue
                lines.append(f"| {corner} | {pin} | {when} | {timing_type} | {edge} | {least:.1f} | {greatest:.1f} |")
    lines.append("")
    return lines


def left_out_of(flow, build, corner, cell):
    """The classes that a predicted library leaves out, none for a corner measured directly"""
    found = corners.lookup(corner)
    if not flow.get("samples") or not corners.is_aged(found):
        return {}
    return read_json(build / "fit" / found.base.name / f"{cell}.json").get("left_out", {})


def run_records(build, run, signoff_folder):
    """The run's summary and signoff's report of it"""
    summary = read_json(build / "runs" / run / "summary.json")
    signoff = read_json(signoff_folder / "report.json")
    if summary.get("run") != run:
        raise ReportError(f"{build / 'runs' / run / 'summary.json'}: holds run {summary.get('run')}, not {run}")
    return summary, signoff


def save_report(lines, reports, run):
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / f"{run}.md"
    path.write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)
    return path


def write_report(flow, run, build, reports, wall_seconds=None, signoff_folder=None):
    build, reports = Path(build), Path(reports)
    signoff_folder = Path(signoff_folder or build / "signoff" / "wearsheet")
    summary, signoff = run_records(build, run, signoff_folder)
    lines = [f"# Run {run}", ""]

    # design of the run
    cells = ", ".join(flow["cells"])
    corner_names = ", ".join(flow["corners"])
    lines += [f"Run {run} characterised {cells} at {corner_names} with ngspice and the kit's BSIM-CMG cards, "
              "measured the aged samples, fitted the regression, predicted the aged and stress libraries, wrote the "
              "Liberty files and ran "
              f"`signoff run signoff/wearsheet.toml` on them. Every figure below comes from run {run}.", ""]

    # what was run
    budget = read_json(build / "checks" / "budget.json")
    moves = read_json(build / "checks" / "sample.json")
    lines += ["## What was run", "", "| Step | Result |", "| --- | --- |"]
    for entry in summary["cells"]:
        what = "Aged" if corners.is_aged(corners.lookup(entry["corner"])) else "Fresh"
        if entry["corner"] in flow.get("direct", []):
            what = "Directly measured aged"
        lines.append(f"| {what} tables of {entry['cell']} at {entry['corner']} | {entry['jobs']} ngspice jobs, "
                     f"{entry['core_seconds'] / 60:.1f} core-minutes from the runner's job times, "
                     f"{entry['failed']} failed entries |")
    retried = sum(1 for job in summary["jobs"].values() if job["retried"])
    lines.append(f"| Jobs rerun with gear after a failed try | {retried} of {len(summary['jobs'])} |")
    for row in own_rows(budget, "budget", "rows"):
        if row["corner"].endswith(" samples"):
            lines.append(f"| Trials an aged setup or hold entry of the samples of {row['cell']} at "
                         f"{row['corner'].removesuffix(' samples')} | {row['mean']:.2f} on the mean over {row['entries']} "
                         f"entries with the reference runs apart (budget {budget['bound']:g}), greatest "
                         f"{row['greatest']}, {'met' if row['met'] else 'missed'} |")
            continue
        lines.append(f"| Transients a setup or hold entry, {row['cell']} at {row['corner']} | "
                     f"{row['mean']:.2f} on the mean over the four tables (budget {budget['bound']:g}), "
                     f"greatest {row['greatest']}, {'met' if row['met'] else 'missed'} |")
    for prediction in summary.get("predictions", []):
        lines.append(f"| Library of {prediction['corner']} | predicted in {prediction['seconds']:.2f} s with no "
                     "ngspice run |")
    lines.append("| Stress library of tt_stress | predicted from the product path's shifts with no ngspice run |")
    lines.append(f"| Setup and hold against the committed sample | {move_text(moves)} |")
    lines.append(f"| signoff | {signoff['verdict']} |")
    if wall_seconds is not None:
        cores = len(os.sched_getaffinity(0))
        lines.append(f"| CI wall time | {wall_seconds / 60:.1f} minutes on {cores} cores, from the start of "
                     "`.ci/run` to this report |")
    else:
        lines.append("| CI wall time | not measured in this run |")
    lines.append("")

    lines += step_lines(budget, build / "checks" / "budget.json")
    lines += table_lines(flow, summary, signoff, signoff_folder, run, build)
    lines += ["Setup and hold are compared only roughly by signoff. One entry of each is held to a "
              "0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.", ""]

    # ageing
    lines += ageing_lines(flow, run, build)
    lines += sample_lines(flow, run, build, summary)
    lines += committed_lines(build)
    lines += aged_lines(flow, run, build, reports, summary)

    # not run
    lines += ["## Not run", "", "The samples and fits of the other supplies are measured by `make ageing`, and CI "
              "checks their committed models as above. The other cells' aged libraries, SDF and the timed paths are "
              "not built yet. Each stands in `signoff/pending` with its reason.", ""]

    return save_report(lines, reports, run)


def write_release_report(flow, run, build, reports, signoff_folder):
    """The report of one cell's release run at the kit corners"""
    build, reports, signoff_folder = Path(build), Path(reports), Path(signoff_folder)
    summary, signoff = run_records(build, run, signoff_folder)
    cells = ", ".join(flow["cells"])
    corner_names = ", ".join(flow["corners"])
    lines = [f"# Release run {run}", "",
             f"Run {run} characterised {cells} fresh at {corner_names} with ngspice and the kit's BSIM-CMG cards, "
             f"wrote one Liberty file a corner under `{build / 'lib'}` and ran `signoff run signoff/release.toml "
             f"-D cell={flow['cells'][0]}` on them. Every figure below comes from run {run}.", ""]

    # what was run
    lines += ["## What was run", "", "| Step | Result |", "| --- | --- |"]
    for entry in summary["cells"]:
        lines.append(f"| Fresh tables of {entry['cell']} at {entry['corner']} | {entry['jobs']} ngspice jobs, "
                     f"{entry['core_seconds'] / 60:.1f} core-minutes from the runner's job times, "
                     f"{entry['failed']} failed entries |")
    retried = sum(1 for job in summary["jobs"].values() if job["retried"])
    lines.append(f"| Jobs rerun with gear after a failed try | {retried} of {len(summary['jobs'])} |")
    lines.append(f"| signoff | {signoff['verdict']} |")
    lines.append("")

    lines += table_lines(flow, summary, signoff, signoff_folder, run, build)
    lines += ["Setup and hold are compared only roughly by signoff, which checks that the cell works at each "
              "value and is disturbed 30% short of it.", ""]
    lines += ["The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check "
              "specify` held its specify values and the include of every library of the run to their libraries' "
              "entries at the stated point before signoff's `logic` and `liberty` checks read it.", ""]

    # not run
    lines += ["## Not run", "", "A release run characterises the fresh tables of one cell. Its aged samples, fits "
              "and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed "
              "paths are not built yet, and each stands in `signoff/pending` with its reason.", ""]

    return save_report(lines, reports, run)


def shown_path(path):
    """A path relative to the working folder where it lies under it"""
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return Path(path)


def write_ageing_report(flow, run, build, reports, models, wall_seconds=None):
    """The report of one cell's ageing run at the three TT supplies"""
    build, reports = Path(build), Path(reports)
    summary = read_json(build / "runs" / run / "summary.json")
    if summary.get("run") != run:
        raise ReportError(f"{build / 'runs' / run / 'summary.json'}: holds run {summary.get('run')}, not {run}")
    (cell,) = flow["cells"]
    entries = {entry["corner"]: entry for entry in summary.get("samples", [])}
    bases = list(entries)
    if not bases:
        raise ReportError(f"run {run} has no aged samples")
    direct = {corners.lookup(name).base.name: name for name in flow.get("direct", [])}
    measured = {entry["corner"]: entry for entry in summary["cells"]}
    lines = [f"# Ageing run {run}", "",
             f"Run {run} measured the aged samples of {cell} at {', '.join(bases)}, the same sources, roles and "
             "held-out points at each supply, with the design's reach, the model vectors and the stress card's shifts "
             "worked out again from the cards at that supply. It fitted one regression a supply against the fresh "
             "tables of that supply, held each fit to its held-out gate and to a corner measured directly on the "
             "full grid, and wrote one ageing model a supply. Every figure below comes from run "
             f"{run}.", ""]

    # what was run
    lines += ["## What was run", "",
              "| Supply | Fresh tables | Aged samples | Direct corner | Held-out gate | Ageing model |",
              "| --- | --- | --- | --- | --- | --- |"]
    totals = [0, 0.0]
    for base in bases:
        fresh, aged = measured[base], measured[direct[base]]
        sources = entries[base]["sources"]
        counts = [sum(count["transients"] for count in fresh["kinds"].values()),
                  sum(row["transients"] for row in sources),
                  sum(count["transients"] for count in aged["kinds"].values())]
        minutes = [fresh["core_seconds"] / 60, sum(row["core_seconds"] for row in sources) / 60,
                   aged["core_seconds"] / 60]
        totals[0] += sum(counts)
        totals[1] += sum(minutes)
        verdict = read_json(build / "checks" / f"holdout_{base}.json")
        path = Path(models) / cell / f"ageing_{base}.json"
        size = f"`{shown_path(path)}`, {path.stat().st_size / 1000:.1f} kB" if path.is_file() else "not written"
        lines.append(f"| {corners.lookup(base).vdd:.2f} V ({base}) | {counts[0]} transients, {minutes[0]:.1f} "
                     f"core-minutes | {sum(row['samples'] for row in sources)} samples, {counts[1]} transients, "
                     f"{minutes[1]:.1f} core-minutes | {direct[base]}, {counts[2]} transients, {minutes[2]:.1f} "
                     f"core-minutes | {verdict['verdict']} | {size} |")
    states = [job for job in summary["jobs"].values() if job.get("step") == "states"]
    lines += ["", f"The run took {totals[0]} transients and {totals[1]:.1f} core-minutes in the tables and samples, "
              f"beside {len(states)} states jobs of {sum(job['transients'] for job in states)} transients"
              + (f", and {wall_seconds / 60:.1f} minutes of wall time from its start to this report."
                 if wall_seconds is not None else ". Its wall time was not measured."), ""]

    # each supply's samples, gate, grid and learning curve
    lines += sample_lines(flow, run, build, summary, lambda base: build / "checks" / f"holdout_{base}.json")

    # greatest shifts of each preset
    lines += ["## Shifts of the presets", ""]
    aged = [name for name in flow["corners"] if corners.is_aged(corners.lookup(name))]
    for base in bases:
        lines += base_preset_lines(cell, base, aged, run, build)

    # the models
    lines += ["## Ageing models", "",
              "Each model holds the fit, the fresh tables, the states record and the kit header of its supply, with "
              "the content digest of each file that made it, and `wearsheet predict` reads it alone.", "",
              "| Supply | Model | Training samples | Reach (mV) | Held-out worst delay, slew, setup, hold (ps) | "
              "Classes left out |", "| --- | --- | --- | --- | --- | --- |"]
    for base in bases:
        path = Path(models) / cell / f"ageing_{base}.json"
        if not path.is_file():
            lines.append(f"| {base} | not written | | | | |")
            continue
        content = read_json(path)
        worst = ", ".join(f"{content['heldout'][kind]['worst_ps']:+.3f}" for kind in KINDS)
        lines.append(f"| {base} | `{shown_path(path)}` | {content['training_samples']} | "
                     f"{1000 * content['reach']['volts']:.1f} | {worst} | {listed(sorted(content['left_out'])) or 'none'} |")
    lines += ["", "## Not run", "", "The libraries of every model, workload and lifetime at each supply are written "
              f"from these models by `make aged-libs CELL={cell}`, with no simulation, and the CI report shows them. "
              "SDF and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.", ""]
    return save_report(lines, reports, run)


# Aged libraries and degradation

def aged_summary(path, flow):
    """The summary of make aged-libs, refused when missing, garbled or of another cell"""
    found = read_json(path)
    try:
        plots.checked_summary(found)
    except plots.PlotError as error:
        raise ReportError(f"{path}: {error}") from None
    if found["cell"] not in flow["cells"]:
        raise ReportError(f"{path}: a summary of {found['cell']}, not of {listed(flow['cells'])}")
    if STATED_LIFETIME not in found["lifetimes"]:
        raise ReportError(f"{path}: no libraries at {lifetime_text(STATED_LIFETIME)} s")
    if not {"best", "worst"} <= set(found["workloads"]):
        raise ReportError(f"{path}: the workloads {', '.join(found['workloads'])} lack the best or worst preset")
    if set(found["models"]) != set(plots.MODELS) or len(found["supplies"]) < 2:
        raise ReportError(f"{path}: the trend against the paper needs both models and two supplies")
    return found


def stated_figures(summary):
    """The figures of every corner at 1e8 s by supply, model and workload"""
    return {(corner["base"], corner["model"], corner["workload"]): corner["figures"]
            for corner in summary["corners"] if corner["lifetime"] == STATED_LIFETIME}


def change_rows(summary):
    """Each figure's fresh value and its change from fresh at 1e8 s in ps for each model and preset, None where
    its class is left out, one row a supply and figure"""
    aged = stated_figures(summary)
    presets = [name for name in plots.PRESETS if name in summary["workloads"]]
    rows = []
    for supply in summary["supplies"]:
        for name, fresh in supply["fresh"].items():
            changes = {}
            for model in summary["models"]:
                for preset in presets:
                    figures = aged[(supply["base"], model, preset)]
                    changes[(model, preset)] = figures[name] - fresh if name in figures else None
            rows.append(dict(base=supply["base"], vdd=supply["vdd"], figure=name, fresh=fresh, changes=changes))
    return rows


def change_text(row, key):
    """One change of the table, in ps and for a delay in percent"""
    change = row["changes"][key]
    if change is None:
        return "left out"
    if plots.figure_class(row["figure"]) != "delay":
        return f"{change:+.2f} ps"
    return f"{change:+.2f} ps, {100 * change / row['fresh']:+.2f}%"


def lifetime_text(value):
    """A lifetime in seconds as 1e8 where it is a power of ten"""
    exponent = round(math.log10(value))
    return f"1e{exponent}" if value == 10.0 ** exponent and exponent >= 3 else f"{value:g}"


@dataclasses.dataclass(frozen=True)
class Case:
    """One case of a trend of the paper, a delay figure under one model or preset at one supply or step of supply"""
    figure: str
    model: str
    preset: str
    span: str
    holds: bool


def case_groups(cases, every):
    """The cases in words, those of a figure and preset together, with both models and every supply or step of
    supply named once where they share it"""
    groups = {}
    for case in cases:
        groups.setdefault((case.figure, case.preset), {}).setdefault(case.model, []).append(case.span)
    spans_of_all = list(dict.fromkeys(case.span for case in every))

    def spans_text(spans):
        if len(spans) == len(spans_of_all) > 1:
            return "at every supply" if spans[0].startswith("at ") else "at every step of supply"
        return listed(spans)

    texts = []
    for (figure, preset), by_model in groups.items():
        under = f" under the {preset} preset" if preset else ""
        shared = {tuple(spans) for spans in by_model.values()}
        if "" in by_model:
            texts.append(f"{figure}{under} {spans_text(by_model[''])}")
        elif len(by_model) == len(plots.MODELS) and len(shared) == 1:
            texts.append(f"{figure} with both models{under} {spans_text(by_model[next(iter(by_model))])}")
        else:
            texts.append(f"{figure} " + " and ".join(f"with {MODEL_PHRASES[model]}{under} {spans_text(spans)}"
                                                     for model, spans in by_model.items()))
    return listed(texts)


def agreement(cases):
    """Where a trend of the paper holds among the cases, in words"""
    held = [case for case in cases if case.holds]
    missed = [case for case in cases if not case.holds]
    if not missed:
        return "in every case, as in the paper"
    if not held:
        return "in no case, unlike the paper"
    if len(missed) <= len(held):
        return f"in {len(held)} of {len(cases)} cases, as in the paper, but not for {case_groups(missed, cases)}"
    return (f"in only {len(held)} of {len(cases)} cases, for {case_groups(held, cases)}, where the paper finds it "
            "throughout")


def trend_cases(summary):
    """The cases of each trend of the paper among the delay figures at 1e8 s"""
    aged = stated_figures(summary)
    supplies = sorted(summary["supplies"], key=lambda supply: supply["vdd"])
    delays = [name for name in supplies[0]["fresh"] if plots.figure_class(name) == "delay"
              and all(name in supply["fresh"] for supply in supplies)]
    presets = [name for name in plots.PRESETS if name in summary["workloads"]]
    if not delays:
        raise ReportError(f"the summary of {summary['cell']} has no delay figure at every supply")

    def change(supply, model, preset, name):
        return aged[(supply["base"], model, preset)][name] - supply["fresh"][name]

    # worst degrades most and best least at each supply
    ordering = []
    for supply in supplies:
        for model in plots.MODELS:
            for name in delays:
                moved = {preset: change(supply, model, preset, name) for preset in presets}
                holds = moved["worst"] > max(moved[preset] for preset in presets if preset != "worst") \
                    and moved["best"] < min(moved[preset] for preset in presets if preset != "best")
                ordering.append(Case(name, model, "", f"at {supply['vdd']:.2f} V", holds))

    # absolute and relative delay from each supply to the next higher one
    absolute, relative = [], {model: [] for model in plots.MODELS}
    for low, high in zip(supplies, supplies[1:]):
        span = f"from {low['vdd']:.2f} to {high['vdd']:.2f} V"
        for model in plots.MODELS:
            for preset in ("worst", "best"):
                for name in delays:
                    aged_low = low["fresh"][name] + change(low, model, preset, name)
                    aged_high = high["fresh"][name] + change(high, model, preset, name)
                    absolute.append(Case(name, model, preset, span, aged_high < aged_low))
                    ratio_low = change(low, model, preset, name) / low["fresh"][name]
                    ratio_high = change(high, model, preset, name) / high["fresh"][name]
                    grows = ratio_high > ratio_low if model == "traps" else ratio_high < ratio_low
                    relative[model].append(Case(name, "", preset, span, grows))
    return delays, ordering, absolute, relative


def trend_lines(summary):
    """The sentence that compares the trend of the delays with the reference paper, worked out from the run"""
    delays, ordering, absolute, relative = trend_cases(summary)
    lead = (f"The reference paper, {PAPER}, finds that the sensing delay of its sense amplifier degrades most under "
            "the worst workload and least under the best with both models (Section IV.B), and that the higher supply "
            "gives the smaller delay while the relative increase grows with the supply with the trap-based model and "
            "shrinks with reaction-diffusion, from 10% below the nominal supply to 10% above it (Section IV.C). Below, "
            "a case of the workload trend is one delay figure, model and supply, and a case of a supply trend is one "
            "delay figure, model and preset, worst or best, between neighbouring supplies.")
    sentence = (f"At {lifetime_text(STATED_LIFETIME)} s the {listed(delays)} of {summary['cell']} degrade most under "
                f"the worst preset and least under the best {agreement(ordering)} (Section IV.B), are shorter at the "
                f"higher supply {agreement(absolute)}, and increase relatively more at the higher supply with the "
                f"trap-based model {agreement(relative['traps'])}, and less with reaction-diffusion "
                f"{agreement(relative['reaction_diffusion'])} (Section IV.C).")
    return [lead, "", sentence, ""]


def direct_rows(flow, summary, cell, path):
    """The run summary's entries of the corners that the flow measures directly"""
    rows = [entry for entry in summary["cells"]
            if entry["cell"] == cell and entry["corner"] in flow.get("direct", [])]
    if not rows:
        raise ReportError(f"{path}: the run measured no aged corner of {cell} directly to set beside it")
    return rows


def left_out_lines(summary):
    """A sentence for each supply whose libraries leave classes out"""
    lines = []
    for supply in summary["supplies"]:
        if supply["left_out"]:
            classes = listed(sorted(supply["left_out"], key=("setup", "hold").index))
            lines.append(f"{classes.capitalize()} {'is' if len(supply['left_out']) == 1 else 'are'} left out of every "
                         f"library of {supply['vdd']:.2f} V ({supply['base']}), as its ageing model leaves "
                         f"{'it' if len(supply['left_out']) == 1 else 'them'} out, so the plot and the table give "
                         f"{'it' if len(supply['left_out']) == 1 else 'them'} no aged value.")
    return [" ".join(lines), ""] if lines else []


def aged_lines(flow, run, build, reports, run_summary):
    """The aged libraries of make aged-libs, their time beside a direct corner, plots, changes at 1e8 s and the
    trend against the reference paper"""
    path = build / AGED_SUMMARY
    summary = aged_summary(path, flow)
    cell = summary["cell"]
    direct = direct_rows(flow, run_summary, cell, build / "runs" / run / "summary.json")

    # libraries and time
    lines = ["## Aged libraries and degradation", "",
             f"`make aged-libs` wrote {summary['count']} aged libraries of {cell} under `{shown_path(path.parent)}/` "
             "from its committed ageing models, one for each model, workload and lifetime at each supply, with no "
             "ngspice run. "
             f"The workloads are {listed(summary['workloads'])} and the lifetimes "
             f"{listed(lifetime_text(lifetime) for lifetime in sorted(summary['lifetimes']))} s.", "",
             "| Work | Libraries | Time |", "| --- | --- | --- |"]
    for supply in summary["supplies"]:
        lines.append(f"| `make aged-libs` at {supply['vdd']:.2f} V ({supply['base']}), from "
                     f"`{shown_path(supply['model'])}` of run {supply['run']} | {supply['count']} | "
                     f"{supply['seconds']:.2f} s |")
    timed = summary.get("timed", "over the whole command")
    lines.append(f"| `make aged-libs`, the whole set | {summary['count']} | {summary['seconds']:.2f} s of wall time "
                 f"{timed} |")
    for entry in direct:
        lines.append(f"| {entry['corner']} characterised directly in run {run} | one corner | "
                     f"{entry['core_seconds'] / 60:.1f} core-minutes of ngspice jobs |")
    lines += ["", f"The whole set took {summary['seconds']:.1f} s, where one aged corner measured directly took "
              f"{direct[0]['core_seconds'] / 60:.1f} core-minutes of ngspice jobs in the same run.", ""]
    lines += left_out_lines(summary)

    # plots of make aged-libs, copied beside the report
    drawn = [plots.degradation_path(summary, supply["base"], build / "plots") for supply in summary["supplies"]]
    for drawn_path in drawn:
        if not drawn_path.is_file():
            raise ReportError(f"{drawn_path}: missing, the degradation plot that make aged-libs draws")
    delay, constraint = summary["points"]["delay"], summary["points"]["constraint"]
    lines += [f"Each plot gives one supply's delays at input slew {delay[0]:g} ps and load {delay[1]:g} fF and its "
              f"setup and hold at data slew {constraint[0]:g} ps and clock slew {constraint[1]:g} ps against "
              "lifetime, one line a model and workload, with the fresh value in grey.", ""]
    folder = Path(reports) / run
    folder.mkdir(parents=True, exist_ok=True)
    for supply, drawn_path in zip(summary["supplies"], drawn):
        shutil.copyfile(drawn_path, folder / drawn_path.name)
        lines += [f"![Degradation of {cell} at {supply['base']}]({run}/{drawn_path.name})", ""]

    # changes at 1e8 s
    presets = [name for name in plots.PRESETS if name in summary["workloads"]]
    keys = [(model, preset) for model in summary["models"] for preset in presets]
    lines += [f"The change of each figure from fresh at {lifetime_text(STATED_LIFETIME)} s under each preset, in ps "
              "and for a delay in percent of the fresh value:", "",
              "| Supply | Figure | Fresh (ps) | " + " | ".join(
                  f"{ageing.MODEL_NAMES[model].capitalize()}, {preset}" for model, preset in keys) + " |",
              "| --- | --- | --- | " + " | ".join("---" for _ in keys) + " |"]
    for row in change_rows(summary):
        lines.append(f"| {row['vdd']:.2f} V ({row['base']}) | {row['figure']} | {row['fresh']:.2f} | "
                     + " | ".join(change_text(row, key) for key in keys) + " |")
    lines.append("")

    # trend against the paper
    lines += trend_lines(summary)
    return lines
