"""Fit files and the record of the models, decks, sweeps and sizes each was made from."""

import hashlib
import json
import os
import re
import secrets
from pathlib import Path

from .fits import FitError

FORMAT = 3

PARTS = ("models", "decks", "sweeps", "sizes", "operating_point")
UNITS = {"ibias": "A", "vrst": "V", "vpix_max": "V"}
JSON_TYPES = {list: "list", str: "string", int: "number", float: "number", bool: "boolean", type(None): "null"}


class StaleFit(FitError):
    """A fit file that is missing, garbled, or made from other inputs than those given."""


# model library tree

def _lines(path):
    # latin-1 decodes any byte, and ngspice splits lines at newlines only
    try:
        text = path.read_bytes().decode("latin-1")
    except OSError as error:
        raise StaleFit(f"{path}: cannot be read ({error.strerror})") from None
    for number, line in enumerate(text.split("\n"), 1):
        yield number, line.rstrip("\r").lstrip(" \t")


def _strip_comment(line):
    # end-of-line comments as ngspice takes them: ';' anywhere, '$' after a blank or comma, and '//'
    for index, char in enumerate(line):
        if char == ";":
            return line[:index]
        if char == "$" and index > 0 and line[index - 1] in " \t,":
            return line[:index]
        if char == "/" and line[index + 1:index + 2] == "/":
            return line[:index]
    return line


def _directive(line):
    if not line.startswith("."):
        return None, ""
    words = _strip_comment(line).split(None, 1)
    keyword = words[0].lower()
    rest = words[1] if len(words) > 1 else ""
    if keyword in (".include", ".inc"):
        return ".include", rest
    if keyword in (".lib", ".endl"):
        return keyword, rest
    return None, ""


def _include_name(rest):
    rest = rest.lstrip()
    if not rest:
        return None
    if rest[0] not in "'\"":
        return rest.split()[0]
    end = rest.find(rest[0], 1)
    if end < 2:
        return None
    return rest[1:end]


def _lib_words(rest):
    return [word for word in re.split(r"[\s'\"]+", rest) if word]


def _resolve(name, folder):
    if name.startswith("~/"):
        return Path(name).expanduser()
    return folder / name


def _real(path):
    return Path(os.path.realpath(path))


def _follow_line(path, number, keyword, rest, found, visited):
    if keyword == ".include":
        name = _include_name(rest)
        if name is None:
            raise StaleFit(f"{path}: line {number}: .include without a file name")
        target = _resolve(name, path.parent)
        if not target.is_file():
            raise StaleFit(f"{path}: line {number}: included file {name} does not exist ({target})")
        _follow_file(target, found, visited)
    elif keyword == ".lib":
        words = _lib_words(rest)
        if len(words) < 2:
            return
        target = _resolve(words[0], path.parent)
        if not target.is_file():
            raise StaleFit(f"{path}: line {number}: library {words[0]} does not exist ({target})")
        _follow_section(target, words[1], found, visited)


def _follow_file(path, found, visited):
    real = _real(path)
    found.setdefault(real)
    if ("file", real) in visited:
        return
    visited.add(("file", real))

    # Every include of an included file is followed, past a .endl and inside a nested .lib block alike.
    # ngspice ends the section at such a .endl, so the list can hold more files than it reads, never fewer.
    for number, line in _lines(real):
        keyword, rest = _directive(line)
        if keyword:
            _follow_line(real, number, keyword, rest, found, visited)


def _follow_section(library, section, found, visited):
    real = _real(library)
    found.setdefault(real)
    if ("section", real, section.lower()) in visited:
        return
    visited.add(("section", real, section.lower()))

    lines = list(_lines(real))
    names, start = [], None
    for index, (number, line) in enumerate(lines):
        keyword, rest = _directive(line)
        words = _lib_words(rest) if keyword == ".lib" else []
        if len(words) == 1:
            names.append(words[0])
            if start is None and words[0].lower() == section.lower():
                start = index
    if start is None:
        known = f"only {', '.join(names)}" if names else "no sections at all"
        raise StaleFit(f"{library} has no section {section}, {known}")

    # ngspice ends a section at its first .endl and refuses a section without one
    for number, line in lines[start + 1:]:
        keyword, rest = _directive(line)
        if keyword == ".endl":
            return
        if keyword:
            _follow_line(real, number, keyword, rest, found, visited)
    raise StaleFit(f"{library}: section {section} has no .endl")


