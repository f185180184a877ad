"""The mux below the columns: eight channels inside one p+ tap ring, the OUT bus and the sample capacitor."""

from dataclasses import dataclass

from ..design import DesignError
from . import (PITCH_UM, PORTS, ROWS, VIA1_PAD, VIA2_PAD, WIRE, LayoutError, mosfet_parameters, spare_pad,
               stripe_stub)
from .geometry import (METAL1_SPACING, METAL2_SPACING, METAL3_TO_MIMCAP, NDIFF_TO_NWELL, NWELL_END,
                       NWELL_SURROUNDS_TAP, PTAP_TO_NWELL, TAP_IMPLANT, VIA2_TO_MIMCAP, MimCap, Mosfet, Rect)

# instance name prefix of each device of a channel
PREFIXES = {"mux_nfet": "mn", "mux_pfet": "mp", "mux_dummy_nfet": "dn", "mux_dummy_pfet": "dp",
            "inverter_nfet": "in", "inverter_pfet": "ip"}
UPPER = ("inverter_pfet", "mux_pfet", "mux_dummy_pfet")
LOWER = ("inverter_nfet", "mux_nfet", "mux_dummy_nfet")
CAPACITOR = "cs"

# device centres and metal tracks across a channel, from its left edge (um)
SUPPLY_X = 1.2
INVERTER_X = 1.9
ENB_X = 2.7
COL_X = 3.3
SWITCH_X = 4.1
DUMMY_X = 5.5
OUT_X = 6.3
VDD_X = 7.8
# under the column's own VSS tap
VSS_X = 8.6
DEVICE_X = {"inverter_pfet": INVERTER_X, "inverter_nfet": INVERTER_X, "mux_pfet": SWITCH_X, "mux_nfet": SWITCH_X,
            "mux_dummy_pfet": DUMMY_X, "mux_dummy_nfet": DUMMY_X}

# tap strips: diffusion, with contact, li, mcon and metal1 along its middle
TAP = 0.57
CONTACT = 0.17
TAP_LI = 0.33
TAP_METAL = 0.35
CONTACT_END = 0.2
TAP_TYPES = {"p": ("psubstratepdiff", "psubstratepcontact"), "n": ("nsubstratendiff", "nsubstratencontact")}

# source and drain stubs run this far inside the diffusion edge that a row is aligned on
STUB_Y = 0.21
GATE_WIRE = 0.23
SLACK = 0.05
RING_BELOW_COLUMNS = 1.0
JOG_ABOVE_RING = 0.5
BUS = 0.5
BUS_BELOW_RING = 0.6
VIA3 = 0.32
VIA3_PAD = 0.4
TOP_PLATE_WIRE = 1.0


@dataclass(frozen=True)
class Plan:
    """Outline, wells and levels of the mux in slice coordinates (um)."""

    ring: Rect
    nwell: Rect
    ntap: Rect
    ntap_y: float
    high_y: float
    p_base: float
    n_top: float
    low_y: float
    bus_y: float
    jog_y: float
    cap_x: float
    cap_y: float
    devices: dict
    capacitor: MimCap

    def centre_y(self, role):
        device = self.devices[role]
        return self.p_base + device.w / 2 if role in UPPER else self.n_top - device.w / 2

    @property
    def upper_stub(self):
        return self.p_base + STUB_Y

    @property
    def lower_stub(self):
        return self.n_top - STUB_Y


def mosfets(design):
    sizes = design["devices"]
    if missing := [role for role in [*PREFIXES, "sample_cap"] if role not in sizes]:
        raise DesignError(f"the design has no {missing[0]}; run 'abbot-settle mux' after the fit first")

    # the VDD line down to the mux passes right of the source tracks of the column bias and the reference
    room = VDD_X - PITCH_UM / 2 - WIRE / 2 - METAL2_SPACING - VIA2_PAD / 2
    for role in ("column_bias", "bias_reference"):
        track = Mosfet(sizes[role]["w"], sizes[role]["l"]).stripe_x("right")
        if track > room + 1e-9:
            longest = 2 * (room - track) + sizes[role]["l"]
            raise LayoutError(f"{role} L {sizes[role]['l']:g} um brings its source track within {METAL2_SPACING:g} um "
                              f"of the mux's VDD line; the layout takes L up to {longest:.2f} um")
    return {role: Mosfet(sizes[role]["w"], sizes[role]["l"], "p" if "pfet" in sizes[role]["model"] else "n")
            for role in PREFIXES}


