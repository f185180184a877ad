"""Behavioural Verilog of the slice's mux select, and the bench that reads which column the model puts on OUT."""

import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import NOTE
from ..design import DesignError
from ..ports import table

TIMEOUT_S = 60


class ModelError(RuntimeError):
    pass


def _columns(design):
    columns = design.get("columns")
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1:
        raise DesignError(f"the design's column count must be a positive whole number, not {columns!r}")
    cell = design.get("cell")
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", cell):
        raise DesignError(f"the cell name {cell!r} is not a Verilog identifier")
    return columns


def ports(columns):
    """The subcircuit's ports as Verilog ports, (name, direction, width, description), each bus NAME[k] of the
    subcircuit held as NAME[width-1:0] in the place of its first bit."""
    found = []
    for port in table(columns):
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port.name)
        name, bit = (match[1], int(match[2])) if match else (port.name, None)
        if bit is None:
            found.append([name, port.pin, 0, port.description])
        elif found and found[-1][0] == name and found[-1][2] == bit:
            found[-1][2] += 1
        elif bit == 0:
            found.append([name, port.pin, 1, port.description])
        else:
            raise DesignError(f"port {port.name} is not the next bit of bus {name}")
    return [tuple(one) for one in found]


def text(design):
    columns = _columns(design)
    declared = []
    for name, direction, width, description in ports(columns):
        kind = "reg" if name == "OUT" else "wire"
        bus = f" [{width - 1}:0]" if width else ""
        declared.append((f"{direction} {kind}{bus} {name}", description))
    lines = [f"// {NOTE}",
             "// OUT's value stands for the column line that the mux last joined to the sample capacitor: each analog",
             "// net is one bit that names a level rather than carries one, and x on OUT means two or more channels",
             "// conduct at once, which mixes their columns",
             f"module {design['cell']} ("]
    for index, (declaration, description) in enumerate(declared):
        separator = "," if index < len(declared) - 1 else ""
        lines.append(f"    {declaration}{separator}  // {description}")
    lines += [");", "",
              "    // pixels, bias and supplies are not modelled, and the columns are never driven", "",
              "    always @* begin",
              "        case (EN)",
              f"            {columns}'b{'0' * columns}: ;  // sample capacitor holds"]
    for channel in range(columns):
        enable = "".join("1" if bit == channel else "0" for bit in reversed(range(columns)))
        lines.append(f"            {columns}'b{enable}: OUT = COL[{channel}];")
    lines += ["            default: OUT = 1'bx;", "        endcase", "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def write(design, folder):
    path = Path(folder) / f"{design['cell']}.v"
    path.write_text(text(design))
    return path


def module_ports(source, cell):
    """The port names of the module's ANSI header in order, each bus NAME[n:0] as NAME[0] to NAME[n] as the
    subcircuit names them, or None when the file holds no such module."""
    match = re.search(rf"(?m)^\s*module\s+{re.escape(cell)}\s*\((.*?)\);", source, re.S)
    if not match:
        return None
    names = []
    for part in re.sub(r"//[^\n]*", "", match[1]).split(","):
        if not part.strip():
            continue
        bus = re.search(r"\[\s*(\d+)\s*:\s*0\s*\]", part)
        name = part.split()[-1]
        names += [f"{name}[{bit}]" for bit in range(int(bus[1]) + 1)] if bus else [name]
    return names


# cases: the enables of each phase, OUT read over every vector of column codes in each

@dataclass(frozen=True)
class Case:
    phases: tuple

    @property
    def name(self):
        return " then ".join("+".join(f"EN[{channel}]" for channel in phase) or "none" for phase in self.phases)


def cases(columns, hold_channel):
    found = [Case(((channel,),)) for channel in range(columns)]
    found += [Case((pair,)) for pair in itertools.combinations(range(columns), 2)]
    found.append(Case(((hold_channel,), ())))
    return found


def expected(case):
    outcomes = []
    for phase in case.phases:
        outcomes.append(f"COL[{phase[0]}]" if len(phase) == 1 else "x" if phase else "held")
    return " then ".join(outcomes)


def codes(columns):
    """The bit that each column carries in each vector: its index in binary, then the complement, so that no
    column's sequence is constant and a held OUT is told from every column."""
    bits = max(1, (columns - 1).bit_length())
    straight = [[(column >> bit) & 1 for column in range(columns)] for bit in range(bits)]
    return straight + [[1 - value for value in vector] for vector in straight]


def word(values):
    return "".join(str(value) for value in reversed(values))


def bench(design, found_cases):
    columns = _columns(design)
    vectors = codes(columns)
    lines = ["module bench;", f"    reg [{columns - 1}:0] col;", f"    reg [{columns - 1}:0] en;",
             f"    wire [{columns - 1}:0] line = col;", "    wire out;",
             "    wire vdd = 1'b1, vss = 1'b0, vrst = 1'b1, rst = 1'b1, sel = 1'b0, ibias = 1'b1;", "",
             f"    {design['cell']} dut (vdd, vss, vrst, rst, sel, ibias, line, en, out);", "",
             "    initial begin"]
    for number, case in enumerate(found_cases):
        for phase_number, phase in enumerate(case.phases):
            enables = word([1 if channel in phase else 0 for channel in range(columns)])
            lines.append(f"        en = {columns}'b{enables};")
            for vector_number, vector in enumerate(vectors):
                lines += [f"        col = {columns}'b{word(vector)};",
                          f'        #1 $display("case %0d phase %0d vector %0d en %b col %b out %b", '
                          f"{number}, {phase_number}, {vector_number}, en, col, out);"]
    lines += ["        $finish;", "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def tool(name):
    found = shutil.which(name)
    if not found:
        raise ModelError(f"{name} is not on PATH")
    return found


def simulate(model, design, found_cases, folder):
    """The bench's output for the model file in Icarus Verilog, run in folder."""
    model, folder = Path(model), Path(folder)
    if not model.is_file():
        raise ModelError(f"model {model} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench(design, found_cases))
    steps = [[tool("iverilog"), "-g2005", "-o", "bench.vvp", "bench.v", str(model.resolve())],
             [tool("vvp"), "-n", "bench.vvp"]]
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{Path(command[0]).name} did not finish within {TIMEOUT_S} s") from None
        if done.returncode != 0:
            raise ModelError(f"{Path(command[0]).name} failed on {model}: {(done.stdout + done.stderr).strip()}")
    return done.stdout


LINE = re.compile(r"case (\d+) phase (\d+) vector (\d+) en ([01xz]+) col ([01xz]+) out ([01xz])")


def read_run(output, design, found_cases):
    """{case name: outcome} from the bench's output, each phase's outcome COL[k] when OUT carried column k's
    code, held when it kept the bit it last had, x when any bit was x or z, and other for anything else."""
    columns = _columns(design)
    vectors = codes(columns)
    bits = {}
    for line in output.splitlines():
        if not line.strip() or line.startswith("VCD info") or "$finish" in line:
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ModelError(f"bench output line cannot be read: {line.strip()!r}")
        number, phase, vector = (int(group) for group in match.groups()[:3])
        if number >= len(found_cases) or phase >= len(found_cases[number].phases) or vector >= len(vectors):
            raise ModelError(f"bench output names no case of this run: {line.strip()!r}")
        enables = word([1 if channel in found_cases[number].phases[phase] else 0 for channel in range(columns)])
        if match[4] != enables or match[5] != word(vectors[vector]):
            raise ModelError(f"bench output line does not hold the stimulus of its case: {line.strip()!r}")
        if (number, phase, vector) in bits:
            raise ModelError(f"bench output repeats case {number} phase {phase} vector {vector}")
        bits[number, phase, vector] = match[6]

    found = {}
    for number, case in enumerate(found_cases):
        outcomes, last = [], None
        for phase in range(len(case.phases)):
            sequence = [bits.get((number, phase, vector)) for vector in range(len(vectors))]
            if None in sequence:
                raise ModelError(f"bench output lacks case {case.name}")
            outcomes.append(outcome(sequence, vectors, last))
            last = sequence[-1]
        found[case.name] = " then ".join(outcomes)
    return found


def outcome(sequence, vectors, last):
    if any(bit not in "01" for bit in sequence):
        return "x"
    matches = [column for column in range(len(vectors[0])) if sequence == [str(vector[column]) for vector in vectors]]
    if len(matches) == 1:
        return f"COL[{matches[0]}]"
    if last is not None and all(bit == last for bit in sequence):
        return "held"
    return "other"


def compare(transistors, model):
    """Every case whose outcome differs between the transistor-level run and the model, or that one of them
    lacks, as one line each."""
    differences = []
    for name in list(transistors) + [name for name in model if name not in transistors]:
        if name not in model:
            differences.append(f"{name}: the model gives no outcome")
        elif name not in transistors:
            differences.append(f"{name}: the transistor-level run gives no outcome")
        elif transistors[name] != model[name]:
            differences.append(f"{name}: transistors give {transistors[name]}, model gives {model[name]}")
    return differences


def check(model, design, found_cases, transistors, folder):
    """compare() of the transistor-level outcomes with the model's, or one line saying why the model gave none."""
    try:
        found = read_run(simulate(model, design, found_cases, folder), design, found_cases)
    except ModelError as error:
        return [f"model: {error}"]
    return compare(transistors, found)
