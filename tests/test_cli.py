import os
import subprocess
import sys

from conftest import CASES, ROOT


def test_size_command_reports_bad_spec(stale_design, workdir):
    # the command as make runs it, from this tree's src/ rather than any installed copy
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "size", str(CASES / "unknown_device_key.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "device follower: unknown key 'nf'" in done.stderr
    assert "Traceback" not in done.stderr
    assert "wrote" not in done.stdout
    assert not stale_design.exists()


def test_mux_command_without_a_fit_names_the_corner(workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    command = [sys.executable, "-m", "abbot_settle"]
    assert subprocess.run(command + ["size", str(CASES / "good.yaml")], cwd=workdir, capture_output=True, timeout=60,
                          env=environment).returncode == 0
    design = (workdir / "build" / "design" / "readout_slice.json").read_text()
    done = subprocess.run(command + ["mux"], cwd=workdir, capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbot-settle: mux: corner tt: ")
    assert "no such fit file" in done.stderr
    assert "Traceback" not in done.stderr
    assert (workdir / "build" / "design" / "readout_slice.json").read_text() == design
