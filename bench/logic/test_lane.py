import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import curves
from rx.bench.train import (CAL_FAILED, CODES, CONTROL, ERROR, FLL_TIMEOUT, OVERRIDE_CODES, OVERRIDE_TRIM_HIGH,
                      OVERRIDE_TRIM_LOW, PRBS_ERRORS, RUN, STATUS, TRIM_HIGH, TRIM_LOW, WINDOW_ERRORS,
                      apb_read, apb_write, bring_up, decode_status, decode_trims)

TOPLEVEL = "lane_bench"
TRIM_STEP_MV = 2.5            # trim range about +-80 mV
OFFSETS_MV = [3.0, -5.0, 7.5, 0.4, -12.0, 20.0, -30.0, 1.0, 2.2, -1.3]
ENABLE = 0x001
PRBS_ON = 0x010


def tt_ring():
    return curves.lookup(curves.table(**curves.CORNERS["tt"]))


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
    dut.data_on.value = 1
    await Timer(4, unit="us")
    await apb_write(dut, CONTROL, ENABLE | PRBS_ON)
    await Timer(6, unit="us")
    clean, _ = await apb_read(dut, PRBS_ERRORS)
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
    assert clean == 0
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
