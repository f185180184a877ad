import json
import math
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from abbot_settle import cli
from abbot_settle import design as design_file
from abbot_settle import kit, layout, predict, size, spec
from abbot_settle.fit import fits, store
from abbot_settle.fit.fits import FitError
from abbot_settle.layout.geometry import Rect
from abbot_settle.model import noise, settle
from abbot_settle.model.readout import ModelError
from conftest import DESIGN, LIMITS, ROOT

IB = 1e-6
SLOPE = 1.5
TEMP = 27.0
VGS_AT_IB = -0.1
VPIX = 0.7
# Ib is a millionth of the specific current, so the law is an exponential wherever the column settles
DEEP = 1e6 * IB
TABLE_VPIX = np.array([0.6, 0.7, 0.8])
TABLE_VCOL = np.round(np.arange(0.5, 1.0 + 1e-9, 0.01), 6)


def law(levels=(0.0, 1.8), specific=DEEP):
    count = len(levels)
    return settle.TailLaw(tuple(levels), (VGS_AT_IB,) * count, (SLOPE,) * count, (specific,) * count, IB, TEMP,
                          (IB / 3, 3 * IB))


def table_of(specific):
    # made from the law over every level, so that a column's own law may cover fewer
    wide = law(specific=specific)
    return settle.ChainTable(TABLE_VPIX, TABLE_VCOL, np.array([[wide.current(vpix - vcol, vcol) for vcol in TABLE_VCOL]
                                                               for vpix in TABLE_VPIX]))


def column(tail=None, **changes):
    """A column on the law alone: no access resistance, no lambda, and a mux so strong that OUT follows."""
    tail = tail or law()
    base = settle.Column(chain=table_of(tail.specific_current[0]), tail=tail, vpix=VPIX, ibias=IB, mirror_ratio=1.0,
                         lambda_i=0.0, reference_vds=0.5, access_levels=(0.0, 1.8), access_resistance=(0.0, 0.0),
                         mux_levels=(0.0, 1.8), mux_conductance=(1e-2, 1e-2), c_column=2e-12, c_out=1e-12, vo0=0.5)
    return replace(base, **changes)


# settling worked by hand

def test_weak_inversion_settling_by_hand():
    # C_T dv/dt = Ib (e^x - 1) with x = (v(inf) - v) / (n UT), so t = C_T n UT / Ib ln((1 - e^-x0) / (1 - e^-x1))
    # n UT = 1.5 * 25.86493 mV = 38.79739 mV; C_T n UT / Ib = 3 pF * 38.79739 mV / 1 uA = 116.3922 ns
    # v(inf) = vpix - Vgs at Ib = 0.7 + 0.1 = 0.8 V; from 0.5 V, x0 = 0.3 / 0.03879739 = 7.732479
    # band = 0.3 V / 2^11 = 0.1464844 mV, x1 = 3.775625e-3
    # ln(1 - e^-x0) = -4.3845e-4, ln(1 - e^-x1) = -5.581077; t = 116.3922 ns * 5.580638 = 649.543 ns
    result = settle.settle(column())
    assert result.final == pytest.approx(0.8, abs=1e-9)
    assert result.band == pytest.approx(0.1464844e-3, rel=1e-6)
    assert result.time == pytest.approx(649.543e-9, rel=1e-2)


def test_drawn_charge_by_hand():
    # with no lambda the follower carries Ib plus the current that charges C_T, so the charge from VDD is
    # Ib * Ts + C_T * (v(inf) - band - vo0) = 1 uA * 649.5 ns + 3 pF * (0.3 V - 0.1465 mV) = 1.5491 pC
    charge, result = settle.drawn_charge(column())
    assert charge == pytest.approx(IB * result.time + 3e-12 * (0.3 - result.band), rel=2e-3)
    assert charge == pytest.approx(1.5491e-12, rel=1e-2)


@pytest.mark.parametrize("coefficient, expected", [(1e-6, 116.3922e-9), (0.5, 158.9947e-9), (2.0, 232.7843e-9)],
                         ids=["weak", "ic_0.5", "ic_2"])
