"""Validated domain of the regression"""

import dataclasses
import itertools

import numpy

from wearsheet import ageing, bti, corners, fit, workload

# Each share of a workload by its numbers at the ends and the middle of the card's range, both idle
# readings, both models and these lifetimes give the model vectors that shape the domain, beside the
# card's own workloads, the stress card's and the training vectors.
LEVELS = (0.0, 0.5, 1.0)
LIFETIMES = (1.0, 1e2, 1e4, 1e6, 1e8)
MODELS = ("reaction_diffusion", "traps")

# A small share of the mean diagonal keeps the second moment invertible in a direction that no vector takes.
REGULARISATION = 1e-6

# A distance this near the limit is taken as the limit, so that the farthest vector lies inside.
TOLERANCE = 1e-9


class DomainError(Exception):
    pass


# Model vectors

def card_workloads():
    """The card's workloads and workloads by their numbers over the card's ranges"""
    try:
        found = list(workload.load_workloads().values())
    except workload.WorkloadError as error:
        raise DomainError(str(error)) from None
    keys = ("active", "clock", "data")
    for levels in itertools.product(LEVELS, repeat=len(keys)):
        shares = {key: workload.RANGES[key][0] + level * (workload.RANGES[key][1] - workload.RANGES[key][0])
                  for key, level in zip(keys, levels)}
        for idle in workload.IDLE:
            name = "levels_" + "_".join(f"{level:g}" for level in levels) + f"_{idle}"
            found.append(workload.Workload(name, idle=idle, **shares))
    return found


def model_vectors(cell, devices, sets, base):
    """Shifts of the card's model vectors at a base corner, each with a label"""
    card = ageing.card_of(corners.lookup(f"{base.name}_traps_worst_1e8"))
    vectors = []
    try:
        for chosen in card_workloads():
            duties = workload.duties_of_sets(devices, sets, chosen)
            for model in MODELS:
                shifted = bti.shifts(card, model, devices, duties, list(LIFETIMES), base.vdd, base.temperature, cell,
                                     samples=ageing.SAMPLES)
                for lifetime, values in zip(LIFETIMES, numpy.asarray(shifted)):
                    vectors.append((f"{model} {chosen.name} {lifetime:g} s", by_name(devices, values)))
    except (workload.WorkloadError, bti.BtiError) as error:
        raise DomainError(f"{cell} at {base.name}: {error}") from None

    # the stress card's workload at each lifetime, at the base corner's supply
    stress = corners.lookup(corners.STRESS)
    stress_card = ageing.card_of(stress)
    for lifetime in LIFETIMES:
        corner = dataclasses.replace(stress, lifetime=lifetime, base=base)
        try:
            _, shifts, _ = ageing.shifts_of(corner, cell, devices, [], stress_card)
        except ageing.AgeingError as error:
            raise DomainError(str(error)) from None
        vectors.append((f"stress {stress.workload} {lifetime:g} s", shifts))
    return vectors


def by_name(devices, values):
    return {device["name"]: float(value) for device, value in zip(devices, values)}


# Domain

def build(named, devices, vdd, card):
    """The second moment of the losses of drive u of the named shift vectors, and the limit, the distance of the
    farthest of them"""
    if not named:
        raise DomainError("no vectors to build the domain from")
    names = [name for name, _ in named]
    try:
        u = numpy.array([fit.losses(shifts, devices, vdd, card) for _, shifts in named])
    except fit.FitError as error:
        raise DomainError(str(error)) from None
    moment = u.T @ u / len(u)
    moment += REGULARISATION * float(numpy.mean(numpy.diag(moment))) * numpy.eye(len(devices))
    found = dict(transistors=[device["name"] for device in devices], second_moment=moment.tolist(), limit=0.0,
                 farthest=None, vectors=len(u))
    distances = [distance(found, vector) for vector in u]
    farthest = int(numpy.argmax(distances))
    found.update(limit=distances[farthest], farthest=names[farthest])
    return found


def second_moment(domain):
    """The second moment of a domain as an array, refused when garbled"""
    if not isinstance(domain, dict):
        raise DomainError(f"domain is {domain!r}, not a table")
    try:
        moment = numpy.array(domain["second_moment"], dtype=float)
        count = len(domain["transistors"])
    except (KeyError, TypeError, ValueError) as error:
        raise DomainError(f"the domain is garbled ({error})") from None
    if moment.shape != (count, count) or not numpy.all(numpy.isfinite(moment)):
        raise DomainError(f"the domain's second moment is of shape {moment.shape} and not a finite matrix of its "
                          f"{count} transistors")
    return moment


def limit_of(domain):
    """The limit of a domain, refused unless a finite number above zero"""
    try:
        limit = float(domain["limit"])
    except (KeyError, TypeError, ValueError) as error:
        raise DomainError(f"the domain has no limit ({error})") from None
    if not limit > 0 or not numpy.isfinite(limit):
        raise DomainError(f"the domain's limit {limit!r} is not a finite number above zero")
    return limit


def distance(domain, u):
    """u M^-1 u of a vector of losses of drive in the domain's transistor order"""
    moment = second_moment(domain)
    u = numpy.asarray(u, dtype=float)
    if u.shape != (len(moment),):
        raise DomainError(f"a vector of {u.shape[0] if u.ndim else 0} losses of drive against a domain of "
                          f"{len(moment)} transistors")
    return float(u @ numpy.linalg.solve(moment, u))


def judge(domain, shifts, devices, vdd, card):
    """The distance of a shift vector and whether it lies inside the domain"""
    limit = limit_of(domain)
    second_moment(domain)
    if [device["name"] for device in devices] != list(domain["transistors"]):
        raise DomainError(f"the domain is of {', '.join(domain['transistors'])}, not of the cell's transistors")
    unknown = sorted(set(shifts) - set(domain["transistors"]))
    if unknown:
        raise DomainError(f"shifts of {', '.join(unknown)}, which the domain's transistors do not hold")
    try:
        u = fit.losses(shifts, devices, vdd, card)
    except fit.FitError as error:
        raise DomainError(str(error)) from None
    found = distance(domain, u)
    return found, found <= limit * (1 + TOLERANCE)
