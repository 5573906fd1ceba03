"""Degradation plots and the report's section on the aged libraries"""

import copy
import json
import math
from pathlib import Path

import pytest

from wearsheet.write import plots, report

CASES = Path(__file__).resolve().parent / "cases" / "aged"
SUMMARY = CASES / "summary.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
FLOW = {"cells": [CELL], "corners": ["tt"], "direct": ["tt_traps_worst_1e8"]}
RUN_SUMMARY = {"run": "ci-test", "cells": [{"cell": CELL, "corner": "tt", "core_seconds": 600.0},
                                           {"cell": CELL, "corner": "tt_traps_worst_1e8", "core_seconds": 354.0}]}
PAPER_WORDS = "in every case, as in the paper"


def fixture():
    return json.loads(SUMMARY.read_text())


def corner_of(summary, base, model, name, lifetime=1e8):
    """One corner of a summary by its supply, model, workload and lifetime"""
    return next(corner for corner in summary["corners"] if (corner["base"], corner["model"], corner["workload"],
                                                              corner["lifetime"]) == (base, model, name, lifetime))


def swapped(summary):
    """The summary with the best and worst presets' libraries swapped, so that the best preset moves most"""
    summary = copy.deepcopy(summary)
    for corner in summary["corners"]:
        corner["workload"] = {"best": "worst", "worst": "best"}.get(corner["workload"], corner["workload"])
    return summary


def sentence_of(summary):
    return report.trend_lines(summary)[2]


def aged_folder(tmp_path, summary):
    """A build folder holding the summary of make aged-libs, as text where it is given as text"""
    build = tmp_path / "build"
    (build / "aged").mkdir(parents=True)
    text = summary if isinstance(summary, str) else json.dumps(summary)
    (build / "aged" / "summary.json").write_text(text)
    return build


# Plots

def test_plots_of_the_fixture(tmp_path):
    print("plots: the fixture of two supplies, both models, two workloads and three lifetimes draws one PNG a "
          "supply, named by the cell and the supply")
    paths = plots.degradation_plots(fixture(), tmp_path / "plots")
    expected = [tmp_path / "plots" / f"degradation_{CELL}_{base}.png" for base in ("tt", "tt_0p77")]
    print(f"  drew {', '.join(path.name for path in paths)}")
    assert paths == expected
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 20000


def test_panels_follow_the_figure_names(tmp_path):
    print("plots: a cell with other figures gets its own panels, here a setup group under a condition added")
    summary = fixture()
    for supply in summary["supplies"]:
        supply["fresh"]["setup SE rise when D & !SI"] = 5.0
    for corner in summary["corners"]:
        if corner["base"] == "tt":
            corner["figures"]["setup SE rise when D & !SI"] = 5.5
    path = plots.degradation_plot(summary, "tt", tmp_path / "conditioned.png")
    assert path.is_file()
    print(f"  the classes of the names: {[plots.figure_class(name) for name in summary['supplies'][0]['fresh']]}")
    assert plots.figure_class("setup SE rise when D & !SI") == "setup"
    assert plots.figure_class("CLK to QN fall") == "delay" and plots.figure_class("CLK QN fall") is None


def without_key(summary):
    del summary["corners"]


def without_fresh(summary):
    del summary["supplies"][1]["fresh"]


def without_corners_of_a_supply(summary):
    summary["corners"] = [corner for corner in summary["corners"] if corner["base"] != "tt_0p77"]
    summary["count"] = len(summary["corners"])


def text_figure(summary):
    corner_of(summary, "tt", "traps", "worst")["figures"]["CLK to QN rise"] = "63.6"


def empty_figure(summary):
    corner_of(summary, "tt_0p77", "reaction_diffusion", "best", 1e4)["figures"]["CLK to QN fall"] = None


def infinite_figure(summary):
    corner_of(summary, "tt", "reaction_diffusion", "best", 1.0)["figures"]["hold D fall"] = math.inf


def negative_delay(summary):
    summary["supplies"][0]["fresh"]["CLK to QN rise"] = -60.0


def figure_of_a_left_out_class(summary):
    corner_of(summary, "tt_0p77", "traps", "worst")["figures"]["setup D rise"] = 8.5


