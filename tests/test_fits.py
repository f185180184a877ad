import json
import math
from pathlib import Path

import numpy as np
import pytest

from abbot_settle.fit import fits
from abbot_settle.fit.fits import FitError

CASES = Path(__file__).resolve().parent / "cases" / "fit"
HAND = json.loads((CASES / "hand_points.json").read_text())
IB = 1.3e-6
VPIX = 0.7
LEVELS = (0.2, 0.5, 0.8)
FOUR_KT = 4 * fits.BOLTZMANN * (27 + fits.CELSIUS)


def law_sweep(gamma=1.6, kn=1e-4, vt0=-0.3, eta=0.15, levels=LEVELS, step=0.002):
    vg = np.arange(-1.0, 1.8 + step / 2, step)
    rows = [kn * np.clip(vg - level - (vt0 + eta * level), 0, None) ** gamma + 1e-15 for level in levels]
    return {"vs": list(levels), "vg": vg, "id": np.array(rows)}


def slope_sweep(gm_id, gamma=2.0, levels=LEVELS, step=0.002):
    """Each level an exact power law through Ib with its own gm/Id there, Vgs at Ib linear in the level."""
    vg = np.arange(-1.0, 1.8 + step / 2, step)
    rows = []
    for level, slope in zip(levels, gm_id):
        overdrive = gamma / slope
        vgs_bias = -0.2 + 0.15 * level
        rows.append(IB * np.clip((vg - level - vgs_bias) / overdrive + 1, 0, None) ** gamma + 1e-15)
    return {"vs": list(levels), "vg": vg, "id": np.array(rows)}


def refused(call, *words):
    with pytest.raises(FitError) as caught:
        call()
    for word in words:
        assert word in str(caught.value)
    return str(caught.value)


# follower power law

def test_exact_power_law_is_recovered():
    fitted = fits.fit_follower(law_sweep(), IB, VPIX, "tt")

    assert fitted["gamma"] == pytest.approx(1.6, abs=2e-3)
    assert fitted["kn"] == pytest.approx(1e-4, rel=0.01)
    assert fitted["vt0"] == pytest.approx(-0.3, abs=1e-3)
    assert fitted["eta"] == pytest.approx(0.15, abs=1e-3)
    assert fitted["residual"] < 0.01
    assert abs(fitted["gm_id_error"]) < 1e-3
    assert not fitted["gamma_beyond_paper"]
    top = 1e-4 * (VPIX - 0.2 + 0.3 - 0.15 * 0.2) ** 1.6
    assert fitted["current_range"] == pytest.approx([IB, top], rel=1e-3)


def test_steep_law_is_fitted_beyond_the_paper_and_flagged():
    fitted = fits.fit_follower(law_sweep(gamma=3.5, kn=1e-3), IB, VPIX, "tt")

    assert fitted["gamma_beyond_paper"]
    assert fitted["gamma"] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("gamma, accepted", [(3.95, True), (4.05, False), (6.0, False), (12.0, False)])
def test_fit_at_the_gamma_ceiling(gamma, accepted):
    # an exact power law, so the least-squares gamma is the law's own
    sweep = law_sweep(gamma=gamma, kn=1e-3)
    if accepted:
        fitted = fits.fit_follower(sweep, IB, VPIX, "ss_hot")
        assert fitted["gamma"] == pytest.approx(gamma, abs=0.01)
        assert fitted["gamma_beyond_paper"]
        assert fitted["residual"] < 0.01
    else:
        refused(lambda: fits.fit_follower(sweep, IB, VPIX, "ss_hot", device="follower 4/0.5 um"),
                "follower 4/0.5 um at ss_hot", "at or beyond the ceiling 4")


