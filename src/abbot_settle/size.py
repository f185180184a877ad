"""The sizing search over the fitted grid, the operating point it sets, and the fits at the chosen sizes that
predict it again.

The search chooses the follower, the row select, the column bias (the reference takes its size) and IBIAS.
Every candidate lies on the grid. A size or current pinned off the grid is searched at the nearest grid value
and predicted from fits made at its own value. The reset device, photodiode, enable inverters and sample
capacitor are fixed, and the mux stage chooses the switches.
"""

import heapq
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design as design_file
from . import kit, layout, mux, spec as spec_file
from .fit import grid as grid_fit
from .fit.fits import FitError
from .model import transfer as transfer_model
from .model.readout import ModelError

MISMATCH_SIGMAS = 3.0
LEVEL_ROUNDING = 1e-3

# fixed parts of the mux: the enable inverter of each channel and the sample capacitor, whose
# nominal value follows the kit's area law, 2 fF/um2 over W and L each grown by 0.15 um
MIM_AREA_CAPACITANCE = 2e-15
MIM_GROWTH_UM = 0.15
SAMPLE_CAP_SIDE_UM = 22.21
FIXED = {
    **spec_file.ENABLE_INVERTER,
    "sample_cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": SAMPLE_CAP_SIDE_UM, "l": SAMPLE_CAP_SIDE_UM},
}

# rows the search predicts for every candidate, rows predicted at the chosen sizes only, and the mux stage's rows
SEARCH_ROWS = ("settling", "settling_channel_switch", "swing", "bias_current", "bias_current_mismatch")
MUX_ROWS = ("mux_ron", "pedestal", "pedestal_corners")
FINAL_ROWS = ("noise",)
STRETCH_BINDING = ("settling_channel_switch",)


class SizeError(ValueError):
    pass


def mim_capacitance(w, l):
    return MIM_AREA_CAPACITANCE * (w + MIM_GROWTH_UM) * (l + MIM_GROWTH_UM)


def fixed_devices():
    fixed = {role: dict(device) for role, device in FIXED.items()}
    fixed["sample_cap"]["capacitance"] = mim_capacitance(fixed["sample_cap"]["w"], fixed["sample_cap"]["l"])
    return fixed


# candidates

@dataclass(frozen=True)
class Candidate:
    follower: tuple
    row_select: tuple
    bias: tuple
    ibias: float

    @property
    def pixel_area(self):
        return self.follower[0] * self.follower[1] + self.row_select[0] * self.row_select[1]

    def label(self):
        return (f"follower {self.follower[0]:g}/{self.follower[1]:g} um, row select {self.row_select[0]:g}/"
                f"{self.row_select[1]:g} um, bias {self.bias[0]:g}/{self.bias[1]:g} um, IBIAS {self.ibias * 1e6:.3g} uA")


VARIABLES = ("follower", "row_select", "bias", "ibias")


def nearest(values, value):
    return min(values, key=lambda one: (abs(np.subtract(one, value)).sum(), one))


def _key(ib):
    return round(ib * 1e12)


# the fitted grid of one corner, indexed

class CornerGrid:
    def __init__(self, data, corner):
        self.data = data
        self.corner = corner
        self.vpix = np.asarray(data["chain_vpix"], float)
        self.vcol = np.asarray(data["chain_vcol"], float)
        self.tails = {(one["w"], one["l"]): {_key(law["ib"]): law for law in one["tails"]} for one in data["followers"]}
        self.chains = {tuple(one["follower"]) + tuple(one["row_select"]): one for one in data["pairs"]}
        self.selects = {(one["w"], one["l"]): one for one in data["row_selects"]}
        self.biases = {(one["w"], one["l"]): one for one in data["biases"]}
        self.reset = {(one["w"], one["l"]): one for one in data["reset"]}
        self.ibias = tuple(data["ibias"])
        self.splines = {}

    def _need(self, table, key, what):
        if key not in table:
            raise SizeError(f"the grid at {self.corner.name} holds no {what} {key}")
        return table[key]

    def chain(self, follower, select):
        entry = self._need(self.chains, follower + select, "chain of follower and row select")
        if "error" in entry:
            raise ModelError(entry["error"])
        return np.asarray(entry["i"], float)

    def transfer_chain(self, follower, select):
        key = follower + select
        if key not in self.splines:
            self.splines[key] = transfer_model.Chain(self.vpix, self.vcol, self.chain(follower, select))
        return self.splines[key]

    def mirror_curve(self, bias, ib):
        one = self.mirror(bias, ib)
        return np.asarray(one["vds"], float), np.asarray(one["id"], float)

    def tail(self, follower, ib):
        law = self._need(self._need(self.tails, follower, "follower"), _key(ib), "tail law at bias current")
        if "error" in law:
            raise ModelError(law["error"])
        return law

    def access(self, select, ib):
        entry = self._need(self.selects, select, "row select")
        found = {_key(one["ib"]): one for one in entry["access"]}
        return self._need(found, _key(ib), "row select drop at bias current")

    def mirror(self, bias, ib):
        entry = self._need(self.biases, bias, "column bias")
        found = {_key(one["ib"]): one for one in entry["mirrors"]}
        return self._need(found, _key(ib), "mirror at bias current")

    def bias_curve(self, bias, ib, levels):
        """The column current at each column level, with the mirror's own output conductance and triode."""
        one = self.mirror(bias, ib)
        return np.interp(levels, one["vds"], one["id"])

    def after_reset(self, follower):
        """VRST against the pixel level it leaves once RST has fallen, up to where that level stops rising, as a
        reset from a high VRST ends short of it."""
        entry = self._need(self.reset, follower, "reset step of follower")
        levels, after = np.asarray(entry["levels"], float), np.asarray(entry["after"], float)
        falls = np.flatnonzero(np.diff(after) <= 0)
        end = falls[0] + 1 if falls.size else after.size
        if end < 2:
            raise ModelError(f"the pixel left by a reset at {self.corner.name} does not rise with VRST")
        return levels[:end], after[:end]


