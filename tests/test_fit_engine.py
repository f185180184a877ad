import copy
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from abbot_settle import design as design_file
from abbot_settle import kit, mux, spec
from abbot_settle.cli import main
from abbot_settle.fit import fit_corner, fits, grid, load, run_fit, runner, settling_start, store, sweeps, table
from abbot_settle.fit.runner import Deck, RunError
from abbot_settle.fit.store import StaleFit
from conftest import LIMITS, ROOT

BOLTZMANN = 1.380649e-23
SPEC = ROOT / "specs" / "readout_slice.yaml"
FIT_CASES = Path(__file__).parent / "cases" / "fit"


def pinned_design(**changes):
    """The design at the sizes and bias of the committed tt sweeps, as the size stage writes it."""
    devices = {
        "follower": {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 2.0, "l": 0.5},
        "row_select": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.0, "l": 0.15},
        "reset": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.5},
        "photodiode": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "w": 2.0, "l": 2.0},
        "column_bias": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 4.0},
        "bias_reference": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 4.0},
    }
    design = {"format": design_file.FORMAT, "cell": "readout_slice", "kit": "sky130", "columns": 8, "margin": 0.05,
              "devices": devices, "operating_point": {"ibias": 1.3e-6, "vpix_max": 0.7, "vrst": 0.9}}
    design.update(changes)
    return design


@pytest.fixture
def needs_ngspice():
    # a missing simulator fails these tests rather than skipping them
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def fake_deck(folder, outputs, log="Circuit: fake\nNote: Simulation executed from .control section\n"):
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck("tt/fake", folder, "fake\n.end\n", outputs)
    deck.log.write_text(log)
    return deck


def write_design(folder, path="design.json", **changes):
    return design_file.write(pinned_design(**changes), folder / path)


# output and log checks, no ngspice

def test_good_output_is_read(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 2})
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n 0.1 2e-6\n")
    found = runner.read_outputs(deck)
    assert found["a.txt"]["id"].tolist() == [1e-6, 2e-6]


def test_garbled_output_names_the_deck(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 3})
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n 0.1 2.0e-6x\n 0.2 3e-6\n")
    with pytest.raises(RunError, match=r"tt/fake: .*a\.txt line 3 cannot be read"):
        runner.read_outputs(deck)


def test_short_line_names_the_deck(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 2})
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n 0.1\n")
    with pytest.raises(RunError, match=r"tt/fake: .*line 3 has 1 fields, not 2"):
        runner.read_outputs(deck)


def test_nan_output_fails(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 2})
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n 0.1 nan\n")
    with pytest.raises(RunError, match="tt/fake: .*not finite"):
        runner.read_outputs(deck)


def test_truncated_output_names_the_deck(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 461})
    rows = "".join(f" {0.005 * index:.3f} 1e-6\n" for index in range(200))
    (tmp_path / "a.txt").write_text(" v-sweep  id \n" + rows)
    with pytest.raises(RunError, match="tt/fake: output .*a.txt is truncated, 200 rows where the sweep has 461"):
        runner.read_outputs(deck)


def test_missing_output_names_the_deck(tmp_path):
    deck = fake_deck(tmp_path, {"a.txt": 1, "b.txt": 1})
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n")
    with pytest.raises(RunError, match=r"tt/fake: output .*b\.txt is missing"):
        runner.read_outputs(deck)


@pytest.mark.parametrize("line", ["Error: no such vector onoise_spectrum",
                                  "could not find a valid modelname for xm",
                                  "noise simulation(s) aborted"])
def test_log_failure_names_the_deck(tmp_path, line):
    deck = fake_deck(tmp_path, {"a.txt": 1}, log=f"Circuit: fake\n{line}\n")
    (tmp_path / "a.txt").write_text(" v-sweep  id \n 0.0 1e-6\n")
    with pytest.raises(RunError, match="tt/fake: ngspice failed, .*line 2"):
        runner.read_outputs(deck)


def test_worker_count_is_capped_by_the_cores():
    cores = len(os.sched_getaffinity(0))
    assert runner.worker_count(None) == cores
    assert runner.worker_count(10 * os.cpu_count()) == cores
    assert runner.worker_count(1) == 1
    with pytest.raises(RunError, match="at least 1"):
        runner.worker_count(0)


# decks, no ngspice

def test_final_deck_is_complete():
    limits = spec.read_limits(LIMITS)
    corner = next(one for one in limits.corners if one.name == "ss_hot")
    design = pinned_design(operating_point={"ibias": 1.25e-6, "vpix_max": 0.815, "vrst": 0.92})
    deck = sweeps.final_deck(corner, design["devices"], design["operating_point"], "/kit/sky130.lib.spice", "unused")
    lines = deck.text.splitlines()
    assert lines[0].startswith("abbot-settle fit final sweeps, corner ss_hot")
    assert lines[1] == ".lib /kit/sky130.lib.spice ss"
    assert lines[2] == ".temp 85"
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    written = {line.split()[1] for line in lines if line.startswith("wrdata ")}
    assert written == set(deck.outputs)
    assert deck.outputs["chain.txt"] == sweeps.CHAIN_VPIX.points * sweeps.CHAIN_VCOL.points

    # the pixel is held at its maximum level, not at the reset level
    assert "vpix pix 0 0.815" in lines
    assert "vrst vrst 0 0.815" in lines
    assert not any("0.92" in line for line in lines)
    assert "meas dc gate_settled when id=1.25e-06" in lines
    # the start gate is measured only where the sweep reaches the start current, else it is the top gate
    assert lines.count("let gate_start = 1.8") == lines.count("if vecmax(id) > $settling_start") == len(sweeps.SOURCE_LEVELS)


def test_mux_deck_is_complete():
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "ff_cold")
    deck = sweeps.mux_deck(corner, "/kit/sky130.lib.spice", "unused")
    lines = deck.text.splitlines()
    assert lines[0].startswith("abbot-settle fit mux sweeps, corner ff_cold")
    assert lines[1] == ".lib /kit/sky130.lib.spice ff"
    assert lines[2] == ".temp -40"
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    written = {line.split()[1] for line in lines if line.startswith("wrdata ")}
    assert written == set(deck.outputs)
    assert deck.outputs["mux_charge.txt"] == deck.outputs["mux_capacitance.txt"] == 49
    assert len([name for name in deck.outputs if name.startswith("mux_noise_") and name != "mux_noise_op.txt"]) == 9

    # five copies of every width (conductance, two off, on, ramped) and one of each noise width, all at L 0.35 um
    instances = [line for line in lines if line.startswith("x")]
    for kind, widths in (("nfet", sweeps.MUX_NFET_WIDTHS), ("pfet", sweeps.MUX_PFET_WIDTHS)):
        model = f"sky130_fd_pr__{kind}_01v8_lvt"
        for w in widths:
            copies = [line for line in instances if f" {model} w={w:g} l=0.35 nf=1" in line]
            assert len(copies) == 5 + (w in sweeps.MUX_NOISE_WIDTHS[kind]), (kind, w)
    # and the enable inverter, unloaded, with its input swept from 0 V to vdd
    inverter = [line for line in instances if line.startswith("xinv_")]
    assert inverter == ["xinv_n inv_out inv_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
                        "xinv_p inv_out inv_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1"]
    assert "dc vinv_in 0 1.8 0.01" in lines
    assert deck.outputs["mux_inverter.txt"] == 181
    assert len(instances) == 5 * 16 + 9 + 2


# grid decks, no ngspice

def size_text(w, l):
    return f"w={w:.9g} l={l:.9g} nf=1"


@pytest.fixture(scope="module")
def grid_decks():
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "sf")
    design = pinned_design()
    fixed = grid.fixed_devices(design["devices"])
    library = "/kit/sky130.lib.spice"
    return {"grid": grid.grid_deck(corner, library, "unused", grid.SEARCH),
            "parts": grid.parts_deck(corner, library, "unused", grid.SEARCH, fixed, 2e-12),
            "mismatch": grid.mismatch_deck(corner, library, "unused", grid.SEARCH)}


def instances(deck, prefix):
    return [line for line in deck.text.splitlines() if line.startswith(prefix)]


def test_search_grid_spans_both_length_bins():
    assert {l for _, l in grid.SEARCH.followers} == {0.5, 0.9}
    assert {l for _, l in grid.SEARCH.row_selects} == {0.15, 0.25}
    assert {l for _, l in grid.SEARCH.biases} == {3.0, 4.0}
    assert len(grid.SEARCH.pairs()) == len(grid.SEARCH.followers) * len(grid.SEARCH.row_selects)


@pytest.mark.parametrize("kind", ["grid", "parts", "mismatch"])
def test_grid_deck_writes_every_output_it_reads(grid_decks, kind):
    deck = grid_decks[kind]
    lines = deck.text.splitlines()
    assert lines[0].startswith(f"abbot-settle fit {kind} sweeps, corner sf")
    assert lines[1] == (".lib /kit/sky130.lib.spice sf_mm" if kind == "mismatch" else ".lib /kit/sky130.lib.spice sf")
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    assert {line.split()[1] for line in lines if line.startswith("wrdata ")} == set(deck.outputs)


