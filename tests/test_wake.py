import numpy as np
import pytest

from rx import spice
from rx.bench import wake
from rx.measure.waveform import MeasureError

WAIT = 10e-6


def settling(run=1.286, start=1.80, tau=1.2e-3, stop=10.3e-6):
    """Common mode returning from start to run with time constant tau after the wake."""
    t = np.linspace(0.0, stop, 2001)
    after = np.clip(t - wake.WAKE_AT, 0.0, None)
    return t, run + (start - run) * np.exp(-after / tau)


# BIAS WAIT
def test_bias_wait_of_the_logic_is_10_us():
    assert wake.bias_wait(wake.BRINGUP.read_text()) == pytest.approx(10e-6)


@pytest.mark.parametrize("text", ["", "parameter int BIAS_CYCLES = x,",
                                  "parameter int BIAS_CYCLES = 5,\nparameter int BIAS_CYCLES = 6,",
                                  "parameter int BIAS_CYCLES = 0,"])
def test_bias_wait_refuses_garbled_logic(text):
    with pytest.raises(wake.WakeError):
        wake.bias_wait(text)


# FIGURES
def test_wake_figures_known_answer():
    t, common = settling()
    figures = wake.wake_figures(t, common, 1.286, wake.WAKE_AT, WAIT)
    expected = 0.514 * np.exp(-WAIT / 1.2e-3) * 1e3
    assert figures["wake_common_error_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["pd_common_v"] == pytest.approx(1.80)
    assert figures["run_common_v"] == pytest.approx(1.286)
    assert figures["bias_wait_us"] == pytest.approx(10.0)


@pytest.mark.parametrize("start", [1.80, 0.80])
def test_wake_figures_read_an_error_from_above_or_below(start):
    t, common = settling(start=start, tau=2e-6)
    figures = wake.wake_figures(t, common, 1.286, wake.WAKE_AT, WAIT)
    assert figures["wake_common_error_mv"] == pytest.approx(abs(start - 1.286) * np.exp(-5) * 1e3, rel=1e-3)


def test_wake_figures_refuse_a_short_or_garbled_run():
    t, common = settling(stop=9e-6)
    with pytest.raises(MeasureError):
        wake.wake_figures(t, common, 1.286, wake.WAKE_AT, WAIT)
    t, common = settling()
    common[5] = np.nan
    with pytest.raises(MeasureError):
        wake.wake_figures(t, common, 1.286, wake.WAKE_AT, WAIT)
    with pytest.raises(MeasureError):
        wake.wake_figures(t, settling()[1], float("nan"), wake.WAKE_AT, WAIT)


# BENCH
def canned(monkeypatch, tmp_path, common, log="common = 1.286\n"):
    monkeypatch.setattr(spice, "netlist_text", lambda: ".subckt rx_term padp vdd\nXD1 padp vdd sky130_fd_pr__diode_pd2nw_05v5\n"
                        ".ends\n.subckt bias a\n.ends\n.subckt ctle_stage a\n.ends\n")
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")

    def run(deck, folder, name, timeout):
        if name == "wake":
            if isinstance(common, str):
                (folder / "wake.txt").write_text(common)
            else:
                np.savetxt(folder / "wake.txt", np.column_stack(common))
        return log

    monkeypatch.setattr(spice, "run", run)


def test_bench_meets_and_writes_its_report(monkeypatch, tmp_path, capsys):
    canned(monkeypatch, tmp_path, settling(start=1.290))
    report = tmp_path / "report" / "ss.txt"
    assert wake.main(["--output", str(report)]) == 0
    text = report.read_text()
    assert "wake_common_error_mv = " in text and "met" in text
    assert "wake_common_error_mv = " in capsys.readouterr().out


def test_bench_fails_a_missed_figure(monkeypatch, tmp_path):
    canned(monkeypatch, tmp_path, settling(start=1.80))
    report = tmp_path / "ss.txt"
    assert wake.main(["--output", str(report)]) == 1
    assert "missed" in report.read_text()


@pytest.mark.parametrize("common, log", [("0 1\n1e-9 nan\n", "common = 1.286\n"), (None, "no value\n")])
def test_bench_fails_a_garbled_or_missing_input(monkeypatch, tmp_path, common, log):
    canned(monkeypatch, tmp_path, settling() if common is None else common, log)
    report = tmp_path / "ss.txt"
    assert wake.main(["--output", str(report)]) == 1
    assert "FAIL" in report.read_text()


def test_decks_wake_bias_and_lane_together():
    netlist = ".subckt rx_term padp vdd\nXD1 padp vdd sky130_fd_pr__diode_pd2nw_05v5\n.ends"
    deck = wake.wake_deck(1.71, netlist, 10.3e-6)
    assert "vwake wake 0 pwl(0 0 100n 0 100.1n 1.71)" in deck
    assert "xterm padp padn vcm wake vdd 0 rx_term" in deck and "xbias iref vbn vbp_dac wake vdd 0 bias" in deck
    assert "xctle padp padn outp outn vbn cal_en wake vdd 0 ctle" in deck and "rcal cal_en 0 1" in deck
    assert "ctxp txp_drive padp 100n" in deck and "vesd_xd1 padp esd_xd1 0" in deck
    assert "tran 1e-09 1.03e-05 0 1e-08" in deck
    assert "vwake wake 0 1.71" in wake.run_deck(1.71, netlist)
