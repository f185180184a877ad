import math

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq, least_squares, minimize_scalar

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

GM_ID_LIMIT = 0.05

# Settling is spent mostly in the tail near Ib, where the tie to the sweep's own Id and gm/Id holds the law.
# The limit rests on an estimate, not on a run kept in this repository: with an RMS error r in ln Id over
# the range, the follower's integrated settling time is taken to move by at most its gm/Id error plus 0.31 r.
# Of the 25% prediction row, 5% goes to the gm/Id limit and 8% is kept for the quasi-static treatment, the
# access resistance and extraction, which leaves 12% and so r at most 0.4.
RESIDUAL_LIMIT = 0.4

GAMMA_PAPER = 2.0
# a law steeper than this is no longer a power law in any useful sense
GAMMA_CEILING = 4.0
GAMMA_FLOOR = 1.0 + 1e-6
# The search beyond the paper's range runs past the ceiling. Bounded at the ceiling, it would stop there
# and hand a steeper law back as gamma 4.
GAMMA_SEARCH = 2 * GAMMA_CEILING

# points per level at which the residual is taken, spaced evenly in ln Id
RESIDUAL_POINTS = 64
# the gm/Id spline uses the sweep points within this factor of Ib on either side
GM_ID_WINDOW = 20.0

# Id above vmin may bend away from a straight line by at most this fraction of Id
LAMBDA_LINEARITY = 0.02

# the spectrum may differ from white plus 1/f^af by at most this RMS error in ln S
NOISE_FIT_LIMIT = 0.1
# A spectrum within this fraction of its white level at the lowest frequency has no flicker part to fit,
# as in a reset device that carries no current. Its flicker coefficient is 0.
NOISE_FLAT = 0.1

# Chain currents down to minus this are gmin leakage in a device that is off, not a wrong sign.
CHAIN_LEAKAGE = 1e-12

CAPACITANCES = ("cgg", "cgs", "cgd", "cdb", "csb")
REGIONS = ("saturation", "triode")


class FitError(ValueError):
    """A sweep that cannot be fitted, or a fit outside its limits."""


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


# operating point of one level

def _at_bias(vg, vs, current, ib, device, corner):
    """Vgs where the level carries ib, and gm/Id there from a spline of ln Id."""
    distance = np.abs(np.log(np.clip(current, 1e-300, None) / ib))
    near = np.flatnonzero((current > 0) & (distance <= math.log(GM_ID_WINDOW)))
    if near.size == 0 or current.max() < ib or current[near[0]] > ib:
        raise FitError(f"{where(device, corner)}: the sweep at source {vs:g} V does not cross Ib = {ib:g} A")
    window = np.arange(near[0], near[-1] + 1)
    below = np.count_nonzero(current[window] < ib)
    if window.size < 5 or below < 2 or window.size - below < 2:
        raise FitError(f"{where(device, corner)}: the sweep at source {vs:g} V has too few points around Ib = {ib:g} A "
                       f"({below} below, {window.size - below} above)")
    log_current = np.log(current[window])
    if np.any(np.diff(log_current) <= 0):
        raise FitError(f"{where(device, corner)}: Id at source {vs:g} V does not rise steadily with Vgs near Ib")

    spline = CubicSpline(vg[window], log_current)
    cross = np.flatnonzero(current[window] >= ib)[0]
    gate = brentq(lambda v: spline(v) - math.log(ib), vg[window][cross - 1], vg[window][cross], xtol=1e-12)
    return gate - vs, float(spline(gate, 1))


def _range_points(vg, vs, current, ib, top):
    """Vgs at currents spaced evenly in ln Id from ib up to top, or to where the level stops rising."""
    start = max(np.flatnonzero(current >= ib)[0] - 1, 0)
    log_current = np.log(np.clip(current[start:], 1e-300, None))
    stall = np.flatnonzero(np.diff(log_current) <= 0)
    end = stall[0] + 1 if stall.size else log_current.size
    gate, log_current = vg[start:start + end], log_current[:end]

    upper = min(math.log(top), log_current[-1])
    if end < 2 or upper <= math.log(ib):
        return np.empty(0), np.empty(0)
    levels = np.linspace(math.log(ib), upper, RESIDUAL_POINTS)
    return PchipInterpolator(log_current, gate)(levels) - vs, levels


# follower power law

def _law(kn, vtf, gamma, vgs):
    overdrive = vgs - vtf
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(overdrive > 0, math.log(kn) + gamma * np.log(np.clip(overdrive, 1e-300, None)), -np.inf)


