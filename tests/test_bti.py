"""Threshold-shift model tests"""

import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy
import pytest

from wearsheet import kit, workload
from wearsheet.bti import BtiError, CardError, load_card, reaction_diffusion, shifts, traps
from wearsheet.bti.card import read_card

ROOT = Path(__file__).resolve().parent.parent
CARD = ROOT / "cards" / "bti.toml"
STRESS_CARD = ROOT / "cards" / "stress.toml"
CASES = Path(__file__).resolve().parent / "cases" / "cards"
STATES = Path(__file__).resolve().parent / "cases" / "workload" / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
RELATIVE = 1e-9

# worst preset at tt
TT_VDD = 0.70
TT_TEMPERATURE = 25.0
LIFETIME = 1e8
WORST_DUTIES = (0.81, 0.405)
CALIBRATION_MV = (30.0, 80.0)
STRESS_MV = (95.0, 105.0)

# limits of the reference paper on DFFHQNx1
PRESETS = ("best", "mid", "worst")
MODELS = ("reaction_diffusion", "traps")
LIFETIMES = (1.0, LIFETIME)
BEST_OVER_WORST = (0.15, 0.45)
EARLY_SHARE = 0.25


@pytest.fixture(scope="module")
def card():
    return load_card(CARD)


@pytest.fixture(scope="module")
def stress_card():
    return load_card(STRESS_CARD)


def with_values(card, section, **values):
    return dataclasses.replace(card, **{section: {**getattr(card, section), **values}})


def corner_shifts(card):
    """PMOS and NMOS reaction-diffusion shift in mV at duty 1 and 1e8 s, and a third of the supply, at each kit corner"""
    found = {}
    for corner in kit.CORNERS.values():
        values = reaction_diffusion.shift(card, numpy.array([True, False]), numpy.ones(2), [LIFETIME], corner.vdd,
                                          corner.temperature)[0]
        found[corner.name] = (*(numpy.abs(values) * 1e3), corner.vdd / 3 * 1e3)
    return found


def corners_past(card):
    """Print the shift at each corner and return the corners where either type passes a third of the supply"""
    past = []
    for name, (pmos, nmos, bound) in corner_shifts(card).items():
        print(f"  {name}: PMOS {pmos:.3f} mV, NMOS {nmos:.3f} mV against {bound:.3f} mV")
        if max(pmos, nmos) > bound:
            past.append(name)
    return past


def devices(*specs):
    return [{"name": name, "type": kind, "nfin": nfin} for name, kind, nfin in specs]


def trap_mean(card, pmos, nfin, duty, lifetime=(LIFETIME,), vdd=TT_VDD, temperature=TT_TEMPERATURE, count=50):
    return traps.mean(card, numpy.array(pmos), numpy.array(nfin), numpy.array(duty, dtype=float),
                      numpy.array(lifetime, dtype=float), vdd, temperature, traps.cell_index(CELL), count=count)


# paper's results

def test_doubling_stress_time_multiplies_traps_by_sixth_root_of_two(card):
    print("check: N_IT(2 t) / N_IT(t) = 2^(1/6) at 1, 1e4 and 1e8 s")
    vth0 = card.reaction_diffusion["vth0_pmos"]
    for time in (1.0, 1e4, 1e8):
        ratio = (reaction_diffusion.traps(card, 2 * time, TT_VDD, TT_TEMPERATURE, vth0)
                 / reaction_diffusion.traps(card, time, TT_VDD, TT_TEMPERATURE, vth0))
        print(f"  t = {time:g} s, ratio {ratio:.12f}, expected {2 ** (1 / 6):.12f}")
        assert ratio == pytest.approx(2 ** (1 / 6), rel=RELATIVE)


def test_relaxation_as_long_as_stress_leaves_two_thirds(card):
    print("check: a relaxation as long as the stress leaves 2/3 of the traps (duty 0.5, xi 0.5)")
    vth0 = card.reaction_diffusion["vth0_pmos"]
    for stress in (1e3, 5e7):
        left = reaction_diffusion.relaxed(card, 0.5, 2 * stress, TT_VDD, TT_TEMPERATURE, vth0)
        start = reaction_diffusion.traps(card, stress, TT_VDD, TT_TEMPERATURE, vth0)
        print(f"  stress {stress:g} s, left {left / start:.12f} of the traps")
        assert left / start == pytest.approx(2 / 3, rel=RELATIVE)


def test_capture_tends_to_emission_share_after_long_stress():
    print("check: P_C tends to tau_e / (tau_c + tau_e), P_E to tau_c / (tau_c + tau_e), both orders of the times")
    for tau_c, tau_e in ((1e-2, 3e4), (3e4, 1e-2), (5.0, 5.0)):
        long = 1e3 * max(tau_c, tau_e)
        captured = traps.capture(tau_c, tau_e, long)
        emitted = traps.emission(tau_c, tau_e, long)
        print(f"  tau_c {tau_c:g} s, tau_e {tau_e:g} s: P_C {captured:.12f}, P_E {emitted:.12f}")
        assert captured == pytest.approx(tau_e / (tau_c + tau_e), rel=RELATIVE)
        assert emitted == pytest.approx(tau_c / (tau_c + tau_e), rel=RELATIVE)


