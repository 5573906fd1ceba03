"""Tests of the states deck, the workloads and the duty factors"""

import copy
import dataclasses
import json
import tomllib
from pathlib import Path

import numpy
import pytest

from wearsheet import ageing, corners, kit, netlist, plan, runner, workload
from wearsheet.cells import load_cell
from wearsheet.setting import built_setting
from wearsheet.workload import Workload, WorkloadError

CASES = Path(__file__).resolve().parent / "cases" / "workload"
STATES = CASES / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
HALF = VDD / 2
STEP = 1e-6

INVERTER = [
    dict(name="MP", type="pmos", nfin=1, drain="Y", gate="A", source="VDD", bulk="VDD"),
    dict(name="MN", type="nmos", nfin=1, drain="Y", gate="A", source="VSS", bulk="VSS"),
]


def device(kind, name="M1"):
    return dict(name=name, type=kind, nfin=1, drain="d", gate="g", source="s", bulk="b")


def fails(call, *arguments, **keywords):
    with pytest.raises(WorkloadError) as caught:
        call(*arguments, **keywords)
    print(f"  fails: {caught.value}")
    return str(caught.value)


def card(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)["workload"]


# Stress rule

def test_stress_rule_takes_the_terminal_nearer_the_rail_in_either_order():
    print("a PMOS source is the higher terminal and an NMOS source the lower, whichever is called drain")
    pmos, nmos = device("pmos"), device("nmos")

    # PMOS gate 0.3 V with terminals 0.7 V and 0.2 V is stressed from the 0.7 V side only
    for drain, source in ((0.7, 0.2), (0.2, 0.7)):
        volts = dict(gate=0.3, drain=drain, source=source)
        print(f"  pmos {volts}: stressed")
        assert workload.stressed(pmos, volts, VDD)
    for drain, source in ((0.5, 0.2), (0.2, 0.5)):
        volts = dict(gate=0.3, drain=drain, source=source)
        print(f"  pmos {volts}: relaxed")
        assert not workload.stressed(pmos, volts, VDD)

    # NMOS gate 0.5 V with terminals 0 V and 0.4 V is stressed from the 0 V side only
    for drain, source in ((0.0, 0.4), (0.4, 0.0)):
        volts = dict(gate=0.5, drain=drain, source=source)
        print(f"  nmos {volts}: stressed")
        assert workload.stressed(nmos, volts, VDD)
    for drain, source in ((0.2, 0.4), (0.4, 0.2)):
        volts = dict(gate=0.5, drain=drain, source=source)
        print(f"  nmos {volts}: relaxed")
        assert not workload.stressed(nmos, volts, VDD)


def test_stress_rule_just_past_and_just_short_of_half_the_supply():
    print(f"stress needs a gate more than Vdd/2 = {HALF} V from the source, checked {STEP} V either side")
    pmos, nmos = device("pmos"), device("nmos")
    cases = [
        (pmos, dict(gate=VDD - HALF - STEP, drain=0.0, source=VDD), True),
        (pmos, dict(gate=VDD - HALF + STEP, drain=0.0, source=VDD), False),
        (nmos, dict(gate=HALF + STEP, drain=VDD, source=0.0), True),
        (nmos, dict(gate=HALF - STEP, drain=VDD, source=0.0), False),
    ]
    for transistor, volts, expected in cases:
        print(f"  {transistor['type']} {volts}: {'stressed' if expected else 'relaxed'}")
        assert workload.stressed(transistor, volts, VDD) is expected


def test_stress_rule_refuses_bad_input():
    print("an unknown type, a missing terminal, a garbled volt and a bad supply each fail")
    volts = dict(gate=0.0, drain=VDD, source=0.0)
    assert "neither pmos nor nmos" in fails(workload.stressed, device("xmos"), volts, VDD)
    assert "no source volts" in fails(workload.stressed, device("pmos"), dict(gate=0.0, drain=VDD), VDD)
    assert "not a number" in fails(workload.stressed, device("pmos"), dict(volts, gate="0.0V"), VDD)
    assert "not a number" in fails(workload.stressed, device("pmos"), dict(volts, gate=float("nan")), VDD)
    assert "not positive" in fails(workload.stressed, device("pmos"), volts, 0.0)


# Workloads

PAPER_MIXES = {"best": (0.1, 0.1, "R0R1"), "mid": (0.5, 0.5, "R0"), "worst": (0.9, 0.9, "R0")}


def test_presets_are_derived_from_the_paper_mixes():
    print("best, mid and worst of cards/workloads.toml: active share = memory x reads, data probability = share "
          "of R1 among reads, clock 0.5, idle off")
    with open(workload.WORKLOADS, "rb") as handle:
        tables = {table["name"]: table for table in tomllib.load(handle)["workload"]}
    found = workload.load_workloads()
    expected = {"best": (0.01, 0.5), "mid": (0.25, 0.0), "worst": (0.81, 0.0)}
    assert list(found)[:3] == list(workload.PRESETS) == list(expected)
    for name, (active, data) in expected.items():
        table = tables[name]
        print(f"  {name}: {table['memory']} x {table['reads']} = {found[name].active!r}, {table['sequence']} gives "
              f"{found[name].data}, idle {found[name].idle}")

        # given by the paper's mix, not by its numbers
        assert (table["memory"], table["reads"], table["sequence"]) == PAPER_MIXES[name]
        assert "active" not in table and "data" not in table
        assert found[name].active == pytest.approx(active, rel=1e-12)
        assert found[name].data == data
        assert found[name].clock == 0.5
        assert found[name].idle == "off"
        assert found[name].duties is None
        assert workload.preset(name) == found[name]
        assert workload.resolve(name) == found[name]