def test_grid_deck_holds_every_follower_and_pair(grid_decks):
    deck = grid_decks["grid"]
    followers = instances(deck, "xfollower")
    assert len(followers) == len(grid.SEARCH.followers)
    for w, l in grid.SEARCH.followers:
        assert sum(line.endswith(f"{grid.MODELS['follower']} {size_text(w, l)}") for line in followers) == 1, (w, l)
    chain_followers, chain_selects = instances(deck, "xchainf"), instances(deck, "xchainr")
    assert len(chain_followers) == len(chain_selects) == len(grid.SEARCH.pairs())
    for index, ((fw, fl), (rw, rl)) in enumerate(grid.SEARCH.pairs()):
        assert chain_followers[index].endswith(f"{grid.MODELS['follower']} {size_text(fw, fl)}")
        assert chain_selects[index].endswith(f"{grid.MODELS['row_select']} {size_text(rw, rl)}")

    # every source level and the tail level, and the chain table of every pair
    levels = sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS
    assert [line for line in deck.text.splitlines() if line.startswith("alter vs dc")] == (
        [f"alter vs dc = {level:.9g}" for level in levels] + ["alter vs dc = 0"])
    assert deck.outputs == {**{f"grid_idvg_{index}.txt": sweeps.FOLLOWER_VG.points for index in range(len(levels))},
                            "grid_chain.txt": sweeps.CHAIN_VPIX.points * sweeps.CHAIN_VCOL.points}
    chain = next(line for line in deck.text.splitlines() if line.startswith("wrdata grid_chain.txt"))
    assert chain.split()[2:] == [f"chain{index}" for index in range(len(grid.SEARCH.pairs()))]


def test_parts_deck_holds_every_size_at_each_ibias(grid_decks):
    deck = grid_decks["parts"]
    lines = deck.text.splitlines()
    currents = [f"{ib:.9g}" for ib in grid.SEARCH.ibias]
    selects, sources = instances(deck, "xselect"), instances(deck, "irs")
    assert len(selects) == len(grid.SEARCH.row_selects) * len(currents)
    for index, ((w, l), ib) in enumerate((size, ib) for size in grid.SEARCH.row_selects for ib in currents):
        assert selects[index].endswith(f"{grid.MODELS['row_select']} {size_text(w, l)}")
        assert sources[index].endswith(f" {ib}")
    references, mirrors = instances(deck, "xreference"), instances(deck, "xmirror")
    assert len(references) == len(mirrors) == len(grid.SEARCH.biases) * len(currents)
    for index, ((w, l), ib) in enumerate((size, ib) for size in grid.SEARCH.biases for ib in currents):
        assert references[index].endswith(f"{grid.MODELS['column_bias']} {size_text(w, l)}")
        assert mirrors[index].endswith(f"{grid.MODELS['column_bias']} {size_text(w, l)}")
        assert f"iref{index} vdd vb{index} {ib}" in lines

    # the reset step of every follower size at every level, sinking the middle current into the column load
    pixels = instances(deck, "xpixel")
    assert len(pixels) == len(grid.SEARCH.followers) * len(grid.RESET_LEVELS) == deck.outputs["parts_reset.txt"]
    for w, l in grid.SEARCH.followers:
        assert sum(line.endswith(size_text(w, l)) for line in pixels) == len(grid.RESET_LEVELS), (w, l)
    assert {line.split()[-1] for line in instances(deck, "isink")} == {"1.3e-06"}
    assert {line.split()[-1] for line in instances(deck, "cload")} == {"2e-12"}
    levels = [line.split()[-1] for line in deck.text.splitlines() if re.match(r"vr\d+ ", line)]
    assert levels == [f"{level:.9g}" for level in grid.RESET_LEVELS] * len(grid.SEARCH.followers)
    assert all(line.endswith("sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1") for line in instances(deck, "xreset"))


def test_mismatch_deck_draws_every_bias_size(grid_decks):
    deck = grid_decks["mismatch"]
    lines = deck.text.splitlines()
    assert f".option seed={grid.MISMATCH_SEED}" in lines
    mirrors = instances(deck, "xmirror")
    assert len(mirrors) == len(instances(deck, "xreference")) == len(grid.SEARCH.biases) * grid.MISMATCH_PAIRS
    for w, l in grid.SEARCH.biases:
        assert sum(line.endswith(size_text(w, l)) for line in mirrors) == grid.MISMATCH_PAIRS, (w, l)
    assert {line.split()[-1] for line in instances(deck, "iref")} == {"1.3e-06"}
    ratios = next(line for line in lines if line.startswith("wrdata mismatch.txt")).split()[2:]
    assert ratios == [f"ratio{index}" for index in range(len(grid.SEARCH.biases) * grid.MISMATCH_PAIRS)]


def test_point_grid_takes_the_design_sizes():
    found = grid.point(pinned_design())
    assert found == grid.Grid(((2.0, 0.5),), ((1.0, 0.15),), ((2.0, 4.0),), (1.3e-6,))


def test_point_grid_refuses_a_reference_of_another_size():
    design = pinned_design()
    design["devices"]["bias_reference"]["w"] = 3.0
    with pytest.raises(fits.FitError, match=r"bias reference \(\(3\.0, 4\.0\)\) must take the column bias's size"):
        grid.point(design)


# grid sweeps read back, no ngspice

TINY = grid.Grid(followers=((1.0, 0.5), (0.42, 0.9)), row_selects=((0.42, 0.15),), biases=((1.0, 3.0),),
                 ibias=(1.2e-6, 1.3e-6, 1.4e-6))


def write_output(deck, name, columns, rows=None):
    """A wrdata file of the deck: its vector names, then one line a point."""
    names = list(columns)
    rows = rows if rows is not None else [" ".join(f"{columns[key][index]:.9g}" for key in names)
                                          for index in range(len(next(iter(columns.values()))))]
    (Path(deck.folder) / name).write_text(" " + "  ".join(names) + "\n" + "".join(f" {row}\n" for row in rows))


def parts_outputs():
    """Every column that a parts deck of TINY writes, with one csb and cdb a bias current."""
    selects = len(TINY.row_selects) * len(TINY.ibias)
    mirrors = len(TINY.biases) * len(TINY.ibias)
    pixels = len(TINY.followers) * len(grid.RESET_LEVELS)
    op = {"sweep": [0.0]}
    op.update({f"select_csb{index}": [1e-16 * (index + 1)] for index in range(selects)})
    for index in range(mirrors):
        op.update({f"mirror_cdb{index}": [2e-16 * (index + 1)], f"mirror_cgg{index}": [3e-15 * (index + 1)],
                   f"mirror_gate{index}": [0.6 + 0.01 * index]})
    drain = grid.MIRROR_VD.values
    levels = list(grid.RESET_LEVELS) * len(TINY.followers)
    return {
        "parts_op.txt": op,
        "parts_select.txt": {"v-sweep": grid.SELECT_VCOL.values,
                             **{f"drop{index}": 0.01 * (index + 1) + 0 * grid.SELECT_VCOL.values
                                for index in range(selects)}},
        "parts_mirror.txt": {"v-sweep": drain, **{f"mirror{index}": TINY.ibias[index % len(TINY.ibias)] * (1 + 0.05 * drain)
                                                  for index in range(mirrors)}},
        "parts_reset.txt": {"sample": list(range(pixels)),
                            "reset_before": levels, "reset_after": [level - 0.07 for level in levels]},
    }


@pytest.fixture
def parts_deck(tmp_path):
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "tt")
    deck = grid.parts_deck(corner, "/kit/sky130.lib.spice", tmp_path, TINY, grid.fixed_devices(pinned_design()["devices"]),
                           2e-12)
    deck.log.write_text("Circuit: parts\n")
    return deck


def write_parts(deck, outputs):
    for name, columns in outputs.items():
        write_output(deck, name, columns)


def test_parts_sweeps_are_read_per_size(parts_deck):
    write_parts(parts_deck, parts_outputs())
    selects, mirrors, reset = grid.parts_sweeps(parts_deck, runner.read_outputs(parts_deck), TINY)
    # the capacitances are taken at the middle bias current
    assert selects[(0.42, 0.15)]["csb"] == 2e-16
    assert [one["ib"] for one in selects[(0.42, 0.15)]["access"]] == list(TINY.ibias)
    assert selects[(0.42, 0.15)]["access"][2]["drop"][0] == pytest.approx(0.03)
    assert mirrors[(1.0, 3.0)]["cdb"] == 4e-16 and mirrors[(1.0, 3.0)]["cgg"] == 6e-15
    assert [one["gate"] for one in mirrors[(1.0, 3.0)]["mirrors"]] == pytest.approx([0.6, 0.61, 0.62])
    assert list(reset) == list(TINY.followers)
    for entry in reset.values():
        assert entry["levels"] == list(grid.RESET_LEVELS)
        assert entry["after"] == pytest.approx([level - 0.07 for level in grid.RESET_LEVELS])


