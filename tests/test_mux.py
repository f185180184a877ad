import json
import re

import numpy as np
import pytest
import yaml

from abbot_settle import design as design_file
from abbot_settle import mux, size, spec
from abbot_settle.cli import main
from abbot_settle.mux import MuxError
from abbot_settle.spec import Corner
from conftest import CASES, ROOT, pinned_design

MUX_CASES = CASES / "mux"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
WIDTHS = {"nfet": (0.42, 0.5, 0.63, 0.75, 0.84, 1.0, 1.26, 1.5), "pfet": (0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)}
# two levels outside the swing, its two ends and one between
LEVELS = [0.1, 0.15, 0.55, 0.95, 1.0]
TT = Corner("tt", "tt", 1.8, 27.0)
SS = Corner("ss_hot", "ss", 1.8, 85.0)
CS = 1e-12
LOAD = mux.Load(CS, 8, 2e-12)
LIMITS = (5000.0, 1e-3)
# an enable inverter that switches at an input of 0.9 V, within 2 mV
SHARP_INVERTER = {"input_v": [0.0, 0.899, 0.901, 1.8], "output_v": [1.8, 1.8, 0.0, 0.0]}


def fit_data(scale=1.0):
    """A mux block with flat figures per um of width: gn 0.2 mS and gp 0.1 mS times scale, channel charge -2 fC
    (nfet) and +1 fC (pfet) and an overlap of 0.1 fF a terminal, so released charges of -2.36 and +1.36 fC over
    the 1.8 V gate swing, off 0.5 fF, and on 3 fF (nfet) and 2 fF (pfet), which leaves a channel capacitance
    that puts both kinds fully on 1 V past their threshold. Half-size dummies take exactly the charge that
    their switch gives OUT, and the enable inverter switches at 0.9 V."""
    block = {"length_um": 0.35, "levels_v": list(LEVELS), "inverter": dict(SHARP_INVERTER)}
    count = len(LEVELS)
    for kind, per_um, charge, on in (("nfet", 2e-4, -2.36e-15, 3e-15), ("pfet", 1e-4, 1.36e-15, 2e-15)):
        block[kind] = {"model": MODELS[kind], "widths": [
            {"w": w, "conductance_s": [scale * per_um * w] * count, "released_charge_c": [charge * w] * count,
             "overlap_f": 0.1e-15 * w, "off_capacitance_f": [0.5e-15 * w] * count,
             "on_capacitance_f": [on * w] * count, "noise": None}
            for w in WIDTHS[kind]]}
    return {"mux": block}


def given_pedestal(monkeypatch, steps):
    """mux.pedestal replaced by the given steps of each corner, one per level of the flat fit, for the tests of
    what is chosen from them."""
    def pedestal(table, wn, wp, load, **options):
        return np.asarray(steps[table.corner], dtype=float)
    monkeypatch.setattr(mux, "pedestal", pedestal)


def entry(data, kind, w):
    return next(one for one in data["mux"][kind]["widths"] if one["w"] == w)


def table(data, corner=TT):
    return mux.read_table(data, corner, f"case/{corner.name}.json")


def synthetic(design, limits, folder):
    found = {}
    for corner in limits.corners:
        path = MUX_CASES / f"{corner.name}.json"
        found[corner.name] = mux.read_table(json.loads(path.read_text()), corner, path)
    return found


# reading the fit

def test_synthetic_fits_are_read():
    for name in ("tt", "ss_hot", "ff_cold", "sf", "fs"):
        corner = Corner(name, name, 1.8, 27.0)
        found = mux.read_table(json.loads((MUX_CASES / f"{name}.json").read_text()), corner, name)
        assert [device.w for device in found.devices["nfet"]] == list(WIDTHS["nfet"])
        assert [device.w for device in found.devices["pfet"]] == list(WIDTHS["pfet"])


def _drop(key):
    def edit(data):
        del data["mux"][key]
    return edit


def _set_entry(kind, key, value):
    def edit(data):
        entry(data, kind, 1.0)[key] = value
    return edit


