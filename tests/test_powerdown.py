import numpy as np
import pytest

from rx import spice
from rx.bench import lane, powerdown
from rx.measure import supply
from rx.measure.waveform import MeasureError

STEP = 10e-12
VDD = 1.8


# CLOCK WINDOWS
def square(t, mhz, start=2e-9, stop=None):
    """0 to VDD clock rising at start and every period after it, until stop."""
    wave = 0.5 + 0.5 * np.clip(20 * np.sin(2 * np.pi * mhz * 1e6 * (t - start)), -1, 1)
    running = (t >= start) & (t < (np.inf if stop is None else stop))
    return np.where(running, VDD * wave, 0.0)


def test_clock_periods_span_whole_periods():
    t = np.arange(0.0, 40e-9, STEP)
    start, end = supply.clock_periods(t, square(t, 500.0), VDD / 2, 10.1e-9, 6)
    assert end - start == pytest.approx(12e-9, rel=1e-4)
    assert 10.1e-9 <= start < 12.1e-9
    start, end = supply.clock_periods(t, square(t, 250.0), VDD / 2, 10.1e-9, 3)
    assert end - start == pytest.approx(12e-9, rel=1e-4)


def test_clock_periods_need_enough_edges():
    t = np.arange(0.0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        supply.clock_periods(t, square(t, 500.0, stop=20e-9), VDD / 2, 10.1e-9, 6)
    with pytest.raises(MeasureError):
        supply.clock_periods(t, square(t, 500.0), VDD / 2, 10e-9, 0)
    with pytest.raises(MeasureError):
        supply.clock_periods(t[::-1], square(t, 500.0), VDD / 2, 10e-9, 6)


# SHARE AND SETTLING
@pytest.mark.parametrize("both, alone, share, percent", [(10e-3, 6e-3, 4e-3, 40.0), (5e-3, 4.5e-3, 0.5e-3, 10.0)])
def test_lane_share_known_answers(both, alone, share, percent):
    assert supply.lane_share(both, alone) == pytest.approx((share, percent))


def test_lane_share_refuses_swapped_and_garbled_currents():
    with pytest.raises(MeasureError):
        supply.lane_share(6e-3, 10e-3)
    for both, alone in ((None, 1e-3), (1e-3, np.nan), (-1e-3, -2e-3), (True, 1e-3)):
        with pytest.raises(MeasureError):
            supply.lane_share(both, alone)


def test_drawn_current_sign_and_value():
    t = np.linspace(0.0, 100e-9, 1001)
    assert supply.drawn_current(t, np.full(t.size, -2e-3), 10e-9, 90e-9) == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        supply.drawn_current(t, np.full(t.size, 2e-3), 10e-9, 90e-9)


def test_settled_reads_a_flat_tail_and_refuses_a_moving_one():
    t = np.linspace(0.0, 400e-9, 4001)
    flat = -0.3e-6 - 1e-3 * np.exp(-t / 5e-9)
    assert supply.settled(t, flat, 200e-9, 400e-9, 0.1e-6) == pytest.approx(0.3e-6, rel=1e-6)
    moving = -0.3e-6 - 1e-3 * np.exp(-t / 50e-9)
    with pytest.raises(MeasureError):
        supply.settled(t, moving, 200e-9, 400e-9, 0.1e-6)
    with pytest.raises(MeasureError):
        supply.settled(t, flat, 200e-9, 400e-9, 0.0)
    with pytest.raises(MeasureError):
        supply.settled(t, flat, 200e-9, 400e-9, 0.1e-6, relative=1.5)


def test_settled_allows_a_part_of_a_large_current():
    t = np.linspace(0.0, 400e-9, 4001)
    drifting = -100e-6 * (1 + 0.1 * t / 400e-9)
    # the halves differ by 2.5 uA, 2.3 % of the second half's 108.75 uA
    assert supply.settled(t, drifting, 200e-9, 400e-9, 0.1e-6, relative=0.03) == pytest.approx(108.75e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        supply.settled(t, drifting, 200e-9, 400e-9, 0.1e-6, relative=0.02)


# FIGURES OF THE BENCH
def share_waveform(both=10e-3, alone=6e-3, mhz=500.0):
    """Supply current with both lanes, then lane a alone, and the codes' 20 uA."""
    t = np.arange(0.0, powerdown.SHARE_STOP + STEP / 2, STEP)
    clock = square(t, mhz)
    running = np.where(t < powerdown.LANE_B_OFF, both, alone)
    # half the current in the first half of each period, so a window of part periods reads wrong
    ripple = 1 + 0.5 * np.sign(np.sin(2 * np.pi * mhz * 1e6 * (t - 2e-9)))
    return t, clock, -running * ripple, np.full(t.size, -20e-6)


def down_waveform(down=0.4e-6, reference=0.1e-6):
    """Supply current running until pd, then decaying to down; reference current into iref."""
    t = np.arange(0.0, powerdown.DOWN_STOP + STEP / 2, STEP)
    after = np.clip(t - powerdown.PD_AT, 0.0, None)
    i_supply = -np.where(t < powerdown.PD_AT, 10e-3, down + 1e-3 * np.exp(-after / 5e-9))
    i_reference = np.where(t < powerdown.PD_AT, 20e-6, reference)
    return t, i_supply, i_reference


def test_share_figures_from_a_known_waveform():
    t, clock, i_supply, i_codes = share_waveform()
    figures = powerdown.share_figures(t, clock, i_supply, i_codes, VDD)
    assert figures["running_current_ma"] == pytest.approx(10.02, rel=1e-3)
    assert figures["lane_a_alone_current_ma"] == pytest.approx(6.02, rel=1e-3)
    assert figures["lane_b_share_ma"] == pytest.approx(4.0, rel=2e-3)
    assert figures["lane_b_share_pct"] == pytest.approx(100 * 4.0 / 10.02, rel=2e-3)
    assert figures["lane_b_share_pj_per_bit"] == pytest.approx(4e-3 * VDD * 1e-9 * 1e12, rel=2e-3)
    assert figures["share_ring_mhz"] == pytest.approx(500.0, rel=1e-4)


def test_share_figures_fail_when_lane_a_draws_more_alone():
    t, clock, i_supply, i_codes = share_waveform(both=6e-3, alone=10e-3)
    with pytest.raises(MeasureError):
        powerdown.share_figures(t, clock, i_supply, i_codes, VDD)


def test_down_figures_from_a_known_waveform():
    t, i_supply, i_reference = down_waveform(down=0.4e-6, reference=0.1e-6)
    figures = powerdown.down_figures(t, i_supply, i_reference)
    assert figures["supply_current_ua"] == pytest.approx(0.4, rel=1e-6)
    assert figures["reference_current_ua"] == pytest.approx(0.1, rel=1e-6)
    assert figures["vdd_current_ua"] == pytest.approx(0.3, rel=1e-6)


def test_down_figures_refuse_a_run_that_ends_early():
    t, i_supply, i_reference = down_waveform()
    with pytest.raises(MeasureError):
        powerdown.down_figures(t[:-1000], i_supply[:-1000], i_reference[:-1000])


def test_down_figures_refuse_a_current_still_falling():
    t, i_supply, i_reference = down_waveform()
    i_supply = i_supply - 20e-6 * np.exp(-np.clip(t - powerdown.PD_AT, 0.0, None) / powerdown.DOWN_STOP)
    with pytest.raises(MeasureError):
        powerdown.down_figures(t, i_supply, i_reference)


def canned_bench(monkeypatch, tmp_path, share, down):
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES))
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    def run(deck, folder, name, timeout):
        table = {"share": share, "down": down}[name]
        if isinstance(table, str):
            (folder / f"{name}.txt").write_text(table)
        else:
            np.savetxt(folder / f"{name}.txt", np.column_stack(table))
        return ""

    monkeypatch.setattr(spice, "run", run)


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    canned_bench(monkeypatch, tmp_path, share_waveform(), down_waveform())
    assert powerdown.main() == 0
    printed = "\n" + capsys.readouterr().out
    assert "\nsupply_current_ua = 0.4\n" in printed
    for name in ("lane_b_share_ma", "lane_b_share_pct", "reference_current_ua", "cpu_s"):
        assert f"\n{name} = " in printed


