"""Tests of the job runner"""

import json
import re
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from wearsheet.runner import (
    NODESET,
    OPERATING_POINT_WRITTEN,
    Job,
    JobError,
    RunError,
    parse_job_log,
    parse_log,
    run_deck,
    run_jobs,
    write_nodeset,
)

CASES = Path(__file__).parent / "cases" / "runner"

# Each .out file is the output of "ngspice -b deck.sp" for the deck of the same
# name, run as deck.sp in a folder holding the runner's .spiceinit. Its exit status:
STATUS = {
    "rc_measures": 0,
    "rc_timestep": 1,
    "rc_nokit": 1,
    "rc_no_vector": 0,
    "rc_error_node": 0,
}


def captured(name):
    return (CASES / f"{name}.out").read_text()


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def failure(text, expects, may_fail, returncode):
    with pytest.raises(JobError) as caught:
        parse_log(text, expects, may_fail, returncode)
    print(f"  fails: {caught.value}")
    return str(caught.value)


def test_declared_failed_measure_is_an_outcome():
    print("a failed measure named in may_fail is an outcome, and d1 printed twice with one number is read once")
    values = parse_log(captured("rc_measures"), ["d1", "level"], ["d0"], STATUS["rc_measures"])
    assert values == {"d1": 6.935673e-10, "level": 6.633473e-01}


def test_undeclared_failed_measure_fails():
    print("a failed measure not named in may_fail fails the try, also when a near name is declared")
    for may_fail in ([], ["d", "d00", "level"]):
        reason = failure(captured("rc_measures"), ["d1", "level"], may_fail, STATUS["rc_measures"])
        assert "measure d0 failed" in reason


def test_missing_value_fails():
    print("an expected name that is never printed fails the try")
    reason = failure(captured("rc_measures"), ["d1", "level", "swing"], ["d0"], STATUS["rc_measures"])
    assert "swing" in reason


def test_garbled_file_fails():
    print("a garbled number in a log fails the try")
    # rc_garbled.out is a copy of rc_measures.out with the level edited to 6.63.3473e-01
    reason = failure(captured("rc_garbled"), ["d1", "level"], ["d0"], STATUS["rc_measures"])
    assert "level" in reason and "6.63.3473e-01" in reason


@pytest.mark.parametrize("garbled", ["nan", "inf", "-inf", "1.2.3e-10", "high", "6.6e-01V", "1e999", ""])
def test_garbled_number_fails(garbled):
    print(f"a level printed as '{garbled}' fails the try")
    text = captured("rc_measures").replace("6.633473e-01", garbled)
    reason = failure(text, ["d1", "level"], ["d0"], STATUS["rc_measures"])
    assert "level" in reason


@pytest.mark.parametrize("where", ["before", "after"])
def test_value_printed_twice_with_different_numbers_fails(where):
    print(f"d1 printed again with another number {where} the first print fails the try")
    text = captured("rc_measures")
    extra = "d1 = 7.000000e-10\n"
    text = extra + text if where == "before" else text + extra
    reason = failure(text, ["d1", "level"], ["d0"], STATUS["rc_measures"])
    assert "d1 printed twice" in reason


def test_value_in_another_case_is_read():
    print("a name asked for in upper case is read from ngspice's lower-case print")
    values = parse_log(captured("rc_measures"), ["D1"], ["d0"], STATUS["rc_measures"])
    assert values == {"D1": 6.935673e-10}


def test_nonzero_exit_fails():
    print("a run that exits non-zero fails the try, with and without an error line in its log")
    reason = failure(captured("rc_nokit"), [], [], STATUS["rc_nokit"])
    assert "nokit" in reason

    reason = failure(captured("rc_measures"), ["d1", "level"], ["d0"], 1)
    assert "status 1" in reason

    reason = failure(captured("rc_measures"), ["d1", "level"], ["d0"], -9)
    assert "signal 9" in reason


def test_timestep_too_small_fails():
    print("a 'Timestep too small' log fails the try although d1 was printed and level may fail")
    # The run exited 1. Status 0 is passed as well, so that the log alone must fail it.
    for returncode in (STATUS["rc_timestep"], 0):
        reason = failure(captured("rc_timestep"), ["d1"], ["level"], returncode)
        assert "Timestep too small" in reason


