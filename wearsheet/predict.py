"""Aged libraries predicted from the fresh tables and the fits"""

import json
import math
import time
import tomllib
from pathlib import Path

import numpy

from wearsheet import ageing, corners, domain, fit, model, samples
from wearsheet.cells import load_cell
from wearsheet.check import holdout
from wearsheet.write.liberty import write_library

MILLI = 1e3

# shares of the training samples in the learning curve
SHARES = (0.25, 0.5, 0.75, 1.0)
LEARNING_STREAM = 2
KINDS = ("delay", "slew", "setup", "hold")

# why a flow without the held-out uniform vectors has none
NOT_MEASURED = ("the flow leaves out the held-out uniform vectors, which lie outside the validated domain and give a "
                "figure and no gate, to keep CI's transients under their ceiling, and make datasheet measures them")


class PredictError(Exception):
    pass


# Paths

def samples_path(build, base, cell):
    return Path(build) / "samples" / base / f"{cell}.json"


def fit_path(build, base, cell):
    return Path(build) / "fit" / base / f"{cell}.json"


def comparisons_path(build, base, cell):
    return Path(build) / "fit" / base / f"{cell}.comparisons.json"


def learning_path(build, base, cell):
    return Path(build) / "fit" / base / f"{cell}.learning.json"


def fresh_path(build, base, cell):
    return Path(build) / "tables" / base / f"{cell}.json"


def direct_path(build, corner, cell):
    return Path(build) / "direct" / "tables" / corner / f"{cell}.json"


# Fit

def card():
    return ageing.card_of(corners.lookup("tt_traps_worst_1e8"))


def train_cell(cell, base, build, run, reference=None):
    """Fit a cell's regressions on its training samples and keep them with the fresh tables they refer to"""
    found = samples.read_samples(samples_path(build, base.name, cell))
    fresh = samples.fresh_tables(fresh_path(build, base.name, cell), base, cell)
    devices = found["devices"]
    training = [record for record in found["samples"] if record["role"] == samples.TRAINING and not record["failed"]]
    try:
        models = fit.train(training, fresh, devices, base.vdd, card(), reference)
    except fit.FitError as error:
        raise PredictError(f"{cell} at {base.name}: {error}") from None
    content = dict(run=run, cell=cell, corner=base.name, vdd=base.vdd, devices=devices, reach=found["reach"],
                   training=[record["name"] for record in training], models=models,
                   domain=validated_domain(cell, base, build, devices, training))
    fit.write_fit(fit_path(build, base.name, cell), content)
    print(f"fit {cell}: validated domain of {content['domain']['vectors']} vectors, limit "
          f"{content['domain']['limit']:.4g} at {content['domain']['farthest']}", flush=True)
    for key, model in models.items():
        print(f"fit {cell} {key}: {model['rows']} rows of {model['samples']} samples, alpha {model['alpha']:.3g}",
              flush=True)
    return content


def validated_domain(cell, base, build, devices, training):
    """The domain of the training model vectors and of the card's model vectors at the base corner"""
    _, sets = ageing.read_states(cell, base, build)
    named = [(record["name"], record["shifts"]) for record in training if record["source"] in samples.MODEL_SOURCES]
    try:
        return domain.build(named + domain.model_vectors(cell, devices, sets, base), devices, base.vdd, card())
    except domain.DomainError as error:
        raise PredictError(f"{cell} at {base.name}: {error}") from None


def reference_vector(build, corner, cell):
    """The shifts of a directly measured corner, which no training sample may be"""
    path = Path(build) / "ageing" / corner / f"{cell}.json"
    record = json.loads(path.read_text())
    return {entry["name"]: entry["shift"] for entry in record["transistors"]}


# Prediction

def beyond_reach(shifts, reach):
    """Transistors whose shift passes the design's reach, each an extrapolation"""
    return [name for name, value in shifts.items() if abs(value) > reach["volts"]]


def outside_domain(shifts, content):
    """The distance of a shift vector from the fresh cell in the validated domain's measure, and whether it
    passes the domain's limit"""
    try:
        found, inside = domain.judge(content["domain"], shifts, content["devices"], content["vdd"], card())
    except (KeyError, domain.DomainError) as error:
        raise PredictError(f"the fit of run {content.get('run')} has no usable validated domain: {error}") from None
    return found, not inside


