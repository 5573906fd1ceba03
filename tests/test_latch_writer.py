"""Latch Liberty from the committed table set"""

import json
from pathlib import Path

import pytest
from test_liberty import group, parse, read_with_sta, read_with_yosys, timing, values, within

from wearsheet import cli

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "liberty" / "DHLx1_ASAP7_75t_R.json"
CELL = "DHLx1_ASAP7_75t_R"


def rebuilt(folder):
    path = folder / "asap7_seq_R_tt.lib"
    assert cli.main(["rebuild", "--tables", str(TABLES), "--corner", "tt", "--out", str(path)]) == 0
    return path


def test_latch_library_is_read(tmp_path):
    print(f"checks the {CELL} library rebuilt from its release tables holds the latch group, its arcs and "
          "every value, and sta and yosys read it cleanly")
    path = rebuilt(tmp_path)
    tables = json.loads(TABLES.read_text())
    cell = group(parse(path), "cell", CELL)

    # check the latch group
    latch = group(cell, "latch")
    assert [str(name) for name in latch.args] == ["IQ", "IQN"]
    assert str(latch["enable"]) == '"CLK"' and str(latch["data_in"]) == '"D"'
    output = group(cell, "pin", "Q")
    assert str(output["function"]) == '"IQ"'

    # check both delay arcs
    for entry, timing_type, sense in ((tables["delays"][0], "rising_edge", "non_unate"),
                                      (tables["delays"][1], "combinational", "positive_unate")):
        written = timing(output, timing_type)
        assert str(written["related_pin"]) == f'"{entry["related"]}"'
        assert str(written["timing_sense"]) == sense
        (state,) = entry["states"]
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            for row, expected_row in zip(values(written, table), state[table], strict=True):
                assert all(within(value, expected) for value, expected in zip(row, expected_row, strict=True)), table

    # check the closing-edge constraints
    for entry in tables["constraints"]:
        assert entry["timing_type"] in ("setup_falling", "hold_falling")
        written = timing(group(cell, "pin", "D"), entry["timing_type"])
        for table in ("rise_constraint", "fall_constraint"):
            for row, expected_row in zip(values(written, table), entry[table], strict=True):
                assert all(within(value, expected) for value, expected in zip(row, expected_row, strict=True))

    # read with both tools
    assert read_with_sta(path, tmp_path) == [CELL]
    read_with_yosys(path)


def test_rebuild_refuses_a_broken_table_set(tmp_path, capsys):
    print("checks a table set with a failed entry, a missing file and a garbled file each end in an error")
    tables = json.loads(TABLES.read_text())
    tables["failed"] = [{"entry": "setup_falling D rise at data slew 5 ps, clock slew 5 ps", "reason": "made up"}]
    failed = tmp_path / "failed.json"
    failed.write_text(json.dumps(tables))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TABLES.read_text()[:500])
    for source in (failed, tmp_path / "missing.json", garbled):
        assert cli.main(["rebuild", "--tables", str(source), "--corner", "tt", "--out", str(tmp_path / "a.lib")]) == 1
        message = capsys.readouterr().err
        print(f"  {source.name}: {message.strip()[:100]}")
        assert str(source) in message
    assert not (tmp_path / "a.lib").exists()


@pytest.mark.parametrize("corner", ["ss", "nocorner"])
def test_rebuild_refuses_another_corner(tmp_path, corner, capsys):
    print(f"checks the tt table set is refused at corner {corner}")
    assert cli.main(["rebuild", "--tables", str(TABLES), "--corner", corner, "--out", str(tmp_path / "a.lib")]) == 1
    assert capsys.readouterr().err