def pad_inner(device):
    """Distance from the end of the diffusion to the gate pad beyond it."""
    return device.gate_pad("top").y0 - device.w / 2


def plan(design, top):
    devices = mosfets(design)
    columns = design["columns"]
    width = columns * PITCH_UM
    upper = [devices[role] for role in UPPER]
    lower = [devices[role] for role in LOWER]

    ring_top = top - RING_BELOW_COLUMNS
    nwell_top = ring_top - TAP - PTAP_TO_NWELL - SLACK
    ntap_y = nwell_top - NWELL_SURROUNDS_TAP - SLACK - TAP / 2
    high_y = ntap_y - TAP_METAL / 2 - METAL1_SPACING - GATE_WIRE / 2 - SLACK

    # the pfet row stands on p_base and the nfet row hangs from n_top, so the inner gate pads of each row line up
    p_base = high_y - GATE_WIRE / 2 - METAL1_SPACING - max(one.w + pad_inner(one) + VIA1_PAD for one in upper)
    pads = pad_inner(upper[0]) + VIA1_PAD + METAL1_SPACING + pad_inner(lower[0]) + VIA1_PAD
    n_top = p_base - max(pads, NWELL_END + NDIFF_TO_NWELL) - SLACK
    low_y = n_top - max(one.w + pad_inner(one) + VIA1_PAD for one in lower) - METAL1_SPACING - GATE_WIRE / 2

    ring_metal_top = low_y - VIA1_PAD / 2 - METAL1_SPACING - SLACK
    ring_bottom = ring_metal_top + (TAP - TAP_METAL) / 2 - TAP
    bus_y = ring_bottom - BUS_BELOW_RING

    # the ring's p+ implant reaches past its diffusion, so the ring is set in by as much to keep the slice's width
    ring = Rect(TAP_IMPLANT, ring_bottom, width - TAP_IMPLANT, ring_top)
    side = ring.x0 + TAP + PTAP_TO_NWELL + SLACK
    nwell = Rect(side, p_base - NWELL_END, width - side, nwell_top)
    inset = NWELL_SURROUNDS_TAP + SLACK
    capacitor = MimCap(design["devices"]["sample_cap"]["w"], design["devices"]["sample_cap"]["l"])
    middle = OUT_X + (columns - 1) * PITCH_UM / 2
    return Plan(
        ring=ring, nwell=nwell,
        ntap=Rect(nwell.x0 + inset, ntap_y - TAP / 2, nwell.x1 - inset, ntap_y + TAP / 2),
        ntap_y=ntap_y, high_y=high_y, p_base=p_base, n_top=n_top, low_y=low_y, bus_y=bus_y,
        jog_y=ring_top + JOG_ABOVE_RING, cap_x=middle + capacitor.offset,
        cap_y=bus_y - BUS / 2 - METAL3_TO_MIMCAP - SLACK - capacitor.capm.y1, devices=devices, capacitor=capacitor)


def tap_strip(script, kind, rect, contact):
    """A substrate ("p") or well ("n") tap strip, with its cuts between the two ends given in contact."""
    diffusion, cut = TAP_TYPES[kind]
    script.paint(diffusion, rect)
    horizontal = rect.x1 - rect.x0 > rect.y1 - rect.y0
    for layer, across in ((cut, CONTACT), ("locali", TAP_LI), ("mcon", CONTACT), ("metal1", TAP_METAL)):
        inset = (TAP - across) / 2
        if layer in (cut, "mcon"):
            low, high = contact
        elif horizontal:
            low, high = rect.x0 + inset, rect.x1 - inset
        else:
            low, high = rect.y0 + inset, rect.y1 - inset
        if horizontal:
            script.paint(layer, Rect(low, rect.y0 + inset, high, rect.y1 - inset))
        else:
            script.paint(layer, Rect(rect.x0 + inset, low, rect.x1 - inset, high))


def ring_sides(ring):
    return {
        "top": Rect(ring.x0, ring.y1 - TAP, ring.x1, ring.y1),
        "bottom": Rect(ring.x0, ring.y0, ring.x1, ring.y0 + TAP),
        "left": Rect(ring.x0, ring.y0, ring.x0 + TAP, ring.y1),
        "right": Rect(ring.x1 - TAP, ring.y0, ring.x1, ring.y1),
    }


