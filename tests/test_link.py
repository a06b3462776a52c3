import numpy as np
import pytest

from rx.model import link, window

PHASES_PS = np.arange(10) * 200.0


def rc_response(amplitude=0.4, tau=150e-12, low=-0.2, span=20e-9):
    time = np.arange(0.0, span, 5e-12)
    return link.StepResponse(time, amplitude * (1 - np.exp(-time / tau)), low)


def ideal_response(amplitude=1.0, low=-0.5, span=5e-9):
    time = np.arange(0.0, span, 5e-12)
    return link.StepResponse(time, np.full(time.size, amplitude), low)


# WINDOW RULE
@pytest.mark.parametrize("ppm", [2000, -2000, 0])
@pytest.mark.parametrize("seed", [1, 2])
def test_recover_matches_window_rule(ppm, seed):
    bits = window.random_bits(3000, seed)
    samples = window.sample_stream(bits, ppm=ppm, jitter_ui=0.12, seed=seed, phase=1.7)
    expected, flags = window.recover(samples)
    got, got_flags, positions = link.recover(samples)
    assert list(got) == expected
    assert got_flags == flags
    assert flags > 0  # the jitter reaches the flagged rows
    assert all(samples[p] == b for p, b in zip(positions, got))


def test_recover_reads_lone_bit():
    samples = [0] * 10 + [1] * 5 + [0] * 10
    bits, flags, positions = link.recover(samples)
    assert list(bits) == [0, 0, 1, 0, 0]
    assert flags == 0
    assert 10 <= positions[2] <= 14


def test_recover_rejects_garbled_samples():
    with pytest.raises(link.LinkError):
        link.recover([0, 1, 2, 0, 1, 0, 1])
    with pytest.raises(link.LinkError):
        link.recover([0, 1, 0])


# STEP RESPONSE
def _record(rise_amplitude=0.4, fall_amplitude=0.4, low=-0.2, tau=150e-12, rise=3e-9, hold=15e-9):
    time = np.arange(0.0, rise + 2 * hold, 2e-12)
    up = np.where(time >= rise, rise_amplitude * (1 - np.exp(-(time - rise) / tau)), 0.0)
    down = np.where(time >= rise + hold, fall_amplitude * (1 - np.exp(-(time - rise - hold) / tau)), 0.0)
    return time, low + up - down, rise, rise + hold


def test_step_from_edges_known_answer():
    time, wave, rise, fall = _record()
    response = link.step_from_edges(time, wave, rise, fall)
    assert response.settled == pytest.approx(0.4, rel=1e-3)
    assert response.low == pytest.approx(-0.2, abs=1e-3)
    assert np.interp(150e-12, response.time, response.step) == pytest.approx(0.4 * (1 - np.exp(-1)), rel=0.02)
    assert np.all(response.step[response.time < 0] == 0)


def test_step_from_edges_averages_rise_and_fall():
    time, wave, rise, fall = _record(rise_amplitude=0.5, fall_amplitude=0.3)
    assert link.step_from_edges(time, wave, rise, fall).settled == pytest.approx(0.4, rel=0.01)
    time, wave, rise, fall = _record(rise_amplitude=0.3, fall_amplitude=0.5)
    assert link.step_from_edges(time, wave, rise, fall).settled == pytest.approx(0.4, rel=0.01)


def test_step_from_edges_passes_over_repeated_times():
    time, wave, rise, fall = _record()
    time = np.insert(time, 4000, time[4000])
    wave = np.insert(wave, 4000, wave[4000])
    assert link.step_from_edges(time, wave, rise, fall).settled == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(link.LinkError):
        link.step_from_edges(time[::-1], wave[::-1], rise, fall)


