import numpy as np
import pytest

from rx.bench import tolerance
from rx.model import link

PHASES_PS = np.arange(10) * 200.0


def fast_response(tau=30e-12, settled=0.2):
    time = np.arange(-0.5e-9, 6e-9, 5e-12)
    step = np.where(time > 0, settled * (1 - np.exp(-np.maximum(time, 0) / tau)), 0.0)
    return link.StepResponse(time, step, -settled / 2)


def inputs(corner="tt"):
    return tolerance.Inputs(fast_response(), 500.0, PHASES_PS, np.full(10, 1e-3), corner, 9, 34)


# RING STEP
@pytest.mark.parametrize("sensitivity, step_mv, ppm", [
    (298, 50, 14900.0), (298, -50, -14900.0), (100, 50, 5000.0), (100.0, -50.0, -5000.0)])
def test_ring_step_from_sensitivity_and_supply_step(sensitivity, step_mv, ppm):
    assert tolerance.ring_step_ppm(sensitivity, step_mv) == pytest.approx(ppm)


@pytest.mark.parametrize("sensitivity", [0, 0.0, -298, -100.0, float("nan"), float("inf"), "298", None, True])
def test_garbled_sensitivity_fails(sensitivity):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.ring_step_ppm(sensitivity, 50)


@pytest.mark.parametrize("step_mv", [0, float("nan"), "50", None])
def test_garbled_supply_step_fails(step_mv):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.ring_step_ppm(298, step_mv)


def test_offset_against_the_stepped_ring():
    assert tolerance.offset_ppm(2000, 500.0, 0.0) == pytest.approx(2000.0)
    assert tolerance.offset_ppm(2000, 500.0, 14900) == pytest.approx((1.002 / 1.0149 - 1) * 1e6)
    assert tolerance.offset_ppm(-2000, 500.0, -14900) == pytest.approx((0.998 / 0.9851 - 1) * 1e6)


# LOOP CORRECTION
def test_loop_takes_one_step_a_window_both_ways():
    window = 4096 / 125e6
    for sign in (1, -1):
        times, ppm = tolerance.loop_correction(sign * 14900, 1e-3)
        assert times[1] == pytest.approx(window)
        assert times[-1] < 1e-3 <= times[-1] + window
        assert ppm[0] == sign * 14900 and ppm[1] == pytest.approx(sign * 14690)
        assert ppm[-1] == pytest.approx(sign * (14900 - 210 * (times.size - 1)))


def test_loop_stops_once_a_step_no_longer_helps():
    times, ppm = tolerance.loop_correction(-5000, 1e-3)
    # 24 steps bring it to +40 ppm, and a 25th would leave 170
    assert ppm[24] == pytest.approx(40.0) and ppm[-1] == pytest.approx(40.0)
    assert np.all(np.abs(np.diff(ppm[:25])) == pytest.approx(210.0))


def test_loop_correction_of_a_garbled_step_fails():
    with pytest.raises(tolerance.ToleranceError):
        tolerance.loop_correction(float("nan"), 1e-3)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.loop_correction(14900, 0.0)


# STEPPED RING IN THE LINK MODEL
def test_ring_without_a_step_samples_as_before():
    held = link.sample_times(2000, 500.0, PHASES_PS, start=3e-9)
    stepped = link.stepped_sample_times(500.0, PHASES_PS, 3e-9, 3e-9 + 400e-9 + 1e-12, ((0.0,), (0.0,)))
    np.testing.assert_allclose(stepped[:2000], held, rtol=0, atol=1e-18)


@pytest.mark.parametrize("ppm", [10000.0, -10000.0])
def test_ring_step_shortens_or_stretches_its_periods(ppm):
    times = link.stepped_sample_times(500.0, PHASES_PS, 0.0, 80e-9, ((0.0, 40e-9), (0.0, ppm)))
    periods = np.diff(times[::10])
    assert periods[0] == pytest.approx(2e-9)
    assert periods[-1] == pytest.approx(2e-9 / (1 + ppm * 1e-6))
    # the phases keep their share of the period
    assert times[-1] - times[-10] == pytest.approx(1.8e-9 / (1 + ppm * 1e-6))


