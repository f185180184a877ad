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
from abbot_settle import kit, size, spec
from abbot_settle.cli import main
from abbot_settle.fit import fit_corner, fits, load, run_fit, runner, store, sweeps, table
from abbot_settle.fit.runner import Deck, RunError
from abbot_settle.fit.store import StaleFit
from conftest import LIMITS, ROOT

SPEC = ROOT / "specs" / "readout_slice.yaml"
BOLTZMANN = 1.380649e-23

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
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        design = size.build(spec.read(SPEC))
    design.update(changes)
    return design_file.write(design, folder / path)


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
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        checked = spec.read(SPEC)
    deck = sweeps.final_deck(corner, checked.devices, checked.operating_point, "/kit/sky130.lib.spice", "unused")
    lines = deck.text.splitlines()
    assert lines[0].startswith("abbot-settle fit final sweeps, corner ss_hot")
    assert lines[1] == ".lib /kit/sky130.lib.spice ss"
    assert lines[2] == ".temp 85"
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    written = {line.split()[1] for line in lines if line.startswith("wrdata ")}
    assert written == set(deck.outputs)
    assert deck.outputs["chain.txt"] == sweeps.CHAIN_VPIX.points * sweeps.CHAIN_VCOL.points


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


def test_grid_deck_covers_both_length_bins():
    corner = spec.read_limits(LIMITS).corners[0]
    deck = sweeps.grid_deck(corner, "sky130_fd_pr__nfet_03v3_nvt", "/kit/sky130.lib.spice", "unused")
    instances = [line for line in deck.text.splitlines() if line.startswith("xfollower")]
    assert len(instances) == len(sweeps.GRID_WIDTHS) * len(sweeps.GRID_LENGTHS)
    assert any("w=0.42 l=0.5 " in line for line in instances)
    assert any("w=4 l=0.9 " in line for line in instances)


# corners and kits

def test_unknown_corner_fails(tmp_path):
    design = write_design(tmp_path)
    with pytest.raises(spec.SpecError, match="corner 'nocorner' is not in .*tt, ss_hot, ff_cold, sf, fs"):
        run_fit(design, LIMITS, corners=["tt", "nocorner"], folder=tmp_path / "fit")
    assert not (tmp_path / "fit" / "runs").exists()


def test_unknown_kit_fails(tmp_path):
    design = write_design(tmp_path, kit="nokit")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="kit 'nokit' is not known"):
        run_fit(design, limits, folder=tmp_path / "fit")


def test_kit_not_installed_fails(tmp_path, monkeypatch):
    design = write_design(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="kit 'sky130' is not installed"):
        run_fit(design, LIMITS, folder=tmp_path / "fit")


def test_fit_command_reports_unknown_corner(workdir, capsys):
    write_design(workdir, design_file.DESIGN)
    assert main(["fit", "--corner", "nocorner"]) == 1
    error = capsys.readouterr().err
    assert "corner 'nocorner' is not in" in error
    assert "Traceback" not in error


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
    sweeps: dict = field(default_factory=dict)


def reread(deck):
    # the outputs in the run folder belong to today's deck only if the deck there is today's
    assert deck.path.read_text() == deck.text, f"{deck.path} is not the deck of this tree; run 'make slice' again"
    return runner.read_outputs(deck)


@pytest.fixture(scope="module")
def real_fit(slice_fit):
    """The fit of every corner with the grid that make slice made, as doc/fits.rst quotes it, with its sweeps
    read again from the run folders."""
    folder, design = slice_fit.folder, slice_fit.design
    library = kit.model_library(design["kit"])
    devices, point = design["devices"], design["operating_point"]
    refused = [message for result in slice_fit.results.values() for message in result["refused"]]
    outcome = SliceOutcome(slice_fit.results, refused, folder / "results.rst")
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "tt")
    final = sweeps.final_deck(corner, devices, point, library, folder / "runs" / "tt" / "final")
    mux = sweeps.mux_deck(corner, library, folder / "runs" / "tt" / "mux")
    outcome.sweeps["tt"] = {**sweeps.final_sweeps(final, reread(final), corner, devices, point),
                            "mux": sweeps.mux_sweeps(mux, reread(mux), corner)}
    return outcome, folder


def test_real_fit_makes_one_run_per_deck(real_fit):
    outcome, folder = real_fit
    corners = [corner.name for corner in spec.read_limits(LIMITS).corners]
    assert f"(tt, ss_hot, ff_cold, sf, fs) in {3 * len(corners)} ngspice runs." in outcome.table.read_text()
    for name in corners:
        assert sorted(path.parent.name for path in (folder / "runs" / name).glob("*/deck.sp")) == ["final", "grid", "mux"]


