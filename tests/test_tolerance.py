import numpy as np
import pytest

from rx.bench import tolerance
from rx.model import link, margin


# STAND-INS
class Threshold:
    """Errors beyond a limit each way; a class, so that a process pool can carry it."""

    def __init__(self, low, high):
        self.low, self.high = low, high

    def __call__(self, ppm):
        return int(ppm > self.high or ppm < self.low)


def fast_response(tau=30e-12, settled=0.2):
    time = np.arange(-0.5e-9, 6e-9, 5e-12)
    step = np.where(time > 0, settled * (1 - np.exp(-np.maximum(time, 0) / tau)), 0.0)
    return link.StepResponse(time, step, -settled / 2)


def inputs(corner="tt"):
    return tolerance.Inputs(fast_response(), 500.0, np.arange(10) * 200.0, np.full(10, 1e-3), corner, 9, 34)


# FREQUENCY OFFSET
def test_frequency_sweep_stops_at_first_failure_each_way():
    seen = []

    def run(ppm):
        seen.append(ppm)
        return int(ppm > 22000 or ppm < -45000)
    rows, (low, high) = tolerance.frequency_tolerance(run, beyond=0)
    assert (low, high) == (-40000, 20000)
    assert seen[-1] == -50000 and 22500 in seen and 25000 not in seen
    assert rows[0] == (0, 0)


def test_frequency_sweep_runs_past_the_first_failure():
    # a lone failure inside a passing range still ends the tolerance there
    def run(ppm):
        return int(ppm == 10000 or ppm > 20000 or ppm < -30000)
    rows, (low, high) = tolerance.frequency_tolerance(run, beyond=2)
    assert (low, high) == (-30000, 5000)
    positive = [ppm for ppm, _ in rows if ppm > 0]
    assert positive[-1] == 20000 and dict(rows)[15000] == 0
    assert [ppm for ppm, _ in rows if ppm < 0][-1] == -50000


def test_frequency_sweep_in_a_pool_matches_serial():
    serial = tolerance.frequency_tolerance(Threshold(-7000, 16000))
    pooled = tolerance.frequency_tolerance(Threshold(-7000, 16000), workers=2)
    assert pooled == serial
    assert serial[1] == (-5000, 15000)


def test_frequency_sweep_that_never_fails_gives_last_offset():
    rows, (low, high) = tolerance.frequency_tolerance(lambda ppm: 0, offsets=(0, 1000, 2000))
    assert (low, high) == (-2000, 2000)


def test_frequency_sweep_failing_at_zero():
    rows, (low, high) = tolerance.frequency_tolerance(lambda ppm: 3, beyond=0)
    assert (low, high) == (None, None)
    assert rows == [(0, 3), (0, 3)]


# SINUSOIDAL JITTER
def test_jitter_search_finds_threshold():
    limits = {1e6: 2.5, 100e6: 0.4}

    def run(amplitude, frequency):
        return int(amplitude > limits[frequency])
    rows = dict(tolerance.jitter_tolerance(run, frequencies=(1e6, 100e6), steps=10))
    assert rows[1e6] == pytest.approx(2.5, abs=0.02)
    assert rows[100e6] == pytest.approx(0.4, abs=0.02)
    assert dict(tolerance.jitter_tolerance(lambda a, f: 0, frequencies=(1e6,)))[1e6] is None


def test_jitter_ceiling_keeps_edges_in_order():
    assert tolerance.jitter_ceiling(1e6) == tolerance.LARGEST_SJ_UI
    assert tolerance.jitter_ceiling(200e6) == pytest.approx(0.8 / (np.pi * 0.2), rel=1e-9)


def test_sinusoidal_jitter_moves_edges_by_half_its_peak_to_peak():
    bits = [0] * 20001
    plain = link.launch_times(bits)
    moved = link.launch_times(bits, sinusoid=(0.4, 1e6, 0.0))
    assert np.max(np.abs(moved - plain)) == pytest.approx(0.2e-9, rel=1e-3)


# MARGIN MEASURES
def test_gaps_to_the_crossings_either_side():
    early, late = margin.gaps([1.3, 2.9, 0.5], [1.0, 2.0, 3.0])
    assert early == pytest.approx([0.3, 0.9, np.inf])
    assert late == pytest.approx([0.7, 0.1, 0.5])


def test_gaps_refuse_garbled_input():
    with pytest.raises(margin.MarginError):
        margin.gaps([1.5], [2.0, 1.0])
    with pytest.raises(margin.MarginError):
        margin.gaps([np.nan], [1.0, 2.0])
    with pytest.raises(margin.MarginError):
        margin.gaps([], [1.0, 2.0])
    with pytest.raises(margin.MarginError):
        margin.gaps([1.5], [1.0])


