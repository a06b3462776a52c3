import cocotb
import numpy as np
from cocotb.handle import ArrayObject
from cocotb.triggers import FallingEdge, ReadOnly, ReadWrite, RisingEdge, Timer
from cocotb.utils import get_sim_time

import curves
from rx.bench.train import (CAL_FAILED, CODES, CONTROL, ERROR, FLL_TIMEOUT, OVERRIDE_CODES, OVERRIDE_TRIM_HIGH,
                      OVERRIDE_TRIM_LOW, PRBS_ERRORS, RUN, STATUS, TRIM_HIGH, TRIM_LOW, WINDOW_ERRORS,
                      apb_read, apb_write, bring_up, decode_status, decode_trims)
from rx.bench.reset import MIN_PULSE_NS, pulses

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
# valid falls within two clk_word edges of bring-up leaving run, through its synchroniser
VALID_LATENCY_EDGES = 2


class WordWatch:
    """Words taken at each clk_word edge as the receiving logic takes them, in run and out of it.
    Out of run the count starts VALID_LATENCY_EDGES edges after bring-up has left."""

    def __init__(self, dut):
        self.in_run = self.out_of_run = self.valid_out_of_run = 0
        self.task = cocotb.start_soon(self.watch(dut))

    async def watch(self, dut):
        state = dut.u_rx.u_bringup.state
        since_run = 0
        while True:
            await RisingEdge(dut.clk_word)
            valid = int(dut.valid.value == 1)
            if int(state.value) == RUN:
                since_run = 0
                self.in_run += valid
                continue
            since_run += 1
            if since_run > VALID_LATENCY_EDGES:
                self.out_of_run += 1
                self.valid_out_of_run += valid

    def stop(self):
        self.task.cancel()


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
    value, error = await apb_read(dut, 0x48)
    assert (value, error) == (0, 1)
    assert await apb_write(dut, 0x4C, 0xFFFFFFFF) == 1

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


async def sample_valid(dut, samples):
    """valid at every clk_word edge, as the receiving logic takes it, with the time in fs."""
    while True:
        await RisingEdge(dut.clk_word)
        samples.append((get_sim_time("fs"), int(dut.valid.value == 1)))


