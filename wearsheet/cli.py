"""wearsheet command"""

import argparse
import dataclasses
import json
import sys
import time
import tomllib
from pathlib import Path

from wearsheet import aged, ageing, committed, corners, fit, kit, model, plan, predict, runner, samples, tables, workload
from wearsheet.check import budget, digests, faults, holdout, sample, specify, vector
from wearsheet.cells import CellError, load_cell
from wearsheet.setting import SettingError, built_setting
from wearsheet.write.liberty import LibertyError, read_tables, slowest, write_library

ROOT = Path(__file__).resolve().parents[1]


class FlowError(Exception):
    pass


def load_flow(path, cells=None):
    """Read a run configuration, narrowed to the named cells if given"""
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

    # narrow to the named cells
    if cells:
        if len(set(cells)) != len(cells):
            raise FlowError(f"{path}: a cell is named twice in {', '.join(cells)}")
        unknown = [cell for cell in cells if cell not in flow["cells"]]
        if unknown:
            raise FlowError(f"{path}: cells {', '.join(unknown)} are not in the flow, which has {', '.join(flow['cells'])}")
        flow["cells"] = list(cells)
    return flow


def library_path(build, corner):
    return Path(build) / "lib" / f"asap7_seq_R_{corner}.lib"


def tables_path(build, corner, cell):
    return Path(build) / "tables" / corner / f"{cell}.json"


def planned(setting, description):
    """Every job of one cell at one corner"""
    fine_slews = plan.midpoints(setting.grid.slews)
    fine_loads = plan.midpoints(setting.grid.loads)
    delay = plan.delay_jobs(setting, fine_slews, fine_loads)
    constraint = plan.constraint_jobs(setting)
    capacitance = plan.capacitance_job(setting)
    return dict(setting=setting, description=description, fine_slews=fine_slews, fine_loads=fine_loads, delay=delay,
                constraint=constraint, capacitance=capacitance)


def jobs_of(plans):
    return [job for entry in plans for job in entry["constraint"] + entry["delay"] + [entry["capacitance"]]]


def write_counts(jobs, results, run, build, step):
    """Keep the runner's counts of a run's jobs for the budget, all under one CI step"""
    summary = {"run": run, "cells": [], "jobs": {}}
    for job in jobs:
        record_job(summary, job, results[job.name], step)
    counts = Path(build) / "runs" / run / "summary.json"
    counts.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {counts}", flush=True)


def record_job(summary, job, result, step):
    """Keep a job's counts in the run's summary, under the CI step it belongs to"""
    summary["jobs"][job.name] = dict(kind=job.kind, step=step, entries=job.entries, seconds=result.seconds,
                                     transients=result.transients, yardstick_seconds=result.yardstick_seconds,
                                     retried=result.retried)


def gather(plans, results, run, build, summary, step):
    """Write the tables of each planned cell and add its counts to the summary"""
    for entry in plans:
        setting = entry["setting"]
        cell, corner = setting.cell, setting.corner.name
        tables_entry = assemble(setting, entry["description"], entry["fine_slews"], entry["fine_loads"], entry["delay"],
                                entry["constraint"], entry["capacitance"], results, run)
        path = tables_path(build, corner, cell["name"])
        tables.write_tables(tables_entry, path)
        cell_jobs = entry["delay"] + entry["constraint"] + [entry["capacitance"]]
        seconds = sum(results[job.name].seconds for job in cell_jobs)
        kinds = tables.transient_counts(cell_jobs, results, tables_entry)
        summary["cells"].append(dict(cell=cell["name"], corner=corner, core_seconds=seconds,
                                     jobs=len(cell_jobs), failed=len(tables_entry["failed"]), kinds=kinds))
        print(f"{cell['name']} at {corner}: {seconds / 60:.1f} core-minutes, "
              f"{len(tables_entry['failed'])} failed entries, tables in {path}", flush=True)
        for kind, count in kinds.items():
            print(f"  {kind}: {count['transients']} transients for {count['entries']} entries, "
                  f"{count['transients'] / count['entries']:.2f} an entry, greatest {count['greatest']}", flush=True)
        for job in cell_jobs:
            record_job(summary, job, results[job.name], step)


