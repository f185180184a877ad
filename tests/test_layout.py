import os
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy import ndimage

from abbot_settle import kit, layout, netlist
from abbot_settle.design import DesignError
from abbot_settle.layout import mux
from abbot_settle.layout.geometry import METAL1_SPACING, MimCap, Mosfet
from conftest import CASES, pinned_design, with_mux


def read_mag(path):
    """The layer rectangles of a .mag file in um."""
    unit = 0.01
    layers = {}
    layer = None
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"magscale (\d+) (\d+)", line):
            unit = 0.01 * int(match[1]) / int(match[2])
        elif match := re.fullmatch(r"<< (\S+) >>", line):
            layer = match[1]
        elif layer and line.startswith("rect "):
            layers.setdefault(layer, []).append([int(word) for word in line.split()[1:5]])
    return {name: [tuple(value * unit for value in rect) for rect in rects] for name, rects in layers.items()}


def shapes(rects):
    """Bounding boxes of the groups of touching rectangles."""
    groups = []
    for rect in rects:
        joined = [group for group in groups
                  if any(rect[0] <= one[2] and one[0] <= rect[2] and rect[1] <= one[3] and one[1] <= rect[3] for one in group)]
        merged = [rect] + [one for group in joined for one in group]
        groups = [group for group in groups if group not in joined] + [merged]
    boxes = [(min(one[0] for one in group), min(one[1] for one in group), max(one[2] for one in group),
              max(one[3] for one in group)) for group in groups]
    return sorted(tuple(round(value, 4) for value in box) for box in boxes)


