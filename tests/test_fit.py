"""Regression tests of the aged tables"""

import copy
import json
import math
from pathlib import Path

import numpy
import pytest
from threadpoolctl import threadpool_limits

from wearsheet import ageing, corners, fit
from wearsheet.fit import FitError

CASES = Path(__file__).resolve().parent / "cases" / "samples"
FRESH = CASES / "DFFHQNx1_tt_fresh.json"
VDD = 0.70
SUBGRID = [(row, column) for row in (0, 3, 6) for column in (0, 3, 6)]
HELDOUT = [(1, 2), (2, 5), (4, 1), (5, 4)]

# The constraint form's ten slew terms of each u take more than the three values of each slew on the 3 by 3
# subgrid, so a fit that must recover them exactly trains on four rows and four columns, and is judged at
# the plan's held-out pairs, each off those rows or columns.
CONSTRAINT_GRID = [(row, column) for row in (0, 2, 3, 6) for column in (0, 3, 5, 6)]
HELDOUT_CONSTRAINTS = [(2, 4), (4, 2), (6, 1), (1, 6)]

# three transistors of unequal type and fins
DEVICES = [dict(name="MP", type="pmos", nfin=1), dict(name="MN", type="nmos", nfin=2),
           dict(name="MQ", type="pmos", nfin=2)]
SIGNS = numpy.array([-1.0, 1.0, -1.0])

# The Liberty writer keeps six significant digits, so a delay within a millionth of its fresh value is
# the same entry. A setup or hold change is held to 1e-5 ps, far inside the 0.5 ps of a search's bracket.
DELAY_TOLERANCE = 1e-6
CONSTRAINT_TOLERANCE_PS = 1e-5


@pytest.fixture(autouse=True)
def one_thread():
    # One BLAS thread keeps the ridge fits light beside a running flow.
    with threadpool_limits(1):
        yield


@pytest.fixture(scope="module")
def card():
    return ageing.card_of(corners.lookup("tt_traps_worst_1e8"))


@pytest.fixture(scope="module")
def fresh():
    return json.loads(FRESH.read_text())


def fails(call, *arguments, **keywords):
    with pytest.raises(FitError) as caught:
        call(*arguments, **keywords)
    print(f"  fails: {caught.value}")
    return str(caught.value)


# Records

def delay_point(fresh, table, row, column, value):
    arc = fresh["delays"][0]
    return dict(related="CLK", output="QN", state="data", table=table, index=[row, column],
                at=[arc["index_1"][row], arc["index_2"][column]], value=value)


def constraint_point(fresh, timing_type, edge, row, column, value):
    (entry,) = [entry for entry in fresh["constraints"] if entry["timing_type"] == timing_type]
    return dict(pin="D", related="CLK", timing_type=timing_type, condition="data", edge=edge, index=[row, column],
                at=[entry["index_1"][row], entry["index_2"][column]], value=value, trials=3)


def fresh_value(fresh, key, row, column):
    """The fresh entry of a delay table name or a (timing type, edge) pair"""
    if isinstance(key, str):
        return fresh["delays"][0]["states"][0][key][row][column]
    (entry,) = [entry for entry in fresh["constraints"] if entry["timing_type"] == key[0]]
    return entry[f"{key[1]}_constraint"][row][column]


def record(fresh, name, shifts, delays=("cell_rise",), constraints=(), role="training", failed=()):
    """A sample record whose every point is 2% or 1 ps past its fresh value"""
    points = [delay_point(fresh, table, row, column, 1.02 * fresh_value(fresh, table, row, column))
              for table in delays for row, column in SUBGRID]
    pairs = [constraint_point(fresh, timing_type, edge, 3, 3, fresh_value(fresh, (timing_type, edge), 3, 3) + 1.0)
             for timing_type, edge in constraints]
    return dict(name=name, role=role, shifts=dict(shifts), failed=list(failed), delays=points, constraints=pairs)


def shifts_of(values):
    return {device["name"]: float(value) for device, value in zip(DEVICES, values)}


def moving(count, rng, still=()):
    """Shift vectors that move every transistor but those named still"""
    vectors = []
    for _ in range(count):
        values = SIGNS * rng.uniform(0.005, 0.03, len(DEVICES))
        for name in still:
            values[[device["name"] for device in DEVICES].index(name)] = 0.0
        vectors.append(shifts_of(values))
    return vectors


