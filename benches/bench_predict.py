"""One settling prediction against one extracted transient of the same corner, each timed in this run.

The transient is channel 0 of benches/settle.sp, operating point and window, on the extracted netlist that the
last signoff run left for the predict bench. Prints both times and their ratio; gates nothing.
"""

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

DECK = """settling of channel 0 on the extracted slice, for the prediction benchmark
.include {header}
.include {netlist}
.include {parameters}
xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice
vvdd vdd 0 {{vdd}}
vvrst vrst 0 {{vrst}}
vrst rst 0 {{vdd}}
vsel sel 0 dc {{vdd}} pwl(0 0 20n 0 21n {{vdd}})
iref vdd ibias {{ibias}}
ven0 en0 0 {{vdd}}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ccol0 col0 0 {{ccol}}
ccol1 col1 0 {{ccol}}
ccol2 col2 0 {{ccol}}
ccol3 col3 0 {{ccol}}
ccol4 col4 0 {{ccol}}
ccol5 col5 0 {{ccol}}
ccol6 col6 0 {{ccol}}
ccol7 col7 0 {{ccol}}
.control
set num_threads=1
option reltol=1e-4
op
tran 2n 2.5205u
.endc
.end
"""


def main():
    folders = [folder for folder in sorted(RUN.glob(f"{CORNER}_*")) if "_sample_" not in folder.name]
    if len(folders) != 1 or not (folders[0] / "cells.spice").is_file():
        print(f"bench-predict: no predict bench run at {CORNER} under {RUN}; run 'make test' first", file=sys.stderr)
        return 1
    folder = folders[0]
    deck = folder / "bench_predict.sp"
    deck.write_text(DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice",
                                parameters=ROOT / "build" / "netlist" / "readout_slice.param.spice"))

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
