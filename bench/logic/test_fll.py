import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import curves
from rx.model import fll
from rx.bench.train import Ring

TOPLEVEL = "fll_bench"
FIRST_EDGE_FS = 24_000_001
LOCK_PPM = 600
TARGET_MHZ = 500.0
SUPPLY_DRIFT = 0.02         # assumed ring drift from 1.71 V to 1.89 V
TEMPERATURE_DRIFT = -0.03   # assumed ring drift from -40 C to 125 C
SUPPLY_STEP = 90 * 103.6e-6  # 9,324 ppm, 38 counts, inside the lost-lock threshold
OLD_LOSS_ERROR = 32         # the threshold before the window rule's tolerance set it
WINDOW_US = fll.FINE_LOW_WINDOW / fll.REF_MHZ


async def run_loop(dut, frequency, stop_us, drift=False):
    """The RTL loop from its start to stop_us, and the model over the same time. Returns both
    as lists of (count, band, fine, state after the window)."""
    dut.clock_on.value, dut.enable.value = 0, 0
    dut.rst.value, dut.word_rst.value = 1, 1
    await Timer(100, unit="ns")
    ring = Ring(dut.period_fs, dut.band, dut.fine, frequency, fll.word_period_fs, drift)
    cocotb.start_soon(ring.follow_codes())
    await FallingEdge(dut.ref_clk)
    dut.clock_on.value = 1
    clock_fs = get_sim_time("fs")
    for _ in range(8):
        await FallingEdge(dut.ref_clk)
    dut.rst.value, dut.word_rst.value = 0, 0
    for _ in range(8):
        await FallingEdge(dut.ref_clk)
    dut.enable.value = 1
    await RisingEdge(dut.ref_clk)
    start_fs = get_sim_time("fs")
    ring.start(start_fs)

    windows = []

    async def record():
        while True:
            await dut.u_fll.snapshot.value_change
            await ReadOnly()
            if get_sim_time("fs") == start_fs:
                continue
            windows.append((int(dut.count.value), int(dut.band.value), int(dut.fine.value),
                            int(dut.state.value)))

    cocotb.start_soon(record())
    await Timer(round(stop_us * 1e9), unit="fs")

    trace = fll.simulate(frequency, stop_us, first_edge_fs=clock_fs + FIRST_EDGE_FS - start_fs)
    model = list(zip(trace.count.tolist(), np.append(trace.band[1:], -1).tolist(),
                     np.append(trace.fine[1:], -1).tolist(), np.append(trace.state[1:], -1).tolist()))
    return windows, model[:len(windows)], trace


def check_match(dut, windows, model):
    assert len(windows) == len(model) and len(windows) > 10, f"{len(windows)} windows, model {len(model)}"
    for index, (rtl, ours) in enumerate(zip(windows[:-1], model[:-1])):
        assert rtl == ours, f"window {index}: RTL (count, band, fine, state) {rtl}, model {ours}"
    dut._log.info(f"{len(windows)} windows identical in RTL and model")


def check_lock(dut, trace, after_us, within_ppm=LOCK_PPM):
    """Every window after after_us in tracking, with the ring within within_ppm of 500 MHz."""
    late = trace.time_us > after_us
    assert np.all(trace.state[late] == fll.TRACK), f"not tracking after {after_us} us: {trace.state[late]}"
    error = np.abs(trace.ring_mhz[late] / TARGET_MHZ - 1) * 1e6
    dut._log.info(f"lock at {trace.lock_us()} us, worst error after {after_us} us {error.max():.0f} ppm")
    assert error.max() < within_ppm


async def rising_edges(signal, us):
    """Rising edges of signal over the next us microseconds."""
    edges = 0

    async def count():
        nonlocal edges
        while True:
            await RisingEdge(signal)
            edges += 1

    counter = cocotb.start_soon(count())
    await Timer(us, unit="us")
    counter.cancel()
    return edges


def nearest_band(values):
    return int(np.argmin(np.abs(values[:, fll.MID_FINE] - TARGET_MHZ)))


