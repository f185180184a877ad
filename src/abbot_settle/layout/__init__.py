"""Magic Tcl for the readout slice: devices from magic::gencell, wires, vias and taps painted."""

import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .. import kit
from ..design import read as read_design
from .geometry import Diode, Mosfet, Rect

TCL = Path("build/layout/readout_slice.tcl")
GDS = Path("build/gds/readout_slice.gds")
LOG = Path("build/layout/magic.log")
PITCH_UM = 10.0
VIA1 = 0.26
VIA2 = 0.28
VIA1_PAD = 0.32
VIA2_PAD = 0.37
WIRE = 0.3
STUB = 0.26

# device rows and rails, bottom to top (centre y, um); the pixel wire crosses no rail, since
# an RST rail over it couples the falling reset edge onto the photodiode node
ROWS = {
    "reference": 2.0,
    "vss": 5.0,
    "ibias": 6.5,
    "bias": 9.5,
    "row_select": 13.5,
    "sel": 15.3,
    "vdd": 16.6,
    "follower": 19.0,
    "photodiode": 23.0,
    "reset": 26.5,
    "rst": 28.5,
    "vrst": 29.5,
}
RAIL_WIDTH = {"vss": 1.0, "vdd": 1.0, "ibias": 0.5, "sel": 0.5, "rst": 0.5, "vrst": 0.5}
RAIL_PORT = {"vdd": "VDD", "vss": "VSS", "vrst": "VRST", "rst": "RST", "sel": "SEL", "ibias": "IBIAS"}
PORTS = ["VDD", "VSS", "VRST", "RST", "SEL", "IBIAS"]

# instance name prefixes, for naming a device that Magic's generator clamped
INSTANCE_ROLES = {"pd": "photodiode", "rst": "reset", "fol": "follower", "sel": "row_select", "bias": "column_bias",
                  "ref": "bias_reference", "mn": "mux_nfet", "mp": "mux_pfet", "dn": "mux_dummy_nfet",
                  "dp": "mux_dummy_pfet", "in": "inverter_nfet", "ip": "inverter_pfet", "cs": "sample_cap"}

# what the check procedures of sky130A.tcl (mos_check, cap_check, diode_check) print to stderr when they
# replace a size or setting that the generator cannot draw
CLAMPS = re.compile(r"must be (>=|<=|<|an integer|numeric|at least)|can't be more than|may need to be reduced")
MARKER = "drawing "


class LayoutError(RuntimeError):
    pass


def column_ports(columns):
    return [f"COL[{index}]" for index in range(columns)]


