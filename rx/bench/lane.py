import contextlib
import functools
import math
import os
import sys
from pathlib import Path

import numpy as np

from rx import rtl, spice
from rx.bench import model as model_bench
from rx.bench import reference
from rx.bench import train as training
from rx.measure import compare, waveform
from rx.model import tx

ROOT = spice.ROOT
UI_NOMINAL = 1e-9
PPM = 1000.0
RING_NOMINAL_MHZ = 500.0
PREAMBLE_START = 6e-9
# Eight alternating bits give the window logic its edges and the run of five ones marks the
# start of the PRBS7 block on a waveform. The logic counts a bit only once the group of four
# words holding it and the next word exist, so the tail covers the latency from the pads to d
# and up to one group more: at tt the last 9 tail bits were spare, and a group is 8 bits.
PREAMBLE = (1, 0) * 4 + (1,) * 5
TAIL_BITS = 18
# 0.8 Vppd launched into the matched channel, so the sources swing twice that
SWING = 1.6

# TRANSIENT
# A longer maximum step moves the ring's frequency by thousands of ppm, so it stays at 20 ps.
TRAN_STEP = 20e-12
TRAN_MAX = 20e-12
# With the default vntol of 1 uV the lane took about eight Newton iterations a time point, and
# half as many with 10 uV, which is under 0.5 % of a trim step and moves none of the figures.
OPTIONS = ".option klu vntol=1e-5"
# Wall-clock limit of the lane's transient, at least twice its cost at the slowest corner here
LANE_TIMEOUT = 2400

BAND_BITS, FINE_BITS, TRIM_BITS, SAMPLERS = 4, 9, 6, 10


class LaneError(RuntimeError):
    pass


say = spice.say
check_cells = spice.check_leaves


def run_folder():
    return spice.run_folder("lane")


def parents():
    return "\n".join((ROOT / path).read_text() for path in
                     ("spice/ctle.spice", "spice/rx_clock.spice", "spice/rx_datapath.spice", "spice/rx_lane.spice",
                      "bench/channel.spice"))


# CODES
def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(name, value, width, vdd_node):
    """The codes are static in this bench, so each bit is tied to the supply or to ground."""
    lines = []
    for k, bit in enumerate(bits_of(value, width)):
        lines.append(f"r{name}{k} {name}{k} {vdd_node if bit else 0} 1")
    return lines


