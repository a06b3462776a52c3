import numpy as np
import pytest

from rx.measure import clock

PHASES = 10
STEP = 2e-12


def ring_pair(frequency, stop=20e-9, offset=0.0):
    time = np.arange(0.0, stop, STEP)
    plus = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - offset))
    return time, plus, 1.8 - plus


def clocks(period=2e-9, delays=None, stop=20e-9):
    """Ten square clocks, output k rising at k x period / 10 plus its delay."""
    time = np.arange(0.0, stop, STEP)
    delays = delays if delays is not None else np.zeros(PHASES)
    outputs = []
    for k in range(PHASES):
        phase = ((time - k * period / PHASES - delays[k]) / period) % 1.0
        outputs.append(np.where(phase < 0.5, 1.8, 0.0))
    return time, outputs


# FREQUENCY
@pytest.mark.parametrize("frequency", [250e6, 500e6, 650e6])
def test_period_of_known_ring(frequency):
    time, plus, minus = ring_pair(frequency, stop=30e-9)
    assert 1 / clock.period(time, plus, minus, 5e-9) == pytest.approx(frequency, rel=1e-4)


def test_period_with_pair_swapped():
    time, plus, minus = ring_pair(500e6, offset=0.3e-9)
    assert 1 / clock.period(time, minus, plus, 5e-9) == pytest.approx(500e6, rel=1e-4)


def test_rising_edges_only():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where(time < 2e-9, time / 2e-9, 2 - time / 2e-9)
    assert clock.rising(time, wave, 0.5) == pytest.approx([1e-9], abs=1e-13)
    assert clock.rising(time, 1 - wave, 0.5) == pytest.approx([3e-9], abs=1e-13)


def test_garbled_wave_is_a_measurement_error():
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(clock.MeasurementError):
        clock.rising(time, np.full(10, 0.9), 0.5)
    with pytest.raises(clock.MeasurementError):
        clock.rising(time, np.where(time > 2e-9, np.nan, 0.0), 0.5)


def test_stopped_ring_fails():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(clock.MeasurementError):
        clock.period(time, np.full_like(time, 0.9), np.full_like(time, 0.9), 5e-9)


def test_ring_still_starting_fails():
    time, plus, minus = ring_pair(500e6)
    plus = np.where(time < 18e-9, 0.9, plus)
    with pytest.raises(clock.MeasurementError):
        clock.period(time, plus, 1.8 - plus, 5e-9)


def test_late_start_skips_a_slow_start():
    time, plus, minus = ring_pair(500e6, stop=24e-9)
    assert clock.late_start(time, plus, minus) == pytest.approx(24e-9 - 2.5 * 2e-9, abs=2e-12)
    assert clock.late_start(time, plus, minus, cycles=20) == clock.T_SETTLE


# SPACING
def test_even_spacing():
    time, outputs = clocks()
    low, high = clock.spacing(time, outputs, 0.9, 5e-9)
    assert low == pytest.approx(200e-12, abs=3e-12)
    assert high == pytest.approx(200e-12, abs=3e-12)


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_one_late_or_early_phase(shift):
    delays = np.zeros(PHASES)
    delays[4] = shift
    time, outputs = clocks(delays=delays)
    low, high = clock.spacing(time, outputs, 0.9, 5e-9)
    assert low == pytest.approx(180e-12, abs=3e-12)
    assert high == pytest.approx(220e-12, abs=3e-12)


def test_swapped_phases_fail():
    time, outputs = clocks()
    outputs[3], outputs[4] = outputs[4], outputs[3]
    with pytest.raises(clock.MeasurementError):
        clock.spacing(time, outputs, 0.9, 5e-9)


def test_reversed_ring_fails():
    time, outputs = clocks()
    with pytest.raises(clock.MeasurementError):
        clock.spacing(time, outputs[::-1], 0.9, 5e-9)


# PHASE OFFSETS
def test_phase_offsets_in_order():
    time, outputs = clocks()
    offsets = clock.rising_offsets(time, outputs, 0.9, 5e-9)
    assert offsets == pytest.approx(np.arange(PHASES) * 200e-12, abs=3e-12)


def test_phase_offsets_show_a_late_phase_and_a_swap():
    delays = np.zeros(PHASES)
    delays[4] = 30e-12
    time, outputs = clocks(delays=delays)
    offsets = clock.rising_offsets(time, outputs, 0.9, 5e-9)
    assert offsets[4] == pytest.approx(830e-12, abs=3e-12)
    outputs[3], outputs[4] = outputs[4], outputs[3]
    offsets = clock.rising_offsets(time, outputs, 0.9, 5e-9)
    assert offsets[3] == pytest.approx(830e-12, abs=3e-12) and offsets[4] == pytest.approx(600e-12, abs=3e-12)


def test_phase_offsets_need_edges():
    time, outputs = clocks()
    outputs[2] = np.zeros_like(time)
    with pytest.raises(clock.MeasurementError):
        clock.rising_offsets(time, outputs, 0.9, 5e-9)
