import json
import math
import re

import pytest
import yaml

from abbot_settle import size, spec
from abbot_settle.spec import SpecError
from conftest import CASES, DESIGN, ROOT, edited_case, pinned_design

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
    ("kit_differs.yaml", r"kit_differs\.yaml: kit 'sky130' differs from the limits file's 'nokit'"),
    ("limits_absent.yaml", r"limits file .*limits/absent\.limits\.toml does not exist"),
    ("limits_garbled.yaml", r"garbled\.limits\.toml: not valid TOML"),
    ("limits_no_corner.yaml", r"no_corner\.limits\.toml: no \[\[corner\]\] entry"),
    ("limits_corner_as_table.yaml", r"corner_as_table\.limits\.toml: corner must be written as \[\[corner\]\] tables"),
    ("limits_corner_not_table.yaml", r"corner_not_table\.limits\.toml: corner 1 must be a table, not 'tt'"),
    ("limits_corner_lacks_temp.yaml", r"corner_lacks_temp\.limits\.toml: corner 2 \(ss_hot\) lacks 'temp'"),
    ("limits_corner_lacks_name.yaml", r"corner_lacks_name\.limits\.toml: corner 2 lacks 'name'"),
    ("limits_corner_vdd_text.yaml", r"corner_vdd_text\.limits\.toml: corner 1 \(tt\): vdd must be a number, not '1\.8V'"),
    ("limits_corner_temp_nan.yaml", r"corner_temp_nan\.limits\.toml: corner 1 \(tt\): temp must be a number, not nan"),
    ("limits_no_spec.yaml", r"no_spec\.limits\.toml: no \[\[spec\]\] entry"),
    ("limits_spec_lacks_figure.yaml", r"spec_lacks_figure\.limits\.toml: spec 1 \(bias_current\) lacks 'figure'"),
    ("limits_spec_max_text.yaml", r"spec_max_text\.limits\.toml: spec 1 \(bias_current\): max must be a number, not '1\.5 uA'"),
    ("limits_spec_samples_text.yaml", r"spec 1 \(bias_current\): samples must be a whole number of at least 0, not 'forty'"),
    ("limits_spec_samples_negative.yaml", r"spec 1 \(bias_current\): samples must be a whole number of at least 0, not -1"),
    ("vrst_zero.yaml", r"vrst_zero\.yaml: operating_point: vrst 0\.0 V must lie between 0 and 1\.8 V"),
    ("vrst_at_vdd.yaml", r"vrst_at_vdd\.yaml: operating_point: vrst 1\.8 V must lie between 0 and 1\.8 V"),
    ("ibias_zero.yaml", r"ibias_zero\.yaml: operating_point: ibias 0\.0 A must lie between 0 and 0\.001 A"),
    ("ibias_1ma.yaml", r"ibias_1ma\.yaml: operating_point: ibias 0\.001 A must lie between 0 and 0\.001 A"),
    ("margin_absent.yaml", r"margin_absent\.yaml: missing key 'margin'"),
    ("margin_negative.yaml", r"margin_negative\.yaml: margin must be a fraction of each limit from 0 up to 1, not -0\.05$"),
    ("margin_one.yaml", r"margin_one\.yaml: margin must be a fraction of each limit from 0 up to 1, not 1$"),
    ("margin_text.yaml", r"margin_text\.yaml: margin must be a fraction of each limit from 0 up to 1, not 'abc'$"),
    ("follower_w_only.yaml", r"device follower: missing key 'l' \(a searched device is pinned by both W and L"),
    ("reference_other_size.yaml", r"device bias_reference \(2/3 um\) must take the column bias's size \(2/4 um\)"),
    ("reference_pinned_alone.yaml", r"device bias_reference is pinned and column_bias is not"),
    ("column_bias_long.yaml", r"device column_bias: sky130_fd_pr__nfet_01v8 has no model bin for W 2 um L 20\.21 um"),
]


@pytest.mark.parametrize("case, message", BAD_CASES, ids=[case for case, _ in BAD_CASES])
def test_bad_spec_fails_and_removes_design(case_limits, stale_design, case, message):
    with pytest.raises(SpecError, match=message):
        size.run(CASES / case)
    assert not stale_design.exists()


