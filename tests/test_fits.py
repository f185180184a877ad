import math

import numpy as np
import pytest

from abbot_settle.fit import fits
from abbot_settle.fit.fits import FitError, NoLine

IB = 1.3e-6
TEMP = 27
UT = fits.thermal_voltage(TEMP)
TOP = 2e-4
LEVELS = (0.0, 0.45, 0.9)
# slope factor and inversion coefficient at Ib of each level
TAILS = ((1.59, 0.08), (1.50, 0.11), (1.45, 0.15))
GATE = np.arange(-1.0, 1.8 + 1e-9, 0.002)
# the tail law gives way to the power law at this inversion coefficient, above 3 Ib at every level
JOINT = 0.5
FOUR_KT = 4 * fits.BOLTZMANN * (27 + fits.CELSIUS)


def refused(call, *words, error=FitError):
    with pytest.raises(error) as caught:
        call()
    for word in words:
        assert word in str(caught.value)
    return str(caught.value)


def charge_at(coefficient):
    return (math.sqrt(1 + 4 * coefficient) - 1) / 2


def power_law(gamma=1.1, kn=None, vt0=-0.35, eta=0.15):
    return {"kn": kn or 3e-4 / 0.6 ** gamma, "vt0": vt0, "eta": eta, "gamma": gamma}


def tail_gate(log_current, vgs_ib, n, specific):
    """Vgs of the tail law at ln Id."""
    q = (np.sqrt(1 + 4 * np.exp(log_current) / specific) - 1) / 2
    at_ib = charge_at(IB / specific)
    return vgs_ib + n * UT * (2 * q + np.log(q) - 2 * at_ib - math.log(at_ib))


def power_gate(log_current, power, level):
    vtf = power["vt0"] + power["eta"] * level
    return vtf + (np.exp(log_current) / power["kn"]) ** (1 / power["gamma"])


def follower_sweep(power=None, tails=TAILS, gate=GATE):
    """Each level the tail law up to IC JOINT and the power law above, with Vgs at Ib set where the two meet."""
    power = power or power_law()
    rows, at_ib = [], []
    for level, (n, coefficient) in zip(LEVELS, tails):
        specific = IB / coefficient
        joint = math.log(JOINT * specific)
        vgs_ib = float(power_gate(joint, power, level) - tail_gate(joint, 0.0, n, specific))
        vgs = gate - level
        below = vgs < power_gate(joint, power, level)
        tail = fits.tail_current(np.where(below, vgs, vgs_ib), vgs_ib, IB, n, specific, UT)
        overdrive = np.clip(vgs - power["vt0"] - power["eta"] * level, 1e-30, None)
        rows.append(np.where(below, tail, power["kn"] * overdrive ** power["gamma"]))
        at_ib.append(vgs_ib)
    return {"vs": list(LEVELS), "vg": gate, "id": np.array(rows)}, at_ib


def reversed_levels(sweep):
    return {"vs": sweep["vs"][::-1], "vg": sweep["vg"], "id": sweep["id"][::-1]}


def reshape(sweep, index, log_current, vgs):
    """Id of one level replaced over the given Vgs, which rises with the given ln Id."""
    gate = sweep["vg"] - sweep["vs"][index]
    inside = (gate > vgs[0]) & (gate < vgs[-1])
    sweep["id"][index][inside] = np.exp(np.interp(gate[inside], vgs, log_current))


def ripple(samples, inverse, columns, shapes, target):
    """Coefficients of a ripple r over the shapes in ln Id, with the sweep at inverse(ln Id + r).

    The law then misses the sweep by exactly r at the samples. r is made orthogonal there to the law's
    derivatives in its parameters, so that the true parameters stay the least-squares answer, and its RMS
    is the target.
    """
    basis = shapes(samples)
    offset = np.zeros(samples.size)
    for _ in range(5):
        direction = np.linalg.svd(columns(inverse(samples + offset)).T @ basis)[2][-1]
        direction *= np.sign(direction[np.argmax(np.abs(direction))])
        coefficients = direction * target / np.sqrt(np.mean((basis @ direction) ** 2))
        offset = basis @ coefficients
    return coefficients


def tail_columns(vgs_ib, n, specific):
    def columns(vgs):
        def log_law(scale_n, scale_specific):
            return np.log(fits.tail_current(vgs, vgs_ib, IB, n * scale_n, specific * scale_specific, UT))
        step = 1e-6
        return np.stack([(log_law(math.exp(step), 1) - log_law(math.exp(-step), 1)) / (2 * step),
                         (log_law(1, math.exp(step)) - log_law(1, math.exp(-step))) / (2 * step)], axis=-1)
    return columns


def power_columns(power, level):
    def columns(vgs):
        overdrive = vgs - power["vt0"] - power["eta"] * level
        gamma = power["gamma"]
        return np.stack([np.ones_like(overdrive), -gamma / overdrive, np.log(overdrive)], axis=-1)
    return columns


def tail_shapes(log_current):
    # zero with zero slope at Ib, so Vgs and gm/Id at Ib are those of the law
    t = (np.asarray(log_current) - math.log(IB)) / math.log(fits.TAIL_SPAN)
    base = np.where(np.abs(t) <= 1, t * t * (1 - t * t), 0.0)
    return np.stack([base, base * t, base * t * t], axis=-1)


def sine_shapes(low, high):
    def shapes(log_current):
        t = (np.asarray(log_current) - low) / (high - low)
        inside = (t >= 0) & (t <= 1)
        return np.stack([np.where(inside, np.sin(k * np.pi * t), 0.0) for k in range(1, 5)], axis=-1)
    return shapes


def weak_rippled(residuals):
    """The follower sweep with the tail law missing each level by the given RMS in ln Id over Ib / 3 to 3 Ib."""
    sweep, at_ib = follower_sweep()
    samples = np.linspace(math.log(IB / fits.TAIL_SPAN), math.log(IB * fits.TAIL_SPAN), fits.LAW_POINTS)
    for index, (target, (n, coefficient), vgs_ib) in enumerate(zip(residuals, TAILS, at_ib)):
        if target:
            specific = IB / coefficient
            inverse = lambda log_current: tail_gate(log_current, vgs_ib, n, specific)
            found = ripple(samples, inverse, tail_columns(vgs_ib, n, specific), tail_shapes, target)
            dense = np.linspace(samples[0], samples[-1], 4001)
            reshape(sweep, index, dense, inverse(dense + tail_shapes(dense) @ found))
    return sweep


