import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx import spice
from rx.bench import model
from rx.model import fll, link, margin

FOLDER = spice.ROOT / "build" / "tolerance"
# Link runs at a time
WORKERS = 2

# FREQUENCY OFFSET
# Offsets tried in each direction, in order, until one gives errors
OFFSETS_PPM = (0, 2000, 5000, 10000, 15000, 20000, 22500, 25000, 27500, 30000, 35000, 40000, 50000, 60000,
               80000, 100000, 150000, 200000)
# Offsets run past the first failure, to show how the errors grow
BEYOND = 3
FREQUENCY_BITS = 1_000_000
# Counting stops here: past it a run costs the distance to each error
ERROR_LIMIT = 10_000

# SINUSOIDAL JITTER
JITTER_FREQUENCIES = (100e3, 1e6, 3e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6)
LARGEST_SJ_UI = 8.0
SEARCH_STEPS = 7
JITTER_BITS = 1_000_000

# MARGIN SCAN
MARGIN_BITS = 1_000_000
MARGIN_STEPS = np.round(np.arange(0.0, 0.5001, 0.01), 2)

# SUPPLY STEP
SUPPLY_STEP_MV = 50.0
SUPPLY_DATA_PPM = (2000.0, -2000.0)
# Tracking moves fine by one code a window, about this much of the ring's frequency
LOOP_PPM_PER_WINDOW = 210.0
LOOP_WINDOW_S = fll.FINE_LOW_WINDOW / (fll.REF_MHZ * 1e6)
SUPPLY_BITS = 1_000_000


class ToleranceError(RuntimeError):
    pass


# MODEL INPUTS
@dataclass
class Inputs:
    """What the link model reads at one corner, as measured by rx.bench.model."""
    response: link.StepResponse
    ring_mhz: float
    phases_ps: np.ndarray
    offsets_v: np.ndarray
    corner: str
    band: int
    fine: int

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "wb") as handle:
            np.savez(handle, time=self.response.time, step=self.response.step, low=self.response.low,
                     ring_mhz=self.ring_mhz, phases_ps=self.phases_ps, offsets_v=self.offsets_v,
                     corner=self.corner, band=self.band, fine=self.fine)

    @classmethod
    def load(cls, path, corner):
        path = Path(path)
        if not path.exists():
            raise ToleranceError(f"{path}: model inputs missing (run python3 -m rx.bench.tolerance measure)")
        try:
            with np.load(path) as data:
                values = {key: data[key] for key in ("time", "step", "low", "ring_mhz", "phases_ps", "offsets_v",
                                                     "corner", "band", "fine")}
        except (OSError, ValueError, KeyError) as error:
            raise ToleranceError(f"{path}: garbled model inputs ({error})") from error
        if str(values["corner"]) != corner:
            raise ToleranceError(f"{path}: inputs are for corner {values['corner']}, not {corner}")
        response = link.StepResponse(values["time"], values["step"], float(values["low"]))
        ring_mhz = float(values["ring_mhz"])
        phases = model.check_phases(values["phases_ps"], ring_mhz)
        offsets = np.asarray(values["offsets_v"], dtype=float)
        if response.time.shape != response.step.shape or response.time.size < 10 or not response.settled > 0:
            raise ToleranceError(f"{path}: step response is garbled")
        if offsets.shape != (link.PHASES,) or not np.all(np.isfinite(offsets)):
            raise ToleranceError(f"{path}: sampler offsets are garbled")
        return cls(response, ring_mhz, phases, offsets, corner, int(values["band"]), int(values["fine"]))

    def describe(self):
        return (f"corner {self.corner}, ring {self.ring_mhz:.3f} MHz at band {self.band} fine {self.fine},"
                f" sampler offset {self.offsets_v[0] * 1e3:.2f} mV, step {self.response.settled * 1e3:.1f} mV")


def measured(folder):
    """The model's inputs at the corner, measured as the model bench does."""
    response, common_mode, _ = model.measure_response(folder / "response")
    sampler = model.measure_sampler(folder / "sampler", common_mode)
    table, band, fine, phases = model.measure_ring(folder / "ring")
    offsets = np.full(link.PHASES, sampler["residual_mv"] * 1e-3)
    return Inputs(response, float(table[band, fine]), np.asarray(phases, float), offsets, spice.corner_name(),
                  band, fine)


def inputs_path(corner):
    return FOLDER / corner / "inputs.npz"


# SWEEPS
def _direction(run, sign, offsets, beyond):
    rows, widest, failed = [], None, None
    for index, ppm in enumerate(offsets):
        errors = run(sign * ppm)
        rows.append((sign * ppm, errors))
        if errors and failed is None:
            failed = index
        if failed is None:
            widest = sign * ppm
        elif index - failed >= beyond:
            break
    return rows, widest


