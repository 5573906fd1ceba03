"""The sample deck against the direct tables of the same netlist"""

import json
import os
from pathlib import Path

from wearsheet import corners, runner, samples
from wearsheet.setting import built_setting

BUILD = Path(os.environ.get("WEARSHEET_BUILD", "build"))
RUN = os.environ.get("WEARSHEET_RUN", "checks") + "-sample-deck"
CELL = "DFFHQNx1_ASAP7_75t_R"
DIRECT = "tt_traps_worst_1e8"

# Both decks measure a delay point in a transient of its own, so they agree to the printed digits.
DELAY_PS = 0.05

# Each constraint entry is the passing end of a bracket of at most 0.5 ps above its boundary.
CONSTRAINT_PS = 0.5


def test_heldout_sample_deck_repeats_the_direct_tables():
    print(f"sample deck: a held-out sample's deck on the netlist of {DIRECT} gives the delays, slews, setup and hold "
          "of its direct tables at the held-out points, so no edge, sense or table is swapped")
    direct_path = BUILD / "direct" / "tables" / DIRECT / f"{CELL}.json"
    fresh_path = BUILD / "tables" / "tt" / f"{CELL}.json"
    for path in (direct_path, fresh_path):
        assert path.is_file(), f"{path} is missing: run the flow before these checks"
    direct = json.loads(direct_path.read_text())
    base = corners.lookup("tt")
    fresh = samples.fresh_tables(fresh_path, base, CELL)

    # run one held-out sample's deck on the direct corner's netlist
    setting, _ = built_setting(CELL, DIRECT, BUILD)
    sample = samples.Sample("direct_check", "traps", samples.HELDOUT, {}, samples.HELDOUT_DELAYS,
                            samples.HELDOUT_CONSTRAINTS)
    job = samples.sample_job(setting, fresh, sample)
    results = runner.run_jobs([job], RUN, workers=2, build=BUILD)
    record = samples.read_sample(sample, job, results[job.name], setting, fresh)
    assert not record["failed"], record["failed"]

    # delays and slews
    (arc,) = direct["delays"]
    (state,) = arc["states"]
    worst = 0.0
    for point in record["delays"]:
        row, column = arc["index_1"].index(point["at"][0]), arc["index_2"].index(point["at"][1])
        table = state[point["table"]][row][column]
        worst = max(worst, abs(point["value"] - table))
        assert abs(point["value"] - table) <= DELAY_PS, (point, table)
    print(f"  {len(record['delays'])} delay and slew values, greatest difference {worst:.4f} ps")

    # setup and hold
    worst = 0.0
    for point in record["constraints"]:
        (entry,) = [entry for entry in direct["constraints"] if entry["timing_type"] == point["timing_type"]]
        table = entry[f"{point['edge']}_constraint"][point["index"][0]][point["index"][1]]
        worst = max(worst, abs(point["value"] - table))
        print(f"  {point['timing_type']} {point['edge']} at {tuple(point['index'])}: sample {point['value']:.3f} ps, "
              f"direct {table:.3f} ps")
        assert abs(point["value"] - table) <= CONSTRAINT_PS
    assert len(record["constraints"]) == 16
    print(f"  greatest setup or hold difference {worst:.3f} ps, bound {CONSTRAINT_PS} ps")


def test_learning_curve_ends_at_the_gate():
    print("learning curve: its row of all training samples repeats the held-out gate's worst error of each class, "
          "from a fit trained again and judged by the same bounds")
    curve_path = BUILD / "fit" / "tt" / f"{CELL}.learning.json"
    verdict_path = BUILD / "checks" / "holdout.json"
    for path in (curve_path, verdict_path):
        assert path.is_file(), f"{path} is missing: run the flow and make counts before these checks"
    curve = json.loads(curve_path.read_text())
    verdict = json.loads(verdict_path.read_text())
    last = curve["rows"][-1]
    assert last["share"] == 1.0 and not last["refused"]
    for kind, found in verdict["kinds"].items():
        print(f"  {kind}: curve {last['kinds'][kind]['error_ps']:+.4f} ps, gate {found['worst']['error_ps']:+.4f} ps")
        assert abs(last["kinds"][kind]["error_ps"] - found["worst"]["error_ps"]) < 1e-9
        assert last["kinds"][kind]["sample"] == found["worst"]["sample"]
