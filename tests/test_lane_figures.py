import numpy as np
import pytest

from rx import spice
from rx.bench import lane

RING_MHZ = 500.0 * (1 - 400e-6)
LATENCY = 2.3e-9
STEP = 10e-12


def _nrz(times, edges, levels, ramp=20e-12):
    """levels[0] before the first edge, levels[k] after edge k - 1, linear ramps centred on edges."""
    points, values = [0.0], [levels[0]]
    for edge, before, after in zip(edges, levels, levels[1:]):
        points += [edge - ramp / 2, edge + ramp / 2]
        values += [before, after]
    return np.interp(times, points, values)


def synthetic_lane(folder, stop, sent, vdd, ring_mhz=RING_MHZ):
    """A lane waveform with a known ring frequency, eye and supply current, as lane.txt."""
    t = np.arange(0.0, stop, STEP)
    period = 1e-6 / ring_mhz
    rises = np.arange(2e-9, stop, period)
    clock_edges = np.sort(np.concatenate([rises, rises + period / 2]))
    clock = vdd * _nrz(t, clock_edges, [k % 2 for k in range(clock_edges.size + 1)])

    # ideal samples of the sent bits, ten a ring period, handed on one period and a half later
    def bit_at(times):
        index = np.floor((times - LATENCY - sent.starts[0]) / sent.period).astype(int)
        inside = (index >= 0) & (index < len(sent.bits))
        return np.where(inside, np.asarray(sent.bits)[np.clip(index, 0, len(sent.bits) - 1)], 0)

    sample_times = rises[:, None] + np.arange(10)[None, :] * period / 10
    samples = bit_at(sample_times)
    change = rises + 1.5 * period
    d = [vdd * _nrz(t, change, np.concatenate([[0], samples[:, k]])) for k in range(10)]

    # CTLE output edges alternately 0.05 UI late and early, so the eye is 0.9 UI
    edges = [start for start, before, after in zip(sent.starts[1:], sent.bits, sent.bits[1:]) if before != after]
    edges = np.array(edges) + LATENCY + 0.05 * sent.period * (-1) ** np.arange(len(edges))
    levels = [1 if sent.bits[0] else -1]
    for _ in edges:
        levels.append(-levels[-1])
    vdiff = 0.2 * _nrz(t, edges, levels)
    columns = [clock] + d + [1.2 + vdiff / 2, 1.2 - vdiff / 2, np.full(t.size, -5e-3), np.full(t.size, -20e-6)]
    np.savetxt(folder / "lane.txt", np.column_stack([t] + columns))


@pytest.fixture
def canned(monkeypatch, tmp_path, request):
    ring_mhz = getattr(request, "param", RING_MHZ)
    monkeypatch.setattr(spice, "supply", lambda: 1.8)
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES))
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    decks = []

    def run(deck, folder, name, timeout):
        decks.append((deck, timeout))
        sent, stop = lane.transmission()
        synthetic_lane(folder, stop, sent, 1.8, ring_mhz)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_lane_figures_from_a_known_waveform(canned, tmp_path, capsys):
    figures = lane.lane(tmp_path, {"band": 12, "fine": 199, "trims": [31] * 10}, 0.99)
    assert (figures["errors"], figures["bits_checked"]) == (0, 127)
    assert figures["ring_mhz"] == pytest.approx(RING_MHZ, rel=1e-6)
    assert figures["ring_error_ppm"] == pytest.approx(400, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(0.9, abs=0.002)
    # the model's 0.99 UI against the lane's 0.9 UI, in percent of the lane's
    assert figures["eye_agreement_pct"] == pytest.approx(10, abs=0.3)
    assert figures["energy_pj_per_bit"] == pytest.approx(1.8 * 5.02e-3 / 1.001e9 * 1e12, rel=1e-6)
    assert figures["offset_ppm"] == pytest.approx(1e6 * (1.001e9 / (2e6 * RING_MHZ) - 1), rel=1e-4)
    printed = capsys.readouterr().out
    for name in ("errors", "bits_checked", "eye_width_ui", "eye_agreement_pct", "ring_error_ppm",
                 "energy_pj_per_bit", "cpu_s_per_bit"):
        assert f"\n{name} = " in "\n" + printed
    deck, timeout = canned[0]
    assert timeout == lane.LANE_TIMEOUT


@pytest.mark.parametrize("canned", [500.0 * (1 + 300e-6)], indirect=True)
def test_ring_error_is_a_magnitude(canned, tmp_path):
    figures = lane.lane(tmp_path, {"band": 12, "fine": 199, "trims": [31] * 10}, 0.9)
    assert figures["ring_error_ppm"] == pytest.approx(300, abs=1)


def test_lane_refuses_bad_codes_before_simulating(canned, tmp_path):
    with pytest.raises(lane.LaneError):
        lane.lane(tmp_path, {"band": 12, "fine": 600, "trims": [31] * 10}, 0.9)
    with pytest.raises(lane.LaneError):
        lane.lane(tmp_path, {"band": 12, "fine": 199, "trims": [31] * 10}, 1.4)
    assert canned == []


def test_garbled_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES))
    monkeypatch.setattr(spice, "header_text", lambda: "* header")

    def run(deck, folder, name, timeout):
        (folder / "lane.txt").write_text("0 1 2\n1e-9 nan 3\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        lane.lane(tmp_path, {"band": 12, "fine": 199, "trims": [31] * 10}, 0.9)