def test_tail_time_constant_by_hand(coefficient, expected):
    # gm = Id / (n UT (1 + q)), so tau = C_T n UT (1 + q_b) / Ib = 116.3922 ns (1 + q_b)
    # q_b = (sqrt(1 + 4 IC) - 1) / 2: 1e-6 at IC 1e-6, 0.3660254 at IC 0.5, 1 at IC 2
    result = settle.settle(column(law(specific=IB / coefficient)))
    assert result.final == pytest.approx(0.8, abs=1e-9)
    assert result.tail_time_constant == pytest.approx(expected, rel=1e-4)


@pytest.fixture(scope="module")
def tt_prediction(slice_fit):
    return predict.predict(design_path=ROOT / DESIGN, corners=["tt"], limits_path=LIMITS,
                           fit_folder=slice_fit.folder)[0]


def total_capacitance(prediction):
    return sum(prediction.capacitance["column"].values()) + sum(prediction.capacitance["out"].values())


def test_settling_at_tt_against_a_hand_estimate(slice_fit, tt_prediction):
    # The column looks into the follower's source, gm + gmbs + gds = 21.40 + 2.27 + 1.42 = 25.09 uS, and
    # C_T = 2008.4 + 1064.1 fF, so tau = 122.4 ns. After 166.2 ns on the table, 122.4 ns * ln(73.8 mV / 0.419 mV)
    # = 633 ns, 799 ns in all against the model's 839 ns.
    follower = slice_fit.results["tt"]["noise"]["follower"]
    tau = total_capacitance(tt_prediction) / (follower["gm"] + follower["gmbs"] + follower["gds"])
    settling = tt_prediction.settling
    estimate = settling.time_in_table + tau * math.log((settling.final - settling.tail_start) / settling.band)
    assert settling.time == pytest.approx(estimate, rel=0.15)


# noise worked by hand

def test_energy_at_tt_against_a_hand_estimate(slice_fit, tt_prediction):
    # VDD (I_col(v(inf)) Ts + C_T v(inf)) from a column precharged to 0 V, with the design bias and its mirror
    energy = predict.energy_against_bias(design_path=ROOT / DESIGN, biases=[slice_fit.design["operating_point"]["ibias"]],
                                         corners=["tt"], limits_path=LIMITS, fit_folder=slice_fit.folder)["tt"][0]
    devices = slice_fit.design["devices"]
    ratio = (devices["column_bias"]["w"] / devices["column_bias"]["l"]) / (devices["bias_reference"]["w"]
                                                                         / devices["bias_reference"]["l"])
    settling = tt_prediction.settling
    current = slice_fit.design["operating_point"]["ibias"] * ratio
    hand = 1.8 * (current * settling.time + total_capacitance(tt_prediction) * settling.final)
    assert energy == pytest.approx(hand, rel=0.05)


def test_energy_follows_the_order_of_the_biases(slice_fit):
    def energies(biases):
        return predict.energy_against_bias(design_path=ROOT / DESIGN, biases=biases, corners=["tt"], limits_path=LIMITS,
                                           fit_folder=slice_fit.folder)["tt"]

    rising, falling = energies([0.8e-6, 1.2e-6]), energies([1.2e-6, 0.8e-6])
    assert rising == falling[::-1]
    assert rising[0] != rising[1]


def test_swing_at_the_design_bias_is_the_design_swing_row(slice_fit):
    # the same chain table and bias curve, walked again here, must give the size stage's own figure
    ibias = slice_fit.design["operating_point"]["ibias"]
    swings = predict.swing_against_bias(design_path=ROOT / DESIGN, biases=[ibias], limits_path=LIMITS,
                                        fit_folder=slice_fit.folder)
    rows = slice_fit.design["prediction"]["rows"]["swing"]
    assert sorted(swings) == sorted(rows)
    for corner, (swing,) in swings.items():
        assert swing == pytest.approx(rows[corner], rel=1e-3), corner


def test_swing_follows_the_order_of_the_biases(slice_fit):
    def swings(biases):
        return predict.swing_against_bias(design_path=ROOT / DESIGN, biases=biases, corners=["ss_hot"],
                                          limits_path=LIMITS, fit_folder=slice_fit.folder)["ss_hot"]

    rising, falling = swings([0.6e-6, 1.4e-6]), swings([1.4e-6, 0.6e-6])
    assert rising == falling[::-1]
    # a larger bias lowers both ends of the transfer, the top by more, so the swing narrows
    assert rising[0] > rising[1]


