"""Quasi-static settling of one column and OUT after the row select edge.

The follower and row select are taken as one chain whose current I(vpix, vcol) follows the column at once:
from the fitted table while the chain carries more than the top of the tail window, and from the follower's
tail law below it, where the last time constants are spent. The column capacitance and OUT's are joined by
the enabled mux channel's on-conductance, and the bias source sinks the mirrored current with its lambda.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from scipy.special import lambertw

from .readout import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15

# tail grid spacing across the column (V), and how far above the settled level it reaches
TAIL_STEP = 1e-4
TAIL_ABOVE = 0.005
# how far above the table's crossing of the bias current the settled level is looked for (V)
SETTLED_BRACKET = 0.01
RTOL = 1e-9
LEVEL_ROUNDING = 1e-9
ATOL = 1e-13
HOLD = 10
MAX_DOUBLINGS = 12


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + CELSIUS) / CHARGE


@dataclass(frozen=True)
class ChainTable:
    """Chain current (A) on a grid of pixel and column levels (V), rows by pixel level."""

    vpix: np.ndarray
    vcol: np.ndarray
    current: np.ndarray

    def at(self, vpix):
        """The chain current against the column level with the pixel at vpix, interpolated between rows."""
        if not self.vpix[0] <= vpix <= self.vpix[-1]:
            raise ModelError(f"pixel level {vpix:g} V lies outside the chain table's {self.vpix[0]:g} to "
                             f"{self.vpix[-1]:g} V")
        index = int(np.searchsorted(self.vpix, vpix, side="right")) - 1
        index = min(index, len(self.vpix) - 2)
        share = (vpix - self.vpix[index]) / (self.vpix[index + 1] - self.vpix[index])
        return (1 - share) * self.current[index] + share * self.current[index + 1]


@dataclass(frozen=True)
class TailLaw:
    """The follower's fitted tail law at each source level: Id = Ispec (q^2 + q), 2q + ln q = (Vgs - Vgs,b) /
    (n UT) + 2 q_b + ln q_b, taken linearly between source levels."""

    levels: tuple
    vgs_at_ib: tuple
    n: tuple
    specific_current: tuple
    ib: float
    temp_c: float
    window: tuple

    def parameters(self, vs):
        # a source level found by root search may pass a fitted level by rounding alone
        if not self.levels[0] - LEVEL_ROUNDING <= vs <= self.levels[-1] + LEVEL_ROUNDING:
            raise ModelError(f"follower source level {vs:.4g} V lies outside the tail fit's {self.levels[0]:g} to "
                             f"{self.levels[-1]:g} V")
        return (float(np.interp(vs, self.levels, self.vgs_at_ib)), float(np.interp(vs, self.levels, self.n)),
                float(np.interp(vs, self.levels, self.specific_current)))

    def current(self, vgs, vs):
        vgs_b, n, specific = self.parameters(vs)
        q_b = (math.sqrt(1 + 4 * self.ib / specific) - 1) / 2
        x = (vgs - vgs_b) / (n * thermal_voltage(self.temp_c)) + 2 * q_b + math.log(q_b)
        # 2q + ln q = x has the root q = W(2 e^x) / 2; far below, q = e^x
        q = math.exp(x) if x < -30 else float(lambertw(2 * math.exp(min(x, 600)), 0).real) / 2
        return specific * (q * q + q)


@dataclass(frozen=True)
class Column:
    """One column read through its mux channel, in SI units."""

    chain: ChainTable
    tail: TailLaw
    vpix: float
    ibias: float
    mirror_ratio: float
    lambda_i: float
    reference_vds: float
    access_levels: tuple
    access_resistance: tuple
    mux_levels: tuple
    mux_conductance: tuple
    c_column: float
    c_out: float
    vo0: float = 0.0
    bits: int = 10

    def bias_current(self, vcol):
        return self.ibias * self.mirror_ratio * (1 + self.lambda_i * vcol) / (1 + self.lambda_i * self.reference_vds)

    def access(self, vcol):
        return float(np.interp(vcol, self.access_levels, self.access_resistance))

    def mux(self, level):
        if not self.mux_levels[0] <= level <= self.mux_levels[-1]:
            raise ModelError(f"OUT level {level:.4g} V lies outside the mux fit's {self.mux_levels[0]:g} to "
                             f"{self.mux_levels[-1]:g} V")
        return float(np.interp(level, self.mux_levels, self.mux_conductance))


@dataclass(frozen=True)
class Settling:
    time: float
    final: float
    band: float
    tail_start: float
    tail_time_constant: float
    time_in_table: float
    t: np.ndarray
    vcol: np.ndarray
    vout: np.ndarray


def tail_current(column, vcol):
    """Chain current from the tail law with the column at vcol, the row select's drop solved with it."""
    ceiling = column.tail.current(column.vpix - vcol, vcol)
    resistance = column.access(vcol)
    if ceiling <= 0:
        return 0.0
    if resistance == 0:
        return ceiling

    def left(current):
        vs = vcol + resistance * current
        return current - column.tail.current(column.vpix - vs, vs)

    # the bracket ends where the follower's source reaches the top fitted level, or where the drop is nil
    ceiling = min(ceiling, (column.tail.levels[-1] - vcol) / resistance)
    if left(ceiling) < 0:
        raise ModelError(f"with the column at {vcol:.4g} V the follower's source would lie above the tail fit's "
                         f"top level of {column.tail.levels[-1]:g} V")
    return brentq(left, 0.0, ceiling, xtol=1e-18, rtol=1e-12)


