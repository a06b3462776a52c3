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
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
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


if __name__ == "__main__":
    folder, out, ui, start, stop = sys.argv[1:6]
    eye(folder, out, float(ui), float(start), float(stop), " ".join(sys.argv[6:]))