def frequency_tolerance(run, offsets=OFFSETS_PPM, beyond=BEYOND, workers=None):
    """Errors at each offset, in each direction, up to the first that fails and beyond more.

    run(ppm) -> errors. Returns [(ppm, errors)], positive offsets first, and the widest offsets
    (low, high) with no errors at or inside them; a direction that never failed gives its last
    offset. With workers the two directions run in a process pool, so run must then pickle.
    """
    arguments = (run, run), (1, -1), (offsets, offsets), (beyond, beyond)
    if workers:
        with ProcessPoolExecutor(workers) as pool:
            (high_rows, high), (low_rows, low) = pool.map(_direction, *arguments)
    else:
        (high_rows, high), (low_rows, low) = map(_direction, *arguments)
    return high_rows + low_rows, (low, high)


def jitter_ceiling(frequency, largest=LARGEST_SJ_UI):
    """Largest sinusoidal jitter tried: above 1 / (pi f UI) peak-to-peak it reorders the edges."""
    return min(largest, 0.8 / (np.pi * frequency * link.UI))


def jitter_search(run, frequency, largest=LARGEST_SJ_UI, steps=SEARCH_STEPS):
    """Smallest amplitude (UI peak-to-peak) giving errors at one frequency, by bisection; None if none."""
    ceiling = jitter_ceiling(frequency, largest)
    if not run(ceiling, frequency):
        return None
    low, high = 0.0, ceiling
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if run(middle, frequency):
            high = middle
        else:
            low = middle
    return high


def jitter_tolerance(run, frequencies=JITTER_FREQUENCIES, largest=LARGEST_SJ_UI, steps=SEARCH_STEPS, workers=None):
    """Smallest sinusoidal jitter (UI peak-to-peak) giving errors, at each frequency, by bisection.

    run(amplitude_ui, frequency_hz) -> errors. A frequency where the largest amplitude tried
    gives no errors is given as None. With workers the frequencies run in a process pool.
    """
    count = len(frequencies)
    if workers:
        with ProcessPoolExecutor(workers) as pool:
            found = list(pool.map(jitter_search, [run] * count, frequencies, [largest] * count, [steps] * count))
    else:
        found = [jitter_search(run, frequency, largest, steps) for frequency in frequencies]
    return list(zip(frequencies, found))


# LINK RUNS
class OffsetRun:
    """Errors at a frequency offset, counted up to ERROR_LIMIT; a class, so that a process pool can carry it."""

    def __init__(self, inputs, bits):
        self.inputs, self.bits = inputs, bits

    def __call__(self, ppm):
        inputs = self.inputs
        errors, _, _ = margin.run_errors(inputs.response, inputs.ring_mhz, inputs.phases_ps, inputs.offsets_v, ppm,
                                         self.bits, limit=ERROR_LIMIT, seed=model.SEED)
        return errors


class JitterRun:
    """Whether sinusoidal jitter at no offset gives an error (1) or none (0)."""

    def __init__(self, inputs, bits):
        self.inputs, self.bits = inputs, bits

    def __call__(self, amplitude, frequency):
        inputs = self.inputs
        errors, _, _ = margin.run_errors(inputs.response, inputs.ring_mhz, inputs.phases_ps, inputs.offsets_v, 0.0,
                                         self.bits, limit=1, seed=model.SEED, sinusoid=(amplitude, frequency, 0.0))
        return errors


# SUPPLY STEP
def sensitivity(value):
    """The ring's supply sensitivity in ppm/mV, a finite positive number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ToleranceError(f"supply sensitivity is not a number: {value!r}")
    if not (np.isfinite(value) and value > 0):
        raise ToleranceError(f"supply sensitivity must be a positive number of ppm/mV, got {value}")
    return float(value)


def ring_step_ppm(sensitivity_ppm_per_mv, step_mv):
    """The ring's frequency step for a supply step; a rising supply speeds the ring up."""
    if isinstance(step_mv, bool) or not isinstance(step_mv, (int, float, np.integer, np.floating)) \
            or not np.isfinite(step_mv) or step_mv == 0:
        raise ToleranceError(f"supply step must be a finite non-zero number of mV, got {step_mv!r}")
    return sensitivity(sensitivity_ppm_per_mv) * float(step_mv)


def loop_correction(step_ppm, stop_s, per_window=LOOP_PPM_PER_WINDOW, window_s=LOOP_WINDOW_S):
    """The ring's offset along the stream as (times_s, ppm): the step at 0, less a window's
    correction at the end of each whole window, for as long as a step brings it nearer 0.

    The first correction waits a whole window, as if the step came just after a window began.
    """
    if not np.isfinite(step_ppm):
        raise ToleranceError(f"ring step is not finite: {step_ppm}")
    if not (stop_s > 0 and per_window > 0 and window_s > 0):
        raise ToleranceError("stream, correction and window must all be positive")
    steps = int(np.floor(abs(step_ppm) / per_window + 0.5))
    windows = np.arange(int(np.ceil(stop_s / window_s)))
    ppm = np.sign(step_ppm) * (abs(step_ppm) - per_window * np.minimum(windows, steps))
    return windows * window_s, ppm