GARBLED = [
    ("no mux block", lambda data: data.pop("mux"), r"case/tt\.json \(corner tt\): the fit has no mux block"),
    ("mux null", lambda data: data.update(mux=None), r"case/tt\.json \(corner tt\): the fit has no mux block"),
    ("mux refused", lambda data: data.update(mux=None, refused=["mux at tt: mux nfet 1 um: the nfet does not conduct"]),
     r"the fit has no mux block \(mux at tt: mux nfet 1 um: the nfet does not conduct\)"),
    ("mux text", lambda data: data.update(mux="mux"), r"case/tt\.json .*mux must be a table"),
    ("no levels", _drop("levels_v"), r"case/tt\.json .*lacks 'levels_v'"),
    ("no length", _drop("length_um"), r"case/tt\.json .*lacks 'length_um'"),
    ("other length", lambda data: data["mux"].update(length_um=0.5), r"length_um is 0\.5"),
    ("no pfet", _drop("pfet"), r"case/tt\.json .*mux lacks the pfet table"),
    ("levels falling", lambda data: data["mux"].update(levels_v=LEVELS[::-1]), r"levels_v must hold .* rising order"),
    ("levels text", lambda data: data["mux"].update(levels_v=["0.1"] * 5), r"levels_v must be a list of numbers"),
    ("no widths", lambda data: data["mux"]["nfet"].update(widths=[]), r"mux nfet lacks 'widths'"),
    ("no model", lambda data: data["mux"]["pfet"].pop("model"), r"mux pfet lacks 'model'"),
    ("width text", _set_entry("nfet", "w", "1.0"), r"mux nfet widths\[5\]: w must be a positive number"),
    ("short conductance", _set_entry("nfet", "conductance_s", [1e-4] * 4), r"nfet W 1 um: conductance_s has 4 values for 5 levels"),
    ("nan capacitance", _set_entry("pfet", "off_capacitance_f", [float("nan")] * 5), r"pfet W 1 um: off_capacitance_f holds NaN"),
    ("negative conductance", _set_entry("pfet", "conductance_s", [-1.01e-9] * 5), r"pfet W 1 um: conductance_s must be positive"),
    ("zero capacitance", _set_entry("nfet", "off_capacitance_f", [0.0] * 5), r"nfet W 1 um: off_capacitance_f must be positive"),
    ("nfet charge positive", _set_entry("nfet", "released_charge_c", [4e-15] * 5), r"nfet W 1 um: released_charge_c must be negative"),
    ("pfet charge negative", _set_entry("pfet", "released_charge_c", [-1e-15] * 5), r"pfet W 1 um: released_charge_c must be positive"),
    ("no on capacitance", lambda data: entry(data, "nfet", 1.0).pop("on_capacitance_f"), r"nfet W 1 um lacks 'on_capacitance_f'"),
    ("boolean in list", _set_entry("nfet", "on_capacitance_f", [True] * 5), r"on_capacitance_f must be a list of numbers"),
    ("no overlap", lambda data: entry(data, "pfet", 1.0).pop("overlap_f"), r"pfet W 1 um lacks 'overlap_f'"),
    ("no inverter", _drop("inverter"), r"case/tt\.json .*mux lacks the enable inverter"),
    ("inverter short", lambda data: data["mux"]["inverter"].update(output_v=[1.8, 0.0]),
     r"mux inverter: output_v has 2 values for 4 levels"),
    ("inverter from 0.1 V", lambda data: data["mux"]["inverter"].update(input_v=[0.1, 0.899, 0.901, 1.8]),
     r"input_v must rise from 0 V"),
    ("inverter to 1.62 V", lambda data: data["mux"]["inverter"].update(input_v=[0.0, 0.899, 0.901, 1.62]),
     r"input_v must rise from 0 V to the corner's 1\.8 V"),
    ("inverter rising", lambda data: data["mux"]["inverter"].update(output_v=[0.0, 0.0, 1.8, 1.8]),
     r"output_v does not fall"),
    ("inverter text", lambda data: data["mux"]["inverter"].update(input_v="0 to 1.8"), r"input_v must be a list"),
]