def test_capture_and_emission_start_at_their_own_rates():
    print("check: P_C(t) is t / tau_c and P_E(t) is t / tau_e for t far below both times")
    tau_c, tau_e, short = 2.0, 50.0, 1e-7
    print(f"  P_C {traps.capture(tau_c, tau_e, short):.6e}, P_E {traps.emission(tau_c, tau_e, short):.6e}")
    assert traps.capture(tau_c, tau_e, short) == pytest.approx(short / tau_c, rel=1e-6)
    assert traps.emission(tau_c, tau_e, short) == pytest.approx(short / tau_e, rel=1e-6)


# edges

def test_duty_zero_gives_no_shift(card):
    print("check: duty 0 gives a shift of exactly zero with both models")
    pmos = numpy.array([True, False, True])
    duty = numpy.zeros(3)
    lifetime = numpy.array([1.0, 1e8])
    rd = reaction_diffusion.shift(card, pmos, duty, lifetime, TT_VDD, TT_TEMPERATURE)
    trap = trap_mean(card, pmos, [1, 2, 3], duty, lifetime)
    print(f"  reaction-diffusion {rd.tolist()}, traps {trap.tolist()}")
    assert (rd == 0).all() and (trap == 0).all()


def test_duty_one_gives_equation_one_unrelaxed(card):
    print("check: duty 1 gives equation 3 of the unrelaxed N_IT, and P_C itself for a trap")
    rd = card.reaction_diffusion
    lifetime = numpy.array([1e2, 1e8])
    shift = reaction_diffusion.shift(card, numpy.array([True, False]), numpy.ones(2), lifetime, TT_VDD, TT_TEMPERATURE)
    for column, (vth0, chi, sign) in enumerate(((rd["vth0_pmos"], rd["chi_nbti"], -1), (rd["vth0_nmos"], rd["chi_pbti"], 1))):
        unrelaxed = reaction_diffusion.traps(card, lifetime, TT_VDD, TT_TEMPERATURE, vth0)
        expected = sign * (1 + rd["m"]) * reaction_diffusion.CHARGE * unrelaxed / reaction_diffusion.oxide_capacitance(card) * chi
        print(f"  column {column}: {shift[:, column].tolist()} V against {expected.tolist()} V")
        assert shift[:, column] == pytest.approx(expected, rel=RELATIVE)

    # one trap at duty 1
    tau_c, tau_e = numpy.array([3.0, 4e5]), numpy.array([7e5, 2.0])
    occupied = traps.occupancy(tau_c, tau_e, numpy.ones(2), 1e4)
    assert occupied == pytest.approx(traps.capture(tau_c, tau_e, 1e4), rel=RELATIVE)


@pytest.mark.parametrize("condition, steps", [("temperature", ((0.0, 25.0), (25.0, 100.0))),
                                              ("vdd", ((0.63, 0.70), (0.70, 0.77)))])
def test_harder_condition_shifts_more(card, condition, steps):
    print(f"check: a higher {condition} shifts more, at each step of {steps}, with both models")
    pmos = numpy.array([True, False, True])
    duty = numpy.array([0.81, 0.81, 0.405])
    for milder, harder in steps:
        found = {}
        for name, value in (("milder", milder), ("harder", harder)):
            setting = {"vdd": TT_VDD, "temperature": TT_TEMPERATURE, condition: value}
            found[name] = (reaction_diffusion.shift(card, pmos, duty, [LIFETIME], setting["vdd"], setting["temperature"]),
                           trap_mean(card, pmos, [1, 1, 2], duty, **setting))
        for model, mild, hard in zip(("reaction-diffusion", "traps"), found["milder"], found["harder"]):
            print(f"  {condition} {milder:g} to {harder:g}: {model} {numpy.abs(mild) * 1e3} to {numpy.abs(hard) * 1e3} mV")
            assert (numpy.abs(hard) > numpy.abs(mild)).all()


def test_nbti_is_twice_pbti_at_equal_parameters(card):
    print("check: with equal |Vth0| and duty, PMOS over NMOS is -2 (chi 1 against 0.5), in both orders of the types")
    equal = with_values(card, "reaction_diffusion", vth0_nmos=card.reaction_diffusion["vth0_pmos"])
    for pmos in ([True, False], [False, True]):
        shift = reaction_diffusion.shift(equal, numpy.array(pmos), numpy.array([0.6, 0.6]), [1.0, LIFETIME],
                                         TT_VDD, TT_TEMPERATURE)
        ratio = shift[:, pmos.index(True)] / shift[:, pmos.index(False)]
        print(f"  types {pmos}: ratio {ratio.tolist()}")
        assert ratio == pytest.approx([-2.0, -2.0], rel=RELATIVE)


def test_shift_signs_by_type(card):
    print("check: a PMOS shift is negative and an NMOS shift positive with both models")
    pmos = numpy.array([True, False])
    duty = numpy.array([0.5, 0.5])
    rd = reaction_diffusion.shift(card, pmos, duty, [LIFETIME], TT_VDD, TT_TEMPERATURE)
    trap = trap_mean(card, pmos, [2, 2], duty)
    print(f"  reaction-diffusion {rd.tolist()}, traps {trap.tolist()}")
    assert rd[0, 0] < 0 < rd[0, 1]
    assert trap[0, 0] < 0 < trap[0, 1]


