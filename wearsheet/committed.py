"""Held-out vectors of the committed ageing models, measured directly in CI"""

import math
from pathlib import Path

import numpy

from wearsheet import kit, predict, samples
from wearsheet.bti import traps
from wearsheet.setting import built_setting

MILLI = 1e3

# The vector of a supply is one of that supply's held-out model vectors, drawn from a stream of its own beside
# the trap, uniform and random-workload streams [seed, cell index, stream, ...].
CHECK_STREAM = 4


class CommittedError(Exception):
    pass


def chosen_vector(cell, content, path, base):
    """The held-out model vector of a supply that CI measures, fixed by the card's seed and the supply. The
    design's reach is worked out again from the card and must be the model's."""
    devices, sets = content["devices_and_sets"]
    drawn, found_reach = samples.draw_samples(cell, devices, sets, base, uniform_heldout=False)
    recorded = float(content["reach"]["volts"])
    if not math.isclose(found_reach["volts"], recorded, rel_tol=1e-9):
        raise CommittedError(f"{path}: its reach is {recorded * MILLI:.3f} mV, and the card gives "
                             f"{found_reach['volts'] * MILLI:.3f} mV at {base.name}; run make ageing CELL={cell}")
    candidates = [sample for sample in drawn
                  if sample.role == samples.HELDOUT and sample.source in samples.MODEL_SOURCES]
    seed = predict.card().traps["seed"]
    rng = numpy.random.default_rng([seed, traps.cell_index(cell), CHECK_STREAM, round(base.vdd * 100)])
    return candidates[int(rng.integers(len(candidates)))]


def plan(cells, bases, build, models):
    """One sample job for each cell and supply, on the fresh netlist of that supply and the model's fresh tables"""
    build = Path(build)
    planned = []
    for cell in cells:
        for base_name in bases:
            base = kit.CORNERS[base_name]
            path, content = predict.load_model(cell, base_name, models)
            kit.setup(cell, base_name, build)
            sample = chosen_vector(cell, content, path, base)
            base_setting, _ = built_setting(cell, base_name, build)
            setting = samples.setting_of(base_setting, build / "committed" / "samples" / base_name, sample, cell, base)
            job = samples.sample_job(setting, content["fresh"], sample)
            print(f"{cell} at {base_name}: held-out vector {sample.name} ({sample.source}) of {path}", flush=True)
            planned.append(dict(cell=cell, base=base, path=path, content=content, sample=sample, setting=setting,
                                job=job))
    return planned


def comparisons_path(build, base, cell):
    return Path(build) / "committed" / base / f"{cell}.vector.json"


def gather(planned, results, run, build):
    """Write each held-out vector's direct points beside the committed model's predictions"""
    written = []
    for entry in planned:
        cell, base, content, job = entry["cell"], entry["base"], entry["content"], entry["job"]
        record = samples.read_sample(entry["sample"], job, results[job.name], entry["setting"], content["fresh"])
        devices, _ = content["devices_and_sets"]
        points = []
        if not record["failed"]:
            points = predict.heldout_rows([record], content["fit"]["models"], content["fresh"], devices, base.vdd,
                                          predict.card())
        found = dict(run=run, cell=cell, corner=base.name, model=str(entry["path"]), model_run=content["run"],
                     sample=record["name"], source=record["source"], failed=record["failed"], points=points,
                     left_out=sorted(content["fit"].get("left_out", {})), transients=record["transients"],
                     core_seconds=record["core_seconds"])
        path = comparisons_path(build, base.name, cell)
        predict.write_json(path, found)
        print(f"wrote {path}: {len(points)} points of {record['name']}, {record['transients']} transients", flush=True)
        written.append(path)
    return written
