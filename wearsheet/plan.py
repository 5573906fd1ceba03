"""Measurement plan of a cell at a corner"""

from dataclasses import dataclass, field

from wearsheet import cells as cell_descriptions
from wearsheet import runner
from wearsheet.decks import render
from wearsheet.runner import Job

PICO = 1e-12
FEMTO = 1e-15

# bisection rules of the architecture
FIRST_BRACKET = (-200 * PICO, 300 * PICO)
NEIGHBOUR = 16 * PICO

# A bracket of twice 1.9 ps is 0.475 ps wide after three halvings. Widths such as 4 ps land exactly
# on 0.5 ps, and rounding then costs a fourth halving in about a quarter of the entries.
SEEDED = 1.9 * PICO
WIDEST = 0.5 * PICO
MOST_HALVINGS = 12
MOST_WIDENINGS = 4
REFERENCE_TIME = 500 * PICO

# measures of a constraint trial whose absence is an outcome and not an error
MAY_FAIL = ["trial_delay", "output_reached"]

# stimulus and solver
MAX_STEP = 10 * PICO
DATA_SLEW = 20 * PICO
LEAD = 300 * PICO
CONSTRAINT_SETTLE = 200 * PICO
CAPACITANCE_SLEW = 20 * PICO

# An output edge has settled within 2% of the swing from its rail, and the settle time of a delay point
# doubles at most three times to get there.
SETTLED_SHARE = 0.02
MOST_DOUBLINGS = 3


@dataclass
class Grid:
    """Index values in library units, ps and fF"""

    slews: list
    loads: list
    constraint_data: list
    constraint_clock: list
    constraint_load: float = 2.88


@dataclass
class Setting:
    cell: dict
    corner: object
    header: dict
    ports: list
    netlist: str
    grid: Grid
    starts: dict = field(default_factory=dict)


def midpoints(values):
    """The grid with the midpoint of every interval added"""
    extended = []
    for low, high in zip(values, values[1:]):
        extended += [low, (low + high) / 2]
    return extended + [values[-1]]


def states_of(cell, names):
    states = {state["name"]: state for state in cell["state"]}
    return [states[name] for name in names]


def common(setting, title, method, max_step, levels=None, nodeset=None, klu=True):
    cell = setting.cell
    return dict(
        title=title,
        corner=dict(card=str(setting.corner.card), vdd=setting.corner.vdd, temp=setting.corner.temperature),
        netlist=str(setting.netlist),
        cell=cell["name"],
        clock=cell["clock"],
        ports=setting.ports,
        inputs=cell_descriptions.inputs(cell),
        outputs=cell_descriptions.outputs(cell),
        method=method,
        max_step=max_step,
        levels=levels or {},
        nodeset=nodeset,
        klu=klu,
    )


def job_decks(template, setting, title, levels, **parameters):
    """The deck, its retry at gear and a quarter of the step, and the operating point at the first trial's levels
    with its retry on ngspice's own sparse solver"""
    normal = render(template, **common(setting, title, "trap", MAX_STEP, levels, runner.NODESET), **parameters)
    retry = render(template, **common(setting, title, "gear", MAX_STEP / 4, levels, runner.NODESET), **parameters)
    operating_point, operating_point_retry = (
        render("operating_point.sp.j2", **common(setting, title, "trap", MAX_STEP, levels, klu=klu),
               written=runner.OPERATING_POINT_WRITTEN, **parameters) for klu in (True, False))
    return dict(deck=normal, retry_deck=retry, operating_point=operating_point,
                operating_point_retry=operating_point_retry)


def delay_sequence(cell, arc):
    """The delay deck's sequence of an arc, and the level of its related pin between edges

    A flip-flop's clock edge stores the data pin. A latch's opening edge passes data that changed while
    it was closed, and its combinational arc moves the data pin through the open latch. A clock gate's
    combinational arcs move the clock through the open gate in the same way."""
    if arc["timing_type"].startswith("combinational"):
        return "transparent", 0
    idle = 0 if arc["timing_type"] == "rising_edge" else 1
    return ("latch" if cell["kind"] == "latch" else "flip-flop"), idle


