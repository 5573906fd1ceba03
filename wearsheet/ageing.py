"""Duty factors, shifts and netlists of the aged corners"""

import json
import tomllib
from pathlib import Path

import numpy

from wearsheet import bti, corners, kit, workload

ROOT = Path(__file__).resolve().parents[1]
CARD = ROOT / "cards" / "bti.toml"
STRESS_CARD = ROOT / "cards" / "stress.toml"
STRESS_SHIFTS = ROOT / "tests" / "cases" / "stress_shifts.toml"
SAMPLES = 50
MODEL_NAMES = {"reaction_diffusion": "reaction-diffusion", "traps": "trap-based"}


class AgeingError(Exception):
    pass


def card_of(corner):
    """The card of a corner: the stress card for the stress corner, else the BTI card"""
    path = STRESS_CARD if corner.name == corners.STRESS else CARD
    try:
        return bti.load_card(path)
    except bti.CardError as error:
        raise AgeingError(str(error)) from None


def workload_of(corner, card):
    try:
        return workload.resolve(corner.workload, getattr(card, "workload", None))
    except workload.WorkloadError as error:
        raise AgeingError(f"corner {corner.name}: {error}") from None


def check_corners(names):
    """Read every corner of a flow, with its card and workload, before anything is written"""
    found = []
    for name in names:
        corner = corners.lookup(name)
        if corner.name == corners.STRESS:
            raise AgeingError(f"corner {corners.STRESS} is built by make stress-lib, not by a flow")
        if corners.is_aged(corner):
            workload_of(corner, card_of(corner))
        found.append(corner)
    return found


def shifts_of(corner, cell, devices, sets, card):
    """Duty factor and signed shift of every transistor of a cell at an aged corner, from the stressed
    transistors of each state (none for a workload by device type)"""
    chosen = workload_of(corner, card)
    try:
        duties = workload.duties_of_sets(devices, sets, chosen)
        shifted = bti.shifts(card, corner.model, devices, duties, [corner.lifetime], corner.vdd, corner.temperature,
                             cell, samples=SAMPLES)
    except (workload.WorkloadError, bti.BtiError) as error:
        raise AgeingError(f"{cell} at {corner.name}: {error}") from None
    shifts = {device["name"]: float(value) for device, value in zip(devices, numpy.asarray(shifted)[0])}
    return duties, shifts, chosen


def stress_sets(cell, base, devices, states):
    """The stressed transistors of each settled state of a cell at a base corner"""
    try:
        return workload.stress_sets(devices, states, base.vdd)
    except workload.WorkloadError as error:
        raise AgeingError(f"{cell} at {base.name}: {error}") from None


def write_states(cell, base, build, devices, sets):
    """Keep the stressed transistors of each state of a base corner, so a later prediction needs no ngspice"""
    path = Path(build) / "states" / base.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    record = dict(cell=cell, corner=base.name, transistors=[dict(name=device["name"], type=device["type"],
                                                                 nfin=device["nfin"]) for device in devices],
                  states=workload.state_record(sets))
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def read_states(cell, base, build):
    """The transistors and stressed sets that write_states kept"""
    path = Path(build) / "states" / base.name / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
        devices = record["transistors"]
        sets = workload.read_state_record(record["states"], path)
    except (OSError, ValueError, KeyError, TypeError, workload.WorkloadError) as error:
        raise AgeingError(f"{path}: no states of {cell} at {base.name} ({error}), run the flow first") from None
    return devices, sets


