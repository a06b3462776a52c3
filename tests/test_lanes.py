import numpy as np
import pytest

from rx import spice
from rx.bench import lane, lanes
from rx.bench import train as training
from rx.measure import compare, supply
from rx.measure.waveform import MeasureError
from test_lane_figures import RING_MHZ, synthetic_lane

CODES = {"band": 12, "fine": 199, "trims": [31] * 10}
CODES_B = {"band": 12, "fine": 199, "trims": [30] * 10}
VDD = 1.8


# SUPPLY RIPPLE
def test_ripple_of_a_known_sine():
    t = np.linspace(0.0, 100e-9, 20001)
    v = 1.79 + 0.004 * np.sin(2 * np.pi * 500e6 * t)
    ripple, mean = supply.ripple(t, v, 10e-9, 90e-9)
    assert ripple == pytest.approx(8e-3, rel=1e-3)
    assert mean == pytest.approx(1.79, abs=1e-5)


def test_ripple_reads_only_its_window():
    t = np.linspace(0.0, 100e-9, 1001)
    v = np.where(t < 50e-9, 1.80, 1.70)
    assert supply.ripple(t, v, 60e-9, 90e-9)[0] == pytest.approx(0.0, abs=1e-12)
    assert supply.ripple(t, v, 40e-9, 90e-9)[0] == pytest.approx(0.1, rel=1e-9)


