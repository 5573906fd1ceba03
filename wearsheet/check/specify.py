"""Specify values and limit includes against their Liberty files"""

import math
import re
from pathlib import Path
from typing import NamedTuple

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from wearsheet.cells import CELLS, CellError, load_cell, load_index
from wearsheet.check.arguments import CheckArguments, decide
from wearsheet.kit import text_of

# The stated operating point is index 2 of both axes of the kit's grid.
STATED = 2

TIME_UNIT = "1ps"
LOAD_UNIT = [1.0, "ff"]

DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
CONSTRAINT_TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
CONSTRAINT_TYPES = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold"}
CLASSES = ("setup", "hold")
SPECPARAM_PREFIXES = {"delay": "tpd_", "setup": "tsetup_", "hold": "thold_"}

# the kit's grid of each kind of table
KIT_TEMPLATES = {"delay": "delay_template_7x7", "constraint": "constraint_template_7x7"}

# template variables of each kind of table
VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance"),
             "constraint": ("constrained_pin_transition", "related_pin_transition")}

# The index values of a written table are printed to six digits, and the stated point is found among them by value.
INDEX_TOLERANCE = 1e-6

# A number as the Liberty writer prints it, which is also a Verilog real or integer.
NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?")

# Verilog strings are kept whole, so that a comment marker inside one is not taken for a comment.
LEXEMES = re.compile(r'"(?:[^"\\\n]|\\.)*"|//[^\n]*|/\*.*?\*/', re.S)
DIRECTIVE = re.compile(r"\s*`(define|undef|ifdef|ifndef|elsif|else|endif)\b(.*)")
MACRO = re.compile(r"\s+([A-Za-z_][A-Za-z0-9_$]*)(\(?)(.*)")
MODULE = re.compile(r"\b(?:macro)?module\s+([A-Za-z_][A-Za-z0-9_$]*)(.*?)\bendmodule\b", re.S)
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
SPECPARAM = re.compile(r"\bspecparam\b([^;]*);")
ASSIGNMENT = re.compile(r"\s*(?:\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_$]*)\s*=\s*(.*?)\s*")


class SpecifyError(Exception):
    pass


class Entry(NamedTuple):
    kind: str
    name: str
    value: str
    place: str


class Library(NamedTuple):
    path: Path
    name: str
    cells: dict


class Expected(NamedTuple):
    value: str
    said: str
    number: bool


# Names

def specparam_name(entry):
    return SPECPARAM_PREFIXES[entry.kind] + entry.name


def macro_name(cell, entry):
    return f"{cell}_{entry.kind}_{entry.name}"


def entry_said(entry):
    return f"the library's {entry.place} is {entry.value}"


# Liberty

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpecifyError(f"{path}: {error}") from None


def read_library(path, folder=CELLS):
    """The name of one Liberty file and the entries of each of its cells at the stated point"""
    path = Path(path)
    text = read_text(path)

    # parse the whole file
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise SpecifyError(f"{path}: does not parse: {error}") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise SpecifyError(f"{path}: top group is '{library.group_name}' {library.args}, not one named library")
    name = text_of(library.args[0])

    # check the units
    units = [text_of(value) for value in library.get_attributes("time_unit")]
    if units != [TIME_UNIT]:
        raise SpecifyError(f"{path}: time_unit is {units or 'not given'}, not {TIME_UNIT}")
    loads = library.get_attributes("capacitive_load_unit")
    if [load_unit(value) for value in loads] != [LOAD_UNIT]:
        raise SpecifyError(f"{path}: capacitive_load_unit is {loads or 'not given'}, not (1, ff)")

    # read each cell
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    cells = {}
    for group in library.get_groups("cell"):
        cell = ",".join(text_of(argument) for argument in group.args)
        if cell in cells:
            raise SpecifyError(f"{path}: cell {cell} appears twice")
        try:
            description = load_cell(cell, folder)
        except CellError as error:
            raise SpecifyError(f"{path}: cell {cell}: {error}") from None
        cells[cell] = read_cell(group, description, templates, path)
    if not cells:
        raise SpecifyError(f"{path}: no cell")
    return Library(path, name, cells)


def load_unit(value):
    # The parser gives a number and a name.
    if not isinstance(value, list) or len(value) != 2:
        return value
    return [value[0], text_of(value[1]).lower()]