def listed_misses():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.startswith("abbot-settle:miss:")}


def test_real_fit_refuses_only_listed_grid_sizes(real_fit):
    # every refusal is a grid size with its own miss row, at any corner
    outcome, _ = real_fit
    for message in outcome.refused:
        size = message.split(" at ")[0]
        assert size.startswith("follower ") and size.endswith(" um"), message
        w, l = size[len("follower "):-len(" um")].split("/")
        assert f"abbot-settle:miss:follower_grid_w{w}_l{l}" in listed_misses(), message


def without_commit(text):
    return re.sub(r"(?m)^Made at commit .*? from ", "Made at commit (any) from ", text)


def test_real_results_table_is_the_one_the_documents_quote(real_fit):
    # the copy names the commit it was made at, which is older than the one it is committed in
    outcome, _ = real_fit
    assert without_commit(outcome.table.read_text()) == without_commit((ROOT / "doc" / "fit_results.rst").read_text()), (
        "doc/fit_results.rst differs from the table of this run; copy build/fit/results.rst over it after "
        "abbot-settle fit")
    assert re.search(r"(?m)^Made at commit [0-9a-f]{7,} from ", (ROOT / "doc" / "fit_results.rst").read_text())


def test_real_tt_grid_shares_the_final_regions(real_fit):
    # The grid's 2/0.5 um is the design's follower, so it gets the same laws. Its deck is another circuit,
    # which moves the sweep a little, hence 0.1% and not rounding.
    outcome, _ = real_fit
    result = outcome.results["tt"]
    fitted = [entry for entry in result["grid"] if "error" not in entry]
    assert fitted
    for entry in fitted:
        assert entry["strong_inversion"]["top"] == result["settling_start_current"]
    same = next(entry for entry in fitted if (entry["w"], entry["l"]) == (2.0, 0.5))
    for region, keys in (("weak_inversion", ("n", "specific_current", "vgs_at_ib")),
                         ("strong_inversion", ("kn", "vt0", "eta", "gamma"))):
        for key in keys:
            final = result["follower"][region][key]
            # the final fit's tail law has the further tail levels after the grid's source levels
            if region == "weak_inversion":
                assert len(final) == len(sweeps.SOURCE_LEVELS) + len(sweeps.TAIL_LEVELS)
                final = final[:len(sweeps.SOURCE_LEVELS)]
            assert same[region][key] == pytest.approx(final, rel=1e-3), key


def test_real_tt_sweeps_make_sense(real_fit):
    outcome, _ = real_fit
    data = outcome.sweeps["tt"]
    ib = 1.3e-6

    # follower near Ib in weak inversion, source pulled up by the body
    idvg = data["follower_idvg"]
    assert idvg["id"].shape == (3, sweeps.FOLLOWER_VG.points)
    gates = []
    for level, current in zip(idvg["vs"], idvg["id"]):
        rising = current > 1e-11
        gate = np.interp(math.log(ib), np.log(current[rising]), idvg["vg"][rising])
        slope = np.gradient(np.log(current[rising]), idvg["vg"][rising])
        gates.append(gate - level)
        assert 18 < np.interp(gate, idvg["vg"][rising], slope) < 28
        # the sweep starts at the leakage floor, below weak inversion
        assert current[0] < ib * 1e-4
    assert -0.35 < gates[0] < -0.15
    assert gates[0] < gates[1] < gates[2]

    # Id against Vds at each level, at the gates for Ib and for the start of settling
    start = outcome.results["tt"]["settling_start_current"]
    assert [(entry["vs"], entry["point"]) for entry in data["follower_idvd"]] == [
        (level, point) for level in sweeps.SOURCE_LEVELS for point in sweeps.FOLLOWER_POINTS]
    for entry in data["follower_idvd"]:
        target = ib if entry["point"] == "settled" else start
        assert np.interp(1.8 - entry["vs"], entry["vds"], entry["id"]) == pytest.approx(target, rel=0.02)
    bias = data["bias_idvd"]
    assert np.interp(0.5, bias["vds"], bias["id"]) == pytest.approx(ib, rel=0.01)
    assert 0.4 < bias["vg"] < 0.9

    access = data["row_select_ra"]["vds"] / data["row_select_ra"]["id"]
    assert np.all(np.diff(access) > 0)
    assert 1e3 < access.max() < 1e4

    for role, entry in data["capacitance"].items():
        assert entry["cgg"][1] / entry["cgg"][0] == pytest.approx(2, rel=0.1), role

    chain = data["chain"]["i"]
    assert chain.shape == (sweeps.CHAIN_VPIX.points, sweeps.CHAIN_VCOL.points)
    assert chain.min() > -1e-12
    assert np.all(np.diff(chain[:, 0]) > 0)
    assert np.all(np.diff(chain[-1, :30]) < 0)

    mux = data["mux"]
    assert np.array_equal(mux["levels_v"], sweeps.MUX_LEVELS.values)
    nfet = {entry["w"]: entry for entry in mux["nfet"]["widths"]}
    pfet = {entry["w"]: entry for entry in mux["pfet"]["widths"]}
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


