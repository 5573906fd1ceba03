"""Run report"""

import atexit
import functools
import json
import shutil
import tempfile
from pathlib import Path

import pytest

from wearsheet.check import holdout
from wearsheet.write import plots, report

CASES = Path(__file__).resolve().parent / "cases" / "report"
HOLDOUT_CASE = Path(__file__).resolve().parent / "cases" / "holdout"
AGED_CASE = Path(__file__).resolve().parent / "cases" / "aged" / "summary.json"
FLOW = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt"], "direct": ["tt_traps_worst_1e8"]}


def test_kit_error_sense():
    print("report: an entry above the kit is a positive error, in % for delays and ps for constraints")
    delays, constraints = report.kit_errors(CASES / "reference.tt.csv")
    assert delays == [pytest.approx(10.0), pytest.approx(-10.0)]
    assert constraints == [pytest.approx(-3.0)]


def test_kit_error_missing_or_garbled(tmp_path):
    print("report: a missing, empty or garbled comparison fails")
    with pytest.raises(report.ReportError):
        report.kit_errors(tmp_path / "reference.tt.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(report.ReportError):
        report.kit_errors(empty)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "reference.tt.csv").read_text().replace(",110,", ",fast,"))
    with pytest.raises(report.ReportError):
        report.kit_errors(garbled)


def test_histogram_edges():
    print("report: each error falls in the bin that starts at or below it")
    rows = dict(report.histogram_rows([-3.0, -2.0, 0.0, 1.99, 2.0, 25.0], [-2, 0, 2]))
    assert rows == {"below -2": 1, "-2 to 0": 1, "0 to 2": 2, "2 and above": 2}


@pytest.mark.parametrize("values", [[[3.0, -4.0], [1.0, None]], [[-4.0, 3.0], [None, 1.0]]])
def test_constraint_range_both_orders(values):
    print(f"report: least and greatest of {values}, skipping empty entries")
    tables = {"constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising", "rise_constraint": values,
                               "fall_constraint": [[2.0]]}]}
    rows = report.constraint_ranges(tables)
    assert rows[0] == ("D", "any", "setup_rising", "rise", -4.0, 3.0)

    # a table under a condition, and the written group without one
    tables["constraints"][0].update(when="!SE & SI", related="CLK", index_1=[5.0, 10.0], index_2=[5.0, 10.0],
                                    fall_constraint=[[2.0, 2.0], [2.0, 2.0]])
    rows = report.constraint_ranges(tables)
    assert rows[0] == ("D", "!SE & SI", "setup_rising", "rise", -4.0, 3.0)
    assert rows[2] == ("D", "any", "setup_rising", "rise", -4.0, 3.0)


def test_constraint_range_of_the_worse_group():
    print("report: the group without a when ranges over the greater of two conditions' entries, in both orders")
    low = {"pin": "SE", "related": "CLK", "timing_type": "setup_rising", "when": "D & !SI", "index_1": [5.0, 10.0],
           "index_2": [5.0], "rise_constraint": [[17.9], [-8.0]], "fall_constraint": [[1.0], [2.0]]}
    high = dict(low, when="!D & SI", rise_constraint=[[-32.6], [4.0]], fall_constraint=[[3.0], [0.5]])
    for pair in ([low, high], [high, low]):
        rows = report.constraint_ranges({"constraints": pair})
        assert ("SE", "any", "setup_rising", "rise", 4.0, 17.9) in rows
        assert ("SE", "any", "setup_rising", "fall", 2.0, 3.0) in rows

    # An entry that one condition lacks is left out of the worse group's range.
    high["rise_constraint"] = [[None], [4.0]]
    rows = report.constraint_ranges({"constraints": [low, high]})
    assert ("SE", "any", "setup_rising", "rise", 4.0, 4.0) in rows


KINDS = {"setup": {"jobs": 2, "entries": 98, "transients": 532, "core_seconds": 159.6, "yardstick_seconds": 0.2,
                   "greatest": 12},
         "delay": {"jobs": 13, "entries": 169, "transients": 182, "core_seconds": 91.0, "yardstick_seconds": 0.25,
                   "greatest": 1}}


SOURCE_TRANSIENTS = {"design_one": 800, "design_uniform": 1400, "reaction_diffusion": 1200, "traps": 2400,
                     "random_workload": 1600, "stress": 200}


def budget_of(total=12800):
    """A budget verdict whose steps add up to the total, the fresh tables taking what the others leave"""
    samples = sum(SOURCE_TRANSIENTS.values())
    counts = {"states": (8, 200), "direct": (20, 1500), "samples": (30, samples), "committed": (2, 400),
              "faults": (6, 500)}
    counts = dict(fresh=(40, total - sum(transients for _, transients in counts.values())), **counts)
    names = {"fresh": "fresh tables", "states": "states", "direct": "direct aged corner", "samples": "aged samples",
             "committed": "held-out vectors of the committed models", "faults": "fault runs"}
    steps = [dict(step=step, name=names[step], jobs=jobs, transients=transients)
             for step, (jobs, transients) in counts.items()]
    sources = [dict(cell=FLOW["cells"][0], source=source, samples=5, transients=transients)
               for source, transients in SOURCE_TRANSIENTS.items()]
    return {"check": "budget", "verdict": "pass" if total <= 12800 else "fail", "bound": 6.0,
            "rows": [{"cell": FLOW["cells"][0], "corner": "tt", "transients": 1061, "entries": 196,
                      "greatest": 12, "mean": 1061 / 196, "met": True}],
            "ceiling": 12800, "aim": 11000, "steps": steps, "sources": sources, "transients": total}


@functools.cache
def aged_plots():
    """The degradation plots of the aged fixture, drawn once for every report test since a drawing takes seconds"""
    folder = Path(tempfile.mkdtemp(prefix="wearsheet-report-plots-"))
    atexit.register(shutil.rmtree, folder, ignore_errors=True)
    return plots.degradation_plots(json.loads(AGED_CASE.read_text()), folder)


