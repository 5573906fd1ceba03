"""Aged sample tests"""

import dataclasses
import json
import math
from pathlib import Path

import numpy
import pytest

from wearsheet import ageing, bti, corners, kit, plan, runner, samples, tables, workload
from wearsheet.bti import traps
from wearsheet.samples import SampleError
from wearsheet.setting import built_setting

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STATES = CASES / "workload" / "DFFHQNx1_tt_states.json"
FRESH = CASES / "samples" / "DFFHQNx1_tt_fresh.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
TT = kit.CORNERS["tt"]

# DFFHQNx1 comes first in the specification's cell order.
CELL_INDEX = 0

# the plan's points, (index_1, index_2) of the 7 by 7 grid
SUBGRID = [(row, column) for row in (0, 3, 6) for column in (0, 3, 6)]
CORNERS_AND_CENTRE = [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]
HELDOUT_DELAYS = [(1, 2), (2, 5), (4, 1), (5, 4)]
HELDOUT_CONSTRAINTS = [(2, 4), (4, 2), (6, 1), (1, 6)]

# setup and hold pairs of a training model vector whose largest |u| reaches 0.05
LEAST_U = 0.05
TRAP_CONSTRAINTS = [(0, 6), (3, 3), (6, 0)]
MODEL_PAIRS = {"reaction_diffusion": SUBGRID, "stress": SUBGRID, "random_workload": SUBGRID,
               "traps": TRAP_CONSTRAINTS}
STEP = 1e-6

# streams of the draws beside the trap streams [seed, cell index, k]
UNIFORM_STREAM = 1
RANDOM_STREAM = 3

# threshold of each type on the BTI card, in V
VTH0 = dict(pmos=0.27, nmos=0.29)

# reach of the design
DRAWS = 1000
PERCENTILE = 99
LIFETIME = 1e8

# figures the fake runs report
DOUBLINGS = 1
TRIALS = 2
PICO = 1e-12


def committed_states():
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


def fails(call, *arguments):
    with pytest.raises(SampleError) as caught:
        call(*arguments)
    print(f"  fails: {caught.value}")
    return str(caught.value)


def vector(sample, devices):
    return numpy.array([sample.shifts[device["name"]] for device in devices])


def by_source(drawn, source):
    return [sample for sample in drawn if sample.source == source]


def bti_card():
    return bti.load_card(ROOT / "cards" / "bti.toml")


def largest_u(shifts, devices):
    """The largest |u| of a shift vector, u = -ln(1 - |dVth| / (Vdd - Vth0)) by hand"""
    return max(-math.log(1 - abs(shifts[device["name"]]) / (TT.vdd - VTH0[device["type"]])) for device in devices)


def shift_of_loss(u, kind):
    """The shift whose loss of drive is u, PMOS negative"""
    size = (TT.vdd - VTH0[kind]) * -math.expm1(-u)
    return -size if kind == "pmos" else size


@pytest.fixture(scope="module")
def drawn():
    devices, sets = committed_states()
    found, reach = samples.draw_samples(CELL, devices, sets, TT)
    return devices, sets, found, reach


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    # The kit's netlist and header at tt, written without running ngspice.
    build = tmp_path_factory.mktemp("build")
    kit.setup(CELL, "tt", build)
    found, _ = built_setting(CELL, "tt", build)
    return found


@pytest.fixture(scope="module")
def fresh():
    return json.loads(FRESH.read_text())


# Draws

def test_samples_of_each_source_and_role(drawn):
    print("DFFHQNx1 at tt: 48 design_one, 30 design_uniform (6 held out), 18 reaction_diffusion (6 held out), "
          "50 traps (10 held out), 20 random_workload (10 held out), 2 stress (1 held out)")
    devices, _, found, _ = drawn
    counts = {}
    for sample in found:
        counts.setdefault((sample.source, sample.role), 0)
        counts[(sample.source, sample.role)] += 1
    for (source, role), count in sorted(counts.items()):
        print(f"  {source} {role}: {count}")
    assert len(devices) == 24
    assert counts == {("design_one", "training"): 48,
                      ("design_uniform", "training"): 24, ("design_uniform", "heldout"): 6,
                      ("reaction_diffusion", "training"): 12, ("reaction_diffusion", "heldout"): 6,
                      ("traps", "training"): 40, ("traps", "heldout"): 10,
                      ("random_workload", "training"): 10, ("random_workload", "heldout"): 10,
                      ("stress", "training"): 1, ("stress", "heldout"): 1}
    assert len({sample.name for sample in found}) == len(found) == 168
    assert [sample.source for sample in found] == sorted((sample.source for sample in found),
                                                         key=samples.SOURCES.index)


