"""Setup and hold tables against the committed sample"""

from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

from liberty.parser import LibertyParserError, parse_liberty

from wearsheet.check.arguments import CheckArguments, write_verdict
from wearsheet.kit import text_of

# Every setup and hold entry is the passing end of a bisection bracket no wider than this.
BRACKET_WIDTH_PS = Decimal("0.5")
TIME_UNIT = "1ps"
CONSTRAINT_TYPES = ("setup_", "hold_")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
ENTRY_FIELDS = ("move_ps", "index_1", "index_2", "built", "committed")
PIN_HOLDERS = ("bus", "bundle")


class SampleError(Exception):
    pass


class Key(NamedTuple):
    cell: str
    pin: str
    related_pin: str | None
    timing_type: str
    when: str | None
    table: str


class Table(NamedTuple):
    index_1: list
    index_2: list
    values: list


def label(key):
    words = [key.cell, key.pin]
    if key.related_pin is not None:
        words.append(key.related_pin)
    words.append(key.timing_type)
    if key.when is not None:
        words.append(f"when {key.when}")
    words.append(key.table)
    return " ".join(words)


def shown(number):
    return format(number.normalize(), "f")


def point(first, second):
    return f"({shown(first)}, {shown(second)}) ps"


# Reading

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SampleError(f"{path}: {error}") from None

    # parse the whole file
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise SampleError(f"{path}: does not parse: {error}") from None
    if library.group_name != "library":
        raise SampleError(f"{path}: top group is '{library.group_name}', not library")

    # check the time unit
    units = [text_of(value) for value in library.get_attributes("time_unit")]
    if units != [TIME_UNIT]:
        raise SampleError(f"{path}: time_unit is {units or 'not given'}, not {TIME_UNIT}, "
                          "so the bound in ps does not apply")
    return library


def single_text(group, name, path, where):
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise SampleError(f"{path}: {where} has {len(values)} '{name}' items, not one")
    return text_of(values[0])


def numbers(text, path, where):
    # Entries are read as decimals, so a move of exactly 0.5 ps is not lost to binary rounding.
    found = []
    for piece in text.split(","):
        try:
            number = Decimal(piece.strip())
        except InvalidOperation:
            number = None

        # A NaN would compare as no move at all.
        if number is None or not number.is_finite():
            raise SampleError(f"{path}: {where} has '{piece.strip()}', not a number")
        found.append(number)
    return found


def quoted_list(group, name, path, where):
    values = group.get_attributes(name)
    if len(values) != 1 or not isinstance(values[0], list):
        raise SampleError(f"{path}: {where} has {len(values)} '{name}' items, not one list")
    return [text_of(item) for item in values[0]]


def read_index(group, template, name, path, where):
    # Liberty lets a table take its index from its template.
    for holder in (group, template):
        if holder is not None and holder.get_attributes(name):
            texts = quoted_list(holder, name, path, f"{where} {name}")
            if len(texts) != 1:
                raise SampleError(f"{path}: {where} {name} is {len(texts)} quoted strings, not one")
            return numbers(texts[0], path, f"{where} {name}")
    raise SampleError(f"{path}: {where} has no {name}, in the table or its template")


def read_table(group, templates, path, where):
    template = templates.get(text_of(group.args[0])) if group.args else None
    index_1 = read_index(group, template, "index_1", path, where)
    index_2 = read_index(group, template, "index_2", path, where)

    # read the rows
    rows = [numbers(text, path, f"{where} values") for text in quoted_list(group, "values", path, where)]
    widths = sorted({len(row) for row in rows})
    if len(rows) != len(index_1) or widths != [len(index_2)]:
        entries = "/".join(str(width) for width in widths) or "no"
        raise SampleError(f"{path}: {where} values are {len(rows)} rows of {entries} entries, "
                          f"the index is {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, rows)


def pins(cell):
    yield from cell.get_groups("pin")
    for kind in PIN_HOLDERS:
        for holder in cell.get_groups(kind):
            yield from holder.get_groups("pin")


def read_tables(path):
    """Every setup and hold table of a Liberty file, by cell, pin, related pin, timing type, when and table"""
    library = read_library(path)
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}

    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = ",".join(text_of(argument) for argument in cell.args)
        for pin in pins(cell):
            pin_name = ",".join(text_of(argument) for argument in pin.args)
            for timing in pin.get_groups("timing"):
                where = f"{cell_name} {pin_name} timing"
                timing_type = single_text(timing, "timing_type", path, where)
                if timing_type is None or not timing_type.startswith(CONSTRAINT_TYPES):
                    continue
                related_pin = single_text(timing, "related_pin", path, where)
                when = single_text(timing, "when", path, where)

                # read both constraint tables
                for name in CONSTRAINT_TABLES:
                    for group in timing.get_groups(name):
                        key = Key(cell_name, pin_name, related_pin, timing_type, when, name)
                        if key in tables:
                            raise SampleError(f"{path}: {label(key)} appears twice")
                        tables[key] = read_table(group, templates, path, label(key))

    if not tables:
        raise SampleError(f"{path}: no setup or hold table, so there is nothing to compare")
    return tables


