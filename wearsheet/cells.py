"""Cell descriptions"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

KINDS = {"flip-flop", "latch", "clock-gate"}
SENSES = {"direct", "inverted"}
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational"}
CONSTRAINT_TYPES = {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}

# storage pins that each group must name
STORAGE_PINS = {"ff": ("clocked_on",), "latch": ("enable", "data_in")}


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
    states = {state["name"] for state in cell["state"]}
    for state in cell["state"]:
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

    # check the storage group names its pins
    storage = cell["storage"]
    for key in STORAGE_PINS.get(storage.get("group"), ()):
        if key not in storage:
            raise CellError(f"{path}: {storage['group']} group has no '{key}'")
        if not isinstance(storage[key], str) or storage[key].lstrip("!") not in pins:
            raise CellError(f"{path}: {storage['group']} {key} names unknown pin {storage[key]}")

    # check the load factor
    factor = cell.get("load_factor", 1)
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise CellError(f"{path}: load_factor {factor!r} is not a positive number")


def inputs(cell):
    return [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]


def load_index(cell, header_loads):
    """The cell's load index, the header's scaled by the factor of a cell that drives more than its grid"""
    factor = cell.get("load_factor", 1)
    return [load * factor for load in header_loads]


def outputs(cell):
    return [pin for pin, entry in cell["pins"].items() if entry["direction"] == "output"]
