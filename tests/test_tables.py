"""Fresh tables from measured values"""

from types import SimpleNamespace

import numpy
import pytest

from wearsheet import tables
from wearsheet.plan import midpoints

PICO = 1e-12


def bilinear_fine(axis_1, axis_2, bend=None):
    """A table on the fine grid, linear in each axis, with corners that all differ"""
    fine_1, fine_2 = midpoints(axis_1), midpoints(axis_2)
    table = [[10 + 0.5 * x + 3 * y + 0.01 * x * y for y in fine_2] for x in fine_1]
    if bend:
        axis, index, amount = bend
        if axis == 0:
            table[index] = [value + amount for value in table[index]]
        else:
            for row in table:
                row[index] += amount
    return table


def test_refine_keeps_only_base_points_for_a_bilinear_table():
    print("refine: a table linear in each axis needs no midpoint, off the grid in both axes")
    table = bilinear_fine([5, 10, 20, 40], [1, 2, 4])
    assert tables.refine([table]) == [[0, 2, 4, 6], [0, 2, 4]]


@pytest.mark.parametrize("axis", [0, 1])
def test_refine_adds_the_last_interval_midpoint(axis):
    print(f"refine: a bend in the last interval of axis {axis + 1} adds that midpoint and no other")
    base_1, base_2 = [5, 10, 20, 40], [1, 2, 4]
    last = 2 * (len(base_1) - 1) - 1 if axis == 0 else 2 * (len(base_2) - 1) - 1
    table = bilinear_fine(base_1, base_2, bend=(axis, last, 5.0))
    kept = tables.refine([table])
    expected = [[0, 2, 4, 6], [0, 2, 4]]
    expected[axis] = sorted(expected[axis] + [last])
    assert kept == expected


def test_refine_bound_just_past_the_limit():
    print("refine: a midpoint 0.99 ps off stays out, 1.01 ps off comes in, on a table under 40 ps")
    low = bilinear_fine([5, 10], [1, 2])
    high = bilinear_fine([5, 10], [1, 2])
    for row in low:
        row[1] += 0.99
    for row in high:
        row[1] += 1.01
    assert tables.refine([low]) == [[0, 2], [0, 2]]
    assert tables.refine([high]) == [[0, 2], [0, 1, 2]]


def results_of(values_by_job):
    """Results whose transient count is the yardstick, one reference a column and the trials"""
    results = {}
    for job, values in values_by_job.items():
        columns = sum(1 for name in values if "_reference_" in name)
        trials = sum(value for name, value in values.items() if name.endswith("_trials"))
        results[job] = SimpleNamespace(values=values, transients=1 + columns + trials)
    return results


def test_constraint_statuses():
    print("constraints: a failed entry is left empty with its reason, a good one is read in ps, each from its edge's job")
    rise = {"setup_rise_reference_0": 7e-11, "setup_rise_0_0_status": 0, "setup_rise_0_0": 12.5e-12,
            "setup_rise_1_0_status": 1, "setup_rise_0_0_trials": 5, "setup_rise_1_0_trials": 9}
    fall = {"setup_fall_reference_0": 7e-11, "setup_fall_0_0_status": 2, "setup_fall_1_0_status": 0,
            "setup_fall_1_0": -3e-12, "setup_fall_0_0_trials": 14, "setup_fall_1_0_trials": 5}
    entry, failed = tables.constraint_arc("D", "CLK", "setup_rising", [5, 10], [40],
                                          results_of({"rise job": rise, "fall job": fall}), lambda edge: f"{edge} job")
    assert entry["rise_constraint"] == [[pytest.approx(12.5)], [None]]
    assert entry["fall_constraint"] == [[None], [pytest.approx(-3.0)]]
    assert entry["trials"] == {"rise": [[5], [9]], "fall": [[14], [5]]}
    reasons = sorted(item["reason"] for item in failed)
    assert reasons == ["the bracket did not straddle after four widenings",
                       "the bracket was wider than 0.5 ps after twelve halvings"]


def test_constraint_reference_failed():
    print("constraints: status 3 marks a column whose reference trial stored nothing, and a value there is an error")
    rise = {"hold_rise_reference_0": -1, "hold_rise_0_0_status": 3, "hold_rise_0_0_trials": 0}
    fall = {"hold_fall_reference_0": 7e-11, "hold_fall_0_0_status": 0, "hold_fall_0_0": 2e-12,
            "hold_fall_0_0_trials": 5}
    jobs = {"rise job": rise, "fall job": fall}
    entry, failed = tables.constraint_arc("D", "CLK", "hold_rising", [5], [40], results_of(jobs),
                                          lambda edge: f"{edge} job")
    assert entry["rise_constraint"] == [[None]]
    assert len(failed) == 1 and "reference" in failed[0]["reason"]
    rise.update({"hold_rise_0_0_status": 0, "hold_rise_0_0": 1e-12})
    with pytest.raises(tables.TableError):
        tables.constraint_arc("D", "CLK", "hold_rising", [5], [40], results_of(jobs), lambda edge: f"{edge} job")


