import json
import os
import sys
from pathlib import Path

import numpy as np

from rx.model import fll
from rx.spice import ROOT

RTL_DIR = ROOT / "rtl"
BENCH_DIR = ROOT / "bench" / "logic"
LANE_BENCH = "lane_bench"
CONFIG_ENV = "RX_TRAIN_CONFIG"
NOISE_UV = 1000
STOP_US = fll.BIAS_WAIT_US + fll.FLL_TIMEOUT_US + fll.CAL_TIMEOUT_US + 20

# REGISTERS
CONTROL = 0x00
STATUS = 0x04
CODES = 0x08
OVERRIDE_CODES = 0x0C
TRIM_LOW = 0x10
TRIM_HIGH = 0x14
OVERRIDE_TRIM_LOW = 0x18
OVERRIDE_TRIM_HIGH = 0x1C
WINDOW_ERRORS = 0x20
PRBS_ERRORS = 0x24
FLL_COUNT = 0x28
TRIM_B_LOW = 0x2C
TRIM_B_HIGH = 0x30
OVERRIDE_TRIM_B_LOW = 0x34
OVERRIDE_TRIM_B_HIGH = 0x38
WINDOW_ERRORS_B = 0x3C
PRBS_ERRORS_B = 0x40
CAL_FAIL_B = 0x44
APB_WAIT_CYCLES = 64          # longest access phase a read or write may take

# BRING-UP STATES AND CAUSES
IDLE, BIAS, FLL, CAL, RUN, ERROR, DOWN, WAKE = range(8)
NO_CAUSE, FLL_TIMEOUT, CAL_TIMEOUT, CAL_FAILED = range(4)


class TrainError(RuntimeError):
    pass


def decode_status(value):
    return dict(state=value & 7, locked=(value >> 4) & 1, lost_lock=(value >> 5) & 1,
                cause=(value >> 8) & 3, cal_fail=(value >> 16) & 0x3FF)


def decode_fail_bits(value):
    return [(value >> k) & 1 for k in range(10)]


def set_offsets(dut, offsets_mv, offsets_b_mv=None):
    """Both sampler banks' offsets in the bench, lane b's the same as lane a's unless given."""
    def packed(values):
        offsets_uv = [round(float(v) * 1000) for v in values]
        return sum((v & 0xFFFFFFFF) << (32 * k) for k, v in enumerate(offsets_uv))
    dut.offsets_uv.value = packed(offsets_mv)
    dut.offsets_b_uv.value = packed(offsets_mv if offsets_b_mv is None else offsets_b_mv)


def decode_trims(low, high):
    packed = (low & 0x3FFFFFFF) | ((high & 0x3FFFFFFF) << 30)
    return [(packed >> (6 * k)) & 63 for k in range(10)]


def sources():
    names = sorted(RTL_DIR.glob("*.sv")) + sorted(BENCH_DIR.glob("*.sv"))
    if not any(p.name == "rx_digital.sv" for p in names):
        raise TrainError(f"rx_digital.sv missing from {RTL_DIR}")
    return names


# COCOTB SUPPORT
# The helpers below run inside the simulator. They import cocotb only when called.
class Ring:
    """Sets the bench's ring period from frequency(band, fine, t_us) at every code change and,
    for a drifting curve, every fll.DRIFT_STEP_US from the loop's start."""

    def __init__(self, period, band, fine, frequency, to_period, drift=False):
        self.period, self.band, self.fine = period, band, fine
        self.frequency, self.to_period, self.drift = frequency, to_period, drift
        self.start_fs = None

    def now_us(self):
        from cocotb.utils import get_sim_time
        if self.start_fs is None:
            return 0.0
        return max(get_sim_time("fs") - self.start_fs, 0) / 1e9

    def update(self):
        band, fine = self.band.value, self.fine.value
        if not (band.is_resolvable and fine.is_resolvable):
            return
        self.period.value = self.to_period(self.frequency(int(band), int(fine), self.now_us()))

    async def follow_codes(self):
        from cocotb.triggers import First
        self.update()
        while True:
            await First(self.band.value_change, self.fine.value_change)
            self.update()

    async def follow_time(self):
        from cocotb.triggers import Timer
        while True:
            await Timer(round(fll.DRIFT_STEP_US * 1e9), unit="fs")
            self.update()

    def start(self, start_fs):
        import cocotb
        self.start_fs = start_fs
        if self.drift:
            cocotb.start_soon(self.follow_time())


