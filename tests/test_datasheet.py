import csv
import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from abbot_settle import datasheet, predict, study

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
RUN = Path("build/signoff/readout_slice")
GDS = Path("build/gds/readout_slice.gds")
NETLIST = Path("build/netlist/readout_slice.spice")
OUT = Path("doc/datasheet.rst")
CORNERS = ("tt", "ss_hot")


def predicted_energy(design_path, biases, limits_path, fit_folder):
    # a charge of 3.7 pC at 1.8 V, and 0.1 pC more for each uA of bias
    return {corner: [1.8 * (3.7e-12 + 0.1e-12 * bias / 1e-6) for bias in biases] for corner in ("tt", "ss_hot")}


def predicted_swing(design_path, biases, limits_path, fit_folder):
    # 0.70 V at 1.2 uA, 10 mV less for each uA more
    return {corner: [0.70 - 0.01 * (bias - 1.2e-6) / 1e-6 for bias in biases] for corner in ("tt", "ss_hot")}


def predicted_settling(design_path, biases, limits_path, fit_folder):
    # settling falling with bias as 1/sqrt(Ib), near the predict bench's own figures at 1.2 uA
    return {corner: [scale * (1.2e-6 / bias) ** 0.5 for bias in biases]
            for corner, scale in (("tt", 840e-9), ("ss_hot", 1080e-9))}


@pytest.fixture
def mini(tmp_path, monkeypatch):
    """The miniature run of tests/cases/datasheet with its stand-in views, laid out as signoff and the stages
    leave them, with the bias prediction replaced by a fixed curve."""
    shutil.copytree(CASE / "run", tmp_path / RUN)
    # git ignores *.log, so the predict bench's logs are kept as text files and named here
    for corner in CORNERS:
        folder = tmp_path / RUN / "spec" / "predict" / f"{corner}_ccol_2e-12"
        folder.mkdir(parents=True)
        shutil.copy(CASE / f"predict_{corner}.txt", folder / "command.log")
    for source, target in (("standin_layout.txt", GDS), ("standin_netlist.txt", NETLIST)):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASE / source, tmp_path / target)
    shutil.copy(CASE / "design.json", tmp_path / "design.json")
    shutil.copy(CASE / "limits.toml", tmp_path / "limits.toml")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(predict, "settling_against_bias", predicted_settling)
    monkeypatch.setattr(predict, "energy_against_bias", predicted_energy)
    monkeypatch.setattr(predict, "swing_against_bias", predicted_swing)

    def build():
        return datasheet.build(run_folder=RUN, design_path="design.json", gds=GDS, netlist_path=NETLIST, out=OUT,
                               limits_path="limits.toml", fit_folder="fit")

    def edit_report(change):
        path = tmp_path / RUN / "report.json"
        report = json.loads(path.read_text())
        change(report)
        path.write_text(json.dumps(report))

    return SimpleNamespace(folder=tmp_path, run=tmp_path / RUN, build=build, edit_report=edit_report)


def tables(text):
    """Each list-table of the rst by title, as rows of cells, the header first."""
    found, rows = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table:: "):
            rows = found[line.removeprefix(".. list-table:: ")] = []
        elif rows is not None and line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    return found


def row_of(table, name):
    header = table[0]
    matches = [dict(zip(header, row)) for row in table[1:] if row[0] == name]
    assert len(matches) == 1, f"{name}: {len(matches)} rows"
    return matches[0]


# worst and margin, in both orders of unequal values

@pytest.mark.parametrize("values", [[900.0, 1200.0, 1100.0], [1200.0, 1100.0, 900.0]], ids=["last", "first"])
def test_max_row_takes_the_greatest(values):
    assert datasheet.worst(values, maximum=2000) == 1200.0
    assert datasheet.margin(1200.0, maximum=2000) == pytest.approx(0.4)


@pytest.mark.parametrize("values", [[0.75, 0.66, 0.70], [0.66, 0.70, 0.75]], ids=["middle", "first"])
def test_min_row_takes_the_least(values):
    assert datasheet.worst(values, minimum=0.6) == 0.66
    assert datasheet.margin(0.66, minimum=0.6) == pytest.approx(0.1)


