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

# The charge that leaves a conducting channel goes half to each terminal, and the switch that still conducts
# then carries charge between OUT and the column.
SPLIT = 0.5

# EN falls linearly over the edge of benches/inject.sp, and the estimate follows it in this many steps.
EN_EDGE_S = 1e-9
EDGE_STEPS = 400

# Each row is met with room to spare. On-resistance is kept to 90% of its limit for the contact and wire
# resistance of the extracted mux, which the fit leaves out. The pedestal is kept to half its limit for what
# its estimate leaves out: the wiring that couples EN and ENB to OUT, and mismatch between a switch and its
# dummies (doc/mux.rst, Results).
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
    overlap: float
    # drain current noise over 4kT gds, at the widths that the mux deck sweeps for noise
    thermal_factor: float = None


@dataclass(frozen=True)
class Table:
    """The mux block of one corner's fit."""
    corner: str
    temp: float
    vdd: float
    source: str
    length: float
    levels: np.ndarray
    models: dict
    devices: dict
    inverter_input: np.ndarray
    inverter_output: np.ndarray

    def inverted(self, enable):
        """ENB from EN through the enable inverter's transfer curve."""
        return np.interp(enable, self.inverter_input, self.inverter_output)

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
                _values(entry, "on_capacitance_f", levels.size, label, positive=True),
                _number(entry, "overlap_f", label),
                _number(entry["noise"], "thermal_factor", f"{label} noise") if entry.get("noise") else None))
        devices[kind] = tuple(found)
    return Table(corner.name, corner.temp, corner.vdd, str(source), length, levels, models, devices,
                 *read_inverter(block, corner.vdd, where))


def read_inverter(block, vdd, where):
    """The enable inverter's transfer curve from the mux block, input from 0 V to the corner's vdd, output
    falling."""
    part = block.get("inverter")
    if not isinstance(part, dict):
        raise MuxError(f"{where}: mux lacks the enable inverter; run 'abbot-settle fit' again")
    count = len(part["input_v"]) if isinstance(part.get("input_v"), list) else 0
    vin = _values(part, "input_v", count, f"{where}: mux inverter")
    vout = _values(part, "output_v", count, f"{where}: mux inverter")
    if vin.size < 3 or np.any(np.diff(vin) <= 0) or abs(vin[0]) > 1e-9 or abs(vin[-1] - vdd) > 1e-9:
        raise MuxError(f"{where}: mux inverter input_v must rise from 0 V to the corner's {vdd:g} V in at least "
                       f"three steps")
    if vout[0] <= vout[-1]:
        raise MuxError(f"{where}: mux inverter output_v does not fall from {vout[0]:g} V")
    return vin, vout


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


@dataclass(frozen=True)
class Load:
    """What OUT and the column hold: the sample capacitor, the number of channels on OUT and the column load."""
    sample_cap: float
    channels: int
    column_cap: float


@dataclass(frozen=True)
class Channel:
    """One device of a channel at every level: its fully-on conductance and channel charge (negative for the
    nfet), the overdrive at which it is fully on, and its overlap capacitance per terminal."""
    conductance: np.ndarray
    charge: np.ndarray
    overdrive: np.ndarray
    overlap: float
    kind: str

    def fraction(self, gate, vdd):
        """The share of the fully-on channel that is left at this gate voltage, at every level."""
        if self.kind == "nfet":
            return np.clip((gate - (vdd - self.overdrive)) / self.overdrive, 0.0, None)
        return np.clip((self.overdrive - gate) / self.overdrive, 0.0, None)


def channel_device(table, kind, w):
    """The fit's device at width w as a Channel.

    The released charge holds the channel and the two overlaps, which the gate moves by vdd. What is left is
    the channel charge, and that over the channel capacitance (on capacitance less both off capacitances) is
    the overdrive. A level where the device has no channel, even fully on, keeps neither charge nor
    conductance.
    """
    device = table.device(kind, w)
    sign = -1.0 if kind == "nfet" else 1.0
    charge = device.released - sign * 2 * device.overlap * table.vdd
    capacitance = device.on - 2 * device.off
    present = (capacitance > 0) & (sign * charge > 0)
    overdrive = np.where(present, np.abs(charge) / np.where(present, capacitance, 1.0), 1.0)
    return Channel(np.where(present, np.maximum(device.conductance, 0.0), 0.0), np.where(present, charge, 0.0),
                   overdrive, device.overlap, kind)


