"""Bisection of setup and hold in the deck's control loop"""

import re
import subprocess

import pytest

from wearsheet import plan
from wearsheet.decks import render

CASES = "tests/cases/bisection"
PICO = 1e-12


def run_stub(tmp_path, columns, first=plan.FIRST_BRACKET, starts=None, reference=1, carried=None, scales=None,
             found=None):
    """Bisect a table whose boundary is known, given column by column in ps

    carried is a change in ps found by an earlier table, and scales the slews of the points and the columns.
    found, where given, receives every printed value."""
    count = len(columns[0])
    deck = render("stub.sp.j2", folders=[CASES], boundaries=[[value * PICO for value in column] for column in columns],
                  columns=len(columns), count=count, first=first, neighbour=plan.NEIGHBOUR, seeded=plan.SEEDED,
                  widest=plan.WIDEST, most_halvings=plan.MOST_HALVINGS, most_widenings=plan.MOST_WIDENINGS,
                  starts=[[value * PICO for value in column] for column in starts] if starts else None,
                  reference=reference, carried=carried is not None,
                  carried_change=(carried or 0.0) * PICO, carried_known=int(carried is not None), scales=scales)
    path = tmp_path / "stub.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    if found is not None:
        found.update(values)
    table = []
    for column in range(len(columns)):
        entries = []
        for point in range(count):
            name = f"stub_{point}_{column}"
            status = int(float(values[f"{name}_status"]))
            entry = float(values[name]) / PICO if status == 0 else None
            entries.append((status, entry, int(float(values[f"{name}_trials"]))))
        table.append(entries)
    assert int(float(values["transients"])) == sum(trials for column in table for _, _, trials in column)
    assert int(float(values["reference_trials"])) == len(columns)
    return table


def entries(column):
    return [entry for _, entry, _ in column]


def within(boundary, entry):
    return entry is not None and boundary <= entry <= boundary + 0.5


def test_entry_is_passing_end(tmp_path):
    print("bisection: the entry is the passing end, within 0.5 ps of the boundary")
    boundaries = [37.3, 45.0, 20.0, -5.0]
    (column,) = run_stub(tmp_path, [boundaries])
    for boundary, (status, entry, _) in zip(boundaries, column):
        assert status == 0
        assert within(boundary, entry)


def test_first_and_neighbour_brackets(tmp_path):
    print("bisection: the first point takes 12 trials from -200 to +300 ps, the second 8 from its neighbour")
    (column,) = run_stub(tmp_path, [[37.3, 40.0]])
    assert [trials for _, _, trials in column] == [12, 8]


def test_straight_line_needs_no_widening(tmp_path):
    print("bisection: on a straight boundary every point after the second takes 5 trials from the line")
    boundaries = [3.1 + 4.7 * index for index in range(7)]
    (column,) = run_stub(tmp_path, [boundaries])
    assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))
    assert [trials for _, _, trials in column][2:] == [5] * 5


def test_kink_widens_there(tmp_path):
    print("bisection: a kink at the fifth point widens there and at the point after, and each entry ends within 0.5 ps")
    boundaries = [10.0, 12.0, 14.0, 16.0, 30.0, 32.0, 34.0]
    (column,) = run_stub(tmp_path, [boundaries])
    trials = [trials for _, _, trials in column]
    print(f"  trials {trials}")
    assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))
    assert trials[2:4] == [5, 5] and trials[6] == 5
    assert trials[4] > 5 and trials[5] > 5


def test_later_columns_are_seeded(tmp_path):
    print("bisection: a column whose shape follows the column before takes 5 trials at every point")
    first = [9.96, 11.46, 13.46, 17.46, 22.71, 30.71, 41.71]
    columns = [[value - 1.47 * column + 0.3 * point for point, value in enumerate(first)] for column in range(4)]
    table = run_stub(tmp_path, columns)
    for boundaries, column in zip(columns, table):
        assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))
    for column in table[1:]:
        assert [trials for _, _, trials in column] == [5] * 7


def test_column_kink_widens(tmp_path):
    print("bisection: a column that jumps by 9 ps from the one before widens and still ends within 0.5 ps")
    columns = [[10.0, 11.0, 12.0], [19.0, 20.0, 21.0]]
    table = run_stub(tmp_path, columns)
    assert all(within(boundary, entry) for boundary, entry in zip(columns[1], entries(table[1])))
    assert table[1][0][2] > 5 and table[1][1][2] == 5


def test_starts_give_the_bracket(tmp_path):
    print("bisection: given starts, every point takes 5 trials when the start is within 1.9 ps")
    columns = [[5.0, -3.0, 40.0], [6.0, -2.0, 41.0]]
    starts = [[value + 1.0 for value in column] for column in columns]
    table = run_stub(tmp_path, columns, starts=starts)
    for boundaries, column in zip(columns, table):
        assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))
        assert [trials for _, _, trials in column] == [5] * 3


def test_starts_follow_the_change(tmp_path):
    print("bisection: aged entries 12 to 16 ps from their fresh starts take 5 trials each once the change is known")
    columns = [[10.0, 20.0, 30.0], [11.0, 21.0, 31.0]]
    starts = [[value - 12.0 - point - column for point, value in enumerate(values)] for column, values in enumerate(columns)]
    table = run_stub(tmp_path, columns, starts=starts)
    for boundaries, column in zip(columns, table):
        assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))
    trials = [trials for column in table for _, _, trials in column]
    print(f"  trials {trials}")
    assert trials[0] > 5 and trials[1:] == [5] * 5


