import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import curves
from rx.bench.train import (BIAS, CAL, CAL_FAIL_B, CAL_FAILED, CODES, CONTROL, DOWN, ERROR, FLL,
                            OVERRIDE_TRIM_B_HIGH, OVERRIDE_TRIM_B_LOW, PRBS_ERRORS, PRBS_ERRORS_B, RUN, STATUS,
                            TRIM_B_HIGH, TRIM_B_LOW, TRIM_HIGH, TRIM_LOW, WAKE, WINDOW_ERRORS_B, Ring,
                            apb_read, apb_write, bring_up, decode_status, decode_trims,
                            set_offsets)
from rx.model import fll
from test_lane import ENABLE, MIN_WORDS, OFFSETS_MV, PRBS_ON, TRIM_STEP_MV, WINDOW_US, get_time_us, tt_ring

TOPLEVEL = "lane_bench"
# Figures that the logic bench prints from this module's run
FIGURES = ("cold_acquisition_us", "warm_wakeup_us")
FIGURES_FILE = "figures.json"

PD = 0x004
PD_B = 0x008
PRBS_ON_B = 0x040
TRIM_OVERRIDE_B = 0x800
OFFSETS_B_MV = [-4.0, 6.5, -2.5, 11.0, 0.8, -17.5, 9.0, -3.3, 25.0, -8.1]
WARM_WAKEUP_BUDGET_US = 60
# The fll's band search, which a wake-up on codes that still lock never enters
FLL_BAND = 1
LANE_SETTLE_US = 10
LOCK_PPM = 600


def expected_trims(offsets_mv):
    return 32 + np.array(offsets_mv) / TRIM_STEP_MV


def trims_match(trims, offsets_mv):
    return bool(np.all(np.abs(np.array(trims) - expected_trims(offsets_mv) + 0.5) <= 1.5))


def port_trims(value):
    packed = int(value)
    return [(packed >> (6 * k)) & 63 for k in range(10)]


def write_figures(**figures):
    path = Path(FIGURES_FILE)
    known = json.loads(path.read_text()) if path.is_file() else {}
    known.update(figures)
    path.write_text(json.dumps(known))


class Watch:
    """Every bring-up state entered, the fll states seen, rises of cal_en, and valid words of
    both lanes at clk_word edges, from its start."""

    def __init__(self, dut):
        self.states, self.fll_states = [], set()
        self.cal_rises = 0
        self.words = [0, 0]
        self.entered = {}
        self.tasks = [cocotb.start_soon(self.states_of(dut)), cocotb.start_soon(self.fll_of(dut)),
                      cocotb.start_soon(self.cal_of(dut)), cocotb.start_soon(self.words_of(dut))]

    async def states_of(self, dut):
        state = dut.u_rx.u_bringup.state
        while True:
            await state.value_change
            self.states.append(int(state.value))
            self.entered.setdefault(int(state.value), get_time_us())

    async def fll_of(self, dut):
        state = dut.u_rx.u_fll.state
        while True:
            await state.value_change
            self.fll_states.add(int(state.value))

    async def cal_of(self, dut):
        while True:
            await RisingEdge(dut.cal_en)
            self.cal_rises += 1

    async def words_of(self, dut):
        while True:
            await RisingEdge(dut.clk_word)
            self.words[0] += int(dut.valid.value == 1)
            self.words[1] += int(dut.valid_b.value == 1)

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def wait_state(dut, states, limit_us):
    """Microseconds until bring-up is in one of states, or None."""
    state = dut.u_rx.u_bringup.state
    for waited in range(limit_us):
        if int(state.value) in states:
            return waited
        await Timer(1, unit="us")
    return None


async def start_lane(dut, frequency, offsets_mv, offsets_b_mv, seed):
    """Reset and enable over APB with the ring following the codes, as bring_up does, without
    waiting for the end of bring-up."""
    set_offsets(dut, offsets_mv, offsets_b_mv)
    dut.step_uv.value = round(TRIM_STEP_MV * 1000)
    dut.seed.value, dut.seed_b.value = seed, seed + 1000
    dut.data_on.value = 0
    ring = Ring(dut.period_fs, dut.band, dut.fine, frequency, fll.period_fs)
    cocotb.start_soon(ring.follow_codes())
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(50, unit="ns")
    await apb_write(dut, CONTROL, ENABLE)


