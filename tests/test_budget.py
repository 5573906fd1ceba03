"""Transient budget of the constraint tables"""

import json

import pytest

from wearsheet.check import budget


def summary(setup, hold, entries=98, greatest=(12, 9)):
    kinds = {"setup": {"transients": setup, "entries": entries, "greatest": greatest[0]},
             "hold": {"transients": hold, "entries": entries, "greatest": greatest[1]},
             "delay": {"transients": 182, "entries": 169, "greatest": 1}}
    return {"run": "test", "cells": [{"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "kinds": kinds}]}


def run_check(tmp_path, content):
    path = tmp_path / "summary.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    status = budget.check(path, tmp_path / "budget.json")
    return status, json.loads((tmp_path / "budget.json").read_text())


def test_at_the_bound_passes(tmp_path):
    print("budget: 1176 transients for 196 entries are 6.0 an entry and pass")
    status, verdict = run_check(tmp_path, summary(588, 588))
    assert status == 0 and verdict["verdict"] == "pass"
    assert verdict["rows"][0]["mean"] == 6.0


def test_just_past_the_bound_fails(tmp_path):
    print("budget: 1177 transients for 196 entries are 6.005 an entry and fail")
    status, verdict = run_check(tmp_path, summary(589, 588))
    assert status == 1 and verdict["verdict"] == "fail" and not verdict["rows"][0]["met"]


@pytest.mark.parametrize("greatest", [(12, 9), (9, 12)])
def test_greatest_in_both_orders(tmp_path, greatest):
    print(f"budget: greatest trials {greatest} give 12 in either order")
    _, verdict = run_check(tmp_path, summary(530, 531, greatest=greatest))
    assert verdict["rows"][0]["greatest"] == 12


@pytest.mark.parametrize("content", ["", "{not json", {"cells": []}, {"cells": [{"cell": "x", "corner": "tt"}]},
                                     summary(530.5, 531), summary(530, 531, entries=0)])
def test_missing_or_garbled_summary_fails(tmp_path, content):
    print(f"budget: a summary {str(content)[:40]!r} fails")
    status, verdict = run_check(tmp_path, content)
    assert status == 1 and verdict["verdict"] == "fail"


def test_missing_file_fails(tmp_path):
    print("budget: a missing summary fails")
    assert budget.check(tmp_path / "nothing.json", tmp_path / "budget.json") == 1


def with_samples(trials, entries=100, greatest=(9, 14)):
    content = summary(530, 531)
    sources = [dict(source="traps", constraint_trials=trials - 300, constraint_entries=entries - 50,
                    greatest_trials=greatest[0]),
               dict(source="design_one", constraint_trials=0, constraint_entries=0, greatest_trials=None),
               dict(source="design_uniform", constraint_trials=300, constraint_entries=50, greatest_trials=greatest[1])]
    content["samples"] = [dict(cell="DFFHQNx1_ASAP7_75t_R", corner="tt", sources=sources)]
    return content


@pytest.mark.parametrize("trials, met", [(600, True), (601, False)])
def test_sample_trials_at_and_past_the_bound(tmp_path, trials, met):
    print(f"budget: {trials} trials for 100 aged sample entries are {trials / 100:g} an entry, "
          f"{'met' if met else 'missed'}")
    status, verdict = run_check(tmp_path, with_samples(trials))
    row = verdict["rows"][-1]
    print(f"  {row['corner']}: {row['mean']:.2f} an entry, greatest {row['greatest']}")
    assert row["corner"] == "tt samples" and row["met"] is met and status == (0 if met else 1)


@pytest.mark.parametrize("greatest", [(9, 14), (14, 9)])
def test_sample_greatest_in_both_orders(tmp_path, greatest):
    print(f"budget: greatest sample trials {greatest} give 14 in either order, a source with no entries skipped")
    _, verdict = run_check(tmp_path, with_samples(500, greatest=greatest))
    assert verdict["rows"][-1]["greatest"] == 14


def test_garbled_sample_counts_fail(tmp_path):
    print("budget: a samples entry without trial counts fails the check")
    content = with_samples(500)
    del content["samples"][0]["sources"][0]["constraint_trials"]
    status, verdict = run_check(tmp_path, content)
    assert status == 1 and verdict["verdict"] == "fail"