def test_bathtub_counts_each_side_apart():
    scan = margin.Scan(0, 3, 0, np.array([0.1, 0.3, 0.5]), np.array([0.02, 0.04, 0.2]))
    early, late = margin.bathtub(scan, [0.0, 0.15, 0.35, 0.6])
    assert list(early) == [0, 1, 2, 3]
    assert list(late) == [0, 2, 3, 3]
    swapped = margin.Scan(0, 3, 0, scan.late, scan.early)
    early, late = margin.bathtub(swapped, [0.0, 0.15, 0.35, 0.6])
    assert list(early) == [0, 2, 3, 3]
    assert list(late) == [0, 1, 2, 3]


def test_bathtub_refuses_garbled_input():
    scan = margin.Scan(0, 1, 0, np.array([0.1]), np.array([0.2]))
    with pytest.raises(margin.MarginError):
        margin.bathtub(scan, [-0.1])
    with pytest.raises(margin.MarginError):
        margin.bathtub(margin.Scan(0, 0, 0, np.array([]), np.array([])), [0.1])
    with pytest.raises(margin.MarginError):
        margin.bathtub(margin.Scan(0, 1, 0, np.array([np.nan]), np.array([0.2])), [0.1])


def test_scan_follows_link_simulate():
    response = fast_response(tau=150e-12)
    phases = np.arange(10) * 200.0
    for ppm in (3000.0, -3000.0):
        found = margin.scan(response, 500.0, phases, np.zeros(10), ppm, 4000, seed=7)
        reference = link.simulate(response, 500.0, phases, np.zeros(10), ppm, 4000, seed=7)
        assert (found.errors, found.bits, found.flags) == (reference.errors, reference.bits, reference.flags)
        assert min(found.early.min(), found.late.min()) == pytest.approx(reference.margin_ui, abs=1e-9)


def test_scan_of_clean_edges_spans_one_bit():
    found = margin.scan(fast_response(), 500.0, np.arange(10) * 200.0, np.zeros(10), 0.0, 4000, jitter_ui=0.0,
                        seed=3)
    span = found.early + found.late
    assert found.errors == 0
    assert span.min() == pytest.approx(1.0, abs=0.02)
    assert np.all(found.early > 0.2) and np.all(found.late > 0.2)
    assert np.median(found.early) < 0.75 and np.median(found.late) < 0.75


# ERROR COUNT
def stream_with_faults(seed=5, size=3000):
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 2, size).astype(np.int8)
    recovered = sent[10:].copy()
    recovered[[200, 900, 901, 2500]] ^= 1
    # a lost bit
    recovered = np.delete(recovered, 1500)
    return recovered, sent


def test_count_matches_link_count():
    recovered, sent = stream_with_faults()
    reference = link.count_errors(recovered, sent, 10)
    for chunk in (7, 4096):
        errors, compared, where, complete = margin.count_errors(recovered, sent, 10, chunk=chunk)
        assert (errors, compared, where) == reference and complete
    assert reference[0] == 5


def test_count_stops_at_its_limit():
    recovered, sent = stream_with_faults()
    errors, compared, where, complete = margin.count_errors(recovered, sent, 10, limit=2)
    assert (errors, complete) == (2, False) and where == link.count_errors(recovered, sent, 10)[2][:2]
    clean = sent[10:]
    assert margin.count_errors(clean, sent, 10, limit=1)[::3] == (0, True)


def test_count_refuses_no_bits():
    with pytest.raises(link.LinkError):
        margin.count_errors(np.zeros(10, np.int8), np.zeros(10, np.int8), 0, skip=64)


def test_run_errors_follow_link_simulate():
    response = fast_response(tau=300e-12)
    phases = np.arange(10) * 200.0
    for ppm, sinusoid in ((30000.0, None), (0.0, (0.6, 50e6, 0.0)), (-2000.0, None)):
        reference = link.simulate(response, 500.0, phases, np.zeros(10), ppm, 3000, seed=11, margin=False,
                                  sinusoid=sinusoid)
        errors, compared, complete = margin.run_errors(response, 500.0, phases, np.zeros(10), ppm, 3000, seed=11,
                                                       sinusoid=sinusoid)
        assert (errors, compared, complete) == (reference.errors, reference.bits, True)
        capped = margin.run_errors(response, 500.0, phases, np.zeros(10), ppm, 3000, limit=1, seed=11,
                                   sinusoid=sinusoid)[0]
        assert capped == min(reference.errors, 1)


