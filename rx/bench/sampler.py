import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from rx import spice

# BENCH CONSTANTS
PERIOD = 2e-9
EDGE = 50e-12
FIRST_EDGE = 0.5e-9
SAMPLE_DELAY = 1.7e-9
CLOCK_RESISTANCE = 50
SOURCE_RESISTANCE = 300
TRIM_RESISTANCE = 1000
INPUT_WIRE = 5e-15
RETIME_INPUT = 3e-15
OUTPUT_WIRE = 2e-15
MID_CODE = 32
BITS = 6
VOTES = 16
# One extra cycle a step lets the trim or input change settle before counting
SETTLE_CYCLES = 1
SEARCH_STEPS = 10
SEARCH_SPAN = 0.128
# The residual search reaches past the trim range (about +-100 mV at tt), so that a trim that ran
# to a rail is measured, not lost to a failed search. Its resolution stays at 0.125 mV.
RESIDUAL_STEPS = 11
RESIDUAL_SPAN = 0.256
MEMORY_MARGIN = 0.003
# Codes 0 and 63 give the range, 16 to 48 the mean step
STEP_CODES = (16, 32, 48)
RANGE_CODES = (0, 63)
# Codes just below the three major carries, for the largest steps
CARRY_CODES = (15, 31, 47)
TIME_STEP = 10e-12
# Resolution step and cycles of the offset bench
RESOLUTION_INPUT = 0.01
RESOLUTION_CYCLES = 10
# The first resolution cycles follow the search and its preset, so they are not timed
RESOLUTION_SKIP = 2
# At 20 ps the worst sample at tt read 0.75 mV more offset than at 5 ps, and a sampler at a
# trim rail misread the 10 mV resolution input, so the bench steps at 10 ps.
BENCH_TIME_STEP = 10e-12
# KLU takes 7 to 11 % off the offset bench's transient and left every figure of the 24 samples at
# tt unchanged, its waveform within 3 uV of Sparse's
OPTIONS = ".option klu"


class MeasurementError(RuntimeError):
    pass


