"""Trap-based threshold shift"""

import numpy

from wearsheet.bti.arrays import BtiError, lifetimes, transistors

BOLTZMANN = 8.617333262e-5
ZERO_CELSIUS = 273.15

# specification's cell order, which fixes the seed of each cell
CELLS = (
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_R",
    "DHLx1_ASAP7_75t_R",
    "DLLx1_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
    "SDFHx1_ASAP7_75t_R",
)


def cell_index(name):
    if name not in CELLS:
        raise BtiError(f"unknown cell '{name}', the cells are {', '.join(CELLS)}")
    return CELLS.index(name)


def capture(tau_c, tau_e, stress):
    """Occupancy after a stress of stress s from empty, P_C"""
    return tau_e / (tau_c + tau_e) * (1 - numpy.exp(-(1 / tau_e + 1 / tau_c) * stress))


def emission(tau_c, tau_e, relax):
    """Emptied share after a relaxation of relax s from full, P_E"""
    return tau_c / (tau_c + tau_e) * (1 - numpy.exp(-(1 / tau_e + 1 / tau_c) * relax))


def time_constants(card, log10_tau_c, log10_tau_e, vdd, temperature):
    """tau_c and tau_e in s at the supply and temperature"""
    traps = card.traps
    heat = 1 / (BOLTZMANN * (temperature + ZERO_CELSIUS)) - 1 / (
        BOLTZMANN * (traps["temperature_reference"] + ZERO_CELSIUS))
    supply = numpy.exp(-traps["gamma"] * (vdd - traps["vdd_nominal"]))
    tau_c = 10.0 ** log10_tau_c * supply * numpy.exp(traps["ea_capture"] * heat)
    tau_e = 10.0 ** log10_tau_e * numpy.exp(traps["ea_emission"] * heat)
    return tau_c, tau_e


def occupancy(tau_c, tau_e, duty, lifetime):
    """Occupancy after a lifetime at a duty, P_C with tau_c replaced by tau_c / a"""
    stressed = duty > 0

    # A trap that is never stressed is never occupied, and tau_c / 0 is kept out of the division.
    effective = tau_c / numpy.where(stressed, duty, 1.0)
    return numpy.where(stressed, capture(effective, tau_e, lifetime), 0.0)


def draw(card, pmos, nfin, rng):
    """The traps of one sample, drawn in the fixed order from rng"""
    traps = card.traps
    counts = rng.poisson(traps["traps_per_fin"] * nfin)
    owner = numpy.repeat(numpy.arange(pmos.size), counts)
    eta = numpy.where(pmos, traps["eta_pmos"], traps["eta_nmos"])
    sizes = rng.exponential(eta[owner] / nfin[owner])
    log10_tau_c = rng.uniform(traps["log10_tau_c_low"], traps["log10_tau_c_high"], owner.size)
    log10_ratio = rng.uniform(traps["log10_tau_ratio_low"], traps["log10_tau_ratio_high"], owner.size)
    chance = rng.uniform(size=owner.size)

    # A trap's emission time follows its capture time, tau_e = tau_c times a drawn ratio.
    return dict(owner=owner, sizes=sizes, log10_tau_c=log10_tau_c, log10_tau_e=log10_tau_c + log10_ratio,
                chance=chance)


def held(card, pmos, drawn, duty, lifetime, vdd, temperature):
    """Signed shift in V of drawn traps at each lifetime, shape [lifetimes, transistors]"""
    owner = drawn["owner"]

    # occupy each trap
    tau_c, tau_e = time_constants(card, drawn["log10_tau_c"], drawn["log10_tau_e"], vdd, temperature)
    occupied = drawn["chance"] < occupancy(tau_c, tau_e, duty[owner], lifetime[:, None])

    # Sum the traps of each transistor. A matrix product through BLAS rounds rows differently, so one
    # sample could lose 1e-17 V between lifetimes, and a plain sum of each row never does.
    charged = occupied * drawn["sizes"]
    magnitude = numpy.stack([charged[:, owner == index].sum(axis=1) for index in range(pmos.size)], axis=1)

    # sign by type
    sign = numpy.where(pmos, -1.0, 1.0)
    return sign * magnitude


def sample(card, pmos, nfin, duty, lifetime, vdd, temperature, cell_index, k):
    """Signed shift in V of sample k, shape [lifetimes, transistors]"""
    pmos, duty, nfin = transistors(pmos, duty, nfin)
    lifetime = lifetimes(lifetime)
    rng = numpy.random.default_rng([card.traps["seed"], cell_index, k])
    drawn = draw(card, pmos, nfin, rng)
    return held(card, pmos, drawn, duty, lifetime, vdd, temperature)


def mean(card, pmos, nfin, duty, lifetime, vdd, temperature, cell_index, count=50):
    """Mean shift in V over samples 0 to count - 1, shape [lifetimes, transistors]"""
    if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)) or count < 1:
        raise BtiError(f"sample count must be a whole number of at least 1, got {count!r}")
    total = sum(sample(card, pmos, nfin, duty, lifetime, vdd, temperature, cell_index, k) for k in range(count))
    return total / count
