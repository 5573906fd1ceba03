"""Threshold-shift models"""

import math

import numpy

from wearsheet.bti import reaction_diffusion, traps
from wearsheet.bti.arrays import BtiError
from wearsheet.bti.card import MODELS, CardError, load_card

__all__ = ["BtiError", "CardError", "load_card", "shifts"]

TYPES = ("pmos", "nmos")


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
