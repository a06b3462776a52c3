import re
from pathlib import Path

import numpy as np
import pytest

from rx import spice
from rx.bench import ring
from rx.measure.clock import MeasurementError
from rx.model import fll

WINDOW = ring.EXCURSION_WINDOW


# WINDOWED DEPARTURE
def pulses(*shapes, level=1.0, stop=100e-9):
    """A constant level with rectangular (start, length, relative step) pulses, edges 1 fs wide."""
    points = [(0.0, level), (stop, level)]
    for start, length, step in shapes:
        points += [(start, level), (start + 1e-15, level * (1 + step)),
                   (start + length, level * (1 + step)), (start + length + 1e-15, level)]
    points.sort()
    time, value = (np.array(column) for column in zip(*points))
    return time, value


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_pulse_of_either_sign(step):
    # 3 ns at 2 % in a 10 ns window
    time, value = pulses((40e-9, 3e-9, step))
    assert ring.windowed_ppm(time, value, 0.0, 100e-9, 1.0) == pytest.approx(6000, abs=1)


def test_departure_is_against_the_settled_value():
    time, value = pulses((40e-9, 3e-9, 0.02), level=2.0)
    assert ring.windowed_ppm(time, value, 0.0, 100e-9, 2.0) == pytest.approx(6000, abs=1)
    assert ring.windowed_ppm(time, value, 0.0, 100e-9, 2.0 * 1.001) == pytest.approx(4995, abs=1)


@pytest.mark.parametrize("first, second", [(0.02, -0.01), (-0.01, 0.02), (-0.02, 0.01), (0.01, -0.02)])
def test_larger_of_two_pulses_in_either_order(first, second):
    time, value = pulses((20e-9, 3e-9, first), (60e-9, 3e-9, second))
    assert ring.windowed_ppm(time, value, 0.0, 100e-9, 1.0) == pytest.approx(6000, abs=1)


def test_pulse_outside_the_range_is_ignored():
    time, value = pulses((5e-9, 3e-9, 0.02), (85e-9, 3e-9, 0.02))
    assert ring.windowed_ppm(time, value, 10e-9, 80e-9, 1.0) < 1
    # a window that ends on the range's end still sees a pulse just inside it
    assert ring.windowed_ppm(time, value, 10e-9, 88.1e-9, 1.0) == pytest.approx(6000, abs=1)


def test_window_length_sets_the_answer():
    time, value = pulses((40e-9, 3e-9, 0.02))
    assert ring.windowed_ppm(time, value, 0.0, 100e-9, 1.0, window=5e-9) == pytest.approx(12000, abs=2)


def garbled(case):
    time, value = pulses((40e-9, 3e-9, 0.02))
    time, value = time.copy(), value.copy()
    arguments = {"t_start": 0.0, "t_stop": 100e-9, "settled": 1.0}
    if case == "time repeats":
        time[3] = time[2]
    elif case == "time falls":
        time[[2, 3]] = time[[3, 2]]
    elif case == "nan value":
        value[2] = np.nan
    elif case == "infinite value":
        value[2] = np.inf
    elif case == "settled zero":
        arguments["settled"] = 0.0
    elif case == "settled negative":
        arguments["settled"] = -1.0
    elif case == "settled nan":
        arguments["settled"] = np.nan
    elif case == "starts before the waveform":
        arguments["t_start"] = -1e-9
    elif case == "stops after the waveform":
        arguments["t_stop"] = 101e-9
    elif case == "shorter than a window":
        arguments["t_start"], arguments["t_stop"] = 40e-9, 49e-9
    elif case == "values short":
        value = value[:-1]
    elif case == "one point":
        time, value = time[:1], value[:1]
    return time, value, arguments


@pytest.mark.parametrize("case", [
    "time repeats", "time falls", "nan value", "infinite value", "settled zero", "settled negative",
    "settled nan", "starts before the waveform", "stops after the waveform", "shorter than a window",
    "values short", "one point",
])
def test_garbled_input_fails(case):
    time, value, arguments = garbled(case)
    with pytest.raises(MeasurementError):
        ring.windowed_ppm(time, value, **arguments)


