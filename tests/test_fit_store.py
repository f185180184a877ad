import copy
import hashlib
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from abbot_settle import design as design_file
from abbot_settle import fit, spec
from abbot_settle.fit import check_devices, corner_path, grid, load, store, sweeps
from abbot_settle.fit.fits import FitError
from abbot_settle.fit.store import StaleFit
from conftest import LIMITS, ROOT

LIBRARY = """* fake kit
.lib tt ; typical corner
.param corner=1
.include "parts/fet.spice" ; nominal devices
.INC parts/corner_tt.spice $ typical corner
.endl tt

.lib ss
.include parts/corner_ss.spice
.include parts/absent.spice
.endl ss
"""

FET = """* .include parts/commented.spice
.model nfet nmos level=54
+ .include parts/continued.spice
.Include ../common/global.spice
"""

SWEEPS = {"follower_vg": [-1.0, 1.8, 0.005], "bias_vds": [0.0, 1.8, 0.01]}
SIZES = {"follower": {"w": 2.0, "l": 0.5}, "column_bias": {"w": 1.0, "l": 4.0}, "grid": [[0.42, 0.5], [2.0, 0.5]]}
POINT = {"ibias": 2e-06, "vpix_max": 1.2}


def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def library(tmp_path):
    models = tmp_path / "kit" / "models"
    write_text(models / "parts" / "fet.spice", FET)
    write_text(models / "parts" / "corner_tt.spice", ".param dvth=0\n")
    write_text(models / "parts" / "corner_ss.spice", ".param dvth=0.05\n")
    write_text(models / "common" / "global.spice", ".param tox=4.1e-9\n")
    return write_text(models / "fake.lib.spice", LIBRARY)


def provenance(models=None, **changes):
    parts = {"models": models or {"fake.lib.spice": "0" * 64}, "decks": {"final": "a" * 64, "grid": "b" * 64},
             "sweeps": SWEEPS, "sizes": SIZES, "operating_point": POINT}
    parts.update(changes)
    return store.record(**parts)


def fit_file(tmp_path, made_from):
    return store.write(tmp_path / "build" / "fit" / "tt.json", {"corner": "tt", "provenance": made_from})


def message(path, expected):
    with pytest.raises(StaleFit) as caught:
        store.read(path, expected)
    return str(caught.value)


# model files

def test_model_files_follow_the_section(library):
    models = library.parent
    assert store.model_files(library, "tt") == [library, models / "parts" / "fet.spice",
                                                models / "common" / "global.spice",
                                                models / "parts" / "corner_tt.spice"]


def test_section_names_match_in_any_case(library):
    assert store.model_files(library, "TT") == store.model_files(library, "tt")


def test_model_hashes_key_by_path_from_library_folder(library):
    hashes = store.model_hashes(library, "tt")
    assert list(hashes) == ["fake.lib.spice", "parts/fet.spice", "common/global.spice", "parts/corner_tt.spice"]
    assert hashes["parts/corner_tt.spice"] == hashlib.sha256(b".param dvth=0\n").hexdigest()


def test_lib_reference_in_included_file_is_followed(tmp_path):
    write_text(tmp_path / "deep" / "other.spice", ".lib x\n.include x.spice\n.endl\n.lib y\n.include y.spice\n.endl\n")
    write_text(tmp_path / "deep" / "x.spice", "* x\n")
    write_text(tmp_path / "top" / "part.spice", ".lib '../deep/other.spice' X\n")
    library = write_text(tmp_path / "top" / "kit.lib", ".lib tt\n.include part.spice\n.endl tt\n")
    assert list(store.model_hashes(library, "tt")) == ["kit.lib", "part.spice", "../deep/other.spice",
                                                       "../deep/x.spice"]


def test_endl_in_included_file_hides_no_file(tmp_path):
    write_text(tmp_path / "part.spice", ".endl\n.lib nested\n.include later.spice\n.endl nested\n")
    write_text(tmp_path / "later.spice", "* later\n")
    write_text(tmp_path / "after.spice", "* after\n")
    library = write_text(tmp_path / "kit.lib", ".lib tt\n.include part.spice\n.include after.spice\n.endl tt\n")
    assert list(store.model_hashes(library, "tt")) == ["kit.lib", "part.spice", "later.spice", "after.spice"]