def missing_lifetime(summary):
    summary["corners"].remove(corner_of(summary, "tt", "traps", "best", 1e4))
    summary["count"] -= 1
    summary["supplies"][0]["count"] -= 1


SPOILS = {"a missing key": (without_key, "the summary has no key 'corners'"),
          "a supply without fresh figures": (without_fresh, "supply tt_0p77 has no key 'fresh'"),
          "a supply with no corners": (without_corners_of_a_supply, "supply tt_0p77 has no corners"),
          "a figure as text": (text_figure, "corner tt_traps_worst_1e8: figure 'CLK to QN rise' is '63.6', not a "
                                            "number"),
          "an empty figure": (empty_figure, "corner tt_0p77_rd_best_1e4: figure 'CLK to QN fall' is None"),
          "an infinite figure": (infinite_figure, "corner tt_rd_best_1e0: figure 'hold D fall' is inf"),
          "a delay below zero": (negative_delay, "supply tt, fresh: delay 'CLK to QN rise' is -60.0 ps"),
          "a figure of a class left out": (figure_of_a_left_out_class, "corner tt_0p77_traps_worst_1e8: figures "
                                                                       "setup D rise are not written at tt_0p77"),
          "a missing lifetime": (missing_lifetime, "supply tt has 11 corners and counts 11, not one a model, "
                                                   "workload and lifetime (12)")}


@pytest.mark.parametrize("spoil", SPOILS)
def test_plots_refuse_a_garbled_summary(tmp_path, spoil):
    change, message = SPOILS[spoil]
    print(f"plots: a summary with {spoil} is refused, naming it: {message}")
    summary = fixture()
    change(summary)
    with pytest.raises(plots.PlotError) as raised:
        plots.degradation_plots(summary, tmp_path / "plots")
    print(f"  {raised.value}")
    assert message in str(raised.value)
    assert not (tmp_path / "plots").exists()


# Changes at 1e8 s

def test_change_table_by_hand():
    print("report: CLK to QN fall of 0.77 V with the trap-based model under the worst preset is 48.0 ps fresh and "
          "51.0 ps at 1e8 s, a change of +3.00 ps and 3.0 / 48.0 = +6.25%; hold D rise of 0.70 V with "
          "reaction-diffusion under the worst preset is -3.0 ps fresh and -3.4 ps at 1e8 s, -0.40 ps and no percent")
    rows = {(row["base"], row["figure"]): row for row in report.change_rows(fixture())}
    fall = rows[("tt_0p77", "CLK to QN fall")]
    print(f"  {fall['changes']}")
    assert fall["fresh"] == 48.0 and fall["changes"][("traps", "worst")] == pytest.approx(3.0)
    assert report.change_text(fall, ("traps", "worst")) == "+3.00 ps, +6.25%"
    hold = rows[("tt", "hold D rise")]
    assert report.change_text(hold, ("reaction_diffusion", "worst")) == "-0.40 ps"

    # a class left out of a supply
    setup = rows[("tt_0p77", "setup D rise")]
    assert setup["changes"][("traps", "best")] is None and report.change_text(setup, ("traps", "best")) == "left out"
    assert len(rows) == 12


def test_section_of_the_report(tmp_path):
    print("report: the section states each supply's libraries and time beside the direct corner's core-minutes, "
          "names the classes left out, shows the plots copied beside the report and gives the changes at 1e8 s")
    build = aged_folder(tmp_path, fixture())
    plots.degradation_plots(fixture(), build / "plots")
    reports = tmp_path / "reports"
    text = "\n".join(report.aged_lines(FLOW, "ci-test", build, reports, RUN_SUMMARY))
    assert text.startswith("## Aged libraries and degradation")
    assert ("| `make aged-libs` at 0.77 V (tt_0p77), from `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p77.json` of run "
            "ageing-test | 12 | 0.75 s |") in text
    assert "| `make aged-libs`, the whole set | 24 | 2.50 s of wall time over the whole command |" in text
    assert "| tt_traps_worst_1e8 characterised directly in run ci-test | one corner | 5.9 core-minutes" in text
    assert "Setup and hold are left out of every library of 0.77 V (tt_0p77)" in text
    assert "The workloads are best and worst and the lifetimes 1, 1e4 and 1e8 s." in text
    assert ("| 0.77 V (tt_0p77) | CLK to QN fall | 48.00 | +0.30 ps, +0.62% | +1.60 ps, +3.33% | +0.90 ps, +1.87% | "
            "+3.00 ps, +6.25% |") in text
    assert "| 0.77 V (tt_0p77) | hold D fall | 9.00 | left out | left out | left out | left out |" in text
    for base in ("tt", "tt_0p77"):
        name = f"degradation_{CELL}_{base}.png"
        assert f"![Degradation of {CELL} at {base}](ci-test/{name})" in text
        assert (reports / "ci-test" / name).read_bytes() == (build / "plots" / name).read_bytes()


