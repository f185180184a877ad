import math
import numbers

import numpy as np

from .circuit import final_level, half_bit, require_rise
from .readout import ModelError, require

SERIES_CHUNK = 8192


def log_ratio(alpha, beta, rho):
    return math.log((beta + rho) * (alpha - rho) / ((beta - rho) * (alpha + rho)))


def edges(p, rho, shift=0.0):
    """alpha and beta for a form whose variable is shift + vin - vTF - vo, with rho its final value."""
    require_rise(p)
    alpha = shift + p.vin - p.vt0 - (1 + p.eta) * p.vo0
    return alpha, rho + (alpha - rho) * half_bit(p)


def square_law(p, form):
    require(p, form)
    rho = math.sqrt(p.ib / p.kn)
    alpha, beta = edges(p, rho)

    # section 2 prints the prefactor as C_T / (2 sqrt(Kn) Ib); separating the variables gives sqrt(Kn Ib)
    return p.ct / (1 + p.eta) / (2 * math.sqrt(p.kn * p.ib)) * log_ratio(alpha, beta, rho)


def settling_square_law(p):
    """Settling time of the square-law follower into a constant bias current."""
    return square_law(p, "settling_square_law")


def energy(p):
    """Energy drawn from VDD by the follower from the row select edge to Ts (square law)."""
    settling = square_law(p, "energy")
    rise = (1 - half_bit(p)) * (final_level(p) - p.vo0)

    # section 2 prints vo(0) - vo(Ts); the charge put on C_T is drawn from VDD, so it adds
    return p.vdd * (p.ib * settling + p.ct * rise)


def access_overdrive(p, vo):
    """The follower's own overdrive w with the column at vo, through ra."""
    k = (1 + p.eta) * p.ra * p.kn
    drive = p.vin - p.vt0 - (1 + p.eta) * vo
    if k == 0 or drive <= 0:
        return drive
    return 2 * drive / (1 + math.sqrt(1 + 4 * k * drive))


def settling_access_resistance(p):
    """Settling time with the access resistance ra in series with the follower source."""
    require(p, "settling_access_resistance", ra=True)
    rho = math.sqrt(p.ib / p.kn)

    # alpha and beta are the follower's own overdrive at vo0 and at the band edge, which section 3 leaves undefined
    level = final_level(p)
    alpha = access_overdrive(p, p.vo0)
    beta = access_overdrive(p, level - (level - p.vo0) * half_bit(p))

    # the body factor divides C_T in the follower term only; the ra term keeps C_T
    follower = p.ct / (1 + p.eta) / (2 * rho * p.kn) * log_ratio(alpha, beta, rho)
    access = p.ra * p.ct * math.log((alpha - rho) * (alpha + rho) / ((beta - rho) * (beta + rho)))
    return follower + access


def settling_bias_lambda(p):
    """Settling time with channel-length modulation lambda_i in the bias source."""
    require(p, "settling_bias_lambda", lambda_i=True)

    # the body factor scales vo against the overdrive, so lambda_i enters as lambda_i / (1 + eta)
    slope = p.lambda_i / (1 + p.eta)
    shift = slope * p.ib / (2 * p.kn)

    # section 3 prints (lambda_i Ib / 2Kn)^2 outside the root and subtracted; completing the square puts it inside, added
    rho = math.sqrt(p.ib * (1 + slope * (p.vin - p.vt0)) / p.kn + shift ** 2)
    alpha, beta = edges(p, rho, shift)
    return p.ct / (1 + p.eta) / (2 * p.kn * rho) * log_ratio(alpha, beta, rho)


def settling_gamma_series(p, max_terms=200000, rel_tol=1e-9):
    """Settling time for I_f = Kn (vin - vTF - vo)^gamma, 1 < gamma <= 2, as the series of section 4."""
    require(p, "settling_gamma_series", gamma=True)
    if isinstance(max_terms, bool) or not isinstance(max_terms, numbers.Integral) or max_terms < 1:
        raise ModelError(f"max_terms must be a whole number of at least 1, got {max_terms!r}")
    if isinstance(rel_tol, bool) or not isinstance(rel_tol, numbers.Real) or not 0 < rel_tol < 1:
        raise ModelError(f"rel_tol must be between 0 and 1, got {rel_tol!r}")

    # section 4 states 1 < gamma < 2; the series also holds at gamma = 2, where it sums to the square law
    gamma = p.gamma
    current = p.ib / p.kn
    rho = current ** (1 / gamma)
    alpha, beta = edges(p, rho)

    # term j is (Ib/Kn)^(j-1) times the integral of u^(-j gamma) from beta to alpha, so term j+1 <= x term j
    x_beta = current * beta ** -gamma
    x_alpha = current * alpha ** -gamma
    head_beta = beta ** (1 - gamma)
    head_alpha = alpha ** (1 - gamma)

    total = 0.0
    first = 1
    while first <= max_terms:
        j = np.arange(first, min(first + SERIES_CHUNK, max_terms + 1), dtype=float)
        terms = (head_beta * x_beta ** (j - 1) - head_alpha * x_alpha ** (j - 1)) / (j * gamma - 1)
        partial = total + np.cumsum(terms)
        converged = np.flatnonzero(terms * x_beta / (1 - x_beta) <= rel_tol * partial)
        if converged.size:
            return p.ct / (1 + p.eta) / p.kn * partial[converged[0]]
        total = partial[-1]
        first += j.size

    raise ModelError(f"gamma series did not converge to rel_tol {rel_tol:g} within {max_terms} terms "
                     f"(term ratio bound {x_beta:.9f}); raise max_terms")
