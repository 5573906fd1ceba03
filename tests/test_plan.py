"""Measurement plan tests"""

import copy
import re

import pytest

from wearsheet import kit, plan
from wearsheet.cells import load_cell
from wearsheet.setting import built_setting

FLOP = "DFFHQNx1_ASAP7_75t_R"
HIGH_LATCH = "DHLx1_ASAP7_75t_R"
LOW_LATCH = "DLLx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"


def arc_of(cell, related):
    (arc,) = [arc for arc in cell["delay"] if arc["related"] == related]
    return arc


@pytest.fixture(scope="module")
def settings(tmp_path_factory):
    # The kit's netlist and header at tt, written without running ngspice.
    build = tmp_path_factory.mktemp("build")
    built = {}
    for name in (FLOP, HIGH_LATCH, LOW_LATCH, GATE, SCAN):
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


# conditions of a constraint

SCAN_CONDITIONS = {"D": ["d_si_low", "d_si_high"], "SI": ["si_d_low", "si_d_high"], "SE": ["se_d_high", "se_si_high"]}


def constraint_of(cell, pin):
    (arc,) = [arc for arc in cell["constraint"] if arc["pin"] == pin]
    return arc


@pytest.fixture(scope="module")
def constraint_jobs(settings):
    # Each cell's constraint jobs by name, rendered once for the module.
    return {name: {job.name: job for job in plan.constraint_jobs(settings[name])} for name in (FLOP, GATE, SCAN)}


def test_scan_conditions_and_job_names(settings, constraint_jobs):
    print(f"plan: {SCAN} has two conditions a constrained pin, and one job a condition, kind and data edge "
          "named after the condition")
    setting = settings[SCAN]
    cell = setting.cell
    for pin, names in SCAN_CONDITIONS.items():
        assert [state["name"] for state in plan.conditions(cell, constraint_of(cell, pin))] == names
    jobs = constraint_jobs[SCAN]
    assert list(jobs) == [f"tt_sdfhx1_{kind}_{pin.lower()}_{condition}_{edge}"
                          for pin, names in SCAN_CONDITIONS.items() for condition in names
                          for kind in ("setup", "hold") for edge in ("rise", "fall")]

    # The label and title say the condition.
    job = jobs["tt_sdfhx1_setup_d_d_si_high_rise"]
    assert job.label == "SDFHx1 tt setup D when !SE & SI rise"
    assert job.deck.startswith("* SDFHx1_ASAP7_75t_R setup of D to CLK when !SE & SI at tt, rise data edge\n")


def test_flip_flop_job_names_carry_no_condition(settings, constraint_jobs):
    print(f"plan: the only condition of {FLOP}, which has no when, stays out of its job names")
    cell = settings[FLOP].cell
    (state,) = plan.conditions(cell, cell["constraint"][0])
    assert plan.constraint_name(state) == ""
    assert list(constraint_jobs[FLOP]) == [
        "tt_dffhqnx1_setup_d_rise", "tt_dffhqnx1_setup_d_fall", "tt_dffhqnx1_hold_d_rise", "tt_dffhqnx1_hold_d_fall"]


def test_condition_of():
    print("plan: a constraint with one condition gives it unnamed, and one with two needs the name")
    flop = load_cell(FLOP)
    assert plan.condition_of(flop, flop["constraint"][0])["name"] == "data"
    scan = load_cell(SCAN)
    arc = constraint_of(scan, "SI")
    assert plan.condition_of(scan, arc, "si_d_high")["held"] == {"SE": 1, "D": 1}
    with pytest.raises(ValueError, match="constraint of SI has 2 conditions, name one"):
        plan.condition_of(scan, arc)


@pytest.mark.parametrize("pin, condition, timing_type, edge, expected", [
    ("D", "d_si_low", "setup_rising", "rise", {"SE": 0, "SI": 0, "CLK": 0, "D": 0}),
    ("D", "d_si_high", "hold_rising", "fall", {"SE": 0, "SI": 1, "CLK": 0, "D": 0}),
    ("SE", "se_d_high", "setup_rising", "fall", {"D": 1, "SI": 0, "CLK": 0, "SE": 1}),
    ("SI", "si_d_high", "hold_rising", "rise", {"SE": 1, "D": 1, "CLK": 0, "SI": 1}),
])
def test_constraint_levels_hold_the_condition(settings, constraint_jobs, pin, condition, timing_type, edge, expected):
    print(f"plan: {timing_type} of {pin} under {condition} with the {edge} data edge starts at {expected}, "
          "and the deck's sources start there")
    setting = settings[SCAN]
    cell = setting.cell
    state = plan.condition_of(cell, constraint_of(cell, pin), condition)
    assert plan.constraint_levels(constraint_of(cell, pin), timing_type, edge, state) == expected

    # check the deck's sources
    kind = timing_type.split("_")[0]
    job = constraint_jobs[SCAN][f"tt_sdfhx1_{kind}_{pin.lower()}_{condition}_{edge}"]
    for held, level in expected.items():
        assert source_level(job.deck, held.lower()) == pytest.approx(level * setting.corner.vdd), held


# clock gate

