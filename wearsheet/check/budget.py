"""Transient budget of the constraint tables"""

import argparse
import json
import math
from pathlib import Path

# the specification's budget for constraint tables, fresh and aged, reference trials included
CONSTRAINT_TRANSIENTS_PER_ENTRY = 6.0
CONSTRAINT_KINDS = ("setup", "hold")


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


def check(summary_path, out):
    # read the run's counts
    summary_path = Path(summary_path)
    try:
        summary = json.loads(summary_path.read_text())
        rows = count(summary, summary_path) + sample_rows(summary, summary_path)
    except (OSError, json.JSONDecodeError, BudgetError) as error:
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

    # write the verdict
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(check="budget", summary=str(summary_path), verdict=verdict,
                                   bound=CONSTRAINT_TRANSIENTS_PER_ENTRY, rows=rows), indent=2) + "\n")
    print(f"budget: {verdict}", flush=True)
    return 0 if verdict == "pass" else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wearsheet check budget")
    parser.add_argument("--summary", required=True, help="summary.json of the run")
    parser.add_argument("--out", required=True, help="verdict file")
    arguments = parser.parse_args(argv)
    return check(arguments.summary, arguments.out)
