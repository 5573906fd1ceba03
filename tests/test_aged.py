"""Every aged library of a cell from its committed ageing models"""

import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from test_verilog import stated

from wearsheet import aged, cli, model

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
FLOW = ROOT / "flows" / "ageing.toml"


def aged_libs(out, *options):
    return cli.main(["aged-libs", "--flow", str(FLOW), "--cells", CELL, "--out", str(out), *options])


# Names and headers

def test_names_and_headers_of_two_supplies_models_and_lifetimes(tmp_path, without_ngspice):
    print("make aged-libs at 0.63 and 0.77 V, both models, the worst workload, 1 s and 1e8 s: eight libraries, each "
          "named by its corner, with its own library name and nom_voltage, and a header naming the ageing model's "
          "run, the workload, the lifetime and the classes left out, with no ngspice on the PATH")
    out = tmp_path / "aged"
    assert aged_libs(out, "--supplies", "tt_0p63,tt_0p77", "--workloads", "worst", "--lifetimes", "1e0,1e8") == 0
    written = sorted(path.name for path in out.glob("*.lib"))
    expected = sorted(f"asap7_seq_R_{base}_{kind}_worst_{life}.lib" for base in ("tt_0p63", "tt_0p77")
                      for kind in ("rd", "traps") for life in ("1e0", "1e8"))
    print(f"  wrote {', '.join(written)}")
    assert written == expected
    for name in expected:
        path = out / name
        text = path.read_text()
        base = "tt_0p63" if "tt_0p63" in name else "tt_0p77"
        content = model.read_model(model.model_path(CELL, base))
        library = parse_liberty(text)
        print(f"  {name}: library {library.args[0]}, nom_voltage {library['nom_voltage']}, run {content['run']}")
        assert library.args == [path.stem]
        assert float(library["nom_voltage"]) == pytest.approx(0.63 if base == "tt_0p63" else 0.77)
        assert f"of run {content['run']}" in text
        assert "workload worst of workloads.toml" in text
        assert f"lifetime {'1e+08' if name.endswith('1e8.lib') else '1'} s" in text
        model_name = "trap-based" if "_traps_" in name else "reaction-diffusion"
        assert f"by the {model_name} model" in text
        if base == "tt_0p77":
            assert "hold, setup left out, since the held-out comparison" in text
            assert "setup_rising" not in text and "hold_rising" not in text
        else:
            assert "no class left out" in text
            assert "setup_rising" in text and "hold_rising" in text

    # the summary
    summary = json.loads((out / "summary.json").read_text())
    assert summary["count"] == 8 and [entry["base"] for entry in summary["supplies"]] == ["tt_0p63", "tt_0p77"]
    assert summary["supplies"][1]["left_out"] == ["hold", "setup"]
    assert all(not any(name.startswith(("setup", "hold")) for name in row["figures"])
               for row in summary["corners"] if row["base"] == "tt_0p77")
    print(f"  summary: {summary['count']} libraries in {summary['seconds']:.2f} s")


def test_every_library_of_the_card(tmp_path, without_ngspice):
    print("make aged-libs with no narrowing writes 2 models, every workload of the card, 9 lifetimes and 3 supplies, "
          "each library with its own name")
    out = tmp_path / "aged"
    assert aged_libs(out) == 0
    names = aged.chosen_workloads()
    libraries = sorted(out.glob("*.lib"))
    print(f"  workloads {', '.join(names)}: {len(libraries)} libraries")
    assert len(libraries) == 2 * len(names) * 9 * 3 >= 162
    assert len({parse_liberty(path.read_text()).args[0] for path in libraries[::17]}) == len(libraries[::17])
    assert len(list(out.glob("*.vh"))) == len(libraries)


# Refusals