def build_folder(tmp_path, run="ci-test", figures=None):
    build = tmp_path / "build"
    (build / "runs" / run).mkdir(parents=True)
    summary = {"run": run, "cells": [{"cell": FLOW["cells"][0], "corner": "tt", "core_seconds": 600, "jobs": 28,
                                      "failed": 0, "kinds": KINDS},
                                     {"cell": FLOW["cells"][0], "corner": "tt_traps_worst_1e8", "core_seconds": 354.0,
                                      "jobs": 20, "failed": 0, "kinds": KINDS}],
               "jobs": {"one": {"retried": True}, "two": {"retried": False}}}
    (build / "runs" / run / "summary.json").write_text(json.dumps(summary))
    (build / "aged").mkdir()
    (build / "aged" / "summary.json").write_text(AGED_CASE.read_text())
    (build / "plots").mkdir()
    for drawn in aged_plots():
        shutil.copyfile(drawn, build / "plots" / drawn.name)
    (build / "checks").mkdir()
    (build / "checks" / "budget.json").write_text(json.dumps(budget_of()))
    sample = {"check": "sample", "verdict": "pass", "bound_ps": 0.5, "committed": "models/asap7_seq_R_tt.lib",
              "greatest": {"cell": FLOW["cells"][0], "pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
                           "when": None, "table": "fall_constraint", "move_ps": 0.4414, "index_1": 40.0,
                           "index_2": 80.0, "built": 1.0, "committed": 1.4414}}
    (build / "checks" / "sample.json").write_text(json.dumps(sample))
    faults = {"check": "faults", "verdict": "pass",
              "faults": [{"name": "chi_swapped", "item": "DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise",
                          "points": 49, "least_ratio": 40 / 15,
                          "least_point": {"row": 4, "column": 6, "slew_ps": 80.0, "load_ff": 46.08, "table_ps": 300.0,
                                          "faulted_ps": 260.0, "move_ps": 40.0, "bound_ps": 15.0},
                          "met": True}]}
    (build / "checks" / "faults.json").write_text(json.dumps(faults))
    (build / "checks" / "digests.json").write_text(json.dumps(DIGESTS))
    (build / "checks" / "vectors.json").write_text(json.dumps(VECTORS))
    folder = build / "signoff" / "wearsheet"
    (folder / "models").mkdir(parents=True)
    signoff = {"verdict": "PASS", "figures": figures if figures is not None else {"kit_median_error_tt_plain_pct": 4.0},
               "checks": {"arcs": {"status": "pass", "items": []}}}
    (folder / "report.json").write_text(json.dumps(signoff))
    (folder / "models" / "reference.tt.csv").write_text((CASES / "reference.tt.csv").read_text())
    (build / "tables" / "tt").mkdir(parents=True)
    tables = {"delays": DELAYS, "constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising",
                                                 "rise_constraint": [[1.0]], "fall_constraint": [[2.0]]}]}
    (build / "tables" / "tt" / f"{FLOW['cells'][0]}.json").write_text(json.dumps(tables))
    return build


def test_report_names_its_run(tmp_path):
    print("report: the report names its run and states the kit median, the counts and the move against the sample")
    build = build_folder(tmp_path)
    path = report.write_report(FLOW, "ci-test", build, tmp_path / "reports", wall_seconds=120)
    text = path.read_text()
    assert "# Run ci-test" in text and "4.00%" in text and "10.0 core-minutes" in text and "2.0 minutes" in text
    assert "5.41 on the mean over the four tables (budget 6), greatest 12, met" in text
    assert "| Jobs rerun with gear after a failed try | 1 of 2 |" in text
    assert "| Stress library of tt_stress | predicted from the product path's shifts with no ngspice run |" in text
    assert "greatest move 0.441 ps, at hold_rising fall_constraint of D at (40, 80) ps" in text
    assert "| chi_swapped | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 2.667 | 80 ps, 46.08 fF | " \
           "300.00 | 260.00 | 15.00 | yes |" in text


def test_transient_figures_by_hand(tmp_path):
    print("report: 532 setup transients for 98 entries are 5.43 an entry, and 159.6 s over 532 transients "
          "of a 0.2 s yardstick is 1.50")
    build = build_folder(tmp_path)
    text = report.write_report(FLOW, "ci-test", build, tmp_path / "reports").read_text()
    assert "| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 2.7 | 200 | 1.50 |" in text
    assert "| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.5 | 250 | 2.00 |" in text


def test_committed_models_section(tmp_path):
    print("report: the committed models' section names each model's run and digests and each vector's classes")
    build = build_folder(tmp_path)
    text = report.write_report(FLOW, "ci-test", build, tmp_path / "reports").read_text()
    assert "| `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json` | ageing-test | every file unchanged |" in text
    assert "| tt_0p63 | traps_05 (traps) | hold | 4 | -0.750 | hold_rising/D/data/fall | (6, 1) | 0.375 | yes |" in text
    assert "The vectors' verdict is pass, the digests' pass." in text
    assert ("| tt_0p77 | traps_45 (traps) | hold | 4 | -2.200 | hold_rising/D/data/fall | (6, 1) | 1.100 | no, left out "
            "of the supply's libraries, not gated |") in text


def test_aged_libraries_section(tmp_path):
    print("report: the section on the aged libraries follows the committed models, its plots are copied beside the "
          "report, and the Not run paragraph keeps SDF and the timed paths alone")
    build = build_folder(tmp_path)
    path = report.write_report(FLOW, "ci-test", build, tmp_path / "reports")
    text = path.read_text()
    assert text.index("## Committed ageing models") < text.index("## Aged libraries and degradation") \
        < text.index("## Not run")
    for base in ("tt", "tt_0p77"):
        name = f"degradation_DFFHQNx1_ASAP7_75t_R_{base}.png"
        assert f"(ci-test/{name})" in text and (path.parent / "ci-test" / name).is_file()
    assert ("The other cells' aged libraries, SDF and the timed paths are not built yet. Each stands in "
            "`signoff/pending` with its reason.") in text
    not_run = text[text.index("## Not run"):]
    assert "Verilog" not in not_run and "other presets and lifetimes" not in not_run


def test_report_refuses_a_missing_aged_summary(tmp_path):
    print("report: the CI report of a build without the summary of make aged-libs fails, naming the file")
    build = build_folder(tmp_path)
    (build / "aged" / "summary.json").unlink()
    with pytest.raises(report.ReportError, match="aged/summary.json: missing"):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")


def test_report_refuses_a_missing_degradation_plot(tmp_path):
    print("report: the CI report of a build without a degradation plot of make aged-libs fails, naming the plot")
    build = build_folder(tmp_path)
    (build / "plots" / "degradation_DFFHQNx1_ASAP7_75t_R_tt.png").unlink()
    with pytest.raises(report.ReportError, match="degradation_DFFHQNx1_ASAP7_75t_R_tt.png: missing"):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")