@pytest.mark.parametrize("value", [-1e3, -100.001])
@pytest.mark.parametrize("column", ["reset_before", "reset_after"])
@pytest.mark.parametrize("pixel", [0, len(grid.RESET_LEVELS) * 2 - 1], ids=["first", "last"])
def test_reset_transient_that_was_not_read_is_refused(parts_deck, column, value, pixel):
    outputs = parts_outputs()
    levels = list(outputs["parts_reset.txt"][column])
    levels[pixel] = value
    outputs["parts_reset.txt"][column] = levels
    write_parts(parts_deck, outputs)
    size, level = (("1", "0.5"), "0.4") if pixel == 0 else (("0.42", "0.9"), "1.3")
    with pytest.raises(RunError, match=rf"tt/parts: the pixel reset to {level} V by the {size[0]}/{size[1]} um "
                                       rf"follower was not read before and after RST fell"):
        grid.parts_sweeps(parts_deck, runner.read_outputs(parts_deck), TINY)


def test_reset_at_a_low_level_is_kept(parts_deck):
    outputs = parts_outputs()
    after = list(outputs["parts_reset.txt"]["reset_after"])
    after[0] = -0.5
    outputs["parts_reset.txt"]["reset_after"] = after
    write_parts(parts_deck, outputs)
    _, _, reset = grid.parts_sweeps(parts_deck, runner.read_outputs(parts_deck), TINY)
    assert reset[(1.0, 0.5)]["after"][0] == -0.5


@pytest.mark.parametrize("change, error", [
    (lambda rows: rows[:-1], r"parts_reset\.txt is truncated, 37 rows where the sweep has 38"),
    (lambda rows: rows + [rows[-1]], r"parts_reset\.txt is too long, 39 rows where the sweep has 38"),
    (lambda rows: rows[:5] + [rows[5].replace(" 0.", " 0.x", 1)] + rows[6:], r"parts_reset\.txt line 7 cannot be read"),
    (lambda rows: rows[:5] + [rows[5].rsplit(None, 1)[0]] + rows[6:], r"parts_reset\.txt line 7 has 2 fields, not 3"),
    (lambda rows: [], r"parts_reset\.txt is truncated, 0 rows where the sweep has 38"),
], ids=["one_short", "one_over", "garbled", "short_line", "no_rows"])
def test_parts_output_of_the_wrong_count_or_garbled_is_refused(parts_deck, change, error):
    outputs = parts_outputs()
    write_parts(parts_deck, outputs)
    columns = outputs["parts_reset.txt"]
    rows = [" ".join(f"{columns[key][index]:.9g}" for key in columns) for index in range(len(columns["sample"]))]
    write_output(parts_deck, "parts_reset.txt", columns, change(rows))
    with pytest.raises(RunError, match=rf"tt/parts: .*{error}"):
        runner.read_outputs(parts_deck)


def test_grid_output_without_vector_names_is_refused(tmp_path):
    corner = spec.read_limits(LIMITS).corners[0]
    deck = grid.grid_deck(corner, "/kit/sky130.lib.spice", tmp_path, TINY)
    deck.log.write_text("Circuit: grid\n")
    for name, rows in deck.outputs.items():
        (tmp_path / name).write_text("".join(f" {index} 1e-6 1e-6\n" for index in range(rows + 1)))
    with pytest.raises(RunError, match=r"tt/grid: output .*grid_idvg_0\.txt has no line of vector names"):
        runner.read_outputs(deck)


def test_grid_output_of_another_sweep_is_refused(tmp_path):
    corner = spec.read_limits(LIMITS).corners[0]
    deck = grid.grid_deck(corner, "/kit/sky130.lib.spice", tmp_path, TINY)
    vg = sweeps.FOLLOWER_VG.values
    outputs = {name: {"v-sweep": vg + (0.005 if name == "grid_idvg_3.txt" else 0.0), "id0": 1e-6 + 0 * vg,
                      "id1": 1e-6 + 0 * vg} for name in deck.outputs if name.startswith("grid_idvg_")}
    with pytest.raises(RunError, match=r"tt/grid: grid_idvg_3\.txt was not swept over -1 to 1\.8"):
        grid.grid_sweeps(deck, outputs, TINY)


# grid fits, no ngspice

def committed_sweeps():
    return json.loads((FIT_CASES / "tt_sweeps.json").read_text())


def tail_of(idvg, level=1.2):
    """A further source level from the top one moved up the gate, as a tail sweep of the final deck."""
    top = np.asarray(idvg["id"])[-1]
    steps = round((level - idvg["vs"][-1]) / sweeps.FOLLOWER_VG.step)
    return {"vs": [level], "vg": idvg["vg"], "id": [np.concatenate([np.full(steps, top[0]), top[:-steps]]).tolist()]}


def grid_followers(refused_first=False):
    """The committed grid sweeps with their tails, and a size a millionfold weaker that never reaches Ib."""
    data = committed_sweeps()
    found = {(size["w"], size["l"]): (size["idvg"], tail_of(size["idvg"])) for size in data["grid"]}
    idvg, tail = copy.deepcopy(found[(2.0, 0.9)])
    idvg["id"] = (np.asarray(idvg["id"]) * 1e-6).tolist()
    tail["id"] = (np.asarray(tail["id"]) * 1e-6).tolist()
    weak = {(4.0, 0.9): (idvg, tail)}
    return {**weak, **found} if refused_first else {**found, **weak}


@pytest.mark.parametrize("refused_first", [False, True], ids=["refused_last", "refused_first"])
def test_tail_refusal_stays_in_with_its_message(refused_first):
    corner = spec.read_limits(LIMITS).corners[0]
    entries, refused = grid.fit_tails(grid_followers(refused_first), corner, TINY)
    by_size = {(entry["w"], entry["l"]): entry for entry in entries}
    assert list(by_size) == list(grid_followers(refused_first))
    bad = by_size[(4.0, 0.9)]["tails"]
    assert [law["ib"] for law in bad] == list(TINY.ibias)
    for law in bad:
        assert set(law) == {"ib", "error"}
        assert law["error"].startswith(f"follower 4/0.9 um at {law['ib'] * 1e6:g} uA at tt: the sweep at source 0 V "
                                       f"does not cross Ib")
    assert refused == [law["error"] for law in bad]
    for size in ((0.42, 0.5), (2.0, 0.9)):
        laws = by_size[size]["tails"]
        assert [law["ib"] for law in laws] == list(TINY.ibias)
        for law in laws:
            assert "error" not in law
            assert law["vs"] == list(sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS)
            assert abs(law["worst_gm_id_error"]) <= fits.GM_ID_LIMIT


def test_tail_law_at_a_higher_current_has_a_higher_gate():
    corner = spec.read_limits(LIMITS).corners[0]
    entries, _ = grid.fit_tails(grid_followers(), corner, TINY)
    laws = next(entry for entry in entries if (entry["w"], entry["l"]) == (0.42, 0.5))["tails"]
    for level in range(len(sweeps.SOURCE_LEVELS)):
        gates = [law["vgs_at_ib"][level] for law in laws]
        assert gates == sorted(gates) and len(set(gates)) == len(gates)


def test_chain_refusal_stays_in_with_its_message():
    corner = spec.read_limits(LIMITS).corners[0]
    current = np.asarray(committed_sweeps()["chain"]["i"])
    broken = current.copy()
    broken[3, 4] = -1e-9
    entries, refused = grid.fit_chains({(1.0, 0.5, 0.42, 0.15): broken, (2.0, 0.5, 0.42, 0.15): current}, corner)
    assert entries[0]["follower"] == [1.0, 0.5] and entries[0]["row_select"] == [0.42, 0.15]
    assert refused == [entries[0]["error"]]
    assert entries[0]["error"].startswith("chain of follower 1/0.5 um and row select 0.42/0.15 um at tt: negative "
                                          "current -1e-09 A at vpix 0.06 V, vcol 0.08 V")
    assert "i" not in entries[0] and "error" not in entries[1]


def test_mismatch_spread_is_a_fraction_of_the_mean():
    ratios = {(1.0, 3.0): np.array([0.98, 1.0, 1.02, 1.04]), (2.0, 4.0): np.array([1.01, 0.99])}
    found = grid.fit_mismatch(ratios)
    assert [(entry["w"], entry["l"], entry["pairs"]) for entry in found] == [(1.0, 3.0, 4), (2.0, 4.0, 2)]
    assert found[0]["mean"] == pytest.approx(1.01)
    assert found[0]["sigma"] == pytest.approx(np.std([0.98, 1.0, 1.02, 1.04], ddof=1) / 1.01)
    assert found[1]["sigma"] == pytest.approx(math.sqrt(2e-4) / 1.0)


@pytest.mark.parametrize("value", [0.0, -1e-12, -1.0, math.nan, math.inf])
@pytest.mark.parametrize("size", [(1.0, 3.0), (3.0, 4.0)])
def test_mismatch_refuses_a_ratio_that_is_not_positive(value, size):
    ratios = {(1.0, 3.0): np.array([0.98, 1.0, 1.02]), (3.0, 4.0): np.array([0.99, 1.0, 1.01])}
    ratios[size] = ratios[size].copy()
    ratios[size][1] = value
    with pytest.raises(fits.FitError, match=rf"mismatch of column bias {size[0]:g}/{size[1]:g} um: a ratio is not a "
                                            rf"positive number"):
        grid.fit_mismatch(ratios)


def test_mismatch_keeps_a_small_positive_ratio():
    assert grid.fit_mismatch({(1.0, 3.0): np.array([1e-12, 1.0])})[0]["pairs"] == 2


