"""Every aged library of a cell from its committed ageing models"""

import json
import math
import time
from pathlib import Path

from wearsheet import ageing, corners, kit, predict, workload
from wearsheet.cells import load_cell, load_index
from wearsheet.write.liberty import EDGE_TABLES, constraint_groups, slowest

BASES = ("tt_0p63", "tt", "tt_0p77")
MODELS = corners.MODELS
LIFETIMES = tuple(f"1e{power}" for power in range(9))

# The plots and the report take each delay at index 2 on both axes, the specify point, and setup and hold at
# index 3 on both axes, the middle of the grid, where the samples train every constraint.
DELAY_INDEX = 2
CONSTRAINT_INDEX = 3


class AgedError(Exception):
    pass


def chosen_workloads(names=None):
    """The workloads to age, every one of the card by default, each name checked against the card"""
    try:
        card = workload.load_workloads()
    except workload.WorkloadError as error:
        raise AgedError(str(error)) from None
    names = list(card) if names is None else list(names)
    for name in names:
        if name not in card:
            raise AgedError(f"workload '{name}' is not in {workload.WORKLOADS}, whose workloads are "
                            f"{', '.join(card)}")
    if len(set(names)) != len(names):
        raise AgedError(f"a workload is named twice in {', '.join(names)}")
    return names


def chosen_lifetimes(texts=None):
    """The lifetimes in s as their names in a corner, 1e0 to 1e8 by default, each a number above zero"""
    texts = list(LIFETIMES if texts is None else texts)
    for text in texts:
        try:
            corners.lifetime_of(text, f"lifetime {text}")
        except kit.KitError:
            raise AgedError(f"lifetime '{text}' is refused: a lifetime is a number of seconds above zero, "
                            "such as 1e8") from None
    if len({float(text) for text in texts}) != len(texts):
        raise AgedError(f"a lifetime is named twice in {', '.join(texts)}")
    return texts


def chosen_models(names=None):
    names = list(MODELS if names is None else names)
    unknown = [name for name in names if name not in MODELS]
    if unknown:
        raise AgedError(f"model '{unknown[0]}' is not rd or traps")
    return names


def chosen_bases(names=None):
    names = list(BASES if names is None else names)
    unknown = [name for name in names if name not in BASES]
    if unknown:
        raise AgedError(f"supply corner '{unknown[0]}' has no ageing model; the supplies are {', '.join(BASES)}")
    return names


# Figures

def entry_at(index_1, index_2, table, first, second, where):
    """The entry of a table at two index values, found by value since a table may hold midpoints"""
    rows = [row for row, value in enumerate(index_1) if math.isclose(value, first)]
    columns = [column for column, value in enumerate(index_2) if math.isclose(value, second)]
    if not rows or not columns:
        raise AgedError(f"{where}: no entry at ({first:g}, {second:g})")
    return float(table[rows[0]][columns[0]])


def stated_points(header, description):
    """The delay and constraint points of the figures, from the kit grid of the model's header"""
    templates = {template["variable_1"]: template for template in header["templates"].values()}
    delay = templates["input_net_transition"]
    constraint = templates["constrained_pin_transition"]
    loads = load_index(description, delay["index_2"])
    return dict(delay=[delay["index_1"][DELAY_INDEX], loads[DELAY_INDEX]],
                constraint=[constraint["index_1"][CONSTRAINT_INDEX], constraint["index_2"][CONSTRAINT_INDEX]])


def figures(tables, points, left_out=()):
    """Each delay at the delay point and each written setup and hold at the constraint point, in ps"""
    found = {}
    for entry in tables["delays"]:
        picked = slowest(entry["states"])
        for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            if table in EDGE_TABLES.get(entry["timing_type"], (table,)):
                where = f"{entry['related']} to {entry['output']} {table}"
                found[f"{entry['related']} to {entry['output']} {edge}"] = entry_at(
                    entry["index_1"], entry["index_2"], picked[table], *points["delay"], where)
    kept = [entry for entry in tables["constraints"] if entry["timing_type"].split("_")[0] not in left_out]
    for entry in constraint_groups(kept):
        kind = entry["timing_type"].split("_")[0]
        condition = f" when {entry['when']}" if entry.get("when") else ""
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            where = f"{entry['timing_type']} {entry['pin']}{condition} {table}"
            found[f"{kind} {entry['pin']} {edge}{condition}"] = entry_at(
                entry["index_1"], entry["index_2"], entry[table], *points["constraint"], where)
    return found