class StepRun:
    """Errors with the data at data_ppm and the ring stepped by ring_ppm, held or corrected by the loop."""

    def __init__(self, inputs, bits):
        self.inputs, self.bits = inputs, bits

    def __call__(self, data_ppm, ring_ppm, corrected):
        inputs = self.inputs
        stop = 2 * self.bits * link.UI
        steps = loop_correction(ring_ppm, stop) if corrected else ((0.0,), (ring_ppm,))
        result = link.simulate(inputs.response, inputs.ring_mhz, inputs.phases_ps, inputs.offsets_v, data_ppm,
                               self.bits, seed=model.SEED, margin=False, ring_ppm=steps)
        return result.errors, result.bits


def offset_ppm(data_ppm, ring_mhz, ring_ppm):
    """Data against two bits a period of the stepped ring; positive when the data runs faster."""
    return ((1 + data_ppm * 1e-6) * 1e3 / (2 * ring_mhz * (1 + ring_ppm * 1e-6)) - 1) * 1e6


# REPORTS
def heading(inputs, bits, what):
    return (f"* model (estimate), {what}, {inputs.describe()}, {bits} bits a point,"
            f" {link.RANDOM_JITTER_UI} UI rms random jitter on the data edges and channel ISI,"
            " no noise, no sampler mismatch")


def frequency_report(inputs, bits, workers=WORKERS):
    rows, (low, high) = frequency_tolerance(OffsetRun(inputs, bits), workers=workers)
    lines = [heading(inputs, bits, "frequency-offset tolerance"), "offset_ppm errors"]
    lines += [f"{ppm:+.0f} {errors}" for ppm, errors in sorted(dict(rows).items())]
    if low is None or high is None:
        raise ToleranceError("errors at 0 ppm: the link fails without an offset")
    lines += [f"bits_a_point = {bits}", f"error_limit = {ERROR_LIMIT}", f"tolerance_low_ppm = {low:.0f}",
              f"tolerance_high_ppm = {high:.0f}"]
    return "\n".join(lines)


def jitter_report(inputs, bits, workers=WORKERS):
    rows = jitter_tolerance(JitterRun(inputs, bits), workers=workers)
    lines = [heading(inputs, bits, f"sinusoidal jitter tolerance, bisection in {SEARCH_STEPS} steps"),
             "frequency_mhz errors_from_uipp ceiling_uipp"]
    for frequency, amplitude in rows:
        found = "none" if amplitude is None else f"{amplitude:.4f}"
        lines.append(f"{frequency / 1e6:g} {found} {jitter_ceiling(frequency):.4f}")
    lines.append(f"bits_a_point = {bits}")
    return "\n".join(lines)


def margin_report(inputs, bits, ppm=model.PPM, shifts=MARGIN_STEPS):
    figures, columns = [], [np.asarray(shifts, dtype=float)]
    for name, signed in (("plus", ppm), ("minus", -ppm)):
        found = margin.scan(inputs.response, inputs.ring_mhz, inputs.phases_ps, inputs.offsets_v, signed, bits,
                            seed=model.SEED)
        early, late = margin.bathtub(found, shifts)
        columns += [early, late]
        figures += [f"errors_{name} = {found.errors}", f"bits_{name} = {found.bits}",
                    f"margin_early_{name}_ui = {found.early.min():.4f}",
                    f"margin_late_{name}_ui = {found.late.min():.4f}"]
    lines = [heading(inputs, bits, f"sampling margin scan at +{ppm:.0f} and -{ppm:.0f} ppm"),
             "shift_ui early_plus late_plus early_minus late_minus"]
    lines += [f"{row[0]:.3f} " + " ".join(str(int(v)) for v in row[1:]) for row in zip(*columns)]
    lines += [f"bits_a_point = {bits}"] + figures
    return "\n".join(lines)