def read_grids(limits, kit_name, fixed, ccol, grid=grid_fit.SEARCH, folder=grid_fit.FOLDER, mux_needed=True):
    found = {}
    for corner in limits.corners:
        try:
            data = grid_fit.load(corner, kit_name, grid, fixed, ccol, folder, mux=mux_needed)
        except FitError as error:
            raise SizeError(f"corner {corner.name}: {error}") from None
        found[corner.name] = CornerGrid(data, corner)
    try:
        mismatch = grid_fit.load_mismatch(limits, kit_name, grid, folder)
    except FitError as error:
        raise SizeError(f"mismatch: {error}") from None
    return found, {(one["w"], one["l"]): one["sigma"] for one in mismatch["biases"]}


def mismatch_sigma(sigmas, bias):
    """The mirror's spread at a bias size; off the grid, scaled from the grid's sizes by the square root of area."""
    if bias in sigmas:
        return sigmas[bias]
    area = bias[0] * bias[1]
    return float(np.mean([sigma * math.sqrt(w * l / area) for (w, l), sigma in sigmas.items()]))


# evaluation of one candidate

@dataclass
class Figures:
    """Predicted figures of one candidate: per row, per corner, in the row's unit."""

    candidate: Candidate
    vpix_max: float = None
    vrst: float = None
    rows: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    refused: str = None


