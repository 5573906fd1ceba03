"""Netlist rewrite tests"""

from pathlib import Path

import pytest

from wearsheet import netlist
from wearsheet.netlist import NetlistError

PAIR = (Path(__file__).parent / "cases" / "netlist" / "pair.sp").read_text()


def rewritten(shifts=None):
    return netlist.rewrite(PAIR, shifts).splitlines()


def starting(lines, name):
    return [line for line in lines if line.split() and line.split()[0] == name]


def test_transistors():
    print("transistors of the pair: names, types, models, fins and nodes in kit order")
    devices = netlist.transistors(PAIR)
    assert [device["name"] for device in devices] == ["M0", "M1"]
    assert devices[0] == {"name": "M0", "type": "nmos", "model": "nmos_rvt", "nfin": 2,
                          "drain": "Y", "gate": "N_M0_g", "source": "VSS", "bulk": "VSS"}
    assert devices[1] == {"name": "M1", "type": "pmos", "model": "pmos_rvt", "nfin": 3,
                          "drain": "Y", "gate": "N_M1_g", "source": "VDD", "bulk": "VDD"}


def test_ports():
    print("ports of the pair in subckt order")
    assert netlist.ports(PAIR, "PAIR") == ["VSS", "VDD", "A", "Y"]
    with pytest.raises(NetlistError, match="NOPAIR"):
        netlist.ports(PAIR, "NOPAIR")


def test_prefix_and_width():
    print("rewrite: an N prefix on each device, no W= and no $ field on any line")
    lines = rewritten()
    assert starting(lines, "NM0") == ["NM0 Y N_M0_g_bti_M0 VSS VSS nmos_rvt L=2e-08 nfin=2"]
    assert starting(lines, "NM1") == ["NM1 Y N_M1_g_bti_M1 VDD VDD pmos_rvt L=2e-08 nfin=3"]
    assert not starting(lines, "M0") and not starting(lines, "M1")
    assert not any("w=" in line.lower() for line in lines)
    assert not any("$" in line for line in lines)


def test_resistor_floor():
    print("rewrite: 0.04 and 49.9m ohm become 0.05, 0.06 and 50.1m ohm stay as written")
    lines = rewritten()
    assert starting(lines, "r1") == ["r1 1 2 0.05"]
    assert starting(lines, "r3") == ["r3 2 4 0.05"]
    assert starting(lines, "r2") == ["r2 1 3 0.06"]
    assert starting(lines, "r4") == ["r4 3 5 50.1m"]


def test_gate_sources():
    print("rewrite: one gate source a transistor, the given signed shift on M1, 0 on M0, gate moved")
    lines = rewritten({"M1": -0.0375})
    assert starting(lines, "VBTI_M0") == ["VBTI_M0 N_M0_g N_M0_g_bti_M0 DC 0.0"]
    assert starting(lines, "VBTI_M1") == ["VBTI_M1 N_M1_g N_M1_g_bti_M1 DC -0.0375"]
    assert len([line for line in lines if line.startswith("VBTI_")]) == 2

    # the other sign is kept as well
    lines = rewritten({"M0": 0.02, "M1": 0.01})
    assert starting(lines, "VBTI_M0") == ["VBTI_M0 N_M0_g N_M0_g_bti_M0 DC 0.02"]
    assert starting(lines, "VBTI_M1") == ["VBTI_M1 N_M1_g N_M1_g_bti_M1 DC 0.01"]


def test_fresh_is_zero():
    print("rewrite: a netlist without shifts carries every gate source at 0 V")
    lines = rewritten()
    assert [line.split()[-1] for line in lines if line.startswith("VBTI_")] == ["0.0", "0.0"]


def test_other_lines():
    print("rewrite: a title comment first, other lines kept apart from joining and $ fields")
    lines = rewritten()
    assert lines[0].startswith("* Written by wearsheet from the kit's netlist")
    assert ".subckt PM_PAIR%A vss 1 2 3 4 5" in lines
    assert ".subckt PAIR VSS VDD A Y" in lines
    assert "* VSS VSS" in lines
    assert "c1 1 vss 0.0012f" in lines
    assert "cc_1 N_A_4 Y 0.00054081f" in lines
    assert "x_PM_PAIR%A vss A N_M0_g N_M1_g N_A_4 N_A_5 PM_PAIR%A" in lines
    assert lines.count(".ends") == 2
    assert not any(line.startswith("+") for line in lines)


def test_source_named():
    print("rewrite: the title names the kit file when it is given")
    assert netlist.rewrite(PAIR, source="kit.sp").splitlines()[0] == "* Written by wearsheet from the kit's netlist kit.sp"


@pytest.mark.parametrize("shifts, message", [
    ({"M2": 0.01}, "M2"),
    ({"M0": "high"}, "not a number"),
    ({"M0": float("nan")}, "nan"),
    ({"M1": float("-inf")}, "inf"),
])
def test_bad_shifts(shifts, message):
    print(f"rewrite refuses shifts {shifts}")
    with pytest.raises(NetlistError, match=message):
        netlist.rewrite(PAIR, shifts)


@pytest.mark.parametrize("line, message", [
    ("M5 Y N_M5_g VSS VSS", "fewer than six"),
    ("M5 Y N_M5_g VSS VSS diode_rvt L=2e-08 nfin=1", "neither nmos nor pmos"),
    ("M5 Y N_M5_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08", "no nfin"),
    ("M5 Y N_M5_g VSS VSS nmos_rvt L=2e-08 nfin=two", "nfin 'two'"),
    ("M5 Y N_M5_g VSS VSS nmos_rvt L=2e-08 nfin=0", "nfin 0"),
    ("r9 1 2 fast $X=0.1", "not a number"),
    ("r9 1 2", "fewer than four"),
    ("M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2", "twice"),
])
def test_garbled_lines(line, message):
    print(f"rewrite refuses a subcircuit with the line '{line}'")
    garbled = PAIR.replace("cc_1 N_A_4", f"{line}\ncc_1 N_A_4")
    with pytest.raises(NetlistError, match=message):
        netlist.rewrite(garbled)


def test_leading_continuation():
    print("a continuation line with nothing before it is refused")
    with pytest.raises(NetlistError, match="continuation"):
        netlist.rewrite("+ N_A_5 PM_PAIR%A\n" + PAIR)


@pytest.mark.parametrize("text, value", [
    ("0.05", 0.05), ("50m", 0.05), ("1e-05", 1e-05), ("2.88f", 2.88e-15), ("1meg", 1e6), ("3.22357", 3.22357),
])
def test_numbers(text, value):
    print(f"SPICE number {text} reads as {value}")
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["fast", "1.2.3", "", "--1"])
def test_bad_numbers(text):
    print(f"SPICE number '{text}' is refused")
    with pytest.raises(NetlistError):
        netlist.spice_number(text)
