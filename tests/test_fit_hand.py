import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from abbot_settle.fit import fit_corner, fits, grid, settling_start
from abbot_settle.fit.fits import NoLine
from abbot_settle.spec import Corner

CASES = Path(__file__).resolve().parent / "cases" / "fit"
HAND = json.loads((CASES / "hand_points.json").read_text())
SWEEPS = json.loads((CASES / "tt_sweeps.json").read_text())
MUX_HAND = json.loads((CASES / "mux_points.json").read_text())
MUX_SWEEPS = json.loads((CASES / "tt_mux_sweeps.json").read_text())
FOUR_KT = 4 * fits.BOLTZMANN * (27 + fits.CELSIUS)


def by_hand(points):
    """lambda of the line through two drain points, (i2 - i1) / (i1 v2 - i2 v1)."""
    (v1, v2), (i1, i2) = points["vds"], points["id"]
    return (i2 - i1) / (i1 * v2 - i2 * v1)


def reaches_the_floor(idvg, ib):
    # at the bottom of the lowest level gm/Id has fallen to a tenth of its value at Ib or less
    vg = np.asarray(idvg["vg"])
    row = np.asarray(idvg["id"])[int(np.argmin(idvg["vs"]))]
    bottom = math.log(row[4] / row[0]) / (vg[4] - vg[0])
    cross = int(np.flatnonzero(row >= ib)[0])
    at_ib = math.log(row[cross] / row[cross - 1]) / (vg[cross] - vg[cross - 1])
    return bottom <= at_ib / 10


# hand comparisons against a second ngspice run

@pytest.fixture(scope="module")
def follower():
    return fits.fit_follower(HAND["follower_idvg"], HAND["ib"], HAND["temp"], HAND["settling_start_current"],
                             HAND["corner"])


def test_hand_sweep_reaches_the_leakage_floor():
    assert reaches_the_floor(HAND["follower_idvg"], HAND["ib"])


def test_strong_law_against_an_operating_point(follower):
    strong = follower["strong_inversion"]
    point = HAND["strong_point"]
    index = strong["vs"].index(point["vs"])
    low, high = strong["current_range"][index]
    assert low < point["id"] < high

    law = strong["kn"] * (point["vgs"] - strong["vtf"][index]) ** strong["gamma"]
    assert law == pytest.approx(point["id"], rel=0.05)


def weak_level(follower, point):
    weak = follower["weak_inversion"]
    index = weak["vs"].index(point["vs"])
    return {key: weak[key][index] for key in ("n", "specific_current", "ic_at_ib", "vgs_at_ib")}


@pytest.mark.parametrize("point", HAND["weak_points"], ids=lambda point: f"source {point['vs']:g} V")
def test_tail_law_gm_id_against_an_operating_point_at_ib(follower, point):
    level = weak_level(follower, point)
    at_ib = point["offsets"].index(0.0)
    assert point["id"][at_ib] == pytest.approx(HAND["ib"], rel=0.01)

    charge = (math.sqrt(1 + 4 * level["ic_at_ib"]) - 1) / 2
    law = 1 / (level["n"] * fits.thermal_voltage(HAND["temp"]) * (1 + charge))
    assert law == pytest.approx(point["gm"][at_ib] / point["id"][at_ib], rel=0.05)


def tail_law_misses(follower, point, slope=1.0, sign=1.0):
    """Relative miss of the tail law at each operating point 30 mV either side of Ib."""
    level = weak_level(follower, point)
    ut = fits.thermal_voltage(HAND["temp"])
    misses = []
    for offset, vgs, current in zip(point["offsets"], point["vgs"], point["id"]):
        if offset == 0.0:
            continue
        gate = level["vgs_at_ib"] + sign * (vgs - level["vgs_at_ib"])
        law = fits.tail_current(gate, level["vgs_at_ib"], HAND["ib"], slope * level["n"], level["specific_current"], ut)
        misses.append(float(law) / current - 1)
    return misses


@pytest.mark.parametrize("point", HAND["weak_points"], ids=lambda point: f"source {point['vs']:g} V")
def test_tail_law_current_against_operating_points_about_ib(follower, point):
    assert sorted(point["offsets"]) == [-0.03, 0.0, 0.03]
    for miss in tail_law_misses(follower, point):
        assert abs(miss) <= 0.03


@pytest.mark.parametrize("slope, sign", [(2.0, 1.0), (0.5, 1.0), (1.0, -1.0)], ids=["n doubled", "n halved",
                                                                                    "sign swapped"])
def test_tail_comparison_catches_a_wrong_slope_factor_or_sign(follower, slope, sign):
    point = HAND["weak_points"][0]
    assert max(abs(miss) for miss in tail_law_misses(follower, point, slope, sign)) > 0.03


