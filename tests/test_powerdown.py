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


# POWER-DOWN POINT
def pd_values(vdd=VDD, **changes):
    """Printed values of a run in pd: known block currents, the reference, resolved latches."""
    values = {name: 0.01e-6 * (k + 1) for k, (name, _) in enumerate(powerdown.probes())}
    values["term"] = values["term_b"] = 1.0e-6
    values["reference"] = 0.05e-6
    total = sum(values.values())
    values.update({"supply": -total, "supply_third": -total, "supply_fourth": -total,
                   "vcm": 1.287, "vcm_b": 1.286})
    values.update({f"latch{k}": (-vdd if k % 2 else vdd) for k in range(len(powerdown.latches()))})
    values.update(changes)
    return values


def test_pd_figures_known_answer():
    values = pd_values()
    figures = powerdown.pd_figures(values, VDD)
    blocks = sum(0.01 * (k + 1) for k in range(len(powerdown.probes())))
    blocks += 2 * 1.0 - 0.01 * (1 + [name for name, _ in powerdown.probes()].index("term"))
    blocks -= 0.01 * (1 + [name for name, _ in powerdown.probes()].index("term_b"))
    assert figures["supply_current_ua"] == pytest.approx(blocks + 0.05, rel=1e-9)
    assert figures["reference_current_ua"] == pytest.approx(0.05, rel=1e-9)
    assert figures["vdd_current_ua"] == pytest.approx(blocks, rel=1e-9)
    assert figures["term_ua"] == pytest.approx(1.0) and figures["term_b_ua"] == pytest.approx(1.0)
    assert figures["bias_ua"] == pytest.approx(0.01)
    assert figures["vcm_pd_v"] == pytest.approx(1.287) and figures["vcm_b_pd_v"] == pytest.approx(1.286)
    table = powerdown.pd_table(figures)
    assert "term" in table and "whole IP" in table and "lane b" in table


def test_pd_figures_refuse_missing_and_garbled_values():
    for name in ("term_b", "supply", "latch7", "vcm_b", "supply_fourth"):
        values = pd_values()
        del values[name]
        with pytest.raises(MeasureError):
            powerdown.pd_figures(values, VDD)
    for bad in (float("nan"), None, True, float("inf")):
        with pytest.raises(MeasureError):
            powerdown.pd_figures(pd_values(ctle=bad), VDD)


def test_pd_figures_refuse_a_missing_block_and_a_swapped_sign():
    values = pd_values()
    values["samplers_b"] = 0.0
    with pytest.raises(MeasureError, match="add up"):
        powerdown.pd_figures(values, VDD)
    values = pd_values()
    values["supply"] = -values["supply"]
    with pytest.raises(MeasureError):
        powerdown.pd_figures(values, VDD)


def test_pd_figures_refuse_a_balanced_latch():
    with pytest.raises(MeasureError, match="latches"):
        powerdown.pd_figures(pd_values(latch3=0.3), VDD)


@pytest.mark.parametrize("third, fourth", [(-2.0e-6, -2.5e-6), (-2.5e-6, -2.0e-6)])
def test_pd_figures_refuse_a_moving_current_either_way(third, fourth):
    with pytest.raises(MeasureError, match="moves"):
        powerdown.pd_figures(pd_values(supply_third=third, supply_fourth=fourth), VDD)


def test_isolate_esd_puts_a_source_before_each_diode():
    netlist = ("* other cell\nXD9 padp vdd sky130_fd_pr__diode_pd2nw_05v5 area=1\n"
               ".subckt rx_term padp padn vcm on vdd vss\n"
               "XR1 vcm padp vss sky130_fd_pr__res_high_po W=5 L=1.8\n"
               "XD1 padp vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=84\n"
               "XD4 vss padn sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=84\n.ends\n")
    text = powerdown.isolate_esd(netlist)
    assert "vesd_xd1 padp esd_xd1 0" in text and "XD1 esd_xd1 vdd sky130_fd_pr__diode_pd2nw_05v5" in text
    assert "vesd_xd4 padn esd_xd4 0" in text and "XD4 vss esd_xd4 sky130_fd_pr__diode_pw2nd_05v5" in text
    assert "XD9 padp vdd" in text and "XR1 vcm padp vss" in text
    with pytest.raises(lane.LaneError):
        powerdown.isolate_esd(netlist.replace("XD1", "XQ1").replace("XD4", "XQ4"))
    with pytest.raises(lane.LaneError):
        powerdown.isolate_esd(netlist.replace("XD1 padp vdd", "XD1 vcm vdd"))


