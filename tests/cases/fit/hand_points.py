# Generates hand_points.json, the ngspice sweeps and operating points of the hand comparisons in tests/test_fits.py.
"""Run from the project root with PDK_ROOT set: python3 tests/cases/fit/hand_points.py

Run it again rather than edit the JSON file.
"""
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

OUTPUT = Path(__file__).with_suffix(".json")
CORNER, PROCESS, TEMP, VDD = "tt", "tt", 27.0, 1.8
IB, VPIX = 1.3e-6, 0.7
LEVELS = (0.2, 0.5, 0.8)
FOLLOWER = ("sky130_fd_pr__nfet_03v3_nvt", 2.0, 0.5)
BIAS = ("sky130_fd_pr__nfet_01v8", 2.0, 4.0)
RESET = ("sky130_fd_pr__nfet_01v8", 0.42, 0.5)
DRAIN_POINTS = (0.6, 1.0)
BIAS_DRAIN_POINTS = (0.5, 1.5)
NOISE_LEVEL = 0.5


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    return path


def device(name, drain, gate, source, model):
    return f"x{name} {drain} {gate} {source} 0 {model[0]} w={model[1]} l={model[2]} nf=1"


def internal(name, model):
    return f"@m.x{name}.m{model[0]}"


def run(title, netlist, control, folder):
    deck = "\n".join([f"* {title}", f".lib {library()} {PROCESS}", f".temp {TEMP}", *netlist,
                      ".control", "set num_threads=1", "set wr_singlescale", *control, "quit", ".endc", ".end", ""])
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed on {title}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def table(folder, name):
    return np.loadtxt(folder / name, ndmin=2)


def printed(stdout, name):
    for line in stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    sys.exit(f"ngspice printed no {name}")


def gate_at(vg, current, target):
    # interpolate above the leakage floor, where Id rises steadily
    start = np.flatnonzero(current < target / 100)[-1] + 1
    return float(np.interp(np.log(target), np.log(current[start:]), vg[start:]))


def sweeps(folder):
    netlist = [f"vd d 0 {VDD}", "vg g 0 0", "vs s 0 0", device("f", "d", "g", "s", FOLLOWER),
               "vbd bd 0 0.5", "vbg bg 0 0", device("b", "bd", "bg", "0", BIAS)]
    control = []
    for index, level in enumerate(LEVELS):
        control += [f"alter vs dc={level}", "dc vg -0.6 1.8 0.01", f"wrdata idvg{index}.txt -i(vd)"]
    control += ["dc vbg 0.2 0.8 0.002", "wrdata bias_vg.txt -i(vbd)"]
    run("follower and bias sweeps", netlist, control, folder)

    vg = table(folder, "idvg0.txt")[:, 0]
    current = np.array([table(folder, f"idvg{index}.txt")[:, 1] for index in range(len(LEVELS))])
    bias = table(folder, "bias_vg.txt")
    rising = bias[:, 1] > 0
    return vg, current, gate_at(bias[rising, 0], bias[rising, 1], IB)


