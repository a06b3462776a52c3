import cocotb
import numpy as np
from cocotb.handle import ArrayObject
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import curves
from rx.bench.train import (CAL_FAILED, CODES, CONTROL, ERROR, FLL_TIMEOUT, OVERRIDE_CODES, OVERRIDE_TRIM_HIGH,
                      OVERRIDE_TRIM_LOW, PRBS_ERRORS, RUN, STATUS, TRIM_HIGH, TRIM_LOW, WINDOW_ERRORS,
                      apb_read, apb_write, bring_up, decode_status, decode_trims)

TOPLEVEL = "lane_bench"
TRIM_STEP_MV = 2.5            # trim range about +-80 mV
OFFSETS_MV = [3.0, -5.0, 7.5, 0.4, -12.0, 20.0, -30.0, 1.0, 2.2, -1.3]
ENABLE = 0x001
RESTART = 0x002
PRBS_ON = 0x010
CODE_OVERRIDES = 0x300
WINDOW_US = 4096 / 125.0      # a tracking window
ACQUISITION_US = 500
LOSS_WINDOWS = 4


def get_time_us():
    return get_sim_time("fs") / 1e9


def tt_ring():
    return curves.lookup(curves.table(**curves.CORNERS["tt"]))


# HELPERS
async def back_in_run(dut, limit_us=ACQUISITION_US + 200):
    """Microseconds until bring-up has left run and come back to it, or None."""
    state = dut.u_rx.u_bringup.state
    left = False
    for waited in range(limit_us):
        left = left or int(state.value) != RUN
        if left and int(state.value) == RUN:
            return waited
        await Timer(1, unit="us")
    return None


async def checked_words(dut, settle_us=4, check_us=6):
    """PRBS7 errors and valid words over check_us, the checker enabled after settle_us of data."""
    dut.data_on.value = 1
    await Timer(settle_us, unit="us")
    await apb_write(dut, CONTROL, ENABLE | PRBS_ON)
    await Timer(1, unit="us")
    words = 0

    async def count_words():
        nonlocal words
        while True:
            await RisingEdge(dut.clk_word)
            words += int(dut.valid.value == 1)

    counter = cocotb.start_soon(count_words())
    await Timer(check_us, unit="us")
    counter.cancel()
    errors, _ = await apb_read(dut, PRBS_ERRORS)
    return errors, words


async def clean_after_return(dut, event):
    """After event has sent bring-up out of run: back in run, then error-free PRBS words."""
    waited = await back_in_run(dut)
    assert waited is not None, f"no return to run after {event}"
    errors, words = await checked_words(dut)
    dut._log.info(f"after {event}: {errors} PRBS errors in {words} words")
    assert words >= MIN_WORDS and errors == 0


async def slip_deser(dut):
    """Steps deser's count once by force, as a clk_r pulse that only its count saw would. A deser
    with a count for each part has its fifth part's count stepped."""
    await FallingEdge(dut.clk_r)
    count = dut.u_rx.u_path.u_deser.count
    if isinstance(count, ArrayObject):
        count = count[4]
    # One step of the Johnson count, 00 01 11 10
    value = int(count.value)
    count.value = ((value & 1) << 1) | (1 - (value >> 1))


# At 1 Gb/s, 6 us carry 375 words of 16 bits
MIN_WORDS = 300


# CALIBRATION
@cocotb.test()
async def calibration_succeeds(dut):
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=1)
    assert result["state"] == RUN and result["cause"] == 0, result
    assert not any(result["cal_fail"])
    # A decision is 1 while offset - step * (code - 32) is above 0, so the search ends just below
    # 32 + offset / step, give or take a code for the 1 mV of noise.
    expected = 32 + np.array(OFFSETS_MV) / TRIM_STEP_MV
    error = np.array(result["trims"]) - expected
    dut._log.info(f"trims {result['trims']}, lock {result['lock_us']:.1f} us after enable")
    assert np.all(np.abs(error + 0.5) <= 1.5), error
    assert result["lock_us"] <= 330


@cocotb.test()
async def calibration_cannot_succeed(dut):
    """Sampler 3 is 100 mV off and sampler 7 -95 mV, beyond the trim range: error state, cal_fail over APB."""
    offsets = list(OFFSETS_MV)
    offsets[3], offsets[7] = 100.0, -95.0
    result = await bring_up(dut, tt_ring(), offsets, TRIM_STEP_MV, seed=2)
    assert result["state"] == ERROR and result["cause"] == CAL_FAILED, result
    assert result["cal_fail"] == [0, 0, 0, 1, 0, 0, 0, 1, 0, 0], result["cal_fail"]
    assert result["trims"][3] == 63 and result["trims"][7] == 0
    assert dut.cal_en.value == 0


# FREQUENCY LOOP
@cocotb.test()
async def frequency_time_out(dut):
    """A ring that tops out at 450 MHz never locks: error state after 600 us."""
    values = curves.table(**curves.CORNERS["tt"]) * 450.0 / curves.table(**curves.CORNERS["tt"]).max()
    result = await bring_up(dut, curves.lookup(values), OFFSETS_MV, TRIM_STEP_MV)
    assert result["state"] == ERROR and result["cause"] == FLL_TIMEOUT, result
    assert result["lock_us"] is None