class Evaluator:
    def __init__(self, spec, grids, sigmas, mux_choice, ccol, wiring_rates):
        self.spec = spec
        self.limits = spec.limits
        self.grids = grids
        self.sigmas = sigmas
        self.mux_choice = mux_choice
        self.ccol = ccol
        self.rates = wiring_rates
        self.wirings = {}

    def design(self, candidate, vpix_max=None, vrst=None):
        devices = dict(self.spec.devices)
        devices["follower"] = {**devices["follower"], "w": candidate.follower[0], "l": candidate.follower[1]}
        devices["row_select"] = {**devices["row_select"], "w": candidate.row_select[0], "l": candidate.row_select[1]}
        for role in ("column_bias", "bias_reference"):
            devices[role] = {**devices[role], "w": candidate.bias[0], "l": candidate.bias[1]}
        devices.update(fixed_devices())
        devices.update(self.mux_devices())
        return {"format": design_file.FORMAT, "cell": self.spec.cell, "kit": self.spec.kit, "columns": self.spec.columns,
                "devices": devices, "operating_point": {"ibias": candidate.ibias, "vpix_max": vpix_max, "vrst": vrst},
                "column_buffer": self.spec.column_buffer}

    def mux_devices(self):
        pair = self.mux_choice.pair
        found = {}
        for role, (kind, fraction) in mux.ROLES.items():
            w = pair.nfet if kind == "nfet" else pair.pfet
            found[role] = {"model": spec_file.MUX_MODELS["mux_nfet" if kind == "nfet" else "mux_pfet"],
                           "w": w * fraction, "l": mux.LENGTH_UM}
        return found

    def wiring(self, design, candidate):
        key = (candidate.follower, candidate.row_select, candidate.bias)
        if key not in self.wirings:
            self.wirings[key] = layout.wiring_capacitance(design, self.rates)
        return self.wirings[key]

    def operating_point(self, candidate):
        """vpix_max from the gain at every corner, and VRST above it by the largest reset step."""
        tops, pixel_tops = {}, {}
        for name, grid in self.grids.items():
            chain = grid.transfer_chain(candidate.follower, candidate.row_select)
            tops[name] = transfer_model.gain_top(chain, *grid.mirror_curve(candidate.bias, candidate.ibias))
        resets = {name: grid.after_reset(candidate.follower) for name, grid in self.grids.items()}
        pinned = self.spec.operating_point.get("vrst")
        if pinned is not None:
            for name, (levels, after) in resets.items():
                if not levels[0] <= pinned <= levels[-1]:
                    raise ModelError(f"the pinned VRST {pinned:g} V lies outside the reset table's {levels[0]:g} to "
                                     f"{levels[-1]:g} V at {name}")
                pixel_tops[name] = float(np.interp(pinned, levels, after))
            held = min(min(tops.values()), min(pixel_tops.values()))
            return math.floor(held / LEVEL_ROUNDING + 1e-9) * LEVEL_ROUNDING, pinned, tops, pixel_tops
        vpix_max = math.floor(min(tops.values()) / LEVEL_ROUNDING + 1e-9) * LEVEL_ROUNDING
        needed = {}
        for name, (levels, after) in resets.items():
            if not after[0] <= vpix_max <= after[-1]:
                raise ModelError(f"at {name} a reset leaves the pixel at {after[0]:.3f} to {after[-1]:.3f} V over "
                                 f"VRST {levels[0]:g} to {levels[-1]:g} V, which does not reach {vpix_max:.3f} V")
            needed[name] = float(np.interp(vpix_max, after, levels))
        vrst = math.ceil(max(needed.values()) / LEVEL_ROUNDING - 1e-9) * LEVEL_ROUNDING
        highest = max(needed, key=needed.get)
        for name, (levels, after) in resets.items():
            # each table ends where the pixel stops rising, so a VRST past its end is not read at its last level
            if vrst > levels[-1] + 1e-9:
                raise ModelError(f"VRST {vrst:.3f} V, which {highest} needs, lies past {name}'s reset table, where "
                                 f"the pixel stops rising at VRST {levels[-1]:g} V")
            pixel_tops[name] = float(np.interp(vrst, levels, after))
        return vpix_max, vrst, tops, pixel_tops

    def cheap(self, candidate):
        """The rows that need no integration: swing, gain spread and bias current, with the operating point."""
        figures = Figures(candidate)
        try:
            figures.vpix_max, figures.vrst, tops, pixel_tops = self.operating_point(candidate)
            sigma = mismatch_sigma(self.sigmas, candidate.bias)
            for name, grid in self.grids.items():
                chain = grid.transfer_chain(candidate.follower, candidate.row_select)
                curve = grid.mirror_curve(candidate.bias, candidate.ibias)
                # a reset above the chain table's top is read at its top, which only a far pinned VRST reaches
                walk = transfer_model.transfer(chain, *curve, min(pixel_tops[name], float(grid.vpix[-1])))
                figures.rows.setdefault("swing", {})[name] = walk.swing
                figures.rows.setdefault("gain_error", {})[name] = 100 * walk.spread
                top = float(chain.levels([figures.vpix_max], *curve)[0])
                current = float(grid.bias_curve(candidate.bias, candidate.ibias, [top])[0])
                worst = current * (1 + MISMATCH_SIGMAS * sigma)
                figures.rows.setdefault("bias_current", {})[name] = worst * 1e6
                if grid.corner.name == grid_fit.mismatch_corner(self.limits).name:
                    figures.rows.setdefault("bias_current_mismatch", {})[name] = worst * 1e6
                figures.notes.setdefault("reset_step_mv", {})[name] = (figures.vrst - pixel_tops[name]) * 1e3
                figures.notes.setdefault("column_top_v", {})[name] = top
        except (ModelError, SizeError) as error:
            figures.refused = str(error)
        return figures

    def corner_fit(self, grid, candidate):
        """The grid's parts at the candidate's sizes, in the form of a final fit that predict reads."""
        law = grid.tail(candidate.follower, candidate.ibias)
        access = grid.access(candidate.row_select, candidate.ibias)
        mirror = grid.mirror(candidate.bias, candidate.ibias)
        if "lambda_i" not in mirror:
            raise ModelError(mirror.get("error", "the mirror has no lambda_i"))
        select, bias = grid.selects[candidate.row_select], grid.biases[candidate.bias]
        capacitance = {"row_select": {"csb": select["csb"] / candidate.row_select[0]},
                       "column_bias": {"cdb": bias["cdb"] / candidate.bias[0], "cgg": bias["cgg"] / candidate.bias[0]},
                       "bias_reference": {"cgg": bias["cgg"] / candidate.bias[0]}}
        return {"corner": grid.corner.name, "process": grid.corner.process, "vdd": grid.corner.vdd,
                "temp": grid.corner.temp, "ib": candidate.ibias,
                "chain": {"vpix": grid.vpix.tolist(), "vcol": grid.vcol.tolist(),
                          "i": grid.chain(candidate.follower, candidate.row_select)},
                "follower": {"weak_inversion": law},
                "row_select": {"levels": access["levels"], "values": access["values"]},
                "column_bias": {"lambda_i": mirror["lambda_i"], "gate": mirror["gate"], "window": mirror["window"],
                                "curve": {"vds": list(mirror["vds"]), "id": list(mirror["id"])}},
                "capacitance": capacitance, "mux": grid.data["mux"], "refused": []}

    def full(self, figures):
        """The settling rows on top of the cheap ones."""
        from . import predict
        if figures.refused:
            return figures
        candidate = figures.candidate
        try:
            design = self.design(candidate, figures.vpix_max, figures.vrst)
            wiring = self.wiring(design, candidate)
            for name, grid in self.grids.items():
                corner_fit = self.corner_fit(grid, candidate)
                time, switch = predict.settling_and_switch(design, corner_fit, self.ccol, wiring)
                figures.rows.setdefault("settling", {})[name] = time * 1e9
                figures.rows.setdefault("settling_channel_switch", {})[name] = switch * 1e9
        except (ModelError, SizeError, predict.PredictionError, layout.LayoutError) as error:
            figures.refused = str(error)
        return figures


