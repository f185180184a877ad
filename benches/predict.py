"""Predict bench: the tool's settling and noise for SIGNOFF_CORNER beside ngspice on the extracted slice.

The simulation takes channel 0 with the stimulus of benches/settle.sp and benches/noise.sp, once at the design
bias and once at half of it, and then lets the pixel float (RST released before SEL rises) to print its
drift. Exits non-zero when the prediction is refused or the simulation fails or misses a window.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from abbot_settle import predict  # noqa: E402

PARAMETERS = ROOT / "build" / "netlist" / "readout_slice.param.spice"
FIRST_WINDOW = 2.5e-6
LAST_WINDOW = 10e-6
FLOATING_WINDOW = 6e-6
FLOATING_DRIFT_FROM = 4e-6

CIRCUIT = """.include {header}
.include {netlist}
.include {parameters}
{supplied}
xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice

vvdd vdd 0 {{vdd}}
vvrst vrst 0 dc {{vpix_max}} ac 1
vrst rst 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})
vsel sel 0 dc {{vdd}} pwl(0 0 20n 0 21n {{vdd}})
iref vdd ibias {{ibias}}
ven0 en0 0 {{vdd}}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ccol0 col0 0 {{ccol}}
ccol1 col1 0 {{ccol}}
ccol2 col2 0 {{ccol}}
ccol3 col3 0 {{ccol}}
ccol4 col4 0 {{ccol}}
ccol5 col5 0 {{ccol}}
ccol6 col6 0 {{ccol}}
ccol7 col7 0 {{ccol}}
"""

DECK = """predict bench: channel 0 at the design bias and at half of it, its read noise, and the pixel left floating
""" + CIRCUIT + """
.control
set num_threads=1
option numdgt=7
option reltol=1e-4
let supply = @vvdd[dc]
let design_bias = @iref[dc]
let edge = 20.5n
let settled = 0
let start = 0
let band = 0
let low = 0
let high = 0
let stop = 0
let window = 0
let found = 0
let attempt = 0
let time_low = 0
let time_high = 0
let case = 0
let drift_from = {drift_from}
let floating_stop = {floating_stop}
let at_drift = 0
let at_end = 0
let gain = 0
let total = 0

* the design bias, then half of it
while case < 2
  if case = 1
    let half = design_bias / 2
    alter iref dc = $&half
  end
  op
  let settled = v(out)
  let window = {first_window}
  let found = 0
  let attempt = 0
  while found = 0 and attempt < 2
    let stop = edge + window
    tran 2n $&stop
    let start = v(out)[0]
    let band = (settled - start) / 2048
    let low = settled - band
    let high = settled + band
    * a failed meas leaves its vector as it was, so each starts at a time that no crossing can give
    let time_low = -1
    let time_high = -1
    if vecmax(v(out)) > low
      meas tran time_low when v(out)=$&low cross=last
    end
    if vecmax(v(out)) > high
      meas tran time_high when v(out)=$&high cross=last
    end
    if time_low > 0 and abs(v(out)[length(v(out)) - 1] - settled) < band
      let found = 1
    else
      let window = {last_window}
    end
    let attempt = attempt + 1
  end
  if found = 1
    let settling = (max(time_low, time_high) - edge) * 1e9
    echo "case $&case settled $&settled V from $&start V in $&settling ns"
  else
    echo "case $&case not settled"
  end
  let case = case + 1
end
alter iref dc = $&design_bias

* read noise of channel 0; ngspice has no noise analysis with KLU
option sparse
let gain = -1
let total = -1
ac dec 1 1 10
let gain = mag(v(out)[0])
noise v(out) vvrst dec 20 1 10g
let total = onoise_total
if gain > 0 and total > 0
  let referred = total / gain * 1e6
  echo "noise gain $&gain input-referred $&referred uV"
else
  echo "noise not read"
end

