import json
import math
import re

import numpy as np
import pytest

from abbot_settle import kit, mux, netlist, spec
from abbot_settle.fit import corner_path
from abbot_settle.fit.runner import Deck, run
from conftest import CASES, LIMITS, ROOT, pinned_design

SPEC = ROOT / "specs" / "readout_slice.yaml"
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"


# beta and noise of the shared column buffer, equations 3, 4 and 6

def test_buffer_for_the_paper_example():
    # Table 3: C_fb 400 fF, C_p 80 fF, C_adc 2 pF. The paper gives C_in and C_out only as functions of the
    # amplifier's input device, so C_in 100 fF and C_out 200 fF are assumed, with M = 8 at 27 C.
    c_fb, c_p, c_in, c_out, c_adc, channels = 400e-15, 80e-15, 100e-15, 200e-15, 2e-12, 8
    # beta = 400 / (800 + 640 + 100) = 0.2597403
    assert mux.feedback_factor(c_fb, c_p, c_in, channels) == pytest.approx(400 / 1540, rel=1e-12)
    # C_L1 = 2000 + 200 + 100 + 640 = 2940 fF; C_L2 = 2200 + 0.2597403 * (100 + 640 + 400) = 2496.104 fF
    first, second = mux.loads(c_fb, c_p, c_in, c_out, c_adc, channels)
    assert first == pytest.approx(2940e-15, rel=1e-12)
    assert second == pytest.approx(2496.104e-15, rel=1e-6)
    # 8kT/3 = 8 * 1.380649e-23 * 300.15 / 3 = 1.1050715e-20 J
    # 1 / (0.2597403 * 2496.104 fF) = 1.542404e12 /F; 740^2 / (400^2 * 2940) /fF = 1.164116e12 /F
    # v^2 = 1.1050715e-20 * 2.706520e12 = 2.990897e-8 V^2, 172.94 uV
    power = mux.buffer_noise(c_fb, c_p, c_in, c_out, c_adc, channels, 27.0)
    assert power == pytest.approx(2.990897e-8, rel=1e-5)
    assert math.sqrt(power) == pytest.approx(172.94e-6, rel=1e-4)


def synthetic(design, limits, folder):
    found = {}
    for corner in limits.corners:
        path = CASES / "mux" / f"{corner.name}.json"
        found[corner.name] = mux.read_table(json.loads(path.read_text()), corner, path)
    return found


def test_buffer_for_the_design(workdir):
    # the stage on the specification's own values: C_fb = 2 fF/um2 * 22.36 um * 22.36 um = 999.9392 fF,
    # C_in 100 fF, C_out 200 fF, C_adc 2 pF, M = 8, and at tt 27 C the synthetic fit's C_p for the chosen
    # 1.26/1.5 um pair, largest at 0.95 V: 7.2565 fF
    pinned_design(CASES / "good.yaml")
    tt = mux.run(load=synthetic)["mux"]["corners"]["tt"]
    assert tt["parasitic_f"] == pytest.approx(7.2565e-15, rel=1e-4)
    # beta = 999.9392 / (1999.8784 + 58.052 + 100) = 0.463379
    assert tt["beta"] == pytest.approx(0.463379, rel=1e-5)
    # C_L1 = 2000 + 200 + 100 + 58.052 = 2358.052 fF; C_L2 = 2200 + 0.463379 * 1157.991 = 2736.589 fF
    # 1 / (0.463379 * 2736.589 fF) = 7.88596e11 /F; 158.052^2 / (999.9392^2 * 2358.052) /fF = 1.05950e10 /F
    # v^2 = 1.1050715e-20 * 7.99191e11 = 8.83163e-9 V^2, 93.98 uV
    assert tt["noise_v"] == pytest.approx(93.98e-6, rel=1e-4)


# second runs in ngspice against the tt fit that make slice made

@pytest.fixture(scope="module")
def tt_table(slice_fit):
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "tt")
    return mux.read_table(slice_fit.results["tt"], corner, corner_path("tt", slice_fit.folder))