def test_training_and_heldout_points(drawn):
    print("training samples measure delays at the corners and the centre, held-out ones delays at "
          "(1,2),(2,5),(4,1),(5,4) and setup and hold at (2,4),(4,2),(6,1),(1,6), and a training design vector "
          "measures no setup or hold")
    _, _, found, _ = drawn
    for sample in found:
        if sample.role == "training":
            assert sorted(sample.delays) == CORNERS_AND_CENTRE, sample.name
            if sample.source.startswith("design"):
                assert sample.constraints == [], sample.name
        else:
            assert sorted(sample.delays) == sorted(HELDOUT_DELAYS), sample.name
            assert sorted(sample.constraints) == sorted(HELDOUT_CONSTRAINTS), sample.name
    heldout = [sample.name for sample in found if sample.role == "heldout"]
    print(f"  held out: {', '.join(heldout)}")
    assert len(heldout) == 33


def test_model_vectors_measure_setup_and_hold_by_their_size(drawn):
    print("a training model vector measures setup and hold where its largest |u|, by hand, is at least 0.05: "
          "reaction_diffusion, stress and random_workload on the 3 by 3 grid, traps at the corners and the centre")
    devices, _, found, _ = drawn
    measured, small = [], []
    for sample in found:
        if sample.role != "training" or sample.source not in MODEL_PAIRS:
            continue
        largest = largest_u(sample.shifts, devices)
        expected = MODEL_PAIRS[sample.source] if largest >= LEAST_U else []
        assert sorted(sample.constraints) == sorted(expected), f"{sample.name}, largest |u| {largest:.5f}"
        (measured if expected else small).append(f"{sample.name} ({largest:.4f})")
    print(f"  measured {len(measured)}: {', '.join(measured)}")
    print(f"  delays only {len(small)}: {', '.join(small)}")
    assert measured and small
    assert len(measured) + len(small) == 12 + 40 + 10 + 1


@pytest.mark.parametrize("source", ["reaction_diffusion", "traps", "random_workload", "stress"])
def test_size_rule_just_under_and_just_over(drawn, source):
    print(f"a {source} training vector with its largest |u| 1e-6 under 0.05 measures delays only, one 1e-6 over "
          "measures setup and hold, whichever transistor holds it, and a held-out one always does")
    devices, _, _, _ = drawn
    card = ageing.card_of(corners.lookup("tt_traps_worst_1e8"))
    sizing = dict(devices=devices, vdd=TT.vdd, card=card)

    # the largest on the first transistor, an NMOS, or on the last, a PMOS, beside a smaller one
    first, last = devices[0], devices[-1]
    assert (first["type"], last["type"]) == ("nmos", "pmos")
    for share, measures in ((1 - STEP, False), (1 + STEP, True)):
        for large, other in ((first, last), (last, first)):
            shifts = {device["name"]: 0.0 for device in devices}
            shifts[large["name"]] = shift_of_loss(LEAST_U * share, large["type"])
            shifts[other["name"]] = shift_of_loss(LEAST_U * 0.5, other["type"])
            found = samples.role_sample("case", source, "training", shifts, 1e8, "worst", **sizing)
            print(f"  {large['name']} at {share:.6f} x 0.05, {other['name']} at half: {len(found.constraints)} pairs")
            assert sorted(found.constraints) == (sorted(MODEL_PAIRS[source]) if measures else [])
            assert sorted(found.delays) == CORNERS_AND_CENTRE

    # a held-out vector measures its pairs at any size
    shifts = {device["name"]: 0.0 for device in devices}
    shifts[first["name"]] = shift_of_loss(LEAST_U * (1 - STEP), first["type"])
    found = samples.role_sample("case", source, "heldout", shifts, 1e8, "worst", **sizing)
    assert sorted(found.constraints) == sorted(HELDOUT_CONSTRAINTS)


def test_design_one_moves_one_transistor_at_r_and_half_r(drawn):
    print("design_one: each transistor alone at R and R/2 with its own sign, PMOS negative, delays only")
    devices, _, found, reach = drawn
    one = by_source(found, "design_one")
    assert len(one) == 2 * len(devices) == 48
    volts = reach["volts"]
    for number, device in enumerate(devices):
        sign = -1.0 if device["type"] == "pmos" else 1.0
        pair = one[2 * number:2 * number + 2]
        for sample, share in zip(pair, (1.0, 0.5)):
            values = vector(sample, devices)
            moved = numpy.flatnonzero(values)
            assert moved.tolist() == [number], sample.name
            assert values[number] == sign * share * volts, sample.name
            assert sample.constraints == [] and sorted(sample.delays) == CORNERS_AND_CENTRE, sample.name
            assert sample.role == "training", sample.name
        print(f"  {device['name']} {device['type']}: {pair[0].shifts[device['name']] * 1e3:+.3f} mV and "
              f"{pair[1].shifts[device['name']] * 1e3:+.3f} mV")