def test_output_shape_is_lifetimes_by_transistors(card):
    print("check: 3 lifetimes and 4 transistors give shape (3, 4) with both models")
    pmos = numpy.array([True, False, True, False])
    duty = numpy.full(4, 0.3)
    lifetime = numpy.array([1.0, 1e4, 1e8])
    assert reaction_diffusion.shift(card, pmos, duty, lifetime, TT_VDD, TT_TEMPERATURE).shape == (3, 4)
    assert traps.sample(card, pmos, numpy.array([1, 2, 3, 1]), duty, lifetime, TT_VDD, TT_TEMPERATURE, 0, 0).shape == (3, 4)


# Monte Carlo samples

def test_sample_is_the_same_whatever_the_count(card):
    print("check: sample k is the same whether 10 or 50 samples are drawn, and another cell draws others")
    pmos = numpy.array([True, False, True])
    nfin = numpy.array([1, 2, 3])
    duty = numpy.array([0.81, 0.5, 0.405])
    lifetime = numpy.array([1e3, 1e8])

    def draw(count, index=0):
        return [traps.sample(card, pmos, nfin, duty, lifetime, TT_VDD, TT_TEMPERATURE, index, k) for k in range(count)]

    ten, fifty = draw(10), draw(50)
    for k in range(10):
        assert (ten[k] == fifty[k]).all()
    ten_mean = trap_mean(card, pmos, nfin, duty, lifetime, count=10)
    assert ten_mean == pytest.approx(sum(fifty[:10]) / 10, rel=RELATIVE)
    print(f"  sample 3 at 1e8 s: {ten[3][1].tolist()} V in both draws")

    # another cell
    other = draw(10, index=1)
    assert any((other[k] != ten[k]).any() for k in range(10))


def test_one_sample_ages_monotonically(card):
    print("check: every sample's |shift| never falls from 1 s to 1e8 s, and rises somewhere")
    pmos = numpy.array([True, True, False, True])
    nfin = numpy.array([1, 2, 3, 1])
    duty = numpy.array([0.81, 0.405, 0.81, 0.01])
    lifetime = numpy.logspace(0, 8, 33)
    for k in range(20):
        magnitude = numpy.abs(traps.sample(card, pmos, nfin, duty, lifetime, TT_VDD, TT_TEMPERATURE, 0, k))
        assert (numpy.diff(magnitude, axis=0) >= 0).all(), f"sample {k} recovers"
        assert (magnitude[-1] > magnitude[0]).any(), f"sample {k} never ages"
    print(f"  sample 19 from {magnitude[0] * 1e3} mV to {magnitude[-1] * 1e3} mV")


def test_hotter_trap_captures_faster_than_it_emits(card):
    print("check: at 100 C tau_c shrinks more than tau_e, and a higher supply shortens tau_c alone")
    tau_c, tau_e = traps.time_constants(card, 0.0, 0.0, TT_VDD, TT_TEMPERATURE)
    hot_c, hot_e = traps.time_constants(card, 0.0, 0.0, TT_VDD, 100.0)
    high_c, high_e = traps.time_constants(card, 0.0, 0.0, 0.77, TT_TEMPERATURE)
    print(f"  reference 1 s and 1 s, 100 C {hot_c:.4g} s and {hot_e:.4g} s, 0.77 V {high_c:.4g} s and {high_e:.4g} s")
    assert tau_c == pytest.approx(1.0, rel=RELATIVE) and tau_e == pytest.approx(1.0, rel=RELATIVE)
    assert hot_c < hot_e < 1.0
    assert high_c < 1.0 and high_e == pytest.approx(1.0, rel=RELATIVE)


def test_sample_count_below_one_refused(card):
    print("check: a mean over 0 samples, or a fractional count, is refused")
    for count in (0, 2.5):
        with pytest.raises(BtiError, match="sample count") as error:
            trap_mean(card, [True], [1], [0.5], count=count)
        print(f"  {error.value}")


# cards

REFUSED = (
    ("missing_parameter.toml", "reaction_diffusion.kH2"),
    ("wrong_unit.toml", "reaction_diffusion.Tox"),
    ("not_finite.toml", "reaction_diffusion.DH2"),
    ("text_value.toml", "reaction_diffusion.EA"),
    ("seed_not_integer.toml", "traps.seed"),
    ("missing_meaning.toml", "traps.eta_nmos"),
    ("unknown_parameter.toml", "reaction_diffusion.kf1"),
    ("negative_rate.toml", "reaction_diffusion.kr"),
    ("tau_bounds_reversed.toml", "traps.log10_tau_c_low"),
    ("energies_reversed.toml", "traps.ea_capture"),
    ("rd_past_bound.toml", "reaction_diffusion.kf0"),
    ("traps_past_bound.toml", "traps.eta_pmos"),
    ("traps_nmos_past_bound.toml", "traps.eta_nmos"),
    ("stress_unknown_model.toml", "stress.model"),
    ("stress_duty_past_one.toml", "workload.pmos_duty"),
    ("stress_without_workload.toml", "[workload]"),
    ("garbled.toml", "not a TOML card"),
    ("unknown_section.toml", "unknown section 'hot_carrier'"),
    ("missing_section.toml", "missing section [traps]"),
)


@pytest.mark.parametrize("case, named", REFUSED)
def test_card_refusal_names_its_parameter(case, named):
    print(f"check: {case} is refused, naming the file and {named}")
    with pytest.raises(CardError) as error:
        load_card(CASES / case)
    print(f"  {error.value}")
    assert str(CASES / case) in str(error.value)
    assert named in str(error.value)