def test_nan_in_time_fails():
    time, value = pulses((40e-9, 3e-9, 0.02))
    time = time.copy()
    time[3] = np.nan
    with pytest.raises(MeasurementError):
        ring.windowed_ppm(time, value, 0.0, 100e-9, 1.0)


# CURVE SLOPE
def test_slope_of_a_power_law():
    current = np.geomspace(5e-6, 160e-6, 6)
    mhz = 3e6 * current ** 0.8
    for point in (6e-6, 30e-6, 100e-6):
        assert ring.log_slope(point, current, mhz) == pytest.approx(0.8, abs=1e-9)


def test_slope_of_a_curve_with_a_knee():
    # slope 0.5 up to 32 uA, 0.9 above
    current = np.array([8e-6, 16e-6, 32e-6, 64e-6, 128e-6])
    mhz = np.where(current <= 32e-6, 500 * (current / 32e-6) ** 0.5, 500 * (current / 32e-6) ** 0.9)
    assert ring.log_slope(20e-6, current, mhz) == pytest.approx(0.5, abs=1e-9)
    assert ring.log_slope(45e-6, current, mhz) == pytest.approx(0.9, abs=1e-9)
    # past the curve's ends the end segments carry on
    assert ring.log_slope(6e-6, current, mhz) == pytest.approx(0.5, abs=1e-9)
    assert ring.log_slope(200e-6, current, mhz) == pytest.approx(0.9, abs=1e-9)


# CODE SCHEDULE
def sources(lines):
    """{node: [(time, level), ...]} of the code sources, levels as the text gives them."""
    table = {}
    for line in lines:
        match = re.fullmatch(r"v(cb\d+) (cb\d+) 0 pwl\((.*)\)", line)
        assert match and match.group(1) == match.group(2), line
        values = match.group(3).split()
        table[match.group(2)] = [(float(t), level) for t, level in zip(values[::2], values[1::2])]
    return table


def port_bits(band, fine):
    """band[3] first, fine[0] last."""
    return [band >> k & 1 for k in (3, 2, 1, 0)] + [fine >> k & 1 for k in range(8, -1, -1)]


def test_schedule_levels_in_port_order():
    lines, nodes = ring.code_schedule((7, 511), (8, 290))
    assert nodes == " ".join(f"cb{k}" for k in range(13))
    table = sources(lines)
    assert list(table) == nodes.split()
    level = {0: "0", 1: "{vsup}"}
    for k, (before, after) in enumerate(zip(port_bits(7, 511), port_bits(8, 290))):
        assert [point[1] for point in table[f"cb{k}"]] == [level[before], level[before], level[after]], k


def test_schedule_times():
    table = sources(ring.code_schedule((7, 511), (8, 290))[0])
    # band[3] rises; fine[8] holds high
    for node in ("cb0", "cb4"):
        times = [point[0] for point in table[node]]
        assert times[0] == 0
        assert times[1] == pytest.approx(ring.T_CODE, rel=1e-6)
        assert times[2] - times[1] == pytest.approx(ring.CODE_EDGE, rel=1e-4)
    assert table["cb0"][1][1] == "0" and table["cb0"][2][1] == "{vsup}"
    assert table["cb4"][1][1] == "{vsup}" and table["cb4"][2][1] == "{vsup}"
    # fine[0] falls
    assert table["cb12"][1][1] == "{vsup}" and table["cb12"][2][1] == "0"


def test_schedule_moves_the_change():
    table = sources(ring.code_schedule((7, 511), (8, 290), t_change=40e-9, edge=50e-12)[0])
    assert [point[0] for point in table["cb0"]] == pytest.approx([0, 40e-9, 40.05e-9], rel=1e-6)


@pytest.mark.parametrize("old, new", [((16, 0), (8, 0)), ((8, 0), (8, 512)), ((-1, 0), (0, 0)), ((0, -1), (0, 0))])
def test_schedule_refuses_codes_out_of_range(old, new):
    with pytest.raises(ValueError):
        ring.code_schedule(old, new)


# DECKS
OLD, NEW = (7, 511), (8, 290)


