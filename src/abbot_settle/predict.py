"""The tool's settling and read-noise prediction for a design at each corner, made before extraction.

Sizes and the operating point come from the design file, device laws and the chain-current table from the
fit made at the design's sizes, and the wiring capacitance from the layout generator's painted shapes with the
kit's extraction rates. The extracted netlist is never read.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file
from . import fit, kit, layout, mux, spec
from .model import noise as noise_model
from .model import settle as settle_model
from .model import transfer as transfer_model
from .model.readout import ModelError

ROW = "settling"
CHANNEL = 0
NOISE_ROLES = ("follower", "row_select", "reset", "column_bias", "bias_reference")


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Prediction:
    corner: str
    settling: settle_model.Settling
    half_bias: settle_model.Settling
    noise: noise_model.Noise
    capacitance: dict
    ccol: float
    noise_refused: str = None

    @property
    def settling_ratio_half_bias(self):
        return self.half_bias.time / self.settling.time


def column_load(limits):
    """The column capacitance that the settling row is judged at (F)."""
    row = limits.row(ROW)
    if "ccol" not in row.at:
        raise PredictionError(f"{limits.path}: row {ROW} gives no ccol")
    value = row.at["ccol"]
    if isinstance(value, tuple):
        raise PredictionError(f"{limits.path}: row {ROW} gives several ccol values; the prediction takes one")
    return value


def mux_table(corner_fit):
    """The corner's mux block, read and checked as the mux stage reads it."""
    corner = spec.Corner(corner_fit["corner"], corner_fit["process"], corner_fit["vdd"], corner_fit["temp"])
    try:
        return mux.read_table(corner_fit, corner, f"the fit at {corner.name}")
    except mux.MuxError as error:
        raise PredictionError(str(error)) from None


def mux_device(table, design, role, kind):
    try:
        return table.device(kind, design["devices"][role]["w"])
    except mux.MuxError as error:
        raise PredictionError(str(error)) from None


def level_value(levels, values, level):
    return float(np.interp(level, levels, values))


def capacitances(design, corner_fit, ccol, level, wiring):
    """Column, OUT and VB capacitances (F), each with its parts, with the mux at level."""
    devices = design["devices"]
    corner = corner_fit["corner"]
    fitted = corner_fit.get("capacitance")
    if not fitted:
        raise PredictionError(f"the fit at {corner} has no device capacitances")
    table = mux_table(corner_fit)

    def mux(role, kind, quantity):
        return level_value(table.levels, getattr(mux_device(table, design, role, kind), quantity), level)

    # the fit gives each capacitance per um of width
    def device(role, quantity):
        return fitted[role][quantity] * devices[role]["w"]

    half_on = (mux("mux_nfet", "nfet", "on") + mux("mux_pfet", "pfet", "on")) / 2
    column = {"load": ccol, "wiring": wiring[f"COL[{CHANNEL}]"], "row_select": device("row_select", "csb"),
              "column_bias": device("column_bias", "cdb"), "mux channel": half_on}
    others = design["columns"] - 1
    out = {
        "sample capacitor": devices["sample_cap"]["capacitance"],
        "wiring": wiring["OUT"],
        "mux channel": half_on,
        "own dummies, off": 2 * (mux("mux_dummy_nfet", "nfet", "off")
                                 + mux("mux_dummy_pfet", "pfet", "off")),
        "other switches, off": others * (mux("mux_nfet", "nfet", "off")
                                         + mux("mux_pfet", "pfet", "off")),
        "other dummies, on": others * (mux("mux_dummy_nfet", "nfet", "on")
                                       + mux("mux_dummy_pfet", "pfet", "on")),
    }
    vb = {"bias gates": design["columns"] * device("column_bias", "cgg"), "reference": device("bias_reference", "cgg"),
          "wiring": wiring["IBIAS"]}
    return {"column": column, "out": out, "vb": vb}


def mux_conductance(design, corner_fit):
    table = mux_table(corner_fit)
    nfet, pfet = mux_device(table, design, "mux_nfet", "nfet"), mux_device(table, design, "mux_pfet", "pfet")
    return table.levels, nfet.conductance + pfet.conductance


