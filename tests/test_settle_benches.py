import importlib.util
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from test_benches import HEADER, POINT, SUPPLIED, clean, figures, predict_deck, run_deck, write_point

ROOT = Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle.sp"
NOISE = ROOT / "benches" / "noise.sp"

# what run_deck gives every deck: the maximum pixel level from its operating point, at which the settle
# bench holds VRST, ccol from SUPPLIED, and no .temp, so ngspice runs at its default of 27 C
VPIX_MAX = POINT["vpix_max"]
CCOL = 2e-12
TEMPERATURE = 273.15 + 27
BOLTZMANN = 1.380649e-23
OUT_LOAD = 1e-12


def test_run_deck_supplies_the_load_and_temperature_taken_here():
    assert SUPPLIED["ccol"] == "2p"
    assert "temp" not in SUPPLIED


def column_level(pixel):
    return 0.2 + 0.9 * pixel


def settle_stub(resistances):
    """Column k driven through resistances[k] to 0.2 V plus 0.9 times the pixel while SEL is high, and to 0 V
    while it is low; the pixel follows VRST, since RST stays high in the deck. The source is linear, so it
    charges and discharges the column alike. Channel k joins COL[k] to OUT through 1 ohm while EN[k] is high."""
    lines = [HEADER, "rref IBIAS VSS 1meg", f"cout OUT VSS {OUT_LOAD:g}",
             ".model channel sw vt=0.9 vh=0 ron=1 roff=1e13"]
    for index, resistance in enumerate(resistances):
        lines += [f"bdrive{index} drive{index} VSS v = v(SEL) / 1.8 * (0.2 + 0.9 * v(VRST))",
                  f"rdrive{index} drive{index} COL[{index}] {resistance:g}",
                  f"s{index} COL[{index}] OUT EN[{index}] VSS channel"]
    return "\n".join(lines + [".ends readout_slice"])


def settling_ns(resistance):
    # the column and OUT settle as one pole from 0 V; the 1 ohm between them adds another near 0.7 ps
    return resistance * (CCOL + OUT_LOAD) * math.log(2048) * 1e9


def switch_settling_ns(resistance):
    # OUT holds the top (0.758 V) from channel 0 and column 7 sits at the level of a 0 V pixel (0.2 V); 1 ohm
    # shares their charge at 0.386 V within picoseconds, and OUT then falls with tau_7 to within 1/2048 of
    # the whole step
    top, bottom = column_level(VPIX_MAX), column_level(0.0)
    shared = (CCOL * bottom + OUT_LOAD * top) / (CCOL + OUT_LOAD)
    return resistance * (CCOL + OUT_LOAD) * math.log(2048 * (shared - bottom) / (top - bottom)) * 1e9


# slowest at channel 3 (101 ns), then channel 5 (87 ns), the rest at most 73 ns; channel 7 unlike channel 0
RESISTANCES = [2.4e3, 2.9e3, 3.2e3, 4.4e3, 2.6e3, 3.8e3, 3.0e3, 2.8e3]
ORDERS = pytest.mark.parametrize("resistances", [RESISTANCES, RESISTANCES[::-1]], ids=["forward", "reversed"])


@ORDERS
def test_settle_reports_the_slowest_channel(tmp_path, resistances):
    done = run_deck(tmp_path, SETTLE, settle_stub(resistances))
    assert clean(done), done.stdout + done.stderr
    assert float(figures(done)["settling_ns"]) == pytest.approx(settling_ns(max(resistances)), rel=1e-2)


@ORDERS
def test_settle_channel_switch_settles_with_channel_7(tmp_path, resistances):
    done = run_deck(tmp_path, SETTLE, settle_stub(resistances))
    assert clean(done), done.stdout + done.stderr
    levels = re.search(r"(?m)^switch from channel 0 at (\S+) V to channel 7 at (\S+) V in", done.stdout)
    assert float(levels[1]) == pytest.approx(column_level(VPIX_MAX), rel=1e-4)
    assert float(levels[2]) == pytest.approx(column_level(0.0), rel=1e-4)
    assert float(figures(done)["switch_settling_ns"]) == pytest.approx(switch_settling_ns(resistances[7]), rel=1e-2)


