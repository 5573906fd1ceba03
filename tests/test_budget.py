"""Transient budget of CI and of its constraint tables"""

import json

import pytest

from wearsheet.check import budget


# transients of each CI step in the made-up run, 12,000 in all
STEP_TRANSIENTS = {"fresh": 1250, "states": 2, "direct": 1230, "samples": 9118, "committed": 400}
FAULT_TRANSIENTS = 170


def job(step, transients):
    return {"kind": "delay", "step": step, "entries": 1, "transients": transients}


def summary(setup, hold, entries=98, greatest=(12, 9)):
    kinds = {"setup": {"transients": setup, "entries": entries, "greatest": greatest[0]},
             "hold": {"transients": hold, "entries": entries, "greatest": greatest[1]},
             "delay": {"transients": 182, "entries": 169, "greatest": 1}}
    jobs = {f"{step}_job": job(step, transients) for step, transients in STEP_TRANSIENTS.items()}
    return {"run": "test", "cells": [{"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "kinds": kinds}], "jobs": jobs}


def faults_summary(transients=FAULT_TRANSIENTS):
    return {"run": "test-faults", "cells": [], "jobs": {"fault_job": job("faults", transients)}}


def run_check(tmp_path, content, faults=None):
    path = tmp_path / "summary.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    other = tmp_path / "faults.json"
    faults = faults_summary() if faults is None else faults
    other.write_text(faults if isinstance(faults, str) else json.dumps(faults))
    status = budget.check([path, other], tmp_path / "budget.json")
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
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary(530, 531)))
    print("budget: a missing summary of the fault runs fails")
    assert budget.check([path, tmp_path / "nothing.json"], tmp_path / "budget.json") == 1


# CI's ceiling

@pytest.mark.parametrize("faults, met", [(800, True), (801, False)])
def test_ci_transients_at_and_past_the_ceiling(tmp_path, faults, met):
    total = sum(STEP_TRANSIENTS.values()) + faults
    print(f"budget: {total} transients of CI's ngspice jobs against the ceiling of 12800, "
          f"{'met' if met else 'missed'}")
    status, verdict = run_check(tmp_path, summary(530, 531), faults_summary(faults))
    print(f"  steps {[(row['step'], row['transients']) for row in verdict['steps']]}, total {verdict['transients']}")
    assert verdict["transients"] == total and (total == 12800) is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")
    assert {row["step"]: row["transients"] for row in verdict["steps"]} == {**STEP_TRANSIENTS, "faults": faults}


def test_ceiling_is_the_specifications():
    print("budget: the ceiling is 12800 transients and the aim 11000")
    assert (budget.CI_CEILING, budget.CI_AIM) == (12800, 11000)


def garbled_jobs():
    cases = []
    for label, change in (("a count that is not whole", lambda jobs: jobs["samples_job"].update(transients=12.5)),
                          ("a negative count", lambda jobs: jobs["samples_job"].update(transients=-1)),
                          ("a count of true", lambda jobs: jobs["samples_job"].update(transients=True)),
                          ("a missing count", lambda jobs: jobs["samples_job"].pop("transients")),
                          ("an unknown step", lambda jobs: jobs["samples_job"].update(step="extra")),
                          ("a missing step", lambda jobs: jobs["direct_job"].pop("step")),
                          ("no direct corner jobs", lambda jobs: jobs.pop("direct_job")),
                          ("no jobs at all", lambda jobs: jobs.clear())):
        cases.append((label, change))
    return cases


@pytest.mark.parametrize("label, change", garbled_jobs(), ids=[case[0] for case in garbled_jobs()])
def test_garbled_or_missing_step_counts_fail(tmp_path, label, change):
    print(f"budget: {label} in the flow's summary fails, though the total is under the ceiling")
    content = summary(530, 531)
    change(content["jobs"])
    status, verdict = run_check(tmp_path, content)
    assert status == 1 and verdict["verdict"] == "fail"


@pytest.mark.parametrize("faults", ["", "{not json", {"run": "x"}, {"jobs": {}},
                                    {"jobs": {"fault_job": {"step": "faults"}}}])
def test_garbled_fault_counts_fail(tmp_path, faults):
    print(f"budget: a summary of the fault runs {str(faults)[:40]!r} fails")
    status, verdict = run_check(tmp_path, summary(530, 531), faults)
    assert status == 1 and verdict["verdict"] == "fail"


def with_samples(trials, entries=100, greatest=(9, 14)):
    content = summary(530, 531)
    sources = [dict(source="traps", samples=50, transients=4000, constraint_trials=trials - 300,
                    constraint_entries=entries - 50, greatest_trials=greatest[0]),
               dict(source="design_one", samples=48, transients=500, constraint_trials=0, constraint_entries=0,
                    greatest_trials=None),
               dict(source="design_uniform", samples=30, transients=3000, constraint_trials=300, constraint_entries=50,
                    greatest_trials=greatest[1])]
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


def test_outside_ci_the_total_is_reported_and_not_judged(tmp_path):
    print("budget: outside CI, 12801 transients are reported against the ceiling and do not fail the check")
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary(530, 531)))
    other = tmp_path / "faults.json"
    other.write_text(json.dumps(faults_summary(801)))
    status = budget.check([path, other], tmp_path / "budget.json", outside_ci=True)
    verdict = json.loads((tmp_path / "budget.json").read_text())
    print(f"  total {verdict['transients']}, judged {verdict['judged']}, verdict {verdict['verdict']}")
    assert status == 0 and verdict["transients"] == 12801 and verdict["judged"] is False
    assert budget.check([path, other], tmp_path / "again.json") == 1
