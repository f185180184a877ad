import math
import numbers
from dataclasses import dataclass, fields


class ModelError(ValueError):
    """An input with no settled answer, or a series that did not converge."""


@dataclass(frozen=True)
class Readout:
    """One column readout, in SI units."""

    kn: float              # follower gain factor, A/V^gamma
    vt0: float             # follower threshold at a source level of 0 V, V
    ib: float              # bias current, A
    ct: float              # total load on the column, F
    vin: float             # follower gate (pixel) level, V
    vo0: float             # column level before the row is selected, V
    vdd: float = 3.3
    bits: int = 10
    ra: float = 0.0        # access (row select) resistance, ohm
    lambda_i: float = 0.0  # bias source, 1/V
    lambda_f: float = 0.0  # follower, 1/V
    gamma: float = 2.0
    eta: float = 0.0       # body factor: vTF = vt0 + eta * source level


POSITIVE = ("kn", "ib", "ct", "vdd")
NON_NEGATIVE = ("ra", "lambda_i", "lambda_f", "eta")
MAX_BITS = 24


def check(p):
    """Refuse a readout whose parameters are missing, not finite or out of range."""
    if not isinstance(p, Readout):
        raise ModelError(f"expected a Readout, got {type(p).__name__}")

    for field in fields(p):
        value = getattr(p, field.name)
        if value is None:
            raise ModelError(f"{field.name} is missing")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelError(f"{field.name} must be a number, got {value!r}")
        if not math.isfinite(value):
            raise ModelError(f"{field.name} is not finite ({value})")

    if p.bits != int(p.bits) or not 1 <= p.bits <= MAX_BITS:
        raise ModelError(f"bits must be a whole number from 1 to {MAX_BITS}, got {p.bits}")
    for name in POSITIVE:
        if getattr(p, name) <= 0:
            raise ModelError(f"{name} must be positive, got {getattr(p, name)}")
    if not 1 < p.gamma <= 2:
        raise ModelError(f"gamma must satisfy 1 < gamma <= 2, got {p.gamma}")
    for name in NON_NEGATIVE:
        if getattr(p, name) < 0:
            raise ModelError(f"{name} must not be negative, got {getattr(p, name)}")
    if 1 + p.lambda_i * p.vo0 <= 0:
        raise ModelError(f"the bias current ib (1 + lambda_i vo0) must be positive, "
                         f"got 1 + lambda_i vo0 = {1 + p.lambda_i * p.vo0}")


def require(p, form, ra=False, lambda_i=False, gamma=False):
    """Refuse a non-ideality that the closed form named by form does not include."""
    check(p)
    if p.ra != 0 and not ra:
        raise ModelError(f"{form} does not include the access resistance (ra = {p.ra} ohm); "
                         f"use settling_access_resistance or settling_kcl")
    if p.lambda_i != 0 and not lambda_i:
        raise ModelError(f"{form} does not include the bias source lambda (lambda_i = {p.lambda_i} /V); "
                         f"use settling_bias_lambda or settling_kcl")
    if p.lambda_f != 0:
        raise ModelError(f"{form} does not include the follower lambda (lambda_f = {p.lambda_f} /V), "
                         f"which has no closed form; use settling_kcl")
    if p.gamma != 2 and not gamma:
        raise ModelError(f"{form} is a square-law form and does not include gamma = {p.gamma}; "
                         f"use settling_gamma_series or settling_kcl")
