import subprocess
from pathlib import Path

import numpy as np
import pytest

from rx import spice
from rx.bench import sampler
from rx.bench.sampler import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def step_wave(levels, width=1e-9):
    """Piecewise-constant wave holding each level for one width, with 10 ps edges."""
    time, wave = [], []
    for k, level in enumerate(levels):
        time += [k * width + 10e-12, (k + 1) * width]
        wave += [level, level]
    return np.array([0.0] + time), np.array([levels[0]] + wave)


# DECISIONS
def test_decisions_read_levels():
    time, q = step_wave([0, VDD, VDD, 0])
    assert list(sampler.decisions(time, q, VDD, np.array([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]))) == [0, 1, 1, 0]


def test_decisions_fail_mid_rail():
    time, q = step_wave([0, 0.9, VDD])
    with pytest.raises(MeasurementError, match="undecided"):
        sampler.decisions(time, q, VDD, np.array([1.5e-9]))


def test_decisions_fail_on_garbled_wave():
    time, q = step_wave([0, VDD])
    q[2] = np.nan
    with pytest.raises(MeasurementError):
        sampler.decisions(time, q, VDD, np.array([0.5e-9]))
    with pytest.raises(MeasurementError):
        sampler.decisions(time[:-1], q, VDD, np.array([0.5e-9]))
    with pytest.raises(MeasurementError, match="outside"):
        sampler.decisions(time, np.zeros_like(time), VDD, np.array([5e-9]))


def test_majority_of_sixteen():
    assert sampler.majority([1] * 9 + [0] * 7) == 1
    assert sampler.majority([1] * 7 + [0] * 9) == 0
    # a tie is not a majority of ones
    assert sampler.majority([1] * 8 + [0] * 8) == 0
    with pytest.raises(MeasurementError):
        sampler.majority([])


# TRIP POINT
def bisect(threshold, sign=1):
    """Decisions a binary search would see around a known trip point."""
    v, inputs, bits = 0.0, [], []
    for step in range(10):
        bit = int(sign * (v - threshold) > 0)
        inputs.append(v)
        bits.append(bit)
        v += -0.128 / 2 ** (step + 1) if bit else 0.128 / 2 ** (step + 1)
    return np.array(inputs), np.array(bits)


@pytest.mark.parametrize("threshold", [-0.0417, 0.0123, 0.0891])
def test_trip_point_known_answer(threshold):
    inputs, bits = bisect(threshold)
    assert sampler.trip_point(inputs, bits) == pytest.approx(threshold, abs=0.2e-3)


def test_trip_point_catches_reversed_polarity():
    inputs, bits = bisect(0.02, sign=-1)
    with pytest.raises(MeasurementError):
        sampler.trip_point(inputs, bits)
    inputs = np.array([-0.01, 0.01])
    with pytest.raises(MeasurementError, match="does not follow"):
        sampler.trip_point(inputs, np.array([1, 0]))


def test_trip_point_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        sampler.trip_point([0.0, 0.01], [1])
    with pytest.raises(MeasurementError, match="one-sided"):
        sampler.trip_point([0.0, 0.01], [1, 1])


def test_memory_check():
    inputs = np.array([-0.02, 0.02, 0.0001])
    sampler.check_memory(inputs, [0, 1, 0], [0, 1, 1], 0.0)
    with pytest.raises(MeasurementError, match="remembers"):
        sampler.check_memory(inputs, [0, 1, 0], [1, 1, 0], 0.0)


# SEARCH AND STEP
def test_search_code_from_votes():
    assert sampler.search_code([1, 0, 0, 0, 0, 0]) == 32
    assert sampler.search_code([0, 1, 1, 0, 1, 1]) == 27
    assert sampler.search_code([1, 1, 1, 1, 1, 1]) == 63
    with pytest.raises(MeasurementError):
        sampler.search_code([1, 0, 1])
    with pytest.raises(MeasurementError):
        sampler.search_code([1, 0, 1, 0, 2, 0])


def test_search_converges_on_model_sampler():
    # trip point rises 2.5 mV a code, input offset -17 mV: balance near code 32 + 6.8
    def trip(code):
        return -17e-3 + 2.5e-3 * (code - 32)
    code = 0
    votes = []
    for step in range(6):
        bit = 1 << (5 - step)
        trial = code | bit
        votes.append(int(trip(trial) < 0))
        code = trial if votes[-1] else code
    assert sampler.search_code(votes) == code
    assert abs(trip(code)) <= 2.5e-3


def test_trim_step_known_answer_and_sign():
    assert sampler.trim_step([16, 32, 48], [-40.0, 0.5, 40.0]) == pytest.approx(2.5, abs=0.02)
    assert sampler.trim_step([48, 16], [40.0, -40.0]) == pytest.approx(2.5)
    assert sampler.trim_step([16, 48], [40.0, -40.0]) == pytest.approx(-2.5)
    with pytest.raises(MeasurementError):
        sampler.trim_step([32], [1.0])


