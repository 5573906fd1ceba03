"""Verilog model and limit include writer"""

import functools
import itertools
import math
import os
import re
from collections.abc import Mapping
from pathlib import Path

import jinja2
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from wearsheet.cells import CellError, load_cell, load_index
from wearsheet.kit import TEMPLATES as KIT_TEMPLATES
from wearsheet.kit import text_of

TEMPLATES = Path(__file__).resolve().parent / "templates"

# The stated operating point is index 2 of both axes of the kit's grid.
STATED = 2

# The model's timescale holds the library's time unit.
TIME_UNIT = "1ps"
LOAD_UNIT = [1.0, "ff"]

DELAY_TEMPLATE, CONSTRAINT_TEMPLATE = KIT_TEMPLATES
VARIABLES = {DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance"),
             CONSTRAINT_TEMPLATE: ("constrained_pin_transition", "related_pin_transition")}

DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
CONSTRAINT_TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
CLASSES = ("setup", "hold")

# class and clock edge of each constraint, and the clock edge of each delay path
CONSTRAINT_TYPES = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
                    "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge")}
DELAY_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge", "combinational": "",
               "combinational_rise": "", "combinational_fall": ""}

# the clock's level after each edge
LEVELS = {"posedge": "1'b1", "negedge": "1'b0"}

# clock gates whose statetable the model writes as a latch open while the clock is low
CLOCK_GATES = ("latch_posedge", "latch_posedge_precontrol")

RUN = re.compile(r"/\*\s*Written by wearsheet for run (.+?)\.(?=\s)")
NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?")

# Liberty's !, & and | with parentheses, which read the same in Verilog
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerilogError(Exception):
    pass


def write_model(liberty_path, cell_name, folder):
    """Write folder/CELL.v, the cell's model from a written library, and return its path"""
    liberty_path = Path(liberty_path)
    text, library = read_library(liberty_path)
    run = library_run(text, liberty_path)
    group = find_cell(library, cell_name, liberty_path)
    try:
        description = load_cell(cell_name)
    except CellError as error:
        raise VerilogError(f"{liberty_path}: cell {cell_name}: {error}") from None

    # gather and render
    context = model_context(library, group, description, liberty_path, run)
    text = render("cell.v.j2", context)
    path = Path(folder) / f"{cell_name}.v"
    replace_together([(path, text)])
    return path


def include_text(library_text, library_name, descriptions=None):
    """The include of a library: for each cell, its limits at the stated point and whether each class is checked"""
    where = f"library {library_name}"
    library = parse(library_text, where)
    name = library_group_name(library, where)
    if name != library_name:
        raise VerilogError(f"{where}: the text is of library {name}")
    run = library_run(library_text, where)
    point = stated_point(library, where)

    # name each cell's limits
    cells = []
    for group in library.get_groups("cell"):
        cell = cell_name_of(group)

        # Only a condition needs the description, for the name of its state.
        description = functools.cache(lambda cell=cell: describe(cell, descriptions, where))
        limits = cell_limits(group, description, point, where)
        cells.append({"name": cell, "macros": limit_macros(cell, name, limits)})
    if not cells:
        raise VerilogError(f"{where}: no cell")
    return render("limits.vh.j2", dict(library=name, run=run, point=point, cells=cells))


def include_path(liberty_path):
    """The include beside a library, DIR/NAME.vh for DIR/NAME.lib"""
    return Path(liberty_path).with_suffix(".vh")


def replace_together(files):
    """Write each (path, text) beside its path, then rename each over its path, so that none is half-written"""
    partials = []
    try:
        for path, text in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
            partials.append(partial)
            partial.write_text(text)
        for (path, _), partial in zip(files, partials):
            os.replace(partial, path)
    finally:
        for partial in partials:
            partial.unlink(missing_ok=True)


# Liberty

def read_library(path):
    """The text and parsed group of a library file"""
    if not path.is_file():
        raise VerilogError(f"{path}: no such library")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"{path}: {error}") from None
    library = parse(text, path)
    library_group_name(library, path)
    return text, library


def parse(text, where):
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise VerilogError(f"{where}: does not parse: {error}") from None
    if library is None or library.group_name != "library":
        raise VerilogError(f"{where}: no library group")
    return library