@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("timing_type, edge, moves", [
    ("setup_rising", "rise", True),
    ("setup_rising", "fall", False),
    ("hold_rising", "rise", False),
    ("hold_rising", "fall", True),
])
def test_output_moves_of_clock_gate(pin, timing_type, edge, moves):
    print(f"plan: the {GATE} {timing_type} of {pin} with the {edge} data edge "
          f"{'enables the gate, so GCLK moves' if moves else 'stores 0, so GCLK stays low'}")
    cell = load_cell(GATE)
    arc = constraint_of(cell, pin)
    state = plan.condition_of(cell, arc)
    assert plan.output_moves(cell, arc, timing_type, edge, state) is moves

    # An inverted output turns each answer over.
    turned = copy.deepcopy(state)
    turned["outputs"]["GCLK"] = "inverted"
    assert plan.output_moves(cell, arc, timing_type, edge, turned) is not moves


@pytest.mark.parametrize("name, pin, condition", [(FLOP, "D", "data"), (SCAN, "SE", "se_d_high"),
                                                  (SCAN, "SE", "se_si_high")])
def test_output_moves_of_flip_flop(name, pin, condition):
    print(f"plan: the output of {name} moves in every {pin} trial under {condition}")
    cell = load_cell(name)
    arc = constraint_of(cell, pin)
    state = plan.condition_of(cell, arc, condition)
    for timing_type in arc["types"]:
        for edge in ("rise", "fall"):
            assert plan.output_moves(cell, arc, timing_type, edge, state) is True, (timing_type, edge)


@pytest.mark.parametrize("timing_type, edge, moves", [
    ("setup_rising", "rise", True),
    ("setup_rising", "fall", False),
    ("hold_rising", "rise", False),
    ("hold_rising", "fall", True),
])
def test_standing_only_where_output_stays(settings, constraint_jobs, timing_type, edge, moves):
    print(f"plan: the {GATE} {timing_type} trial of ENA with the {edge} data edge holds GCLK low "
          f"{'nowhere' if moves else 'for the whole trial'}")
    setting = settings[GATE]
    arc = constraint_of(setting.cell, "ENA")
    parameters = plan.constraint_parameters(setting, arc, timing_type, edge, [20.0], [20.0], "se_low")
    assert parameters["gate"] is True and parameters["latch"] is False
    assert parameters["moves"] is moves
    assert parameters["standing"] == ([] if moves else [("GCLK", "0")])

    # Only the deck of an output that stays measures it standing, and only that of one that moves its delay.
    kind = timing_type.split("_")[0]
    job = constraint_jobs[GATE][f"tt_icgx1_{kind}_ena_se_low_{edge}"]
    assert ("meas tran standing_gclk_high" in job.deck) is not moves
    assert ("meas tran trial_delay" in job.deck) is moves


@pytest.mark.parametrize("name", [FLOP, SCAN])
def test_flip_flop_has_no_standing_output(settings, name):
    print(f"plan: no constraint trial of {name} holds its output, which always moves")
    setting = settings[name]
    cell = setting.cell
    for arc in cell["constraint"]:
        for state in plan.conditions(cell, arc):
            for timing_type in arc["types"]:
                for edge in ("rise", "fall"):
                    parameters = plan.constraint_parameters(setting, arc, timing_type, edge, [20.0], [20.0],
                                                            state["name"])
                    assert parameters["moves"] is True and parameters["standing"] == []


def test_clock_gate_delays_share_one_measurement(settings):
    print(f"plan: the combinational_rise and combinational_fall arcs of {GATE} run one transparent job a slew")
    setting = settings[GATE]
    cell = setting.cell
    rise, fall = cell["delay"]
    assert (rise["timing_type"], fall["timing_type"]) == ("combinational_rise", "combinational_fall")
    assert plan.measurement(rise) == plan.measurement(fall) == ("CLK", "GCLK", ("enable", "both", "test"))
    assert plan.measured_delays(cell) == [rise]
    assert plan.delay_sequence(cell, rise) == plan.delay_sequence(cell, fall) == ("transparent", 0)
    jobs = plan.delay_jobs(setting, [20.0, 40.0], [2.88])
    assert [job.name for job in jobs] == ["tt_icgx1_delay_clk_gclk_slew0", "tt_icgx1_delay_clk_gclk_slew1"]


def test_delays_with_other_states_measure_apart():
    print("plan: two delay arcs that differ in their side states as well as their timing type measure apart")
    cell = copy.deepcopy(load_cell(GATE))
    cell["delay"][1]["states"] = ["enable", "both"]
    assert plan.measured_delays(cell) == cell["delay"]
    latch = load_cell(HIGH_LATCH)
    assert plan.measured_delays(latch) == latch["delay"]


def test_operating_point_retry_without_klu(settings):
    print("plan: every job's operating point runs on KLU as its decks do, and its retry on ngspice's own solver")
    for name, setting in settings.items():
        for job in plan.constraint_jobs(setting)[:1] + plan.delay_jobs(setting)[:1] + [plan.capacitance_job(setting)]:
            option = [line for line in job.operating_point.splitlines() if line.startswith(".option")]
            retry = [line for line in job.operating_point_retry.splitlines() if line.startswith(".option")]
            assert len(option) == 1 and option[0].startswith(".option klu method=trap"), job.name
            assert len(retry) == 1 and "klu" not in retry[0] and retry[0].startswith(".option method=trap"), job.name
            assert job.operating_point_retry.replace(retry[0], option[0]) == job.operating_point, job.name
            assert ".option klu" in job.deck and ".option klu" in job.retry_deck, job.name
        print(f"  {name}: operating point on KLU, its retry without")
