import json

import pytest

from abbot_settle import size
from abbot_settle.spec import SpecError
from conftest import CASES, DESIGN, edited_case

BAD_CASES = [
    ("absent.yaml", r"specification .*absent\.yaml does not exist"),
    ("garbled.yaml", r"not valid YAML"),
    ("unknown_top_key.yaml", r"unknown key 'width'"),
    ("unknown_device.yaml", r"unknown device 'mux'"),
    ("unknown_device_key.yaml", r"device follower: unknown key 'nf'"),
    ("unknown_operating_key.yaml", r"operating_point: unknown key 'vdd'"),
    ("nokit.yaml", r"kit 'nokit' is not known"),
    ("unknown_model.yaml", r"device 'sky130_fd_pr__nfet_99v9' is not in kit 'sky130'"),
    ("narrow_row_select.yaml", r"row_select: sky130_fd_pr__nfet_01v8_lvt has no model bin for W 0\.41 um L 0\.15 um"),
    ("limits_not_path.yaml", r"limits must be the path of the limits file"),
    ("diode_as_bias.yaml", r"device column_bias needs a model of kind nfet, and sky130_fd_pr__diode_pw2nd_05v5 is of kind diode"),
    ("pfet_as_follower.yaml", r"device follower needs a model of kind nfet, and sky130_fd_pr__pfet_01v8_lvt is of kind pfet"),
    ("empty_cell.yaml", r"cell must be a cell name"),
]


@pytest.mark.parametrize("case, message", BAD_CASES, ids=[case for case, _ in BAD_CASES])
def test_bad_spec_fails_and_removes_design(stale_design, case, message):
    with pytest.raises(SpecError, match=message):
        size.run(CASES / case)
    assert not stale_design.exists()


def test_good_spec_writes_design(workdir):
    size.run(CASES / "good.yaml")
    design = json.loads((workdir / DESIGN).read_text())
    assert design["columns"] == 8
    assert design["devices"]["follower"] == {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 2.0, "l": 0.5}


# each size sits on, or 0.01 um past, the edge of its model's bins
EDGES = [
    ("row_select", "w", 0.42, True),
    ("row_select", "w", 0.41, False),
    ("follower", "l", 0.5, True),
    ("follower", "l", 0.908, True),
    ("follower", "l", 0.49, False),
    ("follower", "l", 0.91, False),
]


@pytest.mark.parametrize("role, key, value, inside", EDGES, ids=[f"{role}-{key}-{value}" for role, key, value, _ in EDGES])
def test_bin_edges(workdir, stale_design, role, key, value, inside):
    case = edited_case(workdir, role, key, value)
    if inside:
        design = size.run(case)
        assert design["devices"][role][key] == value
        assert json.loads(stale_design.read_text())["devices"][role][key] == value
        return
    with pytest.raises(SpecError, match=rf"device {role}: .* has no model bin"):
        size.run(case)
    assert not stale_design.exists()
