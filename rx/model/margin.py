from dataclasses import dataclass

import numpy as np

from rx.model import link


class MarginError(ValueError):
    pass


@dataclass
class Scan:
    errors: int
    bits: int
    flags: int
    early: np.ndarray  # distance from each read instant back to the last crossing, UI
    late: np.ndarray  # distance from each read instant on to the next crossing, UI


# MEASURES
def gaps(read, edges):
    """Distance from each read instant to the threshold crossing before it and the one after it.

    Returns (early, late) in the units given, inf where no crossing lies on that side.
    """
    read = np.asarray(read, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if read.ndim != 1 or read.size == 0 or not np.all(np.isfinite(read)):
        raise MarginError("read instants must be a finite vector of one or more")
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MarginError("crossings must be a finite vector of two or more")
    if np.any(np.diff(edges) <= 0):
        raise MarginError("crossings are not strictly increasing")
    after = np.searchsorted(edges, read)
    early = np.where(after > 0, read - edges[np.clip(after - 1, 0, edges.size - 1)], np.inf)
    late = np.where(after < edges.size, edges[np.clip(after, 0, edges.size - 1)] - read, np.inf)
    return early, late


def bathtub(scan, shifts):
    """Bits that would be read wrong if every read instant moved by each shift, earlier and later.

    A read instant moved past the crossing on its side reads the neighbouring bit, so a shift
    of s earlier costs every bit with less than s of early margin, the decisions held.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size == 0 or not np.all(np.isfinite(shifts)) or np.any(shifts < 0):
        raise MarginError("shifts must be a vector of finite magnitudes")
    early = np.sort(np.asarray(scan.early, dtype=float))
    late = np.sort(np.asarray(scan.late, dtype=float))
    if early.size == 0 or early.shape != late.shape or np.any(np.isnan(early)) or np.any(np.isnan(late)):
        raise MarginError("the scan holds no margins, or garbled ones")
    return (np.searchsorted(early, shifts, side="left").astype(np.int64),
            np.searchsorted(late, shifts, side="left").astype(np.int64))


# ERROR COUNT
def count_errors(recovered, sent, offset, skip=link.TRAINING_BITS, limit=None, chunk=4096):
    """rx.model.link.count_errors_until: errors, bits compared, positions and whether every bit was compared."""
    return link.count_errors_until(recovered, sent, offset, skip, limit, chunk)


# LINK RUN
@dataclass
class Reception:
    bits: np.ndarray
    starts: np.ndarray
    times: np.ndarray
    values: np.ndarray
    recovered: np.ndarray
    flags: int
    positions: np.ndarray
    offset: int


def receive(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count, jitter_ui=link.RANDOM_JITTER_UI, seed=1,
            sinusoid=None):
    """rx.model.link.simulate's stream, sampling, recovery and alignment, step for step.

    The same seed gives the same bits, edges and samples as link.simulate.
    """
    offsets_v = np.asarray(offsets_v, dtype=float)
    if offsets_v.shape != (link.PHASES,) or not np.all(np.isfinite(offsets_v)):
        raise MarginError(f"need {link.PHASES} finite sampler offsets")
    rng = np.random.default_rng(seed)
    lead = 40
    span = bit_count + link.TRAINING_BITS + 64
    bits = rng.integers(0, 2, span + lead + 16).astype(np.int8)
    ui = link.UI / (1.0 + ppm * 1e-6)
    starts = link.launch_times(bits, ppm, jitter_ui, seed + 1, start=0.0, sinusoid=sinusoid)
    first = lead * ui + rng.uniform(0.0, 1e-6 / ring_mhz)
    count = int(((span + lead) * ui - first) * ring_mhz * 1e6 * link.PHASES)
    count -= count % link.PHASES
    times = link.sample_times(count, ring_mhz, phases_ps, start=first)
    values = link.waveform(response, bits, starts, times)
    samples = (values > offsets_v[np.arange(count) % link.PHASES]).astype(np.int8)
    if np.all(samples == samples[0]):
        raise MarginError("the samples never change: offsets beyond the received swing")
    recovered, flags, positions = link.recover(samples)
    offset = link.align(recovered, bits[lead:], strict=False) + lead
    return Reception(bits, starts, times, values, recovered, flags, positions, offset)


def run_errors(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count, limit=None, seed=1, sinusoid=None):
    """Errors of link.simulate's run, counted up to limit: errors, bits compared, whether all were counted."""
    got = receive(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count, seed=seed, sinusoid=sinusoid)
    errors, compared, _, complete = count_errors(got.recovered, got.bits, got.offset, limit=limit)
    return errors, compared, complete


def scan(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count, jitter_ui=link.RANDOM_JITTER_UI, seed=1,
         sinusoid=None):
    """link.simulate's run, keeping the early and late margin of every bit read right.

    The same seed gives the same errors and the same smallest margin as link.simulate.
    """
    got = receive(response, ring_mhz, phases_ps, offsets_v, ppm, bit_count, jitter_ui, seed, sinusoid)
    errors, compared, where, _ = count_errors(got.recovered, got.bits, got.offset)
    edges = link.crossings(response, got.bits, got.starts, got.times, got.values, float(np.mean(offsets_v)))
    read = got.times[got.positions[link.TRAINING_BITS:]]
    early, late = gaps(read, edges)
    good = np.ones(read.size, dtype=bool)
    good[[w - link.TRAINING_BITS for w in where if w >= link.TRAINING_BITS]] = False
    return Scan(errors, compared, got.flags, early[good] / link.UI, late[good] / link.UI)