# TIMING AND ENERGY
def test_resolution_time_known_answer():
    time = np.linspace(0, 4e-9, 4001)
    clk = np.where((time > 1e-9) & (time < 2e-9), VDD, 0.0)
    q = np.clip((time - 1.2e-9) / 100e-12, 0, 1) * VDD
    # q reaches 90% 290 ps after the clock crossing at 1 ns
    delay = sampler.resolution_time(time, clk, q, VDD, [1e-9], [1])
    assert delay[0] == pytest.approx(290e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        sampler.resolution_time(time, clk, q, VDD, [1e-9], [0])


def test_energy_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 100e-6)
    assert sampler.energy(time, current, VDD, 0, 10e-9, 5) == pytest.approx(0.36e-12)
    with pytest.raises(MeasurementError):
        sampler.energy(time, current, VDD, 20e-9, 30e-9, 5)


def test_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1 2\n1e-9 nan\n")
    with pytest.raises(spice.SimulationError):
        sampler._read_waves(tmp_path)
    with pytest.raises(spice.SimulationError):
        sampler._read_waves(tmp_path / "missing")


# SIMULATION
@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "-s", "build/netlist/sampler.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "netlist" / "sampler.spice"


def test_offset_moves_up_with_code(netlist, tmp_path):
    low, high = sampler.measure_offsets(tmp_path, [16, 48], corner="tt")
    # code up raises the trip point by at least 1.5 mV and at most 4 mV a code
    assert 1.5 * 32 < high - low < 4 * 32


def test_calibration_cancels_known_offset(netlist, tmp_path):
    # +20 mV at the input needs the trip point near +20 mV: about 7 codes above mid at 2.6 mV a code
    code = sampler.find_trim(tmp_path, corner="tt", vdiff=0.02)
    assert 36 <= code <= 42


# BENCH
def behavioural_bench(offset, step, delay=200e-12, vdd=VDD, invert=False, wrong_vote=False, hysteresis=0.0):
    """The bench's transient for a sampler whose trip point is offset + step * (code - 32),
    raised by half the hysteresis after a 0 and lowered by it after a 1.

    q settles delay after each clock edge; inputs and codes follow the bench's own schedule.
    """
    after_zero, after_one, timed = sampler._bench_cycles()
    cycles = timed[-1] + 1
    window = sampler.SETTLE_CYCLES + sampler.VOTES

    def decide(vdiff, code, previous):
        trip = offset + step * (code - sampler.MID_CODE) + (hysteresis / 2 if previous == 0 else -hysteresis / 2)
        return int((vdiff > trip) != invert)

    def alternate(cycle):
        return trip + (sampler.RESOLUTION_INPUT if cycle % 2 == 0 else -sampler.RESOLUTION_INPUT)

    codes, inputs, decided, log = [], [], [], []
    code, next_input, v, previous = sampler.MID_CODE, 0.0, 0.0, 0
    for n in range(cycles):
        codes.append(code)
        inputs.append(next_input)
        decided.append(decide(next_input, code, previous))
        previous = decided[-1]
        if 1 <= n <= sampler.CALIBRATION_END and (n - 1) % window == window - 1:
            index = (n - 1) // window
            vote = int(sum(decided[n - sampler.VOTES + 1:n + 1]) > sampler.VOTES / 2)
            log.append(f"vote {index} {vote ^ wrong_vote if index == 2 else vote}")
            bit = 1 << (sampler.BITS - 1 - index)
            code = code if vote else code & ~bit
            if bit > 1:
                code |= bit >> 1
            if n == sampler.CALIBRATION_END:
                v, next_input = 0.0, -sampler.PRESET
            continue
        for cycles_of, preset in ((after_zero, -sampler.PRESET), (after_one, sampler.PRESET)):
            if n + 1 in cycles_of:
                next_input = v
            if n in cycles_of:
                k = cycles_of.index(n)
                delta = sampler.RESIDUAL_SPAN / 2 ** (k + 1)
                v += -delta if decided[-1] else delta
                next_input = preset
                if k == sampler.RESIDUAL_STEPS - 1 and cycles_of is after_zero:
                    trip_zero, v, next_input = v, 0.0, sampler.PRESET
                elif k == sampler.RESIDUAL_STEPS - 1:
                    trip = (trip_zero + v) / 2
                    next_input = alternate(n + 1)
        if n in timed[:-1]:
            next_input = alternate(n + 1)

    time, q, clk, vdiff, trims = [], [], [], [], [[] for _ in range(sampler.BITS)]
    level = decided[0]
    for n in range(cycles):
        edge = sampler.edge_time(n)
        points = [edge - 0.275e-9, edge - 25e-12, edge + 25e-12, edge + delay - 20e-12, edge + delay,
                  edge + 1.0e-9, edge + 1.71e-9]
        for t in points:
            time.append(t)
            clk.append(vdd if edge < t < edge + 1.0e-9 else 0.0)
            clk[-1] = vdd if t == edge + 25e-12 else (0.0 if t == edge - 25e-12 else clk[-1])
            new = decided[n] if t >= edge + delay else level
            q.append(vdd * new if t != edge + delay - 20e-12 else vdd * level)
            vdiff.append(inputs[n])
            for k in range(sampler.BITS):
                trims[k].append(vdd * ((codes[n] >> k) & 1))
        level = decided[n]
    time = np.array([0.0] + time)
    arrays = [np.array([a[0]] + a) for a in (q, clk, vdiff)]
    return (time, *arrays, [np.array([t[0]] + t) for t in trims], vdd, "\n".join(log) + "\n")