def strong_rippled(targets, power, tails=TAILS, top=TOP, high=None, gate=GATE):
    """The follower sweep with the power law missing each level by the given RMS in ln Id over IC 1 to top.

    The ripple lies between IC 1 and IC high, or top.
    """
    sweep, _ = follower_sweep(power, tails, gate)
    for index, (target, level, (_, coefficient)) in enumerate(zip(targets, LEVELS, tails)):
        if target:
            specific = IB / coefficient
            low = math.log(specific)
            samples = np.linspace(low, math.log(top), fits.LAW_POINTS)
            shapes = sine_shapes(low, math.log(high * specific) if high else math.log(top))
            inverse = lambda log_current: power_gate(log_current, power, level)
            found = ripple(samples, inverse, power_columns(power, level), shapes, target)
            dense = np.linspace(low, math.log(top), 4001)
            vgs = inverse(dense + shapes(dense) @ found)
            assert np.all(np.diff(vgs) > 0)
            reshape(sweep, index, dense, vgs)
    return sweep


def gm_id_shifted(errors):
    """The follower sweep with a local change of slope at Ib that moves the law's gm/Id error to each given value."""
    sweep, at_ib = follower_sweep()
    width = 0.01
    for index, (error, level, (n, coefficient), vgs_ib) in enumerate(zip(errors, LEVELS, TAILS, at_ib)):
        # x (1 - 2 x^2 / 3 w^2) exp(-x^2 / w^2) has slope 1 at Ib and no first moment, so the fitted n holds
        x = sweep["vg"] - level - vgs_ib
        bump = x * (1 - 2 * x * x / (3 * width * width)) * np.exp(-(x / width) ** 2)
        law = 1 / (n * UT * (1 + charge_at(coefficient)))
        sweep["id"][index] *= np.exp(-law * error / (1 + error) * bump)
    return sweep


# follower in weak inversion

def test_exact_tail_law_is_recovered():
    sweep, at_ib = follower_sweep()
    fitted = fits.fit_weak_inversion(sweep, IB, TEMP, "tt")

    assert fitted["vs"] == list(LEVELS)
    assert fitted["n"] == pytest.approx([n for n, _ in TAILS], rel=1e-5)
    assert fitted["specific_current"] == pytest.approx([IB / ic for _, ic in TAILS], rel=1e-5)
    assert fitted["ic_at_ib"] == pytest.approx([ic for _, ic in TAILS], rel=1e-5)
    assert fitted["vgs_at_ib"] == pytest.approx(at_ib, abs=1e-8)
    laws = [1 / (n * UT * (1 + charge_at(ic))) for n, ic in TAILS]
    assert fitted["gm_id_at_ib"] == pytest.approx(laws, rel=1e-5)
    assert abs(fitted["worst_gm_id_error"]) < 1e-5
    assert fitted["worst_residual"] < 1e-5
    assert fitted["window"] == pytest.approx([IB / 3, 3 * IB])


def test_level_order_does_not_matter():
    sweep, _ = follower_sweep()
    forward = fits.fit_weak_inversion(sweep, IB, TEMP, "tt")
    backward = fits.fit_weak_inversion(reversed_levels(sweep), IB, TEMP, "tt")

    assert backward["vs"] == list(LEVELS)
    for key in ("n", "specific_current", "vgs_at_ib", "gm_id_error", "residual"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-12)


def test_thermal_voltage_at_27_c():
    assert fits.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


@pytest.mark.parametrize("error, accepted", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_weak_fit_at_the_gm_id_limit(error, accepted):
    sweep = gm_id_shifted([0.0, error, 0.0])
    if accepted:
        fitted = fits.fit_weak_inversion(sweep, IB, TEMP, "ss_hot")
        assert fitted["worst_gm_id_error"] == pytest.approx(error, abs=1e-4)
        assert fitted["worst_residual"] < 0.002
    else:
        refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "ss_hot", device="follower 2/0.5 um"),
                "follower 2/0.5 um at ss_hot", f"tail law's gm/Id at Ib is off by {100 * error:.1f}% at source 0.45 V",
                "(limit 5%)")


@pytest.mark.parametrize("errors, worst", [
    ((0.02, -0.04, 0.0), -0.04), ((-0.04, 0.02, 0.0), -0.04), ((0.04, -0.02, 0.0), 0.04), ((-0.02, 0.04, 0.0), 0.04),
])
def test_worst_gm_id_error_in_either_order(errors, worst):
    fitted = fits.fit_weak_inversion(gm_id_shifted(errors), IB, TEMP, "tt")
    assert fitted["worst_gm_id_error"] == pytest.approx(worst, abs=1e-4)
    assert fitted["gm_id_error"][:2] == pytest.approx(errors[:2], abs=1e-4)


@pytest.mark.parametrize("errors, level", [((0.03, -0.051, 0.0), "0.45"), ((-0.051, 0.03, 0.0), "0")])
def test_gm_id_refusal_names_the_worst_level_in_either_order(errors, level):
    refused(lambda: fits.fit_weak_inversion(gm_id_shifted(errors), IB, TEMP, "tt"),
            f"off by -5.1% at source {level} V")


@pytest.mark.parametrize("residual, accepted", [(0.019, True), (0.021, False)])
def test_weak_fit_at_the_residual_limit(residual, accepted):
    sweep = weak_rippled([0.0, residual, 0.0])
    if accepted:
        fitted = fits.fit_weak_inversion(sweep, IB, TEMP, "ff_cold")
        assert fitted["worst_residual"] == pytest.approx(residual, abs=5e-5)
        assert fitted["residual"][1] == fitted["worst_residual"]
        assert abs(fitted["worst_gm_id_error"]) < 1e-3
    else:
        refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "ff_cold"), "follower at ff_cold",
                "tail law misses the sweep by 0.0210 in ln Id at source 0.45 V from Ib / 3 to 3 Ib", "(limit 0.02)")


@pytest.mark.parametrize("residuals, worst", [((0.012, 0.018, 0.0), 1), ((0.018, 0.012, 0.0), 0)])
def test_worst_residual_in_either_order(residuals, worst):
    fitted = fits.fit_weak_inversion(weak_rippled(residuals), IB, TEMP, "tt")
    assert fitted["worst_residual"] == pytest.approx(0.018, abs=5e-5)
    assert fitted["residual"][worst] == fitted["worst_residual"]


@pytest.mark.parametrize("residuals, level", [((0.015, 0.021, 0.0), "0.45"), ((0.021, 0.015, 0.0), "0")])
def test_residual_refusal_names_the_worst_level_in_either_order(residuals, level):
    refused(lambda: fits.fit_weak_inversion(weak_rippled(residuals), IB, TEMP, "tt"),
            f"by 0.0210 in ln Id at source {level} V")