# MEASUREMENTS
def sample(time, wave, instants):
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    instants = np.asarray(instants, float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise MeasurementError("waveform is empty, unequal in length or not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sample instant lies outside the waveform")
    return np.interp(instants, time, wave)


def decisions(time, q, vdd, instants):
    """Sampler decisions (1 for q high) at the given instants; a level near mid-rail fails."""
    levels = sample(time, q, instants)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        bad = instants[np.argmax((levels > 0.2 * vdd) & (levels < 0.8 * vdd))]
        raise MeasurementError(f"q undecided at {bad * 1e9:.3f} ns")
    return (levels >= 0.8 * vdd).astype(int)


def majority(bits):
    bits = np.asarray(bits, int)
    if bits.size == 0:
        raise MeasurementError("no decisions to vote on")
    return int(2 * bits.sum() > bits.size)


def trip_point(vdiff, bits):
    """Input difference where q flips, from decisions taken at known inputs (q high above it)."""
    vdiff = np.asarray(vdiff, float)
    bits = np.asarray(bits, int)
    if vdiff.size == 0 or vdiff.size != bits.size:
        raise MeasurementError("inputs and decisions differ in count")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasurementError("decisions are one-sided: the trip point is outside the search span"
                               " or the sampler polarity is reversed")
    low = vdiff[bits == 0].max()
    high = vdiff[bits == 1].min()
    if low >= high:
        raise MeasurementError(f"decision 0 at {low * 1e3:.2f} mV is above decision 1 at "
                               f"{high * 1e3:.2f} mV: q does not follow inp - inn")
    return 0.5 * (low + high)


def check_memory(vdiff, bits, earlier, trip, margin=MEMORY_MARGIN):
    """Two decisions at one input must agree away from the trip point, else the sampler remembers."""
    vdiff = np.asarray(vdiff, float)
    clear = np.abs(vdiff - trip) > margin
    if np.any(np.asarray(bits)[clear] != np.asarray(earlier)[clear]):
        raise MeasurementError("two decisions at the same input differ: the sampler remembers its last decision")


def search_code(votes):
    """Trim code after the binary search from mid-code, given each step's majority vote."""
    if len(votes) != BITS:
        raise MeasurementError(f"expected {BITS} votes, got {len(votes)}")
    code = 0
    for step, vote in enumerate(votes):
        bit = 1 << (BITS - 1 - step)
        # q high at zero input means the trip point is still below zero: keep the bit
        if vote not in (0, 1):
            raise MeasurementError(f"vote {vote!r} is not 0 or 1")
        if vote:
            code |= bit
    return code


def trim_step(codes, offsets_mv):
    """Mean trip-point change per code (mV) as the least-squares slope."""
    codes = np.asarray(codes, float)
    offsets_mv = np.asarray(offsets_mv, float)
    if codes.size < 2 or codes.size != offsets_mv.size or np.ptp(codes) == 0:
        raise MeasurementError("need offsets at two or more distinct codes")
    return float(np.polyfit(codes, offsets_mv, 1)[0])


def resolution_time(time, clk, q, vdd, edges, expected):
    """Delay from each clk rise through vdd/2 to q settling within 10% of its rail (s)."""
    delays = []
    for edge, bit in zip(edges, expected):
        window = (time >= edge - 0.3e-9) & (time <= edge + 0.3e-9)
        t_clk = _crossing(time[window], clk[window], 0.5 * vdd, rising=True)
        window = (time >= t_clk) & (time <= t_clk + 0.9 * PERIOD)
        t_q = _crossing(time[window], q[window], (0.9 if bit else 0.1) * vdd, rising=bool(bit))
        delays.append(t_q - t_clk)
    return np.array(delays)


def _crossing(time, wave, level, rising):
    above = wave >= level if rising else wave <= level
    hits = np.where(above[1:] & ~above[:-1])[0]
    if time.size < 2 or hits.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    k = hits[0]
    return float(np.interp(level, sorted([wave[k], wave[k + 1]]),
                           [time[k], time[k + 1]] if wave[k] <= wave[k + 1] else [time[k + 1], time[k]]))


def energy(time, current, vdd, start, stop, count):
    """Energy drawn from a supply per decision (J); current flows into the circuit when positive."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 or count <= 0:
        raise MeasurementError("energy window holds no data")
    return float(vdd * np.trapezoid(current[window], time[window]) / count)


# DECK
def _corner_values(corner):
    if corner is None:
        return spice.header_text(), spice.supply()
    return spice.header_text(corner), spice.CORNERS[corner]["vdd"]


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def sample_time(cycle):
    return edge_time(cycle) + SAMPLE_DELAY


def _clock_pwl(cycles, vdd):
    points = ["0 0"]
    for n in range(cycles + 1):
        rise = edge_time(n)
        fall = rise + PERIOD / 2
        points += [f"{rise - EDGE / 2:.4e} 0", f"{rise + EDGE / 2:.4e} {vdd}",
                   f"{fall - EDGE / 2:.4e} {vdd}", f"{fall + EDGE / 2:.4e} 0"]
    return "PWL(" + " ".join(points) + ")"


def _deck(title, corner, cycles, code, vcm, inputs, control):
    header, vdd = _corner_values(corner)
    trims = "\n".join(f"Vtrim{k} tsrc{k} 0 dc {vdd if (code >> k) & 1 else 0}\n"
                      f"Rtrim{k} tsrc{k} trim[{k}] {TRIM_RESISTANCE}" for k in range(BITS))
    ports = " ".join(f"trim[{k}]" for k in reversed(range(BITS)))
    return f"""{title}
{header}
{spice.netlist_text()}
* SUPPLY AND CLOCK
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clksrc 0 {_clock_pwl(cycles, vdd)}
Rclk clksrc clk {CLOCK_RESISTANCE}
* INPUTS, CTLE OUTPUT RESISTANCE AND WIRES
Vinp psrc 0 {inputs[0]}
Vinn nsrc 0 {inputs[1]}
Rinp psrc inp {SOURCE_RESISTANCE}
Rinn nsrc inn {SOURCE_RESISTANCE}
Cinp inp 0 {INPUT_WIRE}
Cinn inn 0 {INPUT_WIRE}
{trims}
* SAMPLER AND RETIMER LOAD
X1 inp inn clk {ports} q qb vdd vss sampler
Cq q 0 {RETIME_INPUT + OUTPUT_WIRE}
Cqb qb 0 {OUTPUT_WIRE}
{OPTIONS}
.control
set wr_singlescale
save {_vectors()}
{control}
.endc
.end
"""


def _search_cycle(segment, step):
    """Cycle whose decision counts for a search step; one settling cycle opens each segment."""
    return segment * (1 + SEARCH_STEPS * (SETTLE_CYCLES + 1)) + (step + 1) * (SETTLE_CYCLES + 1)


def _control(events, end, step=TIME_STEP):
    """Stop after each event's cycle, run its lines, resume: one transient with feedback."""
    lines = []
    for k, (cycle, actions) in enumerate(events):
        stop = f"stop when time > {sample_time(cycle) + 20e-12:.5e}"
        lines += [stop, f"tran {step:.3e} {end:.5e}"] if k == 0 else ["delete all", stop, "resume"]
        lines += actions
    lines += ["delete all", "resume"]
    return lines


def _search_events(codes, vcm, vdd):
    """Binary search of the input at each trim code by stop and alter."""
    events = []
    for segment, code in enumerate(codes):
        for step in range(SEARCH_STEPS):
            name = f"d_{segment}_{step}"
            delta = SEARCH_SPAN / 2 ** (step + 1)
            actions = [f"meas tran {name} find v(q) at={sample_time(_search_cycle(segment, step)):.5e}",
                       f"if {name} gt {vdd / 2}", f"let v = v - {delta}", "else", f"let v = v + {delta}",
                       "end"]
            if step == SEARCH_STEPS - 1:
                actions.append("let v = 0")
                if segment + 1 < len(codes):
                    following = codes[segment + 1]
                    actions += [f"alter Vtrim{k} dc = {vdd if (following >> k) & 1 else 0}"
                                for k in range(BITS)]
            actions += [f"let vp = {vcm} + v / 2", f"let vn = {vcm} - v / 2",
                        "alter Vinp dc = $&vp", "alter Vinn dc = $&vn"]
            events.append((_search_cycle(segment, step), actions))
    return ["let v = 0"], events


def _vectors():
    return ("v(q) v(clk) v(psrc) v(nsrc) " + " ".join(f"v(tsrc{k})" for k in range(BITS))
            + " i(Vdd) v(clksrc) i(Vclk)")


def _waves():
    return f"wrdata wave.txt {_vectors()}"


def _read_waves(folder):
    """Time, q, clk, applied difference, trim levels, supply current and clock source current."""
    time, columns = spice.read_table(Path(folder) / "wave.txt", 7 + BITS)
    return (time, columns[0], columns[1], columns[2] - columns[3], columns[4:4 + BITS],
            -columns[4 + BITS], -columns[6 + BITS])


def _codes_at(trim_levels, time, instants, vdd):
    bits = [decisions(time, level, vdd, instants) for level in trim_levels]
    return sum(bit << k for k, bit in enumerate(bits))


# OFFSET
def measure_offsets(folder, codes, vcm=1.3, corner=None, name="offset"):
    """Trip point (mV, inp - inn where q flips) at each trim code, one transient for all codes."""
    _, vdd = _corner_values(corner)
    codes = list(codes)
    cycles = _search_cycle(len(codes) - 1, SEARCH_STEPS - 1) + 2
    end = edge_time(cycles)
    prologue, events = _search_events(codes, vcm, vdd)
    control = prologue + _control(events, end) + [_waves()]
    deck = _deck("sampler offset search", corner, cycles, codes[0], vcm,
                 (f"dc {vcm}", f"dc {vcm}"), "\n".join(control))
    spice.run(deck, folder, name, timeout=300)
    time, q, clk, vdiff, trims, _, _ = _read_waves(folder)
    offsets = []
    for segment, code in enumerate(codes):
        counted = [_search_cycle(segment, step) for step in range(SEARCH_STEPS)]
        instants = np.array([sample_time(n) for n in counted])
        edges = np.array([edge_time(n) for n in counted])
        applied = _codes_at(trims, time, instants, vdd)
        if np.any(applied != code):
            raise MeasurementError(f"trim code {code} was not applied during its search")
        bits = decisions(time, q, vdd, instants)
        trip = trip_point(sample(time, vdiff, edges), bits)
        # The first step's settling cycle follows a trim change, so it is not a memory test
        settling = decisions(time, q, vdd, instants[1:] - PERIOD)
        check_memory(sample(time, vdiff, edges[1:]), bits[1:], settling, trip)
        offsets.append(trip * 1e3)
    return offsets


def trim_step_mv(folder, vcm=1.3, corner=None):
    """Mean trim step (mV a code) from the trip points at three codes around mid-code."""
    return trim_step(STEP_CODES, measure_offsets(folder, STEP_CODES, vcm, corner, "trim_step"))


# CALIBRATION
def _calibration_events(vdd):
    window = SETTLE_CYCLES + VOTES
    events = []
    for step in range(BITS):
        bit = BITS - 1 - step
        first = 1 + step * window
        names = []
        actions = []
        for n in range(first + SETTLE_CYCLES, first + window):
            names.append(f"q_{step}_{n}")
            actions.append(f"meas tran {names[-1]} find v(q) at={sample_time(n):.5e}")
        actions.append(f"let ones_{step} = " + " + ".join(f"({name} gt {vdd / 2})" for name in names))
        # q high at zero input means the trip point is still below zero: keep the bit
        actions += [f"if ones_{step} gt {VOTES / 2}", f"echo vote {step} 1", "else",
                    f"echo vote {step} 0", f"alter Vtrim{bit} dc = 0", "end"]
        if bit > 0:
            actions.append(f"alter Vtrim{bit - 1} dc = {vdd}")
        events.append((first + window - 1, actions))
    return events


def _calibration_code(time, q, trims, vdd, log):
    """Trim code from the calibration's waveform, checked against the votes the simulation logged."""
    window = SETTLE_CYCLES + VOTES
    votes = []
    code = MID_CODE
    for step in range(BITS):
        first = 1 + step * window
        counted = np.arange(first + SETTLE_CYCLES, first + window)
        instants = np.array([sample_time(n) for n in counted])
        applied = _codes_at(trims, time, instants, vdd)
        if np.any(applied != code):
            raise MeasurementError(f"step {step}: trim {applied[0]} applied where the search set {code}")
        votes.append(majority(decisions(time, q, vdd, instants)))
        bit = 1 << (BITS - 1 - step)
        code = code if votes[-1] else code & ~bit
        if bit > 1:
            code |= bit >> 1
    logged = [int(v) for _, v in sorted((int(s), v) for s, v in re.findall(r"^vote (\d) ([01])$", log, re.M))]
    if logged != votes:
        raise MeasurementError(f"votes in the simulation {logged} differ from the waveform {votes}")
    return search_code(votes)


def find_trim(folder, vcm=1.3, corner=None, vdiff=0.0):
    """Offset calibration as offset_cal does it: six majority votes of 16 at zero input from mid-code.

    vdiff adds a known input difference, for checking the search itself.
    """
    _, vdd = _corner_values(corner)
    window = SETTLE_CYCLES + VOTES
    cycles = 1 + BITS * window + 1
    end = sample_time(cycles - 1) + 0.1e-9
    control = _control(_calibration_events(vdd), end) + [_waves()]
    deck = _deck("sampler offset calibration", corner, cycles, MID_CODE, vcm,
                 (f"dc {vcm + vdiff / 2}", f"dc {vcm - vdiff / 2}"), "\n".join(control))
    log = spice.run(deck, folder, "find_trim", timeout=300)
    time, q, clk, applied_input, trims, _, _ = _read_waves(folder)
    if np.max(np.abs(applied_input - vdiff)) > 1e-6:
        raise MeasurementError("calibration input differs from the one asked for")
    return _calibration_code(time, q, trims, vdd, log)


# RESOLUTION AND ENERGY
def resolution(folder, vcm=1.3, vdiff=0.01, corner=None, code=MID_CODE):
    """Worst clk-to-q settling delay and energy per decision for an input alternating by +-vdiff."""
    _, vdd = _corner_values(corner)
    cycles = 10
    pattern = [(-1) ** (n + 1) for n in range(cycles)]
    pos, neg = [f"0 {vcm}"], [f"0 {vcm}"]
    for n, sign in enumerate(pattern):
        hold = (edge_time(n) - 0.9e-9, edge_time(n) + 0.6e-9)
        pos += [f"{t:.4e} {vcm + sign * vdiff / 2}" for t in hold]
        neg += [f"{t:.4e} {vcm - sign * vdiff / 2}" for t in hold]
    end = edge_time(cycles)
    control = [f"tran 5p {end:.5e}", _waves()]
    deck = _deck("sampler resolution", corner, cycles, code, vcm,
                 ("PWL(" + " ".join(pos) + ")", "PWL(" + " ".join(neg) + ")"), "\n".join(control))
    spice.run(deck, folder, "resolution", timeout=300)
    time, q, clk, vin, trims, current, clock_current = _read_waves(folder)
    edges = np.array([edge_time(n) for n in range(2, cycles)])
    expected = [int(s > 0) for s in pattern[2:]]
    if list(decisions(time, q, vdd, edges + SAMPLE_DELAY)) != expected:
        raise MeasurementError("sampler did not follow the alternating input")
    delays = resolution_time(time, clk, q, vdd, edges, expected)
    supply = energy(time, current, vdd, edge_time(2), edge_time(cycles), cycles - 2)
    # A driver spends the charge it delivers, where the ideal ramp source gets half of it back
    clock = energy(time, np.clip(clock_current, 0, None), vdd, edge_time(2), edge_time(cycles), cycles - 2)
    return {"t_res_ps": float(delays.max() * 1e12), "energy_pj": supply * 1e12,
            "clock_energy_pj": clock * 1e12}


# BENCH
CALIBRATION_END = 1 + BITS * (SETTLE_CYCLES + VOTES) - 1
# Each searched decision follows a decision at a preset input past any trip point that the search
# can find, so that the search after a 0 and the search after a 1 each see one known history. It
# is about as large as the data from the CTLE, 300 to 600 mVppd.
PRESET = RESIDUAL_SPAN


def _bench_cycles():
    """Counted cycles of the search after a 0, the search after a 1 and the resolution cycles.

    Every counted search cycle follows one preset cycle; the first search follows the last
    calibration cycle.
    """
    after_zero = [CALIBRATION_END + 2 * (step + 1) for step in range(RESIDUAL_STEPS)]
    after_one = [after_zero[-1] + 2 * (step + 1) for step in range(RESIDUAL_STEPS)]
    timed = list(range(after_one[-1] + 1, after_one[-1] + 1 + RESOLUTION_CYCLES))
    return after_zero, after_one, timed


def _inputs(vcm, value="v"):
    return [f"let vp = {vcm} + {value} / 2", f"let vn = {vcm} - {value} / 2",
            "alter Vinp dc = $&vp", "alter Vinn dc = $&vn"]


def _alternate(cycle, vcm):
    """Input for a resolution cycle: the resolution step above the trip point on even cycles."""
    sign = 1 if cycle % 2 == 0 else -1
    return [f"let v = trip + {sign * RESOLUTION_INPUT}"] + _inputs(vcm)


def _bench_events(vcm, vdd):
    """Calibration, then a bisection of the trip point after a 0 and one after a 1, both at the
    found code, then an input alternating by the resolution step about their mean."""
    events = _calibration_events(vdd)
    last_cycle, last_actions = events[-1]
    events[-1] = (last_cycle, last_actions + ["let v = 0"] + _inputs(vcm, f"{-PRESET}"))
    after_zero, after_one, timed = _bench_cycles()
    for name, cycles, preset in (("z", after_zero, -PRESET), ("o", after_one, PRESET)):
        for step, cycle in enumerate(cycles):
            events.append((cycle - 1, _inputs(vcm)))
            delta = RESIDUAL_SPAN / 2 ** (step + 1)
            actions = [f"meas tran {name}_{step} find v(q) at={sample_time(cycle):.5e}",
                       f"if {name}_{step} gt {vdd / 2}", f"let v = v - {delta}", "else",
                       f"let v = v + {delta}", "end"]
            if step < RESIDUAL_STEPS - 1:
                actions += _inputs(vcm, f"{preset}")
            elif name == "z":
                actions += ["let trip_zero = v", "let v = 0"] + _inputs(vcm, f"{PRESET}")
            else:
                actions += ["let trip = (trip_zero + v) / 2"] + _alternate(timed[0], vcm)
            events.append((cycle, actions))
    for cycle in timed[:-1]:
        events.append((cycle, _alternate(cycle + 1, vcm)))
    return events


def _trip_after(time, q, vdiff, cycles, vdd, preset_bit):
    """Trip point of a search whose every decision follows a preset decision of preset_bit."""
    instants = np.array([sample_time(n) for n in cycles])
    presets = decisions(time, q, vdd, instants - PERIOD)
    if np.any(presets != preset_bit):
        raise MeasurementError(f"a preset decision was not {preset_bit}: the preset input does not"
                               " reach past the trip point")
    bits = decisions(time, q, vdd, instants)
    return trip_point(sample(time, vdiff, instants - SAMPLE_DELAY), bits), instants


def offset_bench(folder, vcm, corner=None):
    """One mismatch sample: calibration as offset_cal does it, then the residual offset after a
    0 and after a 1, and the resolution time, all in one transient so that nothing is redrawn."""
    _, vdd = _corner_values(corner)
    after_zero, after_one, timed = _bench_cycles()
    cycles = timed[-1] + 1
    end = edge_time(cycles)
    control = ["let v = 0"] + _control(_bench_events(vcm, vdd), end, BENCH_TIME_STEP) + [_waves()]
    deck = _deck("sampler offset bench", corner, cycles, MID_CODE, vcm, (f"dc {vcm}", f"dc {vcm}"),
                 "\n".join(control))
    log = spice.run(deck, folder, "offset_bench", timeout=600)
    time, q, clk, vdiff, trims, _, _ = _read_waves(folder)
    return bench_figures(time, q, clk, vdiff, trims, vdd, log)


def bench_figures(time, q, clk, vdiff, trims, vdd, log):
    """Code, residual offset, hysteresis and resolution from the bench's one transient.

    The residual offset is the larger magnitude of the two trip points, after a 0 and after a 1.
    """
    after_zero, after_one, timed = _bench_cycles()
    calibration = np.array([sample_time(n) for n in range(1, CALIBRATION_END + 1)])
    if np.max(np.abs(sample(time, vdiff, calibration))) > 1e-6:
        raise MeasurementError("the input was not zero during calibration")
    code = _calibration_code(time, q, trims, vdd, log)

    trips = []
    for cycles, preset_bit in ((after_zero, 0), (after_one, 1)):
        trip, instants = _trip_after(time, q, vdiff, cycles, vdd, preset_bit)
        if np.any(_codes_at(trims, time, instants, vdd) != code):
            raise MeasurementError(f"a residual search did not run at the found code {code}")
        trips.append(trip)
    centre = 0.5 * (trips[0] + trips[1])

    edges = np.array([edge_time(n) for n in timed[RESOLUTION_SKIP:]])
    if np.any(_codes_at(trims, time, edges + SAMPLE_DELAY, vdd) != code):
        raise MeasurementError(f"the resolution cycles did not run at the found code {code}")
    overdrive = sample(time, vdiff, edges) - centre
    if np.any(np.abs(np.abs(overdrive) - RESOLUTION_INPUT) > 1.5 * RESIDUAL_SPAN / 2 ** RESIDUAL_STEPS):
        raise MeasurementError("the resolution input is not the resolution step from the trip point")
    expected = (overdrive > 0).astype(int)
    if np.all(expected == expected[0]) or list(decisions(time, q, vdd, edges + SAMPLE_DELAY)) != list(expected):
        raise MeasurementError("the sampler did not follow the input alternating about its trip point")
    delays = resolution_time(time, clk, q, vdd, edges, expected)
    return {"residual_offset_mv": max(abs(trips[0]), abs(trips[1])) * 1e3,
            "trip_after_zero_mv": trips[0] * 1e3, "trip_after_one_mv": trips[1] * 1e3,
            "hysteresis_mv": abs(trips[1] - trips[0]) * 1e3, "trim_code": code,
            "t_res_ps": float(delays.max() * 1e12)}


def bench(folder):
    """The offset_after_trim sample that signoff runs: signoff's header, cells and seed."""
    from rx.bench import frontend

    start = os.times()
    vcm = frontend.calibration_common_mode(folder / "calibration")
    figures = offset_bench(folder / "offset", vcm)
    spent = os.times()
    figures["calibration_common_mode_v"] = vcm
    figures["cpu_s"] = (spent.children_user + spent.children_system) - (start.children_user + start.children_system)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampler figures at one corner")
    parser.add_argument("mode", nargs="?", choices=["bench"],
                        help="bench: one mismatch sample in signoff's folder, with its header and cells")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default="/tmp/rx_work/sampler")
    parser.add_argument("--vcm", type=float, default=1.3)
    args = parser.parse_args(argv)
    if args.mode == "bench":
        try:
            figures = bench(Path(os.environ.get("SIGNOFF_DIR", args.folder)))
        except (spice.SimulationError, MeasurementError) as error:
            print(f"sampler bench failed: {error}", file=sys.stderr)
            return 1
        print(f"* schematic, corner {spice.corner_name()}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")
        for key, value in figures.items():
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
        return 0
    folder = Path(args.folder) / args.corner
    codes = STEP_CODES + RANGE_CODES + CARRY_CODES
    trips = dict(zip(codes, measure_offsets(folder / "offsets", codes, args.vcm, args.corner)))
    step = trim_step(STEP_CODES, [trips[c] for c in STEP_CODES])
    code = find_trim(folder / "trim", args.vcm, args.corner)
    figures = resolution(folder / "resolution", args.vcm, corner=args.corner)
    print(f"corner = {args.corner}")
    print(f"trim_step_mv = {step:.3f}")
    print(f"trim_low_mv = {trips[0]:.2f}")
    print(f"trim_high_mv = {trips[63]:.2f}")
    for carry in CARRY_CODES:
        print(f"carry_step_{carry}_mv = {trips[carry + 1] - trips[carry]:.2f}")
    for code_value in STEP_CODES:
        print(f"trip_code{code_value}_mv = {trips[code_value]:.2f}")
    print(f"trim_code = {code}")
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