def test_file_reached_twice_is_listed_once(tmp_path):
    write_text(tmp_path / "a.spice", ".include b.spice\n")
    write_text(tmp_path / "b.spice", ".include a.spice\n")
    library = write_text(tmp_path / "kit.lib", ".lib tt\n.include a.spice\n.include b.spice\n.endl\n")
    assert list(store.model_hashes(library, "tt")) == ["kit.lib", "a.spice", "b.spice"]


def test_moved_library_gives_same_hashes(library, tmp_path):
    moved = tmp_path / "elsewhere" / "pdk"
    shutil.copytree(library.parent, moved)
    assert store.model_hashes(moved / library.name, "tt") == store.model_hashes(library, "tt")


def test_missing_section(library):
    with pytest.raises(StaleFit, match=r"fake\.lib\.spice has no section ff, only tt, ss$"):
        store.model_files(library, "ff")


def test_missing_include(library):
    with pytest.raises(StaleFit, match=r"fake\.lib\.spice: line 10: included file parts/absent\.spice does not exist"):
        store.model_files(library, "ss")


def test_missing_library(tmp_path):
    with pytest.raises(StaleFit, match="model library .*nokit.lib.spice does not exist"):
        store.model_files(tmp_path / "nokit.lib.spice", "tt")


def test_section_without_endl(tmp_path):
    library = write_text(tmp_path / "kit.lib", ".lib tt\n.param a=1\n")
    with pytest.raises(StaleFit, match="section tt has no .endl"):
        store.model_files(library, "tt")


def test_include_without_name(tmp_path):
    library = write_text(tmp_path / "kit.lib", ".lib tt\n.include 'unclosed.spice\n.endl\n")
    with pytest.raises(StaleFit, match="line 2: .include without a file name"):
        store.model_files(library, "tt")


