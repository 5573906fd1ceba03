"""Regression of aged tables on the loss of gate drive"""

import json
import math
from pathlib import Path

import numpy
from sklearn.linear_model import RidgeCV
from sklearn.model_selection import GroupKFold
from sklearn.preprocessing import StandardScaler

from wearsheet.tables import write_tables

TRAINING = "training"

# alpha of the ridge, chosen by GroupKFold over samples (review finding R5)
ALPHAS = numpy.logspace(-6, 3, 37)
FOLDS = 5

# least training vectors that move each transistor
LEAST_DELAY_VECTORS = 3
LEAST_CONSTRAINT_VECTORS = 2

# A training vector within this of the direct reference vector is that vector.
SAME_VECTOR_VOLTS = 1e-9

DELAY_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


class FitError(Exception):
    pass


# Inputs

def drive_loss(shift, kind, vdd, card):
    """u = -ln(1 - |dVth| / (Vdd - |Vth0|)), with the sign of the shift"""
    headroom = vdd - card.reaction_diffusion[f"vth0_{kind}"]
    magnitude = abs(float(shift))
    if not math.isfinite(magnitude) or magnitude >= headroom:
        raise FitError(f"{kind.upper()} shift of {float(shift) * 1e3:.2f} mV leaves no gate drive at {vdd:.2f} V, "
                       f"whose headroom over the threshold is {headroom * 1e3:.2f} mV")
    return math.copysign(-math.log1p(-magnitude / headroom), float(shift)) if magnitude else 0.0


def losses(shifts, devices, vdd, card):
    """u of every transistor in the order of devices"""
    missing = [device["name"] for device in devices if device["name"] not in shifts]
    if missing:
        raise FitError(f"no shift for {', '.join(missing)}")
    return numpy.array([drive_loss(shifts[device["name"]], device["type"], vdd, card) for device in devices])


def features(u, first, second):
    """Each u, its products with both index values and their logarithms, and its square"""
    u = numpy.atleast_2d(u)
    first = numpy.asarray(first, dtype=float)[:, None]
    second = numpy.asarray(second, dtype=float)[:, None]
    return numpy.hstack([u, u * first, u * second, u * numpy.log(first), u * numpy.log(second), u * u])


def constraint_features(u, first, second):
    """The delay features, and each u times the square root of each slew, of their product, and each slew times
    the other's logarithm

    A constraint's change rises with a slow slew more as its square root does than as its logarithm, and the
    two slews act together at the slow corners, which a sum of terms of one slew each cannot follow (the trials
    under row V6 of the project's Design review)."""
    u = numpy.atleast_2d(u)
    first = numpy.asarray(first, dtype=float)[:, None]
    second = numpy.asarray(second, dtype=float)[:, None]
    return numpy.hstack([features(u, first[:, 0], second[:, 0]), u * numpy.sqrt(first), u * numpy.sqrt(second),
                         u * numpy.log(first) * second, u * first * numpy.log(second), u * numpy.sqrt(first * second)])


FORMS = {"delay": features, "constraint": constraint_features}


# Rows

def delay_key(related, output, state, table):
    return f"{related}-{output}/{state}/{table}"


def constraint_key(timing_type, pin, condition, edge):
    return f"{timing_type}/{pin}/{condition}/{edge}"


def fresh_delay(fresh, related, output, state, table, at):
    """The fresh value at a grid point of the delay tables"""
    for arc in fresh["delays"]:
        if (arc["related"], arc["output"]) != (related, output):
            continue
        row, column = arc["index_1"].index(at[0]), arc["index_2"].index(at[1])
        (found,) = [entry for entry in arc["states"] if entry["name"] == state]
        return found[table][row][column]
    raise FitError(f"fresh tables have no {related} to {output} arc")


def fresh_constraint(fresh, timing_type, pin, condition, edge, index):
    for entry in fresh["constraints"]:
        if (entry["timing_type"], entry["pin"], entry.get("condition", "data")) == (timing_type, pin, condition):
            return entry[f"{edge}_constraint"][index[0]][index[1]]
    raise FitError(f"fresh tables have no {timing_type} of {pin} under {condition}")


def rows_of(record, fresh):
    """Key, index values, target and measured value of every point of a sample record"""
    found = []
    for point in record["delays"]:
        base = fresh_delay(fresh, point["related"], point["output"], point["state"], point["table"], point["at"])
        found.append(dict(key=delay_key(point["related"], point["output"], point["state"], point["table"]),
                          kind=DELAY_KINDS[point["table"]], at=point["at"], index=point["index"], fresh=base,
                          value=point["value"], target=(point["value"] - base) / base))
    for point in record["constraints"]:
        base = fresh_constraint(fresh, point["timing_type"], point["pin"], point["condition"], point["edge"],
                                point["index"])
        found.append(dict(key=constraint_key(point["timing_type"], point["pin"], point["condition"], point["edge"]),
                          kind=point["timing_type"].split("_")[0], at=point["at"], index=point["index"], fresh=base,
                          value=point["value"], target=point["value"] - base))
    return found


# Training

