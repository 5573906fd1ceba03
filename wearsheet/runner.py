"""Job runner"""

import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

NGSPICE = "WEARSHEET_NGSPICE"
KIT = "/opt/pdk"

OPERATING_POINT_DECK = "operating_point.sp"
OPERATING_POINT_WRITTEN = "operating_point.ic"
NODESET = "nodeset.sp"
COUNTER = "transients"

# the CI steps that a run's summary files its jobs under, each of which a CI run counts
STEPS = ("fresh", "states", "direct", "samples", "committed", "faults")

NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.+-]*")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
VALUE = re.compile(r"\s*(\S+)\s*=\s*(\S+)")

# ngspice's "rusage time" after the yardstick transient prints this line.
YARDSTICK = re.compile(r"\s*Total analysis time \(seconds\)\s*=\s*(.*?)\s*")

# wrnodev writes one of these for each node
INITIAL_CONDITION = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*")

# ngspice reports a failed measure in one of these forms, each naming the measure.
FAILED_MEASURE = (
    re.compile(r"\s*Error: measure\s+(\S+)"),
    re.compile(r"\s*meas\s+\S+\s+(\S+)\s.*\bfailed!\s*$"),
    re.compile(r"\s*measure\s+'([^']*)'\s+failed"),
)

# ngspice writes its messages capitalised at the start of a line, and node and
# vector names in lower case, so a node called "error" is not taken for one.
TROUBLE = re.compile(
    r"^\s*(?:Error|ERROR|Fatal|FATAL)\b"
    r"|^\s*(?:error|fatal error)[:,]"
    r"|^\s*doAnalyses:"
    r"|(?i:timestep too small)"
    r"|solution failed"
    r"|simulation(?:\(s\)|s)? aborted"
    r"|load aborted"
)


@dataclass
class Job:
    name: str
    label: str
    deck: str
    retry_deck: str
    expects: list[str]
    may_fail: list[str] = ()
    optional: list[str] = ()
    operating_point: str | None = None
    operating_point_retry: str | None = None

    # bookkeeping for the report: the table kind and how many entries the job measures
    kind: str = ""
    entries: int = 0


@dataclass
class Result:
    values: dict[str, float]
    seconds: float
    retried: bool
    transients: int
    yardstick_seconds: float


class JobError(Exception):
    pass


class RunError(Exception):
    def __init__(self, folder, reason):
        super().__init__(folder, reason)
        self.folder = folder
        self.reason = reason

    def __str__(self):
        return f"{self.folder}: {self.reason}"


def run_jobs(jobs, run, workers=None, build=Path("build"), executor=None):
    jobs = list(jobs)
    check_names(run, jobs)
    folders = {job.name: Path(build) / "runs" / run / job.name for job in jobs}
    results = {}
    if not jobs:
        return results

    # Any concurrent.futures executor serves, such as a dask.distributed client. The default is a local pool
    # of one worker a core that this process may use, which under taskset is fewer than os.cpu_count().
    workers = len(os.sched_getaffinity(0)) if workers is None else workers
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=workers)

    # run every job, ending the run at the first that fails twice
    try:
        futures = {executor.submit(run_job, job, folders[job.name]): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            folder = folders[job.name]
            try:
                result = future.result()
            except Exception as error:
                reason = str(error) if isinstance(error, JobError) else f"{type(error).__name__}: {error}"
                print(f"[{count}/{len(jobs)}] {job.label} failed: {reason} ({folder})", flush=True)
                for other in futures:
                    other.cancel()
                raise RunError(folder, reason) from error

            results[job.name] = result
            outcome = "ok after retry" if result.retried else "ok"
            print(f"[{count}/{len(jobs)}] {job.label} {outcome}", flush=True)
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)

    return results