# judging the rows

@dataclass
class Judgement:
    margins: dict
    misses: list
    worst: float
    worst_row: str
    missed: list = field(default_factory=list)
    refused: bool = False

    @property
    def meets(self):
        return not self.misses


def binding_rows(limits):
    return [name for name in SEARCH_ROWS + FINAL_ROWS + MUX_ROWS
            if name in limits.rows and (not limits.row(name).stretch or name in STRETCH_BINDING)]


def margin_of(row, figure):
    if row.maximum is not None:
        return (row.maximum - figure) / abs(row.maximum)
    return (figure - row.minimum) / abs(row.minimum)


def judge(figures, limits, margin, rows):
    """The margin of every predicted row at every corner, and the rows that miss the specification's margin."""
    margins, misses, missed = {}, [], []
    worst, worst_row = math.inf, None
    if figures.refused:
        return Judgement({}, [f"not predicted: {figures.refused}"], -math.inf, None, [], True)
    for name in rows:
        if name not in figures.rows:
            continue
        row = limits.row(name)
        for corner, figure in figures.rows[name].items():
            value = margin_of(row, figure)
            margins.setdefault(name, {})[corner] = value
            if value < worst:
                worst, worst_row = value, f"{name} at {corner}"
            if value < margin:
                missed.append((name, corner))
                limit = f"at most {row.maximum:g}" if row.maximum is not None else f"at least {row.minimum:g}"
                misses.append(f"{name}: {figure:.4g} {row.unit} at {corner} predicted against {limit} {row.unit} "
                              f"with a margin of {100 * margin:g}% ({100 * value:+.1f}%)")
    return Judgement(margins, misses, worst, worst_row, missed)


# the search

class Ranking:
    """The candidates in the order of their rank with every row predicted. A row added by the integration can only
    lower a candidate's rank, so each is integrated only once it is the best that is left on its cheap rows, and
    one that stays first once integrated is next in order."""

    def __init__(self, spec, evaluator, candidates, margin, rows):
        self.spec, self.evaluator, self.margin, self.rows = spec, evaluator, margin, rows
        self.candidates = candidates
        self.cheap = {}
        for candidate in candidates:
            figures = evaluator.cheap(candidate)
            self.cheap[candidate] = (figures, judge(figures, spec.limits, margin, rows))
        self.integrated = {}

    def evaluate(self, candidate):
        """The candidate with every row predicted, integrated once."""
        if candidate not in self.integrated:
            figures = self.cheap[candidate][0] if candidate in self.cheap else self.evaluator.cheap(candidate)
            self.evaluator.full(figures)
            self.integrated[candidate] = (figures, judge(figures, self.spec.limits, self.margin, self.rows))
        return self.integrated[candidate]

    def best(self, candidate):
        return self.integrated.get(candidate) or self.cheap[candidate]

    def in_order(self):
        """Every candidate, best first, each integrated."""
        # an entry keyed on the cheap rows goes back with its full key, which may have been found meanwhile
        heap = [(rank_key(*self.best(candidate)), index, candidate in self.integrated, candidate)
                for index, candidate in enumerate(self.cheap)]
        heapq.heapify(heap)
        while heap:
            _, index, full, candidate = heapq.heappop(heap)
            if full:
                yield self.integrated[candidate]
                continue
            heapq.heappush(heap, (rank_key(*self.evaluate(candidate)), index, True, candidate))

    def widest(self):
        """The largest least margin that any candidate reaches with every row predicted, with its figures; the
        cheap rows bound it from above."""
        order = sorted(self.cheap.items(), key=lambda item: (-item[1][1].worst, rank_key(*item[1])))
        found = None
        for candidate, (_, cheap) in order:
            if cheap.refused or (found is not None and found[1].worst >= cheap.worst):
                break
            figures, judgement = self.evaluate(candidate)
            if not judgement.refused and (found is None or judgement.worst > found[1].worst):
                found = (figures, judgement)
        return found

    def least_gain_error(self):
        """Of the candidates that meet every binding row, the one of least predicted gain error at its worst corner,
        with that error (%)."""
        meeting = [(max(pair[0].rows["gain_error"].values()), rank_key(*pair), candidate)
                   for candidate, pair in self.cheap.items() if pair[1].meets and "gain_error" in pair[0].rows]
        for error, _, candidate in sorted(meeting, key=lambda one: one[:2]):
            figures, judgement = self.evaluate(candidate)
            if judgement.meets:
                return figures, error
        return None


