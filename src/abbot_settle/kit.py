"""Process kits and their device models, read from the files under PDK_ROOT."""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A"}
MODEL_FILES = ("combined/continuous/models_fet.spice", "combined/continuous/models_diodes.spice")
TOLERANCE_UM = 1e-6


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        return (self.lmin - TOLERANCE_UM <= l <= self.lmax + TOLERANCE_UM
                and self.wmin - TOLERANCE_UM <= w <= self.wmax + TOLERANCE_UM)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    bins: tuple = ()

    def check(self, w, l, role):
        if w <= 0 or l <= 0:
            raise KitError(f"{role}: {self.name} needs a positive size, not W {w} um L {l} um")
        if self.kind == "diode":
            return
        if not any(one.holds(w, l) for one in self.bins):
            raise KitError(f"{role}: {self.name} has no model bin for W {w:g} um L {l:g} um "
                           f"(L {self.l_range[0]:g} to {self.l_range[1]:g} um, W from {self.w_range[0]:g} um)")

    @property
    def l_range(self):
        return min(one.lmin for one in self.bins), max(one.lmax for one in self.bins)

    @property
    def w_range(self):
        return min(one.wmin for one in self.bins), max(one.wmax for one in self.bins)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root.strip():
        raise KitError(f"set PDK_ROOT to the folder that holds the {', '.join(sorted(KITS.values()))} kit "
                       "(PDK_ROOT is unset or empty)")
    return Path(root)


def kit_path(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not known; this tool serves {', '.join(sorted(KITS))}")
    path = pdk_root() / KITS[kit] / "libs.tech"
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed: {path} does not exist")
    return path


def model_library(kit):
    return kit_path(kit) / "combined" / "sky130.lib.spice"


def devices(kit):
    """Every subcircuit device of the kit, with the union of its model bins in um."""
    return _devices_under(kit, kit_path(kit))


# cached by the kit's folder, so that PDK_ROOT is looked up and checked on every call
@functools.cache
def _devices_under(kit, root):
    found = {}
    for relative in MODEL_FILES:
        path = root / relative
        if not path.is_file():
            raise KitError(f"kit {kit!r} lacks its model file {path}")
        found.update(_read_models(path.read_text(errors="replace")))
    return found


def _read_models(text):
    found = {}
    bins = {}
    subckt = None
    model_of = {}
    for line in text.split("\n"):
        if match := re.match(r"(?i)\.subckt\s+(sky130_fd_pr__\S+)", line):
            subckt = match[1]
            found[subckt] = "diode" if "diode" in subckt else "pfet" if "pfet" in subckt else "nfet"
            continue
        if subckt and (match := re.match(r"(?i)[md]\S*\s+(?:\S+\s+){2,4}?(\w+)\s+(?:l|area)\s*=", line)):
            model_of.setdefault(subckt, match[1].lower())
        if line.lower().startswith(".ends"):
            subckt = None
    current = None
    for line in text.split("\n"):
        if match := re.match(r"(?i)\.model\s+(\S+?)(?:\.\d+)?\s+[np]mos", line):
            current = match[1].lower()
            bins.setdefault(current, []).append({})
            continue
        if current and line.startswith("+"):
            for key, value in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", line):
                bins[current][-1][key.lower()] = float(value) * 1e6
        elif not line.startswith("+"):
            current = None
    devices_found = {}
    for name, kind in found.items():
        ranges = tuple(Bin(one["lmin"], one["lmax"], one["wmin"], one["wmax"]) for one in bins.get(model_of.get(name, ""), [])
                       if len(one) == 4)
        if kind != "diode" and not ranges:
            continue
        devices_found[name] = Device(name, kind, ranges)
    return devices_found


def device(kit, name):
    known = devices(kit)
    if name not in known:
        raise KitError(f"device {name!r} is not in kit {kit!r}")
    return known[name]


TECH_FILE = "magic/sky130A.tech"
WIRE_LAYERS = ("locali", "metal1", "metal2", "metal3", "metal4", "metal5")


def wire_capacitance(kit):
    """Area (aF/um2) and perimeter (aF/um) capacitance to substrate of each routing layer, from the nominal
    style of the kit's Magic extraction rules."""
    path = kit_path(kit) / TECH_FILE
    if not path.is_file():
        raise KitError(f"kit {kit!r} lacks its Magic technology file {path}")
    return _read_wire_capacitance(path.read_text(errors="replace"), path)


def _read_wire_capacitance(text, path):
    found = {}
    section, nominal = None, True
    for line in text.split("\n"):
        words = line.split("#", 1)[0].split()
        if len(words) == 1 and line == words[0]:
            section = None if words[0] == "end" else words[0]
            continue
        # a variants line opens a block that holds for the styles it names; () is the nominal one
        if section == "extract" and words and words[0] == "variants":
            nominal = "()" in "".join(words[1:]).split(",")
            continue
        if section != "extract" or not nominal:
            continue
        if len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter") and words[2] in WIRE_LAYERS:
            try:
                value = float(words[3])
            except ValueError:
                raise KitError(f"{path}: {words[0]} of {words[2]} is not a number: {words[3]!r}") from None
            found.setdefault(words[2], {}).setdefault("area" if words[0] == "defaultareacap" else "perimeter", value)
    for layer in WIRE_LAYERS:
        if set(found.get(layer, {})) != {"area", "perimeter"}:
            raise KitError(f"{path}: no defaultareacap and defaultperimeter for {layer}")
    return found
