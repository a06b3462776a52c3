import numpy as np

# STAND-IN RING
# Bands 5.5 % apart, fine 270 ppm a code, 500 MHz inside band 9. The ring bench's measured table
# has the same shape.
BAND_RATIO = 1.055
FINE_PPM = 270e-6


def ring_table(scale=1.0):
    band = 440.0 * BAND_RATIO ** np.arange(16)
    return scale * band[:, None] * (1 + FINE_PPM * (np.arange(512)[None, :] - 256))