# Loss of gate drive

def test_drive_loss_by_hand(card):
    print("u = -ln(1 - |dVth| / (Vdd - |Vth0|)) with the shift's sign, from the BTI card's vth0")
    pmos, nmos = card.reaction_diffusion["vth0_pmos"], card.reaction_diffusion["vth0_nmos"]
    print(f"  card vth0_pmos {pmos} V, vth0_nmos {nmos} V")
    assert (pmos, nmos) == (0.27, 0.29)

    found = fit.drive_loss(-0.100, "pmos", VDD, card)
    hand = -(-math.log(1 - 0.1 / 0.43))
    print(f"  PMOS -100 mV: u {found:.6f}, by hand {hand:.6f}")
    assert found == pytest.approx(hand, rel=1e-12)
    assert found == pytest.approx(-0.2647, abs=5e-5)

    found = fit.drive_loss(0.050, "nmos", VDD, card)
    hand = math.log(1 / (1 - 0.05 / 0.41))
    print(f"  NMOS +50 mV: u {found:.6f}, by hand {hand:.6f}")
    assert found == pytest.approx(hand, rel=1e-12)

    for kind in ("pmos", "nmos"):
        print(f"  {kind} 0 V: u {fit.drive_loss(0.0, kind, VDD, card)}")
        assert fit.drive_loss(0.0, kind, VDD, card) == 0.0


def test_drive_loss_refuses_a_shift_at_the_headroom(card):
    print("a shift at or past Vdd - |Vth0| leaves no gate drive and is refused, one a microvolt short is taken")
    for kind, sign in (("pmos", -1.0), ("nmos", 1.0)):
        headroom = VDD - card.reaction_diffusion[f"vth0_{kind}"]
        inside = fit.drive_loss(sign * (headroom - 1e-6), kind, VDD, card)
        print(f"  {kind}: headroom {headroom * 1e3:.3f} mV, 1 uV short gives u {inside:.4f}")
        assert math.copysign(1.0, inside) == sign and abs(inside) > 10
        assert "leaves no gate drive" in fails(fit.drive_loss, sign * headroom, kind, VDD, card)
        assert "leaves no gate drive" in fails(fit.drive_loss, sign * (headroom + 1e-6), kind, VDD, card)
    assert "leaves no gate drive" in fails(fit.drive_loss, float("nan"), "pmos", VDD, card)
    assert "no shift for MQ" in fails(fit.losses, {"MP": -0.01, "MN": 0.01}, DEVICES, VDD, card)


def test_features_by_hand():
    print("two transistors at one point give [u, u x1, u x2, u ln x1, u ln x2, u^2], twelve columns")
    u = [0.2, -0.1]
    first, second = 40.0, 5.76
    found = fit.features(numpy.array(u), [first], [second])
    hand = [0.2, -0.1, 0.2 * 40.0, -0.1 * 40.0, 0.2 * 5.76, -0.1 * 5.76, 0.2 * math.log(40.0), -0.1 * math.log(40.0),
            0.2 * math.log(5.76), -0.1 * math.log(5.76), 0.04, 0.01]
    print(f"  found {numpy.round(found[0], 6).tolist()}")
    print(f"  hand  {numpy.round(hand, 6).tolist()}")
    assert found.shape == (1, 12)
    assert found[0] == pytest.approx(hand, rel=1e-12)


