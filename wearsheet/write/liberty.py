"""Liberty writer"""

import json
import math
from collections.abc import Mapping
from pathlib import Path

import jinja2

from wearsheet.cells import condition_words, inputs, load_index, statetable_rows
from wearsheet.kit import THRESHOLDS, UNITS
from wearsheet.tables import DELAY_TABLES
from wearsheet.write.verilog import VerilogError, include_path, include_text, replace_together

TEMPLATES = Path(__file__).resolve().parent / "templates"

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# delay and its transition
EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))

# template kind by first variable
KINDS = {"input_net_transition": "delay", "constrained_pin_transition": "constraint"}

PIN_ATTRIBUTES = (
    "function", "state_function", "internal_node", "nextstate_type",
    "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin",
)
STORAGE_GROUPS = ("ff", "latch", "statetable")
CELL_ATTRIBUTES = ("clock_gating_integrated_cell",)

# A combinational arc of one output edge holds that edge's tables alone.
EDGE_TABLES = {"combinational_rise": ("cell_rise", "rise_transition"),
               "combinational_fall": ("cell_fall", "fall_transition")}
SENSES = ("positive_unate", "negative_unate", "non_unate")

# Tables are written in ps and fF as they are, so the header must use the same units.
TABLE_UNITS = {"time_unit": "1ps", "capacitive_load_unit": [1, "ff"]}

# Six significant digits keep a 10 ns entry within 0.05 ps.
DIGITS = ".6g"


class LibertyError(Exception):
    pass


def write_library(corner, header, tables_list, cells, path):
    """Write the library of one corner, and return the cells left out with their reasons"""
    path = Path(path)
    descriptions = by_name(cells)
    check_header(header)
    templates = header_templates(header)

    # read and check every tables file
    tables_by_cell = {}
    for source in tables_list:
        tables = read_tables(source)
        check_tables(tables, corner, descriptions, templates)
        if tables["cell"] in tables_by_cell:
            raise LibertyError(f"cell {tables['cell']} has two tables files")
        tables_by_cell[tables["cell"]] = tables
    if not tables_by_cell:
        raise LibertyError(f"no tables for corner {corner['name']}")

    # leave out incomplete cells
    left_out = []
    kept = []
    for name in sorted(tables_by_cell):
        reason = missing_values(tables_by_cell[name])
        if reason:
            print(f"left out {name} at {corner['name']}: {reason}")
            left_out.append({"cell": name, "reason": reason})
        else:
            kept.append(tables_by_cell[name])
    if not kept:
        reasons = "; ".join(f"{entry['cell']}: {entry['reason']}" for entry in left_out)
        raise LibertyError(f"every cell at {corner['name']} was left out, no library written to {path} ({reasons})")

    # render the library and its include, then replace both
    context = library_context(corner, header, kept, descriptions, templates, path)
    text = render(context)
    try:
        include = include_text(text, path.stem, descriptions)
    except VerilogError as error:
        raise LibertyError(f"{path}: no include written: {error}") from None
    replace_together([(path, text), (include_path(path), include)])
    return left_out


def slowest(states):
    """Pick, at every table point, the side state with the largest delay of each edge"""
    if not states:
        raise LibertyError("delay entry has no side states")

    # check the shapes agree
    rows = len(states[0]["cell_rise"])
    columns = len(states[0]["cell_rise"][0])
    for state in states:
        for table in DELAY_TABLES:
            if len(state[table]) != rows or any(len(row) != columns for row in state[table]):
                raise LibertyError(f"side state {state['name']} {table} is not {rows}x{columns}")

    # take the slowest state
    picked = {table: [[None] * columns for _ in range(rows)] for table in DELAY_TABLES}
    for delay, transition in EDGES:
        for row in range(rows):
            for column in range(columns):
                worst = max(states, key=lambda state: state[delay][row][column])
                picked[delay][row][column] = worst[delay][row][column]
                picked[transition][row][column] = worst[transition][row][column]
    return picked


