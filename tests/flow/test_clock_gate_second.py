"""Second simulations of the ICGx1 clock gate and SDFHx1 scan flip-flop constraint tables"""

import json
import os
from pathlib import Path

import pytest

from test_latch_second import ReadingError, grid_position, least_passing
from wearsheet import kit, runner
from wearsheet.setting import built_setting
from wearsheet.decks import render

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
FOLDER = BUILD / "clock_gate_second"
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-clock-gate-second"
GATE = "ICGx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
CORNER = "tt"
CASES = ROOT / "tests" / "cases" / "second"
LIBERTY = ROOT / "tests" / "cases" / "liberty"
PICO = 1e-12
FEMTO = 1e-15

# constraint point, 40 ps of both slews, and the sweep around its entry in ps
DATA_SLEW = 40.0
CLOCK_SLEW = 40.0
STEP = 0.1
BELOW = 1.0
ABOVE = 0.6
REFERENCE = 500.0
LOAD = 2.88
SETTLE = 300.0
MAX_STEP = 1.0

# A hold trial's first data edge is this long before the clock edge, in ps.
LEAD = 300.0

# the scan flip-flop's condition, under which SE picks SI low or D high
SCAN_LEVELS = {"D": 1, "SI": 0}

# The output rises or falls at the clock edge, or stays low where the clock gate is disabled. Where a hold
# trial's enable falls back, the gated clock rises and is held high from the time it reaches its high rail.
MEASURES = {"rise": ("final", "delay"), "fall": ("final", "delay"), "low": ("final", "greatest", "least"),
            "held_high": ("final", "delay", "reached", "lowest", "highest")}


# Judging a trial

def settled(rule, vdd, measures):
    """Whether a trial's output ended on its level and, where it must not move, stayed near its rail"""
    if rule not in MEASURES:
        raise ReadingError(f"rule '{rule}' is none of {', '.join(MEASURES)}")
    missing = [name for name in MEASURES[rule] if measures.get(name) is None]
    if missing:
        raise ReadingError(f"a {rule} trial without its {', '.join(missing)}")

    # the gated clock stays within 10% of the swing of its low rail
    final = measures["final"]
    if rule == "low":
        return final < vdd / 2 and measures["greatest"] <= 0.1 * vdd and measures["least"] >= -0.1 * vdd

    # the gated clock reaches its high rail and stays near it
    if rule == "held_high":
        held = measures["reached"] > 0 and 0.9 * vdd <= measures["lowest"] and measures["highest"] <= 1.1 * vdd
        return final > vdd / 2 and measures["delay"] > 0 and held

    # the output ends past half the supply, with a delay
    ended = final > vdd / 2 if rule == "rise" else final < vdd / 2
    return ended and measures["delay"] > 0


def reference_of(rule, vdd, measures):
    """The reference trial's delay, or 1 for an output that must not move, and -1 where the trial fails"""
    if not settled(rule, vdd, measures):
        return -1.0
    return 1.0 if rule == "low" else measures["delay"]


def judged(rule, vdd, measures, reference):
    """The outcome of one trial from its printed measures, in s and V"""
    if reference is None:
        raise ReadingError("a trial without its reference")
    if not settled(rule, vdd, measures) or reference <= 0:
        return 0

    # check the delay against the reference's, both ways
    if rule != "low" and abs(measures["delay"] - reference) > 0.1 * reference:
        return 0
    return 1


# Tables and runs

def committed_tables(cell):
    return json.loads((LIBERTY / f"{cell}.json").read_text())


def constraint_entry(tables, pin, timing_type, when, edge):
    """The entry of one pin, timing type, condition and data edge at the constraint point, by name and slew"""
    entries = [entry for entry in tables["constraints"]
               if entry["pin"] == pin and entry["timing_type"] == timing_type and entry["when"] == when]
    if len(entries) != 1:
        raise ReadingError(f"{len(entries)} {pin} {timing_type} tables when '{when}'")
    (entry,) = entries

    # find the point by its slews
    row = grid_position(entry["index_1"], DATA_SLEW)
    column = grid_position(entry["index_2"], CLOCK_SLEW)
    return entry[f"{edge}_constraint"][row][column], (row, column)


def prepared(cell):
    """The cell's netlist and description, written by the kit set-up into a folder of this test's own"""
    kit.setup(cell, CORNER, FOLDER)
    return built_setting(cell, CORNER, FOLDER)