def test_missing_card_refused(tmp_path):
    print("check: a card that does not exist is refused, naming the file")
    path = tmp_path / "absent.toml"
    with pytest.raises(CardError, match="cannot read") as error:
        load_card(path)
    print(f"  {error.value}")
    assert str(path) in str(error.value)


def test_good_case_loads():
    print("check: the case card with no fault loads, so each refused case fails on its own fault")
    card = load_card(CASES / "good.toml")
    assert card.reaction_diffusion["kf0"] > 0 and isinstance(card.traps["seed"], int)
    assert card.workload is None and card.stress is None


def test_reaction_diffusion_bound_just_inside_and_past():
    print("check: a PMOS at duty 1 and 1e8 s just inside a third of the supply at ss (0.63 V, 100 C) loads, "
          "and just past there is refused naming ss though it passes at tt")
    inside = load_card(CASES / "rd_inside_bound.toml")
    pmos = corner_shifts(inside)["ss"][0]
    print(f"  inside at ss: {pmos:.3f} mV against 210 mV")
    assert 210 * 0.998 < pmos <= 210
    assert corners_past(inside) == []

    # past at ss alone
    past = read_card(CASES / "rd_past_bound.toml")
    found = corner_shifts(past)
    print(f"  past at ss: {found['ss'][0]:.3f} mV, at tt {found['tt'][0]:.3f} mV against {found['tt'][2]:.3f} mV")
    assert 210 < found["ss"][0] < 210 * 1.002
    assert corners_past(past) == ["ss"]
    with pytest.raises(CardError, match=r"reaction_diffusion section gives a PMOS shift of 210\.21 mV at ss "
                                        r"\(0\.63 V, 100 C\), duty 1 for a PMOS and 1 for an NMOS, and 1e\+08 s") as error:
        load_card(CASES / "rd_past_bound.toml")
    print(f"  {error.value}")


def test_reaction_diffusion_nmos_bound_past():
    print("check: an NMOS just past a third of the supply at ss, with its PMOS inside, is refused naming the NMOS and ss")
    past = read_card(CASES / "rd_nmos_past_bound.toml")
    pmos, nmos, bound = corner_shifts(past)["ss"]
    assert pmos < bound < nmos < bound * 1.002
    assert corners_past(past) == ["ss"]
    with pytest.raises(CardError, match=r"gives an NMOS shift of 210\.21 mV at ss \(0\.63 V, 100 C\)") as error:
        load_card(CASES / "rd_nmos_past_bound.toml")
    print(f"  {error.value}")


def test_hot_supply_corner_refused_by_name():
    print("check: with E0 at 0.5 MV/cm a PMOS just past a third of 0.77 V at tt_0p77 alone is refused naming "
          "tt_0p77, and just inside loads")
    inside = load_card(CASES / "rd_hot_inside_bound.toml")
    assert corners_past(inside) == []
    assert 256.667 * 0.998 < corner_shifts(inside)["tt_0p77"][0] <= 256.667

    # No card fails at ff alone. ff has the supply of tt_0p77 at 0 C against 25 C, vth0 is the same at
    # every corner and EA may not be negative, so its shift never passes that of tt_0p77.
    past = read_card(CASES / "rd_hot_past_bound.toml")
    found = corner_shifts(past)
    assert corners_past(past) == ["tt_0p77"]
    assert found["ff"][0] < found["tt_0p77"][0]
    with pytest.raises(CardError, match=r"gives a PMOS shift of 256\.92 mV at tt_0p77 \(0\.77 V, 25 C\)") as error:
        load_card(CASES / "rd_hot_past_bound.toml")
    print(f"  {error.value}")


def test_committed_card_checked_at_every_corner(card):
    print("check: cards/bti.toml comes nearest a third of the supply at ss, 125.5 mV against 210 mV, and every "
          "trap occupied gives 58 mV")
    found = corner_shifts(card)
    assert corners_past(card) == []
    nearest = max(found, key=lambda name: found[name][0] / found[name][2])
    occupied = card.traps["traps_per_fin"] * card.traps["eta_pmos"] * 1e3
    print(f"  nearest {nearest}, every trap occupied {occupied:.2f} mV")
    assert nearest == "ss" and round(found["ss"][0], 1) == 125.5
    assert round(occupied, 2) == 58.0


def test_trap_bound_just_inside_and_past():
    print("check: every trap occupied just inside a third of 0.63 V loads, just past is refused naming ss")
    inside = load_card(CASES / "traps_inside_bound.toml")
    value = inside.traps["traps_per_fin"] * inside.traps["eta_pmos"]
    print(f"  inside: {value * 1e3:.3f} mV against 210 mV")
    assert 0.21 * 0.998 < value <= 0.21

    # tt_0p63 has the same bound, and ss is named as it comes first in the kit's order.
    with pytest.raises(CardError, match=r"traps\.eta_pmos gives a PMOS shift of 210\.21 mV with every trap occupied "
                                        r"at ss \(0\.63 V, 100 C\)") as error:
        load_card(CASES / "traps_past_bound.toml")
    print(f"  {error.value}")


def test_stress_card_sections(stress_card):
    print("check: the stress card carries the nbti_half workload and the reaction-diffusion model at 1e8 s")
    print(f"  workload {stress_card.workload}, stress {stress_card.stress}")
    assert stress_card.workload == {"name": "nbti_half", "pmos_duty": 0.5, "nmos_duty": 0.0}
    assert stress_card.stress == {"model": "reaction_diffusion", "lifetime": 1e8}


