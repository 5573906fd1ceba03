"""Prediction tests of aged libraries"""

import contextlib
import io
import json
import math
import re
import shutil
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty
from threadpoolctl import threadpool_limits

from wearsheet import ageing, cli, domain, fit, kit, model, predict, samples, workload
from wearsheet.predict import PredictError

CASES = Path(__file__).resolve().parent / "cases"
SHIFTS = CASES / "samples"
DOMAIN = CASES / "domain"
FRESH = SHIFTS / "DFFHQNx1_tt_fresh.json"
STATES = CASES / "workload" / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
TT = kit.CORNERS["tt"]
SUBGRID = [(row, column) for row in (0, 3, 6) for column in (0, 3, 6)]
TRAINING_SAMPLES = 12


def committed_states():
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


def fails(call, *arguments):
    with pytest.raises(PredictError) as caught:
        call(*arguments)
    print(f"  fails: {caught.value}")
    return str(caught.value)


# A user's shifts file

@pytest.mark.parametrize("name, words", [
    ("shifts_no_table.toml", "no [shifts] table of one value in V for each transistor"),
    ("shifts_missing.toml", "no shift for M23"),
    ("shifts_unknown.toml", "M99 not a transistor of the cell"),
    ("shifts_string.toml", "the shift of M5 is '0.010', not a number of volts"),
    ("shifts_boolean.toml", "the shift of M5 is True, not a number of volts"),
    ("shifts_nan.toml", "the shift of M5 is nan, not a number of volts"),
    ("shifts_garbled.toml", "shifts_garbled.toml: "),
    ("shifts_none.toml", "shifts_none.toml: "),
])
def test_read_shifts_refuses(name, words):
    print(f"read_shifts refuses {name}")
    devices, _ = committed_states()
    assert words in fails(predict.read_shifts, SHIFTS / name, devices)


def test_read_shifts_takes_a_full_table():
    print("read_shifts takes a value for each of the 24 transistors")
    devices, _ = committed_states()
    header, shifts = predict.read_shifts(SHIFTS / "shifts_full.toml", devices)
    print(f"  {header['cell']}: M0 {shifts['M0'] * 1e3:+.1f} mV, M12 {shifts['M12'] * 1e3:+.1f} mV, "
          f"{len(shifts)} transistors")
    assert list(shifts) == [device["name"] for device in devices]
    assert header["cell"] == CELL
    assert all(isinstance(value, float) for value in shifts.values())
    assert shifts["M12"] < 0 < shifts["M0"]


# Reach and domain

# four transistors of made-up names, and a domain so wide that every vector below lies inside
HAND_DEVICES = [dict(name="MA", type="pmos", nfin=1), dict(name="MB", type="nmos", nfin=1),
                dict(name="MC", type="nmos", nfin=1), dict(name="MD", type="nmos", nfin=1)]
WIDE = dict(transistors=["MA", "MB", "MC", "MD"], second_moment=numpy.eye(4).tolist(), limit=1e6,
            farthest="hand", vectors=1)


def content_of(reach_volts, found_domain=WIDE, run="cases"):
    return dict(run=run, reach=dict(volts=reach_volts), domain=found_domain, devices=HAND_DEVICES, vdd=TT.vdd)


def test_beyond_reach_names_exactly_the_transistors_past_it():
    print("beyond_reach and extrapolation_note name the transistors whose |shift| passes R, in both orders")
    content = content_of(0.100)
    first = dict(MA=-0.120, MB=0.050, MC=0.100, MD=0.100 + 1e-6)
    second = dict(MA=-0.050, MB=0.120, MC=-0.100, MD=0.099)
    for shifts, expected in ((first, ["MA", "MD"]), (second, ["MB"])):
        found = predict.beyond_reach(shifts, content["reach"])
        note = predict.extrapolation_note(shifts, content)
        print(f"  {shifts}: {found}, {note}")
        assert found == expected
        assert all(f"{name} (" in note for name in expected)
        assert not any(f"{name} (" in note for name in shifts if name not in expected)
    assert predict.extrapolation_note(first, content) == \
        "Extrapolated beyond the design's reach of 100.0 mV for MA (-120.0 mV), MD (100.0 mV)."
    inside = dict(MA=-0.100, MB=0.099, MC=0.0, MD=0.0)
    assert predict.beyond_reach(inside, content["reach"]) == [] and predict.extrapolation_note(inside, content) is None


def hand_distance(shifts):
    """u . u, the distance against an identity second moment, u = -ln(1 - |dVth| / (Vdd - Vth0)) by hand"""
    vth0 = dict(pmos=0.27, nmos=0.29)
    return sum(math.log(1 - abs(shifts[device["name"]]) / (TT.vdd - vth0[device["type"]])) ** 2
               for device in HAND_DEVICES)


