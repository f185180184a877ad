import os
import re
import shutil
import subprocess
import sys
import time

import pytest

from abbot_settle import design as design_file
from abbot_settle import kit, ports
from abbot_settle.fit.runner import Deck, RunError, run_one
from abbot_settle.views import NOTE, verilog
from conftest import CASES, DESIGN, ROOT

NETLIST = ROOT / "build" / "netlist" / "readout_slice.spice"
PARAMETERS = ROOT / "build" / "netlist" / "readout_slice.param.spice"
SWAPPED = ROOT / "tests" / "faults" / "verilog_swapped_enable.patch"
SWAPPED_CHANNELS = (2, 5)
HOLD_CHANNEL = 3
VDD = 1.8

# eight levels 90 mV apart inside the tt swing of 0.17 to 0.89 V, and the level index of each column in
# each of three vectors, chosen so that every three columns have no column in the middle in all three
LEVELS = tuple(round(0.20 + 0.09 * index, 3) for index in range(8))
ORDERS = ((0, 1, 2, 3, 4, 5, 6, 7), (3, 2, 1, 0, 7, 6, 5, 4), (1, 0, 3, 2, 5, 4, 7, 6))

# One enabled channel carries no dc current, so OUT sits within microvolts of its column. Two enabled
# channels divide at least 90 mV between their on-resistances, and OUT lies between their levels. It comes
# within 2 mV of one of them only if that channel conducts 44 times as well as the other, where two equal
# switches inside the swing differ by far less (at tt OUT lies 46 to 58% of the way from one level to the
# other). A third column's level lies between the two in at most two of the three vectors, and in the
# remaining one it is at least 90 mV outside them.
BAND_V = 2e-3

# the hold transient: EN[3] on from 10 to 300 ns, then the columns step up by half a level spacing at 600 ns;
# OUT must hold within the pedestal (1 mV spec) and 1 us of droop and coupling (18 uV in all at tt)
HOLD_STEP_V = 0.045
HOLD_BAND_V = 3e-3
HOLD_TIMES = {"hold_on": 290e-9, "hold_end": 1.3e-6}


def level(vector, column):
    return LEVELS[ORDERS[vector][column]]


def channels(design):
    return design["columns"]


def static_cases(columns):
    return [case for case in verilog.cases(columns, HOLD_CHANNEL) if len(case.phases) == 1]


def hold_case(columns):
    return next(case for case in verilog.cases(columns, HOLD_CHANNEL) if len(case.phases) == 2)