def chain_model(column):
    """The chain current against the column level: the table up to the top of the tail window, the tail law
    above that level. Returns the function, the column level where the tail takes over and the settled level."""
    top = column.tail.window[1]
    table = column.chain.at(column.vpix)
    levels = np.asarray(column.chain.vcol, dtype=float)

    # the settled level from the tail law, bracketed by the table's crossing of the bias current
    def net(vcol):
        return tail_current(column, vcol) - column.bias_current(vcol)

    above = np.flatnonzero(table < column.bias_current(levels))
    if above.size == 0:
        raise ModelError(f"the chain table never falls below the bias current with the pixel at {column.vpix:g} V, "
                         f"so the column has no settled level inside it")
    if above[0] == 0:
        raise ModelError(f"the bias current exceeds the chain current from the bottom of the table with the pixel at "
                         f"{column.vpix:g} V, so the column does not rise")
    low = levels[max(above[0] - 3, 0)]
    high = min(levels[above[0]] + SETTLED_BRACKET, column.tail.levels[-1] - SETTLED_BRACKET)
    if not net(low) > 0 > net(high):
        raise ModelError(f"the tail law has no settled level between {low:g} and {high:g} V")
    final = brentq(net, low, high, xtol=1e-12)
    held = column.bias_current(final)
    if not column.tail.window[0] <= held <= column.tail.window[1]:
        raise ModelError(f"the settled current {held:.3g} A lies outside the tail law's window "
                         f"{column.tail.window[0]:.3g} to {column.tail.window[1]:.3g} A")

    # where the tail law reaches the top of its window
    start = final
    while tail_current(column, start) < top:
        start -= 0.01
        if start < levels[0]:
            raise ModelError("the tail law does not reach the top of its window above the bottom of the table")
    start = brentq(lambda vcol: tail_current(column, vcol) - top, start, start + 0.01, xtol=1e-12)

    grid = np.arange(start, final + TAIL_ABOVE, TAIL_STEP)
    if grid[-1] > levels[-1]:
        raise ModelError(f"the tail reaches {grid[-1]:.3g} V, beyond the chain table's {levels[-1]:g} V")
    tail = np.array([tail_current(column, vcol) for vcol in grid])
    positive = tail > 0
    tail_log = PchipInterpolator(grid[positive], np.log(tail[positive]))
    lowest = np.flatnonzero(table > top)
    if lowest.size == 0:
        raise ModelError(f"the chain table stays under the top of the tail window ({top:.3g} A) with the pixel at "
                         f"{column.vpix:g} V")
    rows = table > 0
    table_log = PchipInterpolator(levels[rows], np.log(table[rows]))
    ceiling = grid[positive][-1]

    def current(vcol):
        if vcol < levels[0]:
            raise ModelError(f"the column at {vcol:.4g} V lies below the chain table")
        if vcol < start:
            return float(np.exp(table_log(vcol)))
        if vcol > ceiling:
            return 0.0
        return float(np.exp(tail_log(vcol)))

    return current, start, final


def settle(column):
    """Integrate the column and OUT from vo0 until OUT holds its band about the settled level."""
    if not column.c_column > 0 or not column.c_out > 0:
        raise ModelError("the column and OUT capacitances must be positive")
    current, start, final = chain_model(column)
    band = abs(final - column.vo0) * 2.0 ** -(column.bits + 1)
    total = column.c_column + column.c_out
    step = 1e-4
    slope = ((current(final - step) - column.bias_current(final - step))
             - (current(final + step) - column.bias_current(final + step))) / (2 * step)
    if not slope > 0:
        raise ModelError(f"the column has no stable settled level at {final:.6g} V")
    tau = total / slope

    def derivative(t, y):
        vcol, vout = y
        through = column.mux((vcol + vout) / 2) * (vcol - vout)
        return [(current(vcol) - column.bias_current(vcol) - through) / column.c_column, through / column.c_out]

    def below(t, y):
        return y[1] - (final - band)

    def above(t, y):
        return y[1] - (final + band)

    def tail_entry(t, y):
        return y[0] - start

    segments, crossings, entries = [], [], []
    begin, state, end = 0.0, np.array([column.vo0, column.vo0]), 40 * tau
    for _ in range(MAX_DOUBLINGS):
        solution = solve_ivp(derivative, (begin, end), state, method="LSODA", rtol=RTOL, atol=ATOL,
                             events=(below, above, tail_entry), max_step=tau / 4)
        if not solution.success:
            raise ModelError(f"the settling integration failed: {solution.message}")
        segments.append(solution)
        crossings += [time for times in solution.t_events[:2] for time in times]
        entries += list(solution.t_events[2])
        inside = abs(solution.y[1, -1] - final) < band
        if crossings and inside and end - max(crossings) >= HOLD * tau:
            break
        begin, state, end = end, solution.y[:, -1], 2 * end
    else:
        raise ModelError(f"OUT did not hold its band within {end:.3g} s")

    t = np.concatenate([segments[0].t] + [segment.t[1:] for segment in segments[1:]])
    vcol = np.concatenate([segments[0].y[0]] + [segment.y[0, 1:] for segment in segments[1:]])
    vout = np.concatenate([segments[0].y[1]] + [segment.y[1, 1:] for segment in segments[1:]])
    return Settling(time=float(max(crossings)), final=final, band=band, tail_start=start, tail_time_constant=tau,
                    time_in_table=float(min(entries)) if entries else 0.0, t=t, vcol=vcol, vout=vout)