def test_real_kit_tt_section():
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is unset, so the kit's model library cannot be read"
    hashes = store.model_hashes(Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", "tt")
    assert "continuous/models_fet.spice" in hashes
    assert "corners/tt.spice" in hashes
    assert "corners/ss.spice" not in hashes


# decks and record

def test_deck_hash_ignores_library_location():
    deck = "* final\n.lib {} tt\n.end\n"
    assert store.deck_hash(deck.format("/opt/a/kit.lib"), "/opt/a/kit.lib") == \
        store.deck_hash(deck.format("/home/b/kit.lib"), Path("/home/b/kit.lib"))
    assert store.deck_hash(deck.format("/opt/a/kit.lib"), "/opt/a/kit.lib") != \
        store.deck_hash(deck.format("/opt/a/kit.lib").replace("tt", "ss"), "/opt/a/kit.lib")


def test_record_is_what_read_loads_back(tmp_path):
    made_from = provenance(sweeps={"follower_vg": (-1.0, 1.8, 0.005)}, sizes={"grid": [(0.42, 0.5)]})
    path = fit_file(tmp_path, made_from)
    assert store.read(path, made_from)["provenance"]["format"] == store.FORMAT


def test_record_refuses_nan():
    with pytest.raises(StaleFit, match="not plain JSON"):
        provenance(operating_point={"ibias": math.nan, "vpix_max": 1.2})


def test_stale_fit_is_a_fit_error():
    assert issubclass(StaleFit, FitError)


# read

def test_read_returns_whole_file(tmp_path):
    made_from = provenance()
    path = fit_file(tmp_path, made_from)
    assert store.read(path, made_from) == {"corner": "tt", "provenance": made_from}


def edit_fet(models):
    (models / "parts" / "fet.spice").write_text(FET + "* edited\n")


def add_include(models):
    (models / "fake.lib.spice").write_text(LIBRARY.replace(".endl tt", ".inc parts/corner_ss.spice\n.endl"))


def drop_include(models):
    (models / "parts" / "fet.spice").write_text("* no includes\n")


@pytest.mark.parametrize("edit, change", [
    (edit_fet, "parts/fet.spice changed"),
    (add_include, "fake.lib.spice changed, parts/corner_ss.spice added"),
    (drop_include, "common/global.spice removed, parts/fet.spice changed"),
])
def test_model_file_changes_are_named(library, tmp_path, edit, change):
    path = fit_file(tmp_path, provenance(store.model_hashes(library, "tt")))
    edit(library.parent)
    expected = provenance(store.model_hashes(library, "tt"))
    assert message(path, expected) == f"{path}: made from other model files: {change}"


@pytest.mark.parametrize("in_file, now, text", [
    ({"decks": {"final": "c" * 64, "grid": "b" * 64}}, {},
     "deck final differs from the one the current templates render"),
    ({"decks": {"final": "a" * 64}}, {}, "deck grid was not run for the file"),
    ({}, {"sweeps": {**SWEEPS, "follower_vg": [-0.5, 1.8, 0.005]}},
     "sweep follower_vg differs (file [-1.0, 1.8, 0.005], now [-0.5, 1.8, 0.005])"),
    ({}, {"sizes": {**SIZES, "follower": {"w": 4.0, "l": 0.5}}},
     "made at other sizes: follower w 2 um in the file, 4 um in the design"),
    ({}, {"sizes": {**SIZES, "grid": [[0.42, 0.5], [2.0, 0.5], [4.0, 0.5]]}},
     "made at other sizes: grid 4/0.5 um in the design, not in the file"),
    ({}, {"sizes": {**SIZES, "grid": [[0.42, 0.5]]}},
     "made at other sizes: grid 2/0.5 um in the file, not in the design"),
    ({}, {"sizes": {**SIZES, "grid": [[2.0, 0.5], [0.42, 0.5]]}}, "made at other sizes: grid sizes in another order"),
    ({}, {"operating_point": {"ibias": 3e-06, "vpix_max": 1.2}},
     "made at another operating point: ibias 2e-06 A in the file, 3e-06 A in the design"),
    ({}, {"operating_point": {"ibias": 2e-06, "vpix_max": math.nextafter(1.2, 2.0)}},
     "made at another operating point: vpix_max 1.2 V in the file, 1.2000000000000002 V in the design"),
    ({}, {"operating_point": {"ibias": 2e-06, "vpix_max": 1.2, "vrst": 1.3}},
     "made at another operating point: vrst is not in the file"),
    ({"operating_point": {"ibias": 2e-06, "vpix_max": 1.2, "vrst": 1.3}}, {},
     "made at another operating point: vrst is in the file only"),
])
def test_each_part_that_differs_is_named(tmp_path, in_file, now, text):
    path = fit_file(tmp_path, provenance(**in_file))
    assert message(path, provenance(**now)) == f"{path}: {text}"


def test_equal_floats_pass(tmp_path):
    path = fit_file(tmp_path, provenance(operating_point={"ibias": 2e-06, "vpix_max": 1.2}))
    assert store.read(path, provenance(operating_point={"ibias": 2e-06, "vpix_max": 1.2}))


def test_other_format_is_named(tmp_path):
    path = fit_file(tmp_path, {**provenance(), "format": 2})
    assert message(path, provenance()) == f"{path}: format 2, expected 3"


@pytest.mark.parametrize("order", [1, -1])
def test_two_differences_in_either_key_order(tmp_path, order):
    in_file = {"follower": {"w": 2.0, "l": 0.5}, "column_bias": {"w": 1.0, "l": 4.0}}
    now = dict(list({"follower": {"w": 4.0, "l": 0.5}, "column_bias": {"w": 1.0, "l": 8.0}}.items())[::order])
    models_now = dict(list({"a.spice": "1" * 64, "b.spice": "2" * 64}.items())[::order])
    path = fit_file(tmp_path, provenance({"a.spice": "0" * 64, "b.spice": "0" * 64}, sizes=in_file))
    assert message(path, provenance(models_now, sizes=now)) == (
        f"{path}: made from other model files: a.spice changed, b.spice changed; "
        "made at other sizes: column_bias l 4 um in the file, 8 um in the design; "
        "follower w 2 um in the file, 4 um in the design")


def test_missing_file(tmp_path):
    path = tmp_path / "build" / "fit" / "tt.json"
    assert message(path, provenance()) == f"{path}: no such fit file; run 'abbot-settle fit'"


@pytest.mark.parametrize("text, error", [
    ('{"corner": "tt", ', "not valid JSON"),
    ("[1, 2]\n", "not a fit file (a JSON list, expected an object)"),
    ('{"corner": "tt"}\n', "no record of what the fit was made from"),
    ('{"corner": "tt", "provenance": {}}\n', "format missing, expected 3"),
    ('{"corner": "tt", "provenance": [2]}\n', "the record of what the fit was made from is not a table"),
])
def test_garbled_file(tmp_path, text, error):
    path = write_text(tmp_path / "tt.json", text)
    assert message(path, provenance()).startswith(f"{path}: {error}")


# write

def test_write_replaces_older_file_and_leaves_no_temporary(tmp_path):
    folder = tmp_path / "build" / "fit"
    path = write_text(folder / "tt.json", '{"older": true}\n')
    assert store.write(path, {"corner": "tt", "values": [1.5, 2]}) == path
    assert os.listdir(folder) == ["tt.json"]
    assert path.read_text() == '{\n "corner": "tt",\n "values": [\n  1.5,\n  2\n ]\n}\n'


def test_write_creates_folder(tmp_path):
    path = store.write(tmp_path / "new" / "fit" / "tt.json", {"corner": "tt"})
    assert os.listdir(path.parent) == ["tt.json"]


def test_failed_write_leaves_no_temporary(tmp_path):
    # a folder in place of the fit file makes the final rename fail
    blocker = tmp_path / "fit" / "tt.json"
    blocker.mkdir(parents=True)
    with pytest.raises(OSError):
        store.write(blocker, {"corner": "tt"})
    assert os.listdir(blocker.parent) == ["tt.json"] and blocker.is_dir()


# the record of a fit against a design that the mux stage has filled in

MUX_STAGE = {
    "mux_nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 0.84, "l": 0.35},
    "mux_pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 2.5, "l": 0.35},
    "mux_dummy_nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 0.42, "l": 0.35},
    "mux_dummy_pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 1.25, "l": 0.35},
}


def pinned_design():
    """A design as the size stage writes it, before the mux stage adds its switches."""
    devices = {
        "follower": {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 2.0, "l": 0.5},
        "row_select": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.0, "l": 0.15},
        "reset": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.5},
        "photodiode": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "w": 2.0, "l": 2.0},
        "column_bias": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 4.0},
        "bias_reference": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 4.0},
        "inverter_nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15},
        "inverter_pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": 0.84, "l": 0.15},
        "sample_cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 22.21, "l": 22.21, "capacitance": 1e-12},
    }
    return {"format": design_file.FORMAT, "cell": "readout_slice", "kit": "sky130", "columns": 8, "margin": 0.05,
            "devices": devices, "operating_point": {"ibias": 1.3e-6, "vpix_max": 0.7, "vrst": 0.9}}


