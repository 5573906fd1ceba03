"""wearsheet command"""

import argparse
import json
import sys
import time
import tomllib
from pathlib import Path

from wearsheet import kit, plan, runner, tables
from wearsheet.check import budget, sample
from wearsheet.cells import CellError, load_cell
from wearsheet.write.liberty import LibertyError, write_library
from wearsheet.write.report import ReportError, write_report

ROOT = Path(__file__).resolve().parents[1]


class FlowError(Exception):
    pass


def load_flow(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such flow")
    try:
        with open(path, "rb") as handle:
            flow = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    for key in ("cells", "corners"):
        if not flow.get(key):
            raise FlowError(f"{path}: missing '{key}'")
    return flow


def library_path(build, corner):
    return Path(build) / "lib" / f"asap7_seq_R_{corner}.lib"


def tables_path(build, corner, cell):
    return Path(build) / "tables" / corner / f"{cell}.json"


def built_setting(cell_name, corner_name, build):
    """The setting of a cell already set up under the build folder"""
    kit_path = Path(build) / "kit" / corner_name / f"{cell_name}.json"
    netlist_path = Path(build) / "netlist" / corner_name / f"{cell_name}.sp"
    for path in (kit_path, netlist_path):
        if not path.is_file():
            raise FlowError(f"{path}: not built, run the flow first")
    description = json.loads(kit_path.read_text())
    header = description["header"]
    delay = header["templates"]["delay_template_7x7"]
    constraint = header["templates"]["constraint_template_7x7"]
    grid = plan.Grid(slews=delay["index_1"], loads=delay["index_2"],
                     constraint_data=constraint["index_1"], constraint_clock=constraint["index_2"])
    setting = plan.Setting(cell=load_cell(cell_name), corner=kit.corner(corner_name), header=header,
                           ports=description["ports"], netlist=netlist_path.resolve(), grid=grid)
    return setting, description


def settings(flow, build):
    """Set up every cell at every corner of the flow"""
    found = []
    for corner_name in flow["corners"]:
        for cell_name in flow["cells"]:
            print(f"setting up {cell_name} at {corner_name}", flush=True)
            kit.setup(cell_name, corner_name, build)
            found.append(built_setting(cell_name, corner_name, build))
    return found


def characterise(arguments):
    flow = load_flow(arguments.flow)
    build = Path(arguments.build)
    found = settings(flow, build)

    # plan every job
    jobs, plans = [], []
    for setting, description in found:
        fine_slews = plan.midpoints(setting.grid.slews)
        fine_loads = plan.midpoints(setting.grid.loads)
        delay = plan.delay_jobs(setting, fine_slews, fine_loads)
        constraint = plan.constraint_jobs(setting)
        capacitance = plan.capacitance_job(setting)
        jobs += constraint + delay + [capacitance]
        plans.append((setting, description, fine_slews, fine_loads, delay, constraint, capacitance))

    # run them
    print(f"running {len(jobs)} jobs of run {arguments.run}", flush=True)
    results = runner.run_jobs(jobs, arguments.run, workers=arguments.jobs, build=build)

    # gather the tables
    summary = {"run": arguments.run, "cells": [], "jobs": {}}
    for setting, description, fine_slews, fine_loads, delay, constraint, capacitance in plans:
        cell, corner = setting.cell, setting.corner.name
        entry = assemble(setting, description, fine_slews, fine_loads, delay, constraint, capacitance, results,
                         arguments.run)
        path = tables_path(build, corner, cell["name"])
        tables.write_tables(entry, path)
        cell_jobs = delay + constraint + [capacitance]
        seconds = sum(results[job.name].seconds for job in cell_jobs)
        kinds = tables.transient_counts(cell_jobs, results, entry)
        summary["cells"].append(dict(cell=cell["name"], corner=corner, core_seconds=seconds,
                                     jobs=len(cell_jobs), failed=len(entry["failed"]), kinds=kinds))
        print(f"{cell['name']} at {corner}: {seconds / 60:.1f} core-minutes, "
              f"{len(entry['failed'])} failed entries, tables in {path}", flush=True)
        for kind, count in kinds.items():
            print(f"  {kind}: {count['transients']} transients for {count['entries']} entries, "
                  f"{count['transients'] / count['entries']:.2f} an entry, greatest {count['greatest']}", flush=True)
    for job in jobs:
        result = results[job.name]
        summary["jobs"][job.name] = dict(kind=job.kind, entries=job.entries, seconds=result.seconds,
                                         transients=result.transients, yardstick_seconds=result.yardstick_seconds,
                                         retried=result.retried)
    path = build / "runs" / arguments.run / "summary.json"
    path.write_text(json.dumps(summary, indent=1) + "\n")
    return 0


def assemble(setting, description, fine_slews, fine_loads, delay, constraint, capacitance, results, run):
    cell = setting.cell
    entry = dict(cell=cell["name"], corner=setting.corner.name, run=run, area=description["area"],
                 capacitance={}, delays=[], constraints=[], failed=[])

    # delays and slews
    jobs = iter(delay)
    for arc in cell["delay"]:
        arc_jobs = [next(jobs).name for _ in fine_slews]
        states = [name.lower() for name in arc["states"]]
        entry["delays"].append(tables.delay_arc(arc, states, fine_slews, fine_loads, results,
                                                lambda index: arc_jobs[index]))

    # setup and hold
    jobs = iter(constraint)
    for arc in cell["constraint"]:
        for timing_type in arc["types"]:
            edge_jobs = {edge: next(jobs).name for edge in ("rise", "fall")}
            table, failed = tables.constraint_arc(arc["pin"], arc["related"], timing_type,
                                                  setting.grid.constraint_data, setting.grid.constraint_clock,
                                                  results, edge_jobs.__getitem__)
            entry["constraints"].append(table)
            entry["failed"] += failed

    # pin capacitance
    entries = plan.capacitance_entries(cell)
    entry["capacitance"] = tables.capacitance(entries, results[capacitance.name].values)
    return entry


def liberty(arguments):
    flow = load_flow(arguments.flow)
    build = Path(arguments.build)
    for corner_name in flow["corners"]:
        corner = kit.corner(corner_name)
        cells = [load_cell(name) for name in flow["cells"]]
        found = [tables_path(build, corner_name, name) for name in flow["cells"]]
        description = json.loads((build / "kit" / corner_name / f"{flow['cells'][0]}.json").read_text())
        path = library_path(build, corner_name)
        left_out = write_library(dict(name=corner_name, vdd=corner.vdd, temp=corner.temperature,
                                      process=corner.process), description["header"], found, cells, path)
        for entry in left_out:
            print(f"left out of {path}: {entry['cell']}: {entry['reason']}", flush=True)
        print(f"wrote {path}", flush=True)
    return 0


def report(arguments):
    flow = load_flow(arguments.flow)
    wall_seconds = time.time() - arguments.started if arguments.started else None
    write_report(flow, arguments.run, Path(arguments.build), Path(arguments.reports), wall_seconds)
    return 0


def datasheet(arguments):
    characterise(arguments)
    liberty(arguments)
    return 0


CHECKS = {"sample": sample.main, "budget": budget.main}


def check(arguments):
    return CHECKS[arguments.name](arguments.rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wearsheet", description="Fresh and aged timing models for ASAP7 sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, function, help_text, run=True):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--flow", default=str(ROOT / "flows" / "default.toml"), help="run configuration")
        command.add_argument("--build", default="build", help="build folder")
        if run:
            command.add_argument("--run", required=True, help="name of the run, e.g. ci-1a2b3c4")
        command.set_defaults(function=function)
        return command

    command = add("characterise", characterise, "measure the fresh tables")
    command.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")
    add("liberty", liberty, "write the Liberty files", run=False)
    command = add("report", report, "write the run's report and plots")
    command.add_argument("--reports", default="reports", help="report folder")
    command.add_argument("--started", type=float, default=None, help="start of the CI job, in seconds since the epoch")
    command = add("datasheet", datasheet, "characterise and write the Liberty files")
    command.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")

    command = commands.add_parser("check", help="run one of the project's own checks: " + ", ".join(CHECKS))
    command.add_argument("name", choices=sorted(CHECKS))
    command.add_argument("rest", nargs=argparse.REMAINDER, help="the check's own arguments")
    command.set_defaults(function=check)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (kit.KitError, CellError, FlowError, runner.RunError, tables.TableError, ReportError, LibertyError) as error:
        print(f"wearsheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
