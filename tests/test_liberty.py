"""Liberty writer tests"""

import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wearsheet.cells import inputs, load_cell, load_index
from wearsheet.write.liberty import (LibertyError, constraint_groups, number, operating_conditions_name, slowest,
                                     worse, write_library)

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
CELL = "DFFHQNx1_ASAP7_75t_R"
TOOL_SECONDS = 120

HEADER = {
    "file": "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "units": {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1pW",
              "pulling_resistance_unit": "1kohm", "capacitive_load_unit": [1, "ff"]},
    "thresholds": {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                   "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                   "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
                   "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90},
    "slew_derate_from_library": 1,
    "nominal": {"process": 1, "voltage": 0.7, "temperature": 25},
    "delay_model": "table_lookup",
    "default_max_transition": 320,
    "input_voltage": {"vil": 0, "vih": 0.7, "vimin": 0, "vimax": 0.7},
    "output_voltage": {"vol": 0, "voh": 0.7, "vomin": 0, "vomax": 0.7},
    "templates": {
        "delay_template_7x7": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                               "index_1": [5, 10, 20, 40, 80, 160, 320],
                               "index_2": [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]},
        "constraint_template_7x7": {"variable_1": "constrained_pin_transition",
                                    "variable_2": "related_pin_transition",
                                    "index_1": [5, 10, 20, 40, 80, 160, 320],
                                    "index_2": [5, 10, 20, 40, 80, 160, 320]},
    },
}
TT = {"name": "tt", "vdd": 0.7, "temp": 25, "process": "TT"}
SS = {"name": "ss", "vdd": 0.63, "temp": 100, "process": "SS"}


def case_tables(name=f"{CELL}.json"):
    with open(CASES / name) as handle:
        return json.load(handle)


def copied_cell(name):
    # The same description under a made-up name gives a second cell to keep.
    cell = copy.deepcopy(load_cell(CELL))
    cell["name"] = name
    return cell


def state(name, cell_rise, rise_transition, cell_fall, fall_transition):
    return {"name": name, "cell_rise": cell_rise, "rise_transition": rise_transition,
            "cell_fall": cell_fall, "fall_transition": fall_transition}


def parse(path):
    return parse_liberty(Path(path).read_text())


def group(parent, kind, name=None):
    groups = [found for found in parent.get_groups(kind) if name is None or str(found.args[0]) == name]
    assert len(groups) == 1, f"{len(groups)} {kind} groups named {name}"
    return groups[0]


def timing(pin, timing_type):
    groups = [found for found in pin.get_groups("timing") if str(found["timing_type"]) == timing_type]
    assert len(groups) == 1, f"{len(groups)} {timing_type} timing groups"
    return groups[0]


def values(parent, table):
    return group(parent, table).get_array("values").tolist()


def within(written, expected):
    return abs(written - expected) <= max(0.5, 0.01 * abs(expected))


def run_tool(command, name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name} did not finish in {TOOL_SECONDS} s")
    return result, (result.stdout + result.stderr).splitlines()


def read_with_sta(path, folder):
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] { puts \"read cell [get_name $cell]\" }\n")
    result, lines = run_tool(["sta", "-no_init", "-exit", str(script)], "sta")
    complaints = [line for line in lines if "Warning" in line or "Error" in line]
    assert result.returncode == 0, f"sta exited {result.returncode}"
    assert not complaints, f"sta complained: {complaints}"
    return [line.split()[-1] for line in lines if line.startswith("read cell ")]


def read_with_yosys(path):
    result, lines = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], "yosys")
    complaints = [line for line in lines if "warning" in line.lower() or "error" in line.lower()]
    assert result.returncode == 0, f"yosys exited {result.returncode}"
    assert not complaints, f"yosys complained: {complaints}"
    assert "Imported 1 cell types" in "\n".join(lines), "yosys imported no cell"


# side states

def test_slowest_follows_each_edge():
    print("checks the slowest side state is picked at each point, with its own transition")
    first = state("first",
                  cell_rise=[[30.0, 41.0], [52.0, 60.0]], rise_transition=[[11.0, 12.0], [13.0, 14.0]],
                  cell_fall=[[25.0, 36.0], [47.0, 58.0]], fall_transition=[[21.0, 22.0], [23.0, 24.0]])
    second = state("second",
                   cell_rise=[[31.0, 40.0], [51.0, 62.0]], rise_transition=[[9.0, 18.0], [17.0, 10.0]],
                   cell_fall=[[24.0, 37.0], [48.0, 57.0]], fall_transition=[[29.0, 28.0], [27.0, 26.0]])

    # check both orders
    for states in ([first, second], [second, first]):
        picked = slowest(states)
        assert picked["cell_rise"] == [[31.0, 41.0], [52.0, 62.0]]
        assert picked["rise_transition"] == [[9.0, 12.0], [13.0, 10.0]]
        assert picked["cell_fall"] == [[25.0, 37.0], [48.0, 58.0]]
        assert picked["fall_transition"] == [[21.0, 28.0], [27.0, 24.0]]


