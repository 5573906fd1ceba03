"""Second simulation of CLK to QN at the supplies of the committed ageing models"""

import functools
import json
import os
from pathlib import Path

import pytest

from wearsheet import kit, model, runner
from wearsheet.decks import render
from wearsheet.write.liberty import slowest

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-supply-second"
CELL = "DFFHQNx1_ASAP7_75t_R"
CASES = ROOT / "tests" / "cases" / "second"
PICO = 1e-12
FEMTO = 1e-15

# The supply and card of each corner are stated here and not read from the build, so a swapped one shows.
SUPPLIES = {"tt_0p63": 0.63, "tt_0p77": 0.77}
PROCESS = "TT"
TEMPERATURE = 25.0

# the stated point of the specify values, index 2 of both axes (20 ps, 2.88 fF)
POINT = (2, 2)
CLOCK_SLEW = 20.0
LOAD = 2.88

# stimulus of the deck, in ps
DATA_SLEW = 20.0
PERIOD = 600.0
CLOCK_STARTS = (200.0, 800.0, 1400.0)
DATA_RISE = 550.0
DATA_FALL = 1150.0
FINISH = 2000.0
MAX_STEP = 0.5

# The fresh table and this deck measure the same arc, so they agree closely. The aged table is predicted, and
# the held-out gate's bound of 5% or 2 ps applies to it.
FRESH_SHARE = 0.01
AGED_SHARE = 0.05
AGED_PS = 2.0


@functools.cache
def simulate(corner, vdd):
    """CLK to QN fall and rise in ps at the stated point, on the netlist that the build wrote for a corner"""
    netlist = BUILD / "netlist" / corner / f"{CELL}.sp"
    description = BUILD / "kit" / corner / f"{CELL}.json"
    assert netlist.is_file(), f"{netlist} is missing: run make committed before these checks"
    ports = json.loads(description.read_text())["ports"]
    deck = render("clock_to_output.sp.j2", folders=[CASES], title=f"{CELL} CLK to QN at {corner}, second deck",
                  card=str(kit.kit_files()["cards"][PROCESS]), netlist=str(netlist.resolve()),
                  temperature=TEMPERATURE, vdd=vdd, ports=ports, cell=CELL, clock_slew=CLOCK_SLEW * PICO,
                  data_slew=DATA_SLEW * PICO, load=LOAD * FEMTO, period=PERIOD * PICO,
                  clock_starts=[start * PICO for start in CLOCK_STARTS], data_rise=DATA_RISE * PICO,
                  data_fall=DATA_FALL * PICO, max_step=MAX_STEP * PICO, finish=FINISH * PICO)
    values = runner.run_deck(BUILD / "runs" / RUN / corner, deck, ["cell_fall", "cell_rise"])
    return {table: values[table] / PICO for table in ("cell_fall", "cell_rise")}


def table_value(tables, table):
    """The written value of a table at the stated point, the slowest side state"""
    (arc,) = [arc for arc in tables["delays"] if (arc["related"], arc["output"]) == ("CLK", "QN")]
    assert arc["index_1"][POINT[0]] == CLOCK_SLEW and arc["index_2"][POINT[1]] == LOAD
    return slowest(arc["states"])[table][POINT[0]][POINT[1]]


def read(path):
    assert Path(path).is_file(), f"{path} is missing: run the CI flow and make committed before these checks"
    return json.loads(Path(path).read_text())


@pytest.mark.parametrize("base", SUPPLIES)
def test_fresh_and_aged_clock_to_output_against_a_second_deck(base):
    vdd = SUPPLIES[base]
    aged = f"{base}_traps_worst_1e8"
    print(f"second simulation: CLK to QN at {base} ({vdd} V, the TT card) at {CLOCK_SLEW:g} ps and {LOAD:g} fF, "
          f"fresh from the committed model and aged as predicted for {aged}, against a deck of the test's own")
    fresh = model.read_model(model.model_path(CELL, base))["fresh"]
    predicted = read(BUILD / "tables" / aged / f"{CELL}.json")
    fresh_run = simulate(base, vdd)
    aged_run = simulate(aged, vdd)

    # compare each edge
    misses = []
    for table in ("cell_fall", "cell_rise"):
        written, run = table_value(fresh, table), fresh_run[table]
        print(f"  fresh {table}: table {written:.3f} ps, second deck {run:.3f} ps, "
              f"{100 * (written / run - 1):+.3f}%, bound {100 * FRESH_SHARE:g}%")
        if abs(written - run) > FRESH_SHARE * run:
            misses.append(f"fresh {table}")
        written, run = table_value(predicted, table), aged_run[table]
        bound = max(AGED_SHARE * run, AGED_PS)
        print(f"  aged {table}: predicted {written:.3f} ps, second deck {run:.3f} ps, error {written - run:+.3f} ps, "
              f"bound {bound:.3f} ps, change from fresh {100 * (run / fresh_run[table] - 1):+.2f}%")
        if abs(written - run) > bound:
            misses.append(f"aged {table}")
    assert not misses, f"{', '.join(misses)} miss the second deck"


@pytest.mark.parametrize("base", SUPPLIES)
def test_a_swapped_supply_would_be_caught(base):
    vdd = SUPPLIES[base]
    print(f"second simulation: the tables of 0.70 V against the second deck at {base} ({vdd} V) miss their bounds, "
          "so a library written at the wrong supply fails the comparison above")
    fresh = model.read_model(model.model_path(CELL, "tt"))["fresh"]
    predicted = read(BUILD / "tables" / "tt_traps_worst_1e8" / f"{CELL}.json")
    fresh_run = simulate(base, vdd)
    aged_run = simulate(f"{base}_traps_worst_1e8", vdd)
    for table in ("cell_fall", "cell_rise"):
        written, run = table_value(fresh, table), fresh_run[table]
        print(f"  fresh {table} at 0.70 V {written:.3f} ps against {run:.3f} ps at {vdd} V, "
              f"{100 * (written / run - 1):+.2f}%, bound {100 * FRESH_SHARE:g}%")
        assert abs(written - run) > FRESH_SHARE * run
        written, run = table_value(predicted, table), aged_run[table]
        print(f"  aged {table} at 0.70 V {written:.3f} ps against {run:.3f} ps at {vdd} V, "
              f"{written - run:+.3f} ps, bound {max(AGED_SHARE * run, AGED_PS):.3f} ps")
        assert abs(written - run) > max(AGED_SHARE * run, AGED_PS)