async def power_down(dut, control=ENABLE):
    """pd written with control: within 1 us bring-up is down with every enable low and both lanes'
    words invalid. Returns the STATUS read there."""
    await apb_write(dut, CONTROL, control | PD)
    await Timer(1, unit="us")
    status = decode_status((await apb_read(dut, STATUS))[0])
    lows = {name: int(getattr(dut, name).value) for name in
            ("bias_en", "en", "cal_en", "lane_on", "lane_on_b", "valid", "valid_b")}
    assert status["state"] == DOWN and not any(lows.values()), (status, lows)
    return status


async def both_lanes_clean(dut, settle_us=4, check_us=6):
    """Both checkers enabled after settle_us of data: PRBS errors and valid words of each lane
    over check_us."""
    dut.data_on.value = 1
    await Timer(settle_us, unit="us")
    await apb_write(dut, CONTROL, ENABLE | PRBS_ON | PRBS_ON_B)
    await Timer(1, unit="us")
    watch = Watch(dut)
    await Timer(check_us, unit="us")
    watch.stop()
    errors = [(await apb_read(dut, address))[0] for address in (PRBS_ERRORS, PRBS_ERRORS_B)]
    dut._log.info(f"PRBS errors {errors} in {watch.words} words of lanes a and b")
    return errors, watch.words


def assert_clean(errors, words):
    assert errors == [0, 0] and min(words) >= MIN_WORDS, (errors, words)


