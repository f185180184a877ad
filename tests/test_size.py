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


# confirmation in rank order

class DesignedEvaluator:
    """The hand evaluator of tests/test_search.py with a design file of its own."""

    def __init__(self):
        from test_search import HandEvaluator
        self.hand = HandEvaluator()

    def cheap(self, candidate):
        return self.hand.cheap(candidate)

    def full(self, figures):
        return self.hand.full(figures)

    def design(self, candidate, vpix_max=None, vrst=None):
        sizes = {"follower": candidate.follower, "row_select": candidate.row_select, "column_bias": candidate.bias,
                 "bias_reference": candidate.bias, "reset": (0.42, 0.5), "photodiode": (2.0, 2.0)}
        return {"format": 1, "cell": "readout_slice", "kit": "sky130", "columns": 8,
                "devices": {role: {"model": "hand", "w": w, "l": l} for role, (w, l) in sizes.items()},
                "operating_point": {"ibias": candidate.ibias, "vpix_max": vpix_max, "vrst": vrst}}


def hand_stage(monkeypatch, refused):
    """size.run on the hand grid, with a confirmation that refuses the followers named."""
    from test_search import SMALL, small_spec
    small = small_spec(0.05)
    small.path = "hand.yaml"

    def build(spec_read, folder=None):
        found = size.search(small, DesignedEvaluator(), SMALL, 0.05)
        reach = {"widest": found.ranking.widest(), "least_gain_error": found.ranking.least_gain_error()}
        return size.Sizing(small, size.sized(small, SMALL, found, found.reasons, reach), None, found, SMALL, reach)

    def confirm(sizing, *arguments):
        width = sizing.design["devices"]["follower"]["w"]
        if width in refused:
            raise size.SizeError(f"follower {width:g} um refused by its own fit")
        return sizing.design

    monkeypatch.setattr(size.spec_file, "read", lambda path: small)
    monkeypatch.setattr(size, "build", build)
    monkeypatch.setattr(size, "confirm", confirm)


def test_refused_winner_gives_way_to_the_next_in_rank_order(workdir, monkeypatch):
    hand_stage(monkeypatch, refused={1.0})
    printed = []
    design = size.run("hand.yaml", design_path=workdir / "design.json", progress=printed.append)
    assert design["devices"]["follower"]["w"] == 2.0
    assert (workdir / "design.json").is_file()
    refusals = [line for line in printed if "refused at its own sizes" in line]
    assert refusals == ["abbot-settle: size: follower 1/0.5 um, row select 1.5/0.15 um, bias 2/4 um, IBIAS 1.2 uA "
                        "refused at its own sizes: follower 1 um refused by its own fit"]
    # the search's reasons come before the confirmation, for each candidate confirmed
    assert sum(1 for line in printed if line.lstrip().startswith("search:")) == 2
    assert printed.index(refusals[0]) > next(index for index, line in enumerate(printed) if "search:" in line)


def test_every_candidate_refused_leaves_no_design(workdir, monkeypatch, stale_design):
    hand_stage(monkeypatch, refused={1.0, 2.0})
    with pytest.raises(size.SizeError, match=rf"the first {size.CONFIRM_ATTEMPTS} candidates in rank order were "
                                             rf"refused at their own sizes"):
        size.run("hand.yaml", design_path=stale_design, progress=None)
    assert not stale_design.exists()


def test_candidates_running_out_leave_no_design(workdir, monkeypatch, stale_design):
    # the hand grid holds 12 candidates, every one refused at its own sizes, before the attempts run out
    hand_stage(monkeypatch, refused={1.0, 2.0})
    monkeypatch.setattr(size, "CONFIRM_ATTEMPTS", 100)
    with pytest.raises(size.SizeError, match=r"no further candidate on the grid is predicted; the last refused at its "
                                             r"own sizes: follower \d um refused by its own fit"):
        size.run("hand.yaml", design_path=stale_design, progress=None)
    assert not stale_design.exists()


def test_only_candidate_refused_leaves_no_design(workdir, monkeypatch, stale_design):
    from test_search import HandEvaluator
    hand_stage(monkeypatch, refused=set())
    monkeypatch.setattr(HandEvaluator, "full", lambda self, figures: setattr(figures, "refused", "no chain") or figures)
    with pytest.raises(size.SizeError, match=r"^no candidate on the grid is predicted$"):
        size.run("hand.yaml", design_path=stale_design, progress=None)
    assert not stale_design.exists()


# the final rows and their refusals

def test_refused_corner_keeps_its_reason(monkeypatch):
    from abbot_settle import predict
    from types import SimpleNamespace

    def predict_corner(design, corner, corner_fit, ccol, wiring):
        if corner.name == "ss_hot":
            raise predict.PredictionError("ss_hot: the tail law has no settled level")
        noise = SimpleNamespace(input_referred=200e-6)
        return SimpleNamespace(settling_ratio_half_bias=1.5, noise=noise, noise_refused=None)

    monkeypatch.setattr(predict, "predict_corner", predict_corner)
    corners = [SimpleNamespace(name=name) for name in ("tt", "ss_hot", "fs")]
    notes = {}
    rows = size.final_rows({}, corners, {name: None for name in ("tt", "ss_hot", "fs")}, 2e-12, None, notes)
    assert rows == {"noise": {"tt": pytest.approx(200.0), "fs": pytest.approx(200.0)}}
    assert notes["refused"] == {"ss_hot": "ss_hot: the tail law has no settled level"}
    assert notes["settling_ratio_half_bias"] == {"tt": 1.5, "fs": 1.5}
    lines = size.prediction_report({"prediction": {"notes": notes}, "misses": []})
    assert "  not predicted at ss_hot: ss_hot: the tail law has no settled level" in lines


# margins past what the grid reaches

@pytest.mark.parametrize("case, follower, row_select", [("margin_0.15.yaml", (4.0, 0.9), (0.42, 0.15)),
                                                        ("margin_0.3.yaml", (4.0, 0.9), (1.0, 0.25))])
def test_raised_margin_gives_the_nearest_design_with_its_misses(workdir, monkeypatch, case, follower, row_select):
    from abbot_settle import cli, design as design_file
    sizing = size.build(spec.read(CASES / case), folder=ROOT / "build" / "fit" / "grid")
    design = sizing.design
    assert (design["devices"]["follower"]["w"], design["devices"]["follower"]["l"]) == follower
    assert (design["devices"]["row_select"]["w"], design["devices"]["row_select"]["l"]) == row_select
    assert design["misses"] and all(miss.startswith(("bias_current:", "bias_current_mismatch:"))
                                    for miss in design["misses"])
    search = design["search"]
    assert search["widest_margin"]["margin"] == pytest.approx(0.138, abs=5e-4)
    assert search["widest_margin"]["row"] == "bias_current at sf"
    assert search["mux_margin"]["margin"] == pytest.approx(0.116, abs=5e-4)
    assert "least_gain_error" not in search
    assert any("so no design reaches more than 11.6%" in line for line in size.search_report(design))
    design_file.write(design)
    assert cli.main(["check"]) == 1
