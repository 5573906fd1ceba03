"""Fresh tables and shifts files of the sample, fit and prediction tests"""

# This script wrote every JSON and TOML file beside it. Run from the project's root:
# .venv/bin/python tests/cases/samples/write_cases.py
# It runs nothing. The transistors are those of the committed states of DFFHQNx1 at tt, and the index
# values those of the kit's tt header, in ps and fF.

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STATES = HERE.parent / "workload" / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

# A shift far past the design's reach but short of the headroom over the threshold
BEYOND = ("M12", -0.200)


def table(base, per_first, per_second, first, second):
    """A 7 by 7 table whose every entry differs, in ps"""
    values = [[round(base + per_first * one + per_second * two + 0.01 * row + 0.001 * column, 4)
               for column, two in enumerate(second)] for row, one in enumerate(first)]
    flat = [value for row in values for value in row]
    assert len(set(flat)) == len(flat), "two entries of a table are equal"
    return values


def fresh_tables():
    delay = dict(related="CLK", output="QN", timing_type="rising_edge", timing_sense="non_unate", when="",
                 index_1=SLEWS, index_2=LOADS,
                 states=[dict(name="data", cell_rise=table(30.0, 0.12, 2.6, SLEWS, LOADS),
                              rise_transition=table(12.0, 0.02, 4.8, SLEWS, LOADS),
                              cell_fall=table(28.0, 0.11, 1.9, SLEWS, LOADS),
                              fall_transition=table(9.0, 0.03, 3.1, SLEWS, LOADS))])
    setup = dict(pin="D", related="CLK", timing_type="setup_rising", index_1=SLEWS, index_2=SLEWS,
                 rise_constraint=table(14.0, 0.09, -0.04, SLEWS, SLEWS),
                 fall_constraint=table(18.0, 0.07, -0.05, SLEWS, SLEWS))
    hold = dict(pin="D", related="CLK", timing_type="hold_rising", index_1=SLEWS, index_2=SLEWS,
                rise_constraint=table(-6.0, -0.03, 0.06, SLEWS, SLEWS),
                fall_constraint=table(-4.0, -0.02, 0.08, SLEWS, SLEWS))
    return dict(cell=CELL, corner="tt", run="cases", area=0.2916,
                capacitance=dict(CLK=dict(rise=0.512, fall=0.498), D=dict(rise=0.583, fall=0.571)),
                delays=[delay], constraints=[setup, hold], failed=[])


def shifts_text(values, extra=""):
    lines = [f'cell = "{CELL}"', "", "[shifts]"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra


def main():
    devices = json.loads(STATES.read_text())["transistors"]

    # fresh tables at tt
    path = HERE / "DFFHQNx1_tt_fresh.json"
    path.write_text(json.dumps(fresh_tables(), indent=1) + "\n")
    print(f"wrote {path}", flush=True)

    # Every shift lies well inside the reach, each PMOS negative and each NMOS positive.
    full = {}
    for number, device in enumerate(devices):
        size = round(0.004 + 0.002 * (number % 7), 4)
        full[device["name"]] = -size if device["type"] == "pmos" else size
    beyond = dict(full)
    beyond[BEYOND[0]] = BEYOND[1]
    missing = {name: value for name, value in full.items() if name != "M23"}

    # one fault a file
    files = {
        "shifts_full.toml": shifts_text(full),
        "shifts_beyond.toml": shifts_text(beyond),
        "shifts_no_table.toml": f'cell = "{CELL}"\n\n[offsets]\nM0 = 0.01\n',
        "shifts_missing.toml": shifts_text(missing),
        "shifts_unknown.toml": shifts_text(full, "M99 = 0.01\n"),
        "shifts_string.toml": shifts_text(dict(full, M5='"0.010"')),
        "shifts_boolean.toml": shifts_text(dict(full, M5="true")),
        "shifts_nan.toml": shifts_text(dict(full, M5="nan")),
        "shifts_garbled.toml": shifts_text(full).replace("M7 = ", "M7 = = "),
    }
    for name, text in files.items():
        (HERE / name).write_text(text)
        print(f"wrote {HERE / name}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
