import math

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq, least_squares
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

GM_ID_LIMIT = 0.05

# The tail law is fitted over Ib / 3 to 3 Ib, evenly in ln Id about Ib. The column approaches its settled level
# from below after a precharge and from above after a channel switch, so the follower's current reaches Ib
# from either side.
TAIL_SPAN = 3.0
# A law holds where it stays within this RMS error in ln Id of the sweep, in either region. At 0.05 the
# strong-inversion range reaches down to IC near 2, and the curvature of moderate inversion raises gamma by
# about 0.2 over its value from IC 5 up (abbot-settle fit, every corner).
LAW_RESIDUAL_LIMIT = 0.02
# bounds of the tail law's search; a fit that reaches one is refused
SLOPE_FACTOR_BOUNDS = (1.0, 5.0)
IC_AT_IB_BOUNDS = (1e-3, 1e3)

# The strong-inversion range starts at the lowest inversion coefficient of this ladder, eight steps a decade
# from 1, at which the power law holds up to the start of settling.
IC_LADDER = tuple(10 ** (step / 8) for step in range(25))
GAMMA_PAPER = (1.0, 2.0)
# bounds of the gamma search, far outside any law of a MOS device; a fit that reaches one is refused
GAMMA_BOUNDS = (0.2, 20.0)

# points per level at which a law is compared with the sweep, spaced evenly in ln Id
LAW_POINTS = 64
# the gm/Id spline uses the sweep points within this factor of Ib on either side
GM_ID_WINDOW = 20.0

# Id may bend away from its line by at most this fraction of Id over a lambda window
LAMBDA_LINEARITY = 0.02
# Over less than this any smooth Id passes as a line at the linearity limit.
LAMBDA_WINDOW = 0.1

# the spectrum may differ from white plus 1/f^af by at most this RMS error in ln S
NOISE_FIT_LIMIT = 0.1
# A spectrum within this fraction of its white level at the lowest frequency has no flicker part to fit,
# as in a reset device that carries no current. Its flicker coefficient is 0.
NOISE_FLAT = 0.1

# Chain currents down to minus this are gmin leakage in a device that is off, not a wrong sign.
CHAIN_LEAKAGE = 1e-12

BOLTZMANN_OVER_Q = BOLTZMANN / 1.602176634e-19

CAPACITANCES = ("cgg", "cgs", "cgd", "cdb", "csb")
REGIONS = ("saturation", "triode")


class FitError(ValueError):
    """A sweep that cannot be fitted, or a fit outside its limits."""


class NoLine(FitError):
    """Id against Vds with no window about the point where a line of the form I0 (1 + lambda Vds) holds."""


def where(device, corner):
    return device if corner is None else f"{device} at {corner}"


