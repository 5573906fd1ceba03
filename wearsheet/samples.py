"""Aged samples of a cell"""

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from wearsheet import ageing, bti, corners, fit, kit, plan, tables, workload
from wearsheet.bti import traps
from wearsheet.runner import Job
from wearsheet.setting import built_setting

PICO = 1e-12
FEMTO = 1e-15

TRAINING = "training"
HELDOUT = "heldout"
SOURCES = ("design_one", "design_uniform", "reaction_diffusion", "traps", "random_workload", "stress")

MODEL_SOURCES = ("reaction_diffusion", "traps", "random_workload", "stress")

# points of each role, (index_1, index_2) of the 7 by 7 grid
SUBGRID = (0, 3, 6)
CORNERS_AND_CENTRE = [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]
TRAINING_DELAYS = CORNERS_AND_CENTRE
HELDOUT_DELAYS = [(1, 2), (2, 5), (4, 1), (5, 4)]
GRID_CONSTRAINTS = [(row, column) for row in SUBGRID for column in SUBGRID]

# The held-out pairs reach both slews' last index, where the errors of a constraint fit gather
# (review finding V8).
HELDOUT_CONSTRAINTS = [(2, 4), (4, 2), (6, 1), (1, 6)]

# Setup and hold train on model vectors alone, those of reaction-diffusion, the stress card and random
# workloads on the 3 by 3 grid of pairs, and trap draws at the two corners where one slew is the slowest
# and the other the fastest, and at the centre. A vector whose largest |u| is under the least below moves
# setup and hold by little more than the search's resolution, so it measures delays and slews only, and
# so do the design vectors, which lie outside the validated domain.
TRAP_CONSTRAINTS = [(0, 6), (3, 3), (6, 0)]
MODEL_PAIRS = {"reaction_diffusion": GRID_CONSTRAINTS, "stress": GRID_CONSTRAINTS,
               "random_workload": GRID_CONSTRAINTS, "traps": TRAP_CONSTRAINTS}
CONSTRAINT_LEAST_U = 0.05

# sources of the specification
UNIFORM_SAMPLES = 24
UNIFORM_HELDOUT = 6
TRAP_SAMPLES = 50
HELDOUT_EVERY = 5
RD_LIFETIMES = {1.0: TRAINING, 1e3: HELDOUT, 1e4: TRAINING, 1e7: HELDOUT, 1e8: TRAINING}
LOG10_LIFETIME = (0.0, 8.0)

# The uniform and random-workload draws take streams of their own beside the trap streams
# [seed, cell index, k].
UNIFORM_STREAM = 1
RANDOM_STREAM = 3

# Random workloads, drawn over the card's ranges, train on the first indices and are held out on the
# rest, each model on every other index. The presets never stress some transistors, which a workload
# by its numbers can (review finding V9).
RANDOM_SAMPLES = 20
RANDOM_TRAINING = 10
RANDOM_MODELS = ("reaction_diffusion", "traps")

# the stress card's workload held out at another lifetime (review finding V10)
STRESS_HELDOUT_LIFETIME = 1e6

# reach of the design
REACH_DRAWS = 1000
REACH_PERCENTILE = 99
REACH_LIFETIME = 1e8
REACH_PRESET = "worst"


class SampleError(Exception):
    pass


@dataclass
class Sample:
    name: str
    source: str
    role: str
    shifts: dict
    delays: list
    constraints: list
    lifetime: float | None = None
    workload: str | None = None
    model: str | None = None
    extra: dict = field(default_factory=dict)


# Shift vectors

def signs(devices):
    """The sign of each transistor's shift, negative for a PMOS"""
    return numpy.array([-1.0 if device["type"] == "pmos" else 1.0 for device in devices])


def arrays(devices):
    pmos = numpy.array([device["type"] == "pmos" for device in devices])
    nfin = numpy.array([int(device["nfin"]) for device in devices])
    return pmos, nfin


