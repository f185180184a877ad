import math

from scipy.optimize import brentq

from .readout import ModelError, check

# the follower must beat the bias current at vo0 by this fraction, or the band cannot be resolved
RISE_MARGIN = 1e-9


def half_bit(p):
    return 2.0 ** -(p.bits + 1)


def follower_current(p, vo):
    """I_f with the column at vo, the follower source v_of solved from the loop through ra."""
    drain = 1 + p.lambda_f * (p.vdd - vo)
    drive = p.vin - p.vt0 - (1 + p.eta) * vo
    if drive <= 0:
        return 0.0

    # w = vin - vTF - v_of, with v_of = vo + ra I_f, solves k w^gamma + w = drive
    k = (1 + p.eta) * p.ra * p.kn * drain
    if k == 0:
        overdrive = drive
    elif p.gamma == 2:
        overdrive = 2 * drive / (1 + math.sqrt(1 + 4 * k * drive))
    else:
        overdrive = brentq(lambda w: k * w ** p.gamma + w - drive, 0.0, drive, xtol=1e-16, rtol=1e-15)
    return p.kn * drain * overdrive ** p.gamma


def net_current(p, vo):
    """Current left to charge C_T with the column at vo."""
    return follower_current(p, vo) - p.ib * (1 + p.lambda_i * vo)


def top_level(p):
    """An upper bracket for the root search: the column level at which the follower can no longer supply the bias current."""
    return ((p.vin - p.vt0) / (1 + p.eta) - p.ra * p.ib) / (1 + p.ra * p.ib * p.lambda_i)


def require_rise(p):
    """Refuse a readout whose column does not rise from vo0 to a final level."""
    top = top_level(p)
    if p.lambda_f > 0 and 1 + p.lambda_f * (p.vdd - top) <= 0:
        raise ModelError(f"1 + lambda_f (vdd - vo) must stay positive up to the follower cut-off at {top:.6g} V")

    start = p.ib * (1 + p.lambda_i * p.vo0)
    if net_current(p, p.vo0) <= RISE_MARGIN * start:
        raise ModelError(f"no settled answer: at vo0 = {p.vo0:.6g} V the follower gives {follower_current(p, p.vo0):.6g} A "
                         f"against a bias current of {start:.6g} A, so beta <= rho "
                         f"(vin - vTF - vo0 must exceed rho)")


def final_level(p):
    """The steady-state column level, v(inf)."""
    check(p)
    require_rise(p)
    a = p.vin - p.vt0

    if p.lambda_i == 0 and p.lambda_f == 0:
        overdrive = (p.ib / p.kn) ** (1 / p.gamma)
        return (a - overdrive) / (1 + p.eta) - p.ra * p.ib

    if p.gamma == 2 and p.ra == 0 and p.lambda_f == 0:
        slope = p.lambda_i / (1 + p.eta)
        shift = slope * p.ib / (2 * p.kn)
        rho = math.sqrt(p.ib * (1 + slope * a) / p.kn + shift ** 2)
        return (a - (rho - shift)) / (1 + p.eta)

    return steady_numeric(p)


def steady_numeric(p):
    """v(inf) as the root of the net current between vo0 and the follower cut-off."""
    return brentq(lambda vo: net_current(p, vo), p.vo0, top_level(p), xtol=1e-15, rtol=1e-15)


def swing(p):
    """v(inf) - v(0)."""
    return final_level(p) - p.vo0
