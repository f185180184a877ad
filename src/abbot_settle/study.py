"""Settling, energy and swing of the paper's 0.35 um example against bias current, and the readout slice's
settling against bias on SKY130."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .model import Readout, energy, integrate, settling_square_law, swing

# the paper names typical 0.35 um parameters but prints none, so these values are assumed
EXAMPLE = Readout(kn=50e-6, vt0=0.6, ib=1e-6, ct=1e-12, vin=2.3, vo0=0.0, vdd=3.3, bits=10)

BIASES = tuple(round(0.1e-6 * step, 12) for step in range(1, 20))
FOLDER = Path("build/study")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    ib: float
    settling: float
    settling_kcl: float
    energy: float
    energy_kcl: float
    swing: float


def sweep(base=None, biases=BIASES):
    base = EXAMPLE if base is None else base
    points = []
    for ib in biases:
        readout = replace(base, ib=ib)
        transient = integrate(readout)
        points.append(Point(ib, settling_square_law(readout), transient.settling_time,
                            energy(readout), transient.energy, swing(readout)))
    return points


def trend(biases, values):
    """'falls' or 'rises': where the values go as the bias falls; they must change strictly one way."""
    biases, values = list(biases), list(values)
    if len(biases) != len(values):
        raise StudyError(f"{len(biases)} bias values against {len(values)} results")
    if len(values) < 2:
        raise StudyError("a trend needs at least two points")

    ordered = sorted(zip(biases, values))
    steps = [(later[0] - earlier[0], later[1] - earlier[1]) for earlier, later in zip(ordered, ordered[1:])]
    if any(bias_step == 0 for bias_step, _ in steps):
        raise StudyError("the bias values repeat")
    if all(value_step > 0 for _, value_step in steps):
        return "falls"
    if all(value_step < 0 for _, value_step in steps):
        return "rises"
    raise StudyError("the values do not change strictly one way with the bias, so they have no single trend")


def plot(points, folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias = [point.ib * 1e6 for point in points]
    charts = [
        ("settling_vs_bias.png", "Settling time (us)", "Settling time against bias current",
         [("closed form", [point.settling * 1e6 for point in points]),
          ("integration", [point.settling_kcl * 1e6 for point in points])]),
        ("energy_vs_bias.png", "Energy from VDD during settling (pJ)", "Readout energy against bias current",
         [("closed form", [point.energy * 1e12 for point in points]),
          ("integration", [point.energy_kcl * 1e12 for point in points])]),
        ("swing_vs_bias.png", "Output swing (V)", "Output swing against bias current",
         [("closed form", [point.swing for point in points])]),
    ]

    written = []
    for name, label, title, curves in charts:
        figure = Figure(figsize=(6.0, 4.2))
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        for index, (legend, values) in enumerate(curves):
            if index == 0:
                axes.plot(bias, values, "-", label=legend)
            else:
                axes.plot(bias, values, "o", fillstyle="none", label=legend)
        axes.set_xlabel("Bias current (uA)")
        axes.set_ylabel(label)
        axes.set_title(f"{title}\nassumed 0.35 um example", fontsize=10)
        axes.grid(True, alpha=0.3)
        if len(curves) > 1:
            axes.legend()
        figure.tight_layout()
        path = folder / name
        figure.savefig(path, dpi=120)
        written.append(path)
    return written


def table(points):
    lines = [f"{'Ib (uA)':>8} {'Ts form (us)':>13} {'Ts KCL (us)':>12} {'diff (ppm)':>11} "
             f"{'E form (pJ)':>12} {'E KCL (pJ)':>11} {'swing (V)':>10}"]
    for point in points:
        difference = (point.settling_kcl / point.settling - 1) * 1e6
        lines.append(f"{point.ib * 1e6:8.2f} {point.settling * 1e6:13.4f} {point.settling_kcl * 1e6:12.4f} "
                     f"{difference:11.3f} {point.energy * 1e12:12.4f} {point.energy_kcl * 1e12:11.4f} {point.swing:10.4f}")
    return lines


def summary(points):
    low, high = min(points, key=lambda point: point.ib), max(points, key=lambda point: point.ib)
    biases = [point.ib for point in points]
    direction = trend(biases, [point.settling for point in points])
    direction_kcl = trend(biases, [point.settling_kcl for point in points])
    span = f"from {high.ib * 1e6:g} to {low.ib * 1e6:g} uA"
    if direction == direction_kcl:
        lines = [f"as the bias falls {span} the settling time {direction} (closed form and integration agree)"]
    else:
        lines = [f"as the bias falls {span} the settling time {direction} in the closed form "
                 f"but {direction_kcl} in the integration"]
    lines.append(f"settling at {low.ib * 1e6:g} uA is {low.settling / high.settling:.3f} times that at "
                 f"{high.ib * 1e6:g} uA (integration {low.settling_kcl / high.settling_kcl:.3f})")
    change = (low.energy / high.energy - 1) * 100
    lines.append(f"energy at {low.ib * 1e6:g} uA is {abs(change):.1f}% {'below' if change < 0 else 'above'} "
                 f"that at {high.ib * 1e6:g} uA, swing {low.swing:.4f} V against {high.swing:.4f} V")
    return lines


def heading(readout):
    return (f"assumed 0.35 um example: Kn {readout.kn * 1e6:g} uA/V^2, vT0 {readout.vt0:g} V, vin {readout.vin:g} V, "
            f"vo(0) {readout.vo0:g} V, C_T {readout.ct * 1e12:g} pF, VDD {readout.vdd:g} V, {readout.bits} bits")


def run(folder=FOLDER):
    points = sweep()
    lines = [heading(EXAMPLE)] + table(points) + summary(points)
    return lines, plot(points, folder)


# the process side: the readout slice on SKY130, predicted by the tool and simulated by the predict bench

RUN = Path("build/signoff/readout_slice")
PROCESS_BIASES = tuple(round(0.1e-6 * step, 12) for step in range(5, 16))
BENCH_FIGURES = ("settling_ns_simulated", "half_bias_ns_simulated", "settling_ns_predicted", "half_bias_ns_predicted",
                 "floating_drift_mv_per_us", "floating_settling_ns")


def bench_points(run, corners):
    """The predict bench's figures at each corner of a signoff run, from its command logs."""
    found = {}
    for corner in corners:
        folders = sorted((Path(run) / "spec" / "predict").glob(f"{corner}_*"))
        folders = [folder for folder in folders if "_sample_" not in folder.name]
        if len(folders) != 1:
            raise StudyError(f"{run}: {len(folders)} predict bench runs at {corner}, expected one; "
                             f"run 'signoff run signoff/readout_slice.toml' first")
        log = folders[0] / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise StudyError(f"{log}: cannot be read ({error.strerror})") from None
        figures = {}
        for name in BENCH_FIGURES:
            match = re.search(rf"(?m)^{name} = (\S+)$", text)
            if not match:
                raise StudyError(f"{log}: no {name}")
            try:
                figures[name] = float(match[1])
            except ValueError:
                raise StudyError(f"{log}: {name} is not a number: {match[1]!r}") from None
        found[corner] = figures
    return found


