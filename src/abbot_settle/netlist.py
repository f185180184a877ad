"""The schematic netlist of the slice, written from the design file apart from the layout."""

from pathlib import Path

from . import design as design_file
from .ports import names

MUX_DEVICES = ("mux_nfet", "mux_pfet", "mux_dummy_nfet", "mux_dummy_pfet", "inverter_nfet", "inverter_pfet", "sample_cap")

NETLIST = Path("build/netlist/readout_slice.spice")
PARAMETERS = Path("build/netlist/readout_slice.param.spice")


def mosfet(name, drain, gate, source, device, body="VSS"):
    return f"X{name} {drain} {gate} {source} {body} {device['model']} W={device['w']:g} L={device['l']:g} nf=1"


def mim(name, top, bottom, device):
    return f"X{name} {top} {bottom} {device['model']} W={device['w']:g} L={device['l']:g}"


def diode(name, anode, cathode, device):
    area = device["w"] * device["l"]
    perimeter = 2 * (device["w"] + device["l"])
    return f"X{name} {anode} {cathode} {device['model']} area={area:g} perim={perimeter:g}"


def subcircuit(design):
    sizes = design["devices"]
    columns = design["columns"]
    if missing := [role for role in MUX_DEVICES if role not in sizes]:
        raise design_file.DesignError(f"the design has no {missing[0]}; run 'abbot-settle mux' after the fit first")
    lines = [f".subckt {design['cell']} {' '.join(names(columns))}"]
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
    for channel in range(columns):
        enable, inverted, line = f"EN[{channel}]", f"ENB{channel}", f"COL[{channel}]"
        lines += [
            f"* mux channel {channel}",
            mosfet(f"MN{channel}", line, enable, "OUT", sizes["mux_nfet"]),
            mosfet(f"MP{channel}", line, inverted, "OUT", sizes["mux_pfet"], "VDD"),
            mosfet(f"DN{channel}", "OUT", inverted, "OUT", sizes["mux_dummy_nfet"]),
            mosfet(f"DP{channel}", "OUT", enable, "OUT", sizes["mux_dummy_pfet"], "VDD"),
            mosfet(f"IN{channel}", inverted, enable, "VSS", sizes["inverter_nfet"]),
            mosfet(f"IP{channel}", inverted, enable, "VDD", sizes["inverter_pfet"], "VDD"),
        ]
    lines += ["* sample capacitor, top plate on OUT", mim("CS", "OUT", "VSS", sizes["sample_cap"])]
    lines.append(f".ends {design['cell']}")
    return "\n".join(lines) + "\n"


def parameters(design):
    point = design["operating_point"]
    if "vpix_max" not in point:
        raise design_file.DesignError("the design has no maximum pixel level (vpix_max); run 'abbot-settle size' again")
    return (f"* operating point of {design['cell']}, written by abbot-settle netlist from the design file\n"
            f".param vrst={point['vrst']:g} vpix_max={point['vpix_max']:g} ibias={point['ibias']:g}\n")


def write(design_path=design_file.DESIGN):
    design = design_file.read(design_path)
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(f"* {design['cell']} schematic, written by abbot-settle netlist from the design file\n"
                       + subcircuit(design))
    PARAMETERS.write_text(parameters(design))
    return NETLIST