def test_step_from_edges_rejects_inverted_and_garbled():
    time, wave, rise, fall = _record()
    with pytest.raises(link.LinkError):
        link.step_from_edges(time, -wave, rise, fall)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(link.LinkError):
        link.step_from_edges(time, broken, rise, fall)
    with pytest.raises(link.LinkError):
        link.step_from_edges(time[: time.size // 2], wave[: time.size // 2], rise, fall)


# SUPERPOSITION
def test_waveform_of_lone_bit():
    response = ideal_response()
    bits = [0, 0, 1, 0, 0]
    starts = np.arange(5) * 1e-9
    times = np.array([0.5, 1.5, 2.5, 3.5, 4.5]) * 1e-9
    assert np.allclose(link.waveform(response, bits, starts, times), [-0.5, -0.5, 0.5, -0.5, -0.5])


def test_waveform_of_long_run_beyond_span():
    response = ideal_response(span=3e-9)
    bits = [1] * 40 + [0] * 40
    starts = np.arange(80) * 1e-9
    times = np.array([30.5, 39.5, 40.5, 79.5]) * 1e-9
    assert np.allclose(link.waveform(response, bits, starts, times), [0.5, 0.5, -0.5, -0.5])


def test_waveform_tail_approximation_is_close():
    time = np.arange(0.0, 30e-9, 5e-12)
    step = 0.3 * (1 - np.exp(-time / 150e-12)) + 0.1 * (1 - np.exp(-time / 8e-9))
    response = link.StepResponse(time, step, -0.2)
    bits = np.random.default_rng(1).integers(0, 2, 2000)
    starts = link.launch_times(bits, 2000, 0.03, 2)
    times = np.linspace(0, 1.9e-6, 20000)
    fast = link.waveform(response, bits, starts, times)
    exact = link.waveform(response, bits, starts, times, exact_lags=1000)
    assert np.max(np.abs(fast - exact)) < 2e-3


def test_launch_times_sign_of_ppm():
    fast = link.launch_times([0] * 1001, ppm=2000)
    slow = link.launch_times([0] * 1001, ppm=-2000)
    assert fast[-1] == pytest.approx(1000e-9 / 1.002)
    assert slow[-1] == pytest.approx(1000e-9 / 0.998)


def test_sample_times_follow_phases():
    times = link.sample_times(20, 500.0, PHASES_PS)
    assert times[1] == pytest.approx(200e-12)
    assert times[10] == pytest.approx(2e-9)
    with pytest.raises(link.LinkError):
        link.sample_times(20, 500.0, PHASES_PS[::-1])
    with pytest.raises(link.LinkError):
        link.sample_times(20, 500.0, PHASES_PS[:9])


# COMPARISON
def _sent(count=3000, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.int8)


def test_count_errors_finds_planted_errors():
    sent = _sent()
    for places in ([500, 2500], [2500, 500]):
        got = sent[7:].copy()
        for p in places:
            got[p] ^= 1
        offset = link.align(got, sent)
        assert offset == 7
        errors, compared, where = link.count_errors(got, sent, offset)
        assert errors == 2
        assert sorted(where) == sorted(places)
        assert compared == got.size - link.TRAINING_BITS


def test_count_errors_counts_a_slip_once():
    sent = _sent()
    got = np.delete(sent, 1200)
    errors, compared, _ = link.count_errors(got, sent, link.align(got, sent))
    assert 1 <= errors <= 2
    got = np.insert(sent, 1200, 1 - sent[1200])
    errors, _, _ = link.count_errors(got, sent, link.align(got, sent))
    assert 1 <= errors <= 2


def test_align_rejects_foreign_bits():
    with pytest.raises(link.LinkError):
        link.align(_sent(seed=6), _sent(seed=5))


# LINK RUN
def test_clean_link_has_no_errors_and_wide_margin():
    result = link.simulate(rc_response(), 500.0, PHASES_PS, np.zeros(10), 2000, bit_count=20000)
    assert result.errors == 0
    assert result.bits >= 20000
    # samples 200 ps apart and edges moved by 0.03 UI rms: about 0.2 UI from the nearest edge
    assert 0.1 < result.margin_ui < 0.4


def test_closed_eye_gives_errors():
    slow = rc_response(tau=2.5e-9, span=30e-9)
    result = link.simulate(slow, 500.0, PHASES_PS, np.full(10, 0.02), -2000, bit_count=20000, margin=False)
    assert result.errors > 100


def test_offset_beyond_swing_fails():
    with pytest.raises(link.LinkError):
        link.simulate(rc_response(), 500.0, PHASES_PS, np.full(10, 0.5), 2000, bit_count=5000)


def test_link_rejects_wrong_offsets():
    with pytest.raises(link.LinkError):
        link.simulate(rc_response(), 500.0, PHASES_PS, np.zeros(9), 2000, bit_count=5000)


def test_error_count_searches_only_up_to_the_next_error(monkeypatch):
    # One error every 100 bits: a search of the whole rest of the stream after each error would read
    # about errors x bits / 2 samples, a chunked one about bits + errors x chunk
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 2, 20_000).astype(np.int8)
    recovered = sent.copy()
    recovered[200::100] ^= 1
    read = []
    original = link.np.flatnonzero

    def counting(values):
        read.append(np.size(values))
        return original(values)

    monkeypatch.setattr(link.np, "flatnonzero", counting)
    errors, _, _, complete = link.count_errors_until(recovered, sent, 0, skip=0, chunk=64)
    assert errors == 198 and complete
    assert sum(read) < 2 * sent.size
    read.clear()
    link.count_errors_until(recovered, sent, 0, skip=0, chunk=sent.size)
    assert sum(read) > 20 * sent.size