def library_group_name(library, where):
    if len(library.args) != 1:
        raise VerilogError(f"{where}: library group has {len(library.args)} names, not one")
    return text_of(library.args[0])


def library_run(text, where):
    found = RUN.search(text)
    if not found:
        raise VerilogError(f"{where}: no /* Written by wearsheet for run ... */ comment names the run")
    return found.group(1)


def find_cell(library, cell_name, path):
    groups = [group for group in library.get_groups("cell") if cell_name_of(group) == cell_name]
    if not groups:
        names = ", ".join(cell_name_of(group) for group in library.get_groups("cell")) or "none"
        raise VerilogError(f"{path}: no cell {cell_name}, the cells are {names}")
    if len(groups) > 1:
        raise VerilogError(f"{path}: cell {cell_name} appears {len(groups)} times")
    return groups[0]


def cell_name_of(group):
    return ",".join(text_of(argument) for argument in group.args)


def describe(cell, descriptions, where):
    if isinstance(descriptions, Mapping) and cell in descriptions:
        return descriptions[cell]
    try:
        return load_cell(cell)
    except CellError as error:
        raise VerilogError(f"{where}: cell {cell}: {error}") from None


def single(group, name, where):
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise VerilogError(f"{where} has {len(values)} '{name}' items, not one")
    return text_of(values[0])


def quoted_rows(group, name, where):
    """A list of quoted strings, such as values or an index, each split at its commas as written"""
    values = group.get_attributes(name)
    if len(values) != 1 or not isinstance(values[0], list) or not all(isinstance(item, EscapedString)
                                                                       for item in values[0]):
        raise VerilogError(f"{where} '{name}' is not one list of quoted strings")
    rows = [[piece.strip() for piece in text_of(item).split(",")] for item in values[0]]
    for row in rows:
        for piece in row:
            if not NUMBER.fullmatch(piece):
                raise VerilogError(f"{where} '{name}' holds '{piece}', not a number")
    return rows


def index_of(group, name, where):
    rows = quoted_rows(group, name, where)
    if len(rows) != 1:
        raise VerilogError(f"{where} '{name}' is {len(rows)} quoted strings, not one")
    return rows[0]


def stated_point(library, where):
    """The stated point as the kit's templates write it, slew and load of a delay and both slews of a constraint"""
    units = [text_of(value) for value in library.get_attributes("time_unit")]
    if units != [TIME_UNIT]:
        raise VerilogError(f"{where}: time_unit is {units or 'not given'}, not {TIME_UNIT}")
    loads = library.get_attributes("capacitive_load_unit")
    if (len(loads) != 1 or not isinstance(loads[0], list)
            or [value if place == 0 else text_of(value).lower() for place, value in enumerate(loads[0])] != LOAD_UNIT):
        raise VerilogError(f"{where}: capacitive_load_unit is {loads or 'not given'}, not (1, ff)")

    # read the kit's templates
    grids = {}
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    for name, variables in VARIABLES.items():
        template = templates.get(name)
        if template is None:
            raise VerilogError(f"{where}: no lu_table_template {name}, the kit's grid")
        found = (single(template, "variable_1", f"{where} template {name}"),
                 single(template, "variable_2", f"{where} template {name}"))
        if found != variables:
            raise VerilogError(f"{where}: template {name} has variables {found}, not {variables}")
        grids[name] = [index_of(template, axis, f"{where} template {name}") for axis in ("index_1", "index_2")]
        if min(len(axis) for axis in grids[name]) <= STATED:
            raise VerilogError(f"{where}: template {name} has {len(grids[name][0])} by {len(grids[name][1])} points, "
                               f"too few for the stated point at index {STATED}")
    delay, constraint = grids[DELAY_TEMPLATE], grids[CONSTRAINT_TEMPLATE]
    return {"delay": [axis[STATED] for axis in delay], "loads": delay[1],
            "constraint": [axis[STATED] for axis in constraint]}


def stated_load(description, point):
    """The cell's stated load, the kit's scaled by the load factor of a cell that drives more than its grid"""
    return load_index(description, [float(text) for text in point["loads"]])[STATED]