def read_cell(group, description, templates, path):
    """The entries of one cell at the stated point, by the names that the model and include give them"""
    cell = description["name"]

    # gather the timing groups
    timings = []
    for pin in group.get_groups("pin"):
        pin_name = ",".join(text_of(argument) for argument in pin.args)
        for timing in pin.get_groups("timing"):
            where = f"{cell} pin {pin_name} timing"
            timing_type = single(timing, "timing_type", path, where) or "combinational"
            related = single(timing, "related_pin", path, where)
            if related is None:
                raise SpecifyError(f"{path}: {where} {timing_type} has no related_pin")
            when = single(timing, "when", path, where) or ""
            timings.append((pin_name, related, timing_type, when, timing))
    conditioned = {(pin, related, timing_type) for pin, related, timing_type, when, _ in timings if when}

    # name each entry
    entries = {}
    for pin, related, timing_type, when, timing in timings:
        words = f" when {when}" if when else ""
        if timing_type in CONSTRAINT_TYPES:
            # The group without a when beside conditional ones is their greater value, which no model carries.
            if not when and (pin, related, timing_type) in conditioned:
                continue
            suffix = f"_{state_name(description, pin, when, path)}" if when else ""
            for table, edge in CONSTRAINT_TABLES.items():
                for table_group in timing.get_groups(table):
                    where = f"{table} of {timing_type} {pin} to {related}{words}"
                    value, point = stated_entry(table_group, templates, "constraint", description, path, where)
                    entry = Entry(CONSTRAINT_TYPES[timing_type], f"{pin}_{related}_{edge}{suffix}", value,
                                  f"{where} at {point}")
                    add_entry(entries, entry, path, cell)
            continue

        # delays
        if any(timing.get_groups(table) for table in CONSTRAINT_TABLES):
            raise SpecifyError(f"{path}: {cell} {timing_type} {pin} to {related} has constraint tables, and a "
                               f"{timing_type} group has no name among the model's specparams")
        for table, edge in DELAY_TABLES.items():
            for table_group in timing.get_groups(table):
                where = f"{table} of {timing_type} {related} to {pin}{words}"
                if when:
                    raise SpecifyError(f"{path}: {cell} {where}: a delay with a when has no name among the model's "
                                       "specparams")
                value, point = stated_entry(table_group, templates, "delay", description, path, where)
                add_entry(entries, Entry("delay", f"{related}_{pin}_{edge}", value, f"{where} at {point}"), path,
                          cell)
    return entries


def add_entry(entries, entry, path, cell):
    key = (entry.kind, entry.name)
    if key in entries:
        raise SpecifyError(f"{path}: {cell} has two entries named {specparam_name(entry)}, the "
                           f"{entries[key].place} and the {entry.place}")
    entries[key] = entry


def single(group, name, path, where):
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise SpecifyError(f"{path}: {where} has {len(values)} '{name}' items, not one")
    return text_of(values[0])


def state_name(description, pin, when, path):
    """The name of the cell description's state of pin whose when is the group's condition"""
    # Spaces in a condition carry no meaning.
    wanted = "".join(when.split())
    names = [state["name"] for state in description["state"]
             if state["stores"] == pin and "".join(state.get("when", "").split()) == wanted]
    if len(names) != 1:
        found = "no" if not names else f"{len(names)}"
        raise SpecifyError(f"{path}: {description['name']} {pin} when {when} matches {found} [[state]] of "
                           f"cells/{description['name']}.toml that stores {pin}, so it has no name")
    return names[0]


def stated_entry(group, templates, kind, description, path, where):
    """The entry of one table at the stated point as written, and the point as the table's index writes it"""
    own_name = text_of(group.args[0]) if group.args else None
    if own_name not in templates:
        raise SpecifyError(f"{path}: {description['name']} {where} names template {own_name}, which the "
                           "library does not define")
    where = f"{description['name']} {where}"

    # A table with midpoints has a template of its own, so the stated point is read from the kit's grid.
    template_name = KIT_TEMPLATES[kind]
    template = templates.get(template_name)
    if template is None:
        raise SpecifyError(f"{path}: no lu_table_template {template_name}, the kit's grid of {where}")
    variables = (single(template, "variable_1", path, template_name), single(template, "variable_2", path,
                                                                              template_name))
    if variables != VARIABLES[kind]:
        raise SpecifyError(f"{path}: template {template_name} of {where} has variables {variables}, not "
                           f"{VARIABLES[kind]}")
    grid_1 = read_index(template, "index_1", path, f"template {template_name}")
    grid_2 = read_index(template, "index_2", path, f"template {template_name}")
    if len(grid_1) <= STATED or len(grid_2) <= STATED:
        raise SpecifyError(f"{path}: template {template_name} has {len(grid_1)} by {len(grid_2)} points, too few "
                           f"for the stated point at index {STATED}")
    first = grid_1[STATED][1]
    second = grid_2[STATED][1]
    if kind == "delay":
        second = load_index(description, [number for _, number in grid_2])[STATED]

    # find it in the table's own index
    index_1 = read_index(group, "index_1", path, where) if group.get_attributes("index_1") else grid_1
    index_2 = read_index(group, "index_2", path, where) if group.get_attributes("index_2") else grid_2
    row = position(index_1, first, path, f"{where} index_1")
    column = position(index_2, second, path, f"{where} index_2")

    # read the entry
    rows = [[piece.strip() for piece in text.split(",")] for text in quoted_list(group, "values", path, where)]
    widths = sorted({len(values) for values in rows})
    if len(rows) != len(index_1) or widths != [len(index_2)]:
        entries = "/".join(str(width) for width in widths) or "no"
        raise SpecifyError(f"{path}: {where} values are {len(rows)} rows of {entries} entries, the index is "
                           f"{len(index_1)} by {len(index_2)}")
    value = rows[row][column]
    point = f"({index_1[row][0]}, {index_2[column][0]})"
    if not NUMBER.fullmatch(value):
        raise SpecifyError(f"{path}: {where} at {point} is '{value}', not a number")
    return value, point