# PRBS THROUGH THE DATA PATH
@cocotb.test()
async def prbs7_through_lane(dut):
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=3)
    assert result["state"] == RUN, result
    clean, words = await checked_words(dut)
    flagged_before, _ = await apb_read(dut, WINDOW_ERRORS)
    injected = 5
    for _ in range(injected):
        await FallingEdge(dut.clk_r)
        dut.inject.value = 1
        await Timer(2, unit="us")
    await Timer(4, unit="us")
    counted, _ = await apb_read(dut, PRBS_ERRORS)
    flagged, _ = await apb_read(dut, WINDOW_ERRORS)
    dut.data_on.value = 0
    dut._log.info(f"PRBS errors {clean} before and {counted} after {int(dut.injected.value)} "
                  f"injected bit errors, {flagged - flagged_before} flagged windows")
    assert clean == 0 and words >= MIN_WORDS
    assert int(dut.injected.value) == injected
    # Each isolated bit error is counted at the bit and at the two taps it feeds.
    assert counted == 3 * injected
    assert flagged == flagged_before


@cocotb.test()
async def restart_after_run(dut):
    """A restart from run goes through bias, loop and calibration again and returns to run."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=4)
    assert result["state"] == RUN, result
    await apb_write(dut, CONTROL, ENABLE | 0x2)
    state = dut.u_rx.u_bringup.state
    seen = set()
    for _ in range(400):
        await Timer(1, unit="us")
        seen.add(int(state.value))
        if int(state.value) == RUN and 2 in seen:
            break
    assert {1, 2, 3} <= seen and int(state.value) == RUN, seen
    low, _ = await apb_read(dut, TRIM_LOW)
    high, _ = await apb_read(dut, TRIM_HIGH)
    dut._log.info(f"trims after restart {decode_trims(low, high)}, before {result['trims']}")
    assert np.all(np.abs(np.array(decode_trims(low, high)) - np.array(result["trims"])) <= 1)


# REGISTERS
@cocotb.test()
async def register_access(dut):
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(50, unit="ns")

    value, error = await apb_read(dut, CONTROL)
    assert (value, error) == (0, 0)
    value, _ = await apb_read(dut, CODES)
    assert value == (256 << 8) | 8
    trims = decode_trims((await apb_read(dut, TRIM_LOW))[0], (await apb_read(dut, TRIM_HIGH))[0])
    assert trims == [32] * 10

    # Overrides reach the lane's ports and read back
    codes = [5, 60, 17, 0, 63, 31, 32, 9, 44, 2]
    packed = sum(code << (6 * k) for k, code in enumerate(codes))
    assert await apb_write(dut, OVERRIDE_CODES, (301 << 8) | 3) == 0
    await apb_write(dut, OVERRIDE_TRIM_LOW, packed & 0x3FFFFFFF)
    await apb_write(dut, OVERRIDE_TRIM_HIGH, packed >> 30)
    await apb_write(dut, CONTROL, 0x700 | PRBS_ON | 0x20)
    await RisingEdge(dut.ref_clk)
    await RisingEdge(dut.ref_clk)
    assert int(dut.band.value) == 3 and int(dut.fine.value) == 301
    assert int(dut.trim.value) == packed
    value, _ = await apb_read(dut, CONTROL)
    assert value == 0x700 | PRBS_ON | 0x20
    value, _ = await apb_read(dut, CODES)
    assert value == (301 << 8) | 3
    low, _ = await apb_read(dut, TRIM_LOW)
    high, _ = await apb_read(dut, TRIM_HIGH)
    assert decode_trims(low, high) == codes

    # Unmapped address
    value, error = await apb_read(dut, 0x40)
    assert (value, error) == (0, 1)
    assert await apb_write(dut, 0x44, 0xFFFFFFFF) == 1

    # Enable, then restart: bring-up leaves idle, goes back and starts again
    await apb_write(dut, CONTROL, ENABLE)
    await Timer(2, unit="us")
    status = decode_status((await apb_read(dut, STATUS))[0])
    assert status["state"] == 1 and dut.bias_en.value == 1 and dut.en.value == 0
    await apb_write(dut, CONTROL, ENABLE | 0x2)
    assert int(dut.u_rx.u_bringup.state.value) in (0, 1)
    value, _ = await apb_read(dut, CONTROL)
    assert value == ENABLE


# DESER REALIGNMENT
@cocotb.test()
async def deser_slip_then_restart(dut):
    """deser's count stepped by force in run, then a restart: error-free PRBS words after it."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=5)
    assert result["state"] == RUN, result
    await slip_deser(dut)
    await Timer(2, unit="us")
    await apb_write(dut, CONTROL, ENABLE | RESTART)
    await clean_after_return(dut, "the slip and a restart")