def preset_duties(devices, sets):
    """Duty factor of every transistor under each preset workload"""
    try:
        return {name: workload.duties_of_sets(devices, sets, workload.preset(name)) for name in workload.PRESETS}
    except workload.WorkloadError as error:
        raise SampleError(str(error)) from None


def stress_shifts(cell, devices, lifetime=None, base=None):
    """The stress card's shifts by the product path, and S, the greatest of them, at the card's lifetime or
    another, and at the stress corner's supply or at another base corner's, since the oxide field and the
    capture times follow the supply"""
    corner = corners.lookup(corners.STRESS)
    card = ageing.card_of(corner)
    if lifetime is not None:
        corner = dataclasses.replace(corner, lifetime=lifetime)
    if base is not None:
        corner = dataclasses.replace(corner, base=base)
    _, shifts, _ = ageing.shifts_of(corner, cell, devices, [], card)
    return shifts, max(abs(value) for value in shifts.values())


def reach(card, cell, devices, duties, base):
    """The design's reach R, the larger of the stress card's S and the 99th percentile of a single trap
    sample's largest shift at the worst preset and 1e8 s"""
    _, stress = stress_shifts(cell, devices, base=base)
    pmos, nfin = arrays(devices)
    duty = numpy.array([duties[REACH_PRESET][device["name"]] for device in devices])
    index = traps.cell_index(cell)
    largest = [float(numpy.max(numpy.abs(traps.sample(card, pmos, nfin, duty, [REACH_LIFETIME], base.vdd,
                                                       base.temperature, index, k))))
               for k in range(REACH_DRAWS)]
    percentile = float(numpy.percentile(largest, REACH_PERCENTILE))
    return dict(volts=max(stress, percentile), stress=stress, trap_percentile=percentile, draws=REACH_DRAWS,
                percentile=REACH_PERCENTILE, preset=REACH_PRESET, lifetime=REACH_LIFETIME)


def by_name(devices, values):
    return {device["name"]: float(value) for device, value in zip(devices, values)}