def test_margins_just_past_each_limit_are_negative():
    assert datasheet.margin(2000.2, maximum=2000) == pytest.approx(-1e-4)
    assert datasheet.margin(0.59994, minimum=0.6) == pytest.approx(-1e-4)
    assert datasheet.margin(0.7, minimum=0.6, maximum=0.72) == pytest.approx(0.02 / 0.72)


# the miniature run

def test_good_run_writes_the_datasheet(mini):
    written = mini.build()
    assert [path.as_posix() for path in written] == [
        "doc/datasheet.rst", "doc/datasheet/bias_current_mismatch_samples.png", "doc/datasheet/pedestal_samples.png",
        "doc/datasheet/settling_vs_bias.png", "doc/datasheet/energy_vs_bias.png", "doc/datasheet/swing_vs_bias.png"]
    for path in written[1:]:
        assert path.read_bytes().startswith(b"\x89PNG"), path
        assert path.stat().st_size < 100_000, path

    text = OUT.read_text()
    assert text.startswith(".. generated by ``abbot-settle datasheet`` from the signoff run build/signoff/readout_slice")
    assert "whose verdict is PASS. The slice is signed off." in text
    assert "No commit is given, because" in text and "is not a git checkout" in text
    found = tables(text)

    # hand numbers: the worst is the greatest under a maximum and the least over a minimum, the margin a
    # fraction of the limit
    rows = found["Rows"]
    for name, worst, where, margin in [("settling", "1200", "ss_hot ccol=2e-12", "40.0%"),
                                       ("noise", "250", "tt ccol=2e-12", "16.7%"),
                                       ("swing", "0.66", "tt ccol=2e-12", "10.0%"),
                                       ("column_top", "0.84", "ss_hot ccol=2e-12", "5.0%"),
                                       ("bias_current_mismatch", "1.31", "tt ccol=2e-12 sample 2", "12.7%"),
                                       ("pedestal", "0.42", "tt ccol=2e-12 sample 4", "58.0%"),
                                       ("gain_error", "9.8", "ss_hot ccol=2e-12", "-880.0%"),
                                       ("slice_width", "20", "the bounding box of readout_slice", "0.0%")]:
        row = row_of(rows, name)
        assert (row["Worst"], row["Where"], row["Margin"]) == (worst, where, margin), name
    assert row_of(rows, "settling")["Status"] == "met"
    assert row_of(rows, "gain_error")["Status"] == "missed (stretch)"
    trend = row_of(rows, "bias_trend")
    assert (trend["Limit"], trend["Worst"], trend["Margin"], trend["Status"]) == (
        "no limit", "1.5 to 1.52", "", "measured (stretch)")
    assert row_of(rows, "reset_step (configuration)")["Status"] == "measured (stretch)"

    corners = found["Figures at each corner"]
    assert corners[0] == ["Row", "Source", "tt", "ss_hot"]
    settling = corners.index(["settling (ns)", "extracted", "900", "1200"])
    assert corners[settling + 1] == ["", "predicted", "838.4", "1083"]
    assert ["noise (uV)", "extracted", "250", "180"] in corners
    assert ["column_top (V)", "extracted", "0.95", "0.84"] in corners

    mismatch = row_of(found["Mismatch samples"], "pedestal")
    assert (mismatch["Samples"], mismatch["Least"], mismatch["Greatest"], mismatch["Predicted"]) == (
        "5", "0.18", "0.42", "0.0405 at tt")
    assert ["COL[1:0]", "inout", "column line, loaded by the bench's column capacitance"] in found["Ports"]
    assert row_of(found["Devices"], "Row select")["Chosen by"] == "specification"
    assert row_of(found["Operating point"], "VDD")["Value"] == "1.8 V"
    assert row_of(found["Operating point"], "IBIAS")["Value"] == "1.2 uA"
    assert row_of(found["Predict bench (ns)"], "ss_hot")["Ratio simulated"] == "1.520"
    assert "Swing against bias" in text
    assert "Energy against bias" in text