def _code(value, width, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise LaneError(f"{what} is not an integer: {value!r}")
    if not 0 <= value < 1 << width:
        raise LaneError(f"{what} {value} is outside 0 to {(1 << width) - 1}")
    return int(value)


def check_codes(codes):
    """Band, fine and ten trims as plain integers, or a LaneError that names the bad one."""
    if not isinstance(codes, dict):
        raise LaneError(f"codes must be a dict with band, fine and trims, got {codes!r}")
    for key in ("band", "fine", "trims"):
        if key not in codes:
            raise LaneError(f"codes have no {key}")
    trims = codes["trims"]
    if isinstance(trims, (str, bytes)) or not hasattr(trims, "__len__") or len(trims) != SAMPLERS:
        raise LaneError(f"trims must hold {SAMPLERS} codes, got {trims!r}")
    return {"band": _code(codes["band"], BAND_BITS, "band"),
            "fine": _code(codes["fine"], FINE_BITS, "fine"),
            "trims": [_code(trim, TRIM_BITS, f"trim {k}") for k, trim in enumerate(trims)]}


def check_eye(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LaneError(f"{what} is not a number: {value!r}")
    if not (math.isfinite(value) and 0 < value <= 1):
        raise LaneError(f"{what} must lie in (0, 1] UI, got {value}")
    return float(value)


# LANE DECK
# The operating point at ff failed gmin and source stepping with rx_term's divider behind its top
# switch and fell to a transient start, so each lane's termination gets a first guess: vcm near
# its run value, the switch's gate low and its drain at vdd. A .nodeset guides only the first
# Newton steps and holds nothing.
TERM_VCM = 1.3


def term_nodesets(path, vdd):
    """.nodeset for the rx_term instance at path (for example xlane.xlane.xterm)."""
    parent = path.rsplit(".", 1)[0]
    return f".nodeset v({parent}.vcm)={TERM_VCM} v({path}.off)=0 v({path}.top)={vdd:g}"


def check_operating_point(log):
    """Fail a lane run whose operating point fell back to ngspice's transient start.

    That start leaves the 100 nF input couplings uncharged, so vcm sits hundreds of mV off its
    value and settles only over milliseconds, and the run's currents are not the lane's."""
    if "transient op started" in log.lower():
        raise LaneError("the operating point failed gmin and source stepping and fell back to a transient start")


def lane_deck(codes, transmitter, stop, vdd, code_lines=None):
    """The lane's deck; code_lines, when given, drive the band and fine bits in place of the static codes."""
    band, fine, trims = codes["band"], codes["fine"], codes["trims"]
    lines = ["rx lane at one corner", spice.header_text(), spice.netlist_text(), parents()]
    lines += ["* SUPPLIES",
              f"vsupply vdd 0 {vdd}",
              f"vcodes code_high 0 {vdd}",
              *reference.source_lines("vdd", "code_high"),
              "* ring enable through a real edge",
              f"ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})",
              "ren en_source en 100",
              "rcal cal_en 0 1",
              "* the bias wait of bring-up has passed",
              "rbias_en bias_en code_high 1",
              "rlane_on lane_on code_high 1"]
    if code_lines is None:
        lines += code_sources("band", band, BAND_BITS, "code_high")
        lines += code_sources("fine", fine, FINE_BITS, "code_high")
    else:
        lines += list(code_lines)
    for k, trim in enumerate(trims):
        for j, bit in enumerate(bits_of(trim, TRIM_BITS)):
            lines.append(f"rtrim{TRIM_BITS * k + j} trim{TRIM_BITS * k + j} {'code_high' if bit else 0} 1")
    lines.append(transmitter)
    # Control commands reject bracketed names, so the bench's own nodes have none.
    band_nodes = " ".join(f"band{k}" for k in range(3, -1, -1))
    fine_nodes = " ".join(f"fine{k}" for k in range(8, -1, -1))
    trim_nodes = " ".join(f"trim{k}" for k in range(59, -1, -1))
    d_nodes = " ".join(f"d{k}" for k in range(9, -1, -1))
    lines += ["* LANE",
              f"xlane padp padn iref {band_nodes} {fine_nodes}\n+ {trim_nodes}\n+ cal_en bias_en en lane_on {d_nodes} clk_r vdd 0 rx_lane",
              "* the RTL's clock input",
              "cclk_load clk_r 0 10f"]
    lines.append(term_nodesets("xlane.xlane.xterm", vdd))
    if OPTIONS:
        lines.append(OPTIONS)
    vectors = ("v(clk_r) " + " ".join(f"v(d{k})" for k in range(10))
               + " v(xlane.xlane.outp) v(xlane.xlane.outn) i(vsupply) i(vcodes)")
    lines += [".control",
              "set wr_singlescale",
              f"save {vectors}",
              f"tran {TRAN_STEP:.4g} {stop:.4g} 0 {TRAN_MAX:.4g}",
              f"wrdata lane.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# TRANSISTOR LANE
def transmission(ppm=PPM):
    """The bench's transmitter, and the time the lane deck stops."""
    ui = UI_NOMINAL / (1 + ppm * 1e-6)
    sent = tx.transmitter(start=PREAMBLE_START, ui=ui, swing=SWING, preamble=PREAMBLE,
                          tail_bits=TAIL_BITS)
    return sent, sent.prbs_stop + TAIL_BITS * ui


def lane(folder, codes, model_eye_ui):
    """Run the transistor lane on the given codes and print its figures; returns them too."""
    codes = check_codes(codes)
    model_eye_ui = check_eye(model_eye_ui, "model eye width")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    check_cells(spice.netlist_text())

    sent, stop = transmission()
    ui = sent.period
    before = os.times()
    check_operating_point(spice.run(lane_deck(codes, sent.text, stop, vdd), folder, "lane", timeout=LANE_TIMEOUT))
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    t, columns = spice.read_table(folder / "lane.txt", 15)
    clock, d, outp, outn, i_supply, i_codes = columns[0], columns[1:11], columns[11], columns[12], columns[13], columns[14]

    ring_mhz = waveform.frequency_mhz(t, clock, vdd / 2, t_start=PREAMBLE_START)
    words = waveform.sample_at_edges(t, clock, d, vdd / 2)
    bits, window_errors = rtl.recover(words)
    result = compare.compare(bits, sent)

    eye, crossings = waveform.eye_width_ui(t, outp - outn, ui, sent.prbs_start, sent.prbs_stop)
    energy = waveform.energy_pj_per_bit(t, i_supply + i_codes, vdd, sent.prbs_start, sent.prbs_stop, 1 / ui)
    simulated_bits = (stop - PREAMBLE_START) / ui
    figures = {
        "band": codes["band"],
        "fine": codes["fine"],
        **{f"trim{k}": trim for k, trim in enumerate(codes["trims"])},
        "errors": result.errors,
        "bits_checked": result.bits_checked,
        "window_flags": window_errors,
        "eye_width_ui": eye,
        "eye_crossings": crossings,
        "model_eye_width_ui": model_eye_ui,
        "eye_agreement_pct": waveform.agreement_pct(model_eye_ui, eye),
        "energy_pj_per_bit": energy,
        "ring_mhz": ring_mhz,
        "ring_error_ppm": abs(waveform.ppm(ring_mhz, RING_NOMINAL_MHZ)),
        # positive when the data runs faster than two bits a ring period
        "offset_ppm": waveform.ppm(1 / ui, 2 * ring_mhz * 1e6),
        "time_points": t.size,
        "simulated_bits": simulated_bits,
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / simulated_bits,
    }
    for name, value in figures.items():
        say(name, value)
    return figures


# CODES FROM THE MODEL AND THE LOGIC
MODEL_FIGURES = ("table_mhz", "offsets_mv", "trim_step_mv", "eye_width_ui")
TRAIN_FIGURES = ("band", "fine", "trims", "cal_fail")


def require(figures, names, source):
    if not isinstance(figures, dict):
        raise LaneError(f"{source} returned {type(figures).__name__}, not a dict of figures")
    missing = [name for name in names if name not in figures or figures[name] is None]
    if missing:
        raise LaneError(f"{source} gave no {', '.join(missing)}")
    return figures


def failed_samplers(cal_fail):
    """Indices of the samplers whose calibration failed, from ten 0/1 flags."""
    flags = list(cal_fail) if isinstance(cal_fail, (list, tuple, np.ndarray)) else []
    if len(flags) != SAMPLERS or any(isinstance(flag, (bool, np.bool_)) or flag not in (0, 1) for flag in flags):
        raise LaneError(f"cal_fail must be {SAMPLERS} flags of 0 or 1, got {cal_fail!r}")
    return [k for k, flag in enumerate(flags) if flag]


def quietly(name, folder, function, *args):
    """Run a step with its printed figures kept in its own log, so that only the lane's reach signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "figures.log"
    with open(log, "w") as stream, contextlib.redirect_stdout(stream):
        try:
            return function(*args)
        except Exception as error:
            raise LaneError(f"{name} failed: {type(error).__name__}: {error} (log {log})") from error


def train_on_model(folder):
    """The model's figures at this corner, then the fll and offset_cal RTL trained on them: (codes, model)."""
    # The lane reads no error count, phase or acquisition time from the model
    model = require(quietly("rx.bench.model.run", folder / "model",
                            functools.partial(model_bench.run, ramps=False, link_runs=False), folder / "model"),
                    MODEL_FIGURES, "rx.bench.model.run")
    trained = require(quietly("rx.bench.train.train", folder / "train", training.train, model["table_mhz"],
                              model["offsets_mv"], model["trim_step_mv"], folder / "train"),
                      TRAIN_FIGURES, "rx.bench.train.train")
    failed = failed_samplers(trained["cal_fail"])
    if failed:
        raise LaneError("offset calibration failed on sampler " + ", ".join(map(str, failed))
                        + ", so bring-up would stop in its error state")
    return check_codes(trained), model


def codes_from_logic(folder):
    """The trained codes and the model's eye width."""
    codes, model = train_on_model(folder)
    return codes, check_eye(model["eye_width_ui"], "rx.bench.model.run eye_width_ui")


# MAIN
def main(bench):
    if bench != "lane":
        raise LaneError(f"unknown bench {bench!r}; the model bench is python3 -m rx.bench.model")
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    codes, model_eye = codes_from_logic(folder)
    lane(folder, codes, model_eye)
    return 0


# BEHAVIOURAL LANE
def behavioural(folder, ppm=PPM, ring_mhz=500.0, phase=0.0):
    """Channel, stand-in CTLE, ideal samplers on ideal phases, then the RTL and the comparison."""
    sent, stop = transmission(ppm)
    lines = ["behavioural rx lane", sent.text, (ROOT / "bench/channel.spice").read_text(),
             (ROOT / "bench/ctle_behavioural.spice").read_text(),
             "vterm vcm 0 1.25", "rtermp padp vcm 50", "rtermn padn vcm 50",
             "xctle padp padn outp outn ctle_behavioural",
             ".control", "set wr_singlescale", f"tran 20p {stop:.4g} 0 20p",
             "wrdata behavioural.txt v(outp) v(outn)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "behavioural", timeout=600)
    t, (outp, outn) = spice.read_table(Path(folder) / "behavioural.txt", 2)

    period = 1e-6 / ring_mhz
    times = np.arange(phase * period / 10, stop - period, period / 10)
    samples = (np.interp(times, t, outp - outn) > 0).astype(int)
    words = [int(sum(int(b) << k for k, b in enumerate(samples[n:n + 10])))
             for n in range(0, len(samples) - 9, 10)]
    bits, flags = rtl.recover(words)
    return compare.compare(bits, sent), flags




if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] != "lane":
        sys.exit("usage: python3 -m rx.bench.lane lane")
    try:
        sys.exit(main(sys.argv[1]))
    except (LaneError, spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"lane: {type(error).__name__}: {error}")