def test_no_such_vector_fails():
    print("'Error: no such vector' fails the try although its measure may fail")
    reason = failure(captured("rc_no_vector"), ["d1"], ["d0"], STATUS["rc_no_vector"])
    assert "no such vector" in reason


def test_error_in_node_names_is_no_error():
    print("nodes named error and error_node are read as values, not taken for errors")
    expects = ["d1", "v(error)[500]", "v(error_node)[500]"]
    values = parse_log(captured("rc_error_node"), expects, [], STATUS["rc_error_node"])
    assert values == {"d1": 2.225068e-09, "v(error)[500]": 5.824710e-01, "v(error_node)[500]": 5.098534e-01}


COUNTER = "transients = 1.000000e+00"
YARDSTICK = "Total analysis time (seconds) = 0.00238137"


def job_failure(text):
    with pytest.raises(JobError) as caught:
        parse_job_log(text, stub_job(), STATUS["rc_measures"])
    print(f"  fails: {caught.value}")
    return str(caught.value)


def test_counter_and_yardstick_are_read():
    print("a main deck's log gives its values, its count of transients and its yardstick seconds")
    values, transients, yardstick = parse_job_log(captured("rc_measures"), stub_job(), STATUS["rc_measures"])
    assert values == {"d1": 6.935673e-10, "level": 6.633473e-01}
    assert transients == 1
    assert yardstick == 0.00238137

    # ngspice prints larger counts in the same form
    text = captured("rc_measures").replace(COUNTER, "transients = 2.410000e+02")
    assert parse_job_log(text, stub_job(), STATUS["rc_measures"])[1] == 241


def test_missing_counter_fails():
    print("a log without the transients count fails the try")
    reason = job_failure(captured("rc_measures").replace(COUNTER, ""))
    assert "no transients count" in reason


@pytest.mark.parametrize("garbled", ["2.500000e+00", "-1.000000e+00", "2.4.1e+02", "nan", "many"])
def test_garbled_counter_fails(garbled):
    print(f"a transients count printed as '{garbled}' fails the try")
    reason = job_failure(captured("rc_measures").replace(COUNTER, f"transients = {garbled}"))
    assert "transients" in reason and garbled in reason


def test_missing_yardstick_fails():
    print("a log without the 'Total analysis time' line fails the try")
    reason = job_failure(captured("rc_measures").replace(YARDSTICK, ""))
    assert "no 'Total analysis time' line" in reason


def test_two_yardsticks_fail():
    print("a log with two 'Total analysis time' lines fails the try")
    reason = job_failure(captured("rc_measures").replace(YARDSTICK, f"{YARDSTICK}\n{YARDSTICK}"))
    assert "2 'Total analysis time' lines" in reason


@pytest.mark.parametrize("garbled", ["0.0023.8137", "", "-0.00238137", "inf"])
def test_garbled_yardstick_fails(garbled):
    print(f"a yardstick time printed as '{garbled}' fails the try")
    reason = job_failure(captured("rc_measures").replace(YARDSTICK, f"Total analysis time (seconds) = {garbled}"))
    assert "yardstick time" in reason


def show(capsys, text):
    # print past the capture that reads the progress lines
    with capsys.disabled():
        print(text, end="" if text.endswith("\n") else "\n")


def stub_job(name="stub"):
    return Job(
        name=name,
        label=f"stub {name}",
        deck="* first deck\n",
        retry_deck="* retry deck\n",
        expects=["d1", "level"],
        may_fail=["d0"],
    )