# WARM WAKE-UP
@cocotb.test()
async def warm_wakeup_time(dut):
    """pd in run and released 20 us later: the codes and both lanes' trims hold through it, and
    the wake-up checks one tracking window and goes to run with no search and no calibration,
    inside the budget. Both lanes' words are error-free after it."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=21, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN, result
    held = (int(dut.band.value), int(dut.fine.value), int(dut.trim.value), int(dut.trim_b.value))
    await power_down(dut)
    await Timer(20, unit="us")
    assert (int(dut.band.value), int(dut.fine.value), int(dut.trim.value), int(dut.trim_b.value)) == held
    trims = decode_trims((await apb_read(dut, TRIM_LOW))[0], (await apb_read(dut, TRIM_HIGH))[0])
    trims_b = decode_trims((await apb_read(dut, TRIM_B_LOW))[0], (await apb_read(dut, TRIM_B_HIGH))[0])
    assert trims == result["trims"] and trims_b == result["trims_b"]

    watch = Watch(dut)
    await apb_write(dut, CONTROL, ENABLE)
    released = get_time_us()
    # As long as a search from cold may take, so that a wake-up that searches is timed too
    waited = await wait_state(dut, (RUN, ERROR), 700)
    watch.stop()
    run_us = watch.entered.get(RUN)
    warm_us = None if run_us is None else run_us - released
    write_figures(cold_acquisition_us=result["lock_us"], warm_wakeup_us=warm_us)
    dut._log.info(f"cold acquisition {result['lock_us']:.1f} us from enable to lock, warm wake-up "
                  f"{warm_us} us from pd's fall to run, states {watch.states}, fll states "
                  f"{sorted(watch.fll_states)}")
    assert waited is not None and warm_us is not None
    assert watch.states == [BIAS, WAKE, RUN] and watch.cal_rises == 0
    assert FLL_BAND not in watch.fll_states
    assert warm_us <= WARM_WAKEUP_BUDGET_US
    assert dut.u_rx.u_fll.locked.value == 1
    assert (int(dut.trim.value), int(dut.trim_b.value)) == held[2:]
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)


@cocotb.test()
async def wakeup_after_ring_moved(dut):
    """The ring 3 % slow while down: the kept codes miss the lost-lock threshold, the loop
    searches from cold, and the lane goes to run on its kept trims with no calibration."""
    base = tt_ring()
    scale = [1.0]
    result = await bring_up(dut, lambda band, fine, t_us: base(band, fine, t_us) * scale[0],
                            OFFSETS_MV, TRIM_STEP_MV, seed=22, drift=True, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN, result
    held = (int(dut.trim.value), int(dut.trim_b.value))
    await power_down(dut)
    scale[0] = 0.97
    await Timer(5, unit="us")
    watch = Watch(dut)
    await apb_write(dut, CONTROL, ENABLE)
    released = get_time_us()
    waited = await wait_state(dut, (RUN, ERROR), 700)
    watch.stop()
    codes, _ = await apb_read(dut, CODES)
    ring = base(codes & 15, (codes >> 8) & 511, 0) * scale[0]
    dut._log.info(f"back in run {watch.entered.get(RUN, released) - released:.0f} us after pd fell, states "
                  f"{watch.states}, ring {ring:.2f} MHz at band {codes & 15} fine {(codes >> 8) & 511}")
    assert waited is not None and watch.states == [BIAS, WAKE, FLL, RUN], watch.states
    assert FLL_BAND in watch.fll_states and watch.cal_rises == 0
    assert dut.u_rx.u_fll.locked.value == 1 and abs(ring / 500 - 1) < LOCK_PPM * 1e-6
    assert (int(dut.trim.value), int(dut.trim_b.value)) == held
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)


# POWER-DOWN FROM EVERY STATE
@cocotb.test()
async def power_down_from_every_state(dut):
    """pd in the bias wait, the loop's search, calibration, run and a wake-up's check, each
    released a few us later. Before the first run the wake-up is a start with calibration, and
    after it a warm one. Each pd stops bring-up with every enable low, valid falls before en in
    run, and both lanes' words are error-free at the end."""
    await start_lane(dut, tt_ring(), OFFSETS_MV, OFFSETS_B_MV, seed=23)
    state = dut.u_rx.u_bringup.state
    paths = {}

    async def release(name, limit_us=700, until=(RUN,)):
        watch = Watch(dut)
        await apb_write(dut, CONTROL, ENABLE)
        waited = await wait_state(dut, until, limit_us)
        watch.stop()
        paths[name] = (list(watch.states), watch.cal_rises)
        dut._log.info(f"after pd in {name}: states {watch.states}, {watch.cal_rises} calibrations")
        return waited

    # BIAS
    assert await wait_state(dut, (BIAS,), 5) is not None
    await Timer(3, unit="us")
    assert int(state.value) == BIAS
    await power_down(dut)
    assert await release("bias", until=(FLL,)) is not None

    # FLL
    await Timer(30, unit="us")
    assert int(state.value) == FLL
    await power_down(dut)
    assert await release("fll", until=(CAL,)) is not None

    # CAL, in the middle of the search
    await RisingEdge(dut.u_rx.cal_start)
    await Timer(300, unit="ns")
    assert int(state.value) == CAL and dut.cal_en.value == 1
    await power_down(dut)
    # A calibration cut short keeps no trims
    assert port_trims(dut.trim.value) == [32] * 10 and port_trims(dut.trim_b.value) == [32] * 10
    assert await release("cal") is not None
    assert trims_match(port_trims(dut.trim.value), OFFSETS_MV)
    assert trims_match(port_trims(dut.trim_b.value), OFFSETS_B_MV)

    # RUN, with words flowing: valid is low at the last two clk_word edges before en falls
    dut.data_on.value = 1
    await Timer(4, unit="us")
    samples = []

    async def sample_valid():
        while True:
            await RisingEdge(dut.clk_word)
            samples.append((get_sim_time("fs"), int(dut.valid.value == 1), int(dut.valid_b.value == 1)))

    sampler = cocotb.start_soon(sample_valid())
    await apb_write(dut, CONTROL, ENABLE | PD)
    await FallingEdge(dut.en)
    fell_fs = get_sim_time("fs")
    sampler.cancel()
    before = [(a, b) for time, a, b in samples if time < fell_fs]
    await Timer(1, unit="us")
    assert int(state.value) == DOWN
    assert any(a for a, _ in before) and any(b for _, b in before)
    assert before[-2:] == [(0, 0), (0, 0)], before[-4:]
    assert await release("run", until=(WAKE,)) is not None

    # WAKE, in the check's window
    await Timer(10, unit="us")
    status = decode_status((await apb_read(dut, STATUS))[0])
    assert status["state"] == WAKE
    await power_down(dut)
    assert await release("wake") is not None

    assert paths["bias"][0][:2] == [BIAS, FLL] and paths["fll"][0][:2] == [BIAS, FLL]
    assert paths["cal"] == ([BIAS, FLL, CAL, RUN], 1)
    assert paths["run"][0] == [BIAS, WAKE] and paths["wake"] == ([BIAS, WAKE, RUN], 0)
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)