def fresh_starts(build, base, cell):
    """Starts of an aged bisection from the fresh tables at its base corner, where every entry was measured"""
    path = tables_path(build, base, cell)
    if not path.is_file():
        return {}
    fresh = json.loads(path.read_text())
    starts = {}
    for entry in fresh["constraints"]:
        for edge in ("rise", "fall"):
            table = entry[f"{edge}_constraint"]
            if all(value is not None for row in table for value in row):
                starts[(entry["pin"], entry["timing_type"], edge, entry.get("condition", "data"))] = table
    return starts


def aged_plan(flow):
    """The aged corners of a flow that are predicted, and those measured directly, one a base with samples"""
    chosen = ageing.check_corners(flow["corners"])
    aged = [corner for corner in chosen if corners.is_aged(corner)]
    names = [corner.name for corner in aged]
    direct = flow.get("direct", [])
    if not isinstance(direct, list) or any(name not in names for name in direct):
        raise FlowError(f"'direct' is {direct!r}: each directly measured corner is an aged corner of the flow")
    if not flow.get("samples"):
        if direct:
            raise FlowError("'direct' compares a corner with its prediction, and the flow has no samples")
        return chosen, [], names

    # one directly measured corner for each base
    bases = list(dict.fromkeys(corner.base.name for corner in aged))
    found = [[name for name in direct if corners.lookup(name).base.name == base] for base in bases]
    if any(len(names_of_base) != 1 for names_of_base in found) or len(direct) != len(bases):
        raise FlowError(f"'direct' is {direct!r}: a flow with samples measures one aged corner directly for each "
                        f"base ({', '.join(bases)}), whose every entry is compared with its prediction")
    return chosen, names, direct


def direct_of(direct, base):
    """The directly measured corner of a base"""
    (name,) = [name for name in direct if corners.lookup(name).base.name == base]
    return name


def uniform_heldout(flow):
    """Whether a flow measures the held-out uniform vectors, which give a figure outside the validated domain"""
    chosen = flow.get("uniform_heldout", True)
    if not isinstance(chosen, bool):
        raise FlowError(f"'uniform_heldout' is {chosen!r}, not true or false")
    return chosen