@pytest.fixture(scope="module")
def gate():
    return prepared(GATE)


@pytest.fixture(scope="module")
def scan():
    return prepared(SCAN)


def simulate(name, deck, expects, may_fail=()):
    """Run one deck of this test's own in an empty folder and read its printed values"""
    return runner.run_deck(FOLDER / "runs" / RUN / name, deck, expects, may_fail)


def shown(rule, measures):
    """A trial's measures in ps and V"""
    if rule == "low":
        return (f"greatest {measures['greatest']:.4f} V, least {measures['least']:.4f} V, "
                f"final {measures['final']:.4f} V")
    text = f"delay {measures['delay'] / PICO:.3f} ps, final {measures['final']:.4f} V"
    if rule == "held_high":
        text += (f", high rail reached at {measures['reached'] / PICO:.3f} ps, then lowest {measures['lowest']:.4f} V "
                 f"and highest {measures['highest']:.4f} V")
    return text


def swept(prepared_cell, template, name, title, rule, value, **parameters):
    """The least passing time of a 0.1 ps sweep around a table entry, checked against the rule in Python"""
    setting, description = prepared_cell
    corner = description["corner"]
    vdd = corner["vdd"]

    # run the sweep
    count = round((BELOW + ABOVE) / STEP) + 1
    times = [value - BELOW + index * STEP for index in range(count)]
    deck = render(template, folders=[CASES], title=title, card=corner["card"], netlist=str(setting.netlist),
                  temperature=corner["temperature"], vdd=vdd, ports=description["ports"],
                  cell=description["cell"], load=LOAD * FEMTO, clock_slew=CLOCK_SLEW * PICO,
                  data_slew=DATA_SLEW * PICO, reference=REFERENCE * PICO, times=[time * PICO for time in times],
                  settle=SETTLE * PICO, max_step=MAX_STEP * PICO, **parameters)
    trials = ["reference"] + [f"trial_{index}" for index in range(count)]
    expects = ["reference"] + [f"{trial}_{what}" for trial in trials for what in MEASURES[rule]]
    expects += [f"trial_{index}_ok" for index in range(count)]
    values = simulate(name, deck, expects, may_fail=["delay", "reached"])
    measures = {trial: {what: values[f"{trial}_{what}"] for what in MEASURES[rule]} for trial in trials}
    reference = values["reference"]

    # find the boundary
    outcomes = [values[f"trial_{index}_ok"] for index in range(count)]
    least = least_passing(times, outcomes)
    position = times.index(least)
    if rule == "low":
        print(f"reference outcome {reference:.0f}, {shown(rule, measures['reference'])}, "
              f"limits {-0.1 * vdd:.3f} and {0.1 * vdd:.3f} V")
    else:
        print(f"reference {shown(rule, measures['reference'])}, delay limits {0.9 * reference / PICO:.3f} and "
              f"{1.1 * reference / PICO:.3f} ps")
    if rule == "held_high":
        print(f"high rail limits {0.9 * vdd:.3f} and {1.1 * vdd:.3f} V")
    for index in (position - 1, position):
        print(f"trial at {times[index]:.3f} ps: outcome {outcomes[index]:.0f}, "
              f"{shown(rule, measures[f'trial_{index}'])}")
    print(f"table {value:.3f} ps, sweep boundary {least:.3f} ps, difference {least - value:+.3f} ps, bound 0.5 ps")

    # check the deck's reference and outcomes against its printed measures
    again = reference_of(rule, vdd, measures["reference"])
    assert again == reference, f"the deck's reference is {reference:g}, its measures give {again:g}"
    for index, time in enumerate(times):
        again = judged(rule, vdd, measures[f"trial_{index}"], reference)
        assert again == outcomes[index], (f"trial at {time:.3f} ps: the deck judged {outcomes[index]:.0f}, "
                                          f"its measures give {again}")
    return least


