"""Aged sample tests"""

import json
import math
from pathlib import Path

import numpy
import pytest

from wearsheet import ageing, bti, corners, kit, runner, samples, tables, workload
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

# the specification's points, (index_1, index_2) of the 7 by 7 grid
SUBGRID = [(row, column) for row in (0, 3, 6) for column in (0, 3, 6)]
HELDOUT_DELAYS = [(1, 2), (2, 5), (4, 1), (5, 4)]
HELDOUT_CONSTRAINTS = [(2, 4), (4, 2), (1, 1), (5, 5)]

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
    print("DFFHQNx1 at tt: 48 design_one, 24 design_uniform, 15 reaction_diffusion, 50 traps (10 held out), "
          "1 stress, all training but the held-out reaction_diffusion and traps samples")
    devices, _, found, _ = drawn
    counts = {}
    for sample in found:
        counts.setdefault((sample.source, sample.role), 0)
        counts[(sample.source, sample.role)] += 1
    for (source, role), count in sorted(counts.items()):
        print(f"  {source} {role}: {count}")
    assert len(devices) == 24
    assert counts == {("design_one", "training"): 48, ("design_uniform", "training"): 24,
                      ("reaction_diffusion", "training"): 9, ("reaction_diffusion", "heldout"): 6,
                      ("traps", "training"): 40, ("traps", "heldout"): 10, ("stress", "training"): 1}
    assert len({sample.name for sample in found}) == len(found) == 138


def test_training_and_heldout_points(drawn):
    print("training samples measure delays on the (0,3,6) subgrid, held-out ones delays at (1,2),(2,5),(4,1),(5,4) "
          "and constraints at (2,4),(4,2),(1,1),(5,5), and the model vectors that train take setup and hold at (3,3) "
          "and its neighbours at index 0 and 6, but for the trap samples of k from 20 on")
    _, _, found, _ = drawn
    for sample in found:
        if sample.role == "training":
            assert sorted(sample.delays) == SUBGRID, sample.name
        else:
            assert sorted(sample.delays) == sorted(HELDOUT_DELAYS), sample.name
            assert sorted(sample.constraints) == sorted(HELDOUT_CONSTRAINTS), sample.name
    heldout = [sample.name for sample in found if sample.role == "heldout"]
    print(f"  held out: {', '.join(heldout)}")

    # Model vectors that train take (3,3) and its neighbours at index 0 and 6, but for the trap samples of
    # k from 20 on, which take (3,3) alone.
    axes = sorted([(3, 3), (0, 3), (6, 3), (3, 0), (3, 6)])
    on_axes = []
    for sample in found:
        if sample.role == "training" and sample.source in ("reaction_diffusion", "traps", "stress"):
            late_trap = sample.source == "traps" and int(sample.name.split("_")[1]) >= 20
            assert sorted(sample.constraints) == ([(3, 3)] if late_trap else axes), sample.name
            on_axes += [] if late_trap else [sample.name]
    print(f"  model vectors on both axes: {len(on_axes)}")
    assert len(on_axes) == 9 + 1 + 16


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
            assert sample.constraints == [] and sorted(sample.delays) == SUBGRID, sample.name
        print(f"  {device['name']} {device['type']}: {pair[0].shifts[device['name']] * 1e3:+.3f} mV and "
              f"{pair[1].shifts[device['name']] * 1e3:+.3f} mV")


def test_design_uniform_between_zero_and_r(drawn):
    print("design_uniform: every transistor between 0 and R with its sign, the first 12 with constraints on the "
          "3 by 3 grid, the other 12 at (3,3) alone")
    devices, _, found, reach = drawn
    uniform = by_source(found, "design_uniform")
    assert len(uniform) == 24
    sign = numpy.array([-1.0 if device["type"] == "pmos" else 1.0 for device in devices])
    for number, sample in enumerate(uniform):
        values = vector(sample, devices)
        assert (values * sign >= 0).all() and (numpy.abs(values) <= reach["volts"]).all(), sample.name
        assert (values != 0).all(), sample.name
        expected = SUBGRID if number < 12 else [(3, 3)]
        assert sorted(sample.constraints) == expected, sample.name
        assert sorted(sample.delays) == SUBGRID, sample.name
    magnitudes = numpy.abs([vector(sample, devices) for sample in uniform])
    print(f"  |shift| from {magnitudes.min() * 1e3:.3f} mV to {magnitudes.max() * 1e3:.3f} mV, "
          f"R {reach['volts'] * 1e3:.3f} mV")


def test_reaction_diffusion_presets_and_lifetimes(drawn):
    print("reaction_diffusion: each preset at 1, 1e4, 1e8 s training and 1e3, 1e7 s held out, each the "
          "model's shifts at the preset's duties")
    devices, sets, found, _ = drawn
    card = bti.load_card(ROOT / "cards" / "bti.toml")
    roles = {1.0: "training", 1e4: "training", 1e8: "training", 1e3: "heldout", 1e7: "heldout"}
    diffusion = by_source(found, "reaction_diffusion")
    assert sorted((sample.workload, sample.lifetime) for sample in diffusion) == sorted(
        (preset, lifetime) for preset in ("best", "mid", "worst") for lifetime in roles)
    for sample in diffusion:
        duties = workload.duties_of_sets(devices, sets, workload.preset(sample.workload))
        expected = bti.shifts(card, "reaction_diffusion", devices, duties, [sample.lifetime], TT.vdd,
                              TT.temperature, CELL)[0]
        assert sample.role == roles[sample.lifetime], sample.name
        assert vector(sample, devices) == pytest.approx(numpy.asarray(expected), rel=1e-12, abs=0), sample.name
        print(f"  {sample.name} {sample.role}: largest |shift| {numpy.abs(vector(sample, devices)).max() * 1e3:.3f} mV")


