"""Cell description tests"""

from pathlib import Path

import pytest

from wearsheet.cells import CellError, load_cell, load_index, statetable_rows

CASES = Path(__file__).resolve().parent / "cases" / "cells"

SHIPPED = ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]


@pytest.mark.parametrize("name", SHIPPED)
def test_shipped_description_loads(name):
    print(f"cells: the description of {name} loads and names its storage pins")
    cell = load_cell(name)
    assert cell["name"] == name
    storage = cell["storage"]
    if cell["kind"] == "latch":
        assert storage["group"] == "latch" and storage["data_in"] == "D"
        assert storage["enable"].lstrip("!") == "CLK"
    else:
        assert storage["group"] == "ff" and storage["clocked_on"] == "CLK"


@pytest.mark.parametrize("name, factor", [("DFFHQNx1_ASAP7_75t_R", 1), ("DFFHQNx3_ASAP7_75t_R", 2),
                                          ("DHLx1_ASAP7_75t_R", 1), ("DLLx1_ASAP7_75t_R", 1)])
def test_load_factor_of_shipped_cells(name, factor):
    print(f"cells: {name} scales the header's loads by {factor}")
    assert load_index(load_cell(name), [0.72, 46.08]) == [0.72 * factor, 46.08 * factor]


@pytest.mark.parametrize("name, factor", [("latch", 0.5), ("load_factor_small", 0.001)])
def test_case_description_loads(name, factor):
    print(f"cells: the case {name} with an inverted enable and load factor {factor} loads")
    cell = load_cell(name, folder=CASES)
    assert cell["storage"]["enable"] == "!CLK"
    assert load_index(cell, [2.0]) == [2.0 * factor]


@pytest.mark.parametrize("name, words", [
    ("latch_without_data_in", "latch group has no 'data_in'"),
    ("latch_without_enable", "latch group has no 'enable'"),
    ("latch_unknown_enable", "latch enable names unknown pin GATE"),
    ("latch_unknown_inverted_enable", "latch enable names unknown pin !GATE"),
    ("ff_without_clocked_on", "ff group has no 'clocked_on'"),
    ("delay_unknown_timing_type", "unknown timing type 'falling'"),
    ("constraint_unknown_timing_type", "unknown timing type 'recovery_rising'"),
    ("garbled", "garbled.toml"),
    ("load_factor_zero", "load_factor 0 is not a positive number"),
    ("load_factor_negative", "load_factor -2 is not a positive number"),
    ("load_factor_text", "load_factor 'two' is not a positive number"),
    ("load_factor_boolean", "load_factor True is not a positive number"),
    ("load_factor_nan", "load_factor nan is not a positive number"),
    ("latch_enable_number", "latch enable"),
    ("statetable_row_short", "statetable row 'H : - : H' does not fit CLK ENA : IQ"),
    ("statetable_row_long", "statetable row 'L H L : - : H' does not fit CLK ENA : IQ"),
    ("statetable_row_unknown_value", "statetable row 'L Q : - : H' does not fit CLK ENA : IQ"),
    ("statetable_row_without_state", "statetable row 'L H : H' is not inputs : state : next state"),
    ("statetable_unknown_pin", "statetable names unknown pin EN"),
    ("statetable_names_flat", "are not a list of inputs and a list of nodes"),
    ("statetable_without_table", "statetable has no table"),
    ("clock_gate_without_enable", "a clock gate needs one pin with clock_gate_enable_pin, not 0"),
    ("clock_gate_two_clock_pins", "a clock gate needs one pin with clock_gate_clock_pin, not 2"),
    ("clock_gate_without_out", "a clock gate needs one pin with clock_gate_out_pin, not 0"),
    ("clock_gate_without_integrated_cell", "a clock gate needs clock_gating_integrated_cell"),
    ("pin_unknown_direction", "pin Q has unknown direction 'inout'"),
    ("state_when_number", "state data has when 1, not a condition"),
    ("constraint_state_stores_other_pin", "constraint of ENA names state enable, which stores CLK"),
    ("conditions_same_when", "constraint of D has conditions without a when of their own"),
    ("condition_without_when", "constraint of D has conditions without a when of their own"),
])
def test_bad_description_fails(name, words):
    print(f"cells: the case {name} fails with a message naming its file and '{words}'")
    with pytest.raises(CellError) as raised:
        load_cell(name, folder=CASES)
    message = str(raised.value)
    assert message.startswith(f"{CASES / name}.toml: ")
    assert words in message


def test_missing_description_fails():
    print("cells: a cell with no description fails with a message naming the file looked for")
    with pytest.raises(CellError, match="nocell.toml: no description of cell nocell"):
        load_cell("nocell", folder=CASES)


# clock gate and scan flip-flop

@pytest.mark.parametrize("name, group, kind", [("ICGx1_ASAP7_75t_R", "statetable", "clock-gate"),
                                               ("SDFHx1_ASAP7_75t_R", "ff", "flip-flop")])
def test_new_description_loads(name, group, kind):
    print(f"cells: the description of {name} loads as a {kind} with a {group} group")
    cell = load_cell(name)
    assert cell["name"] == name and cell["kind"] == kind
    assert cell["storage"]["group"] == group


def test_clock_gate_statetable_rows():
    print("cells: the ICGx1 statetable reads as five rows of inputs, present state and next state")
    cell = load_cell("ICGx1_ASAP7_75t_R")
    rows = statetable_rows(cell["storage"], cell["pins"], "ICGx1_ASAP7_75t_R")
    assert rows[0] == (["L", "L", "L"], ["-"], ["L"])
    assert rows[-1] == (["H", "-", "-"], ["-"], ["N"])
    assert len(rows) == 5
    assert [pin for pin, entry in cell["pins"].items() if entry["direction"] == "internal"] == ["IQ"]


def test_scan_conditions_have_whens_of_their_own():
    print("cells: each SDFHx1 constraint has two conditions that store its pin, with two different whens")
    cell = load_cell("SDFHx1_ASAP7_75t_R")
    states = {state["name"]: state for state in cell["state"]}
    for arc in cell["constraint"]:
        conditions = [states[name] for name in arc["states"]]
        assert len(conditions) == 2
        assert all(state["stores"] == arc["pin"] for state in conditions)
        assert len({state["when"] for state in conditions}) == 2 and all(state["when"] for state in conditions)


@pytest.mark.parametrize("name, kind, delay_types", [
    ("clock_gate", "clock-gate", ["combinational_rise", "combinational_fall"]),
    ("latch_two_conditions", "latch", ["falling_edge"]),
])
def test_case_with_new_rules_loads(name, kind, delay_types):
    print(f"cells: the case {name}, a {kind} that is the base of the clock-gate and condition refusals, loads")
    cell = load_cell(name, folder=CASES)
    assert cell["kind"] == kind
    assert [arc["timing_type"] for arc in cell["delay"]] == delay_types


def test_case_statetable_rows():
    print("cells: the clock gate case's statetable reads as three rows of two inputs and one node")
    cell = load_cell("clock_gate", folder=CASES)
    assert statetable_rows(cell["storage"], cell["pins"], "clock_gate") == [
        (["L", "L"], ["-"], ["L"]), (["L", "H"], ["-"], ["H"]), (["H", "-"], ["-"], ["N"])]
