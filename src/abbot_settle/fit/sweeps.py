"""ngspice decks of one corner and the sweep data read back from them."""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import spec
from .runner import Deck, RunError

TEMPLATES = Path(__file__).parent / "templates"

# follower source levels from a column at 0 V to the top of the swing, top last
SOURCE_LEVELS = (0.0, 0.45, 0.9)
# further source levels for the follower's tail law alone, which a column at a lower bias current reaches;
# the chain's start current lies beyond them at the slow corner
TAIL_LEVELS = (1.2,)
BIAS_VDS = 0.5
NOISE_ROLES = ("follower", "row_select", "reset", "column_bias", "bias_reference")
NOISE_PARAMETERS = ("gm", "gds", "gmbs", "id", "vdsat")
SLICE_ROLES = ("bias_reference", "column_bias", "follower", "row_select", "reset")
# follower gates of the Id against Vds sweeps: Id = Ib at the settled point, and the chain current at the
# start of settling, each with the drain at vdd
FOLLOWER_POINTS = ("settled", "start")

# BSIM4 reports the gate transcapacitances as dQg/dV, which is negative, so they are negated.
# The drain and source capacitances to the body are the junctions (capbd, capbs).
CAPACITANCES = (("cgg", "", "cgg"), ("cgs", "-", "cgs"), ("cgd", "-", "cgd"), ("cdb", "", "capbd"), ("csb", "", "capbs"))

