"""Read noise at OUT from the small-signal network of one column at its settled point.

Nodes: the pixel, the follower's source, the column, OUT and the bias gate line VB. Every device in the path
adds its drain current noise, fitted as white plus K / f^af, between its drain and source. The output
noise is integrated over the band and referred to the input (VRST, which holds the pixel through the reset
device) through the gain at the lowest frequency. The mux channel's thermal noise on the sample capacitor is
its kT/C, so no kT/C term is added.
"""

import math
from dataclasses import dataclass

import numpy as np

from .readout import ModelError
from .settle import BOLTZMANN, CELSIUS

NODES = ("pixel", "source", "column", "out", "vb")
GROUND = None
PER_DECADE = 100


@dataclass(frozen=True)
class Source:
    """A drain current noise between two nodes (None for an ac ground), in A^2/Hz."""

    name: str
    drain: object
    source: object
    white: float
    flicker: float = 0.0
    exponent: float = 1.0

    def density(self, frequency):
        return self.white + self.flicker * frequency ** -self.exponent


@dataclass(frozen=True)
class Network:
    """Small-signal parameters of one column at its settled point (S and F)."""

    reset_g: float
    follower_gm: float
    follower_gmbs: float
    follower_gds: float
    select_gm: float
    select_gmbs: float
    select_gds: float
    bias_gm: float
    bias_gds: float
    reference_g: float
    mux_g: float
    c_pixel: float
    c_gate_source: float
    c_source: float
    c_column: float
    c_out: float
    c_vb: float


@dataclass(frozen=True)
class Noise:
    input_referred: float
    output: float
    gain: float
    parts: dict


def admittance(network, frequency):
    """The nodal admittance matrices (one per frequency) of the network, ac grounds left out."""
    index = {name: position for position, name in enumerate(NODES)}
    conductance = np.zeros((len(NODES), len(NODES)))
    capacitance = np.zeros((len(NODES), len(NODES)))

    def stamp(matrix, a, b, value):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            matrix[index[node], index[node]] += value
            other = b if node == a else a
            if other is not None:
                matrix[index[node], index[other]] -= value

    def transconductance(out_from, out_to, control, value):
        # a current value * v(control) from out_from to out_to
        if out_from is not None:
            conductance[index[out_from], index[control]] += value
        if out_to is not None:
            conductance[index[out_to], index[control]] -= value

    n = network
    stamp(conductance, "pixel", GROUND, n.reset_g)
    # follower: drain at VDD, gate on the pixel, source and body effect at its source node
    transconductance(GROUND, "source", "pixel", n.follower_gm)
    conductance[index["source"], index["source"]] += n.follower_gm + n.follower_gmbs + n.follower_gds
    # row select: drain on the source node, gate at SEL, source on the column
    stamp(conductance, "source", "column", n.select_gds)
    conductance[index["column"], index["column"]] += n.select_gm + n.select_gmbs
    conductance[index["source"], index["column"]] -= n.select_gm + n.select_gmbs
    # column bias from VB, and the diode-connected reference that sets VB
    transconductance("column", GROUND, "vb", n.bias_gm)
    stamp(conductance, "column", GROUND, n.bias_gds)
    stamp(conductance, "vb", GROUND, n.reference_g)
    stamp(conductance, "column", "out", n.mux_g)

    stamp(capacitance, "pixel", GROUND, n.c_pixel)
    stamp(capacitance, "pixel", "source", n.c_gate_source)
    stamp(capacitance, "source", GROUND, n.c_source)
    stamp(capacitance, "column", GROUND, n.c_column)
    stamp(capacitance, "out", GROUND, n.c_out)
    stamp(capacitance, "vb", GROUND, n.c_vb)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]


def sources(network, fits, temp_c):
    """The noise sources of the path: fits maps a role to (white, flicker, exponent), the mux to a white level."""
    placement = {"follower": (GROUND, "source"), "row_select": ("source", "column"), "reset": (GROUND, "pixel"),
                 "column_bias": ("column", GROUND), "bias_reference": ("vb", GROUND), "mux": ("column", "out")}
    found = []
    for role, (drain, source) in placement.items():
        if role not in fits:
            raise ModelError(f"no noise fit for the {role.replace('_', ' ')}")
        white, flicker, exponent = fits[role]
        found.append(Source(role, drain, source, white, flicker, exponent))
    return found


def integrate(network, noise_sources, low=1.0, high=1e10, per_decade=PER_DECADE):
    """Output noise (V rms) over low to high, each source's share of its power, and the gain from VRST."""
    if not 0 < low < high:
        raise ModelError(f"the band must satisfy 0 < low < high, got {low:g} to {high:g} Hz")
    points = int(round(per_decade * math.log10(high / low))) + 1
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    matrices = admittance(network, frequency)
    index = {name: position for position, name in enumerate(NODES)}

    # the adjoint gives OUT's response to a unit current injected at each node
    unit = np.zeros((frequency.size, len(NODES)), dtype=complex)
    unit[:, index["out"]] = 1
    response = np.linalg.solve(np.transpose(matrices, (0, 2, 1)), unit[:, :, None])[:, :, 0]

    def at(node):
        return np.zeros(frequency.size) if node is None else response[:, index[node]]

    gain = abs(network.reset_g * at("pixel")[0])
    if not gain > 0:
        raise ModelError("the network has no gain from VRST to OUT")
    logs = np.log(frequency)
    parts = {}
    for source in noise_sources:
        transfer = np.abs(at(source.source) - at(source.drain)) ** 2
        density = transfer * source.density(frequency)
        parts[source.name] = float(np.trapezoid(density * frequency, logs))
    output = math.sqrt(sum(parts.values()))
    return Noise(input_referred=output / gain, output=output, gain=gain, parts=parts)


def thermal(temp_c, conductance, factor):
    return 4 * BOLTZMANN * (temp_c + CELSIUS) * conductance * factor
