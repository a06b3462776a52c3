import cocotb
from cocotb.triggers import FallingEdge, Timer

from rx.bench.train import CONTROL, PRBS_ERRORS, RUN, apb_read, apb_write, bring_up
from test_lane import ENABLE, OFFSETS_MV, PRBS_ON, TRIM_STEP_MV, tt_ring

TOPLEVEL = "lane_bench"
SETTLE_US = 4
RECORD_US = 4


# The routed logic's power is read with this run's switching: the lane in run on the tt ring
# curve, PRBS7 data at 1 Gb/s and the checker on, for RECORD_US after the checker has settled.
@cocotb.test()
async def prbs_run_activity(dut):
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=3)
    assert result["state"] == RUN, result
    dut.data_on.value = 1
    await Timer(SETTLE_US, unit="us")
    await apb_write(dut, CONTROL, ENABLE | PRBS_ON)
    await Timer(1, unit="us")
    before, _ = await apb_read(dut, PRBS_ERRORS)
    await FallingEdge(dut.ref_clk)
    dut.record.value = 1
    await Timer(RECORD_US, unit="us")
    dut.record.value = 0
    after, _ = await apb_read(dut, PRBS_ERRORS)
    state = int(dut.u_rx.u_bringup.state.value)
    dut._log.info(f"recorded {RECORD_US} us in run, PRBS errors {before} then {after}")
    assert state == RUN and before == 0 and after == 0