def draw_samples(cell, devices, sets, base, uniform_heldout=True):
    """Every aged sample of a cell at a base corner, with the design's reach. The held-out uniform vectors, which
    give a figure outside the validated domain and no gate, are drawn only where asked for."""
    card = ageing.card_of(corners.lookup(f"{base.name}_traps_worst_1e8"))
    duties = preset_duties(devices, sets)
    found_reach = reach(card, cell, devices, duties, base)
    sign = signs(devices)
    index = traps.cell_index(cell)
    seed = card.traps["seed"]
    sizing = dict(devices=devices, vdd=base.vdd, card=card)
    samples = []

    # one transistor at a time at R and R/2
    for number, device in enumerate(devices):
        for label, share in (("full", 1.0), ("half", 0.5)):
            values = numpy.zeros(len(devices))
            values[number] = sign[number] * share * found_reach["volts"]
            samples.append(Sample(f"design_one_{device['name']}_{label}".lower(), "design_one", TRAINING,
                                  by_name(devices, values), TRAINING_DELAYS, []))

    # uniform between zero and R, the last ones held out
    for k in range(UNIFORM_SAMPLES + (UNIFORM_HELDOUT if uniform_heldout else 0)):
        rng = numpy.random.default_rng([seed, index, UNIFORM_STREAM, k])
        values = sign * rng.uniform(0.0, found_reach["volts"], len(devices))
        name = f"design_uniform_{k:02d}"
        if k >= UNIFORM_SAMPLES:
            samples.append(Sample(name, "design_uniform", HELDOUT, by_name(devices, values), HELDOUT_DELAYS,
                                  HELDOUT_CONSTRAINTS))
            continue
        samples.append(Sample(name, "design_uniform", TRAINING, by_name(devices, values), TRAINING_DELAYS, []))

    # reaction-diffusion at each preset and lifetime, and the card's other workloads at the training lifetimes
    for name, chosen in card_workloads().items():
        chosen_duties = duties_of(devices, sets, chosen)
        for lifetime, role in RD_LIFETIMES.items():
            if role == HELDOUT and name not in workload.PRESETS:
                continue
            shifted = model_shifts(card, "reaction_diffusion", devices, chosen_duties, lifetime, base, cell)
            samples.append(role_sample(f"reaction_diffusion_{name}_{lifetime:.0e}".replace("+", ""),
                                       "reaction_diffusion", role, shifted, lifetime, name,
                                       model="reaction_diffusion", **sizing))

    # trap-based Monte Carlo, each with a lifetime and a preset drawn after its traps
    pmos, nfin = arrays(devices)
    for k in range(TRAP_SAMPLES):
        rng = numpy.random.default_rng([seed, index, k])
        drawn = traps.draw(card, pmos, nfin, rng)
        lifetime = float(10.0 ** rng.uniform(*LOG10_LIFETIME))
        preset = workload.PRESETS[int(rng.integers(len(workload.PRESETS)))]
        duty = numpy.array([duties[preset][device["name"]] for device in devices])
        values = traps.held(card, pmos, drawn, duty, numpy.array([lifetime]), base.vdd, base.temperature)[0]
        role = HELDOUT if k % HELDOUT_EVERY == 0 else TRAINING
        samples.append(role_sample(f"traps_{k:02d}", "traps", role, by_name(devices, values), lifetime, preset,
                                   model="traps", **sizing))

    # random workloads over the card's ranges, each model's vector as an aged corner gives it
    for k in range(RANDOM_SAMPLES):
        rng = numpy.random.default_rng([seed, index, RANDOM_STREAM, k])
        chosen, lifetime = random_workload(rng, k)
        model = RANDOM_MODELS[k % len(RANDOM_MODELS)]
        shifted = model_shifts(card, model, devices, duties_of(devices, sets, chosen), lifetime, base, cell)
        role = TRAINING if k < RANDOM_TRAINING else HELDOUT
        sample = role_sample(f"random_workload_{k:02d}", "random_workload", role, shifted, lifetime, chosen.name,
                             model=model, **sizing)
        sample.extra = dict(active=chosen.active, clock=chosen.clock, data=chosen.data, idle=chosen.idle)
        samples.append(sample)

    # the stress card, and its workload at another lifetime held out
    shifts, _ = stress_shifts(cell, devices, base=base)
    stress_corner = corners.lookup(corners.STRESS)
    samples.append(role_sample("stress", "stress", TRAINING, shifts, stress_corner.lifetime,
                               stress_corner.workload, model=stress_corner.model, **sizing))
    shifts, _ = stress_shifts(cell, devices, STRESS_HELDOUT_LIFETIME, base)
    samples.append(role_sample(f"stress_{STRESS_HELDOUT_LIFETIME:.0e}".replace("+", ""), "stress", HELDOUT, shifts,
                               STRESS_HELDOUT_LIFETIME, stress_corner.workload, model=stress_corner.model, **sizing))
    return samples, found_reach


def card_workloads():
    try:
        return workload.load_workloads()
    except workload.WorkloadError as error:
        raise SampleError(str(error)) from None


def duties_of(devices, sets, chosen):
    try:
        return workload.duties_of_sets(devices, sets, chosen)
    except workload.WorkloadError as error:
        raise SampleError(str(error)) from None


def random_workload(rng, k):
    """A workload by its numbers, each share uniform over the card's range and either idle reading, and a
    lifetime log-uniform over 1 to 1e8 s"""
    shares = {key: float(rng.uniform(*workload.RANGES[key])) for key in ("active", "clock", "data")}
    idle = workload.IDLE[int(rng.integers(len(workload.IDLE)))]
    lifetime = float(10.0 ** rng.uniform(*LOG10_LIFETIME))
    return workload.Workload(f"random_{k:02d}", idle=idle, **shares), lifetime


