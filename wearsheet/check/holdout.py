"""Held-out gate of the predicted aged tables"""

import json
import statistics
from decimal import Decimal
from pathlib import Path

from wearsheet.check.arguments import CheckArguments, write_verdict

# the specification's held-out bounds (wearsheet architecture, Aged samples and the regression)
ARC_PERCENT = Decimal(5)
ARC_PS = Decimal(2)
PESSIMISTIC_PS = Decimal(3)

# signoff holds a written setup or hold to a run at the value plus 2 ps, and a direct entry sits up to 0.5 ps
# above its boundary, so a predicted setup or hold below the direct one has the smaller bound.
OPTIMISTIC_PS = Decimal("1.5")

ARC_KINDS = ("delay", "slew")
CONSTRAINT_KINDS = ("setup", "hold")
KINDS = ARC_KINDS + CONSTRAINT_KINDS
NAME_FIELDS = ("sample", "source", "kind", "table")
VALUE_FIELDS = ("direct_ps", "predicted_ps")
ROW_FIELDS = NAME_FIELDS + ("index", "at") + VALUE_FIELDS

# The sources of the held-out samples are fixed here, not read from the comparisons, so that a source the
# producer drops or renames fails the gate. The uniform design vectors lie outside the product's validated
# domain: their rows outside it give a figure and never gate.
MODEL_SOURCES = ("reaction_diffusion", "traps", "random_workload", "stress")
UNIFORM_SOURCE = "design_uniform"
SOURCES = MODEL_SOURCES + (UNIFORM_SOURCE,)

# A flow may leave the held-out uniform vectors unmeasured, as they never gate outside the validated domain.
# Every model source is measured in every flow.
UNMEASURED_SOURCES = (UNIFORM_SOURCE,)


class HoldoutError(Exception):
    pass


# Reading

def refuse_constant(text):
    raise ValueError(f"'{text}' is not a number")


