import numpy as np
import pytest

from rx.measure.waveform import (MeasureError, agreement_pct, crossings, energy_pj_per_bit, eye_opening, eye_width_ui,
                        frequency_mhz, ppm, sample_at_edges)

UI = 1e-9 / (1 + 1000e-6)


def nrz(edge_times, levels, ramp=50e-12, step=5e-12, end=None):
    """Piecewise-linear NRZ with each ramp centred on its edge time, resampled on a grid."""
    times, values = [0.0], [levels[0]]
    for edge, level in zip(edge_times, levels[1:]):
        times += [edge - ramp / 2, edge + ramp / 2]
        values += [values[-1], level]
    end = end or edge_times[-1] + 2e-9
    times.append(end)
    values.append(values[-1])
    grid = np.arange(0.0, end, step)
    return grid, np.interp(grid, times, values)


def jittered_edges(count, spread, centre, seed=1):
    """Edges after runs of 1 to 3 UI, jitter in [-spread/2, spread/2] UI with both ends reached."""
    rng = np.random.default_rng(seed)
    jitter = rng.uniform(-spread / 2, spread / 2, count)
    jitter[3], jitter[7] = -spread / 2, spread / 2
    return (np.cumsum(rng.integers(1, 4, count)) + 5 + centre + jitter) * UI


def eye_case(spread, centre):
    edges = jittered_edges(100, spread, centre)
    t, v = nrz(edges, [0.2 * (-1) ** k for k in range(edges.size + 1)])
    return t, v


# CROSSINGS
def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    assert crossings(t, v, 0.0, +1) == pytest.approx([0.5])
    assert crossings(t, v, 0.0, -1) == pytest.approx([2.5])
    assert crossings(t, v) == pytest.approx([0.5, 2.5])


# EYE
def test_eye_known_spread():
    t, v = eye_case(0.2, 0.5)
    width, count = eye_width_ui(t, v, UI, 0.0, t[-1])
    assert width == pytest.approx(0.8, abs=1e-6)
    assert count == 100


def test_eye_crossings_straddle_fold():
    t, v = eye_case(0.2, 0.0)
    width, _ = eye_width_ui(t, v, UI, 0.0, t[-1])
    assert width == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("spread", [0.1, 0.3])
def test_eye_wider_and_narrower(spread):
    t, v = eye_case(spread, 0.3)
    assert eye_width_ui(t, v, UI, 0.0, t[-1])[0] == pytest.approx(1 - spread, abs=1e-6)


def test_eye_largest_gap_either_side_of_fold():
    # Two clusters: the empty arc is inside the UI in one order, across the fold in the other
    inside = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.65, 0.7, 0.72, 0.75, 0.8])
    across = np.array([0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75])
    for phases, expected in ((inside, 0.35), (across, 0.45)):
        edges = (np.arange(phases.size) * 3 + 5 + phases) * UI
        t, v = nrz(edges, [(-1) ** k for k in range(edges.size + 1)], ramp=10e-12, step=1e-12)
        assert eye_width_ui(t, v, UI, 0.0, t[-1])[0] == pytest.approx(expected, abs=1e-6)


def test_eye_catches_wrong_unit_interval():
    t, v = eye_case(0.2, 0.5)
    assert eye_width_ui(t, v, 2 * UI, 0.0, t[-1])[0] < 0.5
    assert eye_width_ui(t, v, UI / 2, 0.0, t[-1])[0] == pytest.approx(0.6, abs=1e-6)
    # 1 ns instead of the offset UI drifts 0.2 UI over 200 UI
    assert eye_width_ui(t, v, 1e-9, 0.0, t[-1])[0] < 0.7


def test_eye_window_and_count():
    t, v = eye_case(0.2, 0.5)
    with pytest.raises(MeasureError):
        eye_width_ui(t, v, UI, 0.0, 15 * UI)
    with pytest.raises(MeasureError):
        eye_width_ui(t, v, UI, -1e-9, t[-1])
    with pytest.raises(MeasureError):
        eye_width_ui(t, v, UI, 0.0, t[-1] + 1e-9)
    with pytest.raises(MeasureError):
        eye_width_ui(t, np.full(t.size, 0.3), UI, 0.0, t[-1])


def test_eye_garbled_input():
    t, v = eye_case(0.2, 0.5)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        eye_width_ui(t, bad, UI, 0.0, t[-1])
    with pytest.raises(MeasureError):
        eye_width_ui(t, v[:-1], UI, 0.0, t[-1])
    backwards = t.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    with pytest.raises(MeasureError):
        eye_width_ui(backwards, v, UI, 0.0, t[-1])
    with pytest.raises(MeasureError):
        eye_width_ui(t, v, 0.0, 0.0, t[-1])


