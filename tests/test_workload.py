"""Tests of the states deck, the workloads and the duty factors"""

import copy
import dataclasses
import json
import tomllib
from pathlib import Path

import numpy
import pytest

from wearsheet import kit, netlist, plan, runner, workload
from wearsheet.cells import load_cell
from wearsheet.setting import built_setting
from wearsheet.workload import Workload, WorkloadError

CASES = Path(__file__).resolve().parent / "cases" / "workload"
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

def test_presets_are_derived_from_the_paper_mixes():
    print("best, mid and worst: active share = memory x reads, data probability = share of R1 among reads")
    expected = {"best": (0.01, 0.5), "mid": (0.25, 0.0), "worst": (0.81, 0.0)}
    for name, (active, data) in expected.items():
        mix = workload.MIXES[name]
        found = workload.preset(name)
        print(f"  {name}: {mix['memory']} x {mix['reads']} = {found.active!r}, {mix['sequence']} gives {found.data}")
        assert found.active == pytest.approx(active, rel=1e-12)
        assert found.data == data
        assert found.clock == 0.5
        assert workload.resolve(name) == found


def test_read_sequence_must_be_reads():
    print("a read sequence is a run of R0 and R1, anything else fails")
    assert workload.read_share("R0R1R1R1") == 0.75
    for sequence in ("", "R0W1", "R2", "r0"):
        assert "not a run of R0 and R1" in fails(workload.read_share, sequence)


def test_unknown_workload_lists_the_known_ones():
    print("an unknown workload name fails and names every known one")
    message = fails(workload.resolve, "typical")
    assert "best, mid, worst" in message
    message = fails(workload.resolve, "typical", card("stress_workload.toml"))
    assert "best, mid, worst, nbti_half" in message
    assert "unknown preset" in fails(workload.preset, "nbti_half")


def test_card_workload_by_device_type():
    print("the stress card's nbti_half gives every PMOS 0.5 and every NMOS 0, with no states")
    found = workload.resolve("nbti_half", card("stress_workload.toml"))
    print(f"  {found}")
    assert found.duties == {"pmos": 0.5, "nmos": 0.0}
    duties = workload.duty_factors(INVERTER, None, found, VDD)
    assert duties == {"MP": 0.5, "MN": 0.0}


def test_card_workload_missing_or_garbled_fails():
    print("a card workload without an NMOS duty, with a PMOS duty as text, or named as a preset fails")
    assert "lacks nmos_duty" in fails(workload.resolve, "nbti_half", card("stress_workload_no_nmos.toml"))
    assert "not a number" in fails(workload.resolve, "nbti_half", card("stress_workload_garbled.toml"))
    assert "name of a preset" in fails(workload.resolve, "nbti_half", dict(card("stress_workload.toml"), name="mid"))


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