@dataclass
class Search:
    ranking: Ranking
    winner: Figures
    judgement: Judgement
    reasons: dict

    @property
    def candidates(self):
        return self.ranking.candidates

    @property
    def evaluated(self):
        return len(self.ranking.integrated)

    @property
    def feasible(self):
        return sum(1 for candidate in self.candidates if self.ranking.best(candidate)[1].meets)


def choices(spec, grid):
    """The values of each variable: the grid's, or the pinned value."""
    pinned = spec.pinned
    found = {}
    for variable, role, values in (("follower", "follower", grid.followers), ("row_select", "row_select", grid.row_selects),
                                   ("bias", "column_bias", grid.biases)):
        if role in pinned:
            device = spec.devices[role]
            found[variable] = [(device["w"], device["l"])]
        else:
            found[variable] = list(values)
    found["ibias"] = [spec.operating_point["ibias"]] if "ibias" in pinned else list(grid.ibias)
    return found


def on_grid(values, grid_values):
    """The grid value a pinned value is searched at: itself when on the grid, the nearest otherwise."""
    return [value if value in grid_values else nearest(grid_values, value) for value in values]


def rank_key(figures, judgement):
    """Candidates that meet every row first, by pixel area and then by least margin; then those that miss, by
    the number of rows and corners missed and the worst margin; those not predicted last."""
    meets = judgement.meets
    return (0 if meets else 2 if judgement.refused else 1, 0 if meets else len(judgement.misses),
            round(figures.candidate.pixel_area, 9) if meets else -judgement.worst,
            -judgement.worst, figures.candidate.ibias)


def ranking(spec, evaluator, grid, margin):
    options = choices(spec, grid)
    stand_in = {"follower": on_grid(options["follower"], grid.followers),
                "row_select": on_grid(options["row_select"], grid.row_selects),
                "bias": on_grid(options["bias"], grid.biases),
                "ibias": on_grid(options["ibias"], grid.ibias)}
    candidates = [Candidate(f, r, b, i) for f in stand_in["follower"] for r in stand_in["row_select"]
                  for b in stand_in["bias"] for i in stand_in["ibias"]]
    return Ranking(spec, evaluator, list(dict.fromkeys(candidates)), margin, binding_rows(spec.limits)), options


def search(spec, evaluator, grid, margin):
    ranked, options = ranking(spec, evaluator, grid, margin)
    winner, judgement = next(ranked.in_order())
    reasons = explain(spec, ranked, grid, winner, judgement, options)
    return Search(ranked, winner, judgement, reasons)


def explain(spec, ranked, grid, winner, judgement, options):
    """For each variable, the row that bound the choice: what the next grid values of that variable, the others
    held, predict."""
    reasons = {}
    labels = {"follower": lambda v: f"{v[0]:g}/{v[1]:g} um", "row_select": lambda v: f"{v[0]:g}/{v[1]:g} um",
              "bias": lambda v: f"{v[0]:g}/{v[1]:g} um", "ibias": lambda v: f"{v * 1e6:.3g} uA"}
    values = {"follower": grid.followers, "row_select": grid.row_selects, "bias": grid.biases, "ibias": grid.ibias}
    for variable in VARIABLES:
        chosen = getattr(winner.candidate, variable)
        if len(options[variable]) == 1:
            reasons[variable] = "pinned in the specification"
            continue
        notes = []
        for value in values[variable]:
            if value == chosen:
                continue
            other = Candidate(**{**{name: getattr(winner.candidate, name) for name in VARIABLES}, variable: value})
            figures, verdict = ranked.evaluate(other)
            if verdict.refused:
                notes.append(f"{labels[variable](value)} is not predicted ({figures.refused})")
            elif verdict.misses:
                rows_missed = dict.fromkeys(row for row, _ in verdict.missed)
                notes.append(f"{labels[variable](value)} misses " + ", ".join(
                    f"{row} ({', '.join(corner for one, corner in verdict.missed if one == row)})" for row in rows_missed))
            elif rank_key(figures, verdict)[2] > rank_key(winner, judgement)[2] + 1e-9:
                notes.append(f"{labels[variable](value)} meets every row with a larger pixel")
            else:
                notes.append(f"{labels[variable](value)} meets every row with a smaller least margin "
                             f"({100 * verdict.worst:.1f}%, {verdict.worst_row})")
        reasons[variable] = "; ".join(notes)
    reasons["least margin"] = f"{100 * judgement.worst:.1f}% ({judgement.worst_row})" if judgement.worst_row else "none"
    return reasons


