import json
import math
import shutil

import pytest

from abbot_settle import design as design_file
from abbot_settle import kit, mux, size, spec
from abbot_settle.fit import corner_path, load, run_fit
from abbot_settle.fit.runner import Deck, run
from conftest import CASES, LIMITS, ROOT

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
    size.run(CASES / "good.yaml")
    tt = mux.run(load=synthetic)["mux"]["corners"]["tt"]
    assert tt["parasitic_f"] == pytest.approx(7.2565e-15, rel=1e-4)
    # beta = 999.9392 / (1999.8784 + 58.052 + 100) = 0.463379
    assert tt["beta"] == pytest.approx(0.463379, rel=1e-5)
    # C_L1 = 2000 + 200 + 100 + 58.052 = 2358.052 fF; C_L2 = 2200 + 0.463379 * 1157.991 = 2736.589 fF
    # 1 / (0.463379 * 2736.589 fF) = 7.88596e11 /F; 158.052^2 / (999.9392^2 * 2358.052) /fF = 1.05950e10 /F
    # v^2 = 1.1050715e-20 * 7.99191e11 = 8.83163e-9 V^2, 93.98 uV
    assert tt["noise_v"] == pytest.approx(93.98e-6, rel=1e-4)


# second runs in ngspice against the tt fit

@pytest.fixture(scope="module")
def tt_fit(tmp_path_factory):
    """The fit of corner tt without the grid, made in its own folder, and its mux table."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the second runs cannot be made")
    folder = tmp_path_factory.mktemp("mux_fit")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        design = size.build(spec.read(SPEC))
    path = design_file.write(design, folder / "design.json")
    run_fit(path, LIMITS, corners=["tt"], grid=False, folder=folder / "fit", progress=None)
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "tt")
    data = load(corner, design_file.read(path), folder / "fit", grid=False)
    return mux.read_table(data, corner, corner_path("tt", folder / "fit")), folder


def second_run(folder, name, body, control, outputs):
    library = kit.model_library("sky130")
    text = (f"mux second run, {name}\n.lib {library} tt\n.temp 27\nvdd vdd 0 1.8\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
    return run([Deck(f"mux/{name}", folder / name, text, outputs)], workers=1, progress=None)[f"mux/{name}"]


def level_index(table, level):
    index = min(range(table.levels.size), key=lambda one: abs(table.levels[one] - level))
    assert table.levels[index] == pytest.approx(level, abs=1e-9)
    return index


def test_on_resistance_against_a_second_run(tt_fit):
    table, folder = tt_fit
    level, step = 0.55, 1e-3
    body = (f"vcol col 0 {level}\nvout out 0 {level + step}\n"
            f"xn col vdd out 0 {NFET} w=0.84 l=0.35 nf=1\nxp col 0 out vdd {PFET} w=2.5 l=0.35 nf=1")
    found = second_run(folder, "ron", body, f"op\nlet ron = {step} / -i(vout)\nwrdata ron.txt ron", {"ron.txt": 1})
    simulated = found["ron.txt"]["ron"][0]
    assert 1e3 < simulated < 1e4
    assert mux.on_resistance(table, 0.84, 2.5)[level_index(table, level)] == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("level", [0.2, 0.55, 0.95])
def test_parasitic_against_a_second_run(tt_fit, level):
    # one idle channel: switch nfet gate at 0 and pfet gate at VDD, dummy nfet on at VDD and pfet on at 0
    table, folder = tt_fit
    body = (f"vcol col 0 dc {level}\nvout out 0 dc {level} ac 1\n"
            f"xn col 0 out 0 {NFET} w=0.84 l=0.35 nf=1\nxp col vdd out vdd {PFET} w=2.5 l=0.35 nf=1\n"
            f"xdn out vdd out 0 {NFET} w=0.42 l=0.35 nf=1\nxdp out 0 out vdd {PFET} w=1.25 l=0.35 nf=1")
    control = "ac lin 1 1meg 1meg\nlet cp = -imag(i(vout)) / (2 * pi * 1e6)\nwrdata cp.txt cp"
    simulated = second_run(folder, f"cp_{level}", body, control, {"cp.txt": 1})["cp.txt"]["cp"][0]
    assert 1e-15 < simulated < 20e-15
    assert mux.parasitic(table, 0.84, 2.5)[level_index(table, level)] == pytest.approx(simulated, rel=0.05)


def pedestal_run(folder, name, level, dummies):
    # one channel into 1 pF with COL held at the level; EN falls and ENB rises together in 100 ps at 5 ns
    body = (f"vcol col 0 {level}\nven en 0 pwl(0 1.8 5n 1.8 5.1n 0)\nvenb enb 0 pwl(0 0 5n 0 5.1n 1.8)\n"
            f"xn col en out 0 {NFET} w=0.84 l=0.35 nf=1\nxp col enb out vdd {PFET} w=2.5 l=0.35 nf=1\n"
            + (f"xdn out enb out 0 {NFET} w=0.42 l=0.35 nf=1\nxdp out en out vdd {PFET} w=1.25 l=0.35 nf=1\n"
               if dummies else "")
            + "cs out 0 1p")
    # the step is written from a plot of its own, since wrdata in the transient's plot writes against time
    control = ("tran 1p 20n\nmeas tran before find v(out) at=4.9n\nmeas tran after find v(out) at=20n\n"
               "setplot new\nlet pedestal = tran1.after - tran1.before\nwrdata pedestal.txt pedestal")
    return second_run(folder, name, body, control, {"pedestal.txt": 1})["pedestal.txt"]["pedestal"][0]


def test_pedestal_of_a_plain_gate_against_a_second_run(tt_fit):
    table, folder = tt_fit
    level = 0.2
    index = level_index(table, level)
    # at 0.2 V the pfet has no channel
    assert table.device("pfet", 2.5).conductance[index] < 0.01 * table.device("nfet", 0.84).conductance[index]
    simulated = pedestal_run(folder, "pedestal_plain", level, dummies=False)
    estimate = mux.pedestal(table, 0.84, 2.5, 1e-12, 1, dummies=False)[index]
    # the nfet's channel charge pulls OUT down by more than a millivolt
    assert simulated < -1e-3 and estimate < 0
    assert estimate == pytest.approx(simulated, rel=0.05)


def test_pedestal_with_dummies_against_a_second_run(tt_fit):
    table, folder = tt_fit
    level = 0.2
    simulated = pedestal_run(folder, "pedestal_dummies", level, dummies=True)
    estimate = mux.pedestal(table, 0.84, 2.5, 1e-12, 1)[level_index(table, level)]
    assert abs(simulated) < 0.2e-3
    # within 2% of the pedestal row
    assert estimate == pytest.approx(simulated, abs=0.02e-3)