def test_constraint_features_by_hand():
    print("two transistors at one point give the twelve delay features, then u sqrt x1, u sqrt x2, u ln(x1) x2, "
          "u x1 ln(x2) and u sqrt(x1 x2), twenty-two columns")
    u = [0.2, -0.1]
    first, second = 40.0, 5.76
    found = fit.constraint_features(numpy.array(u), [first], [second])
    hand = [
        # u
        0.2, -0.1,
        # u x1, u x2
        0.2 * 40.0, -0.1 * 40.0, 0.2 * 5.76, -0.1 * 5.76,
        # u ln x1, u ln x2
        0.2 * math.log(40.0), -0.1 * math.log(40.0), 0.2 * math.log(5.76), -0.1 * math.log(5.76),
        # u^2
        0.04, 0.01,
        # u sqrt x1, u sqrt x2
        0.2 * math.sqrt(40.0), -0.1 * math.sqrt(40.0), 0.2 * math.sqrt(5.76), -0.1 * math.sqrt(5.76),
        # u ln(x1) x2, u x1 ln(x2)
        0.2 * math.log(40.0) * 5.76, -0.1 * math.log(40.0) * 5.76, 0.2 * 40.0 * math.log(5.76),
        -0.1 * 40.0 * math.log(5.76),
        # u sqrt(x1 x2)
        0.2 * math.sqrt(40.0 * 5.76), -0.1 * math.sqrt(40.0 * 5.76)]
    assert found.shape == (1, 22)
    for column, (value, by_hand) in enumerate(zip(found[0], hand)):
        print(f"  column {column:2d}: found {value:+.9f}, by hand {by_hand:+.9f}")
        assert value == pytest.approx(by_hand, rel=1e-12), column

    # The first columns are the delay features.
    assert found[0][:12] == pytest.approx(fit.features(numpy.array(u), [first], [second])[0], rel=1e-15)


# Refusals of a training set

def good_records(fresh, delays=("cell_rise",), constraints=()):
    rng = numpy.random.default_rng(11)
    return [record(fresh, f"good_{number}", shifts, delays, constraints)
            for number, shifts in enumerate(moving(6, rng))]


def test_heldout_failed_and_reference_records_never_train(fresh, card):
    print("a held-out record, a record with failed entries and the direct reference vector are refused")
    records = good_records(fresh)
    print(f"  {len(records)} good records train: {sorted(fit.train(records, fresh, DEVICES, VDD, card))}")
    reference = dict(records[2]["shifts"])

    planted = copy.deepcopy(records)
    planted[3]["role"] = "heldout"
    message = fails(fit.train, planted, fresh, DEVICES, VDD, card)
    assert "good_3 is heldout, and a held-out sample never trains" in message

    planted = copy.deepcopy(records)
    planted[4]["failed"] = ["setup_rising D rise at data slew 40 ps, clock slew 40 ps: no bracket"]
    assert "good_4 has failed entries" in fails(fit.train, planted, fresh, DEVICES, VDD, card)

    assert "good_2 is the direct reference vector" in fails(fit.train, records, fresh, DEVICES, VDD, card, reference)

    # within 1e-9 V of the reference is the reference, 2e-9 V away is another vector
    near = dict(reference, MN=reference["MN"] + 0.5e-9)
    assert "good_2 is the direct reference vector" in fails(fit.train, records, fresh, DEVICES, VDD, card, near)
    apart = dict(reference, MN=reference["MN"] + 2e-9)
    print(f"  reference moved by 2e-9 V: {len(fit.train(records, fresh, DEVICES, VDD, card, apart))} fit trained")


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition"])
@pytest.mark.parametrize("short", ["MP", "MN"])
def test_delay_fit_needs_three_vectors_moving_each_transistor(fresh, card, table, short):
    print(f"a {table} fit with 2 training vectors moving {short} is refused, with 3 it trains")
    rng = numpy.random.default_rng(21)
    still = moving(4, rng, still=(short,))
    for count, refused in ((2, True), (3, False)):
        vectors = moving(count, rng) + still
        records = [record(fresh, f"v{number}", shifts, delays=(table,)) for number, shifts in enumerate(vectors)]
        if refused:
            message = fails(fit.train, records, fresh, DEVICES, VDD, card)
            assert f"fit CLK-QN/data/{table} has fewer than 3 training vectors that move {short} (2)" == message
        else:
            models = fit.train(records, fresh, DEVICES, VDD, card)
            print(f"  {count} vectors: moved {models[f'CLK-QN/data/{table}']['moved']}")
            assert models[f"CLK-QN/data/{table}"]["moved"][short] == 3


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("short", ["MP", "MN"])
def test_constraint_fit_needs_two_vectors_moving_each_transistor(fresh, card, timing_type, short):
    print(f"a {timing_type} fit with 1 training vector moving {short} is refused, with 2 it trains")
    rng = numpy.random.default_rng(31)
    still = moving(3, rng, still=(short,))
    for count, refused in ((1, True), (2, False)):
        vectors = moving(count, rng) + still
        records = [record(fresh, f"v{number}", shifts, delays=(), constraints=((timing_type, "rise"),))
                   for number, shifts in enumerate(vectors)]
        key = f"{timing_type}/D/data/rise"
        if refused:
            message = fails(fit.train, records, fresh, DEVICES, VDD, card)
            assert f"fit {key} has fewer than 2 training vectors that move {short} (1)" == message
        else:
            models = fit.train(records, fresh, DEVICES, VDD, card)
            print(f"  {count} vectors: moved {models[key]['moved']}")
            assert models[key]["moved"][short] == 2 and models[key]["target"] == "ps"