# MODEL INPUTS AND REPORTS
def test_inputs_round_trip(tmp_path):
    path = tmp_path / "inputs.npz"
    inputs().save(path)
    back = tolerance.Inputs.load(path, "tt")
    assert back.ring_mhz == 500.0 and (back.band, back.fine) == (9, 34)
    assert back.response.step == pytest.approx(inputs().response.step)
    assert back.phases_ps == pytest.approx(np.arange(10) * 200.0)


def test_inputs_refused_when_missing_garbled_or_of_another_corner(tmp_path):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.Inputs.load(tmp_path / "none.npz", "tt")
    (tmp_path / "garbled.npz").write_text("not an archive")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.Inputs.load(tmp_path / "garbled.npz", "tt")
    inputs("ss").save(tmp_path / "ss.npz")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.Inputs.load(tmp_path / "ss.npz", "tt")


def test_frequency_report_reads_back(tmp_path):
    text = tolerance.frequency_report(inputs(), 3000, workers=None)
    path = tmp_path / "frequency.txt"
    path.write_text(text)
    corner, columns, rows, figures = tolerance.read_report(path)
    assert corner == "tt" and columns == ["offset_ppm", "errors"]
    assert np.all(np.diff(rows[:, 0]) > 0)
    assert figures["bits_a_point"] == 3000
    assert figures["tolerance_low_ppm"] < 0 < figures["tolerance_high_ppm"]
    failed = rows[rows[:, 1] > 0, 0]
    assert failed.min() < figures["tolerance_low_ppm"] and failed.max() > figures["tolerance_high_ppm"]


def test_margin_report_reads_back(tmp_path):
    path = tmp_path / "margin.txt"
    path.write_text(tolerance.margin_report(inputs(), 3000, shifts=[0.0, 0.2, 0.5]))
    corner, columns, rows, figures = tolerance.read_report(path)
    assert columns[0] == "shift_ui" and rows.shape == (3, 5)
    assert list(rows[0, 1:]) == [0, 0, 0, 0]
    assert np.all(rows[2, 1:] > rows[1, 1:])
    assert 0 < figures["margin_early_plus_ui"] < 0.6 and 0 < figures["margin_late_minus_ui"] < 0.6


@pytest.mark.parametrize("text", [
    "",
    "* corner tt,\nfrequency_mhz errors_from_uipp\n",
    "* corner tt,\nfrequency_mhz errors_from_uipp\n1 2 3\n",
    "* corner tt,\nfrequency_mhz errors_from_uipp\n1 two\n",
    "* corner tt,\nfrequency_mhz errors_from_uipp\n1 2\nbits = many\n",
    "* no corner named\nfrequency_mhz errors_from_uipp\n1 2\n",
])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.txt"
    path.write_text(text)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.read_report(path)


def test_report_none_reads_as_nan(tmp_path):
    path = tmp_path / "jitter.txt"
    path.write_text("* model, corner ff, x\nfrequency_mhz errors_from_uipp ceiling_uipp\n0.1 none 8\n50 0.31 5.09\n")
    corner, _, rows, _ = tolerance.read_report(path)
    assert corner == "ff" and np.isnan(rows[0, 1]) and rows[1, 1] == pytest.approx(0.31)


def test_missing_report_fails(tmp_path):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.read_report(tmp_path / "none.txt")


# PLOTS
def test_plots_from_reports(tmp_path):
    from rx import plot

    frequency, margins = tmp_path / "frequency.txt", tmp_path / "margin.txt"
    frequency.write_text(tolerance.frequency_report(inputs(), 2000, workers=None))
    margins.write_text(tolerance.margin_report(inputs(), 2000, shifts=[0.0, 0.2, 0.5]))
    plot.frequency_plot(tmp_path / "frequency.png", plot._reports([frequency]))
    plot.margin_plot(tmp_path / "margin.png", plot._reports([margins]))
    inputs().save(tmp_path / "tt" / "inputs.npz")
    widths = plot.corner_eyes(tmp_path / "eyes.png", corners=("tt",), folder=tmp_path)
    assert 0.8 < widths["tt"] <= 1.0
    assert all((tmp_path / name).stat().st_size > 1000 for name in ("frequency.png", "margin.png", "eyes.png"))
    with pytest.raises(tolerance.ToleranceError):
        plot.corner_eyes(tmp_path / "none.png", corners=("ss",), folder=tmp_path)
    with pytest.raises(tolerance.ToleranceError):
        plot._reports([tmp_path / "missing.txt"])