@pytest.mark.parametrize("name", ["budget.json", "sample.json", "faults.json", "digests.json", "vectors.json"])
def test_report_refuses_missing_check(tmp_path, name):
    print(f"report: a missing or empty {name} fails")
    build = build_folder(tmp_path)
    (build / "checks" / name).unlink()
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")
    (build / "checks" / name).write_text("{}")
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")


def test_report_refuses_another_run_or_missing_figure(tmp_path):
    print("report: a summary of another run, a missing signoff report or a missing median fails")
    build = build_folder(tmp_path)
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-other", build, tmp_path / "reports")
    build = build_folder(tmp_path / "second", figures={})
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")
    (build / "signoff" / "wearsheet" / "report.json").unlink()
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")


DIGESTS = {"check": "digests", "verdict": "pass", "failure": None,
           "models": [{"model": "models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json", "cell": "DFFHQNx1_ASAP7_75t_R",
                       "run": "ageing-test", "changed": [], "failure": None}]}


def vector_kind(error, count=4):
    return {"count": count, "median_ps": abs(error) / 2, "missed": 0, "met": True,
            "worst": {"sample": "traps_05", "source": "traps", "table": "hold_rising/D/data/fall", "index": [6, 1],
                      "error_ps": error}}


VECTORS = {"check": "vector", "verdict": "pass", "failure": None,
           "vectors": [{"corner": "tt_0p63", "sample": "traps_05", "source": "traps", "model": "models/x.json",
                        "kinds": {"delay": vector_kind(0.5), "slew": vector_kind(-0.25), "setup": vector_kind(1.25),
                                  "hold": vector_kind(-0.75)}, "left_out": [], "missed": []},
                       {"corner": "tt_0p77", "sample": "traps_45", "source": "traps", "model": "models/y.json",
                        "kinds": {"delay": vector_kind(0.5), "slew": vector_kind(-0.25), "setup": vector_kind(1.25),
                                  "hold": dict(vector_kind(-2.2), missed=1, met=False)}, "left_out": ["hold"],
                        "missed": []}]}


# Each side state is the slower one at one point of each table, so a range taken from one state alone shows.
DELAYS = [{"related": "CLK", "output": "QN", "states": [
    {"name": "a", "cell_rise": [[10.0, 30.0]], "rise_transition": [[5.0, 7.0]], "cell_fall": [[12.0, 20.0]],
     "fall_transition": [[6.0, 8.0]]},
    {"name": "b", "cell_rise": [[11.0, 25.0]], "rise_transition": [[4.0, 9.0]], "cell_fall": [[13.0, 19.0]],
     "fall_transition": [[3.0, 9.0]]}]}]

RELEASE = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt", "ss"]}
RELEASE_FIGURES = {"kit_median_error_tt_plain_pct": 4.0, "kit_median_error_ss_plain_pct": 6.5}


def release_folder(tmp_path, figures=RELEASE_FIGURES):
    """The CI folder of build_folder with an ss corner added to the tables and signoff's comparison"""
    build = build_folder(tmp_path, run="release-test", figures=figures)
    (build / "tables" / "ss").mkdir()
    tables = {"delays": DELAYS, "constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising",
                                                 "rise_constraint": [[-3.0, 7.5]], "fall_constraint": [[2.0, 2.5]]}]}
    (build / "tables" / "ss" / f"{RELEASE['cells'][0]}.json").write_text(json.dumps(tables))
    folder = build / "signoff" / "wearsheet"
    (folder / "models" / "reference.ss.csv").write_text((CASES / "reference.tt.csv").read_text())
    return build, folder


def test_release_report_names_its_run(tmp_path):
    print("report: a release report names its run and gives each corner's kit median, constraint ranges and counts")
    build, folder = release_folder(tmp_path)
    path = report.write_release_report(RELEASE, "release-test", build, tmp_path / "reports", folder)
    text = path.read_text()
    assert path.name == "release-test.md" and "# Release run release-test" in text
    assert "| tt | 4.00% | 10% |" in text and "| ss | 6.50% | 10% |" in text
    assert "| ss | D | any | setup_rising | rise | -3.0 | 7.5 |" in text
    assert "| ss | CLK to QN | cell_rise | 11.0 | 30.0 |" in text and "| ss | CLK to QN | rise_transition | 4.0 | 7.0 |" in text
    assert "| ss | CLK to QN | cell_fall | 13.0 | 20.0 |" in text and "| ss | CLK to QN | fall_transition | 3.0 | 8.0 |" in text
    assert "| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 2.7 | 200 | 1.50 |" in text
    assert "10.0 core-minutes" in text and "| signoff | PASS |" in text


def test_release_report_of_a_supply_without_kit_tables(tmp_path):
    print("report: a release corner at 0.63 V has no kit median, and gives its delay ranges and transient counts")
    build, folder = release_folder(tmp_path)
    (build / "tables" / "ss").rename(build / "tables" / "tt_0p63")
    summary = json.loads((build / "runs" / "release-test" / "summary.json").read_text())
    summary["cells"] = [dict(entry, corner="tt_0p63") for entry in summary["cells"]]
    (build / "runs" / "release-test" / "summary.json").write_text(json.dumps(summary))
    flow = {"cells": RELEASE["cells"], "corners": ["tt_0p63"]}
    text = report.write_release_report(flow, "release-test", build, tmp_path / "reports", folder).read_text()
    assert "| tt_0p63 | the kit has no tables at this corner | none |" in text
    assert "| tt_0p63 | CLK to QN | cell_rise | 11.0 | 30.0 |" in text
    assert "| DFFHQNx1_ASAP7_75t_R | tt_0p63 | setup | 2 | 98 | 532 | 5.43 | 12 | 2.7 | 200 | 1.50 |" in text


def test_release_report_refuses_a_missing_corner_or_run(tmp_path):
    print("report: a release report without the ss median, of another run, or without signoff's report fails")
    build, folder = release_folder(tmp_path, figures={"kit_median_error_tt_plain_pct": 4.0})
    with pytest.raises(report.ReportError, match="kit_median_error_ss_plain_pct"):
        report.write_release_report(RELEASE, "release-test", build, tmp_path / "reports", folder)
    build, folder = release_folder(tmp_path / "second")
    with pytest.raises(report.ReportError):
        report.write_release_report(RELEASE, "release-other", build, tmp_path / "reports", folder)
    (folder / "report.json").unlink()
    with pytest.raises(report.ReportError):
        report.write_release_report(RELEASE, "release-test", build, tmp_path / "reports", folder)