def stated_entry(table, first, second, where):
    """The entry of a table at the index values first and second, as the file writes it"""
    axes = []
    for axis, wanted in (("index_1", first), ("index_2", second)):
        index = index_of(table, axis, where)
        found = [place for place, text in enumerate(index) if math.isclose(float(text), wanted, rel_tol=1e-6)]
        if len(found) != 1:
            raise VerilogError(f"{where} {axis} ({', '.join(index)}) holds the stated point {wanted:g} "
                               f"{len(found)} times, not once")
        axes.append((index, found[0]))
    (index_1, row), (index_2, column) = axes
    rows = quoted_rows(table, "values", where)
    if len(rows) != len(index_1) or any(len(values) != len(index_2) for values in rows):
        raise VerilogError(f"{where} values are not {len(index_1)} rows of {len(index_2)}")
    return rows[row][column]


def timing_groups(group, where):
    """(pin, related pin, timing type, when, group) of every timing group of a cell"""
    found = []
    for pin in group.get_groups("pin"):
        pin_name = cell_name_of(pin)
        for timing in pin.get_groups("timing"):
            place = f"{where} pin {pin_name} timing"
            timing_type = single(timing, "timing_type", place) or "combinational"
            related = single(timing, "related_pin", place)
            if related is None or not NAME.fullmatch(related):
                raise VerilogError(f"{place} {timing_type}: related_pin {related} is not one pin")
            found.append((pin_name, related, timing_type, single(timing, "when", place) or "", timing))
    return found


def cell_limits(group, description, point, where):
    """Each setup and hold entry at the stated point that the model and include carry, by its name"""
    cell = cell_name_of(group)
    timings = timing_groups(group, f"{where}: cell {cell}")
    conditioned = {(pin, related, timing_type) for pin, related, timing_type, when, _ in timings if when}
    limits = []
    for pin, related, timing_type, when, timing in timings:
        if timing_type not in CONSTRAINT_TYPES:
            continue

        # The group without a when beside conditional ones is their greater value, which the model leaves out.
        if not when and (pin, related, timing_type) in conditioned:
            continue
        kind, clock_edge = CONSTRAINT_TYPES[timing_type]
        condition = state_name(description(), pin, when, where) if when else ""
        for table, edge in CONSTRAINT_TABLES.items():
            place = f"{where}: cell {cell} {table} of {timing_type} {pin} to {related}{' when ' + when if when else ''}"
            tables = timing.get_groups(table)
            if len(tables) != 1:
                raise VerilogError(f"{place}: {len(tables)} tables, not one")
            value = stated_entry(tables[0], *map(float, point["constraint"]), place)
            name = f"{pin}_{related}_{edge}{'_' + condition if condition else ''}"
            limits.append(dict(kind=kind, name=name, value=value, pin=pin, related=related, edge=edge,
                               clock_edge=clock_edge, condition=condition, when=when, timing_type=timing_type))

    # check each name is given once
    names = [(limit["kind"], limit["name"]) for limit in limits]
    for kind, name in names:
        if names.count((kind, name)) > 1:
            raise VerilogError(f"{where}: cell {cell} has two {kind} entries named {name}")
    return limits


def state_name(description, pin, when, where):
    """The name of the cell description's state that stores pin under the condition when"""
    # Spaces in a condition carry no meaning.
    wanted = "".join(when.split())
    names = [state["name"] for state in description["state"]
             if state["stores"] == pin and "".join(state.get("when", "").split()) == wanted]
    if len(names) != 1:
        raise VerilogError(f"{where}: cell {description['name']} {pin} when {when} matches {len(names) or 'no'} "
                           f"[[state]] of cells/{description['name']}.toml that stores {pin}, so it has no name")
    return names[0]


def limit_macros(cell, library_name, limits):
    """The macros of a cell's limits, with whether each class is checked and the library they come from"""
    macros = [(f"{cell}_limits", f'"{library_name}"')]
    for kind in CLASSES:
        macros.append((f"{cell}_checks_{kind}", "1" if any(limit["kind"] == kind for limit in limits) else "0"))
    macros += [(f"{cell}_{limit['kind']}_{limit['name']}", limit["value"]) for limit in limits]
    return macros