def test_missing_value_fails():
    print("constraints: a missing value or trial count is an error, never a default")
    values = {"setup_rise_reference_0": 7e-11, "setup_fall_reference_0": 7e-11, "setup_rise_0_0_status": 0,
              "setup_rise_0_0_trials": 5}
    with pytest.raises(tables.TableError):
        tables.constraint_arc("D", "CLK", "setup_rising", [5], [40], results_of({"job": values}), lambda edge: "job")
    values = {"setup_rise_reference_0": 7e-11, "setup_rise_0_0_status": 0, "setup_rise_0_0": 1e-12}
    with pytest.raises(tables.TableError):
        tables.constraint_arc("D", "CLK", "setup_rising", [5], [40], results_of({"job": values}), lambda edge: "job")


def test_transient_count_against_trials():
    print("constraints: a deck whose counter differs by one from its yardstick, references and trials is an error")
    values = {"setup_rise_reference_0": 7e-11, "setup_rise_0_0_status": 0, "setup_rise_0_0": 1e-12,
              "setup_rise_0_0_trials": 5, "setup_fall_reference_0": 7e-11, "setup_fall_0_0_status": 0,
              "setup_fall_0_0": 2e-12, "setup_fall_0_0_trials": 6}
    results = {f"{edge} job": SimpleNamespace(values=values, transients=count)
               for edge, count in (("rise", 7), ("fall", 8))}
    entry, _ = tables.constraint_arc("D", "CLK", "setup_rising", [5], [40], results, lambda edge: f"{edge} job")
    assert entry["trials"] == {"rise": [[5]], "fall": [[6]]}
    for edge, count in (("rise", 8), ("fall", 7)):
        results[f"{edge} job"].transients = count
        with pytest.raises(tables.TableError):
            tables.constraint_arc("D", "CLK", "setup_rising", [5], [40], results, lambda edge: f"{edge} job")
        results[f"{edge} job"].transients = 7 if edge == "rise" else 8


def counted_job(name, kind, entries):
    return SimpleNamespace(name=name, kind=kind, entries=entries)


def counted_result(transients, seconds, yardstick, doublings=None):
    values = {f"doublings_data_{point}": value for point, value in enumerate(doublings or [])}
    return SimpleNamespace(transients=transients, seconds=seconds, yardstick_seconds=yardstick, values=values)


@pytest.mark.parametrize("order", [(5, 12), (12, 5)])
def test_transient_counts(order):
    print(f"counts: setup trials {order} in either order give greatest 12, and the kinds add their jobs up")
    jobs = [counted_job("rise", "setup", 2), counted_job("fall", "setup", 2), counted_job("delay", "delay", 13)]
    results = {"rise": counted_result(12, 3.0, 0.2), "fall": counted_result(14, 4.0, 0.4),
               "delay": counted_result(14, 7.0, 0.3, [0] * 13)}
    constraints = [{"timing_type": "setup_rising", "trials": {"rise": [[order[0]], [5]], "fall": [[order[1]], [6]]}}]
    kinds = tables.transient_counts(jobs, results, {"constraints": constraints})
    assert kinds["setup"] == dict(jobs=2, entries=4, transients=26, core_seconds=7.0,
                                  yardstick_seconds=pytest.approx(0.3), greatest=12)
    assert kinds["delay"]["greatest"] == 1 and kinds["delay"]["transients"] == 14


@pytest.mark.parametrize("doublings", [[0, 2, 1], [1, 2, 0]])
def test_delay_point_doublings(doublings):
    print(f"counts: delay points with settle doublings {doublings} take 3 at most, and the counter must add up")
    jobs = [counted_job("delay", "delay", 3), counted_job("other", "delay", 3)]
    results = {"delay": counted_result(7, 2.0, 0.3, doublings), "other": counted_result(4, 1.0, 0.3, [0, 0, 0])}
    kinds = tables.transient_counts(jobs, results, {"constraints": []})
    assert kinds["delay"]["greatest"] == 3 and kinds["delay"]["transients"] == 11
    results["delay"].transients = 6
    with pytest.raises(tables.TableError):
        tables.transient_counts(jobs, results, {"constraints": []})


def test_delay_point_doublings_missing():
    print("counts: a delay job that gives fewer doubling counts than points is an error")
    jobs = [counted_job("delay", "delay", 3)]
    with pytest.raises(tables.TableError):
        tables.transient_counts(jobs, {"delay": counted_result(3, 1.0, 0.3, [0, 0])}, {"constraints": []})