def quoted_list(group, name, path, where):
    values = group.get_attributes(name)
    quoted = len(values) == 1 and isinstance(values[0], list)
    if not quoted or not all(isinstance(item, EscapedString) for item in values[0]):
        raise SpecifyError(f"{path}: {where} '{name}' is not one list of quoted strings")
    return [text_of(item) for item in values[0]]


def read_index(group, name, path, where):
    """One index as (text, number) pairs"""
    texts = quoted_list(group, name, path, where)
    if len(texts) != 1:
        raise SpecifyError(f"{path}: {where} {name} is {len(texts)} quoted strings, not one")
    pairs = []
    for piece in texts[0].split(","):
        text = piece.strip()
        if not NUMBER.fullmatch(text):
            raise SpecifyError(f"{path}: {where} {name} has '{text}', not a number")
        pairs.append((text, float(text)))
    return pairs


def position(index, target, path, where):
    found = [place for place, (_, number) in enumerate(index) if math.isclose(number, target,
                                                                              rel_tol=INDEX_TOLERANCE)]
    if len(found) != 1:
        written = ", ".join(text for text, _ in index)
        raise SpecifyError(f"{path}: {where} ({written}) holds the stated point {target:g} {len(found)} times, "
                           "not once")
    return found[0]


# Verilog

def strip_comments(text, path):
    """The text with its comments blanked and its line breaks kept"""
    def blank(match):
        found = match.group(0)
        return found if found.startswith('"') else re.sub(r"[^\n]", " ", found)

    stripped = LEXEMES.sub(blank, text)
    if "/*" in stripped:
        raise SpecifyError(f"{path}: a comment opened with /* is never closed")
    return stripped


def read_defines(text, path):
    """Each macro that the text defines, with its value as written and whether an `ifndef of it guards it"""
    defines = {}
    open_blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        match = DIRECTIVE.match(line)
        if not match:
            continue
        keyword, rest = match.groups()
        where = f"{path} line {number}"

        # follow the conditional blocks
        if keyword in ("ifdef", "ifndef"):
            named = MACRO.match(rest)
            if not named:
                raise SpecifyError(f"{where}: `{keyword} names no macro")
            open_blocks.append([keyword, named.group(1), False])
            continue
        if keyword in ("else", "elsif"):
            if not open_blocks:
                raise SpecifyError(f"{where}: `{keyword} outside a conditional block")
            open_blocks[-1][2] = True
            continue
        if keyword == "endif":
            if not open_blocks:
                raise SpecifyError(f"{where}: `endif outside a conditional block")
            open_blocks.pop()
            continue
        if keyword == "undef":
            raise SpecifyError(f"{where}: `undef{rest}, and a macro that the check reads may not be undefined")

        # read a define
        named = MACRO.match(rest)
        if not named:
            raise SpecifyError(f"{where}: `define names no macro")
        name, argument, value = named.groups()
        if argument:
            raise SpecifyError(f"{where}: `define {name} takes arguments, and no limit does")
        value = value.strip()
        if value.endswith("\\"):
            raise SpecifyError(f"{where}: `define {name} continues on the next line, and no limit does")
        if name in defines:
            raise SpecifyError(f"{where}: `{name} is defined twice")
        guarded = bool(open_blocks) and open_blocks[-1] == ["ifndef", name, False]
        defines[name] = (value, guarded)
    if open_blocks:
        keyword, name, _ = open_blocks[-1]
        raise SpecifyError(f"{path}: `{keyword} {name} has no `endif")
    return defines


