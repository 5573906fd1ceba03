"""Icarus bench of the DFFHQNx1 model with the includes of the fresh and the aged library"""

import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-icarus"
BENCH = ROOT / "tests" / "bench" / "flip_flop.v"
CELL = "DFFHQNx1_ASAP7_75t_R"
FRESH = "asap7_seq_R_tt"
AGED = "asap7_seq_R_tt_traps_worst_1e8"
TOOL_SECONDS = 120

# the stated point, index 2 of both axes of the kit's grid
INPUT_SLEW = 20.0
LOAD = 2.88
CONSTRAINED_SLEW = 20.0
RELATED_SLEW = 20.0

# The model's timescale is 1ps/1fs, so Icarus rounds each delay to 1 fs.
PRECISION_PS = 0.001

# a D edge far from every setup of the cell
WELL_BEFORE_PS = 200.0

# times of the bench's edges, in ps
FALLING_CLOCK = 3000.0
RISING_CLOCK = 5000.0
LAST_CLOCK = 9000.0


def required(path):
    assert path.is_file(), f"{path} is missing: write the libraries, their includes and the Verilog models first"
    return path


def entry(library, pin, timing_type, table, first, second):
    """The entry of a table of the cell at the index values first and second, as the library writes it"""
    group = parse_liberty(required(BUILD / "lib" / f"{library}.lib").read_text())
    (cell,) = [found for found in group.get_groups("cell") if str(found.args[0]) == CELL]
    (found_pin,) = [found for found in cell.get_groups("pin") if str(found.args[0]) == pin]
    (timing,) = [found for found in found_pin.get_groups("timing") if str(found["timing_type"]) == timing_type]
    found_table = timing.get_group(table)

    # find the point by its index values
    index_1 = [float(value) for value in found_table.get_array("index_1")[0]]
    index_2 = [float(value) for value in found_table.get_array("index_2")[0]]
    (row,) = [place for place, value in enumerate(index_1) if math.isclose(value, first)]
    (column,) = [place for place, value in enumerate(index_2) if math.isclose(value, second)]
    rows = [[piece.strip() for piece in str(text).strip('"').split(",")] for text in found_table["values"]]
    return rows[row][column]


def setup_fall(library):
    """The fall_constraint of D's setup at the stated point"""
    return entry(library, "D", "setup_rising", "fall_constraint", CONSTRAINED_SLEW, RELATED_SLEW)


def specparam(name):
    text = required(BUILD / "verilog" / f"{CELL}.v").read_text()
    (value,) = re.findall(rf"\bspecparam\s+{name}\s*=\s*([^;\s]+)\s*;", text)
    return value


@functools.cache
def compiled(library):
    """The bench compiled with -gspecify after a library's include, and what iverilog said"""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    sources = [required(BUILD / "lib" / f"{library}.vh"), required(BUILD / "verilog" / f"{CELL}.v"), BENCH]
    folder = BUILD / "runs" / RUN / library
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), *map(str, sources)],
                          capture_output=True, text=True, timeout=TOOL_SECONDS)
    assert done.returncode == 0, f"iverilog failed on the include of {library}: {done.stderr}"
    return program, done.stdout + done.stderr


@functools.cache
def simulate(library, lead):
    """The bench's lines with the include of a library and D falling lead ps before the last clock edge"""
    program, _ = compiled(library)
    done = subprocess.run(["vvp", "-n", str(program), f"+lead={lead!r}"], capture_output=True, text=True,
                          timeout=TOOL_SECONDS)
    assert done.returncode == 0, f"vvp failed with the include of {library}: {done.stderr}"
    lines = done.stdout.splitlines()
    (program.parent / f"lead_{lead!r}.log").write_text(done.stdout)
    assert any(line.startswith("QN settled") for line in lines), f"the bench did not finish: {done.stdout}"
    return lines


def output_edges(lines):
    return [(level, float(time)) for level, time in re.findall(r"^QN (\S) at (\S+)$", "\n".join(lines), re.M)]


def settled(lines):
    (found,) = re.findall(r"^QN settled (\S) at", "\n".join(lines), re.M)
    return found


def data_edge(lines):
    """The time of the last D edge before the last clock edge"""
    times = [float(time) for time in re.findall(r"^D 0 at (\S+)$", "\n".join(lines), re.M)]
    return LAST_CLOCK - times[-1]