def test_histograms_draw_every_sample_and_the_limit(mini, monkeypatch):
    drawn = {}

    def keep(result, run_label):
        figure = drawn[result.name] = histogram(result, run_label)
        return figure

    histogram = datasheet.histogram
    monkeypatch.setattr(datasheet, "histogram", keep)
    mini.build()

    assert sorted(drawn) == ["bias_current_mismatch", "pedestal"]
    for name, samples, limit in [("pedestal", [0.21, 0.35, 0.18, 0.42, 0.3], 1.0),
                                 ("bias_current_mismatch", [1.25, 1.31, 1.22, 1.28], 1.5)]:
        axes = drawn[name].axes[0]
        bars = axes.patches
        assert sum(bar.get_height() for bar in bars) == len(samples), name
        assert bars[0].get_x() == pytest.approx(min(samples)), name
        assert bars[-1].get_x() + bars[-1].get_width() == pytest.approx(max(samples)), name
        limits = [line for line in axes.get_lines() if line.get_gid() == "limit"]
        assert len(limits) == 1, name
        assert list(limits[0].get_xdata()) == [limit, limit], name
        assert "build/signoff/readout_slice" in axes.get_title(), name


def test_settling_figure_draws_the_prediction_and_the_bench(mini):
    study_parts = datasheet.bias_study(RUN, "design.json", "limits.toml", "fit")
    figure = datasheet.settling_figure(*study_parts[:3], 1.2e-6, "build/signoff/readout_slice")
    lines = {line.get_gid(): line for line in figure.axes[0].get_lines()}
    assert list(lines["extracted ss_hot"].get_xdata()) == pytest.approx([1.2, 0.6])
    assert list(lines["extracted ss_hot"].get_ydata()) == pytest.approx([1200, 1824])
    assert len(lines["predicted tt"].get_xdata()) == len(study.PROCESS_BIASES)
    assert lines["predicted tt"].get_ydata()[list(study.PROCESS_BIASES).index(1.2e-6)] == pytest.approx(840)


def test_energy_figure_draws_each_corner_in_pj(mini):
    biases, _, _, energies, _ = datasheet.bias_study(RUN, "design.json", "limits.toml", "fit")
    figure = datasheet.energy_figure(biases, energies, "build/signoff/readout_slice")
    lines = {line.get_gid(): line for line in figure.axes[0].get_lines()}
    assert sorted(lines) == ["predicted ss_hot", "predicted tt"]
    index = list(study.PROCESS_BIASES).index(1.2e-6)
    assert lines["predicted tt"].get_xdata()[index] == pytest.approx(1.2)
    # 1.8 V * (3.7 pC + 0.12 pC)
    assert lines["predicted tt"].get_ydata()[index] == pytest.approx(6.876)


def test_swing_figure_draws_the_prediction_and_the_swing_row(mini):
    biases, _, _, _, swings = datasheet.bias_study(RUN, "design.json", "limits.toml", "fit")
    figure = datasheet.swing_figure(biases, swings, {"tt": 0.72, "ss_hot": 0.67}, 1.2e-6, "build/signoff/readout_slice")
    lines = {line.get_gid(): line for line in figure.axes[0].get_lines()}
    assert sorted(lines) == ["extracted ss_hot", "extracted tt", "predicted ss_hot", "predicted tt"]
    assert list(lines["extracted ss_hot"].get_xdata()) == pytest.approx([1.2])
    assert list(lines["extracted ss_hot"].get_ydata()) == pytest.approx([0.67])
    index = list(study.PROCESS_BIASES).index(0.5e-6)
    assert lines["predicted tt"].get_ydata()[index] == pytest.approx(0.707)


def test_fail_verdict_is_stated_plainly(mini):
    def fail(report):
        report["verdict"] = "FAIL"
        report["checks"]["faults"]["status"] = "fail"
        report["checks"]["drc"]["status"] = "error"
    mini.edit_report(fail)
    mini.build()
    text = OUT.read_text()
    assert "whose verdict is FAIL. The slice is not signed off. The checks that failed: drc and faults." in text
    assert row_of(tables(text)["Checks"], "faults")["Status"] == "fail"
    assert "Its verdict is FAIL." in text


