import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from rx import spice
from rx.bench import frontend, ring, sampler
from rx.measure import clock
from rx.model import link, loop
from rx.model.loop import LOCK_PPM, TARGET_MHZ

ROOT = spice.ROOT
# ngspice runs at a time, one on a machine of two cores
MAX_RUNS = ring.inner_workers(2)

# SOURCE
# 0.8 Vppd launched into the matched channel, so the two sources swing twice that
SWING = 1.6
COMMON = 0.9
EDGE = 50e-12  # 20-80 %, raised cosine as the lane's transmitter
LEAD = 1e-9
HOLD = 20e-9
RISE = LEAD + HOLD
STEP = 10e-12
SETTLE_BEFORE = 1e-9
LOAD_FREQUENCY = 500e6

# SAMPLER
TRIM_CODES = (16, 32, 48)
MID_CODE = 32
TRIM_MAX = 63

# RAMPS
SUPPLY_RAMP = (1.71, 1.89)
SUPPLY_RAMP_US = 100_000.0  # 1.8 V/s
TEMPERATURE_RAMP = (-40.0, 125.0)
TEMPERATURE_RAMP_US = 100_000.0  # 1650 C/s

# Four whole periods after the ring's settling time, for a ring down to 400 MHz (419 MHz at ss and -40 C)
DRIFT_STOP = 18e-9

# RING
# The ring bench's own transient options (KLU). The lane's node tolerance of 10 uV would save a
# further 12 % but moves the ring 13 to 44 ppm, enough to change which of three near codes lies
# nearest 500 MHz, so it is left out.
RING_OPTIONS = ring.TRAN_OPTIONS
# At tt, ss and ff the phase offsets of a 24 ns run lie within 0.13 ps of a 48 ns run's, so the
# model's phase transient is as long as the table's.
PHASE_STOP = ring.T_STOP

# LINK
BITS = 1_000_000
PPM = 2000.0
SEED = 2024
EYE_PPM = 1000.0
EYE_START = 6e-9
EYE_TAIL_BITS = 24


class ModelError(RuntimeError):
    pass


say = spice.say


def run_folder():
    return spice.run_folder("model")


# CHANNEL AND CTLE STEP RESPONSE
def _edge_points(centre, before, after, points=9):
    """Raised-cosine edge from before to after, centred on its 50 % point."""
    ramp = EDGE / 0.4097
    phase = np.linspace(0.0, 1.0, points)
    shape = (1 - np.cos(np.pi * phase)) / 2
    return [(centre - ramp / 2 + p * ramp, before + (after - before) * s) for p, s in zip(phase, shape)]


def source_text(rise=RISE, hold=HOLD):
    """Both sources through 50 ohm and the lane's 100 nF coupling: down to -1 at LEAD, up at rise,
    down again hold later.

    The coupling holds the pads at the termination's level at the operating point, so the
    source starts at zero and goes to -1 first. Started at -1, the step would swing the pads a
    whole step above that level, where balanced data never takes them.
    """
    level = ([(0.0, 0.0)] + _edge_points(LEAD, 0.0, -1.0) + _edge_points(rise, -1.0, 1.0)
             + _edge_points(rise + hold, 1.0, -1.0))
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        pairs = " ".join(f"{t:.6e} {COMMON + sign * SWING / 4 * v:.6f}" for t, v in level)
        lines += [f"vtx{name} tx{name} 0 pwl({pairs})", f"rtx{name} tx{name} tx{name}_drive 50",
                  f"ctx{name} tx{name}_drive ch{name} 100n"]
    return "\n".join(lines)


def sampler_load_deck():
    """The ten drawn samplers behind AC meters on the CTLE outputs, half in reset, half evaluating."""
    load, kind = frontend.sampler_load("sampler", clocked=False)
    lines = load.splitlines()
    samplers = [line for line in lines if line.lower().startswith("xsampler")]
    if kind != "sampler, static clocks" or len(samplers) != link.PHASES:
        raise ModelError(f"unexpected sampler load from rx.bench.frontend: {kind}")
    # the row wire stays on the CTLE outputs, outside the meters
    load = "\n".join(line.replace(" outp outn ", " sp sn ", 1) if line in samplers else line for line in lines)
    extra = ["* pads held at the termination's own level",
             "ccplp padp 0 1p", "ccpln padn 0 1p",
             "vmeterp outp sp dc 0 ac 0.5", "vmetern outn sn dc 0 ac -0.5",
             load,
             ".control", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
             # ngspice's source current runs from its positive node through it, into the samplers
             "let loadp = imag(i(vmeterp)/v(sp))/(2*pi*frequency)",
             "let loadn = imag(i(vmetern)/v(sn))/(2*pi*frequency)",
             "print loadp loadn",
             ".endc", ".end"]
    deck, _ = frontend.front_end(None, "\n".join(extra) + "\n", load=None)
    return deck


