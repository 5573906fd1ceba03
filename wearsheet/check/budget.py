"""Transient budget of CI and of its constraint tables"""

import argparse
import json
import math
from pathlib import Path

from wearsheet import runner

# the specification's budget for constraint tables, fresh and aged, reference trials included
CONSTRAINT_TRANSIENTS_PER_ENTRY = 6.0
CONSTRAINT_KINDS = ("setup", "hold")

# The ceiling on CI's ngspice transients keeps CI within 60 minutes on 2 cores at 0.44 s a transient, and
# the aim leaves room for later checks within 45 (wearsheet architecture, Budgets).
CI_CEILING = 12800
CI_AIM = 11000

STEPS = runner.STEPS
STEP_NAMES = {"fresh": "fresh tables", "states": "states", "direct": "direct aged corner", "samples": "aged samples",
              "committed": "held-out vectors of the committed models",
              "faults": "fault runs"}


class BudgetError(Exception):
    pass


def count(summary, where):
    """Mean transients a constraint entry of each cell and corner, over setup and hold together"""
    cells = summary.get("cells") if isinstance(summary, dict) else None
    if not cells:
        raise BudgetError(f"{where}: no cells")
    rows = []
    for cell in cells:
        try:
            name, corner, kinds = cell["cell"], cell["corner"], cell["kinds"]
            transients = sum(kinds[kind]["transients"] for kind in CONSTRAINT_KINDS)
            entries = sum(kinds[kind]["entries"] for kind in CONSTRAINT_KINDS)
            greatest = max(kinds[kind]["greatest"] for kind in CONSTRAINT_KINDS)
        except (KeyError, TypeError) as error:
            raise BudgetError(f"{where}: no setup and hold counts in {cell!r} ({error})") from None
        numbers = (transients, entries, greatest)
        if not all(isinstance(number, int) and not isinstance(number, bool) for number in numbers) or entries <= 0:
            raise BudgetError(f"{where}: counts of {name} at {corner} are not whole numbers: {numbers}")
        rows.append(dict(cell=name, corner=corner, transients=transients, entries=entries, greatest=greatest,
                         mean=transients / entries))
    return rows


def sample_rows(summary, where):
    """Trials an aged setup or hold entry of each cell's samples, over every source

    A sample's reference runs are counted apart, as the specification's budget of an aged entry counts them."""
    rows = []
    for entry in summary.get("samples", []):
        try:
            name, corner, sources = entry["cell"], entry["corner"], entry["sources"]
            trials = sum(source["constraint_trials"] for source in sources)
            entries = sum(source["constraint_entries"] for source in sources)
            found = [source["greatest_trials"] for source in sources if source["greatest_trials"] is not None]
        except (KeyError, TypeError) as error:
            raise BudgetError(f"{where}: no trial counts in the samples entry {entry!r} ({error})") from None
        numbers = (trials, entries, *found)
        if not all(isinstance(number, int) and not isinstance(number, bool) for number in numbers) or entries <= 0:
            raise BudgetError(f"{where}: trial counts of the samples of {name} are not whole numbers: {numbers}")
        rows.append(dict(cell=name, corner=f"{corner} samples", transients=trials, entries=entries,
                         greatest=max(found), mean=trials / entries))
    return rows


def whole(number):
    return isinstance(number, int) and not isinstance(number, bool) and number >= 0


def step_counts(summaries):
    """Transients of every job of CI's runs by step, as the runner counted them"""
    steps = {step: 0 for step in STEPS}
    jobs = {step: 0 for step in STEPS}
    for path, summary in summaries:
        found = summary.get("jobs") if isinstance(summary, dict) else None
        if not isinstance(found, dict) or not found:
            raise BudgetError(f"{path}: no jobs")
        for name, job in found.items():
            step = job.get("step") if isinstance(job, dict) else None
            transients = job.get("transients") if isinstance(job, dict) else None
            if step not in STEPS:
                raise BudgetError(f"{path}: job {name} has step {step!r}, not one of {', '.join(STEPS)}")
            if not whole(transients):
                raise BudgetError(f"{path}: job {name} counted {transients!r} transients, not a whole number")
            steps[step] += transients
            jobs[step] += 1
    missing = [STEP_NAMES[step] for step in STEPS if not jobs[step]]
    if missing:
        raise BudgetError(f"no jobs of {', '.join(missing)} in {', '.join(str(path) for path, _ in summaries)}")
    return [dict(step=step, name=STEP_NAMES[step], jobs=jobs[step], transients=steps[step]) for step in STEPS]


