import types

import numpy as np
import pytest

from rx import spice
from rx.bench import model
from rx.model import link, loop

from standin import ring_table


# STAND-IN RING
def find_code(table, target):
    index = np.argmin(np.abs(table - target))
    return divmod(int(index), table.shape[1])


def stand_in_ring(scale_per_volt=0.0, scale_per_degree=0.0, nominal=(1.8, 27.0)):
    """Control current in uA equal to the frequency in MHz, so that the curve is the identity."""
    def dac_currents(folder, vdd=None, temp=None):
        vdd = nominal[0] if vdd is None else vdd
        temp = nominal[1] if temp is None else temp
        return ring_table(1 + scale_per_volt * (vdd - nominal[0]) + scale_per_degree * (temp - nominal[1])) * 1e-6

    def current_to_frequency(folder, vdd=None, temp=None, workers=3):
        assert workers <= 2
        mhz = np.array([300.0, 500.0, 800.0])
        return mhz * 1e-6, mhz

    def log_interp(x, xs, ys):
        return np.exp(np.interp(np.log(x), np.log(xs), np.log(ys)))

    def simulate(folder, band, fine, vdd=None, temp=None, t_stop=24e-9, options=""):
        assert options == model.RING_OPTIONS
        mhz = dac_currents(folder, vdd, temp)[band, fine] * 1e6
        time = np.arange(0, 24e-9, 10e-12)
        plus = np.sin(2 * np.pi * mhz * 1e6 * time)
        return time, plus, -plus, None, None, None

    def frequency_table(folder, vdd=None, temp=None, workers=3, short=False, options=""):
        # the model's table comes from the short DAC sweep and the lane's solver settings
        assert short and options == model.RING_OPTIONS
        current, mhz = current_to_frequency(folder, vdd, temp, workers)
        return log_interp(dac_currents(folder, vdd, temp), current, mhz)

    def phase_offsets_ps(folder, band, fine, t_stop=None, options=""):
        assert t_stop == model.PHASE_STOP and options == model.RING_OPTIONS
        return np.arange(10) * 200.0

    return types.SimpleNamespace(frequency_table=frequency_table, find_code=find_code, simulate=simulate,
                                 phase_offsets_ps=phase_offsets_ps, T_STOP=24e-9)


def rc_response():
    time = np.arange(0.0, 10e-9, 5e-12)
    return link.StepResponse(time, 0.4 * (1 - np.exp(-time / 150e-12)), -0.2)


# SAMPLER
def test_calibrated_offset_known_answers():
    assert model.calibrated_offset(10.0, 2.5) == (28, 0.0)
    assert model.calibrated_offset(10.0, -2.5) == (36, 0.0)
    code, residual = model.calibrated_offset(11.0, 2.5)
    assert (code, residual) == (28, pytest.approx(1.0))
    # at the rail the offset is left over
    assert model.calibrated_offset(200.0, 2.5) == (0, pytest.approx(120.0))


def test_calibrated_offset_rejects_garbage():
    with pytest.raises(model.ModelError):
        model.calibrated_offset(float("nan"), 2.5)
    with pytest.raises(model.ModelError):
        model.calibrated_offset(5.0, 0.0)


# RING CHECKS
def test_table_and_phase_checks():
    model.check_table(ring_table())
    with pytest.raises(model.ModelError):
        model.check_table(ring_table()[:, :256])
    broken = ring_table()
    broken[3, 7] = np.nan
    with pytest.raises(model.ModelError):
        model.check_table(broken)
    model.check_phases(np.arange(10) * 200.0, 500.0)
    with pytest.raises(model.ModelError):
        model.check_phases(np.arange(10)[::-1] * 200.0, 500.0)
    with pytest.raises(model.ModelError):
        model.check_phases(np.arange(10) * 250.0, 500.0)


# EYE
def test_eye_width_of_clean_response():
    eye, crossings = model.eye_width(rc_response())
    assert 0.85 < eye <= 1.0
    assert crossings > 50
    slow = link.StepResponse(np.arange(0.0, 20e-9, 5e-12),
                             0.4 * (1 - np.exp(-np.arange(0.0, 20e-9, 5e-12) / 600e-12)), -0.2)
    assert model.eye_width(slow)[0] < eye - 0.1


