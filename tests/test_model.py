import math
from dataclasses import replace

import pytest
from scipy.integrate import quad

from abbot_settle import model
from abbot_settle.model import Readout

# the paper's 0.35 um example prints no values; these are assumed, with Ib in the middle of the range
MID = Readout(kn=50e-6, vt0=0.6, ib=0.5e-6, ct=1e-12, vin=2.3, vo0=0.0)
DRIVE = MID.vin - MID.vt0


def start_near_rho(p, ratio=1.2):
    """p with vo0 moved so that the form's own alpha is ratio times its rho."""
    if p.lambda_i:
        slope = p.lambda_i / (1 + p.eta)
        shift = slope * p.ib / (2 * p.kn)
        rho = math.sqrt(p.ib * (1 + slope * DRIVE) / p.kn + shift ** 2)
        return replace(p, vo0=(shift + DRIVE - ratio * rho) / (1 + p.eta))
    rho = (p.ib / p.kn) ** (1 / p.gamma)
    overdrive = ratio * rho
    return replace(p, vo0=(DRIVE - overdrive) / (1 + p.eta) - p.ra * p.kn * overdrive ** 2)


SQUARE_LAW = {
    "mid": MID,
    "ib_low": replace(MID, ib=0.05e-6),
    "ib_high": replace(MID, ib=3e-6),
    "alpha_near_rho": start_near_rho(MID),
    "eta": replace(MID, eta=0.3),
    "eta_ib_low": replace(MID, eta=0.3, ib=0.05e-6),
    "eta_alpha_near_rho": start_near_rho(replace(MID, eta=0.3)),
}

ACCESS = {
    "mid": replace(MID, ra=100e3),
    "ra_500k": replace(MID, ra=500e3),
    "ra_500k_ib_low": replace(MID, ra=500e3, ib=0.05e-6),
    "ra_400k_ib_high": replace(MID, ra=400e3, ib=3e-6),
    "ra_500k_alpha_near_rho": start_near_rho(replace(MID, ra=500e3)),
    "ra_500k_eta": replace(MID, ra=500e3, eta=0.3),
    "ra_500k_eta_alpha_near_rho": start_near_rho(replace(MID, ra=500e3, eta=0.3)),
}

BIAS_LAMBDA = {
    "mid": replace(MID, lambda_i=0.1),
    "lambda_0.5": replace(MID, lambda_i=0.5),
    "lambda_0.5_ib_low": replace(MID, lambda_i=0.5, ib=0.05e-6),
    "lambda_0.5_ib_high": replace(MID, lambda_i=0.5, ib=3e-6),
    "lambda_0.5_alpha_near_rho": start_near_rho(replace(MID, lambda_i=0.5)),
    "lambda_0.5_eta": replace(MID, lambda_i=0.5, eta=0.3),
    "lambda_0.5_eta_alpha_near_rho": start_near_rho(replace(MID, lambda_i=0.5, eta=0.3)),
}

GAMMA = {
    "mid": replace(MID, gamma=1.5),
    "gamma_1.1": replace(MID, gamma=1.1),
    "gamma_2.0": replace(MID, gamma=2.0),
    "gamma_1.1_ib_low": replace(MID, gamma=1.1, ib=0.05e-6),
    "gamma_1.1_ib_high": replace(MID, gamma=1.1, ib=3e-6),
    "gamma_2.0_ib_low": replace(MID, gamma=2.0, ib=0.05e-6),
    "gamma_2.0_ib_high": replace(MID, gamma=2.0, ib=3e-6),
    "gamma_1.1_alpha_near_rho": start_near_rho(replace(MID, gamma=1.1)),
    "gamma_2.0_alpha_near_rho": start_near_rho(replace(MID, gamma=2.0)),
    "gamma_1.1_eta": replace(MID, gamma=1.1, eta=0.3),
}