# Second simulations

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_enable_setup_against_fine_sweep(gate, edge):
    print(f"clock gate second simulation: ENA setup when !SE, {edge} data edge, at data slew {DATA_SLEW:g} ps and "
          f"clock slew {CLOCK_SLEW:g} ps, against a 0.1 ps sweep of a deck of the test's own")
    value, point = constraint_entry(committed_tables(GATE), "ENA", "setup_rising", "!SE", edge)
    print(f"table entry at index {point}")

    # The enabling edge is judged on the gated clock's delay, the disabling edge on its staying low.
    rule = "rise" if edge == "rise" else "low"
    title = (f"{GATE} setup of ENA to CLK rising when !SE, {edge} data edge, "
             f"sweep at data slew {DATA_SLEW:g} ps, clock slew {CLOCK_SLEW:g} ps")
    least = swept(gate, "clock_gate_sweep.sp.j2", f"enable_setup_{edge}", title, rule, value, edge=edge)
    assert abs(least - value) <= 0.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_enable_hold_against_fine_sweep(gate, edge):
    print(f"clock gate second simulation: ENA hold when !SE, {edge} data edge, at data slew {DATA_SLEW:g} ps and "
          f"clock slew {CLOCK_SLEW:g} ps, against a 0.1 ps sweep of a deck of the test's own")
    value, point = constraint_entry(committed_tables(GATE), "ENA", "hold_rising", "!SE", edge)
    print(f"table entry at index {point}")

    # ENA moves back after its first edge is over
    data_ramp = DATA_SLEW / 0.8
    assert value - BELOW > data_ramp - LEAD, f"a hold time of {value - BELOW:.3f} ps overlaps ENA's first edge"

    # ENA rising back late keeps the gate disabled, and ENA falling back late keeps the gated clock high.
    rule = "low" if edge == "rise" else "held_high"
    title = (f"{GATE} hold of ENA to CLK rising when !SE, {edge} data edge, "
             f"sweep at data slew {DATA_SLEW:g} ps, clock slew {CLOCK_SLEW:g} ps")
    least = swept(gate, "clock_gate_hold_sweep.sp.j2", f"enable_hold_{edge}", title, rule, value, edge=edge,
                  lead=LEAD * PICO)
    assert abs(least - value) <= 0.5


def test_scan_enable_setup_against_fine_sweep(scan):
    edge = "rise"
    print(f"scan flip-flop second simulation: SE setup when D & !SI, {edge} data edge, at data slew {DATA_SLEW:g} ps "
          f"and clock slew {CLOCK_SLEW:g} ps, against a 0.1 ps sweep of a deck of the test's own")
    value, point = constraint_entry(committed_tables(SCAN), "SE", "setup_rising", "D & !SI", edge)
    print(f"table entry at index {point}")

    # SE high stores SI and SE low stores D, and QN is the stored value inverted
    before = SCAN_LEVELS["SI"] if edge == "fall" else SCAN_LEVELS["D"]
    after = SCAN_LEVELS["SI"] if edge == "rise" else SCAN_LEVELS["D"]
    assert before != after, "SE's edge changes nothing under this condition"
    rule = "fall" if after else "rise"

    # run the sweep
    title = (f"{SCAN} setup of SE to CLK rising when D & !SI, {edge} data edge, "
             f"sweep at data slew {DATA_SLEW:g} ps, clock slew {CLOCK_SLEW:g} ps")
    least = swept(scan, "scan_sweep.sp.j2", f"scan_enable_setup_{edge}", title, rule, value, edge=edge,
                  levels=SCAN_LEVELS, output_edge=rule)
    assert abs(least - value) <= 0.5


# Reading code

def test_judgement_of_an_output_edge():
    print("clock gate reading: a trial with an output edge, just inside and just past 10% of the reference delay "
          "both ways and the late level on either side of half the supply")
    vdd, reference = 0.7, 40e-12
    assert judged("rise", vdd, {"final": 0.7, "delay": 43.99e-12}, reference) == 1
    assert judged("rise", vdd, {"final": 0.7, "delay": 44.01e-12}, reference) == 0
    assert judged("rise", vdd, {"final": 0.7, "delay": 36.01e-12}, reference) == 1
    assert judged("rise", vdd, {"final": 0.7, "delay": 35.99e-12}, reference) == 0
    assert judged("fall", vdd, {"final": 0.0, "delay": 43.99e-12}, reference) == 1
    assert judged("fall", vdd, {"final": 0.0, "delay": 44.01e-12}, reference) == 0

    # a failed delay measure or reference
    assert judged("rise", vdd, {"final": 0.7, "delay": -1.0}, reference) == 0
    assert judged("rise", vdd, {"final": 0.7, "delay": 40e-12}, -1.0) == 0

    # the late level on either side of half the supply
    assert judged("rise", vdd, {"final": 0.36, "delay": 40e-12}, reference) == 1
    assert judged("rise", vdd, {"final": 0.34, "delay": 40e-12}, reference) == 0
    assert judged("fall", vdd, {"final": 0.34, "delay": 40e-12}, reference) == 1
    assert judged("fall", vdd, {"final": 0.36, "delay": 40e-12}, reference) == 0


