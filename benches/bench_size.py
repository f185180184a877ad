"""The whole flow from the specification to signoff's verdict, each stage timed in this run; gates nothing.

Every stage runs as make slice and make signoff run it, from a grid fit made afresh. Prints each stage's
wall time and share of the whole, and signoff's last line.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = os.environ.get("SPEC", "specs/readout_slice.yaml")
ABBOT = [sys.executable, "-m", "abbot_settle"]
STAGES = [
    ("grid fit", ABBOT + ["fit", "--grid", "--spec", SPEC]),
    ("size and final fit", ABBOT + ["size", SPEC]),
    ("mux", ABBOT + ["mux"]),
    ("netlist", ABBOT + ["netlist"]),
    ("layout", ABBOT + ["layout"]),
    ("signoff", ["signoff", "run", "signoff/readout_slice.toml"]),
]


def main():
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    times, verdict = [], ""
    for name, command in STAGES:
        started = time.perf_counter()
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        times.append((name, time.perf_counter() - started))
        if name == "signoff":
            lines = done.stdout.strip().splitlines()
            verdict = lines[-1] if lines else "(no output)"
        elif done.returncode != 0:
            print(f"bench-size: {name} failed:\n{done.stderr[-2000:]}", file=sys.stderr)
            return 1
    total = sum(seconds for _, seconds in times)
    cores = len(os.sched_getaffinity(0))
    print(f"specification {SPEC} to signoff's verdict on {cores} cores: {total:.0f} s")
    for name, seconds in times:
        print(f"  {name:20s} {seconds:7.1f} s  {100 * seconds / total:5.1f}%")
    print(f"  {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