def need(corner_fit, *keys):
    value = corner_fit
    for key in keys:
        if not isinstance(value, dict) or value.get(key) is None:
            raise PredictionError(f"the fit at {corner_fit['corner']} has no {' '.join(keys)}; "
                                  f"refused: {'; '.join(corner_fit.get('refused', [])) or 'none named'}")
        value = value[key]
    return value


def column_model(design, corner_fit, total, ibias=None, vpix=None):
    devices = design["devices"]
    chain = need(corner_fit, "chain")
    weak = need(corner_fit, "follower", "weak_inversion")
    access = need(corner_fit, "row_select")
    levels, conductance = mux_conductance(design, corner_fit)
    ratio = ((devices["column_bias"]["w"] / devices["column_bias"]["l"])
             / (devices["bias_reference"]["w"] / devices["bias_reference"]["l"]))
    return settle_model.Column(
        chain=settle_model.ChainTable(np.asarray(chain["vpix"], float), np.asarray(chain["vcol"], float),
                                      np.asarray(chain["i"], float)),
        tail=settle_model.TailLaw(tuple(weak["vs"]), tuple(weak["vgs_at_ib"]), tuple(weak["n"]),
                                  tuple(weak["specific_current"]), corner_fit["ib"], corner_fit["temp"],
                                  tuple(weak["window"])),
        vpix=design["operating_point"]["vpix_max"] if vpix is None else vpix,
        ibias=design["operating_point"]["ibias"] if ibias is None else ibias,
        mirror_ratio=ratio,
        lambda_i=need(corner_fit, "column_bias", "lambda_i"),
        reference_vds=need(corner_fit, "column_bias", "gate"),
        access_levels=tuple(access["levels"]),
        access_resistance=tuple(access["values"]),
        mux_levels=tuple(levels),
        mux_conductance=tuple(conductance),
        c_column=sum(total["column"].values()),
        c_out=sum(total["out"].values()),
        **bias_curve(corner_fit),
    )


def bias_curve(corner_fit):
    """The column source's measured curve and the bottom of its lambda window, where the fit holds both."""
    bias = corner_fit["column_bias"]
    if "curve" not in bias or "window" not in bias:
        return {}
    return {"bias_levels": tuple(bias["curve"]["vds"]), "bias_values": tuple(bias["curve"]["id"]),
            "bias_knee": float(bias["window"][0])}


def noise_network(design, corner_fit, total, level):
    fitted = need(corner_fit, "capacitance")

    def device(role, quantity):
        return fitted[role][quantity] * design["devices"][role]["w"]

    terms = {role: need(corner_fit, "noise", role) for role in NOISE_ROLES}
    for role, term in terms.items():
        if "gmbs" not in term:
            raise PredictionError(f"the noise fit of the {role} at {corner_fit['corner']} has no gmbs; "
                                  f"run 'abbot-settle fit' again")
    levels, conductance = mux_conductance(design, corner_fit)
    network = noise_model.Network(
        reset_g=terms["reset"]["gds"],
        follower_gm=terms["follower"]["gm"], follower_gmbs=terms["follower"]["gmbs"],
        follower_gds=terms["follower"]["gds"],
        select_gm=terms["row_select"]["gm"], select_gmbs=terms["row_select"]["gmbs"],
        select_gds=terms["row_select"]["gds"],
        bias_gm=terms["column_bias"]["gm"], bias_gds=terms["column_bias"]["gds"],
        reference_g=terms["bias_reference"]["gm"] + terms["bias_reference"]["gds"],
        mux_g=level_value(levels, conductance, level),
        c_pixel=device("reset", "csb") + device("reset", "cgs") + device("follower", "cgd"),
        c_gate_source=device("follower", "cgs"),
        c_source=device("follower", "csb") + device("row_select", "cdb") + device("row_select", "cgd"),
        c_column=sum(total["column"].values()),
        c_out=sum(total["out"].values()),
        c_vb=sum(total["vb"].values()),
    )

    # the channel's thermal noise, each device at its own fitted factor against its conductance
    table = mux_table(corner_fit)
    white = 0.0
    for role, kind in (("mux_nfet", "nfet"), ("mux_pfet", "pfet")):
        device = mux_device(table, design, role, kind)
        if device.thermal_factor is None:
            raise PredictionError(f"the mux fit at {corner_fit['corner']} has no noise of the {kind} at "
                                  f"{device.w:g} um")
        white += noise_model.thermal(corner_fit["temp"], level_value(table.levels, device.conductance, level),
                                     device.thermal_factor)
    fits = {role: (term["white"], term["flicker_coefficient"], term["flicker_exponent"]) for role, term in terms.items()}
    fits["mux"] = (white, 0.0, 1.0)
    return network, noise_model.sources(network, fits, corner_fit["temp"])