# Trend against the paper

def test_trend_where_the_worst_preset_moves_most():
    print("report: with the worst preset moving most at both supplies, the higher supply shorter and the relative "
          "increase larger with traps and smaller with reaction-diffusion, every clause agrees with the paper")
    sentence = sentence_of(fixture())
    print(f"  {sentence}")
    assert sentence == ("At 1e8 s the CLK to QN rise and CLK to QN fall of DFFHQNx1_ASAP7_75t_R degrade most under the "
                        f"worst preset and least under the best {PAPER_WORDS} (Section IV.B), are shorter at the "
                        f"higher supply {PAPER_WORDS}, and increase relatively more at the higher supply with the "
                        f"trap-based model {PAPER_WORDS}, and less with reaction-diffusion {PAPER_WORDS} "
                        "(Section IV.C).")


def test_trend_where_the_best_preset_moves_most():
    print("report: with the best and worst presets swapped, the workload clause disagrees in every case, and the "
          "supply clauses, which take each preset apart, still agree")
    sentence = sentence_of(swapped(fixture()))
    print(f"  {sentence}")
    assert "least under the best in no case, unlike the paper (Section IV.B)" in sentence
    assert sentence.count(PAPER_WORDS) == 3


def test_trend_names_the_case_that_differs():
    print("report: reaction-diffusion's best preset moving 5.0 ps on CLK to QN fall at 0.70 V, past the worst's "
          "2.4 ps, is the one case of eight that differs, and the other clauses still agree")
    summary = fixture()
    corner_of(summary, "tt", "reaction_diffusion", "best")["figures"]["CLK to QN fall"] = 63.0
    sentence = sentence_of(summary)
    print(f"  {sentence}")
    assert ("least under the best in 7 of 8 cases, as in the paper, but not for CLK to QN fall with reaction-diffusion "
            "at 0.70 V (Section IV.B)") in sentence
    assert sentence.count(PAPER_WORDS) == 3


@pytest.mark.parametrize("best", [2.4, 2.5])
def test_trend_of_equal_or_greater_moves(best):
    print(f"report: a best preset that moves {best} ps against the worst's 2.4 ps does not degrade less, so the case "
          "differs")
    summary = fixture()
    corner_of(summary, "tt", "reaction_diffusion", "best")["figures"]["CLK to QN fall"] = 58.0 + best
    assert "least under the best in 7 of 8 cases" in sentence_of(summary)


def test_trend_of_the_supplies_in_both_orders():
    print("report: a 0.77 V delay above the 0.70 V one breaks the absolute and the reaction-diffusion clause for "
          "that case, and a trap-based increase smaller at 0.77 V breaks the trap-based clause")
    summary = fixture()
    corner_of(summary, "tt_0p77", "reaction_diffusion", "worst")["figures"]["CLK to QN rise"] = 70.0
    corner_of(summary, "tt_0p77", "traps", "best")["figures"]["CLK to QN fall"] = 48.2
    sentence = sentence_of(summary)
    print(f"  {sentence}")
    assert ("are shorter at the higher supply in 7 of 8 cases, as in the paper, but not for CLK to QN rise with "
            "reaction-diffusion under the worst preset from 0.70 to 0.77 V,") in sentence
    assert ("with the trap-based model in 3 of 4 cases, as in the paper, but not for CLK to QN fall under the best "
            "preset from 0.70 to 0.77 V,") in sentence
    assert ("less with reaction-diffusion in 3 of 4 cases, as in the paper, but not for CLK to QN rise under the worst "
            "preset from 0.70 to 0.77 V (Section IV.C)") in sentence


