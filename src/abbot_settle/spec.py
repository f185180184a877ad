"""The design specification (YAML) and the locked limits file (TOML)."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import yaml

from . import kit

ROLES = ("follower", "row_select", "reset", "photodiode", "column_bias", "bias_reference")
# the mux switches may be pinned; otherwise the mux stage chooses them
MUX_ROLES = ("mux_nfet", "mux_pfet")
ROLE_KIND = {role: "diode" if role == "photodiode" else "nfet" for role in ROLES} | {"mux_nfet": "nfet", "mux_pfet": "pfet"}
MUX_MODELS = {"mux_nfet": "sky130_fd_pr__nfet_01v8_lvt", "mux_pfet": "sky130_fd_pr__pfet_01v8_lvt"}
MUX_LENGTH = 0.35
MUX_NFET_MIN_W = 0.84
# the enable inverter of every mux channel, the same at every size of the slice
ENABLE_INVERTER = {"inverter_nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15},
                   "inverter_pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": 0.84, "l": 0.15}}
TOP_KEYS = {"cell", "kit", "limits", "columns", "margin", "devices", "operating_point", "column_buffer"}
DEVICE_KEYS = {"model", "w", "l"}
OPERATING_KEYS = {"vrst", "ibias"}
# the roles whose size the search chooses unless the specification pins it; the reference takes the column
# bias's size
SEARCHED = ("follower", "row_select", "column_bias", "bias_reference")
BUFFER_KEYS = ("c_in", "c_out", "c_adc")

# mantissa, exponent and at most one SPICE scale factor, with m for milli and meg for mega
NUMBER = re.compile(r"(?P<mantissa>[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+))(?:e(?P<exponent>[+-]?[0-9]+))?(?P<scale>meg|[fpnumk])?",
                    re.IGNORECASE | re.ASCII)
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}


class SpecError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)


@dataclass
class Limits:
    path: Path
    kit: str
    corners: list
    rows: dict

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.path}: no row {name!r}")
        return self.rows[name]


@dataclass
class Spec:
    path: Path
    cell: str
    kit: str
    columns: int
    devices: dict
    operating_point: dict
    column_buffer: dict
    limits: Limits = field(repr=False)
    margin: float = 0.0
    pinned: frozenset = frozenset()


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"limits file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None

    corners = []
    for where, one in _entries(data, "corner", path):
        _require(one, ("name", "process", "vdd", "temp"), where)
        corners.append(Corner(str(one["name"]), str(one["process"]), _limit(one, "vdd", where), _limit(one, "temp", where)))

    rows = {}
    for where, one in _entries(data, "spec", path):
        _require(one, ("name", "figure"), where)
        for key in ("min", "max"):
            if key in one:
                _limit(one, key, where)
        samples = one.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{where}: samples must be a whole number of at least 0, not {samples!r}")
        at = one.get("at", {})
        if not isinstance(at, dict):
            raise SpecError(f"{where}: at must be a table of conditions, not {at!r}")
        conditions = {key: _condition(at, key, f"{where}: at") for key in at}
        name = str(one["name"])
        rows[name] = Row(name, str(one["figure"]), one.get("min"), one.get("max"), one.get("unit", ""),
                         bool(one.get("stretch", False)), samples, conditions)

    return Limits(path, data.get("kit", ""), corners, rows)


def _entries(data, table, path):
    entries = data.get(table)
    if not entries:
        raise SpecError(f"{path}: no [[{table}]] entry, and the limits file needs at least one")
    if not isinstance(entries, list):
        raise SpecError(f"{path}: {table} must be written as [[{table}]] tables")
    for index, one in enumerate(entries, 1):
        if not isinstance(one, dict):
            raise SpecError(f"{path}: {table} {index} must be a table, not {one!r}")
        name = one.get("name")
        yield f"{path}: {table} {index}" + (f" ({name})" if isinstance(name, str) else ""), one


def _require(entry, keys, where):
    if missing := [key for key in keys if key not in entry]:
        raise SpecError(f"{where} lacks {missing[0]!r}")


def _condition(entry, key, where):
    """A number, or the tuple of numbers of a condition that signoff runs at each value."""
    value = entry[key]
    if isinstance(value, list):
        if not value:
            raise SpecError(f"{where}: {key} is an empty list")
        return tuple(_limit({key: one}, key, where) for one in value)
    return _limit(entry, key, where)


def _limit(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def number(value):
    """The value of a YAML number, or of a string such as 2e-6 or 1.3u; None for anything else."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        try:
            result = float(value)
        except OverflowError:
            return None
    elif isinstance(value, str) and (match := NUMBER.fullmatch(value)):
        # scaled in decimal, so that 1.3u and 1300n give exactly the float of 1.3e-6
        try:
            exponent = int(match["exponent"] or 0) + SCALES.get((match["scale"] or "").lower(), 0)
            result = float(Decimal(f"{match['mantissa']}e{exponent}"))
        except (ValueError, ArithmeticError):
            return None
    else:
        return None
    return result if math.isfinite(result) else None