def source_counts(summary, where):
    """Transients of the aged samples by source, for the report"""
    rows = []
    for entry in summary.get("samples", []):
        for source in entry.get("sources", []):
            if not whole(source.get("transients")):
                raise BudgetError(f"{where}: samples of {source.get('source')} counted {source.get('transients')!r} "
                                  "transients, not a whole number")
            rows.append(dict(cell=entry.get("cell"), source=source.get("source"), samples=source.get("samples"),
                             transients=source["transients"]))
    return rows


def read_summary(path):
    path = Path(path)
    try:
        return path, json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path}: {error}") from None


def check(summary_paths, out, outside_ci=False):
    """Judge the constraint tables of the first summary and the transients of every summary against CI's ceiling.
    The first summary is the flow's, the others those of CI's other ngspice runs. Outside CI the total is
    reported against the ceiling and not judged, since the ceiling holds CI's run alone."""
    if isinstance(summary_paths, (str, Path)):
        summary_paths = [summary_paths]
    steps, sources, total = [], [], None

    # read the runs' counts
    try:
        summaries = [read_summary(path) for path in summary_paths]
        summary_path, summary = summaries[0]
        rows = count(summary, summary_path) + sample_rows(summary, summary_path)
        steps = step_counts(summaries)
        sources = source_counts(summary, summary_path)
    except BudgetError as error:
        print(f"budget: fail, {error}", flush=True)
        rows, verdict = [], "fail"
    else:
        verdict = "pass"

    # judge each cell and corner
    for row in rows:
        row["met"] = math.isfinite(row["mean"]) and row["mean"] <= CONSTRAINT_TRANSIENTS_PER_ENTRY
        if not row["met"]:
            verdict = "fail"
        print(f"budget: {row['cell']} at {row['corner']}: {row['transients']} transients for {row['entries']} "
              f"constraint entries, {row['mean']:.3f} an entry, greatest {row['greatest']}, "
              f"bound {CONSTRAINT_TRANSIENTS_PER_ENTRY:g}, {'met' if row['met'] else 'missed'}", flush=True)

    # judge CI's transients by step
    if steps:
        for row in steps:
            print(f"budget: {row['name']}: {row['transients']} transients in {row['jobs']} jobs", flush=True)
        for row in sources:
            print(f"budget:   samples of {row['source']}: {row['transients']} transients in {row['samples']} samples",
                  flush=True)
        total = sum(row["transients"] for row in steps)
        met = total <= CI_CEILING
        if not met and not outside_ci:
            verdict = "fail"
        state = ("met" if met else "missed") if not outside_ci else (
            f"{'under' if met else 'over'} it, not judged outside CI")
        print(f"budget: the run's ngspice work: {total} transients, CI's ceiling {CI_CEILING} ({state}), "
              f"aim {CI_AIM} ({total - CI_AIM:+d} against it)", flush=True)

    # write the verdict
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(check="budget", summaries=[str(path) for path in summary_paths], verdict=verdict,
                                   bound=CONSTRAINT_TRANSIENTS_PER_ENTRY, rows=rows, ceiling=CI_CEILING, aim=CI_AIM,
                                   steps=steps, sources=sources, transients=total, judged=not outside_ci),
                              indent=2) + "\n")
    print(f"budget: {verdict}", flush=True)
    return 0 if verdict == "pass" else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wearsheet check budget")
    parser.add_argument("--summary", required=True, action="append",
                        help="summary.json of the flow's run, then of each other ngspice run of CI")
    parser.add_argument("--out", required=True, help="verdict file")
    parser.add_argument("--outside-ci", action="store_true",
                        help="report the total against CI's ceiling without judging it, for a run that is not CI's")
    arguments = parser.parse_args(argv)
    return check(arguments.summary, arguments.out, arguments.outside_ci)
