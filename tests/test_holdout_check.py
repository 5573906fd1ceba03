"""Held-out gate"""

import copy
import json
from decimal import Decimal
from pathlib import Path

import pytest

from wearsheet import predict, samples
from wearsheet.check import holdout

CASE = Path(__file__).resolve().parent / "cases" / "holdout" / "comparisons.json"
CORNER = "tt_traps_worst_1e8"
TABLES = {"delay": "CLK to QN cell_rise", "slew": "CLK to QN rise_transition",
          "setup": "D setup_rising rise_constraint", "hold": "D hold_rising rise_constraint"}

# The case's points: two of each class for each model source, design_uniform_24 and _25 outside the validated
# domain with traps_10, and design_uniform_26 inside it. 36 points are gated, 8 are figures only.
GATED_POINTS = 36


class Case:
    """The case file, to be changed by a test and written to its own folder"""

    def __init__(self, folder):
        self.folder = folder
        self.comparisons = json.loads(CASE.read_text())
        self.text = None

    def points(self, kind, source=None, sample=None):
        return [row for row in self.comparisons["points"] if row["kind"] == kind
                and source in (None, row["source"]) and sample in (None, row["sample"])]

    def grid(self, kind):
        return [row for row in self.comparisons["grid"]["points"] if row["kind"] == kind]

    def heldout(self):
        return self.comparisons["heldout"]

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


def check_summary(label, summary, expected):
    count, error, sample, index, median = expected
    worst = summary["worst"]
    print(f"  {label}: {summary['count']} points, worst {worst['error_ps']:+g} ps at {worst['sample']} "
          f"{worst['index']}, ratio {worst['ratio']:.4f}, median {summary['median_ps']:g} ps")
    assert summary["count"] == count and worst["sample"] == sample and worst["index"] == index
    assert worst["error_ps"] == pytest.approx(error, abs=1e-12)
    assert summary["median_ps"] == pytest.approx(median, abs=1e-12)