def test_retry_gives_values(tmp_path, monkeypatch, capsys):
    show(capsys, "a job that fails once and passes on deck_retry.sp returns values with retried=True, in an emptied folder")
    monkeypatch.setenv("WEARSHEET_NGSPICE", str(CASES / "ngspice_retry"))
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    folder = tmp_path / "runs" / "test-retry" / "stub"

    # leave values of another run in the folder
    folder.mkdir(parents=True)
    (folder / "values.json").write_text('{"values": {"d1": 1.0}, "seconds": 0.0, "retried": false, '
                                        '"transients": 1, "yardstick_seconds": 0.001}\n')
    (folder / "stale.txt").write_text("another run\n")

    results = run_jobs([stub_job()], "test-retry", workers=1, build=tmp_path)
    result = results["stub"]
    assert result.retried
    assert result.values == {"d1": 6.935673e-10, "level": 6.633473e-01}
    assert result.transients == 1
    assert result.yardstick_seconds == 0.00238137

    # check the folder
    assert not (folder / "stale.txt").exists()
    assert json.loads((folder / "values.json").read_text()) == asdict(result)
    assert (folder / "deck.sp").read_text() == "* first deck\n"
    assert (folder / "deck_retry.sp").read_text() == "* retry deck\n"
    assert "Timestep too small" in (folder / "deck.log").read_text()
    assert (folder / "deck_retry.log").read_text() == captured("rc_measures")
    assert (folder / ".spiceinit").read_text() == (
        "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"
    )

    out = capsys.readouterr().out
    show(capsys, out)
    assert out == "[1/1] stub stub ok after retry\n"


def test_second_failure_ends_run(tmp_path, monkeypatch, capsys):
    show(capsys, "a job that fails on both decks raises RunError naming its folder")
    monkeypatch.setenv("WEARSHEET_NGSPICE", str(CASES / "ngspice_fails"))
    folder = tmp_path / "runs" / "test-fails" / "stub"

    with pytest.raises(RunError) as caught:
        run_jobs([stub_job()], "test-fails", workers=1, build=tmp_path)
    show(capsys, f"  raises: {caught.value}")
    assert str(folder) in str(caught.value)
    assert "deck.log: doAnalyses: TRAN:  Timestep too small" in str(caught.value)
    assert "deck_retry.log: doAnalyses: TRAN:  Timestep too small" in str(caught.value)
    assert not (folder / "values.json").exists()

    out = capsys.readouterr().out
    show(capsys, out)
    assert re.fullmatch(rf"\[1/1\] stub stub failed: deck\.log: .* \({re.escape(str(folder))}\)\n", out)