# Comparison

def greatest_move(built, committed):
    best = None
    for row, (built_row, committed_row) in enumerate(zip(built.values, committed.values)):
        for column, (built_value, committed_value) in enumerate(zip(built_row, committed_row)):
            move = abs(built_value - committed_value)
            if best is None or move > best["move_ps"]:
                best = {"move_ps": move, "index_1": committed.index_1[row], "index_2": committed.index_2[column],
                        "built": built_value, "committed": committed_value}
    return best


def index_fault(key, built, committed):
    # The values already match their own index, so equal indexes also mean equal shapes.
    for name in ("index_1", "index_2"):
        built_index, committed_index = getattr(built, name), getattr(committed, name)
        if built_index != committed_index:
            return (f"{label(key)} {name} is ({', '.join(map(shown, built_index))}) in the built file, "
                    f"({', '.join(map(shown, committed_index))}) in the committed one")
    return None


def row_of(key, move=None, fault=None):
    row = key._asdict()
    row.update(move or dict.fromkeys(ENTRY_FIELDS))
    row["fault"] = fault
    return row


def compare(built_path, committed_path):
    """One row for each table of either file, with its greatest move, and the faults found"""
    committed = read_tables(committed_path)
    built = read_tables(built_path)

    rows = []
    faults = []
    for key, table in committed.items():
        # find the table
        if key not in built:
            fault = f"{label(key)} is in {committed_path} but not in {built_path}"
            rows.append(row_of(key, fault=fault))
            faults.append(fault)
            continue

        # match the index
        fault = index_fault(key, built[key], table)
        if fault:
            rows.append(row_of(key, fault=fault))
            faults.append(fault)
            continue

        # measure the move
        move = greatest_move(built[key], table)
        if move["move_ps"] > BRACKET_WIDTH_PS:
            fault = (f"{label(key)} moves {shown(move['move_ps'])} ps at {point(move['index_1'], move['index_2'])}, "
                     f"from {shown(move['committed'])} to {shown(move['built'])}, "
                     f"more than the {shown(BRACKET_WIDTH_PS)} ps bracket")
            faults.append(fault)
        rows.append(row_of(key, move, fault))

    # look for extra tables
    for key in built:
        if key not in committed:
            fault = f"{label(key)} is in {built_path} but not in {committed_path}"
            rows.append(row_of(key, fault=fault))
            faults.append(fault)
    return rows, faults


def greatest_row(rows):
    compared = [row for row in rows if row["move_ps"] is not None]
    if not compared:
        return None
    return max(compared, key=lambda row: row["move_ps"])


def row_label(row):
    return label(Key(*(row[field] for field in Key._fields)))


def row_place(row):
    return f"{shown(row['move_ps'])} ps at {row_label(row)} {point(row['index_1'], row['index_2'])}"


def plain(row):
    return {field: float(value) if isinstance(value, Decimal) else value for field, value in row.items()}


# Command

def main(argv=None):
    parser = CheckArguments(prog="wearsheet check sample", failure=SampleError,
                            description="compare the setup and hold tables of a new run with the committed sample")
    parser.add_argument("--built", required=True, help="Liberty file of the new run")
    parser.add_argument("--committed", required=True, help="committed sample Liberty file")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "sample", lambda arguments: check(arguments.built, arguments.committed, arguments.out))


def check(built, committed, out):
    """Compare, print a line a table and the verdict, write the JSON verdict, and give the exit status"""
    # compare the tables
    try:
        rows, faults = compare(built, committed)
    except SampleError as error:
        rows, faults = [], [str(error)]
    for row in rows:
        if row["move_ps"] is None:
            print(f"sample: {row['fault']}", flush=True)
            continue
        over = f", more than the {shown(BRACKET_WIDTH_PS)} ps bracket" if row["fault"] else ""
        print(f"sample: {row_label(row)} greatest move {shown(row['move_ps'])} ps "
              f"at {point(row['index_1'], row['index_2'])}{over}", flush=True)

    # decide
    greatest = greatest_row(rows)
    if greatest:
        greatest = {field: value for field, value in greatest.items() if field != "fault"}
    verdict = "pass" if greatest and not faults else "fail"
    report = {
        "check": "sample",
        "built": str(built),
        "committed": str(committed),
        "verdict": verdict,
        "bound_ps": float(BRACKET_WIDTH_PS),
        "greatest": plain(greatest) if greatest else None,
        "faults": faults,
        "tables": [plain(row) for row in rows],
    }

    # write the verdict
    if not write_verdict(report, out, "sample"):
        return 1

    # state the verdict
    if greatest:
        counted = f", {len(faults)} fault{'' if len(faults) == 1 else 's'}" if faults else ""
        print(f"sample: {verdict}{counted}, greatest move {row_place(greatest)}, "
              f"bound {shown(BRACKET_WIDTH_PS)} ps", flush=True)
    else:
        more = f" and {len(faults) - 1} more" if len(faults) > 1 else ""
        print(f"sample: fail, no table compared, {faults[0]}{more}", flush=True)
    return 0 if verdict == "pass" else 1
