"""Specify values and limit includes against their Liberty files"""

import contextlib
import io
import json
from pathlib import Path

import pytest

from wearsheet.check import specify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specify"
FRESH = CASES / "asap7_seq_R_tt.lib"
AGED = CASES / "asap7_seq_R_tt_rd_worst_1e8.lib"
SDFH = CASES / "SDFHx1_asap7_seq_R_tt.lib"
X3 = CASES / "DFFHQNx3_asap7_seq_R_tt.lib"
NO_SETUP = CASES / "asap7_seq_R_tt_rd_worst_1e8_no_setup.lib"
MIDPOINTS = CASES / "asap7_seq_R_tt_midpoints.lib"
MODEL = CASES / "DFFHQNx1.v"
SDFH_MODEL = CASES / "SDFHx1.v"
X3_MODEL = CASES / "DFFHQNx3.v"
FRESH_INCLUDE = CASES / "asap7_seq_R_tt.vh"
AGED_INCLUDE = CASES / "asap7_seq_R_tt_rd_worst_1e8.vh"
DFF = "DFFHQNx1_ASAP7_75t_R"

RISE = "the library's cell_rise of rising_edge CLK to QN at (20, 2.88) is 66.6862"
SETUP_FALL = "the library's fall_constraint of setup_rising D to CLK at (20, 20) is 0.765625"
AGED_SETUP_FALL = "the library's fall_constraint of setup_rising D to CLK at (20, 20) is 2.47167"

# lines of the aged include
CHECKS_SETUP_0 = (f"{DFF}_checks_setup 1", f"{DFF}_checks_setup 0")
AGED_SETUP_RISE_LINE = f"`define {DFF}_setup_D_CLK_rise 9.43931\n"
AGED_SETUP_FALL_LINE = f"`define {DFF}_setup_D_CLK_fall 2.47167\n"


def run(tmp_path, models=(), includes=(), argv=None):
    """Run the check as the command does, echo its lines, and give its status, verdict and lines"""
    if argv is None:
        argv = []
        for model, library in models:
            argv += ["--model", str(model), str(library)]
        for include, library in includes:
            argv += ["--include", str(include), str(library)]
    out = tmp_path / "specify.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = specify.main(argv + ["--out", str(out)])
    lines = printed.getvalue().splitlines()
    for line in lines:
        print(f"  {line}")
    verdict = json.loads(out.read_text()) if out.is_file() else None
    return status, verdict, lines


def variant(tmp_path, correct, label, *changes):
    """Write the correct case with each change made in it into tmp_path, named by the label, and give its path"""
    text = correct.read_text()
    for old, new in changes:
        assert old != new, f"{old!r} is no change"
        assert text.count(old) == 1, f"{old!r} stands {text.count(old)} times in {correct}, not once"
        text = text.replace(old, new)
    path = tmp_path / f"{correct.stem}_{label}{correct.suffix}"
    path.write_text(text)
    return path


def failures(verdict):
    return [failure for row in verdict["models"] + verdict["includes"] for failure in row["failures"]]


def fails_once(tmp_path, reason, models=(), includes=()):
    """Run a case that must fail on one reason alone, and check that reason"""
    status, verdict, lines = run(tmp_path, models, includes)
    assert status == 1
    assert verdict["verdict"] == "fail"
    found = failures(verdict)
    assert len(found) == 1, found
    assert found[0].endswith(reason), found[0]

    # The printed line names the judged file once, before its reasons.
    assert found[0].split(": ", 1)[1] in lines[0]
    return found[0]


# Correct files

def test_correct_model_and_includes_pass(tmp_path):
    print("the hand-written DFFHQNx1 model passes against the fresh library, and each include against its own "
          "library, with every value equal as text")
    status, verdict, lines = run(tmp_path, models=[(MODEL, FRESH)],
                                 includes=[(FRESH_INCLUDE, FRESH), (AGED_INCLUDE, AGED)])
    assert status == 0
    assert verdict["verdict"] == "pass" and verdict["failure"] is None
    model, = verdict["models"]
    assert model["cell"] == DFF
    assert len(model["compared"]) == 6 + 7
    assert all(row["equal"] for row in model["compared"])
    for row in verdict["includes"]:
        assert len(row["compared"]) == 7 and all(item["equal"] for item in row["compared"])
    assert len(lines) == 4
    assert lines[-1] == "specify: pass, 3 files"

    # the aged include's setup value is the aged entry
    setup = next(row for row in verdict["includes"][1]["compared"] if row["name"] == f"{DFF}_setup_D_CLK_fall")
    print(f"  aged setup_D_CLK_fall {setup['written']}, {setup['entry']}")
    assert setup["entry"] == AGED_SETUP_FALL


