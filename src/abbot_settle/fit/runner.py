"""Batch ngspice runs, one process per worker, each deck in its own folder."""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ngspice has no step limit for a dc sweep, so the wall clock only guards against a hung process
TIMEOUT_S = 900
LOG_FAILURES = (re.compile(r"\bError\b"), re.compile(r"could not find a valid modelname"),
                re.compile(r"simulation\(s\) aborted"))


class RunError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    folder: Path
    text: str
    outputs: dict = field(default_factory=dict)

    @property
    def path(self):
        return Path(self.folder) / "deck.sp"

    @property
    def log(self):
        return Path(self.folder) / "deck.log"


def worker_count(requested=None):
    # the cores this process may run on, which taskset or a CI runner's cpuset can hold below os.cpu_count()
    cores = len(os.sched_getaffinity(0)) or 1
    if requested is None:
        return cores
    if requested < 1:
        raise RunError(f"the worker count must be at least 1, not {requested}")
    return min(requested, cores)


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise RunError("ngspice is not on PATH")
    return found


def check_log(deck, text):
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in LOG_FAILURES):
            raise RunError(f"{deck.name}: ngspice failed, {deck.log} line {number}: {line.strip()}")


def read_output(deck, name, rows):
    """One wrdata file (single scale, vector names on the first line) as {column: array}."""
    path = Path(deck.folder) / name
    if not path.is_file():
        raise RunError(f"{deck.name}: output {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RunError(f"{deck.name}: output {path} is empty")
    header = lines[0].split()
    if not header or any(_is_number(word) for word in header):
        raise RunError(f"{deck.name}: output {path} has no line of vector names")
    values = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise RunError(f"{deck.name}: {path} line {number} has {len(words)} fields, not {len(header)}: {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{deck.name}: {path} line {number} cannot be read: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{deck.name}: {path} line {number} holds a value that is not finite: {line.strip()!r}")
        values.append(row)
    if len(values) != rows:
        kind = "truncated" if len(values) < rows else "too long"
        raise RunError(f"{deck.name}: output {path} is {kind}, {len(values)} rows where the sweep has {rows}")
    table = np.array(values, dtype=float).reshape(rows, len(header))
    return {column: table[:, index] for index, column in enumerate(header)}


def read_outputs(deck):
    log = deck.log.read_text(errors="replace") if deck.log.is_file() else ""
    check_log(deck, log)
    return {name: read_output(deck, name, rows) for name, rows in deck.outputs.items()}


def run_one(deck, timeout=TIMEOUT_S):
    folder = Path(deck.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in deck.outputs:
        (folder / name).unlink(missing_ok=True)
    deck.path.write_text(deck.text)
    started = time.monotonic()
    with deck.log.open("w") as log:
        try:
            done = subprocess.run([ngspice(), "-b", deck.path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RunError(f"{deck.name}: ngspice did not finish within {timeout} s, see {deck.log}") from None
    if done.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited with status {done.returncode}, see {deck.log}")
    return read_outputs(deck), time.monotonic() - started


def run(decks, workers=None, timeout=TIMEOUT_S, progress=print):
    """Run every deck and return {deck name: {output file: {column: array}}}."""
    decks = list(decks)
    if len({deck.name for deck in decks}) != len(decks):
        raise RunError("two decks share a name")
    if not decks:
        return {}
    ngspice()
    results = {}
    with ThreadPoolExecutor(max_workers=min(worker_count(workers), len(decks))) as pool:
        pending = {pool.submit(run_one, deck, timeout): deck for deck in decks}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                deck = pending.pop(future)
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                results[deck.name], seconds = future.result()
                if progress:
                    progress(f"  {deck.name} done in {seconds:.1f} s ({len(results)} of {len(decks)})")
    return {deck.name: results[deck.name] for deck in decks}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
