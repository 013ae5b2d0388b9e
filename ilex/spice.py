"""Deck templates, ngspice runs and their measurements, and the pool that runs them."""

import concurrent.futures
import dataclasses
import math
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from . import FlowError

DECKS = Path(__file__).parent / "decks"

_PLACEHOLDER = re.compile(r"@(\w+)@")
_START = re.compile(r"#start (\S+)\n")
_MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", re.I | re.M)
_MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)", re.I)
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                    r"|no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit"
                    r"|unknown subckt|could not find", re.I)
_VALUE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def render(template, values):
    """A deck from a template in ilex/decks: each @name@ filled, and no placeholder left over or unused.

    A template whose first line is `#start NAME` is the common part NAME followed by its own lines,
    so the title line of the common part stays first in the deck.
    """
    text = (DECKS / template).read_text()
    start = _START.match(text)
    if start:
        common = DECKS / start.group(1)
        if not common.is_file():
            raise FlowError(f"deck {template}: common part {start.group(1)} not found in {DECKS}")
        text = common.read_text() + text[start.end():]
    wanted = set(_PLACEHOLDER.findall(text))
    missing = sorted(wanted - set(values))
    extra = sorted(set(values) - wanted)
    if missing or extra:
        raise FlowError(f"deck {template}: placeholders {missing} have no value, values {extra} have no placeholder")
    return _PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


@dataclasses.dataclass
class Result:
    deck: str
    log: str
    values: dict
    failed: list
    cpu: float = 0.0

    def get(self, name):
        """A measured value that must exist. A failed or absent measure is an error naming the deck."""
        name = name.lower()
        if name in self.failed or name not in self.values:
            raise FlowError(f"measure {name} failed in {self.deck}")
        return self.values[name]


def errors(log):
    """Lines of an ngspice log that make a run worthless. A failed measure is reported separately."""
    return [line.strip() for line in log.split("\n") if _ERROR.search(line) and not _MEASURE_ERROR.match(line)]


def measures(log):
    values, failed = {}, sorted({name.lower() for name in _MEASURE_FAILED.findall(log)})
    for line in log.split("\n"):
        match = _VALUE.match(line)
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                failed.append(match.group(1).lower())
                continue
            if not math.isfinite(number):
                failed.append(match.group(1).lower())
            else:
                values[match.group(1).lower()] = number
    return values, failed


def spiceinit(osdi):
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ledger(seconds, path):
    """One line per ngspice run in the file that ILEX_CPU_LEDGER names, so that CI can add up its ngspice time."""
    target = os.environ.get("ILEX_CPU_LEDGER")
    if target:
        with open(target, "a") as file:
            file.write(f"{seconds:.3f} {path}\n")


def preflight(osdi, models):
    """One error before any run when ngspice, the OSDI file or a model card is missing, naming each."""
    missing = []
    if shutil.which("ngspice") is None:
        missing.append("ngspice is not on PATH")
    if not Path(osdi).is_file():
        missing.append(f"OSDI file {osdi} not found")
    for path in models:
        if not Path(path).is_file():
            missing.append(f"model card {path} not found")
    if missing:
        raise FlowError("cannot simulate: " + "; ".join(missing))


def run(deck, folder, osdi, name="deck"):
    """Run one deck in batch mode in folder. An ngspice error, a crash or a missing ngspice raises FlowError."""
    if shutil.which("ngspice") is None:
        raise FlowError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    start = children_cpu()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu = children_cpu() - start
    ledger(cpu, path)
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 and not found:
        found = [f"ngspice exit code {done.returncode}"]
    if found:
        raise FlowError(f"ngspice failed on {path}: {found[0]}")
    values, failed = measures(log)
    return Result(str(path), log, values, failed, cpu)


# Pool: one folder per worker, one ngspice thread per run.

_worker = {}


def _start(root, counter):
    with counter.get_lock():
        counter.value += 1
        index = counter.value
    _worker["folder"] = Path(root) / f"worker{index}"


def _call(index, function, arguments):
    """(value, error, ngspice CPU seconds) of one job in this worker's folder."""
    folder = _worker["folder"]
    start = children_cpu()
    try:
        value = function(folder, *arguments)
    except FlowError as error:
        kept = folder.parent / "failed" / str(index)
        kept.mkdir(parents=True, exist_ok=True)
        for path in folder.glob("*"):
            if path.is_file():
                shutil.copy(path, kept / path.name)
        return None, str(error).replace(str(folder), str(kept)), children_cpu() - start
    return value, None, children_cpu() - start


def workers(count):
    """count, or for 0 the CPUs that this process may run on."""
    return count if count and count > 0 else len(os.sched_getaffinity(0))


class Pool:
    """Worker processes, each with its own run folder under root. submit gives a future of _call's triple."""

    def __init__(self, root, count):
        self.root = Path(root)
        if self.root.exists():
            shutil.rmtree(self.root)
        self.root.mkdir(parents=True)
        counter = multiprocessing.Value("i", 0)
        self.executor = concurrent.futures.ProcessPoolExecutor(workers(count), initializer=_start,
                                                               initargs=(str(self.root), counter))
        self.count = 0

    def submit(self, function, arguments):
        self.count += 1
        return self.executor.submit(_call, self.count - 1, function, arguments)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.executor.shutdown(cancel_futures=exception[0] is not None)


class Progress:
    """Runs done out of the total, printed once per wave of `every` runs and at the last one."""

    def __init__(self, label, total, every):
        self.label, self.total, self.every = label, total, max(1, every)
        self.done = 0

    def step(self):
        self.done += 1
        if self.label and (self.done % self.every == 0 or self.done == self.total):
            print(f"{self.label}: {self.done} of {self.total} runs", flush=True)


def run_all(jobs, root, count, label=None):
    """Run (function, arguments) jobs as function(folder, *arguments) on count workers.

    Returns [(value, error, ngspice CPU seconds)] in job order. Every job runs even when others fail, and a
    failed run's deck and log are kept under root/failed/INDEX. With a label, progress is printed once per
    wave of count runs."""
    progress = Progress(label, len(jobs), workers(count))
    with Pool(root, count) as pool:
        futures = [pool.submit(function, arguments) for function, arguments in jobs]
        for _ in concurrent.futures.as_completed(futures):
            progress.step()
        return [future.result() for future in futures]
