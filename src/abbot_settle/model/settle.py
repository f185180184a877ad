"""Quasi-static settling of one column and OUT after the row select edge.

The follower and row select are taken as one chain whose current I(vpix, vcol) follows the column at once:
from the fitted table while the chain carries more than the top of the tail window, and from the follower's
tail law below it, where the last time constants are spent. The column capacitance and OUT's are joined by
the enabled mux channel's on-conductance, and the bias source sinks the mirrored current with its lambda.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from .readout import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15

# tail grid spacing across the column (V)
TAIL_STEP = 5e-4
# how far below the table's entry into the tail window the tail grid starts (V)
TAIL_MARGIN = 0.03
# how far above the table's crossing of the bias current the settled level is looked for (V)
SETTLED_BRACKET = 0.01
RTOL = 1e-9
LEVEL_ROUNDING = 1e-9
ATOL = 1e-13
HOLD = 10
# least current of the column source in triode (A)
BIAS_FLOOR = 1e-15
MAX_DOUBLINGS = 12
NEWTON_STEPS = 60
FINE_POINTS = 64
CHARGE_STEPS = 60
# quadrature points along ln(v(inf) - v)
QUADRATURE = 1000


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

    def current(self, vgs, vs):
        return float(self.currents([vgs], [vs])[0])

    def currents(self, vgs, vs):
        """The drain current over arrays of gate-source and source levels."""
        vs = np.asarray(vs, dtype=float)
        if np.any(vs < self.levels[0] - LEVEL_ROUNDING) or np.any(vs > self.levels[-1] + LEVEL_ROUNDING):
            worst = vs.max() if vs.max() > self.levels[-1] else vs.min()
            raise ModelError(f"follower source level {worst:.4g} V lies outside the tail fit's {self.levels[0]:g} to "
                             f"{self.levels[-1]:g} V")
        vgs_b = np.interp(vs, self.levels, self.vgs_at_ib)
        n = np.interp(vs, self.levels, self.n)
        specific = np.interp(vs, self.levels, self.specific_current)
        q_b = (np.sqrt(1 + 4 * self.ib / specific) - 1) / 2
        x = (np.asarray(vgs, dtype=float) - vgs_b) / (n * thermal_voltage(self.temp_c)) + 2 * q_b + np.log(q_b)
        q = charge_root(x)
        return specific * (q * q + q)


def charge_root(x):
    """q with 2q + ln q = x, over an array: q = W(2 e^x) / 2, from Winitzki's approximation of W and then
    Newton's method in ln q, on which 2 e^y + y - x is convex."""
    x = np.asarray(x, dtype=float)
    logged = np.log1p(2 * np.exp(np.minimum(x, 700.0)))
    start = np.log(np.maximum(logged * (1 - np.log1p(logged) / (2 + logged)), 1e-300) / 2)
    y = np.where(x > 700, np.log(np.maximum(x, 2) / 2), np.where(x < -600, x, start))
    for _ in range(CHARGE_STEPS):
        grown = 2 * np.exp(y)
        step = (grown + y - x) / (grown + 1)
        y = y - step
        if np.max(np.abs(step) / np.maximum(1, np.abs(y))) <= 1e-13:
            break
    else:
        raise ModelError("the tail law's charge did not converge")
    return np.exp(y)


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
    # the column source's measured Id against Vds and the bottom of its lambda window, below which it is used
    bias_levels: tuple = ()
    bias_values: tuple = ()
    bias_knee: float = None

    def bias_current(self, vcol):
        return self.ibias * self.mirror_ratio * (1 + self.lambda_i * vcol) / (1 + self.lambda_i * self.reference_vds)

    def pulled_current(self, vcol):
        """The bias current with the source's own triode below its lambda window, scaled to meet the line at the
        window's bottom; the lambda line alone where no curve is given."""
        line = self.bias_current(vcol)
        if not self.bias_levels or self.bias_knee is None:
            return line
        knee = self.bias_knee
        measured_knee = float(np.interp(knee, self.bias_levels, self.bias_values))
        if not measured_knee > 0:
            raise ModelError(f"the column source's curve carries no current at {knee:g} V")
        below = np.interp(vcol, self.bias_levels, self.bias_values) * self.bias_current(knee) / measured_knee
        # the curve passes zero at the bottom, and the floor keeps the ratios of the settled level finite
        return np.where(np.asarray(vcol) < knee, np.maximum(below, BIAS_FLOOR), line)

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