def draw_ring(script, ring):
    # the cuts of the left and right sides stop short of the corners, where the sides overlap
    for name, rect in ring_sides(ring).items():
        if name in ("top", "bottom"):
            contact = (rect.x0 + CONTACT_END, rect.x1 - CONTACT_END)
        else:
            contact = (rect.y0 + TAP + CONTACT_END, rect.y1 - TAP - CONTACT_END)
        tap_strip(script, "p", rect, contact)


def supply(script, device, x, y, stub_y, track, to_y):
    """The left stripe out to a supply track on metal1, and along it to a tap."""
    stripe = device.stripe("left").moved(x, y)
    script.horizontal("metal1", stub_y, track - WIRE / 2, stripe.x1)
    script.vertical("metal1", track, stub_y, to_y)


def draw_channel(script, design, plan, channel):
    left = channel * PITCH_UM
    devices = plan.devices
    x = {role: left + offset for role, offset in DEVICE_X.items()}
    y = {role: plan.centre_y(role) for role in PREFIXES}
    enb, col, out = left + ENB_X, left + COL_X, left + OUT_X
    upper, lower = plan.upper_stub, plan.lower_stub
    for role, prefix in PREFIXES.items():
        script.device(design["devices"][role]["model"], f"{prefix}{channel}", x[role], y[role],
                      mosfet_parameters(design["devices"][role]))

    def pad(role, side):
        return devices[role].gate_pad(side).moved(x[role], y[role])

    # sources to the n-tap (VDD) and the ring (VSS)
    supply(script, devices["inverter_pfet"], x["inverter_pfet"], y["inverter_pfet"], upper, left + SUPPLY_X,
           plan.ntap_y)
    supply(script, devices["inverter_nfet"], x["inverter_nfet"], y["inverter_nfet"], lower, left + SUPPLY_X,
           plan.ring.y0 + TAP / 2)

    # ENB: inverter drains to the switch pfet and dummy nfet gates
    stripe_stub(script, devices["inverter_pfet"], x["inverter_pfet"], y["inverter_pfet"], "right", enb, upper)
    stripe_stub(script, devices["inverter_nfet"], x["inverter_nfet"], y["inverter_nfet"], "right", enb, lower)
    gate = pad("mux_pfet", "bottom")
    script.paint("metal1", Rect(enb, gate.y0, gate.x1, gate.y1))
    script.via1(enb, gate.centre[1])
    gate = pad("mux_dummy_nfet", "bottom")
    script.paint("metal1", Rect(gate.x0, plan.low_y - GATE_WIRE / 2, gate.x1, gate.y1))
    script.paint("metal1", Rect(enb, plan.low_y - GATE_WIRE / 2, gate.x1, plan.low_y + GATE_WIRE / 2))
    script.via1(enb, plan.low_y)
    script.vertical("metal2", enb, upper, plan.low_y)

    # EN: inverter gates joined between the rows, as wide as the port's via so that it leaves no notch, then on to
    # the switch nfet and, above the pfets, to the dummy pfet
    below, above = pad("inverter_nfet", "top"), pad("inverter_pfet", "bottom")
    half = VIA1_PAD / 2
    inverter = x["inverter_nfet"]
    script.paint("metal1", Rect(inverter - half, below.y0, inverter + half, above.y1))
    gate = pad("mux_nfet", "top")
    script.paint("metal1", Rect(inverter - half, gate.y0, gate.x1, gate.y1))
    for role in ("inverter_pfet", "mux_dummy_pfet"):
        gate = pad(role, "top")
        script.paint("metal1", Rect(gate.x0, gate.y0, gate.x1, plan.high_y + GATE_WIRE / 2))
    far = pad("mux_dummy_pfet", "top")
    script.paint("metal1", Rect(below.x0, plan.high_y - GATE_WIRE / 2, far.x1, plan.high_y + GATE_WIRE / 2))
    port_y = (below.y1 + above.y0) / 2
    script.via1(inverter, port_y)

    for role, side in (("inverter_nfet", "bottom"), ("mux_nfet", "bottom"), ("mux_dummy_nfet", "top"),
                       ("mux_pfet", "top"), ("mux_dummy_pfet", "bottom")):
        spare_pad(script, devices[role], x[role], y[role], side)

    # COL: the column line jogs over to its track above the ring
    column_x = left + PITCH_UM / 2 - Mosfet(design["devices"]["column_bias"]["w"],
                                             design["devices"]["column_bias"]["l"]).stripe_x("right")
    with script.net(f"COL[{channel}]"):
        script.vertical("metal2", column_x, plan.jog_y, ROWS["bias"])
        script.horizontal("metal2", plan.jog_y, column_x, col, WIRE)
        script.vertical("metal2", col, plan.jog_y, lower)
        stripe_stub(script, devices["mux_pfet"], x["mux_pfet"], y["mux_pfet"], "left", col, upper)
        stripe_stub(script, devices["mux_nfet"], x["mux_nfet"], y["mux_nfet"], "left", col, lower)

    # OUT: the drain stubs cross both stripes of each dummy on the way to the OUT track
    with script.net("OUT"):
        stripe_stub(script, devices["mux_pfet"], x["mux_pfet"], y["mux_pfet"], "right", out, upper)
        stripe_stub(script, devices["mux_nfet"], x["mux_nfet"], y["mux_nfet"], "right", out, lower)
        script.vertical("metal2", out, upper, plan.bus_y)
        script.via2(out, plan.bus_y)

    # supplies from the rails above
    script.via2(left + VDD_X, ROWS["vdd"])
    script.vertical("metal2", left + VDD_X, ROWS["vdd"], plan.ntap_y)
    script.via1(left + VDD_X, plan.ntap_y)
    script.vertical("metal2", left + VSS_X, ROWS["vss"], plan.ring.y1 - TAP / 2)
    script.via1(left + VSS_X, plan.ring.y1 - TAP / 2)

    index = len(PORTS) + design["columns"] + channel + 1
    script.port(f"EN[{channel}]", "metal2", Rect(inverter - half, port_y - half, inverter + half, port_y + half), index)