def settled_table_level(design, corner_fit):
    """The column level where the table's chain current first falls below the bias current, with the pixel at its
    maximum level; the capacitances follow the mux there."""
    chain = need(corner_fit, "chain")
    table = settle_model.ChainTable(np.asarray(chain["vpix"], float), np.asarray(chain["vcol"], float),
                                    np.asarray(chain["i"], float)).at(design["operating_point"]["vpix_max"])
    below = np.flatnonzero(table < design["operating_point"]["ibias"])
    if below.size == 0:
        raise PredictionError(f"the chain table at {corner_fit['corner']} never falls below the bias current")
    return float(chain["vcol"][below[0]])


def settling_and_switch(design, corner_fit, ccol, wiring):
    """Settling from a precharged column with the pixel at its maximum level, and the channel switch from that
    level to a column whose pixel is at 0 V (s)."""
    total = capacitances(design, corner_fit, ccol, settled_table_level(design, corner_fit), wiring)
    try:
        settling = settle_model.settle(column_model(design, corner_fit, total))
        switch = settle_model.switch(column_model(design, corner_fit, total, vpix=0.0), settling.final)
    except ModelError as error:
        raise PredictionError(f"{corner_fit['corner']}: {error}") from None
    return settling.time, switch


def predict_corner(design, corner, corner_fit, ccol, wiring):
    """Settling at the design bias and at half of it, and read noise, at one corner."""
    ibias = design["operating_point"]["ibias"]
    total = capacitances(design, corner_fit, ccol, settled_table_level(design, corner_fit), wiring)

    try:
        settling = settle_model.settle(column_model(design, corner_fit, total))
        half = settle_model.settle(column_model(design, corner_fit, total, ibias / 2))
    except ModelError as error:
        raise PredictionError(f"{corner.name}: {error}") from None

    # a refused noise fit leaves the settling standing, so that a pinned design still gets its settling
    try:
        network, sources = noise_network(design, corner_fit, total, settling.final)
        noise = noise_model.integrate(network, sources)
    except (ModelError, PredictionError) as error:
        return Prediction(corner.name, settling, half, None, total, ccol, f"{corner.name}: {error}")
    return Prediction(corner.name, settling, half, noise, total, ccol)


def inputs(design_path, limits_path):
    """The design, the limits, the column load of the settling row and the painted wiring's capacitance."""
    design = design_file.read(design_path)
    limits = spec.read_limits(limits_path)
    wiring = layout.wiring_capacitance(design, kit.wire_capacitance(design["kit"]))
    return design, limits, column_load(limits), wiring


def against_bias(figure, design_path=design_file.DESIGN, biases=(), corners=None, limits_path=fit.LIMITS,
                 fit_folder=fit.FOLDER):
    """figure(corner, column) of the column at each bias current, per corner; a bias whose settled point lies
    outside the fitted tail law is refused."""
    design, limits, ccol, wiring = inputs(design_path, limits_path)
    found = {}
    for corner in fit.select_corners(limits, corners):
        corner_fit = load_fit(corner, design, Path(fit_folder))
        made = predict_corner(design, corner, corner_fit, ccol, wiring)
        values = []
        for ibias in biases:
            try:
                values.append(figure(corner, column_model(design, corner_fit, made.capacitance, ibias)))
            except ModelError as error:
                raise PredictionError(f"{corner.name} at {ibias * 1e6:g} uA: {error}") from None
        found[corner.name] = values
    return found


def settling_against_bias(design_path=design_file.DESIGN, biases=(), corners=None, limits_path=fit.LIMITS,
                          fit_folder=fit.FOLDER):
    """Predicted settling time (s) at each bias current, per corner."""
    return against_bias(lambda corner, column: settle_model.settle(column).time, design_path, biases, corners,
                        limits_path, fit_folder)


