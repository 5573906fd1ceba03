"""Held-out vector of a committed ageing model"""

import json
from pathlib import Path

from wearsheet.check import holdout
from wearsheet.check.arguments import CheckArguments, decide


class VectorError(Exception):
    pass


def read_vector(path):
    """The direct points of one held-out vector beside the committed model's predictions"""
    path = Path(path)
    try:
        found = json.loads(path.read_text(), parse_float=holdout.Decimal, parse_constant=holdout.refuse_constant)
    except (OSError, ValueError, holdout.HoldoutError) as error:
        raise VectorError(f"{path}: {error}") from None
    if not isinstance(found, dict):
        raise VectorError(f"{path}: not an object")
    for key in ("run", "cell", "corner", "model", "sample", "source"):
        if not isinstance(found.get(key), str) or not found[key]:
            raise VectorError(f"{path}: no '{key}'")
    if found["source"] not in holdout.MODEL_SOURCES:
        raise VectorError(f"{path}: {found['sample']} is of source {found['source']}, not a model vector's")
    if not isinstance(found.get("failed"), list):
        raise VectorError(f"{path}: 'failed' is {found.get('failed')!r}, not a list")

    # Only setup and hold may be left out of a supply's libraries, by the gate of its ageing run.
    left_out = found.get("left_out")
    if not isinstance(left_out, list) or any(kind not in holdout.CONSTRAINT_KINDS for kind in left_out):
        raise VectorError(f"{path}: 'left_out' is {left_out!r}, not a list of setup and hold classes")
    return found


def check(paths, out):
    """Judge each vector's points under the held-out bounds, print a line each, write the verdict, give the status"""
    rows, failures = [], []
    for path in paths:
        try:
            found = read_vector(path)
            if found["failed"]:
                raise VectorError(f"{path}: {found['sample']} failed its direct run: {'; '.join(found['failed'])}")
            if not found.get("points"):
                raise VectorError(f"{path}: no points")
            judged = holdout.judge(found["points"], f"{path} points")
            strangers = sorted({row["sample"] for row in judged["rows"]} - {found["sample"]})
            if strangers:
                raise VectorError(f"{path}: points of {', '.join(strangers)}, not of {found['sample']}")
            absent = [kind for kind in holdout.KINDS if kind not in judged["kinds"]]
            if absent:
                raise VectorError(f"{path}: no {' or '.join(absent)} points")
        except (VectorError, holdout.HoldoutError) as error:
            failures.append(str(error))
            print(f"vector: {error}", flush=True)
            continue

        # print each kind
        for kind in holdout.KINDS:
            summary = judged["kinds"][kind]
            print(f"vector: {found['cell']} at {found['corner']}, {found['sample']}: "
                  f"{holdout.summary_text(kind, summary, source=False)}", flush=True)
        for row in judged["missed"]:
            print("vector: " + holdout.missed_line(row).removeprefix("holdout: "), flush=True)
        for kind in found["left_out"]:
            print(f"vector: {kind} at {found['corner']} is left out of every library of that supply, so its points "
                  "give a figure and no gate", flush=True)

        # count the misses of the written classes
        written = [row for row in judged["missed"] if row["kind"] not in found["left_out"]]
        if written:
            failures.append(f"{path}: {len(written)} of {len(judged['rows'])} points of {found['sample']} miss their "
                            f"bounds in classes that the libraries hold, against the model {found['model']}")
        rows.append(dict(vector=str(path), cell=found["cell"], corner=found["corner"], model=found["model"],
                         sample=found["sample"], source=found["source"], kinds=judged["kinds"],
                         left_out=found["left_out"], missed=judged["missed"]))
    if not paths:
        failures.append("no held-out vector given")

    # decide
    verdict = "fail" if failures else "pass"
    report = holdout.plain(dict(check="vector", verdict=verdict, vectors=rows, failure="; ".join(failures) or None))
    return decide(report, out, "vector", "; ".join(failures))


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check vector", failure=VectorError,
                            description="check the committed ageing model's predictions against direct runs of one "
                                        "held-out vector a supply, under the held-out gate's bounds")
    parser.add_argument("--vector", required=True, action="append", help="a vector's comparisons, once each")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "vector", lambda arguments: check(arguments.vector, arguments.out))