# One table entry off

NEIGHBOURS = [("3_2", "(3,2)"), ("1_2", "(1,2)"), ("2_3", "(2,3)"), ("2_1", "(2,1)")]
RISE_NEIGHBOURS = {"3_2": "72.3343", "1_2": "63.69", "2_3": "80.3603", "2_1": "58.4533"}
SETUP_NEIGHBOURS = {"3_2": "4.76562", "1_2": "-1.73438", "2_3": "-5.58203", "2_1": "3.44531"}
AGED_NEIGHBOURS = {"3_2": "8.45091", "1_2": "-0.195303", "2_3": "-3.68535", "2_1": "5.99075"}


@pytest.mark.parametrize("place, point", NEIGHBOURS)
def test_delay_off_by_one_entry(tmp_path, place, point):
    value = RISE_NEIGHBOURS[place]
    print(f"tpd_CLK_QN_rise at the cell_rise entry {point}, {value}, in place of (2,2) fails and names the entry")
    model = variant(tmp_path, MODEL, f"tpd_CLK_QN_rise_{value}",
                    ("tpd_CLK_QN_rise = 66.6862;", f"tpd_CLK_QN_rise = {value};"))
    fails_once(tmp_path, f"specparam tpd_CLK_QN_rise is {value}, and {RISE}", models=[(model, FRESH)])


@pytest.mark.parametrize("place, point", NEIGHBOURS)
def test_constraint_off_by_one_entry(tmp_path, place, point):
    value = SETUP_NEIGHBOURS[place]
    print(f"tsetup_D_CLK_fall at the setup fall_constraint entry {point}, {value}, in place of (2,2) fails and "
          "names the entry")
    model = variant(tmp_path, MODEL, f"tsetup_D_CLK_fall_{value}",
                    ("tsetup_D_CLK_fall = 0.765625;", f"tsetup_D_CLK_fall = {value};"))
    fails_once(tmp_path, f"specparam tsetup_D_CLK_fall is {value}, and {SETUP_FALL}", models=[(model, FRESH)])


@pytest.mark.parametrize("place, point", NEIGHBOURS)
def test_include_off_by_one_entry(tmp_path, place, point):
    value = AGED_NEIGHBOURS[place]
    print(f"the aged include's setup_D_CLK_fall at the entry {point}, {value}, in place of (2,2) fails and names "
          "the entry")
    include = variant(tmp_path, AGED_INCLUDE, f"setup_D_CLK_fall_{value}",
                      (f"{DFF}_setup_D_CLK_fall 2.47167", f"{DFF}_setup_D_CLK_fall {value}"))
    fails_once(tmp_path, f"`{DFF}_setup_D_CLK_fall is {value}, and {AGED_SETUP_FALL}", includes=[(include, AGED)])


# Exact text

@pytest.mark.parametrize("value", ["0.765626", "0.7656250"], ids=["digit", "form"])
def test_value_one_digit_off_or_in_another_form(tmp_path, value):
    print(f"tsetup_D_CLK_fall written {value} against the library's 0.765625 fails, equal as a number or not")
    model = variant(tmp_path, MODEL, f"tsetup_D_CLK_fall_{value}",
                    ("tsetup_D_CLK_fall = 0.765625;", f"tsetup_D_CLK_fall = {value};"))
    fails_once(tmp_path, f"specparam tsetup_D_CLK_fall is {value}, and {SETUP_FALL}", models=[(model, FRESH)])


def test_fresh_default_one_digit_off(tmp_path):
    print("the model's fresh default of setup_D_CLK_fall one digit off fails, its specparam right")
    model = variant(tmp_path, MODEL, "default_setup_D_CLK_fall_0.765626",
                    (f"{DFF}_setup_D_CLK_fall 0.765625", f"{DFF}_setup_D_CLK_fall 0.765626"))
    fails_once(tmp_path, f"`{DFF}_setup_D_CLK_fall is 0.765626, and {SETUP_FALL}", models=[(model, FRESH)])


# Specify block and its specparams

def test_missing_specify_block(tmp_path):
    print("a model with no specify block fails")

    # cut the lines from specify to endspecify
    text = MODEL.read_text()
    block = text[text.index("  specify\n"):text.index("  endspecify\n") + len("  endspecify\n")]
    model = variant(tmp_path, MODEL, "without_specify", (block, ""))
    fails_once(tmp_path, f"module {DFF} has no specify block", models=[(model, FRESH)])


