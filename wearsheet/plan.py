"""Measurement plan of a cell at a corner"""

from dataclasses import dataclass, field

from wearsheet import cells as cell_descriptions
from wearsheet.decks import render
from wearsheet.runner import Job

PICO = 1e-12
FEMTO = 1e-15

# bisection rules of the architecture
FIRST_BRACKET = (-200 * PICO, 300 * PICO)
NEIGHBOUR = 16 * PICO
WIDEST = 0.5 * PICO
MOST_HALVINGS = 12
MOST_WIDENINGS = 4
REFERENCE_TIME = 500 * PICO

# stimulus and solver
MAX_STEP = 10 * PICO
DATA_SLEW = 20 * PICO
LEAD = 300 * PICO
CONSTRAINT_SETTLE = 200 * PICO
CAPACITANCE_SLEW = 20 * PICO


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


def common(setting, title, method, max_step):
    cell = setting.cell
    return dict(
        title=title,
        corner=dict(card=str(setting.corner.card), vdd=setting.corner.vdd, temp=setting.corner.temperature),
        netlist=str(setting.netlist),
        cell=cell["name"],
        ports=setting.ports,
        inputs=cell_descriptions.inputs(cell),
        outputs=cell_descriptions.outputs(cell),
        method=method,
        max_step=max_step,
    )


def deck_pair(template, setting, title, **parameters):
    """The deck and its retry, which runs gear at a quarter of the step"""
    normal = render(template, **common(setting, title, "trap", MAX_STEP), **parameters)
    retry = render(template, **common(setting, title, "gear", MAX_STEP / 4), **parameters)
    return normal, retry


def delay_jobs(setting, slews=None, loads=None):
    """One job for each arc and clock slew, over every load and side state"""
    cell, grid = setting.cell, setting.grid
    slews = slews or grid.slews
    loads = loads or grid.loads
    short = cell["name"].split("_")[0]
    jobs = []
    for arc in cell["delay"]:
        states = [dict(name=state["name"].lower(), held=state["held"], stores=state["stores"],
                       sense=state["outputs"][arc["output"]]) for state in states_of(cell, arc["states"])]
        for index, slew in enumerate(slews):
            title = f"{cell['name']} {arc['related']} to {arc['output']} at {setting.corner.name}, clock slew {slew:g} ps"
            deck, retry = deck_pair(
                "delay.sp.j2", setting, title, load=loads[0] * FEMTO,
                clock_slew=slew * PICO, data_slew=DATA_SLEW, loads=[load * FEMTO for load in loads],
                settles=[settle_time(slew, load) for load in loads],
                thresholds=setting.header["thresholds"], slew_derate=setting.header["slew_derate_from_library"],
                lead=LEAD, states=states, related=arc["related"], output=arc["output"])
            expects = [f"{table}_{state['name']}_{point}" for state in states for point in range(len(loads))
                       for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
            jobs.append(Job(name=f"{setting.corner.name}_{short}_delay_{arc['related']}_{arc['output']}_slew{index}".lower(),
                            label=f"{short} {setting.corner.name} delay {arc['related']} to {arc['output']} slew {slew:g} ps",
                            deck=deck, retry_deck=retry, expects=expects))
    return jobs


def settle_time(slew, load):
    """Time for the output to finish its edge, generous at every grid point"""
    return (150 + 12 * load + 0.5 * slew / 0.8) * PICO


def constraint_parameters(setting, arc, kind, clock_slew, data_slews):
    (state,) = states_of(setting.cell, arc["states"])
    return dict(load=setting.grid.constraint_load * FEMTO, clock_slew=clock_slew * PICO,
                data_slews=[slew * PICO for slew in data_slews], settle=CONSTRAINT_SETTLE, kind=kind,
                related=arc["related"], pin=arc["pin"], output=arc["output"],
                sense=state["outputs"][arc["output"]], standing=[], reference_time=REFERENCE_TIME,
                first=FIRST_BRACKET, neighbour=NEIGHBOUR, widest=WIDEST, most_halvings=MOST_HALVINGS,
                most_widenings=MOST_WIDENINGS)


def constraint_jobs(setting):
    """One job for each constrained pin, kind and clock slew, over every data slew and both data edges"""
    cell, grid = setting.cell, setting.grid
    short = cell["name"].split("_")[0]
    jobs = []
    for arc in cell["constraint"]:
        for timing_type in arc["types"]:
            kind = timing_type.split("_")[0]
            for index, clock_slew in enumerate(grid.constraint_clock):
                starts = setting.starts.get((arc["pin"], timing_type, index))
                title = (f"{cell['name']} {kind} of {arc['pin']} to {arc['related']} at {setting.corner.name}, "
                         f"clock slew {clock_slew:g} ps")
                parameters = constraint_parameters(setting, arc, kind, clock_slew, grid.constraint_data)
                deck, retry = deck_pair(
                    "constraint.sp.j2", setting, title, edges=["rise", "fall"], sweep=None,
                    starts={edge: [value * PICO for value in values] for edge, values in starts.items()} if starts else None,
                    **parameters)
                count = len(grid.constraint_data)
                expects = [f"{kind}_{edge}_reference" for edge in ("rise", "fall")]
                expects += [f"{kind}_{edge}_{point}_status" for edge in ("rise", "fall") for point in range(count)]
                optional = [f"{kind}_{edge}_{point}" for edge in ("rise", "fall") for point in range(count)]
                jobs.append(Job(name=f"{setting.corner.name}_{short}_{kind}_{arc['pin']}_clock{index}".lower(),
                                label=f"{short} {setting.corner.name} {kind} {arc['pin']} clock slew {clock_slew:g} ps",
                                deck=deck, retry_deck=retry, expects=expects, optional=optional,
                                may_fail=["trial_delay"]))
    return jobs


def sweep_job(setting, arc, timing_type, edge, data_slew, clock_slew, times):
    """Trials at fixed times, for a second look at one constraint entry"""
    cell = setting.cell
    short = cell["name"].split("_")[0]
    kind = timing_type.split("_")[0]
    title = (f"{cell['name']} {kind} of {arc['pin']} to {arc['related']} at {setting.corner.name}, "
             f"sweep at data slew {data_slew:g} ps, clock slew {clock_slew:g} ps")
    parameters = constraint_parameters(setting, arc, kind, clock_slew, [data_slew])
    deck, retry = deck_pair("constraint.sp.j2", setting, title, edges=[edge], starts=None,
                            sweep=[time * PICO for time in times], **parameters)
    expects = [f"{kind}_{edge}_reference"] + [f"{kind}_{edge}_sweep_{index}" for index in range(len(times))]
    return Job(name=f"{setting.corner.name}_{short}_{kind}_{arc['pin']}_{edge}_sweep".lower(),
               label=f"{short} {setting.corner.name} {kind} {arc['pin']} {edge} sweep", deck=deck,
               retry_deck=retry, expects=expects, may_fail=["trial_delay"])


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
    deck, retry = deck_pair("capacitance.sp.j2", setting, title, load=0.0, slew=CAPACITANCE_SLEW,
                            width=300 * PICO, settle=50 * PICO, entries=entries)
    expects = [f"capacitance_{entry['pin']}_{edge}_{index}".lower() for index, entry in enumerate(entries)
               for edge in ("rise", "fall")]
    return Job(name=f"{setting.corner.name}_{short}_capacitance".lower(), label=f"{short} {setting.corner.name} pin capacitance", deck=deck,
               retry_deck=retry, expects=expects)