def worse(conditions):
    """Pick, at every table point, the greater constraint of the conditions, the one that binds in any of them"""
    if not conditions:
        raise LibertyError("constraint has no conditions")
    picked = {}
    for table in CONSTRAINT_TABLES:
        shapes = {tuple(len(row) for row in entry[table]) for entry in conditions}
        if len(shapes) != 1 or len(set(next(iter(shapes)))) > 1:
            raise LibertyError(f"the conditions' {table} tables differ in shape or are ragged: {sorted(shapes)}")
        rows, columns = len(conditions[0][table]), len(conditions[0][table][0])
        picked[table] = [[greater([entry[table][row][column] for entry in conditions]) for column in range(columns)]
                         for row in range(rows)]
    return picked


def greater(values):
    # An entry that one condition lacks leaves the worse of them unknown.
    return None if any(value is None for value in values) else max(values)


def constraint_groups(constraints):
    """The constraint groups to write: each condition with its when, and where a constraint has conditions,
    one group without a when at the worse value of each entry"""
    groups = []
    by_arc = {}
    for entry in constraints:
        by_arc.setdefault((entry["pin"], entry["related"], entry["timing_type"]), []).append(entry)
    for (pin, related, timing_type), entries in by_arc.items():
        groups += [dict(entry, when=entry.get("when", "")) for entry in entries]
        if any(entry.get("when", "") for entry in entries):
            first = entries[0]
            for entry in entries[1:]:
                for axis in ("index_1", "index_2"):
                    if entry[axis] != first[axis]:
                        raise LibertyError(f"{timing_type} {pin} to {related}: the conditions differ in {axis}, "
                                           f"{first[axis]} against {entry[axis]}")
            groups.append(dict(pin=pin, related=related, timing_type=timing_type, when="",
                               index_1=first["index_1"], index_2=first["index_2"], **worse(entries)))
    return groups


def by_name(cells):
    # accept a mapping or list
    descriptions = cells.values() if isinstance(cells, Mapping) and "name" not in cells else cells
    return {description["name"]: description for description in descriptions}


def read_tables(source):
    if isinstance(source, Mapping):
        return source

    # read one tables file
    path = Path(source)
    try:
        with open(path) as handle:
            tables = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(tables, dict):
        raise LibertyError(f"{path}: not a tables object")
    return tables


def check_header(header):
    for key in ("units", "thresholds", "slew_derate_from_library", "nominal", "delay_model",
                "default_max_transition", "input_voltage", "output_voltage", "templates"):
        if key not in header:
            raise LibertyError(f"kit header has no '{key}'")
    for key in UNITS + ("capacitive_load_unit",):
        if key not in header["units"]:
            raise LibertyError(f"kit header has no unit '{key}'")
    for key in THRESHOLDS:
        if key not in header["thresholds"]:
            raise LibertyError(f"kit header has no threshold '{key}'")

    # check the table units
    for key, unit in TABLE_UNITS.items():
        written = header["units"][key]
        if isinstance(written, str):
            written = written.lower()
        else:
            written = [written[0], str(written[1]).lower()]
        if written != unit:
            raise LibertyError(f"kit header {key} is {header['units'][key]}, the tables are in {unit}")


def header_templates(header):
    # find delay and constraint templates
    templates = {}
    for name, template in header.get("templates", {}).items():
        kind = KINDS.get(template.get("variable_1"))
        if kind is None:
            continue
        if kind in templates:
            raise LibertyError(f"kit header has two {kind} templates")
        templates[kind] = {"name": name, **template}
    for kind in KINDS.values():
        if kind not in templates:
            raise LibertyError(f"kit header has no {kind} template")
    return templates