@pytest.mark.parametrize("total, verdict", [(12800, "met"), (12801, "missed")])
def test_budget_ceiling(tmp_path, total, verdict):
    print(f"report: CI's {total} transients meet the ceiling of 12800 or not: {verdict}")
    build = build_folder(tmp_path)
    (build / "checks" / "budget.json").write_text(json.dumps(budget_of(total)))
    text = report.write_report(FLOW, "ci-test", build, tmp_path / "reports").read_text()
    assert f"| fresh tables | 40 | {total - 10200} |" in text and "| aged samples | 30 | 7600 |" in text
    assert "| aged samples of design_uniform | 5 | 1400 |" in text and "| aged samples of traps | 5 | 2400 |" in text
    assert "| held-out vectors of the committed models | 2 | 400 |" in text and "| fault runs | 6 | 500 |" in text
    assert f"| Total | 106 | {total} |" in text
    assert f"| Ceiling of the budget check | | 12800, {verdict} |" in text
    assert f"| Aim, reported only | | 11000, {total - 11000} over |" in text


@pytest.mark.parametrize("total, against", [(10999, "1 under"), (11000, "at the aim"), (11001, "1 over")])
def test_budget_aim(tmp_path, total, against):
    print(f"report: CI's {total} transients against the aim of 11000 are {against}, and meet the ceiling")
    build = build_folder(tmp_path)
    (build / "checks" / "budget.json").write_text(json.dumps(budget_of(total)))
    text = report.write_report(FLOW, "ci-test", build, tmp_path / "reports").read_text()
    assert f"| Aim, reported only | | 11000, {against} |" in text
    assert "| Ceiling of the budget check | | 12800, met |" in text


def test_budget_outside_ci_is_not_judged(tmp_path):
    print("report: a run that is not CI's shows 12801 transients against the ceiling as not judged")
    build = build_folder(tmp_path)
    budget = dict(budget_of(12801), judged=False, verdict="pass")
    (build / "checks" / "budget.json").write_text(json.dumps(budget))
    text = report.write_report(FLOW, "ci-test", build, tmp_path / "reports").read_text()
    assert "| Ceiling of the budget check | | 12800, missed, not judged |" in text
    assert "does not judge it" in text


def no_steps(budget):
    del budget["steps"]


def step_missing(budget):
    budget["steps"] = [row for row in budget["steps"] if row["step"] != "faults"]


def step_garbled(budget):
    budget["steps"][0]["transients"] = "3000"


def total_apart(budget):
    budget["transients"] += 1


def sources_apart(budget):
    budget["sources"][0]["transients"] += 1


def no_sources(budget):
    budget["sources"] = []


def no_ceiling(budget):
    del budget["ceiling"]


def judged_garbled(budget):
    budget["judged"] = "no"


@pytest.mark.parametrize("spoil", [no_steps, step_missing, step_garbled, total_apart, sources_apart, no_sources,
                                   no_ceiling, judged_garbled])
def test_budget_steps_missing_or_garbled(tmp_path, spoil):
    print(f"report: a budget verdict with {spoil.__name__.replace('_', ' ')} fails")
    build = build_folder(tmp_path)
    budget = budget_of()
    spoil(budget)
    (build / "checks" / "budget.json").write_text(json.dumps(budget))
    with pytest.raises(report.ReportError):
        report.write_report(FLOW, "ci-test", build, tmp_path / "reports")


GATED = ("reaction_diffusion", "traps", "random_workload", "stress")
UNIFORM = [f"design_uniform_{k:02d}" for k in range(24, 30)]
REASON = ("the flow leaves out the held-out uniform vectors, which lie outside the validated domain and give a "
          "figure and no gate, to keep CI's transients under their ceiling, and make datasheet measures them")


def gate_class(kind, source, error_ps, sample, met=True, count=8, median_ps=0.2):
    table = {"delay": "CLK-QN/data/cell_rise", "slew": "CLK-QN/data/rise_transition",
             "setup": "setup_rising/D/data/fall", "hold": "hold_rising/D/data/rise"}[kind]
    worst = dict(error_ps=error_ps, sample=sample, source=source, table=table, index=[6, 1])
    return dict(count=count, worst=worst, median_ps=median_ps, missed=0 if met else 1, met=met)


def gate_source(source, names, outside=0, gated=True, error_ps=-0.5):
    kinds = {kind: gate_class(kind, source, error_ps, names[0]) for kind in report.KINDS} if gated else {}
    return dict(measured=True, samples=names, outside=outside, gated=gated, kinds=kinds, missed=0)


def holdout_of(uniform_first=False, inside=0, measured=True):
    """The held-out verdict with every source, the uniform source's samples outside the domain but the first
    inside ones, or the uniform source not measured"""
    sources = {source: gate_source(source, [f"{source}_a", f"{source}_b"], outside=int(source == "stress"))
               for source in GATED}
    sources["traps"]["kinds"]["delay"] = gate_class("delay", "traps", -1.164, "traps_30", count=128, median_ps=0.127)
    sources["traps"]["kinds"]["hold"] = gate_class("hold", "traps", -2.0, "traps_35", met=False)
    uniform = gate_source("design_uniform", UNIFORM, outside=len(UNIFORM) - inside, gated=inside > 0, error_ps=-0.25)
    sources = dict(design_uniform=uniform, **sources) if uniform_first else dict(sources, design_uniform=uniform)
    figures = {kind: gate_class(kind, "design_uniform", 7.5, UNIFORM[-1], met=False) for kind in report.KINDS}
    outside = dict(samples=UNIFORM[inside:], figures=dict(design_uniform=dict(samples=UNIFORM[inside:], kinds=figures)))
    if not measured:
        sources["design_uniform"] = dict(measured=False, reason=REASON)
        outside = dict(samples=[], figures={})
    worst = dict(error_ps=-1.164, sample="traps_30", source="traps", table="CLK-QN/data/cell_rise", index=[5, 4])
    return dict(check="holdout", verdict="pass", left_out=["hold"], sources=sources, outside=outside,
                kinds={"delay": dict(count=128, worst=worst, median_ps=0.127, met=True),
                       "hold": dict(count=128, worst=worst, median_ps=0.127, met=False)},
                grid=dict(corner="tt_traps_worst_1e8",
                          tables=[dict(table="CLK-QN/data/cell_fall", count=49, met=True,
                                       worst=dict(error_ps=4.715, index=[6, 6]))]))