def test_slowest_keeps_slew_of_slower_state():
    print("checks a faster state with a slower slew does not lend its slew")
    slow = state("slow", [[50.0]], [[10.0]], [[45.0]], [[12.0]])
    fast = state("fast", [[40.0]], [[30.0]], [[35.0]], [[32.0]])
    for states in ([slow, fast], [fast, slow]):
        picked = slowest(states)
        assert picked == {"cell_rise": [[50.0]], "rise_transition": [[10.0]],
                          "cell_fall": [[45.0]], "fall_transition": [[12.0]]}


def test_slowest_refuses_unequal_shapes():
    print("checks side states of different shapes are refused")
    wide = state("wide", [[1.0, 2.0]], [[1.0, 2.0]], [[1.0, 2.0]], [[1.0, 2.0]])
    narrow = state("narrow", [[1.0]], [[1.0]], [[1.0]], [[1.0]])
    with pytest.raises(LibertyError, match="narrow"):
        slowest([wide, narrow])
    with pytest.raises(LibertyError, match="no side states"):
        slowest([])


def test_written_delay_is_slowest_state(tmp_path):
    print("checks the written delay and slew tables hold the slowest side state at every point")
    cell = copy.deepcopy(load_cell(CELL))
    cell["state"].append({**cell["state"][0], "name": "data_late"})
    cell["delay"][0]["states"] = ["data", "data_late"]

    # The second state is slower on the rising edge where row plus column is odd, and on the falling edge elsewhere.
    tables = case_tables()
    data = tables["delays"][0]["states"][0]
    late = copy.deepcopy(data)
    late["name"] = "data_late"
    for row in range(7):
        for column in range(7):
            if (row + column) % 2:
                late["cell_rise"][row][column] += 3.0
                late["rise_transition"][row][column] -= 2.0
            else:
                late["cell_fall"][row][column] += 4.0
                late["fall_transition"][row][column] -= 1.5
    tables["delays"][0]["states"].append(late)

    # write and read back
    path = tmp_path / "asap7_seq_R_tt.lib"
    write_library(TT, HEADER, [tables], [cell], path)
    written = timing(group(group(parse(path), "cell", CELL), "pin", "QN"), "rising_edge")
    for row in range(7):
        for column in range(7):
            rise = late if (row + column) % 2 else data
            fall = data if (row + column) % 2 else late
            point = (row, column)
            assert values(written, "cell_rise")[row][column] == pytest.approx(rise["cell_rise"][row][column]), point
            assert values(written, "rise_transition")[row][column] == pytest.approx(
                rise["rise_transition"][row][column]), point
            assert values(written, "cell_fall")[row][column] == pytest.approx(fall["cell_fall"][row][column]), point
            assert values(written, "fall_transition")[row][column] == pytest.approx(
                fall["fall_transition"][row][column]), point


# cells left out

def test_failed_entry_leaves_cell_out(tmp_path):
    print("checks a cell with a failed entry is left out with its reason and the other cell is written")
    failing = case_tables()
    failing["failed"] = [{"entry": "hold_rising D fall (6,0)", "reason": "bracket did not straddle"}]
    kept = case_tables()
    kept["cell"] = "DFFHQNx1_copy"
    cells = [load_cell(CELL), copied_cell("DFFHQNx1_copy")]

    path = tmp_path / "asap7_seq_R_tt.lib"
    left_out = write_library(TT, HEADER, [failing, kept], cells, path)
    assert left_out == [{"cell": CELL, "reason": "failed hold_rising D fall (6,0) (bracket did not straddle)"}]
    names = [str(found.args[0]) for found in parse(path).get_groups("cell")]
    assert names == ["DFFHQNx1_copy"]


@pytest.mark.parametrize("where", ["delay point", "constraint point", "whole table", "area", "capacitance", "nan"])
def test_null_value_leaves_cell_out(tmp_path, where):
    print(f"checks a cell with a missing value ({where}) is left out with its reason")
    failing = case_tables()
    if where == "delay point":
        failing["delays"][0]["states"][0]["fall_transition"][6][6] = None
        reason = "CLK to QN data fall_transition has no value at (6,6)"
    elif where == "constraint point":
        failing["constraints"][1]["fall_constraint"][0][3] = None
        reason = "hold_rising D to CLK fall_constraint has no value at (0,3)"
    elif where == "whole table":
        failing["constraints"][0]["rise_constraint"] = None
        reason = "setup_rising D to CLK rise_constraint is null"
    elif where == "area":
        failing["area"] = None
        reason = "area is None"
    elif where == "capacitance":
        failing["capacitance"]["D"]["fall"] = None
        reason = "D fall capacitance is None"
    else:
        failing["delays"][0]["states"][0]["cell_rise"][2][4] = math.nan
        reason = "CLK to QN data cell_rise has no value at (2,4)"
    kept = case_tables()
    kept["cell"] = "DFFHQNx1_copy"
    cells = [load_cell(CELL), copied_cell("DFFHQNx1_copy")]

    left_out = write_library(TT, HEADER, [failing, kept], cells, tmp_path / "asap7_seq_R_tt.lib")
    assert left_out == [{"cell": CELL, "reason": reason}]


def test_every_cell_left_out_raises(tmp_path):
    print("checks that with every cell left out no file is written and an error is raised")
    failing = case_tables()
    failing["delays"][0]["states"][0]["cell_fall"][3][3] = None
    path = tmp_path / "asap7_seq_R_tt.lib"
    with pytest.raises(LibertyError, match="every cell"):
        write_library(TT, HEADER, [failing], [load_cell(CELL)], path)
    assert list(tmp_path.iterdir()) == []


