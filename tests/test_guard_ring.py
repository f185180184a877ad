import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "guard_ring.py"
CASES = Path(__file__).resolve().parent / "cases" / "guard_ring"
GDS = ROOT / "build" / "gds" / "readout_slice.gds"

NWELL, DIFF, TAP, POLY, LICON, LI, MCON, METAL1 = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
METAL1_LABEL, CAPM, NSDM, PSDM = (68, 5), (89, 44), (93, 44), (94, 20)

# the miniature mux: ring outer edge, strip width, and the inner edge it leaves (um)
RING = (1.0, 4.0, 19.0, 14.0)
STRIP = 0.57
INNER = (RING[0] + STRIP, RING[1] + STRIP, RING[2] - STRIP, RING[3] - STRIP)


def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set; the rule runs with the KLayout Python that it names")
    return executable


def run_rule(path):
    done = subprocess.run([python(), str(RULE), str(path)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout.splitlines()


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("mini_mux")

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*METAL1_LABEL)).insert(db.DText(text, x, y))

    def strip(self, x0, y0, x1, y1, implant=PSDM):
        """One tap strip with its implant, contact, li, mcon and metal1."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
        self.box(LICON, middle_x - 0.085, middle_y - 0.085, middle_x + 0.085, middle_y + 0.085)
        self.box(LI, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        self.box(MCON, middle_x - 0.085, middle_y - 0.085, middle_x + 0.085, middle_y + 0.085)
        self.box(METAL1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def ring(self, outer=RING, top_gap=None, implant=PSDM):
        x0, y0, x1, y1 = outer
        self.strip(x0, y0, x1, y0 + STRIP, implant)
        self.strip(x0, y0, x0 + STRIP, y1, implant)
        self.strip(x1 - STRIP, y0, x1, y1, implant)
        if top_gap is None:
            self.strip(x0, y1 - STRIP, x1, y1, implant)
            return
        # the top side in two pieces, top_gap um apart from x 10 (overlapping when negative)
        self.strip(x0, y1 - STRIP, 10.0, y1, implant)
        self.strip(10.0 + top_gap, y1 - STRIP, x1, y1, implant)

    def fet(self, x0, y0, x1, y1, kind="n"):
        self.box(DIFF, x0, y0, x1, y1)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        middle = (x0 + x1) / 2
        self.box(POLY, middle - 0.175, y0 - 0.13, middle + 0.175, y1 + 0.13)

    def mux(self):
        """Sample capacitor below, an n-well with a pfet, and an nfet under it."""
        self.box(CAPM, 2.0, 0.0, 12.0, 3.0)
        self.box(NWELL, 3.0, 9.5, 17.0, 12.8)
        self.fet(4.0, 10.5, 5.0, 11.5, "p")
        self.fet(4.0, 6.5, 5.0, 7.5, "n")
        self.fet(10.0, 6.5, 11.0, 7.5, "n")

    def write(self, name):
        CASES.mkdir(parents=True, exist_ok=True)
        path = CASES / f"{name}.gds"
        self.layout.write(str(path))
        return path


def good(label="VSS"):
    case = Case()
    case.mux()
    case.ring()
    if label:
        case.label(label, RING[0] + STRIP / 2, (RING[1] + RING[3]) / 2)
    return case


def test_closed_ring_on_vss_passes():
    code, lines = run_rule(good().write("closed_ring"))
    assert code == 0, lines
    assert lines == [f"guard ring: the 3 mux devices of {CASES / 'closed_ring.gds'} lie inside one closed p+ tap ring on VSS"]


def test_missing_ring_fails():
    case = Case()
    case.mux()
    code, lines = run_rule(case.write("missing_ring"))
    assert code == 1
    assert lines == ["guard ring: no closed p+ tap ring encloses a mux device"]


def test_n_plus_ring_is_no_guard_ring():
    case = Case()
    case.mux()
    case.ring(implant=NSDM)
    case.label("VSS", RING[0] + STRIP / 2, 9.0)
    code, lines = run_rule(case.write("n_plus_ring"))
    assert code == 1
    assert lines[0] == "guard ring: no closed p+ tap ring encloses a mux device"


@pytest.mark.parametrize("gap, passes", [(0.005, False), (0.0, True), (-0.005, True)],
                         ids=["one_grid_step_open", "abutting", "one_grid_step_overlap"])
def test_gap_in_ring(gap, passes):
    case = Case()
    case.mux()
    case.ring(top_gap=gap)
    case.label("VSS", RING[0] + STRIP / 2, 9.0)
    name = {0.005: "gap_0.005", 0.0: "gap_0", -0.005: "gap_overlap_0.005"}[gap]
    code, lines = run_rule(case.write(name))
    if passes:
        assert code == 0, lines
        return
    assert code == 1
    assert lines == ["guard ring: no closed p+ tap ring encloses a mux device",
                     "guard ring: gap in the p+ tap ring from (10.000, 14.000) to (10.005, 14.000) um, 0.005 um wide"]


def test_wide_gap_is_found_where_it_is():
    case = Case()
    case.mux()
    case.ring(top_gap=1.0)
    code, lines = run_rule(case.write("gap_1um"))
    assert code == 1
    assert lines[1:] == ["guard ring: gap in the p+ tap ring from (10.000, 14.000) to (11.000, 14.000) um, 1.000 um wide"]


@pytest.mark.parametrize("offset, passes", [(0.005, True), (-0.005, False)], ids=["just_inside", "just_outside"])
def test_device_at_the_inner_edge(offset, passes):
    # an nfet whose diffusion edge lies one grid step inside the ring's hole, or one step over the ring
    case = good()
    right = INNER[2] - offset
    case.fet(right - 1.0, 6.5, right, 7.5)
    code, lines = run_rule(case.write(f"device_{'inside' if passes else 'outside'}_by_0.005"))
    if passes:
        assert code == 0, lines
        return
    assert code == 1
    assert lines == [f"guard ring: nfet at ({right - 1.0:.3f}, 6.500) to ({right:.3f}, 7.500) um in the mux region "
                     "lies outside the guard ring"]


def test_device_beyond_the_ring_fails():
    case = good()
    case.fet(20.0, 6.5, 21.0, 7.5)
    code, lines = run_rule(case.write("device_beyond_ring"))
    assert code == 1
    assert lines == ["guard ring: nfet at (20.000, 6.500) to (21.000, 7.500) um in the mux region lies outside the guard ring"]


@pytest.mark.parametrize("held_left", [True, False], ids=["two_left", "two_right"])
def test_one_ring_must_hold_every_device(held_left):
    # two closed rings: the one holding more devices is the guard ring and the other device is reported
    case = Case()
    case.box(CAPM, 2.0, 0.0, 12.0, 3.0)
    case.box(NWELL, 3.0, 9.5, 11.0, 12.8)
    case.box(NWELL, 16.0, 9.5, 24.0, 12.8)
    left, right = (1.0, 4.0, 13.0, 14.0), (14.0, 4.0, 26.0, 14.0)
    case.ring(outer=left)
    case.ring(outer=right)
    case.label("VSS", 1.2, 9.0)
    case.label("VSS", 14.2, 9.0)
    crowded, lone = (left, right) if held_left else (right, left)
    case.fet(crowded[0] + 2.0, 6.5, crowded[0] + 3.0, 7.5)
    case.fet(crowded[0] + 6.0, 6.5, crowded[0] + 7.0, 7.5)
    case.fet(lone[0] + 2.0, 6.5, lone[0] + 3.0, 7.5)
    code, lines = run_rule(case.write(f"two_rings_{'left' if held_left else 'right'}"))
    assert code == 1
    assert lines == [f"guard ring: nfet at ({lone[0] + 2.0:.3f}, 6.500) to ({lone[0] + 3.0:.3f}, 7.500) um in the mux "
                     "region lies outside the guard ring"]


@pytest.mark.parametrize("label, finding", [
    ("VDD", "the guard ring's net carries no VSS label (it carries VDD)"),
    (None, "the guard ring's net carries no VSS label"),
])
def test_ring_on_the_wrong_net(label, finding):
    code, lines = run_rule(good(label).write(f"ring_on_{label or 'no_net'}"))
    assert code == 1
    assert lines == [f"guard ring: {finding}"]


def test_ring_shorted_to_another_port():
    case = good()
    case.label("VDD", RING[2] - STRIP / 2, 9.0)
    code, lines = run_rule(case.write("ring_on_vss_and_vdd"))
    assert code == 1
    assert lines == ["guard ring: the guard ring's net carries VDD as well as VSS"]


def test_region_needs_the_capacitor_and_the_well():
    case = Case()
    case.ring()
    case.fet(4.0, 6.5, 5.0, 7.5)
    code, lines = run_rule(case.write("no_capacitor"))
    assert code == 1
    assert lines == ["guard ring: no sample capacitor (capm 89/44) marks the bottom of the mux region"]
    case.box(CAPM, 2.0, 0.0, 12.0, 3.0)
    code, lines = run_rule(case.write("no_nwell"))
    assert code == 1
    assert lines == ["guard ring: no n-well (64/20) marks the top of the mux region"]


def test_garbled_and_missing_gds_fail():
    CASES.mkdir(parents=True, exist_ok=True)
    garbled = CASES / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03this is not a stream\n")
    code, lines = run_rule(garbled)
    assert code == 1
    assert lines[0].startswith(f"guard ring: cannot read {garbled} as GDS")
    code, lines = run_rule(CASES / "absent.gds")
    assert code == 1
    assert lines == [f"guard ring: no GDS at {CASES / 'absent.gds'}"]


def test_built_slice_passes():
    code, lines = run_rule(GDS)
    assert code == 0, lines
    assert lines == [f"guard ring: the 48 mux devices of {GDS} lie inside one closed p+ tap ring on VSS"]
