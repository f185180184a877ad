import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from abbot_settle import spec
from abbot_settle.layout import PITCH_UM
from abbot_settle.layout.geometry import Rect
from conftest import CASES, DESIGN, MUX_SIZES, pinned_design

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
POLY_FAULT = FAULTS / "poly_spacing_cut.patch"
RING_FAULT = FAULTS / "guard_ring_missing.patch"
COLUMN = 5
DEVICE = f"sel{COLUMN}"
SHIFT_UM = 4.05

GENERATE = """\
import json, sys
from abbot_settle import layout
from abbot_settle.design import read
script = layout.build_script(read(sys.argv[1]))
ring = script.mux.ring
print(json.dumps({"module": layout.__file__, "tcl": script.text(), "ring": [ring.x0, ring.y0, ring.x1, ring.y1]}))
"""


def patch_program():
    found = shutil.which("patch")
    assert found, "patch is not on PATH"
    return found


def header(path):
    return path.read_text().split("\n--- ", 1)[0]


def patched_files(path):
    names = [line[len("--- a/"):].split("\t")[0] for line in path.read_text().splitlines() if line.startswith("--- a/")]
    assert names, f"{path} names no file to patch"
    return names


def apply(patch, folder, dry_run=False):
    command = [patch_program(), "-p1", "--force", "--fuzz=0", f"--input={patch}"] + (["--dry-run"] if dry_run else [])
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)


def operations(text):
    """The painted boxes, ports and device placements of a layout script, with every other line kept as it is."""
    found = []
    box = label = device = None
    for line in text.splitlines():
        words = line.split() or [""]
        if len(words) == 5 and words[0] == "box":
            box = tuple(float(word) for word in words[1:])
        elif words[0] == "paint":
            found.append(("paint", words[1], box))
        elif words[0] == "label":
            label = (words[1], words[3], box)
        elif words[:2] == ["port", "make"]:
            found.append(("port", *label, words[2]))
        elif words[0] == "magic::gencell":
            device = (words[1], words[2], " ".join(words[3:]))
        elif words[:2] == ["move", "to"]:
            x, y = re.findall(r"\{(-?[\d.]+) - ", line)
            found.append(("device", *device, float(x), float(y)))
        else:
            found.append(("line", line))
    return found


def changes(clean, patched, column):
    """The differing operations that lie outside the column, and the devices placed elsewhere."""
    removed = Counter(clean) - Counter(patched)
    added = Counter(patched) - Counter(clean)
    low, high = column * PITCH_UM, (column + 1) * PITCH_UM
    stray, moved = [], {}
    for side, operation in [("clean", one) for one in removed.elements()] + [("patched", one) for one in added.elements()]:
        if operation[0] == "device":
            moved.setdefault(operation[2], {})[side] = operation
        elif operation[0] == "paint" and low <= operation[2][0] and operation[2][2] <= high:
            continue
        else:
            stray.append((side, operation))
    return stray, moved


def layout_scripts(patch, base):
    """The layout script of the clean and of the patched generator, both from one sized design."""
    for name in ("clean", "patched"):
        shutil.copytree(ROOT / "src", base / name / "src", ignore=shutil.ignore_patterns("__pycache__"))
    done = apply(patch, base / "patched")
    assert done.returncode == 0, done.stdout + done.stderr

    work = base / "work"
    (work / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "readout_slice.limits.toml", work / "signoff")
    design = work / DESIGN
    with pytest.MonkeyPatch.context() as patcher:
        patcher.chdir(work)
        pinned_design(CASES / "good.yaml", design)
    sized = json.loads(design.read_text())
    for role, (model, w) in MUX_SIZES.items():
        sized["devices"][role] = {"model": model, "w": w, "l": 0.35}
    design.write_text(json.dumps(sized))

    found = {}
    for name in ("clean", "patched"):
        environment = os.environ | {"PYTHONPATH": str(base / name / "src")}
        done = subprocess.run([sys.executable, "-c", GENERATE, str(design)], cwd=work, capture_output=True, text=True,
                              timeout=120, env=environment, stdin=subprocess.DEVNULL)
        assert done.returncode == 0, done.stdout + done.stderr
        result = json.loads(done.stdout)
        assert Path(result["module"]).is_relative_to(base / name / "src"), result["module"]
        found[name] = operations(result["tcl"])
        found[f"{name}_ring"] = result["ring"]
    return found


@pytest.fixture(scope="module")
def scripts(tmp_path_factory):
    return layout_scripts(POLY_FAULT, tmp_path_factory.mktemp("faults"))


def test_poly_fault_moves_one_row_select(scripts):
    stray, moved = changes(scripts["clean"], scripts["patched"], COLUMN)
    assert not stray, stray
    assert list(moved) == [DEVICE], sorted(moved)

    clean, patched = moved[DEVICE]["clean"], moved[DEVICE]["patched"]
    assert clean[:4] == patched[:4]
    assert patched[4] == pytest.approx(clean[4])
    assert patched[5] - clean[5] == pytest.approx(SHIFT_UM)