def check_training(records, reference=None):
    """Refuse a training set that holds a held-out sample or the direct reference vector"""
    for record in records:
        if record["role"] != TRAINING:
            raise FitError(f"sample {record['name']} is {record['role']}, and a held-out sample never trains the fit")
        if record.get("failed"):
            raise FitError(f"sample {record['name']} has failed entries and cannot train the fit")
        if reference is not None:
            names = sorted(reference)
            if set(record["shifts"]) == set(names) and all(
                    abs(record["shifts"][name] - reference[name]) <= SAME_VECTOR_VOLTS for name in names):
                raise FitError(f"sample {record['name']} is the direct reference vector, which the fit must never see")


def train(records, fresh, devices, vdd, card, reference=None):
    """One regression for each arc and table kind of the training records"""
    check_training(records, reference)
    gathered = {}
    for record in records:
        u = losses(record["shifts"], devices, vdd, card)
        for row in rows_of(record, fresh):
            gathered.setdefault(row["key"], []).append((record["name"], u, row))
    if not gathered:
        raise FitError("the training records hold no points")
    return {key: train_one(key, rows, devices) for key, rows in sorted(gathered.items())}


def train_one(key, rows, devices):
    names = [name for name, _, _ in rows]
    u = numpy.array([vector for _, vector, _ in rows])
    kind = rows[0][2]["kind"]

    # enough vectors that move each transistor
    least = LEAST_CONSTRAINT_VECTORS if kind in ("setup", "hold") else LEAST_DELAY_VECTORS
    vectors = {name: vector for name, vector, _ in rows}
    moved = {device["name"]: sum(1 for vector in vectors.values() if vector[number] != 0)
             for number, device in enumerate(devices)}
    short = [f"{name} ({count})" for name, count in moved.items() if count < least]
    if short:
        raise FitError(f"fit {key} has fewer than {least} training vectors that move {', '.join(short)}")

    # scale, then ridge with alpha by folds over samples
    form = "constraint" if kind in ("setup", "hold") else "delay"
    x = FORMS[form](u, [row["at"][0] for _, _, row in rows], [row["at"][1] for _, _, row in rows])
    y = numpy.array([row["target"] for _, _, row in rows])
    folds = min(FOLDS, len(vectors))
    splits = list(GroupKFold(n_splits=folds).split(x, y, names))
    scaler = StandardScaler().fit(x)
    ridge = RidgeCV(alphas=ALPHAS, cv=splits, scoring="neg_mean_squared_error").fit(scaler.transform(x), y)
    return dict(key=key, kind=kind, form=form, target="ps" if kind in ("setup", "hold") else "relative",
                alpha=float(ridge.alpha_), mean=scaler.mean_.tolist(), scale=scaler.scale_.tolist(),
                coef=ridge.coef_.tolist(), intercept=float(ridge.intercept_), rows=len(rows), samples=len(vectors),
                moved=moved)


# Prediction

def change(model, u, first, second):
    """Predicted change at index values, relative for delays and slews, in ps for setup and hold"""
    if model.get("form") not in FORMS:
        raise FitError(f"fit {model.get('key')} has form {model.get('form')!r}, not one of {', '.join(FORMS)}")
    x = FORMS[model["form"]](numpy.broadcast_to(u, (len(first), len(u))), first, second)
    if x.shape[1] != len(model["coef"]):
        raise FitError(f"fit {model.get('key')} of form {model['form']} has {len(model['coef'])} coefficients, and "
                       f"its form gives {x.shape[1]} features")
    scaled = (x - numpy.array(model["mean"])) / numpy.array(model["scale"])
    return scaled @ numpy.array(model["coef"]) + model["intercept"]


def predicted(model, u, fresh_value, first, second):
    """Aged value from the fresh one at index values"""
    moved = change(model, u, first, second)
    fresh_value = numpy.asarray(fresh_value, dtype=float)
    return fresh_value * (1 + moved) if model["target"] == "relative" else fresh_value + moved


def predict_tables(models, fresh, u, corner_name, run):
    """Aged tables of a cell on the fresh grids, from the fresh tables and the fits alone"""
    aged = json.loads(json.dumps(fresh))
    aged.update(corner=corner_name, run=run, failed=[])
    for arc in aged["delays"]:
        slews, loads = numpy.meshgrid(arc["index_1"], arc["index_2"], indexing="ij")
        for state in arc["states"]:
            for table in DELAY_KINDS:
                model = model_of(models, delay_key(arc["related"], arc["output"], state["name"], table))
                values = predicted(model, u, numpy.array(state[table]).ravel(), slews.ravel(), loads.ravel())
                state[table] = values.reshape(slews.shape).tolist()
    for entry in aged["constraints"]:
        data, clock = numpy.meshgrid(entry["index_1"], entry["index_2"], indexing="ij")
        for edge in ("rise", "fall"):
            model = model_of(models, constraint_key(entry["timing_type"], entry["pin"], entry.get("condition", "data"),
                                                    edge))
            table = numpy.array(entry[f"{edge}_constraint"], dtype=float)
            entry[f"{edge}_constraint"] = predicted(model, u, table.ravel(), data.ravel(),
                                                    clock.ravel()).reshape(table.shape).tolist()
        entry.pop("trials", None)
    return aged


def model_of(models, key):
    if key not in models:
        raise FitError(f"no fit for {key}, the fits are {', '.join(sorted(models))}")
    return models[key]


# Files

def write_fit(path, content):
    write_tables(content, path)


def read_fit(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no fit, run the flow first")
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: does not parse: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("models"), dict) or not found["models"]:
        raise FitError(f"{path}: holds no fits")
    return found
