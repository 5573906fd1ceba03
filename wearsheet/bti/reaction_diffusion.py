"""Reaction-diffusion threshold shift"""

import numpy

from wearsheet.bti.arrays import BtiError, lifetimes, transistors

BOLTZMANN = 8.617333262e-5
CHARGE = 1.602176634e-19
PERMITTIVITY = 8.8541878128e-12
ZERO_CELSIUS = 273.15

# unit conversions
CM_PER_NM = 1e-7
M_PER_NM = 1e-9
CM2_PER_M2 = 1e4
MV = 1e6


def forward_rate(card, vdd, vth0):
    """Si-H breaking rate in s^-1 at the oxide field of the supply"""
    rd = card.reaction_diffusion
    field = (vdd - vth0) / (rd["Tox"] * CM_PER_NM) / MV
    return rd["kf0"] * numpy.exp(field / rd["E0"])


def oxide_capacitance(card):
    """Cox in F cm^-2"""
    rd = card.reaction_diffusion
    return rd["kappa"] * PERMITTIVITY / (rd["Tox"] * M_PER_NM) / CM2_PER_M2


def traps(card, stress_time, vdd, temperature, vth0):
    """Interface traps in cm^-2 after a stress of stress_time s, equation 1"""
    rd = card.reaction_diffusion
    stress_time = numpy.asarray(stress_time, dtype=float)
    if not (numpy.isfinite(stress_time) & (stress_time >= 0)).all():
        raise BtiError("a stress time must be finite and not negative")

    # diffusion and forward rate
    kelvin = temperature + ZERO_CELSIUS
    diffusion = rd["DH2"] * numpy.exp(-rd["EA"] / (BOLTZMANN * kelvin))
    forward = forward_rate(card, vdd, vth0)

    # equation 1
    generation = (rd["N0"] * forward / rd["kr"]) ** (2 / 3)
    conversion = (rd["kH"] / rd["kH2"]) ** (1 / 3)
    return generation * conversion * (6 * diffusion * stress_time) ** (1 / 6)


def relaxed(card, duty, lifetime, vdd, temperature, vth0):
    """Traps left after a lifetime at a duty, equation 2 with t0 = a t and tr = (1 - a) t"""
    xi = card.reaction_diffusion["xi"]
    relaxation = 1 / (1 + numpy.sqrt(xi * (1 - duty)))
    return traps(card, duty * lifetime, vdd, temperature, vth0) * relaxation


def shift(card, pmos, duty, lifetime, vdd, temperature):
    """Signed shift in V of every transistor, shape [lifetimes, transistors]"""
    rd = card.reaction_diffusion
    pmos, duty = transistors(pmos, duty)
    lifetime = lifetimes(lifetime)

    # traps after relaxation
    vth0 = numpy.where(pmos, rd["vth0_pmos"], rd["vth0_nmos"])
    count = relaxed(card, duty[None, :], lifetime[:, None], vdd, temperature, vth0[None, :])

    # equation 3
    chi = numpy.where(pmos, rd["chi_nbti"], rd["chi_pbti"])
    magnitude = (1 + rd["m"]) * CHARGE * count / oxide_capacitance(card) * chi

    # sign by type
    sign = numpy.where(pmos, -1.0, 1.0)
    return sign * magnitude
