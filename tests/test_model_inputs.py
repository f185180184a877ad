import math
from dataclasses import replace

import pytest

from abbot_settle import model
from abbot_settle.model import ModelError, Readout

MID = Readout(kn=50e-6, vt0=0.6, ib=0.5e-6, ct=1e-12, vin=2.3, vo0=0.0)
RHO = 0.1

FORMS = {
    "settling_square_law": model.settling_square_law,
    "settling_access_resistance": model.settling_access_resistance,
    "settling_bias_lambda": model.settling_bias_lambda,
    "settling_gamma_series": model.settling_gamma_series,
    "energy": model.energy,
    "swing": model.swing,
    "final_level": model.final_level,
    "integrate": model.integrate,
    "settling_kcl": model.settling_kcl,
}

BAD = [
    ("kn", None, "kn is missing"),
    ("vin", None, "vin is missing"),
    ("vo0", None, "vo0 is missing"),
    ("kn", "50u", "kn must be a number"),
    ("ib", math.nan, "ib is not finite"),
    ("ct", math.inf, "ct is not finite"),
    ("vt0", -math.inf, "vt0 is not finite"),
    ("ib", 0.0, "ib must be positive"),
    ("ib", -0.5e-6, "ib must be positive"),
    ("kn", 0.0, "kn must be positive"),
    ("kn", -50e-6, "kn must be positive"),
    ("ct", 0.0, "ct must be positive"),
    ("ct", -1e-12, "ct must be positive"),
    ("vdd", 0.0, "vdd must be positive"),
    ("gamma", 1.0, "gamma must satisfy 1 < gamma <= 2"),
    ("gamma", 0.5, "gamma must satisfy 1 < gamma <= 2"),
    ("gamma", 2.0001, "gamma must satisfy 1 < gamma <= 2"),
    ("ra", -1.0, "ra must not be negative"),
    ("lambda_i", -0.01, "lambda_i must not be negative"),
    ("lambda_f", -0.01, "lambda_f must not be negative"),
    ("eta", -0.1, "eta must not be negative"),
    ("bits", 0, "bits must be a whole number"),
    ("bits", 10.5, "bits must be a whole number"),
    ("bits", 25, "bits must be a whole number"),
]

NO_SETTLED_ANSWER = {
    "alpha_equals_rho": replace(MID, vo0=MID.vin - MID.vt0 - RHO),
    "alpha_below_rho": replace(MID, vo0=MID.vin - MID.vt0 - 0.9 * RHO),
    "follower_off": replace(MID, vo0=MID.vin - MID.vt0 + 0.1),
    "gate_below_threshold": replace(MID, vin=0.5),
}


@pytest.mark.parametrize("form", FORMS.values(), ids=FORMS.keys())
@pytest.mark.parametrize("name, value, message", BAD, ids=[f"{name}={value}" for name, value, _ in BAD])
def test_bad_parameter_is_refused(form, name, value, message):
    with pytest.raises(ModelError, match=message):
        form(replace(MID, **{name: value}))


@pytest.mark.parametrize("form", FORMS.values(), ids=FORMS.keys())
@pytest.mark.parametrize("p", NO_SETTLED_ANSWER.values(), ids=NO_SETTLED_ANSWER.keys())
def test_no_settled_answer_is_refused(form, p):
    with pytest.raises(ModelError, match="no settled answer"):
        form(p)


@pytest.mark.parametrize("form", FORMS.values(), ids=FORMS.keys())
def test_negative_bias_current_at_start_is_refused(form):
    # lambda_i vo0 below -1 turns the bias source current negative
    with pytest.raises(ModelError, match=r"ib \(1 \+ lambda_i vo0\) must be positive"):
        form(replace(MID, lambda_i=0.5, vo0=-2.5))


@pytest.mark.parametrize("form", FORMS.values(), ids=FORMS.keys())
def test_non_readout_is_refused(form):
    with pytest.raises(ModelError, match="expected a Readout, got dict"):
        form({"kn": 50e-6})


