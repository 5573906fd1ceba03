"""Plots of the threshold-shift models and of the aged libraries"""

import json
import math
import re
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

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


# Degradation of the aged libraries

DELAY_FIGURE = re.compile(r"^(?P<related>\S+) to (?P<output>\S+) (?P<edge>rise|fall)$")
CONSTRAINT_FIGURE = re.compile(r"^(?P<kind>setup|hold) (?P<pin>\S+) (?P<edge>rise|fall)(?: when (?P<when>.+))?$")
SUMMARY_KEYS = ("cell", "seconds", "count", "models", "workloads", "lifetimes", "points", "supplies", "corners")
SUPPLY_KEYS = ("base", "vdd", "model", "run", "left_out", "count", "seconds", "fresh")
CORNER_KEYS = ("corner", "base", "model", "workload", "lifetime", "path", "figures")
OTHER_COLOURS = ("tab:blue", "tab:purple", "tab:brown", "tab:pink", "tab:olive", "tab:cyan")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def figure_class(name):
    """The class of a figure by its name, delay, setup or hold, or None for a name of neither form"""
    if DELAY_FIGURE.match(name):
        return "delay"
    found = CONSTRAINT_FIGURE.match(name)
    return found["kind"] if found else None


def keys_of(entry, keys, where):
    """Refuse an entry that is not an object or lacks one of the keys"""
    if not isinstance(entry, dict):
        raise PlotError(f"{where} is not an object")
    for key in keys:
        if key not in entry:
            raise PlotError(f"{where} has no key '{key}'")


def checked_figures(figures, where):
    """Refuse figures that are not an object of named numbers"""
    if not isinstance(figures, dict) or not figures:
        raise PlotError(f"{where} has no figures")
    for name, value in figures.items():
        if figure_class(name) is None:
            raise PlotError(f"{where}: figure '{name}' is neither 'R to O rise|fall' nor 'setup|hold P rise|fall'")
        if not is_number(value):
            raise PlotError(f"{where}: figure '{name}' is {value!r}, not a number")
        if figure_class(name) == "delay" and value <= 0:
            raise PlotError(f"{where}: delay '{name}' is {value!r} ps, not above zero")


def checked_supply(supply):
    """Refuse a garbled supply of the summary"""
    where = f"supply {supply.get('base')}" if isinstance(supply, dict) else f"supply {supply!r}"
    keys_of(supply, SUPPLY_KEYS, where)
    if not isinstance(supply["base"], str) or not is_number(supply["vdd"]) or supply["vdd"] <= 0:
        raise PlotError(f"{where}: base {supply['base']!r} or vdd {supply['vdd']!r} is garbled")
    if not isinstance(supply["run"], str) or not isinstance(supply["model"], str):
        raise PlotError(f"{where}: the ageing model {supply['model']!r} or its run {supply['run']!r} is garbled")
    if not isinstance(supply["left_out"], list) or not all(kind in ("setup", "hold") for kind in supply["left_out"]):
        raise PlotError(f"{where}: left_out {supply['left_out']!r} names a class other than setup and hold")
    if not is_count(supply["count"]) or not is_number(supply["seconds"]) or supply["seconds"] < 0:
        raise PlotError(f"{where}: count {supply['count']!r} or seconds {supply['seconds']!r} is not a number")
    checked_figures(supply["fresh"], f"{where}, fresh")


def checked_corner(corner, summary, supplies):
    """Refuse a corner of the summary that is garbled or does not match its supply"""
    where = f"corner {corner.get('corner')}" if isinstance(corner, dict) else f"corner {corner!r}"
    keys_of(corner, CORNER_KEYS, where)
    if not all(isinstance(corner[key], str) for key in ("corner", "base", "model", "workload", "path")):
        raise PlotError(f"{where}: its name, base, model, workload or path is not text")
    supply = supplies.get(corner["base"])
    if supply is None:
        raise PlotError(f"{where}: base {corner['base']!r} is none of the supplies")
    if corner["model"] not in summary["models"] or corner["workload"] not in summary["workloads"]:
        raise PlotError(f"{where}: model {corner['model']!r} or workload {corner['workload']!r} is not listed")
    if corner["lifetime"] not in summary["lifetimes"]:
        raise PlotError(f"{where}: lifetime {corner['lifetime']!r} is not listed")
    checked_figures(corner["figures"], where)

    # the figures of the classes its supply writes
    expected = {name for name in supply["fresh"] if figure_class(name) not in supply["left_out"]}
    strangers = sorted(set(corner["figures"]) - expected)
    if strangers:
        raise PlotError(f"{where}: figures {', '.join(strangers)} are not written at {corner['base']}")
    missing = sorted(expected - set(corner["figures"]))
    if missing:
        raise PlotError(f"{where}: no figure {', '.join(missing)}")