def check_tables(tables, corner, descriptions, templates):
    for key in ("cell", "corner", "run", "area", "capacitance", "delays", "constraints", "failed"):
        if key not in tables:
            raise LibertyError(f"tables of {tables.get('cell', 'unknown cell')} have no '{key}'")
    name = tables["cell"]
    if tables["corner"] != corner["name"]:
        raise LibertyError(f"tables of {name} are for corner {tables['corner']}, not {corner['name']}")
    if name not in descriptions:
        raise LibertyError(f"tables of {name} have no cell description")
    description = descriptions[name]
    if not isinstance(tables["capacitance"], Mapping):
        raise LibertyError(f"tables of {name}: 'capacitance' is not a table of pins")
    for key in ("delays", "constraints"):
        if not isinstance(tables[key], list) or not all(isinstance(entry, Mapping) for entry in tables[key]):
            raise LibertyError(f"tables of {name}: '{key}' is not a list of entries")

    # check area and capacitances
    if tables["area"] is not None and not is_number(tables["area"]):
        raise LibertyError(f"tables of {name}: area {tables['area']!r} is not a number")
    for pin, entry in description["pins"].items():
        if entry["direction"] != "input":
            continue
        capacitance = tables["capacitance"].get(pin)
        if not isinstance(capacitance, Mapping) or set(capacitance) != {"rise", "fall"}:
            raise LibertyError(f"tables of {name} have no rise and fall capacitance of {pin}")
        for edge, value in capacitance.items():
            if value is not None and not is_number(value):
                raise LibertyError(f"tables of {name}: {pin} {edge} capacitance {value!r} is not a number")
    unknown = set(tables["capacitance"]) - set(inputs(description))
    if unknown:
        raise LibertyError(f"tables of {name} have capacitance of {sorted(unknown)}, not inputs of the cell")

    # check delay arcs
    for entry in tables["delays"]:
        where = f"tables of {name} delay {entry.get('related')} to {entry.get('output')}"
        arc = find_arc(description["delay"], entry, where)
        sense = entry.get("timing_sense")
        if sense not in SENSES or arc.get("timing_sense", sense) != sense:
            raise LibertyError(f"{where}: timing_sense {sense} does not fit the description")
        if not isinstance(entry.get("when", ""), str):
            raise LibertyError(f"{where}: when {entry['when']!r} is not a condition")
        check_index(entry, dict(templates["delay"], index_2=load_index(description, templates["delay"]["index_2"])),
                    where)
        states = entry.get("states")
        if not isinstance(states, list) or not states or not all(isinstance(state, Mapping) for state in states):
            raise LibertyError(f"{where}: no list of side states")
        for state in entry["states"]:
            if state.get("name") not in arc["states"]:
                raise LibertyError(f"{where}: side state {state.get('name')} is not in the description")
            for table in DELAY_TABLES:
                check_table(state.get(table), entry, f"{where} state {state['name']} {table}")
    for arc in description["delay"]:
        if not any(matches(arc, entry) for entry in tables["delays"]):
            raise LibertyError(f"tables of {name} have no delay {arc['related']} to {arc['output']}")

    # check constraints, each under one condition of its arc
    whens = {state["name"]: state.get("when", "") for state in description["state"]}
    found = set()
    for entry in tables["constraints"]:
        where = f"tables of {name} {entry.get('timing_type')} {entry.get('pin')} to {entry.get('related')}"
        arcs = [arc for arc in description["constraint"]
                if arc["pin"] == entry.get("pin") and arc["related"] == entry.get("related")
                and entry.get("timing_type") in arc["types"]]
        if not arcs:
            raise LibertyError(f"{where}: no such constraint in the description")
        (arc,) = arcs
        condition = entry.get("condition", arc["states"][0] if len(arc["states"]) == 1 else None)
        if condition not in arc["states"] or entry.get("when", "") != whens[condition]:
            raise LibertyError(f"{where}: condition {condition} when '{entry.get('when', '')}' is not one of "
                               "the description's")
        key = (arc["pin"], arc["related"], entry["timing_type"], condition)
        if key in found:
            raise LibertyError(f"{where}: condition {condition} is given twice")
        found.add(key)
        check_index(entry, templates["constraint"], where)
        for table in CONSTRAINT_TABLES:
            check_table(entry.get(table), entry, f"{where} {table}")
    for arc in description["constraint"]:
        for timing_type in arc["types"]:
            for condition in arc["states"]:
                if (arc["pin"], arc["related"], timing_type, condition) not in found:
                    raise LibertyError(f"tables of {name} have no {timing_type} {arc['pin']} to {arc['related']} "
                                       f"under condition {condition}")

    # check the failed list
    if not isinstance(tables["failed"], list):
        raise LibertyError(f"tables of {name}: 'failed' is not a list")
    for failure in tables["failed"]:
        if not isinstance(failure, Mapping) or "entry" not in failure or "reason" not in failure:
            raise LibertyError(f"tables of {name}: failed entry {failure} is not an entry with a reason")


