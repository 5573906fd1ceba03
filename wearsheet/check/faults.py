"""Planted faults against a direct run of their shifts"""

import json
import re
import tomllib
from decimal import Decimal
from pathlib import Path

from wearsheet.check.arguments import CheckArguments, write_verdict
from wearsheet.corners import STRESS
from wearsheet.tables import DELAY_TABLES
from wearsheet.write.liberty import LibertyError, slowest

# A fault is caught when its item moves by at least this many times its bound.
MARGIN = 2

# The report's table_ps is signoff's reading of a Liberty entry written to six significant digits.
AGREEMENT_PS = Decimal("0.01")

# signoff prints the slew and the load of an arc item to four significant digits.
SHOWN_DIGITS = ".4g"

LIMITS = ("arc_error_pct", "arc_error_ps")
TABLES = {"delay": "cell_{}", "slew": "{}_transition"}

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"arcs:(?P<cell>[^/\s]+)/(?P<corner>{STRESS})/(?P<kind>delay|slew)/"
                  r"(?P<related>[^/\s-]+)-(?P<output>[^/\s-]+)/(?P<edge>rise|fall)")
POINT = re.compile(rf"the table gives {NUMBER} ps at slew (?P<slew>{NUMBER}) ps(?: \(.*?\))?, "
                   rf"load (?P<load>{NUMBER}) fF[;,]")
ROW_FIELDS = ("slew_ps", "load_ff", "table_ps", "faulted_ps", "move_ps", "bound_ps", "ratio")


class FaultsError(Exception):
    pass


# Reading

def refuse_constant(text):
    raise ValueError(f"'{text}' is not a number")


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise FaultsError(f"{what} {path}: no such file")

    # Decimals keep a move of exactly twice the bound from being lost to binary rounding.
    try:
        return json.loads(path.read_text(), parse_float=Decimal, parse_constant=refuse_constant)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise FaultsError(f"{what} {path}: does not parse: {error}") from None


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise FaultsError(f"{what} {path}: no such file")
    try:
        return tomllib.loads(path.read_text(), parse_float=Decimal)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FaultsError(f"{what} {path}: does not parse: {error}") from None


def is_number(value):
    return isinstance(value, (int, Decimal)) and not isinstance(value, bool) and Decimal(value).is_finite()


def shown_value(value):
    return str(value) if isinstance(value, Decimal) else repr(value)


def field(entry, key, kind, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, kind):
        raise FaultsError(f"{where} has no '{key}'" if value is None else f"{where} '{key}' is {value!r}")
    return value


def read_limits(config, config_path):
    """The arc bounds of the locked limits file that the configuration includes"""
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(path, str) for path in included):
        raise FaultsError(f"configuration {config_path}: 'include' is {included!r}, not a list of paths")
    limits_paths = [path for path in included if path.endswith(".limits.toml")]
    if not limits_paths:
        raise FaultsError(f"configuration {config_path} includes no .limits.toml file")

    # Included paths are taken from the working folder, the project's root, as signoff takes them.
    found = {}
    for path in limits_paths:
        limits = read_toml(path, "limits file").get("limits", {})
        if not isinstance(limits, dict):
            raise FaultsError(f"limits file {path}: 'limits' is {limits!r}, not a table")
        for name in LIMITS:
            if name not in limits:
                continue
            if name in found:
                raise FaultsError(f"limits file {path}: {name} is set a second time")
            if not is_number(limits[name]) or limits[name] <= 0:
                raise FaultsError(f"limits file {path}: {name} is {shown_value(limits[name])}, "
                                  "not a positive number")
            found[name] = Decimal(limits[name])
    missing = [name for name in LIMITS if name not in found]
    if missing:
        raise FaultsError(f"limits {', '.join(limits_paths)}: no {' or '.join(missing)}")
    return found


def read_faults(config, config_path):
    faults = config.get("fault")
    if faults is None:
        raise FaultsError(f"configuration {config_path} lists no [[fault]], so nothing is checked")
    if not isinstance(faults, list) or not faults:
        raise FaultsError(f"configuration {config_path}: 'fault' is {faults!r}, not a list of [[fault]] entries")
    return faults


def arc_items(report, path):
    """Each arcs item of signoff's report by name, with how often the name appears"""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        items = None
    if not isinstance(items, list):
        raise FaultsError(f"signoff report {path} has no checks.arcs.items")
    found = {}
    for item in items:
        if isinstance(item, dict) and isinstance(item.get("name"), str):
            found.setdefault(item["name"], []).append(item)
    return found


def on_grid(index, value, where):
    """The position of a printed slew or load in an index"""
    if not isinstance(index, list) or not index or not all(is_number(entry) for entry in index):
        raise FaultsError(f"{where} index is {index!r}, not a list of numbers")
    places = [place for place, entry in enumerate(index) if Decimal(format(Decimal(entry), SHOWN_DIGITS)) == value]
    if len(places) != 1:
        shown = ", ".join(format(Decimal(entry), "f") for entry in index)
        state = "is not on" if not places else "matches two points of"
        raise FaultsError(f"{where}: {format(value, 'f')} {state} the index ({shown})")
    return places[0]