def test_gated_is_the_best_activity_held_with_the_clock_low():
    print("the card's gated is given by its numbers: active 0.01, clock 0.5, data 0.5, idle clock_low")
    gated = workload.load_workloads()["gated"]
    print(f"  {gated}")
    assert gated == Workload("gated", active=0.01, data=0.5, clock=0.5, idle="clock_low")
    best = workload.preset("best")
    assert (gated.active, gated.clock, gated.data) == pytest.approx((best.active, best.clock, best.data), rel=1e-12)
    assert workload.resolve("gated") == gated
    assert "unknown preset" in fails(workload.preset, "gated")


def test_aged_corner_takes_a_workload_of_the_card():
    print("an aged corner names a workload of the card as it names a preset: tt_rd_gated_1e8, tt_traps_gated_1e8")
    gated = workload.load_workloads()["gated"]
    found = ageing.check_corners(["tt", "tt_rd_gated_1e8", "tt_rd_worst_1e8"])
    print(f"  checked: {[corner.name for corner in found]}")
    assert [corner.name for corner in found] == ["tt", "tt_rd_gated_1e8", "tt_rd_worst_1e8"]
    corner = corners.lookup("tt_traps_gated_1e8")
    chosen = ageing.workload_of(corner, ageing.card_of(corner))
    print(f"  {corner.name}: {chosen}")
    assert (corner.model, corner.workload, corner.lifetime) == ("traps", "gated", 1e8)
    assert chosen == gated

    # a workload that the card lacks is refused with the corner's name
    with pytest.raises(ageing.AgeingError) as caught:
        ageing.check_corners(["tt_rd_typical_1e8"])
    print(f"  fails: {caught.value}")
    assert "tt_rd_typical_1e8" in str(caught.value) and "best, mid, worst, gated" in str(caught.value)


# Workload card cases: each refused card differs from its good card by one fault

MISSING = object()


def tables_of(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)["workload"]


def differences(good, bad):
    """Each workload field in which two cards differ, a table added or taken away counting once"""
    if len(good) == len(bad):
        return [(index, key) for index, (first, second) in enumerate(zip(good, bad))
                for key in sorted({*first, *second}) if first.get(key, MISSING) != second.get(key, MISSING)]
    longer, shorter = (good, bad) if len(good) > len(bad) else (bad, good)
    if len(longer) != len(shorter) + 1:
        return ["tables"] * abs(len(good) - len(bad))
    found = [index for index in range(len(longer)) if longer[:index] + longer[index + 1:] == shorter]
    return [(found[0], "table")] if found else ["tables", "tables"]


def test_good_cards_load_with_every_share_at_its_limits():
    print("the good case, and the same card with every share of mid and gated at 0 and at 1 exactly, load")
    good = workload.load_workloads(CASES / "workloads_good.toml")
    assert list(good) == ["best", "mid", "worst", "gated"]
    assert good == workload.load_workloads()
    for name, value in (("workloads_at_zero.toml", 0.0), ("workloads_at_one.toml", 1.0)):
        found = workload.load_workloads(CASES / name)
        print(f"  {name}: mid {found['mid']}, gated {found['gated']}")
        assert found["mid"].active == value and found["mid"].data == 0.0
        assert (found["gated"].active, found["gated"].clock, found["gated"].data) == (value, value, value)
        assert differences(tables_of("workloads_good.toml"), tables_of(name)) == [
            (1, "memory"), (1, "reads"), (3, "active"), (3, "clock"), (3, "data")]

    # a workload by its mix takes either idle reading
    found = workload.load_workloads(CASES / "workloads_mix_clock_low.toml")
    print(f"  workloads_mix_clock_low.toml: worst {found['worst']}")
    assert differences(tables_of("workloads_good.toml"), tables_of("workloads_mix_clock_low.toml")) == [(2, "idle")]
    assert found["worst"] == dataclasses.replace(good["worst"], idle="clock_low")
    assert found["worst"].active == pytest.approx(0.81, rel=1e-12) and found["worst"].data == 0.0


# refused case, the good case it differs from, the field that differs, and words of the refusal
REFUSED = [
    ("workloads_missing_field.toml", "workloads_good.toml", (3, "data"), "workload gated has no data"),
    ("workloads_missing_idle.toml", "workloads_good.toml", (1, "idle"), "workload mid has no idle"),
    ("workloads_unknown_field.toml", "workloads_good.toml", (3, "stored"), "workload gated has unknown field stored"),
    ("workloads_unknown_idle.toml", "workloads_good.toml", (3, "idle"), "workload gated has idle reading 'sleep'"),
    ("workloads_named_twice.toml", "workloads_good.toml", (4, "table"), "workload gated is named twice"),
    ("workloads_no_preset.toml", "workloads_good.toml", (2, "table"), "the preset worst is missing"),
    ("workloads_upper_case.toml", "workloads_good.toml", (3, "name"), "workload name 'Gated' is not a lower-case"),
]
SHARES = (("memory", 1, "mid", "memory share"), ("reads", 1, "mid", "read share"),
          ("active", 3, "gated", "active share"), ("clock", 3, "gated", "clock duty"),
          ("data", 3, "gated", "data probability"))