def comparisons_of(inside=0, measured=True):
    names = {source: [f"{source}_a", f"{source}_b"] for source in GATED}
    names["design_uniform"] = UNIFORM
    outside = UNIFORM[inside:] + ["stress_a"]
    not_measured = {}
    if not measured:
        del names["design_uniform"]
        outside, not_measured = ["stress_a"], {"design_uniform": REASON}
    return dict(run="ci-test", heldout=dict(samples=[name for group in names.values() for name in group], failed=[],
                                            sources=names, outside=outside,
                                            distances={name: 1.0 for group in names.values() for name in group},
                                            not_measured=not_measured),
                domain=dict(limit=24.5, farthest="traps worst 1e+08 s", vectors=412))


def curve_of(measured=True):
    rows = []
    for count, error in ((31, 2.0), (122, -0.5)):
        sources = {source: {kind: dict(error_ps=error, sample=f"{source}_a", ratio=0.25) for kind in report.KINDS}
                   for source in GATED + ("design_uniform",)}
        sources["design_uniform"]["setup"]["error_ps"] = 9.25
        if not measured:
            del sources["design_uniform"]
        rows.append(dict(share=count / 122, samples=count, refused=None, sources=sources,
                         kinds={kind: dict(error_ps=error, sample="traps_05", ratio=0.25) for kind in report.KINDS}))
    return dict(rows=rows)


def sample_folder(tmp_path, uniform_first=False, inside=0, measured=True):
    """The CI folder of build_folder with the samples, fits, gate, comparisons and learning curve of one cell,
    the held-out uniform vectors measured or not"""
    build = build_folder(tmp_path)
    cell = FLOW["cells"][0]
    path = build / "samples" / "tt" / f"{cell}.json"
    path.parent.mkdir(parents=True)
    sources = [dict(source="traps", samples=50, training=40, heldout=10, failed=[], transients=2400,
                    constraint_entries=320, constraint_trials=1616, trials_per_entry=1616 / 320, greatest_trials=6,
                    core_seconds=900.0, yardstick_seconds=0.15)]
    records = [dict(name=f"traps_{k:02d}", source="traps", failed=[], largest_u=0.1 * k, largest_transistor="M3")
               for k in range(5)]
    samples = dict(vdd=0.7, reach=dict(volts=0.1367, stress=0.09995, trap_percentile=0.1367, draws=1000,
                                       percentile=99, preset="worst", lifetime=1e8),
                   reach_u=0.35, sources=sources, samples=records)
    path.write_text(json.dumps(samples))
    (build / "fit" / "tt").mkdir(parents=True)
    models = {"CLK-QN/data/cell_rise": dict(kind="delay", form="delay", rows=1098, samples=122, alpha=1.78),
              "CLK-QN/data/rise_transition": dict(kind="slew", form="delay", rows=1098, samples=122, alpha=0.0562),
              "hold_rising/D/data/rise": dict(kind="hold", form="constraint", rows=274, samples=74, alpha=0.0178),
              "setup_rising/D/data/fall": dict(kind="setup", form="constraint", rows=274, samples=74, alpha=0.1)}
    (build / "fit" / "tt" / f"{cell}.json").write_text(json.dumps(dict(models=models, left_out={})))
    (build / "fit" / "tt" / f"{cell}.comparisons.json").write_text(json.dumps(comparisons_of(inside, measured)))
    (build / "fit" / "tt" / f"{cell}.learning.json").write_text(json.dumps(curve_of(measured)))
    (build / "checks" / "holdout.json").write_text(json.dumps(holdout_of(uniform_first, inside, measured)))
    summary = json.loads((build / "runs" / "ci-test" / "summary.json").read_text())
    summary["samples"] = [dict(cell=cell, corner="tt", path=str(path), sources=sources)]
    summary["predictions"] = [dict(corner="tt_rd_worst_1e8", seconds=0.09)]
    (build / "runs" / "ci-test" / "summary.json").write_text(json.dumps(summary))
    return build


def sample_text(build, flow=None):
    flow = flow or dict(FLOW, samples=True, direct=["tt_traps_worst_1e8"])
    summary = json.loads((build / "runs" / "ci-test" / "summary.json").read_text())
    return "\n".join(report.sample_lines(flow, "ci-test", build, summary))


def test_sample_figures_by_hand(tmp_path):
    print("report: 1616 trials over 320 aged entries are 5.05 an entry, 900 s over 2400 transients of a 0.15 s "
          "yardstick is 2.50, and 354 s of direct run over a 0.09 s prediction is a ratio of 3933")
    text = sample_text(sample_folder(tmp_path))
    assert "| traps | 50 | 40 | 10 | 0 | 2400 | 320 | 5.05 | 6 | 15.0 | 2.50 |" in text
    assert ("All sources: 2400 transients and 15.0 core-minutes, 5.05 trials an aged setup or hold entry on the mean "
            "over 320 entries") in text
    assert "| traps | 0.000 | 0.200 | 0.400 | traps_04 (0.400, M3) |" in text
    assert "| tt_rd_worst_1e8 | 0.09 | 5.9 (tt_traps_worst_1e8) | 3933 |" in text
    assert ("Hold misses its bounds at the held-out points or over the direct grid below, so every predicted library "
            "leaves it out, and it stands on the pending list with this error. The delay tables are written") in text
    assert "| CLK-QN/data/cell_fall | 49 | +4.715 | (6, 6) | yes |" in text


def test_heldout_rows_of_each_source(tmp_path):
    print("report: the held-out table has a row for each gated source and class, met or not, and the held-out "
          "points are those of the sample design")
    text = sample_text(sample_folder(tmp_path))
    assert "setup and hold at (2,4), (4,2), (6,1) and (1,6)" in text and "(1,1)" not in text
    assert "train at the corners and the centre of the grid" in text
    for source in GATED:
        for kind in report.KINDS:
            assert f"| {source} | {kind} | " in text, f"no row of {kind} of {source}"
    assert ("| traps | delay | 128 | -1.164 | traps_30 | CLK-QN/data/cell_rise | (6, 1) | 0.127 | yes |") in text
    assert "| traps | hold | 8 | -2.000 | traps_35 | hold_rising/D/data/rise | (6, 1) | 0.200 | no |" in text
    assert "| stress | setup | 8 | -0.500 | stress_a | setup_rising/D/data/fall | (6, 1) | 0.200 | yes |" in text
    assert ("The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. A held-out "
            "sample of design_uniform is gated only inside the validated domain") in text


