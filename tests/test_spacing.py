import numpy as np
import pytest

from rx.bench import spacing
from rx.measure import clock


# SPACING ERROR
def test_error_is_the_larger_deviation_either_way():
    assert spacing.spacing_error_ps(190.0, 204.0) == pytest.approx(10.0)
    assert spacing.spacing_error_ps(196.0, 212.0) == pytest.approx(12.0)


def test_error_of_an_even_ring_is_zero():
    assert spacing.spacing_error_ps(200.0, 200.0) == 0.0


def test_error_needs_ordered_positive_spacings():
    with pytest.raises(ValueError):
        spacing.spacing_error_ps(210.0, 190.0)
    with pytest.raises(ValueError):
        spacing.spacing_error_ps(-5.0, 190.0)
    with pytest.raises(ValueError):
        spacing.spacing_error_ps(float("nan"), 190.0)


# SEARCH
def test_first_step_uses_the_assumed_exponent():
    # 400 MHz at 40 uA with f ~ I^0.9 needs 40 * 1.25^(1/0.9)
    assert spacing.next_current([(40.0, 400.0)]) == pytest.approx(40.0 * 1.25 ** (1 / 0.9))


def test_second_step_fits_the_last_two_runs():
    # two runs on f = 10 I^0.5: the fit lands on 2500 uA for 500 MHz
    history = [(400.0, 200.0), (900.0, 300.0)]
    assert spacing.next_current(history) == pytest.approx(2500.0)


def test_a_high_frequency_lowers_the_current():
    assert spacing.next_current([(40.0, 600.0)]) < 40.0
    assert spacing.next_current([(40.0, 400.0)]) > 40.0


def test_search_needs_a_run_and_positive_values():
    with pytest.raises(ValueError):
        spacing.next_current([])
    with pytest.raises(ValueError):
        spacing.next_current([(40.0, 0.0)])


# SEARCH RUNS
def ring_wave(stop, mhz_before, mhz_after=None, change=None, step=10e-12):
    """A ring pair at mhz_before, moving to mhz_after at change, and ten flat outputs."""
    time = np.arange(int(round(stop / step)) + 1) * step
    rate = np.full(time.size, mhz_before * 1e6)
    if change is not None:
        rate[time >= change] = mhz_after * 1e6
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * step)])
    swing = 0.6 * np.sin(2 * np.pi * phase)
    return time, 0.9 + swing, 0.9 - swing, [np.full(time.size, 0.9)] * 10, np.full(time.size, 1e-3)


def test_search_frequency_reads_only_the_search_window():
    assert spacing.search_mhz(*ring_wave(24e-9, 500.0)[:3]) == pytest.approx(500.0, rel=1e-4)
    # a 48 ns run reads its first 24 ns, not what follows
    assert spacing.search_mhz(*ring_wave(48e-9, 490.0, 980.0, 24.5e-9)[:3]) == pytest.approx(490.0, rel=1e-4)


def test_search_frequency_of_a_short_or_garbled_run_fails():
    with pytest.raises(clock.MeasurementError):
        spacing.search_mhz(*ring_wave(20e-9, 500.0)[:3])
    time, plus, minus = ring_wave(24e-9, 500.0)[:3]
    with pytest.raises(clock.MeasurementError):
        spacing.search_mhz(time, np.full(time.size, 0.9), np.full(time.size, 0.9))
    with pytest.raises(clock.MeasurementError):
        spacing.search_mhz(time[::-1], plus, minus)


def test_a_small_step_makes_the_spacing_run():
    assert not spacing.is_last_step([], 58.0)
    assert not spacing.is_last_step([(58.0, 470.0)], 61.47)
    assert spacing.is_last_step([(58.0, 470.0), (61.47, 498.0)], 61.88)


def stand_in_search(monkeypatch, mhz_of):
    runs = []

    def simulate(folder, cells, reference_ua, t_stop, vdd):
        runs.append((round(reference_ua, 4), t_stop))
        return ring_wave(t_stop, mhz_of(reference_ua))

    monkeypatch.setattr(spacing, "simulate", simulate)
    return runs


