"""Sizing: for now every pixel and bias device is pinned, and the bias current is checked against its row.

The mux switches are chosen later by the mux stage, from the fits, unless the specification pins them.
"""

import math

from . import design as design_file
from . import spec as spec_file

# mirror ratio spread and channel-length modulation at the top of the swing, from schematic runs
# of 2/4 um devices at tt (design review, finding 9); scaled by area until the device fits exist
MIRROR_SIGMA_REFERENCE = 0.024
MIRROR_AREA_REFERENCE_UM2 = 8.0
LAMBDA_TOP = 0.01
MISMATCH_SIGMAS = 3.0

# fixed parts of the mux: the enable inverter of each channel and the sample capacitor, whose
# nominal value follows the kit's area law, 2 fF/um2 over W and L each grown by 0.15 um
MIM_AREA_CAPACITANCE = 2e-15
MIM_GROWTH_UM = 0.15
SAMPLE_CAP_SIDE_UM = 22.21
FIXED = {
    **spec_file.ENABLE_INVERTER,
    "sample_cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": SAMPLE_CAP_SIDE_UM, "l": SAMPLE_CAP_SIDE_UM},
}


def mim_capacitance(w, l):
    return MIM_AREA_CAPACITANCE * (w + MIM_GROWTH_UM) * (l + MIM_GROWTH_UM)


def worst_column_current(ibias, bias_w, bias_l, reference_w, reference_l):
    """The column current with lambda at the top of the swing and 3 sigma of mirror mismatch."""
    if not all(value > 0 for value in (ibias, bias_w, bias_l, reference_w, reference_l)):
        raise ValueError("bias current and device sizes must be positive")
    area = min(bias_w * bias_l, reference_w * reference_l)
    sigma = MIRROR_SIGMA_REFERENCE * math.sqrt(MIRROR_AREA_REFERENCE_UM2 / area)
    ratio = (bias_w / bias_l) / (reference_w / reference_l)
    return ibias * ratio * (1 + LAMBDA_TOP) * (1 + MISMATCH_SIGMAS * sigma)


def misses(spec, estimate):
    row = spec.limits.row("bias_current")
    found = []
    if row.maximum is not None and estimate > row.maximum * 1e-6:
        found.append(f"bias_current: worst column {estimate * 1e6:.3f} uA predicted against at most {row.maximum} uA")
    return found


def build(spec):
    devices = spec.devices
    estimate = worst_column_current(spec.operating_point["ibias"], devices["column_bias"]["w"], devices["column_bias"]["l"],
                                    devices["bias_reference"]["w"], devices["bias_reference"]["l"])
    fixed = {role: dict(device) for role, device in FIXED.items()}
    fixed["sample_cap"]["capacitance"] = mim_capacitance(fixed["sample_cap"]["w"], fixed["sample_cap"]["l"])
    return {
        "format": design_file.FORMAT,
        "cell": spec.cell,
        "kit": spec.kit,
        "columns": spec.columns,
        "devices": devices | fixed,
        "operating_point": spec.operating_point,
        "column_buffer": spec.column_buffer,
        "pinned": sorted(devices),
        "prediction": {"worst_column_current_a": estimate},
        "misses": misses(spec, estimate),
    }


def run(spec_path, design_path=design_file.DESIGN):
    try:
        spec = spec_file.read(spec_path)
    except Exception:
        design_file.remove(design_path)
        raise
    design = build(spec)
    design_file.write(design, design_path)
    return design