def test_case_passes(case):
    print("holdout: the case's gated points and grid meet their bounds, with the hand-worked worst rows and medians")
    status, verdict = case.run()
    assert status == 0 and verdict["verdict"] == "pass" and verdict["check"] == "holdout"
    assert verdict["run"] == "test-holdout" and verdict["failure"] is None and verdict["missed"] == []
    assert verdict["bounds"] == {"arc_percent": 5, "arc_ps": 2, "pessimistic_ps": 3, "optimistic_ps": 1.5}

    # By hand, the ratios of |error| to bound of the gated points are, delay: 0.1 and 0.356 (reaction_diffusion),
    # 0.25 and 0.522 (traps, +1.2 of 2.3 at traps_10), 0.3 and 0.4, 0.2 and 0.3, 0.45 (design_uniform_26);
    # slew: 0.2 0.45, 0.15 0.4, 0.7 (+1.4 of 2 at random_workload_10) 0.05, 0.25 0.1, 0.4; setup: 0.333 0.267,
    # 0.2 0.5, 0.4 0.667, 0.2 0.7 (+2.1 of 3 at stress_1e06), 0.5; hold: 0.167 0.667 (-1.0 of 1.5 at
    # reaction_diffusion_worst_1e07), 0.167 0.4, 0.267 0.2, 0.067 0.6, 0.6.
    # The medians of |error| are the fifth of the nine sorted values.
    expected = {"delay": (9, 1.2, "traps_10", [2, 5], [20.0, 23.04], 2.3, None, 0.8),
                "slew": (9, 1.4, "random_workload_10", [2, 5], [20.0, 23.04], 2, None, 0.5),
                "setup": (9, 2.1, "stress_1e06", [6, 1], [320.0, 10.0], 3, "pessimistic", 1.0),
                "hold": (9, -1.0, "reaction_diffusion_worst_1e07", [1, 6], [10.0, 320.0], 1.5, "optimistic", 0.6)}
    for kind, (count, error, sample, index, at, bound, side, median) in expected.items():
        summary = verdict["kinds"][kind]
        check_summary(f"all gated {kind}", summary, (count, error, sample, index, median))
        worst = summary["worst"]
        assert summary["met"] and worst["at"] == at and worst["table"] == TABLES[kind]
        assert worst["bound_ps"] == pytest.approx(bound, abs=1e-12) and worst["side"] == side

    # worst row of each source, worked by hand from the case file: (points, error, sample, index, median)
    expected = {
        "reaction_diffusion": {"delay": (2, -0.8, "reaction_diffusion_worst_1e07", [2, 5], 0.5),
                               "slew": (2, -0.9, "reaction_diffusion_worst_1e07", [4, 1], 0.65),
                               "setup": (2, 1.0, "reaction_diffusion_mid_1e03", [2, 4], 0.7),
                               "hold": (2, -1.0, "reaction_diffusion_worst_1e07", [1, 6], 0.75)},
        "traps": {"delay": (2, 1.2, "traps_10", [2, 5], 0.85), "slew": (2, -1.2, "traps_10", [5, 4], 0.75),
                  "setup": (2, 1.5, "traps_10", [4, 2], 0.9), "hold": (2, -0.6, "traps_10", [1, 6], 0.55)},
        # setup: +1.2 ps is the larger error, -1.0 ps optimistic the larger ratio (0.667 against 0.4)
        "random_workload": {"delay": (2, -1.4, "random_workload_13", [5, 4], 1.0),
                            "slew": (2, 1.4, "random_workload_10", [2, 5], 0.75),
                            "setup": (2, -1.0, "random_workload_13", [1, 6], 1.1),
                            "hold": (2, 0.8, "random_workload_10", [2, 4], 0.55)},
        "stress": {"delay": (2, 1.2, "stress_1e06", [5, 4], 0.8), "slew": (2, -0.5, "stress_1e06", [2, 5], 0.35),
                   "setup": (2, 2.1, "stress_1e06", [6, 1], 1.35), "hold": (2, -0.9, "stress_1e06", [1, 6], 0.55)},
        "design_uniform": {"delay": (1, 0.9, "design_uniform_26", [4, 1], 0.9),
                           "slew": (1, -0.8, "design_uniform_26", [1, 2], 0.8),
                           "setup": (1, 1.5, "design_uniform_26", [1, 6], 1.5),
                           "hold": (1, -0.9, "design_uniform_26", [2, 4], 0.9)},
    }
    outside = {"reaction_diffusion": 0, "traps": 1, "random_workload": 0, "stress": 0, "design_uniform": 2}
    assert list(verdict["sources"]) == list(holdout.SOURCES)
    for source, kinds in expected.items():
        found = verdict["sources"][source]
        assert found["samples"] == case.heldout()["sources"][source] and found["outside"] == outside[source]
        assert found["measured"] is True and found["gated"] is True and found["missed"] == 0
        for kind, figures in kinds.items():
            check_summary(f"{source} {kind}", found["kinds"][kind], figures)

    # Outside the domain, setup has equal ratios, +4.0 of 3 and -2.0 of 1.5, and the first is kept.
    figures = verdict["outside"]
    assert figures["samples"] == ["traps_10", "design_uniform_24", "design_uniform_25"]
    uniform = figures["figures"]["design_uniform"]
    assert list(figures["figures"]) == ["design_uniform"]
    assert uniform["samples"] == ["design_uniform_24", "design_uniform_25"]
    expected = {"delay": ((2, 3.0, "design_uniform_24", [1, 2], 3.0), 2),
                "slew": ((2, 5.4, "design_uniform_25", [5, 4], 2.95), 1),
                "setup": ((2, 4.0, "design_uniform_24", [2, 4], 3.0), 2),
                "hold": ((2, -1.2, "design_uniform_24", [6, 1], 1.1), 0)}
    for kind, (figure, missed) in expected.items():
        check_summary(f"outside the domain {kind}", uniform["kinds"][kind], figure)
        assert uniform["kinds"][kind]["missed"] == missed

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
    print("holdout: one line a kind, one a source and kind, one a grid table, and the verdict last")
    for line in lines:
        print(f"  {line}")
    assert lines[2] == ("holdout: setup: 9 points, worst +2.1 ps at stress_1e06 (stress) D setup_rising "
                        "rise_constraint (6, 1), median 1 ps, bound 3 ps pessimistic and 1.5 ps optimistic, met")
    assert lines[11] == ("holdout: traps: hold: 2 points, worst -0.6 ps at traps_10 D hold_rising rise_constraint "
                         "(1, 6), median 0.55 ps, bound 3 ps pessimistic and 1.5 ps optimistic, met; 1 of 2 samples "
                         "lie outside the validated domain, gated all the same")
    assert lines[14] == ("holdout: random_workload: setup: 2 points, worst -1 ps at random_workload_13 D setup_rising "
                         "rise_constraint (1, 6), median 1.1 ps, bound 3 ps pessimistic and 1.5 ps optimistic, met")
    assert lines[20] == ("holdout: design_uniform (1 of 3 samples inside the validated domain, gated): delay: 1 point, "
                         "worst +0.9 ps at design_uniform_26 CLK to QN cell_rise (4, 1), median 0.9 ps, "
                         "bound 5% or 2 ps, met")
    assert lines[26] == ("holdout: design_uniform (outside the validated domain, not gated): setup: 2 points, worst "
                         "+4 ps at design_uniform_24 D setup_rising rise_constraint (2, 4), median 3 ps, bound 3 ps "
                         "pessimistic and 1.5 ps optimistic, 2 of 2 past the bound")
    assert lines[31] == (f"holdout: grid {CORNER}: D hold_rising rise_constraint (hold): 2 entries, worst +1 ps at "
                         "(0, 0), bound 3 ps pessimistic and 1.5 ps optimistic, met")
    assert len(lines) == 33 and lines[-1] == "holdout: pass"
    assert not any(line.startswith("holdout: missed") for line in lines)