def measure_sampler_load(folder):
    """Capacitance a side of the ten samplers' inputs at the CTLE's operating point (F)."""
    log = spice.run(sampler_load_deck(), folder, "sampler_load", timeout=600)
    values = []
    for name in ("loadp", "loadn"):
        # an AC vector prints as real,imaginary
        found = re.findall(rf"^{name}\s*=\s*([^,\s]+)(?:,(\S+))?", log, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{folder}: {name} missing from the log")
        try:
            values.append(float(found[0][0]))
        except ValueError as error:
            raise ModelError(f"{folder}: garbled {name} in the log") from error
    if not all(np.isfinite(values)) or not all(1e-15 < v < 1e-12 for v in values):
        raise ModelError(f"{folder}: sampler load of {values} F is out of range")
    return float(np.mean(values))


def response_deck(load_capacitance, rise=RISE, hold=HOLD, step=STEP):
    """The front end loaded by the samplers' measured input capacitance and the row wire.

    The drawn samplers cost ten times the CPU in a transient, so their load is measured apart.
    """
    stop = rise + 2 * hold
    extra = [(ROOT / "bench" / "channel.spice").read_text(),
             "* TRANSMITTER AND CHANNEL",
             source_text(rise, hold),
             "xchannel chp chn padp padn channel",
             "* TEN SAMPLER INPUTS AND THE ROW WIRE",
             f"csamplersp outp vss {load_capacitance:.4g}", f"csamplersn outn vss {load_capacitance:.4g}",
             f"crowp outp vss {frontend.ROW_WIRE:g}", f"crown outn vss {frontend.ROW_WIRE:g}",
             ".control", "set wr_singlescale", "save v(outp) v(outn)",
             f"tran {step:g} {stop:g} 0 {step:g}",
             "wrdata response.txt v(outp)-v(outn) (v(outp)+v(outn))/2",
             ".endc", ".end"]
    deck, _ = frontend.front_end(None, "\n".join(extra) + "\n", load=None)
    return deck


def measure_response(folder):
    """Step response at the sampler inputs, the CTLE output common mode and the sampler load."""
    load = measure_sampler_load(Path(folder) / "load")
    spice.run(response_deck(load), folder, "response", timeout=1800)
    time, (diff, common) = spice.read_table(Path(folder) / "response.txt", 2)
    stop = RISE + 2 * HOLD
    if time[-1] < 0.999 * stop:
        raise ModelError(f"{folder}: transient stopped at {time[-1]:g} s of {stop:g} s")
    response = link.step_from_edges(time, diff, RISE, RISE + HOLD, before=SETTLE_BEFORE)
    settled = time >= RISE + HOLD - 5e-9
    return response, float(np.mean(common[settled])), load


# SAMPLER
def calibrated_offset(trip_mid_mv, step_mv):
    """Code that a trim search lands on and the offset left, from the trip point at mid-code and the step."""
    if not np.isfinite(trip_mid_mv) or not np.isfinite(step_mv) or abs(step_mv) < 1e-3:
        raise ModelError(f"bad sampler figures: trip {trip_mid_mv} mV, step {step_mv} mV")
    code = int(np.clip(np.round(MID_CODE - trip_mid_mv / step_mv), 0, TRIM_MAX))
    return code, trip_mid_mv + step_mv * (code - MID_CODE)


def measure_sampler(folder, vcm):
    trips = sampler.measure_offsets(folder, TRIM_CODES, vcm=vcm)
    if len(trips) != len(TRIM_CODES) or not np.all(np.isfinite(trips)):
        raise ModelError(f"sampler offsets garbled: {trips}")
    step = sampler.trim_step(TRIM_CODES, trips)
    trip_mid = trips[TRIM_CODES.index(MID_CODE)]
    code, residual = calibrated_offset(trip_mid, step)
    return {"trim_step_mv": step, "offset_mid_mv": trip_mid, "trim_code": code, "residual_mv": residual}


# RING
def check_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (16, 512):
        raise ModelError(f"ring table has shape {table.shape}, expected (16, 512)")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError("ring table holds a frequency that is not a positive number")
    return table


def check_phases(phases, ring_mhz):
    phases = np.asarray(phases, dtype=float)
    period_ps = 1e6 / ring_mhz
    if phases.shape != (10,) or not np.all(np.isfinite(phases)):
        raise ModelError(f"ring phase offsets have shape {phases.shape}, expected ten numbers")
    if phases[0] != 0 or np.any(np.diff(phases) <= 0) or phases[-1] >= period_ps:
        raise ModelError(f"ring phase offsets out of order: {phases}")
    return phases


def ring_table(folder, vdd=None, temp=None):
    """rx.bench.ring's table (every band and fine code, MHz) from its short DAC sweep, the
    transients MAX_RUNS at a time."""
    return check_table(ring.frequency_table(folder, vdd=vdd, temp=temp, workers=MAX_RUNS, short=True,
                                            options=RING_OPTIONS))


def measure_ring(folder):
    folder = Path(folder)
    table = ring_table(folder / "table")
    band, fine = (int(v) for v in ring.find_code(table, TARGET_MHZ))
    phases = ring.phase_offsets_ps(folder / "phases", band, fine, t_stop=PHASE_STOP, options=RING_OPTIONS)
    return table, band, fine, check_phases(phases, table[band, fine])


def code_frequency(folder, band, fine, vdd, temp):
    """Ring frequency in MHz at one code, supply and temperature, from an rx.bench.ring transient."""
    time, plus, minus, _, _, _ = ring.simulate(folder, band, fine, vdd=vdd, temp=temp, t_stop=DRIFT_STOP,
                                               options=RING_OPTIONS)
    return 1e-6 / clock.period(time, plus, minus, clock.T_SETTLE)


def drift_tables(folder, table, band, fine, vdd, temp):
    """Tables along each ramp: the corner's table scaled by the ring's own change at the locked code.

    A whole table at each end of each ramp would cost four DAC sweeps and 24 transients, so
    the supply and temperature are taken to scale every code alike, which holds over the few
    fine codes and one band that tracking visits.
    """
    from concurrent.futures import ThreadPoolExecutor

    conditions = list(dict.fromkeys([(vdd, temp)] + [(v, temp) for v in SUPPLY_RAMP]
                                    + [(vdd, t) for t in TEMPERATURE_RAMP]))
    with ThreadPoolExecutor(MAX_RUNS) as pool:
        found = list(pool.map(lambda c: code_frequency(folder, band, fine, *c), conditions))
    mhz = dict(zip(conditions, found))
    if not all(np.isfinite(v) and v > 0 for v in found):
        raise ModelError(f"ring frequencies along the ramps are garbled: {mhz}")
    supply = {v: table * mhz[v, temp] / mhz[vdd, temp] for v in set(SUPPLY_RAMP) | {vdd}}
    temperature = {t: table * mhz[vdd, t] / mhz[vdd, temp] for t in set(TEMPERATURE_RAMP) | {temp}}
    return supply, temperature, mhz


# EYE
def eye_width(response):
    """The lane's eye measure on the model's wave for the lane's own stimulus (PRBS7 at +1000 ppm)."""
    from rx.measure import waveform
    from rx.model import tx

    ui = link.UI / (1 + EYE_PPM * 1e-6)
    sent = tx.transmitter(start=EYE_START, ui=ui, swing=SWING, tail_bits=EYE_TAIL_BITS)
    stop = sent.prbs_stop + EYE_TAIL_BITS * ui
    time, wave = link.eye_wave(response, sent.bits, np.array(sent.starts), stop)
    return waveform.eye_width_ui(time, wave, ui, sent.prbs_start, sent.prbs_stop)


# BENCH
def run(folder, corner=None, bits=BITS, ramps=True, report=say, link_runs=True):
    """Measure what the model reads at the corner, run the model and return its figures.

    link_runs False stops after the ring's table and the model's eye, which is all that the lane
    bench trains and compares on: no phase transient, loop acquisition or link runs."""
    if corner is not None:
        os.environ["SIGNOFF_CORNER"] = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = spice.supply(), spice.temperature()
    spice.check_leaves(spice.netlist_text())
    figures = {}

    def keep(name, value):
        figures[name] = value
        report(name, value)

    response, common_mode, load = measure_response(folder / "response")
    keep("sampler_load_ff", load * 1e15)
    keep("ctle_common_mode_v", common_mode)
    keep("step_mv", response.settled * 1e3)

    sampler_figures = measure_sampler(folder / "sampler", common_mode)
    keep("trim_step_mv", sampler_figures["trim_step_mv"])
    keep("offset_mid_mv", sampler_figures["offset_mid_mv"])
    keep("trim_code", sampler_figures["trim_code"])
    keep("residual_offset_mv", abs(sampler_figures["residual_mv"]))
    offsets_mv = [sampler_figures["residual_mv"]] * link.PHASES

    if not link_runs:
        table = ring_table(folder / "ring" / "table")
        eye, crossings = eye_width(response)
        keep("eye_width_ui", eye)
        keep("eye_crossings", crossings)
        figures.update({"table_mhz": table, "offsets_mv": offsets_mv, "response": response})
        return figures

    table, band, fine, phases = measure_ring(folder / "ring")
    ring_mhz = float(table[band, fine])
    keep("band", band)
    keep("fine", fine)
    keep("ring_mhz", ring_mhz)
    spacing = np.diff(np.concatenate([phases, [1e6 / ring_mhz]]))
    keep("spacing_min_ps", float(spacing.min()))
    keep("spacing_max_ps", float(spacing.max()))

    acquire_us, trace = loop.acquire(table)
    keep("acquire_us", acquire_us)
    keep("loop_band", int(trace.band[-1]))
    keep("loop_fine", int(trace.fine[-1]))

    if ramps:
        supply, temperature, mhz = drift_tables(folder / "ring" / "drift", table, band, fine, vdd, temp)
        for (value_v, value_c), value in mhz.items():
            keep(f"ring_{value_v:g}v_{value_c:g}c_mhz", value)
        error, _ = loop.drift_error_ppm(supply, *SUPPLY_RAMP, SUPPLY_RAMP_US)
        keep("supply_ramp_v_per_s", (SUPPLY_RAMP[1] - SUPPLY_RAMP[0]) / SUPPLY_RAMP_US * 1e6)
        keep("drift_supply_ppm", error)
        error, _ = loop.drift_error_ppm(temperature, *TEMPERATURE_RAMP, TEMPERATURE_RAMP_US)
        keep("temperature_ramp_c_per_s", (TEMPERATURE_RAMP[1] - TEMPERATURE_RAMP[0]) / TEMPERATURE_RAMP_US * 1e6)
        keep("drift_temperature_ppm", error)

    offsets_v = np.array(offsets_mv) * 1e-3
    compared, margins = [], []
    for name, ppm in (("plus", PPM), ("minus", -PPM)):
        result = link.simulate(response, ring_mhz, phases, offsets_v, ppm, bit_count=bits, seed=SEED)
        keep(f"errors_{name}_2000ppm", result.errors)
        keep(f"window_flags_{name}", result.flags)
        # positive when the data runs faster than two bits a ring period
        keep(f"offset_{name}_ppm", ((1 + ppm * 1e-6) * 1e3 / (2 * ring_mhz) - 1) * 1e6)
        compared.append(result.bits)
        margins.append(result.margin_ui)
    keep("bits", min(compared))
    keep("margin_ui", min(margins))
    keep("margin_ps", min(margins) * link.UI * 1e12)

    eye, crossings = eye_width(response)
    keep("eye_width_ui", eye)
    keep("eye_crossings", crossings)

    figures.update({"table_mhz": table, "phases_ps": phases, "offsets_mv": offsets_mv, "response": response})
    return figures


# TRAINING PLOT
def training_plot(path, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from rx.model import fll

    acquire_us, trace = loop.acquire(table)
    time = np.asarray(trace.time_us) + fll.BIAS_WAIT_US
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(np.concatenate([[fll.BIAS_WAIT_US], time]), np.concatenate([[trace.ring_mhz[0]], trace.ring_mhz]),
              where="pre", label="ring, loop model")
    axes.axhspan(TARGET_MHZ * (1 - LOCK_PPM * 1e-6), TARGET_MHZ * (1 + LOCK_PPM * 1e-6), color="tab:green",
                 alpha=0.3, label="500 MHz +-600 ppm")
    axes.axvline(acquire_us, color="black", linewidth=0.8)
    axes.annotate(f"{acquire_us:.0f} us", (acquire_us, TARGET_MHZ), textcoords="offset points", xytext=(4, 10))
    axes.set_xlim(0, 700)
    axes.set_xlabel("time from bias_en (us)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"frequency loop from cold, {spice.corner_name()}, measured ring table (model)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    return acquire_us


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.bench.model")
    parser.add_argument("--training-plot", metavar="PNG", help="plot the loop's training from cold and stop")
    parser.add_argument("--ramps", action="store_true",
                        help="also run the loop along the supply and temperature ramps (not in CI)")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="default: signoff's corner, else tt")
    args = parser.parse_args(argv)
    errors = (spice.SimulationError, ModelError, loop.LoopError, link.LinkError, ValueError, RuntimeError, OSError)
    try:
        if args.corner:
            os.environ["SIGNOFF_CORNER"] = args.corner
        folder = run_folder()
        if args.training_plot:
            table, _, _, _ = measure_ring(folder / "ring")
            say("acquire_us", training_plot(args.training_plot, table))
            return 0
        print(f"* model (estimate), corner {spice.corner_name()}: 0.03 UI rms random jitter on the data edges,"
              " channel ISI, no noise, sampler offsets as trimmed without mismatch", flush=True)
        run(folder, ramps=args.ramps)
        say("cpu_s", cpu_seconds())
    except errors as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