async def apb_write(dut, address, value):
    from cocotb.triggers import FallingEdge
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, value
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await apb_ready(dut, address)
    await FallingEdge(dut.ref_clk)
    slave_error = int(dut.pslverr.value)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    return slave_error


async def apb_ready(dut, address):
    """Waits in the access phase, from just after a falling edge of ref_clk, until pready is high."""
    from cocotb.triggers import FallingEdge, ReadOnly
    for _ in range(APB_WAIT_CYCLES):
        await ReadOnly()
        if dut.pready.value.is_resolvable and int(dut.pready.value) == 1:
            return
        await FallingEdge(dut.ref_clk)
    raise TrainError(f"pready still low {APB_WAIT_CYCLES} cycles into the access at {address:#04x}")


async def apb_read(dut, address):
    from cocotb.triggers import FallingEdge
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await apb_ready(dut, address)
    value = dut.prdata.value
    slave_error = int(dut.pslverr.value)
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value = 0, 0
    if not value.is_resolvable:
        raise TrainError(f"unknown read data at {address:#04x}: {value}")
    return int(value), slave_error


async def bring_up(dut, frequency, offsets_mv, trim_step_mv, seed=1, stop_us=STOP_US, drift=False,
                   offsets_b_mv=None, control=1):
    """Reset, write control (enable) over APB and wait for run or error. Returns the bring-up's
    results, lane b's trims and fail bits with the suffix _b. Lane b's offsets are lane a's unless
    given."""
    import cocotb
    from cocotb.triggers import First, RisingEdge, Timer
    from cocotb.utils import get_sim_time

    set_offsets(dut, offsets_mv, offsets_b_mv)
    dut.seed_b.value = int(seed) + 1000
    dut.step_uv.value = round(float(trim_step_mv) * 1000)
    dut.seed.value = int(seed)
    dut.data_on.value = 0
    ring = Ring(dut.period_fs, dut.band, dut.fine, frequency, fll.period_fs, drift)
    cocotb.start_soon(ring.follow_codes())

    await Timer(10, unit="ns")
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(50, unit="ns")
    await apb_write(dut, CONTROL, control)
    enable_fs = get_sim_time("fs")

    fll_unit = dut.u_rx.u_fll
    trace = []

    async def record_windows():
        while True:
            await fll_unit.snapshot.value_change
            await RisingEdge(dut.ref_clk)
            trace.append((get_sim_time("fs"), int(fll_unit.count.value), int(fll_unit.band.value),
                          int(fll_unit.fine.value), int(fll_unit.state.value)))

    await RisingEdge(fll_unit.enable)
    start_fs = get_sim_time("fs")
    ring.start(start_fs)
    cocotb.start_soon(record_windows())

    lock_fs = None
    deadline = Timer(round(stop_us * 1e9), unit="fs")
    while True:
        state = dut.u_rx.u_bringup.state
        fired = await First(state.value_change, fll_unit.locked.value_change, deadline)
        if fired is deadline:
            break
        if lock_fs is None and fll_unit.locked.value == 1:
            lock_fs = get_sim_time("fs")
        if int(state.value) in (RUN, ERROR):
            break

    status, _ = await apb_read(dut, STATUS)
    codes, _ = await apb_read(dut, CODES)
    low, _ = await apb_read(dut, TRIM_LOW)
    high, _ = await apb_read(dut, TRIM_HIGH)
    low_b, _ = await apb_read(dut, TRIM_B_LOW)
    high_b, _ = await apb_read(dut, TRIM_B_HIGH)
    fail_b, _ = await apb_read(dut, CAL_FAIL_B)
    status = decode_status(status)
    return dict(
        state=status["state"], cause=status["cause"], locked=status["locked"],
        cal_fail=decode_fail_bits(status["cal_fail"]), cal_fail_b=decode_fail_bits(fail_b),
        band=codes & 15, fine=(codes >> 8) & 511, trims=decode_trims(low, high),
        trims_b=decode_trims(low_b, high_b),
        lock_us=None if lock_fs is None else (lock_fs - enable_fs) / 1e9,
        trace=dict(time_us=[(t - start_fs) / 1e9 for t, *_ in trace],
                   count=[row[1] for row in trace], band=[row[2] for row in trace],
                   fine=[row[3] for row in trace], state=[row[4] for row in trace]))