def level_index(table, level):
    index = min(range(table.levels.size), key=lambda one: abs(table.levels[one] - level))
    assert table.levels[index] == pytest.approx(level, abs=1e-9)
    return index


CP_LEVELS = (0.2, 0.55, 0.95)
RON_LEVEL, RON_STEP = 0.55, 1e-3


def device_deck(folder):
    """One deck for the device figures, each circuit on nodes of its own: the 0.84/2.5 um pair's on-resistance
    at 0.55 V from 1 mV across it, and C_p of one idle channel, the switch nfet gated at 0 and the pfet at
    VDD with the dummy nfet on at VDD and the pfet at 0, from an ac current at OUT at three levels."""
    lines = [f"vrc rc 0 {RON_LEVEL}", f"vro ro 0 {RON_LEVEL + RON_STEP}",
             f"xrn rc vdd ro 0 {NFET} w=0.84 l=0.35 nf=1", f"xrp rc 0 ro vdd {PFET} w=2.5 l=0.35 nf=1"]
    for index, level in enumerate(CP_LEVELS):
        lines += [f"vcc{index} cc{index} 0 dc {level}", f"vco{index} co{index} 0 dc {level} ac 1",
                  f"xcn{index} cc{index} 0 co{index} 0 {NFET} w=0.84 l=0.35 nf=1",
                  f"xcp{index} cc{index} vdd co{index} vdd {PFET} w=2.5 l=0.35 nf=1",
                  f"xcdn{index} co{index} vdd co{index} 0 {NFET} w=0.42 l=0.35 nf=1",
                  f"xcdp{index} co{index} 0 co{index} vdd {PFET} w=1.25 l=0.35 nf=1"]
    capacitances = " ".join(f"cp{index}" for index in range(len(CP_LEVELS)))
    control = ["op", f"let ron = {RON_STEP} / -i(vro)", "wrdata ron.txt ron", "ac lin 1 1meg 1meg"]
    control += [f"let cp{index} = -imag(i(vco{index})) / (2 * pi * 1e6)" for index in range(len(CP_LEVELS))]
    control += [f"wrdata cp.txt {capacitances}"]
    library = kit.model_library("sky130")
    text = (f"mux second run, devices\n.lib {library} tt\n.temp 27\nvdd vdd 0 1.8\n" + "\n".join(lines)
            + "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(control)
            + "\n.endc\n.end\n")
    return Deck("mux/devices", folder / "devices", text, {"ron.txt": 1, "cp.txt": 1})


