import math
import re
from pathlib import Path

import numpy as np
import pytest

from rx.model import dac, fll


def table(band_of_500, offset_in_steps, spacing=0.055, step_ppm=270.0):
    ratio = 1 + spacing
    mid = 500.0 / ratio ** offset_in_steps
    bands = mid * ratio ** (np.arange(16) - band_of_500)
    fine = 1 + step_ppm * 1e-6 * (np.arange(512) - 256)
    return bands[:, None] * fine[None, :]


def lookup(values):
    return lambda band, fine, t_us: float(values[band, fine])


def test_ring_period_of_500_mhz():
    assert fll.period_fs(500.0) == 2_000_000
    assert fll.period_fs(250.0) == 4_000_000
    with pytest.raises(ValueError):
        fll.period_fs(0.0)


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


def test_next_window_starts_at_the_decision():
    # The RTL registers the count in two halves, its error and the search's choices, and decides
    # four ref_clk cycles after the end
    trace = fll.simulate(lambda band, fine, t_us: 500.0, 40)
    cycles = np.round(trace.time_us * fll.REF_MHZ).astype(int)
    assert cycles[0] == 1024 and cycles[1] == 1024 + 4 + 1024
    assert np.array_equal(np.diff(cycles), trace.window[1:] + 4)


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


def stepped(values, at_us, counts):
    """The ring moved by counts of a tracking window at at_us."""
    scale = 1 + counts / fll.FINE_LOW_WINDOW

    def frequency(band, fine, t_us):
        return float(values[band, fine]) * (scale if t_us >= at_us else 1.0)

    return frequency


def windows_after(trace, at_us):
    return np.flatnonzero(trace.time_us > at_us)


@pytest.mark.parametrize("counts", [-123, 123])
def test_lock_is_lost_after_four_windows_far_off(counts):
    # A 3 % step, either way: the fourth window that ends after it restarts the search
    trace = fll.simulate(stepped(table(12, 0.31), 400, counts), 1200)
    after = windows_after(trace, 400)
    first_far = after[np.abs(trace.count[after] - trace.window[after]) >= fll.LOSS_ERROR][0]
    assert np.all(trace.locked[first_far:first_far + 3])
    assert not trace.locked[first_far + 3]
    assert trace.state[first_far + 4] == fll.BAND and trace.band[first_far + 4] == fll.START_BAND
    assert trace.locked[-1] and trace.state[-1] == fll.TRACK


def test_lock_kept_when_tracking_comes_back_in_time():
    # Two counts past the threshold, slow: tracking brings the count inside it by the third window
    trace = fll.simulate(stepped(table(12, 0.31), 400, -(fll.LOSS_ERROR + 2)), 800)
    after = windows_after(trace, 400)
    errors = np.abs(trace.count[after] - trace.window[after])
    assert errors.max() >= fll.LOSS_ERROR and np.count_nonzero(errors >= fll.LOSS_ERROR) < fll.LOSS_WINDOWS
    assert np.all(trace.locked[after]) and np.all(trace.state[after] == fll.TRACK)


def test_loss_threshold_sits_below_the_window_rule():
    # 12,000 ppm, the window rule's 15,000 ppm less 3,000 ppm, at N = 4096
    ppm = fll.LOSS_ERROR / fll.FINE_LOW_WINDOW * 1e6
    assert 11_900 < ppm <= 12_000
    # a step of the ring by 9,324 ppm, inside the threshold
    assert round(90 * 103.6 * 1e-6 * fll.FINE_LOW_WINDOW) == 38 < fll.LOSS_ERROR


@pytest.mark.parametrize("counts", [-38, 38])
def test_supply_step_keeps_lock(counts):
    # 9,324 ppm either way: the count stays inside the threshold and tracking walks it back
    trace = fll.simulate(stepped(table(12, 0.31), 400, counts), 900)
    after = windows_after(trace, 400)
    errors = np.abs(trace.count[after] - trace.window[after])
    assert 36 <= errors.max() < fll.LOSS_ERROR
    assert np.all(trace.locked[after]) and np.all(trace.state[after] == fll.TRACK)
    assert not np.any(trace.state[after] == fll.BAND)


