import numpy as np
import pytest

from rx.bench.retime import STOP, BenchError, boundary, capture, edge_near, pwl

VDD = 1.8


def ramp_wave(t, edges, start):
    """Piecewise-linear logic level through (centre time, level) steps with 50 ps ramps."""
    times, values = [0.0], [start]
    for time, level in edges:
        times += [time - 25e-12, time + 25e-12]
        values += [values[-1], level]
    return np.interp(t, times + [1.0], values + [values[-1]])


def flop_wave(q_edges, q_start=0.0):
    t = np.arange(0.0, 7e-9, 1e-12)
    clock = ramp_wave(t, [(1e-9, VDD), (2e-9, 0), (3e-9, VDD), (4e-9, 0), (5e-9, VDD), (6e-9, 0)], 0.0)
    return t, [clock, np.zeros(t.size), ramp_wave(t, q_edges, q_start)]


# CAPTURE
def test_capture_delay_both_ways():
    t, wave = flop_wave([(5.15e-9, VDD)])
    assert capture(t, wave, VDD, 5e-9) == pytest.approx(150e-12, abs=1e-15)
    t, wave = flop_wave([(5.2e-9, 0.0)], q_start=VDD)
    assert capture(t, wave, VDD, 5e-9) == pytest.approx(200e-12, abs=1e-15)


def test_capture_misses():
    t, wave = flop_wave([])
    assert capture(t, wave, VDD, 5e-9) == np.inf
    t, wave = flop_wave([(5.15e-9, VDD), (5.5e-9, 0.0)])
    assert capture(t, wave, VDD, 5e-9) == np.inf
    t, wave = flop_wave([(5.15e-9, 0.7 * VDD)])
    assert STOP < t[-1] and capture(t, wave, VDD, 5e-9) == np.inf


def test_edge_near_takes_rising_edge_only():
    t, (clock, _, _) = flop_wave([])
    assert edge_near(t, clock, VDD, 5.1e-9) == pytest.approx(5e-9, abs=1e-15)
    with pytest.raises(BenchError):
        edge_near(t, clock, VDD, 6e-9)
    assert edge_near(t, clock, VDD, 6e-9, -1) == pytest.approx(6e-9, abs=1e-15)


# BOUNDARY
def test_boundary_interpolates_push_out():
    offsets = np.array([0, 10, 20, 30, 40])
    delays = np.array([np.inf, 150.0, 120.0, 105.0, 100.0])
    assert boundary(offsets, delays, 100.0) == pytest.approx(20 + 10 * (120 - 110) / 15)


def test_boundary_after_a_miss_takes_the_passing_point():
    offsets = np.array([0, 10, 20, 30])
    assert boundary(offsets, np.array([np.inf, np.inf, 105.0, 100.0]), 100.0) == 20


def test_boundary_uses_the_last_failure():
    offsets = np.array([0, 10, 20, 30, 40])
    delays = np.array([np.inf, 105.0, 130.0, 100.0, 100.0])
    assert boundary(offsets, delays, 100.0) == pytest.approx(20 + 10 * (130 - 110) / 30)


def test_boundary_outside_sweep_raises():
    offsets = np.array([0, 10, 20])
    with pytest.raises(BenchError):
        boundary(offsets, np.array([100.0, 100.0, 100.0]), 100.0)
    with pytest.raises(BenchError):
        boundary(offsets, np.array([np.inf, 150.0, 130.0]), 100.0)


# STIMULUS
def test_pwl_ramps_centred_on_edges():
    text = pwl(0.0, [(1e-9, 1.8)])
    assert text == "PWL(0.0000e+00 0.0000 9.7500e-10 0.0000 1.0250e-09 1.8000)"