def model_shifts(card, model, devices, duties, lifetime, base, cell):
    try:
        values = bti.shifts(card, model, devices, duties, [lifetime], base.vdd, base.temperature, cell,
                            samples=ageing.SAMPLES)[0]
    except bti.BtiError as error:
        raise SampleError(f"{cell}: {error}") from None
    return by_name(devices, values)


def role_sample(name, source, role, shifts, lifetime, chosen, model=None, devices=None, vdd=None, card=None):
    """A model sample with the points of its role. A training vector measures setup and hold at its source's
    pairs where its largest |u| reaches the least."""
    if role == HELDOUT:
        return Sample(name, source, role, shifts, HELDOUT_DELAYS, HELDOUT_CONSTRAINTS, lifetime=lifetime,
                      workload=chosen, model=model)
    largest = float(numpy.max(numpy.abs(fit.losses(shifts, devices, vdd, card))))
    pairs = MODEL_PAIRS[source] if largest >= CONSTRAINT_LEAST_U else []
    return Sample(name, source, role, shifts, TRAINING_DELAYS, pairs, lifetime=lifetime, workload=chosen,
                  model=model)


# Fresh tables

def fresh_tables(path, base, cell):
    """The fresh tables of a sample's supply, refused when missing or at another supply (review finding R6)"""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{cell}: no fresh table at {base.vdd:.2f} V for the aged samples, {path} is missing; "
                          f"the fresh tables of a supply are built before its samples")
    try:
        found = json.loads(path.read_text())
        corner = corners.lookup(found["corner"])
    except (OSError, ValueError, KeyError, TypeError, kit.KitError) as error:
        raise SampleError(f"{path}: not a fresh tables file: {error}") from None
    if corners.is_aged(corner) or found.get("cell") != cell:
        raise SampleError(f"{path}: holds {found.get('cell')} at {corner.name}, not the fresh tables of {cell}")
    if not math.isclose(corner.vdd, base.vdd, abs_tol=1e-9):
        raise SampleError(f"{cell}: the fresh tables {path} are at {corner.vdd:.2f} V, not at the samples' "
                          f"supply {base.vdd:.2f} V")
    if found.get("failed"):
        raise SampleError(f"{path}: the fresh tables have failed entries, so the samples have nothing to refer to")
    return found


def fresh_constraint(fresh, timing_type, pin, condition, edge):
    for entry in fresh["constraints"]:
        if (entry["timing_type"], entry["pin"], entry.get("condition", "data")) == (timing_type, pin, condition):
            return entry, entry[f"{edge}_constraint"]
    raise SampleError(f"fresh tables of {fresh['cell']} have no {timing_type} of {pin} under {condition}")


# Decks

def constraint_groups(pairs):
    """Tables of a sample's constraint pairs: one grid of the rows and columns that hold two or more of the
    pairs where they fill it, and one table for each other pair, the smaller slews first, so that each
    carries its change to the next"""
    rows = sorted({row for row, _ in pairs if sum(other == row for other, _ in pairs) > 1})
    columns = sorted({column for _, column in pairs if sum(other == column for _, other in pairs) > 1})
    grid = [(row, column) for row in rows for column in columns]
    if len(rows) < 2 or len(columns) < 2 or not set(grid) <= set(pairs):
        grid = []
    groups = [(rows, columns, "grid")] if grid else []
    alone = sorted(set(pairs) - set(grid), key=lambda pair: (sum(pair), pair))
    return groups + [([row], [column], f"at_{row}_{column}") for row, column in alone]


