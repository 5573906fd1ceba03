"""Sample comparison tests"""

import contextlib
import io
import json
import re
from decimal import Decimal
from pathlib import Path

import pytest

from wearsheet.check.sample import BRACKET_WIDTH_PS, main

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "models" / "asap7_seq_R_tt.lib"
CASES = Path(__file__).resolve().parent / "cases" / "sample"
CELL = "DFFHQNx1_ASAP7_75t_R"
TABLES = 4

# Entries away from the corners, with their index values in ps
SETUP = ("setup_rising", "rise_constraint", 2, 3)
SETUP_POINT = (20, 40)
HOLD = ("hold_rising", "fall_constraint", 4, 5)
HOLD_POINT = (80, 160)

EXTRA_TIMING = """      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \\
            "1, 2, 3, 4, 5, 6, 7", "1, 2, 3, 4, 5, 6, 7", "1, 2, 3, 4, 5, 6, 7", "1, 2, 3, 4, 5, 6, 7", \\
            "1, 2, 3, 4, 5, 6, 7", "1, 2, 3, 4, 5, 6, 7", "1, 2, 3, 4, 5, 6, 7" \\
          );
        }
      }
"""


def run(tmp_path, built, committed=COMMITTED):
    out = tmp_path / "out" / "sample.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        code = main(["--built", str(built), "--committed", str(committed), "--out", str(out)])
    lines = printed.getvalue().splitlines()
    assert lines, "the check printed nothing"
    print(f"  {lines[-1]}")
    assert out.is_file(), f"the check wrote no {out}"
    return code, lines, json.loads(out.read_text())


def built_file(tmp_path, text):
    path = tmp_path / "built.lib"
    path.write_text(text)
    return path


def committed_text():
    return COMMITTED.read_text()


def table_span(text, timing_type, table):
    start = text.index(f"timing_type : {timing_type};")
    start = text.index(f"{table} (", start)
    return start, text.index("}", start)


def value_row(text, timing_type, table, row):
    start, end = table_span(text, timing_type, table)
    values = text.index("values (", start, end)
    found = list(re.finditer(r'"([^"]*)"', text[values:end]))[row]
    return values + found.start(1), values + found.end(1)


def entry(text, timing_type, table, row, column):
    first, last = value_row(text, timing_type, table, row)
    return Decimal(text[first:last].split(", ")[column])


def with_entry(text, timing_type, table, row, column, new):
    first, last = value_row(text, timing_type, table, row)
    entries = text[first:last].split(", ")
    entries[column] = new
    return text[:first] + ", ".join(entries) + text[last:]


def moved(text, place, move):
    timing_type, table, row, column = place
    old = entry(text, timing_type, table, row, column)
    return with_entry(text, timing_type, table, row, column, str(old + Decimal(move))), old


def without_table(text, timing_type, table):
    start, end = table_span(text, timing_type, table)
    return text[:text.rindex("\n", 0, start) + 1] + text[end + 2:]


def with_extra_timing(text, timing):
    first = text.index("      timing () {", text.index("pin (D)"))
    return text[:first] + timing + text[first:]


def named(row):
    return " ".join([row["cell"], row["pin"], row["related_pin"], row["timing_type"], row["table"]])


def table_row(report, timing_type, table):
    rows = [row for row in report["tables"] if row["timing_type"] == timing_type and row["table"] == table]
    assert len(rows) == 1, f"{len(rows)} rows for {timing_type} {table}"
    return rows[0]


def assert_failed(code, lines, report, *words):
    assert code == 1
    assert report["verdict"] == "fail"
    assert lines[-1].startswith("sample: fail")
    for word in words:
        assert any(word in fault for fault in report["faults"]), f"no fault names '{word}': {report['faults']}"


# Moves

def test_sample_against_itself(tmp_path):
    print("sample: the committed sample against itself passes with a greatest move of 0")
    code, lines, report = run(tmp_path, COMMITTED)

    assert code == 0
    assert report["verdict"] == "pass"
    assert report["bound_ps"] == float(BRACKET_WIDTH_PS) == 0.5
    assert report["faults"] == []
    assert report["greatest"]["move_ps"] == 0
    assert len(report["tables"]) == TABLES
    assert all(row["move_ps"] == 0 and row["fault"] is None for row in report["tables"])

    # one line a table and the verdict
    assert len(lines) == TABLES + 1
    assert all(line.startswith(f"sample: {CELL} D CLK ") and " greatest move 0 ps at " in line for line in lines[:-1])
    assert lines[-1].startswith("sample: pass, greatest move 0 ps")