def tail_only(tails, at_ib=(-0.2, -0.13, -0.06), gate=GATE):
    rows = [fits.tail_current(gate - level, vgs_ib, IB, n, IB / ic, UT)
            for level, (n, ic), vgs_ib in zip(LEVELS, tails, at_ib)]
    return {"vs": list(LEVELS), "vg": gate, "id": np.array(rows)}


@pytest.mark.parametrize("n, accepted", [(1.01, True), (0.99, False), (4.9, True), (5.5, False)])
def test_slope_factor_at_its_bounds(n, accepted):
    sweep = tail_only([(1.59, 0.08), (n, 0.11), (1.45, 0.15)], gate=np.arange(-3.0, 3.0, 0.002))
    if accepted:
        assert fits.fit_weak_inversion(sweep, IB, TEMP, "tt")["n"][1] == pytest.approx(n, rel=1e-5)
    else:
        bound = "1" if n < 1 else "5"
        refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "tt"), "follower at tt",
                f"at source 0.45 V the tail law needs the slope factor at its bound {bound}",
                "Ib does not lie in weak or moderate inversion")


@pytest.mark.parametrize("coefficient, accepted", [(1.1e-3, True), (0.9e-3, False), (900.0, True), (1100.0, False)])
def test_inversion_coefficient_at_its_bounds(coefficient, accepted):
    sweep = tail_only([(1.59, 0.08), (1.5, coefficient), (1.45, 0.15)], at_ib=(-0.2, 0.5, -0.06),
                      gate=np.arange(-3.0, 3.0, 0.002))
    if accepted:
        fitted = fits.fit_weak_inversion(sweep, IB, TEMP, "tt")
        assert fitted["ic_at_ib"][1] == pytest.approx(coefficient, rel=1e-4)
    else:
        bound = "0.001" if coefficient < 1 else "1000"
        refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "tt"), "follower at tt",
                f"at source 0.45 V the tail law needs the inversion coefficient at Ib at its bound {bound}")


def test_pure_exponential_reaches_the_coefficient_bound():
    sweep, at_ib = follower_sweep()
    for index, ((n, _), level, vgs_ib) in enumerate(zip(TAILS, LEVELS, at_ib)):
        sweep["id"][index] = IB * np.exp(np.minimum((sweep["vg"] - level - vgs_ib) / (n * UT), 40))
    refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "tt"), "at source 0 V",
            "inversion coefficient at Ib at its bound 0.001")


def edited(change, index=1):
    sweep, _ = follower_sweep()
    sweep["id"][index] = change(sweep["id"][index])
    return sweep


def first_above_ib(row):
    return int(np.flatnonzero(row >= IB)[0])


@pytest.mark.parametrize("change, words", [
    (lambda row: np.maximum(row, 1.01 * IB), "does not cross Ib = 1.3e-06 A"),
    (lambda row: np.minimum(row, 0.99 * IB), "does not cross Ib = 1.3e-06 A"),
    (lambda row: np.minimum(row, row[first_above_ib(row)]), "does not rise steadily with Vgs through Ib"),
    (lambda row: np.maximum(row, row[first_above_ib(row) - 1]), "does not rise steadily with Vgs through Ib"),
], ids=["starts_above_ib", "never_reaches_ib", "stalls_at_ib", "flat_below_ib"])
def test_sweep_that_does_not_carry_the_tail_is_refused(change, words):
    refused(lambda: fits.fit_weak_inversion(edited(change), IB, TEMP, "sf"), "follower at sf", "source 0.45 V",
            words)


@pytest.mark.parametrize("change, accepted", [
    (lambda row: np.minimum(row, 3.1 * IB), True),
    (lambda row: np.minimum(row, 2.9 * IB), False),
    (lambda row: np.maximum(row, IB / 3.1), True),
    (lambda row: np.maximum(row, IB / 2.9), False),
], ids=["stalls_above_3ib", "stalls_under_3ib", "starts_under_ib_over_3", "starts_above_ib_over_3"])
def test_sweep_at_the_span_of_the_tail(change, accepted):
    if accepted:
        assert fits.fit_weak_inversion(edited(change), IB, TEMP, "sf")["n"][1] == pytest.approx(1.5, rel=1e-3)
    else:
        refused(lambda: fits.fit_weak_inversion(edited(change), IB, TEMP, "sf"), "follower at sf",
                "the sweep at source 0.45 V does not span Ib / 3 to 3 Ib")


def garbled(key, value):
    sweep, _ = follower_sweep()
    sweep[key] = value
    return sweep


def with_nan():
    sweep, _ = follower_sweep()
    sweep["id"][1, 700] = np.nan
    return sweep


GARBLED = [
    (None, "needs vs, vg and id"),
    ({"vs": list(LEVELS), "vg": GATE}, "needs vs, vg and id"),
    (with_nan(), "id holds NaN or infinity"),
    (garbled("id", follower_sweep()[0]["id"][:2]), "id has shape (2, 1401), expected (3, 1401)"),
    (garbled("id", follower_sweep()[0]["id"][0]), "id must have 2 dimension(s)"),
    (garbled("vg", np.array([])), "vg is empty"),
    (garbled("vg", GATE[::-1]), "vg is not strictly increasing"),
    (garbled("vs", ["a", "b", "c"]), "vs is not numeric"),
    (garbled("vs", [0.0, 0.45, 0.45]), "needs at least two distinct source levels"),
    ({"vs": [0.45], "vg": GATE, "id": follower_sweep()[0]["id"][1:2]}, "needs at least two distinct source levels"),
    ({"vs": list(LEVELS), "vg": GATE[:4], "id": follower_sweep()[0]["id"][:, :4]}, "needs at least five gate points"),
]
GARBLED_IDS = ["none", "no_id", "nan", "too_few_rows", "one_dimension", "empty_gate", "gate_backwards", "text",
               "repeated_level", "one_level", "four_gate_points"]


@pytest.mark.parametrize("sweep, words", GARBLED, ids=GARBLED_IDS)
def test_garbled_follower_sweep_is_refused(sweep, words):
    refused(lambda: fits.fit_weak_inversion(sweep, IB, TEMP, "tt"), "follower at tt", words)
    refused(lambda: fits.fit_follower(sweep, IB, TEMP, TOP, "tt"), "follower at tt", words)


@pytest.mark.parametrize("ib, words", [
    (float("nan"), "ib is not finite"), (0.0, "ib must be positive"), (-1e-6, "ib must be positive"),
    ("1u", "ib must be a number, got '1u'"), (True, "ib must be a number, got True"), (None, "ib must be a number"),
])
def test_bad_bias_current_is_refused(ib, words):
    refused(lambda: fits.fit_weak_inversion(follower_sweep()[0], ib, TEMP, "tt"), "follower at tt", words)
    refused(lambda: fits.fit_follower(follower_sweep()[0], ib, TEMP, TOP, "tt"), "follower at tt", words)