# Second calculation

def hand_features(u, first, second):
    u = numpy.asarray(u)
    return numpy.concatenate([u, u * first, u * second, u * math.log(first), u * math.log(second), u * u])


def hand_constraint_features(u, first, second):
    u = numpy.asarray(u)
    return numpy.concatenate([hand_features(u, first, second), u * math.sqrt(first), u * math.sqrt(second),
                              u * math.log(first) * second, u * first * math.log(second),
                              u * math.sqrt(first * second)])


def test_exact_linear_targets_are_recovered(fresh, card):
    print("targets that are an exact linear function of the features of each form train fits that predict "
          f"unseen vectors within {DELAY_TOLERANCE:g} of the fresh delay and {CONSTRAINT_TOLERANCE_PS:g} ps of "
          "setup, the delays on the 3 by 3 subgrid and setup on four rows and four columns")
    rng = numpy.random.default_rng(7)
    scales = numpy.repeat([1.0, 1e-3, 1e-2, 0.1, 0.1, 1.0], len(DEVICES))
    delay_weights, delay_intercept = rng.normal(0.0, 1.0, scales.size) * scales, 0.002
    constraint_scales = numpy.concatenate([scales, numpy.repeat([0.1, 0.1, 1e-3, 1e-3, 1e-2], len(DEVICES))])
    setup_weights, setup_intercept = rng.normal(0.0, 1.0, constraint_scales.size) * constraint_scales * 10, 0.3
    arc = fresh["delays"][0]
    (setup,) = [entry for entry in fresh["constraints"] if entry["timing_type"] == "setup_rising"]

    def exact(shifts, row, column):
        u = fit.losses(shifts, DEVICES, VDD, card)
        delay = fresh_value(fresh, "cell_rise", row, column) * (1 + hand_features(
            u, arc["index_1"][row], arc["index_2"][column]) @ delay_weights + delay_intercept)
        constraint = fresh_value(fresh, ("setup_rising", "rise"), row, column) + hand_constraint_features(
            u, setup["index_1"][row], setup["index_2"][column]) @ setup_weights + setup_intercept
        return delay, constraint

    # train the delays on the subgrid and setup on its grid
    records = []
    for number, shifts in enumerate(moving(30, rng)):
        points = [delay_point(fresh, "cell_rise", row, column, exact(shifts, row, column)[0])
                  for row, column in SUBGRID]
        pairs = [constraint_point(fresh, "setup_rising", "rise", row, column, exact(shifts, row, column)[1])
                 for row, column in CONSTRAINT_GRID]
        records.append(dict(name=f"linear_{number}", role="training", shifts=shifts, failed=[], delays=points,
                            constraints=pairs))
    models = fit.train(records, fresh, DEVICES, VDD, card)
    print("  alphas: " + ", ".join(f"{key} {model['alpha']:g}" for key, model in models.items()))
    assert models["setup_rising/D/data/rise"]["form"] == "constraint"
    assert models["CLK-QN/data/cell_rise"]["form"] == "delay"

    # predict unseen vectors off the training points
    worst_delay = worst_setup = 0.0
    for shifts in moving(5, numpy.random.default_rng(99)):
        u = fit.losses(shifts, DEVICES, VDD, card)
        for row, column in HELDOUT + [(6, 6)]:
            delay, _ = exact(shifts, row, column)
            base = fresh_value(fresh, "cell_rise", row, column)
            found = fit.predicted(models["CLK-QN/data/cell_rise"], u, base, [arc["index_1"][row]],
                                  [arc["index_2"][column]])[0]
            worst_delay = max(worst_delay, abs(found - delay) / base)
        for row, column in HELDOUT_CONSTRAINTS:
            _, constraint = exact(shifts, row, column)
            base = fresh_value(fresh, ("setup_rising", "rise"), row, column)
            found = fit.predicted(models["setup_rising/D/data/rise"], u, base, [setup["index_1"][row]],
                                  [setup["index_2"][column]])[0]
            worst_setup = max(worst_setup, abs(found - constraint))
    print(f"  worst delay error {worst_delay:.3g} of the fresh value, worst setup error {worst_setup:.3g} ps")
    assert models["CLK-QN/data/cell_rise"]["target"] == "relative"
    assert worst_delay < DELAY_TOLERANCE
    assert worst_setup < CONSTRAINT_TOLERANCE_PS


