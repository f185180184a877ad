import re
from collections import Counter

import pytest

from abbot_settle import netlist
from abbot_settle.design import DesignError
from conftest import CASES, pinned_design, with_mux

ROLES = {"PD": "photodiode", "RST": "reset", "FOL": "follower", "SEL": "row_select", "BIAS": "column_bias",
         "REF": "bias_reference", "MN": "mux_nfet", "MP": "mux_pfet", "DN": "mux_dummy_nfet", "DP": "mux_dummy_pfet",
         "IN": "inverter_nfet", "IP": "inverter_pfet", "CS": "sample_cap"}


def instances(text, cell):
    body = text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}", 1)[0]
    return [line for line in body.splitlines() if line[:1] in "Xx"]


def test_netlist_matches_design(workdir):
    design = with_mux(pinned_design(CASES / "good.yaml"))
    text = netlist.write().read_text()
    assert (workdir / netlist.NETLIST).is_file()

    lines = instances(text, design["cell"])
    roles = Counter()
    for line in lines:
        assert not re.search(r"(?i)(^|\s)m\s*=", line), line
        words = line.split()
        role = ROLES[re.fullmatch(r"X([A-Z]+)\d*", words[0])[1]]
        roles[role] += 1
        parameters = dict(word.lower().split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        device = design["devices"][role]
        assert model == device["model"], line
        if role == "photodiode":
            assert float(parameters["area"]) == pytest.approx(device["w"] * device["l"])
            assert float(parameters["perim"]) == pytest.approx(2 * (device["w"] + device["l"]))
        else:
            assert float(parameters["w"]) == pytest.approx(device["w"])
            assert float(parameters["l"]) == pytest.approx(device["l"])

    columns = design["columns"]
    assert columns == 8
    assert roles == {"photodiode": columns, "reset": columns, "follower": columns, "row_select": columns,
                     "column_bias": columns, "bias_reference": 1, "mux_nfet": columns, "mux_pfet": columns,
                     "mux_dummy_nfet": columns, "mux_dummy_pfet": columns, "inverter_nfet": columns,
                     "inverter_pfet": columns, "sample_cap": 1}


def test_mux_channels_are_wired_by_phase(workdir):
    with_mux(pinned_design(CASES / "good.yaml"))
    lines = instances(netlist.write().read_text(), "readout_slice")
    terminals = {line.split()[0]: line.split()[1:5] for line in lines if not line.startswith("XCS")}
    for channel in range(8):
        enable, inverted, column = f"EN[{channel}]", f"ENB{channel}", f"COL[{channel}]"
        assert terminals[f"XMN{channel}"] == [column, enable, "OUT", "VSS"]
        assert terminals[f"XMP{channel}"] == [column, inverted, "OUT", "VDD"]
        assert terminals[f"XDN{channel}"] == ["OUT", inverted, "OUT", "VSS"]
        assert terminals[f"XDP{channel}"] == ["OUT", enable, "OUT", "VDD"]
        assert terminals[f"XIN{channel}"] == [inverted, enable, "VSS", "VSS"]
        assert terminals[f"XIP{channel}"] == [inverted, enable, "VDD", "VDD"]
    capacitor = next(line.split() for line in lines if line.startswith("XCS"))
    assert capacitor[1:4] == ["OUT", "VSS", "sky130_fd_pr__cap_mim_m3_1"]


def test_ports_end_with_enables_and_out(workdir):
    with_mux(pinned_design(CASES / "good.yaml"))
    header = netlist.write().read_text().split(".subckt ", 1)[1].splitlines()[0].split()
    columns = [f"COL[{index}]" for index in range(8)]
    enables = [f"EN[{index}]" for index in range(8)]
    assert header == ["readout_slice", "VDD", "VSS", "VRST", "RST", "SEL", "IBIAS", *columns, *enables, "OUT"]


def test_netlist_refuses_a_design_without_its_mux(workdir):
    pinned_design(CASES / "good.yaml")
    with pytest.raises(DesignError, match="no mux_nfet; run 'abbot-settle mux'"):
        netlist.write()


def test_parameters_give_both_pixel_levels_and_the_bias():
    design = {"cell": "readout_slice", "operating_point": {"vrst": 0.78, "vpix_max": 0.7, "ibias": 1.3e-06}}
    lines = netlist.parameters(design).splitlines()
    assert lines[1:] == [".param vrst=0.78 vpix_max=0.7 ibias=1.3e-06"]


def test_parameters_refuse_a_design_without_its_maximum_pixel_level():
    design = {"cell": "readout_slice", "operating_point": {"vrst": 0.7, "ibias": 1.3e-06}}
    with pytest.raises(DesignError, match=r"no maximum pixel level \(vpix_max\); run 'abbot-settle size'"):
        netlist.parameters(design)
