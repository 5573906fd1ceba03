"""Bisection of setup and hold in the deck's control loop"""

import re
import subprocess

import pytest

from wearsheet import plan
from wearsheet.decks import render

CASES = "tests/cases/bisection"
PICO = 1e-12


def run_stub(tmp_path, boundaries, first=plan.FIRST_BRACKET):
    deck = render("stub.sp.j2", folders=[CASES], boundaries=[value * PICO for value in boundaries], first=first,
                  neighbour=plan.NEIGHBOUR, widest=plan.WIDEST, most_halvings=plan.MOST_HALVINGS,
                  most_widenings=plan.MOST_WIDENINGS)
    path = tmp_path / "stub.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    rows = []
    for index in range(len(boundaries)):
        status = int(float(values[f"stub_{index}_status"]))
        entry = float(values[f"stub_{index}"]) / PICO if status == 0 else None
        rows.append((status, entry))
    return rows, int(float(values["trials"]))


def test_entry_is_passing_end(tmp_path):
    print("bisection: the entry is the passing end, within 0.5 ps of the boundary")
    boundaries = [37.3, 45.0, 20.0, -150.0]
    rows, _ = run_stub(tmp_path, boundaries)
    for boundary, (status, entry) in zip(boundaries, rows):
        assert status == 0
        assert boundary <= entry <= boundary + 0.5


def test_neighbour_bracket_is_short(tmp_path):
    print("bisection: a later point starts from its neighbour plus and minus 16 ps and needs 8 trials")
    _, first_only = run_stub(tmp_path, [37.3])
    _, both = run_stub(tmp_path, [37.3, 40.0])
    assert first_only == 12
    assert both - first_only == 8


def test_widened_bracket(tmp_path):
    print("bisection: a bracket that does not straddle is widened on the side that missed, in both directions")
    rows, _ = run_stub(tmp_path, [350.0, 120.0])
    assert rows[0][0] == 0 and 350.0 <= rows[0][1] <= 350.5
    assert rows[1][0] == 0 and 120.0 <= rows[1][1] <= 120.5
    rows, _ = run_stub(tmp_path, [-420.0])
    assert rows[0][0] == 0 and -420.0 <= rows[0][1] <= -419.5


def test_bracket_that_cannot_be_widened(tmp_path):
    print("bisection: a boundary beyond four widenings is a failed entry, and the next point starts afresh")
    rows, _ = run_stub(tmp_path, [8000.0, 10.0])
    assert rows[0] == (1, None)
    assert rows[1][0] == 0 and 10.0 <= rows[1][1] <= 10.5


@pytest.mark.parametrize("width, status", [(2048.0, 0), (2049.0, 2)])
def test_twelve_halvings(tmp_path, width, status):
    print(f"bisection: a {width:g} ps bracket needs twelve halvings, status {status} expected")
    rows, _ = run_stub(tmp_path, [3.0], first=(-1000.0 * PICO, (width - 1000.0) * PICO))
    assert rows[0][0] == status
    if status == 0:
        assert 3.0 <= rows[0][1] <= 3.5