# MODEL AGAINST RTL
@cocotb.test()
async def model_matches_rtl_with_drift(dut):
    values = curves.table(**curves.CORNERS["tt"])
    frequency = curves.ramp(values, 120.0, 300.0, 0.004)
    windows, model, _ = await run_loop(dut, frequency, 500, drift=True)
    check_match(dut, windows, model)


@cocotb.test()
async def model_matches_rtl_through_lost_lock(dut):
    """The ring 3 % slow after lock: both lose lock at the same window and search again."""
    base = curves.lookup(curves.table(**curves.CORNERS["tt"]))
    slowed_us = 300.0

    def frequency(band, fine, t_us):
        return base(band, fine, t_us) * (0.97 if t_us >= slowed_us else 1.0)

    windows, model, trace = await run_loop(dut, frequency, 1000, drift=True)
    check_match(dut, windows, model)
    searching = np.flatnonzero((trace.time_us > slowed_us) & (trace.state == fll.BAND))
    assert searching.size, "no new search after the ring slowed"
    assert not trace.locked[searching[0]]
    tracking = trace.time_us[(trace.time_us > slowed_us) & (trace.state == fll.TRACK)]
    lost_after = trace.time_us[searching[0]] - slowed_us
    dut._log.info(f"search again {lost_after:.0f} us after the ring slowed, lock again at "
                  f"{trace.time_us[np.flatnonzero(trace.locked)[-1]]:.0f} us")
    assert lost_after <= 5 * fll.FINE_LOW_WINDOW / fll.REF_MHZ
    assert trace.locked[-1] and dut.lost.value == 1


@cocotb.test()
async def model_matches_rtl_through_supply_step(dut):
    """The ring 9,324 ppm fast after lock, a step inside the lost-lock threshold: both keep lock
    through more windows beyond 32 counts than the loss rule counts, and track the step back."""
    base = curves.lookup(curves.table(**curves.CORNERS["tt"]))
    step_us = 300.0

    def frequency(band, fine, t_us):
        return base(band, fine, t_us) * (1 + SUPPLY_STEP if t_us >= step_us else 1.0)

    windows, model, trace = await run_loop(dut, frequency, step_us + (fll.LOSS_WINDOWS + 2) * WINDOW_US,
                                           drift=True)
    check_match(dut, windows, model)
    after = trace.time_us > step_us
    errors = np.abs(trace.count[after] - trace.window[after])
    dut._log.info(f"count errors after the step {errors.tolist()}")
    assert trace.locked[~after][-1], "not locked before the step"
    assert np.count_nonzero(errors >= OLD_LOSS_ERROR) >= fll.LOSS_WINDOWS
    assert errors.max() < fll.LOSS_ERROR
    assert np.all(trace.locked[after]) and np.all(trace.state[after] == fll.TRACK)
    assert dut.lost.value == 0 and dut.locked.value == 1


# ACQUISITION
async def acquire(dut, values, band):
    windows, model, trace = await run_loop(dut, curves.lookup(values), 400)
    check_match(dut, windows, model)
    assert trace.band[-1] == band, f"band {trace.band[-1]}, nearest {band}"
    assert trace.lock_us() is not None and trace.lock_us() <= 330 - fll.BIAS_WAIT_US
    check_lock(dut, trace, trace.lock_us())
    # In tracking away from a fine rail the search state's clock and moved_fine's stand still
    assert 0 < int(dut.fine.value) < 511
    assert await rising_edges(dut.u_fll.search_clock, 40) == 0
    assert await rising_edges(dut.u_fll.rail_clock, 1) == 0


@cocotb.test()
async def acquisition_tt(dut):
    values = curves.table(**curves.CORNERS["tt"])
    await acquire(dut, values, nearest_band(values))


@cocotb.test()
async def acquisition_ss(dut):
    values = curves.table(**curves.CORNERS["ss"])
    await acquire(dut, values, nearest_band(values))


@cocotb.test()
async def acquisition_ff(dut):
    values = curves.table(**curves.CORNERS["ff"])
    await acquire(dut, values, nearest_band(values))


@cocotb.test()
async def nearest_band_just_above_target(dut):
    """500 MHz 0.05 % below f(9, 256): band 9, not band 8 below it."""
    await acquire(dut, curves.near_below(9), 9)