@pytest.mark.parametrize("steps", [
    ((1e-9,), (0.0,)),
    ((0.0, 2e-9, 1e-9), (0.0, 1.0, 2.0)),
    ((0.0, 1e-9), (0.0,)),
    ((0.0,), (float("nan"),)),
    ((0.0,), (-1e6,)),
    ((), ()),
])
def test_garbled_ring_steps_fail(steps):
    with pytest.raises(link.LinkError):
        link.stepped_sample_times(500.0, PHASES_PS, 0.0, 80e-9, steps)


def test_link_without_a_step_keeps_its_errors():
    plain = link.simulate(fast_response(), 500.0, PHASES_PS, np.full(10, 1e-3), 60000, bit_count=20000, seed=3,
                          margin=False)
    stepped = link.simulate(fast_response(), 500.0, PHASES_PS, np.full(10, 1e-3), 60000, bit_count=20000, seed=3,
                            margin=False, ring_ppm=((0.0,), (0.0,)))
    assert plain.errors > 0
    assert (stepped.errors, stepped.bits, stepped.flags) == (plain.errors, plain.bits, plain.flags)


def test_ring_step_moves_the_offset_the_right_way():
    # data 60000 ppm fast fails on a nominal ring and passes on a ring stepped the same way
    run = tolerance.StepRun(inputs(), 20000)
    assert run(60000, 0.0, False)[0] > 10
    assert run(60000, 60000, False)[0] == 0
    assert run(60000, -60000, False)[0] > run(60000, 0.0, False)[0]


def test_corrected_ring_fails_less_than_held():
    # 60000 ppm of step, corrected 210 ppm a window, is nowhere near done in 20000 bits
    run = tolerance.StepRun(inputs(), 20000)
    assert run(0, 60000, True) == run(0, 60000, False)


# REPORT
def test_supply_report_holds_each_case(monkeypatch):
    seen = []

    class Counted:
        def __init__(self, inputs, bits):
            pass

        def __call__(self, data_ppm, ring_ppm, corrected):
            seen.append((data_ppm, ring_ppm, corrected))
            return int(abs(data_ppm - ring_ppm) > 14000) + 2 * int(not corrected), 1000

    monkeypatch.setattr(tolerance, "StepRun", Counted)
    monkeypatch.setattr(tolerance, "ProcessPoolExecutor", FakePool)
    text = tolerance.supply_report(inputs(), 1000, 298)
    assert sorted(seen) == sorted((data, ring, corrected) for data in (2000.0, -2000.0)
                                  for ring in (14900.0, -14900.0) for corrected in (False, True))
    lines = text.splitlines()
    assert "data_ppm ring_ppm start_offset_ppm errors_held errors_corrected" in text
    assert "+2000 +14900 -12711 2 0 1000 1000" in lines
    assert "-2000 +14900 -16652 3 1 1000 1000" in lines
    assert "+2000 -14900 +17156 3 1 1000 1000" in lines
    assert "-2000 -14900 +13095 2 0 1000 1000" in lines
    assert "sensitivity_ppm_per_mv = 298" in lines


class FakePool:
    def __init__(self, workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def map(self, function, *arguments):
        return map(function, *arguments)


@pytest.mark.parametrize("value", ["0", "-298", "nan"])
def test_supply_sweep_with_a_garbled_sensitivity_fails(value, tmp_path):
    output = tmp_path / "supply.txt"
    assert tolerance.main(["supply", f"--sensitivity={value}", "--output", str(output)]) == 1
    assert "sensitivity" in output.read_text()


def test_supply_sweep_without_a_sensitivity_fails(tmp_path):
    output = tmp_path / "supply.txt"
    assert tolerance.main(["supply", "--output", str(output)]) == 1
