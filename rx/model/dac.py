# BAND LADDER
# The band current is BASE + j STEP units, with the slope s = band[3:2] and j = band[1:0]. The four
# slopes track a geometric ladder, so every band step is at most 6.1 % of current.
BANDS = 16
BASE = [168, 210, 260, 323]
STEP = [10, 12, 15, 19]

# REFERENCE
# 36 units put 500 MHz in band 9 or 10 at ss with both lanes' clock buffers on the drawn ring
NR_UNITS = 36
REFERENCE_UA = 10.0
UNIT_UA = REFERENCE_UA / NR_UNITS


def band_units(band):
    """Units of the band current at one band code."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band out of range: {band}")
    slope, position = band >> 2, band & 3
    return BASE[slope] + position * STEP[slope]


def band_current_ua(band):
    """The band current in uA at one band code."""
    return band_units(band) * UNIT_UA