@cocotb.test()
async def nearest_band_next_one_up(dut):
    """500 MHz 0.95 band step above f(6, 256): band 7, not band 6."""
    await acquire(dut, curves.step_above(6), 7)


# TRACKING
# The ramps run at 3 ppm/us, well inside the loop's reach of one 270 ppm step a 32.8 us window.
# The RTL runs 1.5 ms of each ramp against the model, bit for bit, and the model alone runs the
# whole ramp, since the two make the same decisions.
RAMP_PPM_PER_US = 3.0
SEGMENT_US = 1500.0


async def ramp(dut, total):
    values = curves.table(**curves.CORNERS["tt"])
    start_us = 300.0
    length_us = abs(total) * 1e6 / RAMP_PPM_PER_US
    frequency = curves.ramp(values, start_us, length_us, total)
    windows, model, trace = await run_loop(dut, frequency, start_us + SEGMENT_US, drift=True)
    check_match(dut, windows, model)
    check_lock(dut, trace, trace.lock_us())
    whole = fll.simulate(frequency, start_us + length_us + 200)
    check_lock(dut, whole, whole.lock_us())
    dut._log.info(f"model: fine from {whole.fine[whole.time_us > start_us][0]} to {whole.fine[-1]} "
                  f"over {length_us:.0f} us")


@cocotb.test()
async def tracking_supply_ramp(dut):
    """1.71 V to 1.89 V, the ring drifting by an assumed +2 %."""
    await ramp(dut, SUPPLY_DRIFT)


@cocotb.test()
async def tracking_temperature_ramp(dut):
    """-40 C to 125 C, the ring drifting by an assumed -3 %."""
    await ramp(dut, TEMPERATURE_DRIFT)


# BAND MOVE
# The stand-in ring follows the DAC's current, so the fine code of equal current in the next band
# gives the same frequency. At 5 ppm/us the loop lags the drift by about 800 ppm, which is why the
# excursion limit sits above the tracking aim. A fine search after the move would cost 2 %.
MOVE_RATE_PPM_PER_US = 5.0
MOVE_STEP_PPM = 120         # half a fine LSB of band 10, 112 ppm of frequency, and rounding
MOVE_EXCURSION_PPM = 1000


@cocotb.test()
async def band_moves_at_fine_rail(dut):
    """A drift of -3.5 % runs fine into its top rail in band 9: the loop moves to band 10 at fine
    299, the code of equal DAC current, and goes on tracking without a search."""
    values = curves.dac_table(9, 355)
    start_us, total = 300.0, -0.035
    length_us = abs(total) * 1e6 / MOVE_RATE_PPM_PER_US
    frequency = curves.ramp(values, start_us, length_us, total)
    windows, model, trace = await run_loop(dut, frequency, start_us + length_us + 400, drift=True)
    check_match(dut, windows, model)
    before = trace.time_us < start_us
    assert trace.band[before][-1] == 9 and trace.band[-1] == 10, f"bands {trace.band[before][-1]} to {trace.band[-1]}"
    moved = np.flatnonzero(np.diff(trace.band))[-1]
    # 275 x (3584 + 511) / 290 - 3584 = 299.2
    assert trace.fine[moved] == 511 and trace.fine[moved + 1] == 299, \
        f"fine {trace.fine[moved]} to {trace.fine[moved + 1]}"
    after_lock = trace.time_us > trace.lock_us()
    assert np.all(trace.state[after_lock] == fll.TRACK) and np.all(trace.locked[after_lock])
    at = trace.time_us[moved]
    step = abs(frequency(10, 299, at) / frequency(9, 511, at) - 1) * 1e6
    excursion = np.abs(trace.ring_mhz[moved + 1:] / TARGET_MHZ - 1).max() * 1e6
    dut._log.info(f"band move at {at:.0f} us, ring step {step:.0f} ppm, largest error after it {excursion:.0f} ppm")
    assert step < MOVE_STEP_PPM
    assert excursion < MOVE_EXCURSION_PPM
    check_lock(dut, trace, start_us + length_us + 200)
