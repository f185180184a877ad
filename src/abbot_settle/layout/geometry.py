"""Terminal positions of the devices that Magic's sky130 generators draw, relative to the device centre (um).

The offsets hold for a single-finger nfet drawn with guard 0 (thin and thick oxide alike) and for the
pw2nd diode; tests/test_layout.py compares them with a fresh gencell run.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


@dataclass(frozen=True)
class Mosfet:
    """A single-finger nfet with its channel width running up the page."""

    w: float
    l: float

    @property
    def half_width(self):
        return self.l / 2 + 0.29

    @property
    def half_height(self):
        return self.w / 2 + 0.44

    def stripe(self, side):
        inner, outer = self.l / 2 + 0.03, self.l / 2 + 0.26
        if side == "left":
            return Rect(-outer, -self.w / 2, -inner, self.w / 2)
        return Rect(inner, -self.w / 2, outer, self.w / 2)

    def stripe_x(self, side):
        return self.stripe(side).centre[0]

    def gate_pad(self, side):
        half = max(self.l / 2 - 0.02, 0.145)
        if side == "top":
            return Rect(-half, self.w / 2 + 0.16, half, self.w / 2 + 0.39)
        return Rect(-half, -self.w / 2 - 0.39, half, -self.w / 2 - 0.16)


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