def test_the_last_search_run_is_the_spacing_run(monkeypatch):
    # f ~ I^0.8 misses on the assumed exponent and lands on the fitted step, which is small
    def law(ua):
        return 470.0 * (ua / spacing.START_UA) ** 0.8

    runs = stand_in_search(monkeypatch, law)
    current, history, wave = spacing.search(None, "", 1.8)
    assert abs(law(current) / 500 - 1) < spacing.TOLERANCE
    assert len(runs) == 3
    assert len(history) == len(runs) and runs[-1][1] == spacing.ring.T_SPACING_STOP
    assert [stop for _, stop in runs[:-1]] == [spacing.T_SEARCH_STOP] * (len(runs) - 1)
    assert wave[0][-1] == pytest.approx(spacing.ring.T_SPACING_STOP)


def test_a_search_that_lands_on_a_long_step_runs_the_spacing_again(monkeypatch):
    runs = stand_in_search(monkeypatch, lambda ua: 500.0 * ua / spacing.START_UA)
    current, history, wave = spacing.search(None, "", 1.8)
    assert current == spacing.START_UA and len(history) == 1
    assert runs == [(spacing.START_UA, spacing.T_SEARCH_STOP), (spacing.START_UA, spacing.ring.T_SPACING_STOP)]


# WIRING
NETLIST = """* extracted
.subckt ring vbp vbn en ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss
X0 ph[0] ph[4] vp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
C0 ph[0] vss 2.5f
C1 ph[0] ph[1] 0.5f
C2 ph[1]
+ vss 1.2e-15
C3 vp1 vss 9f
.ends
.subckt other ph[0] vss
C9 ph[0] vss 100f
.ends
"""


def test_wiring_counts_ground_and_coupling_on_each_net():
    wiring = spacing.phase_wiring_ff(NETLIST)
    assert wiring[0] == pytest.approx(3.0)
    assert wiring[1] == pytest.approx(1.7)
    assert wiring[2:] == [0.0] * 8


def test_wiring_reads_only_the_ring():
    assert max(spacing.phase_wiring_ff(NETLIST)) < 10


def test_wiring_reads_unit_prefixes():
    wiring = spacing.phase_wiring_ff(NETLIST.replace("2.5f", "2500a").replace("0.5f", "0.0005p"))
    assert wiring[0] == pytest.approx(3.0)
    assert spacing._farads("1meg") == pytest.approx(1e6)
    assert spacing._farads("2m") == pytest.approx(2e-3)


def test_wiring_of_a_missing_cell_or_garbled_value_fails():
    with pytest.raises(ValueError):
        spacing.phase_wiring_ff(NETLIST.replace(".subckt ring", ".subckt gnir"))
    with pytest.raises(ValueError):
        spacing.phase_wiring_ff(NETLIST.replace("2.5f", "two"))


# LEAF NETLISTS OUTSIDE SIGNOFF
def test_drawn_ring_prefers_its_extraction(tmp_path, monkeypatch):
    from rx import spice
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.leaf_path("ring") == tmp_path / "build" / "netlist" / "ring.spice"
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "ring.spice").write_text("* extracted\n")
    (tmp_path / "build" / "extracted" / "clkbuf.spice").write_text("* not drawn\n")
    assert spice.leaf_path("ring") == tmp_path / "build" / "extracted" / "ring.spice"
    assert spice.leaf_path("clkbuf") == tmp_path / "build" / "netlist" / "clkbuf.spice"


def test_deck_keeps_only_what_it_writes(monkeypatch):
    monkeypatch.setattr(spacing.spice, "header_text", lambda corner=None: "* tt\n")
    monkeypatch.setattr(spacing.ring, "ring_wires_text", lambda: ".subckt ring_wires a\n.ends ring_wires")
    lines = spacing.deck(".subckt ring a\n.ends\n", 58.0, 24e-9, 1.8).splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert saved == written and len(saved[0]) == 13
    assert sum(line.endswith(" clkbuf") for line in lines) == 4 * spacing.PHASES
    assert lines.index("save " + " ".join(saved[0])) < lines.index("tran 1e-11 2.4e-08")