def test_good_spec_writes_design(workdir):
    pinned_design(CASES / "good.yaml")
    design = json.loads((workdir / DESIGN).read_text())
    assert design["columns"] == 8
    assert design["devices"]["follower"] == {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 2.0, "l": 0.5}
    assert design["pinned"] == ["bias_reference", "column_bias", "follower", "ibias", "row_select", "vrst"]


def test_good_spec_pins_every_searched_size(workdir):
    checked = spec.read(CASES / "good.yaml")
    assert checked.pinned == frozenset(spec.SEARCHED) | {"ibias", "vrst"}
    assert checked.margin == 0.05
    assert checked.operating_point == {"vrst": 0.7, "ibias": 1.3e-6}


# the search's choices left open

def test_every_searched_device_left_free(workdir):
    checked = spec.read(CASES / "all_free.yaml")
    assert checked.pinned == frozenset()
    assert checked.operating_point == {}
    for role in spec.SEARCHED:
        assert checked.devices[role] == {"model": spec.read(CASES / "good.yaml").devices[role]["model"]}
    assert checked.devices["reset"] == {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.5}


def test_default_specification_leaves_the_search_free(workdir):
    checked = spec.read(ROOT / "specs" / "readout_slice.yaml")
    assert checked.pinned == frozenset()
    assert checked.margin == 0.05


def test_column_bias_pinned_alone_sizes_the_reference(workdir):
    checked = spec.read(CASES / "column_bias_pinned.yaml")
    assert "column_bias" in checked.pinned
    assert not {"follower", "row_select", "ibias", "vrst"} & checked.pinned
    assert checked.devices["bias_reference"] == {"model": "sky130_fd_pr__nfet_01v8", "w": 3.0, "l": 3.0}


def free_case(folder, role, **sizes):
    """all_free.yaml with some sizes of one searched role given."""
    data = yaml.safe_load((CASES / "all_free.yaml").read_text())
    data["devices"][role].update(sizes)
    path = folder / f"free_{len(list(folder.glob('free_*.yaml')))}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


HALF_PINNED = [(role, key) for role in ("follower", "row_select", "column_bias") for key in ("w", "l")]


@pytest.mark.parametrize("role, key", HALF_PINNED, ids=[f"{role}-{key}" for role, key in HALF_PINNED])
def test_searched_device_given_one_size_fails(stale_design, workdir, role, key):
    missing = "l" if key == "w" else "w"
    with pytest.raises(SpecError, match=rf"device {role}: missing key '{missing}' \(a searched device is pinned by both"):
        size.run(free_case(workdir, role, **{key: 4.0}))
    assert not stale_design.exists()


@pytest.mark.parametrize("role, w, l", [("follower", 1.0, 0.5), ("row_select", 1.0, 0.15), ("column_bias", 1.0, 4.0)])
def test_searched_device_pinned_by_both_sizes(workdir, role, w, l):
    checked = spec.read(free_case(workdir, role, w=w, l=l))
    assert checked.pinned == {role}
    assert (checked.devices[role]["w"], checked.devices[role]["l"]) == (w, l)


# the operating point as a whole, one level of it, or none
POINTS = [
    ("{}", {}),
    ("", {}),
    ("null", {}),
    ("{ibias: 1.3u}", {"ibias": 1.3e-6}),
    ("{vrst: 0.7}", {"vrst": 0.7}),
    ("{vrst: 0.7, ibias: 1.3u}", {"vrst": 0.7, "ibias": 1.3e-6}),
]


@pytest.mark.parametrize("text, point", POINTS, ids=[text or "empty" for text, _ in POINTS])
def test_operating_point_pins_what_it_gives(workdir, text, point):
    case = workdir / "point.yaml"
    source = (CASES / "all_free.yaml").read_text()
    assert source.count("operating_point: {}\n") == 1
    case.write_text(source.replace("operating_point: {}\n", f"operating_point: {text}\n"))
    checked = spec.read(case)
    assert checked.operating_point == point
    assert checked.pinned == frozenset(point)


@pytest.mark.parametrize("text", ["[0.7]", "0.7"])
def test_operating_point_that_is_not_a_mapping_fails(stale_design, workdir, text):
    case = workdir / "point.yaml"
    case.write_text((CASES / "all_free.yaml").read_text().replace("operating_point: {}\n", f"operating_point: {text}\n"))
    with pytest.raises(SpecError, match=r"operating_point must be a mapping"):
        size.run(case)
    assert not stale_design.exists()