def test_real_tt_fit_is_written(real_fit):
    outcome, folder = real_fit
    written = json.loads((folder / "tt.json").read_text())
    assert written["refused"] == [message for message in outcome.refused if " at tt:" in message]
    for key in ("corner", "process", "temp", "vdd", "provenance", "ib", "vpix", "settling_start_current", "follower",
                "column_bias", "row_select", "capacitance", "chain", "noise", "grid", "mux"):
        assert key in written
    assert written["provenance"]["sizes"]["follower"] == {"w": 2.0, "l": 0.5}
    assert set(written["provenance"]["sizes"]) == set(sweeps.SLICE_ROLES) | {"grid", "mux"}
    assert set(written["provenance"]["decks"]) == {"final", "grid", "mux"}

    mux = written["mux"]
    assert list(mux) == ["length_um", "levels_v", "nfet", "pfet", "inverter"]
    assert mux["length_um"] == 0.35
    assert len(mux["levels_v"]) == 49 and mux["levels_v"][0] == 0.0 and mux["levels_v"][-1] == pytest.approx(1.2)
    for kind, widths in (("nfet", sweeps.MUX_NFET_WIDTHS), ("pfet", sweeps.MUX_PFET_WIDTHS)):
        assert mux[kind]["model"] == f"sky130_fd_pr__{kind}_01v8_lvt"
        assert [entry["w"] for entry in mux[kind]["widths"]] == list(widths)
        for entry in mux[kind]["widths"]:
            assert list(entry) == ["w", "conductance_s", "released_charge_c", "overlap_f", "off_capacitance_f",
                                   "on_capacitance_f", "noise"]
            assert all(len(entry[key]) == 49 for key in fits.MUX_PER_LEVEL)
            assert isinstance(entry["overlap_f"], float)
    assert written["provenance"]["format"] == store.FORMAT
    assert len(written["grid"]) == len(sweeps.GRID_WIDTHS) * len(sweeps.GRID_LENGTHS)
    assert not list(folder.glob("*.tmp"))


def test_real_tt_laws_hold_in_their_regions(real_fit):
    outcome, _ = real_fit
    follower = outcome.results["tt"]["follower"]
    weak, strong = follower["weak_inversion"], follower["strong_inversion"]
    assert abs(weak["worst_gm_id_error"]) <= fits.GM_ID_LIMIT
    assert weak["worst_residual"] <= fits.LAW_RESIDUAL_LIMIT
    # the body effect: the slope factor falls as the source rises
    assert weak["n"][0] > weak["n"][1] > weak["n"][2] > 1
    assert all(coefficient < 1 for coefficient in weak["ic_at_ib"])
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


@pytest.mark.xfail(strict=True, reason="abbot-settle:miss:follower_grid_w0.42_l0.9: at Ib the grid's 0.42/0.9 um "
                                       "follower lies beyond moderate inversion, so its tail law is refused")
def test_real_fit_refuses_nothing(real_fit):
    outcome, _ = real_fit
    assert outcome.refused == []


def test_real_tt_results_table(real_fit):
    outcome, folder = real_fit
    text = outcome.table.read_text()
    assert outcome.table == folder / "results.rst"
    assert text.startswith(".. generated by abbot-settle fit")
    assert re.search(r"Made at commit \S+( with uncommitted changes)? from 5 corners of readout_slice.limits.toml "
                     r"\(tt, ss_hot, ff_cold, sf, fs\) in 15 ngspice runs\.", text)
    assert f"* {outcome.refused[0]}" in text
    strong = outcome.results["tt"]["follower"]["strong_inversion"]
    assert f"{strong['gamma']:.3f} (inside 1 to 2)" in text
    resistance, level = table.worst_resistance(outcome.results["tt"]["mux"], 0.84, 2.5)
    assert f"{resistance / 1e3:.2f} at {level:.3g} V" in text


# a fit read by a later stage