@pytest.fixture
def fitted(tmp_path):
    """A fit file of corner tt with the record of the sized design, which has no mux switches yet."""
    design = pinned_design()
    corner = spec.read_limits(LIMITS).corners[0]
    assert not set(MUX_STAGE) & set(design["devices"])
    made_from = fit.provenance(corner, design, check_devices(design))
    store.write(corner_path(corner.name, tmp_path), {"corner": corner.name, "provenance": made_from})
    return corner, design, tmp_path


def test_record_of_a_fit_holds_the_pixel_level_and_bias():
    design = pinned_design()
    corner = spec.read_limits(LIMITS).corners[0]
    made_from = fit.provenance(corner, design, check_devices(design))
    assert made_from["operating_point"] == {"ibias": 1.3e-6, "vpix_max": 0.7}
    assert set(made_from["decks"]) == {"final", "mux"}
    assert set(made_from["sizes"]) == set(sweeps.SLICE_ROLES) | {"mux"}


def test_record_of_a_design_without_its_pixel_level_fails():
    design = pinned_design()
    del design["operating_point"]["vpix_max"]
    corner = spec.read_limits(LIMITS).corners[0]
    with pytest.raises(KeyError, match="vpix_max"):
        fit.provenance(corner, design, check_devices(design))


def test_fit_stays_current_when_the_mux_stage_writes_its_devices(fitted):
    corner, design, folder = fitted
    design["devices"].update(copy.deepcopy(MUX_STAGE))
    assert load(corner, design, folder)["corner"] == "tt"


