"""Workloads, cell states and the duty factor of every transistor"""

import itertools
import json
import math
import numbers
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from wearsheet import cells as cell_descriptions
from wearsheet import plan
from wearsheet.runner import Job

PICO = 1e-12

TERMINALS = ("gate", "drain", "source")
TYPES = ("pmos", "nmos")
CLOCK_DUTY = 0.5

# The architecture holds SE at 0 while the cell is active.
LOW_WHILE_ACTIVE = ("SE",)

# State timing. Each state takes three phases, the clock low, the clock high and the state's levels,
# and is read twice in its last phase, at these shares of it.
RAMP = 25 * PICO
PHASE = 400 * PICO
EARLY = 0.5
LATE = 0.975

# A driven net sits near a rail, so an overdrive this near Vdd/2, as a share of Vdd, means a net still
# moving or contended. Floating nets between two off transistors drift by leakage for many nanoseconds,
# but they touch no decision, because a transistor that is on ties its terminals together.
MARGIN = 0.1

# The presets of the workload card, the reference paper's mixes (Section III.A)
PRESETS = ("best", "mid", "worst")
WORKLOADS = Path(__file__).resolve().parents[1] / "cards" / "workloads.toml"

# readings of the idle share of life
IDLE = ("off", "clock_low")

# The card's ranges of a workload by its numbers, which the random workloads of the samples are drawn over
RANGES = {"active": (0.0, 1.0), "clock": (0.0, 1.0), "data": (0.0, 1.0)}

# fields of a workload by its mix and by its numbers
MIX_FIELDS = ("name", "memory", "reads", "sequence", "idle")
NUMBER_FIELDS = ("name", "active", "clock", "data", "idle")
NAME = re.compile(r"[a-z][a-z0-9_]*")

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
READS = re.compile(r"(?:R[01])+")


class WorkloadError(Exception):
    pass


