"""Threshold-shift models"""

import math

import numpy

from wearsheet import corners, kit
from wearsheet.bti import reaction_diffusion, traps
from wearsheet.bti.arrays import BtiError
from wearsheet.bti.card import MODELS, CardError, read_card

__all__ = ["BtiError", "CardError", "load_card", "shifts"]

TYPES = ("pmos", "nmos")

# third-of-supply check of a card at load
CHECK_LIFETIME = 1e8
MILLI = 1e3


def load_card(path):
    """A card that no corner it serves can refuse later. The BTI card is checked at duty 1 and 1e8 s at
    every corner of the kit, the stress card where it is used, at its corner, workload and lifetime."""
    card = read_card(path)
    if card.stress is None:
        for corner in kit.CORNERS.values():
            check_third_of_supply(card, corner, {"pmos": 1.0, "nmos": 1.0}, CHECK_LIFETIME, "reaction_diffusion")
            check_third_of_supply(card, corner, {"pmos": 1.0, "nmos": 1.0}, CHECK_LIFETIME, "traps")
        return card
    corner = corners.lookup(corners.STRESS)
    duties = {kind: card.workload[f"{kind}_duty"] for kind in TYPES}
    check_third_of_supply(card, corner, duties, card.stress["lifetime"], card.stress["model"])
    return card


def check_third_of_supply(card, corner, duties, lifetime, model):
    """Refuse a card whose shift of either type passes a third of the corner's supply"""
    bound = corner.vdd / 3
    condition = (f"at {corner.name} ({corner.vdd:.2f} V, {corner.temperature:g} C), duty {duties['pmos']:g} "
                 f"for a PMOS and {duties['nmos']:g} for an NMOS, and {lifetime:g} s")

    # reaction-diffusion shift of each type
    if model == "reaction_diffusion":
        values = reaction_diffusion.shift(card, numpy.array([True, False]), numpy.array([duties["pmos"], duties["nmos"]]),
                                          numpy.array([lifetime]), corner.vdd, corner.temperature)[0]
        for kind, value in zip(("a PMOS", "an NMOS"), values):
            if not abs(value) <= bound:
                raise CardError(f"{card.path}: the reaction_diffusion section gives {kind} shift of "
                                f"{abs(value) * MILLI:.2f} mV {condition}, beyond a third of the supply "
                                f"({bound * MILLI:.2f} mV), with reaction_diffusion.kf0 setting its scale")
        return

    # trap shift with every trap occupied, the most that any duty or lifetime can give
    for kind, name in (("a PMOS", "eta_pmos"), ("an NMOS", "eta_nmos")):
        value = card.traps["traps_per_fin"] * card.traps[name]
        if not value <= bound:
            raise CardError(f"{card.path}: traps.{name} gives {kind} shift of {value * MILLI:.2f} mV with every trap "
                            f"occupied {condition}, beyond a third of the supply ({bound * MILLI:.2f} mV)")


def shifts(card, model, devices, duties, lifetimes, vdd, temperature, cell, samples=50):
    """Signed shift in V of every device, shape [lifetimes, devices]"""
    if model not in MODELS:
        raise BtiError(f"unknown model '{model}', the models are {', '.join(MODELS)}")
    index = traps.cell_index(cell)

    # read the devices
    names, pmos, nfin, duty = [], [], [], []
    for number, device in enumerate(devices):
        for key in ("name", "type", "nfin"):
            if key not in device:
                raise BtiError(f"device {number} of {cell} has no '{key}'")
        name = device["name"]
        if device["type"] not in TYPES:
            raise BtiError(f"{name} of {cell} has type '{device['type']}', expected pmos or nmos")
        fins = device["nfin"]
        if isinstance(fins, bool) or not isinstance(fins, (int, numpy.integer)) or fins < 1:
            raise BtiError(f"{name} of {cell} has nfin {fins!r}, expected a whole number of at least 1")

        # take its duty
        if name not in duties:
            raise BtiError(f"{name} of {cell} has no duty")
        value = duties[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise BtiError(f"{name} of {cell} has duty {value!r}, expected a number in [0, 1]")

        names.append(name)
        pmos.append(device["type"] == "pmos")
        nfin.append(int(fins))
        duty.append(float(value))
    if not names:
        raise BtiError(f"{cell} has no devices")

    # run the model
    pmos, nfin, duty = numpy.array(pmos), numpy.array(nfin), numpy.array(duty)
    if model == "reaction_diffusion":
        result = reaction_diffusion.shift(card, pmos, duty, lifetimes, vdd, temperature)
    else:
        result = traps.mean(card, pmos, nfin, duty, lifetimes, vdd, temperature, index, count=samples)

    # refuse a shift beyond a third of the supply
    bound = vdd / 3
    beyond = ~(numpy.abs(result) <= bound)
    if beyond.any():
        row, column = numpy.argwhere(beyond)[0]
        lifetime = numpy.asarray(lifetimes, dtype=float)[row]
        value = result[row, column]
        shown = f"{value * 1e3:.2f} mV" if math.isfinite(value) else f"{value}"
        raise BtiError(
            f"{names[column]} of {cell} shifts by {shown} at {lifetime:g} s with {model}, "
            f"beyond a third of the supply ({bound * 1e3:.2f} mV at {vdd:g} V)"
        )
    return result
