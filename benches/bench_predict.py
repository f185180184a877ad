"""One settling prediction against one extracted transient of the same corner, each timed in this run.

The transient is channel 0 with the predict bench's circuit and the settle bench's window, on the extracted
netlist that the last signoff run left for the predict bench. Prints both times and their ratio; gates nothing.
"""

import importlib.util
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from abbot_settle import design, fit, kit, layout, predict, spec  # noqa: E402
from abbot_settle.model import settle  # noqa: E402

CORNER = "tt"
RUN = ROOT / "build" / "signoff" / "readout_slice" / "spec" / "predict"
REPEATS = 5

CONTROL = """
.control
set num_threads=1
option reltol=1e-4
op
tran 2n 2.5205u
.endc
.end
"""


def bench_module():
    """benches/predict.py, whose circuit this transient shares."""
    found = importlib.util.spec_from_file_location("predict_bench", ROOT / "benches" / "predict.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def main():
    folders = [folder for folder in sorted(RUN.glob(f"{CORNER}_*")) if "_sample_" not in folder.name]
    if len(folders) != 1 or not (folders[0] / "cells.spice").is_file():
        print(f"bench-predict: no predict bench run at {CORNER} under {RUN}; run 'make test' first", file=sys.stderr)
        return 1
    folder = folders[0]
    deck = folder / "bench_predict.sp"
    circuit = bench_module().CIRCUIT.format(header=folder / "header.spice", netlist=folder / "cells.spice",
                                            parameters=ROOT / "build" / "netlist" / "readout_slice.param.spice",
                                            supplied="")
    deck.write_text("settling of channel 0 on the extracted slice, for the prediction benchmark\n" + circuit + CONTROL)

    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    simulated = time.perf_counter() - started
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        print(f"bench-predict: ngspice failed on {deck}", file=sys.stderr)
        return 1

    # the fit, design and wiring are read once, as a sizing search would; the settling itself is timed
    chosen = design.read()
    limits = spec.read_limits(fit.LIMITS)
    corner = fit.select_corners(limits, [CORNER])[0]
    corner_fit = predict.load_fit(corner, chosen, fit.FOLDER)
    wiring = layout.wiring_capacitance(chosen, kit.wire_capacitance(chosen["kit"]))
    made = predict.predict_corner(chosen, corner, corner_fit, predict.column_load(limits), wiring)
    column = predict.column_model(chosen, corner_fit, made.capacitance)
    times = []
    for _ in range(REPEATS):
        started = time.perf_counter()
        settle.settle(column)
        times.append(time.perf_counter() - started)
    predicted = min(times)
    print(f"extracted transient at {CORNER}: {simulated:.3f} s; prediction: {predicted * 1e3:.1f} ms "
          f"(least of {REPEATS}); the prediction is {simulated / predicted:.0f} times faster")
    return 0


if __name__ == "__main__":
    sys.exit(main())