def test_lambda_f_at_the_start_point_against_two_drain_points():
    drain = HAND["follower_drain"]["start"]
    vop = HAND["vdd"] - drain["vs"]
    assert np.interp(vop, drain["vds"], drain["id"]) == pytest.approx(HAND["settling_start_current"], rel=0.01)

    line = fits.fit_lambda(drain["vds"], drain["id"], vop, HAND["corner"], "follower")
    low, high = line["window"]
    assert all(low <= vds <= high for vds in drain["points"]["vds"])
    assert line["lambda"] == pytest.approx(by_hand(drain["points"]), rel=0.1)


def test_lambda_f_at_the_settled_point_has_no_line_of_the_paper_form():
    drain = HAND["follower_drain"]["settled"]
    vop = HAND["vdd"] - drain["vs"]
    assert np.interp(vop, drain["vds"], drain["id"]) == pytest.approx(HAND["ib"], rel=0.01)

    # the line through two drain points either side of the operating Vds reaches Id = 0 at a positive Vds
    (v1, v2), (i1, i2) = drain["points"]["vds"], drain["points"]["id"]
    assert v1 < vop < v2
    assert i2 > i1
    assert v1 - i1 * (v2 - v1) / (i2 - i1) > 0

    with pytest.raises(NoLine, match=r"follower at tt: .*no I0 \(1 \+ lambda Vds\) form"):
        fits.fit_lambda(drain["vds"], drain["id"], vop, HAND["corner"], "follower")


def test_lambda_i_against_two_drain_points():
    sweep = HAND["bias_idvd"]
    line = fits.fit_lambda(sweep["vds"], sweep["id"], 0.5, HAND["corner"], "column_bias")
    low, high = line["window"]
    assert all(low <= vds <= high for vds in HAND["bias_drain_points"]["vds"])
    assert line["lambda"] == pytest.approx(by_hand(HAND["bias_drain_points"]), rel=0.1)


@pytest.mark.parametrize("role", ["follower", "column_bias"])
def test_flicker_against_the_density_at_1khz(role):
    entry = HAND["noise"][role]
    found = fits.fit_noise(entry, HAND["temp"], HAND["corner"], role)
    flicker = entry["sid_1khz"] - found["white"]

    assert found["flicker_coefficient"] / 1e3 ** found["flicker_exponent"] == pytest.approx(flicker, rel=0.05)


@pytest.mark.parametrize("role, conductance", [("follower", "gm"), ("column_bias", "gm"), ("reset", "gds")])
def test_thermal_factor_against_4kt_g(role, conductance):
    entry = HAND["noise"][role]
    found = fits.fit_noise(entry, HAND["temp"], HAND["corner"], role)
    top = entry["sid"][-1] - found["flicker_coefficient"] / entry["f"][-1] ** found["flicker_exponent"]

    assert found["thermal_factor"] == pytest.approx(top / (FOUR_KT * entry[conductance]), rel=0.02)


def test_reset_with_no_current_has_no_flicker():
    entry = HAND["noise"]["reset"]
    assert fits.fit_noise(entry, HAND["temp"], HAND["corner"], "reset")["flicker_coefficient"] == 0.0
    assert entry["sid_1khz"] == pytest.approx(entry["sid_1mhz"], rel=0.01)


# mux devices against a deck of their own

MUX_LIMIT = 0.01


@pytest.fixture(scope="module")
def mux():
    return fits.fit_mux(MUX_SWEEPS, MUX_SWEEPS["corner"], MUX_SWEEPS["temp"])


def mux_value(mux, kind, key):
    point = MUX_HAND[kind]
    entry = next(one for one in mux[kind]["widths"] if one["w"] == point["w"])
    index = int(np.argmin(np.abs(np.asarray(mux["levels_v"]) - point["level"])))
    assert mux["levels_v"][index] == pytest.approx(point["level"], abs=1e-9)
    return entry[key][index]


def test_mux_hand_points_are_of_the_swept_devices(mux):
    for kind in fits.MUX_KINDS:
        assert MUX_HAND[kind]["model"] == mux[kind]["model"]
    assert MUX_HAND["length_um"] == mux["length_um"]
    assert MUX_HAND["corner"] == MUX_SWEEPS["corner"]


@pytest.mark.parametrize("kind", fits.MUX_KINDS)
def test_mux_conductance_against_10_mv_across_the_channel(mux, kind):
    assert mux_value(mux, kind, "conductance_s") == pytest.approx(MUX_HAND[kind]["conductance_s"], rel=MUX_LIMIT)


@pytest.mark.parametrize("kind", fits.MUX_KINDS)
def test_mux_released_charge_against_the_gate_capacitance_integral(mux, kind):
    assert mux_value(mux, kind, "released_charge_c") == pytest.approx(MUX_HAND[kind]["released_charge_c"],
                                                                      rel=MUX_LIMIT)


@pytest.mark.parametrize("key", ["conductance_s", "released_charge_c"])
@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0], ids=["doubled", "halved", "sign swapped"])
def test_mux_comparison_catches_a_factor_of_two_or_a_swapped_sign(mux, key, scale):
    for kind in fits.MUX_KINDS:
        assert abs(scale * mux_value(mux, kind, key) / MUX_HAND[kind][key] - 1) > MUX_LIMIT


