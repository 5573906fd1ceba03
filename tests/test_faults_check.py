"""Planted-fault check"""

import json
from pathlib import Path

import pytest

from wearsheet.check import faults

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/faults")
CELL = "DFFHQNx1_ASAP7_75t_R"
LIMITS = "tests/cases/faults/wearsheet.limits.toml"

# item, table and (slew, load) position of each planted fault of the case
POINTS = {
    "chi_swapped": (f"{CELL}/tt_stress/delay/CLK-QN/rise", "cell_rise", 2, 2),
    "pmos_sign": (f"{CELL}/tt_stress/slew/CLK-QN/fall", "fall_transition", 0, 0),
    "no_relaxation": (f"{CELL}/tt_stress/delay/CLK-QN/fall", "cell_fall", 1, 1),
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
        self.report = json.loads((CASES / "report.json").read_text())
        self.direct = json.loads((CASES / "stress_faults.json").read_text())
        self.tables = json.loads((CASES / f"{CELL}.json").read_text())
        self.texts = {}

    def item(self, fault):
        return next(item for item in self.report["checks"]["arcs"]["items"] if item["name"] == POINTS[fault][0])

    def direct_arc(self, fault):
        return self.direct["cells"][CELL][fault][0]

    def set_faulted(self, fault, value):
        _, table, row, column = POINTS[fault]
        self.direct_arc(fault)[table][row][column] = value

    def set_limits(self, pct, ps):
        path = self.folder / "wearsheet.limits.toml"
        path.write_text(f"# limits\n[limits]\narc_error_pct = {pct}\narc_error_ps = {ps}\n")
        self.config = self.config.replace(LIMITS, str(path))

    def run(self, argv=None):
        paths = {name: self.folder / name for name in ("wearsheet.toml", "report.json", "stress_faults.json")}
        tables = self.folder / "tables"
        tables.mkdir(exist_ok=True)
        paths["wearsheet.toml"].write_text(self.config)
        for name, content in (("report.json", self.report), ("stress_faults.json", self.direct)):
            paths[name].write_text(self.texts.get(name, json.dumps(content)))
        (tables / f"{CELL}.json").write_text(self.texts.get("tables", json.dumps(self.tables)))
        out = self.folder / "out" / "faults.json"
        argv = argv or ["--config", str(paths["wearsheet.toml"]), "--signoff", str(paths["report.json"]),
                        "--direct", str(paths["stress_faults.json"]), "--tables", str(tables), "--out", str(out)]
        status = faults.main(argv)
        verdict = json.loads(out.read_text()) if out.is_file() else None
        return status, verdict


def rows(verdict):
    return {row["name"]: row for row in verdict["faults"]}


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def test_case_passes(case):
    print("faults: the case's three faults each move their item by at least twice its bound")
    status, verdict = case.run()
    assert status == 0 and verdict["verdict"] == "pass" and verdict["check"] == "faults"
    assert verdict["limits"] == {"arc_error_pct": 5, "arc_error_ps": 2} and verdict["run"] == "test-faults"
    found = rows(verdict)
    assert list(found) == ["chi_swapped", "pmos_sign", "no_relaxation"]
    expected = {"chi_swapped": (80, 11.52, 80, 90.5, 10.5, 4, 2.625),
                "pmos_sign": (5, 0.72, 9.5, 5, 4.5, 2, 2.25),
                "no_relaxation": (20, 2.88, 27.25, 33.5, 6.25, 2, 3.125)}
    for name, figures in expected.items():
        row = found[name]
        assert tuple(row[key] for key in faults.ROW_FIELDS) == pytest.approx(figures, abs=1e-12)
        assert row["met"] and row["fault"] is None and row["item"] == POINTS[name][0]
        assert row["patch"] == f"tests/faults/{name}.patch"


@pytest.mark.parametrize("fault, faulted, met", [
    ("chi_swapped", 88, True), ("chi_swapped", 87.99, False),
    ("chi_swapped", 72, True), ("chi_swapped", 72.01, False),
    ("no_relaxation", 31.25, True), ("no_relaxation", 31.24, False),
    ("no_relaxation", 23.25, True), ("no_relaxation", 23.26, False),
    ("pmos_sign", 13.5, True), ("pmos_sign", 13.49, False),
    ("pmos_sign", 5.5, True), ("pmos_sign", 5.51, False),
])
def test_twice_the_bound(case, fault, faulted, met):
    table = {"chi_swapped": 80, "no_relaxation": 27.25, "pmos_sign": 9.5}[fault]
    rule = "5%" if fault == "chi_swapped" else "2 ps"
    print(f"faults: {fault} at table {table} ps, where the {rule} term rules, faulted {faulted} ps "
          f"{'meets' if met else 'misses'} twice the bound")
    case.set_faulted(fault, faulted)
    status, verdict = case.run()
    row = rows(verdict)[fault]
    assert row["met"] is met and row["fault"] is None
    assert row["move_ps"] == pytest.approx(abs(faulted - table), abs=1e-12)
    assert (row["ratio"] >= 2) is met
    assert status == (0 if met else 1) and verdict["verdict"] == ("pass" if met else "fail")


@pytest.mark.parametrize("fault, pct, ps, bound", [
    ("chi_swapped", 5, 2, 4), ("chi_swapped", 1, 3, 3),
    ("no_relaxation", 10, 2, 2.725), ("no_relaxation", 5, 2, 2),
])
def test_larger_bound_term(case, fault, pct, ps, bound):
    print(f"faults: {fault} with limits {pct}% and {ps} ps has the bound {bound} ps")
    case.set_limits(pct, ps)
    _, verdict = case.run()
    row = rows(verdict)[fault]
    assert row["bound_ps"] == pytest.approx(bound, abs=1e-12)
    assert verdict["limits"] == {"arc_error_pct": pct, "arc_error_ps": ps}


def test_table_of_the_slowest_state(case):
    print("faults: the table value is the slowest state's, data at (80, 11.52), scan at (5, 0.72) with its "
          "smaller transition")
    _, verdict = case.run()
    found = rows(verdict)
    assert found["chi_swapped"]["table_ps"] == 80
    assert found["pmos_sign"]["table_ps"] == 9.5

    # swap the states
    states = case.tables["delays"][0]["states"]
    states.reverse()
    _, verdict = case.run()
    assert rows(verdict)["pmos_sign"]["table_ps"] == 9.5


@pytest.mark.parametrize("table_ps, agrees", [(80.01, True), (80.0101, False), (79.99, True), (79.9899, False)])
def test_report_and_tables_agree(case, table_ps, agrees):
    print(f"faults: signoff's table_ps {table_ps} against the tables' 80 ps {'agrees' if agrees else 'disagrees'}")
    case.item("chi_swapped")["table_ps"] = table_ps
    status, verdict = case.run()
    row = rows(verdict)["chi_swapped"]
    assert row["met"] is agrees and status == (0 if agrees else 1)
    if not agrees:
        print(f"  {row['fault']}")
        assert "disagree" in row["fault"]


def change_config(old, new):
    def change(case):
        assert old in case.config
        case.config = case.config.replace(old, new)
    return change


def only_fault(text):
    def change(case):
        case.config = f'include = "{LIMITS}"\n\n[[fault]]\n{text}\n'
    return change


def set_text(fault, text):
    def change(case):
        case.item(fault)["text"] = text
    return change


def drop_key(fault, key):
    def change(case):
        case.item(fault).pop(key)
    return change


def garble_tables(case):
    case.tables["delays"][0]["states"][0]["fall_transition"][0] = [9.75, 13.25]


def null_entry(case):
    for state in case.tables["delays"][0]["states"]:
        state["cell_rise"][2][2] = None


def wrong_corner(case):
    case.tables["corner"] = "tt"


def no_arc(case):
    case.tables["delays"][0]["output"] = "Q"


def null_direct(case):
    case.direct_arc("chi_swapped")["cell_rise"][0][1] = None


def no_states(case):
    case.tables["delays"][0]["states"] = []


def drop_direct(case):
    case.direct["cells"][CELL].pop("pmos_sign")


def direct_corner(case):
    case.direct["corner"] = "tt"


def off_direct_grid(case):
    # A midpoint slew kept in the tables has no direct run.
    arc = case.tables["delays"][0]
    arc["index_1"] = [5, 20, 40, 80]
    for state in arc["states"]:
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            state[table].insert(2, [value + 0.125 for value in state[table][1]])
    item = case.item("no_relaxation")
    item["text"] = item["text"].replace("at slew 20 ps", "at slew 40 ps")
    item["table_ps"] = 27.375


def duplicate_item(case):
    items = case.report["checks"]["arcs"]["items"]
    items.append(dict(case.item("pmos_sign")))


def remove_item(case):
    items = case.report["checks"]["arcs"]["items"]
    items.remove(case.item("no_relaxation"))


ITEM = f"{CELL}/tt_stress/delay/CLK-QN/rise"

FAULT_CASES = {
    "a fails of another check": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"liberty:{ITEM}"')),
    "a fails at the tt corner": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt/delay/CLK-QN/rise"')),
    "a fails between grid points": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{ITEM}/between"')),
    "a fails of kind energy": ("chi_swapped",
                               change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt_stress/energy/CLK-QN/rise"')),
    "a fails of no edge": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"arcs:{CELL}/tt_stress/delay/CLK-QN"')),
    "a fails without its check": ("chi_swapped", change_config(f'"arcs:{ITEM}"', f'"{ITEM}"')),
    "a fails that is a number": ("chi_swapped", change_config(f'"arcs:{ITEM}"', "3")),
    "an item not in the report": ("no_relaxation", remove_item),
    "an item twice in the report": ("pmos_sign", duplicate_item),
    "a text with no slew": ("chi_swapped", set_text("chi_swapped", "the table gives 80 ps at 80 ps, load 11.52 fF; x")),
    "a text with no load": ("chi_swapped", set_text("chi_swapped", "the table gives 80 ps at slew 80 ps; ngspice")),
    "a text that is not a string": ("chi_swapped", set_text("chi_swapped", None)),
    "an item with no table_ps": ("chi_swapped", drop_key("chi_swapped", "table_ps")),
    "a slew not on the grid": ("chi_swapped", set_text("chi_swapped", "the table gives 80 ps at slew 40 ps "
                                                       "(a straight ramp), load 11.52 fF; ngspice 79.6 ps")),
    "a load not on the grid": ("chi_swapped", set_text("chi_swapped", "the table gives 80 ps at slew 80 ps "
                                                       "(a straight ramp), load 5.76 fF; ngspice 79.6 ps")),
    "a midpoint with no direct run": ("no_relaxation", off_direct_grid),
    "a fault with no direct run": ("pmos_sign", drop_direct),
    "a null entry in a direct run": ("chi_swapped", null_direct),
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
    assert not row["met"] and row["fault"]
    assert all(other["met"] for name, other in found.items() if name != fault)


WHOLE_CASES = {
    "a configuration with no [[fault]]": lambda case: setattr(case, "config", f'include = "{LIMITS}"\n'),
    "a configuration that does not parse": lambda case: setattr(case, "config", "[[fault]\npatch = 1\n"),
    "a configuration with no limits file": change_config(f'include = "{LIMITS}"', 'include = "signoff/other.toml"'),
    "a missing limits file": change_config(LIMITS, "tests/cases/faults/missing.limits.toml"),
    "a report that does not parse": lambda case: case.texts.update({"report.json": "{not json"}),
    "a report with NaN": lambda case: case.texts.update({"report.json": '{"checks": NaN}'}),
    "a report with no arcs check": lambda case: case.report["checks"].pop("arcs"),
    "direct runs that do not parse": lambda case: case.texts.update({"stress_faults.json": "[1, 2"}),
    "direct runs that are a list": lambda case: case.texts.update({"stress_faults.json": "[]"}),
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


@pytest.mark.parametrize("what, change", [
    ("tables that do not parse", lambda case: case.texts.update({"tables": "{"})),
    ("tables of another corner", wrong_corner),
    ("tables with no CLK to QN arc", no_arc),
    ("tables of the wrong shape", garble_tables),
    ("tables with a null entry", null_entry),
    ("tables with no side states", no_states),
    ("direct runs of another corner", direct_corner),
])
def test_every_fault_fails(case, what, change):
    print(f"faults: {what} fail every fault")
    change(case)
    status, verdict = case.run()
    for row in verdict["faults"]:
        print(f"  {row['fault']}")
    assert status == 1 and len(verdict["faults"]) == 3
    assert all(row["fault"] and not row["met"] for row in verdict["faults"])


def test_missing_files(case, tmp_path):
    print("faults: a missing configuration, report, direct run or tables file fails")
    status, verdict = case.run()
    assert status == 0
    for name in ("wearsheet.toml", "report.json", "stress_faults.json"):
        argv = ["--config", str(tmp_path / "wearsheet.toml"), "--signoff", str(tmp_path / "report.json"),
                "--direct", str(tmp_path / "stress_faults.json"), "--tables", str(tmp_path / "tables"),
                "--out", str(tmp_path / "missing.json")]
        argv[argv.index(str(tmp_path / name))] = str(tmp_path / "nothing" / name)
        assert faults.main(argv) == 1
        verdict = json.loads((tmp_path / "missing.json").read_text())
        print(f"  {verdict['failure']}")
        assert verdict["verdict"] == "fail" and "no such file" in verdict["failure"]
    argv[argv.index(str(tmp_path / "nothing" / name))] = str(tmp_path / name)
    argv[argv.index(str(tmp_path / "tables"))] = str(tmp_path / "nothing")
    assert faults.main(argv) == 1
    assert all("no such file" in row["fault"] for row in json.loads((tmp_path / "missing.json").read_text())["faults"])


def test_duplicate_fault(case):
    print("faults: two [[fault]] entries of one name fail the second")
    block = case.config[case.config.index("[[fault]]"):].split("\n\n")[0]
    case.config += "\n" + block + "\n"
    status, verdict = case.run()
    assert status == 1 and len(verdict["faults"]) == 4
    assert verdict["faults"][3]["fault"] == "a second [[fault]] named chi_swapped"


def test_wrong_arguments():
    print("faults: a missing argument fails the check")
    assert faults.main(["--config", "signoff/wearsheet.toml"]) == 1
