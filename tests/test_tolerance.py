import numpy as np
import pytest

from rx.bench import tolerance
from rx.model import link


def test_frequency_sweep_stops_at_first_failure_each_way():
    seen = []

    def run(ppm):
        seen.append(ppm)
        return int(ppm > 22000 or ppm < -45000)
    rows, (low, high) = tolerance.frequency_tolerance(run)
    assert (low, high) == (-40000, 20000)
    assert seen[-1] == -50000 and 25000 in seen and 30000 not in seen
    assert rows[0] == (0, 0)


def test_frequency_sweep_that_never_fails_gives_last_offset():
    rows, (low, high) = tolerance.frequency_tolerance(lambda ppm: 0, offsets=(0, 1000, 2000))
    assert (low, high) == (-2000, 2000)


def test_frequency_sweep_failing_at_zero():
    rows, (low, high) = tolerance.frequency_tolerance(lambda ppm: 3)
    assert (low, high) == (None, None)
    assert rows == [(0, 3), (0, 3)]


def test_jitter_search_finds_threshold():
    limits = {1e6: 2.5, 100e6: 0.4}

    def run(amplitude, frequency):
        return int(amplitude > limits[frequency])
    rows = dict(tolerance.jitter_tolerance(run, frequencies=(1e6, 100e6), steps=10))
    assert rows[1e6] == pytest.approx(2.5, abs=0.02)
    assert rows[100e6] == pytest.approx(0.4, abs=0.02)
    assert dict(tolerance.jitter_tolerance(lambda a, f: 0, frequencies=(1e6,)))[1e6] is None


def test_sinusoidal_jitter_moves_edges_by_half_its_peak_to_peak():
    bits = [0] * 20001
    plain = link.launch_times(bits)
    moved = link.launch_times(bits, sinusoid=(0.4, 1e6, 0.0))
    assert np.max(np.abs(moved - plain)) == pytest.approx(0.2e-9, rel=1e-3)