def _train_test():
    import cocotb

    @cocotb.test()
    async def train_lane(dut):
        config = json.loads(Path(os.environ[CONFIG_ENV]).read_text())
        table = np.load(config["table"])
        result = await bring_up(dut, lambda band, fine, t_us: float(table[band, fine]),
                                config["offsets_mv"], config["trim_step_mv"], config["seed"],
                                offsets_b_mv=config["offsets_b_mv"])
        Path(config["result"]).write_text(json.dumps(result))

    return train_lane


if "cocotb" in sys.modules and os.environ.get(CONFIG_ENV):
    train_lane = _train_test()


# TRAINING
def check_inputs(table_mhz, offsets_mv, trim_step_mv):
    table = np.asarray(table_mhz, float)
    if table.shape != (fll.BANDS, fll.FINE_CODES):
        raise ValueError(f"table must be ({fll.BANDS}, {fll.FINE_CODES}), got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("table holds a frequency that is not a positive number")
    offsets = np.asarray(offsets_mv, float)
    if offsets.shape != (10,) or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets_mv must be ten finite numbers")
    step = float(trim_step_mv)
    if not np.isfinite(step) or step <= 0:
        raise ValueError(f"trim step must be positive, got {trim_step_mv}")
    return table, offsets, step


def train(table_mhz, offsets_mv, trim_step_mv, folder, seed=1, offsets_b_mv=None):
    """Bring the RTL up on the model at one corner. Returns band, fine, trims and cal_fail of
    lane a, trims_b and cal_fail_b of lane b, the loop's windows (trace) and lock_us, counted
    from the start of bring-up. Lane b's offsets are lane a's unless given. A calibration that
    fails returns with its fail flags; a time-out raises TrainError."""
    from cocotb_tools.runner import get_runner

    table, offsets, step = check_inputs(table_mhz, offsets_mv, trim_step_mv)
    _, offsets_b, _ = check_inputs(table, offsets if offsets_b_mv is None else offsets_b_mv, step)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    np.save(folder / "table.npy", table)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    config = folder / "config.json"
    config.write_text(json.dumps(dict(table=str(folder / "table.npy"), offsets_mv=offsets.tolist(),
                                      offsets_b_mv=offsets_b.tolist(), trim_step_mv=step, seed=int(seed), result=str(result_path))))

    # The runner hands its own sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=LANE_BENCH, build_dir=folder / "build",
                     timescale=("1fs", "1fs"), always=True, log_file=folder / "build.log")
        runner.test(test_module="rx.bench.train", hdl_toplevel=LANE_BENCH, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"), log_file=folder / "test.log",
                    extra_env={CONFIG_ENV: str(config)})
    except (SystemExit, Exception) as error:
        raise TrainError(f"Icarus run failed: {error}") from error
    if not result_path.is_file():
        raise TrainError(f"the training run wrote no result, see {folder / 'test.log'}")
    result = json.loads(result_path.read_text())
    if result["state"] not in (RUN, ERROR):
        raise TrainError(f"bring-up still in state {result['state']} at {STOP_US} us")
    if result["state"] == ERROR and result["cause"] != CAL_FAILED:
        cause = {FLL_TIMEOUT: "the frequency loop timed out", CAL_TIMEOUT: "calibration timed out"}
        raise TrainError(f"bring-up stopped in its error state: {cause.get(result['cause'], result['cause'])}")
    result["trace"] = {key: np.array(value) for key, value in result["trace"].items()}
    return result