def tran_stop(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return float(lines[0][2])


def test_step_deck_drives_the_dac_from_the_schedule():
    static = ring.deck(*OLD, "tt", t_stop=ring.T_CODE + ring.T_OBSERVE, options=ring.STEP_OPTIONS)
    text = ring.step_deck(OLD, NEW, "tt")
    lines = text.splitlines()
    nodes = " ".join(f"cb{k}" for k in range(13))
    assert f"xdac {nodes} vbp_dac vbp vbn vdd 0 ring_dac" in lines
    assert f"xdac {ring._codes(*OLD)} vbp_dac vbp vbn vdd 0 ring_dac" not in text
    assert [line for line in lines if line.startswith("xdac")] == [f"xdac {nodes} vbp_dac vbp vbn vdd 0 ring_dac"]
    for line in ring.code_schedule(OLD, NEW)[0]:
        assert line in lines
    # everything else of the static deck is there: ring, wires, clock buffers, loads, options
    others = [line for line in static.splitlines() if not line.startswith("xdac")]
    assert [line for line in lines if not line.startswith(("xdac", "vcb"))] == others
    assert any(line.startswith("xring vbp vbn en ") for line in lines)
    assert sum(line.endswith(" clkbuf") for line in lines) == 4 * ring.PHASES
    assert tran_stop(text) == pytest.approx(ring.T_CODE + ring.T_OBSERVE, rel=1e-9)
    assert ring.STEP_OPTIONS in lines


def test_tail_deck_holds_the_ring_stopped_to_the_end():
    text = ring.tail_deck(OLD, NEW, "tt")
    lines = text.splitlines()
    nodes = " ".join(f"cb{k}" for k in range(13))
    assert "ven en 0 0" in lines
    assert not any(line.startswith("ven ") and "pwl" in line for line in lines)
    assert [line for line in lines if line.startswith("xdac")] == [f"xdac {nodes} vbp_dac vbp vbn vdd 0 ring_dac"]
    for line in ring.code_schedule(OLD, NEW)[0]:
        assert line in lines
    assert any(line.startswith("xring vbp vbn en ") for line in lines)
    assert not any(line.endswith(" clkbuf") for line in lines)
    assert tran_stop(text) == pytest.approx(ring.T_CODE + ring.T_TAIL, rel=1e-6)
    assert f"wrdata tail.txt {ring.CONTROL_SAVE}" in lines


# STEP CODES
@pytest.mark.parametrize("band", [1, 9, 15])
def test_step_codes(band):
    steps = ring.step_codes(band)
    assert [name for name, _, _ in steps] == ["fine_31", "fine_223", "fine_255", "band_up"]
    for (_, old, new), fine in zip(steps[:3], (31, 223, 255)):
        assert old == (band, fine) and new == (band, fine + 1)
    _, old, new = steps[3]
    assert old == (band - 1, 511)
    assert new == (band, fll.moved_fine(band - 1, 511, True))


def test_step_codes_at_band_0():
    _, old, new = ring.step_codes(0)[3]
    assert old == (0, 511) and new == (1, fll.moved_fine(0, 511, True))
    assert [old for _, old, _ in ring.step_codes(0)[:3]] == [(0, 31), (0, 223), (0, 255)]


# CODE STEP WITH THE SIMULATOR STOOD IN FOR
# Control current 30 uA stepping to 33 uA. The curve's slope is 0.5 below 32 uA and 0.8 above,
# and its absolute frequency is not the stand-in ring's.
CURVE_CURRENT = np.array([8e-6, 16e-6, 32e-6, 64e-6, 128e-6])
CURVE_MHZ = np.where(CURVE_CURRENT <= 32e-6, 480 * (CURVE_CURRENT / 32e-6) ** 0.5, 480 * (CURVE_CURRENT / 32e-6) ** 0.8)
OLD_CURRENT, NEW_CURRENT = 30e-6, 33e-6
NEW_SLOPE = 0.8
RATIO = (NEW_CURRENT / 32e-6) ** 0.8 / (OLD_CURRENT / 32e-6) ** 0.5
OLD_HZ = 500e6
NEW_HZ = OLD_HZ * RATIO
RING_STEP = 10e-12
TAIL_STEP = 0.1e-9


def ring_wave(segments, phase=0.0):
    """Rows of a ring wave file from (start, hz) stretches of constant frequency."""
    count = int(round((ring.T_CODE + ring.T_OBSERVE) / RING_STEP)) + 1
    time = np.arange(count) * RING_STEP
    cycles = np.full(count, phase)
    for (start, hz), (end, _) in zip(segments, segments[1:] + [(np.inf, 0.0)]):
        cycles += hz * np.clip(time - start, 0, end - start)
    swing = 0.6 * np.sin(2 * np.pi * cycles)
    columns = [time, 0.9 + swing, 0.9 - swing] + [np.zeros(count)] * ring.PHASES + [np.full(count, -1e-3)] * 2
    return np.column_stack(columns)


def clean_ring():
    return ring_wave([(0.0, OLD_HZ), (ring.T_CODE, NEW_HZ)])


def tail_wave(extra=None):
    """Rows of a tail file: the current steps at T_CODE, times (1 + extra(time after the change))."""
    count = int(round((ring.T_CODE + ring.T_TAIL) / TAIL_STEP)) + 1
    time = np.linspace(0.0, ring.T_CODE + ring.T_TAIL, count)
    current = np.where(time < ring.T_CODE, OLD_CURRENT, NEW_CURRENT)
    if extra is not None:
        after = time >= ring.T_CODE
        current[after] *= 1 + extra(time[after] - ring.T_CODE)
    return np.column_stack([time, current])


@pytest.fixture
def stand_in(monkeypatch):
    """Replaces ngspice with writers of the given wave and tail rows; records what ran."""
    runs = []
    files = {}

    def fake_run(deck, folder, name="run", timeout=1800, hspice=True):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        runs.append((name, folder.name, deck))
        if name == "step":
            np.savetxt(folder / "wave.txt", files["wave"])
        elif name == "tail":
            np.savetxt(folder / "tail.txt", files["tail"])
        else:
            raise AssertionError(f"unexpected run {name}")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)

    def step(tmp_path, wave, tail, old=(9, 255), new=(9, 256)):
        files["wave"], files["tail"] = wave, tail
        return ring.code_step(tmp_path, "fine_255", old, new, CURVE_CURRENT, CURVE_MHZ, "tt")

    step.runs = runs
    return step


