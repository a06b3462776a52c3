import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rx import spice
from rx.bench import ring
from rx.measure.clock import MeasurementError


def ppm_per_mv(f_first_mhz, f_second_mhz, step_mv):
    """Relative frequency change per mV of supply, in ppm/mV, signed.

    step_mv is the second frequency's supply less the first's, so a pair given in either order
    gives the same figure. The change is taken against the mean of the two frequencies. Positive
    means the ring speeds up with supply."""
    values = [float(f_first_mhz), float(f_second_mhz), float(step_mv)]
    if not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"frequencies and step must be finite: {values}")
    first, second, step = values
    if first <= 0 or second <= 0:
        raise MeasurementError(f"frequencies must be positive: {first} MHz, {second} MHz")
    if step == 0:
        raise MeasurementError("supply step is zero")
    return (second - first) / (0.5 * (first + second)) / step * 1e6


def supplies(corner=None, step_mv=10.0):
    """(low, high) supplies in volts, step_mv apart and centred on the corner's supply."""
    step = float(step_mv)
    if not math.isfinite(step) or step <= 0:
        raise MeasurementError(f"supply step must be positive: {step_mv} mV")
    centre = ring._vdd(corner)
    return round(centre - step / 2000, 6), round(centre + step / 2000, 6)


def supply_ppm_per_mv(folder, band, fine, corner=None, step_mv=10.0, options=""):
    """(ppm_per_mv, f_low_mhz, f_high_mhz) of the ring bench at one code.

    The two transients run at the corner's supply less and plus half of step_mv, so the figure is
    the slope at the corner's own supply. vdd, the clock buffers' supply and the bias cell's
    reference all move together. The figure is signed; the budget applies to its magnitude.

    T_STOP's transient is long enough: at tt a repeat gives the same waveform bit for bit, and a
    48 ns transient reads the same slope within 0.4 ppm/mV."""
    low, high = supplies(corner, step_mv)
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ring.code_frequency, folder, band, fine, corner, vdd, None, options)
                for vdd in (low, high)]
        f_low, f_high = (job.result() for job in jobs)
    return ppm_per_mv(f_low, f_high, (high - low) * 1e3), f_low, f_high


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="default: signoff's corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--step-mv", type=float, default=10.0)
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR or /tmp/rx_work/supply")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "/tmp/rx_work/supply")
    slope, f_low, f_high = supply_ppm_per_mv(folder, arguments.band, arguments.fine, arguments.corner,
                                             arguments.step_mv)
    low, high = supplies(arguments.corner, arguments.step_mv)
    print(f"# band {arguments.band} fine {arguments.fine}: {f_low:.4f} MHz at {low:g} V, "
          f"{f_high:.4f} MHz at {high:g} V, {slope:+.1f} ppm/mV")
    spice.say("supply_ppm_per_mv", abs(slope))