def extrapolation_note(shifts, content):
    reach = content["reach"]
    parts = []
    names = beyond_reach(shifts, reach)
    if names:
        listed = ", ".join(f"{name} ({shifts[name] * MILLI:.1f} mV)" for name in names)
        parts.append(f"Extrapolated beyond the design's reach of {reach['volts'] * MILLI:.1f} mV for {listed}.")
    found, outside = outside_domain(shifts, content)
    if outside:
        parts.append(f"Extrapolated outside the validated domain: the shift vector's distance is {found:.4g} "
                     f"against the domain's limit of {content['domain']['limit']:.4g}.")
    return " ".join(parts) or None


def predict_with(content, fresh, cell, base, shifts, corner_name, run, source):
    """Aged tables of a cell from its shifts, a fit and the fresh tables it refers to"""
    try:
        u = fit.losses(shifts, content["devices"], base.vdd, card())
        unknown = sorted(set(shifts) - {device["name"] for device in content["devices"]})
        if unknown:
            raise fit.FitError(f"{', '.join(unknown)} {'is not a transistor' if len(unknown) == 1 else 'are not transistors'} of {cell}")
    except fit.FitError as error:
        raise PredictError(f"{cell} at {corner_name}: {error}") from None
    except (KeyError, TypeError) as error:
        raise PredictError(f"{source}: the fit of {cell} is garbled ({type(error).__name__}: {error})") from None

    # The domain is judged before anything is written, so a fit without a usable one writes nothing.
    outside_domain(shifts, content)
    try:
        return fit.predict_tables(content["models"], fresh, u, corner_name, run or content["run"])
    except (fit.FitError, KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise PredictError(f"{source}: the fit of {cell} is garbled ({type(error).__name__}: {error})") from None


def predict_cell(cell, base, build, shifts, corner_name, run):
    """Aged tables of a cell from its shifts, the fresh tables and the fits of a build folder"""
    path = fit_path(build, base.name, cell)
    content = fit.read_fit(path)
    fresh = samples.fresh_tables(fresh_path(build, base.name, cell), base, cell)
    return predict_with(content, fresh, cell, base, shifts, corner_name, run, path), content


def header_note(corner, content, note):
    described = ageing.describe(corner) if corners.is_aged(corner) else None
    predicted = (f"The tables are predicted by the regression of run {content['run']} from the fresh tables at "
                 f"{content['corner']} and {len(content['training'])} training samples, with no simulation of "
                 "this corner. The pin capacitances are the fresh ones.")
    return " ".join(part for part in (described, predicted, note) if part)


def predict_tables(cell, corner, build, shifts, run, notes):
    """Write a cell's predicted tables at a corner, and note the transistors beyond the reach"""
    tables, content = predict_cell(cell, corner.base, build, shifts, corner.name, run)
    path = Path(build) / "tables" / corner.name / f"{cell}.json"
    write_json(path, tables)
    note = extrapolation_note(shifts, content)
    if note:
        print(f"{cell} at {corner.name}: {note}", flush=True)
        notes.append(f"{cell}: {note}")
    return cell, path, content


def predict_corner(cells, corner_name, build, run=None):
    """Write the aged netlists and predicted tables of an aged corner, and its library"""
    corner = corners.lookup(corner_name)
    if not corners.is_aged(corner) or corner.name == corners.STRESS:
        raise PredictError(f"corner {corner_name} is not an aged corner of a model, workload and lifetime")
    started = time.perf_counter()
    found, notes = [], []
    for cell in cells:
        devices, sets = ageing.read_states(cell, corner.base, build)
        _, shifts = ageing.setup_aged(cell, corner, build, devices, sets, ageing.card_of(corner))
        found.append(predict_tables(cell, corner, build, shifts, run, notes))
    return dict(corner=corner, found=found, notes=notes, seconds=time.perf_counter() - started)


def write_corner(predicted, build):
    """Write the library of predicted tables, without the classes that the held-out comparison left out"""
    started = time.perf_counter()
    corner = predicted["corner"]

    # The comparison may have left classes out since the tables were predicted.
    found = [(cell, json.loads(Path(path).read_text()), fit.read_fit(fit_path(build, corner.base.name, cell)))
             for cell, path, _ in predicted["found"]]
    description = kit_description(build, corner.name, found[0][0])
    path = Path(build) / "lib" / f"asap7_seq_R_{corner.name}.lib"
    write_classes(corner, description["header"], found, path, " ".join(predicted["notes"]))
    seconds = predicted["seconds"] + time.perf_counter() - started
    print(f"wrote {path}, predicted in {seconds:.2f} s with no ngspice run", flush=True)
    return path, seconds


def written(tables, cell_name, left_out):
    """The tables and cell description of a predicted library, without the classes left out"""
    cell = load_cell(cell_name)
    arcs = [dict(arc, types=[kind for kind in arc["types"] if kind.split("_")[0] not in left_out])
            for arc in cell["constraint"]]
    cell = dict(cell, constraint=[arc for arc in arcs if arc["types"]])
    kept = [entry for entry in tables["constraints"] if entry["timing_type"].split("_")[0] not in left_out]
    return dict(tables, constraints=kept), cell


def write_classes(corner, header, found, path, notes):
    """Write a predicted library of (cell, tables, fit) entries"""
    tables_list, cells, texts = [], [], []
    for cell, found_tables, content in found:
        left_out = content.get("left_out", {})
        tables, description = written(found_tables, cell, left_out)
        tables_list.append(tables)
        cells.append(description)
        if left_out:
            texts.append(f"{cell}: {', '.join(sorted(left_out))} left out, since the held-out comparison of run "
                         f"{content['run']} missed its bounds.")
        else:
            texts.append(f"{cell}: no class left out, since the held-out comparison of run {content['run']} met "
                         "its bounds in every class.")
    note = header_note(corner, found[0][2], " ".join(part for part in [notes, *texts] if part))
    write_library(dict(name=corner.name, vdd=corner.vdd, temp=corner.temperature, process=corner.process,
                       ageing=note, predicted=True), header, tables_list, cells, path)


def predict_stress(cells, build, run=None):
    """The stress library from the product path's shifts, predicted with no simulation"""
    corner = corners.lookup(corners.STRESS)
    started = time.perf_counter()
    found, notes = [], []
    for cell in cells:
        root, paths, shifts = ageing.stress_product(cell, build)
        print(f"wrote {paths['netlist']} from {ageing.STRESS_CARD.name} by the product path", flush=True)
        cell, path, content = predict_tables(cell, corner, build, shifts, run, notes)
        found.append((cell, json.loads(path.read_text()), content))
    description = kit_description(root, corner.name, cells[0])
    library = Path(build) / "lib" / f"asap7_seq_R_{corner.name}.lib"
    write_classes(corner, description["header"], found, library, " ".join(notes))
    seconds = time.perf_counter() - started
    print(f"wrote {library}, predicted in {seconds:.2f} s with no ngspice run", flush=True)
    return library, seconds


class ShiftsCorner:
    """The corner of a user's shifts file: the base corner's supply and temperature under its own name"""

    def __init__(self, name, base):
        self.name, self.base = name, base
        self.vdd, self.temperature, self.process = base.vdd, base.temperature, base.process


def read_shifts(path, devices):
    """A user's shifts, one signed value in V for each transistor by name"""
    path = Path(path)
    try:
        content = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PredictError(f"{path}: {error}") from None
    table = content.get("shifts")
    if not isinstance(table, dict) or not table:
        raise PredictError(f"{path}: no [shifts] table of one value in V for each transistor")
    names = [device["name"] for device in devices]
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        parts = ([f"no shift for {', '.join(missing)}"] if missing else []) + (
            [f"{', '.join(unknown)} not a transistor of the cell"] if unknown else [])
        raise PredictError(f"{path}: {'; '.join(parts)}")
    shifts = {}
    for name in names:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{path}: the shift of {name} is {value!r}, not a number of volts")
        shifts[name] = float(value)
    return content, shifts


def predict_file(cell, base, shifts_file, out, models, build, run=None):
    """Write the library of a user's shifts file from a cell's ageing model at a supply, with no ngspice run"""
    started = time.perf_counter()
    path, content = load_model(cell, base.name, models)
    found_fit = content["fit"]
    header, shifts = read_shifts(shifts_file, found_fit["devices"])
    if header.get("cell", cell) != cell:
        raise PredictError(f"{shifts_file}: shifts of {header['cell']}, not of {cell}")
    name = f"{base.name}_shifts_{Path(shifts_file).stem}"
    tables = predict_with(found_fit, content["fresh"], cell, base, shifts, name, run, path)
    note = extrapolation_note(shifts, found_fit)
    for transistor in beyond_reach(shifts, found_fit["reach"]):
        print(f"extrapolation: {transistor} shifts by {shifts[transistor] * MILLI:.1f} mV, beyond the design's reach "
              f"of {found_fit['reach']['volts'] * MILLI:.1f} mV", flush=True)
    distance, outside = outside_domain(shifts, found_fit)
    if outside:
        print(f"extrapolation: the shift vector lies outside the validated domain, distance {distance:.4g} against "
              f"the limit {found_fit['domain']['limit']:.4g}", flush=True)

    # write the tables and the library
    write_json(Path(build) / "tables" / name / f"{cell}.json", tables)
    text = (f"Aged from {base.name} ({base.vdd:.2f} V) by the shifts of {Path(shifts_file).name}, a signed value for "
            f"each transistor, with the ageing model {path.name}.")
    out = Path(out)
    write_classes(ShiftsCorner(name, base), content["header"], [(cell, tables, found_fit)], out,
                  " ".join(part for part in (text, note) if part))
    print(f"wrote {out} in {time.perf_counter() - started:.2f} s with no ngspice run", flush=True)
    return out


# Committed ageing models

def load_model(cell, base_name, models):
    """A cell's ageing model at a base corner, refused with the file's name"""
    path = model.model_path(cell, base_name, models)
    try:
        content = model.read_model(path)
        devices, sets = model.states(content, path)
    except model.ModelError as error:
        raise PredictError(str(error)) from None
    if content["cell"] != cell or content["corner"] != base_name:
        raise PredictError(f"{path}: a model of {content['cell']} at {content['corner']}, not of {cell} at {base_name}")
    content["devices_and_sets"] = devices, sets
    return path, content


def predict_corner_from_models(cells, corner_name, build, models, run=None):
    """Write the aged netlists, predicted tables and library of an aged corner from the cells' ageing models,
    everything computed before anything is written"""
    corner = corners.lookup(corner_name)
    if not corners.is_aged(corner) or corner.name == corners.STRESS:
        raise PredictError(f"corner {corner_name} is not an aged corner of a model, workload and lifetime")
    started = time.perf_counter()
    found_card = ageing.card_of(corner)

    # predict each cell
    computed = []
    for cell in cells:
        path, content = load_model(cell, corner.base.name, models)
        shifts, tables = model_tables(cell, corner, path, content, found_card, run)
        computed.append((cell, path, content, shifts, tables))

    # write the netlists, tables and library
    found, notes = [], []
    for cell, path, content, shifts, tables in computed:
        devices, sets = content["devices_and_sets"]
        ageing.setup_aged(cell, corner, build, devices, sets, found_card)
        write_json(Path(build) / "tables" / corner.name / f"{cell}.json", tables)
        notes += model_notes(cell, corner, path, content, shifts)
        found.append((cell, tables, content["fit"]))
    library = Path(build) / "lib" / f"asap7_seq_R_{corner.name}.lib"
    write_classes(corner, computed[0][2]["header"], found, library, " ".join(notes))
    seconds = time.perf_counter() - started
    print(f"wrote {library} from {', '.join(str(entry[1]) for entry in computed)} in {seconds:.2f} s with no "
          "ngspice run", flush=True)
    return library, seconds


def model_tables(cell, corner, path, content, found_card, run=None):
    """A cell's shifts and predicted tables at an aged corner, from its ageing model alone"""
    devices, sets = content["devices_and_sets"]
    _, shifts, _ = ageing.shifts_of(corner, cell, devices, sets, found_card)
    tables = predict_with(content["fit"], content["fresh"], cell, corner.base, shifts, corner.name, run, path)
    return shifts, tables


def model_notes(cell, corner, path, content, shifts):
    """The header notes of a cell predicted from its ageing model: the model's run and any extrapolation"""
    notes = [f"{cell}: the fit, the fresh tables and the states come from the ageing model {path.name} of run "
             f"{content['run']}."]
    note = extrapolation_note(shifts, content["fit"])
    if note:
        print(f"{cell} at {corner.name}: {note}", flush=True)
        notes.append(f"{cell}: {note}")
    return notes


def kit_description(build, corner, cell):
    """The kit description of a cell set up at a corner, whose header a library takes"""
    path = Path(build) / "kit" / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PredictError(f"{path}: no kit description of {cell} at {corner} ({error}), run the flow first") from None


def write_json(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content, indent=1) + "\n")