@pytest.mark.parametrize("option, value, named", [
    ("--workloads", "worst,busiest", "workload 'busiest' is not in"),
    ("--lifetimes", "1e0,-1e3", "lifetime '-1e3' is refused"),
    ("--lifetimes", "1e8,forever", "lifetime 'forever' is refused"),
    ("--supplies", "tt,ss", "supply corner 'ss' has no ageing model"),
    ("--bti", "rd,atomistic", "model 'atomistic' is not rd or traps"),
])
def test_a_refused_choice_writes_nothing(tmp_path, capsys, option, value, named):
    print(f"make aged-libs {option} {value} is refused, naming it, and writes nothing")
    out = tmp_path / "aged"
    assert aged_libs(out, option, value) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {error.strip()}")
    assert named in error
    assert not out.exists()


def test_a_missing_model_writes_nothing(tmp_path, capsys):
    print("a supply whose ageing model is missing is refused with the file's name, and no library of any supply is "
          "written")
    models = tmp_path / "models" / CELL
    models.mkdir(parents=True)
    for base in ("tt_0p63", "tt"):
        (models / f"ageing_{base}.json").write_bytes(model.model_path(CELL, base).read_bytes())
    out = tmp_path / "aged"
    assert aged_libs(out, "--models", str(tmp_path / "models"), "--workloads", "worst", "--lifetimes", "1e8") == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {error.strip()}")
    assert "ageing_tt_0p77.json: no such ageing model" in error
    assert not out.exists()


def test_earlier_libraries_of_the_folder_are_cleared(tmp_path, without_ngspice):
    print("a second make aged-libs into the same folder leaves only its own libraries beside its summary")
    out = tmp_path / "aged"
    assert aged_libs(out, "--supplies", "tt", "--workloads", "mid", "--lifetimes", "1e3") == 0
    assert aged_libs(out, "--supplies", "tt", "--workloads", "best", "--lifetimes", "1e5") == 0
    names = sorted(path.name for path in out.iterdir())
    print(f"  {', '.join(names)}")
    assert names == ["asap7_seq_R_tt_rd_best_1e5.lib", "asap7_seq_R_tt_rd_best_1e5.vh", "asap7_seq_R_tt_traps_best_1e5.lib",
                     "asap7_seq_R_tt_traps_best_1e5.vh", "summary.json"]


# Degradation figures

def test_clk_to_qn_rise_at_1e8_against_the_library(tmp_path, without_ngspice):
    print("the degradation figure CLK to QN rise of the worst preset at 1e8 s and 0.70 V, at 20 ps and 2.88 fF, "
          "against the aged library's own entry read back from its text, for both models, where the fall entry "
          "differs by far more than the agreement, so that a swapped edge fails")
    out = tmp_path / "aged"
    assert aged_libs(out, "--supplies", "tt", "--workloads", "worst", "--lifetimes", "1e8") == 0
    summary = json.loads((out / "summary.json").read_text())
    assert summary["points"]["delay"] == [20.0, 2.88]
    for row in summary["corners"]:
        rise = float(stated(row["path"], CELL, "QN", "rising_edge", "cell_rise", 20.0, 2.88))
        fall = float(stated(row["path"], CELL, "QN", "rising_edge", "cell_fall", 20.0, 2.88))
        figure = row["figures"]["CLK to QN rise"]
        print(f"  {row['corner']}: figure {figure:.4f} ps, library cell_rise {rise} ps, cell_fall {fall} ps")
        assert figure == pytest.approx(rise, rel=1e-5)
        assert abs(rise - fall) > 100 * 1e-5 * rise
        assert row["figures"]["CLK to QN fall"] == pytest.approx(fall, rel=1e-5)


def test_entry_at_off_the_kit_grid_and_missing():
    print("a figure is found by its index values in a table with midpoints, and a table without the point fails")
    index_1, index_2 = [5.0, 7.5, 10.0, 20.0], [0.72, 1.44, 2.88, 4.32]
    table = [[row * 10 + column for column in range(4)] for row in range(4)]
    assert aged.entry_at(index_1, index_2, table, 20.0, 2.88, "midpoints") == 32.0
    assert aged.entry_at(index_1, index_2, table, 7.5, 1.44, "midpoints") == 11.0
    with pytest.raises(aged.AgedError, match="no entry at \\(40, 2.88\\)"):
        aged.entry_at(index_1, index_2, table, 40.0, 2.88, "midpoints")