def measurement(arc):
    """What a delay arc's decks measure: arcs that differ only in their timing type share one transient"""
    return arc["related"], arc["output"], tuple(arc["states"])


def measured_delays(cell):
    """The delay arcs of a cell with one measurement each, the first arc of each measurement"""
    first = {}
    for arc in cell["delay"]:
        first.setdefault(measurement(arc), arc)
    return list(first.values())


def delay_parameters(setting, arc, sequence, idle):
    """What the delay point macros need of an arc, beside its slews and loads"""
    return dict(sequence=sequence, idle=idle, data_slew=DATA_SLEW, settled_share=SETTLED_SHARE,
                most_doublings=MOST_DOUBLINGS, thresholds=setting.header["thresholds"],
                slew_derate=setting.header["slew_derate_from_library"], lead=LEAD, related=arc["related"],
                output=arc["output"])


def delay_states(cell, arc):
    """The side states of a delay arc as the delay point macros take them"""
    return [dict(name=state["name"].lower(), held=state["held"], stores=state["stores"],
                 sense=state["outputs"][arc["output"]]) for state in states_of(cell, arc["states"])]


def delay_jobs(setting, slews=None, loads=None):
    """One job for each measured arc and related slew, over every load and side state"""
    cell, grid = setting.cell, setting.grid
    slews = slews or grid.slews
    loads = loads or grid.loads
    short = cell["name"].split("_")[0]
    jobs = []
    for arc in measured_delays(cell):
        states = delay_states(cell, arc)
        sequence, idle = delay_sequence(cell, arc)

        # The first side state's held pins and a low data pin start the first trial. A latch starts open,
        # so that its operating point has one solution.
        levels = {**states[0]["held"], states[0]["stores"]: 0}
        if sequence == "latch":
            levels[arc["related"]] = 1 - idle
        for index, slew in enumerate(slews):
            title = f"{cell['name']} {arc['related']} to {arc['output']} at {setting.corner.name}, {arc['related']} slew {slew:g} ps"
            decks = job_decks(
                "delay.sp.j2", setting, title, levels, load=loads[0] * FEMTO, clock_slew=slew * PICO,
                loads=[load * FEMTO for load in loads], settles=[settle_time(slew, load) for load in loads],
                states=states, d=delay_parameters(setting, arc, sequence, idle))
            expects = [f"{table}_{state['name']}_{point}" for state in states for point in range(len(loads))
                       for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "doublings")]
            jobs.append(Job(name=f"{setting.corner.name}_{short}_delay_{arc['related']}_{arc['output']}_slew{index}".lower(),
                            label=f"{short} {setting.corner.name} delay {arc['related']} to {arc['output']} slew {slew:g} ps",
                            expects=expects, kind="delay", entries=len(loads) * len(states), **decks))
    return jobs


def settle_time(slew, load):
    """Time for the output to finish its edge, generous at every grid point"""
    return (150 + 12 * load + 0.5 * slew / 0.8) * PICO


def clock_edge(timing_type):
    """The related pin's edge of a constraint, rise or fall"""
    return "rise" if timing_type.endswith("_rising") else "fall"


def reference_each_entry(cell):
    """A latch's reference delay is from its data pin and follows the data slew, so its decks run one an entry"""
    return cell["kind"] == "latch"


def conditions(cell, arc):
    """The side states of a constraint, one for each level of the other data pins that changes what is stored"""
    return states_of(cell, arc["states"])


def condition_of(cell, arc, name=None):
    """The named condition of a constraint, or its only one"""
    found = conditions(cell, arc)
    if name is None:
        if len(found) != 1:
            raise ValueError(f"constraint of {arc['pin']} has {len(found)} conditions, name one")
        return found[0]
    (picked,) = [condition for condition in found if condition["name"] == name]
    return picked