@pytest.mark.parametrize("switch_stop", ["100n", "2.52u"], ids=["before_the_switch", "during_the_switch"])
def test_settle_cut_short_prints_no_figure(tmp_path, switch_stop):
    # the channel transients stop 79.5 ns after the SEL edge, before channels 3 and 5 settle; the switch
    # transient stops before the switch or 20 ns after it, where channel 7 needs 55 ns
    replace = {"    tran 2n $&stop": "    tran 2n 100n", "  tran 2n $&stop": f"  tran 2n {switch_stop}"}
    done = run_deck(tmp_path, SETTLE, settle_stub(RESISTANCES), replace=replace)
    assert re.findall(r"(?m)^channel (\d) did not settle within 1E-05 s$", done.stdout) == ["3", "5"], done.stdout
    assert "settle: 6 of 8 channels settled, so no settling_ns" in done.stdout
    assert "settle: the channel switch did not settle within 1E-05 s, so no switch_settling_ns" in done.stdout
    assert not {"settling_ns", "switch_settling_ns"} & set(figures(done))


@pytest.mark.parametrize("slow, kept", [(3, {"switch_settling_ns"}), (7, set())], ids=["channel_3", "channel_7"])
def test_settle_too_slow_for_the_last_window_prints_no_figure(tmp_path, slow, kept):
    # 2 MOhm on 3 pF needs 46 us to settle, against the last window of 10 us
    resistances = list(RESISTANCES)
    resistances[slow] = 2e6
    done = run_deck(tmp_path, SETTLE, settle_stub(resistances))
    assert f"channel {slow} did not settle within 1E-05 s" in done.stdout, done.stdout + done.stderr
    assert "settle: 7 of 8 channels settled, so no settling_ns" in done.stdout
    assert set(figures(done)) == kept


def noise_stub(gains, resistance=10e3, capacitance=1e-12):
    """OUT on a capacitor to VSS and a resistor to a noiseless source that follows VRST with gains[k] while
    EN[k] is high; the columns idle. ngspice's sw model reads open in an ac or noise analysis even with its
    control high, so the source itself takes the gain of the enabled channel."""
    selected = " + ".join(f"{gain:g} * (v(EN[{index}]) > 0.9)" for index, gain in enumerate(gains))
    lines = [HEADER, "rref IBIAS VSS 1meg", f"bfollow follow VSS v = v(VRST) * ({selected})",
             f"rout follow OUT {resistance:g}", f"cout OUT VSS {capacitance:g}"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(8)]
    return "\n".join(lines + [".ends readout_slice"])


# the least gain at channel 3, 92 uV referred to the pixel, the next at channel 5, 86 uV
GAINS = [0.8, 0.85, 0.9, 0.7, 0.95, 0.75, 0.82, 0.88]


@pytest.mark.parametrize("gains", [GAINS, GAINS[::-1]], ids=["forward", "reversed"])
def test_noise_reports_the_channel_of_least_gain(tmp_path, gains):
    # by hand: kT/C on 1 pF is 64.4 uV; the pole at 16 MHz leaves 0.1% of it above the deck's 10 GHz
    done = run_deck(tmp_path, NOISE, noise_stub(gains))
    assert clean(done), done.stdout + done.stderr
    expected = math.sqrt(BOLTZMANN * TEMPERATURE / 1e-12) / min(gains) * 1e6
    assert float(figures(done)["noise_uv"]) == pytest.approx(expected, rel=2e-2)


def test_noise_with_a_channel_not_read_prints_no_figure(tmp_path):
    # channel 3, the worst, runs a noise line without its stop frequency, which ngspice refuses; a deck that
    # kept the other channels would print 85.8 uV where the figure is 91.9 uV
    failing = ("  if channel = 3\n    noise v(out) vvrst dec 20 1\n  else\n"
               "    noise v(out) vvrst dec 20 1 10g\n  end")
    done = run_deck(tmp_path, NOISE, noise_stub(GAINS), replace={"  noise v(out) vvrst dec 20 1 10g": failing})
    assert re.findall(r"(?m)^channel (\d) not read$", done.stdout) == ["3"], done.stdout + done.stderr
    assert "noise: 7 of 8 channels read, so no noise_uv" in done.stdout
    assert "noise_uv" not in figures(done)


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("predict_bench", ROOT / "benches" / "predict.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOG_LINES = {"settling at the design bias": ("case 0 settled 0.5601 V from 0 V in 182.431 ns", "case 0 not settled"),
             "settling at half the bias": ("case 1 settled 0.4987 V from 0 V in 251.702 ns", "case 1 not settled"),
             "noise": ("noise gain 0.8123 input-referred 412.58 uV", "noise not read"),
             "floating pixel": ("floating drift -0.152 mV/us apparent settling 3911.25 ns", "floating not read")}


def predict_log(failed=None):
    lines = [failed_line if name == failed else line for name, (line, failed_line) in LOG_LINES.items()]
    return "\n".join(["No. of Data Rows : 1262"] + lines + ["Note: Simulation executed from .control section", ""])