def gencell(tmp_path, generator, parameters):
    """The .mag file that Magic's generator writes for one device."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rc = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"{rc} does not exist"

    words = " ".join(f"{key} {value}" for key, value in parameters.items())
    (tmp_path / "script.tcl").write_text(
        "units microns\n"
        f"magic::gencell sky130::{generator} probe {words}\n"
        "writeall force\n"
        "quit -noprompt\n")
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "script.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, env=os.environ | {"HOME": str(tmp_path)},
                          stdin=subprocess.DEVNULL)
    written = [path for path in tmp_path.glob("*.mag") if f"string gencell {generator}\n" in path.read_text()]
    assert done.returncode == 0 and len(written) == 1, done.stdout + done.stderr
    return written[0]


def as_tuple(rect):
    return tuple(round(value, 4) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


# 0.42/0.15 is drawn with magscale 1 2 and 2/4 without, so both units are read
@pytest.mark.parametrize("generator, w, l", [
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    ("sky130_fd_pr__nfet_01v8", 2.0, 4.0),
    ("sky130_fd_pr__nfet_03v3_nvt", 2.0, 0.5),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.35),
    ("sky130_fd_pr__nfet_01v8_lvt", 1.5, 0.35),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.75, 0.35),
    ("sky130_fd_pr__pfet_01v8_lvt", 4.0, 0.35),
    ("sky130_fd_pr__pfet_01v8", 0.84, 0.15),
])
def test_gencell_terminals_match_geometry(tmp_path, generator, w, l):
    mag = gencell(tmp_path, generator, {"w": w, "l": l, "guard": 0})
    layers = read_mag(mag)
    parameters = re.search(r"string parameters w (\S+) l (\S+)", mag.read_text())
    assert (float(parameters[1]), float(parameters[2])) == (w, l)

    # viali is metal1 too, stored apart from the metal1 around it
    found = shapes(layers["metal1"] + layers.get("viali", []))
    device = Mosfet(w, l, "p" if "pfet" in generator else "n")
    expected = [device.stripe("left"), device.stripe("right"), device.gate_pad("top"), device.gate_pad("bottom")]
    assert found == sorted(as_tuple(one) for one in expected)
    if device.kind == "p":
        assert shapes(layers["nwell"]) == [as_tuple(device.nwell)]
        poly = shapes(layers["poly"] + layers["polycont"])
        assert (min(one[1] for one in poly), max(one[3] for one in poly)) == pytest.approx((-device.half_height,
                                                                                           device.half_height))


@pytest.mark.parametrize("w, l", [(22.21, 22.21), (10.0, 12.5)])
def test_gencell_mim_matches_geometry(tmp_path, w, l):
    layers = read_mag(gencell(tmp_path, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l}))
    capacitor = MimCap(w, l)
    assert shapes(layers["mimcap"] + layers["mimcapcontact"]) == [as_tuple(capacitor.capm)]
    assert shapes(layers["metal3"] + layers["via3"]) == [as_tuple(capacitor.bottom_plate)]
    plates = shapes(layers["metal4"])
    assert as_tuple(capacitor.top_plate) in plates, plates


# layout script

def mux_design(nfet=1.0, pfet=3.0):
    design = with_mux(pinned_design(CASES / "good.yaml"))
    for role, w in (("mux_nfet", nfet), ("mux_pfet", pfet), ("mux_dummy_nfet", nfet / 2), ("mux_dummy_pfet", pfet / 2)):
        design["devices"][role]["w"] = w
    return design


def script_parts(text):
    """Painted boxes, ports and placed devices of a layout script."""
    paints, ports, devices = [], {}, {}
    box = label = placing = None
    for line in text.splitlines():
        words = line.split() or [""]
        if words[0] == "box" and len(words) == 5:
            box = tuple(float(word) for word in words[1:])
        elif words[0] == "paint":
            paints.append((words[1], box))
        elif words[0] == "label":
            label = (words[1].strip("{}"), words[3], box)
        elif words[:2] == ["port", "make"]:
            ports[label[0]] = (label[1], label[2], int(words[2]))
        elif words[0] == "magic::gencell":
            placing = (words[1].split("::")[1], words[2], dict(zip(words[3::2], words[4::2])))
        elif words[:2] == ["move", "to"]:
            x, y = re.findall(r"\{(-?[\d.]+) - ", line)
            generator, name, parameters = placing
            devices[name] = (generator, parameters, float(x), float(y))
    return paints, ports, devices


def mux_outlines(devices):
    outlines = {}
    for name, (generator, parameters, x, y) in devices.items():
        prefix = re.fullmatch(r"([a-z]+)\d+", name)
        if prefix and prefix[1] in mux.PREFIXES.values():
            device = Mosfet(float(parameters["w"]), float(parameters["l"]), "p" if "pfet" in generator else "n")
            outlines[name] = as_tuple(device.outline.moved(x, y))
    return outlines


def reached_from_outside(rects, outlines):
    """The outlines that a path from outside the drawing reaches without crossing any of the rectangles."""
    edges = [[], []]
    for one in list(rects) + list(outlines.values()):
        edges[0] += [one[0], one[2]]
        edges[1] += [one[1], one[3]]
    xs, ys = (np.unique(values + [min(values) - 1, max(values) + 1]) for values in edges)
    blocked = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for x0, y0, x1, y1 in rects:
        blocked[np.searchsorted(xs, x0):np.searchsorted(xs, x1), np.searchsorted(ys, y0):np.searchsorted(ys, y1)] = True
    labels, _ = ndimage.label(~blocked)
    outside = labels[0, 0]
    return sorted(name for name, (x0, y0, x1, y1) in outlines.items()
                  if (labels[np.searchsorted(xs, x0):np.searchsorted(xs, x1),
                             np.searchsorted(ys, y0):np.searchsorted(ys, y1)] == outside).any())


RING_LAYERS = {"tap": ("psubstratepdiff", "psubstratepcontact"), "li": ("locali", "mcon"), "metal1": ("metal1", "mcon")}


@pytest.mark.parametrize("nfet, pfet", [(0.84, 1.5), (1.5, 4.0)])
def test_ring_is_closed_around_every_mux_device(workdir, nfet, pfet):
    paints, _, devices = script_parts(layout.build_script(mux_design(nfet, pfet)).text())
    outlines = mux_outlines(devices)
    assert len(outlines) == 6 * 8, sorted(outlines)
    for name, layers in RING_LAYERS.items():
        rects = [box for layer, box in paints if layer in layers]
        assert reached_from_outside(rects, outlines) == [], name


def test_ring_with_a_gap_is_found(workdir):
    script = layout.build_script(mux_design())
    ring = script.mux.ring
    paints, _, devices = script_parts(script.text())
    outlines = mux_outlines(devices)

    # the right side of the ring left out, tap layers only
    rects = [box for layer, box in paints if layer in RING_LAYERS["tap"]
             and not (box[0] >= ring.x1 - mux.TAP - 1e-6 and box[1] >= ring.y0 - 1e-6)]
    reached = reached_from_outside(rects, outlines)
    assert "mn7" in reached and "dp7" in reached


def test_ring_lies_within_the_slice_width(workdir):
    script = layout.build_script(mux_design(1.5, 4.0))
    ring, plan = script.mux.ring, script.mux
    width = 8 * layout.PITCH_UM
    assert ring.x0 >= layout.geometry.TAP_IMPLANT and ring.x1 <= width - layout.geometry.TAP_IMPLANT
    plate = plan.capacitor.bottom_plate.moved(plan.cap_x, plan.cap_y)
    assert 0 <= plate.x0 and plate.x1 <= width
    assert plate.y1 < ring.y0


def test_mux_ports_are_labelled_in_port_order(workdir):
    design = mux_design()
    paints, ports, _ = script_parts(layout.build_script(design).text())
    order = netlist.subcircuit(design).splitlines()[0].split()[2:]
    assert order[-9:] == [f"EN[{index}]" for index in range(8)] + ["OUT"]
    assert {name: index for name, (_, _, index) in ports.items()} == {name: order.index(name) + 1 for name in order}
    for name in order[-9:]:
        layer, box, _ = ports[name]
        assert re.fullmatch(r"metal[1-5]", layer), (name, layer)
        assert any(one == layer and inside(box, painted) for one, painted in paints), name


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def test_out_routing_is_alike_in_every_channel(workdir):
    script = layout.build_script(mux_design())
    paints, _, _ = script_parts(script.text())
    floor, ceiling = script.mux.bus_y - 1.0, script.mux.ring.y1
    channels = []
    for channel in range(8):
        left = channel * layout.PITCH_UM
        track = left + mux.OUT_X
        channels.append(sorted((layer, tuple(round(value - shift, 4) for value, shift in zip(box, (left, 0, left, 0))))
                               for layer, box in paints
                               if box[0] <= track <= box[2] and box[2] - box[0] < layout.PITCH_UM
                               and floor <= box[1] and box[3] <= ceiling))
    assert channels[0]
    assert all(one == channels[0] for one in channels), [len(one) for one in channels]


# the tallest device of each row is the switch in the design and the inverter in the second case
@pytest.mark.parametrize("inverters", [None, (2.0, 4.5)])
def test_gate_wires_clear_the_tallest_device_of_each_row(workdir, inverters):
    design = mux_design()
    if inverters:
        design["devices"]["inverter_nfet"]["w"], design["devices"]["inverter_pfet"]["w"] = inverters
    plan = layout.build_script(design).mux
    wire = mux.GATE_WIRE / 2
    tallest = {}
    for role in mux.UPPER + mux.LOWER:
        device, y = plan.devices[role], plan.centre_y(role)
        if role in mux.UPPER:
            reach = y + device.gate_pad("top").y0 + layout.VIA1_PAD
            assert plan.high_y - wire - reach >= METAL1_SPACING - 1e-9, role
        else:
            reach = y + device.gate_pad("bottom").y1 - layout.VIA1_PAD
            assert reach - (plan.low_y + wire) >= METAL1_SPACING - 1e-9, role
        tallest[role] = device.w
    expected = ("inverter_pfet", "inverter_nfet") if inverters else ("mux_pfet", "mux_nfet")
    assert (max(mux.UPPER, key=tallest.get), max(mux.LOWER, key=tallest.get)) == expected


@pytest.mark.parametrize("role, l, refused", [("column_bias", 4.36, False), ("column_bias", 4.37, True),
                                               ("bias_reference", 4.37, True), ("bias_reference", 4.36, False)])
def test_source_track_must_clear_the_vdd_line(workdir, role, l, refused):
    design = mux_design()
    design["devices"][role]["l"] = l
    if refused:
        with pytest.raises(layout.LayoutError, match=rf"{role} L {l:g} um .* L up to 4\.36 um"):
            layout.build_script(design)
    else:
        layout.build_script(design)


def test_design_without_mux_devices_is_refused(workdir):
    design = pinned_design(CASES / "good.yaml")
    with pytest.raises(DesignError, match="mux_nfet"):
        layout.build_script(design)


# Magic's log

def write_run(folder, log_text):
    tcl = folder / "readout_slice.tcl"
    tcl.write_text("magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt mn3 w 1.0 l 0.35 nf 1 guard 0\n"
                   "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cs w 22.21 l 22.21\n")
    log = folder / "magic.log"
    if log_text is not None:
        log.write_text(log_text)
    return log, tcl


def test_clean_log_passes(tmp_path):
    log, tcl = write_run(tmp_path, "Loading sky130A Device Generator Menu ...\ndrawing mn3\ndrawing cs\n")
    layout.check_log(log, tcl)


@pytest.mark.parametrize("message, device", [
    ("Mos width must be >= 0.42 um", "mn3 (mux_nfet, sky130_fd_pr__nfet_01v8_lvt)"),
    ("Capacitor width must be <= 30.0", "cs (sample_cap, sky130_fd_pr__cap_mim_m3_1)"),
])
def test_log_with_a_clamp_fails_naming_the_device(tmp_path, message, device):
    lines = ["drawing mn3", "drawing cs"]
    lines.insert(lines.index(f"drawing {device.split()[0]}") + 1, message)
    log, tcl = write_run(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(layout.LayoutError, match=re.escape(f"{device}: {message}")):
        layout.check_log(log, tcl)


def test_missing_log_fails(tmp_path):
    log, tcl = write_run(tmp_path, None)
    with pytest.raises(layout.LayoutError, match="cannot read Magic's log"):
        layout.check_log(log, tcl)


@pytest.mark.parametrize("content, match", [
    (b"drawing mn3\n\xff\xfe garbled\n", "cannot read Magic's log"),
    (b"drawing mn3\n", "no output for device cs"),
])
def test_garbled_or_cut_log_fails(tmp_path, content, match):
    log, tcl = write_run(tmp_path, "")
    log.write_bytes(content)
    with pytest.raises(layout.LayoutError, match=match):
        layout.check_log(log, tcl)


def test_clamp_patterns_hold_every_message_of_the_kit_checks():
    source = (kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tcl").read_text()
    messages = []
    for procedure in ("mos_check", "cap_check", "diode_check"):
        body = re.search(rf"^proc sky130::{procedure} .*?^}}", source, re.MULTILINE | re.DOTALL)
        assert body, f"sky130A.tcl has no {procedure}"
        messages += re.findall(r'puts (?:-nonewline )?stderr "([^"]+)"', body[0])
    assert len(messages) > 20, messages
    # the second half of a message printed in two parts carries no clamp wording of its own
    found = [message for message in messages if message.strip() != "to avoid tap spacing violation."]
    missed = [message for message in found if not layout.CLAMPS.search(re.sub(r"\$\w+", "1", message))]
    assert not missed, missed


def test_every_instance_has_a_role(workdir):
    _, _, devices = script_parts(layout.build_script(mux_design()).text())
    unknown = [name for name in devices if layout.describe(name, {}) == name]
    assert not unknown, unknown