def output_moves(cell, arc, timing_type, edge, state):
    """Whether the trial's clock edge moves the timed output

    A flip-flop's output always moves, because a fast clock edge first stores the opposite value. A clock
    gate's output stays low when the edge stores a 0, so that trial has no delay to compare."""
    if cell["kind"] != "clock-gate":
        return True
    captured = 1 - constraint_levels(arc, timing_type, edge)[arc["pin"]]
    return (captured == 1) == (state["outputs"][arc["output"]] == "direct")


def constraint_parameters(setting, arc, timing_type, edge, clock_slews, data_slews, condition=None):
    cell = setting.cell
    state = condition_of(cell, arc, condition)
    kind = timing_type.split("_")[0]
    moves = output_moves(cell, arc, timing_type, edge, state)

    # An output that does not move must stay within 10% of the swing of its low rail for the whole trial.
    standing = [] if moves else [(arc["output"], "0")]

    # levels of the trial's edges
    latch, gate = cell["kind"] == "latch", cell["kind"] == "clock-gate"
    sense = state["outputs"][arc["output"]]
    prior, captured = ("vdd", "0") if constraint_levels(arc, timing_type, edge)[arc["pin"]] else ("0", "vdd")
    output_high = (captured == "vdd") == (sense == "direct")
    idle_level, active_level = ("0", "vdd") if clock_edge(timing_type) == "rise" else ("vdd", "0")

    # A latch's or clock gate's hold trial checks the output once the data pin moves back.
    back = (latch or gate) and kind == "hold" and moves
    return dict(load=setting.grid.constraint_load * FEMTO, clock_slews=[slew * PICO for slew in clock_slews],
                data_slews=[slew * PICO for slew in data_slews], settle=CONSTRAINT_SETTLE, kind=kind, edge=edge,
                clock_edge=clock_edge(timing_type), latch=latch, gate=gate, moves=moves, related=arc["related"],
                pin=arc["pin"], output=arc["output"], sense=sense, standing=standing, reference_time=REFERENCE_TIME,
                prior=prior, captured=captured, output_high=output_high, output_edge="rise" if output_high else "fall",
                idle_level=idle_level, active_level=active_level, back=back,
                first=FIRST_BRACKET, neighbour=NEIGHBOUR, seeded=SEEDED, widest=WIDEST, most_halvings=MOST_HALVINGS,
                most_widenings=MOST_WIDENINGS)


def constraint_levels(arc, timing_type, edge, state=None):
    """Levels at the start of a trial: the condition's held pins, the clock before its edge, and the data pin at
    the value it holds before its edge"""
    kind = timing_type.split("_")[0]
    rises = edge == "rise"
    prior = (0 if rises else 1) if kind == "setup" else (1 if rises else 0)
    held = dict(state["held"]) if state else {}
    return {**held, arc["related"]: 0 if clock_edge(timing_type) == "rise" else 1, arc["pin"]: prior}


def constraint_name(state):
    """The part of a job name that tells a condition, empty for a constraint with no condition"""
    return f"_{state['name']}" if state.get("when") else ""


def column_starts(table):
    """Starts in the deck's order, column by column, from a table of rows over the data slew, in ps"""
    return [[row[column] * PICO for row in table] for column in range(len(table[0]))]


