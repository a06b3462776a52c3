import numpy as np

MIN_CROSSINGS = 10


class MeasureError(ValueError):
    pass


# INPUT CHECKS
def _waveform(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time must be a vector of at least two points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    arrays = []
    for signal in signals:
        values = np.asarray(signal, dtype=float)
        if values.shape != t.shape:
            raise MeasureError(f"signal has shape {values.shape}, time has {t.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError("signal holds NaN or infinite values")
        arrays.append(values)
    return t, arrays


def _window(t, t_start, t_stop):
    if not t_start < t_stop:
        raise MeasureError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start} to {t_stop} lies outside the data {t[0]} to {t[-1]}")


# CROSSINGS
def crossings(t, v, threshold=0.0, direction=0):
    """Threshold crossing times by linear interpolation: direction +1 rising, -1 falling, 0 both."""
    t, (v,) = _waveform(t, v)
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# EYE
def _eye_crossings(t, vdiff, ui, t_start, t_stop):
    t, (vdiff,) = _waveform(t, vdiff)
    if not ui > 0:
        raise MeasureError(f"unit interval must be positive, got {ui}")
    _window(t, t_start, t_stop)
    times = crossings(t, vdiff)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < MIN_CROSSINGS:
        raise MeasureError(f"{times.size} crossings in the window, need at least {MIN_CROSSINGS}")
    return t, vdiff, times


def _widest_gap(times, ui):
    """Start and length of the widest empty arc of the folded UI, in UI, wrap included."""
    phase = np.sort(np.mod(times, ui) / ui)
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    return float(phase[widest]), float(gaps[widest])


def eye_width_ui(t, vdiff, ui, t_start, t_stop):
    """Eye width at 0 V in UI and the number of crossings it rests on."""
    _, _, times = _eye_crossings(t, vdiff, ui, t_start, t_stop)
    return _widest_gap(times, ui)[1], int(times.size)


def eye_opening(t, vdiff, ui, t_start, t_stop):
    """Width, centre phase and height of the eye at 0 V.

    The centre is the middle of the widest empty arc, as a phase of t in UI. The height is the
    lowest positive level less the highest negative one, read once a UI at the centre. Levels are
    told apart by their sign, so a bit read wrong narrows the height but never makes it negative.
    """
    t, vdiff, times = _eye_crossings(t, vdiff, ui, t_start, t_stop)
    start, width = _widest_gap(times, ui)
    centre = np.mod(start + width / 2, 1.0)
    first = t_start + np.mod(centre * ui - t_start, ui)
    levels = np.interp(np.arange(first, t_stop, ui), t, vdiff)
    ones, zeros = levels[levels > 0], levels[levels < 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the eye holds only one level at its centre")
    return {"width_ui": width, "centre_ui": float(centre), "height": float(ones.min() - zeros.max()),
            "crossings": int(times.size)}


# ENERGY
def energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bit_rate):
    """Supply energy per bit; i_supply is ngspice's source current, into the + terminal."""
    t, (current,) = _waveform(t, i_supply)
    if not (vdd > 0 and bit_rate > 0):
        raise MeasureError(f"vdd and bit rate must be positive, got {vdd} and {bit_rate}")
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.interp(times, t, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    power = -vdd * charge / (t_stop - t_start)
    if power <= 0:
        raise MeasureError(f"supply absorbs {-power:.3g} W: current sign is not ngspice's "
                           "(into the + terminal)")
    return power / bit_rate * 1e12


# LOGIC SAMPLES
def sample_at_edges(t, clock, signals, threshold):
    """Word at each rising clock crossing, signal k as bit k, read at the crossing itself."""
    signals = list(signals)
    if not signals:
        raise MeasureError("no signals to sample")
    t, arrays = _waveform(t, clock, *signals)
    times = crossings(t, arrays[0], threshold, direction=1)
    if times.size == 0:
        raise MeasureError("clock has no rising crossing")
    words = np.zeros(times.size, dtype=np.int64)
    for bit, values in enumerate(arrays[1:]):
        words |= (np.interp(times, t, values) > threshold).astype(np.int64) << bit
    return words


# FREQUENCY
def frequency_mhz(t, v, threshold, t_start):
    """Mean frequency over whole periods between rising crossings after t_start."""
    t, (v,) = _waveform(t, v)
    times = crossings(t, v, threshold, direction=1)
    times = times[times >= t_start]
    if times.size < 3:
        raise MeasureError(f"{times.size} rising crossings after {t_start}, need at least 3")
    return (times.size - 1) / (times[-1] - times[0]) / 1e6


def ppm(f, f_nominal):
    if not (np.isfinite(f) and np.isfinite(f_nominal) and f_nominal > 0):
        raise MeasureError(f"bad frequencies {f} and {f_nominal}")
    return (f / f_nominal - 1.0) * 1e6


# AGREEMENT
def agreement_pct(model, reference):
    """Distance of a model figure from the reference figure, in percent of the reference."""
    values = []
    for name, value in (("model", model), ("reference", reference)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"{name} figure is not a number: {value!r}")
        if not np.isfinite(value):
            raise MeasureError(f"{name} figure is not finite: {value}")
        values.append(float(value))
    if not values[1] > 0:
        raise MeasureError(f"reference figure must be positive, got {values[1]}")
    return 100.0 * abs(values[0] - values[1]) / values[1]