def test_clean_step_reads_the_curves_ratio(stand_in, tmp_path):
    figures = stand_in(tmp_path, clean_ring(), tail_wave())
    assert figures["nominal_ppm"] == pytest.approx((RATIO - 1) * 1e6, abs=0.5)
    assert figures["ring_ppm"] < 1
    assert figures["tail_ppm"] < 1 and figures["dac_early_ppm"] < 1 and figures["end_ppm"] < 1
    assert figures["excursion_ppm"] < 1
    assert sorted((name, folder) for name, folder, _ in stand_in.runs) == [("step", "ring"), ("tail", "tail")]
    decks = {name: deck for name, _, deck in stand_in.runs}
    assert "xdac cb0 " in decks["step"] and "ven en 0 0" in decks["tail"]


def test_reference_is_not_the_current_ratio(stand_in, tmp_path):
    # A ring that settles where a linear current ratio would put it misses by about 39,000 ppm
    wrong_hz = OLD_HZ * NEW_CURRENT / OLD_CURRENT
    figures = stand_in(tmp_path, ring_wave([(0.0, OLD_HZ), (ring.T_CODE, wrong_hz)]), tail_wave())
    assert figures["ring_ppm"] == pytest.approx((wrong_hz / NEW_HZ - 1) * 1e6, rel=1e-4)


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_ring_glitch_shows_in_ring_ppm(stand_in, tmp_path, step):
    # 2 ns at 1 % in a 10 ns window
    start = ring.T_CODE + 12e-9
    wave = ring_wave([(0.0, OLD_HZ), (ring.T_CODE, NEW_HZ), (start, NEW_HZ * (1 + step)), (start + 2e-9, NEW_HZ)])
    figures = stand_in(tmp_path, wave, tail_wave())
    assert figures["ring_ppm"] == pytest.approx(2000, abs=5)
    assert figures["tail_ppm"] < 1
    assert figures["excursion_ppm"] == figures["ring_ppm"]


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_bump_in_the_current_shows_in_tail_ppm(stand_in, tmp_path, sign):
    # 40 samples of 0.1 ns at 0.5 %, 200 ns after the change: 2000 ppm of current, times slope 0.8
    def bump(after):
        index = np.arange(after.size)
        first = int(round(200e-9 / TAIL_STEP))
        return np.where((index >= first) & (index < first + 40), sign * 0.005, 0.0)

    figures = stand_in(tmp_path, clean_ring(), tail_wave(bump))
    assert figures["tail_ppm"] == pytest.approx(NEW_SLOPE * 2000, abs=2)
    assert figures["ring_ppm"] < 1 and figures["dac_early_ppm"] < 1
    assert figures["excursion_ppm"] == figures["tail_ppm"]


