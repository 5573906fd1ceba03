"""Deck templates"""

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