# garbled inputs

GARBLES = {
    "corner": "for corner ss",
    "missing key": "no 'constraints'",
    "short row": "a row is not 7 values",
    "missing row": "not 7 rows",
    "text value": "'12.5' is not a number",
    "boolean value": "True is not a number",
    "unknown cell": "nocell have no cell description",
    "missing arc": "no hold_rising D to CLK",
    "unknown arc": "no such arc",
    "unknown state": "side state scan",
    "wrong sense": "timing_sense positive_unate",
    "index in seconds": "lacks the kit grid points",
    "index not increasing": "does not increase",
    "missing capacitance": "capacitance of D",
    "failed without reason": "not an entry with a reason",
    "time unit": "time_unit is 1ns",
    "load unit": "capacitive_load_unit",
    "no constraint template": "no constraint template",
    "missing threshold": "slew_upper_threshold_pct_fall",
}


def garble(kind, tables, header):
    if kind == "corner":
        tables["corner"] = "ss"
    elif kind == "missing key":
        del tables["constraints"]
    elif kind == "short row":
        tables["delays"][0]["states"][0]["cell_rise"][4].pop()
    elif kind == "missing row":
        tables["constraints"][0]["fall_constraint"].pop()
    elif kind == "text value":
        tables["constraints"][1]["rise_constraint"][2][2] = "12.5"
    elif kind == "boolean value":
        tables["capacitance"]["CLK"]["rise"] = True
    elif kind == "unknown cell":
        tables["cell"] = "nocell"
    elif kind == "missing arc":
        tables["constraints"].pop()
    elif kind == "unknown arc":
        tables["delays"][0]["related"] = "D"
    elif kind == "unknown state":
        tables["delays"][0]["states"][0]["name"] = "scan"
    elif kind == "wrong sense":
        tables["delays"][0]["timing_sense"] = "positive_unate"
    elif kind == "index in seconds":
        tables["delays"][0]["index_1"] = [value * 1e-12 for value in tables["delays"][0]["index_1"]]
    elif kind == "index not increasing":
        tables["constraints"][0]["index_2"][3] = 10
    elif kind == "missing capacitance":
        del tables["capacitance"]["D"]
    elif kind == "failed without reason":
        tables["failed"] = [{"entry": "setup_rising D rise (0,0)"}]
    elif kind == "time unit":
        header["units"]["time_unit"] = "1ns"
    elif kind == "load unit":
        header["units"]["capacitive_load_unit"] = [1, "pf"]
    elif kind == "no constraint template":
        del header["templates"]["constraint_template_7x7"]
    elif kind == "missing threshold":
        del header["thresholds"]["slew_upper_threshold_pct_fall"]


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_input_raises(tmp_path, kind):
    print(f"checks a garbled input ({kind}) raises and writes nothing")
    tables = case_tables()
    header = copy.deepcopy(HEADER)
    garble(kind, tables, header)
    with pytest.raises(LibertyError, match=re.escape(GARBLES[kind])):
        write_library(TT, header, [tables], [load_cell(CELL)], tmp_path / "asap7_seq_R_tt.lib")
    assert list(tmp_path.iterdir()) == []


def test_unreadable_tables_file_raises(tmp_path):
    print("checks a tables file that is not JSON, or is missing, raises")
    broken = tmp_path / f"{CELL}.json"
    broken.write_text((CASES / f"{CELL}.json").read_text()[:-40])
    with pytest.raises(LibertyError, match="Expecting"):
        write_library(TT, HEADER, [broken], [load_cell(CELL)], tmp_path / "out" / "asap7_seq_R_tt.lib")
    with pytest.raises(LibertyError, match="No such file"):
        write_library(TT, HEADER, [tmp_path / "nothing.json"], [load_cell(CELL)], tmp_path / "out" / "a.lib")
    assert not (tmp_path / "out").exists()


def test_two_tables_of_one_cell_raise(tmp_path):
    print("checks two tables files of the same cell, or none at all, raise")
    with pytest.raises(LibertyError, match="two tables"):
        write_library(TT, HEADER, [case_tables(), case_tables()], [load_cell(CELL)], tmp_path / "a.lib")
    with pytest.raises(LibertyError, match="no tables"):
        write_library(TT, HEADER, [], [load_cell(CELL)], tmp_path / "a.lib")


# tool reads

