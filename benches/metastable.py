# ------------------------------------------------------------------------------
# metastable.py    codes next to the sign and LSB-cell decisions
# ------------------------------------------------------------------------------

import math

import numpy as np

from mtb import codes, spice, transitions

from .common import LIMIT, Bench, Conversion, Searches, main

# cell, the transition that it decides, and the cell after it
DECISIONS = [(5, 0, 4), (1, 2, 0), (0, 1, None)]
SEPARATIONS = [1e-12, 0.3e-12, 0.1e-12, 0.03e-12, 0.01e-12]
PROBE_LSB   = 0.1       # the two probes either side of the estimate
FAST_STEP   = 2.5e-12   # largest step at the fast process, see below
REACH       = 2.0       # a run counts when the latch sat within this many times its separation
NEAR        = 0.03e-12  # runs held to that by their resolution time; farther ones by the fitted balance
RETRIES     = 4         # runs again where the latch was not reached, per decision


def balance(bench, cell, k, estimate, lsb):
    """The input interval at which the cell's latch is balanced, from two
    probes on the final runs' deck: by the secant of their latch
    differences, or past both where they decided the same way."""
    slope = transitions.residue_slope(transitions.deciding_cell(k)[1])
    trials = []
    for side in (-1, 1):
        probe = Conversion(bench, estimate + side * PROBE_LSB * lsb, probe=cell)
        trials.append(transitions.Trial(probe.dt, probe.side(cell) == slope, spread=probe.spread(cell, slope)))
    low, high = trials
    limit = LIMIT * bench.vdd
    if not low.above and high.above:
        found = transitions.secant(low, high, limit)
    elif low.above:
        found = transitions.extrapolate(low, high, limit)
    else:
        found = transitions.extrapolate(high, low, limit)
    if found is None:
        raise transitions.SearchError(f"M{cell}: probes at {low.dt:.6g} and {high.dt:.6g} s give no balance")
    return found


def fit(runs, cell, slope):
    """Balance point z, intercept and time constant tau of the latch's
    resolution law t = a - tau ln|dt - z| over runs on both sides of z, by
    least squares, z searched between the nearest runs that decided apart."""
    below = [run.dt for run in runs if run.side(cell) != slope]
    above = [run.dt for run in runs if run.side(cell) == slope]
    if not below or not above or max(below) >= min(above):
        raise transitions.SearchError(f"M{cell}: the runs do not decide in the order of their intervals")
    times = np.array([run.resolution(cell) for run in runs])
    dts = np.array([run.dt for run in runs])

    def residual(z):
        design = np.column_stack([np.ones_like(dts), -np.log(np.abs(dts - z))])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        return float(np.sum((design @ solution - times) ** 2)), solution

    low, high = max(below), min(above)
    for _ in range(3):
        grid = np.linspace(low, high, 41)[1:-1]
        best = min(grid, key=lambda z: residual(z)[0])
        width = (high - low) / 40
        low, high = max(low, best - width), min(high, best + width)
    _, (intercept, tau) = residual(best)
    if not tau > 0:
        raise transitions.SearchError(f"M{cell}: the resolution times give no time constant")
    return float(best), float(intercept), float(tau)