def test_stress_card_checked_only_at_its_use(stress_card):
    print("check: cards/stress.toml loads with 99.95 mV at tt_stress (nbti_half, 1e8 s) against 233.33 mV, "
          "though duty 1 at ss would give 283.89 mV against 210 mV")
    own = reaction_diffusion.shift(stress_card, numpy.array([True, False]), numpy.array([0.5, 0.0]), [LIFETIME],
                                   TT_VDD, TT_TEMPERATURE)[0]
    ss = corner_shifts(stress_card)["ss"]
    print(f"  own use: PMOS {abs(own[0]) * 1e3:.2f} mV, NMOS {own[1] * 1e3:.2f} mV, ss at duty 1: {ss[0]:.2f} mV")
    assert round(abs(own[0]) * 1e3, 2) == 99.95 and own[1] == 0
    assert round(ss[0], 2) == 283.89 and ss[0] > ss[2]


@pytest.mark.parametrize("inside, past, named", (
    ("stress_inside_bound.toml", "stress_past_bound.toml", r"reaction_diffusion section gives a PMOS shift of 233\.57 mV"),
    ("stress_traps_inside_bound.toml", "stress_traps_past_bound.toml",
     r"traps\.eta_pmos gives a PMOS shift of 233\.57 mV with every trap occupied"),
))
def test_stress_bound_just_inside_and_past(inside, past, named):
    print(f"check: {inside} loads, and {past}, 0.1% past a third of 0.70 V at its own use, is refused naming tt_stress")
    card = load_card(CASES / inside)
    if card.stress["model"] == "reaction_diffusion":
        value = abs(reaction_diffusion.shift(card, numpy.array([True]), numpy.array([card.workload["pmos_duty"]]),
                                             [card.stress["lifetime"]], TT_VDD, TT_TEMPERATURE)[0, 0]) * 1e3
    else:
        value = card.traps["traps_per_fin"] * card.traps["eta_pmos"] * 1e3
    print(f"  inside: {value:.3f} mV against {TT_VDD / 3 * 1e3:.3f} mV")
    assert TT_VDD / 3 * 1e3 * 0.998 < value <= TT_VDD / 3 * 1e3
    with pytest.raises(CardError, match=named + r".* at tt_stress \(0\.70 V, 25 C\), duty 0\.5 for a PMOS and 0 for an "
                                                r"NMOS, and 1e\+08 s, beyond a third of the supply \(233\.33 mV\)") as error:
        load_card(CASES / past)
    print(f"  {error.value}")


# model inputs

def test_lifetime_zero_and_below_refused(card):
    print("check: a lifetime of 0 s or below is refused by both models and by shifts")
    pmos, nfin, duty = numpy.array([True]), numpy.array([1]), numpy.array([0.5])
    for lifetime in (0.0, -1.0, math.nan):
        with pytest.raises(BtiError, match="lifetime") as error:
            reaction_diffusion.shift(card, pmos, duty, [1e8, lifetime], TT_VDD, TT_TEMPERATURE)
        print(f"  {error.value}")
        with pytest.raises(BtiError, match="lifetime"):
            traps.sample(card, pmos, nfin, duty, [lifetime], TT_VDD, TT_TEMPERATURE, 0, 0)
        with pytest.raises(BtiError, match="lifetime"):
            shifts(card, "traps", devices(("M1", "pmos", 1)), {"M1": 0.5}, [lifetime], TT_VDD, TT_TEMPERATURE, CELL)

    # just above zero
    assert reaction_diffusion.shift(card, pmos, duty, [1e-30], TT_VDD, TT_TEMPERATURE)[0, 0] < 0


def test_unknown_model_and_cell_refused(card):
    print("check: an unknown model and an unknown cell are refused by name")
    with pytest.raises(BtiError, match="unknown model 'hot_carrier'") as error:
        shifts(card, "hot_carrier", devices(("M1", "pmos", 1)), {"M1": 0.5}, [1e8], TT_VDD, TT_TEMPERATURE, CELL)
    print(f"  {error.value}")
    with pytest.raises(BtiError, match="unknown cell 'INVx1_ASAP7_75t_R'") as error:
        shifts(card, "traps", devices(("M1", "pmos", 1)), {"M1": 0.5}, [1e8], TT_VDD, TT_TEMPERATURE, "INVx1_ASAP7_75t_R")
    print(f"  {error.value}")
    assert traps.cell_index("SDFHx1_ASAP7_75t_R") == 5


@pytest.mark.parametrize("duties, message", (
    ({}, "M1 of .* has no duty"),
    ({"M1": 1.001}, "M1 of .* has duty 1.001"),
    ({"M1": -0.001}, "M1 of .* has duty -0.001"),
    ({"M1": math.nan}, "M1 of .* has duty nan"),
    ({"M1": "0.5"}, "M1 of .* has duty '0.5'"),
))
def test_missing_or_bad_duty_refused(card, duties, message):
    print(f"check: duties {duties} are refused")
    with pytest.raises(BtiError, match=message) as error:
        shifts(card, "reaction_diffusion", devices(("M1", "pmos", 1)), duties, [1e8], TT_VDD, TT_TEMPERATURE, CELL)
    print(f"  {error.value}")


