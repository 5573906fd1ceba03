"""Held-out gate"""

import copy
import json
from decimal import Decimal
from pathlib import Path

import pytest

from wearsheet.check import holdout

CASE = Path(__file__).resolve().parent / "cases" / "holdout" / "comparisons.json"
CORNER = "tt_traps_worst_1e8"
TABLES = {"delay": "CLK to QN cell_rise", "slew": "CLK to QN rise_transition",
          "setup": "D setup_rising rise_constraint", "hold": "D hold_rising rise_constraint"}


class Case:
    """The case file, to be changed by a test and written to its own folder"""

    def __init__(self, folder):
        self.folder = folder
        self.comparisons = json.loads(CASE.read_text())
        self.text = None

    def points(self, kind):
        return [row for row in self.comparisons["points"] if row["kind"] == kind]

    def grid(self, kind):
        return [row for row in self.comparisons["grid"]["points"] if row["kind"] == kind]

    def run(self):
        path = self.folder / "comparisons.json"
        path.write_text(self.text if self.text is not None else json.dumps(self.comparisons))
        out = self.folder / "out" / "holdout.json"
        status = holdout.main(["--comparisons", str(path), "--out", str(out)])
        verdict = json.loads(out.read_text()) if out.is_file() else None
        return status, verdict


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def set_error(row, direct, error):
    # Both values are written at their decimal text, as the fit step's JSON holds them.
    row["direct_ps"] = float(Decimal(direct))
    row["predicted_ps"] = float(Decimal(direct) + Decimal(error))


def worst_of_table(verdict, kind):
    return next(table for table in verdict["grid"]["tables"] if table["table"] == TABLES[kind])


def test_case_passes(case):
    print("holdout: the case's points and grid meet their bounds, with the hand-worked worst rows and medians")
    status, verdict = case.run()
    assert status == 0 and verdict["verdict"] == "pass" and verdict["check"] == "holdout"
    assert verdict["run"] == "test-holdout" and verdict["failure"] is None and verdict["missed"] == []
    assert verdict["bounds"] == {"arc_percent": 5, "arc_ps": 2, "pessimistic_ps": 3, "optimistic_ps": 1.5}

    # worst row by ratio and median of |error|, worked by hand from the case file
    expected = {"delay": (4, 1.2, "traps_005", [2, 5], [20.0, 23.04], 2.3, None, 0.65),
                "slew": (3, -0.9, "rd_mid_1e3", [4, 1], [80.0, 1.44], 2, None, 0.4),
                "setup": (4, 1.5, "traps_005", [4, 2], [80.0, 20.0], 3, "pessimistic", 0.7),
                "hold": (3, -1.0, "rd_mid_1e3", [5, 5], [160.0, 160.0], 1.5, "optimistic", 0.5)}
    for kind, (count, error, sample, index, at, bound, side, median) in expected.items():
        summary = verdict["kinds"][kind]
        worst = summary["worst"]
        print(f"  {kind}: {summary['count']} points, worst {worst['error_ps']:+g} ps at {worst['sample']} "
              f"{worst['index']}, bound {worst['bound_ps']:g} ps, median {summary['median_ps']:g} ps")
        assert summary["count"] == count and summary["met"]
        assert worst["error_ps"] == pytest.approx(error, abs=1e-12) and worst["sample"] == sample
        assert worst["index"] == index and worst["at"] == at and worst["table"] == TABLES[kind]
        assert worst["bound_ps"] == pytest.approx(bound, abs=1e-12) and worst["side"] == side
        assert summary["median_ps"] == pytest.approx(median, abs=1e-12)

    # worst entry of each grid table
    assert verdict["grid"]["corner"] == CORNER
    expected = {"delay": (-0.5, [3, 3]), "slew": (3.0, [6, 6]), "setup": (-1.0, [6, 6]), "hold": (1.0, [0, 0])}
    for kind, (error, index) in expected.items():
        table = worst_of_table(verdict, kind)
        print(f"  grid {table['table']}: {table['count']} entries, worst {table['worst']['error_ps']:+g} ps at "
              f"{table['worst']['index']}")
        assert table["kind"] == kind and table["count"] == 2 and table["met"]
        assert table["worst"]["error_ps"] == pytest.approx(error, abs=1e-12) and table["worst"]["index"] == index


def test_progress_lines(case, capsys):
    case.run()
    lines = capsys.readouterr().out.splitlines()
    print("holdout: one line a kind, one a grid table, and the verdict last")
    for line in lines:
        print(f"  {line}")
    assert lines[2] == ("holdout: setup: 4 points, worst +1.5 ps at traps_005 (traps) D setup_rising "
                        "rise_constraint (4, 2), median 0.7 ps, bound 3 ps pessimistic and 1.5 ps optimistic, met")
    assert lines[7] == (f"holdout: grid {CORNER}: D hold_rising rise_constraint (hold): 2 entries, worst +1 ps at "
                        "(0, 0), bound 3 ps pessimistic and 1.5 ps optimistic, met")
    assert len(lines) == 9 and lines[-1] == "holdout: pass"