def searches(setting, fresh, sample):
    """Every setup and hold table of a sample, with its aged starts"""
    cell, grid = setting.cell, setting.grid
    found = []
    for arc in cell["constraint"]:
        for state in plan.conditions(cell, arc):
            for timing_type in arc["types"]:
                kind = timing_type.split("_")[0]
                for edge in ("rise", "fall"):
                    _, table = fresh_constraint(fresh, timing_type, arc["pin"], state["name"], edge)
                    carried = f"{kind}_{arc['pin']}{plan.constraint_name(state)}_{edge}".lower()
                    for rows, columns, label in constraint_groups(sample.constraints):
                        data_slews = [grid.constraint_data[index] for index in rows]

                        # A column's reference trial takes the grid's first data slew, as in the fresh
                        # tables, whatever rows the table holds (a latch's takes each point's own).
                        reference_point = None
                        if cell["kind"] != "latch" and rows[0] != 0:
                            reference_point = len(data_slews)
                            data_slews.append(grid.constraint_data[0])
                        parameters = plan.constraint_parameters(
                            setting, arc, timing_type, edge, [grid.constraint_clock[index] for index in columns],
                            data_slews, state["name"])
                        starts = [[table[row][column] * PICO for row in rows] for column in columns]
                        found.append(dict(c=parameters, name=f"{carried}_{label}", carried=carried, starts=starts,
                                          rows=rows, columns=columns, arc=arc, timing_type=timing_type,
                                          condition=state["name"], edge=edge, kind=kind,
                                          reference_point=reference_point))
    return found


def delay_groups(setting, sample):
    """The delay points of a sample, one group for each measured arc and related slew"""
    cell, grid = setting.cell, setting.grid
    groups = []
    for number, arc in enumerate(plan.measured_delays(cell)):
        sequence, idle = plan.delay_sequence(cell, arc)
        for row in sorted({row for row, _ in sample.delays}):
            columns = [column for point_row, column in sample.delays if point_row == row]
            slew, loads = grid.slews[row], [grid.loads[column] for column in columns]
            groups.append(dict(arc=arc, number=number, row=row, columns=columns,
                               d=plan.delay_parameters(setting, arc, sequence, idle), states=plan.delay_states(cell, arc),
                               clock_slew=slew * PICO, loads=[load * FEMTO for load in loads],
                               settles=[plan.settle_time(slew, load) for load in loads],
                               names=[f"{number}_{row}_{column}" for column in columns]))
    return groups


def sample_job(setting, fresh, sample):
    """One deck that carries every measurement of a sample"""
    cell = setting.cell
    short = cell["name"].split("_")[0]
    groups = delay_groups(setting, sample)
    tables_found = searches(setting, fresh, sample)
    title = f"{cell['name']} aged sample {sample.name} ({sample.source}, {sample.role}) at {setting.corner.name}"

    # The first delay arc's first state sets the levels of the operating point.
    first = groups[0]
    levels = {**first["states"][0]["held"], first["states"][0]["stores"]: 0}
    decks = plan.job_decks("sample.sp.j2", setting, title, levels, load=first["loads"][0], delays=groups,
                           constraints=tables_found, carried=sorted({entry["carried"] for entry in tables_found}),
                           first_slew=first["clock_slew"], first_loads=first["loads"], first_settles=first["settles"])

    # values the deck prints
    expects, optional, entries = [], [], 0
    for group in groups:
        for state in group["states"]:
            for name in group["names"]:
                expects += [f"{table}_{state['name']}_{name}" for table in (*tables.DELAY_TABLES, "doublings")]
                entries += 1
    for entry in tables_found:
        count, columns = len(entry["rows"]), len(entry["columns"])
        if entry["c"]["latch"]:
            expects += [f"{entry['name']}_reference_{point}_{column}" for column in range(columns) for point in range(count)]
        else:
            expects += [f"{entry['name']}_reference_{column}" for column in range(columns)]
        for column in range(columns):
            for point in range(count):
                expects += [f"{entry['name']}_{point}_{column}_{what}" for what in ("status", "trials")]
                optional.append(f"{entry['name']}_{point}_{column}")
                entries += 1
    return Job(name=f"{setting.corner.name}_{short}_sample_{sample.name}".lower(),
               label=f"{short} {setting.corner.name} sample {sample.name}", expects=expects, optional=optional,
               may_fail=plan.MAY_FAIL, kind="sample", entries=entries, **decks)


