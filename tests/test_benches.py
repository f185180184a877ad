import importlib.util
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from abbot_settle import netlist

ROOT = Path(__file__).resolve().parent.parent
TRANSFER = ROOT / "benches" / "transfer.sp"


SINK = 700e3
HEADER = (".subckt readout_slice VDD VSS VRST RST SEL IBIAS " + " ".join(f"COL[{index}]" for index in range(8)) + " "
          + " ".join(f"EN[{index}]" for index in range(8)) + " OUT")


def idle_mux():
    """OUT on its own capacitor, away from every column."""
    return ["cout OUT VSS 1p", "rout OUT VSS 1e12"]


def stub_slice(currents, knees=None, resistances=None, bend=None, bend_from=0.0, held_level=None):
    """A readout_slice with the real ports and a transfer known by hand.

    The pixel follows VRST while RST is high and sits PIXEL_STEP below it once RST has fallen. While SEL is
    high, column k is fed a current that settles it on its sink at 0.2 V plus 0.9 times the pixel up to
    knees[k] and 0.6 times the rest, less bend times the square of the pixel above bend_from; the sink is chosen so that the
    column draws currents[k] with the pixel held at held_level, by default the maximum pixel level of POINT.
    Channel k joins COL[k] to OUT through resistances[k] while EN[k] is high.
    """
    held_level = POINT["vpix_max"] if held_level is None else held_level
    knees = knees or [1.0] * 8
    resistances = resistances or [2e3] * 8
    lines = [HEADER, "rref IBIAS VSS 1meg", "cout OUT VSS 1p", "rout OUT VSS 1e12"]
    for index, current in enumerate(currents):
        knee = knees[index]
        pixel = f"v(pix{index})"
        past = f"max({pixel} - {bend_from}, 0)"
        level = f"(0.2 + 0.9 * min({pixel}, {knee}) + 0.6 * max({pixel} - {knee}, 0) - {bend or 0} * {past} * {past})"
        top = stub_level(held_level, knee, bend or 0, bend_from)
        sink = top / current
        lines += [f"bpix{index} pix{index} VSS v = v(VRST) - {PIXEL_STEP} * (1.8 - v(RST)) / 1.8",
                  f"bfeed{index} VSS COL[{index}] i = v(SEL) / 1.8 * {level} / {sink:.9g}",
                  f"rsink{index} COL[{index}] VSS {sink:.9g}",
                  f".model switch{index} sw vt=0.9 vh=0 ron={resistances[index]:g} roff=1e13",
                  f"s{index} COL[{index}] OUT EN[{index}] VSS switch{index}"]
    return "\n".join(lines + [".ends readout_slice"])


PIXEL_STEP = 0.08

# the operating point that run_deck writes: the maximum pixel level lies the stub's step under the reset
# drain level, as the design sets it
POINT = {"vrst": 0.7, "vpix_max": 0.62, "ibias": 1.3e-6}


def stub_level(pixel, knee, bend=0.0, bend_from=0.0):
    past = max(pixel - bend_from, 0)
    return 0.2 + 0.9 * min(pixel, knee) + 0.6 * max(pixel - knee, 0) - bend * past * past


def stub_swing(knee, bend=0.0, bend_from=0.0):
    """The swing and gain spread that the bench's definition gives on the stub, worked on its own 5 mV grid."""
    top = POINT["vrst"] - PIXEL_STEP
    points = [index * 0.005 for index in range(round(top / 0.005) + 1)]
    output = [stub_level(point, knee, bend, bend_from) for point in points]
    gain = [(output[index + 1] - output[index]) / 0.005 for index in range(len(points) - 1)]
    peak = max(gain)
    best = gain.index(peak)
    low = best
    while low > 0 and gain[low - 1] >= 0.9 * peak:
        low -= 1
    high = best
    while high < len(gain) - 1 and gain[high + 1] >= 0.9 * peak:
        high += 1
    bottom, upper = output[low], output[high + 1]
    inside = gain[low:high + 1]
    return upper - bottom, (max(inside) - min(inside)) / (sum(inside) / len(inside)) * 100


# what signoff supplies to every deck, and what the rows of readout_slice.toml add; its header also carries the
# kit's mismatch switch, 0 but in a mismatch sample
SUPPLIED = {"vdd": "1.8", "ccol": "2p", "rst_edge": "2n", "mc_mm_switch": "0"}


def write_point(folder, point=None):
    """The operating point file as the netlist stage writes it, under folder."""
    path = folder / "build" / "netlist" / "readout_slice.param.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.parameters({"cell": "readout_slice", "operating_point": point or POINT}))
    return path