# the stage

def mux_choice(spec, grids):
    tables = {}
    for name, grid in grids.items():
        try:
            tables[name] = mux.read_table(grid.data, grid.corner, f"the grid at {name}")
        except mux.MuxError as error:
            raise SizeError(str(error)) from None
    pinned = {kind: spec.devices[role]["w"] for kind, role in mux.SWITCH_ROLES.items() if role in spec.devices}
    sample = fixed_devices()["sample_cap"]["capacitance"]
    return mux.choose(tables, mux.Load(sample, spec.columns, mux.column_load(spec.limits)), mux.row_limits(spec.limits),
                      pinned)


def mux_figures(choice, limits):
    # the pedestal row's samples are at the typical corner; the mux stage keeps its nominal figure at half the
    # limit to leave room for mismatch
    rows = {"mux_ron": {}, "pedestal_corners": {}, "pedestal": {}}
    for name, one in choice.pair.corners.items():
        rows["mux_ron"][name] = one.ron / 1e3
        rows["pedestal_corners"][name] = abs(one.pedestal) * 1e3
        if name == grid_fit.mismatch_corner(limits).name:
            rows["pedestal"][name] = abs(one.pedestal) * 1e3
    return rows


@dataclass
class Sizing:
    spec: object
    design: dict
    evaluator: Evaluator
    search: Search
    grid: object = None
    reach: dict = field(default_factory=dict)


def build(spec, grid=grid_fit.SEARCH, folder=grid_fit.FOLDER):
    """The searched design, with the figures the grid predicts for it."""
    for role, model_role in (("follower", "follower"), ("row_select", "row_select"), ("column_bias", "column_bias"),
                             ("bias_reference", "column_bias")):
        if role not in spec.pinned and spec.devices[role]["model"] != grid_fit.MODELS[model_role]:
            raise SizeError(f"{spec.path}: the grid holds the {role} as {grid_fit.MODELS[model_role]} only, not "
                            f"{spec.devices[role]['model']}; pin its size to use another model")
    fixed = grid_fit.fixed_devices(spec.devices)
    ccol = mux.column_load(spec.limits)
    grids, sigmas = read_grids(spec.limits, spec.kit, fixed, ccol, grid, folder)
    choice = mux_choice(spec, grids)
    evaluator = Evaluator(spec, grids, sigmas, choice, ccol, kit.wire_capacitance(spec.kit))
    found = search(spec, evaluator, grid, spec.margin)
    # the mux stage holds its rows to targets of its own, the same for every candidate
    switches = Figures(found.winner.candidate, rows=mux_figures(choice, spec.limits))
    reach = {"widest": found.ranking.widest(), "least_gain_error": found.ranking.least_gain_error(),
             "mux": judge(switches, spec.limits, spec.margin, list(MUX_ROWS))}
    return Sizing(spec, sized(spec, grid, found, found.reasons, reach), evaluator, found, grid, reach)


def reach_record(reach):
    """How far the grid reaches: its largest least margin and its least gain error among the designs that meet."""
    record = {}
    if reach.get("widest"):
        figures, judgement = reach["widest"]
        record["widest_margin"] = {"margin": judgement.worst, "row": judgement.worst_row,
                                   "design": figures.candidate.label()}
    if reach.get("mux"):
        record["mux_margin"] = {"margin": reach["mux"].worst, "row": reach["mux"].worst_row}
    if reach.get("least_gain_error"):
        figures, error = reach["least_gain_error"]
        worst = max(figures.rows["gain_error"], key=figures.rows["gain_error"].get)
        record["least_gain_error"] = {"pct": error, "corner": worst, "design": figures.candidate.label()}
    return record


def sized(spec, grid, found, reasons, reach, chosen=None):
    """The design file of a ranked candidate, the search's winner unless another is given."""
    winner, judgement = chosen or (found.winner, found.judgement)
    candidate = Candidate(*exact(spec, winner.candidate))
    design = found.ranking.evaluator.design(candidate, winner.vpix_max, winner.vrst)
    design["pinned"] = sorted(spec.pinned)
    design["margin"] = spec.margin
    design["search"] = {
        "grid": grid.record(), "candidates": len(found.candidates), "integrated": found.evaluated,
        "meeting": found.feasible, "reasons": reasons, "stand_in": winner.candidate.label(),
        "rows": winner.rows, "vpix_max": winner.vpix_max, "vrst": winner.vrst, **reach_record(reach),
    }
    design["misses"] = [] if judgement.meets else list(judgement.misses)
    return design


