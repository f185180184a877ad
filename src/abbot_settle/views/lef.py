"""The LEF abstract, written by Magic from the slice's GDS."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit, ports
from ..layout import GDS
from . import NOTE

class LefError(RuntimeError):
    pass


MISSING = "abbot-settle: no cell"


def script(design, gds, lef):
    cell = design["cell"]
    # load would make an empty cell of that name, so a GDS without it stops here
    lines = [f"gds read {Path(gds).resolve()}",
             f'if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{puts stderr "{MISSING}"; quit -noprompt}}',
             f"load {cell}", "select top cell"]
    for port in ports.table(design["columns"]):
        lines += [f"port {{{port.name}}} class {port.pin}", f"port {{{port.name}}} use {port.use}"]
    lines += [f"lef write {Path(lef).resolve()} -hide", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write(design, folder, gds=GDS):
    if not Path(gds).is_file():
        raise LefError(f"no layout at {gds}; run 'abbot-settle layout' first")
    magic = shutil.which("magic")
    if not magic:
        raise LefError("magic is not on PATH")
    folder = Path(folder)
    lef = folder / f"{design['cell']}.lef"
    work = folder / "lef"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    tcl = work / "lef.tcl"
    tcl.write_text(script(design, gds, lef))
    lef.unlink(missing_ok=True)
    rc = kit.kit_path("sky130") / "magic" / "sky130A.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.resolve())], cwd=work,
                          capture_output=True, text=True, timeout=600, env=os.environ | {"HOME": str(work.resolve())})
    log = work / "magic.log"
    log.write_text(done.stdout + done.stderr)
    if MISSING in done.stderr:
        raise LefError(f"{gds} holds no cell {design['cell']}; see {log}")
    if done.returncode != 0 or not lef.is_file():
        raise LefError(f"magic wrote no LEF; see {log}")
    text = lef.read_text()
    check(text, design)
    lef.write_text(f"# {NOTE}\n" + text)
    return lef


def check(text, design):
    """Every port of the table a pin with its direction, and no pin that the table lacks."""
    found = dict(re.findall(r"^\s*PIN (\S+)\s*\n(?:\s*DIRECTION (\w+) ;)?", text, re.MULTILINE))
    expected = {port.name: port.pin.upper() for port in ports.table(design["columns"])}
    if missing := [name for name in expected if name not in found]:
        raise LefError(f"the LEF has no pin {missing[0]}")
    if extra := [name for name in found if name not in expected]:
        raise LefError(f"the LEF has a pin {extra[0]} that the port table lacks")
    if wrong := [name for name, direction in expected.items() if found[name] != direction]:
        raise LefError(f"the LEF gives pin {wrong[0]} direction {found[wrong[0]] or 'none'}, not {expected[wrong[0]]}")
