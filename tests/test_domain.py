"""Validated domain tests"""

import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy
import pytest

from wearsheet import ageing, bti, corners, domain, fit, kit, samples, workload
from wearsheet.domain import DomainError

CASES = Path(__file__).resolve().parent / "cases"
STATES = CASES / "workload" / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
TT = kit.CORNERS["tt"]

# the card's workloads and models
CARD_WORKLOADS = {"best", "mid", "worst", "gated"}
MODELS = ("reaction_diffusion", "traps")

# A vector this share inside or past the limit is judged inside or outside.
STEP = 1e-6

# random workloads of the test's own stream
RANDOM_WORKLOADS = 200
RANDOM_SEED = 41

# design-like vectors, each PMOS within 100 mV and each NMOS within 34.8 mV
PMOS_VOLTS = 0.100
NMOS_VOLTS = 0.0348
SMALL_DESIGN_VECTORS = 5
SMALL_DESIGN_SEED = 43

# two transistors of a hand-worked domain
HAND_DEVICES = [dict(name="MA", type="pmos", nfin=1), dict(name="MB", type="nmos", nfin=1)]


def committed_states():
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


def card():
    return ageing.card_of(corners.lookup("tt_traps_worst_1e8"))


def fails(call, *arguments):
    with pytest.raises(DomainError) as caught:
        call(*arguments)
    print(f"  fails: {caught.value}")
    return str(caught.value)


def shifts_of_losses(u, devices, vdd, found_card):
    """The signed shifts whose losses of drive are u, the inverse of u = -ln(1 - |dVth| / (Vdd - |Vth0|))"""
    shifts = {}
    for device, value in zip(devices, u):
        headroom = vdd - found_card.reaction_diffusion[f"vth0_{device['type']}"]
        shifts[device["name"]] = math.copysign(headroom * -math.expm1(-abs(float(value))), float(value))
    return shifts


def model_vector(devices, sets, chosen, model, lifetimes):
    """Shifts of a workload under a model at each lifetime, as an aged corner gives them"""
    duties = workload.duties_of_sets(devices, sets, chosen)
    found = bti.shifts(card(), model, devices, duties, list(lifetimes), TT.vdd, TT.temperature, CELL,
                       samples=ageing.SAMPLES)
    return [samples.by_name(devices, values) for values in numpy.asarray(found)]


def stress_vector(devices, lifetime):
    corner = dataclasses.replace(corners.lookup(corners.STRESS), lifetime=lifetime)
    _, shifts, _ = ageing.shifts_of(corner, CELL, devices, [], ageing.card_of(corners.lookup(corners.STRESS)))
    return shifts


@pytest.fixture(scope="module")
def built():
    """The domain of DFFHQNx1 at tt as the product builds it, from the training model vectors of the draw and
    the card's model vectors"""
    devices, sets = committed_states()
    drawn, reach = samples.draw_samples(CELL, devices, sets, TT)
    named = [(sample.name, sample.shifts) for sample in drawn
             if sample.role == samples.TRAINING and sample.source in samples.MODEL_SOURCES]
    vectors = domain.model_vectors(CELL, devices, sets, TT)
    found = domain.build(named + vectors, devices, TT.vdd, card())
    print(f"domain of {len(named)} training model vectors and {len(vectors)} card model vectors: limit "
          f"{found['limit']:.6g} at {found['farthest']}")
    return dict(devices=devices, sets=sets, drawn=drawn, reach=reach, domain=found, named=named + vectors)


def judged(built, shifts):
    return domain.judge(built["domain"], shifts, built["devices"], TT.vdd, card())


# The limit

@pytest.mark.parametrize("direction", ["farthest", "design_one_m0_full", "worst"])
def test_vector_just_inside_and_just_past_the_limit(built, direction):
    print(f"the {direction} direction scaled to the limit times 1 - 1e-6 is inside, times 1 + 1e-6 outside")
    devices, limit = built["devices"], built["domain"]["limit"]
    named = dict(built["named"])
    chosen = {"farthest": built["domain"]["farthest"], "worst": "reaction_diffusion worst 1e+08 s"}.get(direction,
                                                                                                       direction)
    shifts = named.get(chosen) or {sample.name: sample.shifts for sample in built["drawn"]}[chosen]
    u = fit.losses(shifts, devices, TT.vdd, card())
    distance, _ = judged(built, shifts)

    # The distance grows as the square of the scale of u.
    for share, inside in ((1 - STEP, True), (1 + STEP, False)):
        scaled = shifts_of_losses(u * math.sqrt(limit * share / distance), devices, TT.vdd, card())
        found, found_inside = judged(built, scaled)
        print(f"  limit x {share:.6f}: distance {found:.9g} against {limit:.9g}, inside {found_inside}")
        assert found == pytest.approx(limit * share, rel=1e-10)
        assert found_inside is inside