def test_extrapolation_note_names_a_vector_outside_the_domain():
    print("extrapolation_note adds the distance and the limit of a vector just past the domain's limit, after the "
          "reach, and nothing for one just inside")
    shifts = dict(MA=-0.050, MB=0.030, MC=0.0, MD=0.010)
    distance = hand_distance(shifts)
    print(f"  distance by hand {distance:.9g}")
    for share, outside in ((1 - 1e-6, True), (1 + 1e-6, False)):
        limit = distance * share
        content = content_of(0.100, dict(WIDE, limit=limit))
        note = predict.extrapolation_note(shifts, content)
        print(f"  limit {limit:.9g}: {note}")
        if outside:
            assert note == (f"Extrapolated outside the validated domain: the shift vector's distance is "
                            f"{distance:.4g} against the domain's limit of {limit:.4g}.")
        else:
            assert note is None

    # beyond the reach and outside the domain, the reach first
    beyond = dict(shifts, MB=0.120)
    content = content_of(0.100, dict(WIDE, limit=distance))
    note = predict.extrapolation_note(beyond, content)
    print(f"  {beyond}: {note}")
    assert note == ("Extrapolated beyond the design's reach of 100.0 mV for MB (120.0 mV). Extrapolated outside "
                    f"the validated domain: the shift vector's distance is {hand_distance(beyond):.4g} against the "
                    f"domain's limit of {distance:.4g}.")


@pytest.mark.parametrize("label, found_domain", [
    ("no domain", None),
    ("limit 0", dict(WIDE, limit=0.0)),
    ("limit NaN", dict(WIDE, limit=float("nan"))),
    ("a moment of three transistors", dict(WIDE, second_moment=numpy.eye(3).tolist())),
    ("other transistors", dict(WIDE, transistors=["MA", "MB", "MC", "MX"])),
])
def test_extrapolation_note_refuses_a_fit_without_a_usable_domain(label, found_domain):
    print(f"extrapolation_note of a fit with {label} is refused, with the fit's run named")
    content = content_of(0.100, found_domain, run="nokit_run")
    if found_domain is None:
        del content["domain"]
    message = fails(predict.extrapolation_note, dict(MA=-0.01, MB=0.01, MC=0.0, MD=0.0), content)
    assert "the fit of run nokit_run has no usable validated domain" in message


