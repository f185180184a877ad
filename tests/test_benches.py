import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TRANSFER = ROOT / "benches" / "transfer.sp"


SINK = 700e3


def stub_slice(currents):
    """A readout_slice with the real ports: while SEL is high each column is fed its own current, which
    settles it on a 700 kOhm sink, so that each column's sink current at its top level is known by hand."""
    ports = " ".join(f"COL[{index}]" for index in range(8))
    lines = [f".subckt readout_slice VDD VSS VRST RST SEL IBIAS {ports}", "rref IBIAS VSS 1meg"]
    for index, current in enumerate(currents):
        lines += [f"gfeed{index} VSS COL[{index}] SEL VSS {current / 1.8:.6g}",
                  f"rsink{index} COL[{index}] VSS {SINK:g}"]
    return "\n".join(lines + [".ends readout_slice"])


def run_bench(tmp_path, currents, parameters=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    if parameters:
        (tmp_path / "build" / "netlist" / "readout_slice.param.spice").write_text(".param vrst=0.7 ibias=1.3u\n")
    title, rest = TRANSFER.read_text().split("\n", 1)
    deck = tmp_path / "benches" / "transfer.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{stub_slice(currents)}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    return done, re.findall(r"(?m)^ibias_ua = (\S+)", done.stdout)


# the largest stands apart from the rest by 0.03 uA, far more than the bench's resolution
CURRENTS = [1.20e-6, 1.31e-6, 1.25e-6, 1.28e-6, 1.22e-6, 1.34e-6, 1.27e-6, 1.21e-6]


@pytest.mark.parametrize("currents", [CURRENTS, CURRENTS[::-1]], ids=["forward", "reversed"])
def test_transfer_reports_the_largest_column_current(tmp_path, currents):
    done, values = run_bench(tmp_path, currents)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(max(currents) * 1e6, rel=1e-4)


def test_transfer_without_its_operating_point_fails(tmp_path):
    done, values = run_bench(tmp_path, CURRENTS, parameters=False)
    assert done.returncode != 0
    assert "Could not find include file" in done.stdout + done.stderr
    assert values == []


RESET = ROOT / "benches" / "reset.sp"


def reset_stub(step, drift_per_us):
    """Column 0 follows the pixel node, which drops by step volts as RST falls and then leaks."""
    ports = " ".join(f"COL[{index}]" for index in range(8))
    lines = [f".subckt readout_slice VDD VSS VRST RST SEL IBIAS {ports}", "rref IBIAS VSS 1meg",
             f"bpix pix0 VSS v = 0.7 - {step} * (1.8 - v(RST)) / 1.8 - {drift_per_us} * max(time - 2.002e-6, 0) * 1e6",
             "ecol COL[0] VSS pix0 VSS 0.8"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(1, 8)]
    return "\n".join(lines + [".ends readout_slice"])


def test_reset_steps_and_drift_against_a_stub(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "readout_slice.param.spice").write_text(".param vrst=0.7 ibias=1.3u\n")
    title, rest = RESET.read_text().split("\n", 1)
    deck = tmp_path / "benches" / "reset.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{reset_stub(0.05, 0.001)}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))

    # by hand: the pixel falls 50 mV by 3 us plus 1 mV/us of leakage for 0.998 us, and the column
    # follows at a gain of 0.8; the drift over 4 to 6 us is 0.8 mV/us at the column
    assert float(figures["pixel_step_mv"]) == pytest.approx(50 + 0.998, rel=1e-3)
    assert float(figures["column_step_mv"]) == pytest.approx(0.8 * (50 + 0.998), rel=1e-3)
    assert float(figures["column_drift_mv_per_us"]) == pytest.approx(0.8, rel=1e-3)