def test_run_end_cancels_jobs_not_started(tmp_path, monkeypatch, capsys):
    show(capsys, "the first job to fail twice ends the run, and the last of 20 queued jobs never starts")
    monkeypatch.setenv("WEARSHEET_NGSPICE", str(CASES / "ngspice_fails"))
    jobs = [stub_job(f"stub{index}") for index in range(20)]

    with pytest.raises(RunError) as caught:
        run_jobs(jobs, "test-cancel", workers=1, build=tmp_path)
    assert "stub0" in str(caught.value)
    assert not (tmp_path / "runs" / "test-cancel" / "stub19").exists()

    out = capsys.readouterr().out
    show(capsys, out)
    assert out.count("\n") == 1


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("a missing ngspice fails the run with its name")
    monkeypatch.setenv("WEARSHEET_NGSPICE", "nokit")

    with pytest.raises(RunError) as caught:
        run_jobs([stub_job()], "test-missing", workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert "cannot start nokit" in str(caught.value)


@pytest.mark.parametrize("run, name", [("test-names", "../escape"), ("test-names", ".hidden"), ("../escape", "stub")])
def test_name_outside_run_is_refused(tmp_path, run, name):
    print(f"run '{run}' with job '{name}' is refused before anything is emptied")
    with pytest.raises(ValueError) as caught:
        run_jobs([stub_job(name)], run, workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert not (tmp_path / "runs").exists()


def test_duplicate_name_is_refused(tmp_path):
    print("two jobs with one name are refused")
    with pytest.raises(ValueError) as caught:
        run_jobs([stub_job(), stub_job()], "test-names", workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert "used twice" in str(caught.value)


def rc_job(ohms):
    text = deck("rc_measures").replace("R1 in out 1k", f"R1 in out {ohms}")
    retry = text.replace(".control", ".options method=gear\n.control").replace("tran 10p 5n", "tran 10p 5n 0 2.5p")
    return Job(
        name=f"rc_{ohms}",
        label=f"RC step through {ohms} ohm",
        deck=text,
        retry_deck=retry,
        expects=["d1", "level"],
        may_fail=["d0"],
    )


def test_real_run(tmp_path, monkeypatch, capsys):
    show(capsys, "two RC decks run in real ngspice with 2 workers write values.json and one progress line each")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    jobs = [rc_job("1k"), rc_job("2k")]

    results = run_jobs(jobs, "test-real", workers=2, build=tmp_path)

    # check each folder
    for job in jobs:
        folder = tmp_path / "runs" / "test-real" / job.name
        result = results[job.name]
        assert not result.retried
        assert result.seconds > 0
        assert json.loads((folder / "values.json").read_text()) == asdict(result)
        assert (folder / "deck.sp").read_text() == job.deck
        assert not (folder / "deck_retry.sp").exists()
        assert "Error: measure  d0" in (folder / "deck.log").read_text()
        assert 0 < result.values["level"] < 0.7
        assert result.transients == 1
        assert result.yardstick_seconds > 0

    # The delay through twice the resistance is longer.
    assert results["rc_2k"].values["d1"] > results["rc_1k"].values["d1"]

    out = capsys.readouterr().out
    show(capsys, out)
    lines = out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("[1/2] ") and lines[1].startswith("[2/2] ")
    assert {line[len("[1/2] "):] for line in lines} == {f"{job.label} ok" for job in jobs}


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("a PDK_ROOT without the OSDI model fails the job in real ngspice")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    with pytest.raises(RunError) as caught:
        run_jobs([rc_job("1k")], "test-nokit", workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert "nokit/asap7/models/osdi/bsimcmg.osdi" in str(caught.value)


def test_given_executor_is_used_and_left_open(tmp_path, monkeypatch, capsys):
    show(capsys, "a given concurrent.futures executor runs the jobs and is left open for its owner")
    from concurrent.futures import ThreadPoolExecutor

    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with ThreadPoolExecutor(max_workers=2) as executor:
        results = run_jobs([rc_job("1k")], "test-executor", build=tmp_path, executor=executor)
        assert 0 < results["rc_1k"].values["level"] < 0.7

        # still open afterwards
        assert executor.submit(lambda: 3).result() == 3


def test_real_transient_count(tmp_path, monkeypatch):
    print("a deck that runs the yardstick and two more transients in real ngspice reports 3 transients")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    text = deck("rc_transients")
    job = Job(name="rc_three", label="RC step three times", deck=text, retry_deck=text, expects=["d1", "d2"])

    result = run_jobs([job], "test-count", workers=1, build=tmp_path)["rc_three"]
    print(f"  transients {result.transients}, yardstick {result.yardstick_seconds} s")
    assert result.transients == 3
    assert result.yardstick_seconds > 0
    assert "transients" not in result.values

    # The delay through 2k is longer.
    assert result.values["d2"] > result.values["d1"]


def nodeset_job(operating_point):
    text = deck("rc_nodeset")
    return Job(
        name="rc_nodeset",
        label="RC divider from its operating point",
        deck=text,
        retry_deck=text,
        expects=["level", "fall"],
        operating_point=operating_point,
    )


def test_operating_point_gives_nodesets(tmp_path, monkeypatch):
    print("an operating-point deck in real ngspice writes nodeset.sp, and the deck that includes it gives values")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "runs" / "test-prelude" / "rc_nodeset"
    job = nodeset_job(deck("rc_operating_point"))

    result = run_jobs([job], "test-prelude", workers=1, build=tmp_path)["rc_nodeset"]
    nodesets = [line for line in (folder / NODESET).read_text().splitlines() if not line.startswith("*")]
    print(f"  {NODESET}: {nodesets}")
    assert nodesets == [".nodeset v(in) = 0.7", ".nodeset v(mid) = 0.525"]

    # check the main run
    assert (folder / "operating_point.sp").read_text() == job.operating_point
    assert "Node data saved" in (folder / "operating_point.log").read_text()
    assert not result.retried
    assert result.seconds > 0
    assert result.transients == 1
    assert result.values["level"] == pytest.approx(0.525)
    assert result.values["fall"] > 0
    assert json.loads((folder / "values.json").read_text()) == asdict(result)


def test_failed_operating_point_ends_job(tmp_path, monkeypatch):
    print("an operating-point deck that fails in real ngspice ends the job before deck.sp is run")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "runs" / "test-prelude" / "rc_nodeset"

    with pytest.raises(RunError) as caught:
        run_jobs([nodeset_job(deck("rc_nokit"))], "test-prelude", workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert "operating_point.log: Error: Could not find include file nokit" in str(caught.value)
    assert not (folder / NODESET).exists()
    assert not (folder / "deck.sp").exists()
    assert not (folder / "deck.log").exists()


def test_nodeset_keeps_hierarchical_names(tmp_path):
    print("wrnodev lines with dotted and percent node names become .nodeset lines")
    (tmp_path / OPERATING_POINT_WRITTEN).write_text(
        "* Recorded at simulation time: 0\n\n.ic v(in) = 0.7\n.ic v(xdut.x_pm%mid.25) = 0.525\n"
    )
    write_nodeset(tmp_path)
    text = (tmp_path / NODESET).read_text()
    assert ".nodeset v(in) = 0.7\n.nodeset v(xdut.x_pm%mid.25) = 0.525\n" in text
    assert "* Recorded at simulation time: 0\n" in text


@pytest.mark.parametrize(
    "text, said",
    [
        (".ic v(in) = 0.7\n.ic v(mid) 0.525\n", "line 2 is not an .ic line"),
        (".ic v(in) = 0.7\n.ic v(mid) = high\n", "line 2: value of v(mid) does not parse"),
        (".ic v(in) = 1e999\n", "line 1: value of v(in) is not finite"),
        ("", "holds no .ic line"),
        ("* Recorded at simulation time: 0\n", "holds no .ic line"),
        (None, "was not written"),
    ],
)
def test_bad_operating_point_file_fails(tmp_path, text, said):
    shown = "a missing file" if text is None else repr(text)
    print(f"{OPERATING_POINT_WRITTEN} holding {shown} is refused")
    if text is not None:
        (tmp_path / OPERATING_POINT_WRITTEN).write_text(text)

    with pytest.raises(JobError) as caught:
        write_nodeset(tmp_path)
    print(f"  fails: {caught.value}")
    assert str(caught.value).startswith(OPERATING_POINT_WRITTEN) and said in str(caught.value)
    assert not (tmp_path / NODESET).exists()


def test_run_deck_reads_one_deck(tmp_path):
    print("runner: one deck runs in an emptied folder of its own, gives its printed values, and fails on an "
          "undeclared failed measure")
    deck = (CASES / "rc_measures.sp").read_text()
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "stale.txt").write_text("left by an earlier run")

    # declared may-fail
    values = run_deck(folder, deck, ["d1"], may_fail=["d0"])
    print(f"  d1 = {values['d1']:g} s")
    assert 0 < values["d1"] < 1e-9
    assert not (folder / "stale.txt").exists()
    assert (folder / ".spiceinit").is_file() and (folder / "deck.log").is_file()

    # undeclared
    with pytest.raises(JobError, match="measure d0 failed"):
        run_deck(folder, deck, ["d1"])


def test_operating_point_retry(tmp_path, monkeypatch):
    print("an operating point that fails in real ngspice is tried again with its retry deck, whose nodesets "
          "the job then takes")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "runs" / "test-prelude" / "rc_nodeset"
    job = replace(nodeset_job(deck("rc_nokit")), operating_point_retry=deck("rc_operating_point"))

    result = run_jobs([job], "test-prelude", workers=1, build=tmp_path)["rc_nodeset"]
    nodesets = [line for line in (folder / NODESET).read_text().splitlines() if not line.startswith("*")]
    print(f"  {NODESET}: {nodesets}")
    assert "Could not find include file nokit" in (folder / "operating_point.log").read_text()
    assert (folder / "operating_point_retry.sp").read_text() == job.operating_point_retry
    assert nodesets == [".nodeset v(in) = 0.7", ".nodeset v(mid) = 0.525"]
    assert result.values["level"] == pytest.approx(0.525)


def test_failed_operating_point_retry_ends_job(tmp_path, monkeypatch):
    print("an operating point whose retry fails as well ends the job, naming both logs")
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "runs" / "test-prelude" / "rc_nodeset"
    job = replace(nodeset_job(deck("rc_nokit")), operating_point_retry=deck("rc_nokit"))

    with pytest.raises(RunError) as caught:
        run_jobs([job], "test-prelude", workers=1, build=tmp_path)
    print(f"  raises: {caught.value}")
    assert "operating_point.log: Error: Could not find include file nokit" in str(caught.value)
    assert "operating_point_retry.log: Error: Could not find include file nokit" in str(caught.value)
    assert not (folder / NODESET).exists()
    assert not (folder / "deck.sp").exists()
