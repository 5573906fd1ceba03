"""Plots of the threshold-shift models"""

import json
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from wearsheet import ageing, bti, corners, workload  # noqa: E402
from wearsheet.setting import built_setting  # noqa: E402

PRESETS = ("best", "mid", "worst")
MODELS = {"reaction_diffusion": "solid", "traps": "dashed"}
COLOURS = {"best": "tab:green", "mid": "tab:orange", "worst": "tab:red"}
LIFETIMES = numpy.logspace(0, 8, 33)


class PlotError(Exception):
    pass


def settled_states(cell, base, run, build):
    """The states of a cell at a fresh corner, read again from the run's states job"""
    setting, _ = built_setting(cell, base, build)
    job = workload.states_job(setting)
    path = Path(build) / "runs" / run / job.name / "values.json"
    if not path.is_file():
        raise PlotError(f"{path}: missing, the run has no states job of {cell} at {base}")
    values = json.loads(path.read_text())["values"]
    return job.devices, workload.read_states(job, values)


def greatest_shifts(cell, base, devices, states):
    """Greatest PMOS and NMOS shift in mV against lifetime, for each model and preset"""
    corner = corners.lookup(base)
    card = bti.load_card(ageing.CARD)
    curves = {}
    for model in MODELS:
        for name in PRESETS:
            duties = workload.duty_factors(devices, states, workload.preset(name), corner.vdd)
            shifts = bti.shifts(card, model, devices, duties, LIFETIMES, corner.vdd, corner.temperature, cell)
            for kind in ("pmos", "nmos"):
                columns = [index for index, device in enumerate(devices) if device["type"] == kind]
                curves[(model, name, kind)] = 1000 * numpy.abs(shifts[:, columns]).max(axis=1)
    return curves


def shift_plot(cell, base, run, build, path):
    """Greatest shift of each type against lifetime, from the models alone"""
    devices, states = settled_states(cell, base, run, build)
    curves = greatest_shifts(cell, base, devices, states)

    # draw both types
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, kind in zip(axes, ("pmos", "nmos")):
        for model, style in MODELS.items():
            for name in PRESETS:
                axis.plot(LIFETIMES, curves[(model, name, kind)], linestyle=style, color=COLOURS[name],
                          label=f"{ageing.MODEL_NAMES[model]}, {name}")
        axis.set_xscale("log")
        axis.set_xlabel("lifetime (s)")
        axis.set_title(f"greatest {kind.upper()} shift")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("|shift| (mV)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"{cell} at {base}, run {run}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path}", flush=True)
    return curves