@pytest.mark.parametrize("counts", [-55, 55])
def test_step_beyond_the_threshold_loses_lock(counts):
    # 13,400 ppm, past the threshold for longer than four windows of tracking can take back
    trace = fll.simulate(stepped(table(12, 0.31), 400, counts), 800)
    after = windows_after(trace, 400)
    assert fll.BAND in trace.state[after]


def test_negative_frequency_fails():
    with pytest.raises(ValueError):
        fll.simulate(lambda band, fine, t_us: -1.0, 50)


# BAND MOVE
UNITS = [168, 178, 188, 198, 210, 222, 234, 246, 260, 275, 290, 305, 323, 342, 361, 380]


def dac_table(band_of_500, fine_of_500, exponent=0.8):
    current = np.array(UNITS)[:, None] * (3584 + np.arange(512))[None, :]
    return 500.0 * (current / current[band_of_500, fine_of_500]) ** exponent


def test_band_ladder_is_the_dac_ladder():
    assert [dac.band_units(band) for band in range(16)] == UNITS


def test_move_ratios_match_the_rtl_table():
    source = (Path(__file__).resolve().parent.parent / "rtl" / "fll.sv").read_text()
    entries = re.findall(r"\{1'b([01]), 4'd(\d+)\}: move_ratio = 17'd(\d+);", source)
    table = {(up == "1", int(band)): int(ratio) for up, band, ratio in entries}
    assert len(table) == 30
    for band in range(16):
        if band < 15:
            assert table[True, band] == fll.move_ratio(band, True)
        if band > 0:
            assert table[False, band] == fll.move_ratio(band, False)
    # 275 / 290 and 290 / 275 with 16 fractional bits
    assert fll.move_ratio(9, True) == 62146 and fll.move_ratio(10, False) == 69111


def test_moved_fine_keeps_the_dac_current():
    # 275 x 4095 / 290 - 3584 = 299.2 and 290 x 3584 / 275 - 3584 = 195.5
    assert fll.moved_fine(9, 511, True) == 299
    assert fll.moved_fine(10, 0, False) == 196
    assert fll.moved_fine(0, 511, True) == 281 and fll.moved_fine(1, 0, False) == 213
    # half a code, and 4095 x 2^-17 for the ratio's rounding
    tolerance = 0.5 + 4095 / 2 ** 17
    for band in range(15):
        for fine in range(512):
            up = fll.moved_fine(band, fine, True)
            down = fll.moved_fine(band + 1, fine, False)
            before_up = UNITS[band] * (3584 + fine)
            before_down = UNITS[band + 1] * (3584 + fine)
            if 0 < up < 511:
                assert abs(UNITS[band + 1] * (3584 + up) - before_up) <= tolerance * UNITS[band + 1]
            if 0 < down < 511:
                assert abs(UNITS[band] * (3584 + down) - before_down) <= tolerance * UNITS[band]
    # past the rails the code clamps
    assert fll.moved_fine(0, 0, True) == 0
    assert fll.moved_fine(15, 511, False) == 511


@pytest.mark.parametrize("drift, band, rail", [(-0.035, 10, 511), (0.035, 8, 0)])
def test_band_move_keeps_tracking(drift, band, rail):
    values = dac_table(9, 355 if drift < 0 else 155)

    def ramped(b, f, t_us):
        share = min(max((t_us - 300) / 7000, 0.0), 1.0)
        return float(values[b, f]) * (1 + drift * share)

    trace = fll.simulate(ramped, 7700)
    lock = trace.lock_us()
    after = trace.time_us > lock
    assert trace.band[trace.time_us < 300][-1] == 9 and trace.band[-1] == band
    assert np.all(trace.state[after] == fll.TRACK) and np.all(trace.locked[after])
    moved = np.flatnonzero(np.diff(trace.band))[-1]
    assert trace.fine[moved] == rail
    assert trace.fine[moved + 1] == fll.moved_fine(9, rail, drift < 0)
    at = trace.time_us[moved]
    step = ramped(band, trace.fine[moved + 1], at) / ramped(9, rail, at) - 1
    assert abs(step) < 120e-6
    assert np.all(np.abs(trace.ring_mhz[after] / 500 - 1) < 1000e-6)
    assert np.all(np.abs(trace.ring_mhz[trace.time_us > 7500] / 500 - 1) < 600e-6)