def model_files(library, section):
    library = Path(library)
    if not library.is_file():
        raise StaleFit(f"model library {library} does not exist")
    found = {}
    _follow_section(library, section, found, set())
    return list(found)


def _sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise StaleFit(f"{path}: cannot be read ({error.strerror})") from None


def model_hashes(library, section):
    folder = _real(library).parent
    return {Path(os.path.relpath(path, folder)).as_posix(): _sha256(path)
            for path in model_files(library, section)}


def deck_hash(text, library):
    return hashlib.sha256(text.replace(str(library), "<library>").encode()).hexdigest()


# record

def json_plain(block):
    try:
        return json.loads(json.dumps(block, allow_nan=False))
    except (TypeError, ValueError) as error:
        raise StaleFit(f"the fit record holds a value that is not plain JSON data ({error})") from None


def record(models, decks, sweeps, sizes, operating_point):
    block = {"format": FORMAT, "models": models, "decks": decks, "sweeps": sweeps, "sizes": sizes,
             "operating_point": operating_point}

    # Pass the block through JSON once, so that tuples, integer keys and the like compare equal to what
    # read() loads back. NaN is refused because it never equals itself.
    try:
        return json.loads(json.dumps(block, allow_nan=False))
    except (TypeError, ValueError) as error:
        raise StaleFit(f"the fit record holds a value that is not plain JSON data ({error})") from None


