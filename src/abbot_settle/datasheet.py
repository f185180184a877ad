"""The slice's datasheet, written from a whole signoff run and the design file that the run judged."""

import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import design as design_file
from . import fit, kit, layout, netlist, ports, predict, spec, study
from .model import ModelError

RUN = study.RUN
OUT = Path("doc/datasheet.rst")
COMMAND = "abbot-settle datasheet"

REPORT_KEYS = ("version", "name", "verdict", "release", "not_run", "figures", "checks", "inputs")
# every check of an analog run; a whole run reports each, with n/a where it had nothing to judge
CHECKS = ("lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults")
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
STATUSES = ("pass", "fail", "error", "open", "n/a")

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TABLE_RULE = re.compile(r"\|(?:---\|){8}")
TABLE_STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?P<schematic> on the schematic)?"
                          r"(?P<stretch> \(stretch\))?")
LIMIT_PART = re.compile(r"at (least|most) (\S+)")
SAMPLE = re.compile(r"\bsample (\d+)$")
SHA256 = re.compile(r"[0-9a-f]{64}")

DEVICE_NAMES = {
    "follower": "Follower", "row_select": "Row select", "reset": "Reset", "photodiode": "Photodiode",
    "column_bias": "Column bias", "bias_reference": "Bias reference", "mux_nfet": "Mux switch nfet",
    "mux_pfet": "Mux switch pfet", "mux_dummy_nfet": "Mux dummy nfet", "mux_dummy_pfet": "Mux dummy pfet",
    "inverter_nfet": "Enable inverter nfet", "inverter_pfet": "Enable inverter pfet",
    "sample_cap": "Sample capacitor",
}
MUX_STAGE = ("mux_nfet", "mux_pfet", "mux_dummy_nfet", "mux_dummy_pfet")
FIGURE_SIZE = (5.6, 3.6)
DPI = 100


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str = None
    sample: int = None


@dataclass
class Result:
    """One row of the run: its limits, its values from values.csv, and signoff's status for it."""

    name: str
    unit: str
    minimum: float
    maximum: float
    stretch: bool
    values: list
    status: str
    limits_row: bool
    figure: str = ""

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    @property
    def sampled(self):
        return any(value.sample is not None for value in self.values)

    @property
    def worst(self):
        return worst([value.value for value in self.values], self.minimum, self.maximum)

    @property
    def worst_value(self):
        if not self.limited:
            return None
        found = self.worst
        return next(value for value in self.values if value.value == found)

    @property
    def margin(self):
        return None if not self.limited else margin(self.worst, self.minimum, self.maximum)

    @property
    def limit_text(self):
        return limit_text(self.minimum, self.maximum)


def worst(values, minimum=None, maximum=None):
    """The greatest value under a lone maximum, the least over a lone minimum, and with both the value nearest
    either bound, as signoff takes it; None for a row without limits."""
    values = list(values)
    if not values:
        raise DatasheetError("a row without values has no worst value")
    if maximum is not None and minimum is None:
        return max(values)
    if minimum is not None and maximum is None:
        return min(values)
    if minimum is None:
        return None
    return min(values, key=lambda value: min(value - minimum, maximum - value))


def margin(value, minimum=None, maximum=None):
    """(limit - value) / limit for a maximum, (value - limit) / limit for a minimum, the lesser with both; None
    where a limit is 0, since no fraction of it can be given."""
    parts = []
    for bound, sense in ((maximum, -1), (minimum, 1)):
        if bound is None:
            continue
        if bound == 0:
            return None
        parts.append(sense * (value - bound) / abs(bound))
    # plus zero, so that a value on its maximum prints as 0.0% rather than -0.0%
    return min(parts) + 0.0 if parts else None


def limit_text(minimum, maximum):
    """A row's limits as signoff writes them in table.md."""
    parts = [f"at {word} {bound:.7g}" for word, bound in (("least", minimum), ("most", maximum)) if bound is not None]
    return ", ".join(parts) or "no limit"


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


# the run's files

