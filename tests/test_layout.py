import os
import re
import shutil
import subprocess

import pytest

from abbot_settle import kit
from abbot_settle.layout.geometry import Mosfet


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


# 0.42/0.15 is drawn with magscale 1 2 and 2/4 without, so both units are read
@pytest.mark.parametrize("generator, w, l", [
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    ("sky130_fd_pr__nfet_01v8", 2.0, 4.0),
    ("sky130_fd_pr__nfet_03v3_nvt", 2.0, 0.5),
])
def test_gencell_terminals_match_geometry(tmp_path, generator, w, l):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rc = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"{rc} does not exist"

    (tmp_path / "script.tcl").write_text(
        "units microns\n"
        f"magic::gencell sky130::{generator} probe w {w} l {l} guard 0\n"
        "writeall force\n"
        "quit -noprompt\n")
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "script.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, env=os.environ | {"HOME": str(tmp_path)},
                          stdin=subprocess.DEVNULL)
    written = [path for path in tmp_path.glob("*.mag") if f"string gencell {generator}\n" in path.read_text()]
    assert done.returncode == 0 and len(written) == 1, done.stdout + done.stderr

    layers = read_mag(written[0])
    parameters = re.search(r"string parameters w (\S+) l (\S+)", written[0].read_text())
    assert (float(parameters[1]), float(parameters[2])) == (w, l)

    # viali is metal1 too, stored apart from the metal1 around it
    found = shapes(layers["metal1"] + layers.get("viali", []))
    device = Mosfet(w, l)
    expected = [device.stripe("left"), device.stripe("right"), device.gate_pad("top"), device.gate_pad("bottom")]
    assert found == sorted(tuple(round(value, 4) for value in (one.x0, one.y0, one.x1, one.y1)) for one in expected)