def test_farthest_vector_is_on_the_limit(built):
    print("the farthest vector lies inside at exactly the limit, and the limit is above every other vector's "
          "distance")
    limit, farthest = built["domain"]["limit"], built["domain"]["farthest"]
    distances = {name: judged(built, shifts)[0] for name, shifts in built["named"]}
    print(f"  {farthest}: {distances[farthest]:.9g}, the next {sorted(distances.values())[-2]:.9g}")
    assert distances[farthest] == pytest.approx(limit, rel=1e-12)
    assert judged(built, dict(built["named"])[farthest])[1]
    assert max(distances, key=distances.get) == farthest
    assert all(judged(built, shifts)[1] for _, shifts in built["named"])
    assert built["domain"]["vectors"] == len(built["named"])


# Model vectors inside

def test_card_workloads_and_stress_are_inside(built):
    print("every workload of the card under both models at 1 s and 1e8 s, and the stress card's workload at "
          "1 s and 1e8 s, lie inside")
    devices, sets, limit = built["devices"], built["sets"], built["domain"]["limit"]
    found = workload.load_workloads()
    assert set(found) == CARD_WORKLOADS
    vectors = []
    for name, chosen in found.items():
        for model in MODELS:
            for lifetime, shifts in zip((1.0, 1e8), model_vector(devices, sets, chosen, model, (1.0, 1e8))):
                vectors.append((f"{model} {name} {lifetime:g} s", shifts))
    vectors += [(f"stress {lifetime:g} s", stress_vector(devices, lifetime)) for lifetime in (1.0, 1e8)]
    assert len(vectors) == 4 * 2 * 2 + 2

    outside = []
    for name, shifts in vectors:
        distance, inside = judged(built, shifts)
        print(f"  {name}: distance {distance:.4g} of {limit:.4g}")
        if not inside:
            outside.append(name)
    assert outside == []


def test_random_workloads_are_inside(built):
    print(f"{RANDOM_WORKLOADS} random workloads over the card's ranges, either idle reading, at lifetimes "
          "log-uniform over 1 to 1e8 s, under both models, lie inside")
    devices, sets, limit = built["devices"], built["sets"], built["domain"]["limit"]
    rng = numpy.random.default_rng(RANDOM_SEED)
    distances, outside = [], []
    for number in range(RANDOM_WORKLOADS):
        shares = {key: float(rng.uniform(*workload.RANGES[key])) for key in ("active", "clock", "data")}
        idle = workload.IDLE[int(rng.integers(len(workload.IDLE)))]
        lifetime = float(10.0 ** rng.uniform(0.0, 8.0))
        chosen = workload.Workload(f"test_{number:03d}", idle=idle, **shares)
        for model in MODELS:
            (shifts,) = model_vector(devices, sets, chosen, model, (lifetime,))
            distance, inside = judged(built, shifts)
            distances.append(distance)
            if not inside:
                outside.append(f"{chosen.name} {model} active {shares['active']:.3f} clock {shares['clock']:.3f} "
                               f"data {shares['data']:.3f} {idle} {lifetime:.3g} s: {distance:.4g}")
    print(f"  {len(distances)} vectors, greatest distance {max(distances):.4g} of {limit:.4g}, median "
          f"{numpy.median(distances):.4g}")
    for line in outside:
        print(f"  outside: {line}")
    assert len(distances) == 2 * RANDOM_WORKLOADS
    assert outside == []


# Design vectors outside

def test_uniform_design_vectors_are_outside(built):
    print("the 30 uniform design vectors of the draw lie outside")
    limit = built["domain"]["limit"]
    uniform = [sample for sample in built["drawn"] if sample.source == "design_uniform"]
    assert len(uniform) == 30
    distances = {sample.name: judged(built, sample.shifts) for sample in uniform}
    nearest = min(distances, key=lambda name: distances[name][0])
    print(f"  nearest {nearest}: distance {distances[nearest][0]:.4g} against {limit:.4g}")
    assert [name for name, (_, inside) in distances.items() if inside] == []