@cocotb.test()
async def power_down_from_error(dut):
    """pd after a failed calibration, and the offsets moved into range meanwhile: the wake-up
    calibrates again, as a start does, and goes to run."""
    offsets = list(OFFSETS_MV)
    offsets[3] = 100.0
    result = await bring_up(dut, tt_ring(), offsets, TRIM_STEP_MV, seed=24, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == ERROR and result["cause"] == CAL_FAILED, result
    await power_down(dut)
    set_offsets(dut, OFFSETS_MV, OFFSETS_B_MV)
    watch = Watch(dut)
    await apb_write(dut, CONTROL, ENABLE)
    waited = await wait_state(dut, (RUN,), 700)
    watch.stop()
    dut._log.info(f"after pd in error: states {watch.states}, {watch.cal_rises} calibrations")
    assert waited is not None and watch.states == [BIAS, FLL, CAL, RUN] and watch.cal_rises == 1
    assert trims_match(port_trims(dut.trim.value), OFFSETS_MV)


@cocotb.test()
async def reset_during_power_down(dut):
    """A reset while down is a cold start: codes and trims back to mid-code with every output
    known, and an enable goes through the search and calibration to run."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=25, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN, result
    await power_down(dut)
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(1, unit="us")
    outputs = ("band", "fine", "trim", "trim_b", "cal_en", "bias_en", "en", "lane_on", "lane_on_b",
               "valid", "valid_b")
    unknown = [name for name in outputs if not getattr(dut, name).value.is_resolvable]
    assert not unknown, unknown
    assert (int(dut.band.value), int(dut.fine.value)) == (8, 256)
    assert port_trims(dut.trim.value) == [32] * 10 and port_trims(dut.trim_b.value) == [32] * 10
    status = decode_status((await apb_read(dut, STATUS))[0])
    assert status["state"] == 0 and (await apb_read(dut, CONTROL))[0] == 0
    watch = Watch(dut)
    await apb_write(dut, CONTROL, ENABLE)
    waited = await wait_state(dut, (RUN,), 700)
    watch.stop()
    dut._log.info(f"after the reset: states {watch.states}, {watch.cal_rises} calibrations")
    assert waited is not None and watch.states == [BIAS, FLL, CAL, RUN] and watch.cal_rises == 1
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)


# LANE B
@cocotb.test()
async def lane_b_power_down(dut):
    """pd_b in run with both checkers on: lane_on_b falls with lane b's words invalid and its
    data path in reset, while lane a runs on error-free with its words valid. Released, lane b
    runs on its kept trims and its words are valid and error-free again."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=26, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN, result
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)
    trim_b = int(dut.trim_b.value)

    control = ENABLE | PRBS_ON | PRBS_ON_B
    watch = Watch(dut)
    await apb_write(dut, CONTROL, control | PD_B)
    await Timer(1, unit="us")
    down = {name: int(getattr(dut, name).value) for name in ("lane_on", "lane_on_b", "en", "bias_en")}
    assert down == dict(lane_on=1, lane_on_b=0, en=1, bias_en=1), down
    assert dut.u_rx.word_rst_b.value == 1 and dut.u_rx.word_rst.value == 0
    words_down = list(watch.words)
    await Timer(20, unit="us")
    during = [now - then for now, then in zip(watch.words, words_down)]
    assert int(dut.trim_b.value) == trim_b
    assert (await apb_read(dut, PRBS_ERRORS_B))[0] == 0 and (await apb_read(dut, WINDOW_ERRORS_B))[0] == 0

    await apb_write(dut, CONTROL, control)
    released = get_time_us()
    await Timer(1, unit="us")
    assert dut.lane_on_b.value == 1 and dut.valid_b.value == 0
    back_us = None
    while get_time_us() - released < LANE_SETTLE_US + 10:
        await RisingEdge(dut.clk_word)
        if dut.valid_b.value == 1:
            back_us = get_time_us() - released
            break
    assert back_us is not None, "lane b's words never valid again"
    await Timer(8, unit="us")
    watch.stop()
    errors = [(await apb_read(dut, address))[0] for address in (PRBS_ERRORS, PRBS_ERRORS_B)]
    dut._log.info(f"under pd_b lane a gave {during[0]} valid words and lane b {during[1]}; lane b valid "
                  f"again {back_us:.1f} us after pd_b fell; PRBS errors {errors} of lanes a and b, "
                  f"state {int(dut.u_rx.u_bringup.state.value)}")
    assert during[0] >= 1000 and during[1] == 0
    assert back_us >= LANE_SETTLE_US
    assert errors == [0, 0] and int(dut.u_rx.u_bringup.state.value) == RUN