def test_transient_counts_need_trials():
    print("counts: a setup job with no trial counts in its tables is an error")
    jobs = [counted_job("rise", "setup", 2)]
    with pytest.raises(tables.TableError):
        tables.transient_counts(jobs, {"rise": counted_result(12, 3.0, 0.2)}, {"constraints": []})


@pytest.mark.parametrize("first, second", [(0.5e-15, 0.4e-15), (0.4e-15, 0.5e-15)])
def test_capacitance_takes_the_worst_state(first, second):
    print(f"capacitance: the greater of {first:g} and {second:g} F is kept, in fF")
    entries = [dict(pin="D"), dict(pin="D")]
    values = {"capacitance_d_rise_0": first, "capacitance_d_fall_0": 0.3e-15,
              "capacitance_d_rise_1": second, "capacitance_d_fall_1": 0.2e-15}
    pins = tables.capacitance(entries, values)
    assert pins["D"]["rise"] == pytest.approx(0.5)
    assert pins["D"]["fall"] == pytest.approx(0.3)


def test_capacitance_not_positive_fails():
    print("capacitance: a charge of the wrong sign is an error")
    values = {"capacitance_d_rise_0": -0.5e-15, "capacitance_d_fall_0": 0.3e-15}
    with pytest.raises(tables.TableError):
        tables.capacitance([dict(pin="D")], values)


def test_delay_arc_reads_ps_on_the_kept_grid():
    print("delays: values are read in ps and cut to the refined grid")
    slews, loads = midpoints([5, 10]), midpoints([1, 2])
    base = bilinear_fine([5, 10], [1, 2])
    values = {}
    for row, slew in enumerate(slews):
        for column in range(len(loads)):
            for table in tables.DELAY_TABLES:
                values[f"{table}_data_{column}"] = base[row][column] * PICO
        values_by_job = values.copy()
        results = results_of({f"job{row}": values_by_job})
        if row == 0:
            all_results = results
        else:
            all_results.update(results)
    arc = dict(related="CLK", output="QN", timing_type="rising_edge", timing_sense="non_unate")
    entry = tables.delay_arc(arc, ["data"], slews, loads, all_results, lambda index: f"job{index}")
    assert entry["index_1"] == [5, 10] and entry["index_2"] == [1, 2]
    assert numpy.allclose(entry["states"][0]["cell_rise"], [[base[0][0], base[0][2]], [base[2][0], base[2][2]]])


def test_refine_percent_bound_just_past_the_limit():
    print("refine: on a table near 200 ps, a midpoint 2.4% off stays out and 2.6% off comes in")
    for share, expected in ((0.024, [0, 2]), (0.026, [0, 1, 2])):
        table = [[200.0, 0.0, 210.0], [205.0, 0.0, 216.0], [211.0, 0.0, 223.0]]
        for row in table:
            middle = (row[0] + row[2]) / 2
            row[1] = middle / (1 - share)
        assert tables.refine([table]) == [[0, 2], expected]


def latch_jobs():
    """Both edges' jobs of a latch's setup on a 2x2 grid, with a reference trial an entry"""
    rise = {"setup_rise_reference_0_0": 70e-12, "setup_rise_reference_1_0": 74e-12,
            "setup_rise_reference_0_1": -1, "setup_rise_reference_1_1": 81e-12,
            "setup_rise_0_0_status": 0, "setup_rise_0_0": 12.5e-12, "setup_rise_0_0_trials": 5,
            "setup_rise_1_0_status": 0, "setup_rise_1_0": 10e-12, "setup_rise_1_0_trials": 6,
            "setup_rise_0_1_status": 3, "setup_rise_0_1_trials": 0,
            "setup_rise_1_1_status": 0, "setup_rise_1_1": 15e-12, "setup_rise_1_1_trials": 7}
    fall = {"setup_fall_reference_0_0": 66e-12, "setup_fall_reference_1_0": 69e-12,
            "setup_fall_reference_0_1": 71e-12, "setup_fall_reference_1_1": 77e-12,
            "setup_fall_0_0_status": 0, "setup_fall_0_0": 8e-12, "setup_fall_0_0_trials": 5,
            "setup_fall_1_0_status": 0, "setup_fall_1_0": 6.5e-12, "setup_fall_1_0_trials": 4,
            "setup_fall_0_1_status": 0, "setup_fall_0_1": 11e-12, "setup_fall_0_1_trials": 6,
            "setup_fall_1_1_status": 0, "setup_fall_1_1": 9.5e-12, "setup_fall_1_1_trials": 5}
    return {"rise job": rise, "fall job": fall}


def latch_arc(results):
    return tables.constraint_arc("D", "CLK", "setup_falling", [5, 10], [20, 40], results, lambda edge: f"{edge} job",
                                 each_point=True)


