import re
import shutil
import subprocess
import tomllib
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


# what signoff supplies to every deck, and what the rows of readout_slice.toml add
SUPPLIED = {"vdd": "1.8", "ccol": "2p", "rst_edge": "2n"}


def run_deck(tmp_path, source, stub, operating_point=True, supplied=None, extra=""):
    """The deck as signoff runs it alone: parameters after the title line, the stub slice in place of the
    extracted one, the design's operating point where the netlist stage writes it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    if operating_point:
        (tmp_path / "build" / "netlist" / "readout_slice.param.spice").write_text(".param vrst=0.7 ibias=1.3u\n")
    parameters = "".join(f".param {name}={value}\n" for name, value in (supplied or SUPPLIED).items())
    title, rest = source.read_text().split("\n", 1)
    if extra:
        rest = rest.replace("\n.endc\n", f"\n{extra}\n.endc\n")
    deck = tmp_path / "benches" / source.name
    deck.write_text(f"{title}\n{parameters}{stub}\n{rest}")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)


def figures(done):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def run_bench(tmp_path, currents, parameters=True):
    done = run_deck(tmp_path, TRANSFER, stub_slice(currents), operating_point=parameters)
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
    done = run_deck(tmp_path, RESET, reset_stub(0.05, 0.001))
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done)

    # by hand: the pixel falls 50 mV by 3 us plus 1 mV/us of leakage for 0.998 us, and the column
    # follows at a gain of 0.8; the drift over 4 to 6 us is 0.8 mV/us at the column
    assert float(found["pixel_step_mv"]) == pytest.approx(50 + 0.998, rel=1e-3)
    assert float(found["column_step_mv"]) == pytest.approx(0.8 * (50 + 0.998), rel=1e-3)
    assert float(found["column_drift_mv_per_us"]) == pytest.approx(0.8, rel=1e-3)


def test_reset_without_its_operating_point_fails(tmp_path):
    done = run_deck(tmp_path, RESET, reset_stub(0.05, 0.001), operating_point=False)
    assert done.returncode != 0
    assert "Could not find include file" in done.stdout + done.stderr
    assert "column_step_mv" not in figures(done)


PIXEL_NODE = ROOT / "benches" / "pixel_node.sp"


def pixel_stub(capacitance, leakage):
    """A pixel node of known capacitance that starts to leak when RST falls, and idle columns."""
    ports = " ".join(f"COL[{index}]" for index in range(8))
    lines = [f".subckt readout_slice VDD VSS VRST RST SEL IBIAS {ports}", "rref IBIAS VSS 1meg",
             f"cpix pix0 VSS {capacitance}", "rpix pix0 VSS 1e15",
             f"gleak VSS pix0 VDD RST {leakage / 1.8:.6g}"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(8)]
    return "\n".join(lines + [".ends readout_slice"])


@pytest.mark.parametrize("leakage", [20e-12, -20e-12], ids=["charging", "discharging"])
def test_pixel_node_capacitance_against_a_stub(tmp_path, leakage):
    # by hand: 0.1 fC on 5 fF is 20 mV; 20 pA moves the node 0.8 mV in the 200 ns window, which the bench
    # must take off, so a bench that ignored the drift or added it would be 4% out
    done = run_deck(tmp_path, PIXEL_NODE, pixel_stub(5e-15, leakage))
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures(done)["pixel_cap_ff"]) == pytest.approx(5.0, rel=5e-3)


def test_pixel_node_without_its_operating_point_fails(tmp_path):
    done = run_deck(tmp_path, PIXEL_NODE, pixel_stub(5e-15, 0.0), operating_point=False)
    assert done.returncode != 0
    assert "pixel_cap_ff" not in figures(done)


# parameters: signoff supplies vdd, temp, seed and every 'at' key of a bench's rows, and a later .param in
# the deck would take their place when the deck is run alone, so no deck may set one

CONFIGURATION = tomllib.loads((ROOT / "signoff" / "readout_slice.toml").read_text())
LIMITS_TABLE = tomllib.loads((ROOT / "signoff" / "readout_slice.limits.toml").read_text())
BENCHES = {bench["name"]: ROOT / bench["deck"] for bench in CONFIGURATION["bench"]}


def supplied_to(bench):
    names = {"vdd", "temp", "seed"}
    for row in CONFIGURATION["spec"] + LIMITS_TABLE["spec"]:
        if row["figure"].split(".")[0] == bench:
            names |= set(row.get("at", {}))
    return names


def deck_parameters(text):
    found = set()
    for line in text.lower().splitlines():
        if line.startswith(".param"):
            found |= set(re.findall(r"(\w+)\s*=", line[len(".param"):]))
    return found


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_sets_no_parameter_that_signoff_supplies(bench):
    text = BENCHES[bench].read_text()
    assert not deck_parameters(text) & supplied_to(bench)

    # and every parameter the deck uses comes from signoff or from the netlist stage
    used = set(re.findall(r"\{(\w+)\}", text.lower()))
    assert used <= supplied_to(bench) | {"vrst", "ibias"}, used - supplied_to(bench)


@pytest.mark.parametrize("text, found", [(".param ccol=2p\n", {"ccol"}), (".PARAM vdd = 1.8 ccol=2p\n", {"vdd", "ccol"}),
                                         ("* .param ccol=2p\n", set()), (".include x.spice\n", set())],
                         ids=["one", "two_on_a_line", "comment", "none"])
def test_deck_parameters_are_read(text, found):
    assert deck_parameters(text) == found


STUBS = {"transfer": lambda: stub_slice(CURRENTS), "reset": lambda: reset_stub(0.05, 0.001),
         "pixel_node": lambda: pixel_stub(5e-15, 0.0)}
SEEN = "\n".join(f'let seen{index} = @ccol{index}[capacitance]\necho "ccol{index}_seen = $&seen{index}"'
                 for index in range(8))


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_run_with_5pf_sees_5pf_on_every_column(tmp_path, bench):
    done = run_deck(tmp_path, BENCHES[bench], STUBS[bench](), supplied={**SUPPLIED, "ccol": "5p"}, extra=SEEN)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done)
    for index in range(8):
        assert float(found[f"ccol{index}_seen"]) == pytest.approx(5e-12, rel=1e-9)


def ramp_stub(current):
    """Column 0 charged by a constant current once RST has fallen, the other columns idle."""
    ports = " ".join(f"COL[{index}]" for index in range(8))
    lines = [f".subckt readout_slice VDD VSS VRST RST SEL IBIAS {ports}", "rref IBIAS VSS 1meg",
             "rpix pix0 VSS 1meg", f"gfeed VSS COL[0] VDD RST {current / 1.8:.6g}", "rleak COL[0] VSS 1e15"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(1, 8)]
    return "\n".join(lines + [".ends readout_slice"])


def test_reset_bench_column_charges_at_the_supplied_load(tmp_path):
    # by hand: the current ramps up over the 2 ns edge, so by 3 us it has delivered 5 uA for an effective
    # 0.999 us, 4.995 pC, which raises 5 pF by 0.999 V; the step (a fall counted positive) reads -999 mV,
    # where a deck that kept 2 pF would read -2497.5 mV
    done = run_deck(tmp_path, RESET, ramp_stub(5e-6), supplied={**SUPPLIED, "ccol": "5p"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures(done)["column_step_mv"]) == pytest.approx(-999.0, rel=1e-3)