def _wrapped(phase, expected):
    return min(abs(phase - expected), 1 - abs(phase - expected))


def test_eye_opening_known_answer():
    t, v = eye_case(0.2, 0.5)
    eye = eye_opening(t, v, UI, 0.0, t[-1])
    assert eye["width_ui"] == pytest.approx(0.8, abs=1e-6)
    # crossings at 0.4 to 0.6 UI, so the centre is at 0 UI and the levels are flat there
    assert _wrapped(eye["centre_ui"], 0.0) < 1e-6
    assert eye["height"] == pytest.approx(0.4, abs=1e-6)
    assert eye["crossings"] == 100
    t, v = eye_case(0.2, 0.0)
    assert _wrapped(eye_opening(t, v, UI, 0.0, t[-1])["centre_ui"], 0.5) < 1e-6


@pytest.mark.parametrize("weak_first", [True, False])
def test_eye_opening_takes_the_worst_levels(weak_first):
    # one weak one (0.12) and one weak zero (-0.15) among 0.2 levels, early or late in the run
    edges = jittered_edges(100, 0.2, 0.5)
    levels = [0.2 * (-1) ** k for k in range(edges.size + 1)]
    weak = (10, 11) if weak_first else (90, 91)
    for index in weak:
        levels[index] = 0.12 if levels[index] > 0 else -0.15
    t, v = nrz(edges, levels)
    assert eye_opening(t, v, UI, 0.0, t[-1])["height"] == pytest.approx(0.27, abs=1e-6)


def test_eye_opening_garbled_input():
    t, v = eye_case(0.2, 0.5)
    bad = v.copy()
    bad[200] = np.inf
    with pytest.raises(MeasureError):
        eye_opening(t, bad, UI, 0.0, t[-1])
    with pytest.raises(MeasureError):
        eye_opening(t, v, -UI, 0.0, t[-1])
    with pytest.raises(MeasureError):
        eye_opening(t, np.full(t.size, 0.2), UI, 0.0, t[-1])
    with pytest.raises(MeasureError):
        eye_opening(t[:-3], v, UI, 0.0, t[-4])


# ENERGY
def test_energy_constant_current():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.full(t.size, -1e-3)
    assert energy_pj_per_bit(t, current, 1.8, 10e-9, 90e-9, 1e9) == pytest.approx(1.8, rel=1e-9)
    assert energy_pj_per_bit(t, current, 1.8, 10e-9, 90e-9, 2e9) == pytest.approx(0.9, rel=1e-9)


def test_energy_square_wave():
    # 2 mA for the first 1 ns of every 2 ns, with 10 ps ramps
    t, current = nrz(np.arange(1, 80) * 1e-9, [-2e-3 * ((k + 1) % 2) for k in range(80)],
                     ramp=10e-12, step=1e-12)
    assert energy_pj_per_bit(t, current, 1.8, 10e-9, 50e-9, 1e9) == pytest.approx(1.8, rel=1e-6)
    assert energy_pj_per_bit(t, current, 1.8, 10.1e-9, 10.9e-9, 1e9) == pytest.approx(3.6, rel=1e-6)
    assert energy_pj_per_bit(t, current, 1.8, 11.1e-9, 12.5e-9, 1e9) == pytest.approx(
        1.8 * 2 * 0.5 / 1.4, rel=1e-6)


def test_energy_flipped_sign_fails():
    t = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(t.size, 1e-3), 1.8, 10e-9, 90e-9, 1e9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.zeros(t.size), 1.8, 10e-9, 90e-9, 1e9)


def test_energy_window_outside_data_fails():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.full(t.size, -1e-3)
    for start, stop in ((-1e-9, 50e-9), (50e-9, 101e-9), (200e-9, 300e-9), (60e-9, 50e-9)):
        with pytest.raises(MeasureError):
            energy_pj_per_bit(t, current, 1.8, start, stop, 1e9)


def test_energy_garbled_input():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.full(t.size, -1e-3)
    current[10] = np.nan
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, current, 1.8, 10e-9, 90e-9, 1e9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t[::-1], np.full(t.size, -1e-3), 1.8, 10e-9, 90e-9, 1e9)


