"""Measurement plan tests"""

import re

import pytest

from wearsheet import kit, plan
from wearsheet.cells import load_cell
from wearsheet.cli import built_setting

FLOP = "DFFHQNx1_ASAP7_75t_R"
HIGH_LATCH = "DHLx1_ASAP7_75t_R"
LOW_LATCH = "DLLx1_ASAP7_75t_R"


def arc_of(cell, related):
    (arc,) = [arc for arc in cell["delay"] if arc["related"] == related]
    return arc


@pytest.fixture(scope="module")
def settings(tmp_path_factory):
    # The kit's netlist and header at tt, written without running ngspice.
    build = tmp_path_factory.mktemp("build")
    built = {}
    for name in (FLOP, HIGH_LATCH, LOW_LATCH):
        kit.setup(name, "tt", build)
        built[name], _ = built_setting(name, "tt", build)
    return built


def delay_deck(setting, related):
    """The deck of one delay arc at one slew and one load"""
    jobs = [job for job in plan.delay_jobs(setting, [20.0], [2.88]) if f"_delay_{related.lower()}_" in job.name]
    (job,) = jobs
    return job.deck


def stimulus(deck, pin):
    """The timed edges of a pin in the delay loop, as pairs of time and level"""
    section = deck[deck.index("* set the stimulus"):deck.index("* simulate")]
    places = dict(re.findall(rf"^\s*let pwl_{pin}\[(\d+)\] = (.+)$", section, re.MULTILINE))
    values = [places[str(index)].strip() for index in range(len(places))]
    return list(zip(values[0::2], values[1::2]))


def source_level(deck, pin):
    """The level a pin's source starts at, which the operating point solves"""
    match = re.search(rf"^v{pin} {pin} 0 pwl\(0 (\S+) 1e-9 (\S+)\)$", deck, re.MULTILINE)
    assert match and match.group(1) == match.group(2)
    return float(match.group(1))


# sequences

@pytest.mark.parametrize("name, related, expected", [
    (FLOP, "CLK", ("flip-flop", 0)),
    ("DFFHQNx3_ASAP7_75t_R", "CLK", ("flip-flop", 0)),
    (HIGH_LATCH, "CLK", ("latch", 0)),
    (LOW_LATCH, "CLK", ("latch", 1)),
    (HIGH_LATCH, "D", ("transparent", 0)),
    (LOW_LATCH, "D", ("transparent", 0)),
])
def test_delay_sequence(name, related, expected):
    print(f"plan: the {related} arc of {name} runs the {expected[0]} sequence with {related} idle at {expected[1]}")
    cell = load_cell(name)
    assert plan.delay_sequence(cell, arc_of(cell, related)) == expected


@pytest.mark.parametrize("timing_type, edge", [("setup_rising", "rise"), ("hold_rising", "rise"),
                                               ("setup_falling", "fall"), ("hold_falling", "fall")])
def test_clock_edge(timing_type, edge):
    print(f"plan: {timing_type} is timed at the {edge} clock edge")
    assert plan.clock_edge(timing_type) == edge


# constraint levels

@pytest.mark.parametrize("timing_type, edge, clock, data", [
    ("setup_falling", "rise", 1, 0),
    ("setup_falling", "fall", 1, 1),
    ("hold_rising", "rise", 0, 1),
    ("hold_rising", "fall", 0, 0),
    ("setup_rising", "rise", 0, 0),
    ("hold_falling", "fall", 1, 0),
])
def test_constraint_levels(timing_type, edge, clock, data):
    print(f"plan: {timing_type} with the {edge} data edge starts with the clock at {clock} and the data pin at {data}")
    arc = {"pin": "D", "related": "CLK"}
    assert plan.constraint_levels(arc, timing_type, edge) == {"CLK": clock, "D": data}


# reference names

def test_references_one_a_column():
    print("plan: a flip-flop's constraint job names one reference a clock slew")
    assert plan.references("setup", "rise", 2, 3, False) == [
        "setup_rise_reference_0", "setup_rise_reference_1", "setup_rise_reference_2"]


def test_references_one_an_entry():
    print("plan: a latch's constraint job names one reference an entry, column by column")
    assert plan.references("hold", "fall", 2, 3, True) == [
        "hold_fall_reference_0_0", "hold_fall_reference_1_0", "hold_fall_reference_0_1",
        "hold_fall_reference_1_1", "hold_fall_reference_0_2", "hold_fall_reference_1_2"]


@pytest.mark.parametrize("name, references", [(HIGH_LATCH, 49), (FLOP, 7)])
def test_constraint_job_prints_its_references(settings, name, references):
    print(f"plan: each constraint job of {name} expects {references} references, and its deck prints every expected value")
    for job in plan.constraint_jobs(settings[name]):
        printed = set(re.findall(r"^print (\w+)$", job.deck, re.MULTILINE))
        assert len([value for value in job.expects if "_reference_" in value]) == references, job.name
        assert set(job.expects) <= printed, job.name


# delay decks

@pytest.mark.parametrize("name, start, idle, active", [
    (FLOP, "0", "0", "vdd"),
    (HIGH_LATCH, "vdd", "0", "vdd"),
    (LOW_LATCH, "0", "vdd", "0"),
])
def test_clock_idles_between_edges(settings, name, start, idle, active):
    print(f"plan: the clock of {name} starts at {start}, idles at {idle} and is active at {active}")
    setting = settings[name]
    deck = delay_deck(setting, "CLK")
    edges = stimulus(deck, "clk")

    # A latch starts open, at its active level.
    assert edges[0] == ("0", start)
    assert source_level(deck, "clk") == pytest.approx(0 if start == "0" else setting.corner.vdd)

    # check the level at each edge
    levels = dict(edges)
    for time in ("init_fall + fast", "first_start", "clock_fall + clock_ramp", "second_start"):
        assert levels[time] == idle, time
    for time in ("first_start + clock_ramp", "clock_fall", "second_start + clock_ramp"):
        assert levels[time] == active, time


@pytest.mark.parametrize("name, level", [(HIGH_LATCH, "vdd"), (LOW_LATCH, "0")])
def test_transparent_deck_holds_clock_open(settings, name, level):
    print(f"plan: the D to Q deck of {name} holds CLK at {level}, where the latch is open, and moves D alone")
    setting = settings[name]
    deck = delay_deck(setting, "D")

    # held for the whole side state
    held = deck[deck.index("* side state transparent"):deck.index("while point lt")]
    assert re.findall(r"^let pwl_clk\[(\d)\] = (\S+)$", held, re.MULTILINE) == [
        ("0", "0"), ("1", level), ("2", "1e-9"), ("3", level)]
    assert source_level(deck, "clk") == pytest.approx(0 if level == "0" else setting.corner.vdd)

    # only D moves in the loop
    assert stimulus(deck, "clk") == []
    assert stimulus(deck, "d") == [("0", "0"), ("first_start", "0"), ("first_start + clock_ramp", "vdd"),
                                   ("second_start", "vdd"), ("second_start + clock_ramp", "0")]