# every non-ideality at once, with a gamma that makes the loop through ra numeric
COMBINED = replace(MID, ra=200e3, lambda_i=0.3, lambda_f=0.2, gamma=1.5, eta=0.2)


def cases(table):
    return pytest.mark.parametrize("p", list(table.values()), ids=list(table))


# closed forms against the integrated KCL equations

@cases(SQUARE_LAW)
def test_square_law_matches_integration(p):
    assert model.settling_square_law(p) == pytest.approx(model.settling_kcl(p), rel=1e-2)


@cases(ACCESS)
def test_access_resistance_matches_integration(p):
    assert model.settling_access_resistance(p) == pytest.approx(model.settling_kcl(p), rel=1e-2)


@cases(BIAS_LAMBDA)
def test_bias_lambda_matches_integration(p):
    assert model.settling_bias_lambda(p) == pytest.approx(model.settling_kcl(p), rel=1e-2)


@cases(GAMMA)
def test_gamma_series_matches_integration(p):
    assert model.settling_gamma_series(p) == pytest.approx(model.settling_kcl(p), rel=1e-2)


@cases(SQUARE_LAW)
def test_energy_matches_integration(p):
    assert model.energy(p) == pytest.approx(model.integrate(p).energy, rel=1e-2)


@cases({**SQUARE_LAW, **ACCESS, **BIAS_LAMBDA, **GAMMA, "combined": COMBINED})
def test_swing_matches_integration(p):
    transient = model.integrate(p)
    band = model.swing(p) / 2 ** (p.bits + 1)

    # the transient ends after the band has been held for ten tail time constants
    assert transient.vo[-1] - p.vo0 == pytest.approx(model.swing(p), abs=1e-3 * band)


@pytest.mark.parametrize("p", [replace(MID, gamma=2.0), *(GAMMA[key] for key in GAMMA if "2.0" in key)],
                         ids=["mid", *(key for key in GAMMA if "2.0" in key)])
def test_gamma_series_equals_square_law_at_two(p):
    assert model.settling_gamma_series(p) == pytest.approx(model.settling_square_law(p), rel=1e-6)


@pytest.mark.parametrize("p", [MID, SQUARE_LAW["eta"], SQUARE_LAW["alpha_near_rho"]], ids=["mid", "eta", "alpha_near_rho"])
def test_non_ideal_forms_reduce_to_square_law(p):
    expected = model.settling_square_law(p)
    assert model.settling_access_resistance(p) == pytest.approx(expected, rel=1e-12)
    assert model.settling_bias_lambda(p) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("p", [replace(p, lambda_f=0.0) for p in (MID, SQUARE_LAW["ib_low"], SQUARE_LAW["ib_high"])],
                         ids=["mid", "ib_low", "ib_high"])
