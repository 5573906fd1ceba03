"""Deck templates"""

import dataclasses
import re
from pathlib import Path

import pytest

from wearsheet.decks import render
from wearsheet.runner import Job, run_jobs

CASES = Path(__file__).resolve().parent / "cases" / "decks"


@pytest.mark.parametrize("runs", [1, 3])
def test_transient_macro_counts_each_transient(tmp_path, monkeypatch, runs):
    print(f"decks: a deck that runs {runs} transients through the project's macro reports {runs}")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    deck = render("counted.sp.j2", folders=[CASES], runs=runs)
    job = Job(name=f"counted{runs}", label=f"{runs} counted transients", deck=deck, retry_deck=deck, expects=[])
    result = run_jobs([job], "test-counted", workers=1, build=tmp_path)[job.name]
    assert result.transients == runs
    assert result.yardstick_seconds > 0


def delay_job(tmp_path, corner, slews, loads, settle=None, most_doublings=None):
    """The delay job of DFFHQNx1 at one clock slew, over the given loads, set up in a folder of its own"""
    from wearsheet import kit, plan
    from wearsheet.setting import built_setting

    cell = "DFFHQNx1_ASAP7_75t_R"
    kit.setup(cell, corner, tmp_path / "build")
    setting, _ = built_setting(cell, corner, tmp_path / "build")
    (job,) = plan.delay_jobs(setting, slews, loads)

    # set a settle time and a number of doublings of its own
    if settle is not None:
        deck = re.sub(r"^let settles\[0\] = .*$", f"let settles[0] = {settle:.6e}", job.deck, count=1, flags=re.MULTILINE)
        deck = deck.replace(f"doublings lt {plan.MOST_DOUBLINGS}", f"doublings lt {most_doublings}")
        assert deck.count(f"let settles[0] = {settle:.6e}") == 1 and f"doublings lt {most_doublings}" in deck
        job = dataclasses.replace(job, deck=deck, retry_deck=deck)
    return job


def test_delay_deck_completes_at_the_slow_corner(tmp_path):
    print("decks: the delay deck at ss (0.63 V, 100 C), clock slew 320 ps and load 46.08 fF gives both output edges")
    job = delay_job(tmp_path, "ss", [320.0], [46.08])
    result = run_jobs([job], "test-slow", workers=1, build=tmp_path)[job.name]
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        value = result.values[f"{table}_data_0"]
        print(f"  {table} {value * 1e12:.1f} ps")
        assert value > 0
    print(f"  {result.transients - 1} transients for the point")


def test_short_settle_time_doubles(tmp_path):
    print("decks: a settle time of 20 ps at tt doubles until both edges reach their rails, and the delays match "
          "those of the planned settle time")
    planned = delay_job(tmp_path / "planned", "tt", [20.0], [46.08])
    short = delay_job(tmp_path / "short", "tt", [20.0], [46.08], settle=20e-12, most_doublings=8)
    results = run_jobs([planned, dataclasses.replace(short, name="short")], "test-doubling", workers=2, build=tmp_path)
    print(f"  transients {results[planned.name].transients} planned, {results['short'].transients} short")
    assert results[planned.name].transients == 2 and results["short"].transients > 3
    for table in ("cell_rise", "cell_fall"):
        assert abs(results["short"].values[f"{table}_data_0"] - results[planned.name].values[f"{table}_data_0"]) < 0.5e-12


def test_settle_time_that_cannot_double_fails(tmp_path):
    print("decks: a settle time of 20 ps with no doubling leaves the second edge short, and the job fails")
    from wearsheet.runner import RunError

    short = delay_job(tmp_path, "tt", [20.0], [46.08], settle=20e-12, most_doublings=0)
    with pytest.raises(RunError):
        run_jobs([short], "test-no-doubling", workers=1, build=tmp_path)