@pytest.mark.parametrize("move", ["0.6", "-0.6"])
def test_move_over_bracket_fails(tmp_path, move):
    print(f"sample: one setup entry moved by {move} ps fails, naming the entry")
    text, old = moved(committed_text(), SETUP, move)
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert_failed(code, lines, report, "setup_rising rise_constraint moves 0.6 ps at (20, 40) ps")
    assert len(report["faults"]) == 1
    greatest = report["greatest"]
    assert greatest["move_ps"] == 0.6
    assert (greatest["index_1"], greatest["index_2"]) == SETUP_POINT
    assert greatest["committed"] == float(old)
    assert greatest["built"] == float(old + Decimal(move))
    assert any(line.endswith("greatest move 0.6 ps at (20, 40) ps, more than the 0.5 ps bracket") for line in lines)


@pytest.mark.parametrize("move", ["0.4", "-0.4", "0.5", "-0.5"])
def test_move_within_bracket_passes(tmp_path, move):
    print(f"sample: one setup entry moved by {move} ps passes and reports the move at that entry")
    text, old = moved(committed_text(), SETUP, move)
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert code == 0
    assert report["verdict"] == "pass"
    greatest = report["greatest"]
    assert named(greatest) == f"{CELL} D CLK setup_rising rise_constraint"
    assert greatest["when"] is None
    assert greatest["move_ps"] == abs(float(move))
    assert (greatest["index_1"], greatest["index_2"]) == SETUP_POINT
    assert (greatest["committed"], greatest["built"]) == (float(old), float(old + Decimal(move)))
    shown = move.lstrip("-")
    assert f"sample: {CELL} D CLK setup_rising rise_constraint greatest move {shown} ps at (20, 40) ps" in lines
    assert lines[-1] == (f"sample: pass, greatest move {shown} ps at {CELL} D CLK setup_rising rise_constraint "
                         f"(20, 40) ps, bound 0.5 ps")


@pytest.mark.parametrize("setup_move, hold_move", [("0.3", "0.45"), ("0.45", "0.3")])
def test_greatest_of_two_tables(tmp_path, setup_move, hold_move):
    print(f"sample: setup moved by {setup_move} ps and hold by {hold_move} ps, the greater is picked and named")
    text, _ = moved(committed_text(), SETUP, setup_move)
    text, _ = moved(text, HOLD, hold_move)
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert code == 0
    assert table_row(report, "setup_rising", "rise_constraint")["move_ps"] == float(setup_move)
    assert table_row(report, "hold_rising", "fall_constraint")["move_ps"] == float(hold_move)
    greatest = report["greatest"]
    if Decimal(setup_move) > Decimal(hold_move):
        expected, point = "setup_rising rise_constraint", SETUP_POINT
    else:
        expected, point = "hold_rising fall_constraint", HOLD_POINT
    assert named(greatest) == f"{CELL} D CLK {expected}"
    assert greatest["move_ps"] == 0.45
    assert (greatest["index_1"], greatest["index_2"]) == point
    assert f"greatest move 0.45 ps at {CELL} D CLK {expected} ({point[0]}, {point[1]}) ps" in lines[-1]


# Tables

def test_removed_table_fails(tmp_path):
    print("sample: a built file without the hold fall_constraint table fails, naming it")
    built = built_file(tmp_path, without_table(committed_text(), "hold_rising", "fall_constraint"))
    code, lines, report = run(tmp_path, built)

    assert_failed(code, lines, report, f"{CELL} D CLK hold_rising fall_constraint is in {COMMITTED} but not in {built}")
    assert len(report["faults"]) == 1
    assert table_row(report, "hold_rising", "fall_constraint")["move_ps"] is None
    assert table_row(report, "hold_rising", "rise_constraint")["move_ps"] == 0


def test_extra_table_fails(tmp_path):
    print("sample: a built file with an extra setup_falling table fails, naming it")
    built = built_file(tmp_path, with_extra_timing(committed_text(), EXTRA_TIMING))
    code, lines, report = run(tmp_path, built)

    assert_failed(code, lines, report,
                  f"{CELL} D CLK setup_falling rise_constraint is in {built} but not in {COMMITTED}")
    assert len(report["faults"]) == 1
    assert len(report["tables"]) == TABLES + 1


