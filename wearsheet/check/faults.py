"""Planted faults against the stress library at every point of their table"""

import json
import re
import tomllib
from decimal import Decimal
from pathlib import Path

from wearsheet.check.arguments import CheckArguments, write_verdict
from wearsheet.corners import STRESS
from wearsheet.tables import DELAY_TABLES
from wearsheet.write.liberty import LibertyError, slowest

LIMITS = ("arc_error_pct", "arc_error_ps")
TABLES = {"delay": "cell_{}", "slew": "{}_transition"}

ITEM = re.compile(rf"arcs:(?P<cell>[^/\s]+)/(?P<corner>{STRESS})/(?P<kind>delay|slew)/"
                  r"(?P<related>[^/\s-]+)-(?P<output>[^/\s-]+)/(?P<edge>rise|fall)")
POINT_FIELDS = ("row", "column", "slew_ps", "load_ff", "table_ps", "faulted_ps", "move_ps", "bound_ps")


class FaultsError(Exception):
    pass


# Reading

def refuse_constant(text):
    raise ValueError(f"'{text}' is not a number")


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise FaultsError(f"{what} {path}: no such file")

    # Decimals keep a move of exactly the bound from being lost to binary rounding.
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


def check_index(index, where):
    if not isinstance(index, list) or not index or not all(is_number(entry) for entry in index):
        raise FaultsError(f"{where} is {index!r}, not a list of numbers")
    return index


def shown_index(index):
    return "(" + ", ".join(format(Decimal(entry), "f") for entry in index) + ")"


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


def stress_table(folder, target):
    """The stress library's indices and named table, from the slowest side state as the Liberty writer picks it"""
    path = Path(folder) / f"{target['cell']}.json"
    tables = read_json(path, "tables")
    for key in ("cell", "corner"):
        if not isinstance(tables, dict) or tables.get(key) != target[key]:
            found = tables.get(key) if isinstance(tables, dict) else None
            raise FaultsError(f"tables {path}: {key} is {found!r}, not {target[key]}")
    arc = one_arc(tables.get("delays"), target["related"], target["output"], f"tables {path}")
    slews = check_index(arc.get("index_1"), f"tables {path} index_1")
    loads = check_index(arc.get("index_2"), f"tables {path} index_2")

    # check every state
    states = field(arc, "states", list, f"tables {path} arc")
    if not states:
        raise FaultsError(f"tables {path}: the {target['related']} to {target['output']} arc has no side states")
    for state in states:
        name = state.get("name") if isinstance(state, dict) else None
        for table in DELAY_TABLES:
            check_table(state.get(table) if isinstance(state, dict) else None, len(slews), len(loads),
                        f"tables {path} side state {name} {table}")

    # pick the slowest state
    try:
        picked = slowest(states)
    except LibertyError as error:
        raise FaultsError(f"tables {path}: {error}") from None
    return slews, loads, picked[target["table"]]


def direct_table(direct, path, name, target, slews, loads):
    """The faulted table of the direct run of the fault's shifts, on the stress library's grid"""
    if direct.get("corner") != target["corner"]:
        raise FaultsError(f"direct runs {path}: corner is {direct.get('corner')!r}, not {target['corner']}")
    cells = direct.get("cells")
    runs = cells.get(target["cell"]) if isinstance(cells, dict) else None
    if not isinstance(runs, dict) or name not in runs:
        raise FaultsError(f"direct runs {path}: no run of {name} for {target['cell']}")
    where = f"direct run {name} in {path}"
    arc = one_arc(runs[name], target["related"], target["output"], where)

    # compare the grids
    run_slews = check_index(arc.get("index_1"), f"{where} index_1")
    run_loads = check_index(arc.get("index_2"), f"{where} index_2")
    if run_slews != slews or run_loads != loads:
        raise FaultsError(f"{where} has index_1 {shown_index(run_slews)} and index_2 {shown_index(run_loads)}, "
                          f"the stress tables index_1 {shown_index(slews)} and index_2 {shown_index(loads)}, "
                          "so the run is not on the library's grid")
    return check_table(arc.get(target["table"]), len(slews), len(loads), f"{where} {target['table']}")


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