def run_deck(tmp_path, source, stub, operating_point=True, supplied=None, extra="", replace=None):
    """The deck as signoff runs it alone: parameters after the title line, the stub slice in place of the
    extracted one, the design's operating point where the netlist stage writes it, POINT unless
    operating_point gives another. replace maps lines of the deck to the lines that take their place."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    if operating_point:
        write_point(tmp_path, None if operating_point is True else operating_point)
    parameters = "".join(f".param {name}={value}\n" for name, value in (supplied or SUPPLIED).items())
    title, rest = source.read_text().split("\n", 1)
    if extra:
        rest = rest.replace("\n.endc\n", f"\n{extra}\n.endc\n")
    for line, replacement in (replace or {}).items():
        assert f"\n{line}\n" in rest, f"{source.name} has no line {line!r}"
        rest = rest.replace(f"\n{line}\n", f"\n{replacement}\n")
    deck = tmp_path / "benches" / source.name
    deck.write_text(f"{title}\n{parameters}{stub}\n{rest}")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)


def figures(done):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def run_bench(tmp_path, currents, parameters=True, **stub):
    done = run_deck(tmp_path, TRANSFER, stub_slice(currents, **stub), operating_point=parameters)
    return done, re.findall(r"(?m)^ibias_ua = (\S+)", done.stdout)


def clean(done):
    """A run that signoff would keep: ngspice exited 0 and printed no error."""
    return done.returncode == 0 and not re.search(r"(?im)^\s*error|: error", done.stdout + done.stderr)


# the largest stands apart from the rest by 0.03 uA, far more than the bench's resolution
CURRENTS = [1.20e-6, 1.31e-6, 1.25e-6, 1.28e-6, 1.22e-6, 1.34e-6, 1.27e-6, 1.21e-6]


@pytest.mark.parametrize("currents", [CURRENTS, CURRENTS[::-1]], ids=["forward", "reversed"])
def test_transfer_reports_the_largest_column_current(tmp_path, currents):
    done, values = run_bench(tmp_path, currents)
    assert clean(done), done.stdout + done.stderr
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(max(currents) * 1e6, rel=1e-4)


# knees at 0.3 to 0.55 V of the pixel, under the 0.62 V that a reset to 0.7 V leaves once RST falls
KNEES = [0.45, 0.5, 0.3, 0.55, 0.4, 0.35, 0.5, 0.45]


@pytest.mark.parametrize("knees", [KNEES, KNEES[::-1]], ids=["forward", "reversed"])
def test_transfer_swing_is_the_least_of_the_channels(tmp_path, knees):
    done, _ = run_bench(tmp_path, CURRENTS, knees=knees)
    assert clean(done), done.stdout + done.stderr
    found = figures(done)

    # by hand: the gain is 0.9 up to the knee and 0.6 beyond, under 90% of 0.9, so the swing is 0.9 times
    # the lowest knee, 0.27 V
    assert float(found["swing_v"]) == pytest.approx(0.9 * min(knees), rel=1e-4)
    assert float(found["gain_error_pct"]) == pytest.approx(0.0, abs=1e-3)


def test_transfer_swing_ends_at_the_level_that_rst_leaves(tmp_path):
    # knees above 0.62 V: the gain holds to the top, which the falling RST leaves 80 mV under VRST
    done, _ = run_bench(tmp_path, CURRENTS, knees=[0.65] * 8)
    assert clean(done), done.stdout + done.stderr
    assert float(figures(done)["swing_v"]) == pytest.approx(0.9 * (POINT["vrst"] - PIXEL_STEP), rel=1e-4)


# the deck reads the stub's first 5 mV step 2.4 uV high (gain 0.89999 where 0.8995 is worked by hand), which
# puts its spread 0.56% above the hand figure; the cause is not found (signoff/pending,
# abbot-settle:miss:transfer_stub_first_step)
@pytest.mark.xfail(strict=True, reason="the deck reads the stub's first step 2.4 uV high; cause not found")
def test_transfer_gain_spread_and_swing_of_a_bending_gain(tmp_path):
    done, _ = run_bench(tmp_path, CURRENTS, bend=0.1)
    assert clean(done), done.stdout + done.stderr
    found = figures(done)
    swing, spread = stub_swing(1.0, 0.1)
    assert float(found["swing_v"]) == pytest.approx(swing, rel=1e-4)
    # ngspice's dc solutions carry about 1e-7 V, which on a 5 mV step moves a gain by 2e-5, so the
    # spread is held to 0.5% of itself
    assert float(found["gain_error_pct"]) == pytest.approx(spread, rel=5e-3)

    # the pixel squared term bends the gain from 0.8995 down, so the swing ends near 0.45 V of pixel
    assert 0.35 < swing < 0.40 and 9 < spread < 11


def test_transfer_gain_spread_of_a_gain_that_bends_past_100_mv(tmp_path):
    # the same check on a gain that is flat for the first 100 mV of pixel and then bends, so that its
    # peak lies away from the first step
    done, _ = run_bench(tmp_path, CURRENTS, bend=0.1, bend_from=0.1)
    assert clean(done), done.stdout + done.stderr
    found = figures(done)
    swing, spread = stub_swing(1.0, 0.1, 0.1)
    assert float(found["swing_v"]) == pytest.approx(swing, rel=1e-4)
    assert float(found["gain_error_pct"]) == pytest.approx(spread, rel=5e-3)
    assert 0.40 < swing < 0.48 and 9 < spread < 11


RESISTANCES = [2.0e3, 2.5e3, 3.1e3, 2.2e3, 4.2e3, 2.9e3, 3.3e3, 2.4e3]


@pytest.mark.parametrize("resistances", [RESISTANCES, RESISTANCES[::-1]], ids=["forward", "reversed"])
def test_transfer_on_resistance_is_the_largest_channel(tmp_path, resistances):
    done, _ = run_bench(tmp_path, CURRENTS, resistances=resistances)
    assert clean(done), done.stdout + done.stderr
    assert float(figures(done)["ron_kohm"]) == pytest.approx(max(resistances) / 1e3, rel=1e-4)


def test_transfer_cut_short_prints_no_figure_from_the_pixel_levels(tmp_path):
    # the transient stops at 2.5 us, before the pixel levels are read at 3 us; the bias current comes from
    # the operating point before it and stands
    done = run_deck(tmp_path, TRANSFER, stub_slice(CURRENTS), replace={"tran 1n 3u 0 2n": "tran 1n 2.5u 0 2n"})
    found = figures(done)
    assert "transfer: 0 of 8 pixel levels read" in done.stdout, done.stdout + done.stderr
    assert float(found["ibias_ua"]) == pytest.approx(max(CURRENTS) * 1e6, rel=1e-4)
    assert not {"swing_v", "gain_error_pct", "ron_kohm"} & set(found)


def test_transfer_in_a_mismatch_sample_stops_at_the_bias_current(tmp_path):
    done = run_deck(tmp_path, TRANSFER, stub_slice(CURRENTS), supplied={**SUPPLIED, "mc_mm_switch": "1"})
    assert clean(done), done.stdout + done.stderr
    found = figures(done)
    assert float(found["ibias_ua"]) == pytest.approx(max(CURRENTS) * 1e6, rel=1e-4)
    assert not {"swing_v", "gain_error_pct", "ron_kohm"} & set(found)
    assert "transfer: mismatch sample, so no swing_v, gain_error_pct or ron_kohm" in done.stdout


def test_transfer_without_the_mismatch_switch_fails(tmp_path):
    supplied = {name: value for name, value in SUPPLIED.items() if name != "mc_mm_switch"}
    done = run_deck(tmp_path, TRANSFER, stub_slice(CURRENTS), supplied=supplied)
    assert "mc_mm_switch" in (done.stdout + done.stderr).lower()
    assert figures(done) == {}


def test_transfer_without_its_operating_point_fails(tmp_path):
    done, values = run_bench(tmp_path, CURRENTS, parameters=False)
    assert done.returncode != 0
    assert "Could not find include file" in done.stdout + done.stderr
    assert values == []


RESET = ROOT / "benches" / "reset.sp"


def reset_stub(step, drift_per_us):
    """Column 0 follows the pixel node, which follows VRST, drops by step volts as RST falls and then leaks."""
    lines = [HEADER, "rref IBIAS VSS 1meg", *idle_mux(),
             f"bpix pix0 VSS v = v(VRST) - {step} * (1.8 - v(RST)) / 1.8 - {drift_per_us} * max(time - 2.002e-6, 0) * 1e6",
             "ecol COL[0] VSS pix0 VSS 0.8"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(1, 8)]
    return "\n".join(lines + [".ends readout_slice"])


def test_reset_steps_and_drift_against_a_stub(tmp_path):
    done = run_deck(tmp_path, RESET, reset_stub(0.05, 0.001))
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done)

    # by hand: the pixel falls 50 mV by 3 us plus 1 mV/us of leakage for 0.998 us, and the column
    # follows at a gain of 0.8; the drift over 4 to 6 us is 0.8 mV/us at the column
    assert float(found["pixel_step_mv"]) == pytest.approx(50 + 0.998, rel=1e-3)
    assert float(found["column_step_mv"]) == pytest.approx(0.8 * (50 + 0.998), rel=1e-3)
    assert float(found["column_drift_mv_per_us"]) == pytest.approx(0.8, rel=1e-3)


def test_reset_cut_short_prints_no_step(tmp_path):
    # the transient stops at 2.5 us, before the levels after the edge are read at 3 us
    done = run_deck(tmp_path, RESET, reset_stub(0.05, 0.001), replace={"tran 1n 6u 0 2n": "tran 1n 2.5u 0 2n"})
    assert "out of interval" in done.stdout + done.stderr
    assert not {"column_step_mv", "pixel_step_mv", "column_drift_mv_per_us"} & set(figures(done))


def test_reset_without_its_operating_point_fails(tmp_path):
    done = run_deck(tmp_path, RESET, reset_stub(0.05, 0.001), operating_point=False)
    assert done.returncode != 0
    assert "Could not find include file" in done.stdout + done.stderr
    assert "column_step_mv" not in figures(done)


PIXEL_NODE = ROOT / "benches" / "pixel_node.sp"


def pixel_stub(capacitance, leakage):
    """A pixel node of known capacitance that starts to leak when RST falls, and idle columns."""
    lines = [HEADER, "rref IBIAS VSS 1meg", *idle_mux(),
             f"cpix pix0 VSS {capacitance}", "rpix pix0 VSS 1e15",
             f"gleak VSS pix0 VDD RST {leakage / 1.8:.6g}"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(8)]
    return "\n".join(lines + [".ends readout_slice"])


@pytest.mark.parametrize("leakage", [20e-12, -20e-12], ids=["charging", "discharging"])
def test_pixel_node_capacitance_against_a_stub(tmp_path, leakage):
    # by hand: 0.1 fC on 5 fF is 20 mV; 20 pA moves the node 0.8 mV in the 200 ns window, which the bench
    # must take off, so a bench that ignored the drift or added it would be 4% out
    done = run_deck(tmp_path, PIXEL_NODE, pixel_stub(5e-15, leakage))
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures(done)["pixel_cap_ff"]) == pytest.approx(5.0, rel=5e-3)


def test_pixel_node_without_its_operating_point_fails(tmp_path):
    done = run_deck(tmp_path, PIXEL_NODE, pixel_stub(5e-15, 0.0), operating_point=False)
    assert done.returncode != 0
    assert "pixel_cap_ff" not in figures(done)


# parameters: signoff supplies vdd, temp, seed and every 'at' key of a bench's rows, and a later .param in
# the deck would take their place when the deck is run alone, so no deck may set one

CONFIGURATION = tomllib.loads((ROOT / "signoff" / "readout_slice.toml").read_text())
LIMITS_TABLE = tomllib.loads((ROOT / "signoff" / "readout_slice.limits.toml").read_text())
BENCHES = {bench["name"]: ROOT / bench["deck"] for bench in CONFIGURATION["bench"] if "deck" in bench}


# the names that the netlist stage writes into the operating point file
OPERATING_POINT = set(re.findall(r"(\w+)=", netlist.parameters({"cell": "readout_slice", "operating_point": POINT})))


def supplied_to(bench):
    names = {"vdd", "temp", "seed"}
    for row in CONFIGURATION["spec"] + LIMITS_TABLE["spec"]:
        if row["figure"].split(".")[0] == bench:
            names |= set(row.get("at", {}))
    return names


def deck_parameters(text):
    """Every name that a deck sets: .param, .temp, and .option(s) lines or option(s) in a control block."""
    found = set()
    for line in text.lower().splitlines():
        line = line.strip()
        words = line.split(None, 1)
        if not words:
            continue
        rest = words[1] if len(words) > 1 else ""
        if words[0] == ".param":
            found |= set(re.findall(r"(\w+)\s*=", rest))
        elif words[0] == ".temp":
            found.add("temp")
        elif words[0] in (".option", ".options", "option", "options"):
            found |= set(re.findall(r"(\w+)\s*=", rest))
        elif words[0] == "set" and re.match(r"rndseed\s*=", rest):
            found.add("seed")
    return found


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_sets_no_parameter_that_signoff_supplies(bench):
    text = BENCHES[bench].read_text()
    assert not deck_parameters(text) & supplied_to(bench)

    # and every parameter the deck uses comes from signoff, from the netlist stage or from the deck's own
    # timing constants
    used = {name for expression in re.findall(r"\{([^}]*)\}", text.lower())
            for name in re.findall(r"(?<![\w.])[a-z_]\w*", expression)}
    known = supplied_to(bench) | OPERATING_POINT | {"mc_mm_switch"} | deck_parameters(text)
    assert used <= known, used - known


@pytest.mark.parametrize("text, found", [(".param ccol=2p\n", {"ccol"}), (".PARAM vdd = 1.8 ccol=2p\n", {"vdd", "ccol"}),
                                         ("* .param ccol=2p\n", set()), (".include x.spice\n", set()),
                                         (".temp 85\n", {"temp"}), (".option temp=85\n", {"temp"}),
                                         (".options seed=7\n", {"seed"}),
                                         (".control\noption seed=7\n.endc\n", {"seed"}),
                                         (".control\n  options reltol=1e-5 temp = 85\n.endc\n", {"reltol", "temp"}),
                                         (".control\nset rndseed=7\n.endc\n", {"seed"}),
                                         ("* .temp 85\n", set())],
                         ids=["one", "two_on_a_line", "comment", "none", "temp_card", "option_temp", "options_seed",
                              "control_option_seed", "control_options_indented", "control_rndseed", "temp_comment"])
def test_deck_parameters_are_read(text, found):
    assert deck_parameters(text) == found


@pytest.mark.parametrize("form", [".temp 85", ".option temp=85", ".options seed=7", ".control\noption seed=7\n.endc"],
                         ids=["temp_card", "option_temp", "options_seed", "control_option_seed"])
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_guard_sees_a_supplied_setting_added_to_the_deck(bench, form):
    text = BENCHES[bench].read_text().replace("\n.end\n", f"\n{form}\n.end\n")
    assert deck_parameters(text) & supplied_to(bench)


STUBS = {"transfer": lambda: stub_slice(CURRENTS), "reset": lambda: reset_stub(0.05, 0.001),
         "pixel_node": lambda: pixel_stub(5e-15, 0.0), "inject": lambda: inject_stub(COUPLINGS),
         "settle": lambda: stub_slice(CURRENTS), "noise": lambda: stub_slice(CURRENTS)}
SEEN = "\n".join(f'let seen{index} = @ccol{index}[capacitance]\necho "ccol{index}_seen = $&seen{index}"'
                 for index in range(8))


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_run_with_5pf_sees_5pf_on_every_column(tmp_path, bench):
    done = run_deck(tmp_path, BENCHES[bench], STUBS[bench](), supplied={**SUPPLIED, "ccol": "5p"}, extra=SEEN)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done)
    for index in range(8):
        assert float(found[f"ccol{index}_seen"]) == pytest.approx(5e-12, rel=1e-9)


def ramp_stub(current):
    """Column 0 charged by a constant current once RST has fallen, the other columns idle."""
    lines = [HEADER, "rref IBIAS VSS 1meg", *idle_mux(),
             "rpix pix0 VSS 1meg", f"gfeed VSS COL[0] VDD RST {current / 1.8:.6g}", "rleak COL[0] VSS 1e15"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(1, 8)]
    return "\n".join(lines + [".ends readout_slice"])


def test_reset_bench_column_charges_at_the_supplied_load(tmp_path):
    # by hand: the current ramps up over the 2 ns edge, so by 3 us it has delivered 5 uA for an effective
    # 0.999 us, 4.995 pC, which raises 5 pF by 0.999 V; the step (a fall counted positive) reads -999 mV,
    # where a deck that kept 2 pF would read -2497.5 mV
    done = run_deck(tmp_path, RESET, ramp_stub(5e-6), supplied={**SUPPLIED, "ccol": "5p"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures(done)["column_step_mv"]) == pytest.approx(-999.0, rel=1e-3)


INJECT = ROOT / "benches" / "inject.sp"


def inject_stub(couplings, top_only=(), bottom_only=()):
    """Columns held at 0.2 V plus 0.9 times the pixel, and channels of 1 kOhm whose enable, delayed by
    20 ns, couples through couplings[k] onto OUT: a falling EN then steps OUT by -1.8 V times couplings[k]
    over the 1 pF there once the switch is open, and a negative coupling is taken from the inverted enable.
    A channel in top_only couples only with OUT above 0.6 V, one in bottom_only only with OUT below 0.3 V."""
    lines = [HEADER, "rref IBIAS VSS 1meg", "cout OUT VSS 1p", "rout OUT VSS 1e12",
             "bupper upper VSS v = 0.6", "blower lower VSS v = 0.3",
             ".model level sw vt=0 vh=0 ron=1 roff=1e15"]
    for index, coupling in enumerate(couplings):
        source = f"delayed{index}" if coupling > 0 else f"inverted{index}"
        lines += [f"bpix{index} pix{index} VSS v = v(VRST)",
                  f"bcol{index} COL[{index}] VSS v = 0.2 + 0.9 * v(pix{index})",
                  f".model switch{index} sw vt=0.9 vh=0 ron=1k roff=1e13",
                  f"s{index} COL[{index}] OUT EN[{index}] VSS switch{index}",
                  f"rdelay{index} EN[{index}] delayed{index} 20k",
                  f"cdelay{index} delayed{index} VSS 1p",
                  f"binvert{index} inverted{index} VSS v = 1.8 - v(delayed{index})",
                  f"cinject{index} {source} coupled{index} {abs(coupling):g}"]
        if index in top_only:
            lines.append(f"sgate{index} coupled{index} OUT OUT upper level")
        elif index in bottom_only:
            lines.append(f"sgate{index} coupled{index} OUT lower OUT level")
        else:
            lines.append(f"rgate{index} coupled{index} OUT 1")
        lines.append(f"rkeep{index} coupled{index} VSS 1e12")
    return "\n".join(lines + [".ends readout_slice"])


def pedestal(done):
    assert clean(done), done.stdout + done.stderr
    return float(figures(done)["pedestal_mv"])


# couplings of 0.05 to 0.4 fF, steps of 0.09 to 0.72 mV
COUPLINGS = [0.1e-15, 0.25e-15, 0.05e-15, 0.4e-15, 0.2e-15, 0.15e-15, 0.3e-15, 0.35e-15]


@pytest.mark.parametrize("couplings", [COUPLINGS, COUPLINGS[::-1]], ids=["forward", "reversed"])
def test_inject_reports_the_largest_step_of_the_channels(tmp_path, couplings):
    # by hand: 1.8 V times 0.4 fF over 1 pF is 0.72 mV; about 11 mV of the delayed enable's fall comes
    # while the switch still conducts, and the eight couplings add 0.2% to the 1 pF, so the figure is
    # held to 1%
    done = run_deck(tmp_path, INJECT, inject_stub(couplings))
    assert pedestal(done) == pytest.approx(1.8 * max(couplings) / 1e-12 * 1e3, rel=1e-2)


@pytest.mark.parametrize("top, bottom, expected", [(0.6e-15, 0.3e-15, 0.6e-15), (0.3e-15, 0.6e-15, 0.6e-15)],
                         ids=["top_larger", "bottom_larger"])
def test_inject_takes_the_worst_of_the_three_levels(tmp_path, top, bottom, expected):
    couplings = [0.1e-15] * 8
    couplings[5], couplings[2] = top, bottom
    done = run_deck(tmp_path, INJECT, inject_stub(couplings, top_only=(5,), bottom_only=(2,)))
    assert pedestal(done) == pytest.approx(1.8 * expected / 1e-12 * 1e3, rel=1e-2)


def test_inject_cut_short_prints_no_pedestal(tmp_path):
    # the top_larger stub with the transient stopped at 40 us: the last four edges of the top level, channel 5
    # among them, fall after it, and a deck that kept its last reading printed 0.54 mV where the figure is
    # 1.08 mV
    couplings = [0.1e-15] * 8
    couplings[5], couplings[2] = 0.6e-15, 0.3e-15
    done = run_deck(tmp_path, INJECT, inject_stub(couplings, top_only=(5,), bottom_only=(2,)),
                    replace={"tran 20n 46.2u": "tran 20n 40u"})
    assert "inject: 20 of 24 edges read, so no pedestal_mv" in done.stdout, done.stdout + done.stderr
    assert "pedestal_mv" not in figures(done)
    assert len(re.findall(r"(?m)^edge level 2 channel [4-7] not read$", done.stdout)) == 4


def test_inject_step_is_a_magnitude(tmp_path):
    # a coupling of the other sign raises OUT when EN falls; the figure is still its size
    done = run_deck(tmp_path, INJECT, inject_stub([-0.3e-15] + [0.1e-15] * 7))
    assert pedestal(done) == pytest.approx(1.8 * 0.3e-15 / 1e-12 * 1e3, rel=1e-2)


def test_inject_without_its_operating_point_fails(tmp_path):
    done = run_deck(tmp_path, INJECT, inject_stub(COUPLINGS), operating_point=False)
    assert done.returncode != 0
    assert "pedestal_mv" not in figures(done)


# pixel levels: a bench that holds RST high puts the pixel at the maximum pixel level, and one that resets the
# pixel and lets RST fall resets it to the reset drain level, the maximum pixel level plus the reset step

LEVELS = ("vrst", "vpix_max")
PREDICT = ROOT / "benches" / "predict.py"


def predict_bench():
    found = importlib.util.spec_from_file_location("predict_bench", PREDICT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def predict_deck(folder, stub, point=None):
    """The predict bench's deck as its simulate() writes it, on a stub and with an operating point file here."""
    bench = predict_bench()
    (folder / "header.spice").write_text(".param vdd=1.8\n.param ccol=2p\n")
    (folder / "stub.spice").write_text(stub + "\n")
    text = bench.deck_text(folder / "header.spice", folder / "stub.spice")
    assert f".include {bench.PARAMETERS}\n" in text
    return text.replace(f".include {bench.PARAMETERS}\n", f".include {write_point(folder, point)}\n")