def test_fit_ignores_the_fixed_mux_parts(fitted):
    corner, design, folder = fitted
    design["devices"]["inverter_nfet"]["w"] = 0.84
    design["devices"]["sample_cap"]["w"] = 30.0
    design["operating_point"]["vrst"] = 1.1
    load(corner, design, folder)
    for role in ("inverter_nfet", "inverter_pfet", "sample_cap"):
        del design["devices"][role]
    load(corner, design, folder)


def test_fit_is_still_refused_at_another_follower_size(fitted):
    corner, design, folder = fitted
    design["devices"].update(copy.deepcopy(MUX_STAGE))
    design["devices"]["follower"]["w"] = 4.0
    with pytest.raises(StaleFit, match=r"tt\.json: deck final differs from the one the current templates render; "
                                       r"made at other sizes: follower w 2 um in the file, 4 um in the design$"):
        load(corner, design, folder)


def test_fit_is_refused_after_the_mux_grid_changes(fitted, monkeypatch):
    corner, design, folder = fitted
    monkeypatch.setattr(sweeps, "MUX_NFET_WIDTHS", (0.42, 0.5, 0.6, 0.75, 0.84, 1.0, 1.26, 1.5))
    with pytest.raises(StaleFit, match=r"deck mux differs.*made at other sizes: mux nfet "):
        load(corner, design, folder)


def test_fit_is_refused_after_the_mux_levels_change(fitted, monkeypatch):
    corner, design, folder = fitted
    monkeypatch.setattr(sweeps, "MUX_LEVELS", sweeps.Sweep(0.0, 1.2, 0.05))
    with pytest.raises(StaleFit, match=r"deck mux differs.*sweep mux_levels differs"):
        load(corner, design, folder)


# the mux fit alone, which the mux stage reads and which holds at any bias or pixel size

def test_mux_fit_stays_current_at_another_bias_and_follower(fitted):
    corner, design, folder = fitted
    data = json.loads(corner_path(corner.name, folder).read_text())
    data["mux"] = {"levels_v": [0.0]}
    store.write(corner_path(corner.name, folder), data)
    design["operating_point"]["ibias"] = 3e-6
    design["devices"]["follower"]["w"] = 4.0
    with pytest.raises(StaleFit, match="made at another operating point"):
        load(corner, design, folder)
    assert fit.load_mux(corner, design["kit"], folder)["mux"] == {"levels_v": [0.0]}


def test_mux_fit_without_its_block_is_refused(fitted):
    corner, design, folder = fitted
    with pytest.raises(fit.FitError, match=r"tt\.json: no mux fit at tt"):
        fit.load_mux(corner, design["kit"], folder)


@pytest.mark.parametrize("change, part", [
    (lambda: ("MUX_NFET_WIDTHS", (0.42, 0.5, 0.6, 0.75, 0.84, 1.0, 1.26, 1.5)), "deck, sizes"),
    (lambda: ("MUX_LEVELS", sweeps.Sweep(0.0, 1.2, 0.05)), "deck, sweeps"),
], ids=["grid", "levels"])
def test_mux_fit_is_refused_after_its_sweep_changes(fitted, monkeypatch, change, part):
    corner, design, folder = fitted
    monkeypatch.setattr(sweeps, *change())
    with pytest.raises(StaleFit, match=rf"the mux fit was made from other {part};"):
        fit.load_mux(corner, design["kit"], folder)


def test_mux_fit_of_another_format_is_refused(fitted):
    corner, design, folder = fitted
    data = json.loads(corner_path(corner.name, folder).read_text())
    data["provenance"]["format"] = 1
    corner_path(corner.name, folder).write_text(json.dumps(data))
    with pytest.raises(StaleFit, match=r"format 1, expected"):
        fit.load_mux(corner, design["kit"], folder)


def test_fit_is_refused_at_another_pixel_level(fitted):
    corner, design, folder = fitted
    design["operating_point"]["vpix_max"] = 0.75
    with pytest.raises(StaleFit, match=r"tt\.json: deck final differs from the one the current templates render; "
                                       r"made at another operating point: vpix_max 0\.7 V in the file, 0\.75 V in the "
                                       r"design$"):
        load(corner, design, folder)