def test_open_verdict_is_stated_plainly(mini):
    def still_open(report):
        report["verdict"] = "OPEN"
        report["checks"]["spec"]["status"] = "open"
    mini.edit_report(still_open)
    mini.build()
    assert ("whose verdict is OPEN. Every check that failed (spec) is on the pending list, and the slice is not "
            "signed off.") in OUT.read_text()


def test_figures_of_an_earlier_datasheet_are_removed(mini):
    old = Path("doc/datasheet/noise_samples.png")
    old.parent.mkdir(parents=True)
    old.write_bytes(b"")
    mini.build()
    assert not old.exists()


# refusals, each of which must leave nothing written

def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def drop_lines(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


REFUSALS = {
    "gds changed": (lambda mini: GDS.write_text(GDS.read_text() + "x"),
                    r"the GDS build/gds/readout_slice\.gds is not the one that the run judged \(sha256"),
    "netlist changed": (lambda mini: NETLIST.write_text(NETLIST.read_text().upper()),
                        r"the schematic netlist build/netlist/readout_slice\.spice is not the one that the run judged"),
    "gds not an input": (lambda mini: mini.edit_report(lambda report: report["inputs"].pop(GDS.as_posix())),
                         r"names no input build/gds/readout_slice\.gds"),
    "netlist not an input": (lambda mini: mini.edit_report(lambda report: report["inputs"].pop(NETLIST.as_posix())),
                             r"names no input build/netlist/readout_slice\.spice"),
    "gds missing": (lambda mini: GDS.unlink(), r"GDS build/gds/readout_slice\.gds does not exist"),
    "checks left out": (lambda mini: mini.edit_report(lambda report: report.update(verdict="PARTIAL", not_run=["faults"])),
                        "the run was not whole, it left out faults"),
    "partial": (lambda mini: mini.edit_report(lambda report: report.update(verdict="PARTIAL")),
                "the verdict is 'PARTIAL'"),
    "error": (lambda mini: mini.edit_report(lambda report: report.update(verdict="ERROR")), "the verdict is 'ERROR'"),
    "no spec check": (lambda mini: mini.edit_report(lambda report: report["checks"].pop("spec")),
                      "the run was not whole, it has no spec check"),
    "report missing": (lambda mini: (mini.run / "report.json").unlink(), r"report\.json does not exist"),
    "report garbled": (lambda mini: (mini.run / "report.json").write_text((mini.run / "report.json").read_text()[:200]),
                       "not a readable signoff report"),
    "report lacks inputs": (lambda mini: mini.edit_report(lambda report: report.pop("inputs")),
                            "not a signoff report, it lacks 'inputs'"),
    "check status garbled": (lambda mini: mini.edit_report(lambda report: report["checks"]["drc"].update(status="ok")),
                             "check 'drc' has no status"),
    "value garbled": (lambda mini: replace_in(mini.run / "spec" / "values.csv", "ss_hot ccol=2e-12,1200,",
                                              "ss_hot ccol=2e-12,12OO,"),
                      r"values\.csv: line 3: '12OO' is not a number"),
    "value line short": (lambda mini: replace_in(mini.run / "spec" / "values.csv", "noise,tt ccol=2e-12,250,uV,layout",
                                                 "noise,tt ccol=2e-12,250"),
                         r"values\.csv: line 4 has 3 fields, not 5"),
    "values missing": (lambda mini: (mini.run / "spec" / "values.csv").unlink(), r"values\.csv does not exist"),
    "table missing": (lambda mini: (mini.run / "spec" / "table.md").unlink(), r"table\.md does not exist"),
    "table garbled": (lambda mini: replace_in(mini.run / "spec" / "table.md", " | 0.84 | 0.95 | met |", " | 0.84"),
                      r"table\.md: line 6 is not a row of 8 cells"),
    "row without figure": (lambda mini: (drop_lines(mini.run / "spec" / "values.csv", "noise,"),
                                         drop_lines(mini.run / "spec" / "table.md", "| noise |")),
                           "row noise of limits.toml has no figure in values.csv"),
    "table disagrees": (lambda mini: replace_in(mini.run / "spec" / "table.md", "| 1200 | ns |", "| 900 | ns |"),
                        "row settling of values.csv and table.md line 3 differ in worst value"),
    "limit differs": (lambda mini: replace_in(mini.run / "spec" / "table.md", "| at most 2000 |", "| at most 2500 |"),
                      "row settling of values.csv and table.md line 3 differ in limit"),
    "sample lost": (lambda mini: drop_lines(mini.run / "spec" / "values.csv", "pedestal,tt ccol=2e-12 sample 1,"),
                    "row pedestal has 4 samples in values.csv, and limits.toml asks for 5"),
    "bench log missing": (lambda mini: shutil.rmtree(mini.run / "spec" / "predict" / "ss_hot_ccol_2e-12"),
                          "settling against bias: .*0 predict bench runs at ss_hot"),
}


@pytest.mark.parametrize("name", REFUSALS)
def test_refusal(mini, name):
    spoil, message = REFUSALS[name]
    spoil(mini)
    with pytest.raises(datasheet.DatasheetError, match=message):
        mini.build()
    assert not (mini.folder / "doc").exists()


def test_tree_state_leaves_out_the_datasheet_own_files(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments], cwd=tmp_path,
                       check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "kept.txt").write_text("one\n")
    git("add", "kept.txt")
    git("commit", "-q", "-m", "first")
    (tmp_path / "doc" / "datasheet").mkdir(parents=True)
    (tmp_path / "doc" / "datasheet.rst").write_text("new\n")
    (tmp_path / "doc" / "datasheet" / "settling_vs_bias.png").write_bytes(b"")
    own = [tmp_path / "doc" / "datasheet.rst", tmp_path / "doc" / "datasheet"]

    clean = datasheet.tree_state(tmp_path, own)
    assert clean.commit and clean.changed == ()
    (tmp_path / "kept.txt").write_text("two\n")
    (tmp_path / "doc" / "other.rst").write_text("new\n")
    changed = datasheet.tree_state(tmp_path, own)
    assert changed.commit == clean.commit
    assert sorted(changed.changed) == ["doc/other.rst", "kept.txt"]


