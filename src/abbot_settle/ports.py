"""The slice's ports in the order of the netlist's subcircuit, with their directions."""

from dataclasses import dataclass

from .layout import PORTS, column_ports


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    description: str
    use: str

    @property
    def pin(self):
        """input, output or inout, as a Verilog module and a LEF pin name the direction; supplies are inout."""
        return "inout" if self.direction in ("supply", "ground") else self.direction


# direction, description and what the LEF's USE calls it
RAILS = {
    "VDD": ("supply", "1.8 V for pixels, mux and inverters", "power"),
    "VSS": ("ground", "ground and substrate, the only substrate tie", "ground"),
    "VRST": ("input", "reset drain, sets the maximum pixel level", "analog"),
    "RST": ("input", "reset gate, shared by the pixels", "signal"),
    "SEL": ("input", "row select gate, shared by the pixels", "signal"),
    "IBIAS": ("input", "reference current into the diode-connected device", "analog"),
}


def enable_ports(columns):
    return [f"EN[{index}]" for index in range(columns)]


def table(columns):
    ports = [Port(name, *RAILS[name]) for name in PORTS]
    ports += [Port(name, "inout", "column line, loaded by the bench's column capacitance", "analog") for name in column_ports(columns)]
    ports += [Port(name, "input", "mux channel enable, active high, one at a time", "signal") for name in enable_ports(columns)]
    ports.append(Port("OUT", "output", "sample capacitor top plate", "analog"))
    return ports


def names(columns):
    return [port.name for port in table(columns)]
