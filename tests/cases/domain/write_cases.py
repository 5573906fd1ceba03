"""Shifts files inside and outside the validated domain"""

# This script wrote every TOML file beside it. Run from the project's root:
# .venv/bin/python tests/cases/domain/write_cases.py
# It runs nothing. The transistors are those of the committed states of DFFHQNx1 at tt.

import json
import sys
from pathlib import Path

from wearsheet import ageing, bti, corners, kit, workload

HERE = Path(__file__).resolve().parent
STATES = HERE.parent / "workload" / "DFFHQNx1_tt_states.json"
CELL = "DFFHQNx1_ASAP7_75t_R"
TT = kit.CORNERS["tt"]

# Every transistor at 60 mV with its sign lies inside the design's reach and far outside the domain.
OUTSIDE_VOLTS = 0.060

# The reaction-diffusion vector of the worst preset at 1e8 s, one of the card's model vectors, lies inside.
INSIDE = ("reaction_diffusion", "worst", 1e8)


def shifts_text(values, source):
    lines = [f"# {source}", f'cell = "{CELL}"', "", "[shifts]"]
    lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main():
    record = json.loads(STATES.read_text())
    devices = record["transistors"]
    sets = workload.read_state_record(record["states"], STATES)

    # every transistor at the same size with its sign
    outside = {device["name"]: -OUTSIDE_VOLTS if device["type"] == "pmos" else OUTSIDE_VOLTS for device in devices}

    # a model vector of the card, to a tenth of a microvolt
    model, preset, lifetime = INSIDE
    card = ageing.card_of(corners.lookup("tt_traps_worst_1e8"))
    duties = workload.duties_of_sets(devices, sets, workload.preset(preset))
    values = bti.shifts(card, model, devices, duties, [lifetime], TT.vdd, TT.temperature, CELL,
                        samples=ageing.SAMPLES)[0]
    inside = {device["name"]: round(float(value), 7) + 0.0 for device, value in zip(devices, values)}

    files = {
        "shifts_outside.toml": shifts_text(outside, f"every transistor at {OUTSIDE_VOLTS * 1e3:.0f} mV with its sign"),
        "shifts_inside.toml": shifts_text(inside, f"{model} under the {preset} preset at {lifetime:g} s"),
    }
    for name, text in files.items():
        (HERE / name).write_text(text)
        print(f"wrote {HERE / name}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
