"""Stressed transistors of each state of DFFHQNx1 at tt"""

# Run from the project's root: .venv/bin/python tests/cases/workload/write_states.py
# It runs the states deck once and writes DFFHQNx1_tt_states.json beside itself.

import json
import sys
import tempfile
from pathlib import Path

from wearsheet import kit, runner, workload
from wearsheet.setting import built_setting

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt"
OUTPUT = Path(__file__).resolve().parent / "DFFHQNx1_tt_states.json"


def main():
    with tempfile.TemporaryDirectory() as build:
        # run the states deck
        print(f"running the states deck of {CELL} at {CORNER}", flush=True)
        kit.setup(CELL, CORNER, build)
        setting, _ = built_setting(CELL, CORNER, build)
        job = workload.states_job(setting)
        results = runner.run_jobs([job], "states", workers=1, build=build)
        settled = workload.read_states(job, results[job.name].values)

        # write the stressed sets
        sets = workload.stress_sets(job.devices, settled, setting.corner.vdd)
        record = dict(generator="tests/cases/workload/write_states.py, from the states deck", cell=CELL,
                      corner=CORNER, transistors=[dict(name=device["name"], type=device["type"], nfin=device["nfin"])
                                                  for device in job.devices],
                      states=workload.state_record(sets))
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
