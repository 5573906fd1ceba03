"""The report's greatest duty of each type, and its comparison of the two idle readings"""

import dataclasses
import json
from pathlib import Path

import pytest

from wearsheet import workload
from wearsheet.write import plots, report

CASES = Path(__file__).resolve().parent / "cases" / "workload"
STATES = CASES / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"

LOW = dict(name="MA", type="pmos")
HIGH = dict(name="MB", type="pmos")
OTHER = dict(name="MN", type="nmos")
DUTIES = {"MA": 0.2, "MB": 0.7, "MN": 0.9}


def fails(call, *arguments):
    with pytest.raises(report.ReportError) as caught:
        call(*arguments)
    print(f"  fails: {caught.value}")
    return str(caught.value)


def committed_states():
    record = json.loads(STATES.read_text())
    return record["transistors"], workload.read_state_record(record["states"], STATES)


@pytest.mark.parametrize("devices", [[LOW, HIGH, OTHER], [HIGH, LOW, OTHER], [OTHER, LOW, HIGH], [OTHER, HIGH, LOW]],
                         ids=["less_first", "greater_first", "other_first_less", "other_first_greater"])
def test_greatest_duty_in_either_order(devices):
    print(f"the greater PMOS duty of MA 0.2 and MB 0.7 is MB's, with the NMOS MN at 0.9 ignored, in the order "
          f"{[device['name'] for device in devices]}")
    assert report.greatest_duty(devices, DUTIES, "pmos") == ("MB", 0.7)
    assert report.greatest_duty(devices, DUTIES, "nmos") == ("MN", 0.9)


def test_greatest_duty_of_equal_ones_is_the_first():
    print("of two equal duties the first transistor is named")
    duties = dict(DUTIES, MA=0.7)
    assert report.greatest_duty([LOW, HIGH], duties, "pmos") == ("MA", 0.7)
    assert report.greatest_duty([HIGH, LOW], duties, "pmos") == ("MB", 0.7)


def test_greatest_duty_without_a_transistor_or_a_duty_fails():
    print("a type with no transistor, and a transistor of the type with no duty, fail")
    assert "no nmos among the transistors" in fails(report.greatest_duty, [LOW, HIGH], DUTIES, "nmos")
    assert "no pmos among the transistors" in fails(report.greatest_duty, [], DUTIES, "pmos")
    for devices in ([LOW, HIGH], [HIGH, LOW]):
        duties = {name: duty for name, duty in DUTIES.items() if name != "MB"}
        assert "transistor MB has no duty" in fails(report.greatest_duty, devices, duties, "pmos")


def test_best_preset_greatest_pmos_duty_under_both_idle_readings():
    print(f"on {STATES.name} under best, the greatest PMOS duty is 0.995 (M12) with clock_low and 0.005 with off")
    devices, sets = committed_states()
    best = workload.preset("best")
    expected = {"clock_low": 0.01 * 0.5 + 0.99 * 1, "off": 0.01 * 0.5}
    for idle in workload.IDLE:
        duties = workload.duties_of_sets(devices, sets, dataclasses.replace(best, idle=idle))
        name, duty = report.greatest_duty(devices, duties, "pmos")
        print(f"  {idle}: {name} {duty!r}")
        assert duty == pytest.approx(expected[idle], rel=1e-12)

        # M12 is the one PMOS at 0.995, and the first of those at 0.005
        assert name == "M12"
    assert expected == pytest.approx({"clock_low": 0.995, "off": 0.005}, rel=1e-12)


def test_report_lines_compare_the_idle_readings(tmp_path):
    print("preset_lines on a record of the committed states gives the best preset's rows for both readings, "
          "clock_low above off")
    devices, sets = committed_states()
    record = tmp_path / "ageing" / "tt_rd_best_1e8" / f"{CELL}.json"
    record.parent.mkdir(parents=True)
    states = json.loads(STATES.read_text())["states"]
    record.write_text(json.dumps(dict(cell=CELL, corner=dict(name="tt_rd_best_1e8", base="tt"), transistors=devices,
                                      states=states)))
    _, devices, sets = plots.recorded_states(record)
    curves = plots.greatest_shifts(CELL, "tt", devices, sets)
    lines = report.preset_lines(CELL, "tt", record, devices, sets, curves, tmp_path / "plot.png")
    rows = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in workload.IDLE:
            print(f"  {line}")
            rows[(cells[0], cells[1])] = cells[2:]
    assert set(rows) == {(idle, kind) for idle in workload.IDLE for kind in ("PMOS", "NMOS")}
    assert rows[("clock_low", "PMOS")][0] == "0.995 (M12)"
    assert rows[("off", "PMOS")][0] == "0.005 (M12)"
    for kind in ("PMOS", "NMOS"):
        for column in (1, 2):
            assert float(rows[("clock_low", kind)][column]) > float(rows[("off", kind)][column])