def test_mismatch_corner_is_the_first_at_the_typical_process():
    limits = spec.read_limits(LIMITS)
    assert grid.mismatch_corner(limits).name == "tt"


# corners and kits

def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="corner 'nocorner' is not in .*tt, ss_hot, ff_cold, sf, fs"):
        run_fit(pinned_design(), LIMITS, corners=["tt", "nocorner"], folder=tmp_path / "fit")
    assert not (tmp_path / "fit").exists()


def test_unknown_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="kit 'nokit' is not known"):
        run_fit(pinned_design(kit="nokit"), limits, folder=tmp_path / "fit")


def test_kit_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="kit 'sky130' is not installed"):
        run_fit(pinned_design(), LIMITS, folder=tmp_path / "fit")


def test_grid_of_a_kit_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="kit 'sky130' is not installed"):
        grid.run_grid("sky130", grid.fixed_devices(pinned_design()["devices"]), spec.read_limits(LIMITS), 2e-12,
                      folder=tmp_path / "grid", progress=None)


def test_grid_size_outside_the_kit_fails(tmp_path):
    outside = grid.Grid(((0.3, 0.5),), ((0.42, 0.15),), ((1.0, 3.0),), (1.3e-6,))
    with pytest.raises(kit.KitError, match="follower grid"):
        grid.run_grid("sky130", grid.fixed_devices(pinned_design()["devices"]), spec.read_limits(LIMITS), 2e-12,
                      outside, folder=tmp_path / "grid", progress=None)
    assert not (tmp_path / "grid").exists()


def test_fit_command_reports_unknown_corner(workdir, capsys):
    write_design(workdir, design_file.DESIGN)
    assert main(["fit", "--corner", "nocorner"]) == 1
    error = capsys.readouterr().err
    assert "corner 'nocorner' is not in" in error
    assert "Traceback" not in error


