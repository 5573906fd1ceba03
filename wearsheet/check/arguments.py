"""Arguments and verdicts of the project's checks"""

import argparse
import json
from pathlib import Path


class CheckArguments(argparse.ArgumentParser):
    """A parser whose wrong argument is a failed check, not an exit from inside the wearsheet command"""

    def __init__(self, *arguments, failure, **options):
        super().__init__(*arguments, **options)
        self.failure = failure

    def error(self, message):
        raise self.failure(f"{self.prog}: {message}")

    def run(self, argv, label, check):
        """Parse the arguments and give them to check, or print a failed verdict and give exit status 1"""
        try:
            arguments = self.parse_args(argv)
        except self.failure as error:
            print(f"{label}: fail, {error}", flush=True)
            return 1
        return check(arguments)


def write_verdict(report, out, label):
    """Write a check's JSON verdict, or print a failed verdict, and say whether it was written"""
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(report, indent=2) + "\n")
    except OSError as error:
        print(f"{label}: fail, {out}: {error}", flush=True)
        return False
    return True


def decide(report, out, label, detail=None):
    """Write a check's verdict, print its last line and give its exit status"""
    if not write_verdict(report, out, label):
        return 1
    print(f"{label}: {report['verdict']}" + (f", {detail}" if detail else ""), flush=True)
    return 0 if report["verdict"] == "pass" else 1
