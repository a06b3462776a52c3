from dataclasses import dataclass

import numpy as np

from rx.model.dac import band_units

# BRING-UP CONSTANTS
REF_MHZ = 125.0
BIAS_WAIT_US = 10
FLL_TIMEOUT_US = 600
CAL_TIMEOUT_US = 50

# LOOP CONSTANTS
BAND_WINDOW = 1024
FINE_HIGH_WINDOW = 2048
FINE_LOW_WINDOW = 4096
DEAD_BAND = 2
# Lock is lost after LOSS_WINDOWS tracking windows running whose count is LOSS_ERROR or more off:
# 12,000 ppm at N = 4096, the window rule's 15,000 ppm less 3,000 ppm of margin.
LOSS_ERROR = 49
LOSS_WINDOWS = 4
START_BAND = 8
MID_FINE = 256
BANDS = 16
FINE_CODES = 512
COUNT_MODULO = 1 << 16
# The ring DAC's control current is units(band) x (1 + fine / FINE_FULL_SCALE) LSB currents.
FINE_FULL_SCALE = 3584
RATIO_BITS = 16
# The count passes two flops into ref_clk and is decoded in two more, so a window's count is that
# of the clock four cycles earlier.
SYNC_CYCLES = 4
# The count, in two halves, its error and the search's choices are registered before the decision,
# so the codes change, and the next window starts, four cycles after a window's end.
DECISION_CYCLES = 4
# The ring's frequency is taken again at every code change and every DRIFT_STEP_US.
DRIFT_STEP_US = 1.0
# Times are integer femtoseconds, so that the edges, and hence the counts, are those of an Icarus
# run on the same frequency function.
# First clk_word edge, relative to the ref_clk edge that starts the loop (odd, so no edge of clk_word meets one of ref_clk)
FIRST_EDGE_FS = -24_000_001

# STATES (the RTL's encoding)
IDLE, BAND, BAND_CHECK, FINE, TRACK = range(5)
STATE_NAMES = ("idle", "band", "band_check", "fine", "track")


def period_fs(ring_mhz, periods=1):
    """periods ring periods in femtoseconds, rounded to an even number."""
    ring_mhz = float(ring_mhz)
    if not np.isfinite(ring_mhz) or ring_mhz <= 0:
        raise ValueError(f"ring frequency must be positive, got {ring_mhz}")
    return 2 * round(periods * 5e8 / ring_mhz)


def word_period_fs(ring_mhz):
    """clk_word period (four ring periods) in femtoseconds, rounded to an even number."""
    return period_fs(ring_mhz, 4)


def ref_period_fs(ref_mhz):
    period = 1e9 / ref_mhz
    if abs(period - round(period)) > 1e-6 or round(period) % 2:
        raise ValueError(f"ref_clk of {ref_mhz} MHz has no even period in femtoseconds")
    return round(period)


# BAND MOVE
def move_ratio(band, up):
    """units(band) / units(band +- 1) with RATIO_BITS fractional bits, rounded, as in the RTL's table."""
    other = band_units(band + 1 if up else band - 1)
    return (2 * band_units(band) * (1 << RATIO_BITS) + other) // (2 * other)


def moved_fine(band, fine, up):
    """Fine code in the band above (up) or below that keeps units(band) x (FINE_FULL_SCALE + fine)."""
    product = move_ratio(band, up) * (FINE_FULL_SCALE + fine)
    scaled = (product + (1 << RATIO_BITS - 1)) >> RATIO_BITS
    return min(max(scaled - FINE_FULL_SCALE, 0), FINE_CODES - 1)


class RingClock:
    """clk_word edges. A new period applies from the cycle after the edge already scheduled."""

    def __init__(self, first_edge_fs, period_fs):
        if first_edge_fs % 2 == 0:
            raise ValueError("the first clk_word edge must fall on an odd femtosecond")
        self.next_edge = first_edge_fs
        self.period = period_fs
        self.edges = 0

    def advance(self, time_fs):
        """Count every edge before time_fs."""
        if self.next_edge < time_fs:
            passed = (time_fs - self.next_edge - 1) // self.period + 1
            self.edges += passed
            self.next_edge += passed * self.period
        return self.edges