def setup_aged(cell, corner, build, devices, sets, card):
    """Write the aged netlist and description of a cell, and the record of its states, duties and shifts"""
    duties, shifts, chosen = shifts_of(corner, cell, devices, sets, card)
    paths = kit.setup(cell, corner.name, build, settings=corner, shifts=shifts)
    record = dict(cell=cell, corner=corner.as_dict(), card=str(card_path(corner)),
                  workloads=str(workload.WORKLOADS),
                  workload=dict(name=chosen.name, active=chosen.active, clock=chosen.clock, data=chosen.data,
                                idle=chosen.idle),
                  samples=SAMPLES if corner.model == "traps" else None, states=workload.state_record(sets),
                  transistors=[dict(name=device["name"], type=device["type"], nfin=device["nfin"],
                                    duty=duties[device["name"]], shift=shifts[device["name"]]) for device in devices])
    path = Path(build) / "ageing" / corner.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return paths, shifts


def describe(corner):
    """One line on how a corner was aged, for the library's header, or None for a fresh corner"""
    if not corners.is_aged(corner):
        return None
    model = MODEL_NAMES[corner.model]
    if corner.name == corners.STRESS:
        return (f"Stress corner. Its shifts come from the product path ({card_path(corner).name}, workload "
                f"{corner.workload}, {model} model, {corner.lifetime:g} s).")
    samples = f", the mean shift of {SAMPLES} samples" if corner.model == "traps" else ""
    idle = workload_of(corner, card_of(corner)).idle
    return (f"Aged from {corner.base.name} by the {model} model of {card_path(corner).name}{samples}, workload "
            f"{corner.workload} of {workload.WORKLOADS.name} (idle {idle}), lifetime {corner.lifetime:g} s. "
            "The card's parameters are assumptions, not fitted to silicon.")


def card_path(corner):
    return STRESS_CARD if corner.name == corners.STRESS else CARD


# Stress corner

def hand_shifts(path=STRESS_SHIFTS):
    """The stress card's shifts worked out by hand, and the shifts of each planted fault"""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AgeingError(f"{path}: {error}") from None

    # read both sets
    def pair(table, where):
        try:
            values = {kind: float(table[kind]) for kind in ("pmos", "nmos")}
        except (KeyError, TypeError, ValueError):
            raise AgeingError(f"{path}: {where} needs a number for pmos and nmos") from None
        if not all(numpy.isfinite(value) for value in values.values()):
            raise AgeingError(f"{path}: {where} has a shift that is not finite")
        return values

    shifts = pair(content.get("shifts", {}), "[shifts]")
    faults = {name: pair(table, f"[faults.{name}]") for name, table in content.get("faults", {}).items()}
    return shifts, faults


def by_type(devices, shifts):
    return {device["name"]: shifts[device["type"]] for device in devices}


def stress_netlist(cell, build, shifts):
    """Write signoff's netlist of the stress corner from the hand-worked shifts"""
    base = Path(build) / "kit" / corners.STRESS_BASE / f"{cell}.json"
    if not base.is_file():
        raise AgeingError(f"{base}: not built, run the flow first")
    devices = json.loads(base.read_text())["transistors"]
    return kit.setup(cell, corners.STRESS, build, settings=corners.lookup(corners.STRESS),
                     shifts=by_type(devices, shifts))


def stress_product(cell, build):
    """Write the stress netlist that the product path gives, under build/stress, never on signoff's path"""
    corner = corners.lookup(corners.STRESS)
    card = card_of(corner)
    base = Path(build) / "kit" / corners.STRESS_BASE / f"{cell}.json"
    if not base.is_file():
        raise AgeingError(f"{base}: not built, run the flow first")
    devices = json.loads(base.read_text())["transistors"]

    # A workload by device type needs no states.
    duties, shifts, _ = shifts_of(corner, cell, devices, [], card)
    root = Path(build) / "stress"
    paths = kit.setup(cell, corners.STRESS, root, settings=corner, shifts=shifts)
    record = dict(cell=cell, corner=corner.as_dict(), card=str(STRESS_CARD), samples=None,
                  transistors=[dict(name=device["name"], type=device["type"], nfin=device["nfin"],
                                    duty=duties[device["name"]], shift=shifts[device["name"]]) for device in devices])
    path = root / "ageing" / corners.STRESS / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return root, paths, shifts