def test_probed_moves_each_block_onto_its_probe():
    from rx.bench import lanes
    text = powerdown.probed(lanes.parents())
    assert text.count("vprobe_") == 8
    assert "xterm padp padn vcm on vdd_term vss rx_term" in text
    assert "xbias iref vbn vbp_dac bias_en vdd_bias vss bias" in text
    assert len([line for line in text.splitlines() if line.startswith("xsampler") and " vdd_sampler " in line]) == 10
    assert len([line for line in text.splitlines() if line.startswith(("xgroup", "xalign")) and " vdd_retime " in line]) == 20
    assert "xoff_p off on vdd vdd" in text


def test_probed_refuses_an_unlisted_block_and_a_missing_one():
    parent = (".subckt rx_clock iref vdd vss\nxbias iref vbn vbp bias_en vdd vss bias\n"
              "xdac b vbp vbp_ring vbn_ring\n+ vdd vss ring_dac\nxpark a b vdd vss ring_park\n"
              "xring a b vdd vss ring\n.ends\n.subckt rx_datapath vdd vss\n"
              + "".join(f"{name} a vdd vss cell\n" for name in ("xterm", "xctle", "xsample_clock0", "xretime_clock0",
                                                                 "xsampler0", "xgroup_a0", "xalign0"))
              + ".ends\n")
    text = powerdown.probed(parent)
    assert "xdac b vbp vbp_ring vbn_ring vdd_dac vss ring_dac" in text
    with pytest.raises(lane.LaneError):
        powerdown.probed(parent.replace("xring a b vdd vss ring", "xring a b vdd vss ring\nxextra a vdd vss cell"))
    with pytest.raises(lane.LaneError):
        powerdown.probed(parent.replace("xctle a vdd vss cell\n", ""))
    with pytest.raises(lane.LaneError):
        powerdown.probed(parent.replace("xterm a vdd vss", "xterm a vss vss"))


def canned_bench(monkeypatch, tmp_path, share=None, log=""):
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {cell} a\n.ends" for cell in spice.LEAVES)
                        + "\n.subckt rx_term padp vdd\nXD1 padp vdd sky130_fd_pr__diode_pd2nw_05v5\n.ends")
    monkeypatch.setattr(spice, "header_text", lambda: "* header")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    ran = []

    def run(deck, folder, name, timeout):
        ran.append(name)
        if name == "share":
            if isinstance(share, str):
                (folder / "share.txt").write_text(share)
            else:
                np.savetxt(folder / "share.txt", np.column_stack(share))
        return log

    monkeypatch.setattr(spice, "run", run)
    return ran


def log_of(values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items()) + "\n"


def test_bench_prints_its_figures_and_table(monkeypatch, tmp_path, capsys):
    ran = canned_bench(monkeypatch, tmp_path, log=log_of(pd_values()))
    assert powerdown.main([]) == 0
    printed = "\n" + capsys.readouterr().out
    assert ran == ["down"]
    assert "\nsupply_current_ua = " in printed and "whole IP" in printed
    for name in ("term_ua", "term_b_ua", "samplers_b_ua", "ring_ua", "reference_current_ua", "cpu_s"):
        assert f"\n{name} = " in printed
    assert "lane_b_share_ma" not in printed


def test_bench_fails_on_a_garbled_log(monkeypatch, tmp_path):
    text = log_of(pd_values()).replace("term_b = ", "term_b = garbled ")
    canned_bench(monkeypatch, tmp_path, log=text)
    with pytest.raises(MeasureError):
        powerdown.main([])


