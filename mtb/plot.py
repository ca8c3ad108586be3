# ------------------------------------------------------------------------------
# plot.py    code against interval, with ideal staircase
# ------------------------------------------------------------------------------

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from .codes import ideal_code
from .curves import quiet_after_fall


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


# ------------------------------------------------------------------------------
# datasheet curves
# ------------------------------------------------------------------------------

CORNER_COLOURS = {"tt": "tab:green", "ss_hot": "tab:orange", "ss_cold": "tab:purple", "ff_cold": "tab:blue"}
RANGE_LSB = 40      # points farther from the zero lie past the range and are not drawn


def _save(figure, path, title):
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_code_corners(sweeps, path, title=None):
    """Codes against interval at each corner, over that corner's own ideal
    staircase, with the codes that miss the bench's ideal marked."""
    if not sweeps or len(sweeps) > 4:
        raise ValueError(f"{len(sweeps)} sweeps for four panels")
    reach = max(1000, 34 * max(sweep.lsb_ps for sweep in sweeps.values()))
    figure, grid = plt.subplots(2, 2, figsize=(8, 6), sharey=True)
    for axes, (corner, sweep) in zip(grid.flat, sweeps.items()):
        shown = np.abs(sweep.dt_ps - sweep.zero_ps) < RANGE_LSB * sweep.lsb_ps
        missed = sweep.code != sweep.ideal
        low, high = sweep.zero_ps - 33 * sweep.lsb_ps, sweep.zero_ps + 33 * sweep.lsb_ps
        staircase = np.linspace(low, high, 4001)

        axes.step(staircase, ideal_code(staircase - sweep.zero_ps, sweep.lsb_ps), where="post",
                  color="0.6", linewidth=1, label=f"ideal, LSB {sweep.lsb_ps:.2f} ps")
        exact = shown & ~missed
        axes.plot(sweep.dt_ps[exact], sweep.code[exact], "o", markersize=3,
                  color=CORNER_COLOURS.get(corner, "tab:blue"), label="exact")
        if np.any(shown & missed):
            axes.plot(sweep.dt_ps[shown & missed], sweep.code[shown & missed], "s", markersize=4,
                      color="tab:red", label="missed")
        axes.set_title(f"{corner}: {np.count_nonzero(missed)} of {sweep.code.size} codes missed, "
                       f"{np.count_nonzero(~shown)} past the range not drawn", fontsize=8)
        axes.set_xlim(-reach, reach)
        axes.set_ylim(-34, 33)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper left", fontsize=7)
    for axes in grid[-1]:
        axes.set_xlabel("dt = t(R) - t(S) (ps)")
    for axes in grid[:, 0]:
        axes.set_ylabel("code")
    return _save(figure, path, title)


def plot_linearity(models, path, inl_limit, dnl_limit, dnl_stretch=None, title=None):
    """INL at every transition and DNL of every code, one line a corner."""
    if not models:
        raise ValueError("no model results")
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, model in models.items():
        colour = CORNER_COLOURS.get(corner)
        inl_axes.plot(model.k, model.inl_lsb, ".-", color=colour, linewidth=0.8, markersize=3, label=corner)
        dnl_axes.plot(model.k[:-1], model.dnl_lsb, ".-", color=colour, linewidth=0.8, markersize=3, label=corner)

    # a corner past its limit widens the axis rather than leave the plot
    largest = {"INL (LSB)": max(np.max(np.abs(model.inl_lsb)) for model in models.values()),
               "DNL (LSB)": max(np.max(np.abs(model.dnl_lsb)) for model in models.values())}
    for axes, limit, label in ((inl_axes, inl_limit, "INL (LSB)"), (dnl_axes, dnl_limit, "DNL (LSB)")):
        for side in (-limit, limit):
            axes.axhline(side, color="tab:red", linewidth=0.8, linestyle="--")
        span = max(1.2 * limit, 1.1 * largest[label])
        axes.set_ylim(-span, span)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
    if dnl_stretch is not None:
        for side in (-dnl_stretch, dnl_stretch):
            dnl_axes.axhline(side, color="tab:red", linewidth=0.6, linestyle=":")
    inl_axes.set_title("INL at transition k", fontsize=9)
    dnl_axes.set_title("DNL of code k (the code from transition k to k + 1)", fontsize=9)
    inl_axes.legend(loc="upper left", fontsize=7, ncol=4)
    dnl_axes.set_xlabel("k")
    dnl_axes.set_xlim(-32, 32)
    return _save(figure, path, title)


