from dataclasses import dataclass

import numpy as np

from rx.model import window

UI = 1e-9
PHASES = 10
RANDOM_JITTER_UI = 0.03
# Recovered bits left out at the start while the window rule settles onto the edges
TRAINING_BITS = 64
ALIGN_BITS = 256
ALIGN_REACH = 40
RESYNC_REACH = 3
RESYNC_SPAN = 32
# Edges up to this many bits old are placed exactly, older ones on the nominal bit grid
EXACT_LAGS = 12


class LinkError(ValueError):
    pass


# STEP RESPONSE
@dataclass
class StepResponse:
    """Differential output for a source going from all -1 to +1 at time 0 (its 50% point).

    low is the settled output for all -1, and step(t) the change after the edge: 0 before it,
    settled to step[-1] by the end of the record.
    """
    time: np.ndarray
    step: np.ndarray
    low: float

    @property
    def settled(self):
        return float(self.step[-1])

    @property
    def span(self):
        return float(self.time[-1])


def step_from_edges(time, wave, rise, fall, before=1e-9):
    """Linear step response from one rising and one falling edge of a settled source.

    The mean of the rise and the inverted fall cancels the even-order part of the CTLE's
    compression, so superposition gives the mean of the two eyes.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 10:
        raise LinkError("step record needs matching time and wave vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) < 0):
        raise LinkError("step record is garbled (not finite or time going back)")
    # ngspice prints the time of very short steps to its last digit, so some repeat
    distinct = np.concatenate([[True], np.diff(time) > 0])
    time, wave = time[distinct], wave[distinct]
    length = fall - rise
    if not (rise - before >= time[0] and fall + length - before / 2 <= time[-1] and length > 2 * before):
        raise LinkError("the record does not hold both edges with settled levels around them")
    grid = np.arange(-before, length - before / 2, 5e-12)
    up = np.interp(rise + grid, time, wave)
    down = np.interp(fall + grid, time, wave)
    low_before, high_before = up[0], down[0]
    swing = 0.5 * ((up - low_before) + (high_before - down))
    swing[grid < -before / 2] = 0.0
    if not swing[-1] > 0:
        raise LinkError("the output does not follow the source: no positive step")
    keep = grid >= -before / 2
    return StepResponse(grid[keep], swing[keep], float(0.5 * (low_before + down[-1])))


def launch_times(bits, ppm=0.0, jitter_ui=0.0, seed=1, start=0.0, sinusoid=None):
    """Start time of each bit in seconds; positive ppm means data faster than nominal.

    jitter_ui is Gaussian random jitter (rms), and sinusoid (peak-to-peak UI, Hz, phase) adds
    sinusoidal jitter.
    """
    ui = UI / (1.0 + ppm * 1e-6)
    times = start + ui * np.arange(len(bits), dtype=float)
    if jitter_ui:
        times += np.random.default_rng(seed).normal(0.0, jitter_ui * ui, len(bits))
    if sinusoid:
        amplitude, frequency, phase = sinusoid
        times += amplitude / 2 * ui * np.sin(2 * np.pi * frequency * times + phase)
    if np.any(np.diff(times) <= 0):
        raise LinkError("jitter this large reorders the edges")
    return times


def _lookup(response, delay):
    """step(delay) on the response's even grid: 0 before it, settled after it."""
    time, step = response.time, response.step
    spacing = (time[-1] - time[0]) / (time.size - 1)
    position = (delay - time[0]) / spacing
    index = np.clip(np.floor(position).astype(np.int64), 0, time.size - 2)
    fraction = np.clip(position - index, 0.0, 1.0)
    value = step[index] + fraction * (step[index + 1] - step[index])
    return np.where(position < 0, 0.0, value)


