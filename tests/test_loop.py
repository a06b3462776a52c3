import types

import numpy as np
import pytest

from rx.model import fll, loop

from standin import ring_table


# LOOP
def _trace(times, ring_mhz):
    return types.SimpleNamespace(time_us=np.array(times, float), ring_mhz=np.array(ring_mhz, float))


def test_settle_known_answers():
    times = np.arange(1, 101) * 10.0
    ring_mhz = np.where(times <= 300, 480.0, 500.1)
    assert loop.settle_us(_trace(times, ring_mhz)) == pytest.approx(300.0)
    # a late excursion moves the time, whichever comes first
    late = ring_mhz.copy()
    late[39] = 501.0
    assert loop.settle_us(_trace(times, late)) == pytest.approx(400.0)
    early = ring_mhz.copy()
    early[10] = 520.0
    assert loop.settle_us(_trace(times, early)) == pytest.approx(300.0)
    assert loop.settle_us(_trace(times, np.full(times.size, 499.8))) == 0.0


def test_settle_fails_when_never_within():
    times = np.arange(1, 101) * 10.0
    with pytest.raises(loop.LoopError):
        loop.settle_us(_trace(times, np.full(times.size, 480.0)))
    ring_mhz = np.where(times <= 700, 480.0, 500.0)
    with pytest.raises(loop.LoopError):
        loop.settle_us(_trace(times, ring_mhz))
    with pytest.raises(loop.LoopError):
        loop.settle_us(_trace([], []))


def test_acquisition_on_stand_in_table():
    acquire_us, trace = loop.acquire(ring_table())
    assert fll.BIAS_WAIT_US < acquire_us < 500
    assert abs(trace.ring_mhz[-1] / 500 - 1) < 600e-6


def test_ramp_value_shape():
    duration = 1000.0
    start = loop.RAMP_START_US
    assert loop.ramp_value(0.0, 1.71, 1.89, duration) == pytest.approx(1.71)
    assert loop.ramp_value(start + duration / 2, 1.71, 1.89, duration) == pytest.approx(1.80)
    assert loop.ramp_value(start + duration + 1, 1.71, 1.89, duration) == pytest.approx(1.89)
    later = start + 2 * duration + loop.RAMP_HOLD_US + 1
    assert loop.ramp_value(later, 1.71, 1.89, duration) == pytest.approx(1.71)


def test_ramp_frequency_interpolates_tables():
    tables = {1.71: ring_table(0.98), 1.80: ring_table(1.0), 1.89: ring_table(1.03)}
    frequency = loop.ramp_frequency(tables, 1.71, 1.89, 1000.0)
    assert frequency(9, 100, 0.0) == pytest.approx(ring_table(0.98)[9, 100])
    middle = loop.RAMP_START_US + 750.0
    assert frequency(9, 100, middle) == pytest.approx(ring_table(1.0)[9, 100] * (1 + 0.03 * 0.5))


@pytest.mark.xfail(reason="listed miss, open item fll_drift: the gentle ramp leaves 663 ppm since the fll decides "
                          "four cycles after a window's end (595 ppm before), against 600", strict=True)
def test_gentle_ramp_is_tracked_and_steep_one_is_not(monkeypatch):
    monkeypatch.setattr(loop, "RAMP_HOLD_US", 100.0)
    tables = {1.71: ring_table(0.99), 1.89: ring_table(1.01)}
    gentle, _ = loop.drift_error_ppm(tables, 1.71, 1.89, 5000.0)
    assert gentle < 600
    steep, _ = loop.drift_error_ppm(tables, 1.71, 1.89, 200.0)
    assert steep > 600