@cocotb.test()
async def both_lanes_at_their_offsets(dut):
    """Each lane calibrates to its own offsets and runs error-free PRBS7. Errors injected into one
    lane count in its own checker alone."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=27, offsets_b_mv=OFFSETS_B_MV)
    assert result["state"] == RUN and not any(result["cal_fail"]) and not any(result["cal_fail_b"]), result
    dut._log.info(f"trims {result['trims']} and {result['trims_b']} of lanes a and b")
    assert trims_match(result["trims"], OFFSETS_MV) and trims_match(result["trims_b"], OFFSETS_B_MV)
    errors, words = await both_lanes_clean(dut)
    assert_clean(errors, words)
    for flag, count in (("inject_b", 3), ("inject", 2)):
        for _ in range(count):
            await FallingEdge(dut.clk_r)
            getattr(dut, flag).value = 1
            await Timer(2, unit="us")
    await Timer(2, unit="us")
    errors = [(await apb_read(dut, address))[0] for address in (PRBS_ERRORS, PRBS_ERRORS_B)]
    dut._log.info(f"PRBS errors {errors} of lanes a and b after 2 and 3 injected bit errors")
    assert errors == [3 * 2, 3 * 3]


@cocotb.test()
async def lane_b_calibration_fails(dut):
    """Lane b's sampler 2 beyond the trim range: a calibration failure, with lane b's fail bit
    in CAL_FAIL_B and none in lane a's."""
    offsets_b = list(OFFSETS_B_MV)
    offsets_b[2] = -100.0
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=28, offsets_b_mv=offsets_b)
    assert result["state"] == ERROR and result["cause"] == CAL_FAILED, result
    assert result["cal_fail"] == [0] * 10
    assert result["cal_fail_b"] == [0, 0, 1, 0, 0, 0, 0, 0, 0, 0] and result["trims_b"][2] == 0


@cocotb.test()
async def lane_b_registers(dut):
    """Lane b's override trims reach trim_b and read back, with two unequal sets written in
    opposite orders. CONTROL reads back pd, pd_b and lane b's checker bits."""
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(50, unit="ns")
    assert port_trims(dut.trim_b.value) == [32] * 10
    assert (await apb_read(dut, CAL_FAIL_B)) == (0, 0)

    def packed(codes):
        return sum(code << (6 * k) for k, code in enumerate(codes))

    first = [5, 60, 17, 0, 63, 31, 32, 9, 44, 2]
    second = [58, 3, 40, 63, 0, 33, 1, 50, 21, 62]
    orders = ((OVERRIDE_TRIM_B_LOW, OVERRIDE_TRIM_B_HIGH), (OVERRIDE_TRIM_B_HIGH, OVERRIDE_TRIM_B_LOW))
    for codes, order in zip((first, second), orders):
        values = {OVERRIDE_TRIM_B_LOW: packed(codes) & 0x3FFFFFFF, OVERRIDE_TRIM_B_HIGH: packed(codes) >> 30}
        for address in order:
            assert await apb_write(dut, address, values[address]) == 0
        control = TRIM_OVERRIDE_B | PRBS_ON_B | 0x080 | PD | PD_B
        await apb_write(dut, CONTROL, control)
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        assert port_trims(dut.trim_b.value) == codes and port_trims(dut.trim.value) == [32] * 10
        low, _ = await apb_read(dut, TRIM_B_LOW)
        high, _ = await apb_read(dut, TRIM_B_HIGH)
        assert decode_trims(low, high) == codes
        assert (await apb_read(dut, CONTROL))[0] == control
        for address in order:
            assert (await apb_read(dut, address))[0] == values[address]
    await apb_write(dut, CONTROL, 0)
    await RisingEdge(dut.ref_clk)
    assert port_trims(dut.trim_b.value) == [32] * 10