def points(folder, vg, current, bias_gate):
    gates = [gate_at(vg, row, IB) for row in current]
    follower_gate = gates[0]
    drain_gate = gates[-1]
    noise_gate = gates[LEVELS.index(NOISE_LEVEL)]
    f = internal("f", FOLLOWER)
    b = internal("b", BIAS)
    n = internal("n", FOLLOWER)
    r = internal("r", RESET)
    c = internal("c", BIAS)

    netlist = [
        f"vd d 0 {VDD}", f"vg g 0 {follower_gate}", f"vs s 0 {LEVELS[0]}", device("f", "d", "g", "s", FOLLOWER),
        f"vfd fd 0 {VDD}", f"vfg fg 0 {drain_gate}", f"vfs fs 0 {LEVELS[-1]}", "vfsense fd fdm 0",
        device("l", "fdm", "fg", "fs", FOLLOWER),
        "vbd bd 0 0.5", f"vbg bg 0 {bias_gate}", device("b", "bd", "bg", "0", BIAS),
        # noise: a 0 V source in each drain and a unit CCVS turn the drain current noise into a voltage
        f"vnd nd 0 {VDD}", f"vng ng 0 {noise_gate} ac 1", f"vns ns 0 {NOISE_LEVEL}", "vnsense nd ndm 0",
        device("n", "ndm", "ng", "ns", FOLLOWER), "hn nout 0 vnsense 1",
        "vcd cd 0 0.5", f"vcg cg 0 {bias_gate} ac 1", "vcsense cd cdm 0",
        device("c", "cdm", "cg", "0", BIAS), "hc cout 0 vcsense 1",
        f"vrd rd 0 {VPIX}", f"vrg rg 0 {VDD} ac 1", f"vrs rs 0 {VPIX}", "vrsense rd rdm 0",
        device("r", "rdm", "rg", "rs", RESET), "hr rout 0 vrsense 1",
    ]
    control = ["op"]
    for name, prefix in (("f", f), ("b", b), ("n", n), ("r", r), ("c", c)):
        for value in ("gm", "gds", "id", "vgs", "vds"):
            control += [f"let {name}_{value} = {prefix}[{value}]", f"print {name}_{value}"]
    for index, vds in enumerate(DRAIN_POINTS):
        control += [f"alter vfd dc={LEVELS[-1] + vds}", "op", f"let l_id{index} = {internal('l', FOLLOWER)}[id]",
                    f"print l_id{index}"]
    for index, vds in enumerate(BIAS_DRAIN_POINTS):
        control += [f"alter vbd dc={vds}", "op", f"let b_id{index} = {b}[id]", f"print b_id{index}"]
    control += [f"alter vfd dc={VDD}", "alter vbd dc=0.5",
                f"dc vfd {LEVELS[-1] + 0.05} {VDD} 0.01", "wrdata follower_idvd.txt i(vfsense)",
                "dc vbd 0 1.8 0.01", "wrdata bias_idvd.txt -i(vbd)"]
    runs = [(name, label, sweep) for name in ("n", "c", "r")
            for label, sweep in (("spectrum", "dec 10 1 1e9"), ("1k", "dec 1 1k 1k"), ("1meg", "dec 1 1meg 1meg"))]
    for name, label, sweep in runs:
        # A noise sweep leaves its integrated plot current, from which wrdata writes nothing, so step back to the
        # spectrum. A single frequency makes only the spectrum.
        step = ["setplot previous"] if label == "spectrum" else []
        control += [f"noise v({name}out) v{name}g {sweep}", *step, f"wrdata noise_{name}_{label}.txt onoise_spectrum"]
    stdout = run("operating points and noise", netlist, control, folder)
    return stdout, follower_gate, drain_gate, noise_gate


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        vg, current, bias_gate = sweeps(folder)
        stdout, follower_gate, drain_gate, noise_gate = points(folder, vg, current, bias_gate)
        follower_idvd = table(folder, "follower_idvd.txt")
        bias_idvd = table(folder, "bias_idvd.txt")

        noise = {}
        for role, name, region in (("follower", "n", "saturation"), ("column_bias", "c", "saturation"),
                                   ("reset", "r", "triode")):
            spectrum = table(folder, f"noise_{name}_spectrum.txt")
            # onoise_spectrum is a density in V/sqrt(Hz); with the unit CCVS its square is A^2/Hz
            noise[role] = {"f": spectrum[:, 0].tolist(), "sid": (spectrum[:, 1] ** 2).tolist(),
                           **{value: printed(stdout, f"{name}_{value}") for value in ("gm", "gds", "id")},
                           "region": region,
                           "sid_1khz": float(table(folder, f"noise_{name}_1k.txt")[0, 1] ** 2),
                           "sid_1mhz": float(table(folder, f"noise_{name}_1meg.txt")[0, 1] ** 2)}

    data = {
        "corner": CORNER, "process": PROCESS, "temp": TEMP, "vdd": VDD, "ib": IB, "vpix": VPIX,
        "sizes": {role: {"model": model, "w": w, "l": l}
                  for role, (model, w, l) in (("follower", FOLLOWER), ("column_bias", BIAS), ("reset", RESET))},
        "follower_idvg": {"vs": list(LEVELS), "vg": np.round(vg, 6).tolist(), "id": current.tolist()},
        "follower_op": {"vs": LEVELS[0], "vg": follower_gate, "vgs": printed(stdout, "f_vgs"),
                        "gm": printed(stdout, "f_gm"), "id": printed(stdout, "f_id")},
        "follower_idvd": {"vs": LEVELS[-1], "vg": drain_gate,
                          "vds": np.round(follower_idvd[:, 0] - LEVELS[-1], 6).tolist(),
                          "id": follower_idvd[:, 1].tolist()},
        "follower_drain_points": {"vds": list(DRAIN_POINTS),
                                  "id": [printed(stdout, f"l_id{index}") for index in (0, 1)]},
        "bias_idvd": {"vg": bias_gate, "vds": np.round(bias_idvd[:, 0], 6).tolist(), "id": bias_idvd[:, 1].tolist()},
        "bias_drain_points": {"vds": list(BIAS_DRAIN_POINTS),
                              "id": [printed(stdout, f"b_id{index}") for index in (0, 1)]},
        "noise": noise,
    }
    lines = [f'{{"generated_by": "tests/cases/fit/hand_points.py with ngspice and sky130A at {CORNER}",']
    lines += [f"{json.dumps(key)}: {json.dumps(item)}," for key, item in data.items()]
    lines[-1] = lines[-1].rstrip(",") + "}"
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