def cell_delays(group, description, point, where):
    """Each delay path of the cell with its rise and fall entries at the stated point"""
    cell = cell_name_of(group)
    slew = float(point["delay"][0])
    load = stated_load(description, point)
    paths = {}
    for pin, related, timing_type, when, timing in timing_groups(group, f"{where}: cell {cell}"):
        if timing_type in CONSTRAINT_TYPES:
            continue
        place = f"{where}: cell {cell} {timing_type} {related} to {pin}"
        if timing_type not in DELAY_TYPES:
            raise VerilogError(f"{place}: the model has no path for a {timing_type} group")
        if when:
            raise VerilogError(f"{place} when {when}: a delay with a when has no name among the model's specparams")
        path = paths.setdefault((related, pin), {"related": related, "output": pin, "edges": {}, "types": set()})
        path["types"].add(DELAY_TYPES[timing_type])
        for table, edge in DELAY_TABLES.items():
            for found in timing.get_groups(table):
                if edge in path["edges"]:
                    raise VerilogError(f"{place}: a second {table}, and tpd_{related}_{pin}_{edge} names one")
                path["edges"][edge] = stated_entry(found, slew, load, f"{place} {table}")

    # check each path is whole
    for (related, pin), path in paths.items():
        place = f"{where}: cell {cell} {related} to {pin}"
        if len(path["types"]) != 1:
            raise VerilogError(f"{place}: the timing groups mix edge and combinational types")
        missing = [edge for edge in DELAY_TABLES.values() if edge not in path["edges"]]
        if missing:
            raise VerilogError(f"{place}: no cell_{missing[0]}, and a path needs both edges")
        (path["clock_edge"],) = path["types"]
    return list(paths.values())


# Expressions

def parse_expression(text, names, where):
    """A Liberty function of !, &, | and parentheses as a tree of tuples, each name one of names"""
    tokens = []
    place = 0
    while place < len(text.rstrip()):
        found = TOKEN.match(text, place)
        if not found:
            raise VerilogError(f"{where}: '{text}' holds '{text[place:].strip()}', which the model does not read")
        tokens.append(found.group(1))
        place = found.end()

    def either(at):
        left, at = both(at)
        while at < len(tokens) and tokens[at] == "|":
            right, at = both(at + 1)
            left = ("|", left, right)
        return left, at

    def both(at):
        left, at = unary(at)
        while at < len(tokens) and tokens[at] == "&":
            right, at = unary(at + 1)
            left = ("&", left, right)
        return left, at

    def unary(at):
        if at >= len(tokens):
            raise VerilogError(f"{where}: '{text}' ends early")
        token = tokens[at]
        if token == "!":
            inner, at = unary(at + 1)
            return ("!", inner), at
        if token == "(":
            inner, at = either(at + 1)
            if at >= len(tokens) or tokens[at] != ")":
                raise VerilogError(f"{where}: '{text}' has an unclosed parenthesis")
            return inner, at + 1
        if not NAME.fullmatch(token):
            raise VerilogError(f"{where}: '{text}' has '{token}' where a name belongs")
        if token not in names:
            raise VerilogError(f"{where}: '{text}' names {token}, which is not one of {', '.join(names)}")
        return token, at + 1

    tree, at = either(0)
    if at != len(tokens):
        raise VerilogError(f"{where}: '{text}' has '{' '.join(tokens[at:])}' after a whole expression")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, str):
        return levels[tree]
    if tree[0] == "!":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return (left and right) if tree[0] == "&" else (left or right)


def verilog_expression(text, renamed):
    # The text is checked by parse_expression first, so only its names change.
    return " ".join(NAME.sub(lambda found: renamed.get(found.group(0), found.group(0)), text).split())


def names_in(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names_in(branch) for branch in tree[1:]))


# Model