def pedestal(table, wn, wp, load, dummies=True, edge=EN_EDGE_S, steps=EDGE_STEPS):
    """The step on OUT when EN falls, estimated at every level of the fit.

    EN falls linearly over edge and ENB follows it through the enable inverter's transfer curve, so the
    switch nfet and the dummy pfet move with EN and the switch pfet and the dummy nfet with ENB. A device's
    channel charge and conductance scale with its overdrive. The charge that a switch channel gives up goes
    half to each terminal, and the conductance left in the switches carries charge between OUT and the
    column, which holds the column load; a dummy takes its channel charge from OUT alone. Each gate couples its
    edge through its overlaps. OUT holds the sample capacitor and all of the channels. The follower that
    drives the column, wiring coupling and mismatch are left out.
    """
    vdd = table.vdd
    switch = (channel_device(table, "nfet", wn), channel_device(table, "pfet", wp))
    # the dummy nfet is gated by ENB and the dummy pfet by EN, the other way round from the switches
    dummy = (channel_device(table, "pfet", dummy_width(wp)), channel_device(table, "nfet", dummy_width(wn))) if dummies else ()
    c_out = load.sample_cap + load.channels * parasitic(table, wn, wp, dummies)
    column_cap = load.column_cap
    series = c_out * column_cap / (c_out + column_cap)

    # every step's ends and middle, time down the rows and level across
    times = np.linspace(0.0, edge, 2 * steps + 1)
    enable = vdd * (1 - times / edge)
    gates = (enable[:, None], table.inverted(enable)[:, None])
    zero = np.zeros((times.size, table.levels.size))
    switch_charge = sum((one.charge * one.fraction(gate, vdd) for one, gate in zip(switch, gates)), zero)
    dummy_charge = sum((one.charge * one.fraction(gate, vdd) for one, gate in zip(dummy, gates)), zero)
    switch_overlap = sum((one.overlap * gate for one, gate in zip(switch, gates)), zero)
    dummy_overlap = sum((2 * one.overlap * gate for one, gate in zip(dummy, gates)), zero)
    conductance = sum((one.conductance * one.fraction(gate, vdd) for one, gate in zip(switch, gates)), zero)

    def step(values):
        return values[2::2] - values[:-2:2]

    released = -SPLIT * step(switch_charge)
    to_out = (released - step(dummy_charge) + step(switch_overlap) + step(dummy_overlap)) / c_out
    to_column = (released + step(switch_overlap)) / column_cap
    # the conductance at mid-step relaxes OUT toward the column and keeps their charge
    decay = np.exp(-conductance[1::2] * (edge / steps) / series)

    out = np.zeros_like(table.levels)
    column = np.zeros_like(table.levels)
    for index in range(steps):
        out = out + to_out[index]
        column = column + to_column[index]
        total = c_out * out + column_cap * column
        difference = (out - column) * decay[index]
        out = (total + column_cap * difference) / (c_out + column_cap)
        column = out - difference
    return out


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


def corner_figures(table, wn, wp, load):
    inside = table.swing()
    levels = table.levels[inside]
    ron = on_resistance(table, wn, wp)[inside]
    step = pedestal(table, wn, wp, load)[inside]
    worst_ron = int(np.argmax(ron))
    worst_step = int(np.argmax(np.abs(step)))
    # the fit's levels are multiples of 25 mV that carry float rounding
    return Corner(float(ron[worst_ron]), round(float(levels[worst_ron]), 6), float(step[worst_step]),
                  round(float(levels[worst_step]), 6), float(parasitic(table, wn, wp)[inside].max()))


def assess(tables, wn, wp, load):
    return Pair(wn, wp, {name: corner_figures(table, wn, wp, load) for name, table in tables.items()})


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


def choose(tables, load, limits, pinned=None):
    """The switch pair over the grid, or with the pinned widths kept, and the predicted misses.

    Among the pairs that meet both rows with their margins at every corner, the least gate area wins, and
    then the least C_p. Where none does, the pair that comes nearest is taken.
    """
    pinned = pinned or {}
    widths = {kind: (pinned[kind],) if kind in pinned else SWITCH_WIDTHS[kind] for kind in KINDS}
    pairs = [assess(tables, wn, wp, load) for wn in widths["nfet"] for wp in widths["pfet"]]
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


def column_load(limits):
    """The column load, in farads, at which the pedestal row is read."""
    row = limits.row("pedestal")
    value = row.at.get("ccol")
    if isinstance(value, bool) or not isinstance(value, float) or not value > 0:
        raise MuxError(f"{limits.path}: row pedestal must give one positive ccol under at, not {value!r}")
    return value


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
    column_cap = column_load(limits)
    channels = design["columns"]
    if isinstance(channels, bool) or not isinstance(channels, int) or channels < 1:
        raise MuxError(f"{design_path}: columns must be a positive whole number, not {channels!r}")
    sample_cap = _design_number(design, design_path, "devices", "sample_cap", "capacitance")
    for key in ("c_in", "c_out", "c_adc"):
        _design_number(design, design_path, "column_buffer", key)
    pinned = pinned_widths(design, design_path)

    tables = (load or load_fits)(design, limits, folder)
    models = fitted_models(tables, design, design_path, pinned)
    choice = choose(tables, Load(sample_cap, channels, column_cap), rows, pinned)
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
        "en_edge_s": EN_EDGE_S,
        "column_cap_f": column_cap,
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
