import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "readout_slice.limits.toml"
DESIGN = Path("build/design/readout_slice.json")


@dataclass
class SliceFit:
    design: dict
    folder: Path
    results: dict


@pytest.fixture(scope="session")
def slice_fit():
    """The fit that make slice left in build/fit, read as a later stage reads it, so that pytest never repeats it.

    A fit that is missing, or was made from other model files, decks, sweeps, sizes or bias, fails every test
    that reads it.
    """
    from abbot_settle import design as design_file
    from abbot_settle import spec
    from abbot_settle.fit import load
    folder = ROOT / "build" / "fit"
    try:
        design = design_file.read(ROOT / DESIGN)
        results = {corner.name: load(corner, design, folder) for corner in spec.read_limits(LIMITS).corners}
    except Exception as error:
        pytest.fail(f"build/fit holds no current fit of this tree ({error}); run 'make slice' first")
    return SliceFit(design, folder, results)


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    """A scratch working directory holding a copy of the limits file under its usual relative path."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff" / LIMITS.name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def case_limits(workdir):
    """The limits files of tests/cases/limits, under limits/ in the scratch directory."""
    shutil.copytree(CASES / "limits", workdir / "limits")
    return workdir / "limits"


@pytest.fixture
def stale_design(workdir):
    # a design file from an earlier run, which a failed sizing must not leave in place
    path = workdir / DESIGN
    path.parent.mkdir(parents=True)
    path.write_text("{}\n")
    return path


# the switch sizes that the mux stage would write, for tests of later stages that need no fit
MUX_SIZES = {"mux_nfet": ("sky130_fd_pr__nfet_01v8_lvt", 1.0), "mux_pfet": ("sky130_fd_pr__pfet_01v8_lvt", 3.0),
             "mux_dummy_nfet": ("sky130_fd_pr__nfet_01v8_lvt", 0.5), "mux_dummy_pfet": ("sky130_fd_pr__pfet_01v8_lvt", 1.5)}


def with_mux(design):
    """The design with mux switches and dummies written in, as the mux stage leaves it."""
    from abbot_settle import design as design_file
    for role, (model, w) in MUX_SIZES.items():
        design["devices"][role] = {"model": model, "w": w, "l": 0.35}
    design_file.write(design)
    return design



# the reset step that a design written without a fit leaves between VRST and the maximum pixel level
RESET_STEP_V = 0.08


def pinned_design(case, path=DESIGN, vpix_max=None):
    """The design file of a fully pinned case as the size stage would write it, made without any fit or search.

    Every searched size, IBIAS and VRST must be pinned. The maximum pixel level lies RESET_STEP_V under VRST
    unless vpix_max is given.
    """
    from abbot_settle import design as design_file
    from abbot_settle import size, spec
    checked = spec.read(case)
    free = [role for role in spec.SEARCHED if "w" not in checked.devices[role]]
    free += [key for key in ("ibias", "vrst") if key not in checked.operating_point]
    if free:
        raise ValueError(f"{case}: {', '.join(free)} not pinned, and only the search chooses them")
    point = checked.operating_point
    design = {
        "format": design_file.FORMAT,
        "cell": checked.cell,
        "kit": checked.kit,
        "columns": checked.columns,
        "devices": checked.devices | size.fixed_devices(),
        "operating_point": {"ibias": point["ibias"], "vrst": point["vrst"],
                            "vpix_max": round(point["vrst"] - RESET_STEP_V, 6) if vpix_max is None else vpix_max},
        "column_buffer": checked.column_buffer,
        "pinned": sorted(checked.pinned),
        "misses": [],
    }
    design_file.write(design, path)
    return design


def edited_case(folder, role, key, value):
    data = yaml.safe_load((CASES / "good.yaml").read_text())
    data["devices"][role][key] = value
    path = folder / f"{role}_{key}_{value}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path