def _array(values, name, device, corner, ndim=1, shape=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where(device, corner)}: {name} is not numeric") from None
    if array.ndim != ndim:
        raise FitError(f"{where(device, corner)}: {name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise FitError(f"{where(device, corner)}: {name} is empty")
    if shape is not None and array.shape != tuple(shape):
        raise FitError(f"{where(device, corner)}: {name} has shape {array.shape}, expected {tuple(shape)}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{where(device, corner)}: {name} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise FitError(f"{where(device, corner)}: {name} must be positive")
    return array


def _number(value, name, device, corner, positive=False):
    if isinstance(value, bool):
        raise FitError(f"{where(device, corner)}: {name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{where(device, corner)}: {name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise FitError(f"{where(device, corner)}: {name} is not finite")
    if positive and number <= 0:
        raise FitError(f"{where(device, corner)}: {name} must be positive, got {number:g}")
    return number


def _increasing(values, name, device, corner):
    if values.size > 1 and np.any(np.diff(values) <= 0):
        raise FitError(f"{where(device, corner)}: {name} is not strictly increasing")


def _idvg(vg, vs, current, device, corner):
    vg = _array(vg, "vg", device, corner)
    vs = _array(vs, "vs", device, corner)
    current = _array(current, "id", device, corner, ndim=2, shape=(vs.size, vg.size))
    _increasing(vg, "vg", device, corner)
    if vs.size < 2 or np.unique(vs).size != vs.size:
        raise FitError(f"{where(device, corner)}: needs at least two distinct source levels, got {vs.tolist()}")
    if vg.size < 5:
        raise FitError(f"{where(device, corner)}: needs at least five gate points, got {vg.size}")
    order = np.argsort(vs)
    return vg, vs[order], current[order]


# one level of the Id-Vgs sweep

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + CELSIUS)


def _thermal(temp_c, device, corner):
    temp_c = _number(temp_c, "temperature", device, corner)
    if temp_c <= -CELSIUS:
        raise FitError(f"{where(device, corner)}: temperature {temp_c:g} C is not above absolute zero")
    return thermal_voltage(temp_c)


def _rising(vg, level, current, ib, device, corner):
    """Gate and ln Id over the stretch about Ib where Id rises steadily with the gate."""
    if current.max() < ib or current[0] >= ib:
        raise FitError(f"{where(device, corner)}: the sweep at source {level:g} V does not cross Ib = {ib:g} A")
    cross = int(np.flatnonzero(current >= ib)[0])
    with np.errstate(divide="ignore", invalid="ignore"):
        log_current = np.where(current > 0, np.log(np.clip(current, 1e-300, None)), -np.inf)
    low = cross
    while low > 0 and log_current[low - 1] > -np.inf and log_current[low - 1] < log_current[low]:
        low -= 1
    high = cross
    while high + 1 < current.size and log_current[high + 1] > log_current[high]:
        high += 1
    if cross - low < 2 or high - cross < 1:
        raise FitError(f"{where(device, corner)}: Id at source {level:g} V does not rise steadily with Vgs "
                       f"through Ib = {ib:g} A")
    return vg[low:high + 1], log_current[low:high + 1]


def charge(v):
    """Normalized inversion charge q of the charge-based model, the root of 2 q + ln q = v."""
    # above v = 300 exp(v) leaves the float range, and q = v / 2 is exact to 1e-3 there
    v = np.asarray(v, dtype=float)
    small = np.real(lambertw(2 * np.exp(np.minimum(v, 300.0)))) / 2
    return np.where(v < 300.0, small, v / 2 - np.log(np.maximum(v / 2, 1.0)) / 2)


def tail_current(vgs, vgs_ib, ib, n, specific, ut):
    """Id of the tail law: Ispec (q^2 + q) with 2 q + ln q = (Vgs - Vgs at Ib) / (n UT) + 2 q_b + ln q_b."""
    at_ib = (math.sqrt(1 + 4 * ib / specific) - 1) / 2
    q = charge((np.asarray(vgs, dtype=float) - vgs_ib) / (n * ut) + 2 * at_ib + math.log(at_ib))
    return specific * (q * q + q)


def _weak_level(vg, level, current, ib, ut, device, corner):
    gate, log_current = _rising(vg, level, current, ib, device, corner)
    spline = CubicSpline(gate, log_current)

    # gate and gm/Id at Ib
    cross = int(np.flatnonzero(log_current >= math.log(ib))[0])
    gate_ib = brentq(lambda v: spline(v) - math.log(ib), gate[cross - 1], gate[cross], xtol=1e-12)
    gm_id_ib = float(spline(gate_ib, 1))

    # tail law through the gate at Ib
    levels = np.linspace(math.log(ib / TAIL_SPAN), math.log(ib * TAIL_SPAN), LAW_POINTS)
    if log_current[0] > levels[0] or log_current[-1] < levels[-1]:
        raise FitError(f"{where(device, corner)}: the sweep at source {level:g} V does not span Ib / {TAIL_SPAN:g} "
                       f"to {TAIL_SPAN:g} Ib")
    vgs = PchipInterpolator(log_current, gate)(levels)

    def misfit(parameters):
        n, specific = math.exp(parameters[0]), ib / math.exp(parameters[1])
        return np.log(tail_current(vgs, gate_ib, ib, n, specific, ut)) - levels

    bounds = ([math.log(SLOPE_FACTOR_BOUNDS[0]), math.log(IC_AT_IB_BOUNDS[0])],
              [math.log(SLOPE_FACTOR_BOUNDS[1]), math.log(IC_AT_IB_BOUNDS[1])])
    best = None
    for coefficient in (0.03, 0.3, 3.0):
        start = [math.log(min(max(1 / (ut * gm_id_ib), 1.05), 4.9)), math.log(coefficient)]
        solution = least_squares(misfit, start, bounds=bounds)
        if best is None or solution.cost < best.cost:
            best = solution
    n, coefficient = math.exp(best.x[0]), math.exp(best.x[1])
    for value, (low, high), name in ((n, SLOPE_FACTOR_BOUNDS, "the slope factor"),
                                      (coefficient, IC_AT_IB_BOUNDS, "the inversion coefficient at Ib")):
        if not low * (1 + 1e-6) < value < high * (1 - 1e-6):
            raise FitError(f"{where(device, corner)}: at source {level:g} V the tail law needs {name} at its bound "
                           f"{low if value <= low * (1 + 1e-6) else high:g}, so Ib does not lie in weak or "
                           f"moderate inversion")
    at_ib = (math.sqrt(1 + 4 * coefficient) - 1) / 2
    return {
        "vgs_at_ib": gate_ib - level,
        "gm_id_at_ib": gm_id_ib,
        "n": n,
        "specific_current": ib / coefficient,
        "ic_at_ib": coefficient,
        "gm_id_error": 1 / (n * ut * (1 + at_ib)) / gm_id_ib - 1,
        "residual": math.sqrt(2 * best.cost / levels.size),
    }


def _worst(values):
    """Index of the value largest in magnitude, the first of equals."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    return int(np.flatnonzero(magnitudes == magnitudes.max())[0])


# follower in weak inversion

def fit_weak_inversion(idvg, ib, temp_c, corner, device="follower"):
    """The law of the tail of settling at each source level, exponential in weak inversion.

    Id = Ispec (q^2 + q) with 2 q + ln q = (Vgs - Vgs at Ib) / (n UT) + 2 q_b + ln q_b, the charge-based model
    of the MOS transistor, which is Id = Ib exp((Vgs - Vgs at Ib) / (n UT)) deep in weak inversion and carries
    the law on into moderate inversion. The slope factor n and the specific current Ispec are fitted by least
    squares in ln Id from Ib / TAIL_SPAN to TAIL_SPAN Ib. The law is accepted when its gm/Id at Ib,
    1 / (n UT (1 + q_b)), lies within GM_ID_LIMIT of the sweep's and its residual within LAW_RESIDUAL_LIMIT at
    every level.
    """
    if not isinstance(idvg, dict) or not {"vs", "vg", "id"} <= set(idvg):
        raise FitError(f"{where(device, corner)}: the Id-Vgs sweep needs vs, vg and id")
    vg, vs, current = _idvg(idvg["vg"], idvg["vs"], idvg["id"], device, corner)
    ib = _number(ib, "ib", device, corner, positive=True)
    ut = _thermal(temp_c, device, corner)

    levels = [_weak_level(vg, level, row, ib, ut, device, corner) for level, row in zip(vs, current)]
    found = {key: [one[key] for one in levels] for key in levels[0]}
    worst = _worst(found["gm_id_error"])
    error = found["gm_id_error"][worst]
    if not abs(error) <= GM_ID_LIMIT:
        raise FitError(f"{where(device, corner)}: in weak inversion the tail law's gm/Id at Ib is off by {100 * error:.1f}% at "
                       f"source {vs[worst]:g} V (limit {100 * GM_ID_LIMIT:.0f}%)")
    residual = max(found["residual"])
    if not residual <= LAW_RESIDUAL_LIMIT:
        level = vs[found["residual"].index(residual)]
        raise FitError(f"{where(device, corner)}: in weak inversion the tail law misses the sweep by "
                       f"{residual:.4f} in ln Id at source {level:g} V from Ib / {TAIL_SPAN:g} to {TAIL_SPAN:g} Ib "
                       f"(limit {LAW_RESIDUAL_LIMIT})")
    return {"vs": vs.tolist(), **found, "worst_gm_id_error": error, "worst_residual": residual,
            "window": [ib / TAIL_SPAN, ib * TAIL_SPAN]}


# follower in strong inversion

def _law(kn, vtf, gamma, vgs):
    overdrive = vgs - vtf
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(overdrive > 0, math.log(kn) + gamma * np.log(np.clip(overdrive, 1e-300, None)), -np.inf)


def _strong_points(vg, vs, current, ib, bottoms, top, device, corner):
    """Vgs at currents spaced evenly in ln Id from each level's bottom to top, or to where the level stalls."""
    points = []
    for level, row, bottom in zip(vs, current, bottoms):
        gate, log_current = _rising(vg, level, row, ib, device, corner)
        upper = min(math.log(top), log_current[-1])
        if upper <= math.log(bottom) or log_current[0] > math.log(bottom):
            points.append(None)
            continue
        levels = np.linspace(math.log(bottom), upper, LAW_POINTS)
        points.append((PchipInterpolator(log_current, gate)(levels) - level, levels))
    return points


def _power_fit(vs, points):
    """Kn, vT0, eta and gamma of the least RMS error in ln Id over the given points."""
    def misfit(parameters):
        kn, vt0, eta, gamma = math.exp(parameters[0]), parameters[1], parameters[2], parameters[3]
        parts = []
        for level, (vgs, log_current) in zip(vs, points):
            overdrive = np.clip(vgs - (vt0 + eta * level), 1e-12, None)
            parts.append(math.log(kn) + gamma * np.log(overdrive) - log_current)
        return np.concatenate(parts)

    best = None
    for gamma in (1.0, 1.5, 2.0, 3.0):
        # a start from lines of Id^(1/gamma) against Vgs at each level
        slopes, thresholds = [], []
        for vgs, log_current in points:
            slope, offset = np.polyfit(vgs, np.exp(log_current / gamma), 1)
            slopes.append(slope)
            thresholds.append(-offset / slope)
        eta, vt0 = np.polyfit(vs, thresholds, 1)
        start = [gamma * math.log(max(np.mean(slopes), 1e-30)), vt0 - 1e-3, eta, gamma]
        solution = least_squares(misfit, start, bounds=([-np.inf, -np.inf, -np.inf, GAMMA_BOUNDS[0]],
                                                        [np.inf, np.inf, np.inf, GAMMA_BOUNDS[1]]))
        if best is None or solution.cost < best.cost:
            best = solution
    count = sum(vgs.size for vgs, _ in points)
    kn, vt0, eta, gamma = math.exp(best.x[0]), float(best.x[1]), float(best.x[2]), float(best.x[3])
    return kn, vt0, eta, gamma, math.sqrt(2 * best.cost / count)


def fit_strong_inversion(idvg, ib, weak, top, corner, device="follower"):
    """Id = Kn (Vgs - vTF)^gamma with vTF = vT0 + eta vs over the strong-inversion part of settling.

    The range runs from the lowest inversion coefficient of IC_LADDER at which the law holds to
    LAW_RESIDUAL_LIMIT up to top, the current at the start of settling, with the inversion coefficient of
    each level taken on the specific current of the weak-inversion fit. A level takes part where its sweep
    reaches above the bottom of the range, and at least two must. vT0 is the power-law intercept over that range.
    gamma is reported as fitted, inside or outside the 1 < gamma <= 2 of Analysis of APS Readout Circuit Delay,
    section 4.
    """
    if not isinstance(idvg, dict) or not {"vs", "vg", "id"} <= set(idvg):
        raise FitError(f"{where(device, corner)}: the Id-Vgs sweep needs vs, vg and id")
    vg, vs, current = _idvg(idvg["vg"], idvg["vs"], idvg["id"], device, corner)
    if not isinstance(weak, dict) or "specific_current" not in weak or "vs" not in weak:
        raise FitError(f"{where(device, corner)}: the strong-inversion fit needs the weak-inversion fit's "
                       f"specific current")
    weak_vs = _array(weak["vs"], "weak-inversion vs", device, corner)
    specific = _array(weak["specific_current"], "specific current", device, corner, shape=weak_vs.shape,
                      positive=True)
    if weak_vs.shape != vs.shape or not np.array_equal(np.sort(weak_vs), vs):
        raise FitError(f"{where(device, corner)}: the weak-inversion fit's levels {weak_vs.tolist()} differ from "
                       f"the sweep's {vs.tolist()}")
    specific = specific[np.argsort(weak_vs)]
    ib = _number(ib, "ib", device, corner, positive=True)
    top = _number(top, "start of settling current", device, corner, positive=True)

    closest = None
    for coefficient in IC_LADDER:
        bottoms = coefficient * specific
        points = _strong_points(vg, vs, current, ib, bottoms, top, device, corner)
        used = [index for index, one in enumerate(points) if one is not None]
        if len(used) < 2:
            break
        kn, vt0, eta, gamma, residual = _power_fit(vs[used], [points[index] for index in used])
        at_bound = not GAMMA_BOUNDS[0] * (1 + 1e-3) < gamma < GAMMA_BOUNDS[1] * (1 - 1e-3)
        if residual <= LAW_RESIDUAL_LIMIT and at_bound:
            bound = min(GAMMA_BOUNDS, key=lambda value: abs(value - gamma))
            raise FitError(f"{where(device, corner)}: in strong inversion the power law from IC {coefficient:.3g} up "
                           f"needs gamma at its search bound {bound:g}")
        if closest is None or residual < closest[1]:
            closest = (coefficient, residual)
        if residual <= LAW_RESIDUAL_LIMIT:
            tops = [min(top, math.exp(points[index][1][-1])) for index in used]
            return {
                "kn": kn,
                "vt0": vt0,
                "eta": eta,
                "gamma": gamma,
                "gamma_in_paper_range": GAMMA_PAPER[0] < gamma <= GAMMA_PAPER[1],
                "residual": residual,
                "ic_low": coefficient,
                "vs": vs[used].tolist(),
                "vtf": (vt0 + eta * vs[used]).tolist(),
                "current_range": [[float(bottoms[index]), high] for index, high in zip(used, tops)],
                "ic_range": [[coefficient, high / float(specific[index])] for index, high in zip(used, tops)],
                "top": top,
            }
    if closest is None:
        raise FitError(f"{where(device, corner)}: fewer than two source levels reach from IC {IC_LADDER[0]:g} "
                       f"up to the start of settling at {top:.3g} A")
    raise FitError(f"{where(device, corner)}: in strong inversion the power law misses the sweep by "
                   f"{closest[1]:.3f} in ln Id at best, from IC {closest[0]:.3g} up to {top:.3g} A "
                   f"(limit {LAW_RESIDUAL_LIMIT})")


def fit_follower(idvg, ib, temp_c, top, corner, device="follower", tail=None):
    """The follower's weak-inversion tail law and its strong-inversion power law, each over its own range.

    tail holds sweeps at further source levels, in the form of idvg, that the tail law alone is fitted at.
    """
    ib = _number(ib, "ib", device, corner, positive=True)
    top = _number(top, "start of settling current", device, corner, positive=True)
    if top <= ib:
        raise FitError(f"{where(device, corner)}: the current at the start of settling, {top:.3g} A, is not above "
                       f"Ib = {ib:g} A")
    weak = fit_weak_inversion(idvg, ib, temp_c, corner, device)
    strong = fit_strong_inversion(idvg, ib, weak, top, corner, device)
    if tail is not None:
        weak = fit_weak_inversion(join_levels(idvg, tail, corner, device), ib, temp_c, corner, device)
    return {"weak_inversion": weak, "strong_inversion": strong}


def join_levels(idvg, tail, corner, device):
    """Two sets of Id against Vg sweeps on one gate grid, as one, their source levels rising."""
    if not isinstance(tail, dict) or not {"vs", "vg", "id"} <= set(tail):
        raise FitError(f"{where(device, corner)}: the tail sweeps need vs, vg and id")
    gate = _array(idvg["vg"], "vg", device, corner)
    if not np.array_equal(gate, _array(tail["vg"], "tail vg", device, corner)):
        raise FitError(f"{where(device, corner)}: the tail sweeps are not on the gate grid of the other levels")
    main = _array(idvg["vs"], "vs", device, corner)
    further = _array(tail["vs"], "tail vs", device, corner)
    if further.min() <= main.max():
        raise FitError(f"{where(device, corner)}: the tail levels must lie above the other source levels")
    levels = np.concatenate([main, further])
    current = np.vstack([np.atleast_2d(np.asarray(idvg["id"], float)), np.atleast_2d(np.asarray(tail["id"], float))])
    order = np.argsort(levels)
    return {"vs": levels[order], "vg": gate, "id": current[order]}


# output conductance

def fit_lambda(vds, id, vop, corner, device):
    """lambda of Id = I0 (1 + lambda Vds) over the widest window of Vds about vop where that line holds.

    A window spans at least LAMBDA_WINDOW, and Id may depart from its line by LAMBDA_LINEARITY. Raises NoLine
    with the reason when no window holds, and FitError on a sweep that cannot be read.
    """
    vds = _array(vds, "vds", device, corner)
    current = _array(id, "id", device, corner, shape=vds.shape)
    vop = _number(vop, "operating Vds", device, corner)
    _increasing(vds, "vds", device, corner)
    if not vds[0] <= vop <= vds[-1]:
        raise FitError(f"{where(device, corner)}: Vds {vop:g} V lies outside the sweep {vds[0]:g} to {vds[-1]:g} V")
    if vds[-1] - vds[0] < LAMBDA_WINDOW - 1e-9:
        raise FitError(f"{where(device, corner)}: the drain sweep spans less than {LAMBDA_WINDOW:g} V")
    point = int(np.argmin(np.abs(vds - vop)))
    if current[point] <= 0:
        raise FitError(f"{where(device, corner)}: Id is not positive at Vds {vop:g} V")

    # every window about the point, as first and last index, by the sums of a least-squares line
    first, last = np.meshgrid(np.arange(point + 1), np.arange(point, vds.size), indexing="ij")
    first, last = first.ravel(), last.ravel()
    keep = (vds[last] - vds[first] >= LAMBDA_WINDOW - 1e-9) & (last - first >= 2)
    first, last = first[keep], last[keep]
    sums = [np.concatenate([[0.0], np.cumsum(values)]) for values in
            (np.ones_like(vds), vds, current, vds * vds, vds * current)]
    count, sx, sy, sxx, sxy = (total[last + 1] - total[first] for total in sums)
    slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
    intercept = (sy - slope * sx) / count

    order = np.lexsort((first, -(vds[last] - vds[first])))
    least = None
    for index in order:
        window = slice(first[index], last[index] + 1)
        if intercept[index] <= 0 or slope[index] < 0 or np.any(current[window] <= 0):
            continue
        bend = float(np.max(np.abs(intercept[index] + slope[index] * vds[window] - current[window]) / current[window]))
        if bend <= LAMBDA_LINEARITY:
            return {"lambda": float(slope[index] / intercept[index]), "window": [float(vds[first[index]]),
                    float(vds[last[index]])], "bend": bend, "vds": vop}
        least = bend if least is None else min(least, bend)

    # the reason, from the slope at the point itself
    conductance = float(np.gradient(current, vds)[point] / current[point])
    if conductance < 0:
        raise NoLine(f"{where(device, corner)}: Id falls with Vds about {vop:g} V")
    if conductance * vds[point] >= 1:
        raise NoLine(f"{where(device, corner)}: no line about Vds {vop:g} V reaches a positive Id at Vds 0, since "
                     f"dId/dVds over Id is {conductance:.3g} /V there, so Id has no I0 (1 + lambda Vds) form")
    bend = "" if least is None else f" (least {100 * least:.1f}%)"
    raise NoLine(f"{where(device, corner)}: Id departs from every line by more than {100 * LAMBDA_LINEARITY:.0f}% "
                 f"over any window of {LAMBDA_WINDOW:g} V or more about Vds {vop:g} V{bend}")


# access resistance

def fit_access_resistance(vcol, vds, ib, corner, device="row_select"):
    vcol = _array(vcol, "vcol", device, corner)
    vds = _array(vds, "vds", device, corner, shape=vcol.shape, positive=True)
    ib = _number(ib, "ib", device, corner, positive=True)

    values = vds / ib
    worst = int(np.argmax(values))
    return {"ra": float(values[worst]), "level": float(vcol[worst]),
            "levels": vcol.tolist(), "values": values.tolist()}


# capacitance per width

def fit_capacitance(cap, corner=None):
    """F per um of width from two widths in metres, for every role and capacitance."""
    if not isinstance(cap, dict) or not cap:
        raise FitError(f"{where('capacitance', corner)}: no device given")
    result = {}
    for role, entry in cap.items():
        if not isinstance(entry, dict) or "w" not in entry:
            raise FitError(f"{where(role, corner)}: capacitance entry needs w")
        widths = _array(entry["w"], "w", role, corner, shape=(2,), positive=True)
        if widths.max() > 1e-3:
            raise FitError(f"{where(role, corner)}: widths {widths.tolist()} must be in metres")
        if widths[0] == widths[1]:
            raise FitError(f"{where(role, corner)}: the two widths are equal")
        result[role] = {}
        for name in CAPACITANCES:
            if name not in entry:
                raise FitError(f"{where(role, corner)}: {name} is missing")
            values = _array(entry[name], name, role, corner, shape=(2,))
            result[role][name] = float((values[1] - values[0]) / ((widths[1] - widths[0]) * 1e6))
    return result


# chain current table

def check_chain(chain, corner, device="chain"):
    if not isinstance(chain, dict) or not {"vpix", "vcol", "i"} <= set(chain):
        raise FitError(f"{where(device, corner)}: the table needs vpix, vcol and i")
    vpix = _array(chain["vpix"], "vpix", device, corner)
    vcol = _array(chain["vcol"], "vcol", device, corner)
    current = _array(chain["i"], "i", device, corner, ndim=2, shape=(vpix.size, vcol.size))
    _increasing(vpix, "vpix", device, corner)
    _increasing(vcol, "vcol", device, corner)
    if current.min() < -CHAIN_LEAKAGE:
        row, column = np.unravel_index(np.argmin(current), current.shape)
        raise FitError(f"{where(device, corner)}: negative current {current[row, column]:.3g} A at vpix "
                       f"{vpix[row]:g} V, vcol {vcol[column]:g} V")
    return {"vpix": vpix.tolist(), "vcol": vcol.tolist(), "i": current.tolist()}


# noise

def _spectrum(frequency, white, flicker, exponent):
    return np.log(white + flicker * frequency ** -exponent)


def fit_noise(noise_entry, temp_c, corner, device):
    """White level over 4kT g, and S_flicker = K / f^af fitted to the low-frequency part after the white level.

    g is gm in saturation and gds in triode. A spectrum with no flicker part gets K = 0, af = 1 and a corner
    frequency of 0.
    """
    if not isinstance(noise_entry, dict) or not {"f", "sid", "gm", "gds", "region"} <= set(noise_entry):
        raise FitError(f"{where(device, corner)}: the noise entry needs f, sid, gm, gds and region")
    frequency = _array(noise_entry["f"], "f", device, corner, positive=True)
    density = _array(noise_entry["sid"], "sid", device, corner, shape=frequency.shape, positive=True)
    _increasing(frequency, "f", device, corner)
    temp_c = _number(temp_c, "temperature", device, corner)
    region = noise_entry["region"]
    if region not in REGIONS:
        raise FitError(f"{where(device, corner)}: region must be saturation or triode, got {region!r}")
    conductance = _number(noise_entry["gm" if region == "saturation" else "gds"],
                          "gm" if region == "saturation" else "gds", device, corner, positive=True)
    if frequency.size < 10 or frequency[-1] < 1e3 * frequency[0]:
        raise FitError(f"{where(device, corner)}: the spectrum needs ten points over at least three decades")

    # white level from the top decade
    top = frequency >= frequency[-1] / 10
    white = float(np.median(density[top]))
    thermal = BOLTZMANN * (temp_c + CELSIUS)
    if density[0] <= (1 + NOISE_FLAT) * white:
        residual = float(np.sqrt(np.mean(np.log(density / white) ** 2)))
        if residual > NOISE_FIT_LIMIT:
            raise FitError(f"{where(device, corner)}: a white level misses the spectrum by {residual:.3f} in ln S "
                           f"(limit {NOISE_FIT_LIMIT})")
        return {"thermal_factor": white / (4 * thermal * conductance), "flicker_coefficient": 0.0,
                "flicker_exponent": 1.0, "corner_frequency_hz": 0.0, "white": white,
                "conductance": conductance, "region": region, "residual": residual,
                **small_signal(noise_entry, device, corner)}

    # flicker from the low-frequency part, where it is at least the white level
    low = density >= 2 * white
    if np.count_nonzero(low) < 3:
        raise FitError(f"{where(device, corner)}: flicker is {density[0] / white - 1:.2f} of the white level at "
                       f"{frequency[0]:g} Hz, too much to neglect and too little to fit")
    slope, offset = np.polyfit(np.log(frequency[low]), np.log(density[low] - white), 1)

    # refine all three together, in ln W and ln K so that the parameters are of one scale
    def misfit(parameters):
        return _spectrum(frequency, math.exp(parameters[0]), math.exp(parameters[1]), parameters[2]) - np.log(density)

    start = [math.log(white), offset, min(max(-slope, 0.2), 2.9)]
    solution = least_squares(misfit, start, bounds=([-np.inf, -np.inf, 0.1], [np.inf, np.inf, 3.0]))
    if not solution.success:
        raise FitError(f"{where(device, corner)}: the noise fit did not converge ({solution.message})")
    white, flicker, exponent = math.exp(solution.x[0]), math.exp(solution.x[1]), float(solution.x[2])

    residual = float(np.sqrt(np.mean((_spectrum(frequency, white, flicker, exponent) - np.log(density)) ** 2)))
    if residual > NOISE_FIT_LIMIT:
        raise FitError(f"{where(device, corner)}: white plus 1/f^af misses the spectrum by {residual:.3f} in ln S "
                       f"(limit {NOISE_FIT_LIMIT})")
    knee = (flicker / white) ** (1 / exponent)
    if not frequency[0] < knee < frequency[-1]:
        raise FitError(f"{where(device, corner)}: corner frequency {knee:.3g} Hz lies outside the spectrum "
                       f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    return {
        "thermal_factor": white / (4 * thermal * conductance),
        "flicker_coefficient": flicker,
        "flicker_exponent": exponent,
        "corner_frequency_hz": knee,
        "white": white,
        "conductance": conductance,
        "region": region,
        "residual": residual,
        **small_signal(noise_entry, device, corner),
    }


def small_signal(noise_entry, device, corner):
    """gm, gds and, where the sweep gives it, gmbs at the noise operating point, for the noise network."""
    found = {name: _number(noise_entry[name], name, device, corner) for name in ("gm", "gds")}
    if "gmbs" in noise_entry:
        found["gmbs"] = _number(noise_entry["gmbs"], "gmbs", device, corner)
    return found


# mux devices

MUX_KINDS = ("nfet", "pfet")
MUX_PER_LEVEL = ("conductance_s", "released_charge_c", "off_capacitance_f", "on_capacitance_f")
# A channel that is off passes a pA or so across 1 mV, the simulator's own current tolerance, so
# conductances down to minus this are kept.
MUX_CONDUCTANCE_FLOOR = 1e-9
# The nfet releases electrons and the pfet holes, and the gate overlap adds charge of the same sign.
MUX_CHARGE_SIGN = {"nfet": -1.0, "pfet": 1.0}


def _mux_width(entry, kind, levels, temp_c, corner):
    if not isinstance(entry, dict) or "w" not in entry:
        raise FitError(f"{where(f'mux {kind}', corner)}: a width entry needs w")
    w = _number(entry["w"], "w", f"mux {kind}", corner, positive=True)
    device = f"mux {kind} {w:g} um"
    missing = [key for key in MUX_PER_LEVEL + ("overlap_f", "noise") if key not in entry]
    if missing:
        raise FitError(f"{where(device, corner)}: {missing[0]} is missing")
    found = {key: _array(entry[key], key, device, corner, shape=levels.shape) for key in MUX_PER_LEVEL}

    # conductance
    conductance = found["conductance_s"]
    low = int(np.argmin(conductance))
    if conductance[low] < -MUX_CONDUCTANCE_FLOOR:
        raise FitError(f"{where(device, corner)}: conductance {conductance[low]:.3g} S at {levels[low]:g} V is "
                       f"negative beyond the leakage floor of {MUX_CONDUCTANCE_FLOOR:g} S")
    if kind == "nfet" and conductance[low] <= 0:
        raise FitError(f"{where(device, corner)}: the nfet does not conduct at {levels[low]:g} V")
    if not conductance[-1] > 0:
        raise FitError(f"{where(device, corner)}: the {kind} does not conduct at the top level {levels[-1]:g} V")

    # charge and capacitance
    charge = found["released_charge_c"]
    wrong = np.flatnonzero(charge * MUX_CHARGE_SIGN[kind] <= 0)
    if wrong.size:
        sign = "negative" if MUX_CHARGE_SIGN[kind] < 0 else "positive"
        raise FitError(f"{where(device, corner)}: released charge {charge[wrong[0]]:.3g} C at {levels[wrong[0]]:g} V, "
                       f"where the {kind} must give a {sign} charge")
    overlap = _number(entry["overlap_f"], "overlap_f", device, corner, positive=True)
    for key in ("off_capacitance_f", "on_capacitance_f"):
        if np.any(found[key] <= 0):
            index = int(np.argmin(found[key]))
            raise FitError(f"{where(device, corner)}: {key} {found[key][index]:.3g} F at {levels[index]:g} V is not "
                           f"positive")

    # noise, at the widths where it was swept
    noise = entry["noise"]
    if noise is not None:
        noise = fit_noise(noise, temp_c, corner, device)
        if noise["region"] != "triode":
            raise FitError(f"{where(device, corner)}: the noise point must be in triode, not {noise['region']!r}")

    return {"w": w, "conductance_s": conductance.tolist(), "released_charge_c": charge.tolist(), "overlap_f": overlap,
            "off_capacitance_f": found["off_capacitance_f"].tolist(),
            "on_capacitance_f": found["on_capacitance_f"].tolist(), "noise": noise}


# The enable inverter's output must come within this fraction of vdd of each rail at the ends of its sweep,
# and may rise with its input by no more than the dc solution's own error.
MUX_INVERTER_RAIL = 0.05
MUX_INVERTER_RISE = 1e-3


def _mux_inverter(data, corner):
    device = "mux enable inverter"
    if not isinstance(data, dict) or not {"nfet", "pfet", "input_v", "output_v"} <= set(data):
        raise FitError(f"{where(device, corner)}: needs nfet, pfet, input_v and output_v")
    sizes = {}
    for kind in ("nfet", "pfet"):
        part = data[kind]
        if not isinstance(part, dict) or not isinstance(part.get("model"), str) or not part["model"]:
            raise FitError(f"{where(device, corner)}: the {kind} needs the name of its model")
        sizes[kind] = {"model": part["model"], "w": _number(part.get("w"), "w", f"{device} {kind}", corner, positive=True),
                       "l": _number(part.get("l"), "l", f"{device} {kind}", corner, positive=True)}
    vin = _array(data["input_v"], "input_v", device, corner)
    _increasing(vin, "input_v", device, corner)
    vout = _array(data["output_v"], "output_v", device, corner, shape=vin.shape)
    vdd = vin[-1]
    if vin.size < 3 or abs(vin[0]) > 1e-9 or vdd <= 0:
        raise FitError(f"{where(device, corner)}: input_v must run from 0 V up to vdd, not {vin[0]:g} to {vdd:g} V")
    if vout[0] < (1 - MUX_INVERTER_RAIL) * vdd or vout[-1] > MUX_INVERTER_RAIL * vdd:
        raise FitError(f"{where(device, corner)}: the output runs from {vout[0]:.3g} to {vout[-1]:.3g} V, not from "
                       f"one rail to the other")
    rise = np.diff(vout)
    if np.any(rise > MUX_INVERTER_RISE):
        index = int(np.argmax(rise))
        raise FitError(f"{where(device, corner)}: the output rises by {1e3 * rise[index]:.3g} mV at an input of "
                       f"{vin[index]:.3g} V, so it is no inverter")
    trip = float(np.interp(vdd / 2, vout[::-1], vin[::-1]))
    return {**sizes, "input_v": vin.tolist(), "output_v": vout.tolist(), "trip_v": trip}


def fit_mux(data, corner, temp_c):
    """The mux switch devices of both kinds at every width and level, checked, with their noise fitted, and the
    enable inverter's transfer curve.

    Returns the data in the form that the fit file stores.
    """
    if not isinstance(data, dict) or not {"length_um", "levels_v", *MUX_KINDS, "inverter"} <= set(data):
        raise FitError(f"{where('mux', corner)}: the sweeps need length_um, levels_v, nfet, pfet and inverter")
    length = _number(data["length_um"], "length_um", "mux", corner, positive=True)
    levels = _array(data["levels_v"], "levels_v", "mux", corner)
    _increasing(levels, "levels_v", "mux", corner)
    if levels.size < 2:
        raise FitError(f"{where('mux', corner)}: needs at least two levels, got {levels.size}")
    temp_c = _number(temp_c, "temperature", "mux", corner)

    result = {"length_um": length, "levels_v": levels.tolist()}
    for kind in MUX_KINDS:
        part = data[kind]
        if not isinstance(part, dict) or not isinstance(part.get("model"), str) or not part["model"]:
            raise FitError(f"{where(f'mux {kind}', corner)}: needs the name of its model")
        entries = part.get("widths")
        if not isinstance(entries, list) or not entries:
            raise FitError(f"{where(f'mux {kind}', corner)}: no widths given")
        widths = [_mux_width(entry, kind, levels, temp_c, corner) for entry in entries]
        _increasing(np.array([one["w"] for one in widths]), "w", f"mux {kind}", corner)
        result[kind] = {"model": part["model"], "widths": widths}
    result["inverter"] = _mux_inverter(data["inverter"], corner)
    return result