def via3(script, x, y):
    script.square("metal3", x, y, VIA3_PAD)
    script.square("metal4", x, y, VIA3_PAD)
    script.square("via3", x, y, VIA3)


def draw(script, design, top):
    """The mux and sample capacitor under everything above top (um)."""
    layout = plan(design, top)
    columns = design["columns"]
    draw_ring(script, layout.ring)
    script.paint("nwell", layout.nwell)
    ntap = layout.ntap
    tap_strip(script, "n", ntap, (ntap.x0 + CONTACT_END, ntap.x1 - CONTACT_END))
    for channel in range(columns):
        draw_channel(script, design, layout, channel)

    # OUT bus, and the capacitor's top plate up to its middle
    first, last = OUT_X, OUT_X + (columns - 1) * PITCH_UM
    bus = Rect(first - VIA2_PAD / 2, layout.bus_y - BUS / 2, last + VIA2_PAD / 2, layout.bus_y + BUS / 2)
    with script.net("OUT"):
        script.paint("metal3", bus)
    cap = design["devices"]["sample_cap"]
    script.device(cap["model"], CAPACITOR, layout.cap_x, layout.cap_y, {"w": cap["w"], "l": cap["l"]})
    middle = (first + last) / 2
    plate = layout.capacitor.top_plate.moved(layout.cap_x, layout.cap_y)
    with script.net("OUT"):
        script.paint("metal4", Rect(middle - TOP_PLATE_WIRE / 2, plate.y1 - TOP_PLATE_WIRE,
                                    middle + TOP_PLATE_WIRE / 2, layout.bus_y))
        via3(script, middle, layout.bus_y)

    # bottom plate to the ring, from the metal3 beside the capm on its right
    capm = layout.capacitor.capm.moved(layout.cap_x, layout.cap_y)
    x = capm.x1 + VIA2_TO_MIMCAP + VIA2_PAD / 2 + SLACK
    y = capm.y1 - TOP_PLATE_WIRE
    script.via2(x, y)
    script.vertical("metal2", x, y, layout.ring.y0 + TAP / 2)
    script.via1(x, layout.ring.y0 + TAP / 2)

    script.port("OUT", "metal3", Rect(bus.x0, bus.y0, bus.x0 + 1.0, bus.y1), len(PORTS) + 2 * columns + 1)
    return layout