def judge(bench, cell, k, estimate):
    """Final runs either side of the balance point. The runs at 1, 0.3 and
    0.1 ps go either side of the probes' estimate; the fit of their
    resolution times places the runs at 0.03 ps, the fit of all eight those
    at 0.01 ps, and a last fit the point itself.

    A run counts when it decided on its side and, at 0.03 ps and less, its
    resolution time exceeds that of the 1 ps run on its side by at least
    tau ln(1 ps / (REACH s)). At 0.1 and 0.3 ps the law is too coarse for
    that (at ff_cold the 1 ps run already leaves the latch's linear range),
    so those runs count when they lie within a factor REACH of their
    separation from the fitted balance. A run that does not count is run
    again at the latest balance point, within RETRIES runs."""
    slope = transitions.residue_slope(transitions.deciding_cell(k)[1])
    runs = {}

    def convert(side, separation, centre):
        run = Conversion(bench, centre + side * separation)
        runs[side, separation] = run

    for separation in SEPARATIONS[:3]:
        for side in (-1, 1):
            convert(side, separation, estimate)
    for separation in SEPARATIONS[3:]:
        point, _, tau = fit(runs.values(), cell, slope)
        for side in (-1, 1):
            convert(side, separation, point)

    def reached(side, separation):
        extra = runs[side, separation].resolution(cell) - runs[side, SEPARATIONS[0]].resolution(cell)
        return SEPARATIONS[0] * math.exp(-extra / tau)

    def counts(side, separation):
        run = runs[side, separation]
        if run.side(cell) != side * slope:
            return False
        if separation <= NEAR:
            return reached(side, separation) <= REACH * separation
        return separation / REACH <= side * (run.dt - point) <= REACH * separation

    retries = 0
    while True:
        point, _, tau = fit(runs.values(), cell, slope)
        missed = [key for key in runs if key[1] < SEPARATIONS[0] and not counts(*key)]
        if not missed:
            return runs, point, tau, reached, retries
        if retries >= RETRIES:
            side, separation = missed[0]
            raise transitions.SearchError(
                f"M{cell}: the run for {side * separation * 1e12:+.3f} ps reached "
                f"{reached(side, separation) * 1e12:.4f} ps at {runs[side, separation].dt - point:+.4g} s "
                f"from the balance, after {RETRIES} runs again")
        retries += 1
        convert(*missed[0], point)


def main_bench():
    # The fast corner's edges are sharp enough that at a 5 ps or 3.5 ps
    # largest step the solver still picks its steps from them, and M1's
    # residue moved in jumps of up to 0.1 ps between runs 0.01 ps apart.
    bench = Bench("metastable")
    if bench.signoff.process == "ff":
        bench.step = FAST_STEP
    searches = Searches(bench)
    searches.estimate_all([-16, 16, 0])

    # This bench's own LSB, from the +-16 transitions estimated by the
    # residue at cell 4's inputs; the converter bench locates and confirms
    # them.
    lsb = (searches.estimate[16] - searches.estimate[-16]) / 32
    if not lsb > 0:
        raise ValueError(f"LSB {lsb:.4g} is not positive")

    zero = None
    for cell, k, after in DECISIONS:
        estimate = searches.estimate[0] if zero is None else zero + k * lsb
        runs, point, tau, reached, retries = judge(bench, cell, k, balance(bench, cell, k, estimate, lsb))
        if k == 0:
            zero = point
        ideal = transitions.ideal_transition(k, zero, lsb)

        lines = []
        for (side, separation), run in sorted(runs.items(), key=lambda item: item[1].dt):
            code = run.code()
            spice.print_figure("code_error_lsb", code - codes.metastable_ideal_code(run.dt, ideal, k))
            spice.print_figure("reach_ratio", reached(side, separation) / separation)
            shift = ""
            if after is not None:
                # the residue at the next latch, less what the interval
                # itself moved it by against the 1 ps run on this side
                reference = runs[side, SEPARATIONS[0]]
                grants = tuple(1 if run.side(cell) > 0 else 0 for cell in range(5, after, -1))
                expected = transitions.residue_slope(grants) * (run.dt - reference.dt)
                moved = run.residue(after) - reference.residue(after) - expected
                shift = f", residue at M{after} {moved * 1e12:+.3f} ps off the 1 ps run's"
            lines.append(f"{side * separation * 1e12:+.2f} ps: code {code}, reached "
                         f"{reached(side, separation) * 1e12:.4f} ps, resolved in "
                         f"{run.resolution(cell) * 1e12:.1f} ps{shift}")
        if k != 0:
            spice.print_figure("decision_error_lsb", (point - ideal) / lsb)
        print(f"M{cell}: balance {point * 1e12:.4f} ps, ideal transition {ideal * 1e12:.3f} ps, tau "
              f"{tau * 1e12:.1f} ps, {retries} runs again\n  " + "\n  ".join(lines), flush=True)

    spice.print_figure("lsb_ps", lsb * 1e12)
    print(f"{bench.runs} runs", flush=True)


if __name__ == "__main__":
    main(main_bench)
