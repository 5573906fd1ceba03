"""Transistor and lifetime arrays of the threshold-shift models"""

import numpy


class BtiError(Exception):
    pass


def transistors(pmos, duty, nfin=None):
    """The transistor arrays, checked"""
    pmos = numpy.asarray(pmos)
    if pmos.ndim != 1 or pmos.dtype != bool:
        raise BtiError("pmos must be a 1-D boolean array over transistors")

    # check the duties
    duty = numpy.asarray(duty, dtype=float)
    if duty.shape != pmos.shape:
        raise BtiError(f"duty has shape {duty.shape}, the transistors {pmos.shape}")
    outside = ~((duty >= 0) & (duty <= 1))
    if outside.any():
        raise BtiError(f"duty {duty[outside][0]} of transistor {int(numpy.argmax(outside))} is outside [0, 1]")
    if nfin is None:
        return pmos, duty

    # check the fin counts
    nfin = numpy.asarray(nfin)
    if nfin.shape != pmos.shape or not numpy.issubdtype(nfin.dtype, numpy.integer):
        raise BtiError(f"nfin must be an integer array of shape {pmos.shape}")
    if (nfin < 1).any():
        raise BtiError(f"nfin {nfin[nfin < 1][0]} of transistor {int(numpy.argmax(nfin < 1))} is below 1")
    return pmos, duty, nfin


def lifetimes(lifetime):
    """The lifetimes in s, checked"""
    lifetime = numpy.asarray(lifetime, dtype=float)
    if lifetime.ndim != 1 or lifetime.size == 0:
        raise BtiError("lifetime must be a 1-D array with at least one lifetime")
    refused = ~(numpy.isfinite(lifetime) & (lifetime > 0))
    if refused.any():
        raise BtiError(f"lifetime {lifetime[refused][0]:g} s is refused, a lifetime must be finite and above zero")
    return lifetime