@cocotb.test()
async def deser_slip_realigns(dut):
    """deser's count stepped by force in run with PRBS words flowing: the errors stop by themselves."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=6)
    assert result["state"] == RUN, result
    errors, words = await checked_words(dut)
    assert errors == 0 and words >= MIN_WORDS
    await slip_deser(dut)
    await Timer(2, unit="us")
    before, _ = await apb_read(dut, PRBS_ERRORS)
    await Timer(6, unit="us")
    after, _ = await apb_read(dut, PRBS_ERRORS)
    dut._log.info(f"PRBS errors {before} 2 us after the slip and {after} 6 us later")
    assert after == before


@cocotb.test()
async def enable_dropped_mid_word(dut):
    """enable written low a few clk_r cycles into a word and high again: error-free words after
    the new bring-up."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=7)
    assert result["state"] == RUN, result
    dut.data_on.value = 1
    await RisingEdge(dut.clk_word)
    for _ in range(3):
        await RisingEdge(dut.clk_r)
    await apb_write(dut, CONTROL, 0)
    await Timer(50, unit="ns")
    # the data path held in reset, its divided clocks stopped high
    path = dut.u_rx.u_path
    assert dut.en.value == 0 and path.rst.value == 1
    assert path.u_deser.clk_word.value == 1 and dut.u_rx.word_rst.value == 1
    await Timer(1, unit="us")
    await apb_write(dut, CONTROL, ENABLE)
    await clean_after_return(dut, "enable fell and rose")


# LOST LOCK
@cocotb.test()
async def lost_lock_on_slow_ring(dut):
    """The ring 3 % slow after lock: STATUS reports the lost lock within four tracking windows
    and the one in progress, and the loop finds its codes again inside the acquisition limit."""
    base = tt_ring()
    scale = [1.0]
    result = await bring_up(dut, lambda band, fine, t_us: base(band, fine, t_us) * scale[0],
                            OFFSETS_MV, TRIM_STEP_MV, seed=8, drift=True)
    assert result["state"] == RUN and result["locked"] == 1, result
    status = decode_status((await apb_read(dut, STATUS))[0])
    assert status["lost_lock"] == 0
    scale[0] = 0.97
    lost_us = None
    for waited in range(int((LOSS_WINDOWS + 2) * WINDOW_US)):
        await Timer(1, unit="us")
        if dut.u_rx.u_fll.lost.value == 1:
            lost_us = waited + 1
            break
    assert lost_us is not None, "lock never lost"
    status = decode_status((await apb_read(dut, STATUS))[0])
    dut._log.info(f"lock lost {lost_us} us after the ring slowed, STATUS {status}")
    assert lost_us <= (LOSS_WINDOWS + 1) * WINDOW_US + 2
    assert status["lost_lock"] == 1 and status["locked"] == 0
    waited = await back_in_run(dut)
    assert waited is not None and dut.u_rx.u_fll.locked.value == 1
    status = decode_status((await apb_read(dut, STATUS))[0])
    codes, _ = await apb_read(dut, CODES)
    ring = base(codes & 15, (codes >> 8) & 511, 0) * scale[0]
    dut._log.info(f"back in run {waited} us after the loss at band {codes & 15} fine {(codes >> 8) & 511}, "
                  f"ring {ring:.2f} MHz")
    assert status["lost_lock"] == 1 and status["locked"] == 1
    assert abs(ring / 500 - 1) < 600e-6


# OVERRIDE
@cocotb.test()
async def override_holds_loop(dut):
    """Codes overridden in run for 250 us: the loop neither decides nor claims lock. Released,
    it searches again and locks inside the acquisition limit."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=9)
    assert result["state"] == RUN, result
    fll_unit = dut.u_rx.u_fll
    await apb_write(dut, OVERRIDE_CODES, (0 << 8) | result["band"])
    await apb_write(dut, CONTROL, ENABLE | CODE_OVERRIDES)
    held = (int(fll_unit.band.value), int(fll_unit.fine.value))
    await Timer(250, unit="us")
    status = decode_status((await apb_read(dut, STATUS))[0])
    now = (int(fll_unit.band.value), int(fll_unit.fine.value))
    dut._log.info(f"loop codes {held} at the override and {now} 250 us later, STATUS {status}")
    assert now == held
    assert status["state"] == RUN and status["locked"] == 0 and status["lost_lock"] == 0
    await apb_write(dut, CONTROL, ENABLE)
    released = get_time_us()
    locked_us = None
    while get_time_us() - released < ACQUISITION_US:
        await Timer(1, unit="us")
        if fll_unit.locked.value == 1:
            locked_us = get_time_us() - released
            break
    assert locked_us is not None, "no lock inside the acquisition limit after the release"
    waited = await back_in_run(dut)
    codes, _ = await apb_read(dut, CODES)
    dut._log.info(f"locked {locked_us:.0f} us after the release at band {codes & 15} fine {(codes >> 8) & 511}")
    assert waited is not None
    ring = tt_ring()(codes & 15, (codes >> 8) & 511, 0)
    assert abs(ring / 500 - 1) < 600e-6, f"ring at {ring:.2f} MHz"