@pytest.mark.parametrize("temp, words", [
    (float("nan"), "temperature is not finite"), ("hot", "temperature must be a number, got 'hot'"),
    (None, "temperature must be a number"), (True, "temperature must be a number, got True"),
])
def test_bad_temperature_is_refused(temp, words):
    refused(lambda: fits.fit_weak_inversion(follower_sweep()[0], IB, temp, "tt"), "follower at tt", words)


@pytest.mark.parametrize("temp", [-273.15, -300.0])
def test_temperature_at_or_below_absolute_zero_is_refused(temp):
    refused(lambda: fits.fit_weak_inversion(follower_sweep()[0], IB, temp, "tt"), "follower at tt", "temperature")


# follower in strong inversion

def strong_case(gamma):
    power = power_law(gamma)
    return power, follower_sweep(power)[0]


@pytest.mark.parametrize("gamma, in_range", [
    (1.1, True), (1.02, True), (0.98, False), (0.9, False), (1.98, True), (2.02, False), (2.5, False),
])
def test_exact_power_law_is_recovered_and_gamma_reported_as_fitted(gamma, in_range):
    power, sweep = strong_case(gamma)
    fitted = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]

    assert fitted["gamma"] == pytest.approx(gamma, abs=1e-4)
    assert fitted["gamma_in_paper_range"] is in_range
    assert fitted["kn"] == pytest.approx(power["kn"], rel=1e-4)
    assert fitted["vt0"] == pytest.approx(-0.35, abs=1e-5)
    assert fitted["eta"] == pytest.approx(0.15, abs=1e-5)
    assert fitted["residual"] < 1e-4
    assert fitted["ic_low"] == 1.0
    assert fitted["vs"] == list(LEVELS)
    assert fitted["vtf"] == pytest.approx([-0.35 + 0.15 * level for level in LEVELS], abs=1e-5)
    specific = [IB / ic for _, ic in TAILS]
    assert np.array(fitted["current_range"]) == pytest.approx(np.array([[one, TOP] for one in specific]), rel=1e-5)
    assert np.array(fitted["ic_range"]) == pytest.approx(np.array([[1.0, TOP / one] for one in specific]), rel=1e-5)
    assert fitted["top"] == TOP


def test_follower_fit_holds_both_regions():
    _, sweep = strong_case(1.1)
    fitted = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")
    assert set(fitted) == {"weak_inversion", "strong_inversion"}
    assert fitted["weak_inversion"]["n"] == pytest.approx([n for n, _ in TAILS], rel=1e-5)


def test_strong_fit_of_reversed_levels_is_the_same():
    _, sweep = strong_case(1.1)
    forward = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]
    backward = fits.fit_follower(reversed_levels(sweep), IB, TEMP, TOP, "tt")["strong_inversion"]
    for key in ("kn", "vt0", "eta", "gamma", "residual"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-12)


def test_level_that_stalls_ends_its_range_there():
    _, sweep = strong_case(1.1)
    stall = 5 * IB / TAILS[2][1]
    sweep["id"][2] = np.minimum(sweep["id"][2], stall)
    fitted = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]

    assert fitted["gamma"] == pytest.approx(1.1, abs=1e-3)
    assert fitted["current_range"][2][1] == pytest.approx(stall, rel=1e-6)
    assert fitted["ic_range"][2][1] == pytest.approx(5.0, rel=1e-5)


@pytest.mark.parametrize("stalled, accepted", [((2,), True), ((1, 2), False)])
def test_two_levels_must_reach_the_strong_range(stalled, accepted):
    _, sweep = strong_case(1.1)
    for index in stalled:
        sweep["id"][index] = np.minimum(sweep["id"][index], 0.9 * IB / TAILS[index][1])
    if accepted:
        assert fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]["vs"] == [0.0, 0.45]
    else:
        refused(lambda: fits.fit_follower(sweep, IB, TEMP, TOP, "ss_hot"), "follower at ss_hot",
                "fewer than two source levels reach from IC 1 up to the start of settling at 0.0002 A")


@pytest.mark.parametrize("residual, accepted", [(0.019, True), (0.021, False)])
def test_strong_fit_at_the_residual_limit_moves_up_the_ladder(residual, accepted):
    # The ripple lies between IC 1 and IC 3.16 at every level. Past the limit the fit moves up one rung to
    # IC 1.33, where what is left of it passes. The gate steps by 1 mV to resolve the ripple.
    power = power_law(1.1)
    sweep = strong_rippled([residual] * 3, power, high=fits.IC_LADDER[4], gate=np.arange(-1.0, 1.8 + 1e-9, 0.001))
    fitted = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]
    if accepted:
        assert fitted["ic_low"] == 1.0
        assert fitted["residual"] == pytest.approx(residual, abs=5e-5)
    else:
        assert fitted["ic_low"] == fits.IC_LADDER[1]
        assert fitted["residual"] <= fits.LAW_RESIDUAL_LIMIT


@pytest.mark.parametrize("residual, accepted", [(0.019, True), (0.021, False)])
def test_strong_fit_at_the_residual_limit_with_one_rung(residual, accepted):
    # Under a top of 20 uA only the levels at 0.45 and 0.9 V reach IC 1, and IC 1.33 leaves one, so the
    # ladder has a single rung. The level at 0.9 V carries all of the ripple.
    tails = ((1.59, 0.04), (1.50, 0.08), (1.45, 0.15))
    power = power_law(1.1, kn=IB / 0.15 / 0.1 ** 1.1)
    sweep = strong_rippled([0.0, 0.0, residual * math.sqrt(2)], power, tails, top=20e-6)
    if accepted:
        fitted = fits.fit_follower(sweep, IB, TEMP, 20e-6, "tt")["strong_inversion"]
        assert fitted["vs"] == [0.45, 0.9]
        assert fitted["ic_low"] == 1.0
        assert fitted["residual"] == pytest.approx(residual, abs=5e-5)
    else:
        refused(lambda: fits.fit_follower(sweep, IB, TEMP, 20e-6, "ff_cold"), "follower at ff_cold",
                "in strong inversion the power law misses the sweep by 0.021 in ln Id at best, from IC 1 up to "
                "2e-05 A", "(limit 0.02)")


