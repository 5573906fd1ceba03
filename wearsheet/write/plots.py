"""Plots of the threshold-shift models"""

import json
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from wearsheet import ageing, bti, corners, workload  # noqa: E402

PRESETS = workload.PRESETS
MODELS = {"reaction_diffusion": "solid", "traps": "dashed"}
COLOURS = {"best": "tab:green", "mid": "tab:orange", "worst": "tab:red"}
LIFETIMES = numpy.logspace(0, 8, 33)


class PlotError(Exception):
    pass


def recorded_states(path):
    """The transistors of a cell and the stressed ones of each state, from an aged corner's record"""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        devices = [dict(name=device["name"], type=device["type"], nfin=device["nfin"])
                   for device in record["transistors"]]
        base = record["corner"]["base"]
        entries = record["states"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: cannot read the states of the ageing record ({error})") from None
    return base, devices, workload.read_state_record(entries, path)


def greatest_shifts(cell, base, devices, sets, chosen=None):
    """Greatest PMOS and NMOS shift in mV against lifetime, for each model and preset or the chosen workloads"""
    corner = corners.lookup(base)
    card = bti.load_card(ageing.CARD)
    chosen = chosen or {name: workload.preset(name) for name in PRESETS}
    curves = {}
    for model in MODELS:
        for name, picked in chosen.items():
            duties = workload.duties_of_sets(devices, sets, picked)
            shifts = bti.shifts(card, model, devices, duties, LIFETIMES, corner.vdd, corner.temperature, cell)
            for kind in ("pmos", "nmos"):
                columns = [index for index, device in enumerate(devices) if device["type"] == kind]
                curves[(model, name, kind)] = 1000 * numpy.abs(shifts[:, columns]).max(axis=1)
    return curves


def shift_plot(cell, base, devices, sets, run, path):
    """Greatest shift of each type against lifetime, from the models alone and the recorded states"""
    curves = greatest_shifts(cell, base, devices, sets)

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


def learning_curve_plot(rows, cell, run, path):
    """Held-out worst |error| of each class over the gated points against the number of training samples"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axis = pyplot.subplots(figsize=(6, 3.8))
    fitted = [row for row in rows if not row["refused"]]
    for kind, colour in (("delay", "tab:blue"), ("slew", "tab:cyan"), ("setup", "tab:red"), ("hold", "tab:orange")):
        axis.plot([row["samples"] for row in fitted], [abs(row["kinds"][kind]["error_ps"]) for row in fitted],
                  marker="o", color=colour, label=kind)
    axis.set_xlabel("training samples")
    axis.set_ylabel("gated held-out worst |error| (ps)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"{cell}, run {run}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path}", flush=True)
    return path