def test_judgement_of_a_gated_clock_held_low():
    print("clock gate reading: a disabled trial, just inside and just past 10% of the swing above and below "
          "the low rail, and only with a passing reference")
    vdd = 0.7
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.0699, "least": 0.0}, 1.0) == 1
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.0701, "least": 0.0}, 1.0) == 0
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.0, "least": -0.0699}, 1.0) == 1
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.0, "least": -0.0701}, 1.0) == 0
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.0, "least": 0.0}, -1.0) == 0

    # a runt pulse that falls back by the end
    assert judged("low", vdd, {"final": 0.0, "greatest": 0.3, "least": 0.0}, 1.0) == 0


def test_judgement_of_a_gated_clock_held_high():
    print("clock gate reading: an enabled hold trial, just inside and just past 10% of the reference delay both ways, "
          "10% of the swing below and above the high rail and half the supply, and one that never reaches the rail")
    vdd, reference = 0.7, 40e-12
    passing = {"final": 0.7, "delay": 40e-12, "reached": 450e-12, "lowest": 0.7, "highest": 0.7}
    assert judged("held_high", vdd, passing, reference) == 1
    assert judged("held_high", vdd, {**passing, "delay": 43.99e-12}, reference) == 1
    assert judged("held_high", vdd, {**passing, "delay": 44.01e-12}, reference) == 0
    assert judged("held_high", vdd, {**passing, "delay": 36.01e-12}, reference) == 1
    assert judged("held_high", vdd, {**passing, "delay": 35.99e-12}, reference) == 0

    # the gated clock leaves its high rail once held
    assert judged("held_high", vdd, {**passing, "lowest": 0.6301}, reference) == 1
    assert judged("held_high", vdd, {**passing, "lowest": 0.6299}, reference) == 0
    assert judged("held_high", vdd, {**passing, "highest": 0.7699}, reference) == 1
    assert judged("held_high", vdd, {**passing, "highest": 0.7701}, reference) == 0

    # the late level on either side of half the supply
    assert judged("held_high", vdd, {**passing, "final": 0.36}, reference) == 1
    assert judged("held_high", vdd, {**passing, "final": 0.34}, reference) == 0

    # a failed delay, rail or reference measure
    assert judged("held_high", vdd, {**passing, "delay": -1.0}, reference) == 0
    assert judged("held_high", vdd, {**passing, "reached": -1.0}, reference) == 0
    assert judged("held_high", vdd, passing, -1.0) == 0


def test_reference_of_a_trial():
    print("clock gate reading: the reference is the delay of a passing edge, 1 for a gated clock held low, "
          "and -1 where it fails")
    vdd = 0.7
    assert reference_of("rise", vdd, {"final": 0.7, "delay": 30e-12}) == 30e-12
    assert reference_of("rise", vdd, {"final": 0.34, "delay": 30e-12}) == -1.0
    assert reference_of("rise", vdd, {"final": 0.7, "delay": -1.0}) == -1.0
    assert reference_of("fall", vdd, {"final": 0.0, "delay": 30e-12}) == 30e-12
    assert reference_of("fall", vdd, {"final": 0.36, "delay": 30e-12}) == -1.0
    assert reference_of("low", vdd, {"final": 0.0, "greatest": 0.0699, "least": -0.0699}) == 1.0
    assert reference_of("low", vdd, {"final": 0.0, "greatest": 0.0701, "least": 0.0}) == -1.0
    assert reference_of("low", vdd, {"final": 0.0, "greatest": 0.0, "least": -0.0701}) == -1.0

    # an enabled hold reference
    passing = {"final": 0.7, "delay": 30e-12, "reached": 450e-12, "lowest": 0.6301, "highest": 0.7699}
    assert reference_of("held_high", vdd, passing) == 30e-12
    assert reference_of("held_high", vdd, {**passing, "lowest": 0.6299}) == -1.0
    assert reference_of("held_high", vdd, {**passing, "highest": 0.7701}) == -1.0
    assert reference_of("held_high", vdd, {**passing, "reached": -1.0}) == -1.0
    assert reference_of("held_high", vdd, {**passing, "delay": -1.0}) == -1.0


