import numpy as np
import pytest

from rx import spice
from rx.bench import frontend
from rx.measure.waveform import MeasureError

UI = 1e-9


# RESPONSE
def bump_response(freq, dc=0.5, centre=700e6):
    return dc * (1 + 4 * np.exp(-(np.log10(freq) - np.log10(centre)) ** 2 / 0.1))


def test_response_known_answer():
    freq = np.logspace(5, 10, 401)
    figures = frontend.response_figures(freq, bump_response(freq))
    expected_boost = 20 * np.log10(bump_response(500e6) / bump_response(1e5))
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert figures["boost_db"] == pytest.approx(expected_boost, abs=0.05)
    assert figures["gain_500m_db"] == pytest.approx(20 * np.log10(bump_response(500e6)), abs=0.05)
    assert figures["peak_hz"] == pytest.approx(700e6, rel=0.03)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(2.5), abs=0.01)


def test_response_loss_gives_negative_boost():
    freq = np.logspace(5, 10, 401)
    gain = 1 / np.abs(1 + 1j * freq / 100e6)
    figures = frontend.response_figures(freq, gain)
    assert figures["boost_db"] == pytest.approx(20 * np.log10(1 / abs(1 + 5j)), abs=0.05)
    assert figures["peak_hz"] == pytest.approx(1e5)


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(5, 10, 5), np.ones(4)),
    (np.logspace(5, 10, 5), np.array([1, 1, np.nan, 1, 1])),
    (np.logspace(10, 5, 5), np.ones(5)),
    (np.logspace(7, 10, 5), np.ones(5)),
    (np.logspace(5, 8, 5), np.ones(5)),
    (np.logspace(5, 10, 5), np.array([1, 1, 0, 1, 1])),
])
def test_response_garbled_fails(freq, gain):
    with pytest.raises(MeasureError):
        frontend.response_figures(freq, gain)


# EYE
def nrz(levels, phase, jitter, ramp=20e-12):
    """Bit levels with edges at k UI + phase, moved by +jitter and -jitter in turn."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        edge = k * UI + phase + (jitter if k % 2 == 0 else -jitter)
        times += [edge - ramp / 2, edge + ramp / 2]
        values += [levels[k - 1], levels[k]]
    times.append(len(levels) * UI + phase)
    values.append(levels[-1])
    grid = np.arange(0, times[-1], 1e-12)
    return grid, np.interp(grid, times, values)


def prbs_levels(count=120):
    return [0.2 if bit else -0.2 for bit in frontend.prbs7(count)]


@pytest.mark.parametrize("phase", [0.3 * UI, 0.0])
def test_eye_known_answer(phase):
    time, diff = nrz(prbs_levels(), phase, 0.1 * UI)
    figures = frontend.eye_figures(time, diff, start=2 * UI)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)
    assert figures["crossing_spread_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["eye_height"] == pytest.approx(0.4, abs=0.01)
    assert figures["swing_ppd"] == pytest.approx(0.4, abs=0.01)
    assert figures["eye_centre_ui"] == pytest.approx(np.mod(phase / UI + 0.5, 1), abs=0.02)


def test_eye_worst_levels_in_both_orders():
    levels = prbs_levels()
    ones = [k for k, level in enumerate(levels) if level > 0]
    zeros = [k for k, level in enumerate(levels) if level < 0]
    levels[ones[10]] = 0.15
    levels[zeros[20]] = -0.25
    for sign in (1, -1):
        time, diff = nrz([sign * level for level in levels], 0.3 * UI, 0.05 * UI)
        figures = frontend.eye_figures(time, diff, start=2 * UI)
        assert figures["eye_height"] == pytest.approx(0.35, abs=0.01)
        assert figures["eye_width_ui"] == pytest.approx(0.9, abs=0.02)


def test_eye_garbled_fails():
    time, diff = nrz(prbs_levels(), 0.3 * UI, 0.1 * UI)
    broken = diff.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        frontend.eye_figures(time, broken)
    with pytest.raises(MeasureError):
        frontend.eye_figures(time[::-1], diff)
    with pytest.raises(MeasureError):
        frontend.eye_figures(time[:5000], diff[:5000])
    with pytest.raises(MeasureError):
        frontend.eye_figures(time, np.full_like(diff, 0.2))
    with pytest.raises(MeasureError):
        frontend.eye_figures(time, diff[:-1])


# SIMULATOR OUTPUT
def test_prbs7_period():
    bits = frontend.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_missing_operating_point_fails():
    with pytest.raises(spice.SimulationError):
        frontend.op_values("v(outp) = 1.4\n", ["v(outp)", "v(outn)"])
    assert frontend.op_values("v(outp) = 1.4\n", ["v(outp)"]) == {"v(outp)": 1.4}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ac_gain.txt"
    path.write_text("1e5 0.5\n1e6 garbage\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 1)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", 1)


# CALIBRATION COMMON MODE
def test_calibration_common_mode_needs_the_front_end_cells(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sampler inp inn clk t5 t4 t3 t2 t1 t0 q qb vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(spice.SimulationError, match="ctle_stage"):
        frontend.calibration_common_mode(tmp_path, "tt")


def test_calibration_deck_raises_cal_en():
    normal, _ = frontend.front_end("tt", "", load="capacitors")
    calibration, _ = frontend.front_end("tt", "", load="capacitors", calibration=True)
    assert "rcal cal_en vss 1k\n" in normal and "rcal cal_en vdd" not in normal
    assert "rcal cal_en vdd 1k\n" in calibration and "rcal cal_en vss" not in calibration


def test_repeated_time_points():
    time = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    values = np.array([0.1, 0.2, 0.2, 0.2, 0.3])
    kept_time, kept = frontend.drop_repeated_points(time, values)
    assert list(kept_time) == [0.0, 1.0, 2.0]
    assert list(kept) == [0.1, 0.2, 0.3]
    with pytest.raises(MeasureError, match="repeated"):
        frontend.drop_repeated_points(time, np.array([0.1, 0.2, 0.2001, 0.2, 0.3]))
    # a time running backwards is left for eye_figures to refuse
    backwards, _ = frontend.drop_repeated_points(np.array([0.0, 2.0, 1.0]), np.zeros(3))
    with pytest.raises(MeasureError):
        frontend.eye_figures(backwards, np.zeros(3))