def test_when_is_part_of_the_table(tmp_path):
    print("sample: a when string on the built setup tables makes them other tables, and the check fails")
    setup = "timing_type : setup_rising;\n"
    text = committed_text().replace(setup, setup + "        when : \"!D\";\n")
    built = built_file(tmp_path, text)
    code, lines, report = run(tmp_path, built)

    assert_failed(code, lines, report,
                  f"setup_rising rise_constraint is in {COMMITTED} but not in {built}",
                  f"setup_rising when !D rise_constraint is in {built} but not in {COMMITTED}",
                  f"setup_rising when !D fall_constraint is in {built} but not in {COMMITTED}")
    assert len(report["faults"]) == 4


def test_table_twice_fails(tmp_path):
    print("sample: a built file with the setup rise_constraint table twice fails, naming it")
    extra = EXTRA_TIMING.replace("setup_falling", "setup_rising")
    built = built_file(tmp_path, with_extra_timing(committed_text(), extra))
    code, lines, report = run(tmp_path, built)

    assert_failed(code, lines, report, f"{built}: {CELL} D CLK setup_rising rise_constraint appears twice")
    assert report["tables"] == []


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_changed_index_fails(tmp_path, index):
    print(f"sample: a setup table with {index} point 20 changed to 25 fails, naming the index")
    text = committed_text()
    start, _ = table_span(text, "setup_rising", "rise_constraint")
    start = text.index(f"{index} (", start)
    text = text[:start] + text[start:].replace("5, 10, 20, 40", "5, 10, 25, 40", 1)
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert_failed(code, lines, report,
                  f"setup_rising rise_constraint {index} is (5, 10, 25, 40, 80, 160, 320) in the built file")
    assert len(report["faults"]) == 1


def test_missing_row_fails(tmp_path):
    print("sample: a setup table with its last row missing fails on its shape")
    text = committed_text()
    _, sixth = value_row(text, "setup_rising", "rise_constraint", 5)
    _, seventh = value_row(text, "setup_rising", "rise_constraint", 6)
    text = text[:sixth] + text[seventh:]
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert_failed(code, lines, report,
                  "setup_rising rise_constraint values are 6 rows of 7 entries, the index is 7 by 7")


@pytest.mark.parametrize("value", ["7.1l328", "nan", ""])
def test_value_not_a_number_fails(tmp_path, value):
    print(f"sample: a setup entry of '{value}' fails, naming the table")
    timing_type, table, row, column = SETUP
    text = with_entry(committed_text(), timing_type, table, row, column, value)
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert_failed(code, lines, report, f"setup_rising rise_constraint values has '{value}', not a number")


def test_other_time_unit_fails(tmp_path):
    print("sample: a built file in ns fails, as the bound is in ps")
    text = committed_text().replace('time_unit : "1ps";', 'time_unit : "1ns";')
    code, lines, report = run(tmp_path, built_file(tmp_path, text))

    assert_failed(code, lines, report, "time_unit is ['1ns'], not 1ps")


# Files

@pytest.mark.parametrize("side", ["built", "committed"])
@pytest.mark.parametrize("kind, words", [("missing", "no such file"), ("garbled", "does not parse")])
def test_missing_or_garbled_file_fails(tmp_path, side, kind, words):
    print(f"sample: a {kind} {side} file fails, naming it")
    bad = tmp_path / "missing.lib" if kind == "missing" else CASES / "garbled.lib"
    files = {"built": COMMITTED, "committed": COMMITTED, side: bad}
    code, lines, report = run(tmp_path, files["built"], files["committed"])

    assert_failed(code, lines, report, f"{bad}: {words}")
    assert report["greatest"] is None
    assert str(bad) in lines[-1]


@pytest.mark.parametrize("side", ["built", "both"])
def test_no_constraint_table_fails(tmp_path, side):
    print(f"sample: a file with no setup or hold table as {side} fails, as nothing is compared")
    empty = CASES / "no_constraint.lib"
    code, lines, report = run(tmp_path, empty, empty if side == "both" else COMMITTED)

    assert_failed(code, lines, report, f"{empty}: no setup or hold table")
    assert report["tables"] == []


def test_missing_argument_fails(tmp_path):
    print("sample: a call without --committed and --out fails and does not exit")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        code = main(["--built", str(COMMITTED)])

    assert code == 1
    assert "the following arguments are required: --committed, --out" in printed.getvalue()
