"""Second simulations of the DHLx1 latch tables"""

import json
import math
import os
from pathlib import Path

import pytest

from wearsheet import kit, plan, runner
from wearsheet.setting import built_setting
from wearsheet.decks import render

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
FOLDER = BUILD / "latch_second"
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-latch-second"
CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt"
CASES = ROOT / "tests" / "cases" / "second"
TABLES = ROOT / "tests" / "cases" / "liberty" / f"{CELL}.json"
PICO = 1e-12
FEMTO = 1e-15

# constraint point, index 3 of both slews, and the sweep around its entry in ps
POINT = 3
STEP = 0.1
BELOW = 1.0
ABOVE = 0.6
REFERENCE = 500.0
CONSTRAINT_LOAD = 2.88
SWEEP_SETTLE = 300.0
SWEEP_MAX_STEP = 1.0

# delay point of the D to Q arc
DATA_SLEW = 20.0
DELAY_LOAD = 2.88
DELAY_SETTLE = 300.0
DELAY_MAX_STEP = 0.1

# A latch sequence with its edges swapped misses the table by more than this, in ps.
SWAPPED_MARGIN = 3.0

# setup with D rising and hold with D falling both store a 1
CONSTRAINTS = [("setup_falling", "rise"), ("hold_falling", "fall")]


class ReadingError(Exception):
    pass


# Reading

def least_passing(times, outcomes):
    """The least time of a sweep from which every later trial passes, with a failing trial below it"""
    if not times or len(times) != len(outcomes):
        raise ReadingError(f"{len(times)} times and {len(outcomes)} outcomes")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ReadingError("the sweep's times do not increase")
    if any(outcome not in (0, 1) for outcome in outcomes):
        raise ReadingError(f"an outcome is neither 0 nor 1: {outcomes}")

    # walk down from the last trial
    if outcomes[-1] != 1:
        raise ReadingError("the sweep's last trial fails, so the boundary lies above the window")
    least = len(outcomes) - 1
    while least > 0 and outcomes[least - 1] == 1:
        least -= 1
    if least == 0:
        raise ReadingError("the sweep's first trial passes, so the boundary lies below the window")
    return times[least]


def judged(kind, stored, vdd, reference, delay, final, extreme=None):
    """The latch rule's outcome of one trial from its printed measures, in s and V"""
    if kind == "hold" and extreme is None:
        raise ReadingError("a hold trial without the extreme of Q")
    if reference <= 0 or delay <= 0:
        return 0

    # Q takes or keeps the stored value, within 10% of the reference delay
    took = final > vdd / 2 if stored else final < vdd / 2
    if not took or abs(delay - reference) > 0.1 * reference:
        return 0

    # Q stays near its rail once D moves back
    if kind == "hold" and abs(extreme - (vdd if stored else 0.0)) > 0.1 * vdd:
        return 0
    return 1