def _number(value, where):
    result = number(value)
    if result is None:
        raise SpecError(f"{where} must be a number, not {value!r}")
    return result


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: the specification must be a mapping")
    if unknown := set(data) - TOP_KEYS:
        raise SpecError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    if missing := sorted(TOP_KEYS - set(data)):
        raise SpecError(f"{path}: missing key {missing[0]!r}")

    kit_name = str(data["kit"])
    try:
        kit.kit_path(kit_name)
    except kit.KitError as error:
        raise SpecError(f"{path}: {error}") from None

    if not isinstance(data["limits"], str) or not data["limits"]:
        raise SpecError(f"{path}: limits must be the path of the limits file, not {data['limits']!r}")
    if not isinstance(data["cell"], str) or not data["cell"].isidentifier():
        raise SpecError(f"{path}: cell must be a cell name, not {data['cell']!r}")
    limits_path = Path(data["limits"])
    if not limits_path.is_absolute():
        limits_path = Path.cwd() / limits_path
    limits = read_limits(limits_path)
    if limits.kit and limits.kit != kit_name:
        raise SpecError(f"{path}: kit {kit_name!r} differs from the limits file's {limits.kit!r}")

    columns = number(data["columns"])
    if columns is None or not columns.is_integer() or columns < 1:
        raise SpecError(f"{path}: columns must be a positive whole number, not {data['columns']!r}")
    columns = int(columns)

    devices = data["devices"]
    if not isinstance(devices, dict):
        raise SpecError(f"{path}: devices must be a mapping")
    if unknown := set(devices) - set(ROLES) - set(MUX_ROLES):
        raise SpecError(f"{path}: unknown device {sorted(unknown)[0]!r}")
    if missing := [role for role in ROLES if role not in devices]:
        raise SpecError(f"{path}: device {missing[0]!r} is not given")
    checked = {}
    for role in ROLES + tuple(role for role in MUX_ROLES if role in devices):
        entry = devices[role]
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: device {role} must be a mapping")
        if unknown := set(entry) - DEVICE_KEYS:
            raise SpecError(f"{path}: device {role}: unknown key {sorted(unknown)[0]!r}")
        if "model" not in entry:
            raise SpecError(f"{path}: device {role}: missing key 'model'")
        if role in SEARCHED and not {"w", "l"} & set(entry):
            try:
                found = kit.device(kit_name, str(entry["model"]))
            except kit.KitError as error:
                raise SpecError(f"{path}: {error}") from None
            if found.kind != ROLE_KIND[role]:
                raise SpecError(f"{path}: device {role} needs a model of kind {ROLE_KIND[role]}, and {found.name} is of kind {found.kind}")
            checked[role] = {"model": str(entry["model"])}
            continue
        if missing := sorted(DEVICE_KEYS - set(entry)):
            free = " (a searched device is pinned by both W and L, or left to the search by neither)" if role in SEARCHED else ""
            raise SpecError(f"{path}: device {role}: missing key {missing[0]!r}{free}")
        w = _number(entry["w"], f"{path}: device {role}: w")
        l = _number(entry["l"], f"{path}: device {role}: l")
        try:
            found = kit.device(kit_name, str(entry["model"]))
            found.check(w, l, f"device {role}")
        except kit.KitError as error:
            raise SpecError(f"{path}: {error}") from None
        if found.kind != ROLE_KIND[role]:
            raise SpecError(f"{path}: device {role} needs a model of kind {ROLE_KIND[role]}, and {found.name} is of kind {found.kind}")
        if role in MUX_ROLES:
            _check_mux(path, role, str(entry["model"]), w, l)
        checked[role] = {"model": str(entry["model"]), "w": w, "l": l}

    bias, reference = checked["column_bias"], checked["bias_reference"]
    if ("w" in bias) != ("w" in reference) and "w" in reference:
        raise SpecError(f"{path}: device bias_reference is pinned and column_bias is not; the reference takes the "
                        f"column bias's size")
    if "w" in bias and "w" in reference and (bias["w"], bias["l"]) != (reference["w"], reference["l"]):
        raise SpecError(f"{path}: device bias_reference ({reference['w']:g}/{reference['l']:g} um) must take the "
                        f"column bias's size ({bias['w']:g}/{bias['l']:g} um)")
    if "w" in bias and "w" not in reference:
        checked["bias_reference"] = {**reference, "w": bias["w"], "l": bias["l"]}
    pinned = {role for role in SEARCHED if "w" in devices[role]} | {role for role in MUX_ROLES if role in devices}

    point = data["operating_point"] if data["operating_point"] is not None else {}
    if not isinstance(point, dict):
        raise SpecError(f"{path}: operating_point must be a mapping")
    if unknown := set(point) - OPERATING_KEYS:
        raise SpecError(f"{path}: operating_point: unknown key {sorted(unknown)[0]!r}")
    operating = {}
    vdd = min(corner.vdd for corner in limits.corners)
    if "vrst" in point:
        vrst = _number(point["vrst"], f"{path}: operating_point: vrst")
        if not 0 < vrst < vdd:
            raise SpecError(f"{path}: operating_point: vrst {vrst} V must lie between 0 and {vdd} V")
        operating["vrst"] = vrst
    if "ibias" in point:
        ibias = _number(point["ibias"], f"{path}: operating_point: ibias")
        if not 0 < ibias < 1e-3:
            raise SpecError(f"{path}: operating_point: ibias {ibias} A must lie between 0 and 0.001 A (the value is in amperes)")
        operating["ibias"] = ibias
    pinned |= set(operating)

    margin = number(data["margin"])
    if margin is None or not 0 <= margin < 1:
        raise SpecError(f"{path}: margin must be a fraction of each limit from 0 up to 1, not {data['margin']!r}")

    buffer = data["column_buffer"]
    if not isinstance(buffer, dict):
        raise SpecError(f"{path}: column_buffer must be a mapping")
    if unknown := set(buffer) - set(BUFFER_KEYS):
        raise SpecError(f"{path}: column_buffer: unknown key {sorted(unknown)[0]!r}")
    if missing := [key for key in BUFFER_KEYS if key not in buffer]:
        raise SpecError(f"{path}: column_buffer: missing key {missing[0]!r}")
    capacitances = {}
    for key in BUFFER_KEYS:
        value = _number(buffer[key], f"{path}: column_buffer: {key}")
        if not 0 < value < 1e-9:
            raise SpecError(f"{path}: column_buffer: {key} {value} F must lie between 0 and 1 nF (the value is in farads)")
        capacitances[key] = value

    return Spec(path, str(data["cell"]), kit_name, columns, checked, operating, capacitances, limits, margin,
                frozenset(pinned))


def _check_mux(path, role, model, w, l):
    if model != MUX_MODELS[role]:
        raise SpecError(f"{path}: device {role} must be {MUX_MODELS[role]}, not {model}")
    if abs(l - MUX_LENGTH) > kit.TOLERANCE_UM:
        raise SpecError(f"{path}: device {role} must have L {MUX_LENGTH} um, not {l:g} um")
    if role == "mux_nfet" and w < MUX_NFET_MIN_W - kit.TOLERANCE_UM:
        raise SpecError(f"{path}: device mux_nfet needs W of at least {MUX_NFET_MIN_W} um, since its half-size dummy "
                        f"has no model under 0.42 um, not {w:g} um")
