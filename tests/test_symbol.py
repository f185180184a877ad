import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

import pytest

from abbot_settle import design as design_file
from abbot_settle import netlist, ports
from abbot_settle.views import NOTE, symbol
from conftest import DESIGN, ROOT

# the direction xschem must read for each word of the port table
EXPECTED_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout", "supply": "inout", "ground": "inout"}

BENCH = """v {{xschem version=3.4.7 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
C {{{symbol}}} 0 0 0 0 {{name=x1}}
"""

# one top-level pin of the pin's own direction on every pin of x1, so that each net takes the pin's name and the
# netlister finds nothing undriven
PROBE = r"""
set report [open report.txt w]
puts $report "type\t[xschem getprop instance x1 cell::type]"
set symbols {in ipin.sym out opin.sym inout iopin.sym}
set index 0
foreach name [xschem instance_pins x1] {
  set direction [xschem getprop instance_pin x1 $name dir]
  puts $report "pin\t$name\t$direction\t[xschem getprop instance_pin x1 $name port_direction]"
  lassign [xschem instance_pin_coord x1 name $name] found x y
  if {[dict exists $symbols $direction]} {
    xschem instance [dict get $symbols $direction] $x $y 0 0 "name=p[incr index] lab=$name"
  }
}
set netlist_dir [pwd]
xschem set netlist_name bench.spice
puts $report "netlist\t[xschem netlist]"
foreach line [split [xschem get infowindow_text] \n] { puts $report "message\t$line" }
puts $report "end"
close $report
"""


@dataclass
class Built:
    design: dict
    cell: str
    subcircuit: list


@dataclass
class Report:
    code: int
    complete: bool = False
    errors: str = ""
    cell_type: str = ""
    pins: list = field(default_factory=list)
    netlist: str = ""
    messages: list = field(default_factory=list)
    instance: list = field(default_factory=list)
    subcircuits: list = field(default_factory=list)


@pytest.fixture(scope="module")
def built():
    try:
        design = design_file.read(ROOT / DESIGN)
        text = (ROOT / netlist.NETLIST).read_text()
    except (design_file.DesignError, OSError) as error:
        pytest.fail(f"{error}; run 'make slice' first")
    header = next((line.split() for line in text.splitlines() if line.startswith(".subckt ")), None)
    if header is None:
        pytest.fail(f"{netlist.NETLIST} has no .subckt line; run 'make slice' first")
    return Built(design, header[1], header[2:])


def instance_words(path):
    """The words of instance x1 in an xschem netlist, continuation lines joined."""
    words, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith("x1 "):
            words, inside = line.split(), True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        else:
            inside = False
    return words


