import pytest

from abbot_settle import size, spec
from conftest import CASES


@pytest.mark.parametrize("factor, missed", [(1.001, True), (0.999, False)], ids=["past", "under"])
def test_bias_current_limit(workdir, factor, missed):
    checked = spec.read(CASES / "good.yaml")
    bias, reference = checked.devices["column_bias"], checked.devices["bias_reference"]
    sizes = (bias["w"], bias["l"], reference["w"], reference["l"])
    limit = checked.limits.row("bias_current").maximum * 1e-6

    # the estimate scales with ibias, so this ibias puts the worst column at factor times the limit
    ibias = limit / size.worst_column_current(1.0, *sizes) * factor
    estimate = size.worst_column_current(ibias, *sizes)
    assert estimate == pytest.approx(limit * factor)

    found = size.misses(checked, estimate)
    assert bool(found) is missed
    assert all(miss.startswith("bias_current:") for miss in found)


ARGUMENTS = ["ibias", "bias_w", "bias_l", "reference_w", "reference_l"]


@pytest.mark.parametrize("value", [0.0, -1.0])
@pytest.mark.parametrize("argument", ARGUMENTS)
def test_worst_column_current_rejects_non_positive(argument, value):
    values = {"ibias": 1.3e-6, "bias_w": 2.0, "bias_l": 4.0, "reference_w": 2.0, "reference_l": 4.0}
    values[argument] = value
    with pytest.raises(ValueError, match="must be positive"):
        size.worst_column_current(**values)


def test_worst_column_current_by_hand():
    # 1.30 uA x 1.01 for lambda x (1 + 3 x 2.4%) with 2/4 um devices, whose area is the reference's
    assert size.worst_column_current(1.30e-6, 2.0, 4.0, 2.0, 4.0) == pytest.approx(1.30e-6 * 1.01 * 1.072, rel=1e-9)

    # a quarter of the area (2 um2) doubles the spread to 4.8%, and W/L of 2 against 0.5 mirrors 4 times
    assert size.worst_column_current(1.0e-6, 2.0, 1.0, 1.0, 2.0) == pytest.approx(4 * 1.01 * 1.144e-6, rel=1e-9)
