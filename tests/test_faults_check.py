"""Planted-fault check"""

import json
from pathlib import Path

import pytest

from wearsheet.check import faults

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/faults")
CELL = "DFFHQNx1_ASAP7_75t_R"
LIMITS = "tests/cases/faults/wearsheet.limits.toml"
ITEM = f"{CELL}/tt_stress/delay/CLK-QN/rise"

# item and table of each planted fault of the case
NAMED = {
    "chi_swapped": (f"{CELL}/tt_stress/delay/CLK-QN/rise", "cell_rise"),
    "pmos_sign": (f"{CELL}/tt_stress/slew/CLK-QN/fall", "fall_transition"),
    "no_relaxation": (f"{CELL}/tt_stress/delay/CLK-QN/fall", "cell_fall"),
}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # The configuration's include is taken from the project's root, as signoff takes it.
    monkeypatch.chdir(ROOT)


class Case:
    """The case files, to be changed by a test and written to its own folder"""

    def __init__(self, folder):
        self.folder = folder
        self.config = (CASES / "wearsheet.toml").read_text()
        self.direct = json.loads((CASES / "stress_faults.json").read_text())
        self.tables = json.loads((CASES / f"{CELL}.json").read_text())
        self.texts = {}

    def direct_arc(self, fault):
        return self.direct["cells"][CELL][fault][0]

    def set_faulted(self, fault, row, column, value):
        self.direct_arc(fault)[NAMED[fault][1]][row][column] = value

    def set_limits(self, pct, ps):
        path = self.folder / "wearsheet.limits.toml"
        path.write_text(f"# limits\n[limits]\narc_error_pct = {pct}\narc_error_ps = {ps}\n")
        self.config = self.config.replace(LIMITS, str(path))

    def paths(self):
        return dict(config=self.folder / "wearsheet.toml", direct=self.folder / "stress_faults.json",
                    tables=self.folder / "tables", out=self.folder / "out" / "faults.json")

    def run(self, argv=None):
        paths = self.paths()
        paths["config"].write_text(self.config)
        paths["direct"].write_text(self.texts.get("direct", json.dumps(self.direct)))
        paths["tables"].mkdir(exist_ok=True)
        (paths["tables"] / f"{CELL}.json").write_text(self.texts.get("tables", json.dumps(self.tables)))
        argv = argv or ["--config", str(paths["config"]), "--direct", str(paths["direct"]),
                        "--tables", str(paths["tables"]), "--out", str(paths["out"])]
        status = faults.main(argv)
        verdict = json.loads(paths["out"].read_text()) if paths["out"].is_file() else None
        return status, verdict


def rows(verdict):
    return {row["name"]: row for row in verdict["faults"]}


def least(row):
    point = row["least_point"]
    return point["row"], point["column"]


def show(row):
    point = row["least_point"]
    return (f"  {row['name']}: least ratio {row['least_ratio']:.6g} at ({point['row']}, {point['column']}), "
            f"table {point['table_ps']} ps, faulted {point['faulted_ps']} ps, move {point['move_ps']:.6g} ps, "
            f"bound {point['bound_ps']:.6g} ps, {'met' if row['met'] else 'missed'}")


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def test_case_passes(case):
    print("faults: the case's three faults each move their table by more than its bound at all 9 points")
    status, verdict = case.run()
    found = rows(verdict)
    for row in found.values():
        print(show(row))
    assert status == 0 and verdict["verdict"] == "pass" and verdict["check"] == "faults"
    assert verdict["limits"] == {"arc_error_pct": 5, "arc_error_ps": 2} and verdict["run"] == "test-faults"
    assert "signoff" not in verdict and "margin" not in verdict
    assert list(found) == ["chi_swapped", "pmos_sign", "no_relaxation"]

    # least point of each fault, pmos_sign's table from the data state, the slower at (0, 1)
    expected = {"chi_swapped": (1.295, (0, 0, 5, 0.72, 20.75, 23.34, 2.59, 2)),
                "pmos_sign": (1.565, (0, 1, 5, 2.88, 13.25, 10.12, 3.13, 2)),
                "no_relaxation": (2.31, (0, 0, 5, 0.72, 18.5, 23.12, 4.62, 2))}
    for name, (ratio, point) in expected.items():
        row = found[name]
        assert row["least_ratio"] == pytest.approx(ratio, abs=1e-12)
        assert tuple(row["least_point"][key] for key in faults.POINT_FIELDS) == pytest.approx(point, abs=1e-12)
        assert row["met"] and row["fault"] is None and row["points"] == 9
        assert (row["item"], row["table"]) == NAMED[name]
        assert row["patch"] == f"tests/faults/{name}.patch"


