import numpy as np

from rx.measure import waveform

# Ring start-up before the first edge that is read
T_SETTLE = 8e-9


class MeasurementError(RuntimeError):
    pass


def rising(time, wave, level):
    """Rising crossings of level, with a garbled wave reported as a MeasurementError."""
    try:
        return waveform.crossings(time, wave, level, direction=1)
    except waveform.MeasureError as error:
        raise MeasurementError(str(error)) from error


# PERIOD
def period(time, plus, minus, t_start, min_swing=0.5, min_cycles=3):
    """Mean period from the rising crossings of plus - minus after t_start."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis empty or not increasing")
    keep = time >= t_start
    diff = (plus - minus)[keep]
    if diff.size < 2 or diff.max() - diff.min() < min_swing:
        raise MeasurementError("ring does not swing after start-up")
    edges = rising(time[keep], diff, 0.0)
    if len(edges) < min_cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising crossings after {t_start * 1e9:.1f} ns")
    spread = np.diff(edges)
    if spread.max() > 1.05 * spread.min():
        raise MeasurementError("period not settled")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def late_start(time, plus, minus, cycles=2.5, settle=T_SETTLE):
    """Start of the last few cycles.

    A ring that starts slowly (ss at -40 C) is still settling at settle, and its first cycles
    there would be read as phase spacing errors."""
    period_s = period(time, plus, minus, settle)
    return max(settle, float(time[-1]) - cycles * period_s)


# PHASES
def spacing(time, outputs, level, t_start):
    """Smallest and largest spacing in seconds between rising edges of adjacent outputs.

    Edges must arrive in the order 0, 1, ... 9, 0; any other order is an error."""
    events = []
    for k, wave in enumerate(outputs):
        events += [(t, k) for t in rising(time, wave, level) if t >= t_start]
    if len(events) < 2 * len(outputs):
        raise MeasurementError("too few clock edges for a spacing")
    events.sort()
    order = [k for _, k in events]
    for previous, current in zip(order, order[1:]):
        if current != (previous + 1) % len(outputs):
            raise MeasurementError(f"phase {current} follows phase {previous}")
    gaps = np.diff([t for t, _ in events])
    return float(gaps.min()), float(gaps.max())


def rising_offsets(time, outputs, level, t_start):
    """Rising-edge times of each output relative to output 0, in [0, period), in output order.

    Uses the last rising edge of output 0 that every other output follows within one period."""
    edges = [rising(time, wave, level) for wave in outputs]
    edges = [e[e >= t_start] for e in edges]
    if any(len(e) < 2 for e in edges):
        raise MeasurementError("too few clock edges for phase offsets")
    period_s = float(np.mean(np.diff(edges[0])))
    for reference in edges[0][::-1]:
        offsets = []
        for e in edges:
            later = e[(e >= reference) & (e < reference + period_s * 1.0001)]
            if len(later) == 0:
                break
            offsets.append(later[0] - reference)
        else:
            return np.array(offsets)
    raise MeasurementError("no full cycle of clock edges")


# CODE STEP
def checked_edges(edges, t_change, settled_hz):
    """Ring edges as an array, with garbled edges or a bad settled frequency raised."""
    try:
        edges = np.asarray(edges, dtype=float)
        t_change = float(t_change)
        settled_hz = float(settled_hz)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"edges or frequency not numbers: {error}") from error
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("fewer than two ring edges")
    if not np.all(np.isfinite(edges)) or not np.isfinite(t_change):
        raise MeasurementError("ring edges or code change time not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("ring edges not strictly increasing")
    if not (np.isfinite(settled_hz) and settled_hz > 0):
        raise MeasurementError(f"settled frequency {settled_hz} Hz not positive")
    return edges, t_change, settled_hz


def excursion_ppm(edges, t_change, settled_hz, window=10e-9, span=500e-9):
    """(worst, start): the largest |f_window / settled_hz - 1| in ppm over every window of length
    `window` that starts at or after t_change and ends by t_change + span or the last edge,
    and the start time of that window."""
    edges, t_change, settled_hz = checked_edges(edges, t_change, settled_hz)
    window, span = float(window), float(span)
    if not (np.isfinite(window) and window > 0 and np.isfinite(span) and span > 0):
        raise MeasurementError("window and span must be positive")
    last_start = min(t_change + span, edges[-1]) - window
    if edges[0] > t_change or last_start < t_change:
        raise MeasurementError("no whole window of ring edges after the code change")
    # Phase is piecewise linear, so the window average peaks with one end on an edge
    starts = np.concatenate(([t_change, last_start], edges, edges - window))
    starts = np.unique(starts[(starts >= t_change) & (starts <= last_start)])
    count = np.arange(edges.size, dtype=float)
    advance = np.interp(starts + window, edges, count) - np.interp(starts, edges, count)
    departure = np.abs(advance / (window * settled_hz) - 1) * 1e6
    worst = int(np.argmax(departure))
    return float(departure[worst]), float(starts[worst])


def phase_error_s(edges, t_change, settled_hz):
    """Largest |time error| of the edges after t_change against an ideal clock at settled_hz
    that keeps the last edge at or before t_change."""
    edges, t_change, settled_hz = checked_edges(edges, t_change, settled_hz)
    reference = np.searchsorted(edges, t_change, side="right") - 1
    if reference < 0 or reference == edges.size - 1:
        raise MeasurementError("ring edges do not straddle the code change")
    later = edges[reference + 1:]
    ideal = edges[reference] + np.arange(1, later.size + 1) / settled_hz
    return float(np.max(np.abs(later - ideal)))
