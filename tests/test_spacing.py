import pytest

from rx.bench import spacing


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