def test_predict_reads_every_figure_of_a_full_log(bench):
    assert bench.read(predict_log()) == {"settling_ns": 182.431, "half_bias_ns": 251.702, "noise_uv": 412.58,
                                         "drift_mv_per_us": -0.152, "floating_settling_ns": 3911.25}


@pytest.mark.parametrize("failed", list(LOG_LINES))
def test_predict_refuses_a_log_missing_a_line(bench, failed):
    with pytest.raises(bench.BenchError, match=rf"gave no {failed}$"):
        bench.read(predict_log(failed))


@pytest.mark.parametrize("number, garbled", [("182.431", "18.2.431"), ("251.702", "251.7o2"), ("412.58", "412..58"),
                                             ("-0.152", "-0.1-52"), ("3911.25", "3911.25e")])
def test_predict_refuses_a_garbled_number(bench, number, garbled):
    log = predict_log()
    assert log.count(number) == 1
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read(log.replace(number, garbled))


def supply_environment(monkeypatch, environment):
    for name in ("SIGNOFF_VDD", "SIGNOFF_CCOL"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("header, environment, added", [
    (".param vdd=1.8\n.param ccol=2e-12\n", {}, []),
    (".PARAM  VDD = 1.8\n", {"SIGNOFF_VDD": "3.3", "SIGNOFF_CCOL": "5e-12"}, [("ccol", "5e-12")]),
    ("* corner tt\n.param vddio=3.3\n", {"SIGNOFF_VDD": "1.8", "SIGNOFF_CCOL": "2e-12"},
     [("vdd", "1.8"), ("ccol", "2e-12")])], ids=["header_has_both", "header_has_vdd", "header_has_neither"])
def test_predict_deck_adds_the_supply_and_load_only_when_the_header_lacks_them(tmp_path, monkeypatch, bench, header,
                                                                             environment, added):
    supply_environment(monkeypatch, environment)
    (tmp_path / "header.spice").write_text(header)
    text = bench.deck_text(tmp_path / "header.spice", tmp_path / "readout_slice.spice")
    assert re.findall(r"(?m)^\.param (\w+)=(\S+)$", text) == added


@pytest.mark.parametrize("header, environment, missing", [
    ("* corner tt\n", {"SIGNOFF_CCOL": "2e-12"}, "SIGNOFF_VDD"),
    (".param vdd=1.8\n", {"SIGNOFF_VDD": "1.8"}, "SIGNOFF_CCOL")], ids=["vdd", "ccol"])
def test_predict_deck_fails_without_a_needed_setting(tmp_path, monkeypatch, bench, header, environment, missing):
    supply_environment(monkeypatch, environment)
    (tmp_path / "header.spice").write_text(header)
    with pytest.raises(bench.BenchError, match=f"{missing} is not set"):
        bench.deck_text(tmp_path / "header.spice", tmp_path / "readout_slice.spice")


@pytest.mark.parametrize("predicted, simulated", [(110.0, 100.0), (100.0, 110.0)], ids=["over", "under"])
def test_predict_error_is_a_magnitude(bench, predicted, simulated):
    assert bench.error_pct(predicted, simulated) == pytest.approx(10.0 / simulated * 100)


def run_predict_deck(tmp_path, bench, stub, replace=None):
    """The predict bench's deck on a stub, as its simulate() runs it, with the operating point file written
    here in place of the build's."""
    text = predict_deck(tmp_path, stub)
    for line, replacement in (replace or {}).items():
        assert f"\n{line}\n" in text, line
        text = text.replace(f"\n{line}\n", f"\n{replacement}\n")
    (tmp_path / "predict.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "predict.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def test_predict_deck_on_a_stub_reads_its_windows(tmp_path, bench):
    log = run_predict_deck(tmp_path, bench, settle_stub(RESISTANCES))
    assert bench.read(log)["settling_ns"] == pytest.approx(settling_ns(RESISTANCES[0]), rel=1e-2)


def test_predict_deck_cut_short_gives_no_settling(tmp_path, bench):
    # channel 0 at 24 kOhm settles in 549 ns, so a transient that stops at 100 ns reads no window
    slow = [10 * resistance for resistance in RESISTANCES]
    log = run_predict_deck(tmp_path, bench, settle_stub(slow), replace={"    tran 2n $&stop": "    tran 2n 100n"})
    assert re.findall(r"(?m)^case (\d) not settled$", log) == ["0", "1"], log
    with pytest.raises(bench.BenchError, match="settling at the design bias, settling at half the bias"):
        bench.read(log)


def bias_stub(leakage, pixel_capacitance):
    """OUT is charged toward the pixel while SEL is high through a conductance of the IBIAS pin's current over
    BIAS_VOLTAGE, so it settles on OUT_LOAD as one pole whose time constant is inverse in the bias. The pixel
    sits on pixel_capacitance, held at VRST through 1 mS while RST is high, and leakage flows out of it once
    RST has fallen. The pin itself sits at 0 V."""
    lines = [HEADER, "vbias IBIAS VSS 0",
             f"bfollow VSS OUT i = i(vbias) / {BIAS_VOLTAGE:g} * (v(SEL) / 1.8 * v(pixel) - v(OUT))",
             f"cout OUT VSS {OUT_LOAD:g}", "rout OUT VSS 1e12",
             "breset VSS pixel i = v(RST) / 1.8 * 1e-3 * (v(VRST) - v(pixel))",
             f"ileak pixel VSS {leakage:g}", f"cpixel pixel VSS {pixel_capacitance:g}", "rpixel pixel VSS 1e12"]
    lines += [f"rcol{index} COL[{index}] VSS 1meg" for index in range(8)]
    return "\n".join(lines + [".ends readout_slice"])


BIAS_VOLTAGE = 0.05
LEAKAGE = 5e-9
PIXEL_CAPACITANCE = 2e-12


def bias_settling_ns(bias):
    return OUT_LOAD * BIAS_VOLTAGE / bias * math.log(2048) * 1e9


def leakage_drift():
    # falling, in V/s; the 1 TOhm on the pixel adds 0.01%
    return -LEAKAGE / PIXEL_CAPACITANCE


def floating_settling_ns(bench):
    # OUT falls as a ramp once it has caught the pixel, so the last crossing of the band about its final
    # level lies the band's width over the drift before the end
    rate = -leakage_drift()
    final = VPIX_MAX - rate * bench.FLOATING_WINDOW
    return (bench.FLOATING_WINDOW - final / 2048 / rate) * 1e9


@pytest.fixture(scope="module")
def bias_log(tmp_path_factory, bench):
    return run_predict_deck(tmp_path_factory.mktemp("bias"), bench, bias_stub(LEAKAGE, PIXEL_CAPACITANCE))


def test_predict_deck_halves_the_bias_of_a_stub(bias_log, bench):
    # 26 uS at 1.3 uA on 1 pF settles in 293 ns, and in twice that at half the bias
    found = bench.read(bias_log)
    assert found["settling_ns"] == pytest.approx(bias_settling_ns(POINT["ibias"]), rel=1e-2)
    assert found["half_bias_ns"] == pytest.approx(bias_settling_ns(POINT["ibias"] / 2), rel=1e-2)
    assert found["half_bias_ns"] / found["settling_ns"] == pytest.approx(2.0, rel=1e-2)


def test_predict_deck_reads_the_drift_of_a_leaking_pixel(bias_log, bench):
    # 5 nA out of 2 pF is -2.5 mV/us
    found = bench.read(bias_log)
    assert found["drift_mv_per_us"] == pytest.approx(leakage_drift() * 1e-3, rel=1e-2)
    assert found["floating_settling_ns"] == pytest.approx(floating_settling_ns(bench), rel=1e-4)


def test_predict_prints_the_stub_figures_for_signoff(tmp_path, monkeypatch, capsys, bench):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param ccol=2p\n")
    (tmp_path / "stub.spice").write_text(bias_stub(LEAKAGE, PIXEL_CAPACITANCE) + "\n")
    monkeypatch.setattr(bench, "PARAMETERS", write_point(tmp_path))
    for name, value in (("CORNER", "tt"), ("DIR", str(folder)), ("HEADER", str(tmp_path / "header.spice")),
                        ("NETLIST", str(tmp_path / "stub.spice")), ("CCOL", "2e-12")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    # a predicted ratio of 1.5, apart from the stub's 2
    made = SimpleNamespace(noise=SimpleNamespace(input_referred=1e-6), ccol=CCOL, settling=SimpleNamespace(time=1e-7),
                           half_bias=SimpleNamespace(time=1.5e-7), settling_ratio_half_bias=1.5)
    monkeypatch.setattr(bench.predict, "predict", lambda corners: [made])
    assert bench.main() == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["settling_ratio_half_bias"]) == pytest.approx(2.0, rel=1e-2)
    assert float(printed["floating_drift_mv_per_us"]) == pytest.approx(leakage_drift() * 1e-3, rel=1e-2)
    assert float(printed["floating_settling_ns"]) == pytest.approx(floating_settling_ns(bench), rel=1e-4)