* the pixel floating: RST falls before SEL rises, and OUT follows the photodiode's leakage
alter vrst pwl = [ 0 $&supply 10n $&supply 12n 0 ]
tran 2n $&floating_stop
let at_drift = -1e3
let at_end = -1e3
meas tran at_drift find v(out) at=$&drift_from
meas tran at_end find v(out) at=$&floating_stop
if at_drift > -1e2 and at_end > -1e2
  let start = v(out)[0]
  let band = (at_end - start) / 2048
  let low = at_end - band
  let high = at_end + band
  let time_low = -1
  let time_high = -1
  if vecmax(v(out)) > low
    meas tran time_low when v(out)=$&low cross=last
  end
  if vecmax(v(out)) > high
    meas tran time_high when v(out)=$&high cross=last
  end
  if time_low > 0
    let drift = (at_end - at_drift) / (floating_stop - drift_from) * 1e-3
    let apparent = (max(time_low, time_high) - edge) * 1e9
    echo "floating drift $&drift mV/us apparent settling $&apparent ns"
  else
    echo "floating not settled"
  end
else
  echo "floating not read"
end
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench")
    return value


def deck_text(header, netlist):
    text = Path(header).read_text(errors="replace")
    # signoff's header carries the supply and the column load for decks; a command gets them from its environment
    supplied = []
    for name in ("vdd", "ccol"):
        if not re.search(rf"(?im)^\s*\.param\s+{name}\s*=", text):
            supplied.append(f".param {name}={environment('SIGNOFF_' + name.upper())}")
    return DECK.format(header=header, netlist=netlist, parameters=PARAMETERS, supplied="\n".join(supplied),
                       first_window=FIRST_WINDOW, last_window=LAST_WINDOW, drift_from=FLOATING_DRIFT_FROM,
                       floating_stop=FLOATING_WINDOW + 20.5e-9)


def read(log):
    """The simulated figures of one run, refused unless every window was read."""
    cases = dict(re.findall(r"(?m)^case (\d) settled \S+ V from \S+ V in (\S+) ns$", log))
    noise = re.search(r"(?m)^noise gain \S+ input-referred (\S+) uV$", log)
    floating = re.search(r"(?m)^floating drift (\S+) mV/us apparent settling (\S+) ns$", log)
    missing = [name for name, found in (("settling at the design bias", "0" in cases),
                                        ("settling at half the bias", "1" in cases),
                                        ("noise", noise), ("floating pixel", floating)) if not found]
    if missing:
        raise BenchError(f"the simulation gave no {', '.join(missing)}")
    try:
        return {"settling_ns": float(cases["0"]), "half_bias_ns": float(cases["1"]), "noise_uv": float(noise[1]),
                "drift_mv_per_us": float(floating[1]), "floating_settling_ns": float(floating[2])}
    except ValueError as error:
        raise BenchError(f"the simulation printed a figure that is not a number: {error}") from None


def simulate(folder, header, netlist):
    deck = Path(folder) / "predict.sp"
    deck.write_text(deck_text(header, netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / "predict.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}); see {folder}/predict.log")
    return read(log)


def error_pct(predicted, simulated):
    return abs(predicted - simulated) / simulated * 100


def main():
    corner = environment("SIGNOFF_CORNER")
    folder = environment("SIGNOFF_DIR")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    ccol = float(environment("SIGNOFF_CCOL"))
    made = predict.predict(corners=[corner])[0]
    if made.noise is None:
        raise BenchError(f"no noise prediction: {made.noise_refused}")
    if abs(made.ccol - ccol) > 1e-6 * ccol:
        raise BenchError(f"the prediction takes ccol {made.ccol:g} F and signoff runs {ccol:g} F")
    simulated = simulate(folder, header, netlist)
    predicted = {"settling_ns": made.settling.time * 1e9, "half_bias_ns": made.half_bias.time * 1e9,
                 "noise_uv": made.noise.input_referred * 1e6}
    for name in ("settling_ns", "half_bias_ns", "noise_uv"):
        print(f"{name}_predicted = {predicted[name]:.6g}")
        print(f"{name}_simulated = {simulated[name]:.6g}")
    print(f"settling_ratio_half_bias_predicted = {made.settling_ratio_half_bias:.6g}")
    print(f"floating_drift_mv_per_us = {simulated['drift_mv_per_us']:.6g}")
    print(f"floating_settling_ns = {simulated['floating_settling_ns']:.6g}")
    print(f"settling_error_pct = {error_pct(predicted['settling_ns'], simulated['settling_ns']):.6g}")
    print(f"noise_error_pct = {error_pct(predicted['noise_uv'], simulated['noise_uv']):.6g}")
    print(f"settling_ratio_half_bias = {simulated['half_bias_ns'] / simulated['settling_ns']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, predict.PredictionError, OSError, ValueError) as error:
        print(f"predict: {error}", file=sys.stderr)
        sys.exit(1)