def test_design_uniform_from_its_own_stream(drawn):
    print("design_uniform: sample k is every transistor uniform between 0 and R with its sign from "
          "default_rng([seed, cell index, 1, k]), k 0 to 23 training with delays only, k 24 to 29 held out")
    devices, _, found, reach = drawn
    uniform = by_source(found, "design_uniform")
    assert len(uniform) == 30
    seed = bti_card().traps["seed"]
    sign = numpy.array([-1.0 if device["type"] == "pmos" else 1.0 for device in devices])
    for k, sample in enumerate(uniform):
        rng = numpy.random.default_rng([seed, CELL_INDEX, UNIFORM_STREAM, k])
        expected = sign * rng.uniform(0.0, reach["volts"], len(devices))
        assert sample.name == f"design_uniform_{k:02d}"
        assert vector(sample, devices) == pytest.approx(expected, rel=1e-15, abs=0), sample.name
        assert (vector(sample, devices) * sign > 0).all(), sample.name
        if k < 24:
            assert sample.role == "training" and sample.constraints == [], sample.name
            assert sorted(sample.delays) == CORNERS_AND_CENTRE, sample.name
        else:
            assert sample.role == "heldout", sample.name
            assert sorted(sample.constraints) == sorted(HELDOUT_CONSTRAINTS), sample.name
            assert sorted(sample.delays) == sorted(HELDOUT_DELAYS), sample.name
    print("  held out: " + ", ".join(sample.name for sample in uniform if sample.role == "heldout"))
    magnitudes = numpy.abs([vector(sample, devices) for sample in uniform])
    print(f"  |shift| from {magnitudes.min() * 1e3:.3f} mV to {magnitudes.max() * 1e3:.3f} mV, "
          f"R {reach['volts'] * 1e3:.3f} mV")


def test_reaction_diffusion_workloads_and_lifetimes(drawn):
    print("reaction_diffusion: each preset at 1, 1e4, 1e8 s training and 1e3, 1e7 s held out, gated at the "
          "training lifetimes alone, each the model's shifts at the workload's duties")
    devices, sets, found, _ = drawn
    card = bti_card()
    roles = {1.0: "training", 1e4: "training", 1e8: "training", 1e3: "heldout", 1e7: "heldout"}
    diffusion = by_source(found, "reaction_diffusion")
    expected = [(preset, lifetime) for preset in ("best", "mid", "worst") for lifetime in roles]
    expected += [("gated", lifetime) for lifetime in (1.0, 1e4, 1e8)]
    assert sorted((sample.workload, sample.lifetime) for sample in diffusion) == sorted(expected)
    workloads = workload.load_workloads()
    for sample in diffusion:
        duties = workload.duties_of_sets(devices, sets, workloads[sample.workload])
        values = bti.shifts(card, "reaction_diffusion", devices, duties, [sample.lifetime], TT.vdd,
                            TT.temperature, CELL)[0]
        assert sample.role == roles[sample.lifetime], sample.name
        assert sample.model == "reaction_diffusion", sample.name
        assert vector(sample, devices) == pytest.approx(numpy.asarray(values), rel=1e-12, abs=0), sample.name
        print(f"  {sample.name} {sample.role}: largest |shift| {numpy.abs(vector(sample, devices)).max() * 1e3:.3f} mV")
    gated = [sample for sample in diffusion if sample.workload == "gated"]
    assert {sample.role for sample in gated} == {"training"}
    assert [sample.name for sample in gated] == ["reaction_diffusion_gated_1e00", "reaction_diffusion_gated_1e04",
                                                 "reaction_diffusion_gated_1e08"]


def test_trap_samples_from_their_own_streams(drawn):
    print("traps: sample k is traps.draw and traps.held from default_rng([seed, cell index, k]), at a lifetime "
          "and preset drawn after its traps, held out when k mod 5 = 0")
    devices, sets, found, _ = drawn
    card = bti_card()
    pmos = numpy.array([device["type"] == "pmos" for device in devices])
    nfin = numpy.array([device["nfin"] for device in devices])
    duties = {name: workload.duties_of_sets(devices, sets, workload.preset(name)) for name in ("best", "mid", "worst")}
    trap_samples = by_source(found, "traps")
    assert len(trap_samples) == 50
    lifetimes = []
    for k, sample in enumerate(trap_samples):
        # draw sample k independently
        rng = numpy.random.default_rng([card.traps["seed"], CELL_INDEX, k])
        drawn_traps = traps.draw(card, pmos, nfin, rng)
        lifetime = float(10.0 ** rng.uniform(0.0, 8.0))
        preset = ("best", "mid", "worst")[int(rng.integers(3))]
        duty = numpy.array([duties[preset][device["name"]] for device in devices])
        expected = traps.held(card, pmos, drawn_traps, duty, numpy.array([lifetime]), TT.vdd, TT.temperature)[0]

        assert sample.name == f"traps_{k:02d}"
        assert sample.role == ("heldout" if k % 5 == 0 else "training"), sample.name
        assert (sample.lifetime, sample.workload, sample.model) == (lifetime, preset, "traps"), sample.name
        assert vector(sample, devices) == pytest.approx(expected, rel=1e-12, abs=0), sample.name
        assert 1.0 <= sample.lifetime <= 1e8, sample.name
        lifetimes.append(sample.lifetime)
        if k < 6:
            print(f"  {sample.name} {sample.role}: {preset}, {lifetime:.4g} s, largest |shift| "
                  f"{numpy.abs(expected).max() * 1e3:.3f} mV")
    print(f"  lifetimes from {min(lifetimes):.4g} s to {max(lifetimes):.4g} s, "
          f"{sum(sample.role == 'heldout' for sample in trap_samples)} held out")
    assert [sample.role for sample in trap_samples].count("heldout") == 10