def test_poly_fault_header_names_its_change():
    text = " ".join(header(POLY_FAULT).split())
    assert f"row select of column {COLUMN} up by {SHIFT_UM:g} um" in text, text


@pytest.mark.parametrize("x0, stray_count", [(50.0, 0), (49.99, 1)])
def test_changes_bound_at_column_edge(scripts, x0, stray_count):
    extra = ("paint", "metal2", (x0, 13.0, 50.3, 14.0))
    stray, _ = changes(scripts["clean"], scripts["clean"] + [extra], COLUMN)
    assert len(stray) == stray_count


def test_changes_report_a_second_moved_device(scripts):
    patched = list(scripts["patched"])
    index = next(index for index, one in enumerate(patched) if one[0] == "device" and one[2] == f"fol{COLUMN}")
    patched[index] = patched[index][:5] + (patched[index][5] + 0.01,)
    _, moved = changes(scripts["clean"], patched, COLUMN)
    assert sorted(moved) == sorted([DEVICE, f"fol{COLUMN}"])


def problems(patch, folder):
    """What keeps a fault patch from being planted: a missing marker line, or a hunk that does not apply."""
    found = []
    if "deliberate test bug" not in (patch.read_text().splitlines() or [""])[0]:
        found.append(f"{patch.name}: the first line does not say 'deliberate test bug'")
    for name in patched_files(patch):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    done = apply(patch, folder, dry_run=True)
    if done.returncode != 0:
        found.append(f"{patch.name}: {done.stdout}{done.stderr}")
    return found


def test_every_fault_patch_is_marked_and_applies(tmp_path):
    patches = sorted(FAULTS.glob("*.patch"))
    assert POLY_FAULT in patches, patches
    found = [problem for patch in patches for problem in problems(patch, tmp_path / patch.stem)]
    assert not found, "\n".join(found)


def test_ring_fault_leaves_out_the_ring_alone(tmp_path):
    from abbot_settle.layout import mux
    found = layout_scripts(RING_FAULT, tmp_path)
    removed = Counter(found["clean"]) - Counter(found["patched"])
    added = Counter(found["patched"]) - Counter(found["clean"])
    assert not added, list(added)

    # the four strips of the ring, each with the layers that a tap strip paints, and nothing else
    assert found["clean_ring"] == found["patched_ring"]
    sides = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in mux.ring_sides(Rect(*found["clean_ring"])).values()]
    diffusion = sorted(one[2] for one in removed.elements() if one[1] == "psubstratepdiff")
    assert diffusion == sorted(tuple(round(value, 3) for value in side) for side in sides)
    assert {one[1] for one in removed.elements()} == {"psubstratepdiff", "psubstratepcontact", "locali", "mcon", "metal1"}

    def within(box):
        return any(side[0] - 1e-9 <= box[0] and box[2] <= side[2] + 1e-9 and side[1] - 1e-9 <= box[1]
                   and box[3] <= side[3] + 1e-9 for side in sides)

    assert all(one[0] == "paint" and within(one[2]) for one in removed.elements())


# a context line that the generator does not hold, and a header without its marker line
@pytest.mark.parametrize("old, new", [('y = ROWS["row_select"]', 'y = ROWS["row_selected"]'),
                                      ("deliberate test bug: ", "")])
def test_broken_patch_is_refused(tmp_path, old, new):
    broken = tmp_path / "broken.patch"
    broken.write_text(POLY_FAULT.read_text().replace(old, new, 1))
    assert len(problems(broken, tmp_path / "copy")) == 1


# specification faults

SPEC = "specs/readout_slice.yaml"
SPEC_FAULTS = sorted(patch.name for patch in FAULTS.glob("*.patch") if SPEC in patched_files(patch))


def patched_spec(patch, folder, monkeypatch):
    """The specification with the patch applied, read from a copy of the tree's specification and limits."""
    (folder / "specs").mkdir(parents=True)
    shutil.copy(ROOT / SPEC, folder / SPEC)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "readout_slice.limits.toml", folder / "signoff")
    done = apply(patch, folder)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.chdir(folder)
    return spec.read(SPEC)


def test_spec_faults_are_found():
    assert SPEC_FAULTS == ["bias_reference_3ua.patch", "row_select_shrunk.patch"]


def test_bias_fault_pins_the_current_it_names(tmp_path, monkeypatch):
    patch = FAULTS / "bias_reference_3ua.patch"
    stated = float(re.search(r"pins the bias reference current at (\S+) uA", " ".join(header(patch).split()))[1])
    checked = patched_spec(patch, tmp_path, monkeypatch)
    assert checked.pinned == {"ibias"}
    assert checked.operating_point == {"ibias": pytest.approx(stated * 1e-6, rel=1e-12)}


def test_row_select_fault_pins_the_size_it_names(tmp_path, monkeypatch):
    patch = FAULTS / "row_select_shrunk.patch"
    w, l = re.search(r"pins the row select at W (\S+) um and L (\S+) um", " ".join(header(patch).split())).groups()
    checked = patched_spec(patch, tmp_path, monkeypatch)
    assert checked.pinned == {"row_select"}
    assert checked.devices["row_select"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": float(w), "l": float(l)}