def probe(symbol_path, folder):
    """What xschem 3.4.7 reads of a symbol: placed once in a bench of its own, then netlisted, in one run."""
    executable = shutil.which("xschem")
    if executable is None:
        pytest.fail("xschem is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    # xschem runs whose HOME has no .xschem can exit 1 without a netlist
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    (folder / "bench.sch").write_text(BENCH.format(symbol=symbol_path.resolve()))
    (folder / "probe.tcl").write_text(PROBE)
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"} | {"HOME": str(home)}
    try:
        run = subprocess.run([executable, "-q", "-x", "--no_x", "--tcl", "set undo_type memory",
                              "--script", "probe.tcl", "bench.sch"],
                             cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"xschem did not finish on {symbol_path} within 120 s")
    report = Report(run.returncode, errors=run.stderr.strip()[-400:])
    path = folder / "report.txt"
    for line in path.read_text().splitlines() if path.is_file() else []:
        kind, _, rest = line.partition("\t")
        if kind == "type":
            report.cell_type = rest
        elif kind == "pin":
            report.pins.append(tuple(rest.split("\t")))
        elif kind == "netlist":
            report.netlist = rest
        elif kind == "message":
            report.messages.append(rest)
        elif kind == "end":
            report.complete = True
    if (folder / "bench.spice").is_file():
        report.instance = instance_words(folder / "bench.spice")
        report.subcircuits = [line.split()[1] for line in (folder / "bench.spice").read_text().splitlines()
                              if line.startswith(".subckt ")]
    return report


def differences(report, cell, subcircuit, table):
    """Every way in which what xschem read disagrees with the netlist's .subckt line and the port table."""
    found = []
    if report.code != 0:
        found.append(f"xschem exited with code {report.code}: {report.errors}")
    if not report.complete:
        found.append("xschem wrote no complete report")
    if [port.name for port in table] != subcircuit:
        found.append(f"the port table {[port.name for port in table]} is not the .subckt line {subcircuit}")
    if report.cell_type != "subcircuit":
        found.append(f"xschem reads the symbol's type as {report.cell_type!r}, not subcircuit")
    if report.netlist != "0":
        found.append(f"xschem's netlist command returned {report.netlist!r}")
    found += [f"xschem: {message}" for message in report.messages if re.match(r"(?i)(warning|error)", message)]

    names = [pin[0] for pin in report.pins]
    found += [f"{name} is missing from the symbol" for name in subcircuit if name not in names]
    found += [f"{name} is on the symbol but not in the subcircuit" for name in names if name not in subcircuit]
    if sorted(names) == sorted(subcircuit):
        found += [f"pin {position} is {name} in xschem's order but {wanted} in the subcircuit's"
                  for position, (name, wanted) in enumerate(zip(names, subcircuit), 1) if name != wanted]

    words = {port.name: port.direction for port in table}
    for pin in report.pins:
        if len(pin) != 3:
            found.append(f"xschem reported an unreadable pin {pin}")
            continue
        name, direction, word = pin
        if name not in words:
            continue
        if direction != EXPECTED_DIRECTIONS[words[name]]:
            found.append(f"{name} reads dir={direction}, but the port table's {words[name]} wants "
                         f"dir={EXPECTED_DIRECTIONS[words[name]]}")
        if word != words[name]:
            found.append(f"{name} keeps port_direction={word}, but the port table says {words[name]}")

    if cell in report.subcircuits:
        found.append(f"xschem writes a .subckt {cell} of its own beside the netlist stage's")
    wanted = ["x1", *subcircuit, cell]
    if report.instance != wanted:
        found.append(f"xschem netlists the instance as {' '.join(report.instance)!r}, not {' '.join(wanted)!r}")
    return found


def test_symbol_netlists_as_the_subcircuit(built, tmp_path):
    path = symbol.write(built.design, tmp_path)
    assert path == tmp_path / "readout_slice.sym"
    table = ports.table(built.design["columns"])
    report = probe(path, tmp_path / "xschem")
    assert differences(report, built.cell, built.subcircuit, table) == []
    assert len(report.pins) == len(built.subcircuit) == 23


def test_symbol_is_reproducible_and_says_what_wrote_it(built, tmp_path):
    written = []
    for folder in (tmp_path / "first", tmp_path / "second"):
        folder.mkdir()
        written.append(symbol.write(built.design, folder).read_bytes())
    first, second = written
    assert first == second
    text = first.decode()
    assert text.splitlines()[0] == f"v {{xschem version=3.4.7 file_version=1.2 {NOTE}}}"
    assert "abbot-settle views" in text.splitlines()[0]
    assert str(tmp_path) not in text and str(ROOT) not in text


def test_pin_records_and_numbers_both_follow_the_subcircuit(built):
    records = re.findall(r"^B 5 .*\{name=(\S+) dir=\S+ sim_pinnumber=(\d+) ", symbol.text(built.design), re.M)
    assert [name for name, _ in records] == built.subcircuit
    assert [int(number) for _, number in records] == list(range(1, len(built.subcircuit) + 1))


def swap_names(text, first, second):
    return (text.replace(f"name={first} ", "name=@swap ").replace(f"name={second} ", f"name={first} ")
            .replace("name=@swap ", f"name={second} "))


def drop_line(text, marker):
    return "".join(line for line in text.splitlines(keepends=True) if marker not in line)


FAULTS = {
    "swapped": (lambda text: swap_names(text, "RST", "SEL"), r"pin 4 is SEL in xschem's order but RST"),
    "wrong_direction": (lambda text: text.replace("{name=OUT dir=out ", "{name=OUT dir=in "),
                        r"OUT reads dir=in, but the port table's output wants dir=out"),
    "supply_as_ground": (lambda text: text.replace("port_direction=supply", "port_direction=ground"),
                         r"VDD keeps port_direction=ground, but the port table says supply"),
    "missing": (lambda text: drop_line(text, "{name=EN[3] "), r"EN\[3\] is missing from the symbol"),
    "without_definition": (lambda text: drop_line(text, "spice_sym_def="),
                           r"xschem writes a \.subckt readout_slice of its own"),
    "truncated": (lambda text: text[:len(text) // 3], r"OUT is missing from the symbol"),
    "not_a_symbol": (lambda text: "readout_slice symbol\n", r"type as '', not subcircuit"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_comparison_reports_a_faulty_symbol(built, tmp_path, fault):
    edit, expected = FAULTS[fault]
    text = symbol.text(built.design)
    faulty = edit(text)
    assert faulty != text
    path = tmp_path / "readout_slice.sym"
    path.write_text(faulty)
    found = differences(probe(path, tmp_path / "xschem"), built.cell, built.subcircuit,
                        ports.table(built.design["columns"]))
    assert any(re.search(expected, difference) for difference in found), found


def test_comparison_reports_a_port_table_out_of_the_subcircuit_order(built):
    table = ports.table(built.design["columns"])
    pins = [(port.name, EXPECTED_DIRECTIONS[port.direction], port.direction) for port in table]
    report = Report(0, complete=True, cell_type="subcircuit", pins=pins, netlist="0",
                    instance=["x1", *built.subcircuit, built.cell])
    assert differences(report, built.cell, built.subcircuit, table) == []
    reordered = [table[0], table[2], table[1], *table[3:]]
    found = differences(report, built.cell, built.subcircuit, reordered)
    assert any(difference.startswith("the port table ['VDD', 'VRST', 'VSS'") for difference in found), found


def test_a_missing_xschem_fails(built, tmp_path, monkeypatch):
    path = symbol.write(built.design, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on PATH"):
        probe(path, tmp_path / "xschem")