def test_duty_at_its_limits_accepted(card):
    print("check: duties of exactly 0 and 1 are accepted by shifts")
    result = shifts(card, "reaction_diffusion", devices(("M1", "pmos", 1), ("M2", "nmos", 1)),
                    {"M1": 1.0, "M2": 0.0}, [1e8], TT_VDD, TT_TEMPERATURE, CELL)
    print(f"  {result.tolist()}")
    assert result[0, 0] < 0 and result[0, 1] == 0


@pytest.mark.parametrize("device, message", (
    ({"name": "M1", "nfin": 1}, "has no 'type'"),
    ({"name": "M1", "type": "pfet", "nfin": 1}, "type 'pfet'"),
    ({"name": "M1", "type": "pmos", "nfin": 0}, "nfin 0"),
    ({"name": "M1", "type": "pmos", "nfin": 1.5}, "nfin 1.5"),
))
def test_garbled_device_refused(card, device, message):
    print(f"check: device {device} is refused")
    with pytest.raises(BtiError, match=message) as error:
        shifts(card, "traps", [device], {"M1": 0.5}, [1e8], TT_VDD, TT_TEMPERATURE, CELL)
    print(f"  {error.value}")


def test_garbled_model_inputs_refused(card):
    print("check: a non-boolean type array and a duty of the wrong length are refused")
    with pytest.raises(BtiError, match="boolean"):
        reaction_diffusion.shift(card, numpy.array([1, 0]), numpy.array([0.5, 0.5]), [1e8], TT_VDD, TT_TEMPERATURE)
    with pytest.raises(BtiError, match="shape"):
        traps.sample(card, numpy.array([True, False]), numpy.array([1, 1]), numpy.array([0.5]), [1e8],
                     TT_VDD, TT_TEMPERATURE, 0, 0)


def test_shift_beyond_third_of_supply_refused_by_name():
    print("check: shifts refuses a transistor past a third of the supply, whichever position it holds")
    card = load_card(CASES / "rd_inside_bound.toml")
    pair = (("MN1", "nmos", 1), ("MP2", "pmos", 1))
    duties = {"MN1": 1.0, "MP2": 1.0}

    # just inside at 0.63 V and 100 C, in both orders
    for order in (pair, pair[::-1]):
        result = shifts(card, "reaction_diffusion", devices(*order), duties, [LIFETIME], 0.63, 100.0, CELL)[0]
        print(f"  100 C, {[name for name, _, _ in order]}: {result * 1e3} mV against 210 mV")
        assert 0.21 * 0.998 < max(abs(result)) <= 0.21

    # past at 101 C, in both orders
    for order in (pair, pair[::-1]):
        with pytest.raises(BtiError, match=r"MP2 of DFFHQNx1_ASAP7_75t_R shifts by -211\.48 mV at 1e\+08 s with "
                                           r"reaction_diffusion, beyond a third of the supply \(210\.00 mV at 0\.63 V\)") as error:
            shifts(card, "reaction_diffusion", devices(*order), duties, [1.0, LIFETIME], 0.63, 101.0, CELL)
        print(f"  {error.value}")


# hand calculation

def test_hand_calculation_of_one_pmos():
    print("check: PMOS at duty 0.81, 0.70 V, 25 C and 1e8 s worked out by hand from the card's numbers")
    value = {name: entry["value"] for name, entry in tomllib.loads(CARD.read_text())["reaction_diffusion"].items()}

    # oxide field and forward rate
    field = (0.70 - value["vth0_pmos"]) / (value["Tox"] * 1e-7) / 1e6
    forward = value["kf0"] * math.exp(field / value["E0"])
    print(f"  Eox = {field:.6g} MV/cm, kf = {forward:.6g} s^-1")

    # diffusion at 298.15 K
    diffusion = value["DH2"] * math.exp(-value["EA"] / (8.617333262e-5 * 298.15))
    print(f"  D0 = {diffusion:.6g} cm^2 s^-1")

    # traps after 0.81e8 s of stress
    stress = 0.81 * 1e8
    stressed = ((value["N0"] * forward / value["kr"]) ** (2 / 3) * (value["kH"] / value["kH2"]) ** (1 / 3)
                * (6 * diffusion * stress) ** (1 / 6))
    print(f"  N_IT(0.81e8 s) = {stressed:.6g} cm^-2")

    # relaxation over 0.19e8 s
    left = stressed / (1 + math.sqrt(value["xi"] * 0.19e8 / 1e8))
    print(f"  N after relaxation = {left:.6g} cm^-2")

    # equation 3
    capacitance = value["kappa"] * 8.8541878128e-12 / (value["Tox"] * 1e-9) * 1e-4
    expected = -(1 + value["m"]) * 1.602176634e-19 * left / capacitance * value["chi_nbti"]
    print(f"  Cox = {capacitance:.6g} F cm^-2, shift = {expected * 1e3:.4f} mV")

    card = load_card(CARD)
    model = reaction_diffusion.shift(card, numpy.array([True]), numpy.array([0.81]), [1e8], 0.70, 25.0)[0, 0]
    print(f"  model {model * 1e3:.4f} mV")
    assert model == pytest.approx(expected, rel=1e-3)


# calibration