def waveform(response, bits, starts, times, exact_lags=EXACT_LAGS):
    """Received differential voltage at times, by superposition of step responses.

    The stream holds -1 before bit 0. An edge older than the response's span adds its
    settled step, which for a run of edges adds up to the level of the older bit.
    """
    bits = np.asarray(bits, dtype=np.int8)
    starts = np.asarray(starts, dtype=float)
    times = np.asarray(times, dtype=float)
    if bits.size != starts.size or bits.size < 2:
        raise LinkError("bits and start times differ in count")
    if np.any(np.diff(starts) <= 0):
        raise LinkError("bit start times are not rising")
    if not np.allclose(np.diff(response.time), response.time[1] - response.time[0], rtol=1e-6, atol=1e-18):
        raise LinkError("the step response must be on an even time grid")
    level = 2 * bits.astype(float) - 1
    change = np.diff(np.concatenate([[-1.0], level])) / 2
    current = np.searchsorted(starts, times, side="right") - 1
    shortest = float(np.min(np.diff(starts)))
    lags = int(np.ceil(response.span / shortest)) + 2
    exact = min(lags, exact_lags)
    out = np.full(times.shape, response.low)
    for lag in range(exact + 1):
        index = np.maximum(current - lag, 0)
        weight = np.where(current - lag >= 0, change[index], 0.0)
        out += weight * _lookup(response, times - starts[index])
    # Older edges, on the nominal bit grid and linear across the bit, where the step moves slowly
    if lags > exact:
        ui = float(np.mean(np.diff(starts)))
        distance = np.arange(lags + 1) * ui
        kernel = np.where(np.arange(lags + 1) > exact, _lookup(response, distance), 0.0)
        kernel_next = np.where(np.arange(lags + 1) > exact, _lookup(response, distance + ui), 0.0)
        at_start = np.convolve(change, kernel)[:change.size]
        at_end = np.convolve(change, kernel_next)[:change.size]
        index = np.maximum(current, 0)
        fraction = (times - starts[index]) / ui
        out += np.where(current >= 0, at_start[index] + (at_end[index] - at_start[index]) * fraction, 0.0)
    # edges older than the lags, summed as the level they left
    oldest = current - lags - 1
    out += np.where(oldest >= 0, (level[np.maximum(oldest, 0)] + 1) / 2 * response.settled, 0.0)
    return out