# kind, direct value, signed error, the bound that applies, met
ARC_BOUNDS = [("40", "2.0", "2", True), ("40", "2.01", "2", False), ("40", "-2.0", "2", True),
              ("40", "-2.01", "2", False), ("100", "5.0", "5", True), ("100", "5.01", "5", False),
              ("10", "2.0", "2", True), ("10", "2.01", "2", False), ("80.6", "4.03", "4.03", True),
              ("80.6", "4.031", "4.03", False)]
CONSTRAINT_BOUNDS = [("3.0", "3", True), ("3.01", "3", False), ("-1.5", "1.5", True), ("-1.51", "1.5", False),
                     ("-1.6", "1.5", False)]
BOUNDS = ([(kind, direct, error, bound, met) for kind in ("delay", "slew")
           for direct, error, bound, met in ARC_BOUNDS]
          + [(kind, direct, error, bound, met) for kind, direct in (("setup", "10.0"), ("hold", "-8.0"))
             for error, bound, met in CONSTRAINT_BOUNDS])


@pytest.mark.parametrize("kind, direct, error, bound, met", BOUNDS)
def test_point_bound(case, kind, direct, error, bound, met):
    print(f"holdout: a {kind} point at {direct} ps direct with error {error} ps against {bound} ps "
          f"{'meets' if met else 'misses'} its bound")
    row = case.points(kind)[0]
    set_error(row, direct, error)
    status, verdict = case.run()
    worst = verdict["kinds"][kind]["worst"]
    print(f"  worst {worst['error_ps']:+g} ps, bound {worst['bound_ps']:g} ps, ratio {worst['ratio']:.4f}, "
          f"{verdict['verdict']}")
    assert worst["sample"] == row["sample"] and worst["index"] == row["index"]
    assert worst["error_ps"] == float(Decimal(error)) and worst["bound_ps"] == float(Decimal(bound))
    assert worst["met"] is met and verdict["kinds"][kind]["met"] is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    assert len(verdict["missed"]) == (0 if met else 1)
    if not met:
        print(f"  {verdict['failure']}")
        assert verdict["missed"][0]["index"] == row["index"] and "1 of 14 points" in verdict["failure"]


@pytest.mark.parametrize("kind, direct, error, bound, met", BOUNDS)
def test_grid_bound(case, kind, direct, error, bound, met):
    print(f"holdout: a {kind} grid entry at {direct} ps direct with error {error} ps against {bound} ps "
          f"{'meets' if met else 'misses'} its bound")
    row = case.grid(kind)[0]
    set_error(row, direct, error)
    status, verdict = case.run()
    table = worst_of_table(verdict, kind)
    worst = table["worst"]
    print(f"  worst {worst['error_ps']:+g} ps at {worst['index']}, bound {worst['bound_ps']:g} ps, "
          f"{verdict['verdict']}")
    assert worst["index"] == row["index"] and worst["error_ps"] == float(Decimal(error))
    assert worst["bound_ps"] == float(Decimal(bound)) and table["met"] is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    assert [entry["sample"] for entry in verdict["missed"]] == ([] if met else [CORNER])


# Of each pair the second has the smaller |error| and the greater ratio to its bound.
PAIRS = {
    "delay": (("100", "4.0"), ("20", "1.8")),
    "slew": (("100", "4.0"), ("20", "1.8")),
    "setup": (("10.0", "2.7"), ("10.0", "-1.45")),
    "hold": (("-8.0", "2.7"), ("-8.0", "-1.45")),
}


def pair_rows(rows, kind, reverse):
    first, second = (copy.deepcopy(row) for row in rows[:2])
    for row, (direct, error) in zip((first, second), PAIRS[kind]):
        set_error(row, direct, error)
    return [second, first] if reverse else [first, second]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("kind", list(PAIRS))