def characterise(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    chosen, predicted, direct = aged_plan(flow)
    fresh = [corner for corner in chosen if not corners.is_aged(corner)]
    aged = [corner for corner in chosen if corners.is_aged(corner)]
    cards = {corner.name: ageing.card_of(corner) for corner in aged}

    # set up the fresh corners and the base of each aged one
    bases = list(dict.fromkeys([corner.name for corner in fresh] + [corner.base.name for corner in aged]))
    for base in bases:
        for cell_name in flow["cells"]:
            print(f"setting up {cell_name} at {base}", flush=True)
            kit.setup(cell_name, base, build)

    # plan the fresh tables and the states of each aged base
    plans = [planned(*built_setting(cell_name, corner.name, build)) for corner in fresh for cell_name in flow["cells"]]
    states_jobs = {}
    for base in dict.fromkeys(corner.base.name for corner in aged):
        for cell_name in flow["cells"]:
            setting, _ = built_setting(cell_name, base, build)
            states_jobs[(cell_name, base)] = workload.states_job(setting)
    summary = {"run": arguments.run, "cells": [], "jobs": {}}

    # run the fresh tables and the states
    jobs = jobs_of(plans) + list(states_jobs.values())
    print(f"running {len(jobs)} jobs of run {arguments.run}", flush=True)
    results = runner.run_jobs(jobs, arguments.run, workers=arguments.jobs, build=build)
    gather(plans, results, arguments.run, build, summary, "fresh")
    for job in states_jobs.values():
        record_job(summary, job, results[job.name], "states")

    # keep the stressed transistors of each state
    sets = {}
    for (cell_name, base), job in states_jobs.items():
        base_corner = corners.lookup(base)
        states = workload.read_states(job, results[job.name].values)
        sets[(cell_name, base)] = ageing.stress_sets(cell_name, base_corner, job.devices, states)
        ageing.write_states(cell_name, base_corner, build, job.devices, sets[(cell_name, base)])

    # write the netlists of the aged corners measured directly
    plans = []
    for corner in aged:
        if corner.name in predicted and corner.name not in direct:
            continue
        for cell_name in flow["cells"]:
            job = states_jobs[(cell_name, corner.base.name)]
            ageing.setup_aged(cell_name, corner, build, job.devices, sets[(cell_name, corner.base.name)],
                              cards[corner.name])
            setting, description = built_setting(cell_name, corner.name, build)
            setting.starts = fresh_starts(build, corner.base.name, cell_name)
            print(f"set up {cell_name} at {corner.name}, aged bisections start from "
                  f"{len(setting.starts)} fresh tables", flush=True)
            plans.append(planned(setting, description))

    # plan the samples of each base
    sampled = []
    for base in dict.fromkeys(corners.lookup(name).base.name for name in predicted):
        for cell_name in flow["cells"]:
            job = states_jobs[(cell_name, base)]
            sampled.append(samples.plan_samples(cell_name, corners.lookup(base), build, job.devices,
                                                sets[(cell_name, base)], uniform_heldout(flow)))

    # run the samples and the direct corners together
    jobs = jobs_of(plans) + [job for entry in sampled for _, job, _ in entry["jobs"]]
    if jobs:
        print(f"running {len(jobs)} aged jobs of run {arguments.run}", flush=True)
        results = runner.run_jobs(jobs, arguments.run, workers=arguments.jobs, build=build)
        gather(plans, results, arguments.run, build / "direct" if predicted else build, summary, "direct")
        for entry in sampled:
            for _, job, _ in entry["jobs"]:
                record_job(summary, job, results[job.name], "samples")
            summary["samples"] = summary.get("samples", []) + [
                samples.gather_samples(entry, results, arguments.run, build)]

    # fit and predict
    for entry in sampled:
        cell_name, base = entry["cell"], entry["base"]
        reference = predict.reference_vector(build, direct_of(direct, base.name), cell_name)
        predict.train_cell(cell_name, base, build, arguments.run, reference)
    tables_written = [predict.predict_corner(flow["cells"], name, build, arguments.run) for name in predicted]
    for entry in sampled:
        predict.compare_cell(entry["cell"], entry["base"], build, arguments.run, direct_of(direct, entry["base"].name))
    for entry in tables_written:
        _, seconds = predict.write_corner(entry, build)
        summary.setdefault("predictions", []).append(dict(corner=entry["corner"].name, seconds=seconds))

    path = build / "runs" / arguments.run / "summary.json"
    path.write_text(json.dumps(summary, indent=1) + "\n")
    return 0


def assemble(setting, description, fine_slews, fine_loads, delay, constraint, capacitance, results, run):
    cell = setting.cell
    entry = dict(cell=cell["name"], corner=setting.corner.name, run=run, area=description["area"],
                 capacitance={}, delays=[], constraints=[], failed=[])

    # delays and slews
    measured = delay_measurements(cell, delay, len(fine_slews))
    for arc in cell["delay"]:
        arc_jobs = measured[plan.measurement(arc)]
        states = [name.lower() for name in arc["states"]]
        entry["delays"].append(tables.delay_arc(arc, states, fine_slews, fine_loads, results,
                                                lambda index: arc_jobs[index]))

    # setup and hold, each condition in the order of the plan
    jobs = iter(constraint)
    for arc in cell["constraint"]:
        for state in plan.conditions(cell, arc):
            for timing_type in arc["types"]:
                edge_jobs = {edge: next(jobs).name for edge in ("rise", "fall")}
                table, failed = tables.constraint_arc(arc["pin"], arc["related"], timing_type,
                                                      setting.grid.constraint_data, setting.grid.constraint_clock,
                                                      results, edge_jobs.__getitem__,
                                                      each_point=plan.reference_each_entry(cell),
                                                      condition=state["name"], when=state.get("when", ""))
                entry["constraints"].append(table)
                entry["failed"] += failed

    # pin capacitance
    entries = plan.capacitance_entries(cell)
    entry["capacitance"] = tables.capacitance(entries, results[capacitance.name].values)
    return entry


def delay_measurements(cell, jobs, slews):
    """The job names of each delay measurement, one a related slew, in the order of the plan"""
    jobs = iter(jobs)
    return {plan.measurement(arc): [next(jobs).name for _ in range(slews)] for arc in plan.measured_delays(cell)}


def liberty(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    _, predicted, _ = aged_plan(flow)
    for corner_name in flow["corners"]:
        corner = corners.lookup(corner_name)
        if corner_name in predicted:
            print(f"{library_path(build, corner_name)} was written by the prediction", flush=True)
            continue
        cells = [load_cell(name) for name in flow["cells"]]
        found = [tables_path(build, corner_name, name) for name in flow["cells"]]
        description = json.loads((build / "kit" / corner_name / f"{flow['cells'][0]}.json").read_text())
        path = library_path(build, corner_name)
        left_out = write_library(dict(name=corner_name, vdd=corner.vdd, temp=corner.temperature,
                                      process=corner.process, ageing=ageing.describe(corner)),
                                 description["header"], found, cells, path)
        for entry in left_out:
            print(f"left out of {path}: {entry['cell']}: {entry['reason']}", flush=True)
        print(f"wrote {path}", flush=True)
    return 0


def rebuild(arguments):
    """Write one corner's Liberty from a committed tables file, with the kit header of that corner"""
    corner = corners.lookup(arguments.corner)
    tables_entry = read_tables(arguments.tables)
    cell = load_cell(str(tables_entry.get("cell", "")))
    header = kit.read_header(corner.name)
    path = Path(arguments.out)
    try:
        write_library(dict(name=corner.name, vdd=corner.vdd, temp=corner.temperature, process=corner.process,
                           ageing=ageing.describe(corner)), header, [tables_entry], [cell], path)
    except LibertyError as error:
        raise FlowError(f"{arguments.tables}: {error}") from None
    print(f"wrote {path} from {arguments.tables}", flush=True)
    return 0


def without_constraints(setting, description):
    # The stress library holds the delay arc and the pin capacitances alone.
    setting.cell = dict(setting.cell, constraint=[])
    return setting, description


def stress_netlist(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    shifts, _ = ageing.hand_shifts()
    for cell_name in flow["cells"]:
        paths = ageing.stress_netlist(cell_name, build, shifts)
        print(f"wrote {paths['netlist']} from the hand-worked shifts {ageing.STRESS_SHIFTS.name} "
              f"(PMOS {shifts['pmos'] * 1000:.2f} mV, NMOS {shifts['nmos'] * 1000:.2f} mV)", flush=True)
    return 0


def stress_lib(arguments):
    """The stress library by the product path: card, workload, model, netlist under build/stress, then the fits
    predict every arc and constraint with no simulation"""
    flow = load_flow(arguments.flow, arguments.cells)
    predict.predict_stress(flow["cells"], Path(arguments.build), arguments.run)
    return 0


def predict_command(arguments):
    """An aged library from the committed ageing models alone, for a corner name or a file of shifts"""
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    if (arguments.corner is None) == (arguments.shifts is None):
        raise FlowError("give either --corner NAME or --shifts FILE")
    if arguments.corner:
        if arguments.supply is not None:
            raise FlowError("a corner's name gives its supply, so --supply goes with --shifts only")
        predict.predict_corner_from_models(flow["cells"], arguments.corner, build, arguments.models)
        return 0
    if len(flow["cells"]) != 1 or arguments.out is None:
        raise FlowError("a shifts file is of one cell: give --cells NAME and --out FILE")
    base = kit.CORNERS[model.supply_name(0.70 if arguments.supply is None else arguments.supply)]
    predict.predict_file(flow["cells"][0], base, arguments.shifts, arguments.out, arguments.models, build)
    return 0


def aged_libs(arguments):
    """Every aged library of a cell from its committed ageing models, with no ngspice run"""
    flow = load_flow(arguments.flow, arguments.cells)
    if len(flow["cells"]) != 1:
        raise FlowError(f"aged libraries are written one cell at a time, not {len(flow['cells'])}: give --cells NAME")
    summary = aged.write_aged(flow["cells"][0], Path(arguments.out), arguments.models, arguments.supplies,
                              arguments.bti, arguments.workloads, arguments.lifetimes, arguments.started)

    # draw the plots, loading matplotlib only now
    from wearsheet.write import plots
    try:
        plots.degradation_plots(summary, Path(arguments.plots))
    except plots.PlotError as error:
        raise FlowError(f"{Path(arguments.out) / 'summary.json'}: {error}") from None
    return 0


def verilog_models(arguments):
    """The Verilog model of each named cell from a written library, its specify values at the stated point"""
    from wearsheet.write import verilog
    for cell in arguments.cells:
        try:
            path = verilog.write_model(Path(arguments.liberty), cell, Path(arguments.out))
        except verilog.VerilogError as error:
            raise FlowError(str(error)) from None
        print(f"wrote {path} from {arguments.liberty}", flush=True)
    return 0


def stress_faults(arguments):
    """Direct runs of each planted fault's hand-worked shifts, on the base grid of the delay arcs"""
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    corner = corners.lookup(corners.STRESS)
    _, faults = ageing.hand_shifts()
    if not faults:
        raise ageing.AgeingError(f"{ageing.STRESS_SHIFTS}: no [faults] shifts")

    # write each fault's netlist and plan its delay jobs on the grid of the stress library
    jobs, planned_faults = [], []
    for cell_name in flow["cells"]:
        base = json.loads((build / "kit" / corners.STRESS_BASE / f"{cell_name}.json").read_text())
        library = json.loads(tables_path(build, corner.name, cell_name).read_text())
        for name, shifts in faults.items():
            root = build / "stress" / "faults" / name
            kit.setup(cell_name, corner.name, root, settings=corner, shifts=ageing.by_type(base["transistors"], shifts))
            setting, _ = without_constraints(*built_setting(cell_name, corner.name, root))
            for arc in library["delays"]:
                setting.grid.slews, setting.grid.loads = arc["index_1"], arc["index_2"]
            delay = [dataclasses.replace(job, name=f"{name}_{job.name}", label=f"{name} {job.label}")
                     for job in plan.delay_jobs(setting)]
            jobs += delay
            planned_faults.append((cell_name, name, shifts, setting, delay))

    # run them
    print(f"running {len(jobs)} jobs of run {arguments.run}", flush=True)
    results = runner.run_jobs(jobs, arguments.run, workers=arguments.jobs, build=build)

    # gather the base-grid tables
    found = {}
    for cell_name, name, shifts, setting, delay in planned_faults:
        measured = delay_measurements(setting.cell, delay, len(setting.grid.slews))
        for arc in setting.cell["delay"]:
            arc_jobs = measured[plan.measurement(arc)]
            states = [state.lower() for state in arc["states"]]
            entry = dict(related=arc["related"], output=arc["output"], shifts=shifts,
                         index_1=setting.grid.slews, index_2=setting.grid.loads)
            measured = [dict(name=state, **{table: [[tables.value(results[job].values, f"{table}_{state}_{point}", job)
                                                      / tables.PICO for point in range(len(setting.grid.loads))]
                                                     for job in arc_jobs] for table in tables.DELAY_TABLES})
                        for state in states]
            entry.update(slowest(measured))
            found.setdefault(cell_name, {}).setdefault(name, []).append(entry)
    path = build / "checks" / "stress_faults.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(run=arguments.run, corner=corner.name, cells=found), indent=1) + "\n")
    print(f"wrote {path}", flush=True)

    write_counts(jobs, results, arguments.run, build, "faults")
    return 0


def write_models(arguments):
    """The ageing model of each cell and supply of an ageing run, from its build folder and held-out verdicts"""
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    _, predicted, _ = aged_plan(flow)
    bases = list(dict.fromkeys(corners.lookup(name).base.name for name in predicted))
    if not bases:
        raise FlowError(f"{arguments.flow}: no aged samples, so no ageing model")
    for cell in flow["cells"]:
        for base in bases:
            content = model.build_model(cell, base, build, arguments.run, build / "checks" / f"holdout_{base}.json")
            model.write_model(content, model.model_path(cell, base, arguments.models))
    return 0


def committed_vectors(arguments):
    """One held-out vector of each named supply measured directly and compared with its committed ageing model"""
    flow = load_flow(arguments.flow, arguments.cells)
    build = Path(arguments.build)
    planned = committed.plan(flow["cells"], arguments.supplies, build, arguments.models)
    jobs = [entry["job"] for entry in planned]
    print(f"running {len(jobs)} jobs of run {arguments.run}", flush=True)
    results = runner.run_jobs(jobs, arguments.run, workers=arguments.jobs, build=build)
    committed.gather(planned, results, arguments.run, build)

    write_counts(jobs, results, arguments.run, build, "committed")
    return 0


def report_writer():
    """The report writer, loaded only when a report is asked for, since matplotlib takes seconds to import"""
    from wearsheet.write import report as writer
    return writer


def ageing_report(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    if len(flow["cells"]) != 1:
        raise FlowError(f"an ageing report covers one cell, not {len(flow['cells'])}: give --cells NAME")
    wall_seconds = time.time() - arguments.started if arguments.started else None
    writer = report_writer()
    try:
        writer.write_ageing_report(flow, arguments.run, Path(arguments.build), Path(arguments.reports),
                                   Path(arguments.models), wall_seconds)
    except writer.ReportError as error:
        raise FlowError(str(error)) from None
    return 0


def report(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    wall_seconds = time.time() - arguments.started if arguments.started else None
    writer = report_writer()
    try:
        writer.write_report(flow, arguments.run, Path(arguments.build), Path(arguments.reports), wall_seconds)
    except writer.ReportError as error:
        raise FlowError(str(error)) from None
    return 0


def release_report(arguments):
    flow = load_flow(arguments.flow, arguments.cells)
    if len(flow["cells"]) != 1:
        raise FlowError(f"a release report covers one cell, not {len(flow['cells'])}: give --cells NAME")
    writer = report_writer()
    try:
        writer.write_release_report(flow, arguments.run, Path(arguments.build), Path(arguments.reports),
                                    Path(arguments.signoff))
    except writer.ReportError as error:
        raise FlowError(str(error)) from None
    return 0


def datasheet(arguments):
    characterise(arguments)
    liberty(arguments)
    return 0


CHECKS = {"sample": sample.main, "budget": budget.main, "faults": faults.main, "holdout": holdout.main,
          "digests": digests.main, "vector": vector.main, "specify": specify.main}


def check(arguments):
    return CHECKS[arguments.name](arguments.rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wearsheet", description="Fresh and aged timing models for ASAP7 sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, function, help_text, run=True):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--flow", default=str(ROOT / "flows" / "default.toml"), help="run configuration")
        command.add_argument("--build", default="build", help="build folder")
        command.add_argument("--cells", type=lambda text: text.split(","), default=None,
                             help="comma-separated cells of the flow to run, default all")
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
    command = add("release-report", release_report, "write the report of one cell's release run")
    command.add_argument("--reports", default="reports", help="report folder")
    command.add_argument("--signoff", required=True, help="signoff's output folder of the release run")
    command = add("datasheet", datasheet, "characterise and write the Liberty files")
    command.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")

    command = commands.add_parser("rebuild", help="write one corner's Liberty from a committed tables file")
    command.add_argument("--tables", required=True, help="tables file of one cell")
    command.add_argument("--corner", required=True, help="corner of the tables")
    command.add_argument("--out", required=True, help="Liberty file to write")
    command.set_defaults(function=rebuild)

    add("stress-netlist", stress_netlist, "write signoff's stress netlist from the hand-worked shifts", run=False)
    command = add("stress-lib", stress_lib, "predict the stress library by the product path")
    command.add_argument("--jobs", type=int, default=None, help="accepted for make, unused: nothing is simulated")
    command = add("predict", predict_command, "write an aged library from the committed ageing models, with no "
                  "ngspice run", run=False)
    command.add_argument("--corner", default=None, help="aged corner, such as tt_0p63_traps_worst_1e8")
    command.add_argument("--shifts", default=None, help="TOML file with a [shifts] table, a signed value in V a transistor")
    command.add_argument("--supply", type=float, default=None, help="supply in V of a shifts file, 0.63, 0.70 "
                         "(the default) or 0.77")
    command.add_argument("--models", default=str(model.MODELS), help="folder of the ageing models, models/CELL/"
                         "ageing_CORNER.json")
    command.add_argument("--out", default=None, help="Liberty file of a shifts file")
    command = add("aged-libs", aged_libs, "write every aged library of a cell from its committed ageing models, "
                  "with no ngspice run", run=False)
    command.add_argument("--out", default="build/aged", help="folder of the libraries and their summary")
    command.add_argument("--plots", default="build/plots", help="folder of the degradation plots")
    command.add_argument("--started", type=float, default=None, help="start of the command, in seconds since the "
                         "epoch, so that its time counts its imports")
    command.add_argument("--models", default=str(model.MODELS), help="folder of the ageing models")
    listed = lambda text: text.split(",")  # noqa: E731
    command.add_argument("--supplies", type=listed, default=None, help="comma-separated base corners, default "
                         "tt_0p63,tt,tt_0p77")
    command.add_argument("--bti", type=listed, default=None, help="comma-separated BTI models, default rd,traps")
    command.add_argument("--workloads", type=listed, default=None, help="comma-separated workloads of "
                         "cards/workloads.toml, default every one")
    command.add_argument("--lifetimes", type=listed, default=None, help="comma-separated lifetimes in s, default "
                         "1e0 to 1e8 by decades")
    command = commands.add_parser("verilog", help="write the Verilog model of each cell of a written library")
    command.add_argument("--liberty", required=True, help="the library whose values the models take")
    command.add_argument("--cells", type=lambda text: text.split(","), required=True, help="comma-separated cells")
    command.add_argument("--out", default="build/verilog", help="folder of the models")
    command.set_defaults(function=verilog_models)
    command = add("stress-faults", stress_faults, "run the planted faults' shifts directly")
    command.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")

    command = add("model", write_models, "write the ageing model of each cell and supply of an ageing run")
    command.add_argument("--models", default=str(model.MODELS), help="folder of the ageing models")
    command = add("vectors", committed_vectors, "measure one held-out vector a supply against its committed model")
    command.add_argument("--supplies", type=lambda text: text.split(","), default=["tt_0p63", "tt_0p77"],
                         help="comma-separated base corners of the committed models to check")
    command.add_argument("--models", default=str(model.MODELS), help="folder of the ageing models")
    command.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")
    command = add("ageing-report", ageing_report, "write the report of one cell's ageing run")
    command.add_argument("--reports", default="reports", help="report folder")
    command.add_argument("--models", default=str(model.MODELS), help="folder of the ageing models")
    command.add_argument("--started", type=float, default=None, help="start of the run, in seconds since the epoch")

    command = commands.add_parser("check", help="run one of the project's own checks: " + ", ".join(CHECKS))
    command.add_argument("name", choices=sorted(CHECKS))
    command.add_argument("rest", nargs=argparse.REMAINDER, help="the check's own arguments")
    command.set_defaults(function=check)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (kit.KitError, CellError, FlowError, SettingError, runner.RunError, tables.TableError,
            LibertyError, ageing.AgeingError, samples.SampleError, fit.FitError, predict.PredictError,
            model.ModelError, committed.CommittedError, aged.AgedError) as error:
        print(f"wearsheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
