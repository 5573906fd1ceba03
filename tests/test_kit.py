"""Kit reading tests"""

import json
import re
import shutil
from pathlib import Path

import pytest

from wearsheet import kit
from wearsheet.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
CELL = "DFFHQNx1_ASAP7_75t_R"


def flat(files):
    for key, value in files.items():
        if isinstance(value, dict):
            for process, path in value.items():
                yield f"{key} {process}", path
        else:
            yield key, value


def mirror(tmp_path, monkeypatch, missing=None, replaced=None):
    # Link every kit file into a temporary kit, leaving one out or putting a case in its place.
    real = dict(flat(kit.kit_files()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    copies = dict(flat(kit.kit_files()))
    for key, path in copies.items():
        if key == missing:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        if replaced and key in replaced:
            shutil.copy(replaced[key], path)
        else:
            path.symlink_to(real[key])
    return copies


def empty_build(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    return build


def assert_untouched(build):
    assert list(build.iterdir()) == []


def header_variant(tmp_path, old, new):
    text = (CASES / "header.lib").read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


# Failures

@pytest.mark.parametrize("missing", ["netlist", "lef", "headers TT", "cards TT", "osdi"])
def test_missing_file(tmp_path, monkeypatch, missing):
    print(f"setup at tt with the kit's {missing} file missing fails naming it and writes nothing")
    copies = mirror(tmp_path, monkeypatch, missing=missing)
    build = empty_build(tmp_path)
    with pytest.raises(KitError, match=re.escape(str(copies[missing]))):
        kit.setup(CELL, "tt", build=build)
    assert_untouched(build)


def test_empty_kit_folders(tmp_path, monkeypatch):
    print("each reader fails naming its file when PDK_ROOT and FLOW_HOME are empty folders")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    files = kit.kit_files()
    with pytest.raises(KitError, match=re.escape(str(files["netlist"]))):
        kit.read_subckt(CELL)
    with pytest.raises(KitError, match=re.escape(str(files["headers"]["SS"]))):
        kit.read_header("ss")
    with pytest.raises(KitError, match=re.escape(str(files["lef"]))):
        kit.read_area(CELL)


def test_unknown_cell(tmp_path):
    print("an unknown cell fails naming the netlist and the LEF, and setup writes nothing")
    files = kit.kit_files()
    with pytest.raises(KitError, match=re.escape(f"{files['netlist']}: no .subckt NOCELLx1_ASAP7_75t_R")):
        kit.read_subckt("NOCELLx1_ASAP7_75t_R")
    with pytest.raises(KitError, match=re.escape(f"{files['lef']}: no macro NOCELLx1_ASAP7_75t_R")):
        kit.read_area("NOCELLx1_ASAP7_75t_R")
    build = empty_build(tmp_path)
    with pytest.raises(KitError, match=re.escape(str(files["netlist"]))):
        kit.setup("NOCELLx1_ASAP7_75t_R", "tt", build=build)
    assert_untouched(build)


def test_unknown_kit():
    print("the kit name nokit fails naming it")
    with pytest.raises(KitError, match="nokit"):
        kit.kit_files("nokit")


def test_unknown_corner(tmp_path):
    print("the unknown corner tt_0p99 fails naming it in corner, read_header and setup")
    with pytest.raises(KitError, match="tt_0p99"):
        kit.corner("tt_0p99")
    with pytest.raises(KitError, match="tt_0p99"):
        kit.read_header("tt_0p99")
    build = empty_build(tmp_path)
    with pytest.raises(KitError, match="tt_0p99"):
        kit.setup(CELL, "tt_0p99", build=build)
    assert_untouched(build)


def test_garbled_header(tmp_path, monkeypatch):
    print("a header with a broken group fails naming the file, and setup writes nothing")
    copies = mirror(tmp_path, monkeypatch, replaced={"headers TT": CASES / "broken_group.lib"})
    with pytest.raises(KitError, match=re.escape(f"{copies['headers TT']}: header does not parse")):
        kit.read_header("tt")
    build = empty_build(tmp_path)
    with pytest.raises(KitError, match=re.escape(str(copies["headers TT"]))):
        kit.setup(CELL, "tt", build=build)
    assert_untouched(build)


@pytest.mark.parametrize("old, new, message", [
    ('  time_unit : "1ps";\n', "", "time_unit"),
    ('time_unit : "1ps"', 'time_unit : "ps"', "not a unit"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (ff);", "capacitive_load_unit"),
    ("  slew_derate_from_library : 0.5;\n", "", "slew_derate_from_library"),
    ("  nom_voltage : 0.65;\n", "", "nom_voltage"),
    ("input_threshold_pct_rise : 55", "input_threshold_pct_rise : high", "not a number"),
    ("    vih : 0.6;\n", "", "vih"),
    ("output_voltage (case_output)", "output_level (case_output)", "output_voltage"),
    ("lu_table_template (constraint_template_7x7)", "lu_table_template (constraint_template_6x6)",
     "constraint_template_7x7"),
    ('    index_2 ("0.5, 1, 2, 4, 8, 16, 32");\n', "", "index_2"),
    ("  cell (NOTREAD) {\n    this group is cut away before parsing ( so it is never read\n  }\n", "",
     "no cell group"),
])
def test_header_missing_item(tmp_path, monkeypatch, old, new, message):
    print(f"a header case with {old.strip()[:40]!r} changed to {new.strip()[:40]!r} fails naming the file and '{message}'")
    copies = mirror(tmp_path, monkeypatch, replaced={"headers TT": header_variant(tmp_path, old, new)})
    with pytest.raises(KitError, match=re.escape(str(copies["headers TT"])) + ".*" + message):
        kit.read_header("tt")


@pytest.mark.parametrize("grid, message", [
    ("1.5, 3, 6, 12, 24, 48", "6 points"),
    ("1.5, 3, 6, 12, 24, 48, 96, 192", "8 points"),
    ("1.5, 3, 6, 12, 12, 48, 96", "does not increase"),
    ("1.5, 3, 6, 12, 11.9, 48, 96", "does not increase"),
    ("1.5, 3, 6, 12, 24, 48, ninety", "not a number"),
])
def test_header_grid(tmp_path, monkeypatch, grid, message):
    print(f"a delay index_1 of ({grid}) is refused: {message}")
    variant = header_variant(tmp_path, '"1.5, 3, 6, 12, 24, 48, 96"', f'"{grid}"')
    copies = mirror(tmp_path, monkeypatch, replaced={"headers TT": variant})
    with pytest.raises(KitError, match=re.escape(str(copies["headers TT"])) + ".*" + message):
        kit.read_header("tt")


# Header reading

def test_header_case(tmp_path, monkeypatch):
    print("the header case reads item by item, and its garbled cell group is never parsed")
    copies = mirror(tmp_path, monkeypatch, replaced={"headers TT": CASES / "header.lib"})
    header = kit.read_header("tt")
    assert header["file"] == str(copies["headers TT"])
    assert header["units"] == {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
                               "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm",
                               "capacitive_load_unit": [1, "ff"]}
    assert header["thresholds"] == {
        "input_threshold_pct_rise": 55, "input_threshold_pct_fall": 45,
        "output_threshold_pct_rise": 52, "output_threshold_pct_fall": 48,
        "slew_lower_threshold_pct_rise": 15, "slew_lower_threshold_pct_fall": 20,
        "slew_upper_threshold_pct_rise": 85, "slew_upper_threshold_pct_fall": 80,
    }
    assert header["slew_derate_from_library"] == 0.5
    assert header["nominal"] == {"process": 1, "voltage": 0.65, "temperature": 40}
    assert header["delay_model"] == "table_lookup"
    assert header["default_max_transition"] == 640
    assert header["input_voltage"] == {"name": "case_input", "vil": 0.1, "vih": 0.6, "vimin": -0.05, "vimax": 0.7}
    assert header["output_voltage"] == {"name": "case_output", "vol": 0.05, "voh": 0.55, "vomin": 0, "vomax": 0.65}
    assert header["templates"]["delay_template_7x7"] == {
        "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
        "index_1": [1.5, 3, 6, 12, 24, 48, 96], "index_2": [0.5, 1, 2, 4, 8, 16, 32],
    }
    assert header["templates"]["constraint_template_7x7"] == {
        "variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition",
        "index_1": [1, 2, 4, 8, 16, 32, 64], "index_2": [3, 6, 12, 24, 48, 96, 192],
    }
    json.dumps(header)


def test_kit_header():
    print("the kit's TT header: 7-point increasing grids, 1ps, thresholds 50/10/90, derate 1, 0.7 V")
    header = kit.read_header("tt")
    for name in ("delay_template_7x7", "constraint_template_7x7"):
        for key in ("index_1", "index_2"):
            grid = header["templates"][name][key]
            print(f"  {name} {key}: {grid}")
            assert len(grid) == 7
            assert all(later > earlier for earlier, later in zip(grid, grid[1:]))
    assert header["units"]["time_unit"] == "1ps"
    for name, value in header["thresholds"].items():
        expected = 10 if "lower" in name else 90 if "upper" in name else 50
        assert value == expected, name
    assert header["slew_derate_from_library"] == 1
    assert header["nominal"]["voltage"] == 0.7
    json.dumps(header)


@pytest.mark.parametrize("name", ["ss", "ff", "tt_0p63", "tt_0p77"])
def test_kit_header_corners(name):
    settings = kit.corner(name)
    print(f"the header of {name} is the kit's {settings.process} file")
    header = kit.read_header(name)
    assert header["file"] == str(kit.kit_files()["headers"][settings.process])
    if settings.kit_tables:
        assert header["nominal"]["voltage"] == settings.vdd
        assert header["nominal"]["temperature"] == settings.temperature


# Corners, netlist and area

def test_corners():
    print("the corner table: five corners, their cards, supplies, temperatures and kit tables")
    table = {name: (entry.process, entry.vdd, entry.temperature, entry.kit_tables) for name, entry in kit.CORNERS.items()}
    assert table == {
        "tt": ("TT", 0.70, 25, True),
        "ss": ("SS", 0.63, 100, True),
        "ff": ("FF", 0.77, 0, True),
        "tt_0p63": ("TT", 0.63, 25, False),
        "tt_0p77": ("TT", 0.77, 25, False),
    }
    assert kit.corner("tt_0p77").card == kit.kit_files()["cards"]["TT"]
    assert kit.corner("ss").card.name == "7nm_SS.pm"


def test_read_subckt():
    print("the DFFHQNx1 subckt comes with its 15 PM_ subcircuits and no continuation line")
    subckt = kit.read_subckt(CELL)
    lines = subckt.splitlines()
    names = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert names[-1] == CELL
    assert len(names) == 16 and all(name.startswith(f"PM_{CELL}%") for name in names[:-1])
    assert lines.count(".ends") == 16
    assert not any(line.startswith("+") for line in lines)
    instanced = {line.split()[-1] for line in lines if line.startswith("x")}
    assert instanced == set(names[:-1])


def test_read_subckt_case(tmp_path, monkeypatch):
    print("the netlist case gives TWO with the PM_ subcircuit it instantiates and no other")
    mirror(tmp_path, monkeypatch, replaced={"netlist": CASES / "cells.sp"})
    lines = kit.read_subckt("TWO").splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt PM_TWO%A vss 1 2", ".subckt TWO VSS VDD A Y"]
    assert "x_PM_TWO%A vss A N_M0_g PM_TWO%A" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("old, new, message", [
    ("r1 N_M0_g N_M1_g 0.5\n.ends\n", "r1 N_M0_g N_M1_g 0.5\n", "TWO has no .ends"),
    (".subckt PM_OTHER%B vss 1 2\n", ".subckt TWO VSS\n.ends\n.subckt PM_OTHER%B vss 1 2\n", "TWO is defined twice"),
    ("+ PM_TWO%A", "+ PM_MISSING%A", "TWO instantiates PM_MISSING%A, which is not a PM_ subcircuit"),
    ("+ PM_TWO%A", "+ TWO", "TWO instantiates TWO, which is not a PM_ subcircuit"),
    ("r1 1 2 0.5\n.ends\n\n.subckt TWO", "r1 1 2 0.5\n\n.subckt TWO", ".subckt TWO opens inside PM_OTHER%B"),
    ("* Netlist case", "+ Netlist case", "continuation"),
])
def test_garbled_netlist(tmp_path, monkeypatch, old, new, message):
    print(f"a netlist case garbled to raise '{message}' fails naming the file")
    text = (CASES / "cells.sp").read_text()
    assert old in text
    variant = tmp_path / "variant.sp"
    variant.write_text(text.replace(old, new, 1))
    copies = mirror(tmp_path, monkeypatch, replaced={"netlist": variant})
    with pytest.raises(KitError, match=re.escape(f"{copies['netlist']}: ") + ".*" + re.escape(message)):
        kit.read_subckt("TWO")


def test_area():
    print("the area of DFFHQNx1 is positive and equals the LEF's width times height")
    width = height = None
    inside = False
    for line in kit.kit_files()["lef"].read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", CELL]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            width, height = float(fields[1]), float(fields[3])
            break
    print(f"  SIZE {width} BY {height}")
    area = kit.read_area(CELL)
    assert area > 0
    assert area == width * height


def test_area_without_size(tmp_path, monkeypatch):
    print("a macro without SIZE fails naming the LEF")
    copies = mirror(tmp_path, monkeypatch, replaced={"lef": CASES / "no_size.lef"})
    with pytest.raises(KitError, match=re.escape(f"{copies['lef']}: macro {CELL} has no SIZE")):
        kit.read_area(CELL)


# Setup

def test_setup(tmp_path):
    print("setup of DFFHQNx1 at tt writes the fresh netlist and the kit description, nothing else")
    build = empty_build(tmp_path)
    paths = kit.setup(CELL, "tt", build=build)
    assert paths == {"netlist": build / "netlist" / "tt" / f"{CELL}.sp", "kit": build / "kit" / "tt" / f"{CELL}.json"}
    assert sorted(path.name for path in build.rglob("*") if path.is_file()) == [f"{CELL}.json", f"{CELL}.sp"]

    # check the description
    description = json.loads(paths["kit"].read_text())
    assert description["ports"] == ["VSS", "VDD", "CLK", "D", "QN"]
    assert len(description["transistors"]) == 24
    assert {device["type"] for device in description["transistors"]} == {"nmos", "pmos"}
    assert description["area"] == kit.read_area(CELL)
    assert description["header"]["nominal"]["voltage"] == 0.7
    assert description["corner"]["vdd"] == 0.7

    # check the netlist
    lines = paths["netlist"].read_text().splitlines()
    assert lines[0] == "* Written by wearsheet from the kit's netlist asap7sc7p5t_28_R.sp"
    sources = [line for line in lines if line.startswith("VBTI_")]
    assert len(sources) == 24
    assert all(line.endswith(" DC 0.0") for line in sources)


def test_setup_write_failure(tmp_path):
    print("setup whose kit folder is blocked by a file fails naming it and leaves no netlist behind")
    build = empty_build(tmp_path)
    (build / "kit").write_text("")
    with pytest.raises(KitError, match=re.escape(str(build / "kit" / "tt" / f"{CELL}.json"))):
        kit.setup(CELL, "tt", build=build)
    assert [path.name for path in build.rglob("*")] == ["kit"]
