"""Device fits per corner from batch ngspice sweeps, written to build/fit/CORNER.json."""

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, spec
from . import runner, store, sweeps, table
from .fits import (FitError, NoLine, check_chain, fit_access_resistance, fit_capacitance, fit_follower,
                   fit_lambda, fit_mux, fit_noise, fit_weak_inversion, join_levels)
from .runner import RunError

LIMITS = Path("signoff/readout_slice.limits.toml")
FOLDER = Path("build/fit")


@dataclass
class Outcome:
    results: dict = field(default_factory=dict)
    refused: list = field(default_factory=list)
    written: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    runs: int = 0
    seconds: float = 0.0
    table: Path = None


def corner_path(name, folder=FOLDER):
    return Path(folder) / f"{name}.json"


def select_corners(limits, names=None):
    known = {corner.name: corner for corner in limits.corners}
    if not names:
        return list(limits.corners)
    for name in names:
        if name not in known:
            raise spec.SpecError(f"corner {name!r} is not in {limits.path}, which has {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


def check_devices(design):
    kit_name = design["kit"]
    library = kit.model_library(kit_name)
    if not library.is_file():
        raise kit.KitError(f"kit {kit_name!r} lacks its model library {library}")
    for role in sweeps.SLICE_ROLES:
        device = design["devices"][role]
        kit.device(kit_name, device["model"]).check(device["w"], device["l"], role)
    for kind in sweeps.MUX_KINDS:
        device = kit.device(kit_name, sweeps.MUX_MODELS[kind])
        for w in sweeps.mux_widths(kind):
            device.check(w, sweeps.MUX_LENGTH, f"mux {kind} grid")
    for role, size in sweeps.MUX_INVERTER.items():
        kit.device(kit_name, size["model"]).check(size["w"], size["l"], role)
    return library


def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, np.bool_):
        return bool(value)
    if isinstance(value, np.generic):
        return value.item()
    return value


def settling_start(chain, vpix):
    """Chain current with the pixel at vpix and the column at its lowest level."""
    return float(np.interp(vpix, chain["vpix"], np.asarray(chain["i"])[:, 0]))


def fit_drain(entries, vdd, corner):
    """lambda_f at each source level and gate point, about the Vds that the drain at vdd gives there.

    Where no line holds, lambda_f is None with the reason. Returns the entries and the refusals of sweeps that
    cannot be read.
    """
    found, refused = [], []
    for entry in entries:
        device = f"follower ({entry['point']} point, source {entry['vs']:g} V)"
        one = {"vs": entry["vs"], "point": entry["point"], "vg": entry["vg"], "vds": vdd - entry["vs"]}
        try:
            line = fit_lambda(entry["vds"], entry["id"], one["vds"], corner, device)
        except NoLine as reason:
            one.update(lambda_f=None, undefined=str(reason).split(": ", 1)[1])
        except FitError as error:
            refused.append(str(error))
            continue
        else:
            one.update(lambda_f=line["lambda"], window=line["window"], bend=line["bend"])
        found.append(one)
    return found, refused


