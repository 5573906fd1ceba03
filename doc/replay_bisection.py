"""Replay of the constraint search on committed tables"""

import sys

from wearsheet import plan
from wearsheet.check.sample import read_tables

# Each entry of a committed setup or hold table stands for a boundary 0.25 ps below it, the middle of
# its last bracket. The replay follows the rules of decks/bisection.sp.j2 with three ways of starting a
# bracket and counts one reference trial a clock slew. It runs no ngspice, so it counts the trials of a
# sharp boundary and not a deck's own. Run it from the project's root as
#     python doc/replay_bisection.py models/asap7_seq_R_tt.lib

PICO = 1e-12
FIRST = tuple(value / PICO for value in plan.FIRST_BRACKET)
NEIGHBOUR = plan.NEIGHBOUR / PICO
SEEDED = plan.SEEDED / PICO
WIDEST = plan.WIDEST / PICO


def bisect(boundary, passing, failing):
    """Trials of one entry and its passing end, or None where the bracket fails"""
    span, phase, failing_known, widenings, halvings, trials = passing - failing, 1, False, 0, 0, 0
    while True:
        time = passing if phase == 1 else failing if phase == 2 else (passing + failing) / 2
        ok = time >= boundary
        trials += 1

        # check the ends, widening where they miss
        if phase == 1:
            if ok:
                phase = 3 if failing_known else 2
            elif widenings == plan.MOST_WIDENINGS:
                return None, trials
            else:
                failing, passing, span, failing_known, widenings = passing, passing + span, 2 * span, True, widenings + 1
        elif phase == 2:
            if not ok:
                phase = 3
            elif widenings == plan.MOST_WIDENINGS:
                return None, trials
            else:
                passing, failing, span, widenings = failing, failing - span, 2 * span, widenings + 1
        else:
            passing, failing = (time, failing) if ok else (passing, time)
            halvings += 1

        # stop when narrow
        if phase == 3:
            if passing - failing <= WIDEST:
                return passing, trials
            if halvings == plan.MOST_HALVINGS:
                return None, trials


def neighbour_only(entries, column, point):
    if point >= 1 and entries[column][point - 1] is not None:
        return entries[column][point - 1], NEIGHBOUR
    return None


def line_in_column(entries, column, point):
    before = entries[column]
    if point >= 2 and before[point - 1] is not None and before[point - 2] is not None:
        return 2 * before[point - 1] - before[point - 2], SEEDED
    if column >= 1 and entries[column - 1][point] is not None:
        return entries[column - 1][point], SEEDED
    return neighbour_only(entries, column, point)


def column_before(entries, column, point):
    if column == 0:
        return line_in_column(entries, column, point)
    known = [entries[column - 1][point], entries[column][point - 1] if point else None,
             entries[column - 1][point - 1] if point else None]
    if None not in known:
        return known[0] + known[1] - known[2], SEEDED
    if point == 0 and column >= 2 and None not in (entries[column - 1][0], entries[column - 2][0]):
        return 2 * entries[column - 1][0] - entries[column - 2][0], SEEDED
    if known[0] is not None:
        return known[0], SEEDED
    return None


RULES = {
    "one clock slew a job, neighbour plus and minus 16 ps": neighbour_only,
    "line through the two entries before": line_in_column,
    "the column before and the step of the entry before (built)": column_before,
}


def replay(table, rule):
    """Trials of a table searched column by column, a column being one clock slew"""
    columns = len(table[0])
    entries = [[None] * len(table) for _ in range(columns)]
    trials = columns
    for column in range(columns):
        for point in range(len(table)):
            boundary = table[point][column] - 0.25
            start = rule(entries, column, point)
            passing, failing = (start[0] + start[1], start[0] - start[1]) if start else (FIRST[1], FIRST[0])
            entries[column][point], used = bisect(boundary, passing, failing)
            trials += used
    return trials


def main(path):
    tables = [[[float(value) for value in row] for row in table.values]
              for key, table in read_tables(path).items()]
    entries = sum(len(table) * len(table[0]) for table in tables)
    print(f"replay: {len(tables)} tables, {entries} entries of {path}")
    for name, rule in RULES.items():
        trials = sum(replay(table, rule) for table in tables)
        print(f"replay: {name}: {trials} trials, {trials / entries:.2f} an entry")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "models/asap7_seq_R_tt.lib")
