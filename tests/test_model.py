"""Ageing models of a cell at the three TT supplies"""

import contextlib
import io
import json
import math
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wearsheet import cli, committed, corners, fit, kit, model, predict, samples, workload
from wearsheet.check import digests, vector

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STATES = CASES / "workload" / "DFFHQNx1_tt_states.json"
SHIFTS = CASES / "samples" / "shifts_full.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
BASES = ("tt_0p63", "tt", "tt_0p77")


def committed_states():
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


# Headroom and reach at each supply

def test_a_shift_just_below_and_past_the_headroom_at_0p63():
    print("u at 0.63 V: a PMOS shift just under the headroom of 360 mV gives u = -ln(1e-6) by hand, one just past "
          "it is refused, and the same shift at 0.77 V, where the headroom is 500 mV, gives -ln(1 - 0.36 / 0.5)")
    card = predict.card()
    headroom = 0.63 - 0.27
    below = fit.drive_loss(-headroom * (1 - 1e-6), "pmos", 0.63, card)
    print(f"  below at 0.63 V: u {below:.6f}, by hand {math.log(1e-6):.6f}")
    assert below == pytest.approx(math.log(1e-6), rel=1e-6)
    with pytest.raises(fit.FitError, match="leaves no gate drive at 0.63 V, whose headroom over the threshold is "
                                           "360.00 mV"):
        fit.drive_loss(-headroom * (1 + 1e-6), "pmos", 0.63, card)
    past = fit.drive_loss(-headroom * (1 + 1e-6), "pmos", 0.77, card)
    print(f"  the same shift at 0.77 V: u {past:.6f}, by hand {math.log(1 - 0.36 / 0.50):.6f}")
    assert past == pytest.approx(math.log(1 - 0.36 * (1 + 1e-6) / 0.50), rel=1e-9)

    # the NMOS headroom at 0.63 V is 340 mV
    assert fit.drive_loss(0.34 * (1 - 1e-6), "nmos", 0.63, card) == pytest.approx(-math.log(1e-6), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.drive_loss(0.34 * (1 + 1e-6), "nmos", 0.63, card)


# The stress card's S at 0.63 V by hand, equations 1 to 3 of "Comparative Analysis of RD and Atomistic
# Trap-Based BTI models on SRAM Sense Amplifier" (Section II.C), as tests/cases/stress_shifts.toml works it at 0.70 V:
#   oxide field   Eox = (0.63 - 0.27) V / 1e-7 cm = 3.6 MV/cm
#   forward rate  kf = 500 exp(3.6 / 2.0) = 500 x 6.049647 = 3024.824 s^-1
#   generation    (N0 kf / kr)^(2/3) = (5e12 x 3024.824 / 1e-9)^(2/3) = (1.512412e25)^(2/3) = 6.115708e16
#   equation 1    N_IT = 6.115708e16 x 1e-4 x 0.278943 = 1.705934e12 cm^-2
#   equation 3    1.5 x 1.602177e-19 x 1.705934e12 / 3.45313e-6 = 0.1187273 V
#   equation 2    S = 0.1187273 / 1.5 = 0.0791515 V
S_0P63 = 0.0791515


def test_reach_of_each_supply_against_a_hand_calculation():
    print("reach at 0.63, 0.70 and 0.77 V: the stress card's S at 0.63 V is 79.15 mV by hand, every part of the "
          "reach grows with the supply, and R is the larger part at each")
    devices, sets = committed_states()
    duties = samples.preset_duties(devices, sets)
    found = {}
    for base in BASES:
        found[base] = samples.reach(predict.card(), CELL, devices, duties, kit.CORNERS[base])
        reach = found[base]
        print(f"  {base}: R {reach['volts'] * 1e3:.2f} mV, S {reach['stress'] * 1e3:.3f} mV, 99th percentile of "
              f"single trap samples {reach['trap_percentile'] * 1e3:.2f} mV")
        assert reach["volts"] == max(reach["stress"], reach["trap_percentile"])
    assert found["tt_0p63"]["stress"] == pytest.approx(S_0P63, rel=2e-6)
    assert found["tt"]["stress"] == pytest.approx(0.0999527, rel=2e-6)
    for part in ("stress", "trap_percentile", "volts"):
        assert found["tt_0p63"][part] < found["tt"][part] < found["tt_0p77"][part]


def test_stress_samples_follow_the_supply():
    print("the stress sample at 0.63 V shifts every PMOS by -S of 0.63 V, worked out by hand, and no NMOS")
    devices, _ = committed_states()
    shifts, greatest = samples.stress_shifts(CELL, devices, base=kit.CORNERS["tt_0p63"])
    print(f"  S {greatest * 1e3:.4f} mV against {S_0P63 * 1e3:.4f} mV by hand")
    assert greatest == pytest.approx(S_0P63, rel=2e-6)
    for device in devices:
        expected = -S_0P63 if device["type"] == "pmos" else 0.0
        assert shifts[device["name"]] == pytest.approx(expected, rel=2e-6, abs=1e-12)
    _, at_tt = samples.stress_shifts(CELL, devices)
    assert at_tt == pytest.approx(0.0999527, rel=2e-6)


# Prediction from the committed models alone

def command(*arguments):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        code = cli.main(list(arguments))
    lines = printed.getvalue().splitlines()
    for line in lines:
        print(f"  {line}")
    return code, lines


def library_of(path):
    library = parse_liberty(path.read_text())
    return library, float(library["nom_voltage"])


@pytest.mark.parametrize("base", BASES)
def test_predict_a_corner_from_the_committed_model_alone(tmp_path, without_ngspice, base):
    corner = f"{base}_traps_worst_1e8"
    print(f"wearsheet predict --corner {corner} with an empty build folder and no ngspice on the PATH writes the "
          "library at its supply from the committed model")
    build = tmp_path / "build"
    code, lines = command("predict", "--corner", corner, "--build", str(build))
    assert code == 0
    path = build / "lib" / f"asap7_seq_R_{corner}.lib"
    library, voltage = library_of(path)
    print(f"  {path}: nom_voltage {voltage}")
    assert voltage == kit.CORNERS[base].vdd
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == [CELL]
    assert (build / "netlist" / corner / f"{CELL}.sp").is_file()
    assert f"ageing_{base}.json" in path.read_text()
    assert not (build / "fit").exists() and not (build / "samples").exists()


@pytest.mark.parametrize("supply, base", [("0.63", "tt_0p63"), ("0.7", "tt"), ("0.77", "tt_0p77")])
def test_predict_a_shifts_file_at_each_supply(tmp_path, without_ngspice, supply, base):
    print(f"wearsheet predict --shifts FILE --supply {supply} writes a library at {base} from its committed model")
    out = tmp_path / "shifts.lib"
    code, _ = command("predict", "--cells", CELL, "--shifts", str(SHIFTS), "--supply", supply, "--out", str(out),
                      "--build", str(tmp_path / "build"))
    assert code == 0
    _, voltage = library_of(out)
    assert voltage == kit.CORNERS[base].vdd
    assert f"Aged from {base} ({kit.CORNERS[base].vdd:.2f} V)" in out.read_text()


def test_a_supply_without_a_model_is_refused(tmp_path, without_ngspice):
    print("a shifts file at 0.65 V, where no TT corner is, and the corner ss_traps_worst_1e8, whose base has no "
          "ageing model, are refused and write nothing")
    out = tmp_path / "shifts.lib"
    code, lines = command("predict", "--cells", CELL, "--shifts", str(SHIFTS), "--supply", "0.65", "--out", str(out),
                          "--build", str(tmp_path / "build"))
    assert code == 1 and "no TT corner at 0.65 V" in lines[-1] and not out.exists()
    code, lines = command("predict", "--corner", "ss_traps_worst_1e8", "--build", str(tmp_path / "build"))
    assert code == 1 and f"{model.model_path(CELL, 'ss')}: no such ageing model" in lines[-1]
    assert not (tmp_path / "build").exists()


def spoiled_models():
    """Each a change to a copy of the committed 0.63 V model, the words it must be refused with, and its label"""
    def missing(path):
        path.unlink()

    def truncated(path):
        text = path.read_text()
        path.write_text(text[:len(text) // 2])

    def garbled_text(path):
        path.write_text("ageing model\n")

    def without(section):
        def change(path):
            content = json.loads(path.read_text())
            del content[section]
            path.write_text(json.dumps(content))
        return change

    def garbled_fit(path):
        content = json.loads(path.read_text())
        for found in content["fit"]["models"].values():
            found["coef"] = "garbled"
        path.write_text(json.dumps(content))

    def garbled_states(path):
        content = json.loads(path.read_text())
        content["states"]["states"] = "garbled"
        path.write_text(json.dumps(content))

    return [("missing", missing, "no such ageing model"), ("truncated", truncated, "it does not parse"),
            ("garbled", garbled_text, "it does not parse"),
            ("without states", without("states"), "has no states section"),
            ("without a fit", without("fit"), "has no fit section"),
            ("a garbled fit", garbled_fit, "the fit of DFFHQNx1_ASAP7_75t_R is garbled"),
            ("garbled states", garbled_states, "the states section is garbled")]


@pytest.mark.parametrize("label, change, words", spoiled_models())
def test_a_spoiled_model_is_refused_with_its_name(tmp_path, without_ngspice, label, change, words):
    print(f"a {label} model of 0.63 V stops wearsheet predict with the file's name and '{words}', and nothing is "
          "written")
    models = tmp_path / "models"
    path = model.model_path(CELL, "tt_0p63", models)
    path.parent.mkdir(parents=True)
    shutil.copyfile(model.model_path(CELL, "tt_0p63"), path)
    change(path)
    build = tmp_path / "build"
    code, lines = command("predict", "--corner", "tt_0p63_traps_worst_1e8", "--build", str(build), "--models",
                          str(models))
    assert code == 1
    assert lines[-1].startswith(f"wearsheet: {path}: ") and words in lines[-1]
    assert not build.exists()


# The committed models

@pytest.mark.parametrize("base", BASES)
def test_committed_model_holds_what_a_prediction_needs(base):
    path = model.model_path(CELL, base)
    content = model.read_model(path)
    size = path.stat().st_size
    print(f"{path}: run {content['run']}, {content['training_samples']} training samples, reach "
          f"{content['reach']['volts'] * 1e3:.1f} mV, {size / 1000:.1f} kB, held-out worst "
          + ", ".join(f"{kind} {figure['worst_ps']:+.3f} ps" for kind, figure in content["heldout"].items()))
    assert content["cell"] == CELL and content["corner"] == base and content["vdd"] == kit.CORNERS[base].vdd
    assert content["fresh"]["corner"] == base and content["states"]["corner"] == base
    assert content["fit"]["vdd"] == kit.CORNERS[base].vdd
    assert sorted(content["heldout"]) == ["delay", "hold", "setup", "slew"]
    assert content["run"].startswith(f"ageing-{CELL}-") and content["training_samples"] > 100
    assert size <= model.LARGEST_BYTES


def test_the_reach_of_each_model_is_the_cards():
    print("the reach recorded in each committed model is the one the card gives at its supply")
    devices, sets = committed_states()
    for base in BASES:
        content = model.read_model(model.model_path(CELL, base))
        found = samples.reach(predict.card(), CELL, devices, samples.preset_duties(devices, sets), kit.CORNERS[base])
        print(f"  {base}: {content['reach']['volts'] * 1e3:.3f} mV recorded, {found['volts'] * 1e3:.3f} mV from the card")
        assert content["reach"]["volts"] == pytest.approx(found["volts"], rel=1e-9)


# Digests

def copied_tree(tmp_path):
    """A copy of the files that make an ageing model, and a model of that copy"""
    root = tmp_path / "root"
    for name in model.sources(CELL):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    content = model.read_model(model.model_path(CELL, "tt_0p63"))
    content["digests"] = model.digests(CELL, root)
    path = tmp_path / "ageing_tt_0p63.json"
    path.write_text(json.dumps(content))
    return root, path


def test_an_unchanged_tree_passes_the_digest_check(tmp_path):
    print("digests: a model of a tree whose files are unchanged passes, and so does every committed model")
    root, path = copied_tree(tmp_path)
    assert digests.check([path], tmp_path / "digests.json", root) == 0
    committed = sorted((ROOT / "models").glob("*/ageing_*.json"))
    assert len(committed) == 3
    assert digests.check(committed, tmp_path / "committed.json") == 0


def test_one_changed_byte_of_a_deck_fails_naming_the_file(tmp_path):
    print("digests: one changed byte of decks/delay.sp.j2 fails the model, naming the file and the make ageing run")
    root, path = copied_tree(tmp_path)
    deck = root / "decks" / "delay.sp.j2"
    data = bytearray(deck.read_bytes())
    data[len(data) // 2] ^= 1
    deck.write_bytes(bytes(data))
    out = tmp_path / "digests.json"
    assert digests.check([path], out, root) == 1
    verdict = json.loads(out.read_text())
    print(f"  {verdict['failure']}")
    assert verdict["verdict"] == "fail" and verdict["models"][0]["changed"] == ["decks/delay.sp.j2 changed"]
    assert f"make ageing CELL={CELL}" in verdict["failure"]


def test_a_new_or_gone_file_fails(tmp_path):
    print("digests: a deck added since the model, or the cell description gone, fails the model")
    root, path = copied_tree(tmp_path)
    (root / "decks" / "extra.sp.j2").write_text("* extra\n")
    assert digests.judge(path, root)["changed"] == ["decks/extra.sp.j2 is new"]
    (root / "decks" / "extra.sp.j2").unlink()
    (root / "cells" / f"{CELL}.toml").unlink()
    assert digests.judge(path, root)["changed"] == [f"cells/{CELL}.toml is gone"]


@pytest.mark.parametrize("label, change", [("without digests", lambda content: content.pop("digests")),
                                           ("with empty digests", lambda content: content.update(digests={}))])
def test_a_model_without_digests_fails(tmp_path, label, change):
    print(f"digests: a model {label} fails, and so does a missing model or none at all")
    root, path = copied_tree(tmp_path)
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))
    out = tmp_path / "digests.json"
    assert digests.check([path], out, root) == 1
    print(f"  {json.loads(out.read_text())['failure']}")
    assert "digests" in json.loads(out.read_text())["failure"]
    assert digests.check([tmp_path / "nothing.json"], out, root) == 1
    assert digests.check([], out, root) == 1


# Held-out vector of a committed model

def vector_point(kind, direct, predicted, table=None, index=(2, 4)):
    return dict(sample="traps_05", source="traps", kind=kind, table=table or f"{kind}_table", index=list(index),
                at=[20.0, 40.0], direct_ps=direct, predicted_ps=predicted)


def vector_file(tmp_path, points, **changes):
    content = dict(run="ci-test-committed", cell=CELL, corner="tt_0p63", model="models/x/ageing_tt_0p63.json",
                   model_run="ageing-test", sample="traps_05", source="traps", failed=[], points=points, left_out=[])
    content.update(changes)
    print(f"  vector file: {content['sample']} ({content['source']}), {len(content['points'])} points, "
          f"failed {content['failed']}")
    path = tmp_path / "vector.json"
    path.write_text(json.dumps(content))
    return path


def every_kind(setup_error=1.0):
    return [vector_point("delay", 100.0, 104.0), vector_point("slew", 30.0, 31.0),
            vector_point("setup", 10.0, 10.0 + setup_error), vector_point("hold", 5.0, 5.5)]


@pytest.mark.parametrize("error, met", [(3.0, True), (3.001, False), (-1.5, True), (-1.501, False)])
def test_vector_check_at_and_past_each_setup_bound(tmp_path, error, met):
    print(f"vector: a setup error of {error:+g} ps is {'within' if met else 'past'} the bound of 3 ps pessimistic "
          "and 1.5 ps optimistic")
    out = tmp_path / "vector.out.json"
    assert vector.check([vector_file(tmp_path, every_kind(error))], out) == (0 if met else 1)
    assert json.loads(out.read_text())["verdict"] == ("pass" if met else "fail")


@pytest.mark.parametrize("left_out, status", [(["setup"], 0), (["hold"], 1), (["setup", "hold"], 0)])
def test_vector_check_holds_only_the_written_classes(tmp_path, left_out, status):
    print(f"vector: a setup error of -2 ps, past its bound, with {left_out} left out of the supply's libraries, "
          f"{'passes' if status == 0 else 'fails'}")
    out = tmp_path / "out.json"
    assert vector.check([vector_file(tmp_path, every_kind(-2.0), left_out=left_out)], out) == status
    assert json.loads(out.read_text())["vectors"][0]["left_out"] == left_out


@pytest.mark.parametrize("predicted, met", [(105.0, True), (105.001, False)])
def test_vector_check_at_and_past_the_delay_bound(tmp_path, predicted, met):
    print(f"vector: a delay of 100 ps predicted at {predicted} ps is {'within' if met else 'past'} 5%")
    points = every_kind()
    points[0] = vector_point("delay", 100.0, predicted)
    assert vector.check([vector_file(tmp_path, points)], tmp_path / "out.json") == (0 if met else 1)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_vector_check_picks_the_worst_in_either_order(tmp_path, order):
    print(f"vector: of two hold errors, +1.5 ps (half its bound of 3) and -1.0 ps (two thirds of its bound of 1.5), "
          f"the worst is -1.0 ps ({order})")
    points = every_kind()[:3]
    holds = [vector_point("hold", 5.0, 6.5, "hold_a"), vector_point("hold", 5.0, 4.0, "hold_b")]
    points += holds if order == "larger first" else holds[::-1]
    out = tmp_path / "out.json"
    assert vector.check([vector_file(tmp_path, points)], out) == 0
    worst = json.loads(out.read_text())["vectors"][0]["kinds"]["hold"]["worst"]
    assert worst["table"] == "hold_b" and worst["error_ps"] == -1.0


@pytest.mark.parametrize("label, changes", [
    ("no hold points", dict(points=every_kind()[:3])),
    ("no points", dict(points=[])),
    ("a failed sample", dict(failed=["setup_rising D rise at data slew 5 ps: no pass"])),
    ("a uniform vector", dict(source="design_uniform")),
    ("points of another sample", dict(points=[dict(point, sample="traps_10") for point in every_kind()])),
    ("a garbled value", dict(points=[dict(point, direct_ps="fast") for point in every_kind()])),
    ("delays left out", dict(left_out=["delay"])),
    ("no list of classes left out", dict(left_out=None)),
])
def test_vector_check_refuses(tmp_path, label, changes):
    print(f"vector: a vector file with {label} fails")
    out = tmp_path / "out.json"
    content = dict(dict(points=every_kind()), **changes)
    assert vector.check([vector_file(tmp_path, **content)], out) == 1
    print(f"  {json.loads(out.read_text())['failure']}")


def test_vector_check_refuses_a_missing_or_garbled_file(tmp_path):
    print("vector: a missing file, a garbled file and no file at all fail")
    out = tmp_path / "out.json"
    assert vector.check([tmp_path / "nothing.json"], out) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"run\": ")
    assert vector.check([garbled], out) == 1
    assert vector.check([], out) == 1


# Supplies

def test_supply_names():
    print("a supply names the TT corner at it, and one between supplies is refused")
    assert [model.supply_name(volts) for volts in (0.63, 0.70, 0.77)] == list(BASES)
    with pytest.raises(model.ModelError, match="no TT corner at 0.65 V"):
        model.supply_name(0.65)
    assert corners.lookup("tt_0p63_traps_worst_1e8").vdd == 0.63


# The held-out vector that CI measures

def test_the_vector_of_each_supply_is_a_held_out_model_vector_fixed_by_the_seed():
    print("the vector that CI measures at 0.63 V and at 0.77 V is a held-out model vector, the same at every draw")
    for base in ("tt_0p63", "tt_0p77"):
        path, content = predict.load_model(CELL, base, model.MODELS)
        first = committed.chosen_vector(CELL, content, path, kit.CORNERS[base])
        second = committed.chosen_vector(CELL, content, path, kit.CORNERS[base])
        print(f"  {base}: {first.name} ({first.source}), held-out points {first.delays} and {first.constraints}")
        assert first.name == second.name and first.shifts == second.shifts
        assert first.role == samples.HELDOUT and first.source in samples.MODEL_SOURCES
        assert first.constraints == samples.HELDOUT_CONSTRAINTS


def test_a_model_whose_reach_is_not_the_cards_is_refused():
    print("a committed model whose reach differs from the card's at its supply is refused, naming the make ageing run")
    path, content = predict.load_model(CELL, "tt_0p63", model.MODELS)
    content["reach"] = dict(content["reach"], volts=content["reach"]["volts"] * 1.001)
    with pytest.raises(committed.CommittedError, match=f"run make ageing CELL={CELL}"):
        committed.chosen_vector(CELL, content, path, kit.CORNERS["tt_0p63"])