def least_point(slews, loads, table, faulted, limits):
    """The point of the least move over bound, the first of equal ones, and its ratio"""
    least, least_ratio = None, None
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            value, faulted_value = Decimal(table[row][column]), Decimal(faulted[row][column])
            bound = max(limits["arc_error_pct"] * abs(value) / 100, limits["arc_error_ps"])
            move = abs(faulted_value - value)
            ratio = move / bound
            if least_ratio is None or ratio < least_ratio:
                least_ratio = ratio
                least = dict(row=row, column=column, slew_ps=Decimal(slew), load_ff=Decimal(load), table_ps=value,
                             faulted_ps=faulted_value, move_ps=move, bound_ps=bound)
    return least, least_ratio


def judge(entry, limits, direct, direct_path, tables_folder):
    """One row for a [[fault]] entry, its fault text when it could not be judged"""
    row = dict(name=None, patch=None, item=None, table=None, points=None, least_ratio=None, least_point=None,
               met=False, fault=None)
    try:
        # name the fault
        patch = field(entry, "patch", str, "[[fault]]")
        name = Path(patch).stem
        if not name:
            raise FaultsError(f"[[fault]] patch {patch!r} has no file name")
        row.update(name=name, patch=patch)

        # read both tables
        target = target_of(entry.get("fails"), f"[[fault]] {name}")
        row.update(item=target["item"], table=target["table"])
        slews, loads, table = stress_table(tables_folder, target)
        faulted = direct_table(direct, direct_path, name, target, slews, loads)
    except FaultsError as error:
        row["fault"] = str(error)
        return row

    # A move of exactly the bound is missed, as the definition asks for more than the bound.
    least, least_ratio = least_point(slews, loads, table, faulted, limits)
    row.update(points=len(slews) * len(loads), least_ratio=least_ratio, least_point=least, met=least_ratio > 1)
    return row


def plain(value):
    if isinstance(value, dict):
        return {key: plain(entry) for key, entry in value.items()}
    return float(value) if isinstance(value, Decimal) else value


def shown(value):
    return f"{float(value):.4g}"


def line(row):
    name = row["name"] or "[[fault]]"
    if row["fault"]:
        return f"faults: {name}: fail, {row['fault']}"
    least = {key: shown(value) for key, value in row["least_point"].items()}
    return (f"faults: {name}: {row['item']} over {row['points']} points, least ratio {float(row['least_ratio']):.3f} "
            f"at slew {least['slew_ps']} ps, load {least['load_ff']} fF (table {least['table_ps']} ps, "
            f"faulted {least['faulted_ps']} ps, move {least['move_ps']} ps, bound {least['bound_ps']} ps), "
            f"{'met' if row['met'] else 'missed'}")


# Command

def check(config_path, direct_path, tables_folder, out):
    """Judge every planted fault, print a line each and the verdict, write the JSON verdict, give the exit status"""
    rows, limits, run, failure = [], None, None, None
    try:
        # read the shared inputs
        config = read_toml(config_path, "configuration")
        limits = read_limits(config, config_path)
        faults = read_faults(config, config_path)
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
            row = judge(entry, limits, direct, direct_path, tables_folder)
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
        "direct": str(direct_path),
        "tables": str(tables_folder),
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
        print(f"faults: {verdict}, {caught} of {len(rows)} faults move their table by more than its bound "
              f"at every point in the direct runs of run {run}", flush=True)
    return 0 if verdict == "pass" else 1


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check faults", failure=FaultsError,
                            description="check that each planted fault moves its named table by more than "
                                        "its bound at every point")
    parser.add_argument("--config", required=True, help="signoff configuration with the [[fault]] entries")
    parser.add_argument("--direct", required=True, help="direct runs of the faults' shifts, stress_faults.json")
    parser.add_argument("--tables", required=True, help="tables folder of the stress corner")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "faults", lambda arguments: check(arguments.config, arguments.direct, arguments.tables,
                                                             arguments.out))