def model_context(library, group, description, path, run):
    """What the model template needs: ports, storage, behavioural check and specify block"""
    cell = cell_name_of(group)
    where = str(path)
    point = stated_point(library, where)
    library_name = library_group_name(library, where)
    clock = description["clock"]

    # read the pins
    pins = {}
    for pin in group.get_groups("pin"):
        name = cell_name_of(pin)
        direction = single(pin, "direction", f"{where}: cell {cell} pin {name}")
        if direction not in ("input", "output", "internal"):
            raise VerilogError(f"{where}: cell {cell} pin {name} has direction {direction}, which the model "
                               "does not write")
        pins[name] = {"name": name, "direction": direction, "group": pin}
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    if clock not in inputs:
        raise VerilogError(f"{where}: cell {cell} has no input {clock}, its clock")

    storage = storage_context(group, pins, inputs, clock, f"{where}: cell {cell}")
    storage["after"] = LEVELS[storage["edge"]]
    limits = cell_limits(group, lambda: description, point, where)
    delays = cell_delays(group, description, point, where)
    check_limits(limits, description, storage, clock, f"{where}: cell {cell}")

    # outputs from their functions
    outputs = []
    for name in (name for name, pin in pins.items() if pin["direction"] == "output"):
        place = f"{where}: cell {cell} pin {name}"
        functions = [key for key in ("function", "state_function") if single(pins[name]["group"], key, place)]
        if len(functions) != 1:
            raise VerilogError(f"{place}: has {' and '.join(functions) or 'no function'}, not one function")
        text = single(pins[name]["group"], functions[0], place)
        parse_expression(text, inputs + storage["nodes"], f"{place} {functions[0]}")
        outputs.append((name, verilog_expression(text, {})))

    # data pins and their conditions
    data = []
    wires = []
    for pin in dict.fromkeys(limit["pin"] for limit in limits):
        conditions = []
        for condition in dict.fromkeys(limit["condition"] for limit in limits if limit["pin"] == pin):
            when = next(limit["when"] for limit in limits if limit["pin"] == pin and limit["condition"] == condition)
            wire = f"when_{condition}" if condition else ""
            if wire:
                parse_expression(when, inputs, f"{where}: cell {cell} {pin} when")
                wires.append((wire, verilog_expression(when, {})))
            suffix = f"_{condition}" if condition else ""
            conditions.append({"wire": wire, **{f"{kind}_{edge}": f"{kind}_{pin}_{clock}_{edge}{suffix}"
                                                for kind in CLASSES for edge in ("rise", "fall")}})
        check_exclusive(pin, [limit for limit in limits if limit["pin"] == pin], inputs, f"{where}: cell {cell}")
        data.append({"name": pin, "conditions": conditions})

    # specify block
    specparams = []
    paths = []
    for delay in delays:
        names = [f"tpd_{delay['related']}_{delay['output']}_{edge}" for edge in ("rise", "fall")]
        specparams += [(name, delay["edges"][edge]) for name, edge in zip(names, ("rise", "fall"))]
        if delay["clock_edge"]:
            source = data_source(description, delay, f"{where}: cell {cell}")
            paths.append(f"({delay['clock_edge']} {delay['related']} => ({delay['output']} : {source})) = "
                         f"({names[0]}, {names[1]});")
        else:
            paths.append(f"({delay['related']} => {delay['output']}) = ({names[0]}, {names[1]});")
    specparams += [(f"t{limit['kind']}_{limit['name']}", limit["value"]) for limit in limits]
    checks = []
    for limit in limits:
        if limit["kind"] != "setup":
            continue
        condition = f" &&& when_{limit['condition']}" if limit["condition"] else ""
        data_edge = "posedge" if limit["edge"] == "rise" else "negedge"
        checks.append(f"$setuphold({limit['clock_edge']} {limit['related']}{condition}, {data_edge} {limit['pin']}, "
                      f"tsetup_{limit['name']}, thold_{limit['name']}, notifier);")

    return {
        "cell": cell,
        "clock": clock,
        "library": library_name,
        "path": str(path),
        "run": run,
        "point": point,
        "load": f"{stated_load(description, point):g}",
        "macros": limit_macros(cell, library_name, limits),
        "ports": [(pins[name]["direction"], name) for name, pin in pins.items() if pin["direction"] != "internal"],
        "parameters": [(f"{limit['kind']}_{limit['name']}", f"{cell}_{limit['kind']}_{limit['name']}")
                       for limit in limits],
        "storage": storage,
        "wires": wires,
        "outputs": outputs,
        "data": data,
        "specparams": specparams,
        "paths": paths,
        "checks": checks,
    }