# Prediction of the tables

def single_model(key, target, column, coefficient, width):
    coef = [0.0] * width
    coef[column] = coefficient
    form = "delay" if target == "relative" else "constraint"
    return dict(key=key, kind="delay" if target == "relative" else "setup", form=form, target=target, alpha=1.0,
                mean=[0.0] * width, scale=[1.0] * width, coef=coef, intercept=0.0)


def test_predict_tables_applies_the_change_at_every_point(fresh):
    print("with one coefficient set, an aged delay is fresh x (1 + change) and an aged setup fresh + change, "
          "off the subgrid in the last row and the last column")
    u = numpy.array([0.05, -0.03, 0.02])
    width, constraint_width = 6 * len(u), 11 * len(u)
    models = {}
    for table in fit.DELAY_KINDS:
        models[fit.delay_key("CLK", "QN", "data", table)] = single_model(table, "relative", 0, 0.0, width)
    for timing_type in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            key = fit.constraint_key(timing_type, "D", "data", edge)
            models[key] = single_model(key, "ps", 0, 0.0, constraint_width)

    # change of the delay on u0 x slew, of the setup on u1 x clock slew
    models["CLK-QN/data/cell_rise"] = single_model("cell_rise", "relative", 3, 0.002, width)
    models["setup_rising/D/data/rise"] = single_model("setup", "ps", 7, 0.5, constraint_width)
    arc = fresh["delays"][0]
    (setup,) = [entry for entry in fresh["constraints"] if entry["timing_type"] == "setup_rising"]
    corners_of = [arc["states"][0]["cell_rise"][row][column] for row in (0, 6) for column in (0, 6)]
    assert len(set(corners_of)) == 4

    aged = fit.predict_tables(models, fresh, u, "tt_shifts_case", "case")
    assert (aged["corner"], aged["run"], aged["failed"]) == ("tt_shifts_case", "case", [])
    for row, column in ((6, 1), (2, 6)):
        base = arc["states"][0]["cell_rise"][row][column]
        hand = base * (1 + 0.002 * 0.05 * arc["index_1"][row])
        found = aged["delays"][0]["states"][0]["cell_rise"][row][column]
        print(f"  cell_rise ({row},{column}): fresh {base} ps, aged {found:.6f} ps, by hand {hand:.6f} ps")
        assert found == pytest.approx(hand, rel=1e-12)

        base = setup["rise_constraint"][row][column]
        hand = base + 0.5 * -0.03 * setup["index_2"][column]
        found = aged["constraints"][0]["rise_constraint"][row][column]
        print(f"  setup rise ({row},{column}): fresh {base} ps, aged {found:.6f} ps, by hand {hand:.6f} ps")
        assert found == pytest.approx(hand, rel=1e-12)

    # the tables of a zero fit keep their fresh values
    assert aged["delays"][0]["states"][0]["fall_transition"] == arc["states"][0]["fall_transition"]
    assert aged["constraints"][1]["fall_constraint"] == fresh["constraints"][1]["fall_constraint"]

    # a missing fit is refused
    del models["hold_rising/D/data/fall"]
    assert "no fit for hold_rising/D/data/fall" in fails(fit.predict_tables, models, fresh, u, "tt_shifts_case", "case")


# Constraint form