def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; run 'signoff run' whole first")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable signoff report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report, the top level is not an object")
    if missing := [key for key in REPORT_KEYS if key not in report]:
        raise DatasheetError(f"{path}: not a signoff report, it lacks {missing[0]!r}")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("release", bool), ("not_run", list),
                      ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report[key], kind):
            raise DatasheetError(f"{path}: {key} must be of type {kind.__name__}, not {report[key]!r}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or check.get("status") not in STATUSES or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{path}: check {name!r} has no status of {', '.join(STATUSES)} with its items")
    for name, digest in report["inputs"].items():
        if not isinstance(digest, str) or not SHA256.fullmatch(digest):
            raise DatasheetError(f"{path}: input {name!r} has no sha256 but {digest!r}")
    return report


def check_whole(report, run):
    where = Path(run) / "report.json"
    if report["not_run"]:
        raise DatasheetError(f"{where}: the run was not whole, it left out {', '.join(map(str, report['not_run']))}")
    if report["verdict"] not in WHOLE_VERDICTS:
        raise DatasheetError(f"{where}: the verdict is {report['verdict']!r}, and a datasheet needs a whole run "
                             f"whose verdict is one of {', '.join(WHOLE_VERDICTS)}")
    if missing := [name for name in CHECKS if name not in report["checks"]]:
        raise DatasheetError(f"{where}: the run was not whole, it has no {missing[0]} check")


def check_inputs(report, run, files, root):
    """Each file must be an input of the run under its path from the root, with the sha256 the run took."""
    where = Path(run) / "report.json"
    inputs = {os.path.normpath(name): digest for name, digest in report["inputs"].items()}
    for role, path in files.items():
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{role} {path} does not exist")
        key = os.path.normpath(os.path.relpath(os.path.abspath(path), os.path.abspath(root)))
        if key not in inputs:
            raise DatasheetError(f"{where} names no input {key}, so the run did not judge the {role} {path}")
        found = sha256(path)
        if found != inputs[key]:
            raise DatasheetError(f"the {role} {path} is not the one that the run judged (sha256 {found[:12]} "
                                 f"against {inputs[key][:12]} in {where}); run signoff again")