def test_slow_settling_current_reads_from_the_end_of_the_ring_run(stand_in, tmp_path):
    # 1 % settling with 50 ns: the worst tail window is the first, 20 to 30 ns after the change
    tau = 50e-9
    figures = stand_in(tmp_path, clean_ring(), tail_wave(lambda after: 0.01 * np.exp(-after / tau)))
    mean = 0.01 * tau / WINDOW * (np.exp(-20e-9 / tau) - np.exp(-30e-9 / tau))
    early = 0.01 * tau / WINDOW * (1 - np.exp(-10e-9 / tau))
    assert figures["tail_ppm"] == pytest.approx(NEW_SLOPE * mean * 1e6, abs=2)
    assert figures["dac_early_ppm"] == pytest.approx(NEW_SLOPE * early * 1e6, abs=2)
    assert figures["end_ppm"] < 1


def test_start_up_edges_are_not_read(stand_in, tmp_path):
    # three cycles at 375 MHz up to T_SETTLE, then four at 500 MHz up to the change
    wave = ring_wave([(0.0, 375e6), (ring.T_SETTLE, OLD_HZ), (ring.T_CODE, NEW_HZ)])
    figures = stand_in(tmp_path, wave, tail_wave())
    assert figures["ring_ppm"] < 1


def test_late_ring_start(stand_in, tmp_path):
    # held a quarter cycle low, the ring's edges come half a ns after it starts
    def late(start):
        return ring_wave([(0.0, 0.0), (start, OLD_HZ), (ring.T_CODE, NEW_HZ)], phase=-0.25)

    # edges at 10.5, 12.5 and 14.5 ns
    figures = stand_in(tmp_path, late(10e-9), tail_wave())
    assert figures["nominal_ppm"] == pytest.approx((RATIO - 1) * 1e6, abs=0.5)
    # edges at 12.5 and 14.5 ns only
    with pytest.raises(MeasurementError):
        stand_in(tmp_path, late(12e-9), tail_wave())


def test_current_not_positive_fails(stand_in, tmp_path):
    tail = tail_wave()
    tail[-1, 1] = 0.0
    with pytest.raises(MeasurementError):
        stand_in(tmp_path, clean_ring(), tail)


# CHARACTERISATION WITH THE SIMULATOR STOOD IN FOR
def stand_in_currents():
    band = 20e-6 * 1.055 ** np.arange(ring.BANDS)
    return band[:, None] * (1 + 270e-6 * np.arange(ring.FINES)[None, :])


def stand_in_ring(duration, hz=500e6, step=10e-12):
    time = np.arange(int(round(duration / step)) + 1) * step
    swing = 0.6 * np.sin(2 * np.pi * hz * time)
    outputs = [0.9 + 0.9 * np.sin(2 * np.pi * (hz * time - k / ring.PHASES)) for k in range(ring.PHASES)]
    return time, 0.9 + swing, 0.9 - swing, outputs, np.full(time.size, 200e-6), np.full(time.size, 2e-3)


