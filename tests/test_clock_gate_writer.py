"""Clock gate and scan flip-flop Liberty from the committed table sets"""

import json
from pathlib import Path

from test_liberty import group, parse, read_with_sta, read_with_yosys, values, within

from wearsheet import cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
GATE = "ICGx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def rebuilt(cell, folder):
    path = folder / "asap7_seq_R_tt.lib"
    tables = CASES / f"{cell}.json"
    assert cli.main(["rebuild", "--tables", str(tables), "--corner", "tt", "--out", str(path)]) == 0
    return path, json.loads(tables.read_text())


def timings(pin, timing_type):
    """Timing groups of a type by their when, '' for the group without one"""
    found = {}
    for entry in pin.get_groups("timing"):
        if str(entry["timing_type"]) != timing_type:
            continue
        when = str(entry["when"]).strip('"') if entry["when"] is not None else ""
        assert when not in found, f"two {timing_type} groups when '{when}'"
        found[when] = entry
    return found


def same_table(written, expected):
    for row, expected_row in zip(written, expected, strict=True):
        assert all(within(value, wanted) for value, wanted in zip(row, expected_row, strict=True))


def check_constraints(cell, tables):
    """Each condition is written with its when, and a group without one holds the greater entry"""
    for pin in {entry["pin"] for entry in tables["constraints"]}:
        for timing_type in ("setup_rising", "hold_rising"):
            measured = [entry for entry in tables["constraints"]
                        if entry["pin"] == pin and entry["timing_type"] == timing_type]
            written = timings(group(cell, "pin", pin), timing_type)
            assert sorted(written) == sorted([""] + [entry["when"] for entry in measured]), (pin, timing_type)
            for entry in measured:
                for table in CONSTRAINT_TABLES:
                    same_table(values(written[entry["when"]], table), entry[table])

            # the group without a when
            for table in CONSTRAINT_TABLES:
                greater = [[max(entry[table][row][column] for entry in measured)
                            for column in range(len(entry["index_2"]))] for row in range(len(entry["index_1"]))]
                same_table(values(written[""], table), greater)
            print(f"  {pin} {timing_type}: {len(measured)} conditions and the worse of them")


def test_clock_gate_library_is_read(tmp_path):
    print(f"checks the {GATE} library rebuilt from its release tables holds the statetable, the clock-gate "
          "attributes, both edges of CLK to GCLK and the ENA and SE constraints, and sta and yosys read it cleanly")
    path, tables = rebuilt(GATE, tmp_path)
    cell = group(parse(path), "cell", GATE)
    assert str(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"

    # check the statetable and the internal node
    statetable = group(cell, "statetable")
    assert [str(name).strip('"') for name in statetable.args] == ["CLK ENA SE", "IQ"]
    rows = [row.strip() for row in str(statetable["table"]).strip('"').replace("\\", "").split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    assert str(group(cell, "pin", "IQ")["direction"]) == "internal"
    output = group(cell, "pin", "GCLK")
    assert str(output["state_function"]) == '"CLK & IQ"'
    for pin, role in (("CLK", "clock_gate_clock_pin"), ("ENA", "clock_gate_enable_pin"),
                      ("SE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")):
        assert str(group(cell, "pin", pin)[role]) == "true", role

    # check each edge's arc holds its own tables at the slowest enabling state
    for timing_type, delay, transition in (("combinational_rise", "cell_rise", "rise_transition"),
                                           ("combinational_fall", "cell_fall", "fall_transition")):
        (written,) = timings(output, timing_type).values()
        assert str(written["timing_sense"]) == "positive_unate"
        (entry,) = [entry for entry in tables["delays"] if entry["timing_type"] == timing_type]
        assert [state["name"] for state in entry["states"]] == ["enable", "both", "test"]
        slowest = [[max(state[delay][row][column] for state in entry["states"]) for column in range(len(entry["index_2"]))]
                   for row in range(len(entry["index_1"]))]
        same_table(values(written, delay), slowest)
        assert written.get_groups(transition)
        assert not written.get_groups("cell_rise" if delay == "cell_fall" else "cell_fall")
        print(f"  {timing_type}: {delay} and {transition} alone")

    check_constraints(cell, tables)

    # read with both tools
    assert read_with_sta(path, tmp_path) == [GATE]
    read_with_yosys(path)


def test_scan_library_is_read(tmp_path):
    print(f"checks the {SCAN} library rebuilt from its release tables holds the scan next state, the clock arc at the "
          "slowest side state, each data pin's constraints under each condition and the worse of them, and sta and "
          "yosys read it cleanly")
    path, tables = rebuilt(SCAN, tmp_path)
    cell = group(parse(path), "cell", SCAN)
    flip_flop = group(cell, "ff")
    assert str(flip_flop["next_state"]) == '"(!D & !SE) | (!SI & SE)"'

    # check the clock arc
    (entry,) = tables["delays"]
    assert len(entry["states"]) == 4
    (written,) = timings(group(cell, "pin", "QN"), "rising_edge").values()
    for table in ("cell_rise", "cell_fall"):
        slowest = [[max(state[table][row][column] for state in entry["states"]) for column in range(len(entry["index_2"]))]
                   for row in range(len(entry["index_1"]))]
        same_table(values(written, table), slowest)

    check_constraints(cell, tables)

    # read with both tools
    assert read_with_sta(path, tmp_path) == [SCAN]
    read_with_yosys(path)
