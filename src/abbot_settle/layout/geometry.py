"""Terminal positions of the devices that Magic's sky130 generators draw, relative to the device centre (um).

The offsets hold for a single-finger fet drawn with guard 0 (thin and thick oxide alike), for the pw2nd diode
and for the MIM capacitor; tests/test_layout.py compares them with a fresh gencell run.
"""

from dataclasses import dataclass

# the generator's ruleset (sky130::ruleset in sky130A.tcl)
GATE_TO_DIFFCONT = 0.145
GATE_TO_POLYCONT = {"n": 0.275, "p": 0.32}
DIFF_EXTENSION = 0.29
CONTACT_METAL = 0.115
POLY_CONTACT_EXTENSION = 0.165
NWELL_SIDE = 0.18
NWELL_END = 0.5

# MIM: metal3 around the capm, and on the right the strip that takes the bottom plate up to metal4
MIM_PLATE_MARGIN = 0.2
MIM_CONTACT_STRIP = 1.66
MIM_TOP_INSET = 0.195

# DRC rules of the kit's Magic deck that the painted mux keeps to
METAL1_SPACING = 0.14
METAL2_SPACING = 0.14
NDIFF_TO_NWELL = 0.34
PTAP_TO_NWELL = 0.13
TAP_IMPLANT = 0.125
NWELL_SURROUNDS_TAP = 0.18
METAL3_TO_MIMCAP = 1.34
VIA2_TO_MIMCAP = 0.1


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


@dataclass(frozen=True)
class Mosfet:
    """A single-finger fet with its channel width running up the page; kind "p" for a pfet."""

    w: float
    l: float
    kind: str = "n"

    @property
    def half_width(self):
        return self.l / 2 + DIFF_EXTENSION

    @property
    def half_height(self):
        return self.w / 2 + GATE_TO_POLYCONT[self.kind] + POLY_CONTACT_EXTENSION

    @property
    def outline(self):
        return Rect(-self.half_width, -self.half_height, self.half_width, self.half_height)

    @property
    def nwell(self):
        side, end = self.half_width + NWELL_SIDE, self.w / 2 + NWELL_END
        return Rect(-side, -end, side, end)

    def stripe(self, side):
        inner, outer = self.l / 2 + GATE_TO_DIFFCONT - CONTACT_METAL, self.l / 2 + GATE_TO_DIFFCONT + CONTACT_METAL
        if side == "left":
            return Rect(-outer, -self.w / 2, -inner, self.w / 2)
        return Rect(inner, -self.w / 2, outer, self.w / 2)

    def stripe_x(self, side):
        return self.stripe(side).centre[0]

    def gate_pad(self, side):
        half = max(self.l / 2 - 0.02, 0.145)
        centre = self.w / 2 + GATE_TO_POLYCONT[self.kind]
        if side == "top":
            return Rect(-half, centre - CONTACT_METAL, half, centre + CONTACT_METAL)
        return Rect(-half, -centre - CONTACT_METAL, half, -centre + CONTACT_METAL)


@dataclass(frozen=True)
class Diode:
    w: float
    l: float

    @property
    def half_width(self):
        return self.w / 2 + 0.425

    @property
    def half_height(self):
        return self.l / 2 + 0.425

    @property
    def cathode(self):
        return Rect(-self.w / 2, -self.l / 2, self.w / 2, self.l / 2)

    @property
    def outline(self):
        return Rect(-self.w / 2 - 0.69, -self.l / 2 - 0.69, self.w / 2 + 0.69, self.l / 2 + 0.69)


@dataclass(frozen=True)
class MimCap:
    """The MIM capacitor about its cell origin, which is the centre of its bottom plate's metal3."""

    w: float
    l: float

    @property
    def offset(self):
        return (MIM_CONTACT_STRIP - MIM_PLATE_MARGIN) / 2

    @property
    def capm(self):
        return Rect(-self.w / 2 - self.offset, -self.l / 2, self.w / 2 - self.offset, self.l / 2)

    @property
    def bottom_plate(self):
        capm = self.capm
        return Rect(capm.x0 - MIM_PLATE_MARGIN, capm.y0 - MIM_PLATE_MARGIN, capm.x1 + MIM_CONTACT_STRIP,
                    capm.y1 + MIM_PLATE_MARGIN)

    @property
    def top_plate(self):
        return self.capm.grown(-MIM_TOP_INSET)