# the committed tt sweeps at the design's sizes

def committed():
    corner = Corner(SWEEPS["corner"], SWEEPS["process"], SWEEPS["vdd"], SWEEPS["temp"])
    devices = {role: {"model": "", **size} for role, size in SWEEPS["sizes"].items()}
    point = {"ibias": SWEEPS["ib"], "vpix_max": SWEEPS["vpix"]}
    return corner, devices, point


@pytest.fixture(scope="module")
def corner_fit():
    corner, devices, point = committed()
    mux_fit = fits.fit_mux(copy.deepcopy(MUX_SWEEPS), MUX_SWEEPS["corner"], MUX_SWEEPS["temp"])
    return fit_corner(corner, copy.deepcopy(SWEEPS), devices, point, mux_fit)


def test_committed_sweeps_are_fitted_without_a_refusal(corner_fit):
    _, refused = corner_fit
    assert refused == []


def test_committed_sweep_reaches_the_leakage_floor():
    assert reaches_the_floor(SWEEPS["follower_idvg"], SWEEPS["ib"])


def test_committed_follower_holds_both_laws(corner_fit):
    result, _ = corner_fit
    weak = result["follower"]["weak_inversion"]
    assert weak["vs"] == SWEEPS["follower_idvg"]["vs"]
    assert abs(weak["worst_gm_id_error"]) <= fits.GM_ID_LIMIT
    assert weak["worst_residual"] <= fits.LAW_RESIDUAL_LIMIT
    assert all(fits.SLOPE_FACTOR_BOUNDS[0] < n < fits.SLOPE_FACTOR_BOUNDS[1] for n in weak["n"])

    strong = result["follower"]["strong_inversion"]
    assert len(strong["vs"]) >= 2
    assert strong["residual"] <= fits.LAW_RESIDUAL_LIMIT
    assert fits.GAMMA_BOUNDS[0] < strong["gamma"] < fits.GAMMA_BOUNDS[1]
    assert strong["eta"] > 0
    assert strong["top"] == pytest.approx(settling_start(SWEEPS["chain"], SWEEPS["vpix"]))


def test_committed_lambda_f_is_undefined_only_at_the_settled_points(corner_fit):
    result, _ = corner_fit
    entries = result["follower"]["drain"]["lambda_f"]
    assert sorted((entry["vs"], entry["point"]) for entry in entries) == sorted(
        (entry["vs"], entry["point"]) for entry in SWEEPS["follower_idvd"])
    for entry in entries:
        if entry["point"] == "settled":
            assert entry["lambda_f"] is None
            assert entry["undefined"]
        else:
            low, high = entry["window"]
            assert entry["lambda_f"] > 0
            assert low <= entry["vds"] <= high
            assert high - low >= fits.LAMBDA_WINDOW
            assert entry["bend"] <= fits.LAMBDA_LINEARITY


def test_other_committed_fits_are_accepted(corner_fit):
    result, _ = corner_fit
    bias = result["column_bias"]
    low, high = bias["window"]
    assert bias["lambda_i"] > 0
    assert low <= 0.5 <= high
    assert bias["bend"] <= fits.LAMBDA_LINEARITY

    assert result["row_select"]["ra"] > 0
    assert result["capacitance"]["follower"]["cgg"] > 0
    assert result["chain"] is not None
    assert set(result["noise"]) == set(SWEEPS["noise"])
    for role, entry in result["noise"].items():
        assert entry["thermal_factor"] > 0, role


@pytest.mark.parametrize("size", SWEEPS["grid"], ids=lambda size: f"{size['w']:g}/{size['l']:g} um")
def test_committed_grid_size_holds_both_laws(corner_fit, size):
    result, _ = corner_fit
    top = result["settling_start_current"]
    fitted = fits.fit_follower(size["idvg"], SWEEPS["ib"], SWEEPS["temp"], top, SWEEPS["corner"],
                               f"follower {size['w']:g}/{size['l']:g} um")
    assert abs(fitted["weak_inversion"]["worst_gm_id_error"]) <= fits.GM_ID_LIMIT
    assert fitted["strong_inversion"]["residual"] <= fits.LAW_RESIDUAL_LIMIT


@pytest.mark.parametrize("size", SWEEPS["grid"], ids=lambda size: f"{size['w']:g}/{size['l']:g} um")
def test_committed_grid_size_holds_the_tail_law_at_every_grid_current(size):
    for ib in grid.SEARCH.ibias:
        law = fits.fit_weak_inversion(size["idvg"], ib, SWEEPS["temp"], SWEEPS["corner"],
                                      f"follower {size['w']:g}/{size['l']:g} um")
        assert abs(law["worst_gm_id_error"]) <= fits.GM_ID_LIMIT
        assert law["worst_residual"] <= fits.LAW_RESIDUAL_LIMIT
        assert law["window"] == pytest.approx([ib / fits.TAIL_SPAN, ib * fits.TAIL_SPAN])