# grid files, whose mux part the final fit reads

SMALL = grid.Grid(followers=((1.0, 0.5),), row_selects=((0.42, 0.15),), biases=((1.0, 3.0),), ibias=(1.3e-6,))


@pytest.fixture
def grid_file(tmp_path):
    """A grid file of corner tt over a small grid, with the mux block its provenance stands for."""
    corner = spec.read_limits(LIMITS).corners[0]
    fixed = grid.fixed_devices(pinned_design()["devices"])
    made_from = grid.provenance(corner, "sky130", SMALL, fixed, 2e-12, folder=tmp_path)
    store.write(grid.corner_file(corner, tmp_path), {"corner": "tt", "mux": {"levels_v": [0.0]}, "provenance": made_from})
    return corner, fixed, tmp_path


def test_grid_file_is_read_back(grid_file):
    corner, fixed, folder = grid_file
    assert grid.load(corner, "sky130", SMALL, fixed, 2e-12, folder)["corner"] == "tt"


@pytest.mark.parametrize("change, text", [
    (lambda fixed: (grid.Grid(((2.0, 0.5),), SMALL.row_selects, SMALL.biases, SMALL.ibias), fixed, 2e-12),
     r"deck grid differs.*deck parts differs.*made at other sizes: search follower"),
    (lambda fixed: (grid.Grid(SMALL.followers, SMALL.row_selects, SMALL.biases, (1.2e-6,)), fixed, 2e-12),
     r"deck parts differs.*made at other sizes: search ibias"),
    (lambda fixed: (SMALL, {**fixed, "reset": {**fixed["reset"], "w": 0.5}}, 2e-12),
     r"deck parts differs.*made at other sizes: fixed"),
    (lambda fixed: (SMALL, fixed, 3e-12), r"deck parts differs.*ccol 2e-12 in the file, 3e-12 in the design"),
], ids=["follower", "ibias", "reset", "ccol"])
def test_grid_file_is_refused_when_made_from_other_inputs(grid_file, change, text):
    corner, fixed, folder = grid_file
    searched, fixed_now, ccol = change(fixed)
    with pytest.raises(StaleFit, match=text):
        grid.load(corner, "sky130", searched, fixed_now, ccol, folder)


def test_mux_fit_of_a_grid_file_stays_current_for_another_search(grid_file):
    corner, _, folder = grid_file
    assert fit.load_mux(corner, "sky130", folder)["mux"] == {"levels_v": [0.0]}


def test_mux_fit_of_a_grid_file_is_refused_after_the_mux_levels_change(grid_file, monkeypatch):
    corner, _, folder = grid_file
    monkeypatch.setattr(sweeps, "MUX_LEVELS", sweeps.Sweep(0.0, 1.2, 0.05))
    with pytest.raises(StaleFit, match=r"the mux fit was made from other deck, sweeps;"):
        fit.load_mux(corner, "sky130", folder)


def test_grid_file_without_its_mux_is_refused_for_the_mux(grid_file):
    corner, fixed, folder = grid_file
    made_from = grid.provenance(corner, "sky130", SMALL, fixed, 2e-12, mux=False, folder=folder)
    store.write(grid.corner_file(corner, folder), {"corner": "tt", "provenance": made_from})
    with pytest.raises(StaleFit, match=r"the mux fit was made from other deck, sizes;"):
        fit.load_mux(corner, "sky130", folder)


def test_mismatch_file_is_refused_for_another_bias_grid(tmp_path):
    limits = spec.read_limits(LIMITS)
    corner = grid.mismatch_corner(limits)
    store.write(tmp_path / grid.MISMATCH_FILE, {"corner": "tt", "provenance": grid.mismatch_provenance(
        corner, "sky130", SMALL, folder=tmp_path)})
    assert grid.load_mismatch(limits, "sky130", SMALL, tmp_path)["corner"] == "tt"
    other = grid.Grid(SMALL.followers, SMALL.row_selects, ((2.0, 3.0),), SMALL.ibias)
    with pytest.raises(StaleFit, match=r"deck mismatch differs.*made at other sizes: search"):
        grid.load_mismatch(limits, "sky130", other, tmp_path)