# Comparisons

def heldout_rows(records, models, fresh, devices, vdd, found_card):
    """Held-out direct points against their predictions"""
    rows = []
    for record in records:
        u = fit.losses(record["shifts"], devices, vdd, found_card)
        for point in fit.rows_of(record, fresh):
            model = fit.model_of(models, point["key"])
            value = float(fit.predicted(model, u, point["fresh"], [point["at"][0]], [point["at"][1]])[0])
            rows.append(dict(sample=record["name"], source=record["source"], kind=point["kind"],
                             table=point["key"], index=point["index"], at=point["at"], direct_ps=point["value"],
                             predicted_ps=value))
    return rows


def grid_rows(corner, predicted, direct):
    """Every entry of every table of a directly measured corner against its prediction"""
    rows = []

    def add(kind, table, index_1, index_2, direct_table, predicted_table):
        for row, first in enumerate(index_1):
            for column, second in enumerate(index_2):
                rows.append(dict(sample=corner, source="direct corner", kind=kind, table=table, index=[row, column],
                                 at=[first, second], direct_ps=direct_table[row][column],
                                 predicted_ps=predicted_table[row][column]))

    for direct_arc, predicted_arc in zip(direct["delays"], predicted["delays"]):
        for direct_state, predicted_state in zip(direct_arc["states"], predicted_arc["states"]):
            for table, kind in fit.DELAY_KINDS.items():
                key = fit.delay_key(direct_arc["related"], direct_arc["output"], direct_state["name"], table)
                add(kind, key, direct_arc["index_1"], direct_arc["index_2"], direct_state[table],
                    predicted_state[table])
    for direct_entry, predicted_entry in zip(direct["constraints"], predicted["constraints"]):
        for edge in ("rise", "fall"):
            key = fit.constraint_key(direct_entry["timing_type"], direct_entry["pin"],
                                     direct_entry.get("condition", "data"), edge)
            add(direct_entry["timing_type"].split("_")[0], key, direct_entry["index_1"], direct_entry["index_2"],
                direct_entry[f"{edge}_constraint"], predicted_entry[f"{edge}_constraint"])
    return rows


