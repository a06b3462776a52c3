import numpy as np
import pytest

from rx import channel, spice


@pytest.fixture(scope="module")
def simulated_s21(tmp_path_factory):
    return channel.s21_ngspice(tmp_path_factory.mktemp("channel_ac"))


@pytest.fixture(scope="module")
def simulated_pulse(tmp_path_factory):
    return channel.pulse_ngspice(tmp_path_factory.mktemp("channel_tran"))


# CHANNEL
def _tokens(text):
    return [token for line in text.splitlines() for token in line.split()]


def test_deck_matches_model():
    # Values are compared to 1e-5 so that a last-digit change in the fit is not a failure.
    deck = _tokens(channel.DECK.read_text())
    model = _tokens(channel.deck_text())
    assert len(deck) == len(model), "run python3 -m rx.channel --write bench/channel.spice"
    for ours, theirs in zip(deck, model):
        try:
            assert float(ours) == pytest.approx(float(theirs), rel=1e-5)
        except ValueError:
            assert ours == theirs


def test_loss_at_500mhz(simulated_s21):
    frequency, s21 = simulated_s21
    index = np.argmin(np.abs(frequency - 500e6))
    assert frequency[index] == pytest.approx(500e6)
    assert channel.loss_db(s21[index]) == pytest.approx(14.0, abs=0.5)


def test_loss_rises_with_frequency(simulated_s21):
    frequency, s21 = simulated_s21
    loss = channel.loss_db(s21[(frequency > 0) & (frequency <= 3e9)])
    assert np.all(np.diff(loss) > 0)
    assert channel.loss_db(s21[0]) == pytest.approx(20 * np.log10(1 + channel.LENGTH * channel.RESISTANCE_DC / 100), abs=0.01)


def test_ngspice_matches_abcd(simulated_s21):
    frequency, s21 = simulated_s21
    band = (frequency > 0) & (frequency <= 3e9)
    model = channel.s21_model(frequency[band])
    assert np.max(np.abs(channel.loss_db(s21[band]) - channel.loss_db(model))) < 0.05
    assert np.max(np.abs(np.angle(s21[band] / model))) < 0.01


def test_ladder_close_to_distributed_line():
    frequency = np.linspace(10e6, 2e9, 200)
    ladder = channel.s21_model(frequency)
    line = channel.s21_line(frequency)
    assert np.max(np.abs(channel.loss_db(ladder) - channel.loss_db(line))) < 0.7
    assert np.max(np.abs(np.angle(ladder / line))) < 0.15


def test_branches_follow_skin_and_dielectric_laws():
    values = channel.design()
    length = channel.LENGTH / channel.SECTIONS
    k = channel.skin_coefficient()
    for frequency in (50e6, 500e6, 2e9):
        resistance = values.series(frequency).real / length
        assert resistance == pytest.approx(channel.RESISTANCE_DC + k * np.sqrt(frequency), rel=0.05)
        conductance = values.shunt(frequency).real / length
        expected = 2 * np.pi * frequency * channel.CAPACITANCE * channel.LOSS_TANGENT
        assert conductance == pytest.approx(expected, rel=0.15)


def test_pulse_matches_s21_ifft(simulated_s21, simulated_pulse):
    frequency, s21 = simulated_s21
    time, pulse = simulated_pulse
    predicted = channel.pulse_from_s21(frequency, s21, time)
    peak = pulse.max()
    assert 0.2 < peak < 0.6
    # Launch at 1 ns, 1.32 ns of line, one UI of pulse
    assert 2.3e-9 < time[np.argmax(pulse)] < 4.0e-9
    assert np.max(np.abs(pulse - predicted)) < 0.03 * peak


# MEASUREMENT
def _delay_line(gain=0.5, delay=2e-9):
    frequency = np.arange(0, 2001) * 10e6
    return frequency, gain * np.exp(-2j * np.pi * frequency * delay)


def test_ifft_of_known_delay():
    frequency, s21 = _delay_line()
    time = np.arange(0, 8e-9, 1e-12)
    pulse = channel.pulse_from_s21(frequency, s21, time, edge=100e-12, start=1e-9)
    assert pulse.max() == pytest.approx(0.5, rel=0.01)
    high = time[pulse > 0.25]
    # 50% points at start + half an edge + delay, and one UI later
    assert high[0] == pytest.approx(3.05e-9, abs=5e-12)
    assert high[-1] == pytest.approx(4.05e-9, abs=5e-12)


def test_ifft_rejects_grid_without_dc():
    frequency, s21 = _delay_line()
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(frequency[1:], s21[1:], np.linspace(0, 1e-8, 10))


def test_loss_db_known_values():
    assert channel.loss_db(0.1) == pytest.approx(20.0)
    assert channel.loss_db(np.array([1.0, 0.5j]))[1] == pytest.approx(6.0206, abs=1e-3)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "DECK", tmp_path / "none.spice")
    with pytest.raises(spice.SimulationError):
        channel.s21_ngspice(tmp_path, step=100e6, stop=1e9)


def test_short_waveform_fails(tmp_path, monkeypatch):
    def truncated(path, columns):
        time = np.linspace(0, 1e-9, 10)
        return time, [np.zeros_like(time)]
    monkeypatch.setattr(spice, "read_table", truncated)
    with pytest.raises(channel.ChannelError):
        channel.pulse_ngspice(tmp_path, stop=2e-9)