def read_module(text, path):
    """The name and body of the model's one module"""
    modules = MODULE.findall(text)
    opened = len(re.findall(r"\b(?:macro)?module\b", text))
    if opened != len(modules):
        raise SpecifyError(f"{path}: a module has no endmodule")
    if len(modules) != 1:
        raise SpecifyError(f"{path}: {len(modules)} modules, not the one module of a cell")
    return modules[0]


def read_specparams(body, path, module):
    """Each specparam of the module's specify block with its value as written"""
    blocks = SPECIFY.findall(body)
    opened = len(re.findall(r"\bspecify\b", body))
    if opened != len(blocks):
        raise SpecifyError(f"{path}: module {module} has a specify without endspecify")
    if not blocks:
        raise SpecifyError(f"{path}: module {module} has no specify block")
    if len(blocks) > 1:
        raise SpecifyError(f"{path}: module {module} has {len(blocks)} specify blocks, not one")
    block = blocks[0]

    # read each declaration
    specparams = {}
    for statement in SPECPARAM.findall(block):
        for piece in statement.split(","):
            match = ASSIGNMENT.fullmatch(piece)
            if not match:
                raise SpecifyError(f"{path}: specparam '{' '.join(piece.split())}' of module {module} is not a "
                                   "name and a value")
            name, value = match.groups()
            if name in specparams:
                raise SpecifyError(f"{path}: specparam {name} of module {module} is declared twice")
            specparams[name] = value
    if len(re.findall(r"\bspecparam\b", block)) != len(SPECPARAM.findall(block)):
        raise SpecifyError(f"{path}: a specparam of module {module} has no closing semicolon")
    return specparams


# Judging

def compare(name, written, expected):
    """The failure of one written value against what the library holds, or None"""
    if written is None:
        return f"{name} is not given, and {expected.said}"
    if expected.number and not NUMBER.fullmatch(written):
        return f"{name} is '{written}', not a number, and {expected.said}"
    if written != expected.value:
        return f"{name} is {written}, and {expected.said}"
    return None


def expected_macros(library, cells):
    """The value and meaning of every macro that an include of the library defines for the cells"""
    expected = {}
    for cell in cells:
        entries = library.cells[cell]
        expected[f"{cell}_limits"] = Expected(f'"{library.name}"', f"the library's name is {library.name}", False)
        for kind in CLASSES:
            held = any(entry.kind == kind for entry in entries.values())
            said = f"the library holds {kind} of {cell}" if held else f"the library holds no {kind} of {cell}"
            expected[f"{cell}_checks_{kind}"] = Expected("1" if held else "0", said, True)
        for entry in entries.values():
            if entry.kind in CLASSES:
                expected[macro_name(cell, entry)] = Expected(entry.value, entry_said(entry), True)
    return expected


def judge_macros(defines, library, cells, path):
    """The compared rows and failures of the macros of the cells against the library"""
    expected = expected_macros(library, cells)
    rows, failures = [], []
    for name, wanted in expected.items():
        written = defines[name][0] if name in defines else None
        failure = compare(f"`{name}", written, wanted)
        rows.append(dict(name=name, written=written, library=wanted.value, entry=wanted.said,
                         equal=failure is None))
        if failure:
            failures.append(f"{path}: {failure}")

    # look for strangers
    for name in defines:
        if name in expected:
            continue
        lacking = [f"the library holds no {kind} of {cell}" for cell in cells for kind in CLASSES
                   if name.startswith(f"{cell}_{kind}_") and expected[f"{cell}_checks_{kind}"].value == "0"]
        reason = lacking[0] if lacking else f"it names no entry of {library.path}"
        failures.append(f"{path}: `{name} is defined, and {reason}")
    return rows, failures