def test_bench_runs_the_share_at_the_typical_corner_only(monkeypatch, tmp_path, capsys):
    canned_bench(monkeypatch, tmp_path, share_waveform(), down_waveform())
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert powerdown.main() == 0
    printed = "\n" + capsys.readouterr().out
    assert "\nsupply_current_ua = 0.4\n" in printed
    assert "lane_b_share_ma" not in printed


def test_bench_fails_off_the_500_mhz_code(monkeypatch, tmp_path):
    canned_bench(monkeypatch, tmp_path, share_waveform(mhz=560.0), down_waveform())
    with pytest.raises(lane.LaneError, match="560"):
        powerdown.main()


@pytest.mark.parametrize("which", ["share", "down"])
def test_bench_fails_on_a_garbled_table(monkeypatch, tmp_path, which):
    tables = {"share": share_waveform(), "down": down_waveform()}
    tables[which] = "0 1 2 3\n1e-9 1 nan 3\n"
    canned_bench(monkeypatch, tmp_path, **tables)
    with pytest.raises(spice.SimulationError):
        powerdown.main()


def test_decks_drive_pd_as_the_logic_does():
    codes = powerdown.codes_at("tt")
    down = powerdown.down_deck(codes, VDD)
    assert "ven en_source 0 pwl(0 0 2n 0 2.1n 1.8 10n 1.8 10.1n 0)" in down
    assert "ren en en_source 100" in down
    for name in ("bias_en", "lane_on", "lane_on_b"):
        assert f"v{name} {name}_source 0 pwl(0 1.8 10n 1.8 10.1n 0)" in down
        assert f"r{name} {name} {name}_source 1" in down
    assert "rcal cal_en 0 1" in down
    assert "xreference_out reference_out reference_gate board board" in down
    assert "ireference_master reference_gate 0 20u" in down and "vreference reference_out iref 0" in down
    share = powerdown.share_deck(codes, VDD)
    assert "vlane_on_b lane_on_b_source 0 pwl(0 1.8 22n 1.8 22.1n 0)" in share
    assert "rlane_on_b lane_on_b lane_on_b_source 1" in share and "rlane_on lane_on code_high 1" in share
    assert share.count("rlane_on_b ") == 1
    with pytest.raises(lane.LaneError):
        powerdown.codes_at("sf")


def test_transmitters_stop_before_the_settled_part():
    text_a, text_b = powerdown.transmitters(powerdown.PD_AT)
    for text in (text_a, text_b):
        times = [float(value) for line in text.splitlines() if line.startswith("+ ")
                 for value in line[2:].split()[0::2] if value != ")"]
        assert max(times) < powerdown.PD_AT + 0.2e-9
    assert "xchannel_b txp_b txn_b padp_b padn_b channel" in text_b
    names_a = {line.split()[0] for line in text_a.splitlines() if line[0] in "vrcx"}
    names_b = {line.split()[0] for line in text_b.splitlines() if line[0] in "vrcx"}
    assert names_a.isdisjoint(names_b)
    with pytest.raises(lane.LaneError):
        powerdown.transmitter(0.0, 6e-9, 0x7F, "", 6e-9)