def compare_cell(cell, base, build, run, direct_corner):
    """Write the comparisons of the held-out gate and the learning curve"""
    found = samples.read_samples(samples_path(build, base.name, cell))
    content = fit.read_fit(fit_path(build, base.name, cell))
    fresh = samples.fresh_tables(fresh_path(build, base.name, cell), base, cell)
    devices = content["devices"]
    heldout = [record for record in found["samples"] if record["role"] == samples.HELDOUT]
    judged = [record for record in heldout if not record["failed"]]
    points = heldout_rows(judged, content["models"], fresh, devices, base.vdd, card())

    # place each held-out vector against the validated domain
    distances, outside = {}, []
    for record in heldout:
        distances[record["name"]], beyond = outside_domain(record["shifts"], content)
        if beyond:
            outside.append(record["name"])
    sources = {source: [record["name"] for record in heldout if record["source"] == source]
               for source in samples.SOURCES if any(record["source"] == source for record in heldout)}
    not_measured = {} if found.get("uniform_heldout", True) else {"design_uniform": NOT_MEASURED}

    # full grid of the direct corner
    predicted = json.loads((Path(build) / "tables" / direct_corner / f"{cell}.json").read_text())
    direct = json.loads(direct_path(build, direct_corner, cell).read_text())
    if direct.get("failed"):
        raise PredictError(f"{direct_path(build, direct_corner, cell)}: the direct corner has failed entries")
    grid = grid_rows(direct_corner, predicted, direct)

    # leave out the constraint classes that miss
    left_out = missed_classes(gated(points, outside), grid)
    content["left_out"] = left_out
    fit.write_fit(fit_path(build, base.name, cell), content)
    for kind, figures in left_out.items():
        print(f"{cell}: {kind} left out of every predicted library, held-out worst {figures['heldout_ps']:+.2f} ps, "
              f"worst of {direct_corner} {figures['grid_ps']:+.2f} ps", flush=True)
    comparisons = dict(run=run, cell=cell, corner=base.name,
                       heldout=dict(samples=[record["name"] for record in heldout],
                                    failed=[record["name"] for record in heldout if record["failed"]],
                                    sources=sources, outside=outside, distances=distances,
                                    not_measured=not_measured),
                       domain=dict(limit=content["domain"]["limit"], farthest=content["domain"]["farthest"],
                                   vectors=content["domain"]["vectors"]),
                       left_out=sorted(left_out), points=points, grid=dict(corner=direct_corner, points=grid))
    write_json(comparisons_path(build, base.name, cell), comparisons)
    print(f"wrote {comparisons_path(build, base.name, cell)}: {len(points)} held-out points, "
          f"{len(comparisons['grid']['points'])} entries of {direct_corner}, {len(outside)} held-out samples outside "
          "the validated domain", flush=True)

    # learning curve
    training = [record for record in found["samples"] if record["name"] in set(content["training"])]
    curve = learning_curve(training, judged, fresh, devices, base, reference_vector(build, direct_corner, cell),
                           outside)
    write_json(learning_path(build, base.name, cell), dict(run=run, cell=cell, corner=base.name, rows=curve))
    return comparisons