def test_missing_specparam(tmp_path):
    print("a model without thold_D_CLK_fall fails and names the entry it lacks")
    model = variant(tmp_path, MODEL, "without_thold_D_CLK_fall", ("    specparam thold_D_CLK_fall = 11.8203;\n", ""))
    fails_once(tmp_path, "specparam thold_D_CLK_fall is not given, and the library's fall_constraint of hold_rising "
                         "D to CLK at (20, 20) is 11.8203",
               models=[(model, FRESH)])


def test_specparam_that_names_no_entry(tmp_path):
    print("a model with tpd_D_QN_rise, which names no entry of the library, fails")
    fall = "    specparam tpd_CLK_QN_fall = 66.9104;\n"
    model = variant(tmp_path, MODEL, "with_tpd_D_QN_rise", (fall, fall + "    specparam tpd_D_QN_rise = 66.6862;\n"))
    fails_once(tmp_path, f"specparam tpd_D_QN_rise is declared, and it names no entry of {DFF} in {FRESH}",
               models=[(model, FRESH)])


def test_unguarded_default(tmp_path):
    print("a model whose fresh default stands outside its `ifndef block fails, since an include could not set it")
    default = f"`define {DFF}_setup_D_CLK_fall 0.765625\n"
    model = variant(tmp_path, MODEL, "unguarded_setup_D_CLK_fall",
                    (f"`ifndef {DFF}_setup_D_CLK_fall\n{default}`endif\n", default))
    fails_once(tmp_path, f"`define {DFF}_setup_D_CLK_fall stands outside an `ifndef {DFF}_setup_D_CLK_fall block, "
                         "so an include cannot set it",
               models=[(model, FRESH)])


def test_model_checks_default(tmp_path):
    print("a model whose fresh default of checks_setup is 0, where the fresh library holds setup, fails")
    model = variant(tmp_path, MODEL, "checks_setup_0", (f"{DFF}_checks_setup 1", f"{DFF}_checks_setup 0"))
    fails_once(tmp_path, f"`{DFF}_checks_setup is 0, and the library holds setup of {DFF}", models=[(model, FRESH)])


def test_model_of_a_cell_the_library_lacks(tmp_path):
    print("the DFFHQNx1 model held to the SDFHx1 library fails, its module no cell of that library")
    fails_once(tmp_path, f"module {DFF} is no cell of {SDFH}, whose cells are SDFHx1_ASAP7_75t_R",
               models=[(MODEL, SDFH)])


# Another library

@pytest.mark.parametrize("include, library, written, named", [
    (FRESH_INCLUDE, AGED, "asap7_seq_R_tt", "asap7_seq_R_tt_rd_worst_1e8"),
    (AGED_INCLUDE, FRESH, "asap7_seq_R_tt_rd_worst_1e8", "asap7_seq_R_tt"),
])
def test_include_of_another_library(tmp_path, include, library, written, named):
    print(f"the include of {written} held to the library {named} fails on its limits name and on every value")
    status, verdict, lines = run(tmp_path, includes=[(include, library)])
    assert status == 1
    found = failures(verdict)
    assert f'{include}: `{DFF}_limits is "{written}", and the library\'s name is {named}' in found
    setup = [failure for failure in found if f"`{DFF}_setup_D_CLK_fall is " in failure]
    assert len(setup) == 1
    assert len(found) == 5


def test_model_held_to_the_aged_library(tmp_path):
    print("the fresh model held to the aged library fails on its limits name and on each specparam and default")
    status, verdict, lines = run(tmp_path, models=[(MODEL, AGED)])
    assert status == 1
    found = failures(verdict)
    assert f"{MODEL}: specparam tpd_CLK_QN_rise is 66.6862, and the library's cell_rise of rising_edge CLK to QN at " \
           "(20, 2.88) is 76.1962" in found
    assert len(found) == 6 + 5


# A library without setup

def test_include_without_setup_passes_with_checks_0(tmp_path):
    print("an include with checks_setup 0 and no setup value passes against the library without setup")
    include = variant(tmp_path, AGED_INCLUDE, "checks_setup_0_without_setup_values", CHECKS_SETUP_0,
                      (AGED_SETUP_RISE_LINE + AGED_SETUP_FALL_LINE, ""))
    status, verdict, lines = run(tmp_path, includes=[(include, NO_SETUP)])
    assert status == 0
    checks = {row["name"]: row["written"] for row in verdict["includes"][0]["compared"]}
    assert checks[f"{DFF}_checks_setup"] == "0" and checks[f"{DFF}_checks_hold"] == "1"
    assert not any("_setup_D_" in name for name in checks)


