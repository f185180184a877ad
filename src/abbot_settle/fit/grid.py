"""The sizing search's grid: every follower, row select and bias size and every bias current it may choose,
swept in ngspice at each corner and written to build/fit/grid/CORNER.json."""

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, spec
from . import runner, store, sweeps
from .fits import FitError, NoLine, check_chain, fit_lambda, fit_mux, fit_weak_inversion, join_levels
from .runner import Deck, RunError

FOLDER = Path("build/fit/grid")
MISMATCH_FILE = "mismatch.json"

MODELS = {"follower": "sky130_fd_pr__nfet_03v3_nvt", "row_select": "sky130_fd_pr__nfet_01v8_lvt",
          "column_bias": "sky130_fd_pr__nfet_01v8"}


@dataclass(frozen=True)
class Grid:
    """Sizes (W, L in um) of each searched role and the bias currents (A) that a grid fit sweeps; the
    reference always takes the column bias's size."""

    followers: tuple
    row_selects: tuple
    biases: tuple
    ibias: tuple

    def pairs(self):
        return [(follower, select) for follower in self.followers for select in self.row_selects]

    def record(self):
        return {"follower": [list(size) for size in self.followers],
                "row_select": [list(size) for size in self.row_selects],
                "column_bias": [list(size) for size in self.biases], "ibias": list(self.ibias), "models": dict(MODELS)}


def _sizes(widths, lengths):
    return tuple((w, l) for l in lengths for w in widths)


# the search's grid; the reference takes the column bias's size, so the mirror ratio is 1
SEARCH = Grid(followers=_sizes((0.42, 1.0, 2.0, 4.0), (0.5, 0.9)),
              row_selects=_sizes((0.42, 0.7, 1.0, 1.5, 2.0), (0.15, 0.25)),
              biases=_sizes((1.0, 2.0, 3.0), (3.0, 4.0)),
              ibias=(1.2e-6, 1.25e-6, 1.3e-6, 1.35e-6, 1.4e-6))


def point(design):
    """The one-point grid of a design's own sizes and bias current, which the final fit sweeps."""
    devices = design["devices"]

    def size(role):
        return (devices[role]["w"], devices[role]["l"])

    if size("bias_reference") != size("column_bias"):
        raise FitError(f"the bias reference ({size('bias_reference')}) must take the column bias's size "
                       f"({size('column_bias')}), as the grid's mirrors do")
    return Grid((size("follower"),), (size("row_select"),), (size("column_bias"),),
                (design["operating_point"]["ibias"],))


# row select capacitance taken with its source here, and its drop across the column levels
SELECT_LEVEL = 0.5
SELECT_VCOL = sweeps.Sweep(0.0, 1.2, 0.05)
MIRROR_VD = sweeps.Sweep(0.0, 1.2, 0.01)

# reset step: RST falls in the reset_step row's 2 ns at 2 us, the pixel is read 1 us later as the transfer
# bench reads it, and the follower's source sinks the middle grid current into the column load
RESET_LEVELS = tuple(round(0.4 + 0.05 * step, 2) for step in range(19))
RESET_EDGE_AT = 2e-6
RESET_EDGE = 2e-9
RESET_STOP = 3e-6
RESET_STEP = 1e-9

# mirror mismatch: independent reference and mirror pairs at the typical corner's mismatch section
MISMATCH_PAIRS = 100
MISMATCH_SEED = 1
MISMATCH_DRAIN = 0.9


@dataclass
class Outcome:
    written: dict = field(default_factory=dict)
    refused: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0


def _sized(sizes_):
    return [{"w": w, "l": l} for w, l in sizes_]


def ranges():
    def sweep(one):
        return [one.start, one.stop, one.step]

    return {"source_levels": list(sweeps.SOURCE_LEVELS), "tail_levels": list(sweeps.TAIL_LEVELS),
            "follower_vg": sweep(sweeps.FOLLOWER_VG), "chain_vpix": sweep(sweeps.CHAIN_VPIX),
            "chain_vcol": sweep(sweeps.CHAIN_VCOL), "select_level": SELECT_LEVEL, "select_vcol": sweep(SELECT_VCOL),
            "bias_vds": sweeps.BIAS_VDS, "mirror_vd": sweep(MIRROR_VD), "reset_levels": list(RESET_LEVELS),
            "reset": [RESET_EDGE_AT, RESET_EDGE, RESET_STOP, RESET_STEP],
            "mismatch": [MISMATCH_PAIRS, MISMATCH_SEED, MISMATCH_DRAIN]}


