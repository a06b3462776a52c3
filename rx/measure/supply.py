import numpy as np

from rx.measure.waveform import MeasureError, _waveform, _window, crossings


def _inside(t, values, t_start, t_stop):
    """Samples in the window with both ends interpolated in."""
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    return times, np.interp(times, t, values)


# AVERAGE AND RIPPLE
def average(t, signal, t_start, t_stop):
    """Time average of a signal over the window, by trapezoids."""
    t, (signal,) = _waveform(t, signal)
    times, values = _inside(t, signal, t_start, t_stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))


def drawn_current(t, i_source, t_start, t_stop):
    """Mean current a supply delivers; i_source is ngspice's source current, into the + terminal."""
    current = -average(t, i_source, t_start, t_stop)
    if current <= 0:
        raise MeasureError(f"supply absorbs {-current:.3g} A: current sign is not ngspice's "
                           "(into the + terminal)")
    return current


def ripple(t, v, t_start, t_stop):
    """Peak-to-peak of a supply node over the window, and its mean."""
    t, (v,) = _waveform(t, v)
    _, values = _inside(t, v, t_start, t_stop)
    return float(values.max() - values.min()), float(values.mean())


# WINDOWS
def clock_periods(t, clock, threshold, t_from, periods):
    """Start and end of whole clock periods, from the first rising crossing after t_from."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    edges = crossings(t, clock, threshold, direction=1)
    edges = edges[edges >= t_from]
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising clock edges after {t_from}, need {periods + 1}")
    return float(edges[0]), float(edges[periods])


# SHARE OF ONE LANE
def lane_share(both, alone):
    """Current of the lane switched off, from the mean supply current with both lanes running and
    with the other lane alone; returns the lane's current and its percentage of both."""
    for name, value in (("both", both), ("alone", alone)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"{name} current is not a number: {value!r}")
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} current must be positive, got {value}")
    if alone > both:
        raise MeasureError(f"one lane draws {alone:.4g} A, more than both together ({both:.4g} A)")
    return both - alone, 100.0 * (both - alone) / both


# SETTLED CURRENT
def settled(t, i_source, t_start, t_stop, tolerance, relative=0.0):
    """Mean current a supply delivers over the window's second half, once it has settled.

    The means of the window's two halves must agree within tolerance (in amperes) plus relative
    times the second half's mean, else the current is still moving and no settled figure exists."""
    if not tolerance > 0 or not 0 <= relative < 1:
        raise MeasureError(f"tolerance must be positive and relative in [0, 1), got {tolerance} and {relative}")
    t, (i_source,) = _waveform(t, i_source)
    middle = 0.5 * (t_start + t_stop)
    first = -average(t, i_source, t_start, middle)
    second = -average(t, i_source, middle, t_stop)
    if abs(first - second) > tolerance + relative * abs(second):
        raise MeasureError(f"current moves from {first:.4g} A to {second:.4g} A across the window, "
                           f"more than {tolerance:.3g} A and {100 * relative:g} %")
    return second