def test_random_workloads_from_their_own_stream(drawn):
    print("random_workload: sample k draws active, clock and data uniform over the card's ranges, an idle reading "
          "and a lifetime log-uniform over 1 to 1e8 s from default_rng([seed, cell index, 3, k]); even k take "
          "reaction-diffusion and odd k the mean of trap samples 0 to 49, k under 10 train")
    devices, sets, found, _ = drawn
    card = bti_card()
    pmos = numpy.array([device["type"] == "pmos" for device in devices])
    nfin = numpy.array([device["nfin"] for device in devices])
    random = by_source(found, "random_workload")
    assert len(random) == 20
    idles = []
    for k, sample in enumerate(random):
        # draw sample k independently
        rng = numpy.random.default_rng([card.traps["seed"], CELL_INDEX, RANDOM_STREAM, k])
        active, clock, data = (float(rng.uniform(*workload.RANGES[key])) for key in ("active", "clock", "data"))
        idle = ("off", "clock_low")[int(rng.integers(2))]
        lifetime = float(10.0 ** rng.uniform(0.0, 8.0))
        chosen = workload.Workload(f"random_{k:02d}", active=active, clock=clock, data=data, idle=idle)
        duties = workload.duties_of_sets(devices, sets, chosen)
        duty = numpy.array([duties[device["name"]] for device in devices])
        model = "reaction_diffusion" if k % 2 == 0 else "traps"
        if model == "traps":
            expected = sum(traps.sample(card, pmos, nfin, duty, [lifetime], TT.vdd, TT.temperature, CELL_INDEX,
                                        draw)[0] for draw in range(50)) / 50
        else:
            expected = bti.shifts(card, model, devices, duties, [lifetime], TT.vdd, TT.temperature, CELL)[0]

        assert sample.name == f"random_workload_{k:02d}" and sample.workload == f"random_{k:02d}"
        assert sample.role == ("training" if k < 10 else "heldout"), sample.name
        assert (sample.model, sample.lifetime) == (model, lifetime), sample.name
        assert sample.extra == dict(active=active, clock=clock, data=data, idle=idle), sample.name
        assert vector(sample, devices) == pytest.approx(numpy.asarray(expected), rel=1e-12, abs=1e-18), sample.name
        assert 1.0 <= lifetime <= 1e8 and all(0.0 <= share <= 1.0 for share in (active, clock, data))
        idles.append(idle)
        print(f"  {sample.name} {sample.role} {model}: active {active:.3f}, clock {clock:.3f}, data {data:.3f}, "
              f"{idle}, {lifetime:.4g} s, largest |shift| {numpy.abs(expected).max() * 1e3:.3f} mV")
    print(f"  idle readings: {idles.count('off')} off, {idles.count('clock_low')} clock_low")


def test_stress_samples_are_the_stress_card(drawn):
    print("stress: a training sample with the stress card's shifts by the product path at 1e8 s, and one held out "
          "at 1e6 s")
    devices, _, found, _ = drawn
    stress, later = by_source(found, "stress")
    corner = corners.lookup("tt_stress")
    card = ageing.card_of(corner)
    _, shifts, _ = ageing.shifts_of(corner, CELL, devices, [], card)
    _, held_shifts, _ = ageing.shifts_of(dataclasses.replace(corner, lifetime=1e6), CELL, devices, [], card)
    for sample in (stress, later):
        print(f"  {sample.name} {sample.role}: {sample.workload}, {sample.lifetime:g} s, "
              f"M12 {sample.shifts['M12'] * 1e3:.3f} mV, M0 {sample.shifts['M0'] * 1e3:.3f} mV")
    assert (stress.name, stress.role, stress.workload, stress.lifetime) == ("stress", "training", "nbti_half", 1e8)
    assert stress.shifts == shifts and stress.model == "reaction_diffusion"
    assert (later.name, later.role, later.workload, later.lifetime) == ("stress_1e06", "heldout", "nbti_half", 1e6)
    assert later.shifts == held_shifts
    assert abs(later.shifts["M12"]) < abs(stress.shifts["M12"])
    assert sorted(later.constraints) == sorted(HELDOUT_CONSTRAINTS)


