"""Fresh tables from measured values"""

import json
import os
from pathlib import Path

import numpy

from wearsheet.cells import condition_words

PICO = 1e-12
FEMTO = 1e-15

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Half of signoff's bound between grid points, so the table's own error leaves room for the simulator's.
INTERPOLATION_PERCENT = 2.5
INTERPOLATION_PS = 1.0


class TableError(Exception):
    pass


def value(values, name, job):
    if name not in values:
        raise TableError(f"job {job} has no value {name}")
    return values[name]


def interpolation_misses(fine, axis):
    """Intervals of the base grid on one axis where the midpoint misses linear interpolation"""
    table = numpy.moveaxis(numpy.asarray(fine, dtype=float), axis, 0)
    misses = []
    for interval in range((table.shape[0] - 1) // 2):
        low, middle, high = table[2 * interval], table[2 * interval + 1], table[2 * interval + 2]
        error = numpy.abs(middle - (low + high) / 2)
        bound = numpy.maximum(INTERPOLATION_PERCENT / 100 * numpy.abs(middle), INTERPOLATION_PS)
        misses.append(bool(numpy.any(error > bound)))
    return misses


def refine(fine_tables):
    """Fine-grid indices to keep: every base point, and the midpoint of each interval that needs it"""
    kept = []
    for axis in (0, 1):
        size = numpy.asarray(fine_tables[0]).shape[axis]
        needed = [False] * ((size - 1) // 2)
        for table in fine_tables:
            needed = [a or b for a, b in zip(needed, interpolation_misses(table, axis))]
        indices = [2 * interval for interval in range(len(needed) + 1)]
        indices += [2 * interval + 1 for interval, need in enumerate(needed) if need]
        kept.append(sorted(indices))
    return kept


def delay_arc(arc, states, fine_slews, fine_loads, results, job_of):
    """Delay and slew tables of one arc on the refined grid, one set a side state, in ps"""
    fine = {}
    for state in states:
        for table in DELAY_TABLES:
            rows = []
            for index in range(len(fine_slews)):
                job = job_of(index)
                values = results[job].values
                rows.append([value(values, f"{table}_{state}_{point}", job) / PICO for point in range(len(fine_loads))])
            fine[(state, table)] = rows

    # keep the midpoints that interpolation needs
    kept_slews, kept_loads = refine(list(fine.values()))
    entry = dict(related=arc["related"], output=arc["output"], timing_type=arc["timing_type"],
                 timing_sense=arc["timing_sense"], when=arc.get("when", ""),
                 index_1=[fine_slews[index] for index in kept_slews],
                 index_2=[fine_loads[index] for index in kept_loads], states=[])
    for state in states:
        tables = {table: [[fine[(state, table)][row][column] for column in kept_loads] for row in kept_slews]
                  for table in DELAY_TABLES}
        entry["states"].append(dict(name=state, **tables))
    return entry


STATUS_REASONS = {
    1: "the bracket did not straddle after four widenings",
    2: "the bracket was wider than 0.5 ps after twelve halvings",
    3: "the reference trial did not store the value",
}


def constraint_arc(pin, related, timing_type, data_slews, clock_slews, results, job_of, each_point=False,
                   condition="data", when=""):
    """Constraint tables of one pin under one condition, rows over the data slew and columns over the clock slew, in ps

    job_of gives the job of each data edge, which holds every clock slew. With each_point the job ran a
    reference trial for every entry, as a latch's does, and otherwise one for each clock slew."""
    kind = timing_type.split("_")[0]
    entry = dict(pin=pin, related=related, timing_type=timing_type, condition=condition, when=when,
                 index_1=list(data_slews), index_2=list(clock_slews), trials={})
    failed = []
    for edge in ("rise", "fall"):
        job = job_of(edge)
        values = results[job].values
        table = [[None] * len(clock_slews) for _ in data_slews]
        trials = [[None] * len(clock_slews) for _ in data_slews]
        for column in range(len(clock_slews)):
            if not each_point:
                reference = value(values, f"{kind}_{edge}_reference_{column}", job)
            for row in range(len(data_slews)):
                if each_point:
                    reference = value(values, f"{kind}_{edge}_reference_{row}_{column}", job)
                name = f"{kind}_{edge}_{row}_{column}"
                status = value(values, f"{name}_status", job)
                trials[row][column] = round(value(values, f"{name}_trials", job))
                where = (f"{timing_type} {pin}{condition_words(when)} {edge} at data slew {data_slews[row]:g} ps, "
                         f"clock slew {clock_slews[column]:g} ps")
                if status == 0 and reference <= 0:
                    raise TableError(f"job {job} gives {name} although its reference stored nothing")
                if status != 0:
                    reason = STATUS_REASONS.get(status, f"unknown status {status:g}")
                    failed.append(dict(entry=where, reason=reason))
                else:
                    table[row][column] = value(values, name, job) / PICO
        entry[f"{edge}_constraint"] = table
        entry["trials"][edge] = trials

        # The deck's counter holds the yardstick, the reference trials and every trial.
        references = len(clock_slews) * (len(data_slews) if each_point else 1)
        counted = 1 + references + sum(sum(row) for row in trials)
        if results[job].transients != counted:
            raise TableError(f"job {job} counted {results[job].transients} transients, but its yardstick, "
                             f"references and trials make {counted}")
    return entry, failed


def capacitance(entries, values):
    """Rise and fall capacitance of each pin in fF, the worst of the states tried"""
    pins = {}
    for index, entry in enumerate(entries):
        for edge in ("rise", "fall"):
            name = f"capacitance_{entry['pin']}_{edge}_{index}".lower()
            measured = value(values, name, "capacitance") / FEMTO
            if measured <= 0:
                raise TableError(f"capacitance {name} is not positive: {measured:g} fF")
            pin = pins.setdefault(entry["pin"], {})
            pin[edge] = max(pin.get(edge, 0.0), measured)
    return pins


def write_tables(tables, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(json.dumps(tables, indent=1) + "\n")
    os.replace(temporary, path)


def transient_counts(jobs, results, tables):
    """Transients of each table kind from the decks' own counters

    The mean counts every transient of the kind's jobs, the yardstick and the reference trials among them.
    The greatest is the most trials that one setup or hold entry took, or the most transients of one delay
    point, whose settle time may double. A capacitance state is one transient by the deck's construction."""
    kinds = {}
    for job in jobs:
        result = results[job.name]
        count = kinds.setdefault(job.kind, dict(jobs=0, entries=0, transients=0, core_seconds=0.0,
                                                 yardstick_seconds=[], greatest=None))
        count["jobs"] += 1
        count["entries"] += job.entries
        count["transients"] += result.transients
        count["core_seconds"] += result.seconds
        count["yardstick_seconds"].append(result.yardstick_seconds)

    # A delay point takes one transient and one more for each doubling of its settle time.
    for job in jobs:
        if job.kind != "delay":
            continue
        values = results[job.name].values
        doublings = [round(value) for name, value in values.items() if name.startswith("doublings_")]
        if len(doublings) != job.entries:
            raise TableError(f"job {job.name} gives {len(doublings)} doubling counts for {job.entries} points")
        if results[job.name].transients != 1 + job.entries + sum(doublings):
            raise TableError(f"job {job.name} counted {results[job.name].transients} transients, but its yardstick, "
                             f"points and doublings make {1 + job.entries + sum(doublings)}")
        most = 1 + max(doublings)
        kinds["delay"]["greatest"] = max(kinds["delay"]["greatest"] or 1, most)

    # greatest trials of one entry
    for entry in tables["constraints"]:
        kind = entry["timing_type"].split("_")[0]
        for edge_trials in entry["trials"].values():
            most = max(trial for row in edge_trials for trial in row)
            kinds[kind]["greatest"] = most if kinds[kind]["greatest"] is None else max(kinds[kind]["greatest"], most)
    for kind, count in kinds.items():
        if count["greatest"] is None:
            if kind in ("setup", "hold"):
                raise TableError(f"no trial counts of {kind}")
            count["greatest"] = 1

    # median yardstick
    for count in kinds.values():
        count["yardstick_seconds"] = float(numpy.median(count["yardstick_seconds"]))
    return kinds
