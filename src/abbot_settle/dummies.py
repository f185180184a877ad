"""The mux dummies in an extracted netlist of the slice.

signoff's LVS keeps every dummy as a device with source and drain on OUT and compares its gate, body and
size with the schematic netlist, so it passes a dummy that the netlist stage writes wrong in the same way.
This check holds the layout to the rule itself. It reads the flat netlist that Magic extracts, so it also
runs on a layout that fails LVS, and for every channel finds the switch pair between COL[k] and OUT, the
enable inverter that gives the switches their two phases, and the two dummies on OUT: each dummy's gate
must be on the phase opposite to its own switch, its body on its rail, and its width half its switch's.
"""

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
INVERTER_NFET = "sky130_fd_pr__nfet_01v8"
INVERTER_PFET = "sky130_fd_pr__pfet_01v8"
WIDTH_TOLERANCE = 0.01
FOLDER = Path("build/dummies")

# flat, so that every device sits in the top cell with the labelled port names on its terminals
EXTRACT = """gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o {cell}.spice
quit -noprompt
"""


class DummyError(ValueError):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float

    @property
    def channel(self):
        return {self.drain, self.source}


def net(name):
    """The schematic net of an extracted node: with rc extraction a net's other pieces are NET__*."""
    return name.split("__", 1)[0]


def read(path):
    """Every four-terminal device of a flat extracted netlist, the models named above alone."""
    path = Path(path)
    if not path.is_file():
        raise DummyError(f"extracted netlist {path} does not exist")
    text = path.read_text(errors="replace")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1] if positional else ""
        if model not in (NFET, PFET, INVERTER_NFET, INVERTER_PFET):
            continue
        if len(positional) != 6:
            raise DummyError(f"{path}: {words[0]} is a {model} with {len(positional) - 2} terminals, not 4")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w = float(parameters["w"])
        except (KeyError, ValueError):
            raise DummyError(f"{path}: {words[0]} has no readable w") from None
        devices.append(Mosfet(words[0], *(net(word) for word in positional[1:5]), model, w))
    if not devices:
        raise DummyError(f"{path}: no mux or inverter device found")
    return devices


def check(devices, channels):
    """Every finding, one line each; an empty list means every channel's dummies are in place."""
    findings = []
    claimed = set()
    for channel in range(channels):
        enable, column = f"EN[{channel}]", f"COL[{channel}]"
        where = f"channel {channel}"
        switches = {}
        for model in (NFET, PFET):
            found = [device for device in devices if device.model == model and device.channel == {column, "OUT"}]
            if len(found) != 1:
                findings.append(f"{where}: {len(found)} {model} switches between {column} and OUT, not 1")
                continue
            switches[model] = found[0]
        if len(switches) != 2:
            continue
        switch_n, switch_p = switches[NFET], switches[PFET]
        if switch_n.gate != enable:
            findings.append(f"{where}: switch nfet {switch_n.name} has its gate on {switch_n.gate}, not {enable}")
        if switch_n.gate == switch_p.gate:
            findings.append(f"{where}: both switches have their gates on {switch_n.gate}")
            continue
        inverted = switch_p.gate
        pull_down = [device for device in devices if device.model == INVERTER_NFET and device.gate == enable
                     and device.channel == {inverted, "VSS"}]
        pull_up = [device for device in devices if device.model == INVERTER_PFET and device.gate == enable
                   and device.channel == {inverted, "VDD"}]
        if len(pull_down) != 1 or len(pull_up) != 1:
            findings.append(f"{where}: no enable inverter from {enable} to {inverted}, the switch pfet's gate")

        # each dummy takes the phase opposite to its own switch
        for kind, switch, phase, rail in ((NFET, switch_n, inverted, "VSS"), (PFET, switch_p, switch_n.gate, "VDD")):
            dummies = [device for device in devices if device.model == kind and device.channel == {"OUT"}
                       and device.gate == phase]
            label = "nfet" if kind == NFET else "pfet"
            if len(dummies) != 1:
                findings.append(f"{where}: {len(dummies)} {label} dummies on OUT gated by {phase}, not 1")
                continue
            dummy = dummies[0]
            claimed.add(dummy.name)
            if dummy.body != rail:
                findings.append(f"{where}: {label} dummy {dummy.name} has its body on {dummy.body}, not {rail}")
            if abs(dummy.w - switch.w / 2) > WIDTH_TOLERANCE * switch.w / 2:
                findings.append(f"{where}: {label} dummy {dummy.name} is {dummy.w:g} um wide, not half of "
                                f"{switch.w:g} um")
    for device in devices:
        if device.model in (NFET, PFET) and device.channel == {"OUT"} and device.name not in claimed:
            findings.append(f"{device.name}: a dummy on OUT gated by {device.gate}, which is no channel's "
                            f"opposite phase")
    return findings


def extract(gds, cell="readout_slice", folder=FOLDER):
    """Magic's flat extraction of the GDS, written apart from signoff's so that it runs on any layout."""
    gds = Path(gds)
    if not gds.is_file():
        raise DummyError(f"layout {gds} does not exist")
    magic = shutil.which("magic")
    if not magic:
        raise DummyError("magic is not on PATH")
    rc = kit.kit_path("sky130") / "magic" / "sky130A.magicrc"
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds.resolve(), cell=cell))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
                          env=os.environ | {"HOME": str(folder.resolve())})
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise DummyError(f"magic did not extract {gds}; see {folder / 'magic.log'}")
    return netlist


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python3 -m abbot_settle.dummies EXTRACTED_NETLIST|GDS [CHANNELS]", file=sys.stderr)
        return 2
    try:
        channels = int(arguments[1]) if len(arguments) == 2 else 8
        netlist = extract(arguments[0]) if arguments[0].endswith(".gds") else arguments[0]
        findings = check(read(netlist), channels)
    except (DummyError, ValueError, OSError, kit.KitError) as error:
        print(f"dummies: {error}", file=sys.stderr)
        return 1
    for finding in findings:
        print(f"dummies: {finding}")
    if findings:
        return 1
    print(f"dummies: {2 * channels} dummies in place on {channels} channels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