def test_include_without_setup_fails_with_checks_1(tmp_path):
    print("an include with checks_setup 1 against the library without setup fails")
    include = variant(tmp_path, AGED_INCLUDE, "without_setup_values", (AGED_SETUP_RISE_LINE + AGED_SETUP_FALL_LINE, ""))
    fails_once(tmp_path, f"`{DFF}_checks_setup is 1, and the library holds no setup of {DFF}",
               includes=[(include, NO_SETUP)])


def test_include_without_setup_fails_with_a_setup_value(tmp_path):
    print("an include with checks_setup 0 that keeps a setup value fails against the library without setup")
    include = variant(tmp_path, AGED_INCLUDE, "checks_setup_0_without_setup_D_CLK_fall", CHECKS_SETUP_0,
                      (AGED_SETUP_FALL_LINE, ""))
    fails_once(tmp_path, f"`{DFF}_setup_D_CLK_rise is defined, and the library holds no setup of {DFF}",
               includes=[(include, NO_SETUP)])


def test_full_aged_include_against_the_library_without_setup(tmp_path):
    print("the include of the whole aged library fails against its copy without setup, on checks and each value")
    status, verdict, lines = run(tmp_path, includes=[(AGED_INCLUDE, NO_SETUP)])
    assert status == 1
    assert len(failures(verdict)) == 3


# Conditions

def test_conditional_groups_pass(tmp_path):
    print("the SDFHx1 model, each conditional group's value named by its [[state]], passes")
    status, verdict, lines = run(tmp_path, models=[(SDFH_MODEL, SDFH)])
    assert status == 0
    names = {row["name"] for row in verdict["models"][0]["compared"]}
    assert "tsetup_SE_CLK_fall_se_d_high" in names and "tsetup_SE_CLK_fall" not in names
    assert len(names) == 26 + 27


def test_conditional_value_of_the_other_condition(tmp_path):
    print("tsetup_SE_CLK_fall_se_d_high at the value of the other condition fails and names its when")
    model = variant(tmp_path, SDFH_MODEL, "tsetup_SE_CLK_fall_se_d_high_10.1125",
                    ("tsetup_SE_CLK_fall_se_d_high = 37.468;", "tsetup_SE_CLK_fall_se_d_high = 10.1125;"))
    fails_once(tmp_path, "specparam tsetup_SE_CLK_fall_se_d_high is 10.1125, and the library's fall_constraint of "
                         "setup_rising SE to CLK when D & !SI at (20, 20) is 37.468",
               models=[(model, SDFH)])


def test_greater_group_has_no_specparam(tmp_path):
    print("a specparam of the group without a when, beside the conditional groups, fails")
    high = "    specparam tsetup_SE_CLK_fall_se_d_high = 37.468;\n"
    model = variant(tmp_path, SDFH_MODEL, "with_tsetup_SE_CLK_fall",
                    (high, high + "    specparam tsetup_SE_CLK_fall = 37.468;\n"))
    fails_once(tmp_path, f"specparam tsetup_SE_CLK_fall is declared, and it names no entry of SDFHx1_ASAP7_75t_R "
                         f"in {SDFH}",
               models=[(model, SDFH)])


# Stated load and midpoints

def test_stated_load_of_a_load_factor(tmp_path):
    print("DFFHQNx3 passes at its stated load of 5.76 fF and fails at the header's 2.88 fF")
    status, verdict, lines = run(tmp_path, models=[(X3_MODEL, X3)])
    assert status == 0

    # take both delays at 2.88 fF
    model = variant(tmp_path, X3_MODEL, "tpd_CLK_QN_rise_72.0428_fall_79.7938",
                    ("tpd_CLK_QN_rise = 79.8327;", "tpd_CLK_QN_rise = 72.0428;"),
                    ("tpd_CLK_QN_fall = 88.1055;", "tpd_CLK_QN_fall = 79.7938;"))
    status, verdict, lines = run(tmp_path, models=[(model, X3)])
    assert status == 1
    assert failures(verdict) == [
        f"{model}: specparam tpd_CLK_QN_rise is 72.0428, and the library's cell_rise of rising_edge CLK to QN at "
        "(20, 5.76) is 79.8327",
        f"{model}: specparam tpd_CLK_QN_fall is 79.7938, and the library's cell_fall of rising_edge CLK to QN at "
        "(20, 5.76) is 88.1055",
    ]