def setting_of(base_setting, root, sample, cell, base):
    """The setting of a sample: the base corner's, on the sample's own netlist"""
    paths = kit.setup(cell, sample.name, root, settings=base, shifts=sample.shifts)
    return dataclasses.replace(base_setting, netlist=paths["netlist"].resolve(), starts={})


# Results

def read_sample(sample, job, result, setting, fresh):
    """The record of a sample's run, with its failed entries named"""
    values = result.values
    record = dict(name=sample.name, source=sample.source, role=sample.role, lifetime=sample.lifetime,
                  workload=sample.workload, model=sample.model, drawn=sample.extra, shifts=sample.shifts, delays=[], constraints=[], failed=[],
                  transients=result.transients, core_seconds=result.seconds,
                  yardstick_seconds=result.yardstick_seconds, retried=result.retried)

    # delays and slews
    counted = 1
    for group in delay_groups(setting, sample):
        for state in group["states"]:
            for column, name in zip(group["columns"], group["names"]):
                doublings = round(tables.value(values, f"doublings_{state['name']}_{name}", job.name))
                counted += 1 + doublings
                for table in tables.DELAY_TABLES:
                    record["delays"].append(dict(
                        related=group["arc"]["related"], output=group["arc"]["output"], state=state["name"],
                        table=table, index=[group["row"], column], at=[setting.grid.slews[group["row"]],
                                                                       setting.grid.loads[column]],
                        value=tables.value(values, f"{table}_{state['name']}_{name}", job.name) / PICO))

    # setup and hold
    entries = 0
    for entry in searches(setting, fresh, sample):
        name = entry["name"]
        for column_number, column in enumerate(entry["columns"]):
            counted += len(entry["rows"]) if entry["c"]["latch"] else 1
            for point, row in enumerate(entry["rows"]):
                status = tables.value(values, f"{name}_{point}_{column_number}_status", job.name)
                trials = round(tables.value(values, f"{name}_{point}_{column_number}_trials", job.name))
                counted += trials
                entries += 1
                where = (f"{entry['timing_type']} {entry['arc']['pin']} {entry['edge']} at data slew "
                         f"{setting.grid.constraint_data[row]:g} ps, clock slew {setting.grid.constraint_clock[column]:g} ps")
                if status != 0:
                    reason = tables.STATUS_REASONS.get(status, f"unknown status {status:g}")
                    record["failed"].append(f"{where}: {reason}")
                    continue
                record["constraints"].append(dict(
                    pin=entry["arc"]["pin"], related=entry["arc"]["related"], timing_type=entry["timing_type"],
                    condition=entry["condition"], edge=entry["edge"], index=[row, column],
                    at=[setting.grid.constraint_data[row], setting.grid.constraint_clock[column]],
                    value=tables.value(values, f"{name}_{point}_{column_number}", job.name) / PICO, trials=trials))

    # The deck's counter holds the yardstick, the delay points, the references and every trial.
    if result.transients != counted:
        raise SampleError(f"job {job.name} counted {result.transients} transients, but its yardstick, delay points, "
                          f"references and trials make {counted}")
    record["constraint_entries"] = entries
    return record


def largest_loss(record, devices, vdd, card):
    """Largest |u| of a sample, and the transistor that has it"""
    losses = fit.losses(record["shifts"], devices, vdd, card)
    number = int(numpy.argmax(numpy.abs(losses)))
    return float(abs(losses[number])), devices[number]["name"]