def exact(spec, candidate):
    """The candidate with each pinned value put back in place of its grid stand-in."""
    values = []
    for variable, role in zip(VARIABLES, ("follower", "row_select", "column_bias", "ibias")):
        if role in spec.pinned:
            values.append(spec.operating_point["ibias"] if role == "ibias"
                          else (spec.devices[role]["w"], spec.devices[role]["l"]))
        else:
            values.append(getattr(candidate, variable))
    return values


POINT_FOLDER = Path("build/fit/point")


def confirm(sizing, fit_folder=None, point_folder=POINT_FOLDER, grid_folder=grid_fit.FOLDER, workers=None,
            progress=print):
    """Every row predicted for the chosen design from fits at its own sizes and bias: the one-point grid for the
    operating point, swing, bias current and settling, the final fit for noise. Fits that are current are
    kept."""
    from . import fit, predict
    spec, design, search_evaluator = sizing.spec, sizing.design, sizing.evaluator
    fit_folder = Path(fit_folder) if fit_folder else fit.FOLDER
    limits = spec.limits
    fixed = grid_fit.fixed_devices(spec.devices)
    ccol = search_evaluator.ccol
    point = grid_fit.point(design)
    try:
        grids, sigmas = read_grids(limits, spec.kit, fixed, ccol, point, point_folder, mux_needed=False)
    except SizeError:
        grid_fit.run_grid(spec.kit, fixed, limits, ccol, point, workers=workers, folder=point_folder, mux=False,
                          progress=progress)
        grids, sigmas = read_grids(limits, spec.kit, fixed, ccol, point, point_folder, mux_needed=False)
    for name, grid in grids.items():
        grid.data["mux"] = search_evaluator.grids[name].data["mux"]
    evaluator = Evaluator(spec, grids, sigmas, search_evaluator.mux_choice, ccol, search_evaluator.rates)
    candidate = Candidate(point.followers[0], point.row_selects[0], point.biases[0], point.ibias[0])
    figures = evaluator.full(evaluator.cheap(candidate))
    if figures.refused:
        raise SizeError(f"the chosen design ({candidate.label()}) is not predicted at its own sizes: {figures.refused}")
    design["operating_point"].update(vpix_max=figures.vpix_max, vrst=figures.vrst)

    # noise and the bias trend from the final fit
    try:
        fits = {corner.name: fit.load(corner, design, fit_folder) for corner in limits.corners}
    except fit.FitError:
        fit.run_fit(design, limits.path, workers=workers, folder=fit_folder, grid_folder=grid_folder, progress=progress)
        fits = {corner.name: fit.load(corner, design, fit_folder) for corner in limits.corners}
    wiring = evaluator.wiring(design, candidate)
    notes = dict(figures.notes)
    figures.rows.update(final_rows(design, limits.corners, fits, ccol, wiring, notes))
    figures.rows.update(mux_figures(evaluator.mux_choice, limits))
    rows = binding_rows(limits)
    judgement = judge(figures, limits, spec.margin, rows + [name for name in figures.rows if name not in rows])
    missing = [name for name in rows if name not in figures.rows or len(figures.rows[name]) < expected_corners(name, limits)]
    design["prediction"] = {"source": "fits at the design's own sizes", "rows": figures.rows, "margins": judgement.margins,
                            "notes": notes, "binding": rows, "margin": spec.margin}
    binding_misses = [miss for miss in judgement.misses if miss.split(":")[0] in rows]
    design["misses"] = binding_misses + [f"{name}: not predicted at every corner" for name in missing]
    for role in ("mux_nfet", "mux_pfet", "mux_dummy_nfet", "mux_dummy_pfet"):
        if role not in spec.devices:
            design["devices"].pop(role, None)
    return design


def final_rows(design, corners, fits, ccol, wiring, notes):
    """Noise and the half-bias ratio from the final fit at each corner; a corner refused keeps its reason in
    notes."""
    from . import predict
    rows = {}
    for corner in corners:
        try:
            made = predict.predict_corner(design, corner, fits[corner.name], ccol, wiring)
        except predict.PredictionError as error:
            notes.setdefault("refused", {})[corner.name] = str(error)
            continue
        notes.setdefault("settling_ratio_half_bias", {})[corner.name] = made.settling_ratio_half_bias
        if made.noise is None:
            notes.setdefault("refused", {})[corner.name] = made.noise_refused
            continue
        rows.setdefault("noise", {})[corner.name] = made.noise.input_referred * 1e6
    return rows


def expected_corners(name, limits):
    return 1 if name in ("bias_current_mismatch", "pedestal") else len(limits.corners)


# candidates confirmed in rank order before the stage gives up
CONFIRM_ATTEMPTS = 4


