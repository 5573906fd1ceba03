"""Ageing models of a cell"""

import hashlib
import json
import math
from pathlib import Path

from wearsheet import kit, workload

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models"
FORMAT = "wearsheet ageing model"
VERSION = 1

# sections that a prediction reads, each refused when missing
SECTIONS = ("fit", "fresh", "states", "header", "digests")
FIT_KEYS = ("run", "cell", "corner", "vdd", "devices", "reach", "training", "models")

# A model of more than this is no longer the small file that the plan commits.
LARGEST_BYTES = 200_000

# The files that made a model, relative to the project's root: the decks, the cell description, the netlist
# writer, the BTI and workload cards and the fit's code with its validated domain.
CARDS = ("cards/bti.toml", "cards/workloads.toml", "cards/stress.toml")
CODE = ("wearsheet/netlist.py", "wearsheet/fit.py", "wearsheet/domain.py")


class ModelError(Exception):
    pass


# Paths

def model_path(cell, base, root=MODELS):
    return Path(root) / cell / f"ageing_{base}.json"


def supply_name(volts):
    """The base corner of a supply: the TT card at that supply, 25 C"""
    for name, corner in kit.CORNERS.items():
        if corner.process == "TT" and corner.temperature == 25.0 and math.isclose(corner.vdd, volts, abs_tol=5e-4):
            return name
    supplies = ", ".join(f"{corner.vdd:.2f}" for corner in kit.CORNERS.values() if corner.process == "TT")
    raise ModelError(f"no TT corner at {volts:g} V; the supplies are {supplies} V")


# Digests

def sources(cell, root=ROOT):
    """The files that made a cell's ageing model, relative to the root"""
    root = Path(root)
    decks = sorted(str(path.relative_to(root)) for path in (root / "decks").glob("*.j2"))
    return decks + [f"cells/{cell}.toml", *CARDS, *CODE]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digests(cell, root=ROOT):
    """The SHA-256 of each file that makes a cell's ageing model"""
    found = {}
    for name in sources(cell, root):
        path = Path(root) / name
        if not path.is_file():
            raise ModelError(f"{path}: missing, so the ageing model of {cell} has no digest of it")
        found[name] = digest(path)
    return found


def changed_files(content, cell, root=ROOT):
    """The files whose digest differs from the model's, those added since and those gone"""
    recorded = content.get("digests")
    if not isinstance(recorded, dict) or not recorded:
        raise ModelError("it records no digests of the files that made it")
    now = {}
    for name in sources(cell, root):
        path = Path(root) / name
        now[name] = digest(path) if path.is_file() else None
    found = []
    for name in sorted(set(recorded) | set(now)):
        if name not in recorded:
            found.append(f"{name} is new")
        elif now.get(name) is None:
            found.append(f"{name} is gone")
        elif now[name] != recorded[name]:
            found.append(f"{name} changed")
    return found


# Writing

def heldout_figures(verdict, path):
    """The held-out worst and median of each class from a passing verdict of the held-out gate"""
    if verdict.get("check") != "holdout" or verdict.get("verdict") != "pass":
        raise ModelError(f"{path}: not a passing verdict of the held-out gate ({verdict.get('verdict')!r})")
    figures = {}
    for kind, summary in verdict.get("kinds", {}).items():
        worst = summary["worst"]
        figures[kind] = dict(worst_ps=float(worst["error_ps"]), sample=worst["sample"], table=worst["table"],
                             index=worst["index"], ratio=float(worst["ratio"]), median_ps=float(summary["median_ps"]),
                             points=summary["count"])
    if sorted(figures) != sorted(("delay", "slew", "setup", "hold")):
        raise ModelError(f"{path}: held-out figures of {', '.join(sorted(figures)) or 'no class'}, not of every class")
    return figures


def assemble(cell, base, run, found_fit, fresh, states_record, header, heldout, root=ROOT):
    """An ageing model of its parts, with the digests of the files that made it"""
    corner = kit.CORNERS[base]
    return dict(format=FORMAT, version=VERSION, cell=cell, corner=base, vdd=corner.vdd,
                temperature=corner.temperature, process=corner.process, run=run,
                training_samples=len(found_fit["training"]), reach=found_fit["reach"], heldout=heldout,
                left_out=found_fit.get("left_out", {}), digests=digests(cell, root), fit=found_fit, fresh=fresh,
                states=states_record, header=header)


def build_model(cell, base, build, run, verdict_path):
    """The ageing model of a cell at a base corner from an ageing run's build folder"""
    build = Path(build)
    paths = dict(fit=build / "fit" / base / f"{cell}.json", fresh=build / "tables" / base / f"{cell}.json",
                 states=build / "states" / base / f"{cell}.json", kit=build / "kit" / base / f"{cell}.json",
                 verdict=Path(verdict_path))
    found = {}
    for key, path in paths.items():
        try:
            found[key] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
    if found["fit"].get("run") != run:
        raise ModelError(f"{paths['fit']}: a fit of run {found['fit'].get('run')}, not of {run}")
    return assemble(cell, base, run, found["fit"], found["fresh"], found["states"], found["kit"]["header"],
                    heldout_figures(found["verdict"], verdict_path))


def write_model(content, path):
    """Write a model as compact JSON, and say so where it passes the planned size"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(content, separators=(",", ":")) + "\n"
    path.write_text(text)
    size = len(text.encode())
    note = f", past the planned {LARGEST_BYTES // 1000} kB" if size > LARGEST_BYTES else ""
    print(f"wrote {path}, {size / 1000:.1f} kB{note}", flush=True)
    return size


# Reading

def read_model(path):
    """A committed ageing model with every section that a prediction reads, refused with the file's name when
    missing, garbled, truncated or short of a section"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such ageing model")
    try:
        content = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ModelError(f"{path}: not an ageing model, it does not parse ({error})") from None
    if not isinstance(content, dict) or content.get("format") != FORMAT:
        raise ModelError(f"{path}: not an ageing model, its format is not '{FORMAT}'")
    if content.get("version") != VERSION:
        raise ModelError(f"{path}: ageing model version {content.get('version')!r}, this wearsheet reads {VERSION}")
    missing = [key for key in SECTIONS if not isinstance(content.get(key), dict) or not content[key]]
    if missing:
        raise ModelError(f"{path}: the ageing model has no {', '.join(missing)} section")

    # check the fit and the states
    short = [key for key in FIT_KEYS if key not in content["fit"]]
    if short or not isinstance(content["fit"]["models"], dict) or not content["fit"]["models"]:
        raise ModelError(f"{path}: the fit section is garbled, it has no {', '.join(short) or 'models'}")
    if content["fit"]["corner"] != content.get("corner") or content["fit"]["cell"] != content.get("cell"):
        raise ModelError(f"{path}: the fit is of {content['fit']['cell']} at {content['fit']['corner']}, not of "
                         f"{content.get('cell')} at {content.get('corner')}")
    if content["fresh"].get("corner") != content["corner"] or content["fresh"].get("failed"):
        raise ModelError(f"{path}: the fresh section is not a complete table set at {content['corner']}")
    states(content, path)
    return content


def states(content, path):
    """The transistors and stressed sets of a model's states section"""
    record = content["states"]
    try:
        devices = record["transistors"]
        sets = workload.read_state_record(record["states"], path)
    except (KeyError, TypeError, workload.WorkloadError) as error:
        raise ModelError(f"{path}: the states section is garbled ({error})") from None
    if [device.get("name") for device in devices] != [device["name"] for device in content["fit"]["devices"]]:
        raise ModelError(f"{path}: the states section's transistors are not the fit's")
    return devices, sets