# Prediction of a shifts file with no ngspice

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder with the kit description, the fresh tables, a samples file and its fit, nothing simulated"""
    root = tmp_path_factory.mktemp("build")
    kit.setup(CELL, "tt", root)
    fresh = predict.fresh_path(root, "tt", CELL)
    fresh.parent.mkdir(parents=True)
    shutil.copyfile(FRESH, fresh)
    tables = json.loads(FRESH.read_text())

    # the design's reach of the committed states, and the states record the validated domain is built from
    devices, sets = committed_states()
    ageing.write_states(CELL, TT, root, devices, sets)
    reach = samples.reach(predict.card(), CELL, devices, samples.preset_duties(devices, sets), TT)

    # Synthetic training records whose every entry moves with the summed loss of gate drive.
    rng = numpy.random.default_rng(5)
    sign = numpy.array([-1.0 if device["type"] == "pmos" else 1.0 for device in devices])
    records = []
    for number in range(TRAINING_SAMPLES):
        shifts = samples.by_name(devices, sign * rng.uniform(0.0, reach["volts"], len(devices)))
        loss = float(numpy.abs(fit.losses(shifts, devices, TT.vdd, predict.card())).sum())
        arc = tables["delays"][0]
        delays = [dict(related="CLK", output="QN", state="data", table=table, index=[row, column],
                       at=[arc["index_1"][row], arc["index_2"][column]],
                       value=arc["states"][0][table][row][column] * (1 + 0.02 * loss))
                  for table in fit.DELAY_KINDS for row, column in SUBGRID]
        constraints = [dict(pin="D", related="CLK", timing_type=entry["timing_type"], condition="data", edge=edge,
                            index=[3, 3], at=[entry["index_1"][3], entry["index_2"][3]],
                            value=entry[f"{edge}_constraint"][3][3] + 1.5 * loss, trials=3)
                       for entry in tables["constraints"] for edge in ("rise", "fall")]
        records.append(dict(name=f"synthetic_{number:02d}", source="design_uniform", role="training", lifetime=None,
                            workload=None, shifts=shifts, delays=delays, constraints=constraints, failed=[]))
    samples.write_samples(predict.samples_path(root, "tt", CELL),
                          dict(run="cases", cell=CELL, corner="tt", vdd=TT.vdd, devices=devices, reach=reach,
                               samples=records))
    # One BLAS thread keeps the ridge fits light beside a running flow.
    with contextlib.redirect_stdout(io.StringIO()), threadpool_limits(1):
        content = predict.train_cell(CELL, TT, root, "cases")
    print(f"build fixture: validated domain of {content['domain']['vectors']} vectors, limit "
          f"{content['domain']['limit']:.4g} at {content['domain']['farthest']}")

    # the ageing model of the fit, as make ageing packs one
    states_record = json.loads((root / "states" / "tt" / f"{CELL}.json").read_text())
    header = json.loads((root / "kit" / "tt" / f"{CELL}.json").read_text())["header"]
    packed = model.assemble(CELL, "tt", "cases", content, tables, states_record, header, heldout={})
    model.write_model(packed, model.model_path(CELL, "tt", root / "models"))
    return root, reach


def predicted(build_folder, shifts, out):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        code = cli.main(["predict", "--cells", CELL, "--shifts", str(shifts), "--out", str(out),
                         "--build", str(build_folder), "--models", str(build_folder / "models")])
    lines = printed.getvalue().splitlines()
    for line in lines:
        print(f"  {line}")
    return code, lines


def header_comment(text):
    return " ".join(re.findall(r"/\*(.*?)\*/", text[:text.index("cell (")], re.DOTALL))


def test_predict_file_names_the_extrapolation_with_no_ngspice(build, without_ngspice, tmp_path):
    print("wearsheet predict --shifts writes the library with PATH holding no ngspice, and its output and header "
          "name M12, given beyond the reach, as an extrapolation")
    root, reach = build
    out = tmp_path / "beyond.lib"
    code, lines = predicted(root, SHIFTS / "shifts_beyond.toml", out)
    assert code == 0 and out.is_file()
    assert without_ngspice == [] and not (root / "runs").exists()

    # printed output
    extrapolated = [line for line in lines if line.startswith("extrapolation:")]
    reach_mv = f"{reach['volts'] * 1e3:.1f} mV"
    assert extrapolated[0] == f"extrapolation: M12 shifts by -200.0 mV, beyond the design's reach of {reach_mv}"
    assert len(extrapolated) == 2
    assert extrapolated[1].startswith("extrapolation: the shift vector lies outside the validated domain")
    assert lines[-1].startswith(f"wrote {out}") and lines[-1].endswith("with no ngspice run")

    # header of the library
    text = out.read_text()
    comment = header_comment(text)
    print(f"  header: {comment.strip()}")
    assert f"Extrapolated beyond the design's reach of {reach_mv} for M12 (-200.0 mV)." in comment
    assert "Extrapolated outside the validated domain" in comment
    assert re.findall(r"\b(M\d+) \(", comment) == ["M12"]
    library = parse_liberty(text)
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == [CELL]

    # the predicted tables beside it
    tables = json.loads((root / "tables" / "tt_shifts_shifts_beyond" / f"{CELL}.json").read_text())
    assert tables["corner"] == "tt_shifts_shifts_beyond" and tables["failed"] == []


def test_predict_file_inside_the_reach_names_no_transistor(build, without_ngspice, tmp_path):
    print("a shifts file inside the reach gives a library that names no transistor beyond it, with no ngspice")
    root, reach = build
    out = tmp_path / "full.lib"
    code, lines = predicted(root, SHIFTS / "shifts_full.toml", out)
    assert code == 0 and out.is_file() and without_ngspice == []
    assert not any(line.startswith("extrapolation:") and "reach" in line for line in lines)
    comment = header_comment(out.read_text())
    print(f"  header: {comment.strip()}")
    assert "beyond the design's reach" not in comment and "Aged from tt (0.70 V) by the shifts of shifts_full.toml" in comment
    assert f"{reach['volts'] * 1e3:.1f}" not in comment


def fit_domain(root):
    return fit.read_fit(predict.fit_path(root, "tt", CELL))["domain"]


def judged(root, name):
    devices, _ = committed_states()
    _, shifts = predict.read_shifts(DOMAIN / name, devices)
    found = fit_domain(root)
    distance, inside = domain.judge(found, shifts, devices, TT.vdd, predict.card())
    print(f"  distance {distance:.6g} against the limit {found['limit']:.6g}")
    return shifts, found, distance, inside


def test_predict_file_outside_the_validated_domain(build, without_ngspice, tmp_path):
    print("every transistor at 60 mV with its sign, inside the reach, is predicted, printed and named in the "
          "library header as outside the validated domain, with its distance and the limit")
    root, reach = build
    shifts, found, distance, inside = judged(root, "shifts_outside.toml")
    assert max(abs(value) for value in shifts.values()) < reach["volts"]
    assert not inside

    out = tmp_path / "outside.lib"
    code, lines = predicted(root, DOMAIN / "shifts_outside.toml", out)
    assert code == 0 and out.is_file() and without_ngspice == []
    extrapolated = [line for line in lines if line.startswith("extrapolation:")]
    assert extrapolated == [f"extrapolation: the shift vector lies outside the validated domain, distance "
                            f"{distance:.4g} against the limit {found['limit']:.4g}"]
    comment = header_comment(out.read_text())
    print(f"  header: {comment.strip()}")
    assert (f"Extrapolated outside the validated domain: the shift vector's distance is {distance:.4g} against the "
            f"domain's limit of {found['limit']:.4g}.") in comment
    assert "beyond the design's reach" not in comment
    tables = json.loads((root / "tables" / "tt_shifts_shifts_outside" / f"{CELL}.json").read_text())
    assert tables["failed"] == []


def test_predict_file_inside_the_validated_domain_names_nothing(build, without_ngspice, tmp_path):
    print("the card's reaction-diffusion vector of the worst preset at 1e8 s lies inside the validated domain and "
          "the reach, and its library names no extrapolation")
    root, _ = build
    _, _, _, inside = judged(root, "shifts_inside.toml")
    assert inside

    out = tmp_path / "inside.lib"
    code, lines = predicted(root, DOMAIN / "shifts_inside.toml", out)
    assert code == 0 and out.is_file() and without_ngspice == []
    assert not any(line.startswith("extrapolation:") for line in lines)
    comment = header_comment(out.read_text())
    print(f"  header: {comment.strip()}")
    assert "Extrapolated" not in comment and "Aged from tt (0.70 V) by the shifts of shifts_inside.toml" in comment


def garbled_fits():
    """Each a change to a fit's content that leaves it no usable domain, and its label"""
    def without(content):
        del content["domain"]

    def nested(key, value):
        def change(content):
            content["domain"][key] = value
        return change

    def dropped(key):
        def change(content):
            del content["domain"][key]
        return change

    def shorter(content):
        content["domain"]["second_moment"] = content["domain"]["second_moment"][:-1]

    def words(content):
        content["domain"] = "wide"

    return [("no domain", without), ("limit 0", nested("limit", 0.0)), ("limit NaN", nested("limit", float("nan"))),
            ("no second moment", dropped("second_moment")), ("a row short", shorter), ("a word", words)]