def write(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(data, indent=1) + "\n"

    # The temporary file is opened by hand because mkstemp would leave it, and so the fit file, at mode 0600.
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.tmp")
    descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(descriptor, "w", encoding="utf-8") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


# comparison

def _text(value):
    return json.dumps(value)


def _number(value):
    if isinstance(value, float) and float(f"{value:g}") == value:
        return f"{value:g}"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return repr(value)
    return _text(value)


def _keyed_changes(old, new, record, added, removed, changed):
    """One message for each key added, removed or changed between two tables, in key order."""
    if not isinstance(old, dict):
        return [f"the {record} record in the file is not a table"]
    changes = []
    for key in sorted(set(old) | set(new)):
        if key not in old:
            changes.append(added(key, new[key]))
        elif key not in new:
            changes.append(removed(key, old[key]))
        elif old[key] != new[key]:
            changes.append(changed(key, old[key], new[key]))
    return changes


def _model_changes(old, new):
    changes = _keyed_changes(old, new, "model", lambda name, _: f"{name} added", lambda name, _: f"{name} removed",
                             lambda name, *_: f"{name} changed")
    if changes and not isinstance(old, dict):
        return changes
    return [f"made from other model files: {', '.join(changes)}"] if changes else []


def _deck_changes(old, new):
    return _keyed_changes(old, new, "deck", lambda kind, _: f"deck {kind} was not run for the file",
                          lambda kind, _: f"deck {kind} was run for the file but is not rendered now",
                          lambda kind, *_: f"deck {kind} differs from the one the current templates render")


def _sweep_changes(old, new):
    return _keyed_changes(old, new, "sweep", lambda name, now: f"sweep {name} is not in the file (now {_text(now)})",
                          lambda name, then: f"sweep {name} is in the file only ({_text(then)})",
                          lambda name, then, now: f"sweep {name} differs (file {_text(then)}, now {_text(now)})")


def _grid_label(entry):
    if isinstance(entry, list) and len(entry) == 2:
        return f"{_number(entry[0])}/{_number(entry[1])} um"
    return _text(entry)


def _grid_changes(old, new):
    if not isinstance(old, list) or not isinstance(new, list):
        return [f"grid {_text(old)} in the file, {_text(new)} in the design"]
    changes = [f"grid {_grid_label(entry)} in the design, not in the file" for entry in new if entry not in old]
    changes += [f"grid {_grid_label(entry)} in the file, not in the design" for entry in old if entry not in new]
    if not changes and old != new:
        changes.append("grid sizes in another order")
    return changes


def _size_changes(old, new):
    if not isinstance(old, dict):
        return ["the size record in the file is not a table"]
    changes = []
    for role in sorted(set(old) | set(new)):
        if role not in old:
            changes.append(f"{role} is not in the file")
        elif role not in new:
            changes.append(f"{role} is in the file only")
        elif old[role] == new[role]:
            continue
        elif role == "grid":
            changes += _grid_changes(old[role], new[role])
        elif isinstance(old[role], dict) and isinstance(new[role], dict):
            for key in sorted(set(old[role]) | set(new[role])):
                if key not in old[role]:
                    changes.append(f"{role} {key} is not in the file")
                elif key not in new[role]:
                    changes.append(f"{role} {key} is in the file only")
                elif old[role][key] != new[role][key]:
                    changes.append(f"{role} {key} {_number(old[role][key])} um in the file, "
                                   f"{_number(new[role][key])} um in the design")
        else:
            changes.append(f"{role} {_text(old[role])} in the file, {_text(new[role])} in the design")
    return [f"made at other sizes: {'; '.join(changes)}"] if changes else []


def _point_changes(old, new):
    if not isinstance(old, dict):
        return ["the operating point record in the file is not a table"]
    changes = []
    for key in sorted(set(old) | set(new)):
        unit = f" {UNITS[key]}" if key in UNITS else ""
        if key not in old:
            changes.append(f"{key} is not in the file")
        elif key not in new:
            changes.append(f"{key} is in the file only")
        elif old[key] != new[key]:
            changes.append(f"{key} {_number(old[key])}{unit} in the file, {_number(new[key])}{unit} in the design")
    return [f"made at another operating point: {'; '.join(changes)}"] if changes else []


COMPARE = {"models": _model_changes, "decks": _deck_changes, "sweeps": _sweep_changes, "sizes": _size_changes,
           "operating_point": _point_changes}


def _differences(old, new):
    if old.get("format") != new.get("format"):
        found = _text(old["format"]) if "format" in old else "missing"
        return [f"format {found}, expected {_text(new.get('format'))}"]
    changes = []
    for part in PARTS:
        if part not in old:
            changes.append(f"no {part} record")
        elif old[part] != new.get(part):
            changes += COMPARE[part](old[part], new.get(part, {}))
    for part in sorted(set(old) | set(new)):
        if part in PARTS or part == "format" or old.get(part) == new.get(part):
            continue
        if part not in old:
            changes.append(f"no {part} record")
        elif part not in new:
            changes.append(f"a {part} record that is not expected")
        else:
            changes.append(f"{part} differs (file {_text(old[part])}, now {_text(new[part])})")
    if not changes:
        changes.append("made from other inputs")
    return changes


def read(path, expected=None):
    """The fit file, refused unless its record equals expected; with expected None only its form is checked."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StaleFit(f"{path}: no such fit file; run 'abbot-settle fit'") from None
    except OSError as error:
        raise StaleFit(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise StaleFit(f"{path}: not valid JSON ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise StaleFit(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise StaleFit(f"{path}: not a fit file (a JSON {JSON_TYPES.get(type(data), 'value')}, expected an object)")
    if "provenance" not in data:
        raise StaleFit(f"{path}: no record of what the fit was made from; run 'abbot-settle fit' again")
    provenance = data["provenance"]
    if not isinstance(provenance, dict):
        raise StaleFit(f"{path}: the record of what the fit was made from is not a table")
    if expected is not None and provenance != expected:
        raise StaleFit(f"{path}: {'; '.join(_differences(provenance, expected))}")
    return data
