import re
from collections import Counter

import pytest

from abbot_settle import netlist, size
from conftest import CASES

ROLES = {"PD": "photodiode", "RST": "reset", "FOL": "follower", "SEL": "row_select", "BIAS": "column_bias",
         "REF": "bias_reference"}


def instances(text, cell):
    body = text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}", 1)[0]
    return [line for line in body.splitlines() if line[:1] in "Xx"]


def test_netlist_matches_design(workdir):
    design = size.run(CASES / "good.yaml")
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
                     "column_bias": columns, "bias_reference": 1}
