"""The design file: sizes and the operating point, read by every later stage."""

import json
from pathlib import Path

DESIGN = Path("build/design/readout_slice.json")
FORMAT = 1


class DesignError(ValueError):
    pass


def write(design, path=DESIGN):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(design, indent=2, sort_keys=True) + "\n")
    temporary.replace(path)
    return path


def remove(path=DESIGN):
    Path(path).unlink(missing_ok=True)


def read(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist; run 'abbot-settle size' first")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON: {error}") from None
    if not isinstance(design, dict) or design.get("format") != FORMAT:
        raise DesignError(f"{path}: not a design file of format {FORMAT}")
    for key in ("cell", "kit", "columns", "devices", "operating_point"):
        if key not in design:
            raise DesignError(f"{path}: missing {key!r}")
    return design
