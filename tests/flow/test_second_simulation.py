"""Second simulations of the figures that signoff compares only roughly"""

import json
import os
from pathlib import Path

import pytest

from wearsheet import plan, runner
from wearsheet.setting import built_setting
from wearsheet.decks import render

BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-second"
CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt"
CASES = Path(__file__).resolve().parents[1] / "cases" / "second"

# one grid point of each kind, index 3 of both slews (40 ps)
POINT = 3
STEP = 0.1
BELOW = 1.0
ABOVE = 0.6


def built_tables():
    path = BUILD / "tables" / CORNER / f"{CELL}.json"
    assert path.is_file(), f"{path} is missing: run the flow before these checks"
    return json.loads(path.read_text())


def constraint_entry(tables, timing_type, edge):
    for entry in tables["constraints"]:
        if entry["timing_type"] == timing_type:
            return entry, entry[f"{edge}_constraint"][POINT][POINT]
    raise AssertionError(f"no {timing_type} table in the built tables")


def least_passing(times, outcomes):
    """The least time from which every later trial passes, with a failing trial below it"""
    assert outcomes[-1] == 1, "the sweep's last trial fails, so the boundary is above the window"
    least = len(outcomes) - 1
    while least > 0 and outcomes[least - 1] == 1:
        least -= 1
    assert least > 0, "the sweep's first trial passes, so the boundary is below the window"
    return times[least]


@pytest.mark.parametrize("timing_type, edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_constraint_against_fine_sweep(timing_type, edge):
    print(f"second simulation: {timing_type} {edge} at index ({POINT},{POINT}) against a 0.1 ps sweep")
    tables = built_tables()
    entry, value = constraint_entry(tables, timing_type, edge)
    setting, _ = built_setting(CELL, CORNER, BUILD)
    (arc,) = [arc for arc in setting.cell["constraint"] if timing_type in arc["types"]]

    # sweep around the entry
    count = round((BELOW + ABOVE) / STEP) + 1
    times = [value - BELOW + index * STEP for index in range(count)]
    job = plan.sweep_job(setting, arc, timing_type, edge, entry["index_1"][POINT], entry["index_2"][POINT], times)
    results = runner.run_jobs([job], RUN, workers=1, build=BUILD)
    kind = timing_type.split("_")[0]
    outcomes = [round(results[job.name].values[f"{kind}_{edge}_sweep_{index}"]) for index in range(count)]
    least = least_passing(times, outcomes)
    print(f"table {value:.2f} ps, sweep boundary {least:.2f} ps")
    assert abs(least - value) <= 0.5


def test_least_passing_reads_the_sweep():
    print("second simulation: the sweep reader finds the boundary and refuses a window that misses it")
    assert least_passing([1.0, 1.1, 1.2, 1.3], [0, 0, 1, 1]) == 1.2
    assert least_passing([1.0, 1.1, 1.2, 1.3], [0, 1, 0, 1]) == 1.3
    with pytest.raises(AssertionError):
        least_passing([1.0, 1.1], [1, 1])
    with pytest.raises(AssertionError):
        least_passing([1.0, 1.1], [0, 0])


def test_capacitance_against_small_signal():
    print("second simulation: D capacitance with CLK low against small-signal capacitance integrated over the swing")
    tables = built_tables()
    setting, _ = built_setting(CELL, CORNER, BUILD)
    parameters = plan.common(setting, f"{CELL} quasi-static capacitance of D", "trap", plan.MAX_STEP)
    deck = render("capacitance_ac.sp.j2", folders=[CASES], load=0.0, steps=140, held={"CLK": 0}, pin="D",
                  frequency=1e8, **parameters)
    job = runner.Job(name=f"{CORNER}_dffhqnx1_capacitance_ac", label="DFFHQNx1 tt small-signal capacitance of D",
                     deck=deck, retry_deck=deck, expects=["capacitance_ac"])
    results = runner.run_jobs([job], RUN, workers=1, build=BUILD)
    small_signal = results[job.name].values["capacitance_ac"] / 1e-15
    table = tables["capacitance"]["D"]
    print(f"table rise {table['rise']:.4f} fF, fall {table['fall']:.4f} fF, small-signal {small_signal:.4f} fF")
    for edge in ("rise", "fall"):
        assert abs(table[edge] - small_signal) <= 0.05 * small_signal
