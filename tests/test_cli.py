import os
import subprocess
import sys

from conftest import CASES, ROOT, pinned_design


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


def test_garbled_spec_fails_and_removes_design(stale_design, workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "size", str(CASES / "garbled.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith(f"abbot-settle: {CASES / 'garbled.yaml'}: not valid YAML")
    assert "Traceback" not in done.stderr
    assert "wrote" not in done.stdout
    assert not stale_design.exists()


def test_size_command_without_the_grid_removes_design(stale_design, workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "size", str(CASES / "good.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbot-settle: size: corner tt: build/fit/grid/tt.json: no such fit file")
    assert "Traceback" not in done.stderr
    assert not stale_design.exists()


def test_mux_command_without_a_fit_names_the_corner(workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    command = [sys.executable, "-m", "abbot_settle"]
    pinned_design(CASES / "good.yaml")
    design = (workdir / "build" / "design" / "readout_slice.json").read_text()
    done = subprocess.run(command + ["mux"], cwd=workdir, capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbot-settle: mux: corner tt: ")
    assert "no such fit file" in done.stderr
    assert "Traceback" not in done.stderr
    assert (workdir / "build" / "design" / "readout_slice.json").read_text() == design


def test_views_command_without_a_layout_fails(workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    pinned_design(CASES / "good.yaml")
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "views"], cwd=workdir, capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbot-settle: views: no layout at build/gds/readout_slice.gds")
    assert "Traceback" not in done.stderr


def test_datasheet_command_without_a_run_fails(workdir):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "abbot_settle", "datasheet", "--signoff-run", "absent"], cwd=workdir,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbot-settle: datasheet: ")
    assert "absent" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (workdir / "doc").exists()
