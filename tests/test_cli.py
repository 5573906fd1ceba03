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
    assert sorted(starts) == [("D", "hold_rising", "fall", "data"), ("D", "hold_rising", "rise", "data"),
                              ("D", "setup_rising", "rise", "data")]
    assert starts[("D", "setup_rising", "rise", "data")] == [[1.0, 2.0], [3.0, 4.0]]
    assert fresh_starts(tmp_path, "ss", "CELL") == {}


# cells of a flow

ROOT = Path(__file__).resolve().parents[1]
RELEASE = ROOT / "flows" / "release.toml"
LIBERTY_CASE = ROOT / "tests" / "cases" / "liberty" / "DFFHQNx1_ASAP7_75t_R.json"


def test_load_flow_narrows_to_named_cells():
    print("command: a flow narrowed to two of its cells keeps those in the order given and every corner")
    from wearsheet.cli import load_flow
    whole = load_flow(RELEASE)
    assert len(whole["cells"]) == 6
    narrowed = load_flow(RELEASE, ["DLLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"])
    assert narrowed["cells"] == ["DLLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
    assert narrowed["corners"] == whole["corners"]


@pytest.mark.parametrize("flow, cell", [(RELEASE, "NOCELLx1_ASAP7_75t_R"), (ROOT / "flows" / "ci.toml", "DHLx1_ASAP7_75t_R")])
def test_load_flow_refuses_a_cell_not_in_the_flow(flow, cell):
    print(f"command: narrowing {flow.name} to {cell} fails naming the cell and the flow")
    from wearsheet.cli import FlowError, load_flow
    with pytest.raises(FlowError) as raised:
        load_flow(flow, ["DFFHQNx1_ASAP7_75t_R", cell])
    assert str(raised.value).startswith(f"{flow}: ")
    assert f"cells {cell} are not in the flow" in str(raised.value)


def test_load_flow_refuses_a_cell_named_twice():
    print("command: narrowing the release flow to one cell named twice fails, so no cell runs twice")
    from wearsheet.cli import FlowError, load_flow
    with pytest.raises(FlowError, match="named twice"):
        load_flow(RELEASE, ["DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"])


def test_cells_option_fails_cleanly(tmp_path, capsys):
    print("command: characterise with --cells naming a cell outside the flow ends with a message naming it, exit 1")
    build = tmp_path / "build"
    status = main(["characterise", "--flow", str(ROOT / "flows" / "ci.toml"), "--cells", "DLLx1_ASAP7_75t_R",
                   "--build", str(build), "--run", "test-bad"])
    assert status == 1
    assert "DLLx1_ASAP7_75t_R" in capsys.readouterr().err
    assert not build.exists()


# rebuild

def test_rebuild_writes_library(tmp_path):
    print("command: rebuild writes the tt library of the DFFHQNx1 case tables")
    out = tmp_path / "asap7_seq_R_tt.lib"
    assert main(["rebuild", "--tables", str(LIBERTY_CASE), "--corner", "tt", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("library (asap7_seq_R_tt) {") and "cell (DFFHQNx1_ASAP7_75t_R)" in text


@pytest.mark.parametrize("case", ["missing", "garbled", "left out", "corner"])
def test_rebuild_bad_input_fails_cleanly(tmp_path, capsys, case):
    print(f"command: rebuild of a {case} tables file ends with a message on stderr, exit 1 and no library")
    tables = tmp_path / "DFFHQNx1_ASAP7_75t_R.json"
    corner = "tt"
    if case == "missing":
        words = [f"{tables}: [Errno 2] No such file"]
    elif case == "garbled":
        tables.write_text(LIBERTY_CASE.read_text()[:-40])
        words = [f"{tables}: Expecting"]
    elif case == "left out":
        failing = json.loads(LIBERTY_CASE.read_text())
        failing["failed"] = [{"entry": "hold_rising D fall (6,0)", "reason": "bracket did not straddle"}]
        tables.write_text(json.dumps(failing))
        words = ["DFFHQNx1_ASAP7_75t_R", "bracket did not straddle"]
    else:
        tables.write_text(LIBERTY_CASE.read_text())
        corner = "nokit"
        words = ["unknown corner 'nokit'"]
    out = tmp_path / "out" / "asap7_seq_R_tt.lib"
    status = main(["rebuild", "--tables", str(tables), "--corner", corner, "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    for word in words:
        assert word in error
    assert not out.parent.exists()


def test_aged_plan_of_the_ci_flow():
    print("flow: the CI flow predicts both aged corners from its samples and measures tt_traps_worst_1e8 directly")
    from wearsheet.cli import aged_plan, load_flow
    _, predicted, direct = aged_plan(load_flow("flows/ci.toml"))
    print(f"  predicted {predicted}, direct {direct}")
    assert predicted == ["tt_rd_worst_1e8", "tt_traps_worst_1e8"] and direct == ["tt_traps_worst_1e8"]


def test_aged_plan_of_the_ageing_flow():
    print("flow: the ageing flow measures one aged corner directly at each of the three supplies")
    from wearsheet.cli import aged_plan, direct_of, load_flow
    _, predicted, direct = aged_plan(load_flow("flows/ageing.toml"))
    print(f"  predicted {predicted}, direct {direct}")
    assert direct == ["tt_0p63_traps_worst_1e8", "tt_traps_worst_1e8", "tt_0p77_traps_worst_1e8"]
    assert set(direct) <= set(predicted)
    assert direct_of(direct, "tt_0p63") == "tt_0p63_traps_worst_1e8" and direct_of(direct, "tt") == "tt_traps_worst_1e8"


@pytest.mark.parametrize("direct", [["tt_0p63_traps_worst_1e8"], ["tt_traps_worst_1e8", "tt_rd_worst_1e8",
                                                                  "tt_0p63_traps_worst_1e8"]])
def test_aged_plan_refuses_a_base_without_one_direct_corner(direct):
    print(f"flow: direct {direct} leaves a base of tt and tt_0p63 with none or two direct corners, and is refused")
    from wearsheet.cli import FlowError, aged_plan
    flow = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "samples": True, "direct": direct,
            "corners": ["tt", "tt_0p63", "tt_rd_worst_1e8", "tt_traps_worst_1e8", "tt_0p63_traps_worst_1e8"]}
    with pytest.raises(FlowError, match="one aged corner directly for each base"):
        aged_plan(flow)


def test_aged_plan_without_samples_measures_directly():
    print("flow: a flow without samples measures every aged corner directly and predicts none")
    from wearsheet.cli import aged_plan
    _, predicted, direct = aged_plan({"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt", "tt_rd_worst_1e8"]})
    assert predicted == [] and direct == ["tt_rd_worst_1e8"]


@pytest.mark.parametrize("extra, words", [
    ({"samples": True, "direct": []}, "measures one aged corner directly for each base"),
    ({"samples": True, "direct": ["tt_rd_worst_1e8", "tt_traps_worst_1e8"]}, "one aged corner directly for each base"),
    ({"samples": True, "direct": ["tt"]}, "each directly measured corner is an aged corner"),
    ({"samples": True, "direct": ["tt_rd_mid_1e3"]}, "each directly measured corner is an aged corner"),
    ({"direct": ["tt_traps_worst_1e8"]}, "the flow has no samples"),
    ({"samples": True, "direct": "tt_traps_worst_1e8"}, "each directly measured corner"),
])
def test_aged_plan_refuses(extra, words):
    print(f"flow: {extra} is refused with '{words}'")
    from wearsheet.cli import FlowError, aged_plan
    flow = {"cells": ["DFFHQNx1_ASAP7_75t_R"], "corners": ["tt", "tt_rd_worst_1e8", "tt_traps_worst_1e8"], **extra}
    with pytest.raises(FlowError, match=words):
        aged_plan(flow)


def test_predict_needs_a_corner_or_a_shifts_file(tmp_path, capsys):
    print("predict: neither or both of --corner and --shifts fail cleanly")
    assert main(["predict", "--build", str(tmp_path)]) == 1
    assert "give either --corner NAME or --shifts FILE" in capsys.readouterr().err
    assert main(["predict", "--build", str(tmp_path), "--corner", "tt_rd_worst_1e8", "--shifts", "x.toml"]) == 1


def test_predict_without_a_model_fails_cleanly(tmp_path, capsys):
    print("predict: a corner with no ageing model in the models folder fails with the missing file named, and "
          "writes nothing")
    build = tmp_path / "build"
    assert main(["predict", "--build", str(build), "--models", str(tmp_path / "models"), "--corner",
                 "tt_rd_worst_1e8"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert f"{tmp_path / 'models' / 'DFFHQNx1_ASAP7_75t_R' / 'ageing_tt.json'}: no such ageing model" in error
    assert not build.exists()