def check_table(table, rows, columns, where):
    if (not isinstance(table, list) or len(table) != rows
            or not all(isinstance(line, list) and len(line) == columns for line in table)):
        raise FaultsError(f"{where} is not {rows} rows of {columns} entries, as its index is")
    for row, line in enumerate(table):
        for column, value in enumerate(line):
            if not is_number(value):
                raise FaultsError(f"{where} has {shown_value(value)} at ({row}, {column}), not a number")
    return table


def one_arc(entries, related, output, where):
    if not isinstance(entries, list):
        raise FaultsError(f"{where} has no list of arcs")
    found = [entry for entry in entries
             if isinstance(entry, dict) and entry.get("related") == related and entry.get("output") == output]
    if len(found) != 1:
        raise FaultsError(f"{where} has {len(found)} {related} to {output} arcs, not one")
    return found[0]


def table_value(folder, target, slew, load):
    """The stress library's entry at a point, from the slowest side state as the Liberty writer picks it"""
    path = Path(folder) / f"{target['cell']}.json"
    tables = read_json(path, "tables")
    for key in ("cell", "corner"):
        if not isinstance(tables, dict) or tables.get(key) != target[key]:
            found = tables.get(key) if isinstance(tables, dict) else None
            raise FaultsError(f"tables {path}: {key} is {found!r}, not {target[key]}")
    arc = one_arc(tables.get("delays"), target["related"], target["output"], f"tables {path}")

    # find the point
    row = on_grid(arc.get("index_1"), slew, f"tables {path} slew")
    column = on_grid(arc.get("index_2"), load, f"tables {path} load")

    # check every state
    states = field(arc, "states", list, f"tables {path} arc")
    if not states:
        raise FaultsError(f"tables {path}: the {target['related']} to {target['output']} arc has no side states")
    for state in states:
        name = state.get("name") if isinstance(state, dict) else None
        for table in DELAY_TABLES:
            check_table(state.get(table) if isinstance(state, dict) else None, len(arc["index_1"]),
                        len(arc["index_2"]), f"tables {path} side state {name} {table}")

    # pick the slowest state
    try:
        picked = slowest(states)
    except LibertyError as error:
        raise FaultsError(f"tables {path}: {error}") from None
    return Decimal(picked[target["table"]][row][column])


def direct_value(direct, path, name, target, slew, load):
    """The faulted entry at a point, from the direct run of the fault's shifts"""
    if direct.get("corner") != target["corner"]:
        raise FaultsError(f"direct runs {path}: corner is {direct.get('corner')!r}, not {target['corner']}")
    cells = direct.get("cells")
    runs = cells.get(target["cell"]) if isinstance(cells, dict) else None
    if not isinstance(runs, dict) or name not in runs:
        raise FaultsError(f"direct runs {path}: no run of {name} for {target['cell']}")
    where = f"direct run {name} in {path}"
    arc = one_arc(runs[name], target["related"], target["output"], where)
    row = on_grid(arc.get("index_1"), slew, f"{where} slew")
    column = on_grid(arc.get("index_2"), load, f"{where} load")
    table = check_table(arc.get(target["table"]), len(arc["index_1"]), len(arc["index_2"]),
                        f"{where} {target['table']}")
    return Decimal(table[row][column])


# Judging

def target_of(fails, where):
    """Cell, corner, pins, kind, edge and table of a fault's named arcs item"""
    found = ITEM.fullmatch(fails) if isinstance(fails, str) else None
    if not found:
        raise FaultsError(f"{where} fails {fails!r}, not arcs:CELL/{STRESS}/delay|slew/RELATED-OUTPUT/rise|fall")
    target = found.groupdict()
    target["item"] = fails.removeprefix("arcs:")
    target["table"] = TABLES[target["kind"]].format(target["edge"])
    return target


def point_of(items, target):
    """Slew and load of the item, read from its text, and its table_ps"""
    found = items.get(target["item"], [])
    if len(found) != 1:
        raise FaultsError(f"{target['item']} is {'not in' if not found else 'twice in'} signoff's arcs items")
    item = found[0]
    text = item.get("text")
    match = POINT.match(text) if isinstance(text, str) else None
    if not match:
        raise FaultsError(f"{target['item']} text {text!r} gives no slew and load")
    table_ps = item.get("table_ps")
    if not is_number(table_ps):
        raise FaultsError(f"{target['item']} table_ps is {shown_value(table_ps)}, not a number")
    return Decimal(match["slew"]), Decimal(match["load"]), Decimal(table_ps)