# WHOLE BENCH ON STAND-INS
@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "measure_response", lambda folder: (rc_response(), 1.3, 150e-15))
    monkeypatch.setattr(model, "measure_sampler", lambda folder, vcm: {
        "trim_step_mv": 2.6, "offset_mid_mv": 3.0, "trim_code": 31, "residual_mv": 0.4})
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {c} a b" for c in spice.LEAVES))
    monkeypatch.setattr(model, "SUPPLY_RAMP_US", 10000.0)
    monkeypatch.setattr(model, "TEMPERATURE_RAMP_US", 20000.0)
    monkeypatch.setattr(loop, "RAMP_HOLD_US", 100.0)
    monkeypatch.setattr(model, "ring", stand_in_ring(0.05, -0.0002))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_run_on_stand_ins(stand_ins):
    printed = {}
    figures = model.run(stand_ins, bits=20000, report=lambda name, value: printed.setdefault(name, value))
    for name in ("band", "fine", "table_mhz", "offsets_mv", "trim_step_mv", "eye_width_ui", "acquire_us",
                 "drift_supply_ppm", "drift_temperature_ppm", "errors_plus_2000ppm", "errors_minus_2000ppm",
                 "bits", "margin_ui"):
        assert name in figures
    assert figures["errors_plus_2000ppm"] == 0 and figures["errors_minus_2000ppm"] == 0
    assert figures["bits"] >= 20000
    assert figures["table_mhz"].shape == (16, 512)
    assert len(figures["offsets_mv"]) == 10
    assert figures["drift_supply_ppm"] < 600
    # 5 %/V over 0.09 V and -0.02 %/C over 67 C, seen through the stand-in's transients
    assert printed["ring_1.89v_27c_mhz"] / printed["ring_1.8v_27c_mhz"] == pytest.approx(1.0045, abs=1e-3)
    assert printed["ring_1.8v_-40c_mhz"] / printed["ring_1.8v_27c_mhz"] == pytest.approx(1.0134, abs=1e-3)
    # the ring's error at its code adds to the data's offset, with the data's sign
    ring_ppm = (figures["ring_mhz"] / 500 - 1) * 1e6
    assert printed["offset_plus_ppm"] == pytest.approx(2000 - ring_ppm, abs=5)
    assert printed["offset_minus_ppm"] == pytest.approx(-2000 - ring_ppm, abs=5)


def test_ramps_only_on_request(stand_ins):
    printed = {}
    figures = model.run(stand_ins, bits=20000, ramps=False, report=lambda name, value: printed.setdefault(name, value))
    assert "drift_supply_ppm" not in figures and "drift_temperature_ppm" not in figures
    assert not any(name.startswith("ring_1") for name in printed)
    assert figures["errors_plus_2000ppm"] == 0 and "acquire_us" in figures


def test_lane_steps_stop_before_the_phases_and_the_link(stand_ins, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the lane's model steps ran a step that the lane does not read")

    monkeypatch.setattr(model.ring, "phase_offsets_ps", refuse)
    monkeypatch.setattr(link, "simulate", refuse)
    monkeypatch.setattr(loop, "acquire", refuse)
    printed = {}
    figures = model.run(stand_ins, ramps=False, link_runs=False,
                        report=lambda name, value: printed.setdefault(name, value))
    assert figures["table_mhz"].shape == (16, 512)
    assert figures["offsets_mv"] == [0.4] * 10 and figures["trim_step_mv"] == 2.6
    assert figures["eye_width_ui"] == pytest.approx(model.eye_width(rc_response())[0])
    assert not {"errors_plus_2000ppm", "bits", "acquire_us", "band", "spacing_min_ps"} & set(printed)


@pytest.mark.parametrize("argv, ramps", [([], False), (["--ramps"], True)])
def test_main_runs_the_ramps_only_with_the_flag(monkeypatch, tmp_path, argv, ramps):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(model, "run", lambda folder, ramps=True: calls.append(ramps))
    assert model.main(argv) == 0
    assert calls == [ramps]


def test_main_fails_without_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "netlist_text", lambda: "")
    assert model.main([]) != 0
    assert "leaf netlists missing" in capsys.readouterr().err


def test_main_fails_on_a_failed_simulation(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "netlist_text", lambda: "\n".join(f".subckt {c} a b" for c in spice.LEAVES))

    def failed(folder):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(model, "measure_response", failed)
    assert model.main([]) != 0


def test_garbled_response_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout: "")
    monkeypatch.setattr(model, "response_deck", lambda load: "")
    monkeypatch.setattr(model, "measure_sampler_load", lambda folder: 150e-15)
    (tmp_path / "response.txt").write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(spice.SimulationError):
        model.measure_response(tmp_path)


@pytest.mark.parametrize("log, expected", [
    ("loadp = 1.5e-13\nloadn = 1.3e-13\n", 1.4e-13),
    ("loadp = 1.5e-13,0.0e+00\nloadn = 1.3e-13,0.0e+00\n", 1.4e-13),
    ("loadp = 1.5e-13\nloadn = x1.3e-13\n", None),
    ("loadn = 1.3e-13\nloadp = 1.5e-13\n", 1.4e-13),
    ("loadp = 1.5e-13\n", None),
    ("loadp = 1.5e-13\nloadn = -1.3e-13\n", None),
    ("loadp = 1.5e-10\nloadn = 1.3e-13\n", None),
    ("loadp = nan\nloadn = 1.3e-13\n", None),
])
def test_sampler_load_from_log(monkeypatch, tmp_path, log, expected):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout: log)
    monkeypatch.setattr(model, "sampler_load_deck", lambda: "")
    if expected is None:
        with pytest.raises(model.ModelError):
            model.measure_sampler_load(tmp_path)
    else:
        assert model.measure_sampler_load(tmp_path) == pytest.approx(expected)


def test_response_deck_keeps_the_outputs_it_writes(monkeypatch):
    monkeypatch.setattr(model.frontend, "front_end", lambda corner, extra, load=None: (extra, None))
    lines = model.response_deck(60e-15).splitlines()
    assert "save v(outp) v(outn)" in lines
    assert lines.index("save v(outp) v(outn)") < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert any(line.startswith("wrdata response.txt v(outp)-v(outn)") for line in lines)
