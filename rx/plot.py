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
        "CTLE output at the samplers, tt, schematic lane, PRBS7 at +1000 ppm")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        sys.exit("usage: python3 -m rx.plot eye LANE_RUN_FOLDER OUT.png")
    try:
        lane_eye(sys.argv[2], sys.argv[3])
    except spice.SimulationError as error:
        sys.exit(f"plot: {error}")