@pytest.mark.parametrize("label, change", garbled_fits())
def test_predict_file_refuses_a_fit_without_a_usable_domain(build, without_ngspice, tmp_path, label, change):
    print(f"a fit file with {label} stops the command with the fit's run named, and writes neither the library nor "
          "the predicted tables")
    root, _ = build
    copy = tmp_path / "build"
    shutil.copytree(root, copy, ignore=lambda folder, names: [name for name in names if name.startswith("tt_shifts")])
    path = model.model_path(CELL, "tt", copy / "models")
    content = json.loads(path.read_text())
    change(content["fit"])
    path.write_text(json.dumps(content))
    assert not (copy / "tables" / "tt_shifts_shifts_full").exists()

    out = tmp_path / "garbled_domain.lib"
    code, lines = predicted(copy, SHIFTS / "shifts_full.toml", out)
    assert code == 1 and without_ngspice == []
    assert lines and lines[-1].startswith("wearsheet: ")
    assert "the fit of run cases has no usable validated domain" in lines[-1]
    assert not out.exists()
    assert not (copy / "tables" / "tt_shifts_shifts_full").exists()


def test_predict_file_refuses_a_garbled_shifts_file(build, without_ngspice, tmp_path):
    print("a garbled shifts file stops the command with its name and writes no library")
    root, _ = build
    out = tmp_path / "garbled.lib"
    code, lines = predicted(root, SHIFTS / "shifts_garbled.toml", out)
    assert code == 1 and not out.exists() and without_ngspice == []
    assert lines and lines[-1].startswith("wearsheet: ") and "shifts_garbled.toml" in lines[-1]


def test_predicted_header_claims_no_ngspice_run(build, without_ngspice, tmp_path):
    print("the header of a library predicted with no ngspice run does not say that its tables come from ngspice runs")
    root, _ = build
    out = tmp_path / "claim.lib"
    code, _ = predicted(root, SHIFTS / "shifts_full.toml", out)
    assert code == 0
    comment = header_comment(out.read_text())
    print(f"  header: {comment.strip()}")
    assert "with no simulation of this corner" in comment
    assert "ngspice runs" not in comment
