"""Fresh, aged and stress corners"""

import math
import re
from dataclasses import dataclass

from wearsheet import kit

MODELS = {"rd": "reaction_diffusion", "traps": "traps"}

# The stress corner takes the TT card at 0.70 V and the hand-worked shifts of the stress card.
STRESS = "tt_stress"
STRESS_BASE = "tt"

AGED = re.compile(r"^(?P<base>.+?)_(?P<model>rd|traps)_(?P<workload>[a-z][a-z0-9_]*?)_(?P<lifetime>[^_]+)$")


@dataclass(frozen=True)
class AgedCorner:
    """A fresh corner with every transistor shifted by a model, a workload and a lifetime"""

    name: str
    base: kit.Corner
    model: str
    workload: str
    lifetime: float
    kit_tables: bool = False

    @property
    def process(self):
        return self.base.process

    @property
    def vdd(self):
        return self.base.vdd

    @property
    def temperature(self):
        return self.base.temperature

    @property
    def card(self):
        return self.base.card

    @property
    def aged(self):
        return True

    def as_dict(self):
        return {**self.base.as_dict(), "name": self.name, "base": self.base.name, "model": self.model,
                "workload": self.workload, "lifetime": self.lifetime, "kit_tables": False}


def lifetime_of(text, name):
    # read a lifetime such as 1e8
    try:
        lifetime = float(text)
    except ValueError:
        raise kit.KitError(f"corner '{name}': lifetime '{text}' is not a number of seconds") from None
    if not math.isfinite(lifetime) or lifetime <= 0:
        raise kit.KitError(f"corner '{name}': lifetime {text} s is not above zero")
    return lifetime


def lookup(name):
    """The corner of a name: fresh (tt), aged (tt_rd_worst_1e8) or the stress corner (tt_stress)"""
    if name in kit.CORNERS:
        return kit.CORNERS[name]
    if name == STRESS:
        return AgedCorner(STRESS, kit.CORNERS[STRESS_BASE], "reaction_diffusion", "nbti_half", 1e8)

    # split an aged name
    match = AGED.match(name)
    if not match or match.group("base") not in kit.CORNERS:
        raise kit.KitError(f"unknown corner '{name}': neither a fresh corner ({', '.join(kit.CORNERS)}) nor an aged "
                           "one named BASE_MODEL_WORKLOAD_LIFETIME with model rd or traps, such as tt_rd_worst_1e8")
    lifetime = lifetime_of(match.group("lifetime"), name)
    return AgedCorner(name, kit.CORNERS[match.group("base")], MODELS[match.group("model")], match.group("workload"),
                      lifetime)


def is_aged(corner):
    return isinstance(corner, AgedCorner)