@pytest.mark.parametrize("case", [f"{CELL}.json", f"{CELL}_midpoints.json"])
def test_written_library_is_read(tmp_path, case):
    print(f"checks the library written from {case} parses, keeps every value, and sta and yosys read it cleanly")
    path = tmp_path / "asap7_seq_R_tt.lib"
    left_out = write_library(TT, HEADER, [CASES / case], [load_cell(CELL)], path)
    assert left_out == []
    tables = case_tables(case)

    # check pins and storage
    cell = group(parse(path), "cell", CELL)
    assert float(cell["area"]) == pytest.approx(tables["area"])
    assert [str(found.args[0]) for found in cell.get_groups("pg_pin")] == ["VDD", "VSS"]
    for name in ("CLK", "D"):
        pin = group(cell, "pin", name)
        assert str(pin["direction"]) == "input"
        assert float(pin["rise_capacitance"]) == pytest.approx(tables["capacitance"][name]["rise"])
        assert float(pin["fall_capacitance"]) == pytest.approx(tables["capacitance"][name]["fall"])
        assert float(pin["capacitance"]) == pytest.approx(max(tables["capacitance"][name].values()))
        assert str(pin["related_power_pin"]) == '"VDD"' and str(pin["related_ground_pin"]) == '"VSS"'
    assert str(group(cell, "pin", "CLK")["clock"]) == "true"
    output = group(cell, "pin", "QN")
    assert str(output["function"]) == '"IQN"'
    assert float(output["max_capacitance"]) == pytest.approx(46.08)
    storage = group(cell, "ff")
    assert [str(name) for name in storage.args] == ["IQN", "IQNN"]
    assert str(storage["next_state"]) == '"!D"'

    # check every delay value and index
    delay = tables["delays"][0]
    written = timing(output, "rising_edge")
    assert str(written["related_pin"]) == '"CLK"' and str(written["timing_sense"]) == "non_unate"
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert group(written, table).get_array("index_1").tolist() == [delay["index_1"]]
        assert group(written, table).get_array("index_2").tolist() == [delay["index_2"]]
        for row, expected_row in zip(values(written, table), delay["states"][0][table], strict=True):
            assert all(within(value, expected) for value, expected in zip(row, expected_row, strict=True)), table

    # check every constraint value
    for entry in tables["constraints"]:
        written = timing(group(cell, "pin", "D"), entry["timing_type"])
        assert str(written["related_pin"]) == '"CLK"'
        for table in ("rise_constraint", "fall_constraint"):
            for row, expected_row in zip(values(written, table), entry[table], strict=True):
                assert all(within(value, expected) for value, expected in zip(row, expected_row, strict=True))

    # check a template a shape
    shape = f"{len(delay['index_1'])}x{len(delay['index_2'])}"
    names = [str(found.args[0]) for found in parse(path).get_groups("lu_table_template")]
    assert f"delay_template_{shape}" in names and "constraint_template_7x7" in names

    # read with both tools
    assert read_with_sta(path, tmp_path) == [CELL]
    read_with_yosys(path)


def test_tool_checks_catch_bad_library(tmp_path):
    print("checks the sta and yosys reads fail on a short row and on a cut file")
    path = tmp_path / "asap7_seq_R_tt.lib"
    write_library(TT, HEADER, [CASES / f"{CELL}.json"], [load_cell(CELL)], path)
    text = path.read_text()

    # shorten one delay row
    short = tmp_path / "short.lib"
    first_row = re.search(r'"[-0-9., ]+", \\\n', text[text.index("cell_rise ("):]).group(0)
    short.write_text(text.replace(first_row, '"1, 2", \\\n', 1))
    with pytest.raises(AssertionError, match="sta complained"):
        read_with_sta(short, tmp_path)

    # cut the file short
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(AssertionError, match="sta"):
        read_with_sta(cut, tmp_path)
    with pytest.raises(AssertionError, match="yosys"):
        read_with_yosys(cut)