@pytest.mark.parametrize("uniform_first", [False, True])
def test_uniform_source_outside_the_domain(tmp_path, uniform_first):
    print(f"report: design_uniform {'first' if uniform_first else 'last'} in the verdict is shown last, outside the "
          "domain and not gated, with its figure and not a verdict")
    text = sample_text(sample_folder(tmp_path, uniform_first=uniform_first))
    rows = text.split("| Source | Class |")[1].split("\n\n")[0].split("\n")[2:]
    sources = [row.split(" | ")[0].removeprefix("| ") for row in rows]
    assert len(sources) == 5 * 4
    assert sources[-4:] == ["design_uniform (outside the validated domain, not gated)"] * 4
    assert all(not source.startswith("design_uniform") for source in sources[:-4])
    assert ("| design_uniform (outside the validated domain, not gated) | setup | 8 | +7.500 | design_uniform_29 | "
            "setup_rising/D/data/fall | (6, 1) | 0.200 | figure outside the domain |") in text
    assert "| 122 | design_uniform (outside the domain) | +9.250 | -0.500 |" in text


def test_uniform_source_partly_inside(tmp_path):
    print("report: design_uniform with 2 of 6 samples inside the domain has gated rows and rows of its figure")
    text = sample_text(sample_folder(tmp_path, inside=2))
    assert ("| design_uniform (inside the validated domain, gated) | hold | 8 | -0.250 | design_uniform_24 | "
            "hold_rising/D/data/rise | (6, 1) | 0.200 | yes |") in text
    assert "| design_uniform (outside the validated domain, not gated) | hold | 8 | +7.500 |" in text
    assert "| 31 | design_uniform (4 of 6 outside the domain) | +9.250 | +2.000 |" in text
    assert "and 4 of 6 of design_uniform." in text


UNMEASURED_ROW = (f"| design_uniform | every class | none | not measured in this run, {REASON} | | | | | "
                  "not measured |")


@pytest.mark.parametrize("uniform_first", [False, True])
def test_uniform_source_not_measured(tmp_path, uniform_first):
    print(f"report: design_uniform not measured, {'first' if uniform_first else 'last'} in the verdict, has one row "
          "last in the held-out table with its reason, and the domain sentence and learning curve go without it")
    build = sample_folder(tmp_path, uniform_first=uniform_first, measured=False)
    verdict = json.loads((build / "checks" / "holdout.json").read_text())
    assert (list(verdict["sources"])[0] == "design_uniform") is uniform_first
    text = sample_text(build)
    rows = text.split("| Source | Class |")[1].split("\n\n")[0].split("\n")[2:]
    print(f"  {rows[-1]}")
    assert len(rows) == 4 * 4 + 1 and rows[-1] == UNMEASURED_ROW
    assert ("The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. The "
            "held-out samples of design_uniform were not measured in this run, so it gives neither a gate nor a "
            "figure. The gate's verdict is pass.") in text
    assert "gated only inside the validated domain" not in text
    assert ("Outside it lie 0 of 2 held-out samples of reaction_diffusion, 0 of 2 of traps, 0 of 2 of "
            "random_workload and 1 of 2 of stress.") in text
    assert "| 31 | stress (1 of 2 outside the domain) | +2.000 | +2.000 |" in text
    assert "| 122 | random_workload | -0.500 | -0.500 |" in text
    assert "design_uniform was not measured in this run." in text and "no held-out points" not in text
    assert not any(line.startswith("| 31 | design_uniform") or line.startswith("| 122 | design_uniform")
                   for line in text.splitlines())


def test_report_without_uniform_writes(tmp_path):
    print("report: the whole report of a run that did not measure design_uniform is written with its row")
    build = sample_folder(tmp_path, measured=False)
    flow = dict(FLOW, samples=True, direct=["tt_traps_worst_1e8"])
    path = report.write_report(flow, "ci-test", build, tmp_path / "reports")
    text = path.read_text()
    print(f"  wrote {path}, {len(text.splitlines())} lines")
    assert path.name == "ci-test.md" and UNMEASURED_ROW in text and "## Learning curve" in text


@pytest.mark.parametrize("measured", [True, False])
def test_gate_verdict_as_the_check_writes_it(tmp_path, measured):
    state = "measured" if measured else "not measured"
    print(f"report: the held-out gate's own verdict on its case, design_uniform {state}, gives the held-out table")
    comparisons = json.loads((HOLDOUT_CASE / "comparisons.json").read_text())
    heldout = comparisons["heldout"]
    if not measured:
        names = heldout["sources"].pop("design_uniform")
        heldout["samples"] = [name for name in heldout["samples"] if name not in names]
        heldout["outside"] = [name for name in heldout["outside"] if name not in names]
        heldout["not_measured"] = {"design_uniform": REASON}
        comparisons["points"] = [row for row in comparisons["points"] if row["source"] != "design_uniform"]
    (tmp_path / "comparisons.json").write_text(json.dumps(comparisons))
    out = tmp_path / "holdout.json"
    assert holdout.main(["--comparisons", str(tmp_path / "comparisons.json"), "--out", str(out)]) == 0
    found = report.gate_sources(json.loads(out.read_text()))
    _, table = report.gate_lines(json.loads(out.read_text()), found)
    print(f"  {table[-1]}")
    assert [entry["source"] for entry in found] == list(GATED) + ["design_uniform"]
    if measured:
        assert table[-1].startswith("| design_uniform (outside the validated domain, not gated) | hold | 2 |")
        assert len(table) == 2 + 4 * 4 + 4 + 4
    else:
        assert table[-1] == UNMEASURED_ROW and len(table) == 2 + 4 * 4 + 1


def test_gated_class_without_points(tmp_path):
    print("report: a gated source without hold points says so and is not met")
    build = sample_folder(tmp_path)
    spoil_json(build / "checks" / "holdout.json", lambda content: content["sources"]["traps"]["kinds"].pop("hold"))
    text = sample_text(build)
    assert "| traps | hold | none | no points | | | | | no |" in text