def _measure(vg, vs, current, ib, kn, vtf, gamma, top, device, corner):
    """Residual and worst gm/Id error of the law against the sweep, without judging them."""
    squares, count, worst = 0.0, 0, 0.0
    for level, row, threshold in zip(vs, current, vtf):
        vgs_bias, gm_id = _at_bias(vg, level, row, ib, device, corner)
        overdrive = vgs_bias - threshold
        error = gamma / overdrive / gm_id - 1 if overdrive > 0 else math.inf
        if abs(error) > abs(worst):
            worst = error

        vgs, log_current = _range_points(vg, level, row, ib, top)
        difference = _law(kn, threshold, gamma, vgs) - log_current
        squares += float(np.sum(difference ** 2))
        count += vgs.size
    if count == 0:
        raise FitError(f"{where(device, corner)}: no sweep point lies between Ib = {ib:g} A and {top:g} A")
    return math.sqrt(squares / count), worst


def check_power_law(vg, vs, id, ib, kn, vtf, gamma, corner, device="follower", top=None):
    """Residual (RMS of ln Id) and worst gm/Id error at Ib of Id = kn (Vgs - vtf)^gamma against the sweep.

    The residual is taken from ib up to top at every source level; top defaults to the largest current of
    the lowest level. Raises FitError past GM_ID_LIMIT or RESIDUAL_LIMIT.
    """
    vg, vs_sorted, current = _idvg(vg, vs, id, device, corner)
    order = np.argsort(_array(vs, "vs", device, corner))
    vtf = _array(vtf, "vtf", device, corner, shape=(vs_sorted.size,))[order]
    ib = _number(ib, "ib", device, corner, positive=True)
    kn = _number(kn, "kn", device, corner, positive=True)
    gamma = _number(gamma, "gamma", device, corner, positive=True)
    top = current[0].max() if top is None else _number(top, "top of the current range", device, corner, positive=True)

    residual, error = _measure(vg, vs_sorted, current, ib, kn, vtf, gamma, top, device, corner)
    if not abs(error) <= GM_ID_LIMIT:
        raise FitError(f"{where(device, corner)}: gm/Id at Ib off by {100 * error:.1f}% "
                       f"(limit {100 * GM_ID_LIMIT:.0f}%)")
    if not residual <= RESIDUAL_LIMIT:
        raise FitError(f"{where(device, corner)}: residual {residual:.3f} in ln Id from {ib:.3g} to {top:.3g} A "
                       f"(limit {RESIDUAL_LIMIT})")
    return residual, error


def _tied(vs, vgs_bias, gm_id, ib, gamma):
    """Kn, vTF per level, vt0 and eta that give the sweep's Id at Ib and the least worst gm/Id error there.

    With vTF = vt0 + eta vs fitted to the Vgs at Ib, every level's overdrive at Ib is one common value plus
    that level's misfit of the line, and the common value is chosen to balance the largest gm/Id errors.
    """
    eta, intercept = np.polyfit(vs, vgs_bias, 1)
    misfit = vgs_bias - (intercept + eta * vs)

    def balance(overdrive):
        ratio = gamma / ((overdrive + misfit) * gm_id)
        return ratio.max() + ratio.min() - 2

    low = -misfit.min() + 1e-9
    high = low + 10 * gamma / gm_id.min()
    overdrive = brentq(balance, low, high, xtol=1e-12)
    kn = ib / overdrive ** gamma
    return kn, vgs_bias - overdrive, float(intercept - overdrive), float(eta)