class Loop:
    """Band search, fine search and tracking, decided on each window's count."""

    def __init__(self):
        self.locked = False
        self.lost = False    # sticky
        self._start_band()

    def _start_band(self):
        self.state = BAND
        self.band = START_BAND
        self.fine = MID_FINE
        self.bit = 3
        self.window = BAND_WINDOW
        self.misses = 0      # tracking windows running beyond LOSS_ERROR while locked
        self.low = None      # (band, error) of the last band found at or below the target
        self.high = None     # (band, error) of the last band found above it

    def _start_fine(self):
        self.state = FINE
        self.fine = MID_FINE
        self.bit = 8
        self.window = FINE_HIGH_WINDOW

    def decide(self, count):
        error = count - self.window
        size = abs(error)
        slow = error <= 0

        if self.state == BAND:
            had_low = self.low is not None
            if slow:
                self.low = (self.band, size)
            else:
                self.high = (self.band, size)
            result = self.band if slow else self.band & ~(1 << self.bit)
            if self.bit:
                self.bit -= 1
                self.band = result | (1 << self.bit)
            elif result == 0 and not had_low and not slow:
                # band 0 is the only band the search did not measure
                self.state = BAND_CHECK
                self.band = 0
            else:
                low, high = self.low, self.high
                self.band = low[0] if low and (not high or low[1] <= high[1]) else high[0]
                self._start_fine()

        elif self.state == BAND_CHECK:
            self.band = 0 if size <= self.high[1] else self.high[0]
            self._start_fine()

        elif self.state == FINE:
            kept = self.fine if slow else self.fine & ~(1 << self.bit)
            if self.bit:
                self.bit -= 1
                self.fine = kept | (1 << self.bit)
                self.window = FINE_HIGH_WINDOW if self.bit >= 4 else FINE_LOW_WINDOW
            else:
                self.fine = kept
                self.state = TRACK
                self.window = FINE_LOW_WINDOW

        elif self.state == TRACK:
            # locked from the first window inside the dead band; at a fine rail, one band over
            # at the fine code of equal DAC current, and tracking goes on
            missed = self.locked and size >= LOSS_ERROR
            if missed and self.misses == LOSS_WINDOWS - 1:
                # lost: the band search starts again at this decision
                self.locked = False
                self.lost = True
                self._start_band()
                return
            self.misses = self.misses + 1 if missed else 0
            if abs(error) < DEAD_BAND:
                self.locked = True
            step = -1 if error >= DEAD_BAND else 1 if error <= -DEAD_BAND else 0
            if step and 0 <= self.fine + step < FINE_CODES:
                self.fine += step
            elif step and 0 <= self.band + step < BANDS:
                self.fine = moved_fine(self.band, self.fine, step > 0)
                self.band += step


@dataclass
class Trace:
    """One entry a count window: its end, the codes and state during it, its count and the ring then."""
    time_us: np.ndarray
    band: np.ndarray
    fine: np.ndarray
    ring_mhz: np.ndarray
    state: np.ndarray      # STATE_NAMES index: 1 band, 2 band_check, 3 fine, 4 track
    count: np.ndarray
    window: np.ndarray
    locked: np.ndarray     # lock flag after the window's decision

    def lock_us(self):
        """End of the window that first raised the lock flag, or None."""
        hits = np.flatnonzero(self.locked)
        return float(self.time_us[hits[0]]) if hits.size else None


def simulate(frequency, stop_us, ref_mhz=REF_MHZ, first_edge_fs=FIRST_EDGE_FS, drift_step_us=DRIFT_STEP_US):
    """Run the loop from its start (t = 0) to stop_us against frequency(band, fine, t_us) in MHz.

    The loop locks the ring to four times ref_mhz.
    """
    ref_fs = ref_period_fs(ref_mhz)
    grid = round(drift_step_us * ref_mhz)
    if grid < 1:
        raise ValueError("drift step shorter than a ref_clk cycle")

    def period(band, fine, cycle):
        return word_period_fs(frequency(band, fine, max(cycle, 0) * ref_fs / 1e9))

    loop = Loop()
    clock = RingClock(first_edge_fs, period(loop.band, loop.fine, 0))
    last_grid = 0

    def retune_grid(until):
        nonlocal last_grid
        while last_grid + grid <= until:
            last_grid += grid
            clock.advance(last_grid * ref_fs)
            clock.period = period(loop.band, loop.fine, last_grid)

    rows = []
    start = 0
    snapshot = clock.advance((start - SYNC_CYCLES) * ref_fs)
    while (start + loop.window) * ref_fs <= stop_us * 1e9:
        end = start + loop.window
        retune_grid(end - SYNC_CYCLES)
        sample = clock.advance((end - SYNC_CYCLES) * ref_fs)
        count = (sample - snapshot) % COUNT_MODULO
        decided = end + DECISION_CYCLES
        retune_grid(decided - SYNC_CYCLES)
        snapshot = clock.advance((decided - SYNC_CYCLES) * ref_fs)
        retune_grid(decided)

        codes = (loop.band, loop.fine)
        row = [end * ref_fs / 1e9, loop.band, loop.fine,
               frequency(loop.band, loop.fine, end * ref_fs / 1e9), loop.state, count, loop.window]
        loop.decide(count)
        row.append(loop.locked)
        rows.append(row)
        if (loop.band, loop.fine) != codes:
            clock.advance(decided * ref_fs)
            clock.period = period(loop.band, loop.fine, decided)
        start = decided

    columns = list(zip(*rows)) if rows else [()] * 8
    kinds = (float, int, int, float, int, int, int, bool)
    return Trace(*(np.array(column, dtype=kind) for column, kind in zip(columns, kinds)))