def test_sources_match_the_producer():
    print("holdout: the check's model sources are the sampler's, and its gated rows are those of the producer's rule")
    assert holdout.MODEL_SOURCES == samples.MODEL_SOURCES
    assert set(holdout.SOURCES) <= set(samples.SOURCES)
    comparisons = json.loads(CASE.read_text())
    outside = comparisons["heldout"]["outside"]
    produced = predict.gated(comparisons["points"], outside)
    checked = [row for row in comparisons["points"] if holdout.is_gated(row, set(outside))]
    print(f"  {len(produced)} rows gated by the producer, {len(checked)} by the check")
    assert produced == checked and len(checked) == GATED_POINTS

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
    own = verdict["sources"][row["source"]]["kinds"][kind]
    print(f"  worst {worst['error_ps']:+g} ps, bound {worst['bound_ps']:g} ps, ratio {worst['ratio']:.4f}, "
          f"{verdict['verdict']}")
    assert worst["sample"] == row["sample"] and worst["index"] == row["index"] and own["worst"] == worst
    assert worst["error_ps"] == float(Decimal(error)) and worst["bound_ps"] == float(Decimal(bound))
    assert worst["met"] is met and verdict["kinds"][kind]["met"] is met and own["met"] is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    assert len(verdict["missed"]) == (0 if met else 1)
    if not met:
        print(f"  {verdict['failure']}")
        assert verdict["missed"][0]["index"] == row["index"]
        assert f"1 of {GATED_POINTS} gated points" in verdict["failure"]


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


# signed error of a random_workload setup or hold point, the bound that applies, its side, met
SOURCE_BOUNDS = [("3.000", "3", "pessimistic", True), ("3.001", "3", "pessimistic", False),
                 ("-1.500", "1.5", "optimistic", True), ("-1.501", "1.5", "optimistic", False)]


