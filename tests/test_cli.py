"""wearsheet command"""

import json
from pathlib import Path

import pytest

from wearsheet import ageing
from wearsheet.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "flows"


@pytest.mark.parametrize("flow, words", [
    ("unknown_cell.toml", "NOCELLx1_ASAP7_75t_R"),
    ("garbled.toml", "garbled.toml"),
    ("unknown_corner.toml", "nokit_corner"),
    ("missing.toml", "missing.toml"),
    ("aged_unknown_preset.toml", "typical"),
    ("aged_zero_lifetime.toml", "lifetime 0 s is not above zero"),
    ("aged_negative_lifetime.toml", "lifetime -1e8 s is not above zero"),
    ("aged_unknown_model.toml", "tt_nokit_worst_1e8"),
    ("stress_corner.toml", "make stress-lib"),
])
def test_bad_flow_fails_cleanly(tmp_path, capsys, flow, words):
    print(f"command: a flow {flow} ends with a message naming {words}, exit 1 and an empty build folder")
    build = tmp_path / "build"
    status = main(["characterise", "--flow", str(CASES / flow), "--build", str(build), "--run", "test-bad"])
    error = capsys.readouterr().err
    assert status == 1
    assert words in error
    assert not build.exists() or not any(build.rglob("*"))


@pytest.mark.parametrize("card, words", [("garbled.toml", "garbled.toml"), ("missing_parameter.toml", "reaction_diffusion.kH2")])
def test_bad_card_fails_cleanly(tmp_path, capsys, monkeypatch, card, words):
    print(f"command: an aged flow with the card {card} ends with a message naming {words}, exit 1, nothing built")
    monkeypatch.setattr(ageing, "CARD", CASES.parent / "cards" / card)
    build = tmp_path / "build"
    status = main(["characterise", "--flow", str(CASES.parent.parent.parent / "flows" / "ci.toml"), "--build", str(build),
                   "--run", "test-bad"])
    error = capsys.readouterr().err
    assert status == 1
    assert words in error
    assert not build.exists() or not any(build.rglob("*"))


def test_aged_starts_only_from_complete_fresh_tables(tmp_path):
    print("command: an aged bisection starts from a fresh table only where every entry of it was measured")
    from wearsheet.cli import fresh_starts, tables_path
    fresh = {"constraints": [
        {"pin": "D", "timing_type": "setup_rising", "rise_constraint": [[1.0, 2.0], [3.0, 4.0]],
         "fall_constraint": [[1.0, None], [3.0, 4.0]]},
        {"pin": "D", "timing_type": "hold_rising", "rise_constraint": [[5.0, 6.0], [7.0, 8.0]],
         "fall_constraint": [[5.0, 6.0], [7.0, 8.0]]}]}
    path = tables_path(tmp_path, "tt", "CELL")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(fresh))
    starts = fresh_starts(tmp_path, "tt", "CELL")
    assert sorted(starts) == [("D", "hold_rising", "fall"), ("D", "hold_rising", "rise"), ("D", "setup_rising", "rise")]
    assert starts[("D", "setup_rising", "rise")] == [[1.0, 2.0], [3.0, 4.0]]
    assert fresh_starts(tmp_path, "ss", "CELL") == {}