def read_waveforms(path, names):
    """Columns of a wrdata file with one time scale and the vector names on its first line"""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReadingError(f"{path}: no waveform file") from None
    if not lines:
        raise ReadingError(f"{path}: empty")

    # check the header
    header = lines[0].split()
    if header != ["time", *names]:
        raise ReadingError(f"{path}: header is {header}, not {['time', *names]}")

    # read the samples
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ReadingError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadingError(f"{path} line {number} does not parse: '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise ReadingError(f"{path} line {number} is not finite: '{line.strip()}'")
        for name, value in zip(header, values):
            columns[name].append(value)

    # check the time scale
    times = columns["time"]
    if len(times) < 2:
        raise ReadingError(f"{path}: {len(times)} samples")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ReadingError(f"{path}: time goes back")
    return columns


def crossing(times, values, level, edge, after=0.0):
    """Time of the first crossing of level in the edge's direction after a given time, between samples"""
    if edge not in ("rise", "fall"):
        raise ReadingError(f"edge '{edge}' is neither rise nor fall")
    if len(times) != len(values) or len(times) < 2:
        raise ReadingError(f"{len(times)} times and {len(values)} values")

    # find the first pair of samples on either side of the level
    for index in range(1, len(times)):
        start, end = values[index - 1], values[index]
        crosses = start < level <= end if edge == "rise" else start > level >= end
        if not crosses:
            continue
        time = times[index - 1] + (level - start) * (times[index] - times[index - 1]) / (end - start)
        if time >= after:
            return time
    raise ReadingError(f"no {edge} crossing of {level:g} V after {after:g} s")


def grid_position(index, value):
    matches = [position for position, point in enumerate(index) if math.isclose(point, value)]
    if len(matches) != 1:
        raise ReadingError(f"{value:g} is not one point of the index {index}")
    return matches[0]


def slowest(arc, table, row, column):
    """The slowest side state's value of one delay table at one grid point"""
    values = [state[table][row][column] for state in arc["states"]]
    if not values:
        raise ReadingError(f"the {arc['related']} to {arc['output']} arc has no side state")
    return max(values)


# Tables and runs

def committed_tables():
    return json.loads(TABLES.read_text())


def constraint_entry(tables, timing_type, edge):
    entries = [entry for entry in tables["constraints"] if entry["pin"] == "D" and entry["timing_type"] == timing_type]
    assert len(entries) == 1, f"{len(entries)} D {timing_type} tables in {TABLES.name}"
    (entry,) = entries
    return entry, entry[f"{edge}_constraint"][POINT][POINT]


@pytest.fixture(scope="module")
def latch():
    """The latch's netlist and description, written by the kit set-up into a folder of this test's own"""
    kit.setup(CELL, CORNER, FOLDER)
    return built_setting(CELL, CORNER, FOLDER)


def deck_parameters(latch, title):
    setting, description = latch
    return dict(title=title, card=description["corner"]["card"], netlist=str(setting.netlist),
                temperature=description["corner"]["temperature"], vdd=description["corner"]["vdd"],
                ports=description["ports"], cell=CELL)


def simulate(name, deck, expects, may_fail=()):
    """Run one deck of this test's own in an empty folder and read its printed values"""
    folder = FOLDER / "runs" / RUN / name
    return runner.run_deck(folder, deck, expects, may_fail), folder


# Second simulations

@pytest.mark.parametrize("timing_type, edge", CONSTRAINTS)
def test_constraint_against_fine_sweep(latch, timing_type, edge):
    print(f"latch second simulation: {timing_type} {edge} at index ({POINT},{POINT}) against a 0.1 ps sweep "
          "of a deck of the test's own")
    entry, value = constraint_entry(committed_tables(), timing_type, edge)
    data_slew, clock_slew = entry["index_1"][POINT], entry["index_2"][POINT]
    kind = timing_type.split("_")[0]
    vdd = latch[1]["corner"]["vdd"]

    # sweep around the entry
    count = round((BELOW + ABOVE) / STEP) + 1
    times = [value - BELOW + index * STEP for index in range(count)]
    stored = 1 if (edge == "rise") == (kind == "setup") else 0
    title = (f"{CELL} {kind} of D to CLK falling, {edge} data edge, "
             f"sweep at data slew {data_slew:g} ps, clock slew {clock_slew:g} ps")
    deck = render("latch_sweep.sp.j2", folders=[CASES], **deck_parameters(latch, title), load=CONSTRAINT_LOAD * FEMTO,
                  clock_slew=clock_slew * PICO, data_slew=data_slew * PICO, kind=kind, stored=stored,
                  reference=REFERENCE * PICO, times=[time * PICO for time in times], settle=SWEEP_SETTLE * PICO,
                  max_step=SWEEP_MAX_STEP * PICO)
    measures = ("ok", "delay", "final") + (("extreme",) if kind == "hold" else ())
    expects = ["reference"] + [f"trial_{index}_{what}" for index in range(count) for what in measures]
    values, _ = simulate(f"{kind}_{edge}_sweep", deck, expects, may_fail=["delay"])
    reference = values["reference"] / PICO
    assert reference > 0, "the reference trial stored nothing"

    # find the boundary
    outcomes = [values[f"trial_{index}_ok"] for index in range(count)]
    least = least_passing(times, outcomes)
    position = times.index(least)
    below = times[position - 1]
    print(f"reference delay {reference:.3f} ps, limit {1.1 * reference:.3f} ps, Q swing limit {0.1 * vdd:.3f} V")
    for time, index in ((below, position - 1), (least, position)):
        extreme = f", Q extreme {values[f'trial_{index}_extreme']:.4f} V" if kind == "hold" else ""
        print(f"trial at {time:.3f} ps: outcome {outcomes[index]:.0f}, "
              f"delay {values[f'trial_{index}_delay'] / PICO:.3f} ps, final Q {values[f'trial_{index}_final']:.4f} V{extreme}")
    print(f"table {value:.3f} ps, sweep boundary {least:.3f} ps, difference {least - value:+.3f} ps, bound 0.5 ps")

    # check the deck's outcomes against its printed measures
    for index, time in enumerate(times):
        extreme = values[f"trial_{index}_extreme"] if kind == "hold" else None
        again = judged(kind, stored, vdd, values["reference"], values[f"trial_{index}_delay"],
                       values[f"trial_{index}_final"], extreme)
        assert again == outcomes[index], (f"trial at {time:.3f} ps: the deck judged {outcomes[index]:.0f}, "
                                          f"its measures give {again}")
    assert abs(least - value) <= 0.5


def test_data_to_output_by_hand(latch):
    print(f"latch second simulation: D to Q at D slew {DATA_SLEW:g} ps, load {DELAY_LOAD:g} fF, "
          "read by hand from a transient with CLK high")
    tables = committed_tables()
    (arc,) = [arc for arc in tables["delays"] if arc["related"] == "D" and arc["output"] == "Q"]
    row, column = grid_position(arc["index_1"], DATA_SLEW), grid_position(arc["index_2"], DELAY_LOAD)
    _, description = latch
    vdd = description["corner"]["vdd"]

    # run the transient
    title = f"{CELL} D to Q through the open latch, D slew {DATA_SLEW:g} ps, load {DELAY_LOAD:g} fF"
    deck = render("latch_transparent.sp.j2", folders=[CASES], **deck_parameters(latch, title),
                  load=DELAY_LOAD * FEMTO, data_slew=DATA_SLEW * PICO, settle=DELAY_SETTLE * PICO,
                  max_step=DELAY_MAX_STEP * PICO, waveform="waveform.txt")
    _, folder = simulate("transparent", deck, ["finish"])
    waveforms = read_waveforms(folder / "waveform.txt", ["v(d)", "v(q)"])

    # read both edges
    times, data, output = waveforms["time"], waveforms["v(d)"], waveforms["v(q)"]
    half = vdd / 2
    data_rise = crossing(times, data, half, "rise")
    output_rise = crossing(times, output, half, "rise", after=data_rise)
    data_fall = crossing(times, data, half, "fall", after=output_rise)
    output_fall = crossing(times, output, half, "fall", after=data_fall)
    measured = {"cell_rise": (output_rise - data_rise) / PICO, "cell_fall": (output_fall - data_fall) / PICO}
    print(f"{len(times)} samples, D 50% at {data_rise / PICO:.3f} and {data_fall / PICO:.3f} ps, "
          f"Q 50% at {output_rise / PICO:.3f} and {output_fall / PICO:.3f} ps")
    for table, delay in measured.items():
        value = slowest(arc, table, row, column)
        print(f"{table}: table {value:.3f} ps, by hand {delay:.3f} ps, "
              f"difference {100 * (delay - value) / value:+.3f}%, bound 1%")
    for table, delay in measured.items():
        value = slowest(arc, table, row, column)
        assert abs(delay - value) <= 0.01 * value, table


@pytest.mark.parametrize("timing_type, edge", CONSTRAINTS)
def test_swapped_latch_edges_fail(latch, timing_type, edge):
    print(f"latch second simulation: the product's {timing_type} {edge} deck with CLK rising from low, "
          "the opening edge in place of the closing edge, misses the table")
    setting, _ = latch
    entry, value = constraint_entry(committed_tables(), timing_type, edge)
    data_slew, clock_slew = entry["index_1"][POINT], entry["index_2"][POINT]
    (arc,) = [arc for arc in setting.cell["constraint"] if timing_type in arc["types"]]
    kind = timing_type.split("_")[0]

    # render the deck for the wrong edge
    parameters = plan.constraint_parameters(setting, arc, timing_type, edge, [clock_slew], [data_slew])
    parameters.update(clock_edge="rise", idle_level="0", active_level="vdd")
    levels = plan.constraint_levels(arc, timing_type, edge)
    levels[arc["related"]] = 0
    title = f"{CELL} {kind} of D to CLK with its edges swapped, {edge} data edge"
    decks = plan.job_decks("constraint.sp.j2", setting, title, levels, sweep=None, starts=None, c=parameters,
                           **parameters)
    name = f"{kind}_{edge}"
    expects = plan.references(kind, edge, 1, 1, True) + [f"{name}_0_0_status", f"{name}_0_0_trials"]
    job = runner.Job(name=f"{CORNER}_dhlx1_{name}_swapped", label=f"DHLx1 {CORNER} {kind} D {edge} with swapped edges",
                     expects=expects, optional=[f"{name}_0_0"], may_fail=["trial_delay"], kind=kind, entries=1, **decks)
    results = runner.run_jobs([job], RUN, workers=1, build=FOLDER)

    # compare
    found = results[job.name].values
    status = round(found[f"{name}_0_0_status"])
    if status != 0:
        print(f"the swapped deck found no entry, status {status}, table {value:.3f} ps")
        return
    swapped = found[f"{name}_0_0"] / PICO
    print(f"swapped entry {swapped:.3f} ps, table {value:.3f} ps, difference {swapped - value:+.3f} ps, "
          f"must exceed {SWAPPED_MARGIN:g} ps")
    assert abs(swapped - value) > SWAPPED_MARGIN


# Reading code

def test_least_passing_reads_the_sweep():
    print("latch reading: the sweep reader finds the boundary and refuses a window that misses it or a garbled sweep")
    times = [1.0, 1.1, 1.2, 1.3]
    assert least_passing(times, [0, 0, 1, 1]) == 1.2
    assert least_passing(times, [0, 0, 0, 1]) == 1.3
    assert least_passing(times, [0, 1, 1, 1]) == 1.1
    assert least_passing(times, [1, 0, 1, 1]) == 1.2
    assert least_passing(times, [0, 1, 0, 1]) == 1.3
    assert least_passing(times, [0.0, 0.0, 1.0, 1.0]) == 1.2

    # a window that misses on either side
    with pytest.raises(ReadingError, match="below the window"):
        least_passing(times, [1, 1, 1, 1])
    with pytest.raises(ReadingError, match="above the window"):
        least_passing(times, [0, 0, 0, 0])
    with pytest.raises(ReadingError, match="above the window"):
        least_passing(times, [0, 1, 1, 0])

    # garbled sweeps
    for bad_times, bad_outcomes in (([], []), (times, [0, 1, 1]), (times, [0, 0.5, 1, 1]), (times, [0, 2, 1, 1]),
                                    ([1.0, 1.2, 1.1, 1.3], [0, 0, 1, 1]), ([1.0, 1.0, 1.1, 1.3], [0, 0, 1, 1])):
        with pytest.raises(ReadingError):
            least_passing(bad_times, bad_outcomes)


def test_judgement_of_a_trial():
    print("latch reading: a trial's outcome from its measures, just inside and just past each limit")
    vdd, reference = 0.7, 40e-12
    assert judged("setup", 1, vdd, reference, 43.99e-12, 0.7) == 1
    assert judged("setup", 1, vdd, reference, 44.01e-12, 0.7) == 0
    assert judged("setup", 1, vdd, reference, 36.01e-12, 0.7) == 1
    assert judged("setup", 1, vdd, reference, 35.99e-12, 0.7) == 0
    assert judged("setup", 1, vdd, reference, -1.0, 0.7) == 0
    assert judged("setup", 1, vdd, -1.0, 40e-12, 0.7) == 0

    # Q on the wrong side of half the supply
    assert judged("setup", 1, vdd, reference, 40e-12, 0.36) == 1
    assert judged("setup", 1, vdd, reference, 40e-12, 0.34) == 0
    assert judged("setup", 0, vdd, reference, 40e-12, 0.34) == 1
    assert judged("setup", 0, vdd, reference, 40e-12, 0.36) == 0

    # Q moves from its rail once D moves back
    assert judged("hold", 1, vdd, reference, 40e-12, 0.7, 0.631) == 1
    assert judged("hold", 1, vdd, reference, 40e-12, 0.7, 0.629) == 0
    assert judged("hold", 0, vdd, reference, 40e-12, 0.0, 0.069) == 1
    assert judged("hold", 0, vdd, reference, 40e-12, 0.0, 0.071) == 0
    with pytest.raises(ReadingError):
        judged("hold", 1, vdd, reference, 40e-12, 0.7)


def test_crossing_interpolates_between_samples():
    print("latch reading: the crossing finder interpolates, keeps to the edge and the start time, "
          "and refuses a waveform that does not cross")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    pulse = [0.0, 0.2, 0.6, 0.2, 0.0]
    assert crossing(times, pulse, 0.35, "rise") == pytest.approx(1.375)
    assert crossing(times, pulse, 0.35, "fall") == pytest.approx(2.625)
    assert crossing(times, pulse, 0.6, "rise") == pytest.approx(2.0)
    assert crossing(times[:3], [0.0, 0.35, 0.7], 0.35, "rise") == pytest.approx(1.0)

    # the first crossing after the start time
    twice = [0.0, 0.7, 0.0, 0.7, 0.0]
    assert crossing(times, twice, 0.35, "rise") == pytest.approx(0.5)
    assert crossing(times, twice, 0.35, "rise", after=0.6) == pytest.approx(2.5)
    assert crossing(times, twice, 0.35, "rise", after=0.5) == pytest.approx(0.5)

    # no crossing
    with pytest.raises(ReadingError):
        crossing(times, pulse, 0.6001, "rise")
    with pytest.raises(ReadingError):
        crossing(times, [0.7] * 5, 0.35, "rise")
    with pytest.raises(ReadingError):
        crossing(times, [0.0, 0.2, 0.4, 0.6, 0.7], 0.35, "fall")
    with pytest.raises(ReadingError):
        crossing(times, twice, 0.35, "rise", after=2.6)

    # garbled input
    with pytest.raises(ReadingError):
        crossing(times, pulse, 0.35, "up")
    with pytest.raises(ReadingError):
        crossing(times, pulse[:-1], 0.35, "rise")
    with pytest.raises(ReadingError):
        crossing([0.0], [0.0], 0.35, "rise")


def test_waveform_reader_refuses_a_bad_file(tmp_path):
    print("latch reading: the wrdata reader reads its columns and refuses a missing, empty or garbled file")
    path = tmp_path / "waveform.txt"
    path.write_text(" time v(d) v(q)\n 0.0e+00 0.0e+00 7.0e-01\n 1.0e-12 3.5e-01 7.0e-01\n")
    columns = read_waveforms(path, ["v(d)", "v(q)"])
    assert columns == {"time": [0.0, 1e-12], "v(d)": [0.0, 0.35], "v(q)": [0.7, 0.7]}

    # missing, empty and garbled files
    with pytest.raises(ReadingError, match="no waveform file"):
        read_waveforms(tmp_path / "missing.txt", ["v(d)", "v(q)"])
    for text in ("", " time v(q) v(d)\n 0 0 0\n 1 0 0\n", " time v(d) v(q)\n 0 0 0\n 1 0\n",
                 " time v(d) v(q)\n 0 0 0\n 1 0 x\n", " time v(d) v(q)\n 0 0 0\n 1 0 nan\n",
                 " time v(d) v(q)\n 0 0 0\n", " time v(d) v(q)\n 1 0 0\n 0 0 0\n"):
        path.write_text(text)
        with pytest.raises(ReadingError):
            read_waveforms(path, ["v(d)", "v(q)"])


def test_table_lookups():
    print("latch reading: the slowest side state is the greater in either order, and a slew off the grid is refused")
    arc = {"related": "D", "output": "Q", "states": [{"cell_rise": [[30.0]]}, {"cell_rise": [[31.0]]}]}
    assert slowest(arc, "cell_rise", 0, 0) == 31.0
    arc["states"].reverse()
    assert slowest(arc, "cell_rise", 0, 0) == 31.0
    with pytest.raises(ReadingError):
        slowest({"related": "D", "output": "Q", "states": []}, "cell_rise", 0, 0)

    # grid points
    assert grid_position([5.0, 10.0, 20.0, 40.0], 20.0) == 2
    with pytest.raises(ReadingError):
        grid_position([5.0, 10.0, 20.0, 40.0], 20.5)
    with pytest.raises(ReadingError):
        grid_position([5.0, 20.0, 20.0], 20.0)
