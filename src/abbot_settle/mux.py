"""Mux sizing: the transmission-gate switch pair and its half-size dummies, chosen from the fitted grid.

The feedback factor and input-referred noise of the shared column buffer are those of Analysis of Front-end
Multiplexing for Column Parallel Image Sensors (Model Description, Tables 1 to 3, equations 3, 4 and 6).
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file
from . import spec

LIMITS = Path("signoff/readout_slice.limits.toml")
FIT_FOLDER = Path("build/fit")
BOLTZMANN = 1.380649e-23

KINDS = ("nfet", "pfet")
LENGTH_UM = 0.35
SWITCH_WIDTHS = {"nfet": (0.84, 1.0, 1.26, 1.5), "pfet": (1.5, 2.0, 2.5, 3.0, 4.0)}
ROLES = {"mux_nfet": ("nfet", 1.0), "mux_pfet": ("pfet", 1.0),
         "mux_dummy_nfet": ("nfet", 0.5), "mux_dummy_pfet": ("pfet", 0.5)}
SWITCH_ROLES = {"nfet": "mux_nfet", "pfet": "mux_pfet"}
TOLERANCE_UM = 1e-6
# an off switch leaks about a pA across the fit's 1 mV, so the fit keeps conductances down to -1 nS
CONDUCTANCE_FLOOR = 1e-9

# The column levels of the swing. At today's sizes the fits' chain tables put the settled column (chain
# current equal to Ib) at 0.17 to 0.29 V with the pixel at 0 V and 0.79 to 0.91 V with it at VRST, over
# the five corners, so this range covers the swing at every corner.
SWING_V = (0.15, 0.95)

# A fast EN edge leaves the switch's channel charge half on each terminal.
SPLIT = 0.5

# Each row is met with room to spare. On-resistance is kept to 90% of its limit for the contact and wire
# resistance of the extracted mux, which the fit leaves out. The pedestal is kept to half its limit because
# the estimate leaves out the EN to ENB skew and the split's dependence on edge rate. The review found that
# the edge rate alone moves a plain gate's pedestal by up to 15%, about 0.2 mV of its 1.4 mV.
RON_MARGIN = 0.9
PEDESTAL_MARGIN = 0.5

ROW_UNITS = {"mux_ron": {"kohm": 1e3, "ohm": 1.0}, "pedestal": {"mv": 1e-3, "uv": 1e-6, "v": 1.0}}


class MuxError(ValueError):
    pass


# fit tables

@dataclass(frozen=True)
class Device:
    w: float
    conductance: np.ndarray
    released: np.ndarray
    off: np.ndarray
    on: np.ndarray


@dataclass(frozen=True)
class Table:
    """The mux block of one corner's fit."""
    corner: str
    temp: float
    source: str
    length: float
    levels: np.ndarray
    models: dict
    devices: dict

    def device(self, kind, w):
        for device in self.devices[kind]:
            if abs(device.w - w) <= TOLERANCE_UM:
                return device
        widths = ", ".join(f"{device.w:g}" for device in self.devices[kind])
        raise MuxError(f"{self.source}: mux {kind} W {w:g} um is not on the fitted grid ({widths} um), "
                       f"and widths are never interpolated")

    def swing(self, swing=SWING_V):
        inside = (self.levels >= swing[0] - 1e-9) & (self.levels <= swing[1] + 1e-9)
        if not inside.any():
            raise MuxError(f"{self.source}: mux levels_v hold no level from {swing[0]:g} to {swing[1]:g} V")
        return inside


