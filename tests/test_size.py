import pytest
import yaml

from abbot_settle import size, spec
from conftest import CASES, ROOT, pinned_design


# fixed parts

@pytest.mark.parametrize("w, l", [(10.0, 20.0), (20.0, 10.0)])
def test_mim_capacitance_by_hand(w, l):
    # 2 fF/um2 over 10.15 um by 20.15 um, in either order
    assert size.mim_capacitance(w, l) == pytest.approx(2e-15 * 10.15 * 20.15, rel=1e-12)


def test_fixed_devices_are_copies():
    first = size.fixed_devices()
    first["sample_cap"]["w"] = 1.0
    assert size.fixed_devices()["sample_cap"]["w"] == size.SAMPLE_CAP_SIDE_UM
    assert "capacitance" not in size.FIXED["sample_cap"]


# the stage before any search

def test_run_without_the_grid_fails_and_removes_design(stale_design, workdir):
    with pytest.raises(size.SizeError, match=r"corner tt: build/fit/grid/tt\.json: no such fit file"):
        size.run(CASES / "good.yaml")
    assert not stale_design.exists()


@pytest.mark.parametrize("role, model", [("follower", "sky130_fd_pr__nfet_01v8"),
                                         ("column_bias", "sky130_fd_pr__nfet_01v8_lvt")])
def test_free_device_of_another_model_than_the_grid_is_refused(workdir, role, model):
    data = yaml.safe_load((CASES / "all_free.yaml").read_text())
    data["devices"][role]["model"] = model
    if role == "column_bias":
        data["devices"]["bias_reference"]["model"] = model
    path = workdir / "other_model.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(size.SizeError, match=rf"the grid holds the {role} as sky130_fd_pr__\w+ only, not {model}; "
                                             rf"pin its size"):
        size.build(spec.read(path))


# the report

def test_report_of_a_design_without_search(workdir):
    design = pinned_design(CASES / "good.yaml")
    lines = size.report(design)
    assert lines[0].split() == ["follower", "sky130_fd_pr__nfet_03v3_nvt", "W", "2", "um", "L", "0.5", "um:"]
    assert lines[4].endswith(": fixed")
    assert "  IBIAS 1.3 uA: " in lines
    assert "  vpix_max 0.620 V, VRST 0.700 V" in lines
    assert not any(line.lstrip().startswith(("search:", "predicted miss:")) for line in lines)


# the test-side design file against the stage's own

def test_pinned_design_refuses_a_free_case(workdir):
    with pytest.raises(ValueError, match=r"all_free\.yaml: follower, row_select, column_bias, bias_reference, ibias, "
                                         r"vrst not pinned"):
        pinned_design(CASES / "all_free.yaml")


def test_pinned_design_matches_the_size_stage(workdir):
    # every size and the bias are pinned on the grid, so the search has one candidate
    built = size.build(spec.read(CASES / "good.yaml"), folder=ROOT / "build" / "fit" / "grid").design
    written = pinned_design(CASES / "good.yaml")
    assert set(written) <= set(built)
    for key in ("format", "cell", "kit", "columns", "column_buffer", "pinned"):
        assert written[key] == built[key], key
    assert {role: built["devices"][role] for role in written["devices"]} == written["devices"]
    assert set(built["devices"]) - set(written["devices"]) == {"mux_nfet", "mux_pfet", "mux_dummy_nfet", "mux_dummy_pfet"}
    assert set(written["operating_point"]) == set(built["operating_point"])
    assert {key: built["operating_point"][key] for key in ("ibias", "vrst")} == {"ibias": 1.3e-6, "vrst": 0.7}