def test_card_calibration_with_both_models(card):
    print("check: a stressed PMOS of the worst preset at tt and 1e8 s shifts 30 to 80 mV with both models")
    low, high = CALIBRATION_MV
    rd = reaction_diffusion.shift(card, numpy.array([True, True]), numpy.array(WORST_DUTIES), [LIFETIME],
                                  TT_VDD, TT_TEMPERATURE)[0]
    for duty, value in zip(WORST_DUTIES, rd):
        print(f"  reaction-diffusion at duty {duty}: {value * 1e3:.2f} mV")
        assert low <= abs(value) * 1e3 <= high

    # traps, mean over 50 samples
    nfin = [1, 2, 3] * 2
    duty = [WORST_DUTIES[0]] * 3 + [WORST_DUTIES[1]] * 3
    trap = trap_mean(card, [True] * 6, nfin, duty)[0]
    for fins, duty_value, value in zip(nfin, duty, trap):
        print(f"  traps at duty {duty_value}, nfin {fins}: {value * 1e3:.2f} mV over 50 samples")
        assert low <= abs(value) * 1e3 <= high


def test_stress_card_gives_s_near_100_mv(stress_card):
    print("check: S of the stress card lies in 95 to 105 mV and equals equation 3 at 5e7 s times 1/1.5")
    rd = stress_card.reaction_diffusion
    result = shifts(stress_card, "reaction_diffusion", devices(("MP1", "pmos", 2), ("MN1", "nmos", 2)),
                    {"MP1": stress_card.workload["pmos_duty"], "MN1": stress_card.workload["nmos_duty"]},
                    [stress_card.stress["lifetime"]], TT_VDD, TT_TEMPERATURE, CELL)[0]
    unrelaxed = reaction_diffusion.traps(stress_card, 5e7, TT_VDD, TT_TEMPERATURE, rd["vth0_pmos"])
    by_hand = (1 + rd["m"]) * reaction_diffusion.CHARGE * unrelaxed / reaction_diffusion.oxide_capacitance(stress_card)
    print(f"  PMOS {result[0] * 1e3:.3f} mV, NMOS {result[1] * 1e3:.3f} mV, S {by_hand / 1.5 * 1e3:.3f} mV")
    assert STRESS_MV[0] <= -result[0] * 1e3 <= STRESS_MV[1]
    assert -result[0] == pytest.approx(by_hand / 1.5, rel=RELATIVE)
    assert result[1] == 0


# calibration against the reference paper

@pytest.fixture(scope="module")
def dffhqn():
    """Transistors of DFFHQNx1 and their duties under each preset"""
    record = json.loads(STATES.read_text())
    transistors = record["transistors"]
    sets = workload.read_state_record(record["states"], STATES)
    return transistors, {name: workload.duties_of_sets(transistors, sets, workload.preset(name)) for name in PRESETS}


def greatest_shifts(card, transistors, duties):
    """Greatest |shift| in mV of each type at 1 s and 1e8 s, by model and preset, at tt"""
    pmos = numpy.array([transistor["type"] == "pmos" for transistor in transistors])
    found = {}
    for model in MODELS:
        for name in PRESETS:
            result = numpy.abs(shifts(card, model, transistors, duties[name], LIFETIMES, TT_VDD, TT_TEMPERATURE, CELL))
            found[model, name] = {"pmos": result[:, pmos].max(axis=1) * 1e3, "nmos": result[:, ~pmos].max(axis=1) * 1e3}
    return found


def missed_limits(card, transistors, duties):
    """The limits of the reference paper that a card misses on DFFHQNx1, by name"""
    found = greatest_shifts(card, transistors, duties)
    low, high = CALIBRATION_MV
    least, most = BEST_OVER_WORST
    missed = []
    for model in MODELS:
        worst = found[model, "worst"]["pmos"][-1]
        ratio = found[model, "best"]["pmos"][-1] / worst
        limits = ((f"{model} worst shift at least {low:g} mV", low <= worst),
                  (f"{model} worst shift at most {high:g} mV", worst <= high),
                  (f"{model} best over worst at least {least:g}", least <= ratio),
                  (f"{model} best over worst at most {most:g}", ratio <= most))
        missed += [name for name, met in limits if not met]

    # Section IV.A holds the trap model alone, as reaction-diffusion rises by (1e-8)^(1/6) whatever the card.
    early = found["traps", "worst"]["pmos"]
    if not early[0] <= EARLY_SHARE * early[-1]:
        missed.append(f"traps 1 s over 1e8 s at most {EARLY_SHARE:g}")
    return missed


def test_card_meets_the_paper_on_dffhqn(card, dffhqn):
    print("check: cards/bti.toml on DFFHQNx1 at tt meets Sections IV.A and IV.B of the reference paper with the "
          "figures of its comments")
    transistors, duties = dffhqn
    found = greatest_shifts(card, transistors, duties)
    for (model, name), values in found.items():
        print(f"  {model} {name}: PMOS {values['pmos'][0]:.2f} mV at 1 s and {values['pmos'][1]:.2f} mV at 1e8 s, "
              f"NMOS {values['nmos'][0]:.2f} mV and {values['nmos'][1]:.2f} mV")

    # ratios of each model
    ratio, early = {}, {}
    for model in MODELS:
        worst = found[model, "worst"]["pmos"]
        ratio[model] = found[model, "best"]["pmos"][1] / worst[1]
        early[model] = worst[0] / worst[1]
        print(f"  {model}: best over worst {ratio[model]:.3f}, 1 s over 1e8 s {early[model]:.3f}")

    # figures of the card's comments
    assert round(found["reaction_diffusion", "worst"]["pmos"][1], 2) == 54.91
    assert round(found["traps", "worst"]["pmos"][1], 2) == 55.61
    assert round(found["traps", "best"]["pmos"][1], 2) == 12.13
    assert round(found["reaction_diffusion", "best"]["pmos"][1], 2) == 18.04
    assert round(ratio["traps"], 3) == 0.218 and round(ratio["reaction_diffusion"], 3) == 0.329
    assert round(early["traps"], 3) == 0.047 and round(early["reaction_diffusion"], 3) == 0.046
    assert missed_limits(card, transistors, duties) == []