def check_names(run, jobs):
    # Job folders are emptied before use, so a name must stay inside its run.
    for name in [run, *(job.name for job in jobs)]:
        if not NAME.fullmatch(name):
            raise ValueError(f"'{name}' is not a folder name")

    # check that names are unique
    seen = set()
    for job in jobs:
        if job.name in seen:
            raise ValueError(f"job name '{job.name}' is used twice")
        seen.add(job.name)


def empty_folder(folder):
    """An emptied run folder with the runner's .spiceinit"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    return folder


def run_job(job, folder):
    folder = empty_folder(folder)

    # operating point first, when given
    seconds = 0.0
    if job.operating_point is not None:
        seconds += run_operating_point(job, folder)

    # first try, then the retry deck
    reasons = []
    for stem, deck in (("deck", job.deck), ("deck_retry", job.retry_deck)):
        (folder / f"{stem}.sp").write_text(deck)
        try:
            returncode, used = run_ngspice(folder, stem)
            seconds += used
            text = (folder / f"{stem}.log").read_text(errors="replace")
            values, transients, yardstick = parse_job_log(text, job, returncode)
        except JobError as error:
            reasons.append(f"{stem}.log: {error}")
            continue

        # keep the values
        retried = stem == "deck_retry"
        result = Result(values, seconds, retried, transients=transients, yardstick_seconds=yardstick)
        (folder / "values.json").write_text(json.dumps(asdict(result), indent=2) + "\n")
        return result

    raise JobError("; ".join(reasons))


def run_deck(folder, deck, expects, may_fail=()):
    """Run one deck in an emptied folder of its own, once, and read its printed values"""
    folder = empty_folder(folder)
    (folder / "deck.sp").write_text(deck)
    returncode, _ = run_ngspice(folder, "deck")
    text = (folder / "deck.log").read_text(errors="replace")
    return parse_log(text, expects, may_fail, returncode)


def run_operating_point(job, folder):
    """Solve the first trial's operating point, then its retry where given, and write the nodesets"""
    stem = Path(OPERATING_POINT_DECK).stem
    seconds = 0.0
    reasons = []
    for name, deck in ((stem, job.operating_point), (f"{stem}_retry", job.operating_point_retry)):
        if deck is None:
            continue

        # A failed try may leave a file of unconverged nodes behind.
        (folder / OPERATING_POINT_WRITTEN).unlink(missing_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        try:
            returncode, used = run_ngspice(folder, name)
            seconds += used
            text = (folder / f"{name}.log").read_text(errors="replace")
            parse_log(text, [], [], returncode)
        except JobError as error:
            reasons.append(f"{name}.log: {error}")
            continue

        write_nodeset(folder)
        return seconds
    raise JobError("; ".join(reasons))


def write_nodeset(folder):
    source = folder / OPERATING_POINT_WRITTEN
    try:
        text = source.read_text(errors="replace")
    except FileNotFoundError:
        raise JobError(f"{OPERATING_POINT_WRITTEN} was not written") from None

    # turn each initial condition into a nodeset
    lines = [f"* Nodesets from {OPERATING_POINT_WRITTEN}"]
    nodes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue

        where = f"{OPERATING_POINT_WRITTEN} line {number}"
        match = INITIAL_CONDITION.fullmatch(line)
        if match is None:
            raise JobError(f"{where} is not an .ic line: '{line}'")
        node, value = match[1], match[2]
        try:
            parse_number(f"v({node})", value)
        except JobError as error:
            raise JobError(f"{where}: {error}") from None
        lines.append(f".nodeset v({node}) = {value}")
        nodes += 1

    # check that some node was set
    if nodes == 0:
        raise JobError(f"{OPERATING_POINT_WRITTEN} holds no .ic line")
    (folder / NODESET).write_text("\n".join(lines) + "\n")


def spiceinit():
    kit = os.environ.get("PDK_ROOT") or KIT
    return f"set num_threads=1\nosdi {kit}/asap7/models/osdi/bsimcmg.osdi\n"


def ngspice_command():
    command = os.environ.get(NGSPICE) or "ngspice"

    # A path is taken from where the run started, not from the job folder.
    if os.sep in command:
        command = str(Path(command).resolve())
    return command


def run_ngspice(folder, stem):
    command = ngspice_command()
    with open(folder / f"{stem}.log", "wb") as log:
        try:
            process = subprocess.Popen(
                [command, "-b", f"{stem}.sp"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
            )
        except OSError as error:
            raise JobError(f"cannot start {command}: {error.strerror}") from None

        # wait4 gives the CPU time of this child alone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    return process.returncode, usage.ru_utime + usage.ru_stime


def parse_log(text, expects, may_fail, returncode, optional=()):
    lines = text.splitlines()
    declared = {name.lower() for name in may_fail}

    # Find the first trouble and the first undeclared failed measure. Both are named, because the cause
    # may be either, and ngspice's unbuffered error lines can land ahead of the line that names the measure.
    reasons = []
    for line in lines:
        if failed_measure(line) is None and TROUBLE.search(line):
            reasons.append(line.strip())
            break
    for line in lines:
        failed = failed_measure(line)
        if failed is not None and failed.lower() not in declared:
            reasons.append(f"measure {failed} failed and is not declared may-fail: {line.strip()}")
            break
    if reasons:
        raise JobError("; ".join(reasons))

    # check the exit status
    if returncode < 0:
        raise JobError(f"ngspice ended by signal {-returncode}")
    if returncode != 0:
        raise JobError(f"ngspice exited with status {returncode}")

    # Names are compared in lower case, as ngspice prints measure and vector names.
    wanted = {name.lower(): name for name in [*expects, *optional]}
    values = {}
    printed = {}
    for line in lines:
        match = VALUE.match(line)
        if match is None or match[1].lower() not in wanted:
            continue
        name, text_number = wanted[match[1].lower()], match[2]
        number = parse_number(name, text_number)
        if name in values and values[name] != number:
            raise JobError(f"{name} printed twice with different numbers: {printed[name]} and {text_number}")
        values[name] = number
        printed[name] = text_number

    # check that nothing is missing
    missing = [name for name in expects if name not in values]
    if missing:
        raise JobError(f"no value printed for {', '.join(missing)}")
    return values


def parse_job_log(text, job, returncode):
    values = parse_log(text, job.expects, job.may_fail, returncode, job.optional)
    lines = text.splitlines()
    return values, transient_count(lines), yardstick_seconds(lines)


def transient_count(lines):
    printed = [match[2] for match in map(VALUE.match, lines) if match is not None and match[1].lower() == COUNTER]
    if not printed:
        raise JobError(f"no {COUNTER} count printed")
    if len(printed) > 1:
        raise JobError(f"{COUNTER} count printed {len(printed)} times")

    # ngspice prints the count as a float, such as 2.410000e+02
    number = parse_number(COUNTER, printed[0])
    if number < 0 or not number.is_integer():
        raise JobError(f"{COUNTER} count is not a whole non-negative number: '{printed[0]}'")
    return int(number)


def yardstick_seconds(lines):
    printed = [match[1] for match in map(YARDSTICK.fullmatch, lines) if match is not None]
    if not printed:
        raise JobError("no 'Total analysis time' line for the yardstick transient")
    if len(printed) > 1:
        raise JobError(f"{len(printed)} 'Total analysis time' lines where the yardstick transient gives one")

    # check the time
    seconds = parse_number("yardstick time", printed[0])
    if seconds < 0:
        raise JobError(f"yardstick time is negative: '{printed[0]}'")
    return seconds


def failed_measure(line):
    for pattern in FAILED_MEASURE:
        match = pattern.match(line)
        if match is not None:
            return match[1]
    return None


def parse_number(name, text):
    if not NUMBER.fullmatch(text):
        raise JobError(f"value of {name} does not parse: '{text}'")
    number = float(text)
    if not math.isfinite(number):
        raise JobError(f"value of {name} is not finite: '{text}'")
    return number
