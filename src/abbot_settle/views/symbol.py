"""The xschem symbol of the slice, with one pin for each port of the netlist's subcircuit."""

from pathlib import Path

from . import NOTE
from .. import ports
from ..netlist import NETLIST

VERSION = "xschem version=3.4.7 file_version=1.2"
PITCH = 20
STUB = 20
HALF_WIDTH = 130

# xschem knows in, out and inout only; supply and ground stay readable in port_direction
DIRECTIONS = {"input": "in", "output": "out", "inout": "inout", "supply": "inout", "ground": "inout"}
SIDES = {"input": "left", "output": "right", "inout": "right", "supply": "top", "ground": "bottom"}


def number(value):
    return f"{value:g}"


def pin(port, order, x, y):
    box = " ".join(number(value) for value in (x - 2.5, y - 2.5, x + 2.5, y + 2.5))
    return (f"B 5 {box} {{name={port.name} dir={DIRECTIONS[port.direction]} sim_pinnumber={order} "
            f"port_direction={port.direction}}}")


def spread(count, pitch):
    first = -(count - 1) * pitch // 2
    return [first + pitch * index for index in range(count)]


def text(design):
    cell = design["cell"]
    table = ports.table(design["columns"])
    sides = {side: [(order, port) for order, port in enumerate(table, 1) if SIDES[port.direction] == side]
             for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = rows * PITCH // 2 + PITCH

    # spice_sym_def stops xschem from writing an empty .subckt of its own for a symbol that has no schematic,
    # which would stand beside the netlist stage's subcircuit in a testbench netlist
    lines = [f"v {{{VERSION} {NOTE}}}", "G {}",
             "K {type=subcircuit",
             f'format="@name @pinlist {cell}"',
             'template="name=x1"',
             f'spice_sym_def="* {cell} is the subcircuit in {NETLIST}"',
             "}", "V {}", "S {}", "E {}"]

    # body and titles
    left, right, top, bottom = -HALF_WIDTH, HALF_WIDTH, -half_height, half_height
    lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {left} {bottom} {right} {bottom} {{}}",
              f"L 4 {left} {top} {left} {bottom} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}",
              f"T {{{cell}}} 0 -8 0 0 0.3 0.3 {{hcenter=true}}",
              f"T {{@name}} {right + 5} {top - 22} 0 0 0.2 0.2 {{}}"]

    # pins in the subcircuit's order, because xschem 3.4.7 takes sim_pinnumber where every pin has one and the
    # order of the B records otherwise
    placed = {}
    for side, members in sides.items():
        offsets = spread(len(members), PITCH if side in ("left", "right") else 2 * PITCH)
        for (order, port), offset in zip(members, offsets):
            placed[order] = side, port, offset
    for order in sorted(placed):
        side, port, offset = placed[order]
        if side == "left":
            x, y = left - STUB, offset
            lines += [pin(port, order, x, y), f"L 4 {x} {y} {left} {y} {{}}",
                      f"T {{{port.name}}} {left + 5} {y - 4} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            x, y = right + STUB, offset
            lines += [pin(port, order, x, y), f"L 4 {right} {y} {x} {y} {{}}",
                      f"T {{{port.name}}} {right - 5} {y - 4} 0 1 0.2 0.2 {{}}"]
        elif side == "top":
            x, y = offset, top - STUB
            lines += [pin(port, order, x, y), f"L 4 {x} {y} {x} {top} {{}}",
                      f"T {{{port.name}}} {x} {top + 4} 0 0 0.2 0.2 {{hcenter=true}}"]
        else:
            x, y = offset, bottom + STUB
            lines += [pin(port, order, x, y), f"L 4 {x} {bottom} {x} {y} {{}}",
                      f"T {{{port.name}}} {x} {bottom - 16} 0 0 0.2 0.2 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


def write(design, folder):
    path = Path(folder) / f"{design['cell']}.sym"
    path.write_text(text(design))
    return path
