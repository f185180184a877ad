import re
from pathlib import Path
from dataclasses import replace

import pytest

from abbot_settle import cli, study

ROOT = Path(__file__).resolve().parent.parent

# for the assumed example the integration gives a settling time that rises as the bias falls, against the
# claim of Analysis of APS Readout Circuit Delay, section 2; a change of sign must fail here
TREND_LINE = re.compile(r"^as the bias falls from 1\.9 to 0\.1 uA the settling time rises \(closed form and integration agree\)$",
                        re.MULTILINE)
RATIO_LINE = re.compile(r"^settling at 0\.1 uA is ([0-9.]+) times that at 1\.9 uA \(integration ([0-9.]+)\)$", re.MULTILINE)
PLOTS = ["settling_vs_bias.png", "energy_vs_bias.png", "swing_vs_bias.png"]


def test_study_writes_table_trend_and_plots(tmp_path, monkeypatch, capsys):
    # with no design file here the SKY130 side is refused, after the paper's example is printed
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study"]) == 1
    captured = capsys.readouterr()
    printed = captured.out
    assert captured.err.startswith("abbot-settle: study: SKY130 side: ")

    assert TREND_LINE.search(printed), printed
    ratio = RATIO_LINE.search(printed)
    assert ratio, printed
    assert float(ratio[1]) == pytest.approx(3.362, abs=5e-4)
    assert float(ratio[2]) == pytest.approx(3.362, abs=5e-4)
    rows = [line for line in printed.splitlines() if re.match(r"^\s+\d+\.\d+\s", line)]
    assert len(rows) == len(study.BIASES)
    for name in PLOTS:
        path = tmp_path / "build" / "study" / name
        assert path.read_bytes().startswith(b"\x89PNG"), name


def test_study_fails_cleanly_when_the_model_refuses(tmp_path, monkeypatch, capsys):
    # the pixel level sits below the threshold, so no bias current has a settled answer
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(study, "EXAMPLE", replace(study.EXAMPLE, vin=0.5))
    assert cli.main(["study"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("abbot-settle: study: ")
    assert "Traceback" not in captured.err
    assert not (tmp_path / "build" / "study").exists()


RISING = [1.0, 2.0, 4.0]


@pytest.mark.parametrize("values, expected", [(RISING, "falls"), (RISING[::-1], "rises")],
                         ids=["values rise with bias", "values fall with bias"])
@pytest.mark.parametrize("order", [1, -1], ids=["bias ascending", "bias descending"])
def test_trend_direction(values, expected, order):
    biases = [0.1e-6, 1.0e-6, 1.9e-6]
    assert study.trend(biases[::order], values[::order]) == expected


@pytest.mark.parametrize("biases, values, message", [
    ([], [], "at least two points"),
    ([1e-6], [1.0], "at least two points"),
    ([0.1e-6, 1e-6], [1.0], "1 results"),
    ([0.1e-6, 1e-6, 1.9e-6], [2.0, 2.0, 2.0], "strictly one way"),
    ([0.1e-6, 1e-6, 1.9e-6], [1.0, 1.0, 2.0], "strictly one way"),
    ([0.1e-6, 1e-6, 1.9e-6], [1.0, 3.0, 2.0], "strictly one way"),
    ([0.1e-6, 0.1e-6, 1.9e-6], [1.0, 2.0, 3.0], "repeat"),
], ids=["empty", "single", "lengths", "flat", "flat step", "turns", "repeated bias"])
def test_trend_refuses(biases, values, message):
    with pytest.raises(study.StudyError, match=message):
        study.trend(biases, values)


# the predict bench's command logs of a signoff run, copied from build/signoff/readout_slice/spec/predict;
# ss_hot drifts most and fs least
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")


def copy_run(tmp_path):
    """A signoff run folder holding the predict bench's logs, as signoff leaves them."""
    run = tmp_path / "run"
    for corner in CORNERS:
        folder = run / "spec" / "predict" / f"{corner}_ccol_2e-12"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / f"study_predict_{corner}.txt").read_text())
    return run


def test_study_process_side(slice_fit, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines, plot = study.process(copy_run(tmp_path), tmp_path / "study")
    text = "\n".join(lines)
    assert "the predicted settling time rises at every corner, and the simulation at half the design bias agrees" in text
    assert "OUT drifts -0.648 to -0.122 mV/us" in text
    rows = [line for line in lines if re.match(r"^\s+\d+\.\d\d\s", line)]
    assert len(rows) == len(study.PROCESS_BIASES)
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_bench_points_refuse_a_missing_corner(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "predict" / "sf_ccol_2e-12" / "command.log").unlink()
    (run / "spec" / "predict" / "sf_ccol_2e-12").rmdir()
    with pytest.raises(study.StudyError, match="0 predict bench runs at sf"):
        study.bench_points(run, CORNERS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("floating_drift_mv_per_us", "drift"), "no floating_drift_mv_per_us"),
    (lambda text: text.replace("settling_ns_simulated = ", "settling_ns_simulated = x"), "not a number"),
], ids=["missing", "garbled"])
def test_bench_points_refuse_a_bad_log(tmp_path, edit, message):
    run = copy_run(tmp_path)
    log = run / "spec" / "predict" / "fs_ccol_2e-12" / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(study.StudyError, match=message):
        study.bench_points(run, CORNERS)


def test_bench_points_read_each_corner_apart(tmp_path):
    points = study.bench_points(copy_run(tmp_path), CORNERS)
    assert points["ss_hot"]["floating_drift_mv_per_us"] == pytest.approx(-0.647513)
    assert points["fs"]["floating_drift_mv_per_us"] == pytest.approx(-0.121653)
    assert points["tt"]["settling_ns_simulated"] == pytest.approx(529.365)