def judge_model(path, library_path, folder=CELLS):
    """One model's row: its specparams and fresh defaults beside the library's entries, and each failure"""
    path = Path(path)
    row = dict(file=str(path), library=str(library_path), cell=None, compared=[], failures=[])

    # read both files
    library = None
    try:
        library = read_library(library_path, folder)
    except SpecifyError as error:
        row["failures"].append(str(error))
    try:
        text = strip_comments(read_text(path), path)
        defines = read_defines(text, path)
        cell, body = read_module(text, path)
        row["cell"] = cell
        specparams = read_specparams(body, path, cell)
    except SpecifyError as error:
        row["failures"].append(str(error))
        return row
    if library is None:
        return row
    if cell not in library.cells:
        row["failures"].append(f"{path}: module {cell} is no cell of {library_path}, whose cells are "
                               f"{', '.join(library.cells)}")
        return row

    # compare each specparam
    entries = library.cells[cell]
    named = {specparam_name(entry): entry for entry in entries.values()}
    for name, entry in named.items():
        wanted = Expected(entry.value, entry_said(entry), True)
        failure = compare(f"specparam {name}", specparams.get(name), wanted)
        row["compared"].append(dict(name=name, written=specparams.get(name), library=entry.value,
                                    entry=wanted.said, equal=failure is None))
        if failure:
            row["failures"].append(f"{path}: {failure}")
    for name in specparams:
        if name.startswith(tuple(SPECPARAM_PREFIXES.values())) and name not in named:
            row["failures"].append(f"{path}: specparam {name} is declared, and it names no entry of {cell} in "
                                   f"{library_path}")

    # compare the fresh defaults
    for name, (_, guarded) in defines.items():
        if not guarded:
            row["failures"].append(f"{path}: `define {name} stands outside an `ifndef {name} block, so an include "
                                   "cannot set it")
    compared, failures = judge_macros(defines, library, [cell], path)
    row["compared"] += compared
    row["failures"] += failures
    return row


def judge_include(path, library_path, folder=CELLS):
    """One include's row: its macros beside the library's name and entries, and each failure"""
    path = Path(path)
    row = dict(file=str(path), library=str(library_path), cells=[], compared=[], failures=[])
    library = None
    try:
        library = read_library(library_path, folder)
    except SpecifyError as error:
        row["failures"].append(str(error))
    try:
        defines = read_defines(strip_comments(read_text(path), path), path)
    except SpecifyError as error:
        row["failures"].append(str(error))
        return row
    if library is None:
        return row
    row["cells"] = list(library.cells)
    row["compared"], row["failures"] = judge_macros(defines, library, list(library.cells), path)
    return row


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def line_of(row):
    """The printed line of one judged file"""
    against = f"{row['file']} against {row['library']}"
    if row["failures"]:
        reasons = [failure.removeprefix(f"{row['file']}: ") for failure in row["failures"]]
        return f"specify: {against}: fail, {'; '.join(reasons)}"
    cells = row["cell"] if "cell" in row else ", ".join(row["cells"])
    return (f"specify: {against}: {len(row['compared'])} values of {cells} equal the library's entries at the "
            "stated point")


def check(models, includes, out, folder=CELLS):
    """Judge every model and include, print a line a file, write the verdict, give the status"""
    given = [("model", tuple(pair)) for pair in models] + [("include", tuple(pair)) for pair in includes]

    # check the arguments
    refused = []
    for kind, pair in dict.fromkeys(given):
        if given.count((kind, pair)) > 1:
            refused.append(f"{pair[0]}: given twice as a {kind} of {pair[1]}")
    if not given:
        refused.append("no model or include given")
    for failure in refused:
        print(f"specify: {failure}", flush=True)

    # judge each file as it comes
    rows = {"model": [], "include": []}
    judges = {"model": judge_model, "include": judge_include}
    for kind, (path, library_path) in given:
        row = judges[kind](path, library_path, folder)
        print(line_of(row), flush=True)
        rows[kind].append(row)

    # decide
    judged = rows["model"] + rows["include"]
    failures = refused + [failure for row in judged for failure in row["failures"]]
    verdict = "fail" if failures else "pass"
    report = dict(check="specify", verdict=verdict, models=rows["model"], includes=rows["include"],
                  failure="; ".join(failures) or None)
    failing = sum(1 for row in judged if row["failures"])
    verb = "fails" if failing == 1 else "fail"
    parts = refused + ([f"{failing} of {counted(len(judged), 'file')} {verb}"] if failing else [])
    return decide(report, out, "specify", "; ".join(parts) if parts else counted(len(judged), "file"))


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check specify", failure=SpecifyError,
                            description="hold each specparam and default of a cell model, and each macro of a "
                                        "library's include, to the Liberty entry at the stated point, exactly as "
                                        "written")
    parser.add_argument("--model", nargs=2, action="append", default=[], metavar=("VERILOG", "LIBERTY"),
                        help="a cell model and the library it was written from, once each")
    parser.add_argument("--include", nargs=2, action="append", default=[], metavar=("VH", "LIBERTY"),
                        help="a library's include and the library it must belong to, once each")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "specify",
                      lambda arguments: check(arguments.model, arguments.include, arguments.out))
