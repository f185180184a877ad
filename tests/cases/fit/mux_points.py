# Writes mux_points.json, the ngspice points of the mux comparisons in tests/test_fit_hand.py.
"""Run from the project root with PDK_ROOT set: python3 tests/cases/fit/mux_points.py

The deck is written here and not taken from the project's templates, and it measures each figure another way:
the on-conductance from 10 mV across the channel, and the released charge as the integral over the gate
voltage of the small-signal capacitance from the gate to the joined terminals. Run it again rather than edit
the JSON file.
"""
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

OUTPUT = Path(__file__).with_suffix(".json")
CORNER, PROCESS, TEMP, VDD = "tt", "tt", 27.0, 1.8
LENGTH = 0.35
# model, W and the level, one where each kind is well on
DEVICES = {"nfet": ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.5), "pfet": ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 0.9)}
DROP = 0.01
GATE_STEP = 0.005
FREQUENCY = 1e6


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    return path


def device(name, drain, gate, source, kind):
    model, w, _ = DEVICES[kind]
    body = "0" if kind == "nfet" else "vdd"
    return f"x{name} {drain} {gate} {source} {body} {model} w={w} l={LENGTH} nf=1"


def run(netlist, control, folder):
    deck = "\n".join(["* mux points by hand", f".lib {library()} {PROCESS}", f".temp {TEMP}", *netlist,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, "quit",
                      ".endc", ".end", ""])
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def printed(stdout, name):
    for line in stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    sys.exit(f"ngspice printed no {name}")


def trapezoid(values, points):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def main():
    gates = np.round(GATE_STEP * np.arange(round(VDD / GATE_STEP) + 1), 9)
    netlist = [f"vdd vdd 0 {VDD}", "vgn gn 0 dc 0 ac 1", "vgp gp 0 dc 0 ac 1"]
    for kind, (_, _, level) in DEVICES.items():
        on = "vdd" if kind == "nfet" else "0"
        netlist += [
            # conductance: 10 mV across the channel, centred on the level
            f"vd_{kind} d_{kind} 0 {level + DROP / 2}", f"vs_{kind} s_{kind} 0 {level - DROP / 2}",
            device(f"g_{kind}", f"d_{kind}", on, f"s_{kind}", kind),
            # charge: terminals joined at the level through a 0 V source, gate stepped with an ac drive
            f"vt_{kind} t_{kind} 0 {level}", f"vsense_{kind} t_{kind} ti_{kind} 0",
            device(f"q_{kind}", f"ti_{kind}", f"g{kind[0]}", f"ti_{kind}", kind),
        ]

    control = ["op"]
    for kind in DEVICES:
        control += [f"let current_{kind} = -i(vd_{kind})", f"print current_{kind}"]
    control += ["setplot const", f"compose gates values {' '.join(f'{gate:g}' for gate in gates)}"]
    control += [f"let capacitance_{kind} = vector({gates.size})" for kind in DEVICES]
    control += ["let step = 0", f"while step < {gates.size}",
                "  alter vgn dc = const.gates[const.step]", "  alter vgp dc = const.gates[const.step]",
                f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    # the current through the sense source flows into the device, so its imaginary part over omega is dQ/dVg
    control += [f"  let const.capacitance_{kind}[const.step] = imag(i(vsense_{kind})) / {2 * math.pi * FREQUENCY!r}"
                for kind in DEVICES]
    control += ["  destroy all", "  setplot const", "  let step = step + 1", "end", "setplot new",
                "let gate = const.gates", *[f"let c_{kind} = const.capacitance_{kind}" for kind in DEVICES],
                "setscale gate", f"wrdata capacitance.txt {' '.join(f'c_{kind}' for kind in DEVICES)}"]

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        stdout = run(netlist, control, folder)
        table = np.loadtxt(folder / "capacitance.txt", skiprows=1, ndmin=2)
    if not np.allclose(table[:, 0], gates, atol=1e-9):
        sys.exit("the gate steps in capacitance.txt differ from those asked for")

    points = {}
    for index, kind in enumerate(DEVICES):
        model, w, level = DEVICES[kind]
        current = printed(stdout, f"current_{kind}")
        # the charge held at the terminals with the gate on, less that with the gate off
        swept = trapezoid(table[:, index + 1], gates)
        released = swept if kind == "nfet" else -swept
        points[kind] = {"model": model, "w": w, "level": level, "drop": DROP, "current": current,
                        "conductance_s": current / DROP, "gate_step": GATE_STEP, "released_charge_c": released}

    data = {"corner": CORNER, "process": PROCESS, "temp": TEMP, "vdd": VDD, "length_um": LENGTH, **points}
    lines = [f'{{"generated_by": "tests/cases/fit/mux_points.py with ngspice and sky130A at {CORNER}",']
    lines += [f"{json.dumps(key)}: {json.dumps(item)}," for key, item in data.items()]
    lines[-1] = lines[-1].rstrip(",") + "}"
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
