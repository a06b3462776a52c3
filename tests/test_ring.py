import numpy as np
import pytest

from rx import ring, spice

STEP = 2e-12


def ring_pair(frequency, stop=20e-9, offset=0.0):
    time = np.arange(0.0, stop, STEP)
    plus = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - offset))
    return time, plus, 1.8 - plus


def clocks(period=2e-9, delays=None, stop=20e-9):
    """Ten square clocks, output k rising at k x period / 10 plus its delay."""
    time = np.arange(0.0, stop, STEP)
    delays = delays if delays is not None else np.zeros(ring.PHASES)
    outputs = []
    for k in range(ring.PHASES):
        phase = ((time - k * period / ring.PHASES - delays[k]) / period) % 1.0
        outputs.append(np.where(phase < 0.5, 1.8, 0.0))
    return time, outputs


# FREQUENCY
@pytest.mark.parametrize("frequency", [250e6, 500e6, 650e6])
def test_period_of_known_ring(frequency):
    time, plus, minus = ring_pair(frequency, stop=30e-9)
    assert 1 / ring.period(time, plus, minus, 5e-9) == pytest.approx(frequency, rel=1e-4)


def test_period_with_pair_swapped():
    time, plus, minus = ring_pair(500e6, offset=0.3e-9)
    assert 1 / ring.period(time, minus, plus, 5e-9) == pytest.approx(500e6, rel=1e-4)


def test_crossing_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where(time < 2e-9, time / 2e-9, 2 - time / 2e-9)
    assert ring.crossings(time, wave, 0.5) == pytest.approx([1e-9], abs=1e-13)
    assert ring.crossings(time, wave, 0.5, rising=False) == pytest.approx([3e-9], abs=1e-13)


def test_stopped_ring_fails():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(ring.MeasurementError):
        ring.period(time, np.full_like(time, 0.9), np.full_like(time, 0.9), 5e-9)


def test_ring_still_starting_fails():
    time, plus, minus = ring_pair(500e6)
    plus = np.where(time < 18e-9, 0.9, plus)
    with pytest.raises(ring.MeasurementError):
        ring.period(time, plus, 1.8 - plus, 5e-9)


# SPACING
def test_even_spacing():
    time, outputs = clocks()
    low, high = ring.spacing(time, outputs, 0.9, 5e-9)
    assert low == pytest.approx(200e-12, abs=3e-12)
    assert high == pytest.approx(200e-12, abs=3e-12)


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_one_late_or_early_phase(shift):
    delays = np.zeros(ring.PHASES)
    delays[4] = shift
    time, outputs = clocks(delays=delays)
    low, high = ring.spacing(time, outputs, 0.9, 5e-9)
    assert low == pytest.approx(180e-12, abs=3e-12)
    assert high == pytest.approx(220e-12, abs=3e-12)


def test_swapped_phases_fail():
    time, outputs = clocks()
    outputs[3], outputs[4] = outputs[4], outputs[3]
    with pytest.raises(ring.MeasurementError):
        ring.spacing(time, outputs, 0.9, 5e-9)


def test_reversed_ring_fails():
    time, outputs = clocks()
    with pytest.raises(ring.MeasurementError):
        ring.spacing(time, outputs[::-1], 0.9, 5e-9)


# FILES AND CODES
def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0.2\n1e-12 nonsense\n")
    with pytest.raises(spice.SimulationError):
        ring.read_wave(path)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring.read_wave(tmp_path / "wave.txt")


def test_wave_file_columns(tmp_path):
    path = tmp_path / "wave.txt"
    rows = np.arange(3 * (ring.PHASES + 5), dtype=float).reshape(3, ring.PHASES + 5)
    np.savetxt(path, rows)
    time, plus, minus, outputs, ring_current, buffer_current = ring.read_wave(path)
    assert plus[0] == 1 and minus[0] == 2 and outputs[0][0] == 3 and outputs[-1][0] == 12
    assert ring_current[0] == -13 and buffer_current[0] == -14


def test_code_bits_in_port_order():
    bits = ring._codes(9, 256).split()
    assert bits[:4] == ["vdd", "0", "0", "vdd"]
    assert bits[4:] == ["vdd"] + ["0"] * 8
    with pytest.raises(ValueError):
        ring._codes(16, 0)
    with pytest.raises(ValueError):
        ring._codes(0, 512)