def test_share_runs_on_request_at_the_typical_corner_only(monkeypatch, tmp_path, capsys):
    ran = canned_bench(monkeypatch, tmp_path, share=share_waveform())
    assert powerdown.main(["--share"]) == 0
    printed = "\n" + capsys.readouterr().out
    assert ran == ["share"] and "\nlane_b_share_ma = " in printed and "supply_current_ua" not in printed
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(lane.LaneError):
        powerdown.main(["--share"])


def test_share_refuses_a_transient_start(monkeypatch, tmp_path):
    canned_bench(monkeypatch, tmp_path, share=share_waveform(), log="Note: Transient op started\n")
    with pytest.raises(lane.LaneError):
        powerdown.main(["--share"])


def test_share_fails_off_the_500_mhz_code(monkeypatch, tmp_path):
    canned_bench(monkeypatch, tmp_path, share=share_waveform(mhz=560.0))
    with pytest.raises(lane.LaneError, match="560"):
        powerdown.main(["--share"])


def test_share_fails_on_a_garbled_table(monkeypatch, tmp_path):
    canned_bench(monkeypatch, tmp_path, share="0 1 2 3\n1e-9 1 nan 3\n")
    with pytest.raises(spice.SimulationError):
        powerdown.main(["--share"])


def test_pd_deck_holds_every_control_low_and_seeds_every_latch():
    codes = powerdown.codes_at("tt")
    netlist = ".subckt rx_term padp vdd\nXD1 padp vdd sky130_fd_pr__diode_pd2nw_05v5\n.ends"
    deck = powerdown.pd_deck(codes, VDD, netlist)
    for name in ("cal_en", "bias_en", "en", "lane_on", "lane_on_b"):
        assert f"\nr{name} {name} 0 1\n" in deck
    assert deck.count("\n.ic ") == 2 * 3 * powerdown.SAMPLERS
    assert '.ic v(xip.xlane_b.q[9])=0 v(xip.xlane_b.qb[9])=1.8' in deck
    assert ".ic v(d_b0)=0 v(xip.xlane_b.xalign0.q_inv)=1.8" in deck
    assert "klu" not in deck and "vesd_xd1 padp esd_xd1 0" in deck
    assert "xreference_out reference_out reference_gate board board" in deck
    for name, vector in powerdown.probes():
        assert f"meas tran {name} avg {vector} from=1e-08 to=2e-08" in deck
    assert "ctxp_b txp_drive_b txp_b 100n" in deck and "vtxn txn_source 0 0.9" in deck
    share = powerdown.share_deck(codes, VDD)
    assert "vlane_on_b lane_on_b_source 0 pwl(0 1.8 22n 1.8 22.1n 0)" in share
    assert "rlane_on_b lane_on_b lane_on_b_source 1" in share and "rlane_on lane_on code_high 1" in share
    assert share.count("rlane_on_b ") == 1
    assert powerdown.two_lanes.OPTIONS in share and ".nodeset v(xip.xlane_b.vcm)=1.3" in share
    with pytest.raises(lane.LaneError):
        powerdown.codes_at("sf")


def test_transmitters_stop_at_their_time():
    until = 10e-9
    text_a = powerdown.transmitter(0.0, 2e-9, 0x7F, "", until)
    text_b = powerdown.transmitter(0.0, 2.43e-9, 0x3F, "_b", until)
    for text in (text_a, text_b):
        times = [float(value) for line in text.splitlines() if line.startswith("+ ")
                 for value in line[2:].split()[0::2] if value != ")"]
        assert max(times) < until + 0.2e-9
    assert "xchannel_b txp_b txn_b padp_b padn_b channel" in text_b
    names_a = {line.split()[0] for line in text_a.splitlines() if line[0] in "vrcx"}
    names_b = {line.split()[0] for line in text_b.splitlines() if line[0] in "vrcx"}
    assert names_a.isdisjoint(names_b)
    with pytest.raises(lane.LaneError):
        powerdown.transmitter(0.0, 6e-9, 0x7F, "", 6e-9)