class Script:
    def __init__(self, cell):
        self.cell = cell
        self.lines = [f"load {cell} -force", "units microns", "box 0 0 0 0"]
        self.count = 0
        self.mux = None
        self.shapes = []
        self.current_net = None

    @contextmanager
    def net(self, name):
        """Record what is painted inside as wiring of the net name."""
        outer, self.current_net = self.current_net, name
        try:
            yield
        finally:
            self.current_net = outer

    def paint(self, layer, rect):
        self.lines.append(f"box {rect.x0:.3f} {rect.y0:.3f} {rect.x1:.3f} {rect.y1:.3f}")
        self.lines.append(f"paint {layer}")
        if self.current_net:
            self.shapes.append((self.current_net, layer, rect))

    def square(self, layer, x, y, size):
        self.paint(layer, Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def via1(self, x, y):
        # pads first, since the via's own metal keeps only 0.055 um around the cut
        self.square("metal1", x, y, VIA1_PAD)
        self.square("metal2", x, y, VIA1_PAD)
        self.square("via1", x, y, VIA1)

    def via2(self, x, y):
        self.square("metal2", x, y, VIA2_PAD)
        self.square("metal3", x, y, VIA2_PAD)
        self.square("via2", x, y, VIA2)

    def vertical(self, layer, x, y0, y1, width=WIRE):
        low, high = sorted((y0, y1))
        self.paint(layer, Rect(x - width / 2, low - width / 2, x + width / 2, high + width / 2))

    def horizontal(self, layer, y, x0, x1, height=STUB):
        low, high = sorted((x0, x1))
        self.paint(layer, Rect(low, y - height / 2, high, y + height / 2))

    def device(self, generator, name, x, y, parameters):
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        # the marker goes to stderr with the generator's own warnings, so that the log shows which device they are for
        self.lines += [
            f'puts stderr "{MARKER}{name}"',
            "box 0 0 0 0",
            f"magic::gencell sky130::{generator} {name} {words}",
            f"select cell {name}",
            "set bounds [box values]",
            f"move to [expr {{{x} - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}}] "
            f"[expr {{{y} - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}}]",
            "select clear",
        ]
        self.count += 1

    def port(self, name, layer, rect, index):
        self.lines.append(f"box {rect.x0:.3f} {rect.y0:.3f} {rect.x1:.3f} {rect.y1:.3f}")
        self.lines.append(f"label {{{name}}} c {layer}")
        self.lines.append(f"port make {index}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def mosfet_parameters(device):
    return {"w": device["w"], "l": device["l"], "nf": 1, "guard": 0}


def gate_via(script, device, x, y, side):
    """A via1 on a gate pad, flush with the pad's outer edge so that it keeps clear of the stripes."""
    pad = device.gate_pad(side).moved(x, y)
    if side == "top":
        via_y = pad.y0 + VIA1_PAD / 2
    else:
        via_y = pad.y1 - VIA1_PAD / 2
    script.via1(x, via_y)
    return via_y


def spare_pad(script, device, x, y, side):
    """Metal1 over an unused gate contact, whose own metal can be under the minimum area."""
    pad = device.gate_pad(side).moved(x, y)
    if side == "top":
        script.paint("metal1", Rect(x - VIA1_PAD / 2, pad.y0, x + VIA1_PAD / 2, pad.y0 + VIA1_PAD))
    else:
        script.paint("metal1", Rect(x - VIA1_PAD / 2, pad.y1 - VIA1_PAD, x + VIA1_PAD / 2, pad.y1))


def stripe_stub(script, device, x, y, side, to_x, stub_y=None):
    """A metal1 stub from a source or drain stripe out to to_x, ending in a via1."""
    stripe = device.stripe(side).moved(x, y)
    stub_y = y if stub_y is None else stub_y
    start = stripe.x0 if side == "right" else stripe.x1
    end = to_x + (VIA1 / 2 if to_x > start else -VIA1 / 2)
    script.horizontal("metal1", stub_y, start, end)
    script.via1(to_x, stub_y)
    return stub_y


def build_script(design):
    columns = design["columns"]
    sizes = design["devices"]
    width = columns * PITCH_UM
    script = Script(design["cell"])

    reset = Mosfet(sizes["reset"]["w"], sizes["reset"]["l"])
    follower = Mosfet(sizes["follower"]["w"], sizes["follower"]["l"])
    select = Mosfet(sizes["row_select"]["w"], sizes["row_select"]["l"])
    bias = Mosfet(sizes["column_bias"]["w"], sizes["column_bias"]["l"])
    reference = Mosfet(sizes["bias_reference"]["w"], sizes["bias_reference"]["l"])
    photodiode = Diode(sizes["photodiode"]["w"], sizes["photodiode"]["l"])

    # rails across the slice on metal3
    for rail, height in RAIL_WIDTH.items():
        with script.net(RAIL_PORT[rail]):
            script.paint("metal3", Rect(0, ROWS[rail] - height / 2, width, ROWS[rail] + height / 2))

    for column in range(columns):
        centre = column * PITCH_UM + PITCH_UM / 2
        left_track = centre - 1.6
        right_track = centre + 1.6

        # photodiode, cathode under the pixel track
        diode_x = right_track - photodiode.w / 2 + 0.2
        script.device(sizes["photodiode"]["model"], f"pd{column}", diode_x, ROWS["photodiode"],
                      {"w": photodiode.w, "l": photodiode.l})

        # reset: drain to VRST, gate to RST, source to the pixel node
        y = ROWS["reset"]
        script.device(sizes["reset"]["model"], f"rst{column}", centre, y, mosfet_parameters(sizes["reset"]))
        stripe_stub(script, reset, centre, y, "left", left_track)
        script.vertical("metal2", left_track, y, ROWS["vrst"])
        script.via2(left_track, ROWS["vrst"])
        via_y = gate_via(script, reset, centre, y, "top")
        script.vertical("metal2", centre, via_y, ROWS["rst"])
        script.via2(centre, ROWS["rst"])
        stripe_stub(script, reset, centre, y, "right", right_track)

        # follower: drain to VDD, gate from the pixel node, source to MID
        y = ROWS["follower"]
        script.device(sizes["follower"]["model"], f"fol{column}", centre, y, mosfet_parameters(sizes["follower"]))
        stripe_stub(script, follower, centre, y, "left", left_track)
        script.vertical("metal2", left_track, y, ROWS["vdd"])
        script.via2(left_track, ROWS["vdd"])
        pad = follower.gate_pad("top").moved(centre, y)
        pixel_y = pad.y0 + STUB / 2
        script.horizontal("metal1", pixel_y, pad.x0, right_track + VIA1 / 2)
        script.via1(right_track, pixel_y)
        script.vertical("metal2", right_track, pixel_y, ROWS["reset"])
        script.via1(right_track, ROWS["photodiode"])
        middle_y = stripe_stub(script, follower, centre, y, "right", right_track, y - follower.w / 4)

        # row select: drain from MID, gate to SEL, source to the column line
        y = ROWS["row_select"]
        script.device(sizes["row_select"]["model"], f"sel{column}", centre, y, mosfet_parameters(sizes["row_select"]))
        stripe_stub(script, select, centre, y, "right", right_track)
        script.vertical("metal2", right_track, y, middle_y)
        via_y = gate_via(script, select, centre, y, "top")
        script.vertical("metal2", centre, via_y, ROWS["sel"])
        spare_pad(script, select, centre, y, "bottom")
        script.via2(centre, ROWS["sel"])
        column_x = centre - bias.stripe_x("right")
        with script.net(f"COL[{column}]"):
            stripe_stub(script, select, centre, y, "left", column_x)

        # column bias: drain on the column line, gate on IBIAS, source to VSS
        y = ROWS["bias"]
        script.device(sizes["column_bias"]["model"], f"bias{column}", centre, y, mosfet_parameters(sizes["column_bias"]))
        with script.net(f"COL[{column}]"):
            script.via1(column_x, y)
            script.vertical("metal2", column_x, y, ROWS["row_select"])
        with script.net("IBIAS"):
            via_y = gate_via(script, bias, centre, y, "bottom")
            script.vertical("metal2", centre, via_y, ROWS["ibias"])
            script.via2(centre, ROWS["ibias"])
        source_x = centre + bias.stripe_x("right")
        script.via1(source_x, y)
        script.vertical("metal2", source_x, y, ROWS["vss"])
        script.via2(source_x, ROWS["vss"])
        tap(script, centre + 3.6, ROWS["vss"])
        tap(script, centre - 3.6, ROWS["follower"], ROWS["vss"])

        script.port(f"COL[{column}]", "metal2", Rect(column_x - WIRE / 2, y, column_x + WIRE / 2, y + 1.0),
                    len(PORTS) + column + 1)

    # diode-connected reference at the left edge
    centre, y = PITCH_UM / 2, ROWS["reference"]
    script.device(sizes["bias_reference"]["model"], "ref", centre, y, mosfet_parameters(sizes["bias_reference"]))
    pad = reference.gate_pad("top").moved(centre, y)
    drain = reference.stripe("left").moved(centre, y)
    with script.net("IBIAS"):
        script.paint("metal1", Rect(drain.x0, pad.y0, pad.x1, pad.y1))
        script.paint("metal1", Rect(drain.x0, drain.y1 - 0.3, drain.x1, pad.y1))
        via_y = gate_via(script, reference, centre, y, "top")
        script.vertical("metal2", centre, via_y, ROWS["ibias"])
    source_x = centre + reference.stripe_x("right")
    script.via1(source_x, y)
    script.vertical("metal2", source_x, y, ROWS["vss"])

    # imported here because the mux draws with this module's helpers
    from . import mux
    script.mux = mux.draw(script, design, y - reference.half_height)

    for index, rail in enumerate(["vdd", "vss", "vrst", "rst", "sel", "ibias"], start=1):
        height = RAIL_WIDTH[rail]
        script.port(RAIL_PORT[rail], "metal3", Rect(0, ROWS[rail] - height / 2, 1.0, ROWS[rail] + height / 2), index)
    return script


def tap(script, x, y, rail_y=None):
    """A substrate tap tied to VSS, stacked up to metal3 on the VSS rail or joined to it on metal2."""
    script.paint("psubstratepdiff", Rect(x - 0.4, y - 0.4, x + 0.4, y + 0.4))
    script.paint("psubstratepcontact", Rect(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    script.paint("locali", Rect(x - 0.25, y - 0.25, x + 0.25, y + 0.25))
    script.paint("mcon", Rect(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    script.paint("metal1", Rect(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    script.via1(x, y)
    if rail_y is None:
        script.via2(x, y)
        return
    script.vertical("metal2", x, y, rail_y)
    script.via2(x, rail_y)


def write(design_path=None):
    design = read_design(design_path) if design_path else read_design()
    script = build_script(design)
    gds = GDS.resolve()
    script.lines += [
        "select top cell",
        f"gds write {gds}",
        "quit -noprompt",
    ]
    TCL.parent.mkdir(parents=True, exist_ok=True)
    TCL.write_text(script.text())
    return design, TCL


def run_magic(tcl=TCL):
    magic = shutil.which("magic")
    if not magic:
        raise RuntimeError("magic is not on PATH")
    rc = kit.kit_path("sky130") / "magic" / "sky130A.magicrc"
    GDS.parent.mkdir(parents=True, exist_ok=True)
    folder = tcl.parent / "work"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    GDS.unlink(missing_ok=True)
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.resolve())], cwd=folder,
                          capture_output=True, text=True, timeout=600, env=os.environ | {"HOME": str(folder.resolve())})
    log = tcl.parent / LOG.name
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not GDS.is_file():
        raise RuntimeError(f"magic failed to write {GDS}; see {log}")
    try:
        check_log(log, tcl)
    except LayoutError:
        GDS.unlink(missing_ok=True)
        raise
    return GDS


def check_log(log=LOG, tcl=TCL):
    """Fail on any size that a device generator clamped, naming the device, and on a log that is not this run's."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read Magic's log {log}: {error}") from None
    try:
        script = Path(tcl).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read the layout script {tcl}: {error}") from None
    generators = dict((name, generator) for generator, name in
                      re.findall(r"^magic::gencell sky130::(\S+) (\S+)", script, re.MULTILINE))
    if not generators:
        raise LayoutError(f"{tcl} places no device")

    device, seen, clamped = None, set(), []
    for line in text.splitlines():
        if line.startswith(MARKER):
            device = line[len(MARKER):].strip()
            seen.add(device)
        elif CLAMPS.search(line):
            clamped.append(f"{describe(device, generators)}: {line.strip()}")
    if clamped:
        raise LayoutError(f"Magic's device generator clamped a size ({log}): " + "; ".join(clamped))
    if missing := [name for name in generators if name not in seen]:
        raise LayoutError(f"{log} shows no output for device {describe(missing[0], generators)}, "
                          f"so it is not the log of a whole run of {tcl}")


def describe(name, generators):
    if name is None:
        return "a device before the first one placed"
    prefix = re.fullmatch(r"([a-z]+)\d*", name)
    known = [one for one in (INSTANCE_ROLES.get(prefix[1]) if prefix else None, generators.get(name)) if one]
    return f"{name} ({', '.join(known)})" if known else name


def wiring(design):
    """The painted wiring of every net that the script records, as (layer, Rect) lists; no Magic run."""
    found = {}
    for name, layer, rect in build_script(design).shapes:
        found.setdefault(name, []).append((layer, rect))
    return found


def wiring_capacitance(design, rates):
    """Capacitance to substrate of each recorded net's painted wiring (F), from area and perimeter rates in
    aF/um2 and aF/um per layer. Overlapping shapes of one net are counted each time, and coupling between
    nets is left out."""
    total = {}
    for name, shapes in wiring(design).items():
        value = 0.0
        for layer, rect in shapes:
            if layer not in rates:
                continue
            width, height = rect.x1 - rect.x0, rect.y1 - rect.y0
            value += rates[layer]["area"] * width * height + rates[layer]["perimeter"] * 2 * (width + height)
        total[name] = value * 1e-18
    return total