def process_plot(biases, predicted, simulated, design_bias, folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure = Figure(figsize=(6.4, 4.4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for index, (corner, times) in enumerate(predicted.items()):
        colour = f"C{index}"
        axes.plot([ib * 1e6 for ib in biases], [time * 1e6 for time in times], "-", color=colour,
                  label=f"{corner} predicted")
        points = simulated[corner]
        axes.plot([design_bias * 1e6, design_bias / 2 * 1e6],
                  [points["settling_ns_simulated"] / 1e3, points["half_bias_ns_simulated"] / 1e3], "o",
                  fillstyle="none", color=colour)
    axes.set_xlabel("Column bias current (uA)")
    axes.set_ylabel("Settling time at OUT (us)")
    axes.set_title("Readout slice on SKY130: predicted (lines) and extracted simulation (circles)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = folder / "settling_vs_bias_sky130.png"
    figure.savefig(path, dpi=120)
    return path


def process(run=RUN, folder=FOLDER, biases=PROCESS_BIASES):
    """Predicted settling against column bias at every corner, the predict bench's simulated points, and the
    floating pixel."""
    # imported here so that the paper's example runs without a design or fit
    from . import design as design_file
    from . import predict
    design = design_file.read()
    design_bias = design["operating_point"]["ibias"]
    predicted = predict.settling_against_bias(biases=biases)
    simulated = bench_points(run, predicted)

    lines = [f"SKY130 readout slice, predicted settling at OUT (ns) against column bias; simulated points from {run}",
             f"{'Ib (uA)':>8} " + " ".join(f"{corner:>8}" for corner in predicted)]
    for index, ib in enumerate(biases):
        lines.append(f"{ib * 1e6:8.2f} " + " ".join(f"{times[index] * 1e9:8.1f}" for times in predicted.values()))
    lines.append(f"{'corner':8} {'sim ns':>8} {'half ns':>8} {'ratio':>7} {'predicted':>9} "
                 f"{'drift mV/us':>11} {'floating ns':>11}")
    for corner, points in simulated.items():
        ratio = points["half_bias_ns_simulated"] / points["settling_ns_simulated"]
        predicted_ratio = points["half_bias_ns_predicted"] / points["settling_ns_predicted"]
        lines.append(f"{corner:8} {points['settling_ns_simulated']:8.1f} {points['half_bias_ns_simulated']:8.1f} "
                     f"{ratio:7.3f} {predicted_ratio:9.3f} {points['floating_drift_mv_per_us']:11.4f} "
                     f"{points['floating_settling_ns']:11.1f}")

    directions = {trend(biases, times) for times in predicted.values()}
    simulated_directions = {trend([design_bias, design_bias / 2],
                                  [points["settling_ns_simulated"], points["half_bias_ns_simulated"]])
                            for points in simulated.values()}
    span = f"from {max(biases) * 1e6:g} to {min(biases) * 1e6:g} uA"
    if len(directions) == 1 and directions == simulated_directions:
        lines.append(f"as the bias falls {span} the predicted settling time {directions.pop()} at every corner, "
                     f"and the simulation at half the design bias agrees")
    else:
        lines.append(f"as the bias falls {span} the predicted settling time {', '.join(sorted(directions))} and the "
                     f"simulation at half the design bias {', '.join(sorted(simulated_directions))}")
    drifts = [points["floating_drift_mv_per_us"] for points in simulated.values()]
    lines.append(f"with the pixel floating OUT drifts {min(drifts):.3f} to {max(drifts):.3f} mV/us, so settling "
                 f"against the level 6 us after the edge reads "
                 f"{min(points['floating_settling_ns'] for points in simulated.values()):.0f} to "
                 f"{max(points['floating_settling_ns'] for points in simulated.values()):.0f} ns")
    return lines, process_plot(biases, predicted, simulated, design_bias, folder)