def judge(entry, limits, items, direct, direct_path, tables_folder):
    """One row for a [[fault]] entry, its fault text when it could not be judged"""
    row = dict(name=None, patch=None, item=None, **dict.fromkeys(ROW_FIELDS), met=False, fault=None)
    try:
        # name the fault
        patch = field(entry, "patch", str, "[[fault]]")
        name = Path(patch).stem
        if not name:
            raise FaultsError(f"[[fault]] patch {patch!r} has no file name")
        row.update(name=name, patch=patch)

        # find its point
        target = target_of(entry.get("fails"), f"[[fault]] {name}")
        row["item"] = target["item"]
        slew, load, report_ps = point_of(items, target)
        row.update(slew_ps=slew, load_ff=load)

        # read the table and the faulted value
        table = table_value(tables_folder, target, slew, load)
        if abs(table - report_ps) > AGREEMENT_PS:
            raise FaultsError(f"{target['item']}: signoff's table_ps {format(report_ps, 'f')} ps and the tables' "
                              f"{format(table, 'f')} ps differ by more than {AGREEMENT_PS} ps, "
                              "so the report and the tables disagree")
        faulted = direct_value(direct, direct_path, name, target, slew, load)
        row.update(table_ps=table, faulted_ps=faulted)
    except FaultsError as error:
        row["fault"] = str(error)
        return row

    # compare the move with twice the bound
    bound = max(limits["arc_error_pct"] * abs(table) / 100, limits["arc_error_ps"])
    move = abs(faulted - table)
    row.update(move_ps=move, bound_ps=bound, ratio=move / bound, met=move >= MARGIN * bound)
    return row


def plain(value):
    return float(value) if isinstance(value, Decimal) else value


def shown(value):
    return f"{float(value):.4g}"


def line(row):
    name = row["name"] or "[[fault]]"
    if row["fault"]:
        return f"faults: {name}: fail, {row['fault']}"
    return (f"faults: {name}: {row['item']} at slew {shown(row['slew_ps'])} ps, load {shown(row['load_ff'])} fF, "
            f"table {shown(row['table_ps'])} ps, faulted {shown(row['faulted_ps'])} ps, "
            f"move {shown(row['move_ps'])} ps, bound {shown(row['bound_ps'])} ps, "
            f"{float(row['ratio']):.3f} times the bound, {'met' if row['met'] else 'missed'}")


# Command

def check(config_path, signoff_path, direct_path, tables_folder, out):
    """Judge every planted fault, print a line each and the verdict, write the JSON verdict, give the exit status"""
    rows, limits, run, failure = [], None, None, None
    try:
        # read the shared inputs
        config = read_toml(config_path, "configuration")
        limits = read_limits(config, config_path)
        faults = read_faults(config, config_path)
        items = arc_items(read_json(signoff_path, "signoff report"), signoff_path)
        direct = read_json(direct_path, "direct runs")
        if not isinstance(direct, dict):
            raise FaultsError(f"direct runs {direct_path}: not an object")
        run = direct.get("run")
    except FaultsError as error:
        failure = str(error)
        print(f"faults: fail, {failure}", flush=True)
    else:
        # judge each fault
        names = set()
        for entry in faults:
            row = judge(entry, limits, items, direct, direct_path, tables_folder)
            if not row["fault"] and row["name"] in names:
                row.update(met=False, fault=f"a second [[fault]] named {row['name']}")
            names.add(row["name"])
            rows.append(row)
            print(line(row), flush=True)

    # decide
    missed = [row for row in rows if not row["met"]]
    verdict = "pass" if rows and not missed and failure is None else "fail"
    report = {
        "check": "faults",
        "verdict": verdict,
        "run": run,
        "config": str(config_path),
        "signoff": str(signoff_path),
        "direct": str(direct_path),
        "tables": str(tables_folder),
        "margin": MARGIN,
        "limits": {name: plain(value) for name, value in limits.items()} if limits else None,
        "failure": failure,
        "faults": [{key: plain(value) for key, value in row.items()} for row in rows],
    }

    # write the verdict
    if not write_verdict(report, out, "faults"):
        return 1

    # state the verdict
    if failure is None:
        caught = len(rows) - len(missed)
        print(f"faults: {verdict}, {caught} of {len(rows)} faults move their item by at least {MARGIN} times "
              f"its bound in the direct runs of run {run}", flush=True)
    return 0 if verdict == "pass" else 1


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check faults", failure=FaultsError,
                            description="check that each planted fault moves its named arcs item by twice its bound")
    parser.add_argument("--config", required=True, help="signoff configuration with the [[fault]] entries")
    parser.add_argument("--signoff", required=True, help="signoff's report.json of the fault-free build")
    parser.add_argument("--direct", required=True, help="direct runs of the faults' shifts, stress_faults.json")
    parser.add_argument("--tables", required=True, help="tables folder of the stress corner")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "faults", lambda arguments: check(arguments.config, arguments.signoff, arguments.direct,
                                                             arguments.tables, arguments.out))