def matches(arc, entry):
    return all(arc[key] == entry.get(key) for key in ("related", "output", "timing_type"))


def find_arc(arcs, entry, where):
    for arc in arcs:
        if matches(arc, entry):
            return arc
    raise LibertyError(f"{where}: no such arc in the description")


def check_index(entry, template, where):
    for axis in ("index_1", "index_2"):
        index = entry.get(axis)
        if not isinstance(index, list) or not all(is_number(value) for value in index):
            raise LibertyError(f"{where}: {axis} is not a list of numbers")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} does not increase")

        # A grid may gain midpoints but must keep every kit point.
        missing = [value for value in template[axis] if not any(math.isclose(value, point) for point in index)]
        if missing:
            raise LibertyError(f"{where}: {axis} lacks the kit grid points {missing}")


def check_table(table, entry, where):
    # A whole table may be null, which leaves the cell out later.
    if table is None:
        return
    rows = len(entry["index_1"])
    columns = len(entry["index_2"])
    if not isinstance(table, list) or len(table) != rows:
        raise LibertyError(f"{where}: not {rows} rows")
    for row in table:
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{where}: a row is not {columns} values")
        for value in row:
            if value is not None and not is_number(value):
                raise LibertyError(f"{where}: {value!r} is not a number")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def missing_values(tables):
    reasons = []

    # name the failed entries
    for failure in tables["failed"]:
        reasons.append(f"failed {failure['entry']} ({failure['reason']})")

    # find missing values
    scalars = {"area": tables["area"]}
    for pin, capacitance in tables["capacitance"].items():
        for edge in ("rise", "fall"):
            scalars[f"{pin} {edge} capacitance"] = capacitance.get(edge)
    for where, value in scalars.items():
        if value is None or not math.isfinite(value):
            reasons.append(f"{where} is {value}")
    for entry in tables["delays"]:
        for state in entry["states"]:
            for table in DELAY_TABLES:
                where = f"{entry['related']} to {entry['output']} {state['name']} {table}"
                reasons.extend(missing_points(state[table], where))
    for entry in tables["constraints"]:
        for table in CONSTRAINT_TABLES:
            condition = condition_words(entry.get("when"))
            where = f"{entry['timing_type']} {entry['pin']} to {entry['related']}{condition} {table}"
            reasons.extend(missing_points(entry[table], where))

    return "; ".join(reasons)


def missing_points(table, where):
    if table is None:
        return [f"{where} is null"]
    points = [f"({row},{column})" for row, values in enumerate(table) for column, value in enumerate(values)
              if value is None or not math.isfinite(value)]
    if points:
        return [f"{where} has no value at {' '.join(points)}"]
    return []