def limits_line(lines):
    (found,) = re.findall(r"^limits (\S+) checks_setup (\d) checks_hold (\d) setup_D_CLK_fall (\S+)$",
                          "\n".join(lines), re.M)
    return found


def test_icarus_ignores_setuphold():
    print(f"checks that Icarus warns that it does not run $setuphold when it compiles {CELL} with -gspecify, so "
          "the model's behavioural check is what sends a violation to x there")
    _, said = compiled(FRESH)
    warnings = [line.strip() for line in said.splitlines() if "Timing checks are not supported" in line]
    for line in warnings:
        print(f"  iverilog: {line}")
    assert warnings, f"iverilog gave no 'Timing checks are not supported' warning: {said!r}"


@pytest.mark.parametrize("edge, clock", [("rise", RISING_CLOCK), ("fall", FALLING_CLOCK)])
def test_clock_to_output_equals_specparam(edge, clock):
    name = f"tpd_CLK_QN_{edge}"
    value = specparam(name)
    written = entry(FRESH, "QN", "rising_edge", f"cell_{edge}", INPUT_SLEW, LOAD)
    print(f"checks the fresh model's CLK to QN {edge} under -gspecify equals its specparam {name} = {value} ps to "
          f"the model's precision of 1 fs, and the specparam is the library's cell_{edge} of {written} ps at "
          f"{INPUT_SLEW:g} ps and {LOAD:g} fF")
    assert value == written
    lines = simulate(FRESH, WELL_BEFORE_PS)
    wanted = "1" if edge == "rise" else "0"
    times = [time for level, time in output_edges(lines) if level == wanted and clock < time < clock + 1000.0]
    assert len(times) == 1, f"QN has {len(times)} {edge} edges after the clock edge at {clock} ps: {lines}"
    delay = times[0] - clock
    print(f"  QN {edge}s {delay:.6f} ps after CLK, the specparam is {value} ps")
    assert abs(delay - float(value)) < PRECISION_PS


def test_setup_between_fresh_and_aged_goes_to_x_under_the_aged_include():
    fresh, aged = setup_fall(FRESH), setup_fall(AGED)
    lead = (float(fresh) + float(aged)) / 2
    print(f"checks a falling D {lead:.6f} ps before CLK, between the fresh setup of {fresh} ps and the aged setup "
          f"of {aged} ps at the stated point, goes to x under the include of {AGED} and stores cleanly under the "
          f"include of {FRESH}")
    assert float(fresh) < float(aged), f"the aged setup {aged} ps is not above the fresh {fresh} ps, so no D edge " \
                                       "lies between them"

    # the aged limits come from the include
    lines = simulate(AGED, lead)
    name, checks_setup, checks_hold, limit = limits_line(lines)
    print(f"  with the include of {AGED} the model's limits are those of {name}, checks_setup {checks_setup} "
          f"checks_hold {checks_hold}, setup_D_CLK_fall {limit} ps against the library's {aged} ps")
    assert (name, checks_setup, checks_hold) == (AGED, "1", "1")
    assert math.isclose(float(limit), float(aged), abs_tol=1e-6)
    separation = data_edge(lines)
    assert float(fresh) < separation < float(aged), f"D fell {separation} ps before CLK"
    print(f"  D falls {separation:.6f} ps before CLK, QN settles at {settled(lines)}")
    assert settled(lines) == "x"

    # the fresh limits store it
    lines = simulate(FRESH, lead)
    name, _, _, limit = limits_line(lines)
    print(f"  with the include of {FRESH}, setup_D_CLK_fall {limit} ps, QN settles at {settled(lines)}")
    assert name == FRESH and math.isclose(float(limit), float(fresh), abs_tol=1e-6)
    assert settled(lines) == "1"
    assert all(level in "01" for level, _ in output_edges(lines))


@pytest.mark.parametrize("library", [FRESH, AGED])
def test_data_well_before_setup_stores_cleanly(library):
    print(f"checks a falling D {WELL_BEFORE_PS:g} ps before CLK, well before the setup, stores cleanly under the "
          f"include of {library}")
    assert WELL_BEFORE_PS > 10 * abs(float(setup_fall(library)))
    lines = simulate(library, WELL_BEFORE_PS)
    levels = [level for level, _ in output_edges(lines)]
    print(f"  QN takes {' '.join(levels)} and settles at {settled(lines)}")
    assert settled(lines) == "1"
    assert all(level in "01" for level in levels)
