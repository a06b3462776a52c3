import math

import pytest

from rx.bench import supply
from rx.measure.clock import MeasurementError


# KNOWN ANSWERS
def test_rising_frequency_is_positive():
    # 1 MHz on a mean of 500.5 MHz over 10 mV
    assert supply.ppm_per_mv(500.0, 501.0, 10.0) == pytest.approx(199.80, abs=0.01)


def test_falling_frequency_is_negative():
    assert supply.ppm_per_mv(501.0, 500.0, 10.0) == pytest.approx(-199.80, abs=0.01)


def test_step_scales_the_figure():
    assert supply.ppm_per_mv(500.0, 501.0, 5.0) == pytest.approx(399.60, abs=0.01)


def test_either_order_gives_the_same_figure():
    forward = supply.ppm_per_mv(498.5, 500.0, 10.0)
    backward = supply.ppm_per_mv(500.0, 498.5, -10.0)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward > 0


def test_supplies_centre_on_the_corner():
    assert supply.supplies("tt", 10.0) == (1.795, 1.805)
    assert supply.supplies("ss", 4.0) == (1.708, 1.712)


# GARBLED INPUT
@pytest.mark.parametrize("first, second, step", [
    (0.0, 500.0, 10.0), (500.0, -1.0, 10.0), (500.0, 501.0, 0.0),
    (math.nan, 500.0, 10.0), (500.0, math.nan, 10.0), (500.0, 501.0, math.nan),
    (math.inf, 500.0, 10.0),
])
def test_garbled_input_raises(first, second, step):
    with pytest.raises(MeasurementError):
        supply.ppm_per_mv(first, second, step)


@pytest.mark.parametrize("step", [0.0, -10.0, math.nan])
def test_bad_supply_step_raises(step):
    with pytest.raises(MeasurementError):
        supply.supplies("tt", step)
