"""Cell descriptions"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

KINDS = {"flip-flop", "latch", "clock-gate"}
SENSES = {"direct", "inverted"}
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "combinational_rise", "combinational_fall"}
CONSTRAINT_TYPES = {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}

DIRECTIONS = {"input", "output", "internal"}

# storage pins that each group must name
STORAGE_PINS = {"ff": ("clocked_on",), "latch": ("enable", "data_in")}

# Liberty's statetable values: inputs, the present state and the next state of a row
INPUT_VALUES = {"L", "H", "-", "R", "F", "~R", "~F"}
STATE_VALUES = {"L", "H", "-"}
NEXT_VALUES = {"L", "H", "-", "N", "X"}

# pin attributes that a clock gate must set on one pin each
CLOCK_GATE_PINS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


class CellError(Exception):
    pass


def load_cell(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"{path}: no description of cell {name}")

    # read the description
    try:
        with open(path, "rb") as handle:
            cell = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    check_cell(cell, path)
    return cell


def check_cell(cell, path):
    # check the fields each step reads
    for key in ("name", "kind", "clock", "pins", "storage", "state", "delay", "constraint", "capacitance"):
        if key not in cell:
            raise CellError(f"{path}: missing '{key}'")
    if cell["kind"] not in KINDS:
        raise CellError(f"{path}: unknown kind '{cell['kind']}'")

    # check every name against the pins
    pins = cell["pins"]
    for pin, entry in pins.items():
        if entry.get("direction") not in DIRECTIONS:
            raise CellError(f"{path}: pin {pin} has unknown direction '{entry.get('direction')}'")
    states = {state["name"] for state in cell["state"]}
    for state in cell["state"]:
        if not isinstance(state.get("when", ""), str):
            raise CellError(f"{path}: state {state['name']} has when {state['when']!r}, not a condition")
        for pin in [state["stores"], *state["held"], *state["outputs"]]:
            if pin not in pins:
                raise CellError(f"{path}: state {state['name']} names unknown pin {pin}")
        for sense in state["outputs"].values():
            if sense not in SENSES:
                raise CellError(f"{path}: state {state['name']} has unknown sense '{sense}'")
    for arc in cell["delay"] + cell["constraint"]:
        for pin in (arc.get("pin"), arc["related"], arc["output"]):
            if pin is not None and pin not in pins:
                raise CellError(f"{path}: arc names unknown pin {pin}")
        for state in arc["states"]:
            if state not in states:
                raise CellError(f"{path}: arc names unknown state {state}")
    for entry in cell["capacitance"]:
        if entry["pin"] not in pins:
            raise CellError(f"{path}: capacitance of unknown pin {entry['pin']}")

    # check the timing types
    for arc in cell["delay"]:
        if arc.get("timing_type") not in DELAY_TYPES:
            raise CellError(f"{path}: delay {arc['related']} to {arc['output']} has unknown timing type "
                            f"'{arc.get('timing_type')}'")
    for arc in cell["constraint"]:
        for timing_type in arc["types"]:
            if timing_type not in CONSTRAINT_TYPES:
                raise CellError(f"{path}: constraint of {arc['pin']} has unknown timing type '{timing_type}'")

    # check each condition of a constraint stores its pin, and that two conditions differ
    by_name = {state["name"]: state for state in cell["state"]}
    for arc in cell["constraint"]:
        conditions = [by_name[name] for name in arc["states"]]
        for state in conditions:
            if state["stores"] != arc["pin"]:
                raise CellError(f"{path}: constraint of {arc['pin']} names state {state['name']}, which stores "
                                f"{state['stores']}")
        whens = [state.get("when", "") for state in conditions]
        if len(conditions) > 1 and (len(set(whens)) != len(whens) or "" in whens):
            raise CellError(f"{path}: constraint of {arc['pin']} has conditions without a when of their own")

    # check the storage group names its pins
    storage = cell["storage"]
    for key in STORAGE_PINS.get(storage.get("group"), ()):
        if key not in storage:
            raise CellError(f"{path}: {storage['group']} group has no '{key}'")
        if not isinstance(storage[key], str) or storage[key].lstrip("!") not in pins:
            raise CellError(f"{path}: {storage['group']} {key} names unknown pin {storage[key]}")

    if storage.get("group") == "statetable":
        statetable_rows(storage, pins, path)
    if cell["kind"] == "clock-gate":
        check_clock_gate(cell, path)

    # check the load factor
    factor = cell.get("load_factor", 1)
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise CellError(f"{path}: load_factor {factor!r} is not a positive number")


def statetable_rows(storage, pins, path):
    """The rows of a statetable group as (inputs, present state, next state), each a list of values"""
    names = storage.get("names")
    if (not isinstance(names, list) or len(names) != 2
            or not all(isinstance(group, list) and group and all(isinstance(name, str) for name in group)
                       for group in names)):
        raise CellError(f"{path}: statetable names {names!r} are not a list of inputs and a list of nodes")
    input_names, node_names = names
    for name in input_names + node_names:
        if name not in pins:
            raise CellError(f"{path}: statetable names unknown pin {name}")
    table = storage.get("table")
    if not isinstance(table, str) or not table.strip():
        raise CellError(f"{path}: statetable has no table")

    # read each row
    rows = []
    for text in table.split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3:
            raise CellError(f"{path}: statetable row '{text.strip()}' is not inputs : state : next state")
        given, present, following = parts
        if (len(given) != len(input_names) or len(present) != len(node_names) or len(following) != len(node_names)
                or not set(given) <= INPUT_VALUES or not set(present) <= STATE_VALUES
                or not set(following) <= NEXT_VALUES):
            raise CellError(f"{path}: statetable row '{text.strip()}' does not fit {' '.join(input_names)} : "
                            f"{' '.join(node_names)}")
        rows.append((given, present, following))
    return rows


def check_clock_gate(cell, path):
    # one pin for each role
    for role in CLOCK_GATE_PINS:
        marked = [pin for pin, entry in cell["pins"].items() if entry.get(role) is True]
        if len(marked) != 1:
            raise CellError(f"{path}: a clock gate needs one pin with {role}, not {len(marked)}")
    if not isinstance(cell.get("clock_gating_integrated_cell"), str):
        raise CellError(f"{path}: a clock gate needs clock_gating_integrated_cell")


def condition_words(when):
    """A condition as words to follow a table's name, empty where there is none"""
    return f" when {when}" if when else ""


def inputs(cell):
    return [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]


def load_index(cell, header_loads):
    """The cell's load index, the header's scaled by the factor of a cell that drives more than its grid"""
    factor = cell.get("load_factor", 1)
    return [load * factor for load in header_loads]


def outputs(cell):
    return [pin for pin, entry in cell["pins"].items() if entry["direction"] == "output"]