def library_context(corner, header, kept, descriptions, templates, path):
    # declare one template a shape
    declared = {}
    for kind, template in templates.items():
        shape = (len(template["index_1"]), len(template["index_2"]))
        declared[(kind, shape)] = template

    def template_name(kind, entry):
        shape = (len(entry["index_1"]), len(entry["index_2"]))
        if (kind, shape) not in declared:
            declared[(kind, shape)] = {
                "name": f"{kind}_template_{shape[0]}x{shape[1]}",
                "variable_1": templates[kind]["variable_1"],
                "variable_2": templates[kind]["variable_2"],
                "index_1": entry["index_1"],
                "index_2": entry["index_2"],
            }
        return declared[(kind, shape)]["name"]

    # build the cells
    cells = []
    for tables in kept:
        description = descriptions[tables["cell"]]
        pins = {}
        for pin, entry in description["pins"].items():
            pins[pin] = {
                "name": pin,
                "direction": entry["direction"],
                "clock": entry.get("clock", False),
                "attributes": [(key, entry[key]) for key in PIN_ATTRIBUTES if key in entry],
                "timings": [],
            }
            if entry["direction"] == "input":
                capacitance = tables["capacitance"][pin]
                pins[pin]["rise_capacitance"] = capacitance["rise"]
                pins[pin]["fall_capacitance"] = capacitance["fall"]
                pins[pin]["capacitance"] = max(capacitance["rise"], capacitance["fall"])

        # add delay arcs
        for entry in tables["delays"]:
            picked = slowest(entry["states"])
            written = EDGE_TABLES.get(entry["timing_type"], DELAY_TABLES)
            pins[entry["output"]]["timings"].append({
                "related_pin": entry["related"],
                "timing_type": entry["timing_type"],
                "timing_sense": entry["timing_sense"],
                "when": entry.get("when", ""),
                "tables": [(table, template_name("delay", entry), entry["index_1"], entry["index_2"], picked[table])
                           for table in DELAY_TABLES if table in written],
            })
            largest_load = entry["index_2"][-1]
            output = pins[entry["output"]]
            output["max_capacitance"] = max(output.get("max_capacitance", largest_load), largest_load)

        # add constraints
        for entry in constraint_groups(tables["constraints"]):
            pins[entry["pin"]]["timings"].append({
                "related_pin": entry["related"],
                "timing_type": entry["timing_type"],
                "timing_sense": None,
                "when": entry.get("when", ""),
                "tables": [(table, template_name("constraint", entry), entry["index_1"], entry["index_2"], entry[table])
                           for table in CONSTRAINT_TABLES],
            })

        # bound outputs without arcs
        for pin in pins.values():
            if pin["direction"] == "output" and "max_capacitance" not in pin:
                pin["max_capacitance"] = templates["delay"]["index_2"][-1]

        cells.append({
            "name": tables["cell"],
            "area": tables["area"],
            "attributes": [(key, description[key]) for key in CELL_ATTRIBUTES if key in description],
            "pins": list(pins.values()),
            "storage": storage_context(description),
        })

    # scale voltage levels
    nominal = header["nominal"]["voltage"]
    scale = corner["vdd"] / nominal
    input_voltage = {key: header["input_voltage"][key] * scale for key in ("vil", "vih", "vimin", "vimax")}
    output_voltage = {key: header["output_voltage"][key] * scale for key in ("vol", "voh", "vomin", "vomax")}

    runs = sorted({tables["run"] for tables in kept})
    return {
        "name": Path(path).stem,
        "runs": ", ".join(runs),
        "kit_file": Path(header.get("file", "")).name,
        "header": header,
        "unit_names": UNITS,
        "threshold_names": THRESHOLDS,
        "corner": corner,
        "operating_conditions": operating_conditions_name(corner),
        "input_voltage": input_voltage,
        "output_voltage": output_voltage,
        "templates": sorted(declared.values(), key=lambda template: template["name"]),
        "cells": cells,
    }


def storage_context(description):
    storage = description["storage"]
    group = storage["group"]
    if group not in STORAGE_GROUPS:
        raise LibertyError(f"{description['name']}: unknown storage group '{group}'")

    # A statetable names its inputs and nodes as two quoted lists, and its table has a row a line.
    if group == "statetable":
        names = ", ".join(f'"{" ".join(names)}"' for names in storage["names"])
        rows = [" ".join(" ".join(part) for part in (given, [":"], present, [":"], following))
                for given, present, following in statetable_rows(storage, description["pins"], description["name"])]
        return {"group": group, "names": names, "attributes": [], "rows": rows}

    names = ",".join(storage["names"])
    attributes = [(key, value) for key, value in storage.items() if key not in ("group", "names")]
    return {"group": group, "names": names, "attributes": attributes, "rows": []}


def operating_conditions_name(corner):
    # A minus becomes M, as in PVT_0P70V_M40C.
    voltage = f"{corner['vdd']:.2f}".replace(".", "P")
    temperature = f"{corner['temp']:g}".replace(".", "P").replace("-", "M")
    return f"PVT_{voltage}V_{temperature}C"


def number(value):
    text = format(value, DIGITS)
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def attribute(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if is_number(value):
        return number(value)
    return f'"{value}"'


def render(context):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    environment.filters["number"] = number
    environment.filters["numbers"] = numbers
    environment.filters["attribute"] = attribute
    return environment.get_template("library.lib.j2").render(context)