def fit_follower(idvg, ib, vpix, corner, device="follower", top=None):
    """Id = Kn (Vgs - vTF)^gamma with vTF = vt0 + eta vs, tied to the sweep's Id and gm/Id at Ib.

    gamma is chosen by least squares in ln Id over the current range that settling visits, from Ib to top,
    the current at the start of settling (by default the follower's own at vg = vpix on the lowest source
    level, which overstates it where a row select drops voltage), first within 1 < gamma <= 2 and, only if no gamma
    there meets the limits, beyond it (then gamma_beyond_paper is true). A best gamma at or beyond
    GAMMA_CEILING is refused.
    """
    if not isinstance(idvg, dict) or not {"vs", "vg", "id"} <= set(idvg):
        raise FitError(f"{where(device, corner)}: the Id-Vgs sweep needs vs, vg and id")
    vg, vs, current = _idvg(idvg["vg"], idvg["vs"], idvg["id"], device, corner)
    ib = _number(ib, "ib", device, corner, positive=True)
    vpix = _number(vpix, "vpix", device, corner)

    # current range
    if not vg[0] <= vpix <= vg[-1]:
        raise FitError(f"{where(device, corner)}: vpix {vpix:g} V lies outside the swept gate range "
                       f"{vg[0]:g} to {vg[-1]:g} V")
    if top is None:
        top = float(np.interp(vpix, vg, current[0]))
    top = _number(top, "top of the current range", device, corner, positive=True)
    if top <= ib:
        raise FitError(f"{where(device, corner)}: the follower carries only {top:.3g} A at vpix {vpix:g} V "
                       f"and source {vs[0]:g} V, not above Ib = {ib:g} A")

    # sweep's own operating point at Ib
    bias = [_at_bias(vg, level, row, ib, device, corner) for level, row in zip(vs, current)]
    vgs_bias = np.array([one[0] for one in bias])
    gm_id = np.array([one[1] for one in bias])

    def residual(gamma):
        kn, _, vt0, eta = _tied(vs, vgs_bias, gm_id, ib, gamma)
        return _measure(vg, vs, current, ib, kn, vt0 + eta * vs, gamma, top, device, corner)[0]

    # gamma by least squares, beyond the paper's range only when the data demand it
    failures = []
    for low, high in ((GAMMA_FLOOR, GAMMA_PAPER), (GAMMA_PAPER, GAMMA_SEARCH)):
        gamma = float(minimize_scalar(residual, bounds=(low, high), method="bounded", options={"xatol": 1e-4}).x)
        if failures and gamma >= GAMMA_CEILING:
            raise FitError(f"{where(device, corner)}: {failures[0]}, and beyond 1 < gamma <= 2 the best gamma "
                           f"{gamma:.3g} lies at or beyond the ceiling {GAMMA_CEILING:g}")
        kn, vtf, vt0, eta = _tied(vs, vgs_bias, gm_id, ib, gamma)
        try:
            fit_residual, error = check_power_law(vg, vs, current, ib, kn, vt0 + eta * vs, gamma, corner, device, top)
            break
        except FitError as refused:
            failures.append(f"{str(refused).split(': ', 1)[1]} at gamma {gamma:.3g}")
    else:
        raise FitError(f"{where(device, corner)}: {failures[0]}, and beyond 1 < gamma <= 2 {failures[1]}")

    if eta < 0:
        raise FitError(f"{where(device, corner)}: vTF falls with the source level (eta {eta:.4g})")
    return {
        "kn": kn,
        "vt0": vt0,
        "eta": eta,
        "gamma": gamma,
        "gamma_beyond_paper": gamma > GAMMA_PAPER,
        "vtf": vtf.tolist(),
        "vs": vs.tolist(),
        "vgs_at_ib": vgs_bias.tolist(),
        "gm_id_at_ib": gm_id.tolist(),
        "residual": float(fit_residual),
        "gm_id_error": float(error),
        "current_range": [ib, top],
    }


# output conductance

def fit_lambda(vds, id, corner, device, vmin):
    """lambda of Id = I0 (1 + lambda Vds) from the points at Vds >= vmin."""
    vds = _array(vds, "vds", device, corner)
    current = _array(id, "id", device, corner, shape=vds.shape)
    vmin = _number(vmin, "vmin", device, corner)
    _increasing(vds, "vds", device, corner)

    above = vds >= vmin
    if np.count_nonzero(above) < 3:
        raise FitError(f"{where(device, corner)}: fewer than three drain points at or above {vmin:g} V")
    vds, current = vds[above], current[above]
    if np.any(current <= 0):
        raise FitError(f"{where(device, corner)}: Id is not positive above {vmin:g} V")

    slope, intercept = np.polyfit(vds, current, 1)
    if intercept <= 0:
        raise FitError(f"{where(device, corner)}: Id above {vmin:g} V is not of the form I0 (1 + lambda Vds), since "
                       f"its line reaches {intercept:.3g} A at Vds 0 (dId/dVds over Id is "
                       f"{slope / current[0]:.3g} /V at {vds[0]:g} V)")
    bend = np.max(np.abs(intercept + slope * vds - current) / current)
    if bend > LAMBDA_LINEARITY:
        raise FitError(f"{where(device, corner)}: Id departs from a line by {100 * bend:.1f}% above {vmin:g} V "
                       f"(limit {100 * LAMBDA_LINEARITY:.0f}%)")
    value = slope / intercept
    if value < 0:
        raise FitError(f"{where(device, corner)}: Id falls with Vds (lambda {value:.3g} /V)")
    return float(value)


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
                "conductance": conductance, "region": region, "residual": residual}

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
    }
