"""A planted fault moves the stress table and leaves signoff's netlist alone"""

import filecmp
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from wearsheet import ageing

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / os.environ.get("WEARSHEET_BUILD", "build")
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-fault"
CELL = "DFFHQNx1_ASAP7_75t_R"
PATCH = ROOT / "tests" / "faults" / "chi_swapped.patch"

# the specify point, 20 ps and 2.88 fF
POINT = (20.0, 2.88)


def tracked_files():
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            check=True, capture_output=True).stdout.decode()
    return [name for name in listed.split("\0") if name and (ROOT / name).is_file()]


def clock_to_output(path):
    tables = json.loads(path.read_text())
    (arc,) = [entry for entry in tables["delays"] if entry["related"] == "CLK" and entry["output"] == "QN"]
    (state,) = arc["states"]
    row, column = arc["index_1"].index(POINT[0]), arc["index_2"].index(POINT[1])
    return state["cell_rise"][row][column], state["cell_fall"][row][column]


def test_chi_swap_moves_the_table_and_not_the_netlist(tmp_path):
    print("stress fault: make stress-lib with chi swapped, on a copy, leaves build/netlist/tt_stress/ "
          "byte-identical and moves the tt_stress table")
    netlist = BUILD / "netlist" / "tt_stress"
    table = BUILD / "tables" / "tt_stress" / f"{CELL}.json"
    for path in (netlist / f"{CELL}.sp", table, BUILD / "kit" / "tt" / f"{CELL}.json"):
        assert path.is_file(), f"{path} is missing: run the flow and make stress before these checks"

    # copy the project and the parts of the build that stress-lib reads
    copy = tmp_path / "copy"
    for name in tracked_files():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for part in ("kit/tt", "netlist/tt_stress", "tables/tt_stress", "tables/tt", "fit/tt"):
        shutil.copytree(BUILD / part, copy / "build" / part)

    # plant the fault
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    # predict the stress library in the copy, with this venv
    bin_folder = Path(sys.executable).parent
    subprocess.run(["make", "stress-lib", f"BIN={bin_folder}", f"RUN={RUN}", "JOBS=2"], cwd=copy, check=True)

    # compare the netlist and the table
    same = filecmp.dircmp(netlist, copy / "build" / "netlist" / "tt_stress")
    assert not same.diff_files and not same.left_only and not same.right_only
    assert (netlist / f"{CELL}.sp").read_bytes() == (copy / "build" / "netlist" / "tt_stress" / f"{CELL}.sp").read_bytes()
    clean = clock_to_output(table)
    faulted = clock_to_output(copy / "build" / "tables" / "tt_stress" / f"{CELL}.json")
    print(f"stress fault: CLK to QN rise {clean[0]:.2f} to {faulted[0]:.2f} ps, fall {clean[1]:.2f} to {faulted[1]:.2f} ps")
    # signoff's bound of an arc item, 5% or 2 ps
    for before, after in zip(clean, faulted):
        assert abs(after - before) > max(0.05 * before, 2.0)

    # the product netlist holds the fault's hand-worked shifts
    _, faults = ageing.hand_shifts()
    record = json.loads((copy / "build" / "stress" / "ageing" / "tt_stress" / f"{CELL}.json").read_text())
    for device in record["transistors"]:
        assert abs(device["shift"] - faults["chi_swapped"][device["type"]]) < 1e-6, device
