# ------------------------------------------------------------------------------
# plot.py    code against interval, with ideal staircase
# ------------------------------------------------------------------------------

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from .codes import ideal_code


def plot_codes(dt_ps, codes, lsb_ps, path, title=None, zero_ps=0.0):
    dt_ps = np.asarray(dt_ps, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if dt_ps.shape != codes.shape or dt_ps.size == 0:
        raise ValueError(f"{dt_ps.size} intervals against {codes.size} codes")

    low = min(dt_ps.min(), zero_ps - 33 * lsb_ps)
    high = max(dt_ps.max(), zero_ps + 33 * lsb_ps)
    grid = np.linspace(low, high, 4001)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.step(grid, ideal_code(grid - zero_ps, lsb_ps), where="post", color="0.6", linewidth=1,
              label=f"ideal, LSB {lsb_ps:.2f} ps")
    axes.plot(dt_ps, codes, "o", markersize=3, color="tab:blue", label="measured")
    axes.set_xlabel("dt = t(R) - t(S) (ps)")
    axes.set_ylabel("code")
    axes.set_ylim(-34, 33)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    if title:
        axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