# each size sits on, or 0.01 um past, the edge of its model's bins
EDGES = [
    ("column_bias", "l", 20.2, True),
    ("column_bias", "l", 20.21, False),
    ("column_bias", "w", 0.42, True),
    ("column_bias", "w", 0.41, False),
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
    if role == "column_bias":
        # the reference must keep the column bias's size
        data = yaml.safe_load(case.read_text())
        data["devices"]["bias_reference"][key] = value
        case.write_text(yaml.safe_dump(data, sort_keys=False))
    if inside:
        design = pinned_design(case)
        assert design["devices"][role][key] == value
        assert json.loads(stale_design.read_text())["devices"][role][key] == value
        return
    with pytest.raises(SpecError, match=rf"device {role}: .* has no model bin"):
        size.run(case)
    assert not stale_design.exists()


# where each value sits in good.yaml, and the text it replaces there
PLACES = {
    "columns": ("columns: 8\n", "columns: 8"),
    "follower.w": ("    model: sky130_fd_pr__nfet_03v3_nvt\n    w: 2.0\n", "w: 2.0"),
    "follower.l": ("    model: sky130_fd_pr__nfet_03v3_nvt\n    w: 2.0\n    l: 0.5\n", "l: 0.5"),
    "vrst": ("  vrst: 0.7\n", "vrst: 0.7"),
    "ibias": ("  ibias: 1.30e-6\n", "ibias: 1.30e-6"),
    "margin": ("margin: 0.05\n", "margin: 0.05"),
}


def written_case(folder, key, value, limits=None):
    """good.yaml with one value written as a designer would type it, and optionally another limits file."""
    text = (CASES / "good.yaml").read_text()
    block, old = PLACES[key]
    assert text.count(block) == 1
    text = text.replace(block, block.replace(old, f"{key.split('.')[-1]}: {value}"))
    if limits:
        text = text.replace("limits: signoff/readout_slice.limits.toml", f"limits: limits/{limits}")
    path = folder / f"edited_{len(list(folder.glob('edited_*.yaml')))}.yaml"
    path.write_text(text)
    return path


def design_value(design, key):
    if key == "columns":
        return design["columns"]
    if "." in key:
        role, name = key.split(".")
        return design["devices"][role][name]
    return design["operating_point"][key]


# each value sits on, or just inside, an edge of its range; the lowest corner supply is 1.8 V
RANGES = [
    ("vrst", "0.001", 0.001),
    ("vrst", "1.799", 1.799),
    ("ibias", "1.0e-12", 1e-12),
    ("ibias", "0.999e-3", 0.999e-3),
]


@pytest.mark.parametrize("key, text, value", RANGES, ids=[f"{key}-{text}" for key, text, _ in RANGES])
def test_range_just_inside(stale_design, workdir, key, text, value):
    design = pinned_design(written_case(workdir, key, text))
    assert design_value(design, key) == value
    assert design_value(json.loads(stale_design.read_text()), key) == value


# the margin on and just inside its range, and just past it on each side
MARGINS_ACCEPTED = [("0", 0.0), ("0.999", 0.999), ("5e-2", 0.05), ("'0.05'", 0.05)]
MARGINS_REFUSED = [("1", "1"), ("1.0", "1.0"), ("1.001", "1.001"), ("-0.001", "-0.001"), ("abc", "'abc'"), ("''", "''"),
                   ("", "None"), (".nan", "nan"), ("true", "True"), ("[0.05]", "[0.05]")]


@pytest.mark.parametrize("text, value", MARGINS_ACCEPTED, ids=[text for text, _ in MARGINS_ACCEPTED])
def test_margin_accepted(workdir, text, value):
    found = spec.read(written_case(workdir, "margin", text)).margin
    assert found == value
    assert type(found) is float


@pytest.mark.parametrize("text, shown", MARGINS_REFUSED, ids=[text or "empty" for text, _ in MARGINS_REFUSED])
def test_margin_refused(stale_design, workdir, text, shown):
    case = written_case(workdir, "margin", text)
    with pytest.raises(SpecError, match=rf"{re.escape(case.name)}: margin must be a fraction of each limit from 0 up to 1, "
                                        rf"not {re.escape(shown)}$"):
        size.run(case)
    assert not stale_design.exists()


# the lowest supply picks the vrst bound, whichever corner holds it
LOW_SUPPLY = [
    (limits, vrst, inside)
    for limits in ("low_vdd_first.limits.toml", "low_vdd_last.limits.toml")
    for vrst, inside in (("1.59", True), ("1.6", False), ("1.7", False))
]


@pytest.mark.parametrize("limits, vrst, inside", LOW_SUPPLY, ids=[f"{limits.split('.')[0]}-{vrst}" for limits, vrst, _ in LOW_SUPPLY])
def test_vrst_bound_is_lowest_corner_supply(case_limits, stale_design, workdir, limits, vrst, inside):
    case = written_case(workdir, "vrst", vrst, limits=limits)
    if inside:
        assert pinned_design(case)["operating_point"]["vrst"] == float(vrst)
        return
    with pytest.raises(SpecError, match=rf"vrst {vrst} V must lie between 0 and 1\.6 V"):
        size.run(case)
    assert not stale_design.exists()


# numbers as a designer writes them, and the value each must give
WRITTEN = [
    ("ibias", "2e-6", 2e-6),
    ("ibias", "2E-6", 2e-6),
    ("ibias", "1.3u", 1.3e-6),
    ("ibias", "1300n", 1.3e-6),
    ("ibias", "1.3U", 1.3e-6),
    ("ibias", "0.0013m", 1.3e-6),
    ("ibias", "'1.3u'", 1.3e-6),
    ("follower.w", "2", 2.0),
    ("follower.w", "2.0", 2.0),
    ("follower.w", "2e0", 2.0),
    ("follower.l", "500e-3", 0.5),
    ("vrst", "700m", 0.7),
    ("vrst", "700M", 0.7),
    ("columns", "8.0", 8),
    ("columns", "8e0", 8),
    ("columns", "'8'", 8),
]


@pytest.mark.parametrize("key, text, value", WRITTEN, ids=[f"{key}-{text}" for key, text, _ in WRITTEN])
def test_written_number_accepted(stale_design, workdir, key, text, value):
    design = pinned_design(written_case(workdir, key, text))
    assert design_value(design, key) == value
    assert type(design_value(design, key)) is type(value)
    assert design_value(json.loads(stale_design.read_text()), key) == value


# the value as YAML reads it is what the message shows
REFUSED = [
    ("ibias", "1.3x", "'1.3x'"),
    ("ibias", "1.3uu", "'1.3uu'"),
    ("ibias", "1.3uA", "'1.3uA'"),
    ("ibias", "1.3 u", "'1.3 u'"),
    ("ibias", "1.3g", "'1.3g'"),
    ("ibias", "''", "''"),
    ("ibias", "", "None"),
    ("ibias", ".nan", "nan"),
    ("ibias", "nan", "'nan'"),
    ("ibias", "NaN", "'NaN'"),
    ("ibias", ".inf", "inf"),
    ("ibias", "inf", "'inf'"),
    ("ibias", "1_0e-6", "'1_0e-6'"),
    ("ibias", "true", "True"),
    ("vrst", "-.inf", "-inf"),
    ("vrst", "700mV", "'700mV'"),
    ("follower.w", ".inf", "inf"),
    ("follower.w", "2um", "'2um'"),
    ("follower.l", ".nan", "nan"),
    ("follower.l", "false", "False"),
]


@pytest.mark.parametrize("key, text, shown", REFUSED, ids=[f"{key}-{text}" for key, text, _ in REFUSED])
def test_written_number_refused(stale_design, workdir, key, text, shown):
    case = written_case(workdir, key, text)
    where = {"ibias": "operating_point: ibias", "vrst": "operating_point: vrst"}.get(key, "device " + key.replace(".", ": "))
    with pytest.raises(SpecError, match=rf"{re.escape(case.name)}: {where} must be a number, not {re.escape(shown)}$"):
        size.run(case)
    assert not stale_design.exists()


COLUMNS_REFUSED = ["8.5", "8u", "0", "-8", ".nan", ".inf", "eight", "''", "true"]


@pytest.mark.parametrize("text", COLUMNS_REFUSED)
def test_columns_refused(stale_design, workdir, text):
    with pytest.raises(SpecError, match=r"columns must be a positive whole number, not "):
        size.run(written_case(workdir, "columns", text))
    assert not stale_design.exists()


def test_micrometre_sizes_take_no_spice_unit(stale_design, workdir):
    # w is already in um, so 2u is 2e-6 um and no bin holds it
    with pytest.raises(SpecError, match=r"device follower: sky130_fd_pr__nfet_03v3_nvt has no model bin for W 2e-06 um"):
        size.run(written_case(workdir, "follower.w", "2u"))
    assert not stale_design.exists()


# the parser on its own
PARSED = [
    ("2e-6", 2e-6),
    ("2E-6", 2e-6),
    ("+2e-6", 2e-6),
    ("-2e-6", -2e-6),
    ("2e+0", 2.0),
    ("1.3u", 1.3e-6),
    ("1300n", 1.3e-6),
    ("1.3U", 1.3e-6),
    ("0.0013m", 1.3e-6),
    ("1e3n", 1e-6),
    ("1f", 1e-15),
    ("1p", 1e-12),
    ("1n", 1e-9),
    ("1u", 1e-6),
    ("1m", 1e-3),
    ("1M", 1e-3),
    ("1k", 1e3),
    ("1K", 1e3),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("1Meg", 1e6),
    ("2.5meg", 2.5e6),
    (".5", 0.5),
    ("5.", 5.0),
    ("0", 0.0),
    (2, 2.0),
    (2.0, 2.0),
    (1.3e-6, 1.3e-6),
]


@pytest.mark.parametrize("value, expected", PARSED, ids=[repr(value) for value, _ in PARSED])
def test_number_parses(value, expected):
    found = spec.number(value)
    assert found == expected
    assert type(found) is float


NOT_NUMBERS = [
    "", " ", "1.3x", "1.3uu", "1.3uA", "1.3 u", " 1.3u", "1.3u ", "1.3u\n", "1,3u", "1_0", "1.3g", "1.3t", "1.3a", "1mil",
    "1megm", "1mmeg", "u", "meg", "e5", ".", ".e1", "1e", "1e1.5", "0x10", "1/2",
    "nan", "NaN", "-nan", "inf", "-inf", "Infinity", "1e400", "1e308k", "1e" + "9" * 30,
    float("nan"), float("-nan"), float("inf"), float("-inf"), 10 ** 400,
    True, False, None, [1.0], {"w": 1.0},
]


@pytest.mark.parametrize("value", NOT_NUMBERS, ids=[repr(value)[:20] for value in NOT_NUMBERS])
def test_number_refuses(value):
    assert spec.number(value) is None


def test_number_scale_order():
    # meg and m share a letter, so each is checked against the other in both orders
    assert spec.number("1meg") > spec.number("1k") > spec.number("1") > spec.number("1m") > spec.number("1u")
    assert spec.number("1m") < spec.number("1meg")
    assert spec.number("1.3u") != spec.number("1.3n")
    assert spec.number("1.3n") < spec.number("1.3u")


def test_number_keeps_tiny_values_finite():
    assert spec.number("1e-400") == 0.0
    assert math.isfinite(spec.number("1f"))


def buffer_case(folder, **values):
    data = yaml.safe_load((CASES / "good.yaml").read_text())
    for key, value in values.items():
        if value is None:
            del data["column_buffer"][key]
        else:
            data["column_buffer"][key] = value
    path = folder / f"buffer_{len(list(folder.glob('buffer_*.yaml')))}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_column_buffer_is_carried_in_farads(workdir):
    design = pinned_design(buffer_case(workdir, c_in="150f"))
    assert design["column_buffer"] == {"c_in": 1.5e-13, "c_out": 2e-13, "c_adc": 2e-12}


BUFFER_FAULTS = [
    ({"c_in": None}, "column_buffer: missing key 'c_in'"),
    ({"c_in": "0"}, r"column_buffer: c_in 0\.0 F must lie between 0 and 1 nF"),
    ({"c_adc": "1n"}, r"column_buffer: c_adc 1e-09 F must lie between 0 and 1 nF"),
    ({"c_out": "lots"}, "column_buffer: c_out must be a number"),
    ({"c_load": "1p"}, "column_buffer: unknown key 'c_load'"),
]


@pytest.mark.parametrize("values, message", BUFFER_FAULTS, ids=[next(iter(values)) + "-" + str(next(iter(values.values())))
                                                                for values, _ in BUFFER_FAULTS])
def test_column_buffer_faults(stale_design, workdir, values, message):
    with pytest.raises(SpecError, match=message):
        size.run(buffer_case(workdir, **values))
    assert not stale_design.exists()


def test_column_buffer_just_under_a_nanofarad(workdir):
    assert pinned_design(buffer_case(workdir, c_adc="0.999n"))["column_buffer"]["c_adc"] == pytest.approx(0.999e-9)


def mux_case(folder, role, model, w, l=0.35):
    data = yaml.safe_load((CASES / "good.yaml").read_text())
    data["devices"][role] = {"model": model, "w": w, "l": l}
    path = folder / f"mux_{len(list(folder.glob('mux_*.yaml')))}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"


def test_pinned_mux_switch_is_kept(workdir):
    design = pinned_design(mux_case(workdir, "mux_nfet", NFET, 0.84))
    assert design["devices"]["mux_nfet"] == {"model": NFET, "w": 0.84, "l": 0.35}
    assert "mux_pfet" not in design["devices"]


def test_pinned_mux_switch_is_marked_pinned(workdir):
    assert "mux_nfet" in spec.read(mux_case(workdir, "mux_nfet", NFET, 0.84)).pinned


MUX_FAULTS = [
    ("mux_nfet", NFET, 0.83, 0.35, "mux_nfet needs W of at least 0.84 um"),
    ("mux_nfet", NFET, 1.0, 0.5, "mux_nfet must have L 0.35 um, not 0.5 um"),
    ("mux_nfet", "sky130_fd_pr__nfet_01v8", 1.0, 0.35, f"mux_nfet must be {NFET}"),
    ("mux_pfet", NFET, 2.0, 0.35, "mux_pfet needs a model of kind pfet"),
    ("mux_pfet", PFET, 2.0, 0.3, "no model bin"),
    ("mux_pfet", "sky130_fd_pr__pfet_01v8", 2.0, 0.35, f"mux_pfet must be {PFET}"),
]


@pytest.mark.parametrize("role, model, w, l, message", MUX_FAULTS, ids=[f"{role}-{w}-{l}-{model[-8:]}" for role, model, w, l, _ in MUX_FAULTS])
def test_pinned_mux_switch_faults(stale_design, workdir, role, model, w, l, message):
    with pytest.raises(SpecError, match=message):
        size.run(mux_case(workdir, role, model, w, l))
    assert not stale_design.exists()


def test_fixed_mux_parts_and_sample_capacitance(workdir):
    devices = pinned_design(CASES / "good.yaml")["devices"]
    assert {role: devices[role] for role in size.FIXED} == size.fixed_devices()
    assert devices["inverter_nfet"] == {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}
    assert devices["inverter_pfet"] == {"model": "sky130_fd_pr__pfet_01v8", "w": 0.84, "l": 0.15}
    # 2 fF/um2 over (22.21 + 0.15) um squared
    assert devices["sample_cap"]["capacitance"] == pytest.approx(2e-15 * 22.36 ** 2, rel=1e-12)
    assert devices["sample_cap"]["capacitance"] == pytest.approx(1e-12, rel=1e-3)


# conditions of a row

def test_row_conditions_are_read():
    limits = spec.read_limits(CASES / "limits" / "spec_at_list.limits.toml")
    assert limits.row("pedestal").at == {"ccol": (1e-12, 2e-12), "rst_edge": 2e-9}


@pytest.mark.parametrize("case, message", [
    ("spec_at_text", r"spec 1 \(pedestal\): at: ccol must be a number, not '2 pF'"),
    ("spec_at_not_table", r"spec 1 \(pedestal\): at must be a table of conditions, not 2e-12"),
    ("spec_at_empty_list", r"spec 1 \(pedestal\): at: ccol is an empty list")])
def test_garbled_row_conditions_fail(case, message):
    with pytest.raises(SpecError, match=message):
        spec.read_limits(CASES / "limits" / f"{case}.limits.toml")


def test_locked_rows_give_the_column_load():
    limits = spec.read_limits(CASES.parent.parent / "signoff" / "readout_slice.limits.toml")
    assert limits.row("pedestal").at == {"ccol": 2e-12}
    assert limits.row("slice_width").at == {}
