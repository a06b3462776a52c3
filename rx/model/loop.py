import numpy as np

from rx.model import fll

TARGET_MHZ = 500.0
LOCK_PPM = 600.0
ACQUIRE_STOP_US = 1500.0
# The ring must be seen to stay locked for this long after the acquisition time
STAY_US = 500.0
# Ramps start once the loop has had its whole time-out, run one way, hold and run back.
RAMP_START_US = 700.0
RAMP_HOLD_US = 500.0


class LoopError(RuntimeError):
    pass


# ACQUISITION
def settle_us(trace, target=TARGET_MHZ, limit_ppm=LOCK_PPM, stay_us=STAY_US):
    """Time from the loop's start after which every count window's ring stays within limit_ppm."""
    time = np.asarray(trace.time_us, dtype=float)
    ring_mhz = np.asarray(trace.ring_mhz, dtype=float)
    if time.size == 0 or time.shape != ring_mhz.shape or not np.all(np.isfinite(ring_mhz)):
        raise LoopError("loop trace is empty or garbled")
    outside = np.flatnonzero(np.abs(ring_mhz / target - 1) * 1e6 > limit_ppm)
    # window k runs from time[k - 1] to time[k]
    settled = 0.0 if outside.size == 0 else float(time[outside[-1]])
    if time[-1] - settled < stay_us:
        raise LoopError(f"the ring is not within {limit_ppm:g} ppm for {stay_us:g} us by the end of the run"
                        f" ({time[-1]:g} us)")
    return settled


def acquire(table):
    trace = fll.simulate(lambda band, fine, t_us: table[band, fine], ACQUIRE_STOP_US)
    return fll.BIAS_WAIT_US + settle_us(trace), trace


# RAMPS
def ramp_value(t_us, start, end, duration):
    """Condition at t_us: start, up to end over duration, held, back over duration."""
    up = np.clip((t_us - RAMP_START_US) / duration, 0.0, 1.0)
    down = np.clip((t_us - RAMP_START_US - duration - RAMP_HOLD_US) / duration, 0.0, 1.0)
    return start + (end - start) * (up - down)


def ramp_frequency(tables, start, end, duration):
    """frequency(band, fine, t_us) along a ramp, linear between the tables at their conditions."""
    points = sorted(tables)
    stack = np.array([tables[p] for p in points])

    def frequency(band, fine, t_us):
        return float(np.interp(ramp_value(t_us, start, end, duration), points, stack[:, band, fine]))
    return frequency


def drift_error_ppm(tables, start, end, duration):
    """Largest ring error after the first lock along a ramp, in ppm of the target."""
    frequency = ramp_frequency(tables, start, end, duration)
    stop = RAMP_START_US + 2 * duration + RAMP_HOLD_US + 200.0
    trace = fll.simulate(frequency, stop)
    lock = trace.lock_us()
    if lock is None:
        raise LoopError(f"the loop never locked on the ramp from {start:g} to {end:g}")
    after = np.flatnonzero(np.asarray(trace.time_us) > lock)
    ring_mhz = list(np.asarray(trace.ring_mhz)[after])
    # the ring just after each code change, at the end of the window that made it
    for k in after[:-1]:
        ring_mhz.append(frequency(int(trace.band[k + 1]), int(trace.fine[k + 1]), float(trace.time_us[k])))
    ring_mhz = np.array(ring_mhz)
    if ring_mhz.size == 0:
        raise LoopError("no count window after lock on the ramp")
    return float(np.max(np.abs(ring_mhz / TARGET_MHZ - 1)) * 1e6), trace