# mux switch widths and their halves, for the dummies
MUX_NFET_WIDTHS = (0.42, 0.5, 0.63, 0.75, 0.84, 1.0, 1.26, 1.5)
MUX_PFET_WIDTHS = (0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
MUX_NOISE_WIDTHS = {"nfet": (0.84, 1.0, 1.26, 1.5), "pfet": (1.5, 2.0, 2.5, 3.0, 4.0)}
MUX_KINDS = ("nfet", "pfet")
MUX_MODELS = {"nfet": spec.MUX_MODELS["mux_nfet"], "pfet": spec.MUX_MODELS["mux_pfet"]}
MUX_LENGTH = spec.MUX_LENGTH
# terminal offset from the level: the on-conductance is taken with 1 mV across the channel, and the off
# capacitance with the driven terminal this far above and below the other
MUX_OFFSET = 0.5e-3
MUX_FREQUENCY = 1e6
# The overlap is taken at this level while the gate moves from the level to this far past it, away from
# the channel, so that the device stays off throughout.
MUX_OVERLAP_LEVEL = 0.6
MUX_OVERLAP_SPAN = 0.5
MUX_NOISE_LEVEL = 0.5
MUX_NOISE_VDS = 0.02
MUX_NOISE_PARAMETERS = ("gm", "gds", "id", "vdsat")
# the enable inverter's transfer curve, input from 0 V to vdd in these steps
MUX_INVERTER_STEP = 0.01
MUX_INVERTER = spec.ENABLE_INVERTER


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    @property
    def points(self):
        return round((self.stop - self.start) / self.step) + 1

    @property
    def values(self):
        return self.start + self.step * np.arange(self.points)


@dataclass(frozen=True)
class Noise:
    per_decade: int = 10
    start: float = 1.0
    stop: float = 1e10

    @property
    def points(self):
        return round(self.per_decade * math.log10(self.stop / self.start)) + 1


# The gate starts at -1 V so that the sweep at a source level of 0 V reaches the largest gm/Id of weak
# inversion, below which gmin leakage flattens Id.
FOLLOWER_VG = Sweep(-1.0, 1.8, 0.005)
ROW_SELECT_VCOL = Sweep(0.2, 0.9, 0.05)
CHAIN_VPIX = Sweep(0.0, 1.2, 0.02)
CHAIN_VCOL = Sweep(0.0, 1.2, 0.02)
NOISE = Noise()
MUX_LEVELS = Sweep(0.0, 1.2, 0.025)


@dataclass(frozen=True)
class Ramp:
    """Gate ramp of the released-charge transient, in seconds."""
    delay: float = 1e-9
    time: float = 10e-9
    settle: float = 1e-9
    step: float = 100e-12

    @property
    def stop(self):
        return self.delay + self.time + self.settle


MUX_RAMP = Ramp()
# The charge integrator's time constant, 1 ms, is far above the ramp, and its dc offset stays near 1 V
# for a pA of leakage.
MUX_INTEGRATOR = {"capacitance": 1e-15, "resistance": 1e12}


def follower_vd(vdd):
    """Drain sweeps, one per source level, over Vds 0 to vdd."""
    return [Sweep(level, level + vdd, 0.01) for level in SOURCE_LEVELS]


def bias_vg(vdd):
    return Sweep(0.0, vdd, 0.005)


def bias_vd(vdd):
    return Sweep(0.0, vdd, 0.01)


def inverter_vin(vdd):
    return Sweep(0.0, vdd, MUX_INVERTER_STEP)


def ranges(vdd):
    """Every sweep of the decks as [start, stop, step], and the levels and points they are taken at."""
    def sweep(one):
        return [one.start, one.stop, one.step]

    return {
        "source_levels": list(SOURCE_LEVELS),
        "tail_levels": list(TAIL_LEVELS),
        "follower_points": list(FOLLOWER_POINTS),
        "follower_vg": sweep(FOLLOWER_VG),
        "follower_vd": [sweep(one) for one in follower_vd(vdd)],
        "bias_vds": BIAS_VDS,
        "bias_vg": sweep(bias_vg(vdd)),
        "bias_vd": sweep(bias_vd(vdd)),
        "row_select_vcol": sweep(ROW_SELECT_VCOL),
        "chain_vpix": sweep(CHAIN_VPIX),
        "chain_vcol": sweep(CHAIN_VCOL),
        "noise": [NOISE.per_decade, NOISE.start, NOISE.stop],
        "mux_levels": sweep(MUX_LEVELS),
        "mux_offset": MUX_OFFSET,
        "mux_frequency": MUX_FREQUENCY,
        "mux_ramp": [MUX_RAMP.delay, MUX_RAMP.time, MUX_RAMP.settle, MUX_RAMP.step],
        "mux_integrator": [MUX_INTEGRATOR["capacitance"], MUX_INTEGRATOR["resistance"]],
        "mux_overlap": [MUX_OVERLAP_LEVEL, MUX_OVERLAP_SPAN],
        "mux_noise": [MUX_NOISE_LEVEL, MUX_NOISE_VDS],
        "mux_inverter_vin": sweep(inverter_vin(vdd)),
    }


def _number(value):
    return f"{value:.9g}"


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
_environment.filters["number"] = _number


def render(template, **context):
    return _environment.get_template(template).render(**context)


def _slice_copies(devices, ib):
    copies = []
    for index, scale in ((1, 1), (2, 2)):
        nodes = {"vb": f"vb{index}", "column": f"sc{index}", "middle": f"sm{index}", "pixel": f"sp{index}"}
        copies.append({
            "index": index,
            "ib": ib * scale,
            "widths": {role: devices[role]["w"] * scale for role in SLICE_ROLES},
            "nodes": nodes,
            "devices": [
                (f"slice{index}_bias_reference", nodes["vb"], nodes["vb"], "0", "bias_reference"),
                (f"slice{index}_column_bias", nodes["column"], nodes["vb"], "0", "column_bias"),
                (f"slice{index}_follower", "vdd", nodes["pixel"], nodes["middle"], "follower"),
                (f"slice{index}_row_select", nodes["middle"], "vdd", nodes["column"], "row_select"),
                (f"slice{index}_reset", "vrst", "vdd", nodes["pixel"], "reset"),
            ],
        })
    return copies


def _noise_bias(nodes):
    column, middle, pixel, vb = (f"v({nodes[key]})" for key in ("column", "middle", "pixel", "vb"))
    return {
        "follower": ("v(vdd)", pixel, middle),
        "row_select": (middle, "v(vdd)", column),
        "reset": ("v(vrst)", "v(vdd)", pixel),
        "column_bias": (column, vb, "0"),
        "bias_reference": (vb, vb, "0"),
    }


def _title(kind, corner):
    return f"abbot-settle fit {kind} sweeps, corner {corner.name} ({corner.process}, {corner.temp:g} C, vdd {corner.vdd:g} V)"


def final_deck(corner, devices, point, library, folder):
    """The deck of one corner at the design's sizes: operating point, noise and every dc sweep."""
    copies = _slice_copies(devices, point["ibias"])
    probes = [(f"cap_{role}_{copy['index']}_{name}", sign, instance, role, quantity)
              for copy in copies for instance, _, _, _, role in copy["devices"] for name, sign, quantity in CAPACITANCES]
    noise_vectors = [f"noise_{role}_{name}" for role in NOISE_ROLES for name in NOISE_PARAMETERS + ("vds",)]
    vdd = corner.vdd
    text = render("final.sp.j2", title=_title("final", corner), library=library, process=corner.process,
                  temp=_number(corner.temp), vdd=vdd, vpix=point["vpix_max"], ib=point["ibias"], bias_vds=BIAS_VDS,
                  devices=devices, copies=copies, capacitance_probes=probes, noise_roles=NOISE_ROLES,
                  noise_parameters=NOISE_PARAMETERS, noise_op_vectors=noise_vectors,
                  noise_bias=_noise_bias(copies[0]["nodes"]), noise=NOISE, source_levels=SOURCE_LEVELS,
                  tail_levels=TAIL_LEVELS,
                  follower_vg=FOLLOWER_VG, follower_vd=follower_vd(vdd), follower_points=FOLLOWER_POINTS, bias_vg=bias_vg(vdd), bias_vd=bias_vd(vdd),
                  row_select_vcol=ROW_SELECT_VCOL, chain_vpix=CHAIN_VPIX, chain_vcol=CHAIN_VCOL)
    outputs = {"capacitance.txt": 1, "noise_op.txt": 1}
    outputs.update({f"noise_{role}.txt": NOISE.points for role in NOISE_ROLES})
    outputs.update({f"follower_idvg_{index}.txt": FOLLOWER_VG.points for index in range(len(SOURCE_LEVELS))})
    outputs.update({f"follower_tail_idvg_{index}.txt": FOLLOWER_VG.points for index in range(len(TAIL_LEVELS))})
    outputs.update({f"follower_idvd_{point}_{index}.txt": drain.points for point in FOLLOWER_POINTS
                    for index, drain in enumerate(follower_vd(vdd))})
    outputs["bias_idvd.txt"] = bias_vd(vdd).points
    outputs["row_select_ra.txt"] = ROW_SELECT_VCOL.points
    outputs["chain.txt"] = CHAIN_VPIX.points * CHAIN_VCOL.points
    return Deck(f"{corner.name}/final", Path(folder), text, outputs)


def _column(deck_name, output, name, column):
    if column not in output:
        raise RunError(f"{deck_name}: {name} lacks the vector {column}")
    return output[column]


def _scale(deck_name, name, output, expected):
    scale = next(iter(output.values()))
    if not np.allclose(scale, expected, rtol=0, atol=1e-9 + 1e-6 * np.max(np.abs(expected))):
        raise RunError(f"{deck_name}: {name} was not swept over {expected[0]:g} to {expected[-1]:g}")
    return np.asarray(expected, dtype=float)


def _constant(deck_name, name, values):
    if np.ptp(values) > 1e-9:
        raise RunError(f"{deck_name}: {name} moves by {np.ptp(values):g} V across a sweep where it is held")
    return float(values[0])


def final_sweeps(deck, outputs, corner, devices, point):
    """The sweep data of a final deck in the form that the fits take."""
    name = deck.name
    vdd = corner.vdd

    def get(file, column):
        return _column(name, outputs[file], file, column)

    idvg = [get(f"follower_idvg_{index}.txt", "id") for index in range(len(SOURCE_LEVELS))]
    vg = _scale(name, "follower_idvg_0.txt", outputs["follower_idvg_0.txt"], FOLLOWER_VG.values)
    for index in range(1, len(SOURCE_LEVELS)):
        _scale(name, f"follower_idvg_{index}.txt", outputs[f"follower_idvg_{index}.txt"], FOLLOWER_VG.values)
    follower_idvg = {"vs": np.array(SOURCE_LEVELS), "vg": vg, "id": np.vstack(idvg)}
    tail = []
    for index in range(len(TAIL_LEVELS)):
        file = f"follower_tail_idvg_{index}.txt"
        _scale(name, file, outputs[file], FOLLOWER_VG.values)
        tail.append(get(file, "id"))
    follower_tail_idvg = {"vs": np.array(TAIL_LEVELS), "vg": vg, "id": np.vstack(tail)}

    follower_idvd = []
    for index, (level, sweep) in enumerate(zip(SOURCE_LEVELS, follower_vd(vdd))):
        for gate_point in FOLLOWER_POINTS:
            file = f"follower_idvd_{gate_point}_{index}.txt"
            drain = _scale(name, file, outputs[file], sweep.values)
            follower_idvd.append({"vs": level, "point": gate_point, "vg": _constant(name, "the follower gate", get(file, "gate")),
                                  "vds": drain - level, "id": get(file, "id")})

    bias_idvd = {"vg": _constant(name, "the bias gate", get("bias_idvd.txt", "gate")),
                 "vds": _scale(name, "bias_idvd.txt", outputs["bias_idvd.txt"], bias_vd(vdd).values),
                 "id": get("bias_idvd.txt", "id")}

    row_select_ra = {"vcol": _scale(name, "row_select_ra.txt", outputs["row_select_ra.txt"], ROW_SELECT_VCOL.values),
                     "vds": get("row_select_ra.txt", "vds"), "id": point["ibias"]}

    capacitance = {}
    for role in SLICE_ROLES:
        entry = {"w": [devices[role]["w"] * 1e-6, 2 * devices[role]["w"] * 1e-6]}
        for parameter, _, _ in CAPACITANCES:
            entry[parameter] = [float(get("capacitance.txt", f"cap_{role}_{index}_{parameter}")[0]) for index in (1, 2)]
        capacitance[role] = entry

    vcol = np.tile(CHAIN_VCOL.values, CHAIN_VPIX.points)
    _scale(name, "chain.txt", outputs["chain.txt"], vcol)
    chain = {"vpix": CHAIN_VPIX.values, "vcol": CHAIN_VCOL.values,
             "i": get("chain.txt", "current").reshape(CHAIN_VPIX.points, CHAIN_VCOL.points)}

    noise = {}
    for role in NOISE_ROLES:
        spectrum = outputs[f"noise_{role}.txt"]
        op = {parameter: float(get("noise_op.txt", f"noise_{role}_{parameter}")[0]) for parameter in NOISE_PARAMETERS + ("vds",)}
        noise[role] = {"f": next(iter(spectrum.values())), "sid": get(f"noise_{role}.txt", "sid"),
                       "gm": op["gm"], "gds": op["gds"], "gmbs": op["gmbs"], "id": op["id"],
                       "region": "saturation" if op["vds"] >= op["vdsat"] else "triode"}

    return {"follower_idvg": follower_idvg, "follower_tail_idvg": follower_tail_idvg, "follower_idvd": follower_idvd,
            "bias_idvd": bias_idvd,
            "row_select_ra": row_select_ra, "capacitance": capacitance, "chain": chain, "noise": noise}


def mux_widths(kind):
    return MUX_NFET_WIDTHS if kind == "nfet" else MUX_PFET_WIDTHS


def _mux_kinds(vdd):
    kinds = []
    for kind in MUX_KINDS:
        widths = mux_widths(kind)
        on, off = (vdd, 0.0) if kind == "nfet" else (0.0, vdd)
        kinds.append({"name": kind, "model": MUX_MODELS[kind], "widths": widths, "on": on, "off": off,
                      "on_node": "vdd" if kind == "nfet" else "0", "off_node": "0" if kind == "nfet" else "vdd",
                      "body": "0" if kind == "nfet" else "vdd",
                      "noise": [widths.index(w) for w in MUX_NOISE_WIDTHS[kind]]})
    return kinds


def _mux_tags(kind):
    return [f"{kind}_{index}" for index in range(len(mux_widths(kind)))]


def _overlap_stretch(vdd):
    """Start and stop of the ramp, in seconds, over which each gate leaves the overlap level by the span."""
    def at(gate, on, off):
        return MUX_RAMP.delay + MUX_RAMP.time * (gate - on) / (off - on)

    level, span = MUX_OVERLAP_LEVEL, MUX_OVERLAP_SPAN
    return {"nfet": {"start": at(level, vdd, 0.0), "stop": at(level - span, vdd, 0.0)},
            "pfet": {"start": at(level, 0.0, vdd), "stop": at(level + span, 0.0, vdd)}}


def mux_deck(corner, library, folder):
    """The deck of one corner for the mux devices: every width of both kinds at every level, and their noise."""
    vdd = corner.vdd
    kinds = _mux_kinds(vdd)
    tags = [tag for kind in MUX_KINDS for tag in _mux_tags(kind)]
    noise_tags = [f"{kind['name']}_{index}" for kind in kinds for index in kind["noise"]]
    overlap_vectors = [f"overlap_charge_{tag}" for tag in tags]
    overlap_vectors += [f"overlap_gate_{kind}_{end}" for kind in MUX_KINDS for end in ("from", "to")]
    text = render("mux.sp.j2", title=_title("mux", corner), library=library, process=corner.process,
                  temp=_number(corner.temp), vdd=vdd, kinds=kinds, length=MUX_LENGTH, levels=MUX_LEVELS,
                  level_values=MUX_LEVELS.values.tolist(), offset=MUX_OFFSET, frequency=MUX_FREQUENCY,
                  omega=2 * math.pi * MUX_FREQUENCY, ramp=MUX_RAMP, integrator=MUX_INTEGRATOR,
                  overlap={"level": MUX_OVERLAP_LEVEL, **_overlap_stretch(vdd)},
                  noise_terminals=(MUX_NOISE_LEVEL + MUX_NOISE_VDS / 2, MUX_NOISE_LEVEL - MUX_NOISE_VDS / 2),
                  noise=NOISE, noise_parameters=MUX_NOISE_PARAMETERS,
                  conductance_vectors=[f"conductance_{tag}" for tag in tags],
                  loop_vectors=[f"{part}_{tag}" for part in ("off", "on", "charge") for tag in tags],
                  capacitance_vectors=[f"{part}_{tag}" for part in ("off", "on") for tag in tags],
                  charge_vectors=[f"charge_{tag}" for tag in tags], overlap_vectors=overlap_vectors,
                  noise_op_vectors=[f"noise_{tag}_{name}" for tag in noise_tags
                                    for name in MUX_NOISE_PARAMETERS + ("vds",)],
                  inverter={"nfet": MUX_INVERTER["inverter_nfet"], "pfet": MUX_INVERTER["inverter_pfet"],
                            "vin": inverter_vin(vdd)})
    outputs = {"mux_conductance.txt": MUX_LEVELS.points, "mux_capacitance.txt": MUX_LEVELS.points,
               "mux_charge.txt": MUX_LEVELS.points, "mux_overlap.txt": 1, "mux_noise_op.txt": 1,
               "mux_inverter.txt": inverter_vin(vdd).points}
    outputs.update({f"mux_noise_{tag}.txt": NOISE.points for tag in noise_tags})
    return Deck(f"{corner.name}/mux", Path(folder), text, outputs)


def mux_sweeps(deck, outputs, corner):
    """The mux data of a mux deck in the form that fit_mux takes, with the raw noise of the noise widths and the
    enable inverter's transfer curve."""
    name = deck.name

    def get(file, column):
        return _column(name, outputs[file], file, column)

    levels = _scale(name, "mux_conductance.txt", outputs["mux_conductance.txt"], MUX_LEVELS.values)
    for file in ("mux_capacitance.txt", "mux_charge.txt"):
        _scale(name, file, outputs[file], MUX_LEVELS.values)

    found = {"length_um": MUX_LENGTH, "levels_v": levels}
    found["inverter"] = {"nfet": dict(MUX_INVERTER["inverter_nfet"]), "pfet": dict(MUX_INVERTER["inverter_pfet"]),
                         "input_v": _scale(name, "mux_inverter.txt", outputs["mux_inverter.txt"],
                                           inverter_vin(corner.vdd).values),
                         "output_v": get("mux_inverter.txt", "inverter_out")}
    for kind in MUX_KINDS:
        gate = {end: float(get("mux_overlap.txt", f"overlap_gate_{kind}_{end}")[0]) for end in ("from", "to")}
        swing = gate["to"] - gate["from"]
        if abs(swing) < MUX_OVERLAP_SPAN / 2:
            raise RunError(f"{name}: the {kind} gate moved {swing:g} V over the overlap stretch, not "
                           f"{MUX_OVERLAP_SPAN:g} V")
        entries = []
        for index, w in enumerate(mux_widths(kind)):
            tag = f"{kind}_{index}"
            # the charge delivered over the stretch is that of both overlaps, one at each terminal
            entry = {"w": w, "conductance_s": get("mux_conductance.txt", f"conductance_{tag}"),
                     "released_charge_c": get("mux_charge.txt", f"charge_{tag}"),
                     "overlap_f": float(get("mux_overlap.txt", f"overlap_charge_{tag}")[0]) / swing / 2,
                     "off_capacitance_f": get("mux_capacitance.txt", f"off_{tag}"),
                     "on_capacitance_f": get("mux_capacitance.txt", f"on_{tag}"), "noise": None}
            if w in MUX_NOISE_WIDTHS[kind]:
                spectrum = outputs[f"mux_noise_{tag}.txt"]
                op = {parameter: float(get("mux_noise_op.txt", f"noise_{tag}_{parameter}")[0])
                      for parameter in MUX_NOISE_PARAMETERS + ("vds",)}
                entry["noise"] = {"f": next(iter(spectrum.values())), "sid": get(f"mux_noise_{tag}.txt", "sid"),
                                  "gm": op["gm"], "gds": op["gds"], "id": op["id"],
                                  "region": "saturation" if abs(op["vds"]) >= abs(op["vdsat"]) else "triode"}
            entries.append(entry)
        found[kind] = {"model": MUX_MODELS[kind], "widths": entries}
    return found
