"""Comparisons of the held-out gate and the classes left out"""

import copy
import json
from pathlib import Path

import numpy
import pytest

from wearsheet import fit, predict

CASES = Path(__file__).resolve().parent / "cases" / "samples"
CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.70


@pytest.fixture
def fresh():
    return json.loads((CASES / "DFFHQNx1_tt_fresh.json").read_text())


def devices_of(count=24):
    return [dict(name=f"M{number}", type="pmos" if number % 2 else "nmos", nfin=1) for number in range(count)]


def model(kind, target, weight):
    """A fit whose change is weight times the first transistor's u, before scaling"""
    form = "constraint" if kind in ("setup", "hold") else "delay"
    size = (11 if form == "constraint" else 6) * 24
    coef = numpy.zeros(size)
    coef[0] = weight
    return dict(key="", kind=kind, form=form, target=target, alpha=1.0, mean=[0.0] * size, scale=[1.0] * size,
                coef=coef.tolist(), intercept=0.0)


def models_of(fresh):
    found = {}
    for arc in fresh["delays"]:
        for state in arc["states"]:
            for table, kind in fit.DELAY_KINDS.items():
                found[fit.delay_key(arc["related"], arc["output"], state["name"], table)] = model(kind, "relative", 0.5)
    for entry in fresh["constraints"]:
        for edge in ("rise", "fall"):
            key = fit.constraint_key(entry["timing_type"], entry["pin"], entry.get("condition", "data"), edge)
            found[key] = model(entry["timing_type"].split("_")[0], "ps", 10.0)
    return found


def test_heldout_rows_by_hand(fresh):
    print("comparisons: a held-out point's prediction is the fresh value moved by the fit, worked by hand, and its "
          "direct value is the sample's own")
    card = predict.card()
    devices = devices_of()
    shifts = {device["name"]: 0.0 for device in devices}
    shifts["M0"] = 0.041
    u = fit.drive_loss(0.041, "nmos", VDD, card)
    arc = fresh["delays"][0]
    entry = fresh["constraints"][0]
    record = dict(name="traps_05", source="traps", shifts=shifts,
                  delays=[dict(related=arc["related"], output=arc["output"], state=arc["states"][0]["name"],
                               table="cell_rise", index=[5, 4], at=[arc["index_1"][5], arc["index_2"][4]], value=99.0)],
                  constraints=[dict(pin=entry["pin"], related=entry["related"], timing_type=entry["timing_type"],
                                    condition=entry.get("condition", "data"), edge="fall", index=[2, 4],
                                    at=[entry["index_1"][2], entry["index_2"][4]], value=-3.0, trials=5)])
    rows = predict.heldout_rows([record], models_of(fresh), fresh, devices, VDD, card)
    fresh_delay = arc["states"][0]["cell_rise"][5][4]
    fresh_setup = entry["fall_constraint"][2][4]
    print(f"  u {u:.5f}: delay {fresh_delay} ps times {1 + 0.5 * u:.5f}, setup {fresh_setup} ps plus {10 * u:.4f} ps")
    assert rows[0]["kind"] == "delay" and rows[0]["direct_ps"] == 99.0
    assert rows[0]["predicted_ps"] == pytest.approx(fresh_delay * (1 + 0.5 * u), rel=1e-12)
    assert rows[1]["kind"] == entry["timing_type"].split("_")[0] and rows[1]["direct_ps"] == -3.0
    assert rows[1]["predicted_ps"] == pytest.approx(fresh_setup + 10 * u, abs=1e-12)
    assert rows[1]["index"] == [2, 4] and rows[1]["sample"] == "traps_05"


def test_grid_rows_cover_every_entry_unswapped(fresh):
    print("comparisons: the grid rows hold every entry of every table once, direct and predicted in their places")
    direct = copy.deepcopy(fresh)
    predicted = copy.deepcopy(fresh)
    for arc in predicted["delays"]:
        for state in arc["states"]:
            for table in fit.DELAY_KINDS:
                state[table] = [[value + 1.0 for value in row] for row in state[table]]
    for entry in predicted["constraints"]:
        for edge in ("rise", "fall"):
            entry[f"{edge}_constraint"] = [[value - 2.0 for value in row] for row in entry[f"{edge}_constraint"]]
    rows = predict.grid_rows("tt_traps_worst_1e8", predicted, direct)
    tables = 4 * len(fresh["delays"]) + 2 * len(fresh["constraints"])
    print(f"  {len(rows)} rows over {tables} tables")
    assert len(rows) == tables * 49
    assert len({(row["table"], tuple(row["index"])) for row in rows}) == len(rows)
    for row in rows:
        change = row["predicted_ps"] - row["direct_ps"]
        assert change == pytest.approx(1.0 if row["kind"] in ("delay", "slew") else -2.0)

    # the last row and column of a table, whose corners all differ
    last = [row for row in rows if row["index"] == [6, 6] and row["kind"] == "delay"][0]
    table = fresh["delays"][0]["states"][0]["cell_rise" if "cell_rise" in last["table"] else "cell_fall"]
    assert last["direct_ps"] == table[6][6] and last["at"] == [320.0, 46.08]


def point(kind, error, sample="traps_05", table=None, index=(1, 1)):
    direct = 20.0
    return dict(sample=sample, source="traps", kind=kind, table=table or f"{kind} table", index=list(index),
                at=[10.0, 10.0], direct_ps=direct, predicted_ps=direct + error)


@pytest.mark.parametrize("order", [1, -1])
def test_missed_classes_leave_out_setup_and_hold_only(order):
    print("comparisons: a setup point 1.6 ps optimistic leaves setup out, with its worst held-out and grid errors; "
          "hold within its bounds stays; the rows in both orders")
    points = [point("delay", 0.5), point("slew", 0.1), point("setup", -1.6), point("setup", -0.4, index=(2, 2)),
              point("hold", 2.9)][::order]
    grid = [point("delay", 0.2, "tt_traps_worst_1e8"), point("slew", 0.1, "tt_traps_worst_1e8"),
            point("setup", 2.5, "tt_traps_worst_1e8"), point("setup", -0.9, "tt_traps_worst_1e8", index=(3, 3)),
            point("hold", 1.0, "tt_traps_worst_1e8")][::order]
    left_out = predict.missed_classes(points, grid)
    print(f"  left out {left_out}")
    assert list(left_out) == ["setup"]
    assert left_out["setup"]["heldout_ps"] == pytest.approx(-1.6)
    assert left_out["setup"]["grid_ps"] == pytest.approx(2.5) and left_out["setup"]["missed"] == 1


def test_grid_miss_alone_leaves_a_class_out():
    print("comparisons: hold that meets its held-out bounds and misses the direct grid by 3.1 ps is left out")
    points = [point("delay", 0.0), point("slew", 0.0), point("setup", 0.0), point("hold", 0.3)]
    grid = [point(kind, 0.0, "tt_traps_worst_1e8") for kind in ("delay", "slew", "setup")]
    grid.append(point("hold", 3.1, "tt_traps_worst_1e8"))
    assert list(predict.missed_classes(points, grid)) == ["hold"]


def test_delay_miss_is_never_left_out():
    print("comparisons: a delay point past its bound leaves nothing out, so the gate fails it")
    points = [point("delay", 2.5), point("slew", 0.0), point("setup", 0.0), point("hold", 0.0)]
    grid = [point(kind, 0.0, "tt_traps_worst_1e8") for kind in ("delay", "slew", "setup", "hold")]
    assert predict.missed_classes(points, grid) == {}
