# Generates the synthetic fit files of this folder (one per corner); run it again rather than edit them.
"""Run from the project root: python3 tests/cases/mux/generate.py

The mux block of each file follows a square law with body effect and a smooth turn-on, fixed overlap and
junction capacitances, and per-corner shifts of gain and threshold. The enable inverter switches at half
the supply plus the corner's nfet threshold shift, with a logistic transfer curve 25 mV wide. Its numbers are of the size that the
SKY130 lvt devices at L 0.35 um give in ngspice, but the files are not taken from a simulation. Values keep
seven significant digits.
"""

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
LENGTH = 0.35
LEVELS = [round(0.025 * index, 3) for index in range(49)]
WIDTHS = {"nfet": (0.42, 0.5, 0.63, 0.75, 0.84, 1.0, 1.26, 1.5), "pfet": (0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)}
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
NOTE = "synthetic mux fit written by tests/cases/mux/generate.py; run it again rather than edit this file"

# gain factor (A/V^2), threshold, body factor, surface potential, overlap per side (F/um), junction (F/um)
DEVICE = {"nfet": {"gain": 250e-6, "threshold": 0.40, "body": 0.35, "surface": 0.8, "overlap": 0.30e-15,
                   "junction": 0.55e-15},
          "pfet": {"gain": 70e-6, "threshold": 0.45, "body": 0.30, "surface": 0.8, "overlap": 0.05e-15,
                   "junction": 0.60e-15}}
OXIDE = 8.4e-15
SLOPE = 1.4
# gain scale and threshold shift of nfet and pfet, and the temperature
CORNERS = {"tt": (1.0, 0.0, 1.0, 0.0, 27.0), "ss_hot": (0.72, 0.05, 0.72, 0.05, 85.0),
           "ff_cold": (1.35, -0.05, 1.35, -0.05, -40.0), "sf": (0.8, 0.04, 1.2, -0.04, 27.0),
           "fs": (1.2, -0.04, 0.8, 0.04, 27.0)}


def overdrive(kind, level, shift, temp):
    device = DEVICE[kind]
    body_bias = level if kind == "nfet" else VDD - level
    threshold = device["threshold"] + shift + device["body"] * (math.sqrt(device["surface"] + body_bias)
                                                                 - math.sqrt(device["surface"]))
    gate_source = VDD - level if kind == "nfet" else level
    thermal = 8.617333e-5 * (temp + 273.15)
    width = 2 * SLOPE * thermal
    return width * math.log1p(math.exp((gate_source - threshold) / width))


def entry(kind, w, scale, shift, temp):
    device = DEVICE[kind]
    sign = -1.0 if kind == "nfet" else 1.0
    conductance, released, off, on = [], [], [], []
    for level in LEVELS:
        drive = overdrive(kind, level, shift, temp)
        reverse = level if kind == "nfet" else VDD - level
        junction = device["junction"] * w / (1 + reverse / 0.7) ** 0.4
        conductance.append(scale * device["gain"] * w / LENGTH * drive)
        released.append(sign * (OXIDE * w * LENGTH * drive + 2 * device["overlap"] * w * VDD))
        off.append(device["overlap"] * w + junction)
        on.append(OXIDE * w * LENGTH * min(1.0, drive / 0.1) + 2 * device["overlap"] * w + 2 * junction)
    return {"w": w, "conductance_s": conductance, "released_charge_c": released,
            "overlap_f": device["overlap"] * w, "off_capacitance_f": off, "on_capacitance_f": on, "noise": None}


def inverter(shift):
    inputs = [round(0.01 * index, 3) for index in range(181)]
    trip = VDD / 2 + shift
    outputs = [VDD / (1 + math.exp((vin - trip) / 0.025)) for vin in inputs]
    return {"nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15},
            "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": 0.84, "l": 0.15},
            "input_v": inputs, "output_v": outputs, "trip_v": trip}


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, list):
        return [plain(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.7g}")
    return value


def main():
    for name, (n_scale, n_shift, p_scale, p_shift, temp) in CORNERS.items():
        block = {"length_um": LENGTH, "levels_v": LEVELS}
        for kind, scale, shift in (("nfet", n_scale, n_shift), ("pfet", p_scale, p_shift)):
            block[kind] = {"model": MODELS[kind], "widths": [entry(kind, w, scale, shift, temp) for w in WIDTHS[kind]]}
        block["inverter"] = inverter(n_shift)
        data = {"note": NOTE, "corner": name, "temp": temp, "vdd": VDD, "mux": plain(block)}
        (HERE / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()