def checked_summary(summary):
    """Refuse a summary of the aged libraries with a missing key, a supply with no corners or a figure that is
    not a number, naming it"""
    keys_of(summary, SUMMARY_KEYS, "the summary")
    if not isinstance(summary["cell"], str) or not is_count(summary["count"]) or not is_number(summary["seconds"]):
        raise PlotError(f"the summary's cell {summary['cell']!r}, count {summary['count']!r} or seconds "
                        f"{summary['seconds']!r} is garbled")
    for key, known in (("models", MODELS), ("workloads", None)):
        names = summary[key]
        if not isinstance(names, list) or not names or len(set(map(str, names))) != len(names) \
                or not all(isinstance(name, str) and (known is None or name in known) for name in names):
            raise PlotError(f"the summary's {key} {names!r} are not distinct names"
                            + (f" among {', '.join(known)}" if known else ""))
    lifetimes = summary["lifetimes"]
    if not isinstance(lifetimes, list) or not lifetimes or len(set(map(str, lifetimes))) != len(lifetimes) \
            or not all(is_number(value) and value > 0 for value in lifetimes):
        raise PlotError(f"the summary's lifetimes {lifetimes!r} are not distinct numbers above zero")
    points = summary["points"]
    keys_of(points, ("delay", "constraint"), "the summary's points")
    for kind, point in points.items():
        if not isinstance(point, list) or len(point) != 2 or not all(is_number(value) for value in point):
            raise PlotError(f"the summary's {kind} point {point!r} is not two numbers")

    # supplies and their corners
    if not isinstance(summary["supplies"], list) or not summary["supplies"]:
        raise PlotError("the summary has no supplies")
    for supply in summary["supplies"]:
        checked_supply(supply)
    supplies = {supply["base"]: supply for supply in summary["supplies"]}
    if len(supplies) != len(summary["supplies"]):
        raise PlotError("the summary names a supply twice")
    if not isinstance(summary["corners"], list):
        raise PlotError("the summary's corners are not a list")
    seen = set()
    for corner in summary["corners"]:
        checked_corner(corner, summary, supplies)
        key = (corner["base"], corner["model"], corner["workload"], corner["lifetime"])
        if key in seen:
            raise PlotError(f"corner {corner['corner']}: a second corner of {corner['base']}, {corner['model']}, "
                            f"{corner['workload']} at {corner['lifetime']:g} s")
        seen.add(key)

    # one corner a model, workload and lifetime at each supply
    for base, supply in supplies.items():
        found = sum(1 for key in seen if key[0] == base)
        if not found:
            raise PlotError(f"supply {base} has no corners")
        expected = len(summary["models"]) * len(summary["workloads"]) * len(lifetimes)
        if found != expected or supply["count"] != found:
            raise PlotError(f"supply {base} has {found} corners and counts {supply['count']}, not one a model, "
                            f"workload and lifetime ({expected})")
    if summary["count"] != len(summary["corners"]):
        raise PlotError(f"the summary counts {summary['count']} libraries and lists {len(summary['corners'])}")
    return summary


def supply_of(summary, base):
    """One supply of the summary by its base corner"""
    for supply in summary["supplies"]:
        if supply["base"] == base:
            return supply
    raise PlotError(f"the summary of {summary['cell']} has no supply {base}")


