import os
import subprocess
import sys

import pytest

from abbot_settle import kit, spec
from conftest import CASES, ROOT

MISSING = r"set PDK_ROOT to the folder that holds the sky130A kit \(PDK_ROOT is unset or empty\)"


def test_pdk_root_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.pdk_root() == tmp_path


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=MISSING):
        kit.pdk_root()
    with pytest.raises(kit.KitError, match=MISSING):
        kit.kit_path("sky130")
    with pytest.raises(kit.KitError, match=MISSING):
        kit.model_library("sky130")


@pytest.mark.parametrize("value", ["", "  "], ids=["empty", "blank"])
def test_pdk_root_empty_fails(monkeypatch, value):
    monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(kit.KitError, match=MISSING):
        kit.kit_path("sky130")


def test_cached_devices_still_need_pdk_root(monkeypatch):
    # read the kit once with PDK_ROOT set, so that a cached result is there to be misused
    assert kit.device("sky130", "sky130_fd_pr__nfet_01v8").kind == "nfet"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match=MISSING):
        kit.devices("sky130")
    with pytest.raises(kit.KitError, match=MISSING):
        kit.device("sky130", "sky130_fd_pr__nfet_01v8")


def test_cached_devices_follow_pdk_root(monkeypatch, tmp_path):
    assert kit.devices("sky130")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=rf"kit 'sky130' is not installed: {tmp_path}/sky130A/libs.tech does not exist"):
        kit.devices("sky130")


def test_kit_without_model_files_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"kit 'sky130' lacks its model file .*models_fet\.spice"):
        kit.devices("sky130")


def test_unknown_kit_named_before_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="kit 'nokit' is not known"):
        kit.kit_path("nokit")


def test_spec_without_pdk_root_fails(monkeypatch, workdir):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spec.SpecError, match=rf"good\.yaml: {MISSING}"):
        spec.read(CASES / "good.yaml")


def test_size_command_without_pdk_root(stale_design, workdir):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"} | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "size", str(CASES / "good.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "set PDK_ROOT to the folder that holds the sky130A kit" in done.stderr
    assert "Traceback" not in done.stderr
    assert not stale_design.exists()