def plot_corner_figures(lsb_ps, array_lsb_ps, conversion_ns, lsb_limits, path, title=None):
    """The converter's LSB, the array's own 16 LSB line over 16 and the
    conversion time at each corner."""
    corners = list(lsb_ps)
    if not corners:
        raise ValueError("no corners")
    place = {corner: index for index, corner in enumerate(corners)}
    figure, (lsb_axes, time_axes) = plt.subplots(1, 2, figsize=(8, 3.2))

    lsb_axes.plot(range(len(corners)), [lsb_ps[corner] for corner in corners], "o", color="tab:blue",
                  label="converter")
    for corner, value in lsb_ps.items():
        lsb_axes.annotate(f"{value:.2f}", (place[corner], value), textcoords="offset points",
                          xytext=(6, -3), fontsize=7)
    shared = [corner for corner in array_lsb_ps if corner in place]
    lsb_axes.plot([place[corner] for corner in shared], [array_lsb_ps[corner] for corner in shared], "x",
                  color="tab:orange", label="16 LSB line alone")
    for number, limit in enumerate(lsb_limits):
        lsb_axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--",
                         label="limits" if number == 0 else None)
    lsb_axes.set_ylim(0, max(1.15 * max(lsb_limits), 1.1 * max([*lsb_ps.values(), *array_lsb_ps.values()])))
    lsb_axes.set_ylabel("LSB (ps)")
    lsb_axes.legend(loc="lower right", fontsize=7)

    time_axes.bar(range(len(corners)), [conversion_ns[corner] for corner in corners], color="0.6", width=0.5)
    for corner in corners:
        time_axes.annotate(f"{conversion_ns[corner]:.2f}", (place[corner], conversion_ns[corner]),
                           textcoords="offset points", xytext=(0, 2), ha="center", fontsize=7)
    time_axes.set_ylabel("first input edge to completion (ns)")

    for axes in (lsb_axes, time_axes):
        axes.set_xticks(range(len(corners)), corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.grid(True, axis="y", linewidth=0.3)
    return _save(figure, path, title)


def plot_energy(cycles, path, title=None):
    """Supply current and the energy drawn over each conversion cycle,
    from the cycle's first input edge."""
    if not cycles:
        raise ValueError("no cycles")
    figure, (current_axes, energy_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for number, cycle in enumerate(cycles):
        rising = float(np.interp(cycle.later_fall, cycle.time, cycle.energy))
        label = (f"dt {cycle.dt * 1e12:+.0f} ps: {cycle.total * 1e12:.2f} pJ, {rising * 1e12:.2f} before "
                 f"the fall, quiet {quiet_after_fall(cycle) * 1e9:.1f} ns after it"
                 + (" (from idle)" if number == 0 else ""))
        line, = current_axes.plot(cycle.time * 1e9, cycle.current * 1e3, linewidth=0.6, antialiased=False)
        energy_axes.plot(cycle.time * 1e9, cycle.energy * 1e12, linewidth=1, color=line.get_color(), label=label)
        for axes in (current_axes, energy_axes):
            axes.axvline(cycle.later_fall * 1e9, color=line.get_color(), linewidth=0.6, linestyle=":")
    for axes in (current_axes, energy_axes):
        axes.grid(True, linewidth=0.3)
    current_axes.set_ylabel("supply current (mA)")
    energy_axes.set_ylabel("energy drawn (pJ)")
    energy_axes.set_ylim(bottom=-0.1)
    energy_axes.set_xlabel("time from the cycle's first input edge (ns); dotted: later falling input edge")
    energy_axes.legend(loc="lower right", fontsize=7)
    return _save(figure, path, title)