def fit_corner(corner, data, devices, point, mux=None, mux_refused=None):
    """Every fit of one corner at the design's sizes, with the mux fit of the grid file beside them.

    Returns the result, partial where a fit was refused, and the refusals. The mux is refused when no fit of it
    is given.
    """
    ib, vpix = point["ibias"], point["vpix_max"]
    found, refused = {}, []
    top = None

    def attempt(key, function, *arguments):
        try:
            found[key] = function(*arguments)
        except FitError as error:
            refused.append(str(error))

    # settling starts from the chain's current with the column at its lowest level, since the row select
    # holds the follower's source above the column
    attempt("chain", check_chain, data["chain"], corner.name)
    if "chain" in found:
        top = settling_start(found["chain"], vpix)
        attempt("follower", fit_follower, data["follower_idvg"], ib, corner.temp, top, corner.name, "follower",
                data.get("follower_tail_idvg"))
        # where the strong-inversion law is refused the tail law still serves the settling prediction
        if "follower" not in found:
            tail = data.get("follower_tail_idvg")
            sweep = data["follower_idvg"] if tail is None else join_levels(data["follower_idvg"], tail, corner.name,
                                                                            "follower")
            try:
                weak = fit_weak_inversion(sweep, ib, corner.temp, corner.name, "follower")
            except FitError as error:
                refused.append(str(error))
            else:
                found["follower"] = {"weak_inversion": weak}
    else:
        refused.append(f"follower at {corner.name}: not fitted, since the chain current that sets its range was refused")
    drain, unread = fit_drain(data["follower_idvd"], corner.vdd, corner.name)
    refused += unread
    bias = data["bias_idvd"]
    attempt("lambda_i", fit_lambda, bias["vds"], bias["id"], sweeps.BIAS_VDS, corner.name, "column_bias")
    access = data["row_select_ra"]
    attempt("row_select", fit_access_resistance, access["vcol"], access["vds"], access["id"], corner.name)
    attempt("capacitance", fit_capacitance, data["capacitance"], corner.name)
    for role, entry in data["noise"].items():
        attempt(("noise", role), fit_noise, entry, corner.temp, corner.name, role)
    if mux is None:
        reason = f"its grid file was refused ({mux_refused})" if mux_refused else "the grid file holds no mux fit"
        refused.append(f"mux at {corner.name}: not fitted, since {reason}")
    else:
        found["mux"] = mux

    result = {
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "vdd": corner.vdd,
        "ib": ib,
        "vpix": vpix,
        "settling_start_current": top,
        # the Id against Vgs sweeps hold the drain at vdd, so the drain's effect is part of the laws there
        "follower": {**found.get("follower", {}), "drain": {"held_at": "vdd", "lambda_f": drain}},
        "column_bias": {"gate": bias["vg"], "curve": {"vds": [float(v) for v in bias["vds"]],
                                                      "id": [float(i) for i in bias["id"]]},
                        **({"lambda_i": found["lambda_i"]["lambda"], "window": found["lambda_i"]["window"],
                            "bend": found["lambda_i"]["bend"]} if "lambda_i" in found else {})},
        "row_select": found.get("row_select"),
        "capacitance": found.get("capacitance"),
        "chain": found.get("chain"),
        "noise": {role: found.get(("noise", role)) for role in data["noise"]},
    }
    if "mux" in found:
        result["mux"] = found["mux"]
    return result, refused


def provenance(corner, design, library, decks=None):
    """What a fit of this corner is made from: model files, decks, sweep ranges, sizes and bias.

    decks maps "final" and "mux" to the text that was run, the mux deck being the grid fit's; by default they
    are rendered afresh from the templates, which is how a later stage checks an old fit against today's decks.
    The sizes are those of the roles fitted at the design's sizes and the mux grid, so that the mux stage,
    which writes its devices into the design after the fit, leaves the fit current.
    """
    devices, point = design["devices"], design["operating_point"]
    if decks is None:
        decks = {"final": sweeps.final_deck(corner, devices, point, library, FOLDER).text,
                 "mux": sweeps.mux_deck(corner, library, FOLDER).text}
    sizes = {role: {"w": devices[role]["w"], "l": devices[role]["l"]} for role in sweeps.SLICE_ROLES}
    sizes["mux"] = mux_sizes()
    return store.record(store.model_hashes(library, corner.process),
                        {kind: store.deck_hash(text, library) for kind, text in decks.items()},
                        sweeps.ranges(corner.vdd), sizes,
                        {"ibias": point["ibias"], "vpix_max": point["vpix_max"]})


def mux_provenance(corner, kit_name):
    """The part of a corner's record that the mux fit depends on: model files, mux deck, its sweeps and grid."""
    library = kit.model_library(kit_name)
    if not library.is_file():
        raise kit.KitError(f"kit {kit_name!r} lacks its model library {library}")
    ranges = sweeps.ranges(corner.vdd)
    return store.json_plain({
        "models": store.model_hashes(library, corner.process),
        "deck": store.deck_hash(sweeps.mux_deck(corner, library, FOLDER).text, library),
        "sweeps": {key: value for key, value in ranges.items() if key.startswith("mux_")},
        "sizes": mux_sizes(),
    })


def mux_sizes():
    """The mux part of a fit's sizes: the switch length, both width grids and the enable inverter."""
    return {"l": sweeps.MUX_LENGTH, **{kind: list(sweeps.mux_widths(kind)) for kind in sweeps.MUX_KINDS},
            "inverter": {role: dict(device) for role, device in sweeps.MUX_INVERTER.items()}}