def test_validated_domain_sentence(tmp_path):
    print("report: the domain's limit, its farthest vector, its count and each source's samples outside it")
    text = sample_text(sample_folder(tmp_path))
    assert "is built from 412 vectors" in text
    assert "is at most the limit 24.5, the distance of traps worst 1e+08 s, the farthest of them" in text
    assert "| 31 | stress (1 of 2 outside the domain) | +2.000 | +2.000 |" in text
    assert ("Outside it lie 0 of 2 held-out samples of reaction_diffusion, 0 of 2 of traps, 0 of 2 of "
            "random_workload, 1 of 2 of stress and 6 of 6 of design_uniform.") in text


def test_learning_curve_by_source(tmp_path):
    print("report: the learning curve gives the gated worst of each class and each source's setup and hold")
    text = sample_text(sample_folder(tmp_path))
    assert "| 31 | +2.000 | +2.000 | +2.000 | +2.000 |" in text
    assert "| 122 | -0.500 | -0.500 | -0.500 | -0.500 |" in text
    assert "| 31 | traps | +2.000 | +2.000 |" in text and "| 122 | random_workload | -0.500 | -0.500 |" in text
    assert "| 31 | design_uniform (outside the domain) | +9.250 | +2.000 |" in text


def test_regression_forms(tmp_path):
    print("report: the regression paragraph says setup and hold take the constraint form, from each fit's form")
    text = sample_text(sample_folder(tmp_path))
    assert ("Delay and slew take the delay form, the features above, and setup and hold take the constraint form, "
            "which adds u times the square root of each slew") in text
    assert "| setup_rising/D/data/fall | constraint | 274 | 74 | 0.1 |" in text
    assert "| CLK-QN/data/cell_rise | delay | 1098 | 122 | 1.78 |" in text

    # a hold fit of the delay form is named apart
    fitted = {"models": {"a": dict(kind="setup", form="constraint"), "b": dict(kind="hold", form="delay")}}
    assert report.form_text(fitted, "fit") == ("Hold takes the delay form, the features above, and setup takes "
                                               "the constraint form, which adds u times the square root of each "
                                               "slew, u times the logarithm of the data slew times the clock slew, "
                                               "u times the data slew times the logarithm of the clock slew and u "
                                               "times the square root of the product of the slews.")


def test_sample_lines_need_the_gate(tmp_path):
    print("report: a run with samples and no held-out verdict fails")
    build = sample_folder(tmp_path)
    (build / "checks" / "holdout.json").unlink()
    with pytest.raises(report.ReportError):
        sample_text(build)


def spoil_json(path, spoil):
    content = json.loads(path.read_text())
    spoil(content)
    path.write_text(json.dumps(content))


def spoiled_report_fails(build, relative, spoil, pattern):
    spoil_json(build / relative, spoil)
    with pytest.raises(report.ReportError, match=pattern) as raised:
        sample_text(build)
    print(f"  {raised.value}")


COMPARISON_SPOILS = {
    "no sources": (lambda content: content["heldout"].pop("sources"), "have no sources"),
    "sources not a table": (lambda content: content["heldout"].update(sources=["traps_a"]), "have no sources"),
    "no list of samples outside": (lambda content: content["heldout"].pop("outside"), "are not listed"),
    "a sample outside that is not held out": (lambda content: content["heldout"]["outside"].append("nokit_00"),
                                              "nokit_00"),
    "no domain": (lambda content: content.pop("domain"), "no validated domain"),
    "a limit that is no number": (lambda content: content["domain"].update(limit="far"), "no validated domain"),
}


def uniform_not_measured(content):
    content["sources"]["design_uniform"] = dict(measured=False, reason=REASON)
    content["outside"]["figures"].pop("design_uniform")


HOLDOUT_SPOILS = {
    "a source that does not say whether it was measured": (
        lambda content: content["sources"]["traps"].pop("measured"), "whether source traps was measured"),
    "a measured flag that is text": (lambda content: content["sources"]["stress"].update(measured="yes"),
                                     "whether source stress was measured"),
    "a source not measured with its results": (lambda content: content["sources"]["design_uniform"].update(
        measured=False, reason=REASON), "source design_uniform is not measured and carries results"),
    "a source not measured without a reason": (lambda content: content["sources"]["traps"].update(measured=False),
                                               "source traps is not measured and gives no reason"),
    "figures of a source not measured": (lambda content: content["sources"].update(
        design_uniform=dict(measured=False, reason=REASON)), "figures of design_uniform, which it did not measure"),
    "every source not measured": (lambda content: [
        uniform_not_measured(content), content["sources"].update(
            {source: dict(measured=False, reason=REASON) for source in GATED})], "gates every sample of no source"),
    "no sources": (lambda content: content.pop("sources"), "wrote no sources"),
    "no figures outside the domain": (lambda content: content.pop("outside"), "no figures outside"),
    "an ungated source without figures": (lambda content: content["outside"]["figures"].pop("design_uniform"),
                                          "neither gates design_uniform"),
    "a class without its worst": (lambda content: content["sources"]["traps"]["kinds"]["setup"].pop("worst"),
                                  "setup of source traps has no worst"),
    "a worst error that is no number": (lambda content: content["sources"]["stress"]["kinds"]["hold"]["worst"]
                                        .update(error_ps="large"), "hold of source stress is garbled"),
    "an unknown class": (lambda content: content["sources"]["traps"]["kinds"].update(
        capacitance=content["sources"]["traps"]["kinds"]["delay"]), "class 'capacitance'"),
    "figures of an unknown source": (lambda content: content["outside"]["figures"].update(
        nokit=content["outside"]["figures"]["design_uniform"]), "figures of nokit"),
    "figures of every source": (lambda content: content["outside"]["figures"].update(
        {source: dict(samples=entry["samples"][:entry["outside"]], kinds={})
         for source, entry in content["sources"].items() if source in GATED}), "gates every sample of no source"),
}


LEARNING_SPOILS = {
    "no sources": (lambda content: content["rows"][0].pop("sources"),
                   "no setup and hold worst of reaction_diffusion"),
    "a source without hold": (lambda content: content["rows"][1]["sources"]["stress"].pop("hold"),
                              "no setup and hold worst of stress"),
    "a source the gate has not": (lambda content: content["rows"][0]["sources"].update(
        nokit=content["rows"][0]["sources"]["traps"]), "sources nokit"),
    "a class without its worst": (lambda content: content["rows"][0]["kinds"].pop("slew"), "no worst of each class"),
}