def test_level_order_does_not_matter():
    sweep = law_sweep()
    backward = {"vs": sweep["vs"][::-1], "vg": sweep["vg"], "id": sweep["id"][::-1]}

    forward = fits.fit_follower(sweep, IB, VPIX, "tt")
    reverse = fits.fit_follower(backward, IB, VPIX, "tt")
    for key in ("kn", "vt0", "eta", "gamma", "residual", "gm_id_error"):
        assert reverse[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("error, accepted", [(0.051, False), (0.049, True)])
def test_fit_at_the_gm_id_limit(error, accepted):
    # with one common law the best worst error over two slopes g and r g is (r - 1) / (r + 1)
    ratio = (1 + error) / (1 - error)
    sweep = slope_sweep([20.0, 20.0 * math.sqrt(ratio), 20.0 * ratio])
    if accepted:
        fitted = fits.fit_follower(sweep, IB, VPIX, "ss_hot")
        assert abs(fitted["gm_id_error"]) == pytest.approx(error, abs=5e-4)
    else:
        refused(lambda: fits.fit_follower(sweep, IB, VPIX, "ss_hot"), "follower at ss_hot", "gm/Id at Ib off by",
                "limit 5%")


def test_fit_past_the_residual_limit_names_device_and_corner():
    # an exponential over three decades is no power law with gamma up to 4
    vg = np.arange(-1.0, 1.8, 0.002)
    rows = [IB * np.exp(np.clip((vg - level - 0.1 * level) * 25, -40, 7.5)) for level in LEVELS]
    sweep = {"vs": list(LEVELS), "vg": vg, "id": np.array(rows)}

    refused(lambda: fits.fit_follower(sweep, IB, 0.6, "ff_cold", device="follower 2/0.5 um"),
            "follower 2/0.5 um at ff_cold", "residual", "limit 0.4")


def check(sweep, kn, vtf, gamma, corner="tt", top=60 * IB):
    return fits.check_power_law(sweep["vg"], sweep["vs"], sweep["id"], IB, kn, vtf, gamma, corner, "follower", top)


def true_thresholds(vt0=-0.3, eta=0.15):
    return [vt0 + eta * level for level in LEVELS]


@pytest.mark.parametrize("shift, accepted", [(0.401, False), (0.399, True), (-0.401, False), (-0.399, True)])
def test_check_at_the_residual_limit(shift, accepted):
    # a scaled kn moves ln Id by the same amount everywhere and leaves gm/Id alone
    sweep = law_sweep()
    if accepted:
        residual, error = check(sweep, 1e-4 * math.exp(shift), true_thresholds(), 1.6)
        assert residual == pytest.approx(abs(shift), abs=1e-4)
        assert abs(error) < 1e-3
    else:
        refused(lambda: check(sweep, 1e-4 * math.exp(shift), true_thresholds(), 1.6, corner="ss_hot"),
                "follower at ss_hot", "residual 0.401", "limit 0.4")


@pytest.mark.parametrize("error, accepted", [(0.051, False), (0.049, True), (-0.051, False), (-0.049, True)])
def test_check_at_the_gm_id_limit(error, accepted):
    # the same overdrive at Ib with a steeper law: Id at Ib holds and gm/Id moves by exactly the factor
    sweep = law_sweep()
    overdrive = (IB / 1e-4) ** (1 / 1.6)
    gamma = 1.6 * (1 + error)
    kn = IB / overdrive ** gamma
    if accepted:
        residual, found = check(sweep, kn, true_thresholds(), gamma)
        assert found == pytest.approx(error, abs=1e-4)
        assert residual < fits.RESIDUAL_LIMIT
    else:
        refused(lambda: check(sweep, kn, true_thresholds(), gamma, corner="ss_hot"),
                "follower at ss_hot", f"gm/Id at Ib off by {100 * error:.1f}%", "limit 5%")


@pytest.mark.parametrize("reverse", [False, True])
def test_check_reports_the_worst_level_in_either_order(reverse):
    # level 0 sits 2% high and level 1 4% low; the larger magnitude is reported
    low, high = 20.0, 20.0 * 1.02 / 0.96
    sweep = slope_sweep([low, high], levels=(0.2, 0.5))
    common = 2.0 / (1.02 * low)
    vtf = [-0.2 + 0.15 * level - common for level in (0.2, 0.5)]
    if reverse:
        sweep = {"vs": sweep["vs"][::-1], "vg": sweep["vg"], "id": sweep["id"][::-1]}
        vtf = vtf[::-1]

    _, error = fits.check_power_law(sweep["vg"], sweep["vs"], sweep["id"], IB, IB / common ** 2, vtf, 2.0, "tt",
                                    top=20 * IB)
    assert error == pytest.approx(-0.04, abs=1e-4)


def test_sweep_that_never_reaches_ib_is_refused():
    sweep = law_sweep()
    short = {"vs": sweep["vs"], "vg": sweep["vg"][:300], "id": sweep["id"][:, :300]}
    refused(lambda: fits.fit_follower(short, IB, -0.5, "tt"), "follower at tt")


def test_given_top_sets_the_current_range():
    fitted = fits.fit_follower(law_sweep(), IB, VPIX, "tt", top=20 * IB)
    assert fitted["current_range"] == pytest.approx([IB, 20 * IB])


@pytest.mark.parametrize("top", [IB, 0.5 * IB, float("nan"), -1e-6])
def test_top_at_or_under_ib_or_garbled_is_refused(top):
    refused(lambda: fits.fit_follower(law_sweep(), IB, VPIX, "tt", top=top), "follower at tt")


def test_pixel_too_low_for_ib_is_refused():
    refused(lambda: fits.fit_follower(law_sweep(), IB, -0.2, "tt"), "follower at tt", "not above Ib")


def garble(key, value):
    sweep = law_sweep()
    sweep[key] = value
    return sweep


def with_nan():
    sweep = law_sweep()
    sweep["id"][1, 700] = np.nan
    return sweep


@pytest.mark.parametrize("sweep", [
    with_nan(),
    garble("id", law_sweep()["id"][:2]),
    garble("id", law_sweep()["id"][0]),
    garble("vg", np.array([])),
    garble("vg", law_sweep()["vg"][::-1]),
    garble("vs", [0.2, 0.2, 0.8]),
    garble("vs", ["a", "b", "c"]),
    {"vs": list(LEVELS), "vg": law_sweep()["vg"]},
    None,
], ids=["nan", "too_few_rows", "one_dimension", "empty", "gate_backwards", "repeated_level", "text", "no_id", "none"])
def test_garbled_follower_sweep_is_refused(sweep):
    refused(lambda: fits.fit_follower(sweep, IB, VPIX, "tt"), "follower at tt")


@pytest.mark.parametrize("ib", [float("nan"), 0.0, -1e-6, "1u"])
def test_bad_bias_current_is_refused(ib):
    refused(lambda: fits.fit_follower(law_sweep(), ib, VPIX, "tt"), "follower at tt")


# output conductance

def saturated(lam=0.05, vdsat=0.2, current=1.3e-6):
    vds = np.linspace(0, 1.8, 181)
    triode = np.clip(vds / vdsat * (2 - vds / vdsat), 0, 1)
    return vds, current * np.where(vds < vdsat, triode, 1.0) * (1 + lam * vds)


def test_lambda_of_an_exact_line():
    vds, current = saturated()
    assert fits.fit_lambda(vds, current, "tt", "column_bias", 0.3) == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("bend, accepted", [(0.019, True), (0.021, False)])
def test_lambda_at_the_linearity_limit(bend, accepted):
    # (+d, -d, -d, +d) at equally spaced Vds is orthogonal to a least-squares line, so the line stays
    # 1.3 uA (1 + 0.05 Vds) and every residual is d; d over Id is largest at the second point, where it is bend
    vds = np.array([0.3, 0.6, 0.9, 1.2])
    line = 1.3e-6 * (1 + 0.05 * vds)
    step = bend * line[1] / (1 + bend)
    current = line + step * np.array([1.0, -1.0, -1.0, 1.0])
    if accepted:
        assert fits.fit_lambda(vds, current, "ss_hot", "column_bias", 0.3) == pytest.approx(0.05, rel=1e-9)
    else:
        refused(lambda: fits.fit_lambda(vds, current, "ss_hot", "column_bias", 0.3), "column_bias at ss_hot",
                "departs from a line by 2.1% above 0.3 V", "limit 2%")


def test_lambda_taken_in_triode_is_refused():
    vds, current = saturated()
    refused(lambda: fits.fit_lambda(vds, current, "tt", "column_bias", 0.05), "column_bias at tt", "line")


def test_lambda_of_a_drain_induced_shift_is_refused():
    # Id exponential in Vds has no form I0 (1 + lambda Vds) with I0 > 0
    vds = np.linspace(0.05, 1.8, 176)
    current = 1e-7 * np.exp(1.4 * vds)
    refused(lambda: fits.fit_lambda(vds, current, "tt", "follower", 0.9), "follower at tt", "I0 (1 + lambda Vds)")


def test_falling_current_is_refused():
    vds, current = saturated(lam=-0.05)
    refused(lambda: fits.fit_lambda(vds, current, "sf", "column_bias", 0.3), "column_bias at sf", "falls")


@pytest.mark.parametrize("vds, current", [
    (np.linspace(0, 1.8, 10), np.full(10, np.nan)),
    (np.linspace(0, 1.8, 10), np.ones(9)),
    (np.array([]), np.array([])),
    (np.linspace(0, 1.8, 10), np.ones((2, 10))),
    (np.linspace(0, 0.25, 10), np.ones(10)),
], ids=["nan", "lengths", "empty", "two_dimensions", "no_point_above_vmin"])
def test_garbled_drain_sweep_is_refused(vds, current):
    refused(lambda: fits.fit_lambda(vds, current, "tt", "column_bias", 0.3), "column_bias at tt")


# access resistance

@pytest.mark.parametrize("vds", [[1e-3, 3e-3], [3e-3, 1e-3]])
def test_access_resistance_takes_the_largest_level_in_either_order(vds):
    found = fits.fit_access_resistance([0.2, 0.9], vds, 1e-6, "tt")
    assert found["ra"] == pytest.approx(3000.0)
    assert found["level"] == (0.9 if vds[1] > vds[0] else 0.2)
    assert found["values"] == pytest.approx([v / 1e-6 for v in vds])


@pytest.mark.parametrize("vcol, vds", [
    ([0.2, 0.9], [1e-3, np.nan]),
    ([0.2, 0.9], [1e-3]),
    ([], []),
    ([0.2, 0.9], [1e-3, 0.0]),
], ids=["nan", "lengths", "empty", "zero_drop"])
def test_garbled_access_sweep_is_refused(vcol, vds):
    refused(lambda: fits.fit_access_resistance(vcol, vds, 1e-6, "ss_hot"), "row_select at ss_hot")


# capacitance per width

def capacitance(w=(2e-6, 4e-6), **changes):
    entry = {"w": list(w), "cgg": [1.0e-15, 2.1e-15], "cgs": [0.9e-15, 1.9e-15], "cgd": [1e-19, 2e-19],
             "cdb": [4e-17, 8e-17], "csb": [5e-17, 9e-17]}
    entry.update(changes)
    return {"follower": entry}


def test_capacitance_per_um_is_the_slope_of_two_widths():
    found = fits.fit_capacitance(capacitance(), "tt")["follower"]
    assert found["cgg"] == pytest.approx(0.55e-15)
    assert found["csb"] == pytest.approx(2e-17)


@pytest.mark.parametrize("cap", [
    capacitance(cgg=[1e-15, np.nan]),
    capacitance(w=(2.0, 4.0)),
    capacitance(w=(2e-6, 2e-6)),
    capacitance(w=(2e-6,)),
    {"follower": {"w": [2e-6, 4e-6], "cgg": [1e-15, 2e-15]}},
    {},
], ids=["nan", "widths_in_um", "equal_widths", "one_width", "missing_cgs", "empty"])
def test_garbled_capacitance_is_refused(cap):
    message = refused(lambda: fits.fit_capacitance(cap, "fs"), "at fs")
    assert "follower" in message or not cap


# chain table

def chain(**changes):
    table = {"vpix": [0.0, 0.35, 0.7], "vcol": [0.0, 0.5, 1.0], "i": [[1e-5, 1e-9, 0.0], [5e-5, 1e-6, 1e-12],
                                                                      [1e-4, 2e-5, 1e-9]]}
    table.update(changes)
    return table


def test_chain_table_comes_back_as_lists():
    found = fits.check_chain(chain(), "tt")
    assert found["i"][2][1] == 2e-5
    assert isinstance(found["vpix"], list)


def test_chain_leakage_below_a_picoamp_is_kept():
    fits.check_chain(chain(i=[[1e-5, 1e-9, -5e-13], [5e-5, 1e-6, 0.0], [1e-4, 2e-5, 0.0]]), "tt")


@pytest.mark.parametrize("leakage, accepted", [(-0.99e-12, True), (-1.01e-12, False)])
def test_chain_at_the_leakage_limit(leakage, accepted):
    table = chain(i=[[1e-5, 1e-9, 0.0], [5e-5, 1e-6, leakage], [1e-4, 2e-5, 0.0]])
    if accepted:
        assert fits.check_chain(table, "ss_hot")["i"][1][2] == leakage
    else:
        refused(lambda: fits.check_chain(table, "ss_hot"), "chain at ss_hot", "negative current -1.01e-12 A",
                "vpix 0.35 V, vcol 1 V")


@pytest.mark.parametrize("table, word", [
    (chain(i=[[1e-5, np.nan, 0.0], [5e-5, 1e-6, 0.0], [1e-4, 2e-5, 0.0]]), "NaN"),
    (chain(i=[[1e-5, 1e-9, -1e-9], [5e-5, 1e-6, 0.0], [1e-4, 2e-5, 0.0]]), "negative"),
    (chain(vpix=[0.0, 0.7, 0.35]), "vpix"),
    (chain(vcol=[0.0, 1.0, 1.0]), "vcol"),
    (chain(i=[[1e-5, 1e-9, 0.0]]), "shape"),
    (chain(vpix=[]), "empty"),
    ({"vpix": [0.0], "vcol": [0.0]}, "needs"),
], ids=["nan", "negative", "vpix_order", "vcol_repeated", "shape", "empty", "no_current"])
def test_bad_chain_table_is_refused(table, word):
    refused(lambda: fits.check_chain(table, "ss_hot"), "chain at ss_hot", word)


# noise

def spectrum(white=5e-25, flicker=2e-19, exponent=1.0, region="saturation", points=91):
    frequency = np.logspace(0, 9, points)
    return {"f": frequency, "sid": white + flicker * frequency ** -exponent, "gm": 3e-5, "gds": 1e-6, "id": 1.3e-6,
            "region": region}


def test_noise_of_an_exact_spectrum():
    found = fits.fit_noise(spectrum(exponent=0.85), 27, "tt", "follower")

    assert found["thermal_factor"] == pytest.approx(5e-25 / (FOUR_KT * 3e-5), rel=1e-3)
    assert found["flicker_coefficient"] == pytest.approx(2e-19, rel=1e-3)
    assert found["flicker_exponent"] == pytest.approx(0.85, abs=1e-4)
    assert found["corner_frequency_hz"] == pytest.approx((2e-19 / 5e-25) ** (1 / 0.85), rel=1e-3)


def test_triode_noise_is_referred_to_gds():
    found = fits.fit_noise(spectrum(region="triode"), 85, "ss_hot", "row_select")
    assert found["thermal_factor"] == pytest.approx(5e-25 / (4 * fits.BOLTZMANN * (85 + fits.CELSIUS) * 1e-6),
                                                    rel=1e-3)


def test_white_spectrum_has_no_flicker():
    found = fits.fit_noise(spectrum(flicker=0.0, region="triode"), 27, "tt", "reset")
    assert found["flicker_coefficient"] == 0.0
    assert found["corner_frequency_hz"] == 0.0


def alternating(size):
    return np.where(np.arange(size) % 2, 1.0, -1.0)


@pytest.mark.parametrize("rise, accepted", [(1.099, True), (1.101, False)])
def test_flat_spectrum_at_the_limit(rise, accepted):
    # white everywhere but the lowest frequency, which sits rise times above it
    entry = spectrum(flicker=0.0, region="triode")
    entry["sid"][0] *= rise
    if accepted:
        found = fits.fit_noise(entry, 27, "ss_hot", "reset")
        assert found["flicker_coefficient"] == 0.0
        assert found["white"] == 5e-25
    else:
        refused(lambda: fits.fit_noise(entry, 27, "ss_hot", "reset"), "reset at ss_hot", "too little to fit")


@pytest.mark.parametrize("rms, accepted", [(0.099, True), (0.101, False)])
def test_white_level_at_the_fit_limit(rms, accepted):
    # the top decade is exactly white, so the white level is exact, and the points below it alternate
    # around it in ln S (the lowest one under it) with the given RMS over the whole spectrum
    entry = spectrum(flicker=0.0, region="triode")
    below = entry["f"] < entry["f"][-1] / 10
    ripple = alternating(below.size) * below
    ripple *= rms / np.sqrt(np.mean(ripple ** 2))
    entry["sid"] = 5e-25 * np.exp(ripple)
    if accepted:
        found = fits.fit_noise(entry, 27, "ss_hot", "reset")
        assert found["residual"] == pytest.approx(rms, rel=1e-9)
        assert found["flicker_coefficient"] == 0.0
    else:
        refused(lambda: fits.fit_noise(entry, 27, "ss_hot", "reset"), "reset at ss_hot",
                "a white level misses the spectrum by 0.101 in ln S", "limit 0.1")


@pytest.mark.parametrize("rms, accepted", [(0.099, True), (0.101, False)])
def test_flicker_fit_at_the_fit_limit(rms, accepted):
    # An exact white plus 1/f spectrum times a ripple in ln S that is orthogonal to the derivatives of
    # ln S in ln W, ln K and af. The true parameters then stay the least-squares answer, and the residual
    # is the ripple's RMS.
    white, flicker = 5e-25, 2e-19
    entry = spectrum(white=white, flicker=flicker)
    frequency = entry["f"]
    law = white + flicker / frequency
    part = flicker / frequency / law
    derivatives = np.column_stack([white / law, part, -np.log(frequency) * part])
    basis, _ = np.linalg.qr(derivatives)
    ripple = alternating(frequency.size)
    ripple -= basis @ (basis.T @ ripple)
    ripple *= rms / np.sqrt(np.mean(ripple ** 2))
    entry["sid"] = law * np.exp(ripple)
    if accepted:
        found = fits.fit_noise(entry, 27, "ss_hot", "follower")
        assert found["residual"] == pytest.approx(rms, rel=1e-4)
        assert found["flicker_coefficient"] == pytest.approx(flicker, rel=1e-3)
        assert found["flicker_exponent"] == pytest.approx(1.0, abs=1e-4)
    else:
        refused(lambda: fits.fit_noise(entry, 27, "ss_hot", "follower"), "follower at ss_hot",
                "white plus 1/f^af misses the spectrum by 0.101 in ln S", "limit 0.1")


def test_spectrum_without_a_white_part_is_refused():
    refused(lambda: fits.fit_noise(spectrum(flicker=1e-12), 27, "tt", "follower"), "follower at tt", "corner frequency")


def spectrum_with(**changes):
    entry = spectrum()
    entry.update(changes)
    return entry


@pytest.mark.parametrize("entry", [
    spectrum_with(sid=np.full(91, np.nan)),
    spectrum_with(sid=np.ones(90)),
    spectrum_with(f=np.array([]), sid=np.array([])),
    spectrum_with(sid=-spectrum()["sid"]),
    spectrum_with(gm=float("nan")),
    spectrum_with(region="weak"),
    spectrum(points=5),
    {"f": [1.0], "sid": [1.0]},
], ids=["nan", "lengths", "empty", "negative", "gm_nan", "region", "too_few_points", "missing_keys"])
def test_garbled_noise_is_refused(entry):
    refused(lambda: fits.fit_noise(entry, 27, "tt", "column_bias"), "column_bias at tt")


# hand comparisons against ngspice operating points

def test_kn_and_gamma_against_an_operating_point():
    # gm/Id = gamma / (Vgs - vTF) and Id = Kn (Vgs - vTF)^gamma at the operating point where Id = Ib
    fitted = fits.fit_follower(HAND["follower_idvg"], HAND["ib"], HAND["vpix"], HAND["corner"])
    point = HAND["follower_op"]
    overdrive = point["vgs"] - (fitted["vt0"] + fitted["eta"] * point["vs"])

    assert fitted["gamma"] / overdrive == pytest.approx(point["gm"] / point["id"], rel=0.05)
    assert fitted["kn"] * overdrive ** fitted["gamma"] == pytest.approx(point["id"], rel=0.05)
    assert fitted["gm_id_at_ib"][0] == pytest.approx(point["gm"] / point["id"], rel=0.01)


def test_lambda_against_two_drain_points():
    points = HAND["bias_drain_points"]
    (v1, v2), (i1, i2) = points["vds"], points["id"]
    by_hand = (i2 - i1) / (i1 * v2 - i2 * v1)

    sweep = HAND["bias_idvd"]
    assert fits.fit_lambda(sweep["vds"], sweep["id"], "tt", "column_bias", v1) == pytest.approx(by_hand, rel=0.1)


def test_native_follower_drain_dependence_is_not_of_the_paper_form():
    # two drain points by hand: I0 = (i1 v2 - i2 v1) / (v2 - v1) is negative, and the fit refuses likewise
    points = HAND["follower_drain_points"]
    (v1, v2), (i1, i2) = points["vds"], points["id"]
    assert i1 * v2 - i2 * v1 < 0

    sweep = HAND["follower_idvd"]
    refused(lambda: fits.fit_lambda(sweep["vds"], sweep["id"], "tt", "follower", v1), "follower at tt",
            "I0 (1 + lambda Vds)")


@pytest.mark.parametrize("role", ["follower", "column_bias"])
def test_flicker_against_the_density_at_1khz(role):
    entry = HAND["noise"][role]
    found = fits.fit_noise(entry, HAND["temp"], "tt", role)
    flicker_by_hand = entry["sid_1khz"] - found["white"]

    assert found["flicker_coefficient"] / 1e3 ** found["flicker_exponent"] == pytest.approx(flicker_by_hand, rel=0.05)


@pytest.mark.parametrize("role, conductance", [("follower", "gm"), ("column_bias", "gm"), ("reset", "gds")])
def test_thermal_factor_against_4kt_g(role, conductance):
    entry = HAND["noise"][role]
    found = fits.fit_noise(entry, HAND["temp"], "tt", role)
    top = entry["sid"][-1] - found["flicker_coefficient"] / entry["f"][-1] ** found["flicker_exponent"]

    assert found["thermal_factor"] == pytest.approx(top / (FOUR_KT * entry[conductance]), rel=0.02)


def test_reset_with_no_current_has_no_flicker():
    entry = HAND["noise"]["reset"]
    assert fits.fit_noise(entry, HAND["temp"], "tt", "reset")["flicker_coefficient"] == 0.0
    assert entry["sid_1khz"] == pytest.approx(entry["sid_1mhz"], rel=0.01)


# the committed tt sweeps at the design's sizes

SWEEPS = json.loads((CASES / "tt_sweeps.json").read_text())


def test_follower_of_the_committed_sweeps_is_accepted():
    fitted = fits.fit_follower(SWEEPS["follower_idvg"], SWEEPS["ib"], SWEEPS["vpix"], SWEEPS["corner"])

    assert fitted["residual"] <= fits.RESIDUAL_LIMIT
    assert abs(fitted["gm_id_error"]) <= fits.GM_ID_LIMIT
    assert fitted["eta"] > 0
    for size in SWEEPS["grid"]:
        fits.fit_follower(size["idvg"], SWEEPS["ib"], SWEEPS["vpix"], SWEEPS["corner"],
                          device=f"follower {size['w']}/{size['l']} um")


def test_other_fits_of_the_committed_sweeps_are_accepted():
    corner = SWEEPS["corner"]
    bias = SWEEPS["bias_idvd"]
    assert 0 < fits.fit_lambda(bias["vds"], bias["id"], corner, "column_bias", 0.2) < 0.2

    access = SWEEPS["row_select_ra"]
    assert fits.fit_access_resistance(access["vcol"], access["vds"], access["id"], corner)["ra"] > 0
    assert fits.fit_capacitance(SWEEPS["capacitance"], corner)["follower"]["cgg"] > 0
    fits.check_chain(SWEEPS["chain"], corner)
    for role, entry in SWEEPS["noise"].items():
        assert fits.fit_noise(entry, SWEEPS["temp"], corner, role)["thermal_factor"] > 0