@pytest.mark.parametrize("kind, direct", [("setup", "14.0"), ("hold", "-5.0")])
@pytest.mark.parametrize("error, bound, side, met", SOURCE_BOUNDS)
def test_random_workload_bound(case, capsys, kind, direct, error, bound, side, met):
    print(f"holdout: a random_workload {kind} point {error} ps off against {bound} ps {side} "
          f"{'meets' if met else 'misses'} its bound, judged through the source's rows")
    row = case.points(kind, sample="random_workload_10")[0]
    set_error(row, direct, error)
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    own = verdict["sources"]["random_workload"]
    summary = own["kinds"][kind]
    worst = summary["worst"]
    line = next(line for line in lines if line.startswith(f"holdout: random_workload: {kind}: "))
    print(f"  {line}")
    print(f"  worst {worst['error_ps']:+g} ps, ratio {worst['ratio']:.4f}, {verdict['verdict']}")
    assert worst["sample"] == "random_workload_10" and worst["index"] == row["index"]
    assert worst["error_ps"] == float(Decimal(error)) and worst["bound_ps"] == float(Decimal(bound))
    assert worst["side"] == side and worst["met"] is met and summary["met"] is met
    assert summary["missed"] == own["missed"] == (0 if met else 1)
    assert line.endswith("met" if met else "1 of 2 missed")
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    if not met:
        print(f"  {verdict['failure']}")
        assert [(entry["sample"], entry["index"]) for entry in verdict["missed"]] == [("random_workload_10",
                                                                                     row["index"])]
        assert f"1 of {GATED_POINTS} gated points" in verdict["failure"]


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
    print(f"holdout: random_workload {kind} errors {larger[1]} ps at {larger[0]} ps and {smaller[1]} ps at "
          f"{smaller[0]} ps, {'reversed' if reverse else 'in order'}, give the worst {smaller[1]} ps of the source, "
          "of all gated points and of the grid")

    # take the two random_workload rows, the second random_workload_13's
    rows = case.points(kind, source="random_workload")
    pair = pair_rows(rows, kind, reverse)
    case.comparisons["points"] = [row for row in case.comparisons["points"]
                                  if row["kind"] != kind or row["source"] != "random_workload"] + pair
    grid = pair_rows(case.grid(kind), kind, reverse)
    case.comparisons["grid"]["points"] = [row for row in case.comparisons["grid"]["points"]
                                          if row["kind"] != kind] + grid

    status, verdict = case.run()
    own = verdict["sources"]["random_workload"]["kinds"][kind]["worst"]
    worst = verdict["kinds"][kind]["worst"]
    table = worst_of_table(verdict, kind)["worst"]
    print(f"  random_workload: worst {own['error_ps']:+g} ps at {own['sample']}, all gated: worst "
          f"{worst['error_ps']:+g} ps at {worst['sample']}, grid: worst {table['error_ps']:+g} ps, "
          f"ratio {table['ratio']:.4f}")
    assert status == 0
    assert [row["sample"] for row in pair] == (["random_workload_13", "random_workload_10"] if reverse
                                               else ["random_workload_10", "random_workload_13"])
    assert own["error_ps"] == float(Decimal(smaller[1])) and own["sample"] == "random_workload_13"
    assert worst == own
    assert table["error_ps"] == float(Decimal(smaller[1])) and table["index"] == grid[1 - reverse]["index"]


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_ratios_keep_the_first(case, reverse):
    print(f"holdout: random_workload setup errors +3.0 ps and -1.5 ps, of equal ratio 1, "
          f"{'reversed' if reverse else 'in order'}, keep the first as the worst")
    rows = case.points("setup", source="random_workload")
    set_error(rows[0], "14.0", "3.0")
    set_error(rows[1], "22.0", "-1.5")
    if reverse:
        case.comparisons["points"] = [row for row in case.comparisons["points"] if row not in rows] + rows[::-1]
    status, verdict = case.run()
    worst = verdict["sources"]["random_workload"]["kinds"]["setup"]["worst"]
    first = rows[1] if reverse else rows[0]
    print(f"  worst {worst['error_ps']:+g} ps at {worst['sample']}, ratio {worst['ratio']:g}")
    assert status == 0 and worst["ratio"] == 1 and worst["sample"] == first["sample"]
    assert verdict["kinds"]["setup"]["worst"] == worst


