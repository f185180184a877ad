import shutil
import subprocess

from conftest import CASES


def test_size_command_reports_bad_spec(stale_design, workdir):
    command = shutil.which("abbot-settle")
    assert command, "abbot-settle is not on PATH"
    done = subprocess.run([command, "size", str(CASES / "unknown_device_key.yaml")], cwd=workdir,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "device follower: unknown key 'nf'" in done.stderr
    assert "Traceback" not in done.stderr
    assert "wrote" not in done.stdout
    assert not stale_design.exists()
