import math

import numpy as np
import pytest

from rx import fll


def table(band_of_500, offset_in_steps, spacing=0.055, step_ppm=270.0):
    ratio = 1 + spacing
    mid = 500.0 / ratio ** offset_in_steps
    bands = mid * ratio ** (np.arange(16) - band_of_500)
    fine = 1 + step_ppm * 1e-6 * (np.arange(512) - 256)
    return bands[:, None] * fine[None, :]


def lookup(values):
    return lambda band, fine, t_us: float(values[band, fine])


def test_word_period_of_500_mhz():
    assert fll.word_period_fs(500.0) == 8_000_000
    assert fll.word_period_fs(250.0) == 16_000_000
    assert fll.word_period_fs(499.9) % 2 == 0


@pytest.mark.parametrize("bad", [0.0, -500.0, math.nan, math.inf])
def test_word_period_rejects_garbage(bad):
    with pytest.raises(ValueError):
        fll.word_period_fs(bad)


def test_ref_period_must_be_even():
    assert fll.ref_period_fs(125.0) == 8_000_000
    with pytest.raises(ValueError):
        fll.ref_period_fs(3.0)


def test_ring_clock_counts_edges_before_a_time():
    clock = fll.RingClock(1, 10)
    assert clock.advance(1) == 0
    assert clock.advance(2) == 1
    assert clock.advance(101) == 10
    assert clock.advance(102) == 11
    clock.period = 20     # applies after the edge already scheduled at 111
    assert clock.advance(112) == 12
    assert clock.advance(132) == 13
    with pytest.raises(ValueError):
        fll.RingClock(2, 10)


def test_counts_at_target_are_the_window():
    trace = fll.simulate(lambda band, fine, t_us: 500.0, 100)
    assert np.all(np.abs(trace.count - trace.window) <= 1)
    # Twice the frequency doubles the count
    trace = fll.simulate(lambda band, fine, t_us: 1000.0, 20)
    assert abs(trace.count[1] - 2 * trace.window[1]) <= 1


@pytest.mark.parametrize("offset, band", [(-0.01, 9), (0.45, 9), (0.55, 10), (0.95, 10)])
def test_band_search_keeps_the_nearest_band(offset, band):
    trace = fll.simulate(lookup(table(9, offset)), 400)
    assert trace.band[-1] == band
    assert trace.state[-1] == fll.TRACK


def test_nearest_band_at_the_bottom_is_measured():
    # 500 MHz sits between bands 0 and 1: band 0 is searched last, in its own window
    trace = fll.simulate(lookup(table(0, 0.3)), 400)
    assert fll.BAND_CHECK in trace.state
    assert trace.band[-1] == 0
    trace = fll.simulate(lookup(table(0, 0.7)), 400)
    assert trace.band[-1] == 1


def test_lock_error_and_time():
    trace = fll.simulate(lookup(table(12, 0.31)), 600)
    lock = trace.lock_us()
    assert lock is not None and lock + fll.BIAS_WAIT_US <= 330
    after = trace.time_us > lock
    assert np.all(np.abs(trace.ring_mhz[after] / 500 - 1) < 490e-6 + 270e-6)


def test_ring_out_of_range_never_locks():
    trace = fll.simulate(lookup(table(12, 0.31) * 0.8), 700)
    assert trace.lock_us() is None
    assert trace.band[-1] == 15 and trace.fine[-1] == 511


def test_tracking_follows_drift_with_the_right_sign():
    values = table(12, 0.31)

    def rising(band, fine, t_us):
        return float(values[band, fine]) * (1 + 3e-6 * max(t_us - 300, 0))

    trace = fll.simulate(rising, 1300)
    after = trace.time_us > trace.lock_us()
    assert trace.fine[-1] < trace.fine[after][0] - 5
    assert np.all(np.abs(trace.ring_mhz[after] / 500 - 1) < 600e-6)


def test_negative_frequency_fails():
    with pytest.raises(ValueError):
        fll.simulate(lambda band, fine, t_us: -1.0, 50)
