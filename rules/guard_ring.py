"""Mux guard-ring rule for the readout slice, run on its GDS with KLayout's Python module.

The mux region spans the cell from the top of the sample capacitor (capm) to the top of the mux n-well, which
holds the slice's only pfets. Every transistor there (switch, dummy or enable inverter) must lie inside the hole
of one closed ring of p+ tap, and that ring's net must carry the VSS port label and no other. Pieces of tap that
touch or overlap are one ring, so any space between two of them opens it.

usage: guard_ring.py GDS [CELL]
"""

import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CAPM = (89, 44)
PSDM = (94, 20)

# contacts and metals from the tap up, and the label layer of each metal
STACK = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]
LABELS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
GROUND = "VSS"


class RuleError(Exception):
    pass


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}") from None
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"the GDS has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"the GDS has {len(tops)} top cells; name the cell to check")
    return tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def mux_region(layout, cell):
    capacitor, nwell = shapes(layout, cell, CAPM), shapes(layout, cell, NWELL)
    if capacitor.is_empty():
        raise RuleError("no sample capacitor (capm 89/44) marks the bottom of the mux region")
    if nwell.is_empty():
        raise RuleError("no n-well (64/20) marks the top of the mux region")
    extent = cell.bbox()
    return db.Box(extent.left, capacitor.bbox().top, extent.right, nwell.bbox().top)


def transistors(layout, cell, band):
    """The diffusion of every transistor whose centre lies in band, each with its kind."""
    diffusion = shapes(layout, cell, DIFF).merged()
    gates = shapes(layout, cell, POLY) & diffusion
    nwell = shapes(layout, cell, NWELL)
    found = []
    for polygon in diffusion.interacting(gates).each():
        if band.contains(polygon.bbox().center()):
            kind = "pfet" if not (db.Region(polygon) & nwell).is_empty() else "nfet"
            found.append((kind, polygon))
    return found


def ptap(layout, cell):
    tap = shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)
    return (tap - shapes(layout, cell, NWELL)).merged()


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def gaps(piece):
    """The stretches of the outline of a ring's bounding box that its tap leaves open."""
    outline = db.Region(piece.bbox()).edges()
    return list((outline - db.Region(piece).edges()).merged().each())


def ring_labels(layout, cell, ring):
    """The port labels on the net of the ring, through the contacts and metals above it."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    tap = extractor.make_layer(layout.layer(*TAP), "tap") & extractor.make_layer(layout.layer(*PSDM), "psdm")
    extractor.register(tap, "ptap")
    stack = [extractor.make_layer(layout.layer(*layer), f"layer_{layer[0]}_{layer[1]}") for layer in STACK]
    metals = dict(zip(STACK, stack))

    # a via3 on the capm joins the MIM's top plate to metal4, not the bottom plate's metal3 under it
    plain = stack[-2] - extractor.make_layer(layout.layer(*CAPM), "capm")
    extractor.register(plain, "via3_off_capm")
    stack[-2] = plain
    extractor.connect(tap)
    extractor.connect(tap, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    texts = []
    for label, metal in LABELS.items():
        if layout.find_layer(*label) is None:
            continue
        layer = extractor.make_text_layer(layout.layer(*label), f"label_{label[0]}_{label[1]}")
        extractor.connect(metals[metal], layer)
        texts += [(metal, text) for text in db.Texts(cell.begin_shapes_rec(layout.layer(*label))).each()]
    extractor.extract_netlist()

    # probe the net just inside a corner of the ring's outline
    corner = next(ring.each_point_hull())
    inside = db.Region(ring) & db.Region(db.Box(corner.x - 1, corner.y - 1, corner.x + 1, corner.y + 1))
    net = extractor.probe_net(tap, next(inside.each()).bbox().center())
    if net is None:
        raise RuleError("the ring's tap could not be found on any net")
    found = set()
    for metal, text in texts:
        other = extractor.probe_net(metals[metal], text.position())
        if other is not None and other.cluster_id == net.cluster_id:
            found.add(text.string)
    return found


def check(path, cell_name=None):
    """The number of mux devices found, and the findings, one line each; none when the ring holds."""
    layout = read(path)
    cell = top_cell(layout, cell_name)
    dbu = layout.dbu
    band = mux_region(layout, cell)
    devices = transistors(layout, cell, band)
    if not devices:
        return 0, [f"no transistor lies in the mux region {place(band, dbu)}"]

    pieces = list(ptap(layout, cell).each())
    closed = [piece for piece in pieces if piece.holes()]

    # the ring is the closed piece whose holes hold the most mux devices
    def held(piece):
        inner = holes(piece)
        return [one for one in devices if db.Region(one[1]).inside(inner).count() == 1]

    ring = max(closed, key=lambda piece: len(held(piece)), default=None)
    enclosed = held(ring) if ring else []
    if not enclosed:
        findings = ["no closed p+ tap ring encloses a mux device"]
        around = [piece for piece in pieces if any(piece.bbox().contains(one[1].bbox().center()) for one in devices)]
        for piece in around:
            for gap in gaps(piece):
                start, end = sorted([(gap.x1, gap.y1), (gap.x2, gap.y2)])
                findings.append(f"gap in the p+ tap ring from ({start[0] * dbu:.3f}, {start[1] * dbu:.3f}) to "
                                f"({end[0] * dbu:.3f}, {end[1] * dbu:.3f}) um, {gap.length() * dbu:.3f} um wide")
        return len(devices), findings

    findings = [f"{kind} at {place(polygon.bbox(), dbu)} in the mux region lies outside the guard ring"
                for kind, polygon in devices if (kind, polygon) not in enclosed]
    labels = ring_labels(layout, cell, ring)
    if GROUND not in labels:
        findings.append(f"the guard ring's net carries no {GROUND} label"
                        + (f" (it carries {', '.join(sorted(labels))})" if labels else ""))
    elif others := sorted(labels - {GROUND}):
        findings.append(f"the guard ring's net carries {', '.join(others)} as well as {GROUND}")
    return len(devices), findings


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        count, findings = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"guard ring: {error}")
        return 1
    for finding in findings:
        print(f"guard ring: {finding}")
    if not findings:
        print(f"guard ring: the {count} mux devices of {argv[1]} lie inside one closed p+ tap ring on {GROUND}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