def test_small_uniform_vectors_are_outside(built):
    print(f"vectors uniform with each PMOS within {PMOS_VOLTS * 1e3:.0f} mV and each NMOS within "
          f"{NMOS_VOLTS * 1e3:.1f} mV, with their signs, lie outside")
    devices, limit = built["devices"], built["domain"]["limit"]
    rng = numpy.random.default_rng(SMALL_DESIGN_SEED)
    for number in range(SMALL_DESIGN_VECTORS):
        shifts = {device["name"]: -rng.uniform(0.0, PMOS_VOLTS) if device["type"] == "pmos"
                  else rng.uniform(0.0, NMOS_VOLTS) for device in devices}
        distance, inside = judged(built, shifts)
        print(f"  vector {number}: distance {distance:.4g} against {limit:.4g}")
        assert not inside


# Refusals

def garbled_domains(found):
    """Each a domain with one fault, and its label"""
    cases = []
    for key in ("second_moment", "limit", "transistors"):
        cases.append((f"no {key}", {name: value for name, value in found.items() if name != key}))
    cases.append(("a row short", dict(found, second_moment=found["second_moment"][:-1])))
    cases.append(("a column short", dict(found, second_moment=[row[:-1] for row in found["second_moment"]])))
    cases.append(("a transistor short", dict(found, transistors=found["transistors"][:-1])))
    cases.append(("limit 0", dict(found, limit=0.0)))
    cases.append(("limit NaN", dict(found, limit=float("nan"))))
    cases.append(("limit negative", dict(found, limit=-1.0)))
    cases.append(("limit a word", dict(found, limit="large")))
    moment = copy.deepcopy(found["second_moment"])
    moment[2][3] = float("nan")
    cases.append(("a moment of NaN", dict(found, second_moment=moment)))
    cases.append(("a moment of words", dict(found, second_moment="identity")))
    cases.append(("not a table", "domain"))
    return cases


def test_garbled_domain_is_refused(built):
    print("a domain with a key missing, a moment of the wrong shape, a limit of 0, NaN or below, or a moment "
          "that is no matrix of numbers is refused")
    devices, shifts = built["devices"], built["named"][0][1]
    for label, garbled in garbled_domains(built["domain"]):
        print(f"  {label}:")
        fails(domain.judge, garbled, shifts, devices, TT.vdd, card())


def test_shifts_of_another_transistor_set_are_refused(built):
    print("shifts missing a transistor, of other names or with a transistor more than the domain's, and a cell whose "
          "transistors come in another order or lack one, and a vector of fewer losses of drive, are refused")
    devices, shifts = built["devices"], dict(built["named"][0][1])
    cases = [
        ("M23 missing", {name: value for name, value in shifts.items() if name != "M23"}, devices, "M23"),
        ("other names", {f"X{name}": value for name, value in shifts.items()}, devices, ""),
        ("M24 more", dict(shifts, M24=0.01), devices, ""),
        ("transistors in another order", shifts, list(reversed(devices)), ""),
        ("a transistor fewer", shifts, devices[:-1], ""),
    ]
    for label, given, order, named in cases:
        print(f"  {label}:")
        assert named in fails(domain.judge, built["domain"], given, order, TT.vdd, card())
    print("  a vector of 23 losses of drive:")
    assert "23 losses of drive against a domain of 24" in fails(domain.distance, built["domain"], numpy.full(23, 0.01))


def test_build_refuses_no_vectors_and_a_vector_with_no_drive(built):
    print("build refuses an empty list and a vector whose shift leaves no gate drive")
    devices = built["devices"]
    fails(domain.build, [], devices, TT.vdd, card())
    shifts = dict(built["named"][0][1], M0=TT.vdd)
    assert "leaves no gate drive" in fails(domain.build, [("no drive", shifts)], devices, TT.vdd, card())


# Hand calculations

def hand_domain(moment, limit=1.0, names=("MA", "MB")):
    return dict(transistors=list(names), second_moment=moment, limit=limit, farthest=None, vectors=0)