def test_table_with_midpoints(tmp_path):
    print("with a midpoint row and column in a table of its own template, as the writer gives it, the stated point "
          "is read from the kit's grid and found by its index values, not at position (2,2) or index 2 of the "
          "table's template")
    status, verdict, lines = run(tmp_path, models=[(MODEL, MIDPOINTS)])
    assert status == 0

    # take the entry at position (2,2), which is (10, 2.16)
    model = variant(tmp_path, MODEL, "tpd_CLK_QN_rise_59.57",
                    ("tpd_CLK_QN_rise = 66.6862;", "tpd_CLK_QN_rise = 59.57;"))
    fails_once(tmp_path, f"specparam tpd_CLK_QN_rise is 59.57, and {RISE}", models=[(model, MIDPOINTS)])


# Missing and garbled inputs

@pytest.mark.parametrize("role", ["model", "include", "library of a model", "library of an include"])
def test_missing_file(tmp_path, role):
    print(f"a missing {role} fails with its name")
    missing = tmp_path / "absent.file"
    pairs = {"model": dict(models=[(missing, FRESH)]), "include": dict(includes=[(missing, FRESH)]),
             "library of a model": dict(models=[(MODEL, missing)]),
             "library of an include": dict(includes=[(FRESH_INCLUDE, missing)])}
    fails_once(tmp_path, f"{missing}: no such file", **pairs[role])


def test_unreadable_file(tmp_path):
    print("a model that is not text fails with its reason")
    model = tmp_path / "binary.v"
    model.write_bytes(b"\xff\xfe\x00module")
    found = fails_once(tmp_path, "", models=[(model, FRESH)])
    assert found.startswith(f"{model}: ") and "codec" in found


def test_garbled_liberty(tmp_path):
    print("a Liberty file that liberty-parser cannot parse fails, for a model and for an include")
    garbled = CASES / "garbled.lib"
    status, verdict, lines = run(tmp_path, models=[(MODEL, garbled)], includes=[(FRESH_INCLUDE, garbled)])
    assert status == 1
    found = failures(verdict)
    assert len(found) == 2 and all(failure.startswith(f"{garbled}: does not parse: ") for failure in found)


def test_library_entry_not_a_number(tmp_path):
    print("a library whose stated entry is not a number fails")
    library = CASES / "asap7_seq_R_tt_not_number.lib"
    fails_once(tmp_path, f"{library}: {DFF} cell_fall of rising_edge CLK to QN at (20, 2.88) is '66.9l04', not a "
                         "number", models=[(MODEL, library)])


def test_library_with_no_cell(tmp_path):
    print("a library with no cell fails")
    library = CASES / "no_cell.lib"
    fails_once(tmp_path, f"{library}: no cell", includes=[(FRESH_INCLUDE, library)])


def test_garbled_verilog_number(tmp_path):
    print("a garbled number in a model and in an include fails as not a number")
    model = variant(tmp_path, MODEL, "tpd_CLK_QN_rise_66.68.62",
                    ("tpd_CLK_QN_rise = 66.6862;", "tpd_CLK_QN_rise = 66.68.62;"))
    fails_once(tmp_path, f"specparam tpd_CLK_QN_rise is '66.68.62', not a number, and {RISE}", models=[(model, FRESH)])

    include = variant(tmp_path, AGED_INCLUDE, "hold_D_CLK_fall_11.0.83",
                      (f"{DFF}_hold_D_CLK_fall 11.083", f"{DFF}_hold_D_CLK_fall 11.0.83"))
    fails_once(tmp_path, f"`{DFF}_hold_D_CLK_fall is '11.0.83', not a number, and the library's fall_constraint of "
                         "hold_rising D to CLK at (20, 20) is 11.083",
               includes=[(include, AGED)])


def test_include_missing_a_macro(tmp_path):
    print("an include without hold_D_CLK_fall fails, the library's entry not covered")
    include = variant(tmp_path, AGED_INCLUDE, "without_hold_D_CLK_fall",
                      (f"`define {DFF}_hold_D_CLK_fall 11.083\n", ""))
    fails_once(tmp_path, f"`{DFF}_hold_D_CLK_fall is not given, and the library's fall_constraint of hold_rising D "
                         "to CLK at (20, 20) is 11.083",
               includes=[(include, AGED)])