@cocotb.test()
async def enable_dropped_mid_word(dut):
    """enable written low a few clk_r cycles into a word and high again: valid is low at the last
    two clk_word edges before en falls, and the words after the new bring-up are error-free."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=7)
    assert result["state"] == RUN, result
    dut.data_on.value = 1
    if dut.u_rx.valid_enable_word.value != 1:
        await RisingEdge(dut.u_rx.valid_enable_word)
    await RisingEdge(dut.clk_word)
    for _ in range(3):
        await RisingEdge(dut.clk_r)
    samples = []
    sampler = cocotb.start_soon(sample_valid(dut, samples))
    await apb_write(dut, CONTROL, 0)
    await FallingEdge(dut.en)
    fell_fs = get_sim_time("fs")
    sampler.cancel()
    before = [valid for time, valid in samples if time < fell_fs]
    dut._log.info(f"valid at the clk_word edges from the write to en's fall: {before}")
    assert 1 in before and before[-2:] == [0, 0]
    await Timer(50, unit="ns")
    # the data path held in reset
    path = dut.u_rx.u_path
    assert dut.en.value == 0 and path.slow_rst.value == 1 and dut.u_rx.word_rst.value == 1
    # no data through the new bring-up, which only costs simulation time
    dut.data_on.value = 0
    await Timer(1, unit="us")
    await apb_write(dut, CONTROL, ENABLE)
    await clean_after_return(dut, "enable fell and rose")


async def record_edges(clock, lines):
    while True:
        await clock.value_change
        lines.append(f"CLK_WORD {round(get_sim_time('fs') / 1000)} {clock.value}")


async def record_changes(signal, name, events, rising=False):
    """(time in ps, name, value) at every change of signal, or every rising edge."""
    while True:
        await (RisingEdge(signal) if rising else signal.value_change)
        events.append((round(get_sim_time("fs") / 1000), name, str(signal.value)))


@cocotb.test()
async def divided_clocks_at_enable_edges(dut):
    """The ring at 2 ns, its start after en delayed so that en falls in each quarter of a word.
    Every clk_word pulse around en's fall lasts two clk_r periods. After en rises, slow_rst falls
    once, two clk_r periods away from every rising edge of clk_half and clk_word."""
    dut.period_fs.value = 2_000_000
    dut.data_on.value = 0
    await reset_lane(dut)
    shortest, margins = [], []
    for start_ns in (0, 2, 4, 6):
        dut.start_fs.value = start_ns * 1_000_000
        events = []
        path = dut.u_rx.u_path
        watchers = [cocotb.start_soon(record_changes(path.slow_rst, "slow_rst", events)),
                    cocotb.start_soon(record_changes(path.clk_half, "clk_half", events, rising=True)),
                    cocotb.start_soon(record_changes(path.clk_word, "clk_word", events, rising=True))]
        await apb_write(dut, CONTROL, ENABLE)
        await RisingEdge(dut.en)
        await Timer(2, unit="us")
        for watcher in watchers:
            watcher.cancel()
        releases = [time for time, name, value in events if name == "slow_rst" and value == "0"]
        rises = [time for time, name, _ in events if name != "slow_rst"]
        assert len(releases) == 1, f"slow_rst fell {len(releases)} times after en rose"
        margins.append(min(abs(time - releases[0]) for time in rises) / 1000)

        lines = []
        recorder = cocotb.start_soon(record_edges(dut.clk_word, lines))
        await apb_write(dut, CONTROL, 0)
        await FallingEdge(dut.en)
        lines.append(f"EN_FALL {round(get_sim_time('fs') / 1000)}")
        await Timer(100, unit="ns")
        recorder.cancel()
        shortest.append(pulses("\n".join(lines)))
    dut._log.info(f"shortest clk_word high and low pulse in ns around each en fall {shortest}, nearest "
                  f"divided clock edge to slow_rst's release in ns {margins}")
    assert min(min(pair) for pair in shortest) >= MIN_PULSE_NS
    assert min(margins) >= MIN_PULSE_NS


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


@cocotb.test()
async def no_valid_word_until_run_again(dut):
    """The ring 3 % slow after lock: from the loss on, through the search and the calibration,
    no word is flagged valid until bring-up is back in run, and the words after it are error-free."""
    base = tt_ring()
    scale = [1.0]
    result = await bring_up(dut, lambda band, fine, t_us: base(band, fine, t_us) * scale[0],
                            OFFSETS_MV, TRIM_STEP_MV, seed=10, drift=True)
    assert result["state"] == RUN and result["locked"] == 1, result
    watch = WordWatch(dut)
    await Timer(2, unit="us")
    scale[0] = 0.97
    waited = await back_in_run(dut, ACQUISITION_US + 400)
    watch.stop()
    dut._log.info(f"back in run {waited} us after the ring slowed: {watch.in_run} valid words in run, "
                  f"{watch.valid_out_of_run} valid of {watch.out_of_run} out of it")
    assert waited is not None and dut.u_rx.u_fll.lost.value == 1
    assert watch.in_run > 0 and watch.out_of_run > 10_000
    assert watch.valid_out_of_run == 0
    errors, words = await checked_words(dut)
    assert words >= MIN_WORDS and errors == 0


# VALID AFTER CALIBRATION
# The samplers decide on their offsets for the whole of bring-up's allowance for the CTLE's restart
# after cal_en falls, so a valid that rises before that allowance and the path's latency have
# passed flags a word with a calibration decision in it.
CTLE_RESTART_NS = 1000


def prbs7_bit_errors(words):
    """Bits of a run of words, first bit in bit 0, that break x^7 + x^6 + 1 from the eighth on
    or close seven zeros, which PRBS7 never sends."""
    bits = [(word >> k) & 1 for word in words for k in range(16)]
    return sum(bits[n] != bits[n - 6] ^ bits[n - 7] or not any(bits[n - 6:n + 1])
               for n in range(7, len(bits)))


class ValidWords:
    """Every word flagged valid, as a run for each rise of valid_enable in clk_word after the
    watch starts, and the time from each fall of cal_en to the first valid word after it."""

    def __init__(self, dut):
        self.runs = []
        self.waits_ns = []
        self.fall_fs = None
        self.tasks = [cocotb.start_soon(self.watch(dut)), cocotb.start_soon(self.falls(dut))]

    async def watch(self, dut):
        enabled = dut.u_rx.valid_enable_word
        was_enabled = True
        while True:
            await RisingEdge(dut.clk_word)
            if int(enabled.value == 1) and not was_enabled:
                self.runs.append([])
            was_enabled = int(enabled.value == 1)
            if self.runs and int(dut.valid.value == 1):
                self.runs[-1].append(int(dut.word.value))
                if self.fall_fs is not None:
                    self.waits_ns.append((get_sim_time("fs") - self.fall_fs) / 1e6)
                    self.fall_fs = None

    async def falls(self, dut):
        while True:
            await FallingEdge(dut.cal_en)
            self.fall_fs = get_sim_time("fs")

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def stream_through_calibration(dut):
    """The stream on from each rise of cal_en until valid next falls. The searches run without
    it, which makes the case about four times faster."""
    while True:
        await RisingEdge(dut.cal_en)
        dut.data_on.value = 1
        await FallingEdge(dut.u_rx.valid_enable_word)
        dut.data_on.value = 0


@cocotb.test()
async def first_valid_words_after_calibration(dut):
    """The checker is enabled with enable. Every word flagged valid holds PRBS7 from the first
    one on, after bring-up's calibration and after the recalibration that follows a lost lock,
    and PRBS_ERRORS reads 0 after the first."""
    base = tt_ring()
    scale = [1.0]
    dut.restart_fs.value = CTLE_RESTART_NS * 1_000_000
    watch = ValidWords(dut)
    stream = cocotb.start_soon(stream_through_calibration(dut))
    try:
        result = await bring_up(dut, lambda band, fine, t_us: base(band, fine, t_us) * scale[0],
                                OFFSETS_MV, TRIM_STEP_MV, seed=13, drift=True, control=ENABLE | PRBS_ON)
        assert result["state"] == RUN and result["locked"] == 1, result
        await Timer(6, unit="us")
        counted, _ = await apb_read(dut, PRBS_ERRORS)
        scale[0] = 0.97
        waited = await back_in_run(dut, ACQUISITION_US + 400)
        assert waited is not None and dut.u_rx.u_fll.lost.value == 1
        await Timer(8, unit="us")
    finally:
        watch.stop()
        stream.cancel()
        dut.restart_fs.value = 0
        dut.data_on.value = 0
    errors = [prbs7_bit_errors(words) for words in watch.runs]
    first = [f"{words[0]:#06x} {words[1]:#06x}" for words in watch.runs if len(words) > 1]
    dut._log.info(f"valid {', '.join(f'{wait:.0f}' for wait in watch.waits_ns)} ns after cal_en fell, "
                  f"first words {first}, PRBS_ERRORS {counted} after run, bits against PRBS7 wrong "
                  f"{errors} in {[len(words) for words in watch.runs]} words")
    assert len(watch.runs) == 2 and min(len(words) for words in watch.runs) >= MIN_WORDS
    assert errors == [0, 0] and counted == 0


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
    # Words stay valid in run under the override, and none is valid from its release until run
    watch = WordWatch(dut)
    await Timer(2, unit="us")
    assert watch.in_run > 0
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
    watch.stop()
    codes, _ = await apb_read(dut, CODES)
    dut._log.info(f"locked {locked_us:.0f} us after the release at band {codes & 15} fine {(codes >> 8) & 511}, "
                  f"{watch.valid_out_of_run} valid words of {watch.out_of_run} out of run")
    assert waited is not None
    assert watch.out_of_run > 10_000 and watch.valid_out_of_run == 0
    ring = tt_ring()(codes & 15, (codes >> 8) & 511, 0)
    assert abs(ring / 500 - 1) < 600e-6, f"ring at {ring:.2f} MHz"


# CLOCK GATES
def set_offsets(dut, offsets_mv):
    offsets_uv = [round(v * 1000) for v in offsets_mv]
    dut.offsets_uv.value = sum((v & 0xFFFFFFFF) << (32 * k) for k, v in enumerate(offsets_uv))


def expected_trims(offsets_mv):
    return 32 + np.array(offsets_mv) / TRIM_STEP_MV


async def reset_lane(dut):
    dut.reset.value = 1
    await Timer(50, unit="ns")
    dut.reset.value = 0
    await Timer(50, unit="ns")


async def gated_edges(clocks, duration_us):
    """Rising edges of each gated clock over duration_us."""
    counts = [0] * len(clocks)

    async def count(index, clock):
        while True:
            await RisingEdge(clock)
            counts[index] += 1

    tasks = [cocotb.start_soon(count(index, clock)) for index, clock in enumerate(clocks)]
    await Timer(duration_us, unit="us")
    for task in tasks:
        task.cancel()
    return counts


async def override_run(dut, offsets_mv, seed):
    """Bring-up on overridden codes with the ring at 500 MHz: the loop holds, so bring-up goes
    from the bias wait straight to calibration. Returns the state reached within 40 us."""
    dut.period_fs.value = 2_000_000
    set_offsets(dut, offsets_mv)
    dut.step_uv.value = round(TRIM_STEP_MV * 1000)
    dut.seed.value = seed
    dut.data_on.value = 0
    await reset_lane(dut)
    await apb_write(dut, OVERRIDE_CODES, (256 << 8) | 8)
    await apb_write(dut, CONTROL, ENABLE | CODE_OVERRIDES)
    state = dut.u_rx.u_bringup.state
    for _ in range(40):
        await Timer(1, unit="us")
        if int(state.value) in (RUN, ERROR):
            break
    return int(state.value)


async def read_trims(dut):
    low, _ = await apb_read(dut, TRIM_LOW)
    high, _ = await apb_read(dut, TRIM_HIGH)
    return decode_trims(low, high)


def port_trims(dut):
    packed = int(dut.trim.value)
    return [(packed >> (6 * k)) & 63 for k in range(10)]


@cocotb.test()
async def calibration_after_long_run(dut):
    """In run, offset_cal and the calibration status crossing keep their clocks off for 20 us.
    The offsets then move and a restart calibrates again: the new trims reach the port and
    TRIM_LOW and TRIM_HIGH, and the clocks stop again."""
    assert await override_run(dut, OFFSETS_MV, seed=11) == RUN
    first = await read_trims(dut)
    assert port_trims(dut) == first
    assert np.all(np.abs(np.array(first) - expected_trims(OFFSETS_MV) + 0.5) <= 1.5), first

    rx = dut.u_rx
    clocks = [rx.u_offset_cal.search_clk, rx.u_cal_status.source_gated, rx.u_cal_status.target_gated]
    await Timer(2, unit="us")
    assert await gated_edges(clocks, 20) == [0, 0, 0]

    moved = [-20.0, 15.0, -7.5, 10.0, 12.0, -20.0, 30.0, -11.0, 6.2, 4.3]
    set_offsets(dut, moved)
    await apb_write(dut, CONTROL, ENABLE | CODE_OVERRIDES | RESTART)
    # in the bias wait the lane is held in reset, and TRIM_LOW and TRIM_HIGH read its mid-codes
    await Timer(2, unit="us")
    assert port_trims(dut) == [32] * 10 and await read_trims(dut) == [32] * 10
    waited = await back_in_run(dut, limit_us=40)
    assert waited is not None, "no return to run after the restart"
    status = decode_status((await apb_read(dut, STATUS))[0])
    second = await read_trims(dut)
    dut._log.info(f"trims {first} before the restart and {second} after it, back in run after {waited} us")
    assert status["state"] == RUN and status["cause"] == 0 and status["cal_fail"] == 0, status
    assert port_trims(dut) == second
    assert np.all(np.abs(np.array(second) - expected_trims(moved) + 0.5) <= 1.5), second
    await Timer(2, unit="us")
    assert await gated_edges(clocks, 5) == [0, 0, 0]


@cocotb.test()
async def registers_after_clock_held_off(dut):
    """Every writable register written and read back after the write registers' clock has been
    held off, with two unequal sets in opposite orders. Each write clocks them twice, restart
    is high for one cycle, and the clock stays off between accesses."""
    dut.period_fs.value = 2_000_000
    await reset_lane(dut)
    write_clk = dut.u_rx.u_regs.write_clk
    assert await gated_edges([write_clk], 2) == [0]

    def packed(codes):
        return sum(code << (6 * k) for k, code in enumerate(codes))

    first_trims = [5, 60, 17, 0, 63, 31, 32, 9, 44, 2]
    second_trims = [58, 3, 40, 63, 0, 33, 1, 50, 21, 62]
    sets = [
        {CONTROL: 0x700 | PRBS_ON | 0x20, OVERRIDE_CODES: (301 << 8) | 3,
         OVERRIDE_TRIM_LOW: packed(first_trims) & 0x3FFFFFFF, OVERRIDE_TRIM_HIGH: packed(first_trims) >> 30},
        {OVERRIDE_TRIM_HIGH: packed(second_trims) >> 30, OVERRIDE_TRIM_LOW: packed(second_trims) & 0x3FFFFFFF,
         OVERRIDE_CODES: (77 << 8) | 12, CONTROL: 0x700 | PRBS_ON},
    ]
    for values, trims in zip(sets, (first_trims, second_trims)):
        edges = [0]

        async def count_edges():
            while True:
                await RisingEdge(write_clk)
                edges[0] += 1

        counter = cocotb.start_soon(count_edges())
        for address, value in values.items():
            assert await apb_write(dut, address, value) == 0
        # the last write's second edge, which clears restart
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        counter.cancel()
        assert edges[0] == 2 * len(values)
        for address, value in values.items():
            assert (await apb_read(dut, address))[0] == value, f"{address:#04x}"
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        codes = values[OVERRIDE_CODES]
        assert int(dut.band.value) == codes & 15 and int(dut.fine.value) == codes >> 8
        assert port_trims(dut) == trims and await read_trims(dut) == trims
        assert await gated_edges([write_clk], 1) == [0]

    # with the data path held in reset the counts read 0 after a short wait
    for address in (WINDOW_ERRORS, PRBS_ERRORS):
        assert await read_waited(dut, address) == (0, 2)

    # restart from the bias wait: one cycle high, bring-up back to idle, read as 0
    await apb_write(dut, CONTROL, ENABLE)
    await Timer(2, unit="us")
    assert int(dut.u_rx.u_bringup.state.value) == 1
    restart = dut.u_rx.restart
    high = [0]

    async def restart_cycles():
        while True:
            await FallingEdge(dut.ref_clk)
            high[0] += int(restart.value)

    counter = cocotb.start_soon(restart_cycles())
    await apb_write(dut, CONTROL, ENABLE | RESTART)
    assert int(dut.u_rx.u_bringup.state.value) in (0, 1)
    await Timer(1, unit="us")
    counter.cancel()
    assert high[0] == 1
    assert (await apb_read(dut, CONTROL))[0] == ENABLE
    await apb_write(dut, CONTROL, 0)
    await FallingEdge(dut.ref_clk)
    assert await gated_edges([write_clk], 1) == [0]


async def read_waited(dut, address):
    """An APB read's data and the cycles for which pready held its access phase."""
    waited = [0]

    async def count():
        while True:
            await FallingEdge(dut.ref_clk)
            await ReadOnly()
            if dut.psel.value == 1 and dut.penable.value == 1 and dut.pready.value == 0:
                waited[0] += 1

    counter = cocotb.start_soon(count())
    value, error = await apb_read(dut, address)
    counter.cancel()
    assert error == 0
    return value, waited[0]