def storage_context(group, pins, inputs, clock, where):
    """The stored node, its active clock edge and what it stores, from the cell's ff, latch or statetable group"""
    found = [child for child in group.groups if child.group_name in ("ff", "latch", "statetable")]
    if len(found) != 1:
        raise VerilogError(f"{where} has {len(found)} ff, latch or statetable groups, not one")
    (storage,) = found
    kind = storage.group_name
    place = f"{where} {kind}"
    edges = {clock: "posedge", f"!{clock}": "negedge"}

    if kind == "ff":
        nodes = [text_of(argument) for argument in storage.args]
        for key in ("clear", "preset"):
            if single(storage, key, place) is not None:
                raise VerilogError(f"{place} has {key}, which the model does not write")
        clocked_on = "".join((single(storage, "clocked_on", place) or "").split())
        if clocked_on not in edges:
            raise VerilogError(f"{place} clocked_on is '{clocked_on}', not {clock} or !{clock}")
        next_state = single(storage, "next_state", place) or ""
        tree = parse_expression(next_state, inputs, f"{place} next_state")
        return dict(kind="ff", nodes=nodes, node=nodes[0], other=nodes[1] if len(nodes) > 1 else "",
                    edge=edges[clocked_on], open="", data=next_state, tree=tree)

    if kind == "latch":
        nodes = [text_of(argument) for argument in storage.args]
        enable = "".join((single(storage, "enable", place) or "").split())
        if enable not in edges:
            raise VerilogError(f"{place} enable is '{enable}', not {clock} or !{clock}")
        data_in = single(storage, "data_in", place) or ""
        tree = parse_expression(data_in, inputs, f"{place} data_in")

        # The closing edge is the active one.
        closing = {"posedge": "negedge", "negedge": "posedge"}[edges[enable]]
        return dict(kind="latch", nodes=nodes, node=nodes[0], other=nodes[1] if len(nodes) > 1 else "",
                    edge=closing, open=LEVELS[edges[enable]], data=data_in, tree=tree)

    # A statetable is written for the clock gates whose latch is open while the clock is low.
    style = group.get("clock_gating_integrated_cell")
    style = text_of(style) if style is not None else None
    if style not in CLOCK_GATES:
        raise VerilogError(f"{place}: the model writes the statetable of a clock gate of {' or '.join(CLOCK_GATES)}, "
                           f"and clock_gating_integrated_cell is {style}")
    roles = {}
    for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin"):
        marked = [name for name, pin in pins.items() if single(pin["group"], role, place) == "true"]
        if len(marked) > 1 or (not marked and role != "clock_gate_test_pin"):
            raise VerilogError(f"{place}: {len(marked)} pins have {role}")
        roles[role] = marked[0] if marked else None
    if roles["clock_gate_clock_pin"] != clock:
        raise VerilogError(f"{place}: the clock gate pin is {roles['clock_gate_clock_pin']}, not {clock}")
    if (style == "latch_posedge_precontrol") != (roles["clock_gate_test_pin"] is not None):
        raise VerilogError(f"{place}: a {style} gate {'needs' if roles['clock_gate_test_pin'] is None else 'has no'} "
                           "clock_gate_test_pin")
    stored = [roles["clock_gate_enable_pin"]] + ([roles["clock_gate_test_pin"]] if roles["clock_gate_test_pin"] else [])
    data = " | ".join(stored)
    names = [text_of(argument).split() for argument in storage.args]
    if len(names) != 2 or len(names[1]) != 1 or sorted(names[0]) != sorted([clock] + stored):
        raise VerilogError(f"{place} names {names}, not the clock gate's pins and one node")
    check_statetable(storage, names[0], clock, stored, place)
    return dict(kind="latch", nodes=names[1], node=names[1][0], other="", edge="posedge", open=LEVELS["negedge"],
                data=data, tree=parse_expression(data, inputs, place))