def test_worst_in_both_orders(case, kind, reverse):
    larger, smaller = PAIRS[kind]
    print(f"holdout: {kind} errors {larger[1]} ps at {larger[0]} ps and {smaller[1]} ps at {smaller[0]} ps, "
          f"{'reversed' if reverse else 'in order'}, give the worst {smaller[1]} ps")

    # keep one row of each held-out sample
    rows = case.points(kind)
    rows = [next(row for row in rows if row["sample"] == sample) for sample in ("rd_mid_1e3", "traps_005")]
    pair = pair_rows(rows, kind, reverse)
    case.comparisons["points"] = [row for row in case.comparisons["points"] if row["kind"] != kind] + pair
    grid = pair_rows(case.grid(kind), kind, reverse)
    case.comparisons["grid"]["points"] = [row for row in case.comparisons["grid"]["points"]
                                          if row["kind"] != kind] + grid

    status, verdict = case.run()
    worst = verdict["kinds"][kind]["worst"]
    table = worst_of_table(verdict, kind)["worst"]
    print(f"  points: worst {worst['error_ps']:+g} ps, ratio {worst['ratio']:.4f}, grid: worst "
          f"{table['error_ps']:+g} ps, ratio {table['ratio']:.4f}")
    assert status == 0
    assert worst["error_ps"] == float(Decimal(smaller[1])) and worst["sample"] == pair[1 - reverse]["sample"]
    assert table["error_ps"] == float(Decimal(smaller[1])) and table["index"] == grid[1 - reverse]["index"]


def decimal_rows(errors):
    return [{"sample": "traps_005", "source": "traps", "kind": "delay", "table": "CLK to QN cell_rise",
             "index": [number, 0], "at": [Decimal(5), Decimal("0.72")], "direct_ps": Decimal(20),
             "predicted_ps": Decimal(20) + Decimal(error)} for number, error in enumerate(errors)]


@pytest.mark.parametrize("errors, median", [
    (["0.3", "-1.2", "0.7", "-0.1", "0.9"], "0.7"),
    (["0.3", "-1.2", "0.7", "-0.1", "0.9", "-2.0"], "0.8"),
])
def test_median_of_absolute_errors(errors, median):
    # By hand, |error| sorted is 0.1 0.3 0.7 0.9 1.2 (middle 0.7) and with 2.0 added (0.7 + 0.9) / 2 = 0.8.
    # The signed errors would give 0.3 and 0.1.
    print(f"holdout: the median of |error| over {', '.join(errors)} ps is {median} ps")
    found = holdout.judge(decimal_rows(errors))["kinds"]["delay"]
    print(f"  {found['count']} points, median {found['median_ps']} ps")
    assert found["count"] == len(errors) and found["median_ps"] == Decimal(median)


def drop(section, number, key):
    def change(case):
        rows = case.comparisons["points"] if section == "points" else case.comparisons["grid"]["points"]
        rows[number].pop(key)
    return change


def set_value(number, key, value):
    def change(case):
        case.comparisons["points"][number][key] = value
    return change


def set_text(text):
    def change(case):
        case.text = text
    return change


def without_kind(kind):
    def change(case):
        case.comparisons["points"] = [row for row in case.comparisons["points"] if row["kind"] != kind]
    return change


def failed_sample(case):
    case.comparisons["heldout"]["samples"].append("traps_010")
    case.comparisons["heldout"]["failed"].append("traps_010")


def sample_without_rows(case):
    case.comparisons["heldout"]["samples"].append("rd_mid_1e7")


def sample_not_held_out(case):
    case.comparisons["points"][0]["sample"] = "traps_003"


def repeated_row(case):
    case.comparisons["points"].append(dict(case.comparisons["points"][0]))


def table_of_two_kinds(case):
    case.comparisons["points"][5]["table"] = TABLES["delay"]


def grid_without_hold(case):
    case.comparisons["grid"]["points"] = [row for row in case.comparisons["grid"]["points"] if row["kind"] != "hold"]


def grid_of_another_corner(case):
    case.comparisons["grid"]["points"][0]["sample"] = "tt_rd_worst_1e8"