@pytest.fixture
def tt_stage(real_fit, tmp_path):
    """A later stage's view of the real fit: the tt corner, the design it was made at and the fit folder."""
    design = design_file.read(write_design(tmp_path))
    return spec.read_limits(LIMITS).corners[0], design, real_fit[1]


def test_fit_is_refused_at_other_sizes(tt_stage):
    corner, design, folder = tt_stage
    load(corner, design, folder)
    design["devices"]["follower"]["w"] = 4.0
    with pytest.raises(StaleFit, match=r"tt\.json: .*made at other sizes: follower w 2 um in the file, 4 um"):
        load(corner, design, folder)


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




def committed_corner():
    from abbot_settle.spec import Corner
    sweeps_case = json.loads((Path(__file__).parent / "cases" / "fit" / "tt_sweeps.json").read_text())
    corner = Corner(sweeps_case["corner"], sweeps_case["process"], sweeps_case["vdd"], sweeps_case["temp"])
    devices = {role: {"model": "", **size} for role, size in sweeps_case["sizes"].items()}
    point = {"ibias": sweeps_case["ib"], "vrst": sweeps_case["vpix"]}
    return corner, sweeps_case, devices, point


def committed_mux():
    return json.loads((Path(__file__).parent / "cases" / "fit" / "tt_mux_sweeps.json").read_text())


def test_follower_range_ends_at_the_chain_current():
    corner, data, devices, point = committed_corner()
    result, _ = fit_corner(corner, data, devices, point)
    start = np.interp(point["vrst"], data["chain"]["vpix"], np.asarray(data["chain"]["i"])[:, 0])
    assert result["settling_start_current"] == pytest.approx(start)
    assert result["follower"]["strong_inversion"]["top"] == pytest.approx(start)


def test_follower_is_not_fitted_without_its_chain_current():
    corner, data, devices, point = committed_corner()
    data["chain"]["i"][0][0] = float("nan")
    result, refused = fit_corner(corner, data, devices, point)
    assert "weak_inversion" not in result["follower"]
    assert any(message.startswith("follower at tt: not fitted") for message in refused)


def test_unreadable_drain_sweep_is_refused_and_the_rest_kept():
    corner, data, devices, point = committed_corner()
    data["follower_idvd"][0]["id"][3] = float("nan")
    result, refused = fit_corner(corner, data, devices, point, mux=committed_mux())
    assert refused == ["follower (settled point, source 0 V) at tt: id holds NaN or infinity"]
    assert len(result["follower"]["drain"]["lambda_f"]) == len(data["follower_idvd"]) - 1


def test_committed_mux_is_stored():
    corner, data, devices, point = committed_corner()
    result, refused = fit_corner(corner, data, devices, point, mux=committed_mux())
    assert refused == []
    assert [entry["w"] for entry in result["mux"]["pfet"]["widths"]] == list(sweeps.MUX_PFET_WIDTHS)


def test_refused_mux_is_left_out_and_listed():
    corner, data, devices, point = committed_corner()
    mux = committed_mux()
    mux["nfet"]["widths"][2]["released_charge_c"][5] *= -1
    result, refused = fit_corner(corner, data, devices, point, mux=mux)
    assert "mux" not in result
    assert refused == ["mux nfet 0.63 um at tt: released charge 2.31e-15 C at 0.125 V, where the nfet must give a "
                       "negative charge"]
    assert "weak_inversion" in result["follower"]


def test_mux_without_sweeps_is_refused():
    corner, data, devices, point = committed_corner()
    result, refused = fit_corner(corner, data, devices, point)
    assert "mux" not in result
    assert refused == ["mux at tt: not fitted, since no sweeps of the mux devices were given"]


# the follower grid, from the committed sweeps

def committed_grid(data, below_ib=False):
    grid = {(size["w"], size["l"]): copy.deepcopy(size["idvg"]) for size in data["grid"]}
    if below_ib:
        # the 2/0.9 um sweep scaled down a millionfold, so that it never reaches Ib
        idvg = copy.deepcopy(grid[(2.0, 0.9)])
        idvg["id"] = (np.asarray(idvg["id"]) * 1e-6).tolist()
        grid[(4.0, 0.9)] = idvg
    return grid


def test_grid_range_ends_at_the_final_fit_top():
    corner, data, devices, point = committed_corner()
    result, _ = fit_corner(corner, data, devices, point, committed_grid(data))
    assert [(entry["w"], entry["l"]) for entry in result["grid"]] == [(0.42, 0.5), (2.0, 0.9)]
    for entry in result["grid"]:
        assert entry["strong_inversion"]["top"] == result["settling_start_current"]