# a point off the grid, the data slew and the clock slew in ps
OFF_GRID = (27.5, 113.0)


@pytest.fixture(scope="module")
def constraint_model(fresh, card):
    """A setup fit trained on the subgrid, whose change rises with u and both slews"""
    (setup,) = [entry for entry in fresh["constraints"] if entry["timing_type"] == "setup_rising"]
    records = []
    for number, shifts in enumerate(moving(8, numpy.random.default_rng(41))):
        u = fit.losses(shifts, DEVICES, VDD, card)
        pairs = []
        for row, column in SUBGRID:
            first, second = setup["index_1"][row], setup["index_2"][column]
            change = 4.0 * u[0] * math.sqrt(first) - 2.5 * u[1] * math.log(second) + 0.01 * u[2] * first * second
            pairs.append(constraint_point(fresh, "setup_rising", "rise", row, column,
                                          fresh_value(fresh, ("setup_rising", "rise"), row, column) + change))
        records.append(dict(name=f"constraint_{number}", role="training", shifts=shifts, failed=[], delays=[],
                            constraints=pairs))
    with threadpool_limits(1):
        return fit.train(records, fresh, DEVICES, VDD, card)["setup_rising/D/data/rise"]


def test_constraint_fit_keeps_its_form(constraint_model):
    print("a setup fit keeps the form constraint, with a mean, scale and coefficient for each of its 33 columns")
    print(f"  form {constraint_model['form']}, {len(constraint_model['coef'])} coefficients, alpha "
          f"{constraint_model['alpha']:g}")
    assert constraint_model["form"] == "constraint" and constraint_model["target"] == "ps"
    assert len(constraint_model["mean"]) == len(constraint_model["scale"]) == len(constraint_model["coef"]) == 33


def test_constraint_change_by_hand(constraint_model):
    print(f"the change of a setup fit at data slew {OFF_GRID[0]} ps and clock slew {OFF_GRID[1]} ps, off the grid, "
          "from its stored mean, scale, coefficients and intercept by hand")
    u = numpy.array([-0.12, 0.07, -0.03])
    first, second = OFF_GRID
    x = hand_constraint_features(u, first, second)
    hand = constraint_model["intercept"]
    for value, mean, scale, coefficient in zip(x, constraint_model["mean"], constraint_model["scale"],
                                               constraint_model["coef"]):
        hand += coefficient * (value - mean) / scale
    found = fit.change(constraint_model, u, [first], [second])[0]
    print(f"  found {found:+.9f} ps, by hand {hand:+.9f} ps")
    assert found == pytest.approx(hand, rel=1e-12, abs=1e-12)

    # The slews swapped or the sign of u turned give another change, far past the tolerance.
    swapped = fit.change(constraint_model, u, [second], [first])[0]
    turned = fit.change(constraint_model, -u, [first], [second])[0]
    print(f"  slews swapped {swapped:+.9f} ps, u turned {turned:+.9f} ps")
    assert abs(swapped - hand) > 1e-3 and abs(turned - hand) > 1e-3


@pytest.mark.parametrize("form", ["quadratic", None, "missing"])
def test_unknown_or_missing_form_is_refused(constraint_model, fresh, form):
    print(f"a fit whose form is {form} is refused by change and by predict_tables")
    model = dict(constraint_model)
    if form == "missing":
        del model["form"]
    else:
        model["form"] = form
    u = numpy.array([-0.12, 0.07, -0.03])
    message = fails(fit.change, model, u, [OFF_GRID[0]], [OFF_GRID[1]])
    assert "setup_rising/D/data/rise has form" in message and "not one of delay, constraint" in message

    # every table of the fresh tables has a fit, the setup rise one of this form
    models = {}
    for table in fit.DELAY_KINDS:
        models[fit.delay_key("CLK", "QN", "data", table)] = single_model(table, "relative", 0, 0.0, 6 * len(u))
    for timing_type in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            key = fit.constraint_key(timing_type, "D", "data", edge)
            models[key] = single_model(key, "ps", 0, 0.0, 11 * len(u))
    models["setup_rising/D/data/rise"] = model
    assert "not one of delay, constraint" in fails(fit.predict_tables, models, fresh, u, "tt_shifts_case", "case")