def number(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WorkloadError(f"{what} is {value!r}, not a number")
    return float(value)


def supply(vdd):
    vdd = number("supply", vdd)
    if vdd <= 0:
        raise WorkloadError(f"supply is {vdd!r}, not positive")
    return vdd


def share(what, value):
    value = number(what, value)
    if not 0 <= value <= 1:
        raise WorkloadError(f"{what} is {value!r}, not a share in [0, 1]")
    return value


@dataclass(frozen=True)
class Workload:
    """Active share of life, and while active the clock duty and each data input's probability of 1,
    or else a duty for each device type. The idle share is read as powered down (off) or as the supply
    on with the clock held low (clock_low)."""

    name: str
    active: float
    data: float | None = None
    clock: float = CLOCK_DUTY
    duties: dict | None = None
    idle: str = "off"

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise WorkloadError(f"workload name {self.name!r} is not a name")
        share(f"workload {self.name} active share", self.active)
        share(f"workload {self.name} clock duty", self.clock)
        if self.idle not in IDLE:
            raise WorkloadError(f"workload {self.name} has idle reading {self.idle!r}, the readings are "
                                f"{', '.join(IDLE)}")

        # check that exactly one form is given
        if (self.data is None) == (self.duties is None):
            raise WorkloadError(f"workload {self.name} needs either a data probability or duties by device type")
        if self.data is not None:
            share(f"workload {self.name} data probability", self.data)
            return
        if not isinstance(self.duties, dict) or set(self.duties) != set(TYPES):
            raise WorkloadError(f"workload {self.name} duties are {self.duties!r}, not one for each of pmos and nmos")
        for kind in TYPES:
            share(f"workload {self.name} {kind} duty", self.duties[kind])


def read_share(sequence):
    """Share of R1 among the reads of a sequence such as R0R1"""
    if not isinstance(sequence, str) or not READS.fullmatch(sequence):
        raise WorkloadError(f"read sequence {sequence!r} is not a run of R0 and R1")
    reads = re.findall(r"R([01])", sequence)
    return reads.count("1") / len(reads)


def card_workload(path, table):
    """One workload of the card, by its mix or by its numbers"""
    if not isinstance(table, dict):
        raise WorkloadError(f"{path}: a workload is {table!r}, not a table")
    name = table.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise WorkloadError(f"{path}: workload name {name!r} is not a lower-case name that a corner can carry")

    # check the fields of its form
    fields = MIX_FIELDS if any(key in table for key in ("memory", "reads", "sequence")) else NUMBER_FIELDS
    unknown = [key for key in table if key not in fields]
    missing = [key for key in fields if key not in table]
    if unknown:
        raise WorkloadError(f"{path}: workload {name} has unknown field {unknown[0]}, its fields are "
                            f"{', '.join(fields)}")
    if missing:
        raise WorkloadError(f"{path}: workload {name} has no {missing[0]}")

    # derive a mix as the paper does
    try:
        if fields == MIX_FIELDS:
            memory = share(f"workload {name} memory share", table["memory"])
            reads = share(f"workload {name} read share", table["reads"])
            return Workload(name, active=memory * reads, data=read_share(table["sequence"]), idle=table["idle"])
        return Workload(name, active=table["active"], data=table["data"], clock=table["clock"], idle=table["idle"])
    except WorkloadError as error:
        raise WorkloadError(f"{path}: {error}") from None


def load_workloads(path=WORKLOADS):
    """Every workload of a workload card by name, in the card's order"""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise WorkloadError(f"{path}: cannot read the workload card ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise WorkloadError(f"{path}: not a TOML card ({error})") from None
    if set(document) != {"workload"} or not isinstance(document["workload"], list) or not document["workload"]:
        raise WorkloadError(f"{path}: a workload card holds [[workload]] tables and nothing else")

    # read each workload once
    found = {}
    for table in document["workload"]:
        chosen = card_workload(path, table)
        if chosen.name in found:
            raise WorkloadError(f"{path}: workload {chosen.name} is named twice")
        found[chosen.name] = chosen

    # the presets are the paper's
    missing = [name for name in PRESETS if name not in found]
    if missing:
        raise WorkloadError(f"{path}: the preset {missing[0]} is missing")
    return found


def preset(name, path=WORKLOADS):
    if name not in PRESETS:
        raise WorkloadError(f"unknown preset '{name}', the presets are {', '.join(PRESETS)}")
    return load_workloads(path)[name]


def by_type(card_workload, known=()):
    """The stress card's workload, a duty for each device type over the whole life"""
    if not isinstance(card_workload, dict):
        raise WorkloadError(f"card workload is {card_workload!r}, not a table")
    missing = [key for key in ("name", "pmos_duty", "nmos_duty") if key not in card_workload]
    if missing:
        raise WorkloadError(f"card workload lacks {', '.join(missing)}")
    name = card_workload["name"]
    if name in known:
        raise WorkloadError(f"card workload is named '{name}', the name of a workload of the workload card")
    duties = {kind: card_workload[f"{kind}_duty"] for kind in TYPES}
    return Workload(name, active=1.0, duties=duties)


def resolve(name, card_workload=None, path=WORKLOADS):
    """A workload of the workload card by name, or the stress card's workload by its name"""
    workloads = load_workloads(path)
    card = by_type(card_workload, workloads) if card_workload is not None else None
    if name in workloads:
        return workloads[name]
    if card is not None and name == card.name:
        return card
    known = [*workloads, *([card.name] if card else [])]
    raise WorkloadError(f"unknown workload '{name}', the workloads are {', '.join(known)}")


# States

@dataclass(frozen=True)
class State:
    """Levels of the inputs in the description's order, and the stored value"""

    levels: tuple
    stored: int
    clock: str
    stores: str

    @property
    def label(self):
        return " ".join([*(f"{pin}={level}" for pin, level in self.levels), f"stored={self.stored}"])

    def level(self, pin):
        return dict(self.levels)[pin]


def capture_of(cell):
    """The pin that a clock edge stores while active, and the levels held during that edge"""
    for side in cell.get("state", []):
        held = side.get("held", {})
        if all(not held.get(pin) for pin in LOW_WHILE_ACTIVE):
            return side["stores"], held
    raise WorkloadError(f"{cell['name']}: no side state stores a pin with {', '.join(LOW_WHILE_ACTIVE)} low")


def state_sequence(cell):
    """Every state of a cell in the deck's order, the inputs' levels counting up and the stored value last"""
    kind = cell.get("kind")
    if kind != "flip-flop":
        raise WorkloadError(f"{cell.get('name')}: states of a {kind} are not built yet, only of a flip-flop")
    if cell.get("active_edge") != "rise":
        raise WorkloadError(f"{cell['name']}: states of a flip-flop on edge '{cell.get('active_edge')}' "
                            "are not built yet, only on the rising edge")
    stores, _ = capture_of(cell)
    inputs = cell_descriptions.inputs(cell)
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        for stored in (0, 1):
            states.append(State(tuple(zip(inputs, levels)), stored, cell["clock"], stores))
    return states


def schedule(cell, states, phase=PHASE):
    """Source points of every input, the two read times of each state, the end of the transient
    and the levels at the start"""
    stores, held = capture_of(cell)
    clock = cell["clock"]
    inputs = [pin for pin, _ in states[0].levels]
    period = 3 * phase

    # levels while the state's value is stored
    def capturing(state, pin):
        if pin == clock:
            return 0
        if pin == stores:
            return state.stored
        return held.get(pin, state.level(pin))

    # ramp each pin at the start of each phase
    start = {pin: capturing(states[0], pin) for pin in inputs}
    now = dict(start)
    points = {pin: [] for pin in inputs}
    reads = []
    for index, state in enumerate(states):
        begin = index * period
        for pin in inputs:
            steps = [(begin, capturing(state, pin))]
            if pin == clock:
                steps.append((begin + phase, 1))
            steps.append((begin + 2 * phase, state.level(pin)))
            for time, level in steps:
                points[pin] += [(time, now[pin]), (time + RAMP, level)]
                now[pin] = level
        reads.append((begin + (2 + EARLY) * phase, begin + (2 + LATE) * phase))

    return points, reads, len(states) * period, start


def nets_of(devices):
    """Every net at a gate, drain or source, once each, in lower case as ngspice names it"""
    nets = []
    for device in devices:
        for terminal in TERMINALS:
            net = device.get(terminal)
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise WorkloadError(f"transistor {device.get('name')} has {terminal} net {net!r}, "
                                    "not a name the states deck can read")
            if net.lower() not in nets:
                nets.append(net.lower())
    return nets


def probes_of(devices, ports):
    """Each net with its top-level node. A port is the node of the same name, and any other net is read
    through the instance."""
    ports = {port.lower() for port in ports}
    return [dict(name=net, node=net if net in ports else f"xdut.{net}") for net in nets_of(devices)]


def value_names(states, devices):
    nets = nets_of(devices)
    names = []
    for index in range(len(states)):
        for net in nets:
            names += [f"state{index}_{net}_early", f"state{index}_{net}"]
    return names


@dataclass
class StatesJob(Job):
    """The states deck's job, with what its values are read against"""

    states: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    vdd: float = 0.0


def kit_devices(setting):
    """Transistors of the kit description that kit.setup wrote beside the setting's netlist"""
    # kit.setup writes BUILD/netlist/CORNER/CELL.sp and BUILD/kit/CORNER/CELL.json
    netlist = Path(setting.netlist).resolve()
    path = netlist.parent.parent.parent / "kit" / netlist.parent.name / f"{netlist.stem}.json"
    try:
        description = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise WorkloadError(f"{path}: cannot read the kit description ({error})") from None
    if not isinstance(description, dict) or not description.get("transistors"):
        raise WorkloadError(f"{path}: no transistors in the kit description")
    return description["transistors"]


def states_job(setting, devices=None, phase=PHASE):
    """The job of the states deck, every state in one transient. The transistors are those of the kit
    description beside the netlist unless given."""
    cell = setting.cell
    short = cell["name"].split("_")[0]
    devices = kit_devices(setting) if devices is None else devices
    states = state_sequence(cell)
    points, reads, finish, start = schedule(cell, states, phase)

    # write the deck
    written = {pin: [(f"{time:.6e}", "vdd" if level else "0") for time, level in pin_points]
               for pin, pin_points in points.items()}
    entries = [dict(index=index, label=state.label, early=early, late=late)
               for index, (state, (early, late)) in enumerate(zip(states, reads))]
    title = f"{cell['name']} settled states at {setting.corner.name}"
    decks = plan.job_decks("states.sp.j2", setting, title, start, load=0.0, schedule=written, finish=finish,
                           states=entries, probes=probes_of(devices, setting.ports))

    return StatesJob(name=f"{setting.corner.name}_{short}_states".lower(),
                     label=f"{short} {setting.corner.name} states", expects=value_names(states, devices),
                     kind="states", entries=len(states), states=states, devices=devices, vdd=setting.corner.vdd,
                     **decks)


def volts_of(values, name):
    if name not in values:
        raise WorkloadError(f"no value for {name}")
    return number(f"value of {name}", values[name])


def read_states(job, values):
    """Each state of a states job with the gate, drain and source volts of every transistor"""
    if not isinstance(job, StatesJob):
        raise WorkloadError(f"{getattr(job, 'name', job)!r} is not a states job")
    return settled_states(job.states, job.devices, values, job.vdd)


def settled_states(states, devices, values, vdd):
    """Each state with the gate, drain and source volts of every transistor at its late read.
    A transistor whose stress differs between the two reads, or whose overdrive at either read lies
    within the margin of Vdd/2, fails the read."""
    vdd = supply(vdd)
    nets = nets_of(devices)
    settled = []
    for index, state in enumerate(states):
        # read every net twice
        late = {net: volts_of(values, f"state{index}_{net}") for net in nets}
        early = {net: volts_of(values, f"state{index}_{net}_early") for net in nets}

        # check every decision
        for device in devices:
            overdrives = [overdrive(device, terminal_volts(device, reading)) for reading in (early, late)]
            if (overdrives[0] > vdd / 2) != (overdrives[1] > vdd / 2):
                raise WorkloadError(f"state {index} ({state.label}): transistor {device['name']} overdrive "
                                    f"went from {overdrives[0]:.4f} V to {overdrives[1]:.4f} V across Vdd/2 "
                                    "between its reads, so the state has not settled")
            nearest = min(overdrives, key=lambda value: abs(value - vdd / 2))
            if abs(nearest - vdd / 2) < MARGIN * vdd:
                raise WorkloadError(f"state {index} ({state.label}): transistor {device['name']} overdrive "
                                    f"{nearest:.4f} V lies within {MARGIN:g} Vdd of Vdd/2, too near to call")

        settled.append((state, {device["name"]: terminal_volts(device, late) for device in devices}))
    return settled


def terminal_volts(device, nets):
    return {terminal: nets[device[terminal].lower()] for terminal in TERMINALS}


# Stress and duty

def overdrive(device, volts):
    """Gate to source volts in the sense that stresses the transistor, the source of a pass device
    being the terminal nearer its own rail"""
    kind = device.get("type")
    if kind not in TYPES:
        raise WorkloadError(f"transistor {device.get('name')} has type {kind!r}, neither pmos nor nmos")
    for terminal in TERMINALS:
        if terminal not in volts:
            raise WorkloadError(f"transistor {device.get('name')} has no {terminal} volts")
    gate, drain, source = (number(f"{terminal} of {device.get('name')}", volts[terminal]) for terminal in TERMINALS)
    if kind == "pmos":
        return max(drain, source) - gate
    return gate - min(drain, source)


def stressed(device, volts, vdd):
    """A PMOS is stressed when its gate is more than Vdd/2 below its source, an NMOS when more than Vdd/2 above"""
    return overdrive(device, volts) > supply(vdd) / 2


def one_probability(pin, workload):
    """Probability of an input being 1 while the cell is active"""
    if pin in LOW_WHILE_ACTIVE:
        return 0.0
    return workload.data


def probability(state, workload, clock=None):
    """Share of the active time spent in a state, the inputs independent, or with a clock duty given
    instead of the workload's"""
    clock = workload.clock if clock is None else clock
    chance = 1.0
    for pin, level in state.levels:
        one = clock if pin == state.clock else one_probability(pin, workload)
        chance *= one if level else 1 - one

    # The stored value takes the next-state probability, that of the pin the clock edge stores.
    one = one_probability(state.stores, workload)
    return chance * (one if state.stored else 1 - one)


def idle_probability(state, workload):
    """Share of the idle time spent in a state with the clock held low, the data inputs and the stored
    value held at their active-time probabilities"""
    return probability(state, workload, clock=0.0)


def stress_sets(devices, settled, vdd):
    """Each state with the names of the transistors under stress in it"""
    sets = []
    for state, volts in settled:
        names = []
        for device in devices:
            name = device["name"]
            if name not in volts:
                raise WorkloadError(f"state {state.label} has no volts of transistor {name}")
            if stressed(device, volts[name], vdd):
                names.append(name)
        sets.append((state, names))
    return sets


def duty_factors(devices, settled, workload, vdd):
    """The duty factor of every transistor from the settled states"""
    if workload.duties is not None:
        return duties_by_type(devices, workload)
    return duties_of_sets(devices, stress_sets(devices, settled or [], vdd), workload)


def duties_by_type(devices, workload):
    duties = {}
    for device in devices:
        if device.get("type") not in TYPES:
            raise WorkloadError(f"transistor {device.get('name')} has type {device.get('type')!r}, "
                                "neither pmos nor nmos")
        duties[device["name"]] = workload.active * workload.duties[device["type"]]
    return duties


def duties_of_sets(devices, sets, workload):
    """The duty factor of every transistor, the active share times the share of active time under stress,
    plus with the clock_low reading the idle share times the share of idle time under stress. With the
    off reading every transistor relaxes while idle."""
    if workload.duties is not None:
        return duties_by_type(devices, workload)
    if not sets:
        raise WorkloadError(f"workload {workload.name} needs the settled states of the cell")

    # check that the states cover the active and the idle time
    states = [state for state, _ in sets]
    if len(set(states)) != len(states):
        raise WorkloadError("a state is given twice")
    active_shares = [probability(state, workload) for state in states]
    covered = sum(active_shares)
    if not math.isclose(covered, 1.0, rel_tol=1e-9):
        raise WorkloadError(f"the states cover {covered:.6f} of the active time, not all of it")
    idle_shares = [0.0] * len(states)
    if workload.idle == "clock_low":
        idle_shares = [idle_probability(state, workload) for state in states]
        covered = sum(idle_shares)
        if not math.isclose(covered, 1.0, rel_tol=1e-9):
            raise WorkloadError(f"the states cover {covered:.6f} of the idle time with the clock low, not all of it")

    # add up the stressed states
    names = {device["name"] for device in devices}
    for state, stressed_names in sets:
        unknown = [name for name in stressed_names if name not in names]
        if unknown:
            raise WorkloadError(f"state {state.label} stresses {unknown[0]}, which is no transistor of the cell")
    duties = {}
    for device in devices:
        name = device["name"]
        under = [name in stressed_names for _, stressed_names in sets]
        active = sum(share for share, stressed in zip(active_shares, under) if stressed)
        idle = sum(share for share, stressed in zip(idle_shares, under) if stressed)

        # Rounding can carry a sum of shares of 1 a few ulp past it.
        duties[name] = min(1.0, workload.active * active + (1 - workload.active) * idle)
    return duties


# Records of the states

def state_record(sets):
    """The stressed transistors of each state, as the ageing record keeps them"""
    return [dict(label=state.label, levels=[[pin, level] for pin, level in state.levels], stored=state.stored,
                 clock=state.clock, stores=state.stores, stressed=list(names)) for state, names in sets]


def read_state_record(entries, where):
    """The states and their stressed transistors from an ageing record"""
    if not isinstance(entries, list) or not entries:
        raise WorkloadError(f"{where}: no states in the record")
    sets = []
    for number, entry in enumerate(entries):
        try:
            levels = tuple((str(pin), logic_level(level)) for pin, level in entry["levels"])
            state = State(levels, logic_level(entry["stored"]), str(entry["clock"]), str(entry["stores"]))
            names = [str(name) for name in entry["stressed"]]
        except (KeyError, TypeError, ValueError):
            raise WorkloadError(f"{where}: state {number} of the record is garbled") from None
        sets.append((state, names))
    return sets


def logic_level(value):
    """A recorded level, 0 or 1 and nothing that merely converts to one"""
    if isinstance(value, bool) or value not in (0, 1) or not isinstance(value, int):
        raise ValueError(f"level {value!r} is not 0 or 1")
    return value