def test_follower_lambda_reduces_to_square_law(p):
    expected = model.settling_square_law(p)
    assert model.settling_kcl(p) == pytest.approx(expected, rel=1e-6)
    assert model.settling_kcl(replace(p, lambda_f=1e-9)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("lambda_f", [0.05, 0.5])
@pytest.mark.parametrize("ib", [0.05e-6, 0.5e-6, 3e-6])
def test_follower_lambda_settles_faster(ib, lambda_f):
    p = replace(MID, ib=ib)
    assert model.settling_kcl(replace(p, lambda_f=lambda_f)) < model.settling_kcl(p)


def test_combined_non_idealities_settle_to_the_steady_state():
    transient = model.integrate(COMBINED)
    assert transient.vo[-1] == pytest.approx(transient.final, abs=1e-9)

    # no net current is left to charge C_T at the final level
    source = model.circuit.follower_current(COMBINED, transient.final)
    assert source == pytest.approx(COMBINED.ib * (1 + COMBINED.lambda_i * transient.final), rel=1e-9)


def test_integrated_energy_is_the_charge_drawn():
    # without lambda_i the follower charge is Ib Ts + C_T (vo(Ts) - vo0), whatever the follower law
    p = replace(COMBINED, lambda_i=0.0)
    transient = model.integrate(p)
    rise = model.swing(p) * (1 - 2.0 ** -(p.bits + 1))
    expected = p.vdd * (p.ib * transient.settling_time + p.ct * rise)
    assert transient.energy == pytest.approx(expected, rel=1e-6)


CLOSED_LEVEL = {
    "mid": MID,
    "eta": replace(MID, eta=0.3),
    "lambda_i": replace(MID, lambda_i=0.5, ib=3e-6),
    "lambda_i_eta": replace(MID, lambda_i=0.5, eta=0.3),
    "ra": replace(MID, ra=300e3),
    "ra_gamma_eta": replace(MID, ra=300e3, gamma=1.5, eta=0.3),
}


@cases(CLOSED_LEVEL)
def test_final_level_closed_form_matches_root(p):
    assert model.final_level(p) == pytest.approx(model.circuit.steady_numeric(p), abs=1e-12)


@cases({"lambda_f": replace(MID, lambda_f=0.5), "ra_lambda_i": replace(MID, ra=300e3, lambda_i=0.5), "combined": COMBINED})
def test_numeric_final_level_leaves_no_net_current(p):
    assert model.circuit.net_current(p, model.final_level(p)) == pytest.approx(0.0, abs=1e-12 * p.ib)


# values worked by hand

def test_settling_time_by_hand():
    # rho = sqrt(Ib / Kn) = sqrt(0.5 uA / 50 uA/V^2) = 0.1 V
    # alpha = vin - vt0 - vo0 = 2.3 - 0.6 - 0 = 1.7 V
    # beta = rho + (alpha - rho) / 2^11 = 0.1 + 1.6 / 2048 = 0.10078125 V
    # (beta + rho)(alpha - rho) = 0.20078125 * 1.6 = 0.32125
    # (beta - rho)(alpha + rho) = 0.00078125 * 1.8 = 0.00140625
    # ratio = 0.32125 / 0.00140625 = 2056 / 9 = 228.444, ln = 5.431293
    # sqrt(Kn Ib) = sqrt(2.5e-11 A^2/V^2) = 5 uA/V, so C_T / (2 sqrt(Kn Ib)) = 1 pF / 10 uA/V = 0.1 us
    # Ts = 0.1 us * 5.431293 = 0.5431293 us
    assert model.settling_square_law(MID) == pytest.approx(0.5431293e-6, rel=1e-3)
    assert model.settling_kcl(MID) == pytest.approx(0.5431293e-6, rel=1e-3)


def test_energy_by_hand():
    # Ts = 0.5431293 us from the settling time worked above
    # Ib Ts = 0.5 uA * 0.5431293 us = 0.27156465 pC
    # vo(inf) = 1.7 - 0.1 = 1.6 V, vo(Ts) - vo0 = 1.6 * (1 - 1/2048) = 1.59921875 V
    # C_T (vo(Ts) - vo0) = 1 pF * 1.59921875 V = 1.59921875 pC
    # E = VDD (Ib Ts + C_T (vo(Ts) - vo0)) = 3.3 V * 1.8707834 pC = 6.1735852 pJ
    assert model.energy(MID) == pytest.approx(6.1735852e-12, rel=1e-3)
    assert model.integrate(MID).energy == pytest.approx(6.1735852e-12, rel=1e-3)


def test_swing_by_hand():
    # S = vin - vt0 - sqrt(Ib / Kn) - vo0 = 2.3 - 0.6 - 0.1 - 0 = 1.6 V
    assert model.swing(MID) == pytest.approx(1.6, rel=1e-3)

    # with eta = 0.25 the column settles where vin - vt0 - 1.25 vo = rho, so vo(inf) = 1.6 / 1.25 = 1.28 V
    assert model.swing(replace(MID, eta=0.25)) == pytest.approx(1.28, rel=1e-3)


# the printed forms, which these checks must catch

def printed_log_ratio(p, rho, alpha):
    beta = rho + (alpha - rho) / 2 ** (p.bits + 1)
    return math.log((beta + rho) * (alpha - rho) / ((beta - rho) * (alpha + rho)))


def test_printed_settling_prefactor_is_caught():
    rho = math.sqrt(MID.ib / MID.kn)
    printed = MID.ct / (2 * math.sqrt(MID.kn) * MID.ib) * printed_log_ratio(MID, rho, DRIVE - MID.vo0)
    assert printed != pytest.approx(model.settling_kcl(MID), rel=1e-2)


def test_printed_energy_sign_is_caught():
    # vo(0) - vo(Ts) as printed: 3.3 V * (0.27156465 - 1.59921875) pC = -4.3812585 pJ
    settling = model.settling_square_law(MID)
    rise = model.swing(MID) * (1 - 2.0 ** -11)
    printed = MID.vdd * (MID.ib * settling - MID.ct * rise)
    assert printed == pytest.approx(-4.3812585e-12, rel=1e-3)
    assert printed != pytest.approx(model.integrate(MID).energy, rel=1e-3)
    assert model.energy(MID) == pytest.approx(model.integrate(MID).energy, rel=1e-3)


def test_printed_bias_lambda_root_is_caught():
    # the printed root differs little at Kn = 50 uA/V^2, so a small Kn brings the squared term forward
    p = replace(MID, kn=5e-6, ib=3e-6, lambda_i=0.5)
    shift = p.lambda_i * p.ib / (2 * p.kn)
    rho = math.sqrt(p.ib * (1 + p.lambda_i * DRIVE) / p.kn) - shift ** 2
    printed = p.ct / (2 * p.kn * rho) * printed_log_ratio(p, rho, shift + DRIVE - p.vo0)

    integrated = model.settling_kcl(p)
    assert model.settling_bias_lambda(p) == pytest.approx(integrated, rel=1e-2)
    assert printed != pytest.approx(integrated, rel=1e-2)


# the gamma series and its tail bound

@pytest.mark.parametrize("p", [GAMMA["mid"], GAMMA["gamma_1.1"], GAMMA["gamma_1.1_alpha_near_rho"], GAMMA["gamma_1.1_eta"]],
                         ids=["mid", "gamma_1.1", "gamma_1.1_alpha_near_rho", "gamma_1.1_eta"])
@pytest.mark.parametrize("rel_tol", [1e-4, 1e-9])
def test_gamma_series_tail_bound_holds(p, rel_tol):
    current = p.ib / p.kn
    rho = current ** (1 / p.gamma)
    alpha = DRIVE - (1 + p.eta) * p.vo0
    beta = rho + (alpha - rho) / 2 ** (p.bits + 1)
    exact, _ = quad(lambda u: 1 / (p.kn * u ** p.gamma - p.ib), beta, alpha, epsabs=0, epsrel=1e-13, limit=200)
    exact *= p.ct / (1 + p.eta)

    # every term is positive, so the partial sum falls short of the integral by no more than the bound
    series = model.settling_gamma_series(p, rel_tol=rel_tol)
    assert series <= exact * (1 + 1e-12)
    assert exact - series <= rel_tol * series


def test_gamma_series_refuses_short_sum_near_settling():
    p = GAMMA["gamma_1.1_alpha_near_rho"]
    with pytest.raises(model.ModelError, match="gamma series did not converge to rel_tol 1e-09 within 1000 terms"):
        model.settling_gamma_series(p, max_terms=1000)


@pytest.mark.parametrize("gamma", [1.1, 2.0])
def test_gamma_series_refuses_start_too_close_to_rho(gamma):
    # at alpha = 1.05 rho the term ratio is within 5e-5 of one and 200000 terms are not enough
    p = start_near_rho(replace(MID, gamma=gamma), ratio=1.05)
    with pytest.raises(model.ModelError, match="did not converge"):
        model.settling_gamma_series(p)
    assert model.settling_kcl(p) > 0