def tail_currents(column, vcols, guess=None):
    """Chain current from the tail law at each column level, the row select's drop solved with it, by Newton's
    method on all of them at once, from guess where one is given."""
    vcols = np.asarray(vcols, dtype=float)
    resistance = np.interp(vcols, column.access_levels, column.access_resistance)
    ceiling = column.tail.currents(column.vpix - vcols, vcols)
    with np.errstate(divide="ignore"):
        reach = np.where(resistance > 0, (column.tail.levels[-1] - vcols) / np.where(resistance > 0, resistance, 1),
                         np.inf)
    upper = np.minimum(ceiling, reach)

    def left(current):
        vs = vcols + resistance * current
        return current - column.tail.currents(column.vpix - vs, vs)

    # a source held at the top level that still leaves the law above the current; below rounding, where the
    # follower is off, left(upper) is zero
    high = left(upper)
    beyond = high < -1e-9 * upper
    if np.any(beyond):
        worst = vcols[np.argmax(beyond)]
        raise ModelError(f"with the column at {worst:.4g} V the follower's source would lie above the tail fit's "
                         f"top level of {column.tail.levels[-1]:g} V")

    # left() rises with the current and bends down, so Newton's method from the top steps once below the root
    # and then climbs onto it; every step is kept inside the bracket [0, upper]
    current = upper.copy() if guess is None else np.clip(np.asarray(guess, dtype=float), 0.0, upper)
    for _ in range(NEWTON_STEPS):
        value = left(current)
        # a difference below the point, so that no trial current takes the source past the top level
        nudge = np.maximum(current * 1e-7, 1e-18)
        other = np.where(current >= nudge, current - nudge, current + nudge)
        slope = (value - left(other)) / (current - other)
        target = np.clip(current - value / slope, 0.0, upper)
        moved = np.abs(target - current)
        current = target
        if np.max(moved / np.maximum(current, 1e-15)) <= 1e-10:
            break
    else:
        raise ModelError("the chain current in the tail did not converge")
    return current


def crossing(levels, values, target):
    """The first level where values, falling, pass target, by log-linear interpolation between grid points."""
    index = np.flatnonzero(values < target)
    if index.size == 0 or index[0] == 0:
        return None
    first = index[0]
    low, high = np.log(values[first - 1]), np.log(max(values[first], 1e-300))
    share = (low - np.log(target)) / (low - high)
    return float(levels[first - 1] + share * (levels[first] - levels[first - 1]))


