"""Aged corners, the stress shifts and the planted faults"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wearsheet import ageing, bti, corners, kit, workload
from wearsheet.write import report

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"

# two devices of each type, of unequal fins
DEVICES = [dict(name="M0", type="nmos", nfin=2), dict(name="M1", type="nmos", nfin=1),
           dict(name="M12", type="pmos", nfin=2), dict(name="M13", type="pmos", nfin=3)]

# the product path's shifts for the stress card, printed by a copy of the package
PRODUCT = """
import json, sys
from wearsheet import ageing, bti, corners, workload
corner = corners.lookup("tt_stress")
card = bti.load_card(ageing.STRESS_CARD)
devices = json.loads(sys.argv[1])
duties = workload.duty_factors(devices, None, workload.resolve(corner.workload, card.workload), corner.vdd)
shifts = bti.shifts(card, corner.model, devices, duties, [corner.lifetime], corner.vdd, corner.temperature,
                    "DFFHQNx1_ASAP7_75t_R")
print(json.dumps([float(value) for value in shifts[0]]))
"""


def product_shifts(root):
    result = subprocess.run([sys.executable, "-c", PRODUCT, json.dumps(DEVICES)], cwd=root, check=True,
                            capture_output=True, text=True, env={"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin"})
    return json.loads(result.stdout)


def test_product_path_reproduces_the_hand_shifts():
    print("ageing: the stress card by the product path gives the shifts worked out by hand, within 1 uV")
    hand, _ = ageing.hand_shifts()
    for device, value in zip(DEVICES, product_shifts(ROOT)):
        print(f"  {device['name']} {device['type']}: model {value * 1000:.4f} mV, hand {hand[device['type']] * 1000:.4f} mV")
        assert abs(value - hand[device["type"]]) < 1e-6


@pytest.mark.parametrize("fault", ["chi_swapped", "pmos_sign", "no_relaxation"])
def test_each_patch_gives_its_hand_shifts(tmp_path, fault):
    print(f"ageing: the patch {fault} applied to a copy gives the fault's shifts worked out by hand")
    shutil.copytree(ROOT / "wearsheet", tmp_path / "wearsheet")
    shutil.copytree(ROOT / "cards", tmp_path / "cards")
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    _, faults = ageing.hand_shifts()
    for device, value in zip(DEVICES, product_shifts(tmp_path)):
        print(f"  {device['name']} {device['type']}: {value * 1000:.4f} mV")
        assert abs(value - faults[fault][device["type"]]) < 1e-6


def test_patches_say_they_are_deliberate():
    print("ageing: each planted fault's first line says it is a deliberate test bug")
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("text", ["[shifts]\npmos = -0.1\n", "[shifts]\npmos = -0.1\nnmos = 'none'\n",
                                  "[shifts\npmos = -0.1\n", "[shifts]\npmos = nan\nnmos = 0.0\n"])
def test_garbled_hand_shifts_fail(tmp_path, text):
    print(f"ageing: hand shifts {text!r} are refused")
    path = tmp_path / "shifts.toml"
    path.write_text(text)
    with pytest.raises(ageing.AgeingError):
        ageing.hand_shifts(path)


def test_missing_hand_shifts_fail(tmp_path):
    print("ageing: a missing hand-shift file is refused")
    with pytest.raises(ageing.AgeingError, match="nothing.toml"):
        ageing.hand_shifts(tmp_path / "nothing.toml")


@pytest.mark.parametrize("name, base, model, preset, lifetime", [
    ("tt_rd_worst_1e8", "tt", "reaction_diffusion", "worst", 1e8),
    ("tt_traps_worst_1e8", "tt", "traps", "worst", 1e8),
    ("tt_0p63_rd_best_1e3", "tt_0p63", "reaction_diffusion", "best", 1e3),
    ("ss_traps_nbti_half_1", "ss", "traps", "nbti_half", 1.0),
])
def test_aged_names(name, base, model, preset, lifetime):
    print(f"corners: {name} is {base}, {model}, {preset}, {lifetime:g} s")
    corner = corners.lookup(name)
    assert corners.is_aged(corner)
    assert (corner.base.name, corner.model, corner.workload, corner.lifetime) == (base, model, preset, lifetime)
    assert (corner.vdd, corner.temperature, corner.kit_tables) == (kit.CORNERS[base].vdd, kit.CORNERS[base].temperature,
                                                                   False)


@pytest.mark.parametrize("name, words", [("tt_rd_worst_0", "not above zero"), ("tt_rd_worst_-1e8", "not above zero"),
                                         ("tt_rd_worst_inf", "not above zero"), ("tt_rd_worst_soon", "not a number"),
                                         ("nokit_rd_worst_1e8", "neither"), ("tt_nokit_worst_1e8", "neither"),
                                         ("tt_worst", "neither")])
def test_bad_corner_names(name, words):
    print(f"corners: {name} is refused with '{words}'")
    with pytest.raises(kit.KitError, match=words):
        corners.lookup(name)


def test_fresh_and_stress_names():
    print("corners: tt is fresh, tt_stress is the stress card's corner at tt")
    assert not corners.is_aged(corners.lookup("tt"))
    stress = corners.lookup("tt_stress")
    assert (stress.base.name, stress.model, stress.workload, stress.lifetime) == ("tt", "reaction_diffusion",
                                                                                  "nbti_half", 1e8)


def record_of(shifts):
    return dict(cell=CELL, corner=dict(name="tt_rd_worst_1e8"),
                transistors=[dict(name=name, type=kind, duty=0.5, shift=shift) for name, kind, shift in shifts])


@pytest.mark.parametrize("order", [1, -1])
def test_shift_summary_in_both_orders(order):
    print(f"report: least and greatest shift of each type, devices in {'given' if order > 0 else 'reversed'} order")
    shifts = [("M0", "nmos", 0.004), ("M1", "nmos", 0.012), ("M2", "nmos", 0.0),
              ("M12", "pmos", -0.041), ("M13", "pmos", -0.055), ("M14", "pmos", -0.0)][::order]
    rows = {kind: (least["name"], greatest["name"]) for kind, least, greatest in report.shift_rows(record_of(shifts))}
    assert rows == {"PMOS": ("M14", "M13"), "NMOS": ("M2", "M1")}


def test_shift_summary_needs_both_types():
    print("report: a shift record with no NMOS fails")
    with pytest.raises(report.ReportError, match="no nmos"):
        report.shift_rows(record_of([("M12", "pmos", -0.04)]))


def tables_of():
    state = dict(name="data", cell_rise=[[10, 11, 12], [13, 14, 15], [16, 17, 18]],
                 rise_transition=[[1, 2, 3], [4, 5, 6], [7, 8, 9]],
                 cell_fall=[[20, 21, 22], [23, 24, 25], [26, 27, 28]],
                 fall_transition=[[1, 2, 3], [4, 5, 6], [7, 8, 9]])
    return dict(cell=CELL, corner="tt", delays=[dict(related="CLK", output="QN", index_1=[5, 20, 80],
                                                     index_2=[0.72, 2.88, 11.52], states=[state])])


def test_value_at_a_grid_point():
    print("report: CLK to QN at (20 ps, 2.88 fF) is the middle entry of each table")
    assert report.value_at(tables_of(), "CLK", "QN", "cell_rise", 20.0, 2.88) == 14
    assert report.value_at(tables_of(), "CLK", "QN", "cell_fall", 80.0, 11.52) == 28


@pytest.mark.parametrize("slew, load", [(21.0, 2.88), (20.0, 3.0)])
def test_value_off_the_grid_fails(slew, load):
    print(f"report: ({slew:g} ps, {load:g} fF) is not a grid point and fails")
    with pytest.raises(report.ReportError, match="not a grid point"):
        report.value_at(tables_of(), "CLK", "QN", "cell_rise", slew, load)


def test_stress_workload_needs_no_states():
    print("ageing: nbti_half gives every PMOS 0.5 and every NMOS 0 without a states run")
    card = bti.load_card(ageing.STRESS_CARD)
    duties = workload.duty_factors(DEVICES, None, workload.resolve("nbti_half", card.workload), 0.7)
    assert duties == {"M0": 0.0, "M1": 0.0, "M12": 0.5, "M13": 0.5}