def supply_report(inputs, bits, sensitivity_ppm_per_mv, workers=WORKERS):
    steps = [ring_step_ppm(sensitivity_ppm_per_mv, sign * SUPPLY_STEP_MV) for sign in (1, -1)]
    cases = [(data, ring, corrected) for ring in steps for data in SUPPLY_DATA_PPM for corrected in (False, True)]
    run = StepRun(inputs, bits)
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(run, *zip(*cases)))
    counted = dict(zip(cases, found))
    lines = [heading(inputs, bits, f"supply step of {SUPPLY_STEP_MV:+.0f} and {-SUPPLY_STEP_MV:+.0f} mV at the"
                     f" stream's start, ring {sensitivity_ppm_per_mv:g} ppm/mV, held for the whole stream or"
                     f" corrected by {LOOP_PPM_PER_WINDOW:g} ppm a {LOOP_WINDOW_S * 1e6:.3f} us window"),
             "data_ppm ring_ppm start_offset_ppm errors_held errors_corrected bits_held bits_corrected"]
    for ring in steps:
        for data in SUPPLY_DATA_PPM:
            (held, held_bits), (corrected, corrected_bits) = counted[data, ring, False], counted[data, ring, True]
            lines.append(f"{data:+.0f} {ring:+.0f} {offset_ppm(data, inputs.ring_mhz, ring):+.0f} {held} {corrected}"
                         f" {held_bits} {corrected_bits}")
    lines += [f"sensitivity_ppm_per_mv = {sensitivity_ppm_per_mv:g}", f"supply_step_mv = {SUPPLY_STEP_MV:g}",
              f"bits_a_point = {bits}", f"loop_ppm_per_window = {LOOP_PPM_PER_WINDOW:g}",
              f"loop_window_us = {LOOP_WINDOW_S * 1e6:.4f}"]
    return "\n".join(lines)


def read_report(path):
    """A report written by this module: its corner, table columns, rows and figures.

    'none' in a row reads as NaN. Anything else that is not a comment, the column line, a row
    of numbers or a figure fails.
    """
    path = Path(path)
    if not path.exists():
        raise ToleranceError(f"{path}: report missing")
    corner, columns, rows, figures = None, None, [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if line.startswith("*"):
            named = re.search(r"\bcorner (\w+),", line)
            if named and corner is None:
                corner = named.group(1)
            continue
        if "=" in words:
            if len(words) != 3 or words[1] != "=":
                raise ToleranceError(f"{path}:{number}: garbled figure line: {line}")
            try:
                figures[words[0]] = float(words[2])
            except ValueError as error:
                raise ToleranceError(f"{path}:{number}: figure is not a number: {line}") from error
            continue
        if columns is None:
            if not all(w.replace("_", "").isalpha() for w in words):
                raise ToleranceError(f"{path}:{number}: expected the column line, got: {line}")
            columns = words
            continue
        if len(words) != len(columns):
            raise ToleranceError(f"{path}:{number}: {len(words)} values for {len(columns)} columns")
        try:
            rows.append([np.nan if w == "none" else float(w) for w in words])
        except ValueError as error:
            raise ToleranceError(f"{path}:{number}: garbled row: {line}") from error
    if corner is None or columns is None or not rows:
        raise ToleranceError(f"{path}: no corner, column line or rows")
    return corner, columns, np.array(rows), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.bench.tolerance")
    parser.add_argument("sweep", choices=["measure", "frequency", "jitter", "margin", "supply"])
    parser.add_argument("--bits", type=int, help="bits a point")
    parser.add_argument("--sensitivity", type=float, help="ring's supply sensitivity in ppm/mV, for supply")
    parser.add_argument("--output", type=Path, help="write the report here as well as to stdout")
    args = parser.parse_args(argv)
    errors = (spice.SimulationError, model.ModelError, link.LinkError, margin.MarginError, ToleranceError,
              ValueError, RuntimeError, OSError)
    corner = spice.corner_name()
    try:
        if args.sweep == "measure":
            # A failed measurement must not leave the last corner's inputs behind for the sweeps
            inputs_path(corner).unlink(missing_ok=True)
            inputs = measured(FOLDER / corner / "runs")
            inputs.save(inputs_path(corner))
            report = f"* model inputs measured, {inputs.describe()}\n* saved to {inputs_path(corner)}"
        else:
            if args.sweep == "supply":
                if args.sensitivity is None:
                    raise ToleranceError("the supply sweep needs --sensitivity in ppm/mV")
                sensitivity(args.sensitivity)
            inputs = Inputs.load(inputs_path(corner), corner)
            if args.sweep == "supply":
                report = supply_report(inputs, args.bits or SUPPLY_BITS, args.sensitivity)
            else:
                bits = args.bits or {"frequency": FREQUENCY_BITS, "jitter": JITTER_BITS,
                                     "margin": MARGIN_BITS}[args.sweep]
                report = {"frequency": frequency_report, "jitter": jitter_report, "margin": margin_report}[args.sweep](
                    inputs, bits)
        print(report, flush=True)
        spice.keep_report(args.output, report)
    except errors as error:
        message = f"tolerance: {type(error).__name__}: {error}"
        print(message, file=sys.stderr)
        # The failure is kept where the report would have been, so that a plot of it fails too
        spice.keep_report(args.output, message)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
