"""Prediction tests of aged libraries"""

import contextlib
import io
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty
from threadpoolctl import threadpool_limits

from wearsheet import cli, fit, kit, predict, runner, samples, workload
from wearsheet.predict import PredictError

CASES = Path(__file__).resolve().parent / "cases"
SHIFTS = CASES / "samples"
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


# Reach

def test_beyond_reach_names_exactly_the_transistors_past_it():
    print("beyond_reach and extrapolation_note name the transistors whose |shift| passes R, in both orders")
    reach = dict(volts=0.100)
    first = dict(MA=-0.120, MB=0.050, MC=0.100, MD=0.100 + 1e-6)
    second = dict(MA=-0.050, MB=0.120, MC=-0.100, MD=0.099)
    for shifts, expected in ((first, ["MA", "MD"]), (second, ["MB"])):
        found = predict.beyond_reach(shifts, reach)
        note = predict.extrapolation_note(shifts, reach)
        print(f"  {shifts}: {found}, {note}")
        assert found == expected
        assert all(f"{name} (" in note for name in expected)
        assert not any(f"{name} (" in note for name in shifts if name not in expected)
    assert predict.extrapolation_note(first, reach) == \
        "Extrapolated beyond the design's reach of 100.0 mV for MA (-120.0 mV), MD (100.0 mV)."
    inside = dict(MA=-0.100, MB=0.099)
    assert predict.beyond_reach(inside, reach) == [] and predict.extrapolation_note(inside, reach) is None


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

    # the design's reach of the committed states
    devices, sets = committed_states()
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
        predict.train_cell(CELL, TT, root, "cases")
    return root, reach


@pytest.fixture
def without_ngspice(tmp_path, monkeypatch):
    """PATH holds a folder with no ngspice, and every child process or run of jobs is caught"""
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    assert shutil.which("ngspice") is None
    started = []

    # record and refuse any process or job run
    def refuse(*arguments, **keywords):
        started.append(arguments)
        raise AssertionError(f"a process was started: {arguments}")

    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(runner, "run_jobs", refuse)
    monkeypatch.setattr(runner, "run_job", refuse)
    return started


def predicted(build_folder, shifts, out):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        code = cli.main(["predict", "--cells", CELL, "--shifts", str(shifts), "--out", str(out),
                         "--build", str(build_folder)])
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
    assert extrapolated == [f"extrapolation: M12 shifts by -200.0 mV, beyond the design's reach of {reach_mv}"]
    assert lines[-1].startswith(f"wrote {out}") and lines[-1].endswith("with no ngspice run")

    # header of the library
    text = out.read_text()
    comment = header_comment(text)
    print(f"  header: {comment.strip()}")
    assert f"Extrapolated beyond the design's reach of {reach_mv} for M12 (-200.0 mV)." in comment
    assert re.findall(r"\b(M\d+) \(", comment) == ["M12"]
    library = parse_liberty(text)
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == [CELL]

    # the predicted tables beside it
    tables = json.loads((root / "tables" / "tt_shifts_shifts_beyond" / f"{CELL}.json").read_text())
    assert tables["corner"] == "tt_shifts_shifts_beyond" and tables["failed"] == []


def test_predict_file_inside_the_reach_has_no_extrapolation(build, without_ngspice, tmp_path):
    print("a shifts file inside the reach gives a library with no extrapolation named, with no ngspice")
    root, reach = build
    out = tmp_path / "full.lib"
    code, lines = predicted(root, SHIFTS / "shifts_full.toml", out)
    assert code == 0 and out.is_file() and without_ngspice == []
    assert not any(line.startswith("extrapolation:") for line in lines)
    comment = header_comment(out.read_text())
    print(f"  header: {comment.strip()}")
    assert "Extrapolated" not in comment and "Aged from tt by the shifts of shifts_full.toml" in comment
    assert f"{reach['volts'] * 1e3:.1f}" not in comment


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