@pytest.mark.parametrize("gamma", [1.1, 1.5])
def test_no_settled_answer_uses_the_gamma_rho(gamma):
    rho = (MID.ib / MID.kn) ** (1 / gamma)
    p = replace(MID, gamma=gamma, vo0=MID.vin - MID.vt0 - rho)
    with pytest.raises(ModelError, match="no settled answer"):
        model.settling_gamma_series(p)

    # alpha = 1.5 rho is still below the square-law rho of 0.1 V, which must not be used here
    assert 1.5 * rho < RHO
    assert model.settling_gamma_series(replace(p, vo0=p.vo0 - 0.5 * rho)) > 0


@pytest.mark.parametrize("form", [model.settling_access_resistance, model.integrate])
def test_access_drop_past_the_drive_is_refused(form):
    # 500 kOhm at 3 uA drops 1.5 V, more than vin - vt0 - rho = 1.455 V
    with pytest.raises(ModelError, match="no settled answer"):
        form(replace(MID, ra=500e3, ib=3e-6))


def test_follower_lambda_past_its_range_is_refused():
    with pytest.raises(ModelError, match=r"1 \+ lambda_f \(vdd - vo\) must stay positive"):
        model.integrate(replace(MID, lambda_f=0.5, vin=10.0))


NOT_INCLUDED = [
    ("settling_square_law", "ra", 1e3, "does not include the access resistance"),
    ("settling_square_law", "lambda_i", 0.1, "does not include the bias source lambda"),
    ("settling_square_law", "lambda_f", 0.1, "does not include the follower lambda"),
    ("settling_square_law", "gamma", 1.5, "is a square-law form and does not include gamma"),
    ("energy", "ra", 1e3, "does not include the access resistance"),
    ("energy", "lambda_i", 0.1, "does not include the bias source lambda"),
    ("energy", "lambda_f", 0.1, "does not include the follower lambda"),
    ("energy", "gamma", 1.5, "is a square-law form and does not include gamma"),
    ("settling_access_resistance", "lambda_i", 0.1, "does not include the bias source lambda"),
    ("settling_access_resistance", "lambda_f", 0.1, "does not include the follower lambda"),
    ("settling_access_resistance", "gamma", 1.5, "is a square-law form and does not include gamma"),
    ("settling_bias_lambda", "ra", 1e3, "does not include the access resistance"),
    ("settling_bias_lambda", "lambda_f", 0.1, "does not include the follower lambda"),
    ("settling_bias_lambda", "gamma", 1.5, "is a square-law form and does not include gamma"),
    ("settling_gamma_series", "ra", 1e3, "does not include the access resistance"),
    ("settling_gamma_series", "lambda_i", 0.1, "does not include the bias source lambda"),
    ("settling_gamma_series", "lambda_f", 0.1, "does not include the follower lambda"),
]


@pytest.mark.parametrize("form, name, value, message", NOT_INCLUDED,
                         ids=[f"{form}-{name}" for form, name, _, _ in NOT_INCLUDED])
def test_closed_form_refuses_non_ideality(form, name, value, message):
    with pytest.raises(ModelError, match=f"{form} {message}"):
        FORMS[form](replace(MID, **{name: value}))


@pytest.mark.parametrize("max_terms", [0, -5, 2.5, True])
def test_gamma_series_refuses_bad_term_limit(max_terms):
    with pytest.raises(ModelError, match="max_terms must be a whole number"):
        model.settling_gamma_series(replace(MID, gamma=1.5), max_terms=max_terms)


@pytest.mark.parametrize("rel_tol", [0.0, -1e-9, 1.0, math.nan])
def test_gamma_series_refuses_bad_tolerance(rel_tol):
    with pytest.raises(ModelError, match="rel_tol must be between 0 and 1"):
        model.settling_gamma_series(replace(MID, gamma=1.5), rel_tol=rel_tol)


def test_model_error_is_a_value_error():
    assert issubclass(ModelError, ValueError)