def test_swing_needs_the_reset_step(slice_fit, tmp_path):
    design = json.loads((ROOT / DESIGN).read_text())
    del design["prediction"]["notes"]["reset_step_mv"]["tt"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(predict.PredictionError, match="tt: the design file holds no predicted reset step"):
        predict.swing_against_bias(design_path=path, biases=[1.2e-6], corners=["tt"], limits_path=LIMITS,
                                   fit_folder=slice_fit.folder)


def test_mux_alone_gives_its_kt_over_c():
    # the column is held by 1 S, so the channel's 0.85 * 4kT g works into 1 pF alone, pole at 47.7 MHz
    # kT / C = 1.380649e-23 * 300.15 / 1 pF = 4.144017e-9 V^2; times 0.85, 3.522415e-9 V^2, 59.350 uV
    network = noise.Network(reset_g=60e-6, follower_gm=30e-6, follower_gmbs=3e-6, follower_gds=1.5e-6,
                            select_gm=6e-6, select_gmbs=0.4e-6, select_gds=350e-6, bias_gm=16e-6, bias_gds=1.0,
                            reference_g=16e-6, mux_g=300e-6, c_pixel=5e-15, c_gate_source=0.5e-15, c_source=0.2e-15,
                            c_column=2e-12, c_out=1e-12, c_vb=0.2e-12)
    terms = {role: (0.0, 0.0, 1.0) for role in ("follower", "row_select", "reset", "column_bias", "bias_reference")}
    terms["mux"] = (noise.thermal(TEMP, 300e-6, 0.85), 0.0, 1.0)
    result = noise.integrate(network, noise.sources(network, terms, TEMP))

    assert result.output ** 2 == pytest.approx(3.522415e-9, rel=1e-2)
    assert result.output == pytest.approx(59.350e-6, rel=1e-2)
    assert [name for name, part in result.parts.items() if part] == ["mux"]


def single_pole(term, transfer, conductance, total, second_pole=None):
    """Power at OUT (V^2) of a drain current noise that reaches OUT as i / transfer, over the column's pole, and
    for white noise also over a second pole (Hz) where one is given."""
    pole = conductance / (2 * math.pi * total)
    white = term["white"] * conductance / (4 * total)
    if second_pole:
        white *= second_pole / (pole + second_pole)
    exponent, coefficient = term["flicker_exponent"], term["flicker_coefficient"]
    # K / f^af from 1 Hz to the pole. K ln(pole) would leave out a fifth of the bias devices' noise, whose af is 0.84.
    if abs(exponent - 1) < 1e-6:
        flicker = coefficient * math.log(pole)
    else:
        flicker = coefficient * (pole ** (1 - exponent) - 1) / (1 - exponent)
    return (white + flicker) / transfer ** 2


def mux_power(corner_fit, design, level, column_capacitance, out_capacitance):
    """The channel's thermal noise on the column and OUT in series, of which OUT keeps C_col / C_T."""
    factor = conductance = 0.0
    for role, kind in (("mux_nfet", "nfet"), ("mux_pfet", "pfet")):
        entry = next(one for one in corner_fit["mux"][kind]["widths"]
                     if one["w"] == pytest.approx(design["devices"][role]["w"]))
        value = float(np.interp(level, corner_fit["mux"]["levels_v"], entry["conductance_s"]))
        conductance += value
        factor += value * entry["noise"]["thermal_factor"]
    thermal = noise.BOLTZMANN * (corner_fit["temp"] + noise.CELSIUS)
    return (thermal * factor / conductance * column_capacitance
            / (out_capacitance * (column_capacitance + out_capacitance)))


def test_noise_at_tt_against_a_hand_sum(slice_fit, tt_prediction):
    # Figures from build/fit/tt.json of the current fit. The follower's source takes g_s = 25.09 uS and the row
    # select passes gds + gm + gmbs = 127.7 uS in series, so the column takes G = 22.04 uS. C_T is 3072.5 fF, a
    # pole at 1.14 MHz. The follower reaches OUT through G (g_s + gds) / gds, the select through G (g_s + gds) / g_s,
    # the reset through its g over the follower's gain of 0.804, the bias through G and the reference through
    # G reference_g / bias gm, past a pole of 5.05 MHz at VB. By hand, in 1e-9 V^2, the follower gives 17.44, the
    # select 0.293, the reset 0.444, the bias 3.25, the reference 2.78 and the mux 1.96, 161.7 uV at OUT in all
    # against the model's 161.5 uV.
    corner_fit = slice_fit.results["tt"]
    terms = corner_fit["noise"]
    follower, select, reset, bias, reference = (terms[role] for role in ("follower", "row_select", "reset",
                                                                         "column_bias", "bias_reference"))
    source = follower["gm"] + follower["gmbs"] + follower["gds"]
    conductance = ((select["gm"] + select["gmbs"] + select["gds"]) * source / (source + select["gds"])
                   + bias["gds"])
    gain = follower["gm"] * select["gds"] / (conductance * (source + select["gds"]))
    column_capacitance = sum(tt_prediction.capacitance["column"].values())
    out_capacitance = sum(tt_prediction.capacitance["out"].values())
    total = column_capacitance + out_capacitance
    mirror = (reference["gm"] + reference["gds"]) / bias["gm"]
    gate_pole = (reference["gm"] + reference["gds"]) / (2 * math.pi * sum(tt_prediction.capacitance["vb"].values()))
    hand = {
        "follower": single_pole(follower, follower["gm"] / gain, conductance, total),
        "row_select": single_pole(select, conductance * (source + select["gds"]) / source, conductance, total),
        "reset": single_pole(reset, reset["gds"] / gain, conductance, total),
        "column_bias": single_pole(bias, conductance, conductance, total),
        "bias_reference": single_pole(reference, conductance * mirror, conductance, total, gate_pole),
        "mux": mux_power(corner_fit, slice_fit.design, tt_prediction.settling.final, column_capacitance,
                         out_capacitance),
    }

    model = tt_prediction.noise
    assert set(model.parts) == set(hand)
    assert model.gain == pytest.approx(gain, rel=1e-3)
    # the hand forms leave out the mux's own pole near 79 MHz and stay within 3% of the model, so 5% still
    # catches any part at twice or half its size
    for name, power in hand.items():
        assert model.parts[name] == pytest.approx(power, rel=0.05), name
    assert model.output ** 2 == pytest.approx(sum(model.parts.values()), rel=1e-9)
    assert model.output ** 2 == pytest.approx(sum(hand.values()), rel=0.02)


# limits of the settling model

def test_column_current_that_never_falls_under_the_bias_is_refused():
    # the table's least current is 5.8 nA, at 1.0 V
    with pytest.raises(ModelError, match="the chain table never falls below the bias current with the pixel at "
                                         r"0\.7 V, so the column has no settled level inside it"):
        settle.settle(column(ibias=1e-9))


def test_bias_over_the_whole_table_is_refused_for_what_it_is():
    # the table's largest current is 2.3 mA, at 0.5 V
    with pytest.raises(ModelError) as caught:
        settle.settle(column(ibias=20e-3))
    assert "never falls below" not in str(caught.value)


@pytest.mark.parametrize("vpix, row", [(0.6, 0), (0.8, 2)])
def test_pixel_level_at_the_table_edge_is_read(vpix, row):
    table = table_of(DEEP)
    assert np.array_equal(table.at(vpix), table.current[row])


@pytest.mark.parametrize("vpix", [0.6 - 1e-6, 0.8 + 1e-6], ids=["below", "above"])
def test_pixel_level_just_outside_the_table_is_refused(vpix):
    message = rf"pixel level {vpix:g} V lies outside the chain table's 0\.6 to 0\.8 V"
    with pytest.raises(ModelError, match=message):
        table_of(DEEP).at(vpix)
    with pytest.raises(ModelError, match=message):
        settle.settle(column(vpix=vpix))


def test_pixel_level_on_the_table_edge_settles():
    # v(inf) = 0.8 + 0.1 V
    assert settle.settle(column(vpix=0.8)).final == pytest.approx(0.9, abs=1e-9)


def test_settled_point_beyond_the_tail_levels_is_refused():
    # the law covers 0.6 to 0.82 V; Ib settles at 0.8 V, Ib / 3 at 0.8 + 38.797 mV ln 3 = 0.8426 V
    tail = law(levels=(0.6, 0.82))
    assert settle.settle(column(tail)).final == pytest.approx(0.8, abs=1e-9)
    with pytest.raises(ModelError, match="the tail law has no settled level"):
        settle.settle(column(tail, ibias=IB / 3))


@pytest.mark.parametrize("share, final", [(1 / 3, 0.8426233), (3.0, 0.7573767)], ids=["ib_over_3", "3_ib"])
def test_settled_current_at_the_window_edge_is_accepted(share, final):
    # v(inf) = 0.8 V - n UT ln(share), 38.797 mV * 1.098612 = 42.623 mV
    assert settle.settle(column(ibias=share * IB)).final == pytest.approx(final, abs=1e-6)


@pytest.mark.parametrize("share", [1 / 3.1, 3.1], ids=["under", "over"])
def test_settled_current_past_the_window_is_refused(share):
    with pytest.raises(ModelError, match=r"the settled current .* A lies outside the tail law's window "
                                         r"3\.33e-07 to 3e-06 A"):
        settle.settle(column(ibias=share * IB))


# bad inputs of the prediction

@pytest.fixture
def copied(tmp_path, slice_fit):
    """The design and the fit files, copied to edit; the design path and the fit folder."""
    folder = tmp_path / "fit"
    folder.mkdir()
    for path in slice_fit.folder.glob("*.json"):
        shutil.copy(path, folder)
    design = tmp_path / "design" / "readout_slice.json"
    design.parent.mkdir()
    shutil.copy(ROOT / DESIGN, design)
    return design, folder


def predict_copy(copied, corner="tt"):
    design, folder = copied
    return predict.predict(design_path=design, corners=[corner], limits_path=LIMITS, fit_folder=folder)


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_corner_without_a_fit_file_is_refused(copied):
    _, folder = copied
    (folder / "ss_hot.json").unlink()
    with pytest.raises(store.StaleFit, match=r"ss_hot\.json: no such fit file; run 'abbot-settle fit'"):
        predict_copy(copied, "ss_hot")


def test_design_at_another_row_select_size_is_refused(copied):
    design, _ = copied
    width = json.loads(design.read_text())["devices"]["row_select"]["w"]
    # a size as a specification gives it, so that the message shows it in full
    other = round(width + 0.5, 6)
    edit_json(design, lambda data: data["devices"]["row_select"].update(w=other))
    with pytest.raises(store.StaleFit, match=rf"made at other sizes: row_select w {width:g} um in the file, "
                                             rf"{other:g} um in the design"):
        predict_copy(copied)


def test_fit_without_a_chain_is_refused(copied):
    _, folder = copied
    edit_json(folder / "tt.json", lambda data: data.update(chain=None))
    with pytest.raises(predict.PredictionError, match="the fit at tt has no chain; refused: "):
        predict_copy(copied)


def test_noise_fit_without_gmbs_is_refused(copied):
    # the settling stands, and the noise is refused with its reason
    _, folder = copied
    edit_json(folder / "tt.json", lambda data: data["noise"]["follower"].pop("gmbs"))
    made = predict_copy(copied)[0]
    assert made.settling.time > 0
    assert made.noise is None
    assert made.noise_refused == "tt: the noise fit of the follower at tt has no gmbs; run 'abbot-settle fit' again"
    assert predict.report([made])[-1] == f"  noise not predicted: {made.noise_refused}"


# wiring capacitance from the kit's rates and the painted shapes

def tech_text(skip=None, skip_variant=None, value=None):
    """Extraction rules with the nominal capacitances first and a corner's after them, as in the kit's tech file."""
    nominal = {"locali": (36.99, 40.70), "metal1": (25.78, 40.57), "metal2": (17.5, 37.76), "metal3": (12.37, 40.99),
               "metal4": (8.42, 36.68), "metal5": (6.32, 38.85)}
    lines = ["extract", "variants (),(orig),(si)", "# defaultareacap     allm1 metal1 99.9"]
    for layer, (area, perimeter) in nominal.items():
        if layer != skip:
            lines.append(f" defaultareacap     all{layer} {layer} {value if layer == 'metal2' and value else area}")
            lines.append(f" defaultperimeter   all{layer} {layer} {perimeter}")
    lines.append("variants (hrlc),(lrlc)")
    for layer, (area, perimeter) in nominal.items():
        if layer != skip_variant:
            lines.append(f" defaultareacap     all{layer} {layer} {area * 0.8:g}")
            lines.append(f" defaultperimeter   all{layer} {layer} {perimeter * 0.8:g}")
    return "\n".join(lines + ["end"]) + "\n"


def test_wire_rates_come_from_the_nominal_style():
    rates = kit._read_wire_capacitance(tech_text(), "sky130A.tech")
    assert rates["metal1"] == {"area": 25.78, "perimeter": 40.57}
    assert rates["metal5"] == {"area": 6.32, "perimeter": 38.85}
    assert set(rates) == set(kit.WIRE_LAYERS)


def test_wire_rates_of_the_kit():
    rates = kit.wire_capacitance("sky130")
    assert rates["locali"] == {"area": 36.99, "perimeter": 40.70}
    assert rates["metal3"] == {"area": 12.37, "perimeter": 40.99}


def test_wire_rates_without_a_layer_are_refused():
    with pytest.raises(kit.KitError, match="sky130A.tech: no defaultareacap and defaultperimeter for metal4"):
        kit._read_wire_capacitance(tech_text(skip="metal4", skip_variant="metal4"), "sky130A.tech")


def test_wire_rates_without_a_nominal_layer_are_refused():
    with pytest.raises(kit.KitError, match="sky130A.tech: no defaultareacap and defaultperimeter for metal4"):
        kit._read_wire_capacitance(tech_text(skip="metal4"), "sky130A.tech")


def test_wire_rate_that_is_not_a_number_is_refused():
    with pytest.raises(kit.KitError, match="sky130A.tech: defaultareacap of metal2 is not a number: '17.5x'"):
        kit._read_wire_capacitance(tech_text(value="17.5x"), "sky130A.tech")


@pytest.fixture(scope="module")
def slice_design():
    return design_file.read(ROOT / DESIGN)


def test_wiring_names_the_column_out_and_bias_nets(slice_design):
    nets = layout.wiring(slice_design)
    assert {f"COL[{index}]" for index in range(8)} | {"OUT", "IBIAS"} <= set(nets)
    assert all(nets[name] for name in ("COL[0]", "COL[7]", "OUT", "IBIAS"))


def test_wiring_capacitance_scales_with_the_rates(slice_design):
    rates = kit.wire_capacitance("sky130")
    single = layout.wiring_capacitance(slice_design, rates)
    double = layout.wiring_capacitance(slice_design, {layer: {key: 2 * value for key, value in rate.items()}
                                                      for layer, rate in rates.items()})
    for name in [f"COL[{index}]" for index in range(8)] + ["OUT", "IBIAS"]:
        assert single[name] > 0
        assert double[name] == pytest.approx(2 * single[name], rel=1e-12)

    # the VSS rail alone, 80 x 1 um of metal3: 80 um2 * 12.37 + 162 um * 40.99 = 7629.98 aF
    assert single["VSS"] == pytest.approx(7629.98e-18, rel=1e-9)


def test_net_tags_leave_the_tcl_alone():
    tagged, plain = layout.Script("cell"), layout.Script("cell")
    box = Rect(0.0, 0.0, 1.0, 2.0)
    with tagged.net("OUT"):
        tagged.paint("metal2", box)
        with tagged.net("COL[0]"):
            tagged.paint("metal1", box)
        tagged.paint("metal3", box)
    tagged.paint("metal4", box)
    for layer in ("metal2", "metal1", "metal3", "metal4"):
        plain.paint(layer, box)

    assert tagged.text() == plain.text()
    assert tagged.shapes == [("OUT", "metal2", box), ("COL[0]", "metal1", box), ("OUT", "metal3", box)]
    assert plain.shapes == []


def test_script_is_the_one_the_layout_ran(slice_design):
    built = (ROOT / layout.TCL).read_text()
    assert "select top cell\n" in built
    assert layout.build_script(slice_design).text() == built.split("select top cell\n")[0]


# the tail levels of the follower fit

GATE = np.arange(-1.0, 1.8 + 1e-9, 0.002)
UT = fits.thermal_voltage(TEMP)
FIT_IB = 1.3e-6
TOP = 2e-4
# slope factor and inversion coefficient at Ib of each level, the tail level at 1.2 V last
LEVELS = (0.0, 0.45, 0.9, 1.2)
TAILS = ((1.59, 0.08), (1.50, 0.11), (1.45, 0.15), (1.44, 0.12))
POWER = {"kn": 3e-4 / 0.6 ** 1.1, "vt0": -0.35, "eta": 0.15, "gamma": 1.1}
JOINT = 0.5


def charge(coefficient):
    return (math.sqrt(1 + 4 * coefficient) - 1) / 2


def sweep(levels, tails, gate=GATE):
    """Id against Vg at each source level: the tail law up to IC JOINT and the power law above, joined there."""
    rows = []
    for level, (n, coefficient) in zip(levels, tails):
        specific = FIT_IB / coefficient
        threshold = POWER["vt0"] + POWER["eta"] * level
        joint = threshold + (JOINT * specific / POWER["kn"]) ** (1 / POWER["gamma"])
        at_ib = joint - n * UT * (2 * charge(JOINT) + math.log(charge(JOINT)) - 2 * charge(coefficient)
                                  - math.log(charge(coefficient)))
        vgs = gate - level
        tail = fits.tail_current(np.minimum(vgs, joint), at_ib, FIT_IB, n, specific, UT)
        power = POWER["kn"] * np.clip(vgs - threshold, 1e-30, None) ** POWER["gamma"]
        rows.append(np.where(vgs < joint, tail, power))
    return {"vs": list(levels), "vg": gate, "id": np.array(rows)}


def test_joined_levels_stack_in_order():
    lower, upper = sweep(LEVELS[:2], TAILS[:2]), sweep(LEVELS[2:], TAILS[2:])
    joined = fits.join_levels(lower, upper, "tt", "follower")
    assert list(joined["vs"]) == list(LEVELS)
    assert np.array_equal(joined["vg"], GATE)
    assert np.array_equal(joined["id"], np.vstack([lower["id"], upper["id"]]))


@pytest.mark.parametrize("tail_level", [0.9, 0.3], ids=["at_the_top", "below"])
def test_tail_levels_not_above_the_others_are_refused(tail_level):
    with pytest.raises(FitError, match="follower at tt: the tail levels must lie above the other source levels"):
        fits.join_levels(sweep(LEVELS[:3], TAILS[:3]), sweep([tail_level], TAILS[3:]), "tt", "follower")


def test_tail_on_another_gate_grid_is_refused():
    with pytest.raises(FitError, match="follower at tt: the tail sweeps are not on the gate grid of the other levels"):
        fits.join_levels(sweep(LEVELS[:3], TAILS[:3]), sweep(LEVELS[3:], TAILS[3:], GATE + 0.001), "tt", "follower")


def test_levels_in_falling_order_are_joined_rising():
    others = sweep(LEVELS[:3], TAILS[:3])
    falling = {"vs": others["vs"][::-1], "vg": GATE, "id": others["id"][::-1]}
    joined = fits.join_levels(falling, sweep(LEVELS[3:], TAILS[3:]), "tt", "follower")
    assert list(joined["vs"]) == list(LEVELS)


def test_follower_fit_takes_the_tail_levels_into_the_tail_law_only():
    fitted = fits.fit_follower(sweep(LEVELS[:3], TAILS[:3]), FIT_IB, TEMP, TOP, "tt",
                               tail=sweep(LEVELS[3:], TAILS[3:]))
    weak, strong = fitted["weak_inversion"], fitted["strong_inversion"]
    assert weak["vs"] == list(LEVELS)
    assert weak["n"] == pytest.approx([n for n, _ in TAILS], rel=1e-5)
    assert weak["ic_at_ib"] == pytest.approx([coefficient for _, coefficient in TAILS], rel=1e-5)
    assert strong["vs"] == list(LEVELS[:3])


# the report

@pytest.fixture(scope="module")
def every_corner(slice_fit):
    return predict.predict(design_path=ROOT / DESIGN, limits_path=LIMITS, fit_folder=slice_fit.folder)


def test_report_names_every_corner_and_the_noise_parts(every_corner):
    lines = predict.report(every_corner)
    corners = [corner.name for corner in spec.read_limits(LIMITS).corners]
    assert [line for line in lines if not line.startswith(" ")] == corners

    prefix = "  noise parts (uV input-referred): "
    blocks = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    assert len(blocks) == len(every_corner)
    for one, block in zip(every_corner, blocks):
        parts = [part.rsplit(" ", 1) for part in block.split(", ")]
        assert [name for name, _ in parts] == ["follower", "row select", "reset", "column bias", "bias reference",
                                               "mux"]

        # the parts add in power to the input-referred figure
        values = [float(value) for _, value in parts]
        assert math.sqrt(sum(value ** 2 for value in values)) == pytest.approx(one.noise.input_referred * 1e6, abs=0.2)


def test_predict_command_prints_the_corner(slice_fit, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["predict", "--corner", "ff_cold"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("ff_cold\n  settling ")
    assert "noise parts (uV input-referred): follower" in printed


def test_predict_command_refuses_a_corner_not_in_the_limits(slice_fit, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["predict", "--corner", "nokit_corner"]) == 1
    assert "corner 'nokit_corner' is not in" in capsys.readouterr().err


def test_row_select_fault_states_the_tool_prediction(tmp_path, monkeypatch):
    # the fault's first lines give the size stage's settling at ss 85 C and its range at the other corners. The
    # stage is run here on the patched specification, searching the grid that make slice left and confirming
    # at the pinned row select with its own one-point grid and final fit, about 45 s on two cores.
    patch = ROOT / "tests" / "faults" / "row_select_shrunk.patch"
    text = patch.read_text()
    stated = float(re.search(r"abbot-settle\s+size predicts (\d+) ns of settling at ss 85 C", text)[1])
    low, high = (float(value) for value in re.search(r"\((\d+) to (\d+) ns at the other corners\)", text).groups())
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "readout_slice.yaml", tmp_path / "specs")
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    done = subprocess.run([shutil.which("patch") or "patch", "-p1", "--fuzz=0", f"--input={patch}"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.chdir(tmp_path)

    checked = spec.read("specs/readout_slice.yaml")
    assert checked.pinned == {"row_select"}
    grid = ROOT / "build" / "fit" / "grid"
    sizing = size.build(checked, folder=grid)
    made = size.confirm(sizing, tmp_path / "fit", tmp_path / "point", grid, workers=2, progress=None)
    width = float(re.search(r"(?m)^\+    w: (\S+)$", text)[1])
    length = float(re.search(r"(?m)^\+    l: (\S+)$", text)[1])
    assert made["devices"]["row_select"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": width, "l": length}
    settling = made["prediction"]["rows"]["settling"]
    assert settling["ss_hot"] == pytest.approx(stated, rel=0.01)
    others = [value for corner, value in settling.items() if corner != "ss_hot"]
    assert min(others) == pytest.approx(low, rel=0.01)
    assert max(others) == pytest.approx(high, rel=0.01)
    assert any(miss.startswith("settling: ") and " at ss_hot " in miss for miss in made["misses"])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "sf", "fs"])
@pytest.mark.parametrize("share", [1.0, 0.5], ids=["design bias", "half bias"])
def test_quadrature_agrees_with_the_two_node_integration(slice_fit, monkeypatch, corner, share):
    # the fast quasi-static quadrature against solve_ivp on the column and OUT joined by the channel
    monkeypatch.chdir(ROOT)
    made = predict.predict(corners=[corner])[0]
    limits = spec.read_limits(LIMITS)
    chosen = design_file.read(ROOT / DESIGN)
    corner_fit = predict.load_fit(next(one for one in limits.corners if one.name == corner), chosen,
                                  ROOT / "build" / "fit")
    column = predict.column_model(chosen, corner_fit, made.capacitance, chosen["operating_point"]["ibias"] * share)
    fast, reference = settle.settle(column), settle.settle_transient(column)
    assert fast.final == pytest.approx(reference.final, abs=1e-9)
    assert fast.time == pytest.approx(reference.time, rel=1e-2)


def test_mux_width_off_the_fitted_grid_is_refused(copied):
    # the mux block is read as the mux stage reads it, so a width not on its grid is never interpolated
    _, folder = copied
    edit_json(folder / "tt.json", lambda data: data["mux"]["nfet"]["widths"].pop(6))
    with pytest.raises(predict.PredictionError, match="mux nfet W 1.26 um is not on the fitted grid"):
        predict_copy(copied)