def chain_model(column):
    """The chain current against the column level: the table up to the top of the tail window, the tail law
    above that level. Returns the function, which takes arrays, the column level where the tail takes over and
    the settled level."""
    top = column.tail.window[1]
    table = column.chain.at(column.vpix)
    levels = np.asarray(column.chain.vcol, dtype=float)

    above = np.flatnonzero(table < column.bias_current(levels))
    if above.size == 0:
        raise ModelError(f"the chain table never falls below the bias current with the pixel at {column.vpix:g} V, "
                         f"so the column has no settled level inside it")
    if above[0] == 0:
        raise ModelError(f"the bias current exceeds the chain current from the bottom of the table with the pixel at "
                         f"{column.vpix:g} V, so the column does not rise")
    if not np.any(table > top):
        raise ModelError(f"the chain table stays under the top of the tail window ({top:.3g} A) with the pixel at "
                         f"{column.vpix:g} V")

    # the tail law on a grid from below the table's entry into the window to above its crossing of the bias
    entry = crossing(levels, table, top) or levels[0]
    low = max(levels[0], entry - TAIL_MARGIN)
    high = min(levels[above[0]] + SETTLED_BRACKET, column.tail.levels[-1] - SETTLED_BRACKET)
    grid = np.arange(low, high + TAIL_STEP / 2, TAIL_STEP)
    if grid.size < 2:
        raise ModelError(f"the tail law has no room between {low:g} and {high:g} V")
    rows = table > 0
    table_log = PchipInterpolator(levels[rows], np.log(table[rows]))
    # the table lies within a few percent of the law, so Newton's method starts there
    tail = tail_currents(column, grid, np.exp(table_log(grid)))
    final = crossing(grid, tail / column.bias_current(grid), 1.0)
    if final is None:
        raise ModelError(f"the tail law has no settled level between {low:g} and {high:g} V")
    # and again on a fine grid across the grid step that holds it
    fine = np.linspace(final - TAIL_STEP, final + TAIL_STEP, FINE_POINTS)
    guess = np.exp(np.interp(fine, grid, np.log(np.maximum(tail, 1e-300))))
    final = crossing(fine, tail_currents(column, fine, guess) / column.bias_current(fine), 1.0)
    if final is None:
        raise ModelError("the tail law's settled level was lost on the fine grid")
    held = column.bias_current(final)
    if not column.tail.window[0] <= held <= column.tail.window[1]:
        raise ModelError(f"the settled current {held:.3g} A lies outside the tail law's window "
                         f"{column.tail.window[0]:.3g} to {column.tail.window[1]:.3g} A")
    start = crossing(grid, tail, top)
    if start is None:
        raise ModelError(f"the tail law does not reach the top of its window ({top:.3g} A) above {low:g} V")

    positive = tail > 0
    tail_log = PchipInterpolator(grid[positive], np.log(tail[positive]))
    ceiling = grid[positive][-1]

    def current(vcol):
        vcol = np.asarray(vcol, dtype=float)
        if np.any(vcol < levels[0]):
            raise ModelError(f"the column at {vcol.min():.4g} V lies below the chain table")
        found = np.where(vcol < start, np.exp(table_log(np.minimum(vcol, start))),
                         np.exp(tail_log(np.clip(vcol, start, ceiling))))
        return np.where(vcol > ceiling, 0.0, found)

    return current, start, final


def tail_slope(column, current, final, total):
    """The time constant of the last approach, C_T over the slope of the net current at the settled level."""
    step = 1e-4
    slope = float((current(final - step) - column.bias_current(final - step))
                  - (current(final + step) - column.bias_current(final + step))) / (2 * step)
    if not slope > 0:
        raise ModelError(f"the column has no stable settled level at {final:.6g} V")
    return total / slope


def setup(column):
    """The chain current, the tail's start, the settled level, the band, the total capacitance and the tail's
    time constant of a column."""
    if not column.c_column > 0 or not column.c_out > 0:
        raise ModelError("the column and OUT capacitances must be positive")
    current, start, final = chain_model(column)
    band = abs(final - column.vo0) * 2.0 ** -(column.bits + 1)
    total = column.c_column + column.c_out
    return current, start, final, band, total, tail_slope(column, current, final, total)


def settle(column):
    """Settling of OUT from vo0, integrated quasi-statically along the column: dt = C_T dv / I_net(v), with OUT
    behind the column by its own time constant through the channel, C_out / g."""
    current, start, final, band, total, tau = setup(column)
    if not final - column.vo0 > band:
        raise ModelError(f"the column starts at {column.vo0:g} V, inside the band about {final:.6g} V")

    # along u = ln(v(inf) - v), where the exponential tail is smooth
    distance = np.exp(np.linspace(np.log(final - column.vo0), np.log(band), QUADRATURE))
    level = np.maximum(final - distance, column.vo0)
    net = current(level) - column.bias_current(level)
    if np.any(net <= 0):
        stall = level[np.argmax(net <= 0)]
        raise ModelError(f"the chain current falls to the bias current at {stall:.6g} V, short of the band")
    # OUT trails the column by C_out / g, which both delays it and, where the net current falls with the
    # column, slows the approach by C_out / C_T of that delay over the local time constant
    lag = column.c_out / column.mux(final)
    conductance = -np.gradient(net, level)
    rate = (total + column.c_out / total * lag * np.maximum(conductance, 0.0)) * distance / net
    steps = -np.diff(np.log(distance)) * (rate[1:] + rate[:-1]) / 2
    elapsed = np.concatenate([[0.0], np.cumsum(steps)])
    in_table = float(np.interp(start, level, elapsed)) if start > column.vo0 else 0.0
    return Settling(time=float(elapsed[-1] + lag), final=final, band=band, tail_start=start, tail_time_constant=tau,
                    time_in_table=in_table, t=elapsed + lag, vcol=level, vout=level)