def test_include_macro_that_names_no_entry(tmp_path):
    print("an include with a macro that names no entry fails")
    include = variant(tmp_path, AGED_INCLUDE, "with_setup_D_CLK_rise_se_low",
                      (AGED_SETUP_RISE_LINE, AGED_SETUP_RISE_LINE + f"`define {DFF}_setup_D_CLK_rise_se_low 9.43931\n"))
    fails_once(tmp_path, f"`{DFF}_setup_D_CLK_rise_se_low is defined, and it names no entry of {AGED}",
               includes=[(include, AGED)])


# Names given twice

def test_specparam_given_twice(tmp_path):
    print("a specparam declared twice fails, though both values are right")
    setup = "    specparam tsetup_D_CLK_fall = 0.765625;\n"
    model = variant(tmp_path, MODEL, "tsetup_D_CLK_fall_twice", (setup, setup + setup))
    fails_once(tmp_path, f"specparam tsetup_D_CLK_fall of module {DFF} is declared twice", models=[(model, FRESH)])


def test_macro_given_twice(tmp_path):
    print("a macro defined twice in an include fails, though both values are right")
    hold = f"`define {DFF}_hold_D_CLK_rise -2.68228\n"
    include = variant(tmp_path, AGED_INCLUDE, "hold_D_CLK_rise_twice", (hold, hold + hold))
    fails_once(tmp_path, f"`{DFF}_hold_D_CLK_rise is defined twice", includes=[(include, AGED)])


def test_file_given_twice(tmp_path):
    print("the same model given twice fails")
    status, verdict, lines = run(tmp_path, models=[(MODEL, FRESH), (MODEL, FRESH)])
    assert status == 1
    assert lines[0] == f"specify: {MODEL}: given twice as a model of {FRESH}"
    assert verdict["failure"].startswith(f"{MODEL}: given twice")


# Arguments

def test_nothing_given(tmp_path):
    print("a check with no model and no include fails")
    status, verdict, lines = run(tmp_path, argv=[])
    assert status == 1
    assert verdict["failure"] == "no model or include given"
    assert lines[-1] == "specify: fail, no model or include given"


def test_model_without_its_library(tmp_path):
    print("--model with one file and no library is a failed check, not an exit")
    status, verdict, lines = run(tmp_path, argv=["--model", str(MODEL)])
    assert status == 1 and verdict is None
    assert lines[0].startswith("specify: fail, wearsheet check specify: ")


def test_library_in_other_units(tmp_path):
    print("a library whose time_unit is 1ns fails, since the stated point is in ps")
    library = CASES / "asap7_seq_R_tt_ns.lib"
    fails_once(tmp_path, f"{library}: time_unit is ['1ns'], not 1ps", models=[(MODEL, library)])


# Finding the stated point

@pytest.mark.parametrize("written, found", [("20.00001", True), ("20.00003", False), ("19.99997", False)])
def test_stated_point_just_inside_and_past_the_index_tolerance(written, found):
    print(f"an index value of {written} is the stated point 20 within a relative 1e-6: {found}")
    index = [("10", 10.0), (written, float(written)), ("40", 40.0)]
    if found:
        assert specify.position(index, 20.0, "case", "index_1") == 1
    else:
        with pytest.raises(specify.SpecifyError, match=r"holds the stated point 20 0 times, not once"):
            specify.position(index, 20.0, "case", "index_1")


@pytest.mark.parametrize("library, names", [
    (CASES / "ICGx1_asap7_seq_R_tt.lib",
     {"tsetup_ENA_CLK_rise_se_low": "42.6398", "thold_SE_CLK_fall_ena_low": "-25.2539",
      "tpd_CLK_GCLK_rise": "26.4192", "tpd_CLK_GCLK_fall": "24.8287"}),
    (CASES / "DHLx1_asap7_seq_R_tt.lib",
     {"tsetup_D_CLK_rise": "1.83672", "tpd_CLK_Q_rise": "51.8218", "tpd_D_Q_fall": "38.932"}),
])
def test_names_of_the_other_committed_libraries(library, names):
    print(f"{library.name}: the names of the shared table, with the [[state]] of each condition, and their "
          "entries at the stated point")
    read = specify.read_library(library)
    entries, = read.cells.values()
    found = {specify.specparam_name(entry): entry.value for entry in entries.values()}
    for name, value in names.items():
        print(f"  {name} {found.get(name)}")
        assert found.get(name) == value
    assert not any(name in found for name in ("tsetup_ENA_CLK_rise", "thold_SE_CLK_fall"))