@pytest.mark.parametrize("edit, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_fit_fails(edit, message):
    data = fit_data()
    edit(data)
    with pytest.raises(MuxError, match=message):
        table(data)


def test_leak_just_inside_the_floor_is_kept():
    data = fit_data()
    entry(data, "pfet", 1.0)["conductance_s"] = [-0.99e-9] * 5
    assert table(data).device("pfet", 1.0).conductance[0] == -0.99e-9


def test_width_off_the_grid_is_refused():
    found = table(fit_data())
    with pytest.raises(MuxError, match=r"case/tt\.json: mux nfet W 0\.9 um is not on the fitted grid .* never interpolated"):
        mux.on_resistance(found, 0.9, 2.5)
    # the switch is on the grid, its half-size dummy is not
    with pytest.raises(MuxError, match=r"mux pfet W 0\.625 um is not on the fitted grid"):
        mux.parasitic(found, 0.84, 1.25)


def test_pair_that_conducts_nothing_fails():
    data = fit_data()
    entry(data, "nfet", 1.0)["conductance_s"][2] = 0.0
    entry(data, "pfet", 2.0)["conductance_s"][2] = 0.0
    with pytest.raises(MuxError, match=r"case/tt\.json: mux nfet 1 um and pfet 2 um conduct nothing at 0\.55 V"):
        mux.on_resistance(table(data), 1.0, 2.0)


# figures by hand

def test_on_resistance_by_hand():
    # 1 / (0.2 mS/um * 0.84 um + 0.1 mS/um * 2.5 um) = 1 / 0.418 mS
    assert mux.on_resistance(table(fit_data()), 0.84, 2.5) == pytest.approx([2392.344] * 5, rel=1e-6)


def test_parasitic_by_hand():
    # switches off: 0.5 fF/um * (0.84 + 2.5) um = 1.67 fF; dummies on: 3 fF/um * 0.42 um + 2 fF/um * 1.25 um = 3.76 fF
    found = table(fit_data())
    assert mux.parasitic(found, 0.84, 2.5) == pytest.approx([5.43e-15] * 5, rel=1e-9)
    assert mux.parasitic(found, 0.84, 2.5, dummies=False) == pytest.approx([1.67e-15] * 5, rel=1e-9)


def test_channel_device_by_hand():
    # the nfet's -2.36 fC/um less its two overlaps, -2 * 0.1 fF/um * 1.8 V, leaves -2 fC/um of channel, and
    # 3 - 2 * 0.5 fF/um of channel capacitance puts it fully on 1 V past threshold
    device = mux.channel_device(table(fit_data()), "nfet", 0.84)
    assert device.charge == pytest.approx([-1.68e-15] * 5, rel=1e-9)
    assert device.overdrive == pytest.approx([1.0] * 5, rel=1e-9)
    # so at a gate of 1.3 V, 0.5 V past its threshold of 0.8 V, half its channel is left
    assert device.fraction(1.3, 1.8) == pytest.approx([0.5] * 5, rel=1e-9)
    pfet = mux.channel_device(table(fit_data()), "pfet", 2.5)
    assert pfet.charge == pytest.approx([2.5e-15] * 5, rel=1e-9)
    assert pfet.fraction(0.25, 1.8) == pytest.approx([0.75] * 5, rel=1e-9)
    assert pfet.fraction(1.0, 1.8) == pytest.approx([0.0] * 5, abs=1e-12)


def test_pedestal_without_conduction_by_hand():
    # with no conductance nothing passes between OUT and the column, so the timing drops out and the overlaps
    # cancel between each gate's rise and fall: OUT gets half the switches' released charge less the dummies'
    data = fit_data(0.0)
    entry(data, "nfet", 0.42)["released_charge_c"] = [-1.5e-15] * 5
    found = table(data)
    # switches: -2.36 fC/um * 0.84 um + 1.36 fC/um * 2.5 um = 1.4176 fC, half of it 0.7088 fC on OUT;
    # dummies draw -1.5 fC + 1.36 fC/um * 1.25 um = 0.2 fC from OUT, so OUT gets 0.5088 fC
    # on 1 pF + 8 * 5.43 fF = 1.04344 pF, which is +0.48762 mV
    assert mux.pedestal(found, 0.84, 2.5, LOAD) == pytest.approx([0.5088e-15 / 1.04344e-12] * 5, rel=1e-9)
    assert 0.4876e-3 < mux.pedestal(found, 0.84, 2.5, LOAD)[0] < 0.4877e-3
    # without dummies: 0.7088 fC on 1 pF + 8 * 1.67 fF
    assert mux.pedestal(found, 0.84, 2.5, LOAD, dummies=False) == pytest.approx([0.7088e-15 / 1.01336e-12] * 5,
                                                                             rel=1e-9)


def test_exact_dummies_cancel_without_conduction():
    assert mux.pedestal(table(fit_data(0.0)), 1.0, 2.0, LOAD) == pytest.approx([0.0] * 5, abs=1e-12)


def test_pedestal_through_the_edges_by_hand():
    # Switches 1/2 um conduct so well that OUT and the column (1.04 pF and 2 pF) move together while either
    # switch is on. EN falls 1.8 V over 1 ns and ENB rises at once when EN passes 0.9 V, at 0.5 ns. Each
    # device is fully on 1 V past its threshold gate, which is 0.8 V for the nfets and 1 V for the pfets.
    # Until EN reaches 0.8 V, at 0.556 ns, the nodes share:
    #   switch channels -2 fC + 2 fC, the nfet dummy's -(-1 fC), 0.2 of the pfet dummy's -(1 fC),
    #   overlaps 2 * 0.1 fF * -1 V, 2 * 0.2 fF * 1.8 V, 2 * 0.05 fF * 1.8 V and 2 * 0.1 fF * -1 V,
    #   1.3 fC in all, on 3.04 pF;
    # then OUT alone gets 0.8 of the pfet dummy's -(1 fC) and the overlaps of the last 0.8 V of EN,
    #   0.1 fF * -0.8 V and 2 * 0.1 fF * -0.8 V, -1.04 fC in all, on 1.04 pF
    found = table(fit_data(5e9))
    step = 1.3e-15 / 3.04e-12 - 1.04e-15 / 1.04e-12
    assert mux.pedestal(found, 1.0, 2.0, LOAD, steps=4000) == pytest.approx([step] * 5, rel=1e-3)
    assert -0.5725e-3 < step < -0.5723e-3


def test_pedestal_follows_the_inverter():
    # with the inverter switching at 1.1 V instead, ENB still rises while the nfet conducts and nothing
    # moves; at 0.7 V it rises after the nfet has turned off at 0.8 V, and the pfet that is still on keeps
    # the nodes together a little longer, which changes the step
    data = fit_data(5e9)
    at_9 = mux.pedestal(table(data), 1.0, 2.0, LOAD, steps=4000)
    data["mux"]["inverter"]["input_v"] = [0.0, 1.099, 1.101, 1.8]
    assert mux.pedestal(table(data), 1.0, 2.0, LOAD, steps=4000) == pytest.approx(at_9, rel=1e-3)
    data["mux"]["inverter"]["input_v"] = [0.0, 0.699, 0.701, 1.8]
    assert abs(mux.pedestal(table(data), 1.0, 2.0, LOAD, steps=4000)[0] - at_9[0]) > 0.05e-3


# worst level, worst corner

@pytest.mark.parametrize("first, second, level", [(2.0, 1.5, 0.55), (1.5, 2.0, 0.95)])
def test_worst_on_resistance_level_in_both_orders(first, second, level):
    data = fit_data()
    conductance = entry(data, "nfet", 1.0)["conductance_s"]
    # the pfet adds 0.2 mS; the nfet's 0.2 mS drops to 0.2 / first and 0.2 / second mS at 0.55 and 0.95 V
    conductance[2], conductance[3] = 2e-4 / first, 2e-4 / second
    found = mux.corner_figures(table(data), 1.0, 2.0, LOAD)
    assert found.ron_level == level
    assert found.ron == pytest.approx(1 / (2e-4 / max(first, second) + 2e-4))


def test_levels_outside_the_swing_are_left_out(monkeypatch):
    data = fit_data()
    conductance = entry(data, "nfet", 1.0)["conductance_s"]
    conductance[0] = conductance[4] = 1e-9
    given_pedestal(monkeypatch, {"tt": [-1e-3, 0.1e-3, -0.2e-3, 0.1e-3, 1e-3]})
    found = mux.corner_figures(table(data), 1.0, 2.0, LOAD)
    assert found.ron == pytest.approx(2500.0)
    assert found.pedestal == pytest.approx(-0.2e-3)
    # the ends of the swing are inside
    conductance[1] = 1e-5
    assert mux.corner_figures(table(data), 1.0, 2.0, LOAD).ron_level == 0.15
    conductance[1], conductance[3] = 2e-4, 1e-5
    assert mux.corner_figures(table(data), 1.0, 2.0, LOAD).ron_level == 0.95


@pytest.mark.parametrize("low, high, level, sign", [(-0.6e-3, 0.4e-3, 0.55, -1), (-0.4e-3, 0.6e-3, 0.95, 1)])
def test_worst_pedestal_is_the_largest_magnitude_in_both_orders(monkeypatch, low, high, level, sign):
    given_pedestal(monkeypatch, {"tt": [0.0, 0.1e-3, low, high, 0.0]})
    found = mux.corner_figures(table(fit_data()), 1.0, 2.0, LOAD)
    assert found.pedestal_level == level
    assert found.pedestal * sign > 0
    assert abs(found.pedestal) == pytest.approx(0.6e-3)


@pytest.mark.parametrize("tt_scale, ss_scale, corner", [(1.0, 0.8, "ss_hot"), (0.8, 1.0, "tt")])
def test_worst_corner_in_both_orders(tt_scale, ss_scale, corner):
    pair = mux.assess({"tt": table(fit_data(tt_scale)), "ss_hot": table(fit_data(ss_scale), SS)}, 1.0, 2.0, LOAD)
    name, worst = pair.worst("ron")
    assert name == corner
    assert worst.ron == pytest.approx(2500.0 / 0.8)


@pytest.mark.parametrize("tt_step, ss_step, corner", [(-0.1e-3, 0.2e-3, "ss_hot"), (0.2e-3, -0.1e-3, "tt")])
def test_worst_pedestal_corner_in_both_orders(monkeypatch, tt_step, ss_step, corner):
    given_pedestal(monkeypatch, {"tt": [tt_step] * 5, "ss_hot": [ss_step] * 5})
    tables = {"tt": table(fit_data(), TT), "ss_hot": table(fit_data(), SS)}
    name, worst = mux.assess(tables, 1.0, 2.0, LOAD).worst("pedestal")
    assert name == corner
    assert worst.pedestal == pytest.approx(0.2e-3)


# the limits, the margins and the choice

def test_margins_as_stated():
    assert mux.RON_MARGIN == 0.9
    assert mux.PEDESTAL_MARGIN == 0.5


def pinned_choice(data, corner=TT):
    return mux.choose({corner.name: table(data, corner)}, LOAD, LIMITS, {"nfet": 0.84, "pfet": 2.5})


def ron_case(target):
    # the pair's 2392.344 ohms scaled to target
    return fit_data(2392.3445 / target)


@pytest.mark.parametrize("factor, missed", [(0.9999, False), (1.0001, True)])
def test_on_resistance_row_just_inside_and_past(monkeypatch, factor, missed):
    given_pedestal(monkeypatch, {"tt": [0.0] * 5})
    choice = pinned_choice(ron_case(5000.0 * factor))
    assert bool(choice.misses) == missed
    if missed:
        assert choice.misses[0].startswith("mux_ron: mux nfet 0.84 um, pfet 2.5 um, 5.00 kOhm at 0.15 V at tt")
    assert not choice.margins_kept


@pytest.mark.parametrize("factor, kept", [(0.9999, True), (1.0001, False)])
def test_on_resistance_margin_just_inside_and_past(monkeypatch, factor, kept):
    given_pedestal(monkeypatch, {"tt": [0.0] * 5})
    choice = pinned_choice(ron_case(4500.0 * factor))
    assert choice.margins_kept == kept
    assert not choice.misses


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, missed", [(0.9999, False), (1.0001, True)])
def test_pedestal_row_just_inside_and_past(monkeypatch, sign, factor, missed):
    given_pedestal(monkeypatch, {"tt": [sign * 1e-3 * factor] * 5})
    choice = pinned_choice(fit_data())
    assert bool(choice.misses) == missed
    if missed:
        assert choice.misses[0].startswith(f"pedestal: mux nfet 0.84 um, pfet 2.5 um, {sign * 1.0:+.3f} mV at 0.15 V at tt")


@pytest.mark.parametrize("factor, kept", [(0.9999, True), (1.0001, False)])
def test_pedestal_margin_just_inside_and_past(monkeypatch, factor, kept):
    given_pedestal(monkeypatch, {"tt": [-0.5e-3 * factor] * 5})
    choice = pinned_choice(fit_data())
    assert choice.margins_kept == kept
    assert not choice.misses


def test_least_area_pair_that_meets_both_rows():
    # at 0.6 times the conductance the pairs under 2.76 um2 miss 4.5 kOhm
    found = mux.choose({"tt": table(fit_data(0.6))}, LOAD, LIMITS)
    assert (found.pair.nfet, found.pair.pfet) == (1.26, 1.5)
    assert found.margins_kept and not found.misses


def test_choice_does_not_depend_on_the_grid_order(monkeypatch):
    monkeypatch.setattr(mux, "SWITCH_WIDTHS", {kind: widths[::-1] for kind, widths in mux.SWITCH_WIDTHS.items()})
    found = mux.choose({"tt": table(fit_data(0.6))}, LOAD, LIMITS)
    assert (found.pair.nfet, found.pair.pfet) == (1.26, 1.5)


@pytest.mark.parametrize("larger, chosen", [(("pfet", 2.0), (1.5, 1.5)), (("nfet", 1.5), (1.0, 2.0))])
@pytest.mark.parametrize("order", [1, -1])
def test_equal_area_goes_to_the_least_parasitic_in_both_orders(monkeypatch, larger, chosen, order):
    # 1.0/1.5 misses 4.5 kOhm; 1.0/2.0 and 1.5/1.5 both meet it with the same gate area
    monkeypatch.setattr(mux, "SWITCH_WIDTHS", {"nfet": (1.0, 1.5)[::order], "pfet": (1.5, 2.0)[::order]})
    data = fit_data(0.6)
    entry(data, *larger)["off_capacitance_f"] = [1.5e-15 * larger[1]] * 5
    found = mux.choose({"tt": table(data)}, LOAD, LIMITS)
    assert (found.pair.nfet, found.pair.pfet) == chosen


def test_nearest_pair_is_kept_when_none_meets():
    found = mux.choose({"tt": table(fit_data(0.05))}, LOAD, LIMITS)
    assert (found.pair.nfet, found.pair.pfet) == (1.5, 4.0)
    assert found.reason.startswith("none of the 20 pairs meets both rows")
    assert len(found.misses) == 1 and found.misses[0].startswith("mux_ron: mux nfet 1.5 um, pfet 4 um, 28.57 kOhm")


def test_pinned_width_is_kept_and_checked():
    found = mux.choose({"tt": table(fit_data(0.6))}, LOAD, LIMITS, {"nfet": 0.84})
    assert found.pair.nfet == 0.84 and found.pair.pfet == 2.5
    assert found.reason.startswith("mux_nfet pinned; ")
    found = mux.choose({"tt": table(fit_data(0.6))}, LOAD, LIMITS, {"nfet": 0.84, "pfet": 1.5})
    assert (found.pair.nfet, found.pair.pfet) == (0.84, 1.5)
    assert found.misses and not found.margins_kept


# the stage

@pytest.fixture
def sized(workdir):
    pinned_design(CASES / "good.yaml")
    return workdir


def test_stage_writes_the_pair_and_its_figures(sized):
    design = mux.run(load=synthetic)
    devices = design["devices"]
    assert devices["mux_nfet"] == {"model": MODELS["nfet"], "w": 1.26, "l": 0.35}
    assert devices["mux_pfet"] == {"model": MODELS["pfet"], "w": 1.5, "l": 0.35}
    assert devices["mux_dummy_nfet"] == {"model": MODELS["nfet"], "w": 0.63, "l": 0.35}
    assert devices["mux_dummy_pfet"] == {"model": MODELS["pfet"], "w": 0.75, "l": 0.35}
    assert set(design["mux"]["corners"]) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    ss_hot = design["mux"]["corners"]["ss_hot"]
    assert 0.15 <= ss_hot["ron_level_v"] <= 0.95 and 0 < ss_hot["beta"] < 0.5
    assert design["misses"] == [] and design_file.read() == design
    assert main(["check"]) == 0


def test_stage_run_twice_gives_the_same_design(sized):
    pinned_design(MUX_CASES / "pinned_narrow.yaml")
    first = mux.run(load=synthetic)
    assert mux.run(load=synthetic) == first


def test_pinned_miss_makes_check_fail(sized, capsys):
    pinned_design(MUX_CASES / "pinned_narrow.yaml")
    design = mux.run(load=synthetic)
    assert (design["devices"]["mux_nfet"]["w"], design["devices"]["mux_pfet"]["w"]) == (0.84, 1.5)
    assert design["mux"]["reason"].startswith("mux_nfet and mux_pfet pinned; ")
    assert [miss.split(":")[0] for miss in design["misses"]] == ["mux_ron"]
    assert main(["check"]) == 1
    assert "predicted miss: mux_ron: mux nfet 0.84 um, pfet 1.5 um" in capsys.readouterr().out


def test_size_keeps_both_pinned_switches_pinned(workdir):
    # every other size and the bias are pinned on the grid, so the search has one candidate
    sizing = size.build(spec.read(MUX_CASES / "pinned_narrow.yaml"), folder=ROOT / "build" / "fit" / "grid")
    assert (sizing.design["devices"]["mux_nfet"]["w"], sizing.design["devices"]["mux_pfet"]["w"]) == (0.84, 1.5)
    assert {"mux_nfet", "mux_pfet"} <= set(sizing.design["pinned"])


def pinned_spec(folder, role, w):
    data = yaml.safe_load((CASES / "good.yaml").read_text())
    data["devices"][role] = {"model": MODELS[role[-4:]], "w": w, "l": 0.35}
    path = folder / f"{role}_{w}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_pinned_nfet_is_kept_by_the_stage(sized):
    pinned_design(pinned_spec(sized, "mux_nfet", 1.5))
    design = mux.run(load=synthetic)
    assert design["devices"]["mux_nfet"]["w"] == 1.5
    assert design["devices"]["mux_dummy_nfet"]["w"] == 0.75
    assert design["mux"]["reason"].startswith("mux_nfet pinned; ")


@pytest.mark.parametrize("role, w, message", [("mux_nfet", 0.9, r"nfet W 0\.9 um is not on the fitted grid"),
                                              ("mux_pfet", 1.25, r"pfet W 0\.625 um is not on the fitted grid")])
def test_pinned_width_off_the_grid_fails(sized, role, w, message):
    pinned_design(pinned_spec(sized, role, w))
    with pytest.raises(MuxError, match=message):
        mux.run(load=synthetic)


def test_pinned_model_other_than_the_fit_fails(sized):
    pinned_design(pinned_spec(sized, "mux_nfet", 1.0))
    design = design_file.read()
    design["devices"]["mux_nfet"]["model"] = "sky130_fd_pr__nfet_01v8"
    design_file.write(design)
    with pytest.raises(MuxError, match=r"pinned mux_nfet is 'sky130_fd_pr__nfet_01v8'"):
        mux.run(load=synthetic)


def test_design_without_sample_capacitance_fails(sized):
    design = design_file.read()
    del design["devices"]["sample_cap"]["capacitance"]
    design_file.write(design)
    with pytest.raises(MuxError, match=r"readout_slice\.json: the design lacks devices\.sample_cap\.capacitance"):
        mux.run(load=synthetic)


def test_design_with_garbled_column_buffer_fails(sized):
    design = design_file.read()
    design["column_buffer"]["c_in"] = "0.1p"
    design_file.write(design)
    with pytest.raises(MuxError, match=r"column_buffer\.c_in must be a positive number, not '0\.1p'"):
        mux.run(load=synthetic)


def test_missing_fit_names_the_corner(sized, capsys):
    with pytest.raises(MuxError, match=r"^corner tt: .*tt\.json: no such fit file"):
        mux.run()
    assert main(["mux"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("abbot-settle: mux: corner tt: ") and "Traceback" not in error


def test_garbled_fit_names_the_corner(sized):
    (sized / "build" / "fit").mkdir(parents=True)
    (sized / "build" / "fit" / "tt.json").write_text('{"provenance": ')
    with pytest.raises(MuxError, match=r"^corner tt: .*tt\.json: not valid JSON"):
        mux.run()


def test_stale_fit_names_the_corner(sized):
    (sized / "build" / "fit").mkdir(parents=True)
    (sized / "build" / "fit" / "tt.json").write_text(json.dumps({"provenance": {"format": 0}, "mux": fit_data()["mux"]}))
    with pytest.raises(MuxError, match=r"^corner tt: .*tt\.json: format 0"):
        mux.run()


def test_mux_command_prints_its_table(sized, monkeypatch, capsys):
    monkeypatch.setattr(mux, "load_fits", synthetic)
    assert main(["mux"]) == 0
    out = capsys.readouterr().out
    assert "switch nfet 1.26 um, pfet 1.5 um" in out
    assert len([line for line in out.splitlines() if line.split()[:1] in (["tt"], ["ss_hot"], ["ff_cold"], ["sf"], ["fs"])]) == 5


@pytest.mark.parametrize("at, message", [("", "not None"), ("at = {ccol = [1e-12, 2e-12]}", r"not \(1e-12, 2e-12\)"),
                                         ("at = {ccol = 0.0}", "not 0.0")], ids=["missing", "two_values", "zero"])
def test_pedestal_row_without_one_column_load_fails(sized, at, message):
    # the row pedestal's own at line, the one the stage reads
    path = sized / "signoff" / "readout_slice.limits.toml"
    text = path.read_text()
    row = text.index('name = "pedestal"\n')
    path.write_text(text[:row] + text[row:].replace("at = {ccol = 2e-12}\n", at + "\n" if at else "", 1))
    with pytest.raises(MuxError, match=r"row pedestal must give one positive ccol under at, " + message):
        mux.run(load=synthetic)


def test_estimate_takes_the_edge_of_the_inject_bench():
    text = (CASES.parent.parent / "benches" / "inject.sp").read_text()
    edge = re.search(r"(?m)^\.param .*\bedge=(\S+)", text).group(1)
    assert edge == "1n" and mux.EN_EDGE_S == 1e-9


def test_limits_row_in_another_unit_fails(sized):
    text = (sized / "signoff" / "readout_slice.limits.toml").read_text()
    (sized / "signoff" / "readout_slice.limits.toml").write_text(text.replace('unit = "kohm"', 'unit = "megohm"'))
    with pytest.raises(MuxError, match=r"row mux_ron is in 'megohm'"):
        mux.run(load=synthetic)