def test_distance_of_a_two_by_two_moment_by_hand():
    print("u = (-0.3, 0.2) against M = [[0.04, 0.01], [0.01, 0.09]]: M^-1 = [[0.09, -0.01], [-0.01, 0.04]] / "
          "0.0035, so u M^-1 u = (0.0081 + 0.0012 + 0.0016) / 0.0035 = 109/35")
    found = hand_domain([[0.04, 0.01], [0.01, 0.09]])
    hand = 109 / 35
    distance = domain.distance(found, [-0.3, 0.2])
    print(f"  found {distance:.12g}, by hand {hand:.12g}")
    assert distance == pytest.approx(hand, rel=1e-12)

    # The vector read in the other transistor order gives 0.0084 / 0.0035, and the cross term's sign flipped
    # 0.0085 / 0.0035.
    assert abs(distance - 84 / 35) > 0.5 and abs(distance - 85 / 35) > 0.5

    # through the shifts, in the order of the cell's transistors
    shifts = shifts_of_losses([-0.3, 0.2], HAND_DEVICES, TT.vdd, card())
    print(f"  shifts MA {shifts['MA'] * 1e3:+.3f} mV, MB {shifts['MB'] * 1e3:+.3f} mV")
    assert shifts["MA"] < 0 < shifts["MB"]
    for limit, inside in ((hand * (1 + STEP), True), (hand * (1 - STEP), False)):
        distance, found_inside = domain.judge(dict(found, limit=limit), shifts, HAND_DEVICES, TT.vdd, card())
        print(f"  judge against limit {limit:.9g}: {distance:.12g}, inside {found_inside}")
        assert distance == pytest.approx(hand, rel=1e-12) and found_inside is inside


def test_distance_of_a_three_by_three_moment_by_hand():
    print("u = (1, 2, -2) against M = [[2, 1, 0], [1, 3, 0], [0, 0, 4]]: M^-1 = [[3, -1, 0], [-1, 2, 0], "
          "[0, 0, 5/4]] / 5, so u M^-1 u = (3 - 4 + 8 + 5) / 5 = 12/5")
    found = hand_domain([[2.0, 1.0, 0.0], [1.0, 3.0, 0.0], [0.0, 0.0, 4.0]], names=("MA", "MB", "MC"))
    distance = domain.distance(found, [1.0, 2.0, -2.0])
    print(f"  found {distance:.12g}, by hand {12 / 5:.12g}")
    assert distance == pytest.approx(12 / 5, rel=1e-12)

    # The first two transistors swapped give (12 - 4 + 2 + 5) / 5 = 3.
    assert domain.distance(found, [2.0, 1.0, -2.0]) == pytest.approx(3.0, rel=1e-12)


# Vectors of a hand-worked build, with unequal distances
HAND_VECTORS = {"a": (-0.1, 0.0), "b": (0.0, 0.2), "c": (-0.2, 0.1)}


def hand_build():
    """The second moment of the three vectors by hand, with its regularisation, and each vector's distance"""
    vectors = list(HAND_VECTORS.values())
    m11 = sum(first * first for first, _ in vectors) / 3
    m12 = sum(first * second for first, second in vectors) / 3
    m22 = sum(second * second for _, second in vectors) / 3
    added = domain.REGULARISATION * (m11 + m22) / 2
    m11, m22 = m11 + added, m22 + added
    determinant = m11 * m22 - m12 * m12
    distances = {name: (m22 * first * first - 2 * m12 * first * second + m11 * second * second) / determinant
                 for name, (first, second) in HAND_VECTORS.items()}
    return [[m11, m12], [m12, m22]], distances


@pytest.mark.parametrize("order", [("b", "a", "c"), ("c", "a", "b")])
def test_limit_is_the_farthest_vector_in_either_order(order):
    print(f"build of the vectors in the order {', '.join(order)}: the second moment by hand, and the limit the "
          "distance of b, the farthest, whether it comes first or last")
    moment, distances = hand_build()
    print("  distances by hand: " + ", ".join(f"{name} {value:.6f}" for name, value in distances.items()))
    assert len(set(round(value, 6) for value in distances.values())) == 3
    named = [(name, shifts_of_losses(HAND_VECTORS[name], HAND_DEVICES, TT.vdd, card())) for name in order]
    found = domain.build(named, HAND_DEVICES, TT.vdd, card())
    print(f"  limit {found['limit']:.9g} at {found['farthest']}")
    assert found["transistors"] == ["MA", "MB"] and found["vectors"] == 3
    assert numpy.array(found["second_moment"]) == pytest.approx(numpy.array(moment), rel=1e-9)
    assert found["farthest"] == "b" == max(distances, key=distances.get)
    assert found["limit"] == pytest.approx(distances["b"], rel=1e-9)
    for name, shifts in named:
        distance, inside = domain.judge(found, shifts, HAND_DEVICES, TT.vdd, card())
        assert distance == pytest.approx(distances[name], rel=1e-9) and inside, name