@pytest.mark.parametrize("fault, row, column, faulted, ratio, met", [
    ("chi_swapped", 2, 2, 84.01, 1.0025, True), ("chi_swapped", 2, 2, 84, 1, False),
    ("chi_swapped", 2, 2, 83.99, 0.9975, False), ("chi_swapped", 2, 2, 75.99, 1.0025, True),
    ("chi_swapped", 2, 2, 76, 1, False), ("chi_swapped", 2, 2, 76.01, 0.9975, False),
    ("pmos_sign", 0, 0, 7.49, 1.005, True), ("pmos_sign", 0, 0, 7.5, 1, False),
    ("pmos_sign", 0, 0, 7.51, 0.995, False), ("pmos_sign", 0, 0, 11.51, 1.005, True),
    ("pmos_sign", 0, 0, 11.5, 1, False), ("pmos_sign", 0, 0, 11.49, 0.995, False),
])
def test_more_than_the_bound(case, fault, row, column, faulted, ratio, met):
    table = {"chi_swapped": 80, "pmos_sign": 9.5}[fault]
    rule = "5%" if fault == "chi_swapped" else "2 ps"
    print(f"faults: {fault} at ({row}, {column}), table {table} ps, where the {rule} term rules, faulted "
          f"{faulted} ps {'meets' if met else 'misses'} the bound")
    case.set_faulted(fault, row, column, faulted)
    status, verdict = case.run()
    found = rows(verdict)[fault]
    print(show(found))
    assert found["met"] is met and found["fault"] is None and least(found) == (row, column)
    assert found["least_point"]["move_ps"] == pytest.approx(abs(faulted - table), abs=1e-12)
    if ratio == 1:
        # An exact bound stays exact through the Decimal reading.
        assert found["least_ratio"] == 1 and found["least_point"]["move_ps"] == found["least_point"]["bound_ps"]
    assert found["least_ratio"] == pytest.approx(ratio, abs=1e-12)
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")


@pytest.mark.parametrize("fault, row, column, faulted, pct, ps, bound, met", [
    ("chi_swapped", 2, 2, 84.01, 5, 2, 4, True), ("chi_swapped", 0, 0, 22.76, 5, 2, 2, True),
    ("chi_swapped", 0, 0, 22.76, 10, 2, 2.075, False),
    ("pmos_sign", 0, 0, 7.49, 5, 2, 2, True), ("pmos_sign", 0, 0, 7.49, 25, 2, 2.375, False),
])
def test_larger_bound_term(case, fault, row, column, faulted, pct, ps, bound, met):
    print(f"faults: {fault} faulted {faulted} ps at ({row}, {column}) with limits {pct}% and {ps} ps "
          f"has the bound {bound} ps")
    case.set_limits(pct, ps)
    case.set_faulted(fault, row, column, faulted)
    _, verdict = case.run()
    found = rows(verdict)[fault]
    print(show(found))
    assert verdict["limits"] == {"arc_error_pct": pct, "arc_error_ps": ps}
    assert least(found) == (row, column) and found["met"] is met
    assert found["least_point"]["bound_ps"] == pytest.approx(bound, abs=1e-12)


@pytest.mark.parametrize("first, last, point", [(22.95, 84.8, (0, 0)), (23.15, 84.4, (2, 2)), (22.95, 84.4, (0, 0))])
def test_least_over_the_table(case, first, last, point):
    print(f"faults: chi_swapped faulted {first} ps at (0, 0) and {last} ps at (2, 2) has its least ratio at {point}")
    case.set_faulted("chi_swapped", 0, 0, first)
    case.set_faulted("chi_swapped", 2, 2, last)
    status, verdict = case.run()
    found = rows(verdict)["chi_swapped"]
    print(show(found))

    # ratios 1.1 and 1.2 at the corners, every other point at 1.5 or more
    ratios = {(0, 0): (first - 20.75) / 2, (2, 2): (last - 80) / 4}
    assert least(found) == point and status == 0 and found["met"]
    assert found["least_ratio"] == pytest.approx(ratios[point], abs=1e-12)
    assert found["least_ratio"] == pytest.approx(1.1, abs=1e-12)


def change_config(old, new):
    def change(case):
        assert old in case.config
        case.config = case.config.replace(old, new)
    return change


