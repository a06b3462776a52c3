import argparse
import sys

import numpy as np

from rx import spice
from rx.bench import model
from rx.model import link

# FREQUENCY OFFSET
# Offsets tried in each direction, in order, until one gives errors
OFFSETS_PPM = (0, 2000, 5000, 10000, 15000, 20000, 25000, 30000, 40000, 50000, 60000, 70000, 80000, 90000,
               100000, 120000, 150000, 200000)

# SINUSOIDAL JITTER
JITTER_FREQUENCIES = (100e3, 1e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6)
LARGEST_SJ_UI = 8.0
SEARCH_STEPS = 7


def frequency_tolerance(run, offsets=OFFSETS_PPM):
    """Errors at each offset, in each direction, up to and including the first that fails.

    run(ppm) -> errors. Returns [(ppm, errors)] in the order run, and the widest passing
    offsets (low, high); a direction that never failed gives its last offset.
    """
    rows = []
    widest = {}
    for sign in (1, -1):
        widest[sign] = None
        for ppm in offsets:
            errors = run(sign * ppm)
            rows.append((sign * ppm, errors))
            if errors:
                break
            widest[sign] = sign * ppm
    return rows, (widest[-1], widest[1])


def jitter_tolerance(run, frequencies=JITTER_FREQUENCIES, largest=LARGEST_SJ_UI, steps=SEARCH_STEPS):
    """Smallest sinusoidal jitter (UI peak-to-peak) giving errors, at each frequency, by bisection.

    run(amplitude_ui, frequency_hz) -> errors. A frequency where the largest amplitude tried
    gives no errors is given as None.
    """
    rows = []
    for frequency in frequencies:
        # Above 1 / (pi f UI) peak-to-peak the jitter reorders the edges
        ceiling = min(largest, 0.8 / (np.pi * frequency * link.UI))
        if not run(ceiling, frequency):
            rows.append((frequency, None))
            continue
        low, high = 0.0, ceiling
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if run(middle, frequency):
                high = middle
            else:
                low = middle
        rows.append((frequency, high))
    return rows


def measured(folder):
    """The model's inputs at the corner, measured as the model bench does."""
    response, common_mode, _ = model.measure_response(folder / "response")
    sampler = model.measure_sampler(folder / "sampler", common_mode)
    table, band, fine, phases = model.measure_ring(folder / "ring")
    offsets = np.full(link.PHASES, sampler["residual_mv"] * 1e-3)
    return response, float(table[band, fine]), phases, offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.bench.tolerance")
    parser.add_argument("sweep", choices=["frequency", "jitter"])
    parser.add_argument("--bits", type=int, default=model.BITS, help="bits a point")
    args = parser.parse_args(argv)
    try:
        response, ring_mhz, phases, offsets = measured(model.run_folder() / "tolerance")
        print(f"* model (estimate), corner {spice.corner_name()}, {args.bits} bits a point,"
              f" 0.03 UI rms random jitter and channel ISI, ring {ring_mhz:.3f} MHz")
        if args.sweep == "frequency":
            def run(ppm):
                return link.simulate(response, ring_mhz, phases, offsets, ppm, args.bits, seed=model.SEED,
                                     margin=False).errors
            rows, (low, high) = frequency_tolerance(run)
            for ppm, errors in rows:
                print(f"offset {ppm:+8.0f} ppm: {errors} errors")
            print(f"tolerance_low_ppm = {low}\ntolerance_high_ppm = {high}")
        else:
            def run(amplitude, frequency):
                return link.simulate(response, ring_mhz, phases, offsets, 0.0, args.bits, seed=model.SEED,
                                     margin=False, sinusoid=(amplitude, frequency, 0.0)).errors
            for frequency, amplitude in jitter_tolerance(run):
                ceiling = min(LARGEST_SJ_UI, 0.8 / (np.pi * frequency * link.UI))
                text = f"none up to {ceiling:.3g}" if amplitude is None else f"{amplitude:.3f}"
                print(f"sinusoidal jitter at {frequency / 1e6:g} MHz: errors from {text} UIpp")
    except (spice.SimulationError, model.ModelError, link.LinkError, ValueError, RuntimeError, OSError) as error:
        print(f"tolerance: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
