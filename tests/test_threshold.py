"""Tests of the threshold extraction"""

from pathlib import Path

import pytest

from wearsheet.bti import load_card
from wearsheet.kit import KitError
from wearsheet.runner import JobError
from wearsheet.threshold import LIMIT, STEM, STEP, ThresholdError, check_card, check_peak, read_log, thresholds

ROOT = Path(__file__).resolve().parents[1]
CARDS = [ROOT / "cards" / "bti.toml", ROOT / "cards" / "stress.toml"]
VDD = 0.70

# Stand-ins for the two devices, written to each test's own folder
# Inside a straight piece of a pwl current the tangent meets zero current at x - y / slope of its first point.
STAND_INS = {
    "peaks": [
        "bnmos dn 0 i = pwl(v(gn), 0, 0, 0.2, 0.2e-6, 0.3, 2.02e-5, 0.5, 2.04e-5, 0.6, 3.04e-5, 0.7, 3.05e-5)",
        "bpmos 0 dp i = pwl(-v(gp), 0, 0, 0.2, 0.2e-6, 0.3, 1.02e-5, 0.5, 1.04e-5, 0.6, 3.04e-5, 0.7, 3.05e-5)",
    ],
    "rising": [
        "bnmos dn 0 i = 1e-9 * exp(v(gn) / 0.05)",
        "bpmos 0 dp i = 1e-9 * exp(-v(gp) / 0.05)",
    ],
    "saturating": [
        "bnmos dn 0 i = 1e-6 * (1 - exp(-v(gn) / 0.05))",
        "bpmos 0 dp i = 1e-6 * (1 - exp(v(gp) / 0.05))",
    ],
}

# ngspice prints seven digits
PRINTED = 1e-6


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("threshold")
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("WEARSHEET_NGSPICE", raising=False)
        values = thresholds(folder)
    return values, (folder / f"{STEM}.log").read_text(errors="replace")


def stand_in(tmp_path, monkeypatch, name):
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)

    # replace the devices block
    lines = ['{% extends "threshold.sp.j2" %}', "{% block devices %}", "* stand-ins", *STAND_INS[name],
             "{% endblock %}"]
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / f"{name}.sp.j2").write_text("\n".join(lines) + "\n")
    return thresholds(tmp_path / "run", template=f"{name}.sp.j2", folders=[templates])


@pytest.mark.parametrize("path", CARDS, ids=lambda path: path.name)
def test_card_matches_extraction(extraction, path):
    values, _ = extraction
    card = load_card(path)
    for kind in values:
        stated = card.reaction_diffusion[f"vth0_{kind}"]
        print(f"{path.name}: vth0_{kind} {stated} V, extracted {values[kind]:.4f} V, "
              f"{abs(stated - values[kind]) * 1e3:.1f} mV apart, limit {LIMIT * 1e3:g} mV")
    check_card(card, values)


def test_extraction_is_a_threshold(extraction):
    values, _ = extraction
    print(f"the extracted thresholds {values} lie inside the sweep from 0 to {VDD} V")
    assert set(values) == {"nmos", "pmos"}
    assert all(0 < value < VDD for value in values.values())


def test_largest_transconductance_in_both_orders(tmp_path, monkeypatch):
    print("the tangent is taken at the larger of two plateaus of gm, first for the NMOS stand-in, second for the PMOS")
    values = stand_in(tmp_path, monkeypatch, "peaks")
    print(f"  {values}, expected nmos {0.2 - 0.2e-6 / 2e-4 - 0.025:.4f} and pmos {0.5 - 1.04e-5 / 2e-4 - 0.025:.4f}")
    assert values["nmos"] == pytest.approx(0.2 - 0.2e-6 / 2e-4 - 0.025, abs=PRINTED)
    assert values["pmos"] == pytest.approx(0.5 - 1.04e-5 / 2e-4 - 0.025, abs=PRINTED)


@pytest.mark.parametrize("name, peak", [("rising", "0.7"), ("saturating", "0.0")])
def test_peak_at_an_end_of_the_sweep_fails(tmp_path, monkeypatch, name, peak):
    print(f"a transconductance that peaks at {peak} V, an end of the sweep, fails")
    with pytest.raises(ThresholdError) as caught:
        stand_in(tmp_path, monkeypatch, name)
    print(f"  fails: {caught.value}")
    assert f"peaks at {peak} V" in str(caught.value)


@pytest.mark.parametrize("peak, inside", [(0.0, False), (STEP, True), (VDD - STEP, True), (VDD, False)])
def test_peak_limits(peak, inside):
    print(f"a peak at {peak:g} V of a sweep from 0 to {VDD} V in {STEP:g} V steps is {'kept' if inside else 'refused'}")
    if inside:
        check_peak("nmos", peak, VDD)
    else:
        with pytest.raises(ThresholdError):
            check_peak("nmos", peak, VDD)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("sign", [1, -1])
def test_card_limit(kind, sign):
    card = load_card(CARDS[0])
    stated = {other: card.reaction_diffusion[f"vth0_{other}"] for other in ("nmos", "pmos")}
    print(f"the {kind} threshold {'above' if sign > 0 else 'below'} vth0 by just under {LIMIT * 1e3:g} mV passes, "
          f"by just over fails")

    # just inside
    check_card(card, {**stated, kind: stated[kind] + sign * (LIMIT - 1e-4)})

    # just outside
    with pytest.raises(ThresholdError) as caught:
        check_card(card, {**stated, kind: stated[kind] + sign * (LIMIT + 1e-4)})
    print(f"  fails: {caught.value}")
    assert f"vth0_{kind}" in str(caught.value)


def test_garbled_value_fails(extraction):
    _, text = extraction
    print("a garbled threshold in the log fails")
    line = next(line for line in text.splitlines() if line.startswith("vth_pmos"))
    number = line.split("=")[1].strip()
    garbled = text.replace(line, line.replace(number, number.replace(".", ".1.", 1)))
    with pytest.raises(JobError) as caught:
        read_log(garbled, 0, VDD)
    print(f"  fails: {caught.value}")
    assert "vth_pmos" in str(caught.value)


@pytest.mark.parametrize("name", ["vth_nmos", "peak_pmos"])
def test_missing_value_fails(extraction, name):
    _, text = extraction
    print(f"a log with no {name} line fails")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    with pytest.raises(JobError) as caught:
        read_log(cut, 0, VDD)
    print(f"  fails: {caught.value}")
    assert name in str(caught.value)


def test_failed_exit_fails(extraction):
    _, text = extraction
    print("a log of an ngspice run that exited with status 1 fails")
    with pytest.raises(JobError) as caught:
        read_log(text, 1, VDD)
    print(f"  fails: {caught.value}")
    assert "status 1" in str(caught.value)


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("a kit root without the TT card fails before ngspice runs")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError) as caught:
        thresholds(tmp_path / "run")
    print(f"  fails: {caught.value}")
    assert "7nm_TT.pm" in str(caught.value)
    assert not (tmp_path / "run").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("an ngspice that cannot start fails")
    monkeypatch.setenv("WEARSHEET_NGSPICE", str(tmp_path / "nongspice"))
    with pytest.raises(ThresholdError) as caught:
        thresholds(tmp_path / "run")
    print(f"  fails: {caught.value}")
    assert "cannot start" in str(caught.value)


def test_unknown_corner_fails(tmp_path):
    print("an unknown corner fails")
    with pytest.raises(KitError) as caught:
        thresholds(tmp_path, corner="nocorner")
    print(f"  fails: {caught.value}")
    assert "nocorner" in str(caught.value)
