import pytest

from abbot_settle import dummies
from conftest import CASES

GOOD = CASES / "dummies" / "two_channels.spice"


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    if old not in text:
        raise ValueError(f"{old!r} is not in {GOOD}")
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def findings(path, channels=2):
    return dummies.check(dummies.read(path), channels)


def test_two_good_channels_pass():
    assert findings(GOOD) == []
    assert dummies.main([str(GOOD), "2"]) == 0


# each edit breaks one thing of one channel, and the finding must name that channel
FAULTS = [
    ("X2 OUT a_410_n20# OUT__1 VSS__3", "X2 OUT EN[0] OUT__1 VSS__3", "channel 0: 0 nfet dummies on OUT gated by a_410_n20#"),
    ("X9 OUT EN[1] OUT__2 VDD", "X9 OUT ENB1 OUT__2 VDD", "channel 1: 0 pfet dummies on OUT gated by EN[1]"),
    ("X8 OUT ENB1 OUT VSS", "X8 OUT ENB1 OUT VDD", "channel 1: nfet dummy X8 has its body on VDD, not VSS"),
    ("X3 OUT__1 EN[0] OUT VDD", "X3 OUT__1 EN[0] OUT VSS", "channel 0: pfet dummy X3 has its body on VSS, not VDD"),
    ("X8 OUT ENB1 OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5",
     "X8 OUT ENB1 OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.506",
     "channel 1: nfet dummy X8 is 0.506 um wide, not half of 1 um"),
    ("X8 OUT ENB1 OUT VSS", "X8 COL[1] ENB1 OUT VSS", "channel 1: 2 sky130_fd_pr__nfet_01v8_lvt switches between COL[1]"),
    ("X10 VSS EN[1] ENB1 VSS", "X10 VSS EN[0] ENB1 VSS", "channel 1: no enable inverter from EN[1] to ENB1"),
    ("X7 COL[1] ENB1 OUT VDD", "X7 COL[1] EN[1] OUT VDD", "channel 1: both switches have their gates on EN[1]"),
    ("X6 OUT EN[1] COL[1] VSS", "X6 OUT EN[1] COL[0] VSS", "channel 1: 0 sky130_fd_pr__nfet_01v8_lvt switches"),
]


@pytest.mark.parametrize("old, new, message", FAULTS, ids=[message.split(":")[1].strip()[:40] for _, _, message in FAULTS])
def test_a_broken_channel_is_named(tmp_path, old, new, message):
    found = findings(edited(tmp_path, old, new))
    assert any(line.startswith(message) for line in found), found
    assert dummies.main([str(edited(tmp_path, old, new)), "2"]) == 1


def test_a_width_just_inside_the_tolerance_passes(tmp_path):
    path = edited(tmp_path, "ps=1.58 w=0.5 l=0.35\nX9", "ps=1.58 w=0.504 l=0.35\nX9")
    assert findings(path) == []


def test_a_dummy_gated_by_its_own_phase_is_named_on_its_own(tmp_path):
    # the nfet dummy of channel 0 on EN[0], the phase of its switch, also leaves it claimed by no channel
    found = findings(edited(tmp_path, "X2 OUT a_410_n20# OUT__1 VSS__3", "X2 OUT EN[0] OUT__1 VSS__3"))
    assert "X2: a dummy on OUT gated by EN[0], which is no channel's opposite phase" in found


def test_a_missing_channel_is_found():
    assert any(line.startswith("channel 2:") for line in findings(GOOD, channels=3))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(dummies.DummyError, match="does not exist"):
        dummies.read(tmp_path / "none.spice")
    assert dummies.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no mux or inverter device found"),
    ("X0 COL[0] EN[0] OUT sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n", "with 3 terminals, not 4"),
    ("X0 COL[0] EN[0] OUT VSS sky130_fd_pr__nfet_01v8_lvt w=wide l=0.35\n", "no readable w"),
], ids=["empty", "three_terminals", "garbled_width"])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(dummies.DummyError, match=message):
        dummies.read(path)
    assert dummies.main([str(path)]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(dummies.DummyError, match="does not exist"):
        dummies.extract(tmp_path / "none.gds", folder=tmp_path / "work")
    assert dummies.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n")
    with pytest.raises(dummies.DummyError, match="(did not extract|no mux or inverter device)"):
        dummies.read(dummies.extract(gds, folder=tmp_path / "work"))
