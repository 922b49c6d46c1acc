import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
DEFAULT_TIMEOUT = 600.0
DECK_NAME = "deck.sp"
LOG_NAME = "ngspice.log"
VALUES_NAME = "values.json"

# appended to the run's copy of the kit's .spiceinit
SPICEINIT_EXTRA = "set num_threads=1\nset rndseed=1\n"

# lines that mark a failed ngspice run even when it exits with status 0
ERROR_MARKERS = (
    re.compile(r"\bError\b"),
    re.compile(r"\berror:"),
    re.compile(r"\bERROR\b"),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"no simulations run"),
    re.compile(r"Unable to open"),
    re.compile(r"[Cc]ould not find"),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"unknown model", re.IGNORECASE),
    re.compile(r"no such vector"),
    re.compile(r"is not available or has zero length"),
    re.compile(r"fatal error", re.IGNORECASE),
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_@\-][^\s=]*)\s*=\s*(\S+)")
RUN_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.\-]*$")


class KitError(RuntimeError):
    pass


class BatchError(RuntimeError):
    def __init__(self, run, folder, reason):
        self.run = run
        self.folder = Path(folder)
        self.reason = reason
        super().__init__(f"ngspice run {run!r} in {self.folder}: {reason}")


@dataclass
class Run:
    name: str
    deck: str
    files: dict = field(default_factory=dict)
    expect: tuple = ()


@dataclass
class Result:
    name: str
    folder: Path
    log: str
    values: dict


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit directory {path} does not exist")
    return path


def spiceinit_path():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit .spiceinit {path} does not exist")
    return path


def parse_values(text):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"line {number}: {name} has a garbled number {token!r}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {name} is not finite: {line.strip()!r}")
        if name in values and values[name] != value:
            raise ValueError(f"line {number}: {name} is printed twice with different values")
        values[name] = value
    return values


def find_error(text):
    for line in text.splitlines():
        for marker in ERROR_MARKERS:
            if marker.search(line):
                return line.strip()
    return None


def _tail(text, count=15):
    lines = text.strip().splitlines()
    return "\n".join(lines[-count:])


def _prepare(run, folder):
    if not RUN_NAME.match(run.name):
        raise ValueError(f"run name {run.name!r} is not usable as a folder name")
    folder.mkdir(parents=True, exist_ok=True)

    for stale in (DECK_NAME, LOG_NAME):
        (folder / stale).unlink(missing_ok=True)

    spiceinit = spiceinit_path().read_text()
    if not spiceinit.endswith("\n"):
        spiceinit += "\n"
    (folder / ".spiceinit").write_text(spiceinit + SPICEINIT_EXTRA)
    (folder / DECK_NAME).write_text(run.deck)

    for name, content in run.files.items():
        target = (folder / name).resolve()
        if folder.resolve() not in target.parents:
            raise ValueError(f"run {run.name!r}: extra file {name!r} lies outside the run folder")
        target.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, bytes):
            target.write_bytes(content)
        else:
            target.write_text(content)


def fingerprint(run):
    """What a run's result depends on: its deck, its files and the start-up file it gets."""
    digest = hashlib.sha256()
    for part in [run.deck, SPICEINIT_EXTRA, spiceinit_path().read_text()] + \
            [f"{name}\0{content!r}" for name, content in sorted(run.files.items())]:
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


def stored(run, folder):
    """The result of an earlier run of exactly this deck in folder, or None."""
    folder = Path(folder)
    try:
        data = json.loads((folder / VALUES_NAME).read_text())
        key = fingerprint(run)
    except (OSError, ValueError, KitError):
        return None
    if not isinstance(data, dict) or data.get("fingerprint") != key or not isinstance(data.get("values"), dict):
        return None
    values = data["values"]
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                         for value in values.values()):
        return None
    if any(name not in values for name in run.expect):
        return None
    return Result(run.name, folder, "", {name: float(value) for name, value in values.items()})


def run_one(run, folder, timeout=DEFAULT_TIMEOUT):
    folder = Path(folder)
    (folder / VALUES_NAME).unlink(missing_ok=True)
    try:
        _prepare(run, folder)
    except KitError as problem:
        raise BatchError(run.name, folder, str(problem)) from None

    env = os.environ.copy()
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BatchError(run.name, folder, "ngspice is not on the PATH")

    try:
        process = subprocess.run(
            [ngspice, "-b", DECK_NAME],
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        partial = (expired.output or b"").decode(errors="replace")
        (folder / LOG_NAME).write_text(partial)
        raise BatchError(run.name, folder, f"no result within the {timeout:g} s limit") from None

    log = process.stdout.decode(errors="replace")
    (folder / LOG_NAME).write_text(log)

    if process.returncode != 0:
        raise BatchError(run.name, folder, f"ngspice exited with status {process.returncode}\n{_tail(log)}")

    error = find_error(log)
    if error is not None:
        raise BatchError(run.name, folder, f"ngspice reported {error!r}")

    try:
        values = parse_values(log)
    except ValueError as problem:
        raise BatchError(run.name, folder, str(problem)) from None
    if not values:
        raise BatchError(run.name, folder, "the log holds no 'name = number' values")

    missing = [name for name in run.expect if name not in values]
    if missing:
        raise BatchError(run.name, folder, f"expected values not printed: {', '.join(missing)}")

    (folder / VALUES_NAME).write_text(json.dumps({"fingerprint": fingerprint(run), "values": values}))
    return Result(run.name, folder, log, values)


def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_many(runs, root, jobs=None, timeout=DEFAULT_TIMEOUT, reuse=False):
    """Results of the runs in order, each in root/<name>; with reuse, a run whose deck and files are unchanged
    since its last good run there is not run again."""
    runs = list(runs)
    root = Path(root)

    names = [run.name for run in runs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"run names repeated: {', '.join(repeated)}")
    if jobs is not None and jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")
    if not runs:
        return []

    # the bound is the cores this process may use, which is less than
    # os.cpu_count() under taskset
    workers = min(jobs or core_count(), core_count(), len(runs))

    found = {run.name: stored(run, root / run.name) for run in runs} if reuse else {}
    pending = [run for run in runs if found.get(run.name) is None]
    if pending:
        with ThreadPoolExecutor(max_workers=min(workers, len(pending))) as pool:
            futures = [pool.submit(run_one, run, root / run.name, timeout) for run in pending]
            try:
                for run, future in zip(pending, futures):
                    found[run.name] = future.result()
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
    return [found[run.name] for run in runs]
