import numpy as np
import pytest

from rx import spice
from rx.model import channel


@pytest.fixture(scope="module")
def simulated_s21(tmp_path_factory):
    return channel.s21_ngspice(tmp_path_factory.mktemp("channel_ac"), impedance=True)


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
    assert len(deck) == len(model), "run python3 -m rx.model.channel --write bench/channel.spice"
    for ours, theirs in zip(deck, model):
        try:
            assert float(ours) == pytest.approx(float(theirs), rel=1e-5)
        except ValueError:
            assert ours == theirs


def test_deck_is_short():
    assert channel.count_elements(channel.DECK.read_text()) <= 130


def test_loss_at_500mhz(simulated_s21):
    frequency, s21, _ = simulated_s21
    index = np.argmin(np.abs(frequency - 500e6))
    assert frequency[index] == pytest.approx(500e6)
    assert channel.loss_db(s21[index]) == pytest.approx(14.0, abs=0.1)


def test_loss_rises_with_frequency(simulated_s21):
    frequency, s21, _ = simulated_s21
    loss = channel.loss_db(s21[(frequency > 0) & (frequency <= 3e9)])
    assert np.all(np.diff(loss) > 0)
    # no DC resistance in the sections
    assert channel.loss_db(s21[0]) == pytest.approx(0.0, abs=0.01)


def test_ngspice_matches_abcd(simulated_s21):
    frequency, s21, _ = simulated_s21
    band = (frequency > 0) & (frequency <= 3e9)
    model = channel.s21_model(frequency[band])
    assert np.max(np.abs(channel.loss_db(s21[band]) - channel.loss_db(model))) < 0.05
    assert np.max(np.abs(np.angle(s21[band] / model))) < 0.01


def test_port_impedances_near_50_ohm(simulated_s21):
    frequency, _, impedance = simulated_s21
    band = (frequency >= 10e6) & (frequency <= 2e9)
    assert np.all(np.abs(np.abs(impedance[band]) / 50 - 1) < 0.10)
    near, far = channel.port_impedances(frequency[band])
    assert np.allclose(near, impedance[band], rtol=0.01)
    assert np.all(np.abs(np.abs(far) / 50 - 1) < 0.10)


def test_line_impedance_near_50_ohm():
    frequency = np.logspace(7, np.log10(2e9), 60)
    magnitude = np.abs(channel.characteristic_impedance(frequency))
    assert np.all(np.abs(magnitude / 50 - 1) < 0.10)
    # the per-unit-length values of the 20 cm ladder this one replaced gave 170 ohm at 10 MHz
    z, y = 20 + 0.0497 * np.sqrt(10e6) * (1 + 1j) + 2j * np.pi * 10e6 * 330e-9, 2j * np.pi * 10e6 * 132e-12
    assert abs(np.sqrt(z / y)) > 1.1 * 50


def test_sections_follow_line():
    values = channel.design()
    frequency = np.linspace(10e6, 2e9, 200)
    shift = np.exp(2j * np.pi * frequency * (values.delay_removed - channel.DELAY))
    line = channel.s21_reference(frequency) * shift
    model = channel.s21_model(frequency)
    error = np.abs(channel.loss_db(model) - channel.loss_db(line))
    # the fit gives way above 1.2 GHz, where the line has lost more than 25 dB
    assert np.max(error[frequency <= 1.2e9]) < 0.5
    assert np.max(error) < 3.5
    assert np.max(np.abs(np.angle(model / line))) < 0.3


def test_sections_are_constant_resistance():
    values = channel.design()
    frequency = np.array([1e5, 10e6, 500e6, 2e9])
    assert np.allclose(values.shunt(frequency) * 50 ** 2, values.bridge(frequency), rtol=1e-9)
    section = channel.section_abcd(frequency, values)
    a, b, c, d = section
    assert np.allclose((a * 50 + b) / (c * 50 + d), 50, rtol=1e-9)
    assert np.allclose(channel._s21(section), 1 / (1 + values.bridge(frequency) / 50), rtol=1e-9)


def test_line_follows_skin_and_dielectric_laws():
    # Resistance grows as sqrt(f) once the skin depth is well inside the copper
    low, high = channel.internal_impedance(np.array([1e9, 4e9])).real
    assert high / low == pytest.approx(2.0, rel=0.02)
    assert channel.internal_impedance(1e3).real == pytest.approx(channel.resistance_dc(), rel=1e-3)
    eps = channel.permittivity(1e9)
    assert eps.real == pytest.approx(channel.PERMITTIVITY)
    assert -eps.imag / eps.real == pytest.approx(channel.LOSS_TANGENT)
    # permittivity falls with frequency, as a causal dielectric's must
    assert channel.permittivity(10e6).real > channel.permittivity(2e9).real


def test_pulse_matches_s21_ifft(simulated_s21, simulated_pulse):
    frequency, s21, _ = simulated_s21
    time, pulse = simulated_pulse
    predicted = channel.pulse_from_s21(frequency, s21, time)
    peak = pulse.max()
    assert 0.2 < peak < 0.6
    # Launch at 1 ns, about 1.3 ns of sections and T line, one UI of pulse
    assert 2.3e-9 < time[np.argmax(pulse)] < 4.5e-9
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


def test_count_elements_expands_instances():
    text = (".subckt top a b\nR1 a b 1\nX1 a b leaf\nX2 a b leaf\n.ends top\n"
            ".subckt leaf a b\nC1 a b 1\nL1 a b 1\n.ends leaf\n")
    assert channel.count_elements(text, "top") == 5
    with pytest.raises(channel.ChannelError):
        channel.count_elements(text, "channel")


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