def test_widened_bracket(tmp_path):
    print("bisection: a bracket that does not straddle is widened on the side that missed, in both directions")
    (column,) = run_stub(tmp_path, [[350.0, 120.0]])
    assert column[0][0] == 0 and within(350.0, column[0][1])
    assert column[1][0] == 0 and within(120.0, column[1][1])
    (column,) = run_stub(tmp_path, [[-420.0]])
    assert column[0][0] == 0 and within(-420.0, column[0][1])


def test_bracket_that_cannot_be_widened(tmp_path):
    print("bisection: a boundary beyond four widenings is a failed entry, and the next point starts afresh")
    (column,) = run_stub(tmp_path, [[8000.0, 10.0, 11.0]])
    assert column[0][:2] == (1, None)
    assert column[1][0] == 0 and within(10.0, column[1][1]) and column[1][2] == 12
    assert column[2][0] == 0 and within(11.0, column[2][1]) and column[2][2] == 8


def test_aged_start_searched_again_from_the_wide_bracket(tmp_path):
    print("bisection: an aged boundary 80 ps from its start is past four widenings (about 59 ps), so the entry is "
          "searched again from -200 to +300 ps before it can fail")
    for offset in (80.0, -80.0):
        (column,) = run_stub(tmp_path, [[30.0 + offset]], starts=[[30.0]])
        status, entry, trials = column[0]
        print(f"  boundary {30.0 + offset:g} ps from a start of 30 ps: status {status}, entry {entry} ps, {trials} trials")
        assert status == 0 and within(30.0 + offset, entry)

        # Six trials of the first search, then a full search from the wide bracket.
        assert trials > 6 + 2


def test_aged_start_that_cannot_be_found_fails(tmp_path):
    print("bisection: an aged boundary beyond the wide bracket's four widenings is a failed entry after the second search")
    (column,) = run_stub(tmp_path, [[9000.0]], starts=[[30.0]])
    status, entry, trials = column[0]
    print(f"  status {status}, {trials} trials")
    assert (status, entry) == (1, None)


def test_aged_start_within_reach_is_not_searched_again(tmp_path):
    print("bisection: an aged boundary 50 ps from its start straddles within four widenings and is not searched again")
    (column,) = run_stub(tmp_path, [[80.0]], starts=[[30.0]])
    status, entry, trials = column[0]
    print(f"  status {status}, entry {entry} ps, {trials} trials")
    assert status == 0 and within(80.0, entry) and trials <= 2 + 4 + 8


def test_carried_change_starts_the_table(tmp_path):
    print("bisection: an aged table with no change of its own starts from the change carried from an earlier table")
    found = {}
    (column,) = run_stub(tmp_path, [[40.0]], starts=[[30.0]], carried=10.2, found=found)
    status, entry, trials = column[0]
    print(f"  carried 10.2 ps, change 10 ps: {trials} trials, carried afterwards {float(found['carried_change']) / PICO:.3f} ps")
    assert status == 0 and within(40.0, entry) and trials == 5
    assert abs(float(found["carried_change"]) / PICO - (entry - 30.0)) < 1e-6 and float(found["carried_known"]) == 1
    (column,) = run_stub(tmp_path, [[40.0]], starts=[[30.0]])
    print(f"  with no carried change: {column[0][2]} trials")
    assert column[0][2] > 5


def test_scaled_lines_follow_the_slew(tmp_path):
    print("bisection: with slews, an aged change that grows in proportion to slew is met at 5 trials a point")
    slews = [5.0, 40.0, 320.0]
    change = {(point, column): 0.1 * (slews[point] + slews[column]) for point in range(3) for column in range(3)}
    starts = [[0.0] * 3 for _ in range(3)]
    columns = [[change[(point, column)] for point in range(3)] for column in range(3)]
    scales = [[value * PICO for value in slews]] * 2
    table = run_stub(tmp_path, columns, starts=starts, scales=scales)
    unscaled = run_stub(tmp_path, columns, starts=starts)
    trials = [trials for column in table for _, _, trials in column]
    plain = [trials for column in unscaled for _, _, trials in column]
    print(f"  trials with slews {trials}, by position {plain}")
    for boundaries, column in zip(columns, table):
        assert all(within(boundary, entry) for boundary, entry in zip(boundaries, entries(column)))

    # The third point of the first column and the first point of the third column are met from the slews.
    assert trials[2] == 5 and trials[6] == 5
    assert plain[2] > 5 and plain[6] > 5


def test_failed_neighbour_column_starts_afresh(tmp_path):
    print("bisection: a point whose neighbour in the column before failed starts from the first bracket")
    table = run_stub(tmp_path, [[8000.0, 10.0], [12.0, 13.0]])
    assert table[1][0][0] == 0 and within(12.0, table[1][0][1]) and table[1][0][2] == 12


def test_failed_reference_skips_the_column(tmp_path):
    print("bisection: a reference that stored nothing marks every point of the column with status 3 and no trial")
    table = run_stub(tmp_path, [[10.0, 11.0], [12.0, 13.0]], reference=-1)
    assert [(status, trials) for column in table for status, _, trials in column] == [(3, 0)] * 4


@pytest.mark.parametrize("width, status", [(2048.0, 0), (2049.0, 2)])
def test_twelve_halvings(tmp_path, width, status):
    print(f"bisection: a {width:g} ps bracket needs twelve halvings, status {status} expected")
    (column,) = run_stub(tmp_path, [[3.0]], first=(-1000.0 * PICO, (width - 1000.0) * PICO))
    assert column[0][0] == status
    if status == 0:
        assert within(3.0, column[0][1])
