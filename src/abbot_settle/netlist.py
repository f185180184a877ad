"""The schematic netlist of the slice, written from the design file apart from the layout."""

from pathlib import Path

from . import design as design_file
from .layout import PORTS, column_ports

NETLIST = Path("build/netlist/readout_slice.spice")
PARAMETERS = Path("build/netlist/readout_slice.param.spice")


def mosfet(name, drain, gate, source, device):
    return f"X{name} {drain} {gate} {source} VSS {device['model']} W={device['w']:g} L={device['l']:g} nf=1"


def diode(name, anode, cathode, device):
    area = device["w"] * device["l"]
    perimeter = 2 * (device["w"] + device["l"])
    return f"X{name} {anode} {cathode} {device['model']} area={area:g} perim={perimeter:g}"


def subcircuit(design):
    sizes = design["devices"]
    columns = design["columns"]
    ports = PORTS + column_ports(columns)
    lines = [f".subckt {design['cell']} {' '.join(ports)}"]
    for column in range(columns):
        pixel, middle, line = f"PIX{column}", f"MID{column}", f"COL[{column}]"
        lines += [
            f"* column {column}",
            diode(f"PD{column}", "VSS", pixel, sizes["photodiode"]),
            mosfet(f"RST{column}", "VRST", "RST", pixel, sizes["reset"]),
            mosfet(f"FOL{column}", "VDD", pixel, middle, sizes["follower"]),
            mosfet(f"SEL{column}", middle, "SEL", line, sizes["row_select"]),
            mosfet(f"BIAS{column}", line, "IBIAS", "VSS", sizes["column_bias"]),
        ]
    lines += ["* bias reference", mosfet("REF", "IBIAS", "IBIAS", "VSS", sizes["bias_reference"])]
    lines.append(f".ends {design['cell']}")
    return "\n".join(lines) + "\n"


def parameters(design):
    point = design["operating_point"]
    return (f"* operating point of {design['cell']}, written by abbot-settle netlist from the design file\n"
            f".param vrst={point['vrst']:g} ibias={point['ibias']:g}\n")


def write(design_path=design_file.DESIGN):
    design = design_file.read(design_path)
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(f"* {design['cell']} schematic, written by abbot-settle netlist from the design file\n"
                       + subcircuit(design))
    PARAMETERS.write_text(parameters(design))
    return NETLIST