# SAMPLING
def sample_times(count, ring_mhz, phases_ps, start=0.0):
    """Instants of count samples, ten a ring period at the measured phase offsets."""
    phases = np.asarray(phases_ps, dtype=float) * 1e-12
    if phases.shape != (PHASES,) or not np.all(np.isfinite(phases)):
        raise LinkError(f"need {PHASES} finite phase offsets, got {phases.shape}")
    if phases[0] != 0 or np.any(np.diff(phases) <= 0) or phases[-1] >= 1e-6 / ring_mhz:
        raise LinkError("phase offsets must start at 0, rise and stay inside one ring period")
    period = 1e-6 / ring_mhz
    index = np.arange(count)
    return start + (index // PHASES) * period + phases[index % PHASES]


def stepped_sample_times(ring_mhz, phases_ps, start, stop, ring_ppm):
    """sample_times for a ring whose frequency steps: ppm[i] of ring_mhz from times_s[i] on.

    ring_ppm is (times_s, ppm) with times_s rising from 0, the stream's start. Samples run from
    start over the whole ring periods that begin before stop, and each period's phases scale with
    its length.
    """
    times_s, ppm = (np.asarray(values, dtype=float) for values in ring_ppm)
    if times_s.ndim != 1 or times_s.shape != ppm.shape or times_s.size == 0:
        raise LinkError("ring steps need matching vectors of times and ppm")
    if not (np.all(np.isfinite(times_s)) and np.all(np.isfinite(ppm))) or np.any(ppm <= -1e6):
        raise LinkError("ring steps are garbled (not finite, or a frequency at or below zero)")
    if times_s[0] != 0 or np.any(np.diff(times_s) <= 0):
        raise LinkError("ring step times must start at 0 and rise")
    if not 0 <= start < stop:
        raise LinkError(f"samples from {start} to {stop} s is an empty span")
    # sample_times checks the phases
    sample_times(PHASES, ring_mhz, phases_ps)
    phases = np.asarray(phases_ps, dtype=float) * 1e-12
    knots = np.concatenate([[start], times_s[(times_s > start) & (times_s < stop)], [stop]])
    hz = ring_mhz * 1e6 * (1 + ppm[np.searchsorted(times_s, knots[:-1], side="right") - 1] * 1e-6)
    # the ring's phase in periods since start, linear between knots
    turns = np.concatenate([[0.0], np.cumsum(hz * np.diff(knots))])
    begins = np.interp(np.arange(int(np.ceil(turns[-1]))), turns, knots)
    segment = np.searchsorted(knots, begins, side="right") - 1
    scale = ring_mhz * 1e6 / hz[np.minimum(segment, hz.size - 1)]
    return (begins[:, None] + phases[None, :] * scale[:, None]).ravel()


# WINDOW RULE
class _Probe(tuple):
    """A window that notes which of its samples rx.model.window.decide reads."""

    def __getitem__(self, index):
        self.read.append(index)
        return super().__getitem__(index)


def _table():
    """Read sample, move and flag for each 6-bit history (prev, w0..w4), from rx.model.window.decide."""
    read = np.zeros(64, dtype=np.int64)
    move = np.zeros(64, dtype=np.int64)
    flag = np.zeros(64, dtype=np.int64)
    for code in range(64):
        history = [(code >> (5 - j)) & 1 for j in range(6)]
        w = _Probe(history[1:])
        w.read = []
        bit, step, error = window.decide(history[0], w)
        if len(w.read) != 1 or w[w.read[0]] != bit:
            raise LinkError(f"cannot tell which sample rx.model.window.decide reads for history {history}")
        read[code], move[code], flag[code] = w.read[0], step, int(error)
    return read, move, flag


def recover(samples, start=0, prev=0):
    """The window rule over a sample array: bits, flags, and the sample index each bit was read at.

    Same windows as rx.model.window.recover, built from rx.model.window.decide for every history.
    """
    x = np.asarray(samples, dtype=np.int64)
    if x.ndim != 1 or x.size < 6 or np.any((x != 0) & (x != 1)):
        raise LinkError("samples must be a vector of 0 and 1, six or more long")
    read, move, flag = TABLE
    before = np.concatenate([[prev], x[:-1]])
    codes = before << 5
    for j in range(5):
        shifted = np.zeros_like(x)
        shifted[:x.size - j] = x[j:]
        codes = codes | (shifted << (4 - j))
    limit = x.size - 4
    starts = []
    s = start
    codes_list = codes.tolist()
    move_list = move.tolist()
    while s < limit:
        starts.append(s)
        s += move_list[codes_list[s]]
    starts = np.array(starts, dtype=np.int64)
    positions = starts + read[codes[starts]]
    return x[positions], int(flag[codes[starts]].sum()), positions


TABLE = _table()


# COMPARISON
def align(recovered, sent, skip=TRAINING_BITS, length=ALIGN_BITS, reach=ALIGN_REACH, strict=True):
    """Offset o with recovered[i] == sent[i + o] best over recovered bits skip..skip+length.

    strict refuses an offset that leaves more than a tenth of those bits wrong."""
    recovered = np.asarray(recovered, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if recovered.size < skip + length:
        raise LinkError(f"only {recovered.size} bits recovered, need {skip + length} to align")
    piece = recovered[skip:skip + length]
    best, offset = -1, None
    for o in range(-reach, reach + 1):
        if skip + o < 0 or skip + o + length > sent.size:
            continue
        score = int(np.sum(piece == sent[skip + o:skip + o + length]))
        if score > best:
            best, offset = score, o
    if offset is None or (strict and best < 0.9 * length):
        raise LinkError("recovered bits do not match the sent bits at any offset")
    return offset


def count_errors(recovered, sent, offset, skip=TRAINING_BITS):
    """Wrong bits from recovered bit skip on, a lost or added bit counted once and passed over.

    Returns errors, bits compared and positions (recovered index) of the errors.
    """
    errors, compared, where, _ = count_errors_until(recovered, sent, offset, skip)
    return errors, compared, where


def count_errors_until(recovered, sent, offset, skip=TRAINING_BITS, limit=None, chunk=4096):
    """count_errors, stopped at limit errors. Also returns whether every bit was compared.

    Search for the next error chunk by chunk, so that each error costs the distance to the
    next one and not the rest of the stream. A closed eye otherwise costs errors times bits.
    """
    recovered = np.asarray(recovered, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if min(recovered.size, sent.size - offset) - skip < 1:
        raise LinkError("no bits to compare")
    i, o = skip, offset
    errors, compared, where = 0, 0, []
    while i < min(recovered.size, sent.size - o):
        stop = min(recovered.size, sent.size - o)
        first, start = None, i
        while start < stop and first is None:
            end = min(stop, start + chunk)
            mismatch = np.flatnonzero(recovered[start:end] != sent[start + o:end + o])
            if mismatch.size:
                first = start + int(mismatch[0])
            start = end
        if first is None:
            compared += stop - i
            break
        compared += first - i + 1
        errors += 1
        where.append(first)
        if limit is not None and errors >= limit:
            return errors, compared, where, False
        # a slip: the rest lines up again one or more bits over
        o += _resync(recovered, sent, first, o)
        i = first + 1
    return errors, compared, where, True


def _resync(recovered, sent, index, offset):
    span = min(RESYNC_SPAN, recovered.size - index - 1, sent.size - offset - index - 1 - RESYNC_REACH)
    if span < 8:
        return 0
    piece = recovered[index + 1:index + 1 + span]
    best, shift = int(np.sum(piece == sent[index + 1 + offset:index + 1 + offset + span])), 0
    for d in range(-RESYNC_REACH, RESYNC_REACH + 1):
        if d == 0 or index + 1 + offset + d < 0:
            continue
        score = int(np.sum(piece == sent[index + 1 + offset + d:index + 1 + offset + d + span]))
        if score > best:
            best, shift = score, d
    return shift


# LINK RUN
@dataclass
class LinkResult:
    errors: int
    bits: int
    flags: int
    margin_ui: float  # smallest distance from a read instant to a threshold crossing, in nominal UI
    error_positions: list


def crossings(response, bits, starts, times, values, threshold, iterations=4):
    """Threshold crossings of the received wave between adjacent samples on opposite sides.

    Regula falsi from the bracketing samples, the stale end halved (Illinois) so that each
    step shrinks the bracket.
    """
    above = values > threshold
    bracket = np.flatnonzero(above[1:] != above[:-1])
    low, high = times[bracket], times[bracket + 1]
    f_low, f_high = values[bracket] - threshold, values[bracket + 1] - threshold
    for _ in range(iterations):
        guess = low - f_low * (high - low) / (f_high - f_low)
        f_guess = waveform(response, bits, starts, guess) - threshold
        same_as_low = np.sign(f_guess) == np.sign(f_low)
        f_high = np.where(same_as_low, f_high / 2, f_high)
        f_low = np.where(same_as_low, f_low, f_low / 2)
        low, f_low = np.where(same_as_low, guess, low), np.where(same_as_low, f_guess, f_low)
        high, f_high = np.where(same_as_low, high, guess), np.where(same_as_low, f_high, f_guess)
    return low - f_low * (high - low) / (f_high - f_low)


def simulate(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count=1_000_000, jitter_ui=RANDOM_JITTER_UI,
             seed=1, margin=True, sinusoid=None, ring_ppm=None):
    """Random bits through the measured response, sampled on the ring's phases, recovered and checked.

    ring_ppm, (times_s, ppm) as stepped_sample_times reads it, steps the ring's frequency along
    the stream; without it the ring holds ring_mhz.
    """
    offsets_v = np.asarray(offsets_v, dtype=float)
    if offsets_v.shape != (PHASES,) or not np.all(np.isfinite(offsets_v)):
        raise LinkError(f"need {PHASES} finite sampler offsets")
    rng = np.random.default_rng(seed)
    lead = 40
    # enough bits that at least bit_count are compared after the training bits
    span = bit_count + TRAINING_BITS + 64
    bits = rng.integers(0, 2, span + lead + 16).astype(np.int8)
    ui = UI / (1.0 + ppm * 1e-6)
    starts = launch_times(bits, ppm, jitter_ui, seed + 1, start=0.0, sinusoid=sinusoid)
    first = lead * ui + rng.uniform(0.0, 1e-6 / ring_mhz)
    if ring_ppm is None:
        count = int(((span + lead) * ui - first) * ring_mhz * 1e6 * PHASES)
        count -= count % PHASES
        times = sample_times(count, ring_mhz, phases_ps, start=first)
    else:
        # whole periods before the stream ends, as the count above keeps
        times = stepped_sample_times(ring_mhz, phases_ps, first, (span + lead) * ui, ring_ppm)[:-PHASES]
        count = times.size
    values = waveform(response, bits, starts, times)
    samples = (values > offsets_v[np.arange(count) % PHASES]).astype(np.int8)
    if np.all(samples == samples[0]):
        raise LinkError("the samples never change: offsets beyond the received swing")
    recovered, flags, positions = recover(samples)
    # A closed eye still gets an offset, so that its errors are counted
    offset = align(recovered, bits[lead:], strict=False) + lead
    errors, compared, where = count_errors(recovered, bits, offset)
    result = LinkResult(errors, compared, flags, float("nan"), where)
    if margin:
        threshold = float(np.mean(offsets_v))
        edges = crossings(response, bits, starts, times, values, threshold)
        read = times[positions[TRAINING_BITS:]]
        if edges.size < 2:
            raise LinkError("the received wave never crosses the threshold")
        after = np.searchsorted(edges, read)
        before_gap = read - edges[np.clip(after - 1, 0, edges.size - 1)]
        after_gap = edges[np.clip(after, 0, edges.size - 1)] - read
        gap = np.minimum(np.where(after > 0, before_gap, np.inf), np.where(after < edges.size, after_gap, np.inf))
        good = np.ones(gap.size, dtype=bool)
        good[[w - TRAINING_BITS for w in where if w >= TRAINING_BITS]] = False
        result.margin_ui = float(np.min(gap[good]) / UI)
    return result


# EYE
def eye_wave(response, bits, starts, stop, step=5e-12):
    """The received wave on a fine grid, for rx.measure.waveform.eye_width_ui."""
    time = np.arange(0.0, stop, step)
    return time, waveform(response, bits, starts, time)