def run(spec_path, design_path=design_file.DESIGN, grid_folder=grid_fit.FOLDER, fit_folder=None,
        point_folder=POINT_FOLDER, workers=None, progress=print):
    """Search, confirm and write the design file. A candidate that its own fits refuse gives way to the next in
    rank order; on any other failure no design file is left."""
    from . import fit
    try:
        spec = spec_file.read(spec_path)
        sizing = build(spec, folder=grid_folder)
        design, refusal = None, None
        for attempt, chosen in enumerate(sizing.search.ranking.in_order()):
            if chosen[1].refused:
                break
            if attempt:
                reasons = explain(spec, sizing.search.ranking, sizing.grid, *chosen, choices(spec, sizing.grid))
                sizing.design = sized(spec, sizing.grid, sizing.search, reasons, sizing.reach, chosen)
            if progress:
                for line in search_report(sizing.design):
                    progress(line)
            try:
                design = confirm(sizing, fit_folder, point_folder, grid_folder, workers, progress)
                break
            except (SizeError, fit.FitError) as error:
                refusal = error
                if progress:
                    progress(f"abbot-settle: size: {chosen[0].candidate.label()} refused at its own sizes: {error}")
                if attempt + 1 >= CONFIRM_ATTEMPTS:
                    raise SizeError(f"the first {CONFIRM_ATTEMPTS} candidates in rank order were refused at their own "
                                    f"sizes; the last: {error}") from None
        if design is None:
            raise SizeError("no candidate on the grid is predicted" if refusal is None else
                            f"no further candidate on the grid is predicted; the last refused at its own sizes: "
                            f"{refusal}")
    except Exception:
        design_file.remove(design_path)
        raise
    design_file.write(design, design_path)
    return design


def report(design):
    """The chosen sizes with the row that bound each, the operating point, and every row's figure and margin at
    every corner."""
    return search_report(design) + prediction_report(design)


def search_report(design):
    """The chosen sizes with the row that bound each, the operating point and how far the grid reaches."""
    devices, point = design["devices"], design["operating_point"]
    search = design.get("search", {})
    reasons = search.get("reasons", {})
    lines = []
    for role, variable in (("follower", "follower"), ("row_select", "row_select"), ("column_bias", "bias"),
                           ("bias_reference", "bias"), ("reset", None), ("photodiode", None)):
        device = devices[role]
        why = reasons.get(variable, "") if variable else "fixed"
        lines.append(f"  {role:15s} {device['model']:32s} W {device['w']:g} um L {device['l']:g} um: {why}")
    lines.append(f"  IBIAS {point['ibias'] * 1e6:.3g} uA: {reasons.get('ibias', '')}")
    lines.append(f"  vpix_max {point['vpix_max']:.3f} V, VRST {point['vrst']:.3f} V")
    if search:
        lines.append(f"  search: {search['candidates']} candidates on the grid, {search['meeting']} meet every row "
                     f"predicted for them with a margin of {100 * design['margin']:g}%, settling integrated for "
                     f"{search['integrated']}; least margin {reasons.get('least margin', 'none')}")
        widest, switches = search.get("widest_margin"), search.get("mux_margin")
        lines.append(f"  largest least margin of the searched rows on the grid: {100 * widest['margin']:.1f}% "
                     f"({widest['row']}), {widest['design']}" if widest else
                     "  largest least margin of the searched rows on the grid: no design is predicted")
        if switches:
            reached = min(widest["margin"], switches["margin"]) if widest else switches["margin"]
            lines.append(f"  least margin of the mux stage's rows: {100 * switches['margin']:.1f}% ({switches['row']}), "
                         f"so no design reaches more than {100 * reached:.1f}%")
        gain = search.get("least_gain_error")
        lines.append(f"  least gain error of a design that meets every binding row: {gain['pct']:.2f}% at "
                     f"{gain['corner']}, {gain['design']}" if gain else
                     "  least gain error of a design that meets every binding row: none meets")
    return lines


def prediction_report(design):
    """Every predicted row's figure and margin at every corner, the notes and the misses."""
    lines = []
    prediction = design.get("prediction", {})
    rows, margins = prediction.get("rows", {}), prediction.get("margins", {})
    binding = set(prediction.get("binding", []))
    lines.append(f"  {'row':26s} {'corner':8s} {'predicted':>12s} {'margin':>8s}")
    for name, figures in rows.items():
        for corner, figure in figures.items():
            margin = margins.get(name, {}).get(corner)
            shown = f"{100 * margin:+7.1f}%" if margin is not None else "       -"
            lines.append(f"  {name + ('' if name in binding else ' (stretch)'):26s} {corner:8s} {figure:12.4g} {shown}")
    for name, values in prediction.get("notes", {}).items():
        if name == "refused":
            continue
        lines.append(f"  {name}: " + ", ".join(f"{corner} {value:.4g}" for corner, value in values.items()))
    for corner, message in prediction.get("notes", {}).get("refused", {}).items():
        lines.append(f"  not predicted at {corner}: {message}")
    for miss in design.get("misses", []):
        lines.append(f"  predicted miss: {miss}")
    return lines