def constraint_jobs(setting):
    """One job for each constrained pin, kind and data edge, over every clock slew and data slew"""
    cell, grid = setting.cell, setting.grid
    short = cell["name"].split("_")[0]
    rows, columns = len(grid.constraint_data), len(grid.constraint_clock)
    jobs = []
    for arc in cell["constraint"]:
        for state in conditions(cell, arc):
            for timing_type in arc["types"]:
                kind = timing_type.split("_")[0]
                for edge in ("rise", "fall"):
                    starts = setting.starts.get((arc["pin"], timing_type, edge, state["name"]))
                    where = cell_descriptions.condition_words(state.get("when"))
                    title = (f"{cell['name']} {kind} of {arc['pin']} to {arc['related']}{where} at {setting.corner.name}, "
                             f"{edge} data edge")
                    parameters = constraint_parameters(setting, arc, timing_type, edge, grid.constraint_clock,
                                                       grid.constraint_data, state["name"])
                    decks = job_decks("constraint.sp.j2", setting, title,
                                      constraint_levels(arc, timing_type, edge, state), sweep=None,
                                      starts=column_starts(starts) if starts else None, c=parameters, **parameters)
                    expects = references(kind, edge, rows, columns, reference_each_entry(cell))
                    expects += [f"{kind}_{edge}_{point}_{column}_{what}" for column in range(columns)
                                for point in range(rows) for what in ("status", "trials")]
                    optional = [f"{kind}_{edge}_{point}_{column}" for column in range(columns) for point in range(rows)]
                    name = f"{arc['pin']}{constraint_name(state)}"
                    jobs.append(Job(name=f"{setting.corner.name}_{short}_{kind}_{name}_{edge}".lower(),
                                    label=f"{short} {setting.corner.name} {kind} {arc['pin']}{where} {edge}",
                                    expects=expects, optional=optional, may_fail=MAY_FAIL, kind=kind,
                                    entries=rows * columns, **decks))
    return jobs


def references(kind, edge, rows, columns, each_point):
    """Reference values of a constraint job: one a clock slew, or one an entry where the reference follows the data slew"""
    if each_point:
        return [f"{kind}_{edge}_reference_{point}_{column}" for column in range(columns) for point in range(rows)]
    return [f"{kind}_{edge}_reference_{column}" for column in range(columns)]


def sweep_job(setting, arc, timing_type, edge, data_slew, clock_slew, times, name=None):
    """Trials at fixed times, for a second look at one constraint entry under its named or only condition"""
    cell = setting.cell
    short = cell["name"].split("_")[0]
    kind = timing_type.split("_")[0]
    condition = condition_of(cell, arc, name)
    where = cell_descriptions.condition_words(condition.get("when"))
    title = (f"{cell['name']} {kind} of {arc['pin']} to {arc['related']}{where} at {setting.corner.name}, "
             f"sweep at data slew {data_slew:g} ps, clock slew {clock_slew:g} ps")
    parameters = constraint_parameters(setting, arc, timing_type, edge, [clock_slew], [data_slew], condition["name"])
    decks = job_decks("constraint.sp.j2", setting, title, constraint_levels(arc, timing_type, edge, condition),
                      starts=None, sweep=[time * PICO for time in times], c=parameters, **parameters)
    expects = [f"{kind}_{edge}_reference_0"] + [f"{kind}_{edge}_sweep_{index}" for index in range(len(times))]
    name = f"{arc['pin']}{constraint_name(condition)}"
    return Job(name=f"{setting.corner.name}_{short}_{kind}_{name}_{edge}_sweep".lower(),
               label=f"{short} {setting.corner.name} {kind} {arc['pin']}{where} {edge} sweep", expects=expects,
               may_fail=MAY_FAIL, kind="sweep", entries=len(times), **decks)


def capacitance_entries(cell):
    entries = []
    for entry in cell["capacitance"]:
        for held in entry["held"]:
            label = " ".join(f"{pin}={level}" for pin, level in held.items())
            entries.append(dict(pin=entry["pin"], held=held, label=label))
    return entries


def capacitance_job(setting):
    cell = setting.cell
    short = cell["name"].split("_")[0]
    entries = capacitance_entries(cell)
    title = f"{cell['name']} pin capacitance at {setting.corner.name}"
    levels = {**entries[0]["held"], entries[0]["pin"]: 0}
    decks = job_decks("capacitance.sp.j2", setting, title, levels, load=0.0, slew=CAPACITANCE_SLEW,
                      width=300 * PICO, settle=50 * PICO, entries=entries)
    expects = [f"capacitance_{entry['pin']}_{edge}_{index}".lower() for index, entry in enumerate(entries)
               for edge in ("rise", "fall")]
    return Job(name=f"{setting.corner.name}_{short}_capacitance".lower(), label=f"{short} {setting.corner.name} pin capacitance",
               expects=expects, kind="capacitance", entries=len(entries), **decks)