def deck_text(columns, library):
    instance = " ".join(f"col{index}" for index in range(columns)) + " " + " ".join(f"en{index}" for index in range(columns))
    held = " ".join(f"hold_col{index}" for index in range(columns)) + " " + " ".join(f"hold_en{index}" for index in range(columns))
    lines = ["readout slice mux select: OUT at each enable pattern of one and two channels, and held with none",
             f".lib {library} tt", ".temp 27", f".param vdd={VDD}", f".include {PARAMETERS}", f".include {NETLIST}", "",
             "* row deselected, so only the sources drive the columns",
             f"xdut vdd 0 vrst rst sel ibias {instance} out readout_slice",
             f"xhold vdd 0 vrst rst sel hold_ibias {held} hold_out readout_slice",
             "vvdd vdd 0 {vdd}", "vvrst vrst 0 {vrst}", "vrst rst 0 {vdd}", "vsel sel 0 0",
             "iref vdd ibias {ibias}", "ihold vdd hold_ibias {ibias}"]
    lines += [f"vcol{index} col{index} 0 {level(0, index)}" for index in range(columns)]
    lines += [f"ven{index} en{index} 0 0" for index in range(columns)]
    for index in range(columns):
        start, end = level(0, index), round(level(0, index) + HOLD_STEP_V, 6)
        lines.append(f"vhcol{index} hold_col{index} 0 pwl(0 {start} 600n {start} 610n {end})")
    for index in range(columns):
        wave = "pwl(0 0 10n 0 11n {vdd} 300n {vdd} 301n 0)" if index == HOLD_CHANNEL else "0"
        lines.append(f"vhen{index} hold_en{index} 0 {wave}")

    control = ["set num_threads=1", "tran 1n 1.4u"]
    for name, at in HOLD_TIMES.items():
        control += [f"meas tran {name} find v(hold_out) at={at:g}"]
    control += ["echo hold", "print " + " ".join(HOLD_TIMES)]
    readings = "v(out) " + " ".join(f"v(en{index})" for index in range(columns)) + " " + " ".join(f"v(col{index})" for index in range(columns))
    for number, case in enumerate(static_cases(columns)):
        for vector in range(len(ORDERS)):
            control += [f"alter vcol{index} dc = {level(vector, index)}" for index in range(columns)]
            control += [f"alter ven{index} dc = {VDD if index in case.phases[0] else 0}" for index in range(columns)]
            control += ["op", f"echo case {number} vector {vector}", f"print {readings}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def column_at(out, levels):
    near = [column for column, value in enumerate(levels) if abs(out - value) <= BAND_V]
    return f"COL[{near[0]}]" if len(near) == 1 else "x"


def static_outcome(readings, columns):
    found = {column_at(out, [level(vector, column) for column in range(columns)]) for vector, out in enumerate(readings)}
    return found.pop() if len(found) == 1 else "x"


def hold_outcome(values, columns):
    on = column_at(values["hold_on"], [level(0, column) for column in range(columns)])
    if abs(values["hold_end"] - values["hold_on"]) <= HOLD_BAND_V:
        return f"{on} then held"
    return f"{on} then " + column_at(values["hold_end"], [level(0, column) + HOLD_STEP_V for column in range(columns)])


VALUE = re.compile(r"(\S+)\s+=\s+(\S+)")
MARK = re.compile(r"case (\d+) vector (\d+)")


def read_log(log, columns):
    """{case name: outcome} from the ngspice log. A case lacks from it when any of its vectors does; a reading
    that is not a number, or whose enables and columns are not those of its case, fails."""
    cases = static_cases(columns)
    blocks, current = {}, None
    for line in log.splitlines():
        line = line.strip()
        if line == "hold":
            current = blocks.setdefault("hold", {})
        elif match := MARK.fullmatch(line):
            current = blocks.setdefault((int(match[1]), int(match[2])), {})
        elif current is not None and (match := VALUE.fullmatch(line)):
            assert match[1] not in current, f"ngspice log repeats {match[1]} in one reading: {line!r}"
            try:
                current[match[1]] = float(match[2])
            except ValueError:
                raise AssertionError(f"ngspice reading cannot be read: {line!r}") from None

    found = {}
    for number, case in enumerate(cases):
        readings = []
        for vector in range(len(ORDERS)):
            values = blocks.get((number, vector), {})
            if "v(out)" not in values:
                break
            for index in range(columns):
                enable = VDD if index in case.phases[0] else 0.0
                assert values.get(f"v(en{index})") == pytest.approx(enable, abs=1e-6), (case.name, vector, values)
                assert values.get(f"v(col{index})") == pytest.approx(level(vector, index), abs=1e-6), (case.name, vector, values)
            readings.append(values["v(out)"])
        else:
            found[case.name] = static_outcome(readings, columns)
    if set(HOLD_TIMES) <= set(blocks.get("hold", {})):
        found[hold_case(columns).name] = hold_outcome(blocks["hold"], columns)
    return found


def all_cases(columns):
    return verilog.cases(columns, HOLD_CHANNEL)


@pytest.fixture(scope="module")
def design():
    try:
        found = design_file.read(ROOT / DESIGN)
    except design_file.DesignError as error:
        pytest.fail(f"{error}; run 'make slice' first")
    if not NETLIST.is_file() or not PARAMETERS.is_file():
        pytest.fail(f"{NETLIST} or {PARAMETERS} does not exist; run 'make slice' first")
    assert found["columns"] == len(LEVELS), "the levels and vectors of this test are laid out for eight columns"
    return found


@pytest.fixture(scope="module")
def transistors(design, tmp_path_factory):
    """The outcome of every case in the transistor-level mux, from one ngspice run at tt, 27 C and 1.8 V."""
    folder = tmp_path_factory.mktemp("verilog_spice")
    # signoff's ngspice compatibility mode, which ngspice reads from beside the deck
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = Deck("verilog/mux", folder, deck_text(channels(design), kit.model_library(design["kit"])))
    started = time.monotonic()
    run_one(deck, timeout=300)
    print(f"ngspice: {time.monotonic() - started:.1f} s")
    log = deck.log.read_text(errors="replace")
    return read_log(log, channels(design)), log


@pytest.fixture(scope="module")
def model(design, tmp_path_factory):
    return verilog.write(design, tmp_path_factory.mktemp("verilog_model"))


def test_netlist_ports_are_the_model_ports(design, model):
    subckt = next(line for line in NETLIST.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert subckt.split()[1] == design["cell"]
    assert subckt.split()[2:] == ports.names(channels(design))
    assert verilog.module_ports(model.read_text(), design["cell"]) == ports.names(channels(design))


def test_model_opens_with_the_note_and_is_reproducible(design, model, tmp_path):
    assert model.name == f"{design['cell']}.v"
    first = model.read_text().splitlines()[0]
    assert first == f"// {NOTE}"
    again = verilog.write(dict(design), tmp_path)
    assert again.read_bytes() == model.read_bytes()
    assert str(tmp_path) not in again.read_text() and str(model.parent) not in again.read_text()


def test_model_is_clean_verilog_2005(model, tmp_path):
    done = subprocess.run([verilog.tool("iverilog"), "-g2005", "-Wall", "-o", str(tmp_path / "model.vvp"), str(model)],
                          capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr


def test_transistor_mux_selects_one_column(design, transistors):
    found, _ = transistors
    expected = {case.name: verilog.expected(case) for case in all_cases(channels(design))}
    assert not verilog.compare(expected, found), "\n".join(verilog.compare(expected, found))


def test_model_matches_transistor_mux(design, transistors, model, tmp_path):
    differences = verilog.check(model, design, all_cases(channels(design)), transistors[0], tmp_path)
    assert not differences, "\n".join(differences)


def patched_model(design_path, folder):
    """The model that the generator writes with the swapped-enable patch applied to a copy of src/."""
    tree = folder / "tree"
    shutil.copytree(ROOT / "src", tree / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    done = subprocess.run([patch, "-p1", "--force", "--fuzz=0", f"--input={SWAPPED}"], cwd=tree, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    program = ("import sys\nfrom abbot_settle.design import read\nfrom abbot_settle.views import verilog\n"
               "assert verilog.__file__.startswith(sys.argv[2]), verilog.__file__\n"
               "print(verilog.write(read(sys.argv[1]), sys.argv[3]))\n")
    (folder / "model").mkdir()
    done = subprocess.run([sys.executable, "-c", program, str(design_path), str(tree / "src"), str(folder / "model")],
                          capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL,
                          env=os.environ | {"PYTHONPATH": str(tree / "src")})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "model" / done.stdout.strip().rsplit("/", 1)[-1]


def test_swapped_enable_is_reported(design, transistors, tmp_path):
    assert "deliberate test bug" in SWAPPED.read_text().splitlines()[0]
    swapped = patched_model(ROOT / DESIGN, tmp_path)
    differences = verilog.check(swapped, design, all_cases(channels(design)), transistors[0], tmp_path / "run")
    first, second = SWAPPED_CHANNELS
    assert differences == [f"EN[{first}]: transistors give COL[{first}], model gives COL[{second}]",
                           f"EN[{second}]: transistors give COL[{second}], model gives COL[{first}]"], differences


# the comparison on its own

def test_garbled_model_fails(design, model, tmp_path):
    source = model.read_text()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(source[: source.index("endcase")])
    cases = all_cases(channels(design))
    expected = {case.name: verilog.expected(case) for case in cases}
    differences = verilog.check(garbled, design, cases, expected, tmp_path / "run")
    assert len(differences) == 1 and differences[0].startswith("model: iverilog failed"), differences


def test_missing_model_fails(design, tmp_path):
    cases = all_cases(channels(design))
    expected = {case.name: verilog.expected(case) for case in cases}
    differences = verilog.check(tmp_path / "absent.v", design, cases, expected, tmp_path / "run")
    assert differences == [f"model: model {tmp_path / 'absent.v'} does not exist"]


def test_model_without_hold_or_x_fails(design, tmp_path):
    cases = all_cases(channels(design))
    expected = {case.name: verilog.expected(case) for case in cases}
    differences = verilog.check(CASES / "verilog" / "no_hold.v", design, cases, expected, tmp_path)
    assert len(differences) == 29, differences
    assert f"EN[{HOLD_CHANNEL}] then none: transistors give COL[{HOLD_CHANNEL}] then held, model gives COL[{HOLD_CHANNEL}] then other" in differences
    assert not [line for line in differences if re.match(r"EN\[\d\]:", line)], differences


def test_bench_output_lacking_a_line_fails(design, model, tmp_path):
    cases = all_cases(channels(design))
    output = verilog.simulate(model, design, cases, tmp_path)
    kept = "\n".join(line for line in output.splitlines() if not line.startswith("case 4 phase 0 vector 2 "))
    with pytest.raises(verilog.ModelError, match=r"lacks case EN\[4\]"):
        verilog.read_run(kept, design, cases)
    with pytest.raises(verilog.ModelError, match="cannot be read"):
        verilog.read_run(output.replace("out 1", "out 2", 1), design, cases)


def test_ngspice_result_lacking_a_case_fails(design, transistors):
    found, log = transistors
    columns = channels(design)
    lacking = read_log(re.sub(r"(?s)\ncase 9 vector 1\n.*?\n(?=case 9 vector 2\n)", "\n", log), columns)
    name = static_cases(columns)[9].name
    assert name not in lacking
    assert verilog.compare(lacking, found) == [f"{name}: the transistor-level run gives no outcome"]

    without_hold = read_log(log.replace("\nhold\n", "\n"), columns)
    assert verilog.compare(without_hold, found) == [f"{hold_case(columns).name}: the transistor-level run gives no outcome"]


def test_model_outcome_lacking_a_case_fails():
    assert verilog.compare({"EN[0]": "COL[0]", "EN[1]": "COL[1]"}, {"EN[0]": "COL[0]"}) == ["EN[1]: the model gives no outcome"]


@pytest.mark.parametrize("readings, outcome", [
    ((0.2, 0.47, 0.29), "COL[0]"),
    ((0.2 + 0.0019, 0.47 - 0.0019, 0.29), "COL[0]"),
    ((0.2 + 0.0021, 0.47, 0.29), "x"),
    # a mix of columns 0 and 2 at column 1's level in the first vector, and outside it in the others
    ((0.29, 0.425, 0.335), "x"),
])
def test_static_outcome_band(readings, outcome):
    assert static_outcome(readings, 8) == outcome


@pytest.mark.parametrize("end, outcome", [(0.47 + 0.0029, "COL[3] then held"), (0.47 + 0.045, "COL[3] then COL[3]"),
                                          (0.47 + 0.02, "COL[3] then x")])
def test_hold_outcome_band(end, outcome):
    assert hold_outcome({"hold_on": 0.47, "hold_end": end}, 8) == outcome


def test_missing_tools_fail(monkeypatch, tmp_path, design):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        run_one(Deck("verilog/none", tmp_path / "deck", "* nothing\n.end\n"))
    cases = all_cases(channels(design))
    differences = verilog.check(__file__, design, cases, {}, tmp_path / "run")
    assert differences == ["model: iverilog is not on PATH"]