def pedestal_deck(folder, design, levels):
    """The slice of the design in the schematic netlist at tt, and a copy of it without dummies, each with
    channel 0 enabled from the operating point and EN[0] falling in the inject bench's 1 ns at 10 ns. The step
    on OUT is read from 1 ns before the edge to 200 ns after it, with 50 ps steps at most, since 2 ns steps
    moved it by 10 uV at the bottom of the swing."""
    cell = netlist.subcircuit(design)
    plain = re.sub(r"(?m)^XD[NP]\d+ .*\n", "", cell).replace(".subckt readout_slice ", ".subckt plain_slice ")
    plain = plain.replace(".ends readout_slice", ".ends plain_slice")
    point = design["operating_point"]
    lines = [f".param ibias={point['ibias']:g} level=0", cell, plain, "vvdd vdd 0 1.8", "vvrst vrst 0 {level}",
             "vrst rst 0 1.8", "vsel sel 0 1.8", "ven0 en0 0 pwl(0 1.8 10n 1.8 11n 0)",
             "iref vdd ibias {ibias}", "iplain vdd ibias_plain {ibias}"]
    for prefix, cell_name, out, bias in (("d", "readout_slice", "out", "ibias"), ("p", "plain_slice", "out_plain", "ibias_plain")):
        columns = " ".join(f"{prefix}{index}" for index in range(8))
        lines.append(f"x{prefix} vdd 0 vrst rst sel {bias} {columns} en0 0 0 0 0 0 0 0 {out} {cell_name}")
        lines += [f"c{prefix}{index} {prefix}{index} 0 2p" for index in range(8)]
    control = [f"let levels = vector({len(levels)})", f"let steps = vector({len(levels)})",
               f"let plain_steps = vector({len(levels)})", f"let outs = vector({len(levels)})"]
    for index, level in enumerate(levels):
        control += [f"alterparam level={level}", "reset", "tran 10p 210n 0 50p",
                    "meas tran before find v(out) at=9n", "meas tran after find v(out) at=210n",
                    "meas tran plain_before find v(out_plain) at=9n", "meas tran plain_after find v(out_plain) at=210n",
                    f"let const.outs[{index}] = before", f"let const.steps[{index}] = after - before",
                    f"let const.plain_steps[{index}] = plain_after - plain_before", "setplot const"]
    control += ["setplot new", "let out_level = const.outs", "let dummies = const.steps", "let plain = const.plain_steps",
                "setscale out_level", "wrdata pedestal.txt dummies plain"]
    library = kit.model_library("sky130")
    text = (f"mux second run, pedestal of channel 0\n.lib {library} tt\n.temp 27\n" + "\n".join(lines)
            + "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption reltol=1e-5 chgtol=1e-18 numdgt=7\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    return Deck("mux/pedestal", folder / "pedestal", text, {"pedestal.txt": len(levels)})


@pytest.fixture(scope="module")
def second_runs(slice_fit, tmp_path_factory):
    """Both decks in one call, so that they run side by side."""
    folder = tmp_path_factory.mktemp("mux_second")
    design = slice_fit.design
    # RST is held high, so the pixel sits at its maximum level as in the inject bench
    levels = (0.0, design["operating_point"]["vpix_max"])
    decks = [device_deck(folder), pedestal_deck(folder, design, levels)]
    found = run(decks, progress=None)
    return found["mux/devices"], found["mux/pedestal"]["pedestal.txt"], design


def test_on_resistance_against_a_second_run(tt_table, second_runs):
    simulated = second_runs[0]["ron.txt"]["ron"][0]
    assert 1e3 < simulated < 1e4
    assert mux.on_resistance(tt_table, 0.84, 2.5)[level_index(tt_table, RON_LEVEL)] == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("index", range(len(CP_LEVELS)), ids=[f"{level:g}V" for level in CP_LEVELS])
def test_parasitic_against_a_second_run(tt_table, second_runs, index):
    simulated = second_runs[0]["cp.txt"][f"cp{index}"][0]
    assert 1e-15 < simulated < 20e-15
    estimate = mux.parasitic(tt_table, 0.84, 2.5)[level_index(tt_table, CP_LEVELS[index])]
    assert estimate == pytest.approx(simulated, rel=0.05)


def estimate_at(table, design, level, dummies):
    load = mux.Load(design["devices"]["sample_cap"]["capacitance"], design["columns"], 2e-12)
    steps = mux.pedestal(table, design["mux"]["nfet_w"], design["mux"]["pfet_w"], load, dummies=dummies)
    return float(np.interp(level, table.levels, steps))


@pytest.mark.parametrize("index", [0, 1], ids=["pixel_at_0V", "pixel_at_vpix_max"])
def test_pedestal_of_a_plain_gate_against_a_second_run(tt_table, second_runs, index):
    # without dummies the nfet's channel charge pulls OUT down by 0.3 to 2.2 mV; the estimate's split of it
    # between OUT and the column, through the switches that still conduct, is held to 2%
    _, found, design = second_runs
    level, simulated = found["out_level"][index], found["plain"][index]
    assert simulated < -0.3e-3
    assert estimate_at(tt_table, design, level, dummies=False) == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("index", [0, 1], ids=["pixel_at_0V", "pixel_at_vpix_max"])
def test_pedestal_with_dummies_against_a_second_run(tt_table, second_runs, index):
    # the dummies cancel all but a few hundredths of a mV, so the estimate is held to the sign of the second
    # run and a factor of 2
    _, found, design = second_runs
    level, simulated = found["out_level"][index], found["dummies"][index]
    estimate = estimate_at(tt_table, design, level, dummies=True)
    assert abs(simulated) < 0.2e-3
    assert estimate * simulated > 0
    assert 0.5 < estimate / simulated < 2.0
