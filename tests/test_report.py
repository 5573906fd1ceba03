"""Run report"""

import json
from pathlib import Path

import pytest

from wearsheet.write import report

CASES = Path(__file__).resolve().parent / "cases" / "report"
FLOW = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt"]}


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


def build_folder(tmp_path, run="ci-test", figures=None):
    build = tmp_path / "build"
    (build / "runs" / run).mkdir(parents=True)
    summary = {"run": run, "cells": [{"cell": FLOW["cells"][0], "corner": "tt", "core_seconds": 600, "jobs": 28,
                                      "failed": 0, "kinds": KINDS}],
               "jobs": {"one": {"retried": True}, "two": {"retried": False}}}
    (build / "runs" / run / "summary.json").write_text(json.dumps(summary))
    (build / "checks").mkdir()
    budget = {"check": "budget", "verdict": "pass", "bound": 6.0,
              "rows": [{"cell": FLOW["cells"][0], "corner": "tt", "transients": 1061, "entries": 196,
                        "greatest": 12, "mean": 1061 / 196, "met": True}]}
    (build / "checks" / "budget.json").write_text(json.dumps(budget))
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
    folder = build / "signoff" / "wearsheet"
    (folder / "models").mkdir(parents=True)
    signoff = {"verdict": "PASS", "figures": figures if figures is not None else {"kit_median_error_tt_plain_pct": 4.0},
               "checks": {"arcs": {"status": "pass", "items": []}}}
    (folder / "report.json").write_text(json.dumps(signoff))
    (folder / "models" / "reference.tt.csv").write_text((CASES / "reference.tt.csv").read_text())
    (build / "tables" / "tt").mkdir(parents=True)
    tables = {"constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising", "rise_constraint": [[1.0]],
                               "fall_constraint": [[2.0]]}]}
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


@pytest.mark.parametrize("name", ["budget.json", "sample.json", "faults.json"])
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


RELEASE = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt", "ss"]}
RELEASE_FIGURES = {"kit_median_error_tt_plain_pct": 4.0, "kit_median_error_ss_plain_pct": 6.5}


def release_folder(tmp_path, figures=RELEASE_FIGURES):
    """The CI folder of build_folder with an ss corner added to the tables and signoff's comparison"""
    build = build_folder(tmp_path, run="release-test", figures=figures)
    (build / "tables" / "ss").mkdir()
    tables = {"constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising", "rise_constraint": [[-3.0, 7.5]],
                               "fall_constraint": [[2.0, 2.5]]}]}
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
    assert "| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 2.7 | 200 | 1.50 |" in text
    assert "10.0 core-minutes" in text and "| signoff | PASS |" in text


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


def sample_folder(tmp_path):
    """The CI folder of build_folder with the samples, fits, gate and learning curve of one cell"""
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
    fitted = dict(models={"CLK-QN/data/cell_rise": dict(rows=1098, samples=122, alpha=1.78)}, left_out={})
    (build / "fit" / "tt" / f"{cell}.json").write_text(json.dumps(fitted))
    curve = dict(rows=[dict(share=1.0, samples=122, refused=None,
                            kinds={kind: dict(error_ps=-0.5, sample="traps_05", ratio=0.25)
                                   for kind in ("delay", "slew", "setup", "hold")})])
    (build / "fit" / "tt" / f"{cell}.learning.json").write_text(json.dumps(curve))
    worst = dict(error_ps=-1.164, sample="traps_30", source="traps", table="CLK-QN/data/cell_rise", index=[5, 4])
    holdout = dict(check="holdout", verdict="pass", left_out=["setup"],
                   kinds={"delay": dict(count=128, worst=worst, median_ps=0.127, met=True)},
                   grid=dict(corner="tt_traps_worst_1e8",
                             tables=[dict(table="CLK-QN/data/cell_fall", count=49, met=True,
                                          worst=dict(error_ps=4.715, index=[6, 6]))]))
    (build / "checks" / "holdout.json").write_text(json.dumps(holdout))
    summary = json.loads((build / "runs" / "ci-test" / "summary.json").read_text())
    summary["samples"] = [dict(cell=cell, corner="tt", path=str(path), sources=sources)]
    summary["predictions"] = [dict(corner="tt_rd_worst_1e8", seconds=0.09)]
    summary["cells"].append(dict(cell=cell, corner="tt_traps_worst_1e8", core_seconds=354.0, jobs=20, failed=0,
                                 kinds=KINDS))
    (build / "runs" / "ci-test" / "summary.json").write_text(json.dumps(summary))
    return build


def test_sample_figures_by_hand(tmp_path):
    print("report: 1616 trials over 320 aged entries are 5.05 an entry, 900 s over 2400 transients of a 0.15 s "
          "yardstick is 2.50, and 354 s of direct run over a 0.09 s prediction is a ratio of 3933")
    build = sample_folder(tmp_path)
    flow = dict(FLOW, samples=True, direct=["tt_traps_worst_1e8"])
    lines = report.sample_lines(flow, "ci-test", build, json.loads((build / "runs" / "ci-test" / "summary.json").read_text()))
    text = "\n".join(lines)
    assert "| traps | 50 | 40 | 10 | 0 | 2400 | 320 | 5.05 | 6 | 15.0 | 2.50 |" in text
    assert "All sources: 2400 transients, 5.05 trials an aged setup or hold entry on the mean over 320 entries" in text
    assert "| traps | 0.000 | 0.200 | 0.400 | traps_04 (0.400, M3) |" in text
    assert "| tt_rd_worst_1e8 | 0.09 | 5.9 (tt_traps_worst_1e8) | 3933 |" in text
    assert "| delay | 128 | -1.164 | traps_30 | traps | CLK-QN/data/cell_rise | (5, 4) | 0.127 | yes |" in text
    assert ("Setup misses its bounds at the held-out points or over the direct grid below, so every predicted library "
            "leaves it out, and it stands on the pending list with this error. The delay tables are written") in text
    assert "| CLK-QN/data/cell_fall | 49 | +4.715 | (6, 6) | yes |" in text


def test_sample_lines_need_the_gate(tmp_path):
    print("report: a run with samples and no held-out verdict fails")
    build = sample_folder(tmp_path)
    (build / "checks" / "holdout.json").unlink()
    summary = json.loads((build / "runs" / "ci-test" / "summary.json").read_text())
    with pytest.raises(report.ReportError):
        report.sample_lines(dict(FLOW, samples=True), "ci-test", build, summary)
