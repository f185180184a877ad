from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .circuit import final_level, follower_current, half_bit, net_current
from .readout import ModelError

RTOL = 1e-10
ATOL = 1e-12
HOLD = 10           # tail time constants the band must be held for
START_SPAN = 60     # first integration span, in tail time constants
MAX_DOUBLINGS = 20


@dataclass(frozen=True)
class Transient:
    t: np.ndarray
    vo: np.ndarray
    settling_time: float
    final: float
    energy: float


def tail_time_constant(p, level, band):
    step = band * 1e-3
    slope = (net_current(p, level - step) - net_current(p, level + step)) / (2 * step)
    if not slope > 0:
        raise ModelError(f"the column has no stable final level at {level:.6g} V")
    return p.ct / slope


def integrate(p):
    """Integrate the KCL equations of the column from the row select edge until the band is held."""
    level = final_level(p)
    band = (level - p.vo0) * half_bit(p)
    tau = tail_time_constant(p, level, band)

    # the second state is the follower charge over C_T, so both states are in volts
    def slope(t, y):
        current = follower_current(p, y[0])
        return [(current - p.ib * (1 + p.lambda_i * y[0])) / p.ct, current / p.ct]

    def below(t, y):
        return y[0] - (level - band)

    def above(t, y):
        return y[0] - (level + band)

    segments = []
    crossings = []
    start, state, end = 0.0, np.array([p.vo0, 0.0]), START_SPAN * tau
    for _ in range(MAX_DOUBLINGS):
        solution = solve_ivp(slope, (start, end), state, method="LSODA", rtol=RTOL, atol=ATOL,
                             dense_output=True, events=(below, above))
        if not solution.success:
            raise ModelError(f"integration failed: {solution.message}")
        segments.append(solution)
        crossings.extend(time for times in solution.t_events for time in times)

        inside = abs(solution.y[0, -1] - level) < band
        if crossings and inside and end - max(crossings) >= HOLD * tau:
            break
        start, state, end = end, solution.y[:, -1], 2 * end
    else:
        raise ModelError(f"the column did not hold its band within {end:.3g} s")

    settling = max(crossings)
    holder = next(segment for segment in segments if segment.t[0] <= settling <= segment.t[-1])
    charge = holder.sol(settling)[1] * p.ct

    t = np.concatenate([segments[0].t] + [segment.t[1:] for segment in segments[1:]])
    vo = np.concatenate([segments[0].y[0]] + [segment.y[0, 1:] for segment in segments[1:]])
    return Transient(t=t, vo=vo, settling_time=float(settling), final=level, energy=float(p.vdd * charge))


def settling_kcl(p):
    """Settling time from integration of the KCL equations."""
    return integrate(p).settling_time