def fixed_devices(devices):
    """The reset device and photodiode, which the reset step depends on."""
    return {role: {key: devices[role][key] for key in ("model", "w", "l")} for role in ("reset", "photodiode")}


def check_devices(kit_name, grid, fixed):
    library = kit.model_library(kit_name)
    if not library.is_file():
        raise kit.KitError(f"kit {kit_name!r} lacks its model library {library}")
    for role, group in (("follower", grid.followers), ("row_select", grid.row_selects), ("column_bias", grid.biases)):
        device = kit.device(kit_name, MODELS[role])
        for w, l in group:
            device.check(w, l, f"{role} grid")
    for role, device in fixed.items():
        kit.device(kit_name, device["model"]).check(device["w"], device["l"], role)
    return library


def middle(grid):
    return grid.ibias[len(grid.ibias) // 2]


# decks

def grid_deck(corner, library, folder, grid):
    pairs = [{"follower": {"w": f[0], "l": f[1]}, "row_select": {"w": r[0], "l": r[1]}} for f, r in grid.pairs()]
    text = sweeps.render("grid.sp.j2", title=sweeps._title("grid", corner), library=library, process=corner.process,
                         temp=sweeps._number(corner.temp), vdd=corner.vdd, models=MODELS,
                         followers=_sized(grid.followers), pairs=pairs,
                         source_levels=sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS, follower_vg=sweeps.FOLLOWER_VG,
                         chain_vpix=sweeps.CHAIN_VPIX, chain_vcol=sweeps.CHAIN_VCOL)
    levels = len(sweeps.SOURCE_LEVELS) + len(sweeps.TAIL_LEVELS)
    outputs = {f"grid_idvg_{index}.txt": sweeps.FOLLOWER_VG.points for index in range(levels)}
    outputs["grid_chain.txt"] = sweeps.CHAIN_VPIX.points * sweeps.CHAIN_VCOL.points
    return Deck(f"{corner.name}/grid", Path(folder), text, outputs)


def _selects(grid):
    return [{"w": w, "l": l, "ib": ib} for w, l in grid.row_selects for ib in grid.ibias]


def _mirrors(grid):
    return [{"w": w, "l": l, "ib": ib} for w, l in grid.biases for ib in grid.ibias]


def _pixels(grid):
    return [{"w": w, "l": l, "level": level} for w, l in grid.followers for level in RESET_LEVELS]


def parts_deck(corner, library, folder, grid, fixed, ccol):
    photodiode = fixed["photodiode"]
    reset = {**fixed["reset"], "edge_at": RESET_EDGE_AT, "edge": RESET_EDGE, "stop": RESET_STOP, "step": RESET_STEP,
             "ib": middle(grid), "ccol": ccol}
    text = sweeps.render("parts.sp.j2", title=sweeps._title("parts", corner), library=library, process=corner.process,
                         temp=sweeps._number(corner.temp), vdd=corner.vdd, models=MODELS, selects=_selects(grid),
                         select_level=SELECT_LEVEL, select_vcol=SELECT_VCOL, mirrors=_mirrors(grid),
                         bias_vds=sweeps.BIAS_VDS, mirror_vd=MIRROR_VD, pixels=_pixels(grid), reset=reset,
                         photodiode={"model": photodiode["model"], "area": photodiode["w"] * photodiode["l"],
                                     "perimeter": 2 * (photodiode["w"] + photodiode["l"])})
    outputs = {"parts_op.txt": 1, "parts_select.txt": SELECT_VCOL.points, "parts_mirror.txt": MIRROR_VD.points,
               "parts_reset.txt": len(_pixels(grid))}
    return Deck(f"{corner.name}/parts", Path(folder), text, outputs)


def mismatch_deck(corner, library, folder, grid):
    pairs = [{"w": w, "l": l, "ib": middle(grid)} for w, l in grid.biases for _ in range(MISMATCH_PAIRS)]
    text = sweeps.render("mismatch.sp.j2", title=sweeps._title("mismatch", corner), library=library,
                         section=f"{corner.process}_mm", temp=sweeps._number(corner.temp), seed=MISMATCH_SEED,
                         vdd=corner.vdd, drain=MISMATCH_DRAIN, model=MODELS["column_bias"], pairs=pairs)
    return Deck(f"{corner.name}/mismatch", Path(folder), text, {"mismatch.txt": 1})


# sweeps read back

def _get(deck, outputs, file, column):
    return sweeps._column(deck.name, outputs[file], file, column)


def grid_sweeps(deck, outputs, grid):
    levels = sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS
    for index in range(len(levels)):
        file = f"grid_idvg_{index}.txt"
        sweeps._scale(deck.name, file, outputs[file], sweeps.FOLLOWER_VG.values)
    followers = {}
    for number, size in enumerate(grid.followers):
        rows = [_get(deck, outputs, f"grid_idvg_{index}.txt", f"id{number}") for index in range(len(levels))]
        current = np.vstack(rows)
        main = len(sweeps.SOURCE_LEVELS)
        followers[size] = (
            {"vs": np.array(sweeps.SOURCE_LEVELS), "vg": sweeps.FOLLOWER_VG.values, "id": current[:main]},
            {"vs": np.array(sweeps.TAIL_LEVELS), "vg": sweeps.FOLLOWER_VG.values, "id": current[main:]})
    vcol = np.tile(sweeps.CHAIN_VCOL.values, sweeps.CHAIN_VPIX.points)
    sweeps._scale(deck.name, "grid_chain.txt", outputs["grid_chain.txt"], vcol)
    chains = {}
    for number, (follower, select) in enumerate(grid.pairs()):
        chains[follower + select] = _get(deck, outputs, "grid_chain.txt", f"chain{number}").reshape(
            sweeps.CHAIN_VPIX.points, sweeps.CHAIN_VCOL.points)
    return followers, chains


def parts_sweeps(deck, outputs, grid):
    name = deck.name
    selects = {}
    levels = sweeps._scale(name, "parts_select.txt", outputs["parts_select.txt"], SELECT_VCOL.values)
    count = len(grid.ibias)
    for number, one in enumerate(_selects(grid)):
        entry = selects.setdefault((one["w"], one["l"]), {"csb": None, "access": []})
        if number % count == count // 2:
            entry["csb"] = float(_get(deck, outputs, "parts_op.txt", f"select_csb{number}")[0])
        entry["access"].append({"ib": one["ib"], "levels": levels,
                                "drop": _get(deck, outputs, "parts_select.txt", f"drop{number}")})
    mirrors = {}
    drain = sweeps._scale(name, "parts_mirror.txt", outputs["parts_mirror.txt"], MIRROR_VD.values)
    for number, one in enumerate(_mirrors(grid)):
        entry = mirrors.setdefault((one["w"], one["l"]), {"cdb": None, "cgg": None, "mirrors": []})
        if number % count == count // 2:
            entry["cdb"] = float(_get(deck, outputs, "parts_op.txt", f"mirror_cdb{number}")[0])
            entry["cgg"] = float(_get(deck, outputs, "parts_op.txt", f"mirror_cgg{number}")[0])
        entry["mirrors"].append({"ib": one["ib"], "gate": float(_get(deck, outputs, "parts_op.txt",
                                                                     f"mirror_gate{number}")[0]),
                                 "vds": drain, "id": _get(deck, outputs, "parts_mirror.txt", f"mirror{number}")})
    reset = {}
    for number, one in enumerate(_pixels(grid)):
        before = float(_get(deck, outputs, "parts_reset.txt", "reset_before")[number])
        after = float(_get(deck, outputs, "parts_reset.txt", "reset_after")[number])
        if before < -1e2 or after < -1e2:
            raise RunError(f"{name}: the pixel reset to {one['level']:g} V by the {one['w']:g}/{one['l']:g} um "
                           f"follower was not read before and after RST fell")
        entry = reset.setdefault((one["w"], one["l"]), {"levels": [], "before": [], "after": []})
        entry["levels"].append(one["level"])
        entry["before"].append(before)
        entry["after"].append(after)
    return selects, mirrors, reset


def mismatch_sweeps(deck, outputs, grid):
    found = {}
    for index, size in enumerate(grid.biases):
        ratios = [float(_get(deck, outputs, "mismatch.txt", f"ratio{index * MISMATCH_PAIRS + sample}")[0])
                  for sample in range(MISMATCH_PAIRS)]
        found[size] = np.array(ratios)
    return found


# fits

def fit_tails(followers, corner, grid):
    """The follower's tail law of every size at every grid bias current; a refusal stays in with its message."""
    entries, refused = [], []
    for (w, l), (idvg, tail) in followers.items():
        device = f"follower {w:g}/{l:g} um"
        laws = []
        for ib in grid.ibias:
            try:
                law = fit_weak_inversion(join_levels(idvg, tail, corner.name, device), ib, corner.temp, corner.name,
                                         f"{device} at {ib * 1e6:g} uA")
            except FitError as error:
                laws.append({"ib": ib, "error": str(error)})
                refused.append(str(error))
                continue
            laws.append({"ib": ib, **law})
        entries.append({"w": w, "l": l, "tails": laws})
    return entries, refused


def fit_chains(chains, corner):
    entries, refused = [], []
    for (fw, fl, rw, rl), current in chains.items():
        device = f"chain of follower {fw:g}/{fl:g} um and row select {rw:g}/{rl:g} um"
        entry = {"follower": [fw, fl], "row_select": [rw, rl]}
        try:
            entry["i"] = check_chain({"vpix": sweeps.CHAIN_VPIX.values, "vcol": sweeps.CHAIN_VCOL.values,
                                      "i": current}, corner.name, device)["i"]
        except FitError as error:
            entry["error"] = str(error)
            refused.append(str(error))
        entries.append(entry)
    return entries, refused


def fit_selects(selects, corner):
    entries = []
    for (w, l), entry in selects.items():
        access = [{"ib": one["ib"], "levels": np.asarray(one["levels"]).tolist(),
                   "values": (np.asarray(one["drop"]) / one["ib"]).tolist()} for one in entry["access"]]
        entries.append({"w": w, "l": l, "csb": entry["csb"], "access": access})
    return entries, []


def fit_mirrors(mirrors, corner):
    entries, refused = [], []
    for (w, l), entry in mirrors.items():
        device = f"column bias {w:g}/{l:g} um"
        found = []
        for one in entry["mirrors"]:
            item = {"ib": one["ib"], "gate": one["gate"], "vds": np.asarray(one["vds"]).tolist(),
                    "id": np.asarray(one["id"]).tolist()}
            try:
                line = fit_lambda(one["vds"], one["id"], sweeps.BIAS_VDS, corner.name, f"{device} at {one['ib'] * 1e6:g} uA")
            except NoLine as reason:
                item["error"] = str(reason)
                refused.append(str(reason))
            else:
                item.update(lambda_i=line["lambda"], window=line["window"], bend=line["bend"])
            found.append(item)
        entries.append({"w": w, "l": l, "cdb": entry["cdb"], "cgg": entry["cgg"], "mirrors": found})
    return entries, refused


def fit_reset(reset):
    return [{"w": w, "l": l, "levels": entry["levels"], "before": entry["before"], "after": entry["after"]}
            for (w, l), entry in reset.items()]


def fit_mismatch(ratios):
    """The spread of the mirror ratio at each bias size, as a fraction of its mean."""
    entries = []
    for (w, l), values in ratios.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError(f"mismatch of column bias {w:g}/{l:g} um: a ratio is not a positive number")
        entries.append({"w": w, "l": l, "mean": float(values.mean()), "sigma": float(values.std(ddof=1) / values.mean()),
                        "pairs": int(values.size)})
    return entries


# provenance

def _decks(corner, library, folder, grid, fixed, ccol, mux):
    folder = Path(folder) / "runs" / corner.name
    decks = {"grid": grid_deck(corner, library, folder / "grid", grid),
             "parts": parts_deck(corner, library, folder / "parts", grid, fixed, ccol)}
    if mux:
        decks["mux"] = sweeps.mux_deck(corner, library, folder / "mux")
    return decks


def provenance(corner, kit_name, grid, fixed, ccol, mux=True, texts=None, folder=FOLDER):
    """What a grid file is made from. The mux part keeps the form that fit.load_mux reads."""
    from . import mux_sizes
    library = check_devices(kit_name, grid, fixed)
    if texts is None:
        texts = {kind: deck.text for kind, deck in _decks(corner, library, folder, grid, fixed, ccol, mux).items()}
    sizes = {"search": grid.record(), "fixed": fixed}
    if mux:
        sizes["mux"] = mux_sizes()
    return store.record(store.model_hashes(library, corner.process),
                        {kind: store.deck_hash(text, library) for kind, text in texts.items()},
                        {**sweeps.ranges(corner.vdd), **{f"grid_{key}": value for key, value in ranges().items()}},
                        sizes, {"ccol": ccol})


def mismatch_provenance(corner, kit_name, grid, text=None, folder=FOLDER):
    library = kit.model_library(kit_name)
    if text is None:
        text = mismatch_deck(corner, library, Path(folder) / "runs" / corner.name / "mismatch", grid).text
    return store.record(store.model_hashes(library, f"{corner.process}_mm"),
                        {"mismatch": store.deck_hash(text, library)}, {"mismatch": ranges()["mismatch"]},
                        {"search": [list(size) for size in grid.biases], "ibias": middle(grid)}, {"corner": corner.name})


def mismatch_corner(limits):
    """The corner whose mismatch samples the specification reads: the first at the typical process."""
    for corner in limits.corners:
        if corner.process == "tt":
            return corner
    raise spec.SpecError(f"{limits.path}: no corner at the typical process, where mismatch is sampled")


def corner_file(corner, folder=FOLDER):
    return Path(folder) / f"{corner.name}.json"


def load(corner, kit_name, grid, fixed, ccol, folder=FOLDER, mux=True):
    """The grid of one corner, refused when it was made from other models, decks, sweeps, sizes or load."""
    return store.read(corner_file(corner, folder), provenance(corner, kit_name, grid, fixed, ccol, mux, folder=folder))


def load_mismatch(limits, kit_name, grid, folder=FOLDER):
    corner = mismatch_corner(limits)
    return store.read(Path(folder) / MISMATCH_FILE, mismatch_provenance(corner, kit_name, grid, folder=folder))


# the stage

def run_grid(kit_name, fixed, limits, ccol, grid=SEARCH, corners=None, workers=None, folder=FOLDER, mux=True,
             progress=print):
    """Sweep and fit the grid at every chosen corner, with the mux devices unless mux is False, and the mirror
    mismatch at the typical corner. A refused fit stays in its file with its message."""
    from . import _plain, select_corners
    started = time.monotonic()
    library = check_devices(kit_name, grid, fixed)
    chosen = select_corners(limits, corners)
    folder = Path(folder)
    typical = mismatch_corner(limits)
    for corner in chosen:
        corner_file(corner, folder).unlink(missing_ok=True)
    (folder / MISMATCH_FILE).unlink(missing_ok=True)

    decks = {}
    for corner in chosen:
        for kind, deck in _decks(corner, library, folder, grid, fixed, ccol, mux).items():
            decks[(corner.name, kind)] = deck
    decks[("mismatch", "mismatch")] = mismatch_deck(typical, library, folder / "runs" / typical.name / "mismatch", grid)
    outputs = runner.run(decks.values(), workers=workers, progress=progress)
    outcome = Outcome(runs=len(outputs))

    for corner in chosen:
        result = {"corner": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                  "ibias": list(grid.ibias), "models": dict(MODELS), "chain_vpix": sweeps.CHAIN_VPIX.values.tolist(),
                  "chain_vcol": sweeps.CHAIN_VCOL.values.tolist()}
        refused = []
        deck = decks[(corner.name, "grid")]
        followers, chains = grid_sweeps(deck, outputs[deck.name], grid)
        result["followers"], found = fit_tails(followers, corner, grid)
        refused += found
        result["pairs"], found = fit_chains(chains, corner)
        refused += found
        deck = decks[(corner.name, "parts")]
        selects, mirrors, reset = parts_sweeps(deck, outputs[deck.name], grid)
        result["row_selects"], _ = fit_selects(selects, corner)
        result["biases"], found = fit_mirrors(mirrors, corner)
        refused += found
        result["reset"] = fit_reset(reset)
        if mux:
            deck = decks[(corner.name, "mux")]
            try:
                result["mux"] = fit_mux(sweeps.mux_sweeps(deck, outputs[deck.name], corner), corner.name, corner.temp)
            except FitError as error:
                refused.append(str(error))
        texts = {kind: decks[(corner.name, kind)].text for kind in ("grid", "parts", "mux") if (corner.name, kind) in decks}
        result["provenance"] = provenance(corner, kit_name, grid, fixed, ccol, mux, texts, folder)
        result["refused"] = refused
        outcome.refused += refused
        outcome.written[corner.name] = store.write(corner_file(corner, folder), _plain(result))

    deck = decks[("mismatch", "mismatch")]
    mismatch = {"corner": typical.name, "seed": MISMATCH_SEED, "pairs": MISMATCH_PAIRS, "drain_v": MISMATCH_DRAIN,
                "ibias": middle(grid), "biases": fit_mismatch(mismatch_sweeps(deck, outputs[deck.name], grid)),
                "provenance": mismatch_provenance(typical, kit_name, grid, deck.text, folder)}
    outcome.written["mismatch"] = store.write(folder / MISMATCH_FILE, _plain(mismatch))
    outcome.seconds = time.monotonic() - started
    return outcome
