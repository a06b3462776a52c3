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


# CODE STEP EXCURSION
RING_HZ = 500e6
RING_PERIOD = 1 / RING_HZ
WINDOW = 10e-9


def ring_edges(*stretches):
    """Rising edges from (cycles, period) stretches, the first edge at 0."""
    periods = np.concatenate([np.full(cycles, period) for cycles, period in stretches])
    return np.concatenate(([0.0], np.cumsum(periods)))


def glitch_edges(*glitches, cycles=300):
    """Edges at 500 MHz with each (first cycle, cycles, period step) glitch applied."""
    periods = np.full(cycles, RING_PERIOD)
    for first, count, step in glitches:
        periods[first:first + count] *= 1 + step
    return np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("step", [2000e-6, -2000e-6])
@pytest.mark.parametrize("lag_cycles", [0, 2, 5, 12])
def test_code_step_read_from_the_code_change(step, lag_cycles):
    # The ring keeps its old frequency for lag_cycles after the code changes
    new_hz = RING_HZ * (1 + step)
    edges = ring_edges((20 + lag_cycles, RING_PERIOD), (300, 1 / new_hz))
    t_change = 20 * RING_PERIOD
    old_share = min(lag_cycles * RING_PERIOD, WINDOW) / WINDOW
    worst, start = clock.excursion_ppm(edges, t_change, new_hz)
    assert worst == pytest.approx(old_share * abs(1 - RING_HZ / new_hz) * 1e6, rel=1e-6, abs=1e-6)
    if 0 < lag_cycles <= 5:
        assert start == pytest.approx(t_change, abs=1e-15)


def test_code_step_lagging_a_whole_window():
    new_hz = RING_HZ * (1 + 2000e-6)
    edges = ring_edges((40, RING_PERIOD), (300, 1 / new_hz))
    worst, start = clock.excursion_ppm(edges, 20 * RING_PERIOD, new_hz)
    assert worst == pytest.approx(1996.008, rel=1e-6)
    assert 20 * RING_PERIOD - 1e-15 <= start <= 40 * RING_PERIOD - WINDOW + 1e-15


@pytest.mark.parametrize("step", [2000e-6, -2000e-6])
def test_code_step_inside_a_period(step):
    # An instant step half way through a period reads only the straddling period, whose
    # linear phase puts the code change at (T0 / 2) / P of a cycle instead of a half.
    new_hz = RING_HZ * (1 + step)
    straddle = RING_PERIOD / 2 + 0.5 / new_hz
    edges = ring_edges((20, RING_PERIOD), (1, straddle), (300, 1 / new_hz))
    t_change = 20.5 * RING_PERIOD
    read = (RING_PERIOD / 2) / straddle
    expected = abs(0.5 - read) / (WINDOW * new_hz) * 1e6
    worst, start = clock.excursion_ppm(edges, t_change, new_hz)
    assert expected == pytest.approx(abs(step) / 4 / (WINDOW * new_hz) * 1e6, rel=0.01)
    assert worst == pytest.approx(expected, rel=1e-6)
    assert start == pytest.approx(t_change, abs=1e-15)


@pytest.mark.parametrize("step", [0.04, -0.04])
def test_glitch_of_either_sign(step):
    # Three periods 4 % off lose or gain 0.12 of a cycle in the five cycles of a window
    edges = glitch_edges((60, 3, step))
    worst, start = clock.excursion_ppm(edges, edges[20], RING_HZ)
    assert worst == pytest.approx(24000, rel=1e-6)
    assert edges[63] - WINDOW - 1e-15 <= start <= edges[60] + 1e-15


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_of_two_glitches(larger_first):
    large, small = (0.04, -0.02) if larger_first else (-0.02, 0.04)
    edges = glitch_edges((60, 3, large), (150, 3, small))
    worst, start = clock.excursion_ppm(edges, edges[20], RING_HZ)
    assert worst == pytest.approx(24000, rel=1e-6)
    at = 60 if larger_first else 150
    assert edges[at + 3] - WINDOW - 1e-15 <= start <= edges[at] + 1e-15


@pytest.mark.parametrize("seed", [2, 8])
def test_jittered_ring_against_a_dense_sweep(seed):
    # Seed 2 peaks with a window end on an edge and seed 8 with a window start on one, so
    # dropping either set of candidate starts loses several hundred ppm.
    rng = np.random.default_rng(seed)
    edges = np.concatenate(([0.0], np.cumsum(RING_PERIOD * (1 + 0.03 * rng.uniform(-1, 1, 120)))))
    t_change = edges[10] + 0.7e-9
    worst, start = clock.excursion_ppm(edges, t_change, RING_HZ, span=150e-9)
    starts = np.linspace(t_change, t_change + 150e-9 - WINDOW, 2_000_001)
    count = np.arange(edges.size, dtype=float)
    advance = np.interp(starts + WINDOW, edges, count) - np.interp(starts, edges, count)
    sweep = np.abs(advance / (WINDOW * RING_HZ) - 1) * 1e6
    assert sweep.max() - 1e-6 <= worst <= sweep.max() + 2
    assert start == pytest.approx(starts[sweep.argmax()], abs=1e-12)


