"""Settling, energy and swing of the paper's 0.35 um example against bias current."""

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