@pytest.mark.parametrize("gamma, accepted", [(19.0, True), (25.0, False), (0.15, False)])
def test_gamma_at_its_search_bound_is_refused(gamma, accepted):
    # a law steeper than the bound 20 or flatter than 0.2 is fitted at the bound
    _, sweep = strong_case(gamma)
    if accepted:
        fitted = fits.fit_follower(sweep, IB, TEMP, TOP, "tt")["strong_inversion"]
        assert fitted["gamma"] == pytest.approx(gamma, abs=1e-4)
        assert not fitted["gamma_in_paper_range"]
    else:
        refused(lambda: fits.fit_follower(sweep, IB, TEMP, TOP, "tt"), "follower at tt", "gamma", "bound")


@pytest.mark.parametrize("top, words", [
    (IB, "the current at the start of settling, 1.3e-06 A, is not above Ib = 1.3e-06 A"),
    (0.5 * IB, "the current at the start of settling, 6.5e-07 A, is not above Ib"),
    (1.01 * IB, "fewer than two source levels reach from IC 1 up to the start of settling at 1.31e-06 A"),
    (float("nan"), "start of settling current is not finite"),
    (-1e-6, "start of settling current must be positive"),
    ("top", "start of settling current must be a number"),
])
def test_top_at_or_under_ib_or_garbled_is_refused(top, words):
    refused(lambda: fits.fit_follower(strong_case(1.1)[1], IB, TEMP, top, "tt"), "follower at tt", words)


def test_strong_fit_takes_the_weak_levels_in_any_order():
    _, sweep = strong_case(1.1)
    weak = fits.fit_weak_inversion(sweep, IB, TEMP, "tt")
    backward = {"vs": weak["vs"][::-1], "specific_current": weak["specific_current"][::-1]}

    forward = fits.fit_strong_inversion(sweep, IB, weak, TOP, "tt")
    reverse = fits.fit_strong_inversion(sweep, IB, backward, TOP, "tt")
    assert reverse["gamma"] == pytest.approx(forward["gamma"], rel=1e-12)
    assert reverse["current_range"] == forward["current_range"]


@pytest.mark.parametrize("weak, words", [
    (None, "needs the weak-inversion fit's specific current"),
    ({"vs": list(LEVELS)}, "needs the weak-inversion fit's specific current"),
    ({"vs": [0.0, 0.45], "specific_current": [1e-5, 1e-5]}, "the weak-inversion fit's levels [0.0, 0.45] differ"),
    ({"vs": list(LEVELS), "specific_current": [1e-5, -1e-5, 1e-5]}, "specific current must be positive"),
    ({"vs": list(LEVELS), "specific_current": [1e-5, np.nan, 1e-5]}, "specific current holds NaN"),
    ({"vs": list(LEVELS), "specific_current": [1e-5, 1e-5]}, "specific current has shape (2,), expected (3,)"),
], ids=["none", "no_specific_current", "other_levels", "negative", "nan", "shape"])
def test_strong_fit_refuses_a_garbled_weak_fit(weak, words):
    _, sweep = strong_case(1.1)
    refused(lambda: fits.fit_strong_inversion(sweep, IB, weak, TOP, "tt"), "follower at tt", words)


# output conductance

VDS = np.round(np.arange(0.0, 1.8 + 1e-9, 0.01), 10)


def line(vds, lam=0.05, current=1.3e-6):
    return current * (1 + lam * np.asarray(vds))


def test_lambda_of_an_exact_line_with_its_window():
    # halved below 0.4 V, so the line holds from 0.4 V up
    current = np.where(VDS < 0.4 - 1e-9, 0.5, 1.0) * line(VDS)
    found = fits.fit_lambda(VDS, current, 1.0, "tt", "column_bias")

    assert found["lambda"] == pytest.approx(0.05, rel=1e-9)
    assert found["window"] == pytest.approx([0.4, 1.8])
    assert found["bend"] < 1e-12
    assert found["vds"] == 1.0


def bent(bend, low, high, points):
    # x^2 less its mean is orthogonal to a line over points spaced evenly about the middle, so the least-squares
    # line stays 1.3 uA (1 + 0.05 Vds) and Id departs from it most at the low end, by the given fraction
    vds = np.round(np.linspace(low, high, points), 10)
    x = vds - (low + high) / 2
    shape = x * x - np.mean(x * x)
    straight = line(vds)
    return vds, straight + bend * straight[0] / (1 - bend) / shape[0] * shape


@pytest.mark.parametrize("bend, accepted", [(0.019, True), (0.021, False)])
def test_lambda_at_the_linearity_limit_over_one_window(bend, accepted):
    # a sweep of 0.1 V holds a single window
    vds, current = bent(bend, 0.95, 1.05, 11)
    if accepted:
        found = fits.fit_lambda(vds, current, 1.0, "ss_hot", "column_bias")
        assert found["lambda"] == pytest.approx(0.05, rel=1e-9)
        assert found["bend"] == pytest.approx(bend, rel=1e-9)
        assert found["window"] == pytest.approx([0.95, 1.05])
    else:
        refused(lambda: fits.fit_lambda(vds, current, 1.0, "ss_hot", "column_bias"), "column_bias at ss_hot",
                "Id departs from every line by more than 2% over any window of 0.1 V or more about Vds 1 V",
                "(least 2.1%)", error=NoLine)


@pytest.mark.parametrize("bend, full", [(0.019, True), (0.021, False)])
def test_bend_past_the_limit_narrows_the_window(bend, full):
    vds, current = bent(bend, 0.5, 1.5, 101)
    found = fits.fit_lambda(vds, current, 1.0, "tt", "column_bias")
    if full:
        assert found["window"] == pytest.approx([0.5, 1.5])
        assert found["bend"] == pytest.approx(bend, rel=1e-9)
    else:
        assert found["window"][1] - found["window"][0] < 1.0
        assert found["bend"] <= fits.LAMBDA_LINEARITY


def notch(half):
    # a line over the given half width about 1 V, falling away by 10% a step outside it
    vds = np.round(np.arange(0.5, 1.5 + 1e-9, 0.005), 10)
    outside = np.clip(np.abs(vds - 1.0) - half - 1e-9, 0, None)
    return vds, line(vds) * np.exp(-20 * outside)


def test_line_over_less_than_the_window_is_refused():
    vds, current = notch(0.045)
    refused(lambda: fits.fit_lambda(vds, current, 1.0, "tt", "column_bias"), "column_bias at tt",
            "departs from every line by more than 2% over any window of 0.1 V or more about Vds 1 V", error=NoLine)


def test_line_over_more_than_the_window_is_accepted():
    vds, current = notch(0.055)
    found = fits.fit_lambda(vds, current, 1.0, "tt", "column_bias")
    assert found["window"] == pytest.approx([0.945, 1.055])
    assert found["lambda"] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("left, right", [(0.3, 0.2), (0.2, 0.3)])