def test_agreement_words():
    print("report: the words of a trend that holds in all, most, few or none of its cases, with the cases of both "
          "models and of every supply named once")

    def cases(*holds, model="traps"):
        return [report.Case("CLK to QN rise", model, "", f"at {vdd} V", held) for vdd, held in zip(("0.63", "0.70"),
                                                                                                   holds)]

    assert report.agreement(cases(True, True)) == PAPER_WORDS
    assert report.agreement(cases(False, False)) == "in no case, unlike the paper"
    assert report.agreement(cases(True, False) + cases(True, True, model="reaction_diffusion")) == \
        "in 3 of 4 cases, as in the paper, but not for CLK to QN rise with the trap-based model at 0.70 V"
    assert report.agreement(cases(False, True) + cases(False, False, model="reaction_diffusion")) == \
        ("in only 1 of 4 cases, for CLK to QN rise with the trap-based model at 0.70 V, where the paper finds it "
         "throughout")
    both = cases(False, False) + cases(False, False, model="reaction_diffusion") + [
        report.Case("CLK to QN fall", "traps", "", "at 0.63 V", True)] * 5
    assert report.agreement(both) == "in 5 of 9 cases, as in the paper, but not for CLK to QN rise with both models " \
        "at every supply"
    mixed = cases(False, False) + cases(False, True, model="reaction_diffusion") + [
        report.Case("CLK to QN fall", "traps", "", "at 0.63 V", True)] * 5
    assert report.agreement(mixed) == ("in 6 of 9 cases, as in the paper, but not for CLK to QN rise with the "
                                       "trap-based model at every supply and with reaction-diffusion at 0.63 V")


# Refused inputs

def another_cell(summary):
    summary["cell"] = "DFFHQNx3_ASAP7_75t_R"
    return summary


def garbled_figure(summary):
    corner_of(summary, "tt", "traps", "worst")["figures"]["setup D fall"] = "2.8 ps"
    return summary


def without_the_stated_lifetime(summary):
    summary["lifetimes"] = [1.0, 1e4, 1e7]
    for corner in summary["corners"]:
        if corner["lifetime"] == 1e8:
            corner["lifetime"] = 1e7
    return summary


REFUSED = {"a summary of another cell": (another_cell, "a summary of DFFHQNx3_ASAP7_75t_R, not of "
                                                       "DFFHQNx1_ASAP7_75t_R"),
           "a garbled figure": (garbled_figure, "figure 'setup D fall' is '2.8 ps', not a number"),
           "a summary cut short": (lambda summary: json.dumps(summary)[:2000], "line 1 column"),
           "no libraries at 1e8 s": (without_the_stated_lifetime, "no libraries at 1e8 s")}


@pytest.mark.parametrize("spoil", REFUSED)
def test_report_refuses_a_summary(tmp_path, spoil):
    change, message = REFUSED[spoil]
    print(f"report: {spoil} is refused with the file's name: {message}")
    build = aged_folder(tmp_path, change(fixture()))
    with pytest.raises(report.ReportError) as raised:
        report.aged_lines(FLOW, "ci-test", build, tmp_path / "reports", RUN_SUMMARY)
    print(f"  {raised.value}")
    assert str(raised.value).startswith(str(build / "aged" / "summary.json")) and message in str(raised.value)


def test_report_refuses_a_missing_summary(tmp_path):
    print("report: a missing summary of make aged-libs is refused with its name")
    with pytest.raises(report.ReportError, match="aged/summary.json: missing"):
        report.aged_lines(FLOW, "ci-test", tmp_path / "build", tmp_path / "reports", RUN_SUMMARY)


def test_report_refuses_a_run_without_a_direct_corner(tmp_path):
    print("report: a run that measured no aged corner directly has nothing to set the time beside, and is refused")
    build = aged_folder(tmp_path, fixture())
    summary = dict(RUN_SUMMARY, cells=RUN_SUMMARY["cells"][:1])
    with pytest.raises(report.ReportError, match="the run measured no aged corner of DFFHQNx1_ASAP7_75t_R directly"):
        report.aged_lines(FLOW, "ci-test", build, tmp_path / "reports", summary)
