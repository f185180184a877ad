import os
import re
import subprocess
import sys

import pytest
import yaml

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


@pytest.mark.parametrize("case", ["good.yaml", "all_free.yaml"])
def test_spec_without_pdk_root_fails(monkeypatch, workdir, case):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spec.SpecError, match=rf"{re.escape(case)}: {MISSING}"):
        spec.read(CASES / case)


# a free device is checked against the kit by its model alone
FREE_MODELS = [("follower", "sky130_fd_pr__nfet_99v9", r"device 'sky130_fd_pr__nfet_99v9' is not in kit 'sky130'"),
               ("row_select", "sky130_fd_pr__pfet_01v8_lvt", r"device row_select needs a model of kind nfet, and "
                                                             r"sky130_fd_pr__pfet_01v8_lvt is of kind pfet"),
               ("column_bias", "sky130_fd_pr__diode_pw2nd_05v5", r"device column_bias needs a model of kind nfet")]


@pytest.mark.parametrize("role, model, message", FREE_MODELS, ids=[role for role, _, _ in FREE_MODELS])
def test_free_device_model_is_checked_against_the_kit(workdir, role, model, message):
    data = yaml.safe_load((CASES / "all_free.yaml").read_text())
    data["devices"][role]["model"] = model
    path = workdir / "free_model.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(spec.SpecError, match=message):
        spec.read(path)


def test_size_command_without_pdk_root(stale_design, workdir):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"} | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "size", str(CASES / "good.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "set PDK_ROOT to the folder that holds the sky130A kit" in done.stderr
    assert "Traceback" not in done.stderr
    assert not stale_design.exists()
