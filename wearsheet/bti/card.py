"""BTI parameter cards"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# expected unit of each parameter
REACTION_DIFFUSION = {
    "N0": "cm^-2",
    "kf0": "s^-1",
    "E0": "MV/cm",
    "kr": "cm^3 s^-1",
    "kH": "cm^3 s^-1",
    "kH2": "s^-1",
    "DH2": "cm^2 s^-1",
    "EA": "eV",
    "Tox": "nm",
    "kappa": "1",
    "m": "1",
    "xi": "1",
    "chi_nbti": "1",
    "chi_pbti": "1",
    "vth0_pmos": "V",
    "vth0_nmos": "V",
}
TRAPS = {
    "traps_per_fin": "1",
    "eta_pmos": "V",
    "eta_nmos": "V",
    "log10_tau_c_low": "log10(s)",
    "log10_tau_c_high": "log10(s)",
    "log10_tau_ratio_low": "log10(1)",
    "log10_tau_ratio_high": "log10(1)",
    "gamma": "V^-1",
    "vdd_nominal": "V",
    "ea_capture": "eV",
    "ea_emission": "eV",
    "temperature_reference": "degC",
    "seed": "1",
}
WORKLOAD = {"pmos_duty": "1", "nmos_duty": "1"}
STRESS = {"lifetime": "s"}
SECTIONS = {"reaction_diffusion": REACTION_DIFFUSION, "traps": TRAPS}
STRESS_SECTIONS = {"workload": WORKLOAD, "stress": STRESS}

# plain strings beside the parameters
NAMES = {"workload": ("name",), "stress": ("model",)}
MODELS = ("reaction_diffusion", "traps")

# lower limits of the values
POSITIVE = {
    "N0", "kf0", "E0", "kr", "kH", "kH2", "DH2", "Tox", "kappa", "chi_nbti", "chi_pbti",
    "vth0_pmos", "vth0_nmos", "traps_per_fin", "eta_pmos", "eta_nmos", "vdd_nominal", "lifetime",
}
NON_NEGATIVE = {"EA", "m", "xi", "gamma", "ea_capture", "ea_emission", "seed"}
SHARES = {"pmos_duty", "nmos_duty"}
BOUNDS = (("log10_tau_c_low", "log10_tau_c_high"), ("log10_tau_ratio_low", "log10_tau_ratio_high"))

class CardError(Exception):
    pass


@dataclass(frozen=True)
class Card:
    path: Path
    reaction_diffusion: dict
    traps: dict
    workload: dict | None = None
    stress: dict | None = None


def read_card(path):
    """The card's values, checked one by one and against each other"""
    path = Path(path)

    # read the file
    try:
        text = path.read_text()
    except OSError as error:
        raise CardError(f"{path}: cannot read the card ({error.strerror})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CardError(f"{path}: not a TOML card ({error})") from None

    # check the sections
    known = {**SECTIONS, **STRESS_SECTIONS}
    for section in document:
        if section not in known:
            raise CardError(f"{path}: unknown section '{section}', the sections are {', '.join(known)}")
    for section in SECTIONS:
        if section not in document:
            raise CardError(f"{path}: missing section [{section}]")
    present = [section for section in STRESS_SECTIONS if section in document]
    if present and len(present) != len(STRESS_SECTIONS):
        missing = next(section for section in STRESS_SECTIONS if section not in document)
        raise CardError(f"{path}: [{present[0]}] needs [{missing}] beside it")

    # read every section
    values = {section: read_section(path, section, document[section], known[section]) for section in document}
    card = Card(path, values["reaction_diffusion"], values["traps"], values.get("workload"), values.get("stress"))

    check_relations(card)
    return card


def read_section(path, section, table, expected):
    if not isinstance(table, dict):
        raise CardError(f"{path}: [{section}] is not a table")
    names = NAMES.get(section, ())

    # refuse unknown and missing parameters
    for name in table:
        if name not in expected and name not in names:
            raise CardError(f"{path}: unknown parameter {section}.{name}")
    for name in (*names, *expected):
        if name not in table:
            raise CardError(f"{path}: missing parameter {section}.{name}")

    # read the values
    values = {}
    for name in names:
        values[name] = read_name(path, section, name, table[name])
    for name, unit in expected.items():
        values[name] = read_parameter(path, section, name, table[name], unit)
    return values


def read_name(path, section, name, value):
    if not isinstance(value, str) or not value.strip():
        raise CardError(f"{path}: {section}.{name} must be a non-empty string, got {value!r}")
    if section == "stress" and value not in MODELS:
        raise CardError(f"{path}: {section}.{name} is '{value}', the models are {', '.join(MODELS)}")
    return value


def read_parameter(path, section, name, entry, unit):
    key = f"{section}.{name}"

    # check the form
    if not isinstance(entry, dict):
        raise CardError(f"{path}: {key} must be a table of value, unit and meaning")
    for field in entry:
        if field not in ("value", "unit", "meaning"):
            raise CardError(f"{path}: {key} has an unknown field '{field}'")
    for field in ("value", "unit", "meaning"):
        if field not in entry:
            raise CardError(f"{path}: {key} has no {field}")
    meaning = entry["meaning"]
    if not isinstance(meaning, str) or not meaning.strip():
        raise CardError(f"{path}: {key} has an empty meaning")
    if entry["unit"] != unit:
        raise CardError(f"{path}: {key} is in '{entry['unit']}', expected '{unit}'")

    # check the value
    value = entry["value"]
    if name == "seed":
        if isinstance(value, bool) or not isinstance(value, int):
            raise CardError(f"{path}: {key} must be an integer, got {value!r}")
    elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CardError(f"{path}: {key} must be a finite number, got {value!r}")
    else:
        value = float(value)

    # check its range
    if name in POSITIVE and not value > 0:
        raise CardError(f"{path}: {key} must be above zero, got {value}")
    if name in NON_NEGATIVE and value < 0:
        raise CardError(f"{path}: {key} must not be negative, got {value}")
    if name in SHARES and not 0 <= value <= 1:
        raise CardError(f"{path}: {key} must lie in [0, 1], got {value}")
    return value


def check_relations(card):
    traps = card.traps

    # order the time-constant bounds
    for low, high in BOUNDS:
        if traps[low] > traps[high]:
            raise CardError(f"{card.path}: traps.{low} ({traps[low]}) is above traps.{high} ({traps[high]})")

    # A capture energy below the emission energy would let a hotter cell hold fewer traps.
    if traps["ea_capture"] < traps["ea_emission"]:
        raise CardError(
            f"{card.path}: traps.ea_capture ({traps['ea_capture']} eV) is below traps.ea_emission "
            f"({traps['ea_emission']} eV), so a hotter cell would hold fewer traps"
        )