FAILING = {
    "an empty file": (set_text(""), "empty"),
    "a file of blanks": (set_text("  \n"), "empty"),
    "garbled JSON": (set_text('{"run": "test-holdout", "points": ['), "does not parse"),
    "a list, not an object": (set_text("[]"), "not an object"),
    "a NaN value": (set_text('{"points": NaN}'), "does not parse"),
    "no run name": (lambda case: case.comparisons.pop("run"), "'run'"),
    "no heldout": (lambda case: case.comparisons.pop("heldout"), "heldout"),
    "no held-out samples": (lambda case: case.comparisons["heldout"].update(samples=[]), "no samples"),
    "a row with no direct_ps": (drop("points", 3, "direct_ps"), "no 'direct_ps'"),
    "a grid row with no predicted_ps": (drop("grid", 1, "predicted_ps"), "no 'predicted_ps'"),
    "a row with no index": (drop("points", 0, "index"), "no 'index'"),
    "a direct value that is text": (set_value(2, "direct_ps", "20.5"), "not a finite number"),
    "a predicted value that is true": (set_value(2, "predicted_ps", True), "not a finite number"),
    "a predicted value that is null": (set_value(2, "predicted_ps", None), "not a finite number"),
    "an index of one position": (set_value(0, "index", [1]), "not two grid positions"),
    "an index with a fraction": (set_value(0, "index", [1, 2.5]), "not two grid positions"),
    "an at value that is text": (set_value(0, "at", [10.0, "2.88"]), "not two numbers"),
    "an unknown kind": (set_value(0, "kind", "energy"), "kind 'energy'"),
    "a row repeated": (repeated_row, "repeats"),
    "a table of two kinds": (table_of_two_kinds, "the kind"),
    "no points": (lambda case: case.comparisons.update(points=[]), "no points"),
    "points missing": (lambda case: case.comparisons.pop("points"), "no points"),
    "no hold points": (without_kind("hold"), "no hold points"),
    "no delay points": (without_kind("delay"), "no delay points"),
    "a failed held-out sample": (failed_sample, "traps_010 failed their direct run"),
    "a held-out sample with no rows": (sample_without_rows, "rd_mid_1e7 have no points"),
    "a row of a sample not held out": (sample_not_held_out, "traps_003, which are not held out"),
    "a missing grid": (lambda case: case.comparisons.pop("grid"), "no 'grid'"),
    "a grid with no points": (lambda case: case.comparisons["grid"].update(points=[]), "has no points"),
    "a grid with no hold table": (grid_without_hold, "has no hold table"),
    "a grid row of another corner": (grid_of_another_corner, "rows of tt_rd_worst_1e8"),
}


@pytest.mark.parametrize("what", FAILING)
def test_failing_input(case, what):
    change, words = FAILING[what]
    print(f"holdout: {what} fails the check")
    change(case)
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and words in verdict["failure"]


def test_missing_file(tmp_path):
    print("holdout: a missing comparisons file fails the check")
    out = tmp_path / "holdout.json"
    status = holdout.main(["--comparisons", str(tmp_path / "nothing.json"), "--out", str(out)])
    verdict = json.loads(out.read_text())
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and "no such file" in verdict["failure"]
    assert verdict["kinds"] == {} and verdict["grid"] is None


def test_unwritable_verdict(case, capsys):
    case.folder.joinpath("out").write_text("a file where the verdict's folder should be\n")
    status, verdict = case.run()
    last = capsys.readouterr().out.splitlines()[-1]
    print("holdout: a verdict that cannot be written fails the check")
    print(f"  {last}")
    assert status == 1 and verdict is None and last.startswith("holdout: fail, ")


def test_wrong_arguments():
    print("holdout: a missing --out fails the check")
    assert holdout.main(["--comparisons", str(CASE)]) == 1


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_missed_constraint_class_left_out(case, kind):
    print(f"holdout: a {kind} point 1.6 ps optimistic passes the gate when {kind} is left out of the libraries, "
          "and fails it when it is written")
    set_error(case.points(kind)[0], "10", "-1.6")
    case.comparisons["left_out"] = [kind]
    status, verdict = case.run()
    print(f"  left out: {verdict['verdict']}, left_out {verdict['left_out']}")
    assert status == 0 and verdict["verdict"] == "pass" and verdict["left_out"] == [kind]
    assert len(verdict["missed"]) == 1 and verdict["kinds"][kind]["met"] is False
    case.comparisons["left_out"] = []
    status, verdict = case.run()
    print(f"  written: {verdict['verdict']}, {verdict['failure']}")
    assert status == 1 and "classes that the libraries hold" in verdict["failure"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_class_that_meets_is_never_left_out(case, kind):
    print(f"holdout: {kind} left out of the libraries while every {kind} point meets its bounds fails the gate")
    case.comparisons["left_out"] = [kind]
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and f"{kind} is left out of the written libraries although it meets its bounds" in verdict["failure"]


@pytest.mark.parametrize("left_out", [["delay"], ["slew"], ["setup", "setup"], "setup", None, [1]])
def test_only_setup_and_hold_may_be_left_out(case, left_out):
    print(f"holdout: left_out {left_out!r} is refused, since a delay or slew class that misses fails the gate")
    case.comparisons["left_out"] = left_out
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and "left_out" in verdict["failure"]


def test_grid_miss_of_a_left_out_class_passes(case):
    print("holdout: a grid entry of hold 3.1 ps pessimistic passes the gate only with hold left out")
    set_error(case.grid("hold")[0], "20", "3.1")
    case.comparisons["left_out"] = ["hold"]
    status, verdict = case.run()
    assert status == 0 and verdict["verdict"] == "pass"
    case.comparisons["left_out"] = []
    status, verdict = case.run()
    assert status == 1