def _values(entry, key, size, where, positive=False, sign=None, floor=0.0):
    # with a sign, values down to floor on the wrong side of zero are kept
    if key not in entry:
        raise MuxError(f"{where} lacks {key!r}")
    value = entry[key]
    if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise MuxError(f"{where}: {key} must be a list of numbers")
    array = np.asarray(value, dtype=float)
    if array.size != size:
        raise MuxError(f"{where}: {key} has {array.size} values for {size} levels")
    if not np.all(np.isfinite(array)):
        raise MuxError(f"{where}: {key} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise MuxError(f"{where}: {key} must be positive")
    if sign and np.any(sign * array < -floor):
        raise MuxError(f"{where}: {key} must be {'negative' if sign < 0 else 'positive'} for this device")
    return array


def _number(entry, key, where):
    if key not in entry:
        raise MuxError(f"{where} lacks {key!r}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MuxError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_table(fit, corner, source):
    """The mux block of a fit file, checked, as a Table."""
    where = f"{source} (corner {corner.name})"
    if not isinstance(fit, dict) or fit.get("mux") is None:
        refused = [str(one) for one in fit.get("refused") or [] if str(one).startswith("mux")] if isinstance(fit, dict) else []
        reason = f" ({'; '.join(refused)})" if refused else "; run 'abbot-settle fit' again"
        raise MuxError(f"{where}: the fit has no mux block{reason}")
    block = fit["mux"]
    if not isinstance(block, dict):
        raise MuxError(f"{where}: mux must be a table")
    length = _number(block, "length_um", f"{where}: mux")
    if abs(length - LENGTH_UM) > TOLERANCE_UM:
        raise MuxError(f"{where}: mux length_um is {length:g}, and the mux devices are {LENGTH_UM:g} um long")
    count = len(block["levels_v"]) if isinstance(block.get("levels_v"), list) else 0
    levels = _values(block, "levels_v", count, f"{where}: mux")
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MuxError(f"{where}: mux levels_v must hold at least two levels in rising order")

    models, devices = {}, {}
    for kind in KINDS:
        part = block.get(kind)
        if not isinstance(part, dict):
            raise MuxError(f"{where}: mux lacks the {kind} table")
        if not isinstance(part.get("model"), str) or not part["model"]:
            raise MuxError(f"{where}: mux {kind} lacks 'model'")
        widths = part.get("widths")
        if not isinstance(widths, list) or not widths:
            raise MuxError(f"{where}: mux {kind} lacks 'widths'")
        models[kind] = part["model"]
        found = []
        for index, entry in enumerate(widths):
            if not isinstance(entry, dict):
                raise MuxError(f"{where}: mux {kind} widths[{index}] must be a table")
            w = _number(entry, "w", f"{where}: mux {kind} widths[{index}]")
            label = f"{where}: mux {kind} W {w:g} um"
            found.append(Device(
                w,
                _values(entry, "conductance_s", levels.size, label, sign=1, floor=CONDUCTANCE_FLOOR),
                _values(entry, "released_charge_c", levels.size, label, sign=-1 if kind == "nfet" else 1),
                _values(entry, "off_capacitance_f", levels.size, label, positive=True),
                _values(entry, "on_capacitance_f", levels.size, label, positive=True)))
        devices[kind] = tuple(found)
    return Table(corner.name, corner.temp, str(source), length, levels, models, devices)


# figures of one pair at one corner, per level

def dummy_width(w):
    return w / 2


def on_resistance(table, wn, wp):
    conductance = table.device("nfet", wn).conductance + table.device("pfet", wp).conductance
    if np.any(conductance <= 0):
        level = table.levels[np.argmax(conductance <= 0)]
        raise MuxError(f"{table.source}: mux nfet {wn:g} um and pfet {wp:g} um conduct nothing at {level:g} V")
    return 1 / conductance


def parasitic(table, wn, wp, dummies=True):
    """C_p, the capacitance that one idle channel puts on OUT: both switches off, both dummies on."""
    found = table.device("nfet", wn).off + table.device("pfet", wp).off
    if dummies:
        found = found + table.device("nfet", dummy_width(wn)).on + table.device("pfet", dummy_width(wp)).on
    return found


def pedestal(table, wn, wp, sample_cap, channels, dummies=True):
    """The step on OUT when EN falls, estimated at every level of the fit.

    SPLIT of the switches' released charge reaches OUT, and the dummies draw their own released charge from
    OUT as they turn on. OUT holds the sample capacitor and all of the channels, the enabled one included,
    since its switches are off and its dummies on by the time the step is read. The estimate leaves out the
    timing between the EN and ENB edges (a dummy that turns on late or early lets the switch charge
    through for a moment), the dependence of the split on the edge rate and on the impedance at COL, and
    mismatch between switch and dummy.
    """
    charge = SPLIT * (table.device("nfet", wn).released + table.device("pfet", wp).released)
    if dummies:
        charge = charge - table.device("nfet", dummy_width(wn)).released - table.device("pfet", dummy_width(wp)).released
    return charge / (sample_cap + channels * parasitic(table, wn, wp, dummies))


# the shared column buffer

def feedback_factor(c_fb, c_p, c_in, channels):
    """Equation 3: beta = C_fb / (2 C_fb + M C_p + C_in)."""
    return c_fb / (2 * c_fb + channels * c_p + c_in)


def loads(c_fb, c_p, c_in, c_out, c_adc, channels):
    """Equation 4: C_L1 and C_L2."""
    beta = feedback_factor(c_fb, c_p, c_in, channels)
    first = c_adc + c_out + c_in + channels * c_p
    second = c_adc + c_out + beta * (c_in + channels * c_p + c_fb)
    return first, second


def buffer_noise(c_fb, c_p, c_in, c_out, c_adc, channels, temp_c):
    """Equation 6: the input-referred noise power of the switched-capacitor buffer, in V^2."""
    if temp_c <= -273.15:
        raise MuxError(f"temperature {temp_c:g} C is not above absolute zero")
    beta = feedback_factor(c_fb, c_p, c_in, channels)
    first, second = loads(c_fb, c_p, c_in, c_out, c_adc, channels)
    kt = BOLTZMANN * (temp_c + 273.15)
    return 8 * kt / 3 * (1 / (beta * second) + (c_in + channels * c_p) ** 2 / (c_fb ** 2 * first))


# one pair over every corner

@dataclass(frozen=True)
class Corner:
    ron: float
    ron_level: float
    pedestal: float
    pedestal_level: float
    parasitic: float


@dataclass(frozen=True)
class Pair:
    nfet: float
    pfet: float
    corners: dict

    @property
    def area(self):
        # switches and dummies, in um^2
        return (self.nfet + self.pfet) * (1 + 0.5) * LENGTH_UM

    @property
    def parasitic(self):
        return max(one.parasitic for one in self.corners.values())

    def worst(self, figure):
        """The corner with the largest on-resistance or pedestal magnitude, and its figures."""
        name = max(self.corners, key=lambda corner: abs(getattr(self.corners[corner], figure)))
        return name, self.corners[name]


def corner_figures(table, wn, wp, sample_cap, channels):
    inside = table.swing()
    levels = table.levels[inside]
    ron = on_resistance(table, wn, wp)[inside]
    step = pedestal(table, wn, wp, sample_cap, channels)[inside]
    worst_ron = int(np.argmax(ron))
    worst_step = int(np.argmax(np.abs(step)))
    # the fit's levels are multiples of 25 mV that carry float rounding
    return Corner(float(ron[worst_ron]), round(float(levels[worst_ron]), 6), float(step[worst_step]),
                  round(float(levels[worst_step]), 6), float(parasitic(table, wn, wp)[inside].max()))


def assess(tables, wn, wp, sample_cap, channels):
    return Pair(wn, wp, {name: corner_figures(table, wn, wp, sample_cap, channels) for name, table in tables.items()})


def excess(pair, limits, margins=(RON_MARGIN, PEDESTAL_MARGIN)):
    """The larger of worst on-resistance and worst pedestal over their targets; at most 1 meets both."""
    ron_limit, pedestal_limit = limits
    ron = pair.worst("ron")[1].ron / (margins[0] * ron_limit)
    step = abs(pair.worst("pedestal")[1].pedestal) / (margins[1] * pedestal_limit)
    return max(ron, step)


@dataclass(frozen=True)
class Choice:
    pair: Pair
    reason: str
    margins_kept: bool
    misses: list


def choose(tables, sample_cap, channels, limits, pinned=None):
    """The switch pair over the grid, or with the pinned widths kept, and the predicted misses.

    Among the pairs that meet both rows with their margins at every corner, the least gate area wins, and
    then the least C_p. Where none does, the pair that comes nearest is taken.
    """
    pinned = pinned or {}
    widths = {kind: (pinned[kind],) if kind in pinned else SWITCH_WIDTHS[kind] for kind in KINDS}
    pairs = [assess(tables, wn, wp, sample_cap, channels) for wn in widths["nfet"] for wp in widths["pfet"]]
    meeting = [pair for pair in pairs if excess(pair, limits) <= 1]
    if meeting:
        best = min(meeting, key=lambda pair: (round(pair.area, 9), pair.parasitic))
        reason = (f"least gate area, then least C_p, of the {len(meeting)} of {len(pairs)} pairs that meet both rows "
                  f"with their margins at every corner")
    else:
        best = min(pairs, key=lambda pair: (excess(pair, limits), round(pair.area, 9), pair.parasitic))
        reason = (f"none of the {len(pairs)} pairs meets both rows with their margins at every corner; "
                  f"this one comes nearest")
    if pinned:
        reason = f"{' and '.join(SWITCH_ROLES[kind] for kind in KINDS if kind in pinned)} pinned; " + reason
    return Choice(best, reason, excess(best, limits) <= 1, misses(best, limits))


def misses(pair, limits):
    ron_limit, pedestal_limit = limits
    found = []
    label = f"mux nfet {pair.nfet:g} um, pfet {pair.pfet:g} um"
    corner, worst = pair.worst("ron")
    if worst.ron > ron_limit:
        found.append(f"mux_ron: {label}, {worst.ron / 1e3:.2f} kOhm at {worst.ron_level:g} V at {corner} "
                     f"predicted against at most {ron_limit / 1e3:g} kOhm")
    corner, worst = pair.worst("pedestal")
    if abs(worst.pedestal) > pedestal_limit:
        found.append(f"pedestal: {label}, {worst.pedestal * 1e3:+.3f} mV at {worst.pedestal_level:g} V at {corner} "
                     f"predicted against at most {pedestal_limit * 1e3:g} mV")
    return found


# the stage

def row_limits(limits):
    """The maxima of the mux_ron and pedestal rows, in ohms and volts."""
    found = []
    for name in ("mux_ron", "pedestal"):
        row = limits.row(name)
        if row.maximum is None:
            raise MuxError(f"{limits.path}: row {name} has no max")
        scale = ROW_UNITS[name].get(row.unit.lower())
        if scale is None:
            raise MuxError(f"{limits.path}: row {name} is in {row.unit!r}, not one of {', '.join(ROW_UNITS[name])}")
        found.append(row.maximum * scale)
    return tuple(found)


def _design_number(design, path, *keys):
    value = design
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise MuxError(f"{path}: the design lacks {'.'.join(keys)}; run 'abbot-settle size' again")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MuxError(f"{path}: {'.'.join(keys)} must be a positive number, not {value!r}")
    return float(value)


def pinned_widths(design, path):
    """The switch widths that the specification pins, checked against the fit's model and length."""
    pinned = design.get("pinned") or []
    if not isinstance(pinned, list):
        raise MuxError(f"{path}: pinned must be a list of roles")
    found = {}
    for kind, role in SWITCH_ROLES.items():
        if role not in pinned:
            continue
        device = design["devices"].get(role)
        if not isinstance(device, dict):
            raise MuxError(f"{path}: {role} is pinned but not among the devices")
        found[kind] = _design_number(design, path, "devices", role, "w")
        length = _design_number(design, path, "devices", role, "l")
        if abs(length - LENGTH_UM) > TOLERANCE_UM:
            raise MuxError(f"{path}: pinned {role} has L {length:g} um, and the mux fit holds L {LENGTH_UM:g} um only")
    return found


def load_fits(design, limits, folder=FIT_FOLDER):
    from . import fit
    found = {}
    for corner in limits.corners:
        path = fit.corner_path(corner.name, folder)
        try:
            data = fit.load_mux(corner, design["kit"], folder)
        except fit.FitError as error:
            raise MuxError(f"corner {corner.name}: {error}") from None
        found[corner.name] = read_table(data, corner, path)
    return found


def fitted_models(tables, design, path, pinned):
    """The one model of each kind that every corner's fit holds, which a pinned switch must use."""
    found = {}
    for kind in KINDS:
        models = {table.models[kind] for table in tables.values()}
        if len(models) != 1:
            raise MuxError(f"the fits name more than one mux {kind} model: {', '.join(sorted(models))}")
        found[kind] = models.pop()
        role = SWITCH_ROLES[kind]
        if kind in pinned and design["devices"][role].get("model") != found[kind]:
            raise MuxError(f"{path}: pinned {role} is {design['devices'][role].get('model')!r}, and the mux fit "
                           f"holds {found[kind]} only")
    return found


def buffer_figures(design, path, table, pair):
    c_fb = _design_number(design, path, "devices", "sample_cap", "capacitance")
    c_in, c_out, c_adc = (_design_number(design, path, "column_buffer", key) for key in ("c_in", "c_out", "c_adc"))
    c_p = pair.corners[table.corner].parasitic
    channels = design["columns"]
    power = buffer_noise(c_fb, c_p, c_in, c_out, c_adc, channels, table.temp)
    return {"beta": feedback_factor(c_fb, c_p, c_in, channels), "noise_v": math.sqrt(power)}


def run(design_path=design_file.DESIGN, limits_path=LIMITS, folder=FIT_FOLDER, load=None):
    """Choose the mux pair for the design file and write it back with its figures and predicted misses.

    load(design, limits, folder) gives each corner's Table, by default from the fit files.
    """
    design = design_file.read(design_path)
    limits = spec.read_limits(limits_path)
    rows = row_limits(limits)
    channels = design["columns"]
    if isinstance(channels, bool) or not isinstance(channels, int) or channels < 1:
        raise MuxError(f"{design_path}: columns must be a positive whole number, not {channels!r}")
    sample_cap = _design_number(design, design_path, "devices", "sample_cap", "capacitance")
    for key in ("c_in", "c_out", "c_adc"):
        _design_number(design, design_path, "column_buffer", key)
    pinned = pinned_widths(design, design_path)

    tables = (load or load_fits)(design, limits, folder)
    models = fitted_models(tables, design, design_path, pinned)
    choice = choose(tables, sample_cap, channels, rows, pinned)
    pair = choice.pair

    for role, (kind, fraction) in ROLES.items():
        w = pair.nfet if kind == "nfet" else pair.pfet
        design["devices"][role] = {"model": models[kind], "w": w * fraction, "l": LENGTH_UM}
    previous = (design.get("mux") or {}).get("misses", [])
    design["misses"] = [miss for miss in design.get("misses", []) if miss not in previous] + choice.misses
    design["mux"] = {
        "nfet_w": pair.nfet,
        "pfet_w": pair.pfet,
        "reason": choice.reason,
        "margins": {"mux_ron": RON_MARGIN, "pedestal": PEDESTAL_MARGIN, "kept": choice.margins_kept},
        "swing_v": list(SWING_V),
        "split": SPLIT,
        "gate_area_um2": pair.area,
        "corners": {name: {"ron_ohm": one.ron, "ron_level_v": one.ron_level,
                           "pedestal_v": one.pedestal, "pedestal_level_v": one.pedestal_level,
                           "parasitic_f": one.parasitic,
                           **buffer_figures(design, design_path, tables[name], pair)}
                    for name, one in pair.corners.items()},
        "misses": choice.misses,
    }
    design_file.write(design, design_path)
    return design
