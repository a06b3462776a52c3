import pytest

from rx import spice
from rx.bench import reference, ring


# PIN
def test_pin_figures_from_a_known_operating_point():
    figures = reference.pin_figures("v(iref) = 8.254420e-01\ni(vreference) = 1.989830e-05\n")
    assert figures["delivered_ua"] == pytest.approx(19.8983, rel=1e-9)
    assert figures["pin_v"] == pytest.approx(0.825442, rel=1e-9)


@pytest.mark.parametrize("log", ["", "v(iref) = 8.25e-01\n", "i(vreference) = 2e-05\n",
                                 "v(iref) = 8.25e-01\ni(vreference) = nan\n",
                                 "v(iref) = garbled\ni(vreference) = 2e-05\n"])
def test_missing_or_garbled_operating_point_fails(log):
    with pytest.raises(spice.SimulationError):
        reference.pin_figures(log)


@pytest.mark.parametrize("pin, current", [(0.8, -2e-05), (-0.1, 2e-05), (0.8, 0.0), (0.8, 2e-02)])
def test_reversed_or_absurd_operating_point_fails(pin, current):
    with pytest.raises(spice.SimulationError):
        reference.pin_figures(f"v(iref) = {pin}\ni(vreference) = {current}\n")


def test_pin_deck_feeds_the_bias_from_the_mirror(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    monkeypatch.setattr(spice, "netlist_text", lambda: "* leaves")
    deck = reference.pin_deck(1.71)
    assert "vdd vdd 0 1.71" in deck
    assert "xbias iref vbn vbp_dac vdd vdd 0 bias" in deck
    assert "print v(iref) i(vreference)" in deck


# SOURCE
def test_source_puts_only_the_master_on_an_ideal_current():
    lines = reference.source_lines("board", "code_high")
    currents = [line for line in lines if line.split()[:1] and line.split()[0].startswith("i")]
    assert currents == ["ireference_master reference_gate 0 20u"]
    assert any(line.startswith("xreference_out reference_out reference_gate board board ") for line in lines)
    assert any(line.startswith("xreference_master reference_gate reference_gate code_high code_high ") for line in lines)
    assert "vreference reference_out iref 0" in lines


def test_ring_bench_feeds_the_bias_from_the_mirror():
    text = ring.bias_text(".subckt bias iref vbn vbp_dac en vdd vss\n.ends")
    assert "xreference_out reference_out reference_gate vbias vbias" in text
    assert not any(line.split()[:1] == ["iref"] for line in text.splitlines())