def check_statetable(storage, order, clock, stored, where):
    """Hold each statetable row to the clock gate's latch, open while the clock is low"""
    table = single(storage, "table", where) or ""
    rows = [row.replace("\\", " ").split(":") for row in table.split(",")]
    for levels in itertools.product((0, 1), repeat=len(order) + 1):
        given = dict(zip(order, levels))
        present = levels[-1]
        wanted = present if given[clock] else int(any(given[pin] for pin in stored))
        matched = []
        for row in rows:
            parts = [part.split() for part in row]
            if len(parts) != 3 or len(parts[0]) != len(order) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise VerilogError(f"{where}: row '{' '.join(':'.join(row).split())}' is not inputs : node : next")
            fits = all(value == "-" or value == "LH"[level] for value, level in zip(parts[0] + parts[1],
                                                                                    levels))
            if fits:
                matched.append(parts[2][0])
        following = {"L": 0, "H": 1, "N": present}.get(matched[0]) if len(matched) == 1 else None
        if following != wanted:
            state = " ".join(f"{pin}={level}" for pin, level in given.items())
            raise VerilogError(f"{where}: at {state} and node {present} the table gives {matched or 'no row'}, and the "
                               f"gate's latch gives {wanted}")


def check_limits(limits, description, storage, clock, where):
    """Check each constraint is to the active clock edge, and that the library holds every one the description has"""
    for limit in limits:
        if limit["related"] != clock:
            raise VerilogError(f"{where} {limit['timing_type']} {limit['pin']} is to {limit['related']}, and the "
                               f"check judges data edges against {clock}")
        if limit["clock_edge"] != storage["edge"]:
            raise VerilogError(f"{where} {limit['timing_type']} {limit['pin']} is to the {limit['clock_edge']} of "
                               f"{clock}, and the {storage['kind']} stores at its {storage['edge']}")
        if limit["pin"] not in names_in(storage["tree"]):
            raise VerilogError(f"{where} {limit['timing_type']} {limit['pin']}: {limit['pin']} is not in what the "
                               f"{storage['kind']} stores, {storage['data']}")
    held = {(limit["kind"], limit["pin"], limit["condition"], limit["edge"]) for limit in limits}
    whens = {state["name"]: state.get("when", "") for state in description["state"]}
    for arc in description["constraint"]:
        for timing_type in arc["types"]:
            for condition in arc["states"]:
                name = condition if whens[condition] else ""
                for edge in CONSTRAINT_TABLES.values():
                    if (CONSTRAINT_TYPES[timing_type][0], arc["pin"], name, edge) not in held:
                        raise VerilogError(f"{where}: the library holds no {edge} {timing_type} {arc['pin']} to "
                                           f"{arc['related']}{' when ' + whens[condition] if name else ''}, which "
                                           "the model's check needs")


def check_exclusive(pin, limits, inputs, where):
    """Check that no two conditions of a pin hold at once, since the check judges an edge under one"""
    whens = {limit["condition"]: limit["when"] for limit in limits if limit["condition"]}
    if len(whens) < 2:
        return
    trees = {name: parse_expression(when, inputs, f"{where} {pin} when") for name, when in whens.items()}
    for levels in itertools.product((False, True), repeat=len(inputs)):
        given = dict(zip(inputs, levels))
        holding = [name for name, tree in trees.items() if evaluate(tree, given)]
        if len(holding) > 1:
            state = " ".join(f"{name}={int(level)}" for name, level in given.items())
            raise VerilogError(f"{where} {pin}: conditions {' and '.join(holding)} both hold at {state}")


def data_source(description, delay, where):
    """The data pin of an edge path, the pin that the arc's first side state stores"""
    arcs = [arc for arc in description["delay"] if (arc["related"], arc["output"]) == (delay["related"],
                                                                                       delay["output"])]
    if not arcs:
        raise VerilogError(f"{where} {delay['related']} to {delay['output']}: no such delay in "
                           f"cells/{description['name']}.toml")
    states = {state["name"]: state for state in description["state"]}
    return states[arcs[0]["states"][0]]["stores"]


@functools.cache
def environment():
    """The templates' environment, made once, since the include of every written library renders from it"""
    found = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    found.filters["taken"] = lambda text, data: verilog_expression(
        text, {pin["name"]: f"taken_{pin['name']}" for pin in data})
    return found


def render(template, context):
    return environment().get_template(template).render(context)
