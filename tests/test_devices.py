# Worst device

import numpy as np
import pytest

from shroudhold import MeasurementError, extreme


@pytest.mark.parametrize("order", ["q5p_first", "q5n_first"])
def test_largest_in_both_orders(order):
    values = {"vce_q5p": np.array([1.1, 1.42, 1.3]), "vce_q5n": np.array([1.2, 1.38, 1.0])}
    if order == "q5n_first":
        values = dict(reversed(values.items()))
    value, name = extreme(values)
    print(f"largest with {order}: {name} at {value} V")
    assert (value, name) == (1.42, "vce_q5p")


@pytest.mark.parametrize("order", ["sink_a_first", "sink_b_first"])
def test_smallest_for_headroom(order):
    values = {"head_a": np.array([0.40, 0.31, 0.5]), "head_b": np.array([0.35, 0.29, 0.6])}
    if order == "sink_b_first":
        values = dict(reversed(values.items()))
    value, name = extreme(values, largest=False)
    print(f"smallest with {order}: {name} at {value} V")
    assert (value, name) == (0.29, "head_b")


def test_refuses_empty_and_nan():
    print("no devices, a device with no values, a device holding NaN")
    with pytest.raises(MeasurementError, match="no devices"):
        extreme({})
    with pytest.raises(MeasurementError, match="no values"):
        extreme({"vce_q1": np.array([])})
    with pytest.raises(MeasurementError, match="not finite"):
        extreme({"vce_q1": np.array([1.0, np.nan])})
