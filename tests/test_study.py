import re
from dataclasses import replace

import pytest

from abbot_settle import cli, study

# for the assumed example the integration gives a settling time that rises as the bias falls, against the
# claim of Analysis of APS Readout Circuit Delay, section 2; a change of sign must fail here
TREND_LINE = re.compile(r"^as the bias falls from 1\.9 to 0\.1 uA the settling time rises \(closed form and integration agree\)$",
                        re.MULTILINE)
RATIO_LINE = re.compile(r"^settling at 0\.1 uA is ([0-9.]+) times that at 1\.9 uA \(integration ([0-9.]+)\)$", re.MULTILINE)
PLOTS = ["settling_vs_bias.png", "energy_vs_bias.png", "swing_vs_bias.png"]


def test_study_writes_table_trend_and_plots(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study"]) == 0
    printed = capsys.readouterr().out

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