def test_judgement_refuses_a_missing_measure():
    print("clock gate reading: a trial without one of its measures, its reference or a known rule is refused")
    vdd = 0.7
    for rule, measures in (("rise", {"final": 0.7}), ("rise", {"delay": 40e-12}), ("fall", {"final": 0.0}),
                           ("low", {"final": 0.0, "least": 0.0}), ("low", {"final": 0.0, "greatest": 0.0}),
                           ("low", {"greatest": 0.0, "least": 0.0}), ("low", {"final": 0.0, "greatest": None,
                                                                             "least": 0.0})):
        with pytest.raises(ReadingError):
            judged(rule, vdd, measures, 40e-12)
        with pytest.raises(ReadingError):
            reference_of(rule, vdd, measures)

    # each measure of an enabled hold trial missing or empty
    passing = {"final": 0.7, "delay": 40e-12, "reached": 450e-12, "lowest": 0.7, "highest": 0.7}
    assert judged("held_high", vdd, passing, 40e-12) == 1
    for name in MEASURES["held_high"]:
        for measures in ({key: value for key, value in passing.items() if key != name}, {**passing, name: None}):
            with pytest.raises(ReadingError):
                judged("held_high", vdd, measures, 40e-12)
            with pytest.raises(ReadingError):
                reference_of("held_high", vdd, measures)
    with pytest.raises(ReadingError):
        judged("rise", vdd, {"final": 0.7, "delay": 40e-12}, None)
    with pytest.raises(ReadingError):
        judged("high", vdd, {"final": 0.7, "delay": 40e-12}, 40e-12)


def made_entry(pin, timing_type, when, offset):
    """A constraint entry on a 5 by 5 grid whose value tells its row, column and offset"""
    grid = [5.0, 10.0, 20.0, 40.0, 80.0]
    table = [[10.0 * row + column for column in range(5)] for row in range(5)]
    return {"pin": pin, "timing_type": timing_type, "when": when, "index_1": list(grid), "index_2": list(grid),
            "rise_constraint": [[value + offset for value in row] for row in table],
            "fall_constraint": [[value - offset for value in row] for row in table]}


def test_constraint_entry_by_name():
    print("clock gate reading: an entry is found by pin, timing type, condition and slews in any order, "
          "and none or two matches are refused")
    constraints = [made_entry("ENA", "hold_rising", "!SE", 100.0), made_entry("SE", "setup_rising", "!ENA", 200.0),
                   made_entry("ENA", "setup_rising", "!SE", 300.0), made_entry("SE", "hold_rising", "!ENA", 400.0)]
    for order in (constraints, constraints[::-1]):
        assert constraint_entry({"constraints": order}, "ENA", "setup_rising", "!SE", "rise") == (333.0, (3, 3))
        assert constraint_entry({"constraints": order}, "ENA", "setup_rising", "!SE", "fall") == (-267.0, (3, 3))
        assert constraint_entry({"constraints": order}, "ENA", "hold_rising", "!SE", "rise") == (133.0, (3, 3))
        assert constraint_entry({"constraints": order}, "ENA", "hold_rising", "!SE", "fall") == (-67.0, (3, 3))

    # none or two matches
    with pytest.raises(ReadingError):
        constraint_entry({"constraints": constraints}, "ENA", "setup_rising", "SE", "rise")
    with pytest.raises(ReadingError):
        constraint_entry({"constraints": constraints}, "ENA", "hold_falling", "!SE", "rise")
    with pytest.raises(ReadingError):
        constraint_entry({"constraints": constraints + constraints[:1]}, "ENA", "hold_rising", "!SE", "rise")

    # a grid without the constraint point
    for position, timing_type in ((0, "hold_rising"), (2, "setup_rising")):
        constraints[position]["index_2"] = [5.0, 10.0, 20.0, 30.0, 80.0]
        with pytest.raises(ReadingError):
            constraint_entry({"constraints": constraints}, "ENA", timing_type, "!SE", "rise")
