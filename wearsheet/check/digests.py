"""Digests of the committed ageing models"""

from pathlib import Path

from wearsheet import model
from wearsheet.check.arguments import CheckArguments, decide


class DigestError(Exception):
    pass


def judge(path, root=model.ROOT):
    """One model's row: the files changed since its run made it, or why it cannot be judged"""
    path = Path(path)
    row = dict(model=str(path), cell=None, run=None, changed=[], failure=None)
    try:
        content = model.read_model(path)
        row.update(cell=content["cell"], run=content["run"])
        row["changed"] = model.changed_files(content, content["cell"], root)
    except model.ModelError as error:
        text = str(error)
        row["failure"] = text if text.startswith(str(path)) else f"{path}: {text}"
        return row
    if row["changed"]:
        row["failure"] = (f"{path}: {', '.join(row['changed'])} since run {row['run']} made it, so the model is "
                          f"stale; run make ageing CELL={row['cell']} and commit its models")
    return row


def check(paths, out, root=model.ROOT):
    """Recompute the digests of every named model, print a line each, write the verdict, give the status"""
    rows = [judge(path, root) for path in paths]
    for row in rows:
        if row["failure"]:
            print(f"digests: {row['failure']}", flush=True)
        else:
            print(f"digests: {row['model']} of run {row['run']}: every file that made it is unchanged", flush=True)
    failures = [row["failure"] for row in rows if row["failure"]]
    if not rows:
        failures.append("no ageing model given")
    verdict = "fail" if failures else "pass"
    report = dict(check="digests", verdict=verdict, models=rows, failure="; ".join(failures) or None)
    detail = f"{len(failures)} of {len(rows)} models fail" if failures else f"{len(rows)} models"
    return decide(report, out, "digests", detail)


def main(argv=None):
    parser = CheckArguments(prog="wearsheet check digests", failure=DigestError,
                            description="recompute the content digests of the files that made each committed ageing "
                                        "model and fail on a difference")
    parser.add_argument("--model", required=True, action="append", help="a committed ageing model, once each")
    parser.add_argument("--out", required=True, help="JSON verdict to write")
    return parser.run(argv, "digests", lambda arguments: check(arguments.model, arguments.out))