def read_values(path, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the run wrote no values")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader, None)
        if header != VALUE_HEADER:
            raise DatasheetError(f"{path}: the header is {header!r}, not {','.join(VALUE_HEADER)}")
        values = []
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(VALUE_HEADER):
                raise DatasheetError(f"{path}: line {line} has {len(fields)} fields, not {len(VALUE_HEADER)}")
            name, where, number, unit, made_on = fields
            if not name or not where.strip():
                raise DatasheetError(f"{path}: line {line} has no row or no place")
            try:
                value = float(number)
            except ValueError:
                raise DatasheetError(f"{path}: line {line}: {number!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {line}: {number!r} is not a finite number")
            if made_on not in NETLISTS:
                raise DatasheetError(f"{path}: line {line}: netlist {made_on!r} is not one of {', '.join(NETLISTS)}")
            first = where.split()[0]
            sample = SAMPLE.search(where)
            values.append(Value(name, where, value, unit, made_on, first if first in corners else None,
                                int(sample[1]) if sample else None))
    except csv.Error as error:
        raise DatasheetError(f"{path}: line {reader.line_num}: {error}") from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def _cells(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the run wrote no row table")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or not TABLE_RULE.fullmatch(lines[1]):
        raise DatasheetError(f"{path}: not signoff's row table, the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} is not a row of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, cells))
        status = TABLE_STATUS.fullmatch(row["Status"])
        if not status:
            raise DatasheetError(f"{path}: line {number}: status {row['Status']!r} is not signoff's")
        row["line"], row["status"] = number, status
        row["minimum"], row["maximum"] = _table_limits(row["Limit"], f"{path}: line {number}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def _table_limits(text, where):
    if text == "no limit":
        return None, None
    bounds = {}
    for part in text.split(", "):
        match = LIMIT_PART.fullmatch(part)
        try:
            bound = float(match[2]) if match else None
        except ValueError:
            bound = None
        if bound is None or match[1] in bounds:
            raise DatasheetError(f"{where}: limit {text!r} is not signoff's")
        bounds[match[1]] = bound
    return bounds.get("least"), bounds.get("most")


def results(limits, values, table, where):
    """The run's rows in its own order, each checked against signoff's row table."""
    names = list(dict.fromkeys(value.row for value in values))
    if missing := [name for name in limits.rows if name not in names]:
        raise DatasheetError(f"{where}: row {missing[0]} of {limits.path.name} has no figure in values.csv")
    if empty := [row for row in table if not row["Worst"]]:
        raise DatasheetError(f"{where}: table.md line {empty[0]['line']} ({empty[0]['Row']}) has no figure")
    if len(table) != len(names):
        raise DatasheetError(f"{where}: table.md has {len(table)} rows and values.csv figures for {len(names)}")

    found = []
    for name, line in zip(names, table):
        own = [value for value in values if value.row == name]
        numbers = [value.value for value in own]
        units = {value.unit for value in own}
        row = limits.rows.get(name)
        stretch = bool(line["status"]["stretch"])
        if row is not None:
            minimum, maximum, unit, figure = row.minimum, row.maximum, row.unit, row.figure
            if row.stretch != stretch:
                raise DatasheetError(f"{where}: row {name} is {'' if row.stretch else 'not '}a stretch row in "
                                     f"{limits.path.name}, and table.md line {line['line']} says otherwise")
        else:
            minimum, maximum, unit, figure = line["minimum"], line["maximum"], line["Unit"], ""
        result = Result(name, unit, minimum, maximum, stretch, own, line["Status"], row is not None, figure)

        differs = []
        if units != {line["Unit"]} or unit != line["Unit"]:
            differs.append("unit")
        if limit_text(minimum, maximum) != line["Limit"]:
            differs.append("limit")
        if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (line["Least"], line["Greatest"]):
            differs.append("least or greatest value")
        if result.limited and f"{result.worst:.5g}" != line["Worst"]:
            differs.append("worst value")
        word = line["status"]["word"]
        if result.limited:
            within = all((minimum is None or number >= minimum) and (maximum is None or number <= maximum)
                         for number in numbers)
            if word != ("met" if within else "missed"):
                differs.append("status")
        elif word != "measured":
            differs.append("status")
        if differs:
            raise DatasheetError(f"{where}: row {name} of values.csv and table.md line {line['line']} differ in "
                                 f"{', '.join(differs)}")
        if row is not None and row.samples and sum(value.sample is not None for value in own) != row.samples:
            raise DatasheetError(f"{where}: row {name} has {sum(value.sample is not None for value in own)} "
                                 f"samples in values.csv, and {limits.path.name} asks for {row.samples}")
        found.append(result)
    return found


# the tree

@dataclass(frozen=True)
class Tree:
    commit: str = None
    changed: tuple = ()
    reason: str = ""


def tree_state(root, own):
    """The commit of the checkout at root and the changed files in it other than own (paths or folders)."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True,
                              stdin=subprocess.DEVNULL).stdout

    try:
        top = Path(git("rev-parse", "--show-toplevel").strip()).resolve()
        commit = git("rev-parse", "--short", "HEAD").strip()
        status = git("status", "--porcelain", "-z", "--untracked-files=all").split("\0")
    except OSError as error:
        return Tree(reason=f"git could not be run ({error.strerror})")
    except subprocess.CalledProcessError:
        return Tree(reason=f"{Path(root).resolve()} is not a git checkout")

    mine = [Path(path).resolve() for path in own]
    changed, entries = [], iter(status)
    for entry in entries:
        if len(entry) < 4:
            continue
        path = top / entry[3:]
        # a rename or copy is followed by the path it came from
        if entry[0] in "RC":
            next(entries, None)
        if not any(path == one or one in path.parents for one in mine):
            changed.append(entry[3:])
    return Tree(commit, tuple(changed))


# figures

def histogram(result, run_label):
    """The row's mismatch samples, with each of its limits drawn as a dashed line (gid 'limit')."""
    samples = [value.value for value in result.values if value.sample is not None]
    corners = sorted({value.corner or value.where.split()[0] for value in result.values if value.sample is not None})
    figure = Figure(figsize=FIGURE_SIZE)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(samples, bins=min(12, max(3, len(samples) // 3)), color="C0", edgecolor="white", gid="samples")
    for word, bound in (("least", result.minimum), ("most", result.maximum)):
        if bound is not None:
            axes.axvline(bound, color="C3", linestyle="--", gid="limit",
                         label=f"limit, at {word} {bound:g} {result.unit}")
    axes.set_xlabel(f"{result.name} ({result.unit})" if result.unit else result.name)
    axes.set_ylabel("Samples")
    axes.set_title(f"{result.name}: {len(samples)} mismatch samples at {', '.join(corners)}\n"
                   f"signoff run {run_label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    if result.limited:
        axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def bias_figure(biases, curves, scale, ylabel, title, points=None):
    """Predicted curves against IBIAS, one a corner (gid 'predicted CORNER'), with each corner's extracted points
    as circles (gid 'extracted CORNER'), given as (IBIAS, value) pairs."""
    figure = Figure(figsize=FIGURE_SIZE)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for index, (corner, values) in enumerate(curves.items()):
        colour = f"C{index}"
        axes.plot([bias * 1e6 for bias in biases], [value * scale for value in values], "-", color=colour,
                  label=corner, gid=f"predicted {corner}")
        if points and corner in points:
            axes.plot([bias * 1e6 for bias, _ in points[corner]], [value for _, value in points[corner]], "o",
                      fillstyle="none", color=colour, gid=f"extracted {corner}")
    axes.set_xlabel("IBIAS (uA)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def settling_figure(biases, predicted, simulated, design_bias, run_label):
    points = {corner: [(design_bias, one["settling_ns_simulated"]), (design_bias / 2, one["half_bias_ns_simulated"])]
              for corner, one in simulated.items()}
    return bias_figure(biases, predicted, 1e9, "Settling time at OUT (ns)",
                       f"SKY130 readout slice, predicted (lines) and extracted (circles)\n"
                       f"signoff run {run_label}, predict bench", points)


def energy_figure(biases, energies, run_label):
    return bias_figure(biases, energies, 1e12, "Energy from VDD until OUT settles (pJ)",
                       f"SKY130 readout slice, one column, predicted\nfits of the signoff run {run_label}")


def swing_figure(biases, swings, extracted, design_bias, run_label):
    points = {corner: [(design_bias, value)] for corner, value in extracted.items()}
    return bias_figure(biases, swings, 1.0, "Swing at OUT (V)",
                       f"SKY130 readout slice, predicted (lines) and extracted (circles)\n"
                       f"signoff run {run_label}, swing row", points)


def bias_study(run, design_path, limits_path, fit_folder):
    biases = study.PROCESS_BIASES
    try:
        predicted = predict.settling_against_bias(design_path=design_path, biases=biases, limits_path=limits_path,
                                                  fit_folder=fit_folder)
        energies = predict.energy_against_bias(design_path=design_path, biases=biases, limits_path=limits_path,
                                               fit_folder=fit_folder)
        swings = predict.swing_against_bias(design_path=design_path, biases=biases, limits_path=limits_path,
                                            fit_folder=fit_folder)
        simulated = study.bench_points(run, predicted)
    except (predict.PredictionError, study.StudyError, fit.FitError, ModelError, design_file.DesignError,
            spec.SpecError, kit.KitError) as error:
        raise DatasheetError(f"settling against bias: {error}") from None
    return biases, predicted, simulated, energies, swings


# text

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}".rstrip()] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def heading(text, rule="-"):
    return [text, rule * len(text), ""]


def _g(value):
    return f"{value:.5g}"


def _percent(value):
    return "n/a" if value is None else f"{100 * value:.1f}%"


def _picofarads(value):
    return f"{value * 1e12:.4g} pF"


def port_rows(columns):
    groups = {}
    for port in ports.table(columns):
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port.name)
        base, index = (match[1], int(match[2])) if match else (port.name, None)
        groups.setdefault((base, port.direction, port.description), []).append(index)
    rows = []
    for (base, direction, description), indexes in groups.items():
        if indexes == [None]:
            name = base
        elif len(indexes) == 1:
            name = f"{base}[{indexes[0]}]"
        else:
            name = f"{base}[{max(indexes)}:{min(indexes)}]"
        rows.append([name, direction, description])
    return rows


def device_rows(design):
    devices = design["devices"]
    pinned = set(design.get("pinned", []))
    order = [role for role in DEVICE_NAMES if role in devices] + sorted(set(devices) - set(DEVICE_NAMES))
    rows = []
    for role in order:
        device = devices[role]
        if role in pinned:
            chosen = "specification"
        elif role in spec.SEARCHED:
            chosen = "sizing search"
        elif role in MUX_STAGE:
            chosen = "mux sizing"
        else:
            chosen = "fixed"
        note = _picofarads(device["capacitance"]) if "capacitance" in device else ""
        rows.append([DEVICE_NAMES.get(role, role), device.get("model", ""), f"{device['w']:g}", f"{device['l']:g}",
                     chosen, note])
    return rows


def _spread(numbers):
    return _g(numbers[0]) if len(set(numbers)) == 1 else f"{_g(min(numbers))} to {_g(max(numbers))}"


def corner_cell(result, corner):
    numbers = [value.value for value in result.values if value.corner == corner]
    if not numbers:
        return "none"
    if result.limited:
        return _g(worst(numbers, result.minimum, result.maximum))
    return _spread(numbers)


def render(report, run, design, limits, rows, tree, bias, figures, configuration, files):
    run_label = Path(run).as_posix()
    corners = [corner.name for corner in limits.corners]
    prediction = design.get("prediction", {}).get("rows", {})
    point = design["operating_point"]
    columns = design["columns"]
    verdict = report["verdict"]

    lines = [f".. generated by ``{COMMAND}`` from the signoff run {run_label} ({report['name']}, verdict {verdict});",
             "   run it again rather than editing this file", ""]
    lines += heading("Readout slice datasheet", "=")

    lines += [_design_words(design), ""]
    lines += [f"The measured figures below come from the signoff run in {run_label}, whose verdict is {verdict}."
              + _verdict_words(report), ""]

    # operation
    lines += heading("Operation")
    lines += ["With SEL low the column bias sources hold every column at VSS. Only the bias source discharges a "
              "column and the enabled sample capacitor, so SEL must stay low until both reach VSS before the next "
              "read. The settling figures hold from there, and a read that follows a higher level after a shorter "
              "precharge settles later. RST is pulsed with VRST at its operating level, which resets the photodiode "
              "node. SEL then rises, and the follower charges its column and, through the enabled mux channel, the "
              "sample capacitor. The sample is held when the channel's enable falls. Only one enable may be high at "
              "a time.", "",
              "The benches of the settling, noise and transfer rows hold RST high with the pixel at the maximum "
              "pixel level, because the photodiode node leaks once RST is released.", ""]
    lines += list_table("Operating point", ["Quantity", "Value", "Source"], _operating_rows(point, limits, design))
    lines += list_table("Corners", ["Corner", "Process", "VDD (V)", "Temperature (C)"],
                        [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}"]
                         for corner in limits.corners])

    # ports and devices
    lines += heading("Ports")
    lines += [f"The ports are listed in the order of the subcircuit in {files['netlist']}.", ""]
    lines += list_table("Ports", ["Port", "Direction", "Description"], port_rows(columns))
    lines += heading("Devices")
    lines += [f"Sizes are those of the design file {files['design']}, in um. The photodiode's W and L give its "
              f"area.", ""]
    lines += list_table("Devices", ["Device", "Model", "W", "L", "Chosen by", "Value"], device_rows(design))

    # results
    lines += heading("Results")
    schematic = sorted({result.name for result in rows if any(value.netlist != "layout" for value in result.values)})
    judged = ("on the extracted netlist" if not schematic else
              f"on the extracted netlist, except {', '.join(schematic)}, whose status names the netlist")
    lines += [f"The rows of {limits.path.name}, and those that the signoff configuration adds (marked as such), are "
              f"judged {judged}. A margin is (limit - worst) / limit for a maximum and (worst - limit) / limit for a "
              f"minimum, where the worst value is the greatest under a maximum and the least over a minimum. Stretch "
              f"rows gate nothing, and a row without a limit is measured only.", ""]
    summary = []
    for result in rows:
        name = result.name if result.limits_row else f"{result.name} (configuration)"
        if result.limited:
            found = result.worst_value
            summary.append([name, result.figure, result.limit_text, _g(result.worst), result.unit, found.where,
                            _percent(result.margin), result.status])
        else:
            summary.append([name, result.figure, result.limit_text, _spread([value.value for value in result.values]),
                            result.unit, "every value", "", result.status])
    lines += list_table("Rows", ["Row", "Figure", "Limit", "Worst", "Unit", "Where", "Margin", "Status"], summary)

    by_corner = [result for result in rows if not result.sampled and any(value.corner for value in result.values)]
    corner_rows = []
    for result in by_corner:
        label = f"{result.name} ({result.unit})" if result.unit else result.name
        corner_rows.append([label, "extracted"] + [corner_cell(result, corner) for corner in corners])
        if result.name in prediction:
            corner_rows.append(["", "predicted"] + [_g(prediction[result.name][corner])
                                                     if corner in prediction[result.name] else "none"
                                                     for corner in corners])
    source = design.get("prediction", {}).get("source")
    lines += [f"The predicted figures are the tool's own, from the design file" + (f" ({source})." if source else ".")
              + " Where a row is judged at several conditions, a corner gives its worst value.", ""]
    lines += list_table("Figures at each corner", ["Row", "Source"] + corners, corner_rows)
    if "bias_current" in prediction:
        lines += ["The predicted bias current is the sizing search's own criterion, the worst column with "
                  "channel-length modulation at the top of the swing and 3 sigma of mirror mismatch, so it lies "
                  "above the extracted figure at each corner, which has no mismatch.", ""]
    if "pedestal_corners" in prediction:
        lines += ["The predicted pedestal follows one channel of the schematic through its EN edge. The extracted "
                  "slice reads more, from wiring that couples ENB more than EN to OUT (doc/mux.rst, Results).", ""]

    # mismatch
    sampled = [result for result in rows if result.sampled]
    if sampled:
        lines += heading("Mismatch")
        lines += ["Mismatch rows are simulated with fixed seeds, and every sample must hold the limit.", ""]
        mismatch_rows = []
        for result in sampled:
            numbers = [value.value for value in result.values if value.sample is not None]
            predicted = prediction.get(result.name, {})
            mismatch_rows.append([result.name, str(len(numbers)), _g(min(numbers)), _g(float(np.mean(numbers))),
                                  _g(max(numbers)), result.unit, result.limit_text, _percent(result.margin),
                                  ", ".join(f"{_g(number)} at {corner}" for corner, number in predicted.items())
                                  or "none"])
        lines += list_table("Mismatch samples", ["Row", "Samples", "Least", "Mean", "Greatest", "Unit", "Limit",
                                                 "Margin", "Predicted"], mismatch_rows)
        for result in sampled:
            lines += [f".. figure:: {figures[result.name]}", "",
                      f"   {result.name}, every mismatch sample of the signoff run {run_label}, with its limit "
                      f"dashed.", ""]

    # bias study
    biases, predicted, simulated, energies, swings = bias
    design_bias = point["ibias"]
    lines += heading("Settling against bias")
    lines += [f"The curves are the tool's predicted settling at every corner from {biases[0] * 1e6:g} to "
              f"{biases[-1] * 1e6:g} uA. The circles are the predict bench of the run, which simulates the extracted "
              f"slice at IBIAS {design_bias * 1e6:g} uA and at half of it.", "",
              f".. figure:: {figures['settling']}", "",
              f"   Settling at OUT against IBIAS, signoff run {run_label}.", ""]
    bench_rows = []
    for corner, points in simulated.items():
        bench_rows.append([corner, _g(points["settling_ns_simulated"]), _g(points["settling_ns_predicted"]),
                           _g(points["half_bias_ns_simulated"]), _g(points["half_bias_ns_predicted"]),
                           f"{points['half_bias_ns_simulated'] / points['settling_ns_simulated']:.3f}",
                           f"{points['half_bias_ns_predicted'] / points['settling_ns_predicted']:.3f}"])
    lines += list_table("Predict bench (ns)",
                        ["Corner", f"Simulated at {design_bias * 1e6:g} uA", "Predicted", "Simulated at half",
                         "Predicted", "Ratio simulated", "Ratio predicted"], bench_rows)
    lines += [_trend_words(biases, predicted, simulated, design_bias), ""]
    lines += heading("Energy against bias")
    low, high = biases[0], biases[-1]
    changes = [100 * (values[0] / values[-1] - 1) for values in energies.values()]
    lines += [f"The energy is the charge that one column's follower draws from VDD, from the SEL edge until OUT "
              f"settles, times VDD, integrated along the predicted settling from a column precharged to 0 V. "
              f"The charge put on the column and sample capacitances outweighs the bias current's share, so at "
              f"{low * 1e6:g} uA the energy lies {min(changes):+.1f}% to {max(changes):+.1f}% from its value at "
              f"{high * 1e6:g} uA. No bench of the run measures it.", "",
              f".. figure:: {figures['energy']}", "",
              f"   Predicted energy of one read against IBIAS, fits of the signoff run {run_label}.", "",
              ]
    lines += heading("Swing against bias")
    falls = [100 * (values[-1] / values[0] - 1) for values in swings.values()]
    lines += [f"The swing is predicted on the chain table of each corner's fit, from a pixel at 0 V to the level that "
              f"a reset to VRST leaves, with the column source's fitted curve scaled with IBIAS as the mirror scales "
              f"it. From {low * 1e6:g} to {high * 1e6:g} uA it changes by {min(falls):+.1f}% to {max(falls):+.1f}%. "
              f"The circles are the run's swing row at IBIAS {design_bias * 1e6:g} uA.", "",
              f".. figure:: {figures['swing']}", "",
              f"   Swing at OUT against IBIAS, signoff run {run_label}.", ""]

    # the run
    lines += heading("Sign-off run")
    lines += [_run_words(report, configuration, run_label), "", _tree_words(tree), ""]
    lines += list_table("Checks", ["Check", "Status", "Items passed"],
                        [[name, check["status"], f"{sum(item.get('status') == 'pass' for item in check['items'])} "
                                                 f"of {len(check['items'])}"]
                         for name, check in report["checks"].items()])
    lines += list_table("Views judged", ["View", "File", "sha256"],
                        [[role, Path(path).as_posix(), f"``{sha256(path)[:16]}``"] for role, path in
                         (("layout", files["gds"]), ("schematic", files["netlist"]))])
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def _design_words(design):
    devices, columns = design["devices"], design["columns"]
    follower = f" ({devices['follower']['model']})" if "follower" in devices else ""
    dummies = ", with half-size dummies," if "mux_dummy_nfet" in devices else ""
    capacitor = devices.get("sample_cap", {}).get("capacitance")
    load = f"the {capacitor * 1e12:.3g} pF MIM sample capacitor" if capacitor else "the sample capacitor"
    return (f"The readout slice (cell {design['cell']}) reads {columns} pixel columns on {design['kit'].upper()}. "
            f"Each column holds one 3T test pixel, with its follower{follower} and row select, and a column bias "
            f"source that mirrors the current into IBIAS. The {columns}:1 transmission-gate multiplexer{dummies} "
            f"connects one column at a time to {load} on OUT.")


def _operating_rows(point, limits, design):
    supplies = sorted({corner.vdd for corner in limits.corners})
    vdd = f"{supplies[0]:g} V" if len(supplies) == 1 else f"{supplies[0]:g} to {supplies[-1]:g} V"
    rows = [["VDD", vdd, f"every corner of {limits.path.name}"],
            ["IBIAS", f"{point['ibias'] * 1e6:g} uA", "design file"]]
    if "vpix_max" in point:
        rows.append(["Maximum pixel level (vpix_max)", f"{point['vpix_max']:.4g} V", "design file"])
    rows.append(["VRST", f"{point['vrst']:.4g} V", "design file"])
    loads = set()
    for row in limits.rows.values():
        value = row.at.get("ccol")
        loads |= set(value) if isinstance(value, tuple) else {value} if value is not None else set()
    if loads:
        rows.append(["Column load (ccol)", ", ".join(_picofarads(load) for load in sorted(loads)),
                     "condition of the benches' rows"])
    return rows


def _verdict_words(report):
    checks = report["checks"]
    failed = [name for name, check in checks.items() if check["status"] in ("fail", "error")]
    opened = [name for name, check in checks.items() if check["status"] == "open"]
    if report["verdict"] == "PASS":
        return " The slice is signed off."
    if report["verdict"] == "OPEN":
        return (f" Every check that failed ({', '.join(opened) or 'none named'}) is on the pending list, and the "
                f"slice is not signed off.")
    if not failed:
        return " The slice is not signed off, and the report names no check that failed."
    named = failed[0] if len(failed) == 1 else f"{', '.join(failed[:-1])} and {failed[-1]}"
    return f" The slice is not signed off. The {'check' if len(failed) == 1 else 'checks'} that failed: {named}."


def _trend_words(biases, predicted, simulated, design_bias):
    try:
        directions = {study.trend(biases, times) for times in predicted.values()}
        measured = {study.trend([design_bias, design_bias / 2],
                                [points["settling_ns_simulated"], points["half_bias_ns_simulated"]])
                    for points in simulated.values()}
    except study.StudyError as error:
        raise DatasheetError(f"settling against bias: {error}") from None
    if len(directions) == 1 and directions == measured:
        return (f"As the bias falls the predicted settling time {next(iter(directions))} at every corner, and the "
                f"simulation at half the design bias agrees.")
    return (f"As the bias falls the predicted settling time {' or '.join(sorted(directions))}, and the simulation "
            f"at half the design bias {' or '.join(sorted(measured))}.")


def _run_words(report, configuration, run_label):
    made = f"signoff {report['version']}"
    if configuration is not None:
        made += f" with the configuration {Path(configuration).as_posix()}"
    release = "with" if report["release"] else "without"
    return (f"The datasheet was made from the run of {report['name']} in {run_label}, by {made}, {release} the "
            f"release bars. Its verdict is {report['verdict']}.")


def _tree_words(tree):
    if tree.commit is None:
        return f"No commit is given, because {tree.reason}."
    if not tree.changed:
        return f"The tree was at commit {tree.commit}, with no changes other than the datasheet's own files."
    shown = ", ".join(tree.changed[:6]) + (f" and {len(tree.changed) - 6} more" if len(tree.changed) > 6 else "")
    return (f"The tree was at commit {tree.commit}, with changes in {len(tree.changed)} other "
            f"{'file' if len(tree.changed) == 1 else 'files'} ({shown}).")


# the whole

def build(run_folder=RUN, design_path=design_file.DESIGN, gds=layout.GDS, netlist_path=netlist.NETLIST, out=OUT,
          limits_path=fit.LIMITS, fit_folder=fit.FOLDER, root=None):
    """Write the datasheet and its figures from a whole signoff run; return the paths written.

    Nothing is written unless the run is whole, its files read cleanly and its input hashes name the GDS and
    schematic netlist given.
    """
    run, out = Path(run_folder), Path(out)
    root = Path.cwd() if root is None else Path(root)

    report = read_report(run)
    check_whole(report, run)
    check_inputs(report, run, {"GDS": gds, "schematic netlist": netlist_path}, root)

    try:
        design = design_file.read(design_path)
        limits = spec.read_limits(limits_path)
    except (design_file.DesignError, spec.SpecError) as error:
        raise DatasheetError(str(error)) from None
    if "ibias" not in design["operating_point"] or "vrst" not in design["operating_point"]:
        raise DatasheetError(f"{design_path}: the operating point lacks ibias or vrst")
    corners = [corner.name for corner in limits.corners]
    values = read_values(run / "spec" / "values.csv", corners)
    table = read_table(run / "spec" / "table.md")
    rows = results(limits, values, table, run / "spec")
    bias = bias_study(run, design_path, limits_path, fit_folder)

    folder = out.parent / out.stem
    run_label = run.as_posix()
    drawn = {result.name: histogram(result, run_label) for result in rows if result.sampled}
    drawn["settling"] = settling_figure(*bias[:3], design["operating_point"]["ibias"], run_label)
    drawn["energy"] = energy_figure(bias[0], bias[3], run_label)
    extracted = {value.corner: value.value for result in rows if result.name == "swing" for value in result.values
                 if value.corner and value.sample is None}
    drawn["swing"] = swing_figure(bias[0], bias[4], extracted, design["operating_point"]["ibias"], run_label)
    studies = {"settling": "settling_vs_bias", "energy": "energy_vs_bias", "swing": "swing_vs_bias"}
    names = {name: f"{out.stem}/{studies.get(name, name + '_samples')}.png" for name in drawn}
    configuration = Path("signoff") / f"{report['name']}.toml"
    configuration = configuration if (root / configuration).is_file() else None
    tree = tree_state(root, [out, folder])
    text = render(report, run, design, limits, rows, tree, bias, names, configuration,
                  {"gds": gds, "netlist": netlist_path, "design": Path(design_path).as_posix()})

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, figure in drawn.items():
        path = out.parent / names[name]
        figure.savefig(path, dpi=DPI)
        written.append(path)
    # figures of rows that this run no longer has are removed, so that the folder holds this datasheet's only
    for stale in sorted(set(folder.glob("*.png")) - set(written)):
        stale.unlink()
    temporary = out.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return [out] + written