def test_widest_window_is_taken_on_either_side(left, right):
    # a line of lambda 0.05 below 0.8 V and one of slope 1 /V of Id at 0.8 V above it, each ending in a steep fall
    vds = np.round(np.arange(0.0, 1.8 + 1e-9, 0.05), 10)
    knee = line(0.8)
    current = np.where(vds <= 0.8, line(vds), knee * (1 + (vds - 0.8)))
    current = np.where(vds < 0.8 - left - 1e-9, current * np.exp(-3 * (0.8 - left - vds)), current)
    current = np.where(vds > 0.8 + right + 1e-9, knee * (1 + right) * np.exp(-3 * (vds - 0.8 - right)), current)
    found = fits.fit_lambda(vds, current, 0.8, "tt", "column_bias")
    if left > right:
        assert found["window"] == pytest.approx([0.8 - left, 0.8])
        assert found["lambda"] == pytest.approx(0.05, rel=1e-9)
    else:
        assert found["window"] == pytest.approx([0.8, 0.8 + right])
        assert found["lambda"] == pytest.approx(1 / (1 - 0.8), rel=1e-9)


def test_drain_induced_exponential_has_no_line_of_the_paper_form():
    # dId/dVds over Id is 3 /V, so every line through the sweep about 0.9 V crosses zero above Vds 0
    refused(lambda: fits.fit_lambda(VDS, 1e-7 * np.exp(3 * VDS), 0.9, "tt", "follower (settled point, source 0 V)"),
            "follower (settled point, source 0 V) at tt", "no line about Vds 0.9 V reaches a positive Id at Vds 0",
            "dId/dVds over Id is 3 /V there", "I0 (1 + lambda Vds) form", error=NoLine)


def test_falling_current_has_no_line():
    refused(lambda: fits.fit_lambda(VDS, line(VDS, lam=-0.05), 0.3, "sf", "column_bias"), "column_bias at sf",
            "Id falls with Vds about 0.3 V", error=NoLine)


@pytest.mark.parametrize("vds, current, vop, words", [
    (VDS, line(VDS), 1.9, "Vds 1.9 V lies outside the sweep 0 to 1.8 V"),
    (VDS, line(VDS), -0.1, "Vds -0.1 V lies outside the sweep 0 to 1.8 V"),
    (VDS, line(VDS), "mid", "operating Vds must be a number, got 'mid'"),
    (VDS, line(VDS), float("nan"), "operating Vds is not finite"),
    (VDS, np.where(VDS == 0.5, np.nan, line(VDS)), 1.0, "id holds NaN or infinity"),
    (VDS, line(VDS)[:-1], 1.0, "id has shape (180,), expected (181,)"),
    (VDS, np.ones((2, 181)), 1.0, "id must have 1 dimension(s), got shape (2, 181)"),
    (VDS[::-1], line(VDS), 1.0, "vds is not strictly increasing"),
    (np.array([0.0, 0.5, 0.5, 1.0]), np.ones(4), 0.3, "vds is not strictly increasing"),
    (np.round(np.linspace(0.9, 0.99, 10), 10), np.ones(10), 0.95, "the drain sweep spans less than 0.1 V"),
    (np.array([]), np.array([]), 0.3, "vds is empty"),
    (["a", "b"], [1.0, 1.0], 0.3, "vds is not numeric"),
    (VDS, np.where(VDS >= 0.995, 0.0, line(VDS)), 1.0, "Id is not positive at Vds 1 V"),
], ids=["above", "below", "text_point", "nan_point", "nan", "lengths", "two_dimensions", "backwards", "repeated",
        "too_short", "empty", "text", "no_current"])
def test_unreadable_drain_sweep_is_a_fit_error_not_a_missing_line(vds, current, vop, words):
    message = refused(lambda: fits.fit_lambda(vds, current, vop, "ss_hot", "column_bias"), "column_bias at ss_hot",
                      words)
    with pytest.raises(FitError) as caught:
        fits.fit_lambda(vds, current, vop, "ss_hot", "column_bias")
    assert type(caught.value) is FitError, message


def test_sweep_of_exactly_the_window_is_read():
    vds = np.linspace(0.85, 0.95, 11)
    found = fits.fit_lambda(vds, line(vds), 0.9, "tt", "column_bias")
    assert found["window"] == pytest.approx([0.85, 0.95])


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




# mux devices

MUX_LEVELS = np.round(0.025 * np.arange(49), 9)
MUX_WIDTHS = {"nfet": (0.42, 0.84), "pfet": (0.75, 1.5)}
MUX_NOISE = {"nfet": 0.84, "pfet": 1.5}


def mux_width(kind, w):
    sign = -1.0 if kind == "nfet" else 1.0
    # the nfet conducts least at the top, the pfet not at all at the bottom
    conductance = 1e-3 * w * (1.3 - MUX_LEVELS) if kind == "nfet" else 1e-4 * w * MUX_LEVELS
    return {"w": w, "conductance_s": conductance, "released_charge_c": sign * 1e-15 * w * (1 + MUX_LEVELS),
            "overlap_f": 1e-16 * w, "off_capacitance_f": np.full(49, 2e-16 * w),
            "on_capacitance_f": np.full(49, 1e-15 * w),
            "noise": spectrum(region="triode") if w == MUX_NOISE[kind] else None}


INVERTER_INPUT = np.linspace(0.0, 1.8, 181)


def inverter_data(trip=0.88, low=0.0, high=1.8):
    """An enable inverter whose output falls linearly from high to low over 0.2 V of input around trip."""
    output = np.clip(1.8 * (0.5 - (INVERTER_INPUT - trip) / 0.2), low, high)
    return {"nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15},
            "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": 0.84, "l": 0.15},
            "input_v": INVERTER_INPUT.copy(), "output_v": output}


def mux_data():
    data = {"length_um": 0.35, "levels_v": MUX_LEVELS.copy()}
    for kind, widths in MUX_WIDTHS.items():
        data[kind] = {"model": f"sky130_fd_pr__{kind}_01v8_lvt", "widths": [mux_width(kind, w) for w in widths]}
    data["inverter"] = inverter_data()
    return data


def mux_with(kind, index, key, value):
    data = mux_data()
    data[kind]["widths"][index][key] = value
    return data


def mux_level(kind, index, key, level, value):
    data = mux_data()
    data[kind]["widths"][index][key][level] = value
    return data