def test_draws_are_fixed(drawn):
    print("a second call of draw_samples gives the same samples and shift vectors")
    devices, sets, found, reach = drawn
    again, again_reach = samples.draw_samples(CELL, devices, sets, TT)
    assert again_reach == reach
    assert [sample.name for sample in again] == [sample.name for sample in found]
    for first, second in zip(found, again):
        assert first.shifts == second.shifts, first.name
        assert (first.lifetime, first.workload, first.role) == (second.lifetime, second.workload, second.role)
    print(f"  {len(again)} samples equal, R {again_reach['volts'] * 1e3:.3f} mV both times")


# Reach

def trap_percentile(devices, sets):
    """The 99th percentile of the largest |shift| of single trap samples 0 to 999, worst preset, 1e8 s"""
    card = bti_card()
    duties = workload.duties_of_sets(devices, sets, workload.preset("worst"))
    pmos = numpy.array([device["type"] == "pmos" for device in devices])
    nfin = numpy.array([device["nfin"] for device in devices])
    duty = numpy.array([duties[device["name"]] for device in devices])
    largest = [numpy.abs(traps.sample(card, pmos, nfin, duty, [LIFETIME], TT.vdd, TT.temperature,
                                      CELL_INDEX, k)).max() for k in range(DRAWS)]
    return float(numpy.percentile(largest, PERCENTILE)), card


def test_reach_is_the_larger_of_stress_and_trap_percentile(drawn):
    print("R is the larger of S, the stress card's largest shift, and the 99th percentile over 1000 single trap "
          "samples of the largest |shift| at the worst preset and 1e8 s")
    devices, sets, _, reach = drawn
    percentile, _ = trap_percentile(devices, sets)
    corner = corners.lookup("tt_stress")
    _, shifts, _ = ageing.shifts_of(corner, CELL, devices, [], ageing.card_of(corner))
    stress = max(abs(value) for value in shifts.values())
    print(f"  S {stress * 1e3:.3f} mV, percentile {percentile * 1e3:.3f} mV, R {reach['volts'] * 1e3:.3f} mV")
    assert reach["stress"] == stress
    assert reach["trap_percentile"] == pytest.approx(percentile, rel=1e-12)
    assert reach["volts"] == pytest.approx(max(stress, percentile), rel=1e-12)
    assert (reach["draws"], reach["percentile"], reach["preset"], reach["lifetime"]) == (1000, 99, "worst", 1e8)


@pytest.mark.parametrize("step", [0.010, -0.010])
def test_reach_picks_the_larger_in_either_order(drawn, monkeypatch, step):
    print(f"with S set {step * 1e3:+.0f} mV from the trap percentile, R is the larger of the two")
    devices, sets, _, _ = drawn
    percentile, card = trap_percentile(devices, sets)
    stress = percentile + step
    monkeypatch.setattr(samples, "stress_shifts", lambda cell, devices, base=None: ({}, stress))
    found = samples.reach(card, CELL, devices, samples.preset_duties(devices, sets), TT)
    print(f"  S {stress * 1e3:.3f} mV, percentile {found['trap_percentile'] * 1e3:.3f} mV, "
          f"R {found['volts'] * 1e3:.3f} mV")
    assert found["stress"] == stress
    assert found["volts"] == pytest.approx(max(stress, percentile), rel=1e-12)
    assert found["volts"] == pytest.approx(stress if step > 0 else percentile, rel=1e-12)


@pytest.mark.parametrize("pmos, nmos, expected", [(-0.100, 0.096, "MN"), (-0.100, 0.094, "MP"),
                                                  (-0.050, 0.060, "MN"), (-0.060, 0.050, "MP")])
def test_largest_loss_is_taken_by_u_in_either_order(pmos, nmos, expected):
    print(f"largest_loss of PMOS {pmos * 1e3:+.0f} mV and NMOS {nmos * 1e3:+.0f} mV picks the larger |u|, "
          "which an NMOS gains sooner for its smaller headroom")
    card = ageing.card_of(corners.lookup("tt_traps_worst_1e8"))
    devices = [dict(name="MP", type="pmos", nfin=1), dict(name="MN", type="nmos", nfin=1)]
    record = dict(shifts=dict(MP=pmos, MN=nmos))
    by_hand = dict(MP=-math.log(1 - abs(pmos) / (TT.vdd - 0.27)), MN=-math.log(1 - nmos / (TT.vdd - 0.29)))
    largest, name = samples.largest_loss(record, devices, TT.vdd, card)
    print(f"  |u| by hand: MP {by_hand['MP']:.5f}, MN {by_hand['MN']:.5f}; found {name} {largest:.5f}")
    assert name == expected == max(by_hand, key=by_hand.get)
    assert largest == pytest.approx(by_hand[expected], rel=1e-12)