# LOGIC SAMPLES
def logic_case():
    """500 MHz clock rising at 1, 3, 5 ns; data words change 0.5 ns after each rise."""
    words = [5, 10, 3, 0, 7, 6]
    rises = 1e-9 + 2e-9 * np.arange(len(words))
    clock_edges = np.sort(np.concatenate([rises, rises + 1e-9]))
    t, clock = nrz(clock_edges, [1.8 * (k % 2) for k in range(clock_edges.size + 1)])
    data_edges = rises + 0.5e-9
    signals = []
    for bit in range(3):
        levels = [1.8 * ((7 >> bit) & 1)] + [1.8 * ((word >> bit) & 1) for word in words]
        signals.append(np.interp(t, *nrz(data_edges, levels, end=t[-1] + 1e-12)))
    return t, clock, signals, rises, words


def test_sample_at_rising_edges():
    t, clock, signals, rises, words = logic_case()
    sampled = sample_at_edges(t, clock, signals, 0.9)
    assert crossings(t, clock, 0.9, +1) == pytest.approx(rises, abs=1e-15)
    # Each rise sees the word launched half a period before it
    assert list(sampled) == [7] + [word & 7 for word in [5, 10, 3, 0, 7]]


def test_sample_swapped_edge_caught():
    t, clock, signals, _, _ = logic_case()
    inverted = sample_at_edges(t, 1.8 - clock, signals, 0.9)
    rising = sample_at_edges(t, clock, signals, 0.9)
    assert list(inverted) != list(rising)
    assert list(inverted) == [word & 7 for word in [5, 10, 3, 0, 7, 6]]


def test_sample_bit_order():
    t, clock, signals, _, _ = logic_case()
    reversed_order = sample_at_edges(t, clock, signals[::-1], 0.9)
    assert list(reversed_order) == [7, 5, 2, 6, 0, 7]


def test_sample_garbled_input():
    t, clock, signals, _, _ = logic_case()
    with pytest.raises(MeasureError):
        sample_at_edges(t, clock, [signals[0][:-1]], 0.9)
    bad = signals[1].copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        sample_at_edges(t, clock, [bad], 0.9)
    with pytest.raises(MeasureError):
        sample_at_edges(t, clock, [], 0.9)
    with pytest.raises(MeasureError):
        sample_at_edges(t, np.zeros(t.size), signals, 0.9)


# FREQUENCY
def test_frequency_sine_and_square():
    t = np.arange(0.0, 200e-9, 5e-12)
    assert frequency_mhz(t, np.sin(2 * np.pi * 500e6 * t), 0.0, 10e-9) == pytest.approx(500, rel=1e-6)
    square = 1.8 * (np.sin(2 * np.pi * 125.125e6 * t) > 0.5)
    assert frequency_mhz(t, square, 0.9, 0.0) == pytest.approx(125.125, rel=1e-4)


def test_ppm_sign_and_scale():
    assert ppm(500.5, 500.0) == pytest.approx(1000.0)
    assert ppm(499.5, 500.0) == pytest.approx(-1000.0)
    t = np.arange(0.0, 400e-9, 2e-12)
    f = frequency_mhz(t, np.sin(2 * np.pi * 125e6 * (1 + 490e-6) * t), 0.0, 0.0)
    assert ppm(f, 125.0) == pytest.approx(490.0, abs=2.0)
    with pytest.raises(MeasureError):
        ppm(500.0, 0.0)


def test_frequency_garbled_input():
    t = np.arange(0.0, 20e-9, 5e-12)
    v = np.sin(2 * np.pi * 500e6 * t)
    with pytest.raises(MeasureError):
        frequency_mhz(t, v, 0.0, 19e-9)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        frequency_mhz(t, bad, 0.0, 0.0)
    with pytest.raises(MeasureError):
        frequency_mhz(t[:-1], v, 0.0, 0.0)
    with pytest.raises(MeasureError):
        frequency_mhz(t, v, 2.0, 0.0)


# AGREEMENT
def test_agreement_known_answers():
    assert agreement_pct(0.8, 1.0) == pytest.approx(20.0)
    assert agreement_pct(0.75, 0.6) == pytest.approx(25.0)
    assert agreement_pct(0.6, 0.6) == 0.0


def test_agreement_is_relative_to_the_reference():
    # Swapped arguments give a different answer, so the order is caught
    assert agreement_pct(1.0, 0.8) == pytest.approx(25.0)
    assert agreement_pct(0.8, 1.0) == pytest.approx(20.0)
    assert agreement_pct(0.9, 0.45) == pytest.approx(100.0)


@pytest.mark.parametrize("model, reference", [(0.8, 0.0), (0.8, -0.5), (float("nan"), 0.8),
                                              (0.8, float("inf")), (None, 0.8), ("0.8", 0.8),
                                              (True, 0.8)])
def test_agreement_garbled_input(model, reference):
    with pytest.raises(MeasureError):
        agreement_pct(model, reference)