# Libraries

def predicted(cell, base, models, names, lifetimes, model_folder):
    """Every corner of one supply, predicted from its ageing model before anything is written"""
    try:
        path, content = predict.load_model(cell, base, model_folder)
    except predict.PredictError as error:
        raise AgedError(str(error)) from None
    computed = []
    for model in models:
        for name in names:
            for lifetime in lifetimes:
                corner = corners.lookup(f"{base}_{model}_{name}_{lifetime}")
                try:
                    shifts, tables = predict.model_tables(cell, corner, path, content, ageing.card_of(corner))
                except (predict.PredictError, ageing.AgeingError) as error:
                    raise AgedError(str(error)) from None
                computed.append((corner, shifts, tables))
    return path, content, computed


def write_supply(cell, path, content, computed, folder, points):
    """Write the libraries of one supply, and give their figures"""
    left_out = content["fit"].get("left_out", {})
    rows = []
    for corner, shifts, tables in computed:
        library = Path(folder) / f"asap7_seq_R_{corner.name}.lib"
        notes = predict.model_notes(cell, corner, path, content, shifts)
        predict.write_classes(corner, content["header"], [(cell, tables, content["fit"])], library, " ".join(notes))
        rows.append(dict(corner=corner.name, base=corner.base.name, model=corner.model, workload=corner.workload,
                         lifetime=corner.lifetime, path=str(library), figures=figures(tables, points, left_out)))
    return rows


def write_aged(cell, folder, model_folder, bases=None, models=None, workloads=None, lifetimes=None, launched=None):
    """Write every aged library of a cell and the summary of their figures, with no simulation. The whole time
    counts from launched, the command's start in seconds since the epoch, where it is given."""
    started = time.perf_counter()
    timed = "from the start of the command, its imports included" if launched else "from the start of the writing"
    launched = launched or time.time()
    description = load_cell(cell)
    bases, models = chosen_bases(bases), chosen_models(models)
    names, lifetimes = chosen_workloads(workloads), chosen_lifetimes(lifetimes)

    # predict every supply first
    supplies = []
    for base in bases:
        begun = time.perf_counter()
        path, content, computed = predicted(cell, base, models, names, lifetimes, model_folder)
        supplies.append(dict(base=base, path=path, content=content, computed=computed,
                             seconds=time.perf_counter() - begun))
    print(f"predicted {sum(len(entry['computed']) for entry in supplies)} corners of {cell} in "
          f"{time.perf_counter() - started:.1f} s", flush=True)

    # clear the folder's earlier libraries
    folder = Path(folder)
    for stale in [*folder.glob("asap7_seq_R_*.lib"), *folder.glob("asap7_seq_R_*.vh"), folder / "summary.json"]:
        stale.unlink(missing_ok=True)

    # write each supply's libraries
    points = stated_points(supplies[0]["content"]["header"], description)
    summary = dict(cell=cell, seconds=None, count=0, models=[MODELS[model] for model in models], workloads=names,
                   lifetimes=[float(text) for text in lifetimes], points=points, supplies=[], corners=[])
    for entry in supplies:
        begun = time.perf_counter()
        content = entry["content"]
        rows = write_supply(cell, entry["path"], content, entry["computed"], folder, points)
        seconds = entry["seconds"] + time.perf_counter() - begun
        summary["supplies"].append(dict(base=entry["base"], vdd=content["vdd"], model=str(entry["path"]),
                                        run=content["run"], left_out=sorted(content["fit"].get("left_out", {})),
                                        count=len(rows), seconds=seconds, fresh=figures(content["fresh"], points)))
        summary["corners"] += rows
        print(f"{cell} at {entry['base']} ({content['vdd']:.2f} V): wrote {len(rows)} libraries in {seconds:.1f} s "
              f"from {entry['path']}, {', '.join(sorted(content['fit'].get('left_out', {}))) or 'no class'} left out",
              flush=True)

    summary.update(count=len(summary["corners"]), seconds=time.time() - launched, timed=timed)
    path = Path(folder) / "summary.json"
    path.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {summary['count']} aged libraries of {cell} under {folder} and {path} in {summary['seconds']:.1f} s "
          "with no ngspice run", flush=True)
    return summary