def drawn_charge(column):
    """Charge (C) that the follower draws from VDD from the row select edge until OUT settles: the chain
    current along the settling, and the settled chain current while OUT trails the column at the end."""
    current, *_ = setup(column)
    settling = settle(column)
    lag = settling.t[0]
    chain = current(settling.vcol)
    along = float(np.sum(np.diff(settling.t) * (chain[1:] + chain[:-1]) / 2))
    return along + float(chain[-1]) * lag, settling


def settle_transient(column):
    """Integrate the column and OUT from vo0 on two nodes until OUT holds its band about the settled level, the
    reference that settle() is checked against."""
    current, start, final, band, total, tau = setup(column)

    def derivative(t, y):
        vcol, vout = y
        through = column.mux((vcol + vout) / 2) * (vcol - vout)
        return [(float(current(vcol)) - column.bias_current(vcol) - through) / column.c_column,
                through / column.c_out]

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



def switch(column, start):
    """Settling of OUT after the mux moves to this column from a channel that left OUT at start, above the
    column's settled level.

    The channel shares OUT's charge with the column within a few ns, and from that level the chain carries less
    than the bias current, so the bias source pulls both capacitances down: dt = C_T dv / (I_bias - I_chain),
    with the chain on its tail law, until OUT holds within (start - v(inf)) / 2^(bits + 1) of its settled
    level. OUT trails by C_out / g.
    """
    if not column.c_column > 0 or not column.c_out > 0:
        raise ModelError("the column and OUT capacitances must be positive")
    table = column.chain.at(column.vpix)
    levels = np.asarray(column.chain.vcol, dtype=float)
    above = np.flatnonzero(table < column.pulled_current(levels))
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the chain table has no settled level with the pixel at {column.vpix:g} V")
    total = column.c_column + column.c_out
    low = max(levels[0], levels[above[0]] - 2 * SETTLED_BRACKET - 2 * TAIL_STEP)
    high = max(start, levels[above[0]]) + SETTLED_BRACKET
    if high > column.tail.levels[-1]:
        raise ModelError(f"the channel switch starts at {start:.4g} V, above the tail fit's top level")
    grid = np.arange(low, high + TAIL_STEP / 2, TAIL_STEP)
    rows = table > 0
    logged = np.log(table[rows])
    # beyond the table the interpolant can run far out, and the guess is only Newton's start
    guess = np.exp(np.clip(PchipInterpolator(levels[rows], logged)(grid), logged.min(), logged.max()))
    tail = tail_currents(column, grid, guess)
    with np.errstate(divide="ignore"):
        final = crossing(grid, tail / column.pulled_current(grid), 1.0)
    if final is None:
        raise ModelError(f"the tail law has no settled level between {low:g} and {high:g} V")
    if not start > final:
        raise ModelError(f"the channel switch starts at {start:.6g} V, not above the settled level {final:.6g} V")
    positive = tail > 0
    tail_log = PchipInterpolator(grid[positive], np.log(tail[positive]))

    band = (start - final) * 2.0 ** -(column.bits + 1)
    shared = (column.c_out * start + column.c_column * final) / total
    distance = np.exp(np.linspace(np.log(shared - final), np.log(band), QUADRATURE))
    level = final + distance
    net = column.pulled_current(level) - np.exp(tail_log(level))
    if np.any(net <= 0):
        stall = level[np.argmax(net <= 0)]
        raise ModelError(f"the bias current falls to the chain current at {stall:.6g} V, short of the band")
    lag = column.c_out / column.mux(final)
    conductance = np.gradient(net, level)
    rate = (total + column.c_out / total * lag * np.maximum(conductance, 0.0)) * distance / net
    steps = -np.diff(np.log(distance)) * (rate[1:] + rate[:-1]) / 2
    return float(np.sum(steps) + lag)