def test_ripple_garbled_input():
    t = np.linspace(0.0, 100e-9, 1001)
    v = np.full(t.size, 1.8)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        supply.ripple(t, v, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        supply.ripple(t, np.full(t.size, 1.8), 90e-9, 10e-9)
    with pytest.raises(MeasureError):
        supply.ripple(t, np.full(t.size - 1, 1.8), 10e-9, 90e-9)


# BOTH LANES
def result(errors, bits):
    return compare.Result(errors=errors, bits_checked=bits, offset=0, first_error=None, slip=None,
                          errors_with_slip=errors)


@pytest.mark.parametrize("first, second", [((0, 127), (2, 120)), ((2, 120), (0, 127))])
def test_both_lanes_add_errors_and_take_the_fewer_bits(first, second):
    figures = lanes.both_lanes(result(*first), result(*second))
    assert figures == {"errors": 2, "bits_checked_min": 120}


def test_both_lanes_refuse_a_missing_result():
    with pytest.raises(lane.LaneError):
        lanes.both_lanes(result(0, 127), None)


def test_common_window_is_the_overlap_of_both_blocks():
    (sent_a, _), (sent_b, _) = lanes.transmissions()
    start, stop = lanes.common_window(sent_a, sent_b)
    assert start == pytest.approx(max(sent_a.prbs_start, sent_b.prbs_start))
    assert stop == pytest.approx(min(sent_a.prbs_stop, sent_b.prbs_stop))
    assert lanes.common_window(sent_b, sent_a) == (start, stop)


# TRANSMITTERS AND DECK
def test_lane_b_transmitter_has_its_own_names_rate_and_bits():
    (sent_a, stop_a), (sent_b, stop_b) = lanes.transmissions()
    assert sent_a.period == pytest.approx(1e-9 / 1.001)
    assert sent_b.period == pytest.approx(1e-9 / 0.999)
    assert sent_b.prbs_start - sent_a.prbs_start == pytest.approx(0.43e-9 + 13 * (sent_b.period - sent_a.period))
    assert sent_a.bits[13:140] != sent_b.bits[13:140]
    assert "Xchannel_b txp_b txn_b padp_b padn_b channel" in sent_b.text
    names_a = {line.split()[0] for line in sent_a.text.splitlines() if line[0] in "VRCX"}
    names_b = {line.split()[0] for line in sent_b.text.splitlines() if line[0] in "VRCX"}
    assert names_a.isdisjoint(names_b)
    assert "padp_b" not in sent_a.text


def test_deck_feeds_the_ip_through_the_package():
    (sent_a, _), (sent_b, _) = lanes.transmissions()
    deck = lanes.deck(CODES, CODES_B, sent_a, sent_b, 150e-9, VDD)
    assert "rpackage board package 0.5" in deck and "lpackage package vdd_ip 1n" in deck
    assert "clk_r vdd_ip 0 rx_lane2" in deck
    assert "rtrim_b0 trim_b0 0 1" in deck and "rtrim_b5 trim_b5 0 1" in deck
    assert "rtrim0 trim0 code_high 1" in deck
    assert "xreference_out reference_out reference_gate board board" in deck
    assert "vreference reference_out iref 0" in deck
    assert ".option klu vntol=1e-5 rshunt=1e12" in deck
    assert not any(line.split()[:1] == ["iref"] for line in deck.splitlines())


@pytest.fixture
def canned(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "supply", lambda: VDD)
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES))
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    decks = []

    def run(deck, folder, name, timeout):
        decks.append((deck, timeout))
        (sent_a, stop_a), (sent_b, stop_b) = lanes.transmissions()
        stop = max(stop_a, stop_b)
        columns = []
        for suffix, sent in (("a", sent_a), ("b", sent_b)):
            (folder / suffix).mkdir(exist_ok=True)
            synthetic_lane(folder / suffix, stop, sent, VDD)
            columns.append(np.loadtxt(folder / suffix / "lane.txt"))
        a, b = columns
        t = a[:, 0]
        ripple = 1.79 + 0.005 * np.sin(2 * np.pi * 250e6 * t)
        table = np.column_stack([t, a[:, 1:12], b[:, 2:12], a[:, 12:14], b[:, 12:14], ripple,
                                 np.full(t.size, -8e-3), np.full(t.size, -20e-6)])
        np.savetxt(folder / "lanes.txt", table)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_lanes_figures_from_a_known_waveform(canned, tmp_path, capsys):
    figures = lanes.lanes(tmp_path, CODES, CODES_B)
    assert (figures["errors"], figures["bits_checked_min"]) == (0, 127)
    assert figures["errors_a"] == figures["errors_b"] == 0
    assert figures["eye_width_a_ui"] == pytest.approx(0.9, abs=0.002)
    assert figures["eye_width_b_ui"] == pytest.approx(0.9, abs=0.002)
    assert figures["ring_mhz"] == pytest.approx(RING_MHZ, rel=1e-6)
    # two lanes' bits in the same time, so half the energy a bit of one lane
    rate = 1.001e9 + 0.999e9
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * 8.02e-3 / rate * 1e12, rel=1e-4)
    assert figures["supply_ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["supply_drop_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["offset_a_ppm"] > 0 > figures["offset_b_ppm"]
    printed = "\n" + capsys.readouterr().out
    for name in ("errors", "bits_checked_min", "eye_width_a_ui", "eye_width_b_ui", "energy_pj_per_bit",
                 "supply_ripple_mv", "cpu_s"):
        assert f"\n{name} = " in printed
    assert canned[0][1] == lanes.LANES_TIMEOUT


def test_lanes_refuse_a_transient_start(canned, monkeypatch, tmp_path):
    canned_run = spice.run

    def run(deck, folder, name, timeout):
        canned_run(deck, folder, name, timeout)
        return "Warning: source stepping failed\nNote: Transient op started\n"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(lane.LaneError):
        lanes.lanes(tmp_path, CODES, CODES_B)


def test_lanes_refuse_bad_trims_before_simulating(canned, tmp_path):
    with pytest.raises(lane.LaneError):
        lanes.lanes(tmp_path, CODES, {"trims": [64] * 10})
    with pytest.raises(lane.LaneError):
        lanes.lanes(tmp_path, CODES, {"trims": [31] * 9})
    assert canned == []


def test_garbled_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES))
    monkeypatch.setattr(spice, "header_text", lambda: "* header")

    def run(deck, folder, name, timeout):
        (folder / "lanes.txt").write_text("0 1 2\n1e-9 nan 3\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        lanes.lanes(tmp_path, CODES, CODES_B)


# TRAINING
MODEL = {"table_mhz": np.full((16, 512), 500.0), "offsets_mv": [0.0] * 10, "trim_step_mv": 2.0, "eye_width_ui": 0.9}
TRAINED = {"band": 8, "fine": 266, "trims": [31] * 10, "cal_fail": [0] * 10, "trims_b": [30] * 10,
           "cal_fail_b": [0] * 10}


def stand_in(monkeypatch, trained):
    monkeypatch.setattr(lanes.model_bench, "run", lambda folder, **options: MODEL)
    calls = []

    def train(*args, **options):
        calls.append(options)
        return trained
    monkeypatch.setattr(training, "train", train)
    return calls


def test_training_gives_each_lane_its_trims(monkeypatch, tmp_path):
    calls = stand_in(monkeypatch, TRAINED)
    codes_a, codes_b = lanes.train_on_model(tmp_path)
    assert codes_a == {"band": 8, "fine": 266, "trims": [31] * 10}
    assert codes_b == {"band": 8, "fine": 266, "trims": [30] * 10}
    assert calls == [{"offsets_b_mv": None}]


@pytest.mark.parametrize("missing", ["trims_b", "cal_fail_b", "trims"])
def test_training_without_a_lane_fails_plainly(monkeypatch, tmp_path, missing):
    stand_in(monkeypatch, {key: value for key, value in TRAINED.items() if key != missing})
    with pytest.raises(lane.LaneError, match=missing):
        lanes.train_on_model(tmp_path)


@pytest.mark.parametrize("key", ["cal_fail", "cal_fail_b"])
def test_failed_calibration_of_either_lane_stops(monkeypatch, tmp_path, key):
    stand_in(monkeypatch, {**TRAINED, key: [0] * 9 + [1]})
    with pytest.raises(lane.LaneError, match="sampler 9"):
        lanes.train_on_model(tmp_path)