def test_trap_samples_from_their_own_streams(drawn):
    print("traps: sample k is traps.draw and traps.held from default_rng([seed, cell index, k]), at a lifetime "
          "and preset drawn after its traps, held out when k mod 5 = 0")
    devices, sets, found, _ = drawn
    card = bti.load_card(ROOT / "cards" / "bti.toml")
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
        assert (sample.lifetime, sample.workload) == (lifetime, preset), sample.name
        assert vector(sample, devices) == pytest.approx(expected, rel=1e-12, abs=0), sample.name
        assert 1.0 <= sample.lifetime <= 1e8, sample.name
        lifetimes.append(sample.lifetime)
        if k < 6:
            print(f"  {sample.name} {sample.role}: {preset}, {lifetime:.4g} s, largest |shift| "
                  f"{numpy.abs(expected).max() * 1e3:.3f} mV")
    print(f"  lifetimes from {min(lifetimes):.4g} s to {max(lifetimes):.4g} s, "
          f"{sum(sample.role == 'heldout' for sample in trap_samples)} held out")
    assert [sample.role for sample in trap_samples].count("heldout") == 10


def test_stress_sample_is_the_stress_card(drawn):
    print("stress: one training sample with the stress card's shifts by the product path")
    devices, _, found, _ = drawn
    (stress,) = by_source(found, "stress")
    corner = corners.lookup("tt_stress")
    _, shifts, _ = ageing.shifts_of(corner, CELL, devices, [], ageing.card_of(corner))
    print(f"  {stress.name}: {stress.workload}, {stress.lifetime:g} s, M12 {stress.shifts['M12'] * 1e3:.3f} mV, "
          f"M0 {stress.shifts['M0'] * 1e3:.3f} mV")
    assert stress.role == "training"
    assert stress.shifts == shifts
    assert (stress.workload, stress.lifetime) == ("nbti_half", 1e8)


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
    card = bti.load_card(ROOT / "cards" / "bti.toml")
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
    monkeypatch.setattr(samples, "stress_shifts", lambda cell, devices: ({}, stress))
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

def test_constraint_groups():
    print("the 3 by 3 grid is one table, (3,3) alone is one, the held-out pairs are four tables by index sum")
    grid = samples.constraint_groups(SUBGRID)
    print(f"  grid: {grid}")
    assert grid == [([0, 3, 6], [0, 3, 6], "grid")]
    assert samples.constraint_groups(list(reversed(SUBGRID))) == grid

    single = samples.constraint_groups([(3, 3)])
    print(f"  (3,3): {single}")
    assert single == [([3], [3], "at_3_3")]

    heldout = samples.constraint_groups(HELDOUT_CONSTRAINTS)
    print(f"  held out: {heldout}")
    assert heldout == [([1], [1], "at_1_1"), ([2], [4], "at_2_4"), ([4], [2], "at_4_2"), ([5], [5], "at_5_5")]

    # eight of the nine grid pairs fill no grid
    partial = samples.constraint_groups(SUBGRID[:-1])
    print(f"  grid less (6,6): {len(partial)} tables")
    assert len(partial) == 8 and all(label.startswith("at_") for _, _, label in partial)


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


@pytest.mark.parametrize("name, columns, entries", [("design_uniform_12", 4, 4), ("design_uniform_00", 12, 36),
                                                    ("traps_00", 16, 16), ("design_one_m0_full", 0, 0)])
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
    sample = named(found, "design_uniform_12")
    job = samples.sample_job(setting, fresh, sample)
    values = fake_values(job)
    assert "setup_d_rise_at_3_3_0_0" in job.optional
    values["setup_d_rise_at_3_3_0_0_status"] = 1.0
    del values["setup_d_rise_at_3_3_0_0"]
    record = samples.read_sample(sample, job, result(values, hand_count(sample, 4, 4)), setting, fresh)
    print(f"  failed: {record['failed']}")
    assert record["failed"] == ["setup_rising D rise at data slew 40 ps, clock slew 40 ps: "
                                + tables.STATUS_REASONS[1]]
    kept = [(point["timing_type"], point["edge"]) for point in record["constraints"]]
    print(f"  filled: {kept}")
    assert ("setup_rising", "rise") not in kept
    assert sorted(kept) == [("hold_rising", "fall"), ("hold_rising", "rise"), ("setup_rising", "fall")]


def test_missing_value_is_refused(drawn, setting, fresh):
    print("a delay value, a status or a trial count missing from the run is refused")
    _, _, found, _ = drawn
    sample = named(found, "design_uniform_12")
    job = samples.sample_job(setting, fresh, sample)
    for name in ("cell_rise_data_0_3_3", "hold_d_fall_at_3_3_0_0_status", "setup_d_fall_at_3_3_0_0_trials",
                 "setup_d_rise_at_3_3_0_0"):
        values = fake_values(job)
        del values[name]
        with pytest.raises(tables.TableError) as caught:
            samples.read_sample(sample, job, result(values, hand_count(sample, 4, 4)), setting, fresh)
        print(f"  fails: {caught.value}")
        assert f"has no value {name}" in str(caught.value)