@pytest.mark.parametrize("offset, step", [(0.0071, 0.003), (-0.0213, 0.0025), (0.0302, 0.0038)])
def test_bench_finds_code_and_residual(offset, step):
    figures = sampler.bench_figures(*behavioural_bench(offset, step))
    expected = int(np.clip(np.floor(32 - offset / step), 0, 63))
    assert abs(figures["trim_code"] - expected) <= 1
    trip = offset + step * (figures["trim_code"] - 32)
    assert figures["residual_offset_mv"] == pytest.approx(abs(trip) * 1e3, abs=0.2)
    assert figures["residual_offset_mv"] <= step * 1e3 + 0.2
    assert figures["hysteresis_mv"] == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("hysteresis", [0.002, 0.006])
def test_bench_reads_hysteresis_and_takes_the_worse_trip(hysteresis):
    figures = sampler.bench_figures(*behavioural_bench(0.0071, 0.003, hysteresis=hysteresis))
    trip = 0.0071 + 0.003 * (figures["trim_code"] - 32)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis * 1e3, abs=0.3)
    assert figures["trip_after_zero_mv"] > figures["trip_after_one_mv"]
    worst = max(abs(trip + hysteresis / 2), abs(trip - hysteresis / 2))
    assert figures["residual_offset_mv"] == pytest.approx(worst * 1e3, abs=0.3)


def test_bench_reads_resolution_delay():
    fast = sampler.bench_figures(*behavioural_bench(0.005, 0.003, delay=150e-12))
    slow = sampler.bench_figures(*behavioural_bench(0.005, 0.003, delay=300e-12))
    assert fast["t_res_ps"] == pytest.approx(150, abs=15)
    assert slow["t_res_ps"] == pytest.approx(300, abs=15)


def test_bench_residual_is_a_magnitude():
    figures = sampler.bench_figures(*behavioural_bench(0.0071, 0.003))
    assert figures["residual_offset_mv"] >= 0
    assert figures["residual_offset_mv"] == pytest.approx(
        max(abs(figures["trip_after_zero_mv"]), abs(figures["trip_after_one_mv"])))


@pytest.mark.parametrize("offset, code", [(0.0071, 0), (-0.0071, 63)])
def test_bench_measures_a_reversed_trim(offset, code):
    # a trim that lowers the trip point as the code rises runs to a rail, away from zero
    step = -0.0031
    figures = sampler.bench_figures(*behavioural_bench(offset, step))
    trip = offset + step * (code - 32)
    assert figures["trim_code"] == code
    assert figures["residual_offset_mv"] == pytest.approx(abs(trip) * 1e3, abs=0.2)
    assert figures["residual_offset_mv"] > 90


def test_bench_fails_on_a_trip_past_the_search():
    # trip point 354 mV at code 0, past the 256 mV that the search reaches
    with pytest.raises(MeasurementError, match="one-sided"):
        sampler.bench_figures(*behavioural_bench(0.45, 0.003))


def test_bench_fails_on_reversed_sampler():
    with pytest.raises(MeasurementError):
        sampler.bench_figures(*behavioural_bench(0.0071, 0.003, invert=True))


def test_bench_fails_when_logged_votes_disagree():
    with pytest.raises(MeasurementError, match="votes"):
        sampler.bench_figures(*behavioural_bench(0.0071, 0.003, wrong_vote=True))


def test_bench_fails_on_missing_votes():
    time, q, clk, vdiff, trims, vdd, log = behavioural_bench(0.0071, 0.003)
    with pytest.raises(MeasurementError, match="votes"):
        sampler.bench_figures(time, q, clk, vdiff, trims, vdd, log.splitlines()[0])


def test_every_sampler_deck_runs_klu_before_its_control_block(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: "* tt\n")
    monkeypatch.setattr(spice, "netlist_text", lambda: ".subckt sampler a\n.ends\n")
    lines = sampler._deck("title", "tt", 4, 32, 1.3, ("dc 1.3", "dc 1.3"), "tran 10p 10n").splitlines()
    assert lines.count(".option klu") == 1
    assert lines.index(".option klu") < lines.index(".control")


def test_sampler_deck_keeps_only_what_it_writes(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: "* tt\n")
    monkeypatch.setattr(spice, "netlist_text", lambda: ".subckt sampler a\n.ends\n")
    lines = sampler._deck("title", "tt", 4, 32, 1.3, ("dc 1.3", "dc 1.3"),
                          "tran 10p 10n\n" + sampler._waves()).splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    # The searches measure v(q), which the wave holds
    assert saved == written and "v(q)" in saved[0] and len(saved[0]) == 7 + sampler.BITS
    assert lines.index(".control") < lines.index("save " + " ".join(saved[0])) < lines.index("tran 10p 10n")
