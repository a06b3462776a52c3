import cocotb
from cocotb.triggers import FallingEdge, Timer

from rx.bench.train import CONTROL, PRBS_ERRORS, PRBS_ERRORS_B, RUN, apb_read, apb_write, bring_up
from test_lane import ENABLE, OFFSETS_MV, PRBS_ON, TRIM_STEP_MV, tt_ring

PRBS_ON_B = 0x040
OFFSETS_B_MV = [-4.0, 6.5, -2.5, 11.0, 0.8, -17.5, 9.0, -3.3, 25.0, -8.1]

TOPLEVEL = "lane_bench"
SETTLE_US = 4
RECORD_US = 4


# The routed logic's power is read with this run's switching: both lanes in run on the tt ring
# curve, PRBS7 data at 1 Gb/s on each and both checkers on, for RECORD_US after the checkers
# have settled.
@cocotb.test()
async def prbs_run_activity(dut):
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=3, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN, result
    dut.data_on.value = 1
    await Timer(SETTLE_US, unit="us")
    await apb_write(dut, CONTROL, ENABLE | PRBS_ON | PRBS_ON_B)
    await Timer(1, unit="us")
    before = [(await apb_read(dut, address))[0] for address in (PRBS_ERRORS, PRBS_ERRORS_B)]
    await FallingEdge(dut.ref_clk)
    dut.record.value = 1
    await Timer(RECORD_US, unit="us")
    dut.record.value = 0
    after = [(await apb_read(dut, address))[0] for address in (PRBS_ERRORS, PRBS_ERRORS_B)]
    state = int(dut.u_rx.u_bringup.state.value)
    dut._log.info(f"recorded {RECORD_US} us in run, PRBS errors of lanes a and b {before} then {after}")
    assert state == RUN and before == [0, 0] and after == [0, 0]