def test_constraint_reference_each_point():
    print("constraints: a latch's entries each take their own reference, and one that stored nothing fails that entry alone")
    entry, failed = latch_arc(results_of(latch_jobs()))
    assert entry["rise_constraint"] == [[pytest.approx(12.5), None], [pytest.approx(10.0), pytest.approx(15.0)]]
    assert entry["fall_constraint"] == [[pytest.approx(8.0), pytest.approx(11.0)], [pytest.approx(6.5), pytest.approx(9.5)]]
    assert entry["trials"] == {"rise": [[5, 0], [6, 7]], "fall": [[5, 6], [4, 5]]}
    assert failed == [{"entry": "setup_falling D rise at data slew 5 ps, clock slew 40 ps",
                       "reason": "the reference trial did not store the value"}]


def test_constraint_value_without_its_own_reference_fails():
    print("constraints: a latch entry with a value whose own reference stored nothing is an error, "
          "though the other references of its column stored")
    jobs = latch_jobs()
    jobs["rise job"].update({"setup_rise_0_1_status": 0, "setup_rise_0_1": 14e-12, "setup_rise_0_1_trials": 5})
    with pytest.raises(tables.TableError, match="setup_rise_0_1 although its reference stored nothing"):
        latch_arc(results_of(jobs))


def test_constraint_reference_each_point_missing():
    print("constraints: a latch job without the reference of one entry, or read as one reference a column, is an error")
    jobs = latch_jobs()
    del jobs["fall job"]["setup_fall_reference_1_1"]
    with pytest.raises(tables.TableError, match="has no value setup_fall_reference_1_1"):
        latch_arc(results_of(jobs))
    with pytest.raises(tables.TableError, match="has no value setup_rise_reference_0"):
        tables.constraint_arc("D", "CLK", "setup_falling", [5, 10], [20, 40], results_of(latch_jobs()),
                              lambda edge: f"{edge} job")


@pytest.mark.parametrize("job, change", [("rise job", 1), ("rise job", -1), ("fall job", 1), ("fall job", -1)])
def test_transient_count_each_point(job, change):
    print(f"constraints: a latch's {job} counting {change:+d} transient against its yardstick, four references "
          "and trials is an error")
    results = results_of(latch_jobs())
    assert results["rise job"].transients == 1 + 4 + 18 and results["fall job"].transients == 1 + 4 + 20
    latch_arc(results)
    results[job].transients += change
    with pytest.raises(tables.TableError, match="counted"):
        latch_arc(results)


def test_transient_count_each_point_not_one_a_column():
    print("constraints: a latch job whose counter holds one reference a clock slew is an error")
    results = results_of(latch_jobs())
    results["rise job"].transients = 1 + 2 + 18
    with pytest.raises(tables.TableError, match="counted 21 transients"):
        latch_arc(results)


@pytest.mark.parametrize("condition, when, words", [("se_low", "!SE", "setup_rising ENA when !SE rise"),
                                                    ("data", "", "setup_rising ENA rise")])
def test_constraint_arc_records_its_condition(condition, when, words):
    print(f"constraints: an entry under condition {condition} records it with when '{when}', "
          f"and a failed entry there reads '{words}'")
    rise = {"setup_rise_reference_0": 7e-11, "setup_rise_0_0_status": 1, "setup_rise_0_0_trials": 9}
    fall = {"setup_fall_reference_0": 7e-11, "setup_fall_0_0_status": 0, "setup_fall_0_0": 4e-12,
            "setup_fall_0_0_trials": 5}
    entry, failed = tables.constraint_arc("ENA", "CLK", "setup_rising", [5], [40],
                                          results_of({"rise job": rise, "fall job": fall}), lambda edge: f"{edge} job",
                                          condition=condition, when=when)
    assert (entry["condition"], entry["when"]) == (condition, when)
    assert entry["fall_constraint"] == [[pytest.approx(4.0)]] and entry["rise_constraint"] == [[None]]
    assert failed == [{"entry": f"{words} at data slew 5 ps, clock slew 40 ps",
                       "reason": "the bracket did not straddle after four widenings"}]


def test_constraint_arc_condition_by_default():
    print("constraints: an entry given no condition is the data condition with no when")
    rise = {"hold_rise_reference_0": 7e-11, "hold_rise_0_0_status": 0, "hold_rise_0_0": 2e-12,
            "hold_rise_0_0_trials": 5}
    fall = {"hold_fall_reference_0": 7e-11, "hold_fall_0_0_status": 0, "hold_fall_0_0": 3e-12,
            "hold_fall_0_0_trials": 5}
    entry, failed = tables.constraint_arc("D", "CLK", "hold_rising", [5], [40],
                                          results_of({"rise job": rise, "fall job": fall}), lambda edge: f"{edge} job")
    assert (entry["condition"], entry["when"]) == ("data", "") and failed == []