@pytest.mark.parametrize("worst", ["fine_31", "band_up"])
@pytest.mark.parametrize("ppm_per_volt", [0.1, -0.1])
def test_characterise_reports_the_worst_step_and_the_supply_slope(monkeypatch, tmp_path, worst, ppm_per_volt):
    currents = stand_in_currents()
    reference = currents[9, 256]

    def fake_currents(folder, corner=None, vdd=None, temp=None, seed=None, bands=None, short=False):
        low, count = bands if bands is not None else (0, ring.BANDS)
        return currents[low:low + count]

    def fake_frequency(folder, band, fine, corner=None, vdd=None, temp=None, options=""):
        supply = ring._vdd(corner) if vdd is None else vdd
        return 500.0 * (currents[band, fine] / reference) ** 0.8 * (1 + ppm_per_volt * (supply - ring._vdd(corner)))

    def fake_simulate(folder, band, fine, corner=None, vdd=None, temp=None, t_stop=ring.T_STOP, options=""):
        return stand_in_ring(t_stop)

    def fake_step(folder, name, old, new, curve_current, curve_mhz, corner=None):
        excursion = 900.0 if name == worst else 100.0 + len(name)
        return {"excursion_ppm": excursion, "ring_ppm": excursion, "tail_ppm": 0.0, "dac_early_ppm": 0.0,
                "end_ppm": 0.0, "phase_ps": excursion / 100, "nominal_ppm": 1000.0}

    monkeypatch.setattr(ring, "dac_currents", fake_currents)
    monkeypatch.setattr(ring, "code_frequency", fake_frequency)
    monkeypatch.setattr(ring, "simulate", fake_simulate)
    monkeypatch.setattr(ring, "code_step", fake_step)
    figures = ring.characterise(tmp_path, "tt", seeds=[101, 102], workers=2)
    assert figures["step_excursion_ppm"] == 900.0
    assert figures[f"step_{worst}_ppm"] == 900.0
    assert figures["step_phase_ps"] == pytest.approx(9.0)
    # a tenth of the frequency a volt is 100 ppm/mV, whichever way the ring moves
    assert figures["supply_ppm_per_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["fine_step_mean_ppm"] == pytest.approx(ring.fine_steps_ppm(ring.log_interp(
        currents, currents[[b for b, _ in ring.CURVE_CODES], [f for _, f in ring.CURVE_CODES]],
        [fake_frequency(None, b, f, "tt") for b, f in ring.CURVE_CODES])).mean(), rel=1e-9)


def test_characterise_runs_every_ring_transient_with_klu(monkeypatch, tmp_path):
    currents = stand_in_currents()
    reference = currents[9, 256]
    transients, steps = [], []

    def fake_currents(folder, corner=None, vdd=None, temp=None, seed=None, bands=None, short=False):
        low, count = bands if bands is not None else (0, ring.BANDS)
        return currents[low:low + count]

    def fake_simulate(folder, band, fine, corner=None, vdd=None, temp=None, t_stop=ring.T_STOP, options=""):
        transients.append((t_stop, options))
        mhz = 500.0 * (currents[band, fine] / reference) ** 0.8
        return stand_in_ring(t_stop, mhz * 1e6)

    def fake_step(folder, name, old, new, curve_current, curve_mhz, corner=None):
        steps.append(ring.step_deck(old, new, corner).count(ring.TRAN_OPTIONS))
        return {"excursion_ppm": 100.0, "ring_ppm": 100.0, "tail_ppm": 0.0, "dac_early_ppm": 0.0,
                "end_ppm": 0.0, "phase_ps": 1.0, "nominal_ppm": 200.0}

    monkeypatch.setattr(spice, "header_text", lambda corner=None: "* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    monkeypatch.setattr(spice, "netlist_text",
                        lambda: "".join(f".subckt {cell} a\n.ends\n" for cell in ("ring", "ring_dac", "clkbuf", "bias")))
    monkeypatch.setattr(ring, "dac_currents", fake_currents)
    monkeypatch.setattr(ring, "simulate", fake_simulate)
    monkeypatch.setattr(ring, "code_step", fake_step)
    ring.characterise(tmp_path, "tt", seeds=[101], workers=2)
    # six curve codes, two supplies and the spacing run, every one with KLU
    assert len(transients) == len(ring.CURVE_CODES) + 3
    assert all(option == ring.TRAN_OPTIONS == ".option klu" for _, option in transients)
    assert max(stop for stop, _ in transients) == ring.T_SPACING_STOP
    assert steps == [1] * 4
    # the DAC's operating-point sweep keeps Sparse
    assert "klu" not in ring.dac_deck(0, 1, "tt").lower()