def load_mux(corner, kit_name, folder=FOLDER):
    """The mux fit of one corner, which depends on neither the design's sizes nor its bias, so a later change of
    either leaves it current. It is refused when its model files, mux deck, sweeps, width grid or enable inverter
    differ."""
    path = corner_path(corner.name, folder)
    data = store.read(path)
    expected = mux_provenance(corner, kit_name)
    record = data["provenance"]
    if record.get("format") != store.FORMAT:
        raise store.StaleFit(f"{path}: format {record.get('format', 'missing')}, expected {store.FORMAT}")
    found = {"models": record.get("models"), "deck": (record.get("decks") or {}).get("mux"),
             "sweeps": {key: value for key, value in (record.get("sweeps") or {}).items() if key.startswith("mux_")},
             "sizes": (record.get("sizes") or {}).get("mux")}
    if changed := [part for part in expected if found[part] != expected[part]]:
        raise store.StaleFit(f"{path}: the mux fit was made from other {', '.join(changed)}; run 'abbot-settle fit' again")
    if "mux" not in data:
        raise FitError(f"{path}: no mux fit at {corner.name} (refused: {'; '.join(data.get('refused', [])) or 'none named'})")
    return data


def load(corner, design, folder=FOLDER):
    """The fit of one corner, refused when it was made from other model files, decks, sweeps, sizes or bias."""
    library = check_devices(design)
    return store.read(corner_path(corner.name, folder), provenance(corner, design, library))


def run_fit(design, limits_path=LIMITS, corners=None, workers=None, folder=FOLDER, grid_folder=None,
            progress=print):
    """Sweep and fit every chosen corner at the design's sizes, with each corner's mux fit copied from its grid
    file, which was made from the same mux deck.

    Every corner is written to folder/CORNER.json. A refused fit leaves its entry out of the file, is
    named in the file's "refused" list and in the outcome, and a later stage must refuse to use the corner
    for what is missing. The outcome counts the ngspice runs, one per deck.
    """
    from . import grid as grid_fit
    started = time.monotonic()
    workers = runner.worker_count(workers)
    limits = spec.read_limits(limits_path)
    if limits.kit and limits.kit != design["kit"]:
        raise spec.SpecError(f"the design's kit {design['kit']!r} differs from {limits.path}'s {limits.kit!r}")
    chosen = select_corners(limits, corners)
    library = check_devices(design)
    devices, point = design["devices"], design["operating_point"]
    folder = Path(folder)
    grid_folder = Path(grid_folder) if grid_folder else grid_fit.FOLDER
    runs = folder / "runs"

    for corner in chosen:
        corner_path(corner.name, folder).unlink(missing_ok=True)
    mux_fits, mux_refusals = {}, {}
    for corner in chosen:
        try:
            mux_fits[corner.name] = load_mux(corner, design["kit"], grid_folder).get("mux")
        except FitError as error:
            mux_fits[corner.name], mux_refusals[corner.name] = None, str(error)

    decks = {corner.name: sweeps.final_deck(corner, devices, point, library, runs / corner.name / "final")
             for corner in chosen}
    outputs = runner.run(decks.values(), workers=workers, progress=progress)

    outcome = Outcome(runs=len(outputs))
    for corner in chosen:
        deck = decks[corner.name]
        data = sweeps.final_sweeps(deck, outputs[deck.name], corner, devices, point)
        outcome.sweeps[corner.name] = data
        result, refused = fit_corner(corner, data, devices, point, mux_fits[corner.name], mux_refusals.get(corner.name))
        mux_text = sweeps.mux_deck(corner, library, FOLDER).text
        result["provenance"] = provenance(corner, design, library, {"final": deck.text, "mux": mux_text})
        result["refused"] = refused
        outcome.refused += refused
        outcome.written[corner.name] = store.write(corner_path(corner.name, folder), _plain(result))

    # the results table is made from the files as a later stage reads them
    for corner in chosen:
        outcome.results[corner.name] = load(corner, design, folder)
    outcome.table = table.write(outcome.results, limits, outcome.runs, folder / "results.rst")
    outcome.seconds = time.monotonic() - started
    return outcome