def decimal_rows(errors):
    return [{"sample": "traps_05", "source": "traps", "kind": "delay", "table": "CLK to QN cell_rise",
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


# Outside the validated domain

@pytest.mark.parametrize("kind", list(TABLES))
def test_uniform_rows_outside_the_domain_do_not_gate(case, capsys, kind):
    print(f"holdout: a design_uniform {kind} point 20 ps off outside the validated domain is a figure and passes, "
          "and fails the gate once its sample is not listed outside")
    row = case.points(kind, sample="design_uniform_24")[0]
    set_error(row, "20", "20")
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    figure = verdict["outside"]["figures"]["design_uniform"]["kinds"][kind]
    line = next(line for line in lines
                if line.startswith(f"holdout: design_uniform (outside the validated domain, not gated): {kind}: "))
    print(f"  {line}")
    print(f"  listed outside: {verdict['verdict']}")
    assert status == 0 and verdict["verdict"] == "pass" and verdict["missed"] == []
    assert figure["worst"]["sample"] == "design_uniform_24" and figure["worst"]["error_ps"] == 20
    assert figure["worst"]["met"] is False and figure["met"] is False
    assert "worst +20 ps at design_uniform_24" in line and "past the bound" in line
    assert verdict["sources"]["design_uniform"]["kinds"][kind]["worst"]["sample"] == "design_uniform_26"

    # The same sample inside the validated domain is gated with its other rows: its delay (+3.0 ps against
    # 2 ps) and setup (+4.0 ps against 3 ps) miss as well, its slew (+0.5 ps) and hold (-1.2 ps) meet.
    case.heldout()["outside"].remove("design_uniform_24")
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    own = verdict["sources"]["design_uniform"]
    missed = {row["kind"] for row in verdict["missed"]}
    print(f"  not listed outside: {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail"
    assert own["gated"] is True and own["outside"] == 1 and own["kinds"][kind]["worst"]["error_ps"] == 20
    assert {row["sample"] for row in verdict["missed"]} == {"design_uniform_24"} and missed == {"delay", "setup", kind}
    assert f"{len(missed)} of {GATED_POINTS + 4} gated points" in verdict["failure"]
    assert any(line.startswith(f"holdout: missed: design_uniform_24 (design_uniform) {TABLES[kind]}") for line in lines)


def test_uniform_source_wholly_outside(case, capsys):
    print("holdout: a design_uniform source wholly outside the validated domain is not gated and gives only figures")
    case.heldout()["outside"].append("design_uniform_26")
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    own = verdict["sources"]["design_uniform"]
    figures = verdict["outside"]["figures"]["design_uniform"]
    print(f"  gated {own['gated']}, {own['outside']} of {len(own['samples'])} samples outside, "
          f"{figures['kinds']['delay']['count']} delay figures")
    assert status == 0 and own["gated"] is False and own["outside"] == 3 and own["kinds"] == {}
    assert figures["kinds"]["delay"]["count"] == 3 and verdict["kinds"]["delay"]["count"] == 8
    assert not any("inside the validated domain, gated" in line for line in lines)


def test_uniform_source_wholly_inside(case, capsys):
    print("holdout: with no design_uniform sample outside the validated domain, its figure line says so and its "
          "misses gate")
    case.heldout()["outside"] = ["traps_10"]
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    print(f"  {verdict['failure']}")
    assert "holdout: design_uniform (outside the validated domain, not gated): none of its 3 samples" in lines
    assert verdict["outside"]["figures"]["design_uniform"] == {"samples": [], "kinds": {}}
    assert status == 1 and f"5 of {GATED_POINTS + 8} gated points" in verdict["failure"]


@pytest.mark.parametrize("source, sample", [("traps", "traps_10"), ("random_workload", "random_workload_13"),
                                            ("reaction_diffusion", "reaction_diffusion_worst_1e07"),
                                            ("stress", "stress_1e06")])
def test_model_sample_outside_is_gated(case, source, sample):
    print(f"holdout: {sample} of the model source {source}, outside the validated domain, stays gated, and a "
          "setup point 3.001 ps pessimistic there fails")
    if sample not in case.heldout()["outside"]:
        case.heldout()["outside"].append(sample)
    row = case.points("setup", sample=sample)[-1]
    set_error(row, "10.0", "3.001")
    status, verdict = case.run()
    own = verdict["sources"][source]
    print(f"  {own['outside']} of {len(own['samples'])} samples outside, {verdict['failure']}")
    assert status == 1 and own["gated"] is True and own["outside"] == 1
    assert own["kinds"]["setup"]["worst"]["sample"] == sample and own["kinds"]["setup"]["missed"] == 1
    assert [entry["sample"] for entry in verdict["missed"]] == [sample]
    assert f"1 of {GATED_POINTS} gated points" in verdict["failure"]
    assert source not in verdict["outside"]["figures"]


# A source not measured

# the points of design_uniform_26, gated inside the validated domain when the source is measured
UNIFORM_GATED_POINTS = 4


def leave_uniform_unmeasured(case):
    """The comparisons of a flow that leaves out the held-out uniform vectors, as the producer writes them"""
    names = case.heldout()["sources"].pop("design_uniform")
    case.heldout()["samples"] = [name for name in case.heldout()["samples"] if name not in names]
    case.heldout()["outside"] = [name for name in case.heldout()["outside"] if name not in names]
    case.heldout()["distances"] = {name: distance for name, distance in case.heldout()["distances"].items()
                                   if name not in names}
    case.comparisons["points"] = [row for row in case.comparisons["points"] if row["source"] != "design_uniform"]
    case.heldout()["not_measured"] = {"design_uniform": predict.NOT_MEASURED}


def test_uniform_not_measured(case, capsys):
    leave_uniform_unmeasured(case)
    status, verdict = case.run()
    lines = capsys.readouterr().out.splitlines()
    print("holdout: a flow without the held-out uniform vectors passes, says so in a line and records the reason")
    expected = f"holdout: design_uniform: not measured in this run, {predict.NOT_MEASURED}"
    for line in lines:
        print(f"  {line}")
    assert status == 0 and verdict["verdict"] == "pass" and verdict["failure"] is None
    assert lines.count(expected) == 1 and lines[20] == expected
    assert not any(line.startswith("holdout: design_uniform (") for line in lines)
    assert len(lines) == 26 and lines[-1] == "holdout: pass"

    # record the source apart, and the measured sources as before
    assert list(verdict["sources"]) == list(holdout.SOURCES)
    assert verdict["sources"]["design_uniform"] == {"measured": False, "reason": predict.NOT_MEASURED}
    for source in holdout.MODEL_SOURCES:
        found = verdict["sources"][source]
        assert found["measured"] is True and found["gated"] is True and found["samples"] == \
            case.heldout()["sources"][source]
    assert verdict["outside"] == {"samples": ["traps_10"], "figures": {}}
    counts = {kind: summary["count"] for kind, summary in verdict["kinds"].items()}
    print(f"  gated points by class {counts}")
    assert sum(counts.values()) == GATED_POINTS - UNIFORM_GATED_POINTS


@pytest.mark.parametrize("error, met", [("3.000", True), ("3.001", False)])
def test_model_sources_gate_without_uniform(case, error, met):
    print(f"holdout: with design_uniform not measured, a stress setup point {error} ps pessimistic "
          f"{'meets' if met else 'misses'} its bound of 3 ps and the gate {'passes' if met else 'fails'}")
    leave_uniform_unmeasured(case)
    row = case.points("setup", sample="stress_1e06")[0]
    set_error(row, "10.0", error)
    status, verdict = case.run()
    own = verdict["sources"]["stress"]["kinds"]["setup"]
    print(f"  stress setup worst {own['worst']['error_ps']:+g} ps, {verdict['verdict']}, {verdict['failure']}")
    assert own["worst"]["sample"] == "stress_1e06" and own["met"] is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    if not met:
        assert f"1 of {GATED_POINTS - UNIFORM_GATED_POINTS} gated points" in verdict["failure"]


def model_source_unmeasured(source):
    # The source is taken out of the comparisons as a flow would leave it, so only the listing fails.
    def change(case):
        without_source(source)(case)
        case.heldout()["not_measured"] = {source: "the flow leaves it out"}
    return change


def set_reason(source, reason):
    def change(case):
        leave_uniform_unmeasured(case)
        case.heldout()["not_measured"] = {source: reason}
    return change


def uniform_listed_and_measured(case):
    case.heldout()["not_measured"] = {"design_uniform": predict.NOT_MEASURED}


def rows_of_a_source_not_measured(case):
    rows = [row for row in case.comparisons["points"] if row["source"] == "design_uniform"]
    leave_uniform_unmeasured(case)
    case.comparisons["points"] += rows


def outside_of_a_source_not_measured(case):
    leave_uniform_unmeasured(case)
    case.heldout()["outside"].append("design_uniform_24")


def uniform_and_unknown_not_measured(case):
    leave_uniform_unmeasured(case)
    case.heldout()["not_measured"]["design_one"] = "the flow leaves it out"


# Failing input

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


def set_heldout(key, value):
    def change(case):
        case.heldout()[key] = value
    return change


def set_source(source, value):
    def change(case):
        case.heldout()["sources"][source] = value
    return change


def without_kind(kind):
    def change(case):
        case.comparisons["points"] = [row for row in case.comparisons["points"] if row["kind"] != kind]
    return change


def without_source(source):
    def change(case):
        names = case.heldout()["sources"].pop(source)
        case.heldout()["samples"] = [name for name in case.heldout()["samples"] if name not in names]
        case.heldout()["outside"] = [name for name in case.heldout()["outside"] if name not in names]
        case.comparisons["points"] = [row for row in case.comparisons["points"] if row["source"] != source]
    return change


def without_rows_of(source):
    def change(case):
        case.comparisons["points"] = [row for row in case.comparisons["points"] if row["source"] != source]
    return change


def without_kind_of(source, kind):
    def change(case):
        case.comparisons["points"] = [row for row in case.comparisons["points"]
                                      if row["source"] != source or row["kind"] != kind]
    return change


def unknown_source(case):
    case.heldout()["samples"].append("design_one_m1_r")
    case.heldout()["sources"]["design_one"] = ["design_one_m1_r"]


def sample_under_two_sources(case):
    case.heldout()["sources"]["random_workload"].append("traps_05")


def sample_twice_under_one_source(case):
    case.heldout()["sources"]["stress"].append("stress_1e06")


def source_of_a_stranger(case):
    case.heldout()["sources"]["traps"].append("traps_15")


def sample_under_no_source(case):
    case.heldout()["samples"].append("traps_15")


def repeated_sample(case):
    case.heldout()["samples"].append("traps_05")


def row_of_another_source(case):
    # traps_10 lies outside the domain, so its rows under design_uniform would leave the gate.
    for row in case.comparisons["points"]:
        if row["sample"] == "traps_10":
            row["source"] = "design_uniform"


def failed_sample(case):
    case.heldout()["samples"].append("traps_15")
    case.heldout()["sources"]["traps"].append("traps_15")
    case.heldout()["failed"].append("traps_15")


def sample_without_rows(case):
    case.heldout()["samples"].append("reaction_diffusion_best_1e07")
    case.heldout()["sources"]["reaction_diffusion"].append("reaction_diffusion_best_1e07")


def sample_not_held_out(case):
    case.comparisons["points"][0]["sample"] = "traps_03"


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
    "no held-out samples": (set_heldout("samples", []), "no samples"),
    "a held-out sample repeated": (repeated_sample, "'samples' names traps_05 more than once"),
    "no sources": (lambda case: case.heldout().pop("sources"), "'sources' is None"),
    "sources that are a list": (set_heldout("sources", [["traps", ["traps_05"]]]), "not an object of source"),
    "sources that are empty": (set_heldout("sources", {}), "not an object of source"),
    "a source of no samples": (set_source("stress", []), "source 'stress' is []"),
    "a source of a number": (set_source("traps", [5]), "source 'traps' is [5]"),
    "a source that is a name": (set_source("traps", "traps_05"), "not a list of sample names"),
    "no reaction_diffusion source": (without_source("reaction_diffusion"), "sources have no reaction_diffusion"),
    "no traps source": (without_source("traps"), "sources have no traps"),
    "no random_workload source": (without_source("random_workload"), "sources have no random_workload"),
    "no stress source": (without_source("stress"), "sources have no stress"),
    "no design_uniform source": (without_source("design_uniform"),
                                 "sources have no design_uniform, and 'not_measured' does not list it"),
    "no not_measured": (lambda case: case.heldout().pop("not_measured"), "heldout has no 'not_measured'"),
    "no not_measured with design_uniform left out": (
        lambda case: (leave_uniform_unmeasured(case), case.heldout().pop("not_measured")),
        "heldout has no 'not_measured'"),
    "not_measured that is null": (set_heldout("not_measured", None), "'not_measured' is None, not an object"),
    "not_measured that is a list": (set_heldout("not_measured", ["design_uniform"]),
                                    "'not_measured' is ['design_uniform'], not an object"),
    "not_measured that is a name": (set_heldout("not_measured", "design_uniform"),
                                    "'not_measured' is 'design_uniform', not an object"),
    "reaction_diffusion not measured": (model_source_unmeasured("reaction_diffusion"),
                                        "'not_measured' lists the model sources reaction_diffusion"),
    "traps not measured": (model_source_unmeasured("traps"), "'not_measured' lists the model sources traps"),
    "random_workload not measured": (model_source_unmeasured("random_workload"),
                                     "'not_measured' lists the model sources random_workload"),
    "stress not measured": (model_source_unmeasured("stress"), "'not_measured' lists the model sources stress"),
    "a model source listed and measured": (set_heldout("not_measured", {"traps": "the flow leaves it out"}),
                                           "'not_measured' lists the model sources traps"),
    "an unknown source not measured": (set_heldout("not_measured", {"design_one": "the flow leaves it out"}),
                                       "'not_measured' lists 'design_one', which are not sources the check knows"),
    "an unknown source beside design_uniform not measured": (uniform_and_unknown_not_measured,
                                                             "'not_measured' lists 'design_one'"),
    "design_uniform not measured and in sources": (uniform_listed_and_measured,
                                                   "sources list design_uniform, which 'not_measured' says the "
                                                   "flow did not measure"),
    "an empty reason": (set_reason("design_uniform", ""), "gives design_uniform the reason '', not a sentence"),
    "a reason of blanks": (set_reason("design_uniform", "  "), "gives design_uniform the reason '  '"),
    "a reason that is null": (set_reason("design_uniform", None), "gives design_uniform the reason None"),
    "a reason that is a number": (set_reason("design_uniform", 5), "gives design_uniform the reason 5"),
    "rows of a source not measured": (rows_of_a_source_not_measured,
                                      "12 points carry the source design_uniform, which the flow did not measure"),
    "outside naming a sample of a source not measured": (outside_of_a_source_not_measured,
                                                         "'outside' names design_uniform_24, which are not "
                                                         "held-out samples"),
    "an unknown source": (unknown_source, "'design_one' are not sources the check knows"),
    "a sample under two sources": (sample_under_two_sources, "traps_05 is under random_workload and under traps"),
    "a sample twice under one source": (sample_twice_under_one_source, "stress_1e06 is under stress twice"),
    "a source listing a sample not held out": (source_of_a_stranger, "traps_15, which are not held-out samples"),
    "a held-out sample under no source": (sample_under_no_source, "samples traps_15 are under no source"),
    "no outside": (lambda case: case.heldout().pop("outside"), "'outside' is None"),
    "outside that is a name": (set_heldout("outside", "traps_10"), "'outside' is 'traps_10'"),
    "outside of a number": (set_heldout("outside", [1.5]), "not a list of sample names"),
    "outside naming a sample not held out": (set_heldout("outside", ["traps_03"]),
                                             "'outside' names traps_03, which are not held-out samples"),
    "outside naming a sample twice": (set_heldout("outside", ["traps_10", "traps_10"]), "more than once"),
    "reaction_diffusion with no rows": (without_rows_of("reaction_diffusion"),
                                        "held-out source reaction_diffusion has no points"),
    "traps with no rows": (without_rows_of("traps"), "held-out source traps has no points"),
    "random_workload with no rows": (without_rows_of("random_workload"),
                                     "held-out source random_workload has no points"),
    "stress with no rows": (without_rows_of("stress"), "held-out source stress has no points"),
    "design_uniform with no rows": (without_rows_of("design_uniform"), "held-out source design_uniform has no points"),
    "random_workload with no setup rows": (without_kind_of("random_workload", "setup"),
                                           "held-out source random_workload has no setup points"),
    "stress with no delay rows": (without_kind_of("stress", "delay"), "held-out source stress has no delay points"),
    "a row under another source than its sample's": (row_of_another_source,
                                                     "4 points give traps_10 the source design_uniform, where "
                                                     "heldout sources list it under traps"),
    "a row with no direct_ps": (drop("points", 3, "direct_ps"), "no 'direct_ps'"),
    "a grid row with no predicted_ps": (drop("grid", 1, "predicted_ps"), "no 'predicted_ps'"),
    "a row with no index": (drop("points", 0, "index"), "no 'index'"),
    "a row with no source": (drop("points", 0, "source"), "no 'source'"),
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
    "no hold points": (without_kind("hold"), "no gated hold points"),
    "no delay points": (without_kind("delay"), "no gated delay points"),
    "a failed held-out sample": (failed_sample, "traps_15 failed their direct run"),
    "a held-out sample with no rows": (sample_without_rows, "reaction_diffusion_best_1e07 have no points"),
    "a row of a sample not held out": (sample_not_held_out, "traps_03, which are not held out"),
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
    # an input that cannot be read is named in the failure
    if not verdict["kinds"]:
        assert f"comparisons {case.folder / 'comparisons.json'}" in verdict["failure"]


def test_missing_file(tmp_path):
    print("holdout: a missing comparisons file fails the check")
    out = tmp_path / "holdout.json"
    status = holdout.main(["--comparisons", str(tmp_path / "nothing.json"), "--out", str(out)])
    verdict = json.loads(out.read_text())
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and "no such file" in verdict["failure"]
    assert verdict["kinds"] == {} and verdict["grid"] is None
    assert verdict["sources"] == {} and verdict["outside"] is None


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