def gated(points, outside):
    """The held-out points that the gate holds: every point of a model vector's source, and any other inside
    the validated domain"""
    outside = set(outside)
    return [point for point in points if point["source"] in samples.MODEL_SOURCES or point["sample"] not in outside]


def missed_classes(points, grid):
    """The setup and hold classes whose held-out points or direct grid miss their bounds, with their worst errors.
    A written class must meet the bounds, so a class that misses is left out of every predicted library. A
    delay or slew class that misses is never left out, and the held-out gate fails it."""
    judged = holdout.judge(holdout_rows(points))
    tables = holdout.judge_grid(holdout_rows(grid))
    left_out = {}
    for kind in holdout.CONSTRAINT_KINDS:
        missed = [row for row in judged["missed"] + tables["missed"] if row["kind"] == kind]
        if not missed:
            continue
        worst = judged["kinds"][kind]["worst"]
        grid_worst = holdout.worst_of([row for row in tables["rows"] if row["kind"] == kind])
        left_out[kind] = dict(heldout_ps=float(worst["error_ps"]), heldout_sample=worst["sample"],
                              grid_ps=float(grid_worst["error_ps"]), grid_table=grid_worst["table"],
                              grid_index=list(grid_worst["index"]), missed=len(missed))
    return left_out


def learning_curve(training, heldout, fresh, devices, base, reference, outside=()):
    """Held-out worst error of each class, over the gated points and for each source, against the number of
    training samples, in a fixed order"""
    found_card = card()
    order = numpy.random.default_rng([found_card.traps["seed"], LEARNING_STREAM]).permutation(len(training))
    rows = []
    for share in SHARES:
        count = math.ceil(share * len(training))
        chosen = [training[index] for index in sorted(order[:count])]
        row = dict(share=share, samples=count, kinds={}, sources={}, refused=None)
        try:
            models = fit.train(chosen, fresh, devices, base.vdd, found_card, reference)
        except fit.FitError as error:
            row["refused"] = str(error)
            rows.append(row)
            print(f"learning curve: {count} training samples: the fit refuses, {error}", flush=True)
            continue
        points = heldout_rows(heldout, models, fresh, devices, base.vdd, found_card)
        judged = holdout.judge(holdout_rows(gated(points, outside)))
        for kind in KINDS:
            worst = judged["kinds"][kind]["worst"]
            row["kinds"][kind] = dict(error_ps=float(worst["error_ps"]), sample=worst["sample"],
                                      ratio=float(worst["ratio"]))
        for source in dict.fromkeys(point["source"] for point in points):
            by_source = holdout.judge(holdout_rows([point for point in points if point["source"] == source]))
            row["sources"][source] = {kind: dict(error_ps=float(summary["worst"]["error_ps"]),
                                                 sample=summary["worst"]["sample"], ratio=float(summary["worst"]["ratio"]))
                                      for kind, summary in by_source["kinds"].items()}
        rows.append(row)
        print(f"learning curve: {count} training samples: " + ", ".join(
            f"{kind} {row['kinds'][kind]['error_ps']:+.2f} ps" for kind in KINDS), flush=True)
    return rows


def holdout_rows(points):
    """Points in the decimal form that the held-out gate judges"""
    return json.loads(json.dumps(points), parse_float=holdout.Decimal)