def read_comparisons(path):
    path = Path(path)
    if not path.is_file():
        raise HoldoutError(f"comparisons {path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HoldoutError(f"comparisons {path}: {error}") from None
    if not text.strip():
        raise HoldoutError(f"comparisons {path}: empty file")

    # Decimals keep an error of exactly its bound from being lost to binary rounding.
    try:
        comparisons = json.loads(text, parse_float=Decimal, parse_constant=refuse_constant)
    except ValueError as error:
        raise HoldoutError(f"comparisons {path}: does not parse: {error}") from None
    if not isinstance(comparisons, dict):
        raise HoldoutError(f"comparisons {path}: {type(comparisons).__name__}, not an object")
    return comparisons


def decimal_of(value):
    """A finite number as a decimal, or None"""
    if isinstance(value, bool) or not isinstance(value, (int, float, Decimal)):
        return None

    # A float is taken at its shortest printed form, the one JSON would have written.
    number = Decimal(repr(value)) if isinstance(value, float) else Decimal(value)
    return number if number.is_finite() else None


def is_position(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def name_of(holder, key, where):
    value = holder.get(key)
    if not isinstance(value, str) or not value:
        raise HoldoutError(f"{where} has no '{key}'" if value is None else f"{where} '{key}' is {value!r}, not a name")
    return value


def read_row(entry, where):
    """One comparison row with its values as decimals"""
    if not isinstance(entry, dict):
        raise HoldoutError(f"{where} is {entry!r}, not an object")
    for key in ROW_FIELDS:
        if key not in entry:
            raise HoldoutError(f"{where} has no '{key}'")
    row = {key: name_of(entry, key, where) for key in NAME_FIELDS}
    if row["kind"] not in KINDS:
        raise HoldoutError(f"{where} kind '{row['kind']}' is not one of {', '.join(KINDS)}")

    # read the grid position
    index = entry["index"]
    if not isinstance(index, list) or len(index) != 2 or not all(is_position(place) for place in index):
        raise HoldoutError(f"{where} index is {index!r}, not two grid positions")
    at = entry["at"]
    values = [decimal_of(value) for value in at] if isinstance(at, list) else []
    if len(values) != 2 or None in values:
        raise HoldoutError(f"{where} at is {at!r}, not two numbers")
    row.update(index=list(index), at=values)

    # read the values
    for key in VALUE_FIELDS:
        value = decimal_of(entry[key])
        if value is None:
            raise HoldoutError(f"{where} '{key}' is {entry[key]!r}, not a finite number")
        row[key] = value
    return row


def read_rows(entries, where):
    if not isinstance(entries, list):
        raise HoldoutError(f"{where} is {entries!r}, not a list of rows")
    rows = [read_row(entry, f"{where} row {number}") for number, entry in enumerate(entries, 1)]

    # check each point and table once
    seen, kinds = set(), {}
    for number, row in enumerate(rows, 1):
        key = (row["sample"], row["table"], tuple(row["index"]))
        if key in seen:
            raise HoldoutError(f"{where} row {number} repeats {row['sample']} {row['table']} "
                               f"({row['index'][0]}, {row['index'][1]})")
        seen.add(key)
        kind = kinds.setdefault(row["table"], row["kind"])
        if kind != row["kind"]:
            raise HoldoutError(f"{where} row {number} gives {row['table']} the kind {row['kind']}, "
                               f"where an earlier row gives {kind}")
    return rows


def names_of(holder, key, where):
    names = holder.get(key)
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        raise HoldoutError(f"{where} '{key}' is {names!r}, not a list of sample names")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise HoldoutError(f"{where} '{key}' names {', '.join(repeated)} more than once")
    return names


def read_heldout(comparisons, path):
    """The held-out samples, those that failed, the sample names of each measured source, those outside the
    validated domain and the reason of each source that the flow did not measure"""
    heldout = comparisons.get("heldout")
    if not isinstance(heldout, dict):
        raise HoldoutError(f"comparisons {path}: 'heldout' is {heldout!r}, not an object")
    where = f"comparisons {path}: heldout"
    samples, failed = (names_of(heldout, key, where) for key in ("samples", "failed"))
    if not samples:
        raise HoldoutError(f"comparisons {path}: heldout lists no samples")
    not_measured = read_not_measured(heldout, where)
    sources = read_sources(heldout, samples, not_measured, where)

    # read the samples outside the validated domain
    outside = names_of(heldout, "outside", where)
    strangers = [name for name in outside if name not in samples]
    if strangers:
        raise HoldoutError(f"{where} 'outside' names {', '.join(strangers)}, which are not held-out samples")
    return samples, failed, sources, outside, not_measured


def read_not_measured(heldout, where):
    """The reason of each source that the flow did not measure, in the check's order"""
    if "not_measured" not in heldout:
        raise HoldoutError(f"{where} has no 'not_measured'")
    not_measured = heldout["not_measured"]
    if not isinstance(not_measured, dict):
        raise HoldoutError(f"{where} 'not_measured' is {not_measured!r}, not an object of source name to reason")

    # check the source names
    model = [source for source in not_measured if source in MODEL_SOURCES]
    if model:
        raise HoldoutError(f"{where} 'not_measured' lists the model sources {', '.join(model)}, and the gate "
                           f"judges each of {', '.join(MODEL_SOURCES)} in every run")
    unknown = [source for source in not_measured if source not in SOURCES]
    if unknown:
        raise HoldoutError(f"{where} 'not_measured' lists {', '.join(repr(source) for source in unknown)}, which "
                           f"are not sources the check knows ({', '.join(SOURCES)})")

    # check each reason
    for source, reason in not_measured.items():
        if not isinstance(reason, str) or not reason.strip():
            raise HoldoutError(f"{where} 'not_measured' gives {source} the reason {reason!r}, not a sentence")
    return {source: not_measured[source].strip() for source in UNMEASURED_SOURCES if source in not_measured}


def read_sources(heldout, samples, not_measured, where):
    """The sample names of each measured source, in the check's order"""
    sources = heldout.get("sources")
    if not isinstance(sources, dict) or not sources:
        raise HoldoutError(f"{where} 'sources' is {sources!r}, not an object of source name to sample names")
    for source, names in sources.items():
        if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
            raise HoldoutError(f"{where} source '{source}' is {names!r}, not a list of sample names")

    # check the source names
    parts = []
    unknown = [source for source in sources if source not in SOURCES]
    if unknown:
        parts.append(f"sources {', '.join(repr(source) for source in unknown)} are not sources the check knows "
                     f"({', '.join(SOURCES)})")
    both = [source for source in sources if source in not_measured]
    if both:
        parts.append(f"sources list {', '.join(both)}, which 'not_measured' says the flow did not measure")
    missing = [source for source in SOURCES if source not in sources and source not in not_measured]
    if missing:
        parts.append(f"sources have no {', '.join(missing)}, and 'not_measured' does not list "
                     f"{'it' if len(missing) == 1 else 'them'}")
    if parts:
        raise HoldoutError(f"{where} {'; '.join(parts)}")

    # place each sample under one source
    owner = {}
    for source, names in sources.items():
        for name in names:
            if name in owner:
                twice = "twice" if owner[name] == source else f"and under {owner[name]}"
                raise HoldoutError(f"{where} sample {name} is under {source} {twice}, not under one source")
            owner[name] = source
    strangers = [name for name in owner if name not in samples]
    if strangers:
        raise HoldoutError(f"{where} sources list {', '.join(strangers)}, which are not held-out samples")
    unplaced = [name for name in samples if name not in owner]
    if unplaced:
        raise HoldoutError(f"{where} samples {', '.join(unplaced)} are under no source")
    return {source: list(sources[source]) for source in SOURCES if source in sources}


def read_grid(comparisons, path):
    grid = comparisons.get("grid")
    if grid is None:
        raise HoldoutError(f"comparisons {path}: no 'grid' of the direct corner")
    if not isinstance(grid, dict):
        raise HoldoutError(f"comparisons {path}: 'grid' is {grid!r}, not an object")
    corner = name_of(grid, "corner", f"comparisons {path} grid")
    points = grid.get("points")
    if not isinstance(points, list) or not points:
        raise HoldoutError(f"comparisons {path}: the grid of {corner} has no points")
    return corner, points


def read_left_out(comparisons, path):
    """The setup and hold classes that the predicted libraries leave out"""
    left_out = comparisons.get("left_out")
    if not isinstance(left_out, list) or not all(isinstance(kind, str) for kind in left_out):
        raise HoldoutError(f"comparisons {path}: 'left_out' is {left_out!r}, not a list of classes")
    strangers = [kind for kind in left_out if kind not in CONSTRAINT_KINDS]
    if strangers or len(set(left_out)) != len(left_out):
        raise HoldoutError(f"comparisons {path}: 'left_out' is {left_out!r}; only setup and hold may be left out, "
                           "each once, and a delay or slew class that misses fails the gate")
    return set(left_out)


# Judging

def judge_row(row):
    """A row with its signed error, the bound that applies to it and their ratio"""
    error = row["predicted_ps"] - row["direct_ps"]
    if row["kind"] in ARC_KINDS:
        side = None
        bound = max(ARC_PERCENT * abs(row["direct_ps"]) / 100, ARC_PS)
    elif error < 0:
        side, bound = "optimistic", OPTIMISTIC_PS
    else:
        side, bound = "pessimistic", PESSIMISTIC_PS
    return dict(row, error_ps=error, bound_ps=bound, side=side, ratio=abs(error) / bound, met=abs(error) <= bound)


def worst_of(rows):
    # The first of equal ratios is kept, so the pick does not depend on a sort.
    worst = rows[0]
    for row in rows[1:]:
        if row["ratio"] > worst["ratio"]:
            worst = row
    return worst


def summaries(judged):
    """Count, worst row, median of |error| and misses of each kind present among judged rows"""
    kinds = {}
    for kind in KINDS:
        found = [row for row in judged if row["kind"] == kind]
        if not found:
            continue
        missed = sum(not row["met"] for row in found)
        kinds[kind] = dict(count=len(found), worst=worst_of(found),
                           median_ps=statistics.median(abs(row["error_ps"]) for row in found),
                           missed=missed, met=missed == 0)
    return kinds


def judge(rows, where="points"):
    """Count, worst row and median of |error| of each kind present, the rows that miss their bound, all rows judged"""
    judged = [judge_row(row) for row in read_rows(rows, where)]
    return dict(kinds=summaries(judged), missed=[row for row in judged if not row["met"]], rows=judged)


def is_gated(row, outside):
    """Whether the gate holds a row: every row of a model source, and any other inside the validated domain"""
    return row["source"] in MODEL_SOURCES or row["sample"] not in outside


def judge_sources(judged, sources, outside):
    """Each source's samples, how many lie outside the validated domain, whether the gate holds it, and the
    summaries of its gated rows"""
    found = {}
    for source, names in sources.items():
        beyond = [name for name in names if name in outside]
        held = [row for row in judged if row["source"] == source and is_gated(row, outside)]
        gated = source in MODEL_SOURCES or len(beyond) < len(names)
        kinds = summaries(held)
        found[source] = dict(samples=names, outside=len(beyond), gated=gated, kinds=kinds,
                             missed=sum(summary["missed"] for summary in kinds.values()))
    return found


def judge_outside(judged, sources, outside):
    """Figures of the rows that the gate does not hold, by source: the samples and the summaries of each kind"""
    figures = {}
    for source, names in sources.items():
        if source in MODEL_SOURCES:
            continue
        rows = [row for row in judged if row["source"] == source and not is_gated(row, outside)]
        figures[source] = dict(samples=[name for name in names if name in outside], kinds=summaries(rows))
    return dict(samples=list(outside), figures=figures)


def judge_grid(rows, where="grid"):
    """Count and worst entry of each table of the direct corner, the entries that miss their bound, all entries"""
    judged = [judge_row(row) for row in read_rows(rows, where)]
    tables = {}
    for row in judged:
        tables.setdefault(row["table"], []).append(row)
    found = []
    for table, entries in tables.items():
        missed = sum(not row["met"] for row in entries)
        found.append(dict(table=table, kind=entries[0]["kind"], count=len(entries), worst=worst_of(entries),
                          missed=missed, met=missed == 0))
    return dict(tables=found, missed=[row for row in judged if not row["met"]], rows=judged)


def covered(samples, failed, rows, gated_rows, grid_rows, corner):
    """Sentences naming what keeps the rows from covering every held-out sample, kind and grid table"""
    found = []

    # check the held-out samples
    if failed:
        found.append(f"held-out samples {', '.join(failed)} failed their direct run and cannot be judged")
    named = {row["sample"] for row in rows}
    unseen = [sample for sample in samples if sample not in named and sample not in failed]
    if unseen:
        found.append(f"held-out samples {', '.join(unseen)} have no points")
    strangers = sorted(named - set(samples))
    if strangers:
        found.append(f"points name samples {', '.join(strangers)}, which are not held out")

    # check the kinds
    absent = [kind for kind in KINDS if not any(row["kind"] == kind for row in gated_rows)]
    if absent:
        found.append(f"no gated {' or '.join(absent)} points")
    absent = [kind for kind in KINDS if not any(row["kind"] == kind for row in grid_rows)]
    if absent:
        found.append(f"the grid of {corner} has no {' or '.join(absent)} table")
    others = sorted({row["sample"] for row in grid_rows} - {corner})
    if others:
        found.append(f"the grid of {corner} has rows of {', '.join(others)}")
    return found


def covered_sources(sources, rows, not_measured):
    """Sentences naming the sources without rows, the model sources without a kind, the rows of a source that
    was not measured, and the rows whose source is not the one that lists their sample"""
    found = []
    for source, names in sources.items():
        own = [row for row in rows if row["source"] == source]
        absent = [kind for kind in KINDS if not any(row["kind"] == kind for row in own)]
        if not own:
            found.append(f"held-out source {source} has no points of its samples {', '.join(names)}")
        elif absent and source in MODEL_SOURCES:
            found.append(f"held-out source {source} has no {' or '.join(absent)} points")
    for source in not_measured:
        count = sum(row["source"] == source for row in rows)
        if count:
            found.append(f"{count} points carry the source {source}, which the flow did not measure")

    # A row carrying another source than its sample's could leave the gate, so it fails.
    owner = {name: source for source, names in sources.items() for name in names}
    misplaced = {}
    for row in rows:
        listed = owner.get(row["sample"])
        if listed is not None and row["source"] != listed:
            misplaced.setdefault((row["sample"], row["source"], listed), 0)
            misplaced[row["sample"], row["source"], listed] += 1
    for (sample, given, listed), count in misplaced.items():
        found.append(f"{count} points give {sample} the source {given}, where heldout sources list it under {listed}")
    return found


# Printing

def shown(value):
    return f"{float(value):.4g}"


def signed(value):
    return f"{float(value):+.4g}"


def position(row):
    return f"({row['index'][0]}, {row['index'][1]})"


def bound_text(kind):
    if kind in ARC_KINDS:
        return f"{shown(ARC_PERCENT)}% or {shown(ARC_PS)} ps"
    return f"{shown(PESSIMISTIC_PS)} ps pessimistic and {shown(OPTIMISTIC_PS)} ps optimistic"


def state(summary):
    return "met" if summary["met"] else f"{summary['missed']} of {summary['count']} missed"


def figure_state(summary):
    return "within the bound" if summary["met"] else f"{summary['missed']} of {summary['count']} past the bound"


def summary_text(kind, summary, stated=state, source=True):
    if summary is None:
        return f"{kind}: no points"
    worst = summary["worst"]
    named = f" ({worst['source']})" if source else ""
    count = f"{summary['count']} point{'' if summary['count'] == 1 else 's'}"
    return (f"{kind}: {count}, worst {signed(worst['error_ps'])} ps at {worst['sample']}{named} "
            f"{worst['table']} {position(worst)}, median {shown(summary['median_ps'])} ps, "
            f"bound {bound_text(kind)}, {stated(summary)}")


def kind_line(kind, summary):
    return f"holdout: {summary_text(kind, summary)}"


def source_lines(source, found, figures):
    """A line for each kind of a source's gated rows, and for each kind of its rows outside the validated domain"""
    lines = []
    if source in MODEL_SOURCES:
        note = ""
        if found["outside"]:
            note = (f"; {found['outside']} of {len(found['samples'])} samples lie outside the validated domain, "
                    "gated all the same")
        for kind in KINDS:
            lines.append(f"holdout: {source}: {summary_text(kind, found['kinds'].get(kind), source=False)}{note}")
        return lines

    # a source of vectors outside the validated domain
    if found["gated"]:
        inside = len(found["samples"]) - found["outside"]
        label = f"holdout: {source} ({inside} of {len(found['samples'])} samples inside the validated domain, gated): "
        for kind in KINDS:
            lines.append(label + summary_text(kind, found["kinds"].get(kind), source=False))
    label = f"holdout: {source} (outside the validated domain, not gated): "
    if not figures["samples"]:
        return lines + [f"{label}none of its {len(found['samples'])} samples"]
    for kind in KINDS:
        summary = figures["kinds"].get(kind)
        lines.append(label + summary_text(kind, summary, figure_state, source=False))
    return lines


def unmeasured_line(source, reason):
    return f"holdout: {source}: not measured in this run, {reason}"


def recorded_sources(by_source, not_measured):
    """The verdict's entry of each source in the check's order, measured or with the reason it was not"""
    recorded = {}
    for source in SOURCES:
        if source in not_measured:
            recorded[source] = dict(measured=False, reason=not_measured[source])
        elif source in by_source:
            recorded[source] = dict(measured=True, **by_source[source])
    return recorded


def table_line(corner, summary):
    worst = summary["worst"]
    return (f"holdout: grid {corner}: {summary['table']} ({summary['kind']}): {summary['count']} entries, "
            f"worst {signed(worst['error_ps'])} ps at {position(worst)}, bound {bound_text(summary['kind'])}, "
            f"{state(summary)}")


def missed_line(row):
    side = f" {row['side']}" if row["side"] else ""
    return (f"holdout: missed: {row['sample']} ({row['source']}) {row['table']} {position(row)} at "
            f"({shown(row['at'][0])}, {shown(row['at'][1])}): direct {shown(row['direct_ps'])} ps, "
            f"predicted {shown(row['predicted_ps'])} ps, error {signed(row['error_ps'])} ps, "
            f"bound {shown(row['bound_ps'])} ps{side}")


def plain(value):
    if isinstance(value, Decimal):
        return float(value)
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


# Command

def check(comparisons_path, out):
    """Judge the held-out points of each source and the direct corner's grid, print a line each, write the
    verdict, give the status"""
    run = cell = corner = None
    points = grid = by_source = figures = None
    left_out, not_measured = set(), {}
    failures = []
    try:
        # read the comparisons
        comparisons = read_comparisons(comparisons_path)
        run, cell, corner = (name_of(comparisons, key, f"comparisons {comparisons_path}")
                             for key in ("run", "cell", "corner"))
        samples, failed, sources, outside, not_measured = read_heldout(comparisons, comparisons_path)
        entries = comparisons.get("points")
        if entries is None or entries == []:
            raise HoldoutError(f"comparisons {comparisons_path}: no points")
        grid_corner, grid_entries = read_grid(comparisons, comparisons_path)
        left_out = read_left_out(comparisons, comparisons_path)

        # judge the points by source, the gated points together and the grid
        judged = [judge_row(row) for row in read_rows(entries, f"comparisons {comparisons_path} points")]
        beyond = set(outside)
        gated_rows = [row for row in judged if is_gated(row, beyond)]
        points = dict(kinds=summaries(gated_rows), missed=[row for row in gated_rows if not row["met"]],
                      rows=gated_rows)
        by_source = judge_sources(judged, sources, beyond)
        figures = judge_outside(judged, sources, outside)
        grid = judge_grid(grid_entries, f"comparisons {comparisons_path} grid")
    except HoldoutError as error:
        failures.append(str(error))
    else:
        # check the coverage
        rows, grid_rows = points["rows"], grid["rows"]
        failures += covered(samples, failed, judged, rows, grid_rows, grid_corner)
        failures += covered_sources(sources, judged, not_measured)

        # print each kind, source and table
        for kind in KINDS:
            print(kind_line(kind, points["kinds"].get(kind)), flush=True)
        for source in SOURCES:
            if source in not_measured:
                print(unmeasured_line(source, not_measured[source]), flush=True)
                continue
            for line in source_lines(source, by_source[source], figures["figures"].get(source)):
                print(line, flush=True)
        for summary in grid["tables"]:
            print(table_line(grid_corner, summary), flush=True)
        for row in points["missed"] + grid["missed"]:
            print(missed_line(row), flush=True)

        # A setup or hold class that misses is left out of the written libraries, and one that meets its
        # bounds is never left out.
        missed_kinds = {row["kind"] for row in points["missed"] + grid["missed"]}
        for kind in sorted(left_out):
            if kind in missed_kinds:
                print(f"holdout: {kind}: left out of every predicted library, as it misses its bounds", flush=True)
            else:
                failures.append(f"{kind} is left out of the written libraries although it meets its bounds")

        # count the misses of the written classes
        written_points = [row for row in points["missed"] if row["kind"] not in left_out]
        written_grid = [row for row in grid["missed"] if row["kind"] not in left_out]
        if written_points or written_grid:
            failures.insert(0, f"{len(written_points)} of {len(rows)} gated points and {len(written_grid)} of "
                               f"{len(grid_rows)} grid entries of {grid_corner} miss their bounds in classes "
                               "that the libraries hold")

    # decide
    verdict = "fail" if failures else "pass"
    failure = ", and ".join(failures) if failures else None
    report = {
        "check": "holdout",
        "verdict": verdict,
        "run": run,
        "cell": cell,
        "corner": corner,
        "comparisons": str(comparisons_path),
        "bounds": {"arc_percent": ARC_PERCENT, "arc_ps": ARC_PS,
                   "pessimistic_ps": PESSIMISTIC_PS, "optimistic_ps": OPTIMISTIC_PS},
        "kinds": points["kinds"] if points else {},
        "sources": recorded_sources(by_source, not_measured) if by_source else {},
        "outside": figures,
        "grid": {"corner": grid_corner, "tables": grid["tables"]} if grid else None,
        "left_out": sorted(left_out) if points else [],
        "missed": points["missed"] + grid["missed"] if points and grid else [],
        "failure": failure,
    }

    # write the verdict
    if not write_verdict(plain(report), out, "holdout"):
        return 1
    print(f"holdout: {verdict}" + (f", {failure}" if failure else ""), flush=True)
    return 0 if verdict == "pass" else 1


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check holdout", failure=HoldoutError,
                            description="check the predicted aged tables against direct runs of the held-out "
                                        "samples, source by source, and of the direct corner")
    parser.add_argument("--comparisons", required=True, help="comparisons JSON of the fit step")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "holdout", lambda arguments: check(arguments.comparisons, arguments.out))