def write_samples(path, content):
    tables.write_tables(content, path)


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no samples file, run the flow first")
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SampleError(f"{path}: does not parse: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("samples"), list) or not found["samples"]:
        raise SampleError(f"{path}: holds no samples")
    return found


# Stage

def plan_samples(cell, base, build, devices, sets, uniform_heldout=True):
    """Draw the samples of a cell at a base corner, write their netlists and plan one job each"""
    fresh = fresh_tables(Path(build) / "tables" / base.name / f"{cell}.json", base, cell)
    drawn, found_reach = draw_samples(cell, devices, sets, base, uniform_heldout)
    base_setting, _ = built_setting(cell, base.name, build)
    root = Path(build) / "samples" / base.name
    jobs = []
    for sample in drawn:
        setting = setting_of(base_setting, root, sample, cell, base)
        jobs.append((sample, sample_job(setting, fresh, sample), setting))
    print(f"{cell} at {base.name}: {len(drawn)} aged samples, reach {found_reach['volts'] * 1e3:.1f} mV "
          f"(S {found_reach['stress'] * 1e3:.1f} mV, 99th percentile of single trap samples "
          f"{found_reach['trap_percentile'] * 1e3:.1f} mV)", flush=True)
    return dict(cell=cell, base=base, devices=devices, reach=found_reach, fresh=fresh, jobs=jobs,
                uniform_heldout=uniform_heldout)


def gather_samples(entry, results, run, build):
    """Write the samples file of a cell and give its counts by source"""
    cell, base, devices = entry["cell"], entry["base"], entry["devices"]
    card = ageing.card_of(corners.lookup(f"{base.name}_traps_worst_1e8"))
    records = []
    for sample, job, setting in entry["jobs"]:
        record = read_sample(sample, job, results[job.name], setting, entry["fresh"])
        record["largest_u"], record["largest_transistor"] = largest_loss(record, devices, base.vdd, card)
        records.append(record)
        if record["failed"]:
            print(f"failed sample {sample.name}: {'; '.join(record['failed'])}", flush=True)

    # counts by source
    reach_u = max(abs(fit.drive_loss(-entry["reach"]["volts"], "pmos", base.vdd, card)),
                  abs(fit.drive_loss(entry["reach"]["volts"], "nmos", base.vdd, card)))
    sources = []
    for source in SOURCES:
        chosen = [record for record in records if record["source"] == source]
        trials = [sum(point["trials"] for point in record["constraints"]) for record in chosen]
        entries = sum(record["constraint_entries"] for record in chosen)
        greatest = max((point["trials"] for record in chosen for point in record["constraints"]), default=None)
        sources.append(dict(source=source, samples=len(chosen),
                            training=sum(record["role"] == TRAINING for record in chosen),
                            heldout=sum(record["role"] == HELDOUT for record in chosen),
                            failed=[record["name"] for record in chosen if record["failed"]],
                            transients=sum(record["transients"] for record in chosen),
                            constraint_entries=entries, constraint_trials=sum(trials),
                            trials_per_entry=sum(trials) / entries if entries else None, greatest_trials=greatest,
                            core_seconds=sum(record["core_seconds"] for record in chosen),
                            yardstick_seconds=float(numpy.median([record["yardstick_seconds"] for record in chosen]))))
    content = dict(run=run, cell=cell, corner=base.name, vdd=base.vdd, devices=devices, reach=entry["reach"],
                   reach_u=reach_u, sources=sources, samples=records, uniform_heldout=entry["uniform_heldout"])
    path = Path(build) / "samples" / base.name / f"{cell}.json"
    write_samples(path, content)
    for row in sources:
        mean = f"{row['trials_per_entry']:.2f}" if row["trials_per_entry"] is not None else "none"
        print(f"{cell} samples of {row['source']}: {row['samples']}, {row['transients']} transients, "
              f"{row['core_seconds'] / 60:.1f} core-minutes, trials an aged setup or hold entry {mean}", flush=True)
    print(f"wrote {path}", flush=True)
    return dict(cell=cell, corner=base.name, path=str(path), sources=sources)