def test_mux_fit_keeps_every_width_in_the_stored_form():
    found = fits.fit_mux(mux_data(), "tt", 27)
    assert list(found) == ["length_um", "levels_v", "nfet", "pfet", "inverter"]
    assert found["levels_v"] == MUX_LEVELS.tolist()
    for kind, widths in MUX_WIDTHS.items():
        assert found[kind]["model"] == f"sky130_fd_pr__{kind}_01v8_lvt"
        assert [entry["w"] for entry in found[kind]["widths"]] == list(widths)
        for entry in found[kind]["widths"]:
            assert list(entry) == ["w", "conductance_s", "released_charge_c", "overlap_f", "off_capacitance_f",
                                   "on_capacitance_f", "noise"]
            assert isinstance(entry["conductance_s"], list) and len(entry["released_charge_c"]) == 49
            if entry["w"] == MUX_NOISE[kind]:
                assert entry["noise"]["region"] == "triode"
                assert entry["noise"]["thermal_factor"] == pytest.approx(5e-25 / (FOUR_KT * 1e-6), rel=1e-3)
            else:
                assert entry["noise"] is None


@pytest.mark.parametrize("value, accepted", [(-0.99e-9, True), (-1.01e-9, False)])
def test_mux_conductance_at_the_leakage_floor(value, accepted):
    data = mux_level("pfet", 1, "conductance_s", 0, value)
    if accepted:
        assert fits.fit_mux(data, "ss_hot", 85)["pfet"]["widths"][1]["conductance_s"][0] == value
    else:
        refused(lambda: fits.fit_mux(data, "ss_hot", 85), "mux pfet 1.5 um at ss_hot",
                "conductance -1.01e-09 S at 0 V", "leakage floor of 1e-09 S")


@pytest.mark.parametrize("first, second, level", [(-2e-9, -3e-9, "0.05 V"), (-3e-9, -2e-9, "0.025 V")])
def test_mux_conductance_refusal_names_the_least_level_in_either_order(first, second, level):
    data = mux_data()
    data["pfet"]["widths"][0]["conductance_s"][1] = first
    data["pfet"]["widths"][0]["conductance_s"][2] = second
    refused(lambda: fits.fit_mux(data, "tt", 27), "mux pfet 0.75 um at tt", f"-3e-09 S at {level}")


@pytest.mark.parametrize("value, accepted", [(1e-12, True), (0.0, False)])
def test_mux_nfet_must_conduct_at_the_top_level(value, accepted):
    data = mux_level("nfet", 0, "conductance_s", -1, value)
    if accepted:
        assert fits.fit_mux(data, "ss_hot", 85)["nfet"]["widths"][0]["conductance_s"][-1] == value
    else:
        refused(lambda: fits.fit_mux(data, "ss_hot", 85), "mux nfet 0.42 um at ss_hot",
                "the nfet does not conduct at 1.2 V")


@pytest.mark.parametrize("value, accepted", [(1e-12, True), (0.0, False)])
def test_mux_pfet_must_conduct_at_the_top_level(value, accepted):
    data = mux_level("pfet", 0, "conductance_s", -1, value)
    if accepted:
        fits.fit_mux(data, "fs", 27)
    else:
        refused(lambda: fits.fit_mux(data, "fs", 27), "mux pfet 0.75 um at fs",
                "the pfet does not conduct at the top level 1.2 V")


def test_mux_nfet_may_not_sit_at_the_leakage_floor():
    # a pfet at the bottom of the swing may carry no current, an nfet at no level
    refused(lambda: fits.fit_mux(mux_level("nfet", 1, "conductance_s", 24, 0.0), "tt", 27),
            "mux nfet 0.84 um at tt", "does not conduct at 0.6 V")


@pytest.mark.parametrize("kind, value, accepted", [
    ("nfet", -1e-21, True), ("nfet", 1e-21, False), ("nfet", 0.0, False),
    ("pfet", 1e-21, True), ("pfet", -1e-21, False), ("pfet", 0.0, False),
])
def test_mux_charge_of_the_wrong_sign_is_refused(kind, value, accepted):
    data = mux_level(kind, 0, "released_charge_c", 10, value)
    if accepted:
        assert fits.fit_mux(data, "tt", 27)[kind]["widths"][0]["released_charge_c"][10] == value
    else:
        sign = "negative" if kind == "nfet" else "positive"
        refused(lambda: fits.fit_mux(data, "tt", 27), f"mux {kind} {MUX_WIDTHS[kind][0]:g} um at tt",
                "at 0.25 V", f"must give a {sign} charge")


@pytest.mark.parametrize("key", ["off_capacitance_f", "on_capacitance_f"])
@pytest.mark.parametrize("value, accepted", [(1e-21, True), (0.0, False)])
def test_mux_capacitance_must_be_positive(key, value, accepted):
    data = mux_level("nfet", 1, key, 30, value)
    if accepted:
        fits.fit_mux(data, "ff_cold", -40)
    else:
        refused(lambda: fits.fit_mux(data, "ff_cold", -40), "mux nfet 0.84 um at ff_cold", f"{key} 0 F at 0.75 V")


@pytest.mark.parametrize("first, second, level", [(-1e-18, -2e-18, "0.5 V"), (-2e-18, -1e-18, "0.25 V")])
def test_mux_capacitance_refusal_names_the_least_level_in_either_order(first, second, level):
    data = mux_data()
    data["pfet"]["widths"][1]["off_capacitance_f"][10] = first
    data["pfet"]["widths"][1]["off_capacitance_f"][20] = second
    refused(lambda: fits.fit_mux(data, "sf", 27), "mux pfet 1.5 um at sf", f"-2e-18 F at {level}")


@pytest.mark.parametrize("value, accepted", [(1e-21, True), (0.0, False), (-1e-16, False)])
def test_mux_overlap_must_be_positive(value, accepted):
    data = mux_with("pfet", 0, "overlap_f", value)
    if accepted:
        assert fits.fit_mux(data, "tt", 27)["pfet"]["widths"][0]["overlap_f"] == value
    else:
        refused(lambda: fits.fit_mux(data, "tt", 27), "mux pfet 0.75 um at tt", "overlap_f must be positive")


@pytest.mark.parametrize("trip", [0.7, 1.1])
def test_mux_inverter_trip_point_by_hand(trip):
    # the output crosses 0.9 V where the input is at trip
    found = fits.fit_mux(mux_inverter(inverter_data(trip)), "tt", 27)["inverter"]
    assert found["trip_v"] == pytest.approx(trip, abs=1e-9)
    assert found["nfet"] == {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}


def mux_inverter(inverter):
    data = mux_data()
    data["inverter"] = inverter
    return data


def inverter_with(key, value):
    inverter = inverter_data()
    inverter[key] = value
    return inverter


# 1.8 V less 5% is 1.71 V, and 5% of 1.8 V is 0.09 V
@pytest.mark.parametrize("inverter, accepted", [
    (inverter_data(high=1.711), True), (inverter_data(high=1.709), False),
    (inverter_data(low=0.089), True), (inverter_data(low=0.091), False)],
    ids=["top_just_inside", "top_just_outside", "bottom_just_inside", "bottom_just_outside"])
