# Writes hand_points.json, the ngspice sweeps and operating points of the hand comparisons in tests/test_fit_hand.py.
"""Run from the project root with PDK_ROOT set: python3 tests/cases/fit/hand_points.py

The decks are written here and not taken from the project's templates, so that each fitted figure meets a
second, independent run. Run it again rather than edit the JSON file.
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
ROW_SELECT = ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)
BIAS = ("sky130_fd_pr__nfet_01v8", 2.0, 4.0)
RESET = ("sky130_fd_pr__nfet_01v8", 0.42, 0.5)

# the follower gate starts low enough that the lowest level reaches the leakage floor
FOLLOWER_VG = (-1.0, 1.8, 0.01)
WEAK_OFFSETS = (-0.03, 0.0, 0.03)
STRONG_LEVEL, STRONG_CURRENT = 0.5, 100e-6
DRAIN_LEVEL = 0.5
DRAIN_POINTS = {"settled": (1.2, 1.4), "start": (0.8, 1.6)}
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


def rounded(values):
    return [float(f"{value:.7g}") for value in np.ravel(values)]


def gate_at(vg, current, target):
    # interpolate above the leakage floor, where Id rises steadily
    start = np.flatnonzero(current < target / 100)[-1] + 1
    return float(np.interp(np.log(target), np.log(current[start:]), vg[start:]))


def operating_point(label, prefix):
    lines = ["op"]
    for value in ("gm", "gds", "id"):
        lines += [f"let {label}_{value} = {prefix}[{value}]", f"print {label}_{value}"]
    return lines


def read_point(stdout, label):
    return {value: printed(stdout, f"{label}_{value}") for value in ("gm", "gds", "id")}


def sweeps(folder):
    start, stop, step = FOLLOWER_VG
    netlist = [f"vd d 0 {VDD}", "vg g 0 0", "vs s 0 0", device("f", "d", "g", "s", FOLLOWER),
               "vbd bd 0 0.5", "vbg bg 0 0", device("b", "bd", "bg", "0", BIAS),
               f"vcd cd 0 {VDD}", f"vpix pix 0 {VPIX}", "vcol col 0 0",
               device("cf", "cd", "pix", "mid", FOLLOWER), device("cr", "mid", "cd", "col", ROW_SELECT)]
    control = ["op", "let start_current = i(vcol)", "print start_current"]
    for index, level in enumerate(LEVELS):
        control += [f"alter vs dc={level}", f"dc vg {start} {stop} {step}", f"wrdata idvg{index}.txt -i(vd)"]
    control += ["dc vbg 0.2 0.8 0.002", "wrdata bias_vg.txt -i(vbd)"]
    stdout = run("follower and bias sweeps, chain at the start of settling", netlist, control, folder)

    vg = table(folder, "idvg0.txt")[:, 0]
    current = np.array([table(folder, f"idvg{index}.txt")[:, 1] for index in range(len(LEVELS))])
    bias = table(folder, "bias_vg.txt")
    rising = bias[:, 1] > 0
    return vg, current, gate_at(bias[rising, 0], bias[rising, 1], IB), printed(stdout, "start_current")


def points(folder, vg, current, bias_gate, top):
    weak_gates = [gate_at(vg, row, IB) for row in current]
    strong_gate = gate_at(vg, current[LEVELS.index(STRONG_LEVEL)], STRONG_CURRENT)
    drain_row = current[LEVELS.index(DRAIN_LEVEL)]
    drain_gates = {"settled": gate_at(vg, drain_row, IB), "start": gate_at(vg, drain_row, top)}
    noise_gate = weak_gates[LEVELS.index(NOISE_LEVEL)]
    f, l, b = internal("f", FOLLOWER), internal("l", FOLLOWER), internal("b", BIAS)

    netlist = [
        f"vd d 0 {VDD}", "vg g 0 0", "vs s 0 0", device("f", "d", "g", "s", FOLLOWER),
        f"vld ld 0 {VDD}", "vlg lg 0 0", f"vls ls 0 {DRAIN_LEVEL}", "vlsense ld ldm 0",
        device("l", "ldm", "lg", "ls", FOLLOWER),
        "vbd bd 0 0.5", f"vbg bg 0 {bias_gate}", device("b", "bd", "bg", "0", BIAS),
        # noise: a 0 V source in each drain and a unit CCVS turn the drain current noise into a voltage
        f"vnd nd 0 {VDD}", f"vng ng 0 {noise_gate} ac 1", f"vns ns 0 {NOISE_LEVEL}", "vnsense nd ndm 0",
        device("n", "ndm", "ng", "ns", FOLLOWER), "hn nout 0 vnsense 1",
        "vcd cd 0 0.5", f"vcg cg 0 {bias_gate} ac 1", "vcsense cd cdm 0",
        device("c", "cdm", "cg", "0", BIAS), "hc cout 0 vcsense 1",
        f"vrd rd 0 {VPIX}", f"vrg rg 0 {VDD} ac 1", f"vrs rs 0 {VPIX}", "vrsense rd rdm 0",
        device("r", "rdm", "rg", "rs", RESET), "hr rout 0 vrsense 1",
    ]

    # follower about Ib at every level, and in strong inversion
    control = []
    for level_index, (level, gate) in enumerate(zip(LEVELS, weak_gates)):
        for offset_index, offset in enumerate(WEAK_OFFSETS):
            control += [f"alter vs dc={level}", f"alter vg dc={gate + offset}",
                        *operating_point(f"w{level_index}_{offset_index}", f)]
    control += [f"alter vs dc={STRONG_LEVEL}", f"alter vg dc={strong_gate}", *operating_point("s", f)]

    # noise devices
    for name, model in (("n", FOLLOWER), ("c", BIAS), ("r", RESET)):
        control += operating_point(name, internal(name, model))

    # drain points and sweeps
    for point, gate in drain_gates.items():
        control += [f"alter vlg dc={gate}"]
        for index, vds in enumerate(DRAIN_POINTS[point]):
            control += [f"alter vld dc={DRAIN_LEVEL + vds}", "op", f"let {point}_id{index} = {l}[id]",
                        f"print {point}_id{index}"]
        control += [f"dc vld {DRAIN_LEVEL} {DRAIN_LEVEL + VDD} 0.01", f"wrdata drain_{point}.txt i(vlsense)"]
    for index, vds in enumerate(BIAS_DRAIN_POINTS):
        control += [f"alter vbd dc={vds}", "op", f"let b_id{index} = {b}[id]", f"print b_id{index}"]
    control += ["alter vbd dc=0.5", "dc vbd 0 1.8 0.01", "wrdata bias_idvd.txt -i(vbd)"]

    runs = [(name, label, sweep) for name in ("n", "c", "r")
            for label, sweep in (("spectrum", "dec 10 1 1e9"), ("1k", "dec 1 1k 1k"), ("1meg", "dec 1 1meg 1meg"))]
    for name, label, sweep in runs:
        # A noise sweep leaves its integrated plot current, from which wrdata writes nothing, so step back to the
        # spectrum. A single frequency makes only the spectrum.
        step = ["setplot previous"] if label == "spectrum" else []
        control += [f"noise v({name}out) v{name}g {sweep}", *step, f"wrdata noise_{name}_{label}.txt onoise_spectrum"]
    stdout = run("operating points, drain points and noise", netlist, control, folder)
    return stdout, weak_gates, strong_gate, drain_gates


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        vg, current, bias_gate, top = sweeps(folder)
        stdout, weak_gates, strong_gate, drain_gates = points(folder, vg, current, bias_gate, top)

        weak = []
        for level_index, (level, gate) in enumerate(zip(LEVELS, weak_gates)):
            found = [read_point(stdout, f"w{level_index}_{index}") for index in range(len(WEAK_OFFSETS))]
            # Vgs is taken at the terminals, as in the fits, and not inside the model's series resistances
            weak.append({"vs": level, "vg": gate, "offsets": list(WEAK_OFFSETS),
                         "vgs": [gate + offset - level for offset in WEAK_OFFSETS],
                         "id": [one["id"] for one in found], "gm": [one["gm"] for one in found]})

        drain = {}
        for point, gate in drain_gates.items():
            sweep = table(folder, f"drain_{point}.txt")
            drain[point] = {"vs": DRAIN_LEVEL, "vg": gate, "vds": np.round(sweep[:, 0] - DRAIN_LEVEL, 6).tolist(),
                            "id": rounded(sweep[:, 1]),
                            "points": {"vds": list(DRAIN_POINTS[point]),
                                       "id": [printed(stdout, f"{point}_id{index}") for index in (0, 1)]}}
        bias_idvd = table(folder, "bias_idvd.txt")

        noise = {}
        for role, name, region in (("follower", "n", "saturation"), ("column_bias", "c", "saturation"),
                                   ("reset", "r", "triode")):
            spectrum = table(folder, f"noise_{name}_spectrum.txt")
            # onoise_spectrum is a density in V/sqrt(Hz); with the unit CCVS its square is A^2/Hz
            noise[role] = {"f": rounded(spectrum[:, 0]), "sid": rounded(spectrum[:, 1] ** 2),
                           **read_point(stdout, name),
                           "region": region,
                           "sid_1khz": float(table(folder, f"noise_{name}_1k.txt")[0, 1] ** 2),
                           "sid_1mhz": float(table(folder, f"noise_{name}_1meg.txt")[0, 1] ** 2)}

    data = {
        "corner": CORNER, "process": PROCESS, "temp": TEMP, "vdd": VDD, "ib": IB, "vpix": VPIX,
        "sizes": {role: {"model": model, "w": w, "l": l}
                  for role, (model, w, l) in (("follower", FOLLOWER), ("row_select", ROW_SELECT),
                                              ("column_bias", BIAS), ("reset", RESET))},
        "settling_start_current": top,
        "follower_idvg": {"vs": list(LEVELS), "vg": np.round(vg, 6).tolist(),
                          "id": [rounded(row) for row in current]},
        "weak_points": weak,
        "strong_point": {"vs": STRONG_LEVEL, "vg": strong_gate, "vgs": strong_gate - STRONG_LEVEL,
                         "id": printed(stdout, "s_id"), "gm": printed(stdout, "s_gm")},
        "follower_drain": drain,
        "bias_idvd": {"vg": bias_gate, "vds": np.round(bias_idvd[:, 0], 6).tolist(), "id": rounded(bias_idvd[:, 1])},
        "bias_drain_points": {"vds": list(BIAS_DRAIN_POINTS),
                              "id": [printed(stdout, f"b_id{index}") for index in (0, 1)]},
        "noise": noise,
    }
    lines = [f'{{"generated_by": "tests/cases/fit/hand_points.py with ngspice and sky130A at {CORNER}",']
    lines += [f"{json.dumps(key)}: {json.dumps(item)}," for key, item in data.items()]
    lines[-1] = lines[-1].rstrip(",") + "}"
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