async def flip_sample(dut, sample):
    """Inverts one sample of d for one clk_r cycle, after the bench has driven it."""
    await FallingEdge(dut.clk_r)
    await ReadWrite()
    dut.d.value = int(dut.d.value) ^ (1 << sample)


@cocotb.test()
async def error_counts_after_clocks_held_off(dut):
    """In run with words flowing and the checker off, prbs_check and the error-count crossing keep
    their clocks off. Enabled, the checker counts each injected error three times, and a read
    started just after the count moves returns the new count. Flipped samples raise
    WINDOW_ERRORS, read as it stood at the read's start. Disabled, the count reads 0 and the
    clocks stop again."""
    result = await bring_up(dut, tt_ring(), OFFSETS_MV, TRIM_STEP_MV, seed=12)
    assert result["state"] == RUN, result
    rx = dut.u_rx
    clocks = [rx.u_prbs_check.check_clk, rx.u_error_counts.source_gated, rx.u_error_counts.target_gated]
    dut.data_on.value = 1
    assert await gated_edges(clocks, 10) == [0, 0, 0]

    await apb_write(dut, CONTROL, ENABLE | PRBS_ON)
    await Timer(2, unit="us")
    value, waited = await read_waited(dut, PRBS_ERRORS)
    assert value == 0
    waits = [waited]
    count = rx.u_prbs_check.error_count
    for injected in range(1, 5):
        await FallingEdge(dut.clk_r)
        dut.inject.value = 1
        for _ in range(250):
            await FallingEdge(dut.clk_word)
            if int(count.value) == 3 * injected:
                break
        assert int(count.value) == 3 * injected
        value, waited = await read_waited(dut, PRBS_ERRORS)
        waits.append(waited)
        assert value == 3 * injected
        await Timer(1, unit="us")

    window_count = rx.u_path.err_count
    before = int(window_count.value)
    for sample in (2, 7, 4):
        await flip_sample(dut, sample)
        await Timer(1, unit="us")
    flagged = int(window_count.value)
    prbs = int(count.value)
    windows, waited = await read_waited(dut, WINDOW_ERRORS)
    waits.append(waited)
    dut._log.info(f"WINDOW_ERRORS {before} before three flipped samples and {windows} after, PRBS errors "
                  f"{prbs}, read waits {waits} cycles")
    assert windows == flagged and flagged > before
    assert (await read_waited(dut, PRBS_ERRORS))[0] == prbs
    # fetch and echo each cross two flip-flops: about 7 cycles with clk_word at 125 MHz
    assert all(5 <= cycles <= 9 for cycles in waits), waits

    await apb_write(dut, CONTROL, ENABLE)
    await Timer(1, unit="us")
    assert (await read_waited(dut, PRBS_ERRORS))[0] == 0
    await Timer(1, unit="us")
    assert await gated_edges(clocks, 5) == [0, 0, 0]
