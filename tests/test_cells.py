"""Cell description tests"""

from pathlib import Path

import pytest

from wearsheet.cells import CellError, load_cell, load_index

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