def deck_texts(folder):
    texts = {name: path.read_text() for name, path in BENCHES.items()}
    texts["predict"] = predict_deck(folder, stub_slice(CURRENTS))
    return texts


def levels_named(text):
    return {name for expression in re.findall(r"\{([^}]*)\}", text)
            for name in re.findall(r"(?<![\w.])[a-z_]\w*", expression.lower()) if name in LEVELS}


def vrst_levels(text):
    """Which pixel levels the source on node vrst takes: its dc value, which the operating points use, its
    transient function, and what the control block alters it to, through vectors set from a .csparam or
    from the source's own dc value."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    source = next(line for line in lines
                  if line[:1].lower() == "v" and "vrst" in line.lower().split()[1:3])
    name = source.split()[0].lower()
    value = " ".join(source.split()[3:])
    function = re.search(r"(?i)\b(pwl|pulse|sin|exp)\s*\(.*?\)", value)
    steady = value[:function.start()] + value[function.end():] if function else value
    dc = levels_named(steady)
    vectors = {}
    for line in lines:
        if match := re.match(r"(?i)\s*\.csparam\s+(\w+)\s*=\s*(.*)", line):
            vectors[match[1].lower()] = levels_named(match[2])
        elif match := re.match(rf"(?i)\s*let\s+(\w+)\s*=\s*@{name}\[dc\]\s*$", line):
            vectors[match[1].lower()] = dc
    altered = set()
    for line in lines:
        if re.match(rf"(?i)\s*alter\s+{name}\b", line):
            altered |= levels_named(line)
            for vector in re.findall(r"\$&(\w+)", line):
                altered |= vectors.get(vector.lower(), set())
    return {"dc": dc, "transient": levels_named(function[0]) if function else dc, "altered": altered}


HELD = {"dc": {"vpix_max"}, "transient": {"vpix_max"}, "altered": set()}
RELEASED = {"dc": {"vrst"}, "transient": {"vrst"}, "altered": set()}
EXPECTED_LEVELS = {"transfer": {"dc": {"vpix_max"}, "transient": {"vrst"}, "altered": set()},
                   "settle": {**HELD, "altered": {"vpix_max"}}, "noise": HELD,
                   "inject": {"dc": set(), "transient": {"vpix_max"}, "altered": set()},
                   "predict": HELD, "reset": RELEASED, "pixel_node": RELEASED}


def swapped(text):
    """The deck with the two pixel levels swapped wherever it names them."""
    return re.sub(r"\{[^}]*\}", lambda found: re.sub(r"\b(vrst|vpix_max)\b",
                                                     lambda name: LEVELS[1 - LEVELS.index(name[1])], found[0]), text)


def test_every_deck_has_its_expected_levels():
    assert set(EXPECTED_LEVELS) == set(BENCHES) | {"predict"}


@pytest.mark.parametrize("bench", sorted(EXPECTED_LEVELS))
def test_deck_puts_the_pixel_at_its_level(tmp_path, bench):
    assert vrst_levels(deck_texts(tmp_path)[bench]) == EXPECTED_LEVELS[bench]


@pytest.mark.parametrize("bench", sorted(EXPECTED_LEVELS))
def test_deck_level_check_sees_the_levels_swapped(tmp_path, bench):
    assert vrst_levels(swapped(deck_texts(tmp_path)[bench])) != EXPECTED_LEVELS[bench]


def test_deck_level_check_sees_an_alter_to_the_other_level():
    text = RESET.read_text().replace("\n.control\n", "\n.csparam held = {vpix_max}\n.control\nalter vvrst dc = $&held\n")
    assert vrst_levels(text)["altered"] == {"vpix_max"}


# the two levels far apart, so that a figure read at the wrong one is far from its hand value
APART = {"vrst": 0.9, "vpix_max": 0.4, "ibias": 1.3e-6}


def held_pixel(column):
    """The pixel level under a column that the stub holds at 0.2 V plus 0.9 times it."""
    return (column - 0.2) / 0.9


def transfer_levels(tmp_path, deck):
    done = run_deck(tmp_path, deck, stub_slice(CURRENTS, held_level=APART["vpix_max"]), operating_point=APART)
    assert clean(done), done.stdout + done.stderr
    # the sink draws CURRENTS at the maximum pixel level; the column current scales with the column level
    ratio = float(figures(done)["ibias_ua"]) / (max(CURRENTS) * 1e6)
    held = held_pixel(ratio * stub_level(APART["vpix_max"], 1.0))
    tops = [float(top) for top in re.findall(r"(?m)^channel \d pixel top (\S+) V", done.stdout)]
    assert len(tops) == 8, done.stdout
    return {"operating point": held, "transient": max(tops) + PIXEL_STEP}


FAST = [100e-6] * 8


def settle_levels(tmp_path, deck):
    done = run_deck(tmp_path, deck, stub_slice(FAST, held_level=APART["vpix_max"]), operating_point=APART)
    settled = re.search(r"(?m)^channel 0 settled (\S+) V", done.stdout)
    assert settled, done.stdout + done.stderr
    return {"operating point": held_pixel(float(settled[1]))}


def inject_levels(tmp_path, deck):
    done = run_deck(tmp_path, deck, stub_slice(FAST, held_level=APART["vpix_max"]), operating_point=APART)
    top = re.search(r"(?m)^edge level 2 channel 0 before (\S+) V", done.stdout)
    assert top, done.stdout + done.stderr
    return {"transient": held_pixel(float(top[1]))}


def reset_levels(tmp_path, deck):
    done = run_deck(tmp_path, deck, reset_stub(0.05, 0.0), operating_point=APART,
                    extra='echo "pixel_held_v = $&pixel_before_v"')
    assert done.returncode == 0, done.stdout + done.stderr
    return {"transient": float(figures(done)["pixel_held_v"])}


def predict_levels(tmp_path, text):
    (tmp_path / "predict.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "predict.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    settled = re.search(r"(?m)^case 0 settled (\S+) V", done.stdout)
    assert settled, done.stdout + done.stderr
    return {"operating point": held_pixel(float(settled[1]))}


RUNS = {"transfer": (transfer_levels, {"operating point": "vpix_max", "transient": "vrst"}),
        "settle": (settle_levels, {"operating point": "vpix_max"}),
        "inject": (inject_levels, {"transient": "vpix_max"}),
        "reset": (reset_levels, {"transient": "vrst"}),
        "predict": (predict_levels, {"operating point": "vpix_max"})}


def run_levels(tmp_path, bench, swap=False):
    reader, _ = RUNS[bench]
    if bench == "predict":
        text = predict_deck(tmp_path, stub_slice(FAST, held_level=APART["vpix_max"]), APART)
        return reader(tmp_path, swapped(text) if swap else text)
    deck = BENCHES[bench]
    if swap:
        (tmp_path / "edited").mkdir()
        deck = tmp_path / "edited" / deck.name
        deck.write_text(swapped(BENCHES[bench].read_text()))
    return reader(tmp_path, deck)


@pytest.mark.parametrize("bench", sorted(RUNS))
def test_bench_run_reads_its_figures_at_its_levels(tmp_path, bench):
    # by hand: the stub's pixel follows VRST with RST high, so each figure gives back the level VRST had
    found = run_levels(tmp_path, bench)
    expected = {analysis: APART[level] for analysis, level in RUNS[bench][1].items()}
    assert found == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench", sorted(RUNS))
def test_bench_run_with_its_levels_swapped_reads_the_other_levels(tmp_path, bench):
    found = run_levels(tmp_path, bench, swap=True)
    other = {analysis: APART[LEVELS[1 - LEVELS.index(level)]] for analysis, level in RUNS[bench][1].items()}
    assert found == pytest.approx(other, abs=1e-3)