def degradation_curves(summary, base):
    """Each figure against lifetime for each model and workload at one supply, in the summary's order of lifetimes"""
    lifetimes = sorted(summary["lifetimes"])
    found = {(corner["model"], corner["workload"], corner["lifetime"]): corner["figures"]
             for corner in summary["corners"] if corner["base"] == base}
    curves = {}
    for model in summary["models"]:
        for name in summary["workloads"]:
            figures = [found[(model, name, lifetime)] for lifetime in lifetimes]
            curves[(model, name)] = {figure: [entry[figure] for entry in figures] for figure in figures[0]}
    return lifetimes, curves


def workload_colours(workloads):
    """The preset colours of shift_plot, and one of the others for each other workload"""
    others = iter(OTHER_COLOURS * (1 + len(workloads) // len(OTHER_COLOURS)))
    return {name: COLOURS.get(name) or next(others) for name in workloads}


def figure_title(name, points):
    """A panel's title, the figure with its stated point"""
    if figure_class(name) == "delay":
        slew, load = points["delay"]
        return f"{name}\nat slew {slew:g} ps, load {load:g} fF"
    data, clock = points["constraint"]
    return f"{name}\nat data slew {data:g} ps, clock slew {clock:g} ps"


def degradation_plot(summary, base, path):
    """Each figure of one supply against lifetime, one line a model and workload, with the fresh value"""
    checked_summary(summary)
    supply = supply_of(summary, base)
    lifetimes, curves = degradation_curves(summary, base)
    colours = workload_colours(summary["workloads"])
    names = list(supply["fresh"])

    # one panel a figure, two columns
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = (len(names) + 1) // 2
    figure, axes = pyplot.subplots(rows, 2, figsize=(10, 3.0 * rows + 1.4), squeeze=False)
    for axis, name in zip(axes.flat, names):
        axis.axhline(supply["fresh"][name], color="0.6", linewidth=0.8)
        if figure_class(name) in supply["left_out"]:
            axis.text(0.5, 0.72, f"{figure_class(name)} is left out of\nthe {base} libraries", ha="center",
                      va="center", transform=axis.transAxes, color="0.3")
        else:
            for model, style in MODELS.items():
                for workload_name in summary["workloads"]:
                    if (model, workload_name) in curves:
                        axis.plot(lifetimes, curves[(model, workload_name)][name], linestyle=style, marker=".",
                                  markersize=4, color=colours[workload_name])
        axis.set_xscale("log")
        if min(lifetimes) < max(lifetimes):
            axis.set_xlim(min(lifetimes), max(lifetimes))
        axis.set_title(figure_title(name, summary["points"]), fontsize=9)
        axis.set_ylabel("ps")
        axis.grid(True, alpha=0.3)
    for axis in axes.flat[len(names):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("lifetime (s)")

    # legend below the panels, a row a model and the fresh line last
    handles = []
    for workload_name in summary["workloads"]:
        for model in summary["models"]:
            handles.append(Line2D([], [], linestyle=MODELS[model], color=colours[workload_name],
                                  label=f"{ageing.MODEL_NAMES[model]}, {workload_name}"))
    handles.append(Line2D([], [], color="0.6", linewidth=0.8, label="fresh"))
    handles += [Line2D([], [], linestyle="none", label=" ")] * (len(summary["models"]) - 1)
    legend_rows = len(summary["models"])
    height = figure.get_figheight()
    figure.legend(handles=handles, loc="lower center", ncol=len(handles) // legend_rows, fontsize=8, frameon=False)
    figure.suptitle(f"{summary['cell']} at {base} ({supply['vdd']:.2f} V), ageing model of run {supply['run']}",
                    fontsize=10)
    figure.tight_layout(rect=(0, (0.15 + 0.22 * legend_rows) / height, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path}", flush=True)
    return path


def degradation_path(summary, base, folder):
    return Path(folder) / f"degradation_{summary['cell']}_{base}.png"


def degradation_plots(summary, folder):
    """The degradation plot of every supply, folder/degradation_CELL_BASE.png"""
    checked_summary(summary)
    return [degradation_plot(summary, supply["base"], degradation_path(summary, supply["base"], folder))
            for supply in summary["supplies"]]