for key, index, owner, what in SHARES:
    REFUSED += [
        (f"workloads_{key}_over.toml", "workloads_at_one.toml", (index, key), f"workload {owner} {what} is 1.0"),
        (f"workloads_{key}_under.toml", "workloads_at_zero.toml", (index, key), f"workload {owner} {what} is -"),
    ]


@pytest.mark.parametrize("name, good, fault, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_workload_card_fault_is_refused_with_its_name(name, good, fault, words):
    print(f"{name} differs from {good} in {fault} only, and is refused with the workload's name and the path")
    assert differences(tables_of(good), tables_of(name)) == [fault]
    workload.load_workloads(CASES / good)
    path = CASES / name
    message = fails(workload.load_workloads, path)
    assert words in message
    assert message.startswith(f"{path}: ")
    if "share" in words or "duty" in words or "probability" in words:
        assert "not a share in [0, 1]" in message

    # the whole card is refused, whichever workload is asked for
    assert words in fails(workload.resolve, "best", path=path)
    assert words in fails(workload.preset, "best", path=path)


def test_a_name_that_no_corner_can_carry():
    print("an upper-case workload name is refused because an aged corner's name cannot carry it")
    with pytest.raises(kit.KitError) as caught:
        corners.lookup("tt_rd_Gated_1e8")
    print(f"  corner tt_rd_Gated_1e8 fails: {caught.value}")
    assert corners.lookup("tt_rd_gated_1e8").workload == "gated"


def test_garbled_or_missing_workload_card_is_refused_with_its_path(tmp_path):
    print("a card that is not TOML, a card that is not there, and a card of other tables fail with the path")
    path = CASES / "workloads_garbled.toml"
    with pytest.raises(tomllib.TOMLDecodeError):
        tomllib.loads(path.read_text())
    good = (CASES / "workloads_good.toml").read_text().splitlines()
    garbled = path.read_text().splitlines()
    assert len(good) == len(garbled) and sum(first != second for first, second in zip(good, garbled)) == 2
    message = fails(workload.load_workloads, path)
    assert message.startswith(f"{path}: not a TOML card")
    missing = tmp_path / "workloads.toml"
    message = fails(workload.load_workloads, missing)
    assert message.startswith(f"{missing}: cannot read the workload card")
    other = tmp_path / "other.toml"
    other.write_text('[workload]\nname = "best"\n')
    assert "holds [[workload]] tables and nothing else" in fails(workload.load_workloads, other)


def test_read_sequence_must_be_reads():
    print("a read sequence is a run of R0 and R1, anything else fails")
    assert workload.read_share("R0R1R1R1") == 0.75
    for sequence in ("", "R0W1", "R2", "r0"):
        assert "not a run of R0 and R1" in fails(workload.read_share, sequence)


def test_unknown_workload_lists_the_known_ones():
    print("an unknown workload name fails and names every workload of the card, and the stress card's")
    message = fails(workload.resolve, "typical")
    assert "best, mid, worst, gated" in message
    message = fails(workload.resolve, "typical", card("stress_workload.toml"))
    assert "best, mid, worst, gated, nbti_half" in message
    assert "unknown preset" in fails(workload.preset, "nbti_half")


def test_card_workload_by_device_type():
    print("the stress card's nbti_half gives every PMOS 0.5 and every NMOS 0, with no states")
    found = workload.resolve("nbti_half", card("stress_workload.toml"))
    print(f"  {found}")
    assert found.duties == {"pmos": 0.5, "nmos": 0.0}
    duties = workload.duty_factors(INVERTER, None, found, VDD)
    assert duties == {"MP": 0.5, "MN": 0.0}


def test_card_workload_missing_or_garbled_fails():
    print("a card workload without an NMOS duty, with a PMOS duty as text, or named as a workload of the "
          "workload card (a preset or not) fails")
    assert "lacks nmos_duty" in fails(workload.resolve, "nbti_half", card("stress_workload_no_nmos.toml"))
    assert "not a number" in fails(workload.resolve, "nbti_half", card("stress_workload_garbled.toml"))
    for name in ("mid", "gated"):
        taken = dict(card("stress_workload.toml"), name=name)
        message = fails(workload.resolve, name, taken)
        assert f"named '{name}', the name of a workload of the workload card" in message

    # a name that the workload card lacks is the stress card's own
    held = dict(card("stress_workload.toml"), name="held")
    found = workload.resolve("held", held, path=CASES / "workloads_good.toml")
    assert (found.name, found.duties) == ("held", {"pmos": 0.5, "nmos": 0.0})


def test_workload_by_numbers_keeps_every_share_in_range():
    print("a workload by its numbers takes shares in [0, 1], and a share just outside or garbled fails")
    print(f"  {Workload('edges', active=1.0, data=0.0)}")
    Workload("inside", active=0.6, data=0.3)
    assert "active share" in fails(Workload, "over", active=1 + STEP, data=0.3)
    assert "active share" in fails(Workload, "under", active=-STEP, data=0.3)
    assert "data probability" in fails(Workload, "over", active=0.5, data=1 + STEP)
    assert "clock duty" in fails(Workload, "under", active=0.5, data=0.5, clock=-STEP)
    assert "not a number" in fails(Workload, "garbled", active="half", data=0.5)
    assert "not a number" in fails(Workload, "garbled", active=True, data=0.5)
    assert "either" in fails(Workload, "both", active=0.5, data=0.5, duties={"pmos": 0.5, "nmos": 0.0})
    assert "either" in fails(Workload, "neither", active=0.5)
    assert "one for each" in fails(Workload, "types", active=1.0, duties={"pmos": 0.5})


# States

def test_states_of_the_flip_flop_in_order():
    print("DFFHQNx1 has 8 states, CLK then D then the stored value counting up")
    states = workload.state_sequence(load_cell(CELL))
    for state in states:
        print(f"  {state.label}")
    expected = [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    assert [(state.level("CLK"), state.level("D"), state.stored) for state in states] == expected
    assert {state.stores for state in states} == {"D"}


def test_other_kinds_are_not_built_yet():
    print("states of a latch, a clock gate or a falling-edge flip-flop are refused")
    cell = load_cell(CELL)
    for kind in ("latch", "clock-gate"):
        assert "not built yet" in fails(workload.state_sequence, dict(copy.deepcopy(cell), kind=kind))
    assert "not built yet" in fails(workload.state_sequence, dict(copy.deepcopy(cell), active_edge="fall"))


def level_at(points, time):
    times, levels = zip(*points)
    return float(numpy.interp(time, times, levels))


def test_schedule_stores_each_value_and_reads_at_the_state_levels():
    print("each state stores its value by one clock rise with D at that value, and both reads see its levels")
    cell = load_cell(CELL)
    states = workload.state_sequence(cell)
    points, reads, finish, start = workload.schedule(cell, states)
    period = 3 * workload.PHASE
    print(f"  {len(states)} states of {period * 1e12:g} ps, transient {finish * 1e9:g} ns, start {start}")

    # check that times increase
    for pin, pin_points in points.items():
        times = [time for time, _ in pin_points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin

    # one rise of the clock a state, with D at the stored value
    clock = points["CLK"]
    rises = [time for (time, level), (_, after) in zip(clock, clock[1:]) if level == 0 and after == 1]
    assert len(rises) == len(states)
    for state, rise, (early, late) in zip(states, rises, reads):
        assert rise == pytest.approx(states.index(state) * period + workload.PHASE)
        assert level_at(points["D"], rise) == state.stored
        assert level_at(points["D"], rise - workload.PHASE / 2) == state.stored
        for read in (early, late):
            for pin, level in state.levels:
                assert level_at(points[pin], read) == level
        assert late < (states.index(state) + 1) * period <= finish


def setting_of(corner="tt", netlist_path="cell.sp"):
    return plan.Setting(cell=load_cell(CELL), corner=kit.corner(corner), header={},
                        ports=["VSS", "VDD", "CLK", "D", "QN"], netlist=netlist_path, grid=None)


def test_deck_reads_ports_at_top_level_and_other_nets_through_the_instance():
    print("port nets are read as top-level nodes, internal nets as xdut.NET, each twice a state")
    devices = INVERTER + [dict(name="M0", type="nmos", nfin=2, drain="VSS", gate="N_M0_g", source="N_M0_s",
                               bulk="VSS")]
    job = workload.states_job(setting_of(), devices)
    lines = job.deck.splitlines()
    for expected in ("find v(vdd) at=", "find v(vss) at=", "find v(xdut.n_m0_g) at=", "find v(xdut.y) at="):
        count = sum(expected in line for line in lines)
        print(f"  '{expected}' {count} times")
        assert count == 2 * 8
    assert job.kind == "states"
    assert len(job.expects) == 2 * 8 * 6
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "method=gear" in job.retry_deck


def test_garbled_net_name_fails():
    print("a net that ngspice cannot read by name fails before any deck is written")
    devices = [dict(INVERTER[0], drain="N#1")]
    assert "not a name" in fails(workload.states_job, setting_of(), devices)


def inverter_values(a, y, early=None, states=1):
    late = dict(a=a, y=y, vdd=VDD, vss=0.0)
    early = {**late, **(early or {})}
    values = {}
    for index in range(states):
        values.update({f"state{index}_{net}": volts for net, volts in late.items()})
        values.update({f"state{index}_{net}_early": volts for net, volts in early.items()})
    return values


def test_kit_description_beside_the_netlist(tmp_path):
    print("without transistors given, the states job reads them from the kit description beside the netlist")
    netlist_path = tmp_path / "netlist" / "tt" / f"{CELL}.sp"
    description = tmp_path / "kit" / "tt" / f"{CELL}.json"
    assert "cannot read the kit description" in fails(workload.states_job, setting_of(netlist_path=netlist_path))
    description.parent.mkdir(parents=True)
    description.write_text('{"transistors": [')
    assert "cannot read the kit description" in fails(workload.states_job, setting_of(netlist_path=netlist_path))
    description.write_text('{"transistors": []}')
    assert "no transistors" in fails(workload.states_job, setting_of(netlist_path=netlist_path))
    description.write_text(json.dumps({"transistors": INVERTER}))
    job = workload.states_job(setting_of(netlist_path=netlist_path))
    print(f"  {job.name}: {len(job.devices)} transistors, {len(job.states)} states, {job.vdd} V")
    assert job.devices == INVERTER and job.vdd == VDD


def test_read_states_gives_each_terminal():
    print("read_states gives the gate, drain and source volts of each transistor in each state of the job")
    job = workload.states_job(setting_of(), INVERTER)
    settled = workload.read_states(job, inverter_values(a=0.0, y=VDD, states=8))
    print(f"  {settled[0]}")
    assert [state for state, _ in settled] == job.states
    for _, volts in settled:
        assert volts == {"MP": dict(gate=0.0, drain=VDD, source=VDD), "MN": dict(gate=0.0, drain=VDD, source=0.0)}


def test_read_states_missing_or_garbled_value_fails():
    print("a value missing from the run, or not a number, fails, and so does a job that is not a states job")
    job = workload.states_job(setting_of(), INVERTER)
    values = inverter_values(a=0.0, y=VDD, states=8)
    del values["state7_y"]
    assert "no value for state7_y" in fails(workload.read_states, job, values)
    values = inverter_values(a=0.0, y=VDD, states=8)
    del values["state3_a_early"]
    assert "no value for state3_a_early" in fails(workload.read_states, job, values)
    for garbled in ("0.7V", None, float("inf")):
        values = dict(inverter_values(a=0.0, y=VDD, states=8), state5_a=garbled)
        assert "not a number" in fails(workload.read_states, job, values)
    plain = plan.capacitance_job(setting_of())
    assert "not a states job" in fails(workload.read_states, plain, inverter_values(a=0.0, y=VDD, states=8))


def test_read_states_fails_a_state_that_has_not_settled():
    print("a stress that changes between the two reads fails, whichever read is stressed")
    states = workload.state_sequence(load_cell(CELL))[:1]
    for early_a, late_a in ((0.0, VDD), (VDD, 0.0)):
        values = inverter_values(a=late_a, y=VDD - late_a, early=dict(a=early_a, y=VDD - early_a))
        assert "has not settled" in fails(workload.settled_states, states, INVERTER, values, VDD)


def test_read_states_margin_just_past_and_short():
    print(f"an overdrive within {workload.MARGIN} Vdd of Vdd/2 at either read fails, just outside passes")
    states = workload.state_sequence(load_cell(CELL))[:1]
    edge = workload.MARGIN * VDD

    # The NMOS overdrive is the gate volts, the PMOS one is Vdd less the gate.
    for a in (HALF + edge + STEP, HALF - edge - STEP):
        print(f"  gate {a:.6f} V passes")
        workload.settled_states(states, INVERTER, inverter_values(a=a, y=0.0), VDD)
    for a in (HALF + edge - STEP, HALF - edge + STEP):
        print(f"  gate {a:.6f} V fails")
        values = inverter_values(a=a, y=0.0)
        assert "too near to call" in fails(workload.settled_states, states, INVERTER, values, VDD)

    # the near read is caught as early or as late
    near = HALF + edge - STEP
    for early, late in ((near, VDD), (VDD, near)):
        values = inverter_values(a=late, y=0.0, early=dict(a=early))
        assert "too near to call" in fails(workload.settled_states, states, INVERTER, values, VDD)


# Duty factors

def test_state_probabilities():
    print("clock 0.5, D at its probability and the stored value at the captured D's probability, independent")
    states = workload.state_sequence(load_cell(CELL))
    mine = Workload("mine", active=0.6, data=0.3)
    chances = {state.label: workload.probability(state, mine) for state in states}
    for label, chance in chances.items():
        print(f"  {label}: {chance:.4f}")
    assert chances["CLK=1 D=1 stored=1"] == pytest.approx(0.5 * 0.3 * 0.3, rel=1e-12)
    assert chances["CLK=0 D=1 stored=0"] == pytest.approx(0.5 * 0.3 * 0.7, rel=1e-12)
    assert sum(chances.values()) == pytest.approx(1.0, rel=1e-12)


def test_duty_factors_need_every_state():
    print("a workload by data needs the states, and all of them")
    states = workload.state_sequence(load_cell(CELL))
    worst = workload.preset("worst")
    assert "needs the settled states" in fails(workload.duty_factors, INVERTER, None, worst, VDD)
    volts = {"MP": dict(gate=0.0, drain=VDD, source=VDD), "MN": dict(gate=0.0, drain=VDD, source=0.0)}
    half = [(state, volts) for state in states if state.level("CLK") == 0]
    assert "cover 0.500000" in fails(workload.duty_factors, INVERTER, half, worst, VDD)
    assert "given twice" in fails(workload.duty_factors, INVERTER, half + half, worst, VDD)
    assert "no volts of transistor MN" in fails(
        workload.duty_factors, INVERTER, [(state, {"MP": volts["MP"]}) for state in states], worst, VDD)


def clock_driven_gates(cell):
    """Nets joined to the CLK port through the resistors of the kit's PM_CELL%CLK subcircuit"""
    text = kit.read_subckt(cell)
    blocks, name = {}, None
    for line in netlist.statements(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name = fields[1]
            blocks[name] = [fields]
        elif name is not None:
            blocks[name].append(fields)
    parasitic = f"PM_{cell}%CLK"
    formal = blocks[parasitic][0][2:]
    (actual,) = [fields[1:-1] for fields in blocks[cell] if fields[0][0] in "xX" and fields[-1] == parasitic]

    # join the nodes of every resistor
    group = {node: {node} for node in formal}
    for fields in blocks[parasitic][1:]:
        if fields[0][0] in "rR":
            joined = group.setdefault(fields[1], {fields[1]}) | group.setdefault(fields[2], {fields[2]})
            for node in joined:
                group[node] = joined
    ports = dict(zip(formal, actual))
    clock_node = next(node for node, net in ports.items() if net == "CLK")
    return {ports[node] for node in group[clock_node] if node in ports}


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    """States of DFFHQNx1 at the three kit corners, and at ss with every phase ten times as long"""
    build = tmp_path_factory.mktemp("states")
    jobs, settings = [], {}
    for corner in ("tt", "ss", "ff"):
        kit.setup(CELL, corner, build)
        setting, description = built_setting(CELL, corner, build)
        job = workload.states_job(setting)
        assert job.devices == description["transistors"]
        jobs.append(job)
        if corner == "ss":
            long = workload.states_job(setting, phase=10 * workload.PHASE)
            jobs.append(dataclasses.replace(long, name=f"{job.name}_long", label=f"{job.label} long"))
        settings.update({job.name: setting for job in jobs if job.name not in settings})
    results = runner.run_jobs(jobs, "states", workers=2, build=build)

    # read every state
    runs = {}
    for job in jobs:
        result = results[job.name]
        runs[job.name] = (settings[job.name], job.devices, workload.read_states(job, result.values))
        print(f"  {job.name}: {result.transients} transients, {result.seconds:.1f} s")
    return runs


def stressed_sets(setting, devices, settled):
    vdd = setting.corner.vdd
    return [[device["name"] for device in devices if workload.stressed(device, volts[device["name"]], vdd)]
            for _, volts in settled]


def test_states_settle_at_every_kit_corner(corner_runs):
    print("the states deck settles at tt, ss and ff: every stress decision holds between the two reads, "
          f"no overdrive within {workload.MARGIN} Vdd of Vdd/2, and ten times the hold at ss changes none")
    found = {}
    for name, (setting, devices, settled) in corner_runs.items():
        vdd = setting.corner.vdd
        least = min(abs(workload.overdrive(device, volts[device["name"]]) - vdd / 2)
                    for _, volts in settled for device in devices)
        found[name] = stressed_sets(setting, devices, settled)
        print(f"  {name} at {vdd} V: least distance from Vdd/2 {least * 1e3:.1f} mV ({least / vdd:.3f} Vdd)")
        assert least >= workload.MARGIN * vdd
    for state, stressed in zip(corner_runs["tt_dffhqnx1_states"][2], found["tt_dffhqnx1_states"]):
        print(f"  {state[0].label}: {' '.join(stressed)}")
    for name in found:
        assert found[name] == found["tt_dffhqnx1_states"], name


def test_duty_of_the_clock_driven_pmos_by_hand(corner_runs):
    print("M12 is the PMOS whose gate N_M12_g the kit's PM_DFFHQNx1_ASAP7_75t_R%CLK joins to CLK, with its "
          "drain on VDD, so it is stressed while CLK is low: duty = active x 0.5 at any data probability")
    setting, devices, settled = corner_runs["tt_dffhqnx1_states"]
    gates = clock_driven_gates(CELL)
    print(f"  nets joined to CLK: {sorted(gates)}")
    driven = [device for device in devices if device["gate"] in gates]
    pmos = [device for device in driven if device["type"] == "pmos"]
    assert [device["name"] for device in pmos] == ["M12"]
    assert "VDD" in (pmos[0]["drain"], pmos[0]["source"])

    # same figure from the run for every workload
    for chosen in (workload.preset("worst"), workload.preset("best"), workload.preset("mid"),
                   Workload("mine", active=0.6, data=0.3)):
        duties = workload.duty_factors(devices, settled, chosen, setting.corner.vdd)
        print(f"  {chosen.name}: active {chosen.active:.4g}, data {chosen.data}, M12 duty {duties['M12']:.6g}, "
              f"by hand {chosen.active * 0.5:.6g}")
        assert duties["M12"] == pytest.approx(chosen.active * 0.5, rel=1e-12)

    # print the worst preset
    duties = workload.duty_factors(devices, settled, workload.preset("worst"), setting.corner.vdd)
    print("  worst preset: " + ", ".join(f"{name} {duty:.3g}" for name, duty in duties.items()))


# Duty with the idle reading, on the committed states of DFFHQNx1 at tt

def committed_states():
    """The transistors of DFFHQNx1 and the stressed ones of each state, as write_states.py recorded them"""
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


def clock_low_stressed(sets):
    return {name for state, names in sets if state.level(state.clock) == 0 for name in names}


def test_committed_states_cover_every_state_of_the_cell():
    print(f"{STATES.name} holds the 8 states of DFFHQNx1 in the deck's order and its 24 transistors")
    devices, sets = committed_states()
    assert [state for state, _ in sets] == workload.state_sequence(load_cell(CELL))
    assert len(devices) == 24 and {device["type"] for device in devices} == {"pmos", "nmos"}
    names = {device["name"] for device in devices}
    for state, stressed in sets:
        print(f"  {state.label}: {' '.join(stressed)}")
        assert set(stressed) <= names


def test_clock_driven_pmos_under_both_idle_readings():
    print("M12 is stressed in every state with CLK low and in none with CLK high. Under best (active 0.01, "
          "clock 0.5): clock_low 0.01 x 0.5 + 0.99 x 1 = 0.995, off 0.01 x 0.5 = 0.005")
    devices, sets = committed_states()
    for state, stressed in sets:
        assert ("M12" in stressed) == (state.level("CLK") == 0), state.label
    best = workload.preset("best")
    assert best.idle == "off" and best.active == pytest.approx(0.01, rel=1e-12) and best.clock == 0.5
    low = workload.duties_of_sets(devices, sets, dataclasses.replace(best, idle="clock_low"))
    off = workload.duties_of_sets(devices, sets, dataclasses.replace(best, idle="off"))
    print(f"  M12: clock_low {low['M12']!r}, off {off['M12']!r}")
    assert low["M12"] == pytest.approx(0.01 * 0.5 + 0.99 * 1, rel=1e-12)
    assert low["M12"] == pytest.approx(0.995, rel=1e-12)
    assert off["M12"] == pytest.approx(0.01 * 0.5, rel=1e-12)
    assert off["M12"] == pytest.approx(0.005, rel=1e-12)
    assert off == workload.duties_of_sets(devices, sets, best)


def test_transistor_never_stressed_with_the_clock_low_keeps_its_duty():
    print("a transistor stressed in no clock-low state has the same duty under clock_low and off, and every other "
          "one gains the idle time in which it is stressed")
    devices, sets = committed_states()
    held = clock_low_stressed(sets)
    never = [device["name"] for device in devices if device["name"] not in held]
    print(f"  never stressed with the clock low: {' '.join(never)}")
    assert never
    for chosen in (workload.preset("best"), workload.preset("mid"), workload.preset("worst"),
                   Workload("mine", active=0.6, data=0.3, clock=0.4)):
        low = workload.duties_of_sets(devices, sets, dataclasses.replace(chosen, idle="clock_low"))
        off = workload.duties_of_sets(devices, sets, dataclasses.replace(chosen, idle="off"))
        print(f"  {chosen.name}: " + ", ".join(f"{name} {off[name]:.4g}" for name in never))
        for name in never:
            assert low[name] == off[name], (chosen.name, name)

        # with every held probability above 0, a transistor stressed in a clock-low state gains
        if 0 < chosen.data < 1:
            for name in held:
                assert low[name] > off[name], (chosen.name, name)


def two_clock_low_states():
    """A cell with only a clock and a stored value, which its D pin sets: the two states with the clock low"""
    return [workload.State((("CLK", 0),), stored, "CLK", "D") for stored in (0, 1)]


def test_idle_duty_of_two_clock_low_states_by_hand():
    print("two states, CLK low with 0 stored and with 1 stored, under active 0.2, clock duty 0, data 0.3, so "
          "0.7 and 0.3 of both the active and the idle time")
    states = two_clock_low_states()
    devices = [dict(name=name, type="pmos") for name in ("MA", "MB", "MC", "MD")]
    sets = [(states[0], ["MA", "MC"]), (states[1], ["MB", "MC"])]
    chosen = Workload("held", active=0.2, data=0.3, clock=0.0, idle="clock_low")
    assert [workload.probability(state, chosen) for state in states] == pytest.approx([0.7, 0.3], rel=1e-12)
    assert [workload.idle_probability(state, chosen) for state in states] == pytest.approx([0.7, 0.3], rel=1e-12)

    # by hand: active x active share under stress + idle share x idle share under stress
    by_hand = {"MA": 0.2 * 0.7 + 0.8 * 0.7, "MB": 0.2 * 0.3 + 0.8 * 0.3, "MC": 0.2 * 1 + 0.8 * 1, "MD": 0.0}
    off = {"MA": 0.2 * 0.7, "MB": 0.2 * 0.3, "MC": 0.2, "MD": 0.0}
    low = workload.duties_of_sets(devices, sets, chosen)
    print(f"  clock_low {low}, by hand {by_hand}")
    assert low == pytest.approx(by_hand, rel=1e-12)
    assert low["MA"] == pytest.approx(0.7, rel=1e-12) and low["MB"] == pytest.approx(0.3, rel=1e-12)
    assert workload.duties_of_sets(devices, sets, dataclasses.replace(chosen, idle="off")) == pytest.approx(off,
                                                                                                            rel=1e-12)


def test_idle_duty_with_the_clock_high_states_by_hand():
    print("the two clock-low states and the two clock-high ones under active 0.2, clock 0.4, data 0.3: a "
          "clock-high state takes active time only")
    states = [workload.State((("CLK", clock),), stored, "CLK", "D") for clock in (0, 1) for stored in (0, 1)]
    devices = [dict(name=name, type="nmos") for name in ("MA", "MB", "MC")]
    sets = [(states[0], ["MA"]), (states[1], ["MB"]), (states[2], ["MC"]), (states[3], ["MB", "MC"])]
    chosen = Workload("held", active=0.2, data=0.3, clock=0.4, idle="clock_low")
    assert [workload.idle_probability(state, chosen) for state in states] == pytest.approx([0.7, 0.3, 0, 0])

    # MA: active 0.6 x 0.7, idle 0.7; MB: active 0.6 x 0.3 + 0.4 x 0.3, idle 0.3; MC: active 0.4, idle 0
    by_hand = {"MA": 0.2 * 0.42 + 0.8 * 0.7, "MB": 0.2 * 0.3 + 0.8 * 0.3, "MC": 0.2 * 0.4}
    low = workload.duties_of_sets(devices, sets, chosen)
    print(f"  clock_low {low}, by hand {by_hand}")
    assert low == pytest.approx(by_hand, rel=1e-12)
    assert low["MA"] == pytest.approx(0.644, rel=1e-12)


def test_clock_low_needs_the_states_of_the_idle_time():
    print("with clock_low the states must cover the idle time too: with the clock high all the active time, "
          "a list without one clock-low state covers the active time but only 0.75 of the idle time")
    devices, sets = committed_states()
    gone = "CLK=0 D=1 stored=0"
    missing = [(state, names) for state, names in sets if state.label != gone]
    assert len(missing) == len(sets) - 1
    held = Workload("held", active=0.3, data=0.5, clock=1.0, idle="clock_low")
    workload.duties_of_sets(devices, sets, held)
    workload.duties_of_sets(devices, missing, dataclasses.replace(held, idle="off"))
    assert "cover 0.750000 of the idle time" in fails(workload.duties_of_sets, devices, missing, held)


def test_stressed_name_that_is_no_transistor_fails():
    print("a state that stresses a name the cell lacks fails")
    devices, sets = committed_states()
    sets[3] = (sets[3][0], [*sets[3][1], "M99"])
    assert "stresses M99, which is no transistor" in fails(workload.duties_of_sets, devices, sets,
                                                           workload.preset("best"))


# Records of the states

def test_state_record_round_trip():
    print("state_record, through JSON, and read_state_record give back the states and their stressed transistors")
    record = json.loads(STATES.read_text())
    devices, sets = committed_states()
    entries = workload.state_record(sets)
    assert json.loads(json.dumps(entries)) == record["states"]
    assert workload.read_state_record(json.loads(json.dumps(entries)), "round trip") == sets

    # states built from the cell, each with its own stressed list
    built = [(state, [f"M{index}", f"M{index + 1}"][:index % 3])
             for index, state in enumerate(workload.state_sequence(load_cell(CELL)))]
    again = workload.read_state_record(json.loads(json.dumps(workload.state_record(built))), "round trip")
    print(f"  {again[2][0].label}: {again[2][1]}")
    assert again == built
    assert [state.label for state, _ in again] == [entry["label"] for entry in workload.state_record(built)]


def test_garbled_state_record_fails():
    print("a record without states, or with a state lacking a key or with a level that is not a number, fails")
    entries = json.loads(STATES.read_text())["states"]
    for empty in ([], None, {"states": entries}):
        assert "no states in the record" in fails(workload.read_state_record, empty, "record.json")
    for key in ("levels", "stored", "clock", "stores", "stressed"):
        garbled = copy.deepcopy(entries)
        del garbled[3][key]
        assert "record.json: state 3 of the record is garbled" in fails(workload.read_state_record, garbled,
                                                                         "record.json")
    for level in ("high", None, [1], "1.5"):
        garbled = copy.deepcopy(entries)
        garbled[5]["levels"][1][1] = level
        assert "state 5 of the record is garbled" in fails(workload.read_state_record, garbled, "record.json")
    garbled = copy.deepcopy(entries)
    garbled[0]["stored"] = "one"
    assert "state 0 of the record is garbled" in fails(workload.read_state_record, garbled, "record.json")
    garbled = copy.deepcopy(entries)
    garbled[7]["levels"] = [["CLK", 1, 0]]
    assert "state 7 of the record is garbled" in fails(workload.read_state_record, garbled, "record.json")


def test_record_level_other_than_zero_or_one_fails():
    print("a recorded level or stored value must be 0 or 1 itself: 0.5, True, '1' and 2 fail, 0 and 1 pass")
    entries = json.loads(STATES.read_text())["states"]
    for level in (0.5, True, "1", 2, -1):
        for where in ("level", "stored"):
            garbled = copy.deepcopy(entries)
            if where == "level":
                garbled[2]["levels"][1][1] = level
            else:
                garbled[2]["stored"] = level
            assert "state 2 of the record is garbled" in fails(workload.read_state_record, garbled, "record.json")
    for level in (0, 1):
        kept = copy.deepcopy(entries)
        kept[2]["levels"][1][1] = level
        assert workload.read_state_record(kept, "record.json")[2][0].level("D") == level


def test_committed_states_match_a_fresh_run(corner_runs):
    print(f"the stressed transistors of each state of the tt run equal those of {STATES.name}")
    setting, devices, settled = corner_runs["tt_dffhqnx1_states"]
    record = json.loads(STATES.read_text())
    fresh = workload.state_record(workload.stress_sets(devices, settled, setting.corner.vdd))
    assert [dict(name=device["name"], type=device["type"], nfin=device["nfin"]) for device in devices] == \
        record["transistors"]
    assert [entry["label"] for entry in fresh] == [entry["label"] for entry in record["states"]]
    for ran, kept in zip(fresh, record["states"]):
        print(f"  {ran['label']}: run {' '.join(ran['stressed'])}")
        assert ran["stressed"] == kept["stressed"], ran["label"]
    assert fresh == record["states"]