# the real run in build/, made from this tree's own GDS and netlist

@pytest.mark.signoff_run
def test_real_run(slice_fit, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "datasheet.rst"
    written = datasheet.build(out=out)
    assert written[0] == out
    assert {path.name for path in written[1:]} == {"bias_current_mismatch_samples.png", "pedestal_samples.png",
                                                   "settling_vs_bias.png", "energy_vs_bias.png", "swing_vs_bias.png"}
    text = out.read_text()
    assert text.startswith(".. generated by ``abbot-settle datasheet`` from the signoff run build/signoff/readout_slice")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    assert f"The tree was at commit {commit}," in text

    # the settling row's worst and margin, from values.csv read here on its own
    with open(ROOT / RUN / "spec" / "values.csv", newline="") as stream:
        settling = [float(row["value"]) for row in csv.DictReader(stream) if row["row"] == "settling"]
    assert len(settling) == 5
    row = row_of(tables(text)["Rows"], "settling")
    assert row["Worst"] == f"{max(settling):.5g}"
    assert row["Margin"] == f"{100 * (2000 - max(settling)) / 2000:.1f}%"


@pytest.mark.signoff_run
def test_swing_curve_meets_the_run_at_the_design_bias(slice_fit):
    # the predicted swing at IBIAS against the extracted swing row of the run, at every corner (2.2% apart at
    # most in .ci/run at 9165f2e, at sf)
    with open(ROOT / RUN / "spec" / "values.csv", newline="") as stream:
        extracted = {row["where"].split()[0]: float(row["value"]) for row in csv.DictReader(stream)
                     if row["row"] == "swing"}
    predicted = predict.swing_against_bias(design_path=ROOT / "build" / "design" / "readout_slice.json",
                                           biases=[slice_fit.design["operating_point"]["ibias"]],
                                           limits_path=ROOT / "signoff" / "readout_slice.limits.toml",
                                           fit_folder=slice_fit.folder)
    assert sorted(extracted) == sorted(predicted)
    for corner, (swing,) in predicted.items():
        assert swing == pytest.approx(extracted[corner], rel=0.03), corner