def test_mux_inverter_must_reach_both_rails(inverter, accepted):
    data = mux_inverter(inverter)
    if accepted:
        fits.fit_mux(data, "tt", 27)
    else:
        refused(lambda: fits.fit_mux(data, "tt", 27), "mux enable inverter at tt", "not from one rail to the other")


@pytest.mark.parametrize("rise, accepted", [(0.99e-3, True), (1.01e-3, False)])
def test_mux_inverter_may_rise_only_by_the_solver_error(rise, accepted):
    # below an input of 0.5 V the output sits rise under 1.8 V, and steps back up to it at 0.5 V
    inverter = inverter_data()
    inverter["output_v"][:50] -= rise
    data = mux_inverter(inverter)
    if accepted:
        fits.fit_mux(data, "tt", 27)
    else:
        refused(lambda: fits.fit_mux(data, "tt", 27), "mux enable inverter at tt", "rises by 1.01 mV at an input of 0.49 V",
                "no inverter")


def test_mux_noise_in_saturation_is_refused():
    data = mux_with("nfet", 1, "noise", spectrum(region="saturation"))
    refused(lambda: fits.fit_mux(data, "tt", 27), "mux nfet 0.84 um at tt", "must be in triode, not 'saturation'")


def test_mux_noise_refusal_names_the_width():
    data = mux_with("pfet", 1, "noise", {**spectrum(region="triode"), "gds": float("nan")})
    refused(lambda: fits.fit_mux(data, "ss_hot", 85), "mux pfet 1.5 um at ss_hot", "gds is not finite")


def short(kind, index, key):
    data = mux_data()
    data[kind]["widths"][index][key] = data[kind]["widths"][index][key][:-1]
    return data


def without(kind, index, key):
    data = mux_data()
    del data[kind]["widths"][index][key]
    return data


def width_order(kind, widths):
    data = mux_data()
    data[kind]["widths"] = [mux_width(kind, w) for w in widths]
    return data


def mux_top(**changes):
    data = mux_data()
    data.update(changes)
    return data


GARBLED_MUX = [
    (short("nfet", 0, "conductance_s"), ("mux nfet 0.42 um at tt", "conductance_s has shape (48,), expected (49,)")),
    (short("pfet", 1, "on_capacitance_f"), ("mux pfet 1.5 um at tt", "on_capacitance_f has shape")),
    (mux_level("nfet", 1, "released_charge_c", 3, np.nan), ("mux nfet 0.84 um at tt", "released_charge_c holds NaN")),
    (mux_with("pfet", 0, "off_capacitance_f", ["0.1 fF"] * 49), ("mux pfet 0.75 um at tt", "not numeric")),
    (mux_with("nfet", 0, "overlap_f", "0.1f"), ("mux nfet 0.42 um at tt", "overlap_f must be a number")),
    (without("nfet", 1, "overlap_f"), ("mux nfet 0.84 um at tt", "overlap_f is missing")),
    (without("pfet", 0, "noise"), ("mux pfet 0.75 um at tt", "noise is missing")),
    (mux_with("nfet", 1, "noise", {"f": [1.0]}), ("mux nfet 0.84 um at tt", "the noise entry needs")),
    (without("nfet", 0, "w"), ("mux nfet at tt", "a width entry needs w")),
    (mux_with("pfet", 1, "w", -1.5), ("mux pfet at tt", "w must be positive")),
    (width_order("nfet", (0.84, 0.42)), ("mux nfet at tt", "w is not strictly increasing")),
    (width_order("pfet", (1.5, 1.5)), ("mux pfet at tt", "w is not strictly increasing")),
    (mux_top(nfet={"model": "sky130_fd_pr__nfet_01v8_lvt", "widths": []}), ("mux nfet at tt", "no widths given")),
    (mux_top(pfet={"widths": []}), ("mux pfet at tt", "needs the name of its model")),
    (mux_top(levels_v=MUX_LEVELS[::-1].copy()), ("mux at tt", "levels_v is not strictly increasing")),
    (mux_top(levels_v=[0.5]), ("mux at tt", "at least two levels")),
    (mux_top(length_um="0.35um"), ("mux at tt", "length_um must be a number")),
    ({"levels_v": MUX_LEVELS, "nfet": {}, "pfet": {}}, ("mux at tt", "need length_um, levels_v, nfet, pfet and inverter")),
    (None, ("mux at tt", "need length_um")),
    ({key: value for key, value in mux_data().items() if key != "inverter"}, ("mux at tt", "and inverter")),
    (mux_inverter(None), ("mux enable inverter at tt", "needs nfet, pfet, input_v and output_v")),
    (mux_inverter(inverter_with("output_v", INVERTER_INPUT[:-1])), ("mux enable inverter at tt", "output_v has shape")),
    (mux_inverter(inverter_with("input_v", INVERTER_INPUT[::-1].copy())), ("mux enable inverter at tt",
                                                                           "input_v is not strictly increasing")),
    (mux_inverter(inverter_with("input_v", INVERTER_INPUT + 0.1)), ("mux enable inverter at tt", "must run from 0 V")),
    (mux_inverter(inverter_with("output_v", ["1.8 V"] * 181)), ("mux enable inverter at tt", "not numeric")),
    (mux_inverter(inverter_with("nfet", {"w": 0.42, "l": 0.15})), ("mux enable inverter at tt", "the nfet needs the name")),
    (mux_inverter(inverter_with("pfet", {"model": "sky130_fd_pr__pfet_01v8", "w": "wide", "l": 0.15})),
     ("mux enable inverter pfet at tt", "w must be a number")),
]
GARBLED_MUX_IDS = ["short_conductance", "short_on_capacitance", "nan_charge", "text_capacitance", "text_overlap",
                   "no_overlap", "no_noise_key", "garbled_noise", "no_w", "negative_w", "widths_descending",
                   "widths_repeated", "no_widths", "no_model", "levels_descending", "one_level", "text_length",
                   "no_length", "not_a_table", "no_inverter", "inverter_not_a_table", "inverter_short_output",
                   "inverter_input_falling", "inverter_input_not_from_0", "inverter_text_output", "inverter_no_model",
                   "inverter_text_width"]


@pytest.mark.parametrize("data, words", GARBLED_MUX, ids=GARBLED_MUX_IDS)
def test_garbled_mux_sweeps_are_refused(data, words):
    refused(lambda: fits.fit_mux(data, "tt", 27), *words)


def test_mux_temperature_must_be_a_number():
    refused(lambda: fits.fit_mux(mux_data(), "tt", None), "mux at tt", "temperature must be a number")