def energy_against_bias(design_path=design_file.DESIGN, biases=(), corners=None, limits_path=fit.LIMITS,
                        fit_folder=fit.FOLDER):
    """Predicted energy (J) drawn from VDD by one column's follower from the row select edge until OUT settles,
    at each bias current, per corner."""
    return against_bias(lambda corner, column: corner.vdd * settle_model.drawn_charge(column)[0], design_path,
                        biases, corners, limits_path, fit_folder)


def swing_against_bias(design_path=design_file.DESIGN, biases=(), corners=None, limits_path=fit.LIMITS,
                       fit_folder=fit.FOLDER):
    """Predicted swing (V) at each bias current, per corner, on the chain table of the final fit from a pixel at
    0 V to the level a reset to the design's VRST leaves. The column source's fitted curve at the design current
    is scaled with the bias, as the mirror scales it, so the design's own current gives the design's swing row."""
    design, limits, _, _ = inputs(design_path, limits_path)
    point = design["operating_point"]
    steps = design.get("prediction", {}).get("notes", {}).get("reset_step_mv", {})
    found = {}
    for corner in fit.select_corners(limits, corners):
        corner_fit = load_fit(corner, design, Path(fit_folder))
        if corner.name not in steps:
            raise PredictionError(f"{corner.name}: the design file holds no predicted reset step")
        table = need(corner_fit, "chain")
        chain = transfer_model.Chain(table["vpix"], table["vcol"], table["i"])
        curve = need(corner_fit, "column_bias", "curve")
        levels, currents = np.asarray(curve["vds"], float), np.asarray(curve["id"], float)
        top = min(point["vrst"] - steps[corner.name] * 1e-3, float(chain.vpix[-1]))
        swings = []
        for ibias in biases:
            try:
                swings.append(transfer_model.transfer(chain, levels, currents * ibias / point["ibias"], top).swing)
            except ModelError as error:
                raise PredictionError(f"{corner.name} at {ibias * 1e6:g} uA: {error}") from None
        found[corner.name] = swings
    return found


def predict(design_path=design_file.DESIGN, corners=None, limits_path=fit.LIMITS, fit_folder=fit.FOLDER):
    """The prediction at each corner named (every corner of the limits file by default), in their order."""
    design, limits, ccol, wiring = inputs(design_path, limits_path)
    found = []
    for corner in fit.select_corners(limits, corners):
        corner_fit = load_fit(corner, design, Path(fit_folder))
        found.append(predict_corner(design, corner, corner_fit, ccol, wiring))
    return found


def load_fit(corner, design, folder):
    """The corner's fit, refused when it was made at other sizes, bias, models or decks than the design's."""
    return fit.load(corner, design, folder)


def report(predictions):
    """The figures and their parts, one block per corner."""
    lines = []
    for one in predictions:
        settling, half, noise = one.settling, one.half_bias, one.noise
        column, out = (sum(one.capacitance[node].values()) for node in ("column", "out"))
        lines += [
            f"{one.corner}",
            f"  settling {settling.time * 1e9:.1f} ns to {settling.final:.4f} V within {settling.band * 1e3:.3f} mV; "
            f"{settling.time_in_table * 1e9:.1f} ns on the chain table, the rest on the tail law from "
            f"{settling.tail_start:.4f} V; tail time constant {settling.tail_time_constant * 1e9:.1f} ns",
            f"  capacitance column {column * 1e15:.1f} fF, OUT {out * 1e15:.1f} fF "
            f"(sample capacitor {one.capacitance['out']['sample capacitor'] * 1e15:.1f} fF, wiring "
            f"{(one.capacitance['out']['wiring'] + one.capacitance['column']['wiring']) * 1e15:.1f} fF)",
            f"  settling at half the bias current {half.time * 1e9:.1f} ns, ratio {one.settling_ratio_half_bias:.3f}",
        ]
        if noise is None:
            lines.append(f"  noise not predicted: {one.noise_refused}")
            continue
        lines += [
            f"  noise {noise.input_referred * 1e6:.1f} uV input-referred, {noise.output * 1e6:.1f} uV at OUT, "
            f"gain {noise.gain:.4f}",
            "  noise parts (uV input-referred): " + ", ".join(
                f"{name.replace('_', ' ')} {part ** 0.5 / noise.gain * 1e6:.1f}" for name, part in noise.parts.items()),
        ]
    return lines