def test_missing_tool_fails(tmp_path, monkeypatch):
    print("checks a read by a tool that is not on PATH fails with the tool's name")
    path = tmp_path / "asap7_seq_R_tt.lib"
    write_library(TT, HEADER, [CASES / f"{CELL}.json"], [load_cell(CELL)], path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="sta is not on PATH"):
        read_with_sta(path, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        read_with_yosys(path)


def test_yosys_maps_flip_flop(tmp_path):
    print("checks yosys dfflibmap takes the written flip-flop for a rising-edge flop")
    path = tmp_path / "asap7_seq_R_tt.lib"
    write_library(TT, HEADER, [CASES / f"{CELL}.json"], [load_cell(CELL)], path)
    result, lines = run_tool(["yosys", "-p", f"read_liberty {path}; dfflibmap -liberty {path}"], "yosys")
    assert result.returncode == 0, f"yosys exited {result.returncode}"
    assert any(f"cell {CELL}" in line and "direct match for cell type $_DFF_P_" in line for line in lines)


# header

def test_header_holds_corner_and_kit(tmp_path):
    print("checks the header holds the corner's conditions, the kit's units and thresholds, and no driver waveform")
    tables = case_tables()
    tables["corner"] = "ss"
    path = tmp_path / "asap7_seq_R_ss.lib"
    write_library(SS, HEADER, [tables], [load_cell(CELL)], path)
    text = path.read_text()
    library = parse(path)

    # check name, corner and conditions
    assert [str(name) for name in library.args] == ["asap7_seq_R_ss"]
    assert float(library["nom_voltage"]) == pytest.approx(0.63)
    assert float(library["nom_temperature"]) == pytest.approx(100)
    assert float(library["nom_process"]) == pytest.approx(1)
    conditions = group(library, "operating_conditions", "PVT_0P63V_100C")
    assert float(conditions["voltage"]) == pytest.approx(0.63)
    assert float(conditions["temperature"]) == pytest.approx(100)
    assert str(library["default_operating_conditions"]) == "PVT_0P63V_100C"
    assert re.search(r"voltage_map \(VDD, 0\.63\);", text) and re.search(r"voltage_map \(VSS, 0\);", text)
    assert float(group(library, "input_voltage")["vih"]) == pytest.approx(0.63)
    assert float(group(library, "output_voltage")["voh"]) == pytest.approx(0.63)
    assert float(group(library, "input_voltage")["vil"]) == 0

    # check units and thresholds
    for unit in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert str(library[unit]) == f'"{HEADER["units"][unit]}"', unit
    assert "capacitive_load_unit (1,ff);" in text
    for threshold, value in HEADER["thresholds"].items():
        assert float(library[threshold]) == value, threshold
    assert float(library["slew_derate_from_library"]) == 1
    assert str(library["delay_model"]) == "table_lookup"
    assert float(library["default_max_transition"]) == 320

    # check origin and waveforms
    assert "Written by wearsheet for run ci-casefile. The tables come from wearsheet's own ngspice runs." in text
    assert "normalized_driver_waveform" not in text and "driver_waveform" not in text


def test_operating_conditions_names():
    print("checks operating condition names of the corners, a negative temperature among them")
    assert operating_conditions_name(TT) == "PVT_0P70V_25C"
    assert operating_conditions_name(SS) == "PVT_0P63V_100C"
    assert operating_conditions_name({"vdd": 0.77, "temp": 0}) == "PVT_0P77V_0C"
    assert operating_conditions_name({"vdd": 0.7, "temp": -40}) == "PVT_0P70V_M40C"


def test_numbers_survive_comparison():
    print("checks written numbers stay within 0.5 ps and 1% of the measured value")
    for value in (0.0123456, 0.72, 3.14159265, 46.08, 123.456789, 4321.98765, 98765.4321, -17.654321):
        assert within(float(number(value)), value), value
        assert abs(float(number(value)) - value) <= 1e-5 * abs(value), value
    assert number(-0.0) == "0"


def test_existing_library_is_replaced(tmp_path):
    print("checks a library is replaced whole beside its Verilog include and no partial file is left")
    path = tmp_path / "asap7_seq_R_tt.lib"
    path.write_text("stale\n")
    write_library(TT, HEADER, [CASES / f"{CELL}.json"], {CELL: load_cell(CELL)}, path)
    assert path.read_text().startswith("library (asap7_seq_R_tt) {")
    assert sorted(found.name for found in tmp_path.iterdir()) == [path.name, "asap7_seq_R_tt.vh"]


# load factor

X3 = "DFFHQNx3_ASAP7_75t_R"


def scaled_tables(cell, factor):
    # The x1 case under another cell's name, with its load index scaled. Only the index is checked here.
    tables = case_tables()
    tables["cell"] = cell
    for entry in tables["delays"]:
        entry["index_2"] = [load * factor for load in entry["index_2"]]
    return tables


def test_scaled_load_index_passes(tmp_path):
    print("checks DFFHQNx3 tables whose load index is the header's times two pass and are written with that index")
    path = tmp_path / "asap7_seq_R_tt.lib"
    assert write_library(TT, HEADER, [scaled_tables(X3, 2)], [load_cell(X3)], path) == []
    output = group(group(parse(path), "cell", X3), "pin", "QN")
    loads = [load * 2 for load in HEADER["templates"]["delay_template_7x7"]["index_2"]]
    assert group(timing(output, "rising_edge"), "cell_rise").get_array("index_2").tolist() == [pytest.approx(loads)]
    assert float(output["max_capacitance"]) == pytest.approx(92.16)
    assert read_with_sta(path, tmp_path) == [X3]


@pytest.mark.parametrize("cell, factor, missing", [(X3, 1, "[92.16]"), (CELL, 2, "[0.72]")])
def test_unscaled_load_index_fails(tmp_path, cell, factor, missing):
    print(f"checks {cell} tables with the header's loads times {factor} fail, lacking the cell's kit points {missing}")
    with pytest.raises(LibertyError, match=re.escape(f"index_2 lacks the kit grid points {missing}")):
        write_library(TT, HEADER, [scaled_tables(cell, factor)], [load_cell(cell)], tmp_path / "asap7_seq_R_tt.lib")
    assert list(tmp_path.iterdir()) == []


# conditions of a constraint

def condition(name, when, rise_constraint, fall_constraint, timing_type="setup_rising"):
    return {"pin": "D", "related": "CLK", "timing_type": timing_type, "condition": name, "when": when,
            "index_1": [5, 10], "index_2": [5, 10], "rise_constraint": rise_constraint,
            "fall_constraint": fall_constraint}


def test_worse_takes_the_greater_condition():
    print("checks the worse of two conditions is the greater at each point, negative holds among them, in either order")
    low = condition("si_low", "!SI", [[10.0, -3.0], [7.0, 4.0]], [[1.0, 2.5], [-6.0, 4.0]])
    high = condition("si_high", "SI", [[9.0, -2.0], [8.0, 4.0]], [[2.0, 2.0], [-5.5, 3.0]])
    for conditions in ([low, high], [high, low]):
        assert worse(conditions) == {"rise_constraint": [[10.0, -2.0], [8.0, 4.0]],
                                     "fall_constraint": [[2.0, 2.5], [-5.5, 4.0]]}


def test_worse_refuses_unequal_shapes():
    print("checks conditions whose tables differ in rows or in columns are refused, in either order, and none at all")
    square = condition("square", "!SI", [[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 4.0]])
    narrow = condition("narrow", "SI", [[1.0], [3.0]], [[1.0], [3.0]])
    short = condition("short", "SI", [[1.0, 2.0]], [[1.0, 2.0]])
    for other in (narrow, short):
        for conditions in ([square, other], [other, square]):
            with pytest.raises(LibertyError, match="rise_constraint tables differ in shape"):
                worse(conditions)
    with pytest.raises(LibertyError, match="constraint has no conditions"):
        worse([])


def test_worse_refuses_a_ragged_table():
    print("checks a condition whose later row is longer or shorter than its first is refused, in either order")
    square = condition("square", "!SI", [[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 4.0]])
    for row in ([3.0, 4.0, 99.0], [3.0]):
        ragged = condition("ragged", "SI", [[1.0, 2.0], row], [[1.0, 2.0], [3.0, 4.0]])
        for conditions in ([square, ragged], [ragged, square]):
            with pytest.raises(LibertyError, match="rise_constraint"):
                worse(conditions)


def test_constraint_groups_refuse_conditions_on_other_indices():
    print("checks two conditions of one constraint whose data slews differ are refused, not merged point by point")
    low = condition("si_low", "!SI", [[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 4.0]])
    high = condition("si_high", "SI", [[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 4.0]])
    high["index_1"] = [5, 20]
    for conditions in ([low, high], [high, low]):
        with pytest.raises(LibertyError, match="index_1"):
            constraint_groups(conditions)


def test_constraint_groups_of_one_condition_without_when():
    print("checks a constraint with one condition and no when is written as one group, as it is")
    entry = condition("data", "", [[1.0, 2.0], [3.0, 4.0]], [[5.0, 6.0], [7.0, 8.0]])
    assert constraint_groups([entry]) == [entry]
    del entry["when"]
    (written,) = constraint_groups([entry])
    assert written["when"] == "" and written["rise_constraint"] == [[1.0, 2.0], [3.0, 4.0]]


def test_constraint_groups_of_one_condition_with_when():
    print("checks a constraint with one condition that has a when is written with it, and once more without it")
    entry = condition("se_low", "!SE", [[1.0, 2.0], [3.0, 4.0]], [[5.0, 6.0], [7.0, 8.0]])
    written, plain = constraint_groups([entry])
    assert written == entry
    assert plain["when"] == "" and plain["rise_constraint"] == entry["rise_constraint"]
    assert plain["fall_constraint"] == entry["fall_constraint"]


def test_constraint_groups_of_two_conditions():
    print("checks two conditions are written with their whens and a third group without a when at the worse value, "
          "and a hold of the same pin apart from them")
    low = condition("si_low", "!SI", [[10.0, -3.0], [7.0, 4.0]], [[1.0, 2.5], [-6.0, 4.0]])
    high = condition("si_high", "SI", [[9.0, -2.0], [8.0, 4.0]], [[2.0, 2.0], [-5.5, 3.0]])
    hold = condition("data", "", [[-1.0, -1.0], [-1.0, -1.0]], [[-2.0, -2.0], [-2.0, -2.0]], "hold_rising")
    groups = constraint_groups([low, high, hold])
    assert [(group["timing_type"], group["when"]) for group in groups] == [
        ("setup_rising", "!SI"), ("setup_rising", "SI"), ("setup_rising", ""), ("hold_rising", "")]
    assert groups[0] == low and groups[1] == high and groups[3] == hold
    plain = groups[2]
    assert (plain["pin"], plain["related"], plain["index_1"], plain["index_2"]) == ("D", "CLK", [5, 10], [5, 10])
    assert plain["rise_constraint"] == [[10.0, -2.0], [8.0, 4.0]]
    assert plain["fall_constraint"] == [[2.0, 2.5], [-5.5, 4.0]]


# clock gate and scan flip-flop

GATE = "ICGx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"


def kit_table(base, crossing=None):
    """A 7x7 table whose every value differs, made up for the writer tests alone

    With a crossing of 0 or 1 the table is 3 ps higher on alternate points, so that two tables of different
    crossings are each the greater at half the points."""
    table = [[base + 2.0 * row + 0.5 * column for column in range(7)] for row in range(7)]
    if crossing is not None:
        for row in range(7):
            for column in range(7):
                table[row][column] += 3.0 * ((row + column + crossing) % 2)
    return table


def flat(table):
    return [value for row in table for value in row]


def made_tables(name):
    """A table set of a shipped description on the kit grid, one entry a delay arc and a constraint condition"""
    description = load_cell(name)
    delay = HEADER["templates"]["delay_template_7x7"]
    constraint = HEADER["templates"]["constraint_template_7x7"]
    whens = {state["name"]: state.get("when", "") for state in description["state"]}

    # delays, each side state slower than the one before
    delays = []
    for arc in description["delay"]:
        states = [state(name, kit_table(20.0 + offset), kit_table(10.0 + offset), kit_table(25.0 + offset),
                        kit_table(12.0 + offset)) for offset, name in enumerate(arc["states"])]
        delays.append({"related": arc["related"], "output": arc["output"], "timing_type": arc["timing_type"],
                       "timing_sense": arc["timing_sense"], "when": "", "index_1": list(delay["index_1"]),
                       "index_2": load_index(description, delay["index_2"]), "states": states})

    # constraints, one entry a condition
    constraints = []
    for arc in description["constraint"]:
        for offset, condition_name in enumerate(arc["states"]):
            for timing_type in arc["types"]:
                sign = 1.0 if timing_type.startswith("setup") else -1.0
                constraints.append({"pin": arc["pin"], "related": arc["related"], "timing_type": timing_type,
                                    "condition": condition_name, "when": whens[condition_name],
                                    "index_1": list(constraint["index_1"]), "index_2": list(constraint["index_2"]),
                                    "trials": {}, "rise_constraint": kit_table(sign * 30.0, offset % 2),
                                    "fall_constraint": kit_table(sign * 28.0, 1 - offset % 2)})

    capacitance = {pin: {"rise": 0.5, "fall": 0.45} for pin in inputs(description)}
    return {"cell": name, "corner": "tt", "run": "ci-made", "area": 0.3, "capacitance": capacitance,
            "delays": delays, "constraints": constraints, "failed": []}


def written_cell(tmp_path, name, tables=None):
    path = tmp_path / "asap7_seq_R_tt.lib"
    assert write_library(TT, HEADER, [tables or made_tables(name)], [load_cell(name)], path) == []
    return path, group(parse(path), "cell", name)


def timings(pin, timing_type):
    return [found for found in pin.get_groups("timing") if str(found["timing_type"]) == timing_type]


def test_clock_gate_is_written_with_its_statetable(tmp_path):
    print(f"checks {GATE} is written with clock_gating_integrated_cell, its internal pin without power pins, "
          "its clock gate pins and the statetable row by row")
    path, cell = written_cell(tmp_path, GATE)
    text = path.read_text()
    assert str(cell["clock_gating_integrated_cell"]).strip('"') == "latch_posedge_precontrol"

    # check the internal pin
    internal = group(cell, "pin", "IQ")
    assert str(internal["direction"]) == "internal" and str(internal["internal_node"]) == '"IQ"'
    assert internal.get("related_power_pin") is None and internal.get("related_ground_pin") is None
    assert internal.get("capacitance") is None and internal.get_groups("timing") == []

    # check the clock gate pins
    for pin, role in (("CLK", "clock_gate_clock_pin"), ("ENA", "clock_gate_enable_pin"),
                      ("SE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")):
        assert str(group(cell, "pin", pin)[role]) == "true", pin
    assert str(group(cell, "pin", "GCLK")["state_function"]) == '"CLK & IQ"'

    # check the statetable
    table = group(cell, "statetable")
    assert [str(name) for name in table.args] == ['"CLK ENA SE"', '"IQ"']
    rows = [row.strip() for row in str(table["table"]).strip('"').replace("\\\n", "").split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    assert 'statetable ("CLK ENA SE", "IQ") {' in text
    assert 'table : "L L L : - : L, \\\n               L L H : - : H, \\\n' in text


def test_combinational_edges_hold_their_own_tables(tmp_path):
    print(f"checks the combinational_rise arc of {GATE} holds only cell_rise and rise_transition, "
          "and combinational_fall only cell_fall and fall_transition")
    tables = made_tables(GATE)
    _, cell = written_cell(tmp_path, GATE, tables)
    output = group(cell, "pin", "GCLK")
    for entry, kept in ((tables["delays"][0], ("cell_rise", "rise_transition")),
                        (tables["delays"][1], ("cell_fall", "fall_transition"))):
        written = timing(output, entry["timing_type"])
        assert str(written["related_pin"]) == '"CLK"' and str(written["timing_sense"]) == "positive_unate"
        assert sorted(found.group_name for found in written.groups) == sorted(kept)

        # The last side state is the slowest everywhere.
        for table in kept:
            assert flat(values(written, table)) == pytest.approx(flat(entry["states"][-1][table])), table


ENABLING = ["enable", "both", "test"]


@pytest.mark.parametrize("order", [ENABLING, ENABLING[::-1]])
def test_clock_gate_delay_is_slowest_enabling_state(tmp_path, order):
    print(f"checks the written {GATE} clock to GCLK tables hold the slowest of the three enabling states at each "
          f"point, with the states in the order {' '.join(order)}")
    tables = made_tables(GATE)
    for entry in tables["delays"]:
        # Each state is the slowest at its own third of the points, another third for each edge, with the
        # fastest slew there, so that a slew taken from another state shows.
        states = {name: state(name, kit_table(20.0), kit_table(10.0), kit_table(25.0), kit_table(12.0))
                  for name in order}
        for index, name in enumerate(ENABLING):
            for row in range(7):
                for column in range(7):
                    if (row + column) % 3 == index:
                        states[name]["cell_rise"][row][column] += 3.0 + index
                        states[name]["rise_transition"][row][column] -= 2.0
                    if (2 * row + column) % 3 == index:
                        states[name]["cell_fall"][row][column] += 4.0 + index
                        states[name]["fall_transition"][row][column] -= 1.5
        entry["states"] = list(states.values())
    _, cell = written_cell(tmp_path, GATE, tables)

    # check every point
    output = group(cell, "pin", "GCLK")
    rising, falling = timing(output, "combinational_rise"), timing(output, "combinational_fall")
    written = {table: values(rising, table) for table in ("cell_rise", "rise_transition")}
    written.update({table: values(falling, table) for table in ("cell_fall", "fall_transition")})
    base = kit_table(0.0)
    for row in range(7):
        for column in range(7):
            point, here = (row, column), base[row][column]
            assert written["cell_rise"][row][column] == pytest.approx(23.0 + here + (row + column) % 3), point
            assert written["rise_transition"][row][column] == pytest.approx(8.0 + here), point
            assert written["cell_fall"][row][column] == pytest.approx(29.0 + here + (2 * row + column) % 3), point
            assert written["fall_transition"][row][column] == pytest.approx(10.5 + here), point


def test_clock_gate_constraints_written_with_and_without_when(tmp_path):
    print(f"checks each {GATE} constraint is written under its condition's when and once without a when")
    tables = made_tables(GATE)
    _, cell = written_cell(tmp_path, GATE, tables)
    for entry in tables["constraints"]:
        found = timings(group(cell, "pin", entry["pin"]), entry["timing_type"])
        assert sorted(str(written.get("when", "")) for written in found) == ["", f'"{entry["when"]}"']
        for written in found:
            assert flat(values(written, "rise_constraint")) == pytest.approx(flat(entry["rise_constraint"]))
            assert flat(values(written, "fall_constraint")) == pytest.approx(flat(entry["fall_constraint"]))


def test_scan_constraints_written_with_the_worse_condition(tmp_path):
    print(f"checks each {SCAN} constraint is written under both of its conditions and once more without a when "
          "at the greater of the two")
    tables = made_tables(SCAN)
    _, cell = written_cell(tmp_path, SCAN, tables)
    for arc in load_cell(SCAN)["constraint"]:
        for timing_type in arc["types"]:
            entries = [entry for entry in tables["constraints"]
                       if entry["pin"] == arc["pin"] and entry["timing_type"] == timing_type]
            found = {str(written.get("when", "")).strip('"'): written
                     for written in timings(group(cell, "pin", arc["pin"]), timing_type)}
            assert sorted(found) == sorted(["", *(entry["when"] for entry in entries)])
            for table in ("rise_constraint", "fall_constraint"):
                for entry in entries:
                    assert flat(values(found[entry["when"]], table)) == pytest.approx(flat(entry[table]))

                # Each condition is the greater at half the points.
                greater = [max(points) for points in zip(*(flat(entry[table]) for entry in entries))]
                assert all(greater != flat(entry[table]) for entry in entries)
                assert flat(values(found[""], table)) == pytest.approx(greater), (arc["pin"], timing_type, table)


CONDITION_GARBLES = {
    "unknown condition": (GATE, "condition enable when '!SE' is not one of the description's"),
    "wrong when": (GATE, "condition se_low when 'SE' is not one of the description's"),
    "no condition of two": (SCAN, "condition None when '!SE & !SI' is not one of the description's"),
    "condition twice": (SCAN, "setup_rising D to CLK: condition d_si_high is given twice"),
    "missing condition": (SCAN, "have no hold_rising SI to CLK under condition si_d_high"),
}


def garble_condition(kind, tables):
    constraints = tables["constraints"]
    if kind == "unknown condition":
        constraints[0]["condition"] = "enable"
    elif kind == "wrong when":
        constraints[0]["when"] = "SE"
    elif kind == "no condition of two":
        del constraints[0]["condition"]
    elif kind == "condition twice":
        constraints.append(copy.deepcopy(constraints[2]))
    elif kind == "missing condition":
        (entry,) = [entry for entry in constraints if entry["pin"] == "SI" and entry["timing_type"] == "hold_rising"
                    and entry["condition"] == "si_d_high"]
        constraints.remove(entry)


@pytest.mark.parametrize("kind", CONDITION_GARBLES)
def test_constraint_condition_refused(tmp_path, kind):
    name, words = CONDITION_GARBLES[kind]
    print(f"checks {name} tables with a constraint's {kind} raise '{words}' and write nothing")
    tables = made_tables(name)
    garble_condition(kind, tables)
    with pytest.raises(LibertyError, match=re.escape(words)):
        write_library(TT, HEADER, [tables], [load_cell(name)], tmp_path / "asap7_seq_R_tt.lib")
    assert list(tmp_path.iterdir()) == []


def test_only_condition_may_go_unnamed(tmp_path):
    print(f"checks a {GATE} entry without a condition is taken under its constraint's only one")
    tables = made_tables(GATE)
    for entry in tables["constraints"]:
        del entry["condition"]
    _, cell = written_cell(tmp_path, GATE, tables)
    assert len(timings(group(cell, "pin", "ENA"), "setup_rising")) == 2


@pytest.mark.parametrize("name", [GATE, SCAN])
def test_new_cell_library_is_read_by_tools(tmp_path, name):
    print(f"checks sta and yosys read the library of {name} cleanly")
    path, _ = written_cell(tmp_path, name)
    assert read_with_sta(path, tmp_path) == [name]
    read_with_yosys(path)
