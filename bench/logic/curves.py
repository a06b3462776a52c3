import numpy as np

from rx.model.dac import band_units

# Stand-in ring curves until the ring bench's measured tables exist. Bands are a constant ratio
# apart, and fine steps are 270 ppm on average with a seeded DNL of +-30 % (largest 351 ppm).

FINE_STEP_PPM = 270.0
FINE_DNL = 0.30
MID_FINE = 256


def fine_gain(seed=3):
    """Relative frequency at every fine code, 1 at mid-code."""
    rng = np.random.default_rng(seed)
    steps = FINE_STEP_PPM * 1e-6 * (1 + FINE_DNL * rng.uniform(-1, 1, 511))
    gain = np.concatenate([[0.0], np.cumsum(steps)])
    return 1 + gain - gain[MID_FINE]


def table(band_of_500, offset_in_steps, spacing=0.055, seed=3):
    """(16, 512) table in MHz where 500 MHz sits offset_in_steps band steps above f(band_of_500, 256)."""
    ratio = 1 + spacing
    mid = 500.0 / ratio ** offset_in_steps
    bands = mid * ratio ** (np.arange(16) - band_of_500)
    return bands[:, None] * fine_gain(seed)[None, :]


# CORNERS
# Band of 500 MHz and band spacing as the lane's codes put them at tt, ss and ff
CORNERS = {
    "tt": dict(band_of_500=12, offset_in_steps=0.31, spacing=0.050, seed=3),
    "ss": dict(band_of_500=13, offset_in_steps=0.62, spacing=0.055, seed=4),
    "ff": dict(band_of_500=11, offset_in_steps=0.12, spacing=0.045, seed=5),
}

# DESIGN REVIEW ROW 3
def near_below(band=9, spacing=0.055, seed=6):
    """500 MHz 0.05 % below f(band, 256)."""
    return table(band, np.log(1 / 1.0005) / np.log(1 + spacing), spacing, seed)


def step_above(band=6, spacing=0.055, seed=7):
    """500 MHz 0.95 band step above f(band, 256), so the band above is nearer."""
    return table(band, 0.95, spacing, seed)


# DAC LADDER
def dac_table(band_of_500, fine_of_500, exponent=0.8):
    """(16, 512) table in MHz from the ring DAC's current units(band) x (3584 + fine), with the
    ring's frequency a power of that current and 500 MHz at (band_of_500, fine_of_500)."""
    current = np.array([band_units(band) for band in range(16)])[:, None] * (3584 + np.arange(512))[None, :]
    return 500.0 * (current / current[band_of_500, fine_of_500]) ** exponent


def lookup(values):
    """frequency(band, fine, t_us) for a fixed table."""
    return lambda band, fine, t_us: float(values[band, fine])


def ramp(values, start_us, length_us, total):
    """The table drifting by a relative total, linearly from start_us over length_us."""
    def frequency(band, fine, t_us):
        share = min(max((t_us - start_us) / length_us, 0.0), 1.0)
        return float(values[band, fine]) * (1 + total * share)
    return frequency