SPOILED_INPUTS = {
    "comparisons": (Path("fit", "tt", f"{FLOW['cells'][0]}.comparisons.json"), COMPARISON_SPOILS),
    "a held-out verdict": (Path("checks", "holdout.json"), HOLDOUT_SPOILS),
    "a learning curve": (Path("fit", "tt", f"{FLOW['cells'][0]}.learning.json"), LEARNING_SPOILS),
}


@pytest.mark.parametrize("input_name, name", [(input_name, name) for input_name, (_, spoils) in SPOILED_INPUTS.items()
                                              for name in spoils])
def test_input_missing_or_garbled(tmp_path, input_name, name):
    print(f"report: {input_name} with {name} fails")
    relative, spoils = SPOILED_INPUTS[input_name]
    spoiled_report_fails(sample_folder(tmp_path), relative, *spoils[name])


def uniform_in_the_curve(content):
    for row in content["rows"]:
        row["sources"]["design_uniform"] = dict(row["sources"]["traps"])


def uniform_in_the_comparisons(content):
    content["heldout"]["sources"]["design_uniform"] = UNIFORM
    content["heldout"]["samples"] += UNIFORM


UNMEASURED_SPOILS = {
    "a learning curve with the source not measured": (
        "learning.json", uniform_in_the_curve,
        "at 31 samples has sources design_uniform, which the holdout check did not measure"),
    "a learning curve without a measured source": (
        "learning.json", lambda content: content["rows"][1]["sources"].pop("stress"),
        "at 122 samples has no setup and hold worst of stress"),
    "comparisons with the source not measured": (
        "comparisons.json", uniform_in_the_comparisons,
        "have sources design_uniform, which the holdout check did not measure"),
}


@pytest.mark.parametrize("name", UNMEASURED_SPOILS)
def test_not_measured_missing_or_garbled(tmp_path, name):
    print(f"report: with design_uniform not measured, {name} fails")
    suffix, spoil, pattern = UNMEASURED_SPOILS[name]
    spoiled_report_fails(sample_folder(tmp_path, measured=False),
                         Path("fit", "tt", f"{FLOW['cells'][0]}.{suffix}"), spoil, pattern)


def test_fit_without_form(tmp_path):
    print("report: a fit without its form, or of an unknown form, fails")
    build = sample_folder(tmp_path)
    path = build / "fit" / "tt" / f"{FLOW['cells'][0]}.json"
    spoil_json(path, lambda content: content["models"]["hold_rising/D/data/rise"].pop("form"))
    with pytest.raises(report.ReportError):
        sample_text(build)
    spoil_json(path, lambda content: content["models"]["hold_rising/D/data/rise"].update(form="quadratic"))
    with pytest.raises(report.ReportError):
        sample_text(build)


# Report of an ageing run

AGEING = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt", "tt_traps_worst_1e8"], "samples": True,
          "direct": ["tt_traps_worst_1e8"]}


def ageing_folder(tmp_path):
    """The sample folder renamed as an ageing run of one supply, with its held-out verdict, its states record and
    an ageing model"""
    build = sample_folder(tmp_path)
    cell = AGEING["cells"][0]
    summary = json.loads((build / "runs" / "ci-test" / "summary.json").read_text())
    summary["run"] = "ageing-test"
    summary["jobs"] = {"tt_states": {"step": "states", "transients": 2}, **summary["jobs"]}
    (build / "runs" / "ageing-test").mkdir()
    (build / "runs" / "ageing-test" / "summary.json").write_text(json.dumps(summary))
    (build / "checks" / "holdout_tt.json").write_text((build / "checks" / "holdout.json").read_text())
    states = json.loads((CASES.parent / "workload" / "DFFHQNx1_tt_states.json").read_text())
    record = dict(cell=cell, corner=dict(name="tt_traps_worst_1e8", base="tt"), transistors=states["transistors"],
                  states=states["states"])
    (build / "ageing" / "tt_traps_worst_1e8").mkdir(parents=True)
    (build / "ageing" / "tt_traps_worst_1e8" / f"{cell}.json").write_text(json.dumps(record))
    models = tmp_path / "models"
    (models / cell).mkdir(parents=True)
    heldout = {kind: dict(worst_ps=error) for kind, error in
               (("delay", -1.5), ("slew", 0.25), ("setup", -1.25), ("hold", 0.75))}
    model = dict(training_samples=135, reach=dict(volts=0.1367), heldout=heldout, left_out={})
    (models / cell / "ageing_tt.json").write_text(json.dumps(model))
    return build, models


def test_ageing_report_names_each_supply_and_model(tmp_path):
    print("report: an ageing report gives each supply's counts by step, its gate and its model: 714 fresh, 2400 "
          "sample and 714 direct transients make 3828, and 10.0, 15.0 and 5.9 core-minutes make 30.9")
    build, models = ageing_folder(tmp_path)
    path = report.write_ageing_report(AGEING, "ageing-test", build, tmp_path / "reports", models)
    text = path.read_text()
    assert path.name == "ageing-test.md" and text.startswith("# Ageing run ageing-test")
    assert ("| 0.70 V (tt) | 714 transients, 10.0 core-minutes | 50 samples, 2400 transients, 15.0 core-minutes | "
            "tt_traps_worst_1e8, 714 transients, 5.9 core-minutes | pass |") in text
    assert "The run took 3828 transients and 30.9 core-minutes in the tables and samples" in text
    assert "Greatest shift of DFFHQNx1_ASAP7_75t_R at tt for each model and preset" in text
    assert "| reaction-diffusion | worst |" in text and "| trap-based | best |" in text
    assert f"| tt | `{report.shown_path(models / AGEING['cells'][0] / 'ageing_tt.json')}` | 135 | 136.7 | -1.500, +0.250, -1.250, +0.750 | none |" in text
    assert "beside 1 states jobs of 2 transients" in text


def test_ageing_report_refuses_another_run_or_no_samples(tmp_path):
    print("report: an ageing report of another run, or of a run without samples, fails")
    build, models = ageing_folder(tmp_path)
    with pytest.raises(report.ReportError):
        report.write_ageing_report(AGEING, "ageing-other", build, tmp_path / "reports", models)
    summary = json.loads((build / "runs" / "ageing-test" / "summary.json").read_text())
    summary["samples"] = []
    (build / "runs" / "ageing-test" / "summary.json").write_text(json.dumps(summary))
    with pytest.raises(report.ReportError, match="no aged samples"):
        report.write_ageing_report(AGEING, "ageing-test", build, tmp_path / "reports", models)
