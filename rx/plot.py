import sys
from pathlib import Path

import numpy as np

from rx import spice


def eye(lane_folder, path, ui, t_start, t_stop, title):
    """Fold the differential CTLE output of a lane run over two UI and plot it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, columns = spice.read_table(Path(lane_folder) / "lane.txt", 15)
    vdiff = columns[11] - columns[12]
    grid = np.arange(t_start, t_stop, ui / 100)
    wave = np.interp(grid, t, vdiff)
    phase = ((grid - t_start) % (2 * ui)) / ui
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axes.plot(piece_t, piece_v * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, 2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def lane_eye(folder, path):
    """The eye of a lane run, over the PRBS7 block that the lane script sent."""
    from rx.bench import lane

    sent, _ = lane.transmission()
    eye(folder, path, sent.period, sent.prbs_start, sent.prbs_stop,
        "CTLE output at the samplers, tt lane, ring extracted, PRBS7 +1000 ppm")


# TOLERANCE
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
ASSUMED = "0.03 UI rms random jitter and channel ISI, no noise or mismatch"


def _axes(size=(6.0, 3.7)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=size, dpi=72)
    return plt, figure, axes


def _reports(paths):
    from rx.bench import tolerance

    reports = [tolerance.read_report(path) for path in paths]
    if not reports:
        raise tolerance.ToleranceError("no reports given")
    return reports


def _finish(figure, axes, path, title):
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def _bits_text(reports):
    bits = sorted({int(figures["bits_a_point"]) for _, _, _, figures in reports})
    return " and ".join(f"{b:,}" for b in bits) + " bits a point"


def _corners(reports):
    return ", ".join(report[0] for report in reports)


def frequency_plot(path, reports):
    """Errors against frequency offset, one curve a corner."""
    plt, figure, axes = _axes()
    largest = 1.0
    for corner, _, rows, figures in reports:
        # zero errors are drawn on a line of their own below 1
        axes.semilogy(rows[:, 0] / 1e4, np.maximum(rows[:, 1], 0.5), "o-", color=COLOURS.get(corner), markersize=3,
                      label=f"{corner}: no errors from {figures['tolerance_low_ppm'] / 1e4:+.2f} to "
                            f"{figures['tolerance_high_ppm'] / 1e4:+.2f} %")
        largest = max(largest, float(np.max(rows[:, 1])))
    ticks = [0.5] + [10.0 ** k for k in range(int(np.log10(largest)) + 2)]
    axes.set_yticks(ticks, ["0"] + [f"{t:g}" for t in ticks[1:]])
    axes.minorticks_off()
    axes.set_ylim(0.35, ticks[-1])
    axes.set_xlabel("data frequency offset against 1 Gb/s (%, positive is faster)")
    axes.set_ylabel("bit errors")
    _finish(figure, axes, path, f"Frequency-offset tolerance, model (estimate), {_corners(reports)}"
            f"\n{_bits_text(reports)}, {ASSUMED}")


def jitter_plot(path, reports):
    """Sinusoidal jitter at which errors appear against its frequency, one curve a corner."""
    from matplotlib.ticker import FormatStrFormatter, NullFormatter

    plt, figure, axes = _axes()
    for corner, _, rows, _ in reports:
        frequency, found, ceiling = rows[:, 0], rows[:, 1], rows[:, 2]
        none = np.isnan(found)
        colour = COLOURS.get(corner)
        axes.loglog(frequency, np.where(none, ceiling, found), "o-", color=colour, markersize=3, label=corner)
        if np.any(none):
            axes.plot(frequency[none], ceiling[none], "^", color=colour, markersize=7, markerfacecolor="none")
    axes.loglog(reports[0][2][:, 0], reports[0][2][:, 2], ":", color="gray", label="largest tried")
    axes.set_yticks([0.1, 0.2, 0.5, 1, 2, 5, 10])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("sinusoidal jitter at the first error (UI pp)")
    axes.text(0.02, 0.03, "open triangle: no error up to the largest amplitude tried", fontsize=7,
              transform=axes.transAxes)
    _finish(figure, axes, path, f"Sinusoidal jitter tolerance at 0 ppm, model (estimate), {_corners(reports)}"
            f"\n{_bits_text(reports)}, with {ASSUMED}")


def margin_plot(path, reports):
    """Bathtub: error ratio against a shift of every read instant, decisions held."""
    plt, figure, axes = _axes()
    for corner, columns, rows, figures in reports:
        shift = rows[:, 0]
        for name, style in (("plus", "-"), ("minus", "--")):
            bits = figures[f"bits_{name}"]
            early, late = rows[:, columns.index(f"early_{name}")], rows[:, columns.index(f"late_{name}")]
            x = np.concatenate([-shift[::-1], shift])
            y = np.concatenate([early[::-1], late]) / bits
            sign = "+" if name == "plus" else "-"
            axes.semilogy(x, np.maximum(y, 0.5 / bits), style, color=COLOURS.get(corner), linewidth=1,
                          label=f"{corner}, {sign}2000 ppm")
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("every read instant moved by (UI, negative is earlier), decisions held")
    axes.set_ylabel("error ratio (none drawn at 0.5 / bits)")
    _finish(figure, axes, path, f"Sampling margin scan, model (estimate), {_corners(reports)}"
            f"\n{_bits_text(reports)}, {ASSUMED}")


def corner_eyes(path, corners=("tt", "ss", "ff"), folder=None):
    """The model's eye at each corner for the lane's stimulus, on each corner's measured step response."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from rx.bench import tolerance
    from rx.measure import waveform
    from rx.model import link, tx

    ui = link.UI / (1 + EYE_PPM * 1e-6)
    sent = tx.transmitter(start=EYE_START, ui=ui, tail_bits=EYE_TAIL_BITS)
    stop = sent.prbs_stop + EYE_TAIL_BITS * ui
    figure, panels = plt.subplots(1, len(corners), figsize=(7.5, 2.6), dpi=72, sharey=True)
    widths = {}
    for axes, corner in zip(np.atleast_1d(panels), corners):
        source = tolerance.inputs_path(corner) if folder is None else Path(folder) / corner / "inputs.npz"
        inputs = tolerance.Inputs.load(source, corner)
        time, wave = link.eye_wave(inputs.response, sent.bits, np.array(sent.starts), stop)
        width, _ = waveform.eye_width_ui(time, wave, ui, sent.prbs_start, sent.prbs_stop)
        widths[corner] = width
        keep = (time >= sent.prbs_start) & (time < sent.prbs_stop)
        phase = ((time[keep] - sent.prbs_start) % (2 * ui)) / ui
        # one line with a gap at each fold keeps the picture small
        breaks = np.where(np.diff(phase) < 0)[0] + 1
        axes.plot(np.insert(phase, breaks, np.nan), np.insert(wave[keep], breaks, np.nan) * 1e3,
                  color=COLOURS.get(corner), linewidth=0.5)
        axes.set_title(f"{corner}: eye width {width:.3f} UI", fontsize=8)
        axes.set_xlim(0, 2)
        axes.set_xlabel("time (UI)")
        axes.grid(alpha=0.3)
    np.atleast_1d(panels)[0].set_ylabel("outp - outn (mV)")
    figure.suptitle("Eye at the sampler inputs, model on each corner's schematic front-end step response,"
                    " PRBS7 at +1000 ppm", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    return widths


# Same stimulus as the lane bench's eye
EYE_PPM = 1000.0
EYE_START = 6e-9
EYE_TAIL_BITS = 24

USAGE = """usage: python3 -m rx.plot eye LANE_RUN_FOLDER OUT.png
       python3 -m rx.plot frequency|jitter|margin OUT.png REPORT...
       python3 -m rx.plot eyes OUT.png"""


def main(argv):
    plots = {"frequency": frequency_plot, "jitter": jitter_plot, "margin": margin_plot}
    if len(argv) == 3 and argv[0] == "eye":
        lane_eye(argv[1], argv[2])
    elif len(argv) >= 3 and argv[0] in plots:
        plots[argv[0]](argv[1], _reports(argv[2:]))
    elif len(argv) == 2 and argv[0] == "eyes":
        for corner, width in corner_eyes(argv[1]).items():
            print(f"eye_width_{corner}_ui = {width:.4f}")
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    from rx.bench import tolerance
    from rx.measure import waveform

    try:
        main(sys.argv[1:])
    except (spice.SimulationError, tolerance.ToleranceError, waveform.MeasureError, ValueError, OSError) as error:
        sys.exit(f"plot: {error}")