def test_grid_refusal_is_listed():
    corner, data, devices, point = committed_corner()
    result, refused = fit_corner(corner, data, devices, point, committed_grid(data, below_ib=True))
    entry = result["grid"][-1]
    assert entry["error"].startswith("follower 4/0.9 um at tt: the sweep at source 0 V does not cross Ib")
    assert entry["error"] in refused
    assert "weak_inversion" not in entry


def test_grid_is_not_fitted_without_its_chain_current():
    corner, data, devices, point = committed_corner()
    data["chain"]["i"][0][0] = float("nan")
    result, refused = fit_corner(corner, data, devices, point, committed_grid(data))
    assert len(result["grid"]) == 2
    for entry in result["grid"]:
        assert "weak_inversion" not in entry
        assert entry["error"] in refused
    assert "follower 0.42/0.5 um at tt: not fitted, since the chain current that sets its range was refused" in refused


@pytest.fixture
def stubbed_runs(workdir, monkeypatch):
    """run_fit with the committed tt sweeps in place of ngspice."""
    write_design(workdir, design_file.DESIGN)
    _, data, _, _ = committed_corner()
    choice = {"broken_chain": False}

    def final(*arguments):
        found = copy.deepcopy(data)
        if choice["broken_chain"]:
            found["chain"]["i"][0][0] = float("nan")
        return found

    monkeypatch.setattr(runner, "run", lambda decks, **options: {deck.name: {} for deck in decks})
    monkeypatch.setattr(sweeps, "final_sweeps", final)
    monkeypatch.setattr(sweeps, "grid_sweeps", lambda *arguments: committed_grid(data, choice["below_ib"]))
    monkeypatch.setattr(sweeps, "mux_sweeps", lambda *arguments: committed_mux())
    return choice


@pytest.mark.parametrize("below_ib", [False, True])
def test_grid_refusal_is_printed_and_leaves_the_size_out(stubbed_runs, capsys, below_ib):
    # a grid size that cannot be fitted is no candidate of the search, and no stage fails on it
    stubbed_runs["below_ib"] = below_ib
    status = main(["fit", "--corner", "tt"])
    printed = capsys.readouterr()
    written = json.loads(Path("build/fit/tt.json").read_text())

    assert "3 ngspice runs" in printed.out
    assert status == 0
    if below_ib:
        assert len(written["refused"]) == 1
        assert written["refused"][0].startswith("follower 4/0.9 um at tt: the sweep at source 0 V does not cross Ib")
        assert printed.err == f"abbot-settle: fit refused, grid size left out: {written['refused'][0]}\n"
        assert "grid 2 of 3 sizes fitted, 1 fits refused" in printed.out
    else:
        assert written["refused"] == []
        assert printed.err == ""


@pytest.mark.parametrize("grid", [True, False])
def test_refusal_at_the_design_sizes_sets_the_fit_command_status(stubbed_runs, capsys, grid):
    stubbed_runs.update(below_ib=False, broken_chain=True)
    status = main(["fit", "--corner", "tt"] + ([] if grid else ["--no-grid"]))
    printed = capsys.readouterr()
    written = json.loads(Path("build/fit/tt.json").read_text())
    assert status == 1
    design_refusals = [message for message in written["refused"] if not message.startswith("follower ")
                       or " um at tt: not fitted" not in message]
    assert design_refusals
    for message in design_refusals:
        assert f"abbot-settle: fit refused: {message}\n" in printed.err


def test_fit_without_its_grid_is_refused_where_the_grid_is_needed(stubbed_runs):
    stubbed_runs["below_ib"] = False
    run_fit(corners=["ff_cold"], grid=False, progress=None)
    corner = next(one for one in spec.read_limits(LIMITS).corners if one.name == "ff_cold")
    design = design_file.read()
    load(corner, design, grid=False)
    with pytest.raises(StaleFit, match="ff_cold.json"):
        load(corner, design)


def test_fit_without_grid_counts_two_runs_per_corner(stubbed_runs):
    stubbed_runs["below_ib"] = True
    outcome = run_fit(corners=["tt", "sf"], grid=False, progress=None)
    assert outcome.runs == 4
    assert outcome.refused == []
    assert all(result["grid"] == [] for result in outcome.results.values())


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
    result, refused = fit_corner(corner, data, devices, point, committed_grid(data))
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


def test_results_table_of_the_committed_mux():
    corner, data, devices, point = committed_corner()
    result, _ = fit_corner(corner, data, devices, point, mux=committed_mux())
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