# A worst shift scales as kf0 to the 2/3 (equation 1) and as eta_pmos, so each is scaled to a target
# shift 0.1% past the limit and 0.1% inside it.
SCALED = (
    ("reaction_diffusion worst shift at least 30 mV", "reaction_diffusion", "kf0", 1.5, 30.0 * 0.999, 30.0 * 1.001),
    ("reaction_diffusion worst shift at most 80 mV", "reaction_diffusion", "kf0", 1.5, 80.0 * 1.001, 80.0 * 0.999),
    ("traps worst shift at least 30 mV", "traps", "eta_pmos", 1.0, 30.0 * 0.999, 30.0 * 1.001),
    ("traps worst shift at most 80 mV", "traps", "eta_pmos", 1.0, 80.0 * 1.001, 80.0 * 0.999),
)


@pytest.mark.parametrize("limit, model, parameter, power, past, inside", SCALED)
def test_scaled_card_just_past_a_shift_limit_refused(card, dffhqn, limit, model, parameter, power, past, inside):
    print(f"check: {model}.{parameter} scaled to a worst shift of {past:.2f} mV misses '{limit}' alone, "
          f"and to {inside:.2f} mV misses nothing")
    transistors, duties = dffhqn
    worst = greatest_shifts(card, transistors, duties)[model, "worst"]["pmos"][1]
    for target, expected in ((past, [limit]), (inside, [])):
        scaled = with_values(card, model, **{parameter: getattr(card, model)[parameter] * (target / worst) ** power})
        figure = greatest_shifts(scaled, transistors, duties)[model, "worst"]["pmos"][1]
        missed = missed_limits(scaled, transistors, duties)
        print(f"  {parameter} {getattr(scaled, model)[parameter]:.6g}: worst {figure:.3f} mV, missed {missed}")
        assert figure == pytest.approx(target, rel=1e-9)
        assert missed == expected


# Each trap fills or not, so the ratios move in steps as a window moves. The offsets in decades are
# the neighbours on a grid of 0.001 across each limit, past it and inside it.
MOVED = (
    ("traps best over worst at least 0.15", ("log10_tau_ratio_low", "log10_tau_ratio_high"), -0.413, -0.412),
    ("traps best over worst at most 0.45", ("log10_tau_ratio_low", "log10_tau_ratio_high"), 1.12, 1.119),
    ("traps 1 s over 1e8 s at most 0.25", ("log10_tau_c_low", "log10_tau_c_high"), -1.56, -1.559),
)


@pytest.mark.parametrize("limit, window, past, inside", MOVED)
def test_moved_window_just_past_a_ratio_limit_refused(card, dffhqn, limit, window, past, inside):
    print(f"check: the window {window[0]} to {window[1]} moved by {past:g} decades misses '{limit}' alone, "
          f"and by {inside:g} misses nothing")
    transistors, duties = dffhqn
    for offset, expected in ((past, [limit]), (inside, [])):
        moved = with_values(card, "traps", **{name: card.traps[name] + offset for name in window})
        found = greatest_shifts(moved, transistors, duties)
        worst = found["traps", "worst"]["pmos"]
        print(f"  offset {offset:g}: worst {worst[1]:.2f} mV, best over worst "
              f"{found['traps', 'best']['pmos'][1] / worst[1]:.5f}, 1 s over 1e8 s {worst[0] / worst[1]:.5f}")
        assert missed_limits(moved, transistors, duties) == expected


def test_reaction_diffusion_ratio_limits_out_of_reach(card, dffhqn):
    print("check: the best over worst ratio of reaction-diffusion stays in 0.15 to 0.45 for xi of 0 and 1e12, "
          "so no card lies past those two limits")
    transistors, duties = dffhqn

    # The ratio is (0.005 / 0.81)^(1/6) times the ratio of the relaxation factors of equation 2, so xi
    # alone of the card moves it, from 0.428 at xi 0 down towards 0.187 as xi grows.
    for xi in (0.0, 1e12):
        found = greatest_shifts(with_values(card, "reaction_diffusion", xi=xi), transistors, duties)
        ratio = found["reaction_diffusion", "best"]["pmos"][1] / found["reaction_diffusion", "worst"]["pmos"][1]
        print(f"  xi {xi:g}: best over worst {ratio:.4f}")
        assert BEST_OVER_WORST[0] < ratio < BEST_OVER_WORST[1]


def test_missing_duty_fails_the_calibration_check(card, dffhqn):
    print("check: a preset whose duties lack a transistor fails the calibration check instead of passing it")
    transistors, duties = dffhqn
    short = {**duties, "worst": {name: value for name, value in duties["worst"].items() if name != "M12"}}
    with pytest.raises(BtiError, match="M12 of DFFHQNx1_ASAP7_75t_R has no duty") as error:
        missed_limits(card, transistors, short)
    print(f"  {error.value}")
