import re
import shutil
from pathlib import Path

import pytest

from abbot_settle import design as design_file
from abbot_settle import ports
from abbot_settle import views
from abbot_settle.views import lef

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "readout_slice.gds"


@pytest.fixture(scope="module")
def design():
    return design_file.read(ROOT / design_file.DESIGN)


@pytest.fixture(scope="module")
def built_lef(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    return lef.write(design, folder, GDS)


def pins(text):
    """Each pin's direction, use and layers, in the order of the LEF."""
    found = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        use = re.search(r"USE (\w+) ;", body)
        found[name] = (direction and direction[1], use and use[1], re.findall(r"LAYER (\w+) ;", body))
    return found


def test_lef_has_every_port_as_a_pin_on_metal(built_lef, design):
    text = built_lef.read_text()
    assert text.splitlines()[0] == f"# {views.NOTE}"
    table = ports.table(design["columns"])
    found = pins(text)
    assert list(found) == [port.name for port in table]
    for port in table:
        direction, use, layers = found[port.name]
        assert direction == port.pin.upper(), port
        assert use == port.use.upper(), port
        assert layers and set(layers) <= {"met2", "met3"}, port
    assert re.search(r"^\s*OBS\n", text, re.MULTILINE)
    assert re.search(r"^\s*CLASS BLOCK ;", text, re.MULTILINE)


def test_lef_is_written_the_same_each_time(built_lef, design, tmp_path):
    again = lef.write(design, tmp_path, GDS)
    assert again.read_bytes() == built_lef.read_bytes()


def table_text(design, drop=None, extra=None, direction=None):
    lines = []
    for port in ports.table(design["columns"]):
        if port.name == drop:
            continue
        given = direction[1] if direction and direction[0] == port.name else port.pin.upper()
        lines += [f"  PIN {port.name}", f"    DIRECTION {given} ;", f"  END {port.name}"]
    if extra:
        lines += [f"  PIN {extra}", "    DIRECTION INPUT ;", f"  END {extra}"]
    return "\n".join(lines) + "\n"


def test_lef_check_passes_the_port_table(design):
    lef.check(table_text(design), design)


@pytest.mark.parametrize("change, message", [
    ({"drop": "EN[7]"}, "the LEF has no pin EN[7]"),
    ({"extra": "EN[8]"}, "the LEF has a pin EN[8] that the port table lacks"),
    ({"direction": ("OUT", "INPUT")}, "the LEF gives pin OUT direction INPUT, not OUTPUT"),
    ({"direction": ("SEL", "OUTPUT")}, "the LEF gives pin SEL direction OUTPUT, not INPUT"),
])
def test_lef_check_refuses_a_pin_that_differs(design, change, message):
    with pytest.raises(lef.LefError, match=re.escape(message)):
        lef.check(table_text(design, **change), design)


def test_lef_check_refuses_a_pin_without_direction(design):
    text = table_text(design).replace("  PIN VSS\n    DIRECTION INOUT ;\n", "  PIN VSS\n")
    with pytest.raises(lef.LefError, match="the LEF gives pin VSS direction none, not INOUT"):
        lef.check(text, design)


def test_lef_check_refuses_garbled_text(design):
    with pytest.raises(lef.LefError, match="the LEF has no pin VDD"):
        lef.check("MACRO readout_slice\n  garbled\n", design)


def test_lef_needs_the_layout(design, tmp_path):
    with pytest.raises(lef.LefError, match="no layout at"):
        lef.write(design, tmp_path, tmp_path / "absent.gds")


def test_lef_needs_magic(design, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(lef.LefError, match="magic is not on PATH"):
        lef.write(design, tmp_path, GDS)


def test_lef_refuses_a_garbled_layout(design, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream\n")
    with pytest.raises(lef.LefError, match=f"{garbled} holds no cell readout_slice"):
        lef.write(design, tmp_path / "out", garbled)
    assert not (tmp_path / "out" / "readout_slice.lef").exists()