# Fresh tables (review finding R6)

def written(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_fresh_tables_at_the_samples_supply_are_read(fresh, tmp_path):
    print("the fresh tables of DFFHQNx1 at tt are read for samples at tt")
    found = samples.fresh_tables(written(tmp_path, "tt.json", fresh), TT, CELL)
    print(f"  {found['cell']} at {found['corner']}, {len(found['delays'])} delay arc, "
          f"{len(found['constraints'])} constraints")
    assert found == fresh


def test_fresh_tables_refused(fresh, tmp_path):
    print("fresh_tables refuses a missing file, another supply either way, an aged corner, another cell, "
          "failed entries and a garbled file, each with its reason")
    assert "is missing" in fails(samples.fresh_tables, tmp_path / "none.json", TT, CELL)
    assert "no fresh table at 0.70 V" in fails(samples.fresh_tables, tmp_path / "none.json", TT, CELL)

    # another supply, in both orders
    ss = written(tmp_path, "ss.json", dict(fresh, corner="ss"))
    assert "are at 0.63 V, not at the samples' supply 0.70 V" in fails(samples.fresh_tables, ss, TT, CELL)
    tt = written(tmp_path, "tt.json", fresh)
    assert "are at 0.70 V, not at the samples' supply 0.63 V" in fails(samples.fresh_tables, tt, kit.CORNERS["ss"],
                                                                         CELL)
    low = written(tmp_path, "tt_0p63.json", dict(fresh, corner="tt_0p63"))
    assert "are at 0.63 V" in fails(samples.fresh_tables, low, TT, CELL)

    # aged corner and another cell
    aged = written(tmp_path, "aged.json", dict(fresh, corner="tt_traps_worst_1e8"))
    assert f"holds {CELL} at tt_traps_worst_1e8, not the fresh tables" in fails(samples.fresh_tables, aged, TT, CELL)
    other = written(tmp_path, "other.json", dict(fresh, cell="DFFHQNx3_ASAP7_75t_R"))
    assert "holds DFFHQNx3_ASAP7_75t_R at tt" in fails(samples.fresh_tables, other, TT, CELL)

    # failed entries
    failed = written(tmp_path, "failed.json",
                     dict(fresh, failed=[dict(entry="setup_rising D rise (2,4)", reason="no bracket")]))
    assert "have failed entries" in fails(samples.fresh_tables, failed, TT, CELL)

    # garbled
    assert "not a fresh tables file" in fails(samples.fresh_tables, written(tmp_path, "garbled.json", "{"), TT, CELL)
    no_corner = {key: value for key, value in fresh.items() if key != "corner"}
    assert "not a fresh tables file" in fails(samples.fresh_tables, written(tmp_path, "no_corner.json", no_corner),
                                              TT, CELL)
    assert "not a fresh tables file" in fails(samples.fresh_tables,
                                              written(tmp_path, "nokit.json", dict(fresh, corner="nokit")), TT, CELL)


# Constraint tables

@pytest.mark.parametrize("pairs, expected", [
    (SUBGRID, [([0, 3, 6], [0, 3, 6], "grid")]),
    (CORNERS_AND_CENTRE, [([0, 6], [0, 6], "grid"), ([3], [3], "at_3_3")]),
    ([(3, 3)], [([3], [3], "at_3_3")]),
    (HELDOUT_CONSTRAINTS, [([2], [4], "at_2_4"), ([4], [2], "at_4_2"), ([1], [6], "at_1_6"), ([6], [1], "at_6_1")]),
    ([(0, 0), (0, 6), (6, 0), (6, 6)], [([0, 6], [0, 6], "grid")]),
    (SUBGRID + [(1, 6)], [([0, 3, 6], [0, 3, 6], "grid"), ([1], [6], "at_1_6")]),
    ([(0, 0), (0, 6)], [([0], [0], "at_0_0"), ([0], [6], "at_0_6")]),
    ([(0, 0), (0, 6), (6, 6)], [([0], [0], "at_0_0"), ([0], [6], "at_0_6"), ([6], [6], "at_6_6")]),
])
def test_constraint_groups(pairs, expected):
    print(f"constraint_groups of {pairs}: one grid of the rows and columns that hold two or more pairs where they "
          "fill it, and a table for each other pair by index sum")
    found = samples.constraint_groups(pairs)
    print(f"  {found}")
    assert found == expected
    assert samples.constraint_groups(list(reversed(pairs))) == expected


def test_constraint_groups_of_a_grid_short_of_a_pair():
    print("eight of the nine pairs of the 3 by 3 grid fill no grid and give eight tables")
    partial = samples.constraint_groups(SUBGRID[:-1])
    print(f"  {partial}")
    assert len(partial) == 8 and all(label.startswith("at_") for _, _, label in partial)
    assert sorted((rows[0], columns[0]) for rows, columns, _ in partial) == sorted(SUBGRID[:-1])


def searches_of(setting, fresh, pairs):
    sample = samples.Sample("case", "traps", "training", {}, [], pairs)
    return samples.searches(setting, fresh, sample)


def test_reference_point_of_a_table_off_the_first_row(setting, fresh):
    print("a flip-flop table whose first row is not index 0 runs its reference at the grid's first data slew, "
          "the extra data slew at the end of its data slews; one that starts at row 0 has none")
    data = setting.grid.constraint_data
    found = searches_of(setting, fresh, CORNERS_AND_CENTRE + HELDOUT_CONSTRAINTS)
    assert len(found) == 4 * 6
    for entry in found:
        slews = [slew / PICO for slew in entry["c"]["data_slews"]]
        if entry["rows"][0] == 0:
            assert entry["reference_point"] is None, entry["name"]
            assert slews == pytest.approx([data[row] for row in entry["rows"]], rel=1e-12), entry["name"]
        else:
            assert entry["reference_point"] == len(entry["rows"]) == 1, entry["name"]
            assert slews == pytest.approx([data[entry["rows"][0]], data[0]], rel=1e-12), entry["name"]
        if entry["timing_type"] == "setup_rising" and entry["edge"] == "rise":
            print(f"  {entry['name']}: rows {entry['rows']}, data slews {slews} ps, reference point "
                  f"{entry['reference_point']}")
    labels = sorted({entry["name"].split("rise_")[-1] for entry in found if entry["name"].startswith("setup_d_rise")})
    assert labels == ["at_1_6", "at_2_4", "at_3_3", "at_4_2", "at_6_1", "grid"]


def test_reference_point_in_the_deck(drawn, setting, fresh):
    print("the deck of a sample whose tables start off row 0 sets the reference point, and one whose tables all "
          "start at row 0 does not")
    _, _, found, _ = drawn
    moved = "* The reference takes the grid's first data slew, as the fresh tables do.\n  let point = 1\n"
    heldout = samples.sample_job(setting, fresh, named(found, "traps_00")).deck
    grid = samples.sample_job(setting, fresh, named(found, "reaction_diffusion_worst_1e08")).deck
    print(f"  traps_00: {heldout.count(moved)} references moved, reaction_diffusion_worst_1e08: {grid.count(moved)}")
    assert heldout.count(moved) == 4 * 4
    assert grid.count(moved) == 0 and "first data slew" not in grid


def other_cell(tmp_path_factory, cell):
    """The setting of another cell at tt, and fresh tables of its every setup and hold"""
    build = tmp_path_factory.mktemp(cell.split("_")[0])
    kit.setup(cell, "tt", build)
    found, _ = built_setting(cell, "tt", build)
    constraints = []
    for arc in found.cell["constraint"]:
        for state in plan.conditions(found.cell, arc):
            for timing_type in arc["types"]:
                constraints.append(dict(timing_type=timing_type, pin=arc["pin"], condition=state["name"],
                                        rise_constraint=[[10.0] * 7] * 7, fall_constraint=[[12.0] * 7] * 7))
    return found, dict(cell=cell, constraints=constraints)


@pytest.mark.parametrize("cell, moved", [("ICGx1_ASAP7_75t_R", True), ("DHLx1_ASAP7_75t_R", False)])
def test_reference_point_of_a_clock_gate_and_a_latch(tmp_path_factory, cell, moved):
    told = "runs its reference at the first data slew" if moved else "keeps each point's own reference, as a latch does"
    print(f"{cell}: a table at (3,3) {told}")
    found_setting, found_fresh = other_cell(tmp_path_factory, cell)
    entries = searches_of(found_setting, found_fresh, [(3, 3)])
    assert entries
    data = found_setting.grid.constraint_data
    for entry in entries:
        slews = [slew / PICO for slew in entry["c"]["data_slews"]]
        print(f"  {entry['name']}: data slews {slews} ps, reference point {entry['reference_point']}")
        if moved:
            assert entry["reference_point"] == 1 and slews == pytest.approx([data[3], data[0]], rel=1e-12)
        else:
            assert entry["reference_point"] is None and slews == pytest.approx([data[3]], rel=1e-12)


# Reading a sample's run

def fake_values(job, doublings=DOUBLINGS, trials=TRIALS):
    """A value for every name the job expects, and for each optional constraint value"""
    values = {}
    for number, name in enumerate(job.expects):
        if name.endswith("_status"):
            values[name] = 0.0
        elif name.endswith("_trials"):
            values[name] = float(trials)
        elif name.startswith("doublings_"):
            values[name] = float(doublings)
        elif "_reference_" in name:
            values[name] = 40 * PICO
        else:
            values[name] = (20 + 0.1 * number) * PICO
    for number, name in enumerate(job.optional):
        values[name] = (10 + 0.1 * number) * PICO
    return values


def hand_count(sample, tables_found, entries):
    """The yardstick, each delay point with its doublings, one reference a column and every trial"""
    return 1 + len(sample.delays) * (1 + DOUBLINGS) + tables_found + entries * TRIALS


def result(values, transients):
    return runner.Result(values=values, seconds=12.0, retried=False, transients=transients, yardstick_seconds=0.4)


def named(found, name):
    (sample,) = [sample for sample in found if sample.name == name]
    return sample


@pytest.mark.parametrize("name, columns, entries", [("traps_01", 12, 12), ("reaction_diffusion_worst_1e08", 12, 36),
                                                    ("traps_00", 16, 16), ("design_uniform_24", 16, 16),
                                                    ("reaction_diffusion_best_1e00", 0, 0),
                                                    ("design_one_m0_full", 0, 0)])
def test_read_sample_counts_its_transients(drawn, setting, fresh, name, columns, entries):
    print(f"read_sample of {name}: every value filled, and the transient count of the yardstick, the delay "
          "points, the references and the trials adds up")
    _, _, found, _ = drawn
    sample = named(found, name)
    job = samples.sample_job(setting, fresh, sample)
    counted = hand_count(sample, columns, entries)
    record = samples.read_sample(sample, job, result(fake_values(job), counted), setting, fresh)
    print(f"  {job.name}: {len(job.expects)} values, {counted} transients, {len(record['delays'])} delay values, "
          f"{len(record['constraints'])} constraint values")
    assert record["failed"] == []
    assert len(record["delays"]) == 4 * len(sample.delays)
    assert len(record["constraints"]) == record["constraint_entries"] == entries
    assert record["shifts"] == sample.shifts and record["role"] == sample.role

    # one more and one fewer transient are refused
    for wrong in (counted + 1, counted - 1):
        message = fails(samples.read_sample, sample, job, result(fake_values(job), wrong), setting, fresh)
        assert f"counted {wrong} transients" in message and f"make {counted}" in message


def test_failed_setup_entry_fails_the_sample(drawn, setting, fresh):
    print("a nonzero status of a setup entry fails the sample with the entry named and its value left empty")
    _, _, found, _ = drawn
    sample = named(found, "traps_01")
    job = samples.sample_job(setting, fresh, sample)
    values = fake_values(job)
    assert "setup_d_rise_at_3_3_0_0" in job.optional
    values["setup_d_rise_at_3_3_0_0_status"] = 1.0
    del values["setup_d_rise_at_3_3_0_0"]
    record = samples.read_sample(sample, job, result(values, hand_count(sample, 12, 12)), setting, fresh)
    print(f"  failed: {record['failed']}")
    assert record["failed"] == ["setup_rising D rise at data slew 40 ps, clock slew 40 ps: "
                                + tables.STATUS_REASONS[1]]
    kept = [(point["timing_type"], point["edge"]) for point in record["constraints"] if point["index"] == [3, 3]]
    print(f"  filled at (3,3): {kept}")
    assert ("setup_rising", "rise") not in kept
    assert sorted(kept) == [("hold_rising", "fall"), ("hold_rising", "rise"), ("setup_rising", "fall")]
    assert len(record["constraints"]) == 11


def test_missing_value_is_refused(drawn, setting, fresh):
    print("a delay value, a status or a trial count missing from the run is refused")
    _, _, found, _ = drawn
    sample = named(found, "traps_01")
    job = samples.sample_job(setting, fresh, sample)
    for name in ("cell_rise_data_0_3_3", "hold_d_fall_at_3_3_0_0_status", "setup_d_fall_at_3_3_0_0_trials",
                 "setup_d_rise_at_3_3_0_0", "hold_d_rise_at_6_0_0_0"):
        values = fake_values(job)
        del values[name]
        with pytest.raises(tables.TableError) as caught:
            samples.read_sample(sample, job, result(values, hand_count(sample, 12, 12)), setting, fresh)
        print(f"  fails: {caught.value}")
        assert f"has no value {name}" in str(caught.value)


    # The runner refuses a missing reference, which the job expects.
    references = [name for name in job.expects if "_reference_" in name]
    print(f"  references the job expects: {len(references)}")
    assert "setup_d_fall_at_0_6_reference_0" in references and "hold_d_rise_at_3_3_reference_0" in references
    assert len(references) == 12