def test_fit_command_without_a_design_file_fails(workdir, capsys):
    assert main(["fit", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert "design file build/design/readout_slice.json does not exist" in error
    assert "Traceback" not in error


def test_grid_command_reports_unknown_corner(workdir, capsys):
    (workdir / "specs").mkdir()
    shutil.copy(SPEC, workdir / "specs" / SPEC.name)
    assert main(["fit", "--grid", "--corner", "nocorner"]) == 1
    error = capsys.readouterr().err
    assert "corner 'nocorner' is not in" in error
    assert "Traceback" not in error
    assert not grid.FOLDER.exists()


@pytest.mark.parametrize("text, error", [(None, "specification .*nospec.yaml does not exist"),
                                         ("cell: [", "not valid YAML")], ids=["missing", "garbled"])
def test_grid_command_without_a_readable_spec_fails(workdir, capsys, text, error):
    if text is not None:
        (workdir / "nospec.yaml").write_text(text)
    assert main(["fit", "--grid", "--spec", "nospec.yaml"]) == 1
    printed = capsys.readouterr().err
    assert re.search(error, printed), printed
    assert "Traceback" not in printed


# real ngspice runs

def tiny_deck(folder, index):
    text = (f"tiny divider {index}\n"
            "v1 in 0 1\n"
            f"r1 in out {index + 1}k\n"
            "r2 out 0 1k\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "dc v1 0 1 0.1\n"
            "let ratio = v(out)\n"
            "wrdata out.txt ratio\n"
            ".endc\n"
            ".end\n")
    return Deck(f"tiny/{index}", folder / str(index), text, {"out.txt": 11})


@pytest.mark.usefixtures("needs_ngspice")
def test_pool_gives_the_same_results_for_one_and_several_workers(tmp_path):
    lines = []
    alone = runner.run([tiny_deck(tmp_path / "alone", index) for index in range(3)], workers=1, progress=lines.append)
    together = runner.run([tiny_deck(tmp_path / "together", index) for index in range(3)], workers=3)
    assert len(lines) == 3 and all("done in" in line for line in lines)
    assert list(alone) == list(together) == ["tiny/0", "tiny/1", "tiny/2"]
    for name in alone:
        for column, values in alone[name]["out.txt"].items():
            assert np.array_equal(values, together[name]["out.txt"][column])
    assert alone["tiny/2"]["out.txt"]["ratio"][-1] == pytest.approx(0.25)


@pytest.mark.usefixtures("needs_ngspice")
def test_unknown_model_fails_with_the_deck_name(tmp_path):
    text = ("bad model\nvd d 0 1\nxm d d 0 0 sky130_fd_pr__nfet_nokit w=1 l=1\n"
            ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(RunError, match="bad/model: ngspice exited with status"):
        runner.run([Deck("bad/model", tmp_path, text, {"op.txt": 1})], progress=None)


@pytest.mark.usefixtures("needs_ngspice")
def test_error_line_fails_with_the_deck_name(tmp_path):
    text = ("bad vector\nv1 in 0 1\nr1 in 0 1k\n"
            ".control\nset num_threads=1\nop\nwrdata op.txt v(nowhere)\n.endc\n.end\n")
    with pytest.raises(RunError, match=r"bad/vector: ngspice failed, .*deck\.log line \d+: Error"):
        runner.run([Deck("bad/vector", tmp_path, text, {"op.txt": 1})], progress=None)


@pytest.mark.usefixtures("needs_ngspice")
def test_hung_run_fails(tmp_path):
    text = ("slow\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n"
            ".control\nset num_threads=1\ntran 1p 1\n.endc\n.end\n")
    with pytest.raises(RunError, match="slow/rc: ngspice did not finish within 1 s"):
        runner.run([Deck("slow/rc", tmp_path, text, {})], timeout=1, progress=None)


@dataclass
class SliceOutcome:
    results: dict
    refused: list
    table: Path
    grids: dict
    sweeps: dict = field(default_factory=dict)


def reread(deck):
    # the outputs in the run folder belong to today's deck only if the deck there is today's
    assert deck.path.read_text() == deck.text, f"{deck.path} is not the deck of this tree; run 'make slice' again"
    return runner.read_outputs(deck)


def grid_fixed(design):
    return grid.fixed_devices(design["devices"])


@pytest.fixture(scope="module")
def real_fit(slice_fit):
    """The final fit of every corner that make slice made, as doc/fits.rst quotes it, with the grid files it read
    the mux from and its tt sweeps read again from the run folders."""
    folder, design = slice_fit.folder, slice_fit.design
    library = kit.model_library(design["kit"])
    devices, point = design["devices"], design["operating_point"]
    limits = spec.read_limits(LIMITS)
    ccol = mux.column_load(limits)
    grids = {corner.name: grid.load(corner, design["kit"], grid.SEARCH, grid_fixed(design), ccol, folder / "grid")
             for corner in limits.corners}
    refused = [message for result in slice_fit.results.values() for message in result["refused"]]
    outcome = SliceOutcome(slice_fit.results, refused, folder / "results.rst", grids)
    corner = next(one for one in limits.corners if one.name == "tt")
    final = sweeps.final_deck(corner, devices, point, library, folder / "runs" / "tt" / "final")
    mux_deck = sweeps.mux_deck(corner, library, folder / "grid" / "runs" / "tt" / "mux")
    outcome.sweeps["tt"] = {**sweeps.final_sweeps(final, reread(final), corner, devices, point),
                            "mux": sweeps.mux_sweeps(mux_deck, reread(mux_deck), corner)}
    return outcome, folder


def test_real_fit_makes_one_run_per_corner(real_fit):
    outcome, folder = real_fit
    corners = spec.read_limits(LIMITS).corners
    names = ", ".join(corner.name for corner in corners)
    assert f"({names}) in {len(corners)} ngspice runs." in outcome.table.read_text()
    library = kit.model_library("sky130")
    design = design_file.read(ROOT / design_file.DESIGN)
    for corner in corners:
        deck = sweeps.final_deck(corner, design["devices"], design["operating_point"], library,
                                 folder / "runs" / corner.name / "final")
        assert deck.path.read_text() == deck.text, corner.name


def test_real_grid_makes_three_runs_per_corner_and_one_mismatch(real_fit):
    _, folder = real_fit
    corners = spec.read_limits(LIMITS).corners
    runs = {corner.name: sorted(path.parent.name for path in (folder / "grid" / "runs" / corner.name).glob("*/deck.sp"))
            for corner in corners}
    assert runs == {corner.name: ["grid", "mismatch", "mux", "parts"] if corner.name == "tt" else ["grid", "mux", "parts"]
                    for corner in corners}
    assert sum(len(found) for found in runs.values()) == 3 * len(corners) + 1


def listed_misses():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.startswith("abbot-settle:miss:")}


def test_real_grid_refuses_only_listed_follower_sizes(real_fit):
    # every refusal is a grid size with its own miss row, at any corner
    outcome, _ = real_fit
    for name, result in outcome.grids.items():
        for message in result["refused"]:
            size = message.split(" at ")[0]
            assert size.startswith("follower ") and size.endswith(" um"), message
            w, l = size[len("follower "):-len(" um")].split("/")
            assert f"abbot-settle:miss:follower_grid_w{w}_l{l}" in listed_misses(), message
            assert f" at {name}: " in message


def test_real_grid_holds_every_size_of_the_search(real_fit):
    outcome, _ = real_fit
    ibias = list(grid.SEARCH.ibias)
    for name, result in outcome.grids.items():
        assert result["ibias"] == ibias
        assert [(entry["w"], entry["l"]) for entry in result["followers"]] == list(grid.SEARCH.followers), name
        for entry in result["followers"]:
            assert [law["ib"] for law in entry["tails"]] == ibias
            for law in entry["tails"]:
                assert ("error" in law) == (law.get("error") in result["refused"])
        assert [tuple(entry["follower"] + entry["row_select"]) for entry in result["pairs"]] == [
            follower + select for follower, select in grid.SEARCH.pairs()]
        assert all("i" in entry for entry in result["pairs"])
        assert [(entry["w"], entry["l"]) for entry in result["row_selects"]] == list(grid.SEARCH.row_selects)
        assert [(entry["w"], entry["l"]) for entry in result["biases"]] == list(grid.SEARCH.biases)
        for entry in result["row_selects"] + result["biases"]:
            assert [one["ib"] for one in entry.get("access", entry.get("mirrors"))] == ibias
        assert [(entry["w"], entry["l"]) for entry in result["reset"]] == list(grid.SEARCH.followers)
        for entry in result["reset"]:
            assert entry["levels"] == list(grid.RESET_LEVELS)
            # RST falling takes charge off the pixel
            assert all(after < before for before, after in zip(entry["before"], entry["after"])), name


def test_real_mismatch_is_current_and_holds_every_bias_size(slice_fit):
    limits = spec.read_limits(LIMITS)
    found = grid.load_mismatch(limits, "sky130", grid.SEARCH, slice_fit.folder / "grid")
    assert found["corner"] == "tt" and found["pairs"] == grid.MISMATCH_PAIRS
    assert [(entry["w"], entry["l"]) for entry in found["biases"]] == list(grid.SEARCH.biases)
    for entry in found["biases"]:
        assert entry["pairs"] == grid.MISMATCH_PAIRS
        assert 0.9 < entry["mean"] < 1.1
        assert 0 < entry["sigma"] < 0.1
    # a wider device of one length matches better
    sigma = {(entry["w"], entry["l"]): entry["sigma"] for entry in found["biases"]}
    assert sigma[(1.0, 4.0)] > sigma[(3.0, 4.0)]


def test_real_grid_is_refused_for_another_search(slice_fit):
    corner = spec.read_limits(LIMITS).corners[0]
    other = grid.Grid(grid.SEARCH.followers[:-1], grid.SEARCH.row_selects, grid.SEARCH.biases, grid.SEARCH.ibias)
    with pytest.raises(StaleFit, match=r"tt\.json: deck grid differs.*deck parts differs.*made at other sizes: search"):
        grid.load(corner, "sky130", other, grid_fixed(slice_fit.design), mux.column_load(spec.read_limits(LIMITS)),
                  slice_fit.folder / "grid")


def without_commit(text):
    return re.sub(r"(?m)^Made at commit .*? from ", "Made at commit (any) from ", text)


def test_real_results_table_is_the_one_the_documents_quote(real_fit):
    # the copy names the commit it was made at, which is older than the one it is committed in
    outcome, _ = real_fit
    assert without_commit(outcome.table.read_text()) == without_commit((ROOT / "doc" / "fit_results.rst").read_text()), (
        "doc/fit_results.rst differs from the table of this run; copy build/fit/results.rst over it after "
        "abbot-settle fit")
    assert re.search(r"(?m)^Made at commit [0-9a-f]{7,} from ", (ROOT / "doc" / "fit_results.rst").read_text())


def test_real_tt_grid_shares_the_final_tail_law(real_fit, slice_fit):
    # The grid's follower of the design's size at the design's current gets the final fit's tail law. Its deck
    # is another circuit, which moves the sweep a little, hence 1% and not rounding.
    outcome, _ = real_fit
    design = slice_fit.design
    follower, ibias = design["devices"]["follower"], design["operating_point"]["ibias"]
    entry = next(one for one in outcome.grids["tt"]["followers"] if (one["w"], one["l"]) == (follower["w"], follower["l"]))
    law = next(one for one in entry["tails"] if one["ib"] == ibias)
    final = outcome.results["tt"]["follower"]["weak_inversion"]
    assert law["vs"] == final["vs"] == list(sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS)
    for key in ("n", "specific_current", "vgs_at_ib", "gm_id_at_ib"):
        assert law[key] == pytest.approx(final[key], rel=1e-2), key


def test_real_tt_sweeps_make_sense(real_fit, slice_fit):
    outcome, _ = real_fit
    data = outcome.sweeps["tt"]
    result = outcome.results["tt"]
    ib = slice_fit.design["operating_point"]["ibias"]

    # follower near Ib in weak or moderate inversion, source pulled up by the body
    idvg = data["follower_idvg"]
    assert idvg["id"].shape == (3, sweeps.FOLLOWER_VG.points)
    gates = []
    for index, (level, current) in enumerate(zip(idvg["vs"], idvg["id"])):
        rising = current > 1e-11
        gate = np.interp(math.log(ib), np.log(current[rising]), idvg["vg"][rising])
        slope = np.gradient(np.log(current[rising]), idvg["vg"][rising])
        gates.append(gate - level)
        gm_id = np.interp(gate, idvg["vg"][rising], slope)
        assert 15 < gm_id < 28
        assert gm_id == pytest.approx(result["follower"]["weak_inversion"]["gm_id_at_ib"][index], rel=0.03)
        # the sweep starts at the leakage floor, below weak inversion
        assert current[0] < ib * 1e-4
    assert -0.35 < gates[0] < -0.15
    assert gates[0] < gates[1] < gates[2]
    tail = data["follower_tail_idvg"]
    assert tail["vs"].tolist() == list(sweeps.TAIL_LEVELS)
    assert np.interp(math.log(ib), np.log(tail["id"][0][tail["id"][0] > 1e-11]),
                     tail["vg"][tail["id"][0] > 1e-11]) - sweeps.TAIL_LEVELS[0] > gates[2]

    # Id against Vds at each level, at the gates for Ib and for the start of settling
    start = result["settling_start_current"]
    assert start == pytest.approx(settling_start(data["chain"], slice_fit.design["operating_point"]["vpix_max"]))
    assert [(entry["vs"], entry["point"]) for entry in data["follower_idvd"]] == [
        (level, point) for level in sweeps.SOURCE_LEVELS for point in sweeps.FOLLOWER_POINTS]
    reached = 0
    for entry in data["follower_idvd"]:
        top = idvg["id"][sweeps.SOURCE_LEVELS.index(entry["vs"])].max()
        if entry["point"] == "settled":
            target = ib
        elif top > start:
            target = start
            reached += 1
        else:
            # a follower that falls short of the start current takes the sweep's top gate
            assert entry["vg"] == sweeps.FOLLOWER_VG.stop
            target = top
        assert np.interp(1.8 - entry["vs"], entry["vds"], entry["id"]) == pytest.approx(target, rel=0.02)
    assert reached >= 2
    bias = data["bias_idvd"]
    assert np.interp(0.5, bias["vds"], bias["id"]) == pytest.approx(ib, rel=0.01)
    assert 0.4 < bias["vg"] < 0.9

    access = data["row_select_ra"]["vds"] / data["row_select_ra"]["id"]
    assert np.all(np.diff(access) > 0)
    assert access.max() == pytest.approx(result["row_select"]["ra"])
    assert 1e3 < access.max() < 1e5

    for role, entry in data["capacitance"].items():
        assert entry["cgg"][1] / entry["cgg"][0] == pytest.approx(2, rel=0.1), role

    chain = data["chain"]["i"]
    assert chain.shape == (sweeps.CHAIN_VPIX.points, sweeps.CHAIN_VCOL.points)
    assert chain.min() > -1e-12
    assert np.all(np.diff(chain[:, 0]) > 0)
    assert np.all(np.diff(chain[-1, :30]) < 0)

    mux_sweeps = data["mux"]
    assert np.array_equal(mux_sweeps["levels_v"], sweeps.MUX_LEVELS.values)
    nfet = {entry["w"]: entry for entry in mux_sweeps["nfet"]["widths"]}
    pfet = {entry["w"]: entry for entry in mux_sweeps["pfet"]["widths"]}
    assert list(nfet) == list(sweeps.MUX_NFET_WIDTHS) and list(pfet) == list(sweeps.MUX_PFET_WIDTHS)
    # the nfet conducts least at the top of the levels and the pfet at the bottom
    assert np.all(np.diff(nfet[0.84]["conductance_s"]) < 0)
    assert np.all(np.diff(pfet[2.5]["conductance_s"][8:]) > 0)
    assert 1e3 < 1 / nfet[0.84]["conductance_s"][0] < 1e4
    # charge, overlap and capacitance scale with width
    for entries, small, large in ((nfet, 0.42, 0.84), (pfet, 0.75, 1.5)):
        for key in ("released_charge_c", "off_capacitance_f", "on_capacitance_f"):
            ratio = np.asarray(entries[large][key]) / np.asarray(entries[small][key])
            assert np.all((ratio > 1.7) & (ratio < 2.3)), key
        assert entries[large]["overlap_f"] / entries[small]["overlap_f"] == pytest.approx(2, rel=0.15)
    assert max(max(entry["released_charge_c"]) for entry in nfet.values()) < 0
    assert min(min(entry["released_charge_c"]) for entry in pfet.values()) > 0
    for entries, kind in ((nfet, "nfet"), (pfet, "pfet")):
        for w, entry in entries.items():
            assert (entry["noise"] is None) == (w not in sweeps.MUX_NOISE_WIDTHS[kind])
            if entry["noise"] is not None:
                assert entry["noise"]["region"] == "triode"
                assert entry["noise"]["gds"] > 0

    regions = {role: entry["region"] for role, entry in data["noise"].items()}
    assert regions == {"follower": "saturation", "row_select": "triode", "reset": "triode",
                       "column_bias": "saturation", "bias_reference": "saturation"}
    follower = data["noise"]["follower"]
    white = np.median(follower["sid"][(follower["f"] > 1e8) & (follower["f"] < 2e9)])
    assert 0.6 < white / (4 * BOLTZMANN * 300.15 * follower["gm"]) < 1.4
    assert follower["sid"][0] > 100 * white


def test_real_tt_fit_is_written(real_fit, slice_fit):
    outcome, folder = real_fit
    design = slice_fit.design
    written = json.loads((folder / "tt.json").read_text())
    assert written["refused"] == [message for message in outcome.refused if " at tt:" in message]
    for key in ("corner", "process", "temp", "vdd", "provenance", "ib", "vpix", "settling_start_current", "follower",
                "column_bias", "row_select", "capacitance", "chain", "noise", "mux"):
        assert key in written
    assert "grid" not in written
    assert written["ib"] == design["operating_point"]["ibias"]
    assert written["vpix"] == design["operating_point"]["vpix_max"]
    follower = design["devices"]["follower"]
    assert written["provenance"]["sizes"]["follower"] == {"w": follower["w"], "l": follower["l"]}
    assert set(written["provenance"]["sizes"]) == set(sweeps.SLICE_ROLES) | {"mux"}
    assert set(written["provenance"]["decks"]) == {"final", "mux"}
    assert written["provenance"]["operating_point"] == {key: design["operating_point"][key]
                                                        for key in ("ibias", "vpix_max")}

    # the mux fit is the grid file's, made from the same mux deck
    grid_file = json.loads((folder / "grid" / "tt.json").read_text())
    assert written["mux"] == grid_file["mux"]
    assert written["provenance"]["decks"]["mux"] == grid_file["provenance"]["decks"]["mux"]
    mux_fit = written["mux"]
    assert list(mux_fit) == ["length_um", "levels_v", "nfet", "pfet", "inverter"]
    assert mux_fit["length_um"] == 0.35
    assert len(mux_fit["levels_v"]) == 49 and mux_fit["levels_v"][0] == 0.0
    assert mux_fit["levels_v"][-1] == pytest.approx(1.2)
    for kind, widths in (("nfet", sweeps.MUX_NFET_WIDTHS), ("pfet", sweeps.MUX_PFET_WIDTHS)):
        assert mux_fit[kind]["model"] == f"sky130_fd_pr__{kind}_01v8_lvt"
        assert [entry["w"] for entry in mux_fit[kind]["widths"]] == list(widths)
        for entry in mux_fit[kind]["widths"]:
            assert list(entry) == ["w", "conductance_s", "released_charge_c", "overlap_f", "off_capacitance_f",
                                   "on_capacitance_f", "noise"]
            assert all(len(entry[key]) == 49 for key in fits.MUX_PER_LEVEL)
            assert isinstance(entry["overlap_f"], float)
    assert written["provenance"]["format"] == store.FORMAT
    assert not list(folder.glob("*.tmp")) and not list((folder / "grid").glob("*.tmp"))


def test_real_tt_laws_hold_in_their_regions(real_fit):
    outcome, _ = real_fit
    follower = outcome.results["tt"]["follower"]
    weak, strong = follower["weak_inversion"], follower["strong_inversion"]
    assert abs(weak["worst_gm_id_error"]) <= fits.GM_ID_LIMIT
    assert weak["worst_residual"] <= fits.LAW_RESIDUAL_LIMIT
    # the body effect: the slope factor falls as the source rises over the source levels
    assert weak["n"][0] > weak["n"][1] > weak["n"][2] > 1
    # Ib lies in weak or moderate inversion at every level
    assert all(0.1 < coefficient < 10 for coefficient in weak["ic_at_ib"])
    assert strong["residual"] <= fits.LAW_RESIDUAL_LIMIT
    assert strong["ic_low"] > 1
    assert strong["eta"] > 0


def test_real_tt_lambda_f_is_undefined_only_at_the_settled_point(real_fit):
    outcome, _ = real_fit
    entries = outcome.results["tt"]["follower"]["drain"]["lambda_f"]
    assert len(entries) == len(sweeps.SOURCE_LEVELS) * len(sweeps.FOLLOWER_POINTS)
    for entry in entries:
        if entry["point"] == "settled":
            assert entry["lambda_f"] is None
            assert entry["undefined"]
        else:
            assert 0 < entry["lambda_f"] < 1
            assert entry["window"][0] <= entry["vds"] <= entry["window"][1]


def test_real_fit_refuses_nothing(real_fit):
    outcome, _ = real_fit
    assert outcome.refused == []


def test_real_tt_results_table(real_fit):
    outcome, folder = real_fit
    text = outcome.table.read_text()
    assert outcome.table == folder / "results.rst"
    assert text.startswith(".. generated by abbot-settle fit")
    assert re.search(r"Made at commit \S+( with uncommitted changes)? from 5 corners of readout_slice.limits.toml "
                     r"\(tt, ss_hot, ff_cold, sf, fs\) in 5 ngspice runs\.", text)
    assert text.endswith("Refusals:\n\n* none\n")
    strong = outcome.results["tt"]["follower"]["strong_inversion"]
    assert f"{strong['gamma']:.3f} (inside 1 to 2)" in text
    resistance, level = table.worst_resistance(outcome.results["tt"]["mux"], 0.84, 2.5)
    assert f"{resistance / 1e3:.2f} at {level:.3g} V" in text


# a fit read by a later stage

@pytest.fixture
def tt_stage(real_fit, slice_fit):
    """A later stage's view of the real fit: the tt corner, the design it was made at and the fit folder."""
    return spec.read_limits(LIMITS).corners[0], copy.deepcopy(slice_fit.design), real_fit[1]


def test_fit_is_refused_at_other_sizes(tt_stage):
    corner, design, folder = tt_stage
    load(corner, design, folder)
    width = design["devices"]["follower"]["w"]
    design["devices"]["follower"]["w"] = 4.0
    with pytest.raises(StaleFit, match=rf"tt\.json: .*made at other sizes: follower w {width:g} um in the file, 4 um"):
        load(corner, design, folder)


def test_fit_is_refused_at_another_pixel_level(tt_stage):
    corner, design, folder = tt_stage
    level = design["operating_point"]["vpix_max"]
    design["operating_point"]["vpix_max"] = level + 0.01
    with pytest.raises(StaleFit, match=r"tt\.json: deck final differs.*made at another operating point: vpix_max "):
        load(corner, design, folder)


def test_fit_stays_current_at_another_reset_level(tt_stage):
    # the final deck holds the pixel at vpix_max, so vrst takes no part in it
    corner, design, folder = tt_stage
    design["operating_point"]["vrst"] += 0.05
    assert load(corner, design, folder)["corner"] == "tt"


def test_fit_is_refused_after_a_sweep_changes(tt_stage, monkeypatch):
    corner, design, folder = tt_stage
    monkeypatch.setattr(sweeps, "FOLLOWER_VG", sweeps.Sweep(-0.5, 1.8, 0.005))
    with pytest.raises(StaleFit, match=r"deck final differs.*sweep follower_vg differs"):
        load(corner, design, folder)


def test_fit_is_refused_after_a_model_file_changes(tt_stage, monkeypatch):
    corner, design, folder = tt_stage
    hashes = store.model_hashes

    def edited(library, section):
        found = hashes(library, section)
        found["continuous/models_fet.spice"] = "0" * 64
        return found

    monkeypatch.setattr(store, "model_hashes", edited)
    with pytest.raises(StaleFit, match="made from other model files: continuous/models_fet.spice changed"):
        load(corner, design, folder)


def committed_corner(tail=False):
    from abbot_settle.spec import Corner
    sweeps_case = committed_sweeps()
    corner = Corner(sweeps_case["corner"], sweeps_case["process"], sweeps_case["vdd"], sweeps_case["temp"])
    devices = {role: {"model": "", **size} for role, size in sweeps_case["sizes"].items()}
    point = {"ibias": sweeps_case["ib"], "vpix_max": sweeps_case["vpix"], "vrst": sweeps_case["vpix"] + 0.2}
    if tail:
        sweeps_case["follower_tail_idvg"] = tail_of(sweeps_case["follower_idvg"])
    return corner, sweeps_case, devices, point


def committed_mux_sweeps():
    return json.loads((FIT_CASES / "tt_mux_sweeps.json").read_text())


@pytest.fixture(scope="module")
def committed_mux():
    """The mux fit of the committed tt sweeps, as a grid file holds it."""
    data = committed_mux_sweeps()
    return fits.fit_mux(data, data["corner"], data["temp"])


def test_follower_range_ends_at_the_chain_current():
    corner, data, devices, point = committed_corner()
    result, _ = fit_corner(corner, data, devices, point)
    start = np.interp(point["vpix_max"], data["chain"]["vpix"], np.asarray(data["chain"]["i"])[:, 0])
    assert result["settling_start_current"] == pytest.approx(start)
    assert result["follower"]["strong_inversion"]["top"] == pytest.approx(start)
    assert result["vpix"] == point["vpix_max"] and result["ib"] == point["ibias"]


def test_settling_starts_at_the_maximum_pixel_level_not_the_reset_level():
    corner, data, devices, point = committed_corner()
    higher = {**point, "vrst": point["vrst"] + 0.3}
    assert fit_corner(corner, data, devices, higher)[0]["settling_start_current"] == pytest.approx(
        fit_corner(corner, data, devices, point)[0]["settling_start_current"])
    lower = {**point, "vpix_max": point["vpix_max"] - 0.1}
    assert fit_corner(corner, data, devices, lower)[0]["settling_start_current"] < settling_start(
        data["chain"], point["vpix_max"])


def test_point_without_its_pixel_level_fails():
    corner, data, devices, point = committed_corner()
    del point["vpix_max"]
    with pytest.raises(KeyError, match="vpix_max"):
        fit_corner(corner, data, devices, point)


def test_tail_levels_join_the_tail_law():
    corner, data, devices, point = committed_corner(tail=True)
    result, refused = fit_corner(corner, data, devices, point)
    assert refused == ["mux at tt: not fitted, since the grid file holds no mux fit"]
    assert result["follower"]["weak_inversion"]["vs"] == list(sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS)
    assert result["follower"]["strong_inversion"]["vs"] == list(sweeps.SOURCE_LEVELS)


def start_current_at(data, point, factor):
    """The committed chain scaled so that settling starts at factor times Ib."""
    start = settling_start(data["chain"], point["vpix_max"])
    data["chain"]["i"] = (np.asarray(data["chain"]["i"]) * factor * point["ibias"] / start).tolist()


@pytest.mark.parametrize("factor, reason", [
    (1.5, "fewer than two source levels reach from IC 1 up to the start of settling at 1.95e-06 A"),
    (1.0, "the current at the start of settling, 1.3e-06 A, is not above Ib = 1.3e-06 A"),
    (0.9, "the current at the start of settling, 1.17e-06 A, is not above Ib = 1.3e-06 A"),
], ids=["strong_range_short", "start_at_ib", "start_below_ib"])
def test_refused_strong_law_keeps_the_tail_law_alone(factor, reason, committed_mux):
    corner, data, devices, point = committed_corner(tail=True)
    start_current_at(data, point, factor)
    result, refused = fit_corner(corner, data, devices, point, committed_mux)
    assert refused == [f"follower at tt: {reason}"]
    assert list(result["follower"]) == ["weak_inversion", "drain"]
    weak = result["follower"]["weak_inversion"]
    assert weak["vs"] == list(sweeps.SOURCE_LEVELS + sweeps.TAIL_LEVELS)
    assert abs(weak["worst_gm_id_error"]) <= fits.GM_ID_LIMIT


def test_start_just_above_ib_is_not_refused_for_the_start():
    corner, data, devices, point = committed_corner(tail=True)
    start_current_at(data, point, 1.001)
    _, refused = fit_corner(corner, data, devices, point)
    assert not any("is not above Ib" in message for message in refused)


def test_refused_strong_law_without_tail_sweeps_keeps_the_tail_law_of_the_main_levels(committed_mux):
    # without its tail sweeps the follower keeps the tail law over the main source levels once the
    # strong-inversion law is refused
    corner, data, devices, point = committed_corner()
    start_current_at(data, point, 1.5)
    data.pop("follower_tail_idvg", None)
    result, refused = fit_corner(corner, data, devices, point, committed_mux)
    assert refused == ["follower at tt: fewer than two source levels reach from IC 1 up to the start of settling "
                       "at 1.95e-06 A"]
    assert sorted(result["follower"]) == ["drain", "weak_inversion"]
    assert result["follower"]["weak_inversion"]["vs"] == list(data["follower_idvg"]["vs"])


def test_follower_is_not_fitted_without_its_chain_current():
    corner, data, devices, point = committed_corner(tail=True)
    data["chain"]["i"][0][0] = float("nan")
    result, refused = fit_corner(corner, data, devices, point)
    assert "weak_inversion" not in result["follower"]
    assert any(message.startswith("follower at tt: not fitted") for message in refused)


def test_unreadable_drain_sweep_is_refused_and_the_rest_kept(committed_mux):
    corner, data, devices, point = committed_corner()
    data["follower_idvd"][0]["id"][3] = float("nan")
    result, refused = fit_corner(corner, data, devices, point, committed_mux)
    assert refused == ["follower (settled point, source 0 V) at tt: id holds NaN or infinity"]
    assert len(result["follower"]["drain"]["lambda_f"]) == len(data["follower_idvd"]) - 1


def test_given_mux_fit_is_stored(committed_mux):
    corner, data, devices, point = committed_corner()
    result, refused = fit_corner(corner, data, devices, point, committed_mux)
    assert refused == []
    assert result["mux"] == committed_mux
    assert [entry["w"] for entry in result["mux"]["pfet"]["widths"]] == list(sweeps.MUX_PFET_WIDTHS)


def test_missing_mux_fit_is_refused():
    corner, data, devices, point = committed_corner()
    result, refused = fit_corner(corner, data, devices, point)
    assert "mux" not in result
    assert refused == ["mux at tt: not fitted, since the grid file holds no mux fit"]


# the fit and grid commands, with the committed tt sweeps in place of ngspice

def grid_parts(data):
    """Parts sweeps of one row select and one bias size, at every grid current, from the committed sweeps."""
    bias = data["bias_idvd"]
    selects = {(0.42, 0.15): {"csb": 1e-16, "access": [{"ib": ib, "levels": grid.SELECT_VCOL.values,
                                                         "drop": 0.01 + 0 * grid.SELECT_VCOL.values}
                                                        for ib in grid.SEARCH.ibias]}}
    mirrors = {(2.0, 4.0): {"cdb": 1e-15, "cgg": 1e-14, "mirrors": [
        {"ib": ib, "gate": bias["vg"], "vds": np.asarray(bias["vds"]), "id": np.asarray(bias["id"]) * ib / data["ib"]}
        for ib in grid.SEARCH.ibias]}}
    reset = {(2.0, 0.5): {"levels": list(grid.RESET_LEVELS), "before": list(grid.RESET_LEVELS),
                          "after": [level - 0.07 for level in grid.RESET_LEVELS]}}
    return selects, mirrors, reset


@pytest.fixture
def stubbed_runs(workdir, monkeypatch):
    """The fit and grid stages with the committed tt sweeps in place of ngspice, in a scratch directory with the
    specification and the pinned design file."""
    (workdir / "specs").mkdir()
    shutil.copy(SPEC, workdir / "specs" / SPEC.name)
    write_design(workdir, design_file.DESIGN)
    _, data, _, _ = committed_corner(tail=True)
    choice = {"broken_chain": False, "broken_mux": False, "ratio": 1.0, "ran": []}

    def run(decks, **options):
        decks = list(decks)
        choice["ran"].append([deck.name for deck in decks])
        return {deck.name: {} for deck in decks}

    def final(*arguments):
        found = copy.deepcopy(data)
        if choice["broken_chain"]:
            found["chain"]["i"][0][0] = float("nan")
        return found

    def mux_sweeps(*arguments):
        found = committed_mux_sweeps()
        if choice["broken_mux"]:
            found["nfet"]["widths"][2]["released_charge_c"][5] *= -1
        return found

    def mismatch(deck, outputs, grid_searched):
        ratios = {size: np.linspace(0.97, 1.03, grid.MISMATCH_PAIRS) for size in grid_searched.biases}
        ratios[grid_searched.biases[-1]][0] = choice["ratio"]
        return ratios

    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(sweeps, "final_sweeps", final)
    monkeypatch.setattr(sweeps, "mux_sweeps", mux_sweeps)
    monkeypatch.setattr(grid, "grid_sweeps", lambda *arguments: (dict(list(grid_followers().items())[:2]), {}))
    monkeypatch.setattr(grid, "parts_sweeps", lambda *arguments: grid_parts(data))
    monkeypatch.setattr(grid, "mismatch_sweeps", mismatch)
    return choice


def test_grid_command_runs_three_decks_a_corner_and_the_mismatch(stubbed_runs, capsys):
    status = main(["fit", "--grid", "--corner", "sf", "tt"])
    printed = capsys.readouterr()
    assert status == 0
    assert stubbed_runs["ran"] == [["sf/grid", "sf/parts", "sf/mux", "tt/grid", "tt/parts", "tt/mux", "tt/mismatch"]]
    assert "7 ngspice runs" in printed.out
    assert printed.err == ""
    for name in ("sf.json", "tt.json", "mismatch.json"):
        assert f"wrote {grid.FOLDER / name}" in printed.out
    written = json.loads((grid.FOLDER / "sf.json").read_text())
    assert written["refused"] == []
    assert [(entry["w"], entry["l"]) for entry in written["followers"]] == [(0.42, 0.5), (2.0, 0.9)]
    assert "mux" in written
    mismatch = json.loads((grid.FOLDER / "mismatch.json").read_text())
    assert mismatch["corner"] == "tt" and len(mismatch["biases"]) == len(grid.SEARCH.biases)


def test_grid_refusal_is_printed_and_the_point_left_out(stubbed_runs, capsys, monkeypatch):
    monkeypatch.setattr(grid, "grid_sweeps", lambda *arguments: (grid_followers(), {}))
    status = main(["fit", "--grid", "--corner", "tt"])
    printed = capsys.readouterr()
    written = json.loads((grid.FOLDER / "tt.json").read_text())
    assert status == 0
    assert "4 ngspice runs" in printed.out
    assert len(written["refused"]) == len(grid.SEARCH.ibias)
    assert [message.split(": ", 1)[0] for message in written["refused"]] == [
        f"follower 4/0.9 um at {ib * 1e6:g} uA at tt" for ib in grid.SEARCH.ibias]
    assert all(": the sweep at source 0 V does not cross Ib" in message for message in written["refused"])
    assert printed.err == "".join(f"abbot-settle: grid point left out: {message}\n" for message in written["refused"])


def test_refused_mux_stays_out_of_the_grid_and_the_final_fit(stubbed_runs, capsys):
    stubbed_runs["broken_mux"] = True
    assert main(["fit", "--grid", "--corner", "tt"]) == 0
    written = json.loads((grid.FOLDER / "tt.json").read_text())
    message = ("mux nfet 0.63 um at tt: released charge 2.31e-15 C at 0.125 V, where the nfet must give a negative "
               "charge")
    assert "mux" not in written and written["refused"] == [message]
    assert capsys.readouterr().err == f"abbot-settle: grid point left out: {message}\n"

    assert main(["fit", "--corner", "tt"]) == 1
    final = json.loads(Path("build/fit/tt.json").read_text())
    assert "mux" not in final
    assert final["refused"] == [f"mux at tt: not fitted, since its grid file was refused (build/fit/grid/tt.json: no mux "
                                f"fit at tt (refused: {message}))"]
    assert "abbot-settle: fit refused: mux at tt: not fitted" in capsys.readouterr().err


@pytest.mark.parametrize("ratio", [0.0, -0.01])
def test_grid_command_fails_on_a_mismatch_ratio_that_is_not_positive(stubbed_runs, capsys, ratio):
    stubbed_runs["ratio"] = ratio
    assert main(["fit", "--grid", "--corner", "tt"]) == 1
    assert capsys.readouterr().err == ("abbot-settle: fit: mismatch of column bias 3/4 um: a ratio is not a positive "
                                       "number\n")
    assert not (grid.FOLDER / "mismatch.json").exists()


def test_fit_command_copies_the_mux_fit_of_the_grid(stubbed_runs, capsys):
    assert main(["fit", "--grid", "--corner", "tt"]) == 0
    capsys.readouterr()
    status = main(["fit", "--corner", "tt"])
    printed = capsys.readouterr()
    assert status == 0 and printed.err == ""
    assert stubbed_runs["ran"][-1] == ["tt/final"]
    assert "1 ngspice runs" in printed.out
    final = json.loads(Path("build/fit/tt.json").read_text())
    assert final["refused"] == []
    assert final["mux"] == json.loads((grid.FOLDER / "tt.json").read_text())["mux"]


def test_fit_without_a_grid_file_refuses_the_mux(stubbed_runs, capsys):
    outcome = run_fit(design_file.read(), corners=["tt", "sf"], progress=None)
    assert outcome.runs == 2
    assert outcome.refused == [f"mux at {name}: not fitted, since its grid file was refused (build/fit/grid/{name}.json: "
                               f"no such fit file; run 'abbot-settle fit')" for name in ("tt", "sf")]
    assert all("mux" not in result for result in outcome.results.values())


def test_refusal_at_the_design_sizes_sets_the_fit_command_status(stubbed_runs, capsys):
    assert main(["fit", "--grid", "--corner", "tt"]) == 0
    capsys.readouterr()
    stubbed_runs["broken_chain"] = True
    status = main(["fit", "--corner", "tt"])
    printed = capsys.readouterr()
    written = json.loads(Path("build/fit/tt.json").read_text())
    assert status == 1
    assert written["refused"]
    for message in written["refused"]:
        assert f"abbot-settle: fit refused: {message}\n" in printed.err
    assert "follower not fitted" in printed.out


def test_fit_of_another_kit_than_the_limits_is_refused(stubbed_runs):
    limits = Path("limits.toml")
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "other"'))
    with pytest.raises(spec.SpecError, match="the design's kit 'sky130' differs from .*'other'"):
        run_fit(design_file.read(), limits, progress=None)
    assert stubbed_runs["ran"] == []


def cells_per_row(text):
    """The number of cells of every row of every list table, one list a table."""
    tables = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            tables.append([])
        elif line.startswith("   * - "):
            tables[-1].append(1)
        elif line.startswith("     - "):
            tables[-1][-1] += 1
    return tables


def test_results_table_names_each_refusal():
    corner, data, devices, point = committed_corner()
    data["chain"]["i"][0][0] = float("nan")
    result, refused = fit_corner(corner, data, devices, point)
    result["refused"] = refused
    text = table.render({"tt": result}, spec.read_limits(LIMITS), 2, "0123abc")
    for rows in cells_per_row(text):
        assert len(set(rows)) == 1, rows

    assert "Made at commit 0123abc from 1 corners of readout_slice.limits.toml (tt) in 2 ngspice runs." in text
    assert "   * - tt\n     - refused\n" in text
    assert "   * - tt\n     - refused\n     - refused\n     - refused\n     - refused\n" in text
    for message in refused:
        assert f"* {message}" in text
    assert "(limit 5%)" in text and "(limit 0.02)" in text and "(limit 0.1)" in text


def test_results_table_of_the_committed_mux(committed_mux):
    corner, data, devices, point = committed_corner()
    result, _ = fit_corner(corner, data, devices, point, committed_mux)
    result["refused"] = []
    text = table.render({"tt": result}, spec.read_limits(LIMITS), 3, "0123abc")
    mux = result["mux"]
    for rows in cells_per_row(text):
        assert len(set(rows)) == 1, rows

    # the worst pair resistance against a plain search of the levels in the window
    nfet = next(entry for entry in mux["nfet"]["widths"] if entry["w"] == 0.84)
    pfet = next(entry for entry in mux["pfet"]["widths"] if entry["w"] == 2.5)
    pairs = [(1 / (n + p), level) for n, p, level in zip(nfet["conductance_s"], pfet["conductance_s"], mux["levels_v"])
             if 0.15 - 1e-9 <= level <= 0.95 + 1e-9]
    resistance, level = max(pairs)
    assert table.worst_resistance(mux, 0.84, 2.5) == (pytest.approx(resistance), pytest.approx(level))
    assert f"{resistance / 1e3:.2f} at {level:.3g} V" in text

    charges = ", ".join(f"{1e15 * nfet['released_charge_c'][index]:.3f}" for index in (6, 22, 38))
    assert f"     - nfet 0.84\n     - {charges}\n" in text
    assert f"     - {nfet['noise']['thermal_factor']:.3f}\n" in text
    assert "     - nfet 0.42\n" in text and "not swept" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_resistance_in_either_order(order):
    # unequal resistances inside the window in either order, and higher ones outside it at both ends
    levels = [0.1, 0.2, 0.5, 0.9, 1.0]
    nfet = [1e-6] + [2e-4, 1e-3, 1e-4][::order] + [1e-6]
    mux = {"levels_v": levels, "nfet": {"widths": [{"w": 1.0, "conductance_s": nfet}]},
           "pfet": {"widths": [{"w": 2.0, "conductance_s": [1e-6, 0.0, 0.0, 0.0, 1e-6]}]}}
    resistance, level = table.worst_resistance(mux, 1.0, 2.0)
    assert resistance == pytest.approx(1e4)
    assert level == (0.9 if order == 1 else 0.2)


# the commit a table names

def git(folder, *arguments):
    environment = {**os.environ, "GIT_AUTHOR_NAME": "abbot", "GIT_AUTHOR_EMAIL": "abbot@localhost",
                   "GIT_COMMITTER_NAME": "abbot", "GIT_COMMITTER_EMAIL": "abbot@localhost"}
    return subprocess.run(["git", *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_table_names_the_commit_and_uncommitted_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("one\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "one")
    head = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert table.checkout_commit(tmp_path) == head
    # a file that git does not track leaves the commit as it is; a changed tracked file marks it
    (tmp_path / "notes.txt").write_text("untracked\n")
    assert table.checkout_commit(tmp_path) == head
    (tmp_path / "deck.sp").write_text("two\n")
    assert table.checkout_commit(tmp_path) == f"{head} with uncommitted changes"


def test_table_outside_a_checkout_says_so(tmp_path):
    assert table.checkout_commit(tmp_path) == "no commit, outside a git checkout"