@pytest.mark.parametrize("settled_hz, expected", [(1e9, 500000), (250e6, 1000000)])
def test_wrong_settled_frequency(settled_hz, expected):
    edges = glitch_edges()
    assert clock.excursion_ppm(edges, edges[20], settled_hz)[0] == pytest.approx(expected, rel=1e-9)


def test_glitch_before_the_code_change_ignored():
    edges = glitch_edges((17, 3, 0.04))
    assert clock.excursion_ppm(edges, edges[20], RING_HZ)[0] < 1e-3
    assert clock.excursion_ppm(edges, edges[17], RING_HZ)[0] == pytest.approx(24000, rel=1e-6)


def test_glitch_after_the_span_ignored():
    # Default span of 500 ns from edge 20 ends on edge 270
    edges = glitch_edges((270, 3, 0.04), cycles=400)
    assert clock.excursion_ppm(edges, edges[20], RING_HZ)[0] < 1e-3
    edges = glitch_edges((264, 3, 0.04), cycles=400)
    assert clock.excursion_ppm(edges, edges[20], RING_HZ)[0] == pytest.approx(24000, rel=1e-6)


def test_short_record_runs_to_the_last_edge():
    edges = glitch_edges((50, 3, 0.04), cycles=60)
    worst, start = clock.excursion_ppm(edges, edges[20], RING_HZ)
    assert worst == pytest.approx(24000, rel=1e-6)
    assert start <= edges[-1] - WINDOW + 1e-15


def garbled(case):
    edges = glitch_edges(cycles=100)
    settled_hz = RING_HZ
    if case == "nan":
        edges[40] = np.nan
    elif case == "inf":
        edges[40] = np.inf
    elif case == "decreasing":
        edges[[40, 41]] = edges[[41, 40]]
    elif case == "one edge":
        edges = edges[:1]
    elif case == "ends after change":
        edges = edges[:25]
    elif case == "starts after change":
        edges = edges[21:]
    elif case == "settled zero":
        settled_hz = 0.0
    elif case == "settled negative":
        settled_hz = -RING_HZ
    elif case == "settled nan":
        settled_hz = np.nan
    return edges, 40e-9, settled_hz


@pytest.mark.parametrize("case", ["nan", "inf", "decreasing", "one edge", "ends after change",
                                  "starts after change", "settled zero", "settled negative",
                                  "settled nan"])
def test_garbled_edges_fail(case):
    with pytest.raises(clock.MeasurementError):
        clock.excursion_ppm(*garbled(case))


@pytest.mark.parametrize("window, span", [(0.0, 500e-9), (-10e-9, 500e-9), (10e-9, 0.0),
                                          (10e-9, -500e-9), (10e-9, 5e-9)])
def test_bad_window_or_span_fails(window, span):
    edges = glitch_edges()
    with pytest.raises(clock.MeasurementError):
        clock.excursion_ppm(edges, edges[20], RING_HZ, window=window, span=span)


# PHASE DRIFT
@pytest.mark.parametrize("step", [1000e-6, -1000e-6])
def test_phase_drift_of_a_held_step(step):
    fast = RING_PERIOD / (1 + step)
    cycles = round(200e-9 / fast)
    edges = ring_edges((20, RING_PERIOD), (cycles, fast), (50, RING_PERIOD))
    drift = clock.phase_error_s(edges, edges[20], RING_HZ)
    assert drift == pytest.approx(200e-12, rel=0.02)
    assert drift == pytest.approx(cycles * abs(fast - RING_PERIOD), rel=1e-6)


def test_phase_drift_reference_is_the_edge_before_the_change():
    edges = ring_edges((20, RING_PERIOD), (100, RING_PERIOD * 1.001))
    assert clock.phase_error_s(edges, edges[20] + 0.5 * RING_PERIOD, RING_HZ) == pytest.approx(
        100 * RING_PERIOD * 0.001, rel=1e-6)
    assert clock.phase_error_s(edges, edges[21], RING_HZ) == pytest.approx(
        99 * RING_PERIOD * 0.001, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "inf", "decreasing", "one edge", "starts after change",
                                  "settled zero", "settled negative", "settled nan"])
def test_phase_drift_of_garbled_edges_fails(case):
    with pytest.raises(clock.MeasurementError):
        clock.phase_error_s(*garbled(case))


def test_phase_drift_needs_an_edge_after_the_change():
    edges = glitch_edges(cycles=100)
    with pytest.raises(clock.MeasurementError):
        clock.phase_error_s(edges[:21], edges[20], RING_HZ)