def only_fault(text):
    def change(case):
        case.config = f'include = "{LIMITS}"\n\n[[fault]]\n{text}\n'
    return change


def set_direct(fault, key, value):
    def change(case):
        case.direct_arc(fault)[key] = value
    return change


def set_direct_entry(fault, value):
    def change(case):
        case.set_faulted(fault, 1, 2, value)
    return change


def ragged_direct(case):
    case.direct_arc("pmos_sign")["fall_transition"][2].pop()


def drop_direct(case):
    case.direct["cells"][CELL].pop("pmos_sign")


def no_direct_arc(case):
    case.direct_arc("no_relaxation")["output"] = "Q"


def longer_direct(case):
    arc = case.direct_arc("chi_swapped")
    arc["index_1"] = [5, 20, 80, 160]
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        arc[table].append([value * 2 for value in arc[table][2]])


FAULT_CASES = {
    "a direct run on another slew index": ("chi_swapped", set_direct("chi_swapped", "index_1", [5, 20, 40])),
    "a direct run on another load index": ("pmos_sign", set_direct("pmos_sign", "index_2", [0.72, 2.88, 11.5])),
    "a direct run on a longer slew index": ("chi_swapped", longer_direct),
    "a direct run with no load index": ("no_relaxation", set_direct("no_relaxation", "index_2", None)),
    "a fault with no direct run": ("pmos_sign", drop_direct),
    "a direct run with no CLK to QN arc": ("no_relaxation", no_direct_arc),
    "a null entry in a direct run": ("chi_swapped", set_direct_entry("chi_swapped", None)),
    "a string entry in a direct run": ("chi_swapped", set_direct_entry("chi_swapped", "51.19")),
    "a true entry in a direct run": ("chi_swapped", set_direct_entry("chi_swapped", True)),
    "a ragged direct run": ("pmos_sign", ragged_direct),
    "a fails of another check": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"liberty:{ITEM}"')),
    "a fails at the tt corner": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt/delay/CLK-QN/rise"')),
    "a fails between grid points": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{ITEM}/between"')),
    "a fails of kind energy": ("chi_swapped",
                               change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt_stress/energy/CLK-QN/rise"')),
    "a fails of no edge": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt_stress/delay/CLK-QN"')),
    "a fails without its check": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"{ITEM}"')),
    "a fails that is a number": ("chi_swapped", change_config(f'"arcs:{ITEM}"', "3")),
    "a fault with no patch": ("", only_fault(f'fails = "arcs:{ITEM}"')),
}


@pytest.mark.parametrize("what", FAULT_CASES)
def test_failing_fault(case, what):
    fault, change = FAULT_CASES[what]
    print(f"faults: {what} fails {fault or 'the fault'}")
    change(case)
    status, verdict = case.run()
    found = rows(verdict) if fault else {"": verdict["faults"][0]}
    row = found[fault]
    print(f"  {row['fault']}")
    assert status == 1 and verdict["verdict"] == "fail"
    assert not row["met"] and row["fault"] and row["least_ratio"] is None
    assert all(other["met"] for name, other in found.items() if name != fault)


def test_other_index_named(case):
    print("faults: a direct run on another index fails with both grids in its reason")
    set_direct("chi_swapped", "index_1", [5, 20, 40])(case)
    _, verdict = case.run()
    reason = rows(verdict)["chi_swapped"]["fault"]
    print(f"  {reason}")
    assert "index_1 (5, 20, 40) and index_2 (0.72, 2.88, 11.52)" in reason
    assert "the stress tables index_1 (5, 20, 80) and index_2 (0.72, 2.88, 11.52)" in reason


WHOLE_CASES = {
    "a configuration with no [[fault]]": lambda case: setattr(case, "config", f'include = "{LIMITS}"\n'),
    "a configuration that does not parse": lambda case: setattr(case, "config", "[[fault]\npatch = 1\n"),
    "a configuration with no limits file": change_config(f'include = "{LIMITS}"', 'include = "signoff/other.toml"'),
    "a missing limits file": change_config(LIMITS, "tests/cases/faults/missing.limits.toml"),
    "direct runs that do not parse": lambda case: case.texts.update({"direct": "[1, 2"}),
    "direct runs with NaN": lambda case: case.texts.update({"direct": '{"run": "test-faults", "cells": NaN}'}),
    "direct runs that are a list": lambda case: case.texts.update({"direct": "[]"}),
}


@pytest.mark.parametrize("what", WHOLE_CASES)
def test_failing_input(case, what):
    print(f"faults: {what} fails the check")
    WHOLE_CASES[what](case)
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and verdict["failure"] and verdict["faults"] == []


@pytest.mark.parametrize("pct, ps", [(5, '"2"'), (0, 2), (5, "nan"), (5, "true")])
def test_bad_limits(case, pct, ps):
    print(f"faults: limits {pct}% and {ps} ps fail the check")
    case.set_limits(pct, ps)
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and verdict["verdict"] == "fail" and "limits" in verdict["failure"]


def test_limits_with_no_ps(case, tmp_path):
    print("faults: a limits file with no arc_error_ps fails the check")
    path = tmp_path / "short.limits.toml"
    path.write_text("# limits\n[limits]\narc_error_pct = 5\n")
    case.config = case.config.replace(LIMITS, str(path))
    status, verdict = case.run()
    print(f"  {verdict['failure']}")
    assert status == 1 and "arc_error_ps" in verdict["failure"]


def set_tables(key, value):
    def change(case):
        case.tables[key] = value
    return change


def set_arc(key, value):
    def change(case):
        case.tables["delays"][0][key] = value
    return change


def ragged_tables(case):
    case.tables["delays"][0]["states"][0]["fall_transition"][0] = [9.75, 13.25]


def null_entry(case):
    for state in case.tables["delays"][0]["states"]:
        state["cell_rise"][2][2] = None


def string_entry(case):
    case.tables["delays"][0]["states"][1]["cell_fall"][0][1] = "22.25"


def direct_corner(case):
    case.direct["corner"] = "tt"


@pytest.mark.parametrize("what, change", [
    ("tables that do not parse", lambda case: case.texts.update({"tables": "{"})),
    ("tables with Infinity", lambda case: case.texts.update({"tables": '{"cell": "x", "delays": Infinity}'})),
    ("tables of another corner", set_tables("corner", "tt")),
    ("tables of another cell", set_tables("cell", "DFFHQNx2_ASAP7_75t_R")),
    ("tables with no CLK to QN arc", set_arc("output", "Q")),
    ("tables with a slew index of strings", set_arc("index_1", ["5", "20", "80"])),
    ("tables with a ragged table", ragged_tables),
    ("tables with a null entry", null_entry),
    ("tables with a string entry", string_entry),
    ("tables with no side states", set_arc("states", [])),
    ("direct runs of another corner", direct_corner),
])
def test_every_fault_fails(case, what, change):
    print(f"faults: {what} fail every fault")
    change(case)
    status, verdict = case.run()
    for row in verdict["faults"]:
        print(f"  {row['fault']}")
    assert status == 1 and verdict["verdict"] == "fail" and len(verdict["faults"]) == 3
    assert all(row["fault"] and not row["met"] for row in verdict["faults"])


@pytest.mark.parametrize("missing", ["config", "direct", "tables"])
def test_missing_files(case, missing):
    print(f"faults: a missing {missing} file fails the check")
    case.run()
    paths = case.paths()
    paths[missing] = case.folder / "nothing" / missing
    argv = ["--config", str(paths["config"]), "--direct", str(paths["direct"]), "--tables", str(paths["tables"]),
            "--out", str(paths["out"])]
    assert faults.main(argv) == 1
    verdict = json.loads(paths["out"].read_text())
    reasons = [verdict["failure"]] if verdict["failure"] else [row["fault"] for row in verdict["faults"]]
    for reason in reasons:
        print(f"  {reason}")
    assert verdict["verdict"] == "fail" and reasons and all("no such file" in reason for reason in reasons)


def test_duplicate_fault(case):
    print("faults: two [[fault]] entries of one name fail the second")
    block = case.config[case.config.index("[[fault]]"):].split("\n\n")[0]
    case.config += "\n" + block + "\n"
    status, verdict = case.run()
    print(f"  {verdict['faults'][3]['fault']}")
    assert status == 1 and len(verdict["faults"]) == 4
    assert verdict["faults"][3]["fault"] == "a second [[fault]] named chi_swapped"


def test_wrong_arguments(case):
    print("faults: a missing argument, or signoff's report that the check no longer reads, fails the check")
    assert faults.main(["--config", "signoff/wearsheet.toml"]) == 1
    paths = case.paths()
    argv = ["--config", str(paths["config"]), "--signoff", "build/signoff/wearsheet/report.json",
            "--direct", str(paths["direct"]), "--tables", str(paths["tables"]), "--out", str(paths["out"])]
    assert case.run(argv) == (1, None)
