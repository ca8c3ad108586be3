# ------------------------------------------------------------------------------
# transitions.py    decision paths, transition searches, LSB and terr
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from .codes import CODE_MAX, CODE_MIN, ideal_gray


class SearchError(RuntimeError):
    pass


class _Bracketed(Exception):
    def __init__(self, below, above):
        super().__init__()
        self.below, self.above = below, above


# ------------------------------------------------------------------------------
# decision paths
# ------------------------------------------------------------------------------

def deciding_cell(transition):
    """The MUTEX that decides a transition and the grants of the cells above
    it. Adjacent Gray codes differ in exactly that cell's grant."""
    if not CODE_MIN < transition <= CODE_MAX:
        raise ValueError(f"transition {transition} is outside the codes")
    below, above = ideal_gray(transition - 0.5), ideal_gray(transition + 0.5)
    differ = [position for position in range(6) if below[position] != above[position]]
    if len(differ) != 1:
        raise ValueError(f"codes either side of {transition} differ in {len(differ)} grants")
    position = differ[0]
    return 5 - position, tuple(below[:position])


def decided_transition(cell, grants_above):
    """The transition that a cell decides after the given grants of the cells
    above it (q1 of cell 5 first)."""
    grants_above = tuple(int(bit) for bit in grants_above)
    if len(grants_above) != 5 - cell:
        raise ValueError(f"cell {cell} has {5 - cell} cells above it, not {len(grants_above)}")
    reached = [code for code in range(CODE_MIN, CODE_MAX + 1)
               if ideal_gray(code + 0.5)[:len(grants_above)] == grants_above]
    return reached[0] + len(reached) // 2


def residue_slope(grants_above):
    """Slope, +1 or -1, of a cell's input residue t(cb) - t(ca) against dt.
    R starts on trace b, and every grant of trace a swaps the traces."""
    return -1 if sum(int(bit) for bit in grants_above) % 2 else 1


def estimate_from_residue(dt, residue, slope):
    """Transition estimate from one run. The residue is linear in dt with
    slope one and is zero at the transition, less the latch's own offset."""
    return dt - slope * residue


# ------------------------------------------------------------------------------
# bracketed search
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    dt: float
    above: bool             # the deciding latch took the side of the higher code
    final: bool = False     # run to completion with the logic
    code: int = None
    spread: tuple = None    # (time after the later input, latch difference towards above)


@dataclass
class Located:
    point: float
    below: Trial
    above: Trial
    trials: list = field(default_factory=list)


def secant(low, high, limit, low_weight=1.0, high_weight=1.0):
    """Zero of the latch difference between two runs either side, at the
    latest time at which both still grow from their inputs (under the limit).
    The weights scale each run's difference."""
    if low.spread is None or high.spread is None:
        return None
    tau, difference = (np.asarray(array, dtype=float) for array in low.spread)
    other = np.interp(tau, *(np.asarray(array, dtype=float) for array in high.spread),
                      left=np.nan, right=np.nan)
    usable = ((difference < 0) & (other > 0) & (np.abs(difference) < limit) & (np.abs(other) < limit))
    if not np.any(usable):
        return None
    index = np.nonzero(usable)[0][-1]
    low_value, high_value = low_weight * difference[index], high_weight * other[index]
    share = -low_value / (high_value - low_value)
    return low.dt + share * (high.dt - low.dt)


def extrapolate(near, far, limit):
    """Zero of the latch difference beyond two runs that decided the same
    way, the nearer one first, at the latest time at which both still grow
    from their inputs (under the limit). None where the two do not give a
    zero beyond the nearer run."""
    if near.spread is None or far.spread is None or near.above != far.above:
        return None
    tau, difference = (np.asarray(array, dtype=float) for array in near.spread)
    other = np.interp(tau, *(np.asarray(array, dtype=float) for array in far.spread),
                      left=np.nan, right=np.nan)
    sign = 1 if near.above else -1
    usable = ((sign * difference > 0) & (sign * other > sign * difference)
              & (np.abs(difference) < limit) & (np.abs(other) < limit))
    if not np.any(usable):
        return None
    index = np.nonzero(usable)[0][-1]
    return near.dt - difference[index] * (far.dt - near.dt) / (other[index] - difference[index])


def locate(run, estimate, half, max_runs, first_step=None, limit=None, seeds=(), noise=0.0, trust=6):
    """Brackets a transition between two final runs at most 2 half apart,
    one on each side. With a first step, short runs (run(dt, False)) either
    side of the estimate come first, except on a side that a seed run within
    eight steps of the estimate already covers. Short runs narrow the bracket
    whenever the final pair does not straddle the transition: outward to the
    zero that the latch differences of the two nearest runs give, or in
    doubling steps, then by the secant of the latch difference where a limit
    is given, else by bisection. The final pair goes to a secant once the
    bracket is at most trust half widths wide or the secant lies within half
    a width of one of its ends, and to the bracket's middle
    once it is at most 2 half wide. A bracket of two final runs at most 2
    half wide is the result itself. Inside the noise width, where simulated
    decisions flip back and forth, bisection takes over from the secant."""
    if not half > 0 or max_runs < 2:
        raise SearchError(f"half width {half} and {max_runs} runs leave no search")
    trials = list(seeds)
    step = first_step or 4 * half
    overshoot = 2 * half

    def trial(dt, final):
        if len(trials) - len(seeds) >= max_runs:
            raise SearchError(f"no bracket of {2 * half:.4g} within {max_runs} runs from the "
                              f"estimate {estimate:.6g}: "
                              + ", ".join(f"{t.dt:.6g} {'above' if t.above else 'below'}" for t in trials))
        outcome = run(float(dt), final)
        trials.append(outcome)
        return outcome

    def ends():
        """The narrowest pair of neighbouring runs that goes from below to
        above. Numerical noise can make decisions flip more than once, and
        any such flip brackets a transition of the simulated converter. A
        final run outranks a short run at the same point, since the two
        kinds of run can decide apart by a fraction of a picosecond."""
        finals = [t.dt for t in trials if t.final]
        kept = [t for t in trials
                if t.final or not any(abs(dt - t.dt) <= 1e-3 * half for dt in finals)]
        ordered = sorted(kept, key=lambda t: t.dt)
        flips = [(low, high) for low, high in zip(ordered, ordered[1:])
                 if not low.above and high.above and low.dt < high.dt]
        if flips:
            return min(flips, key=lambda pair: pair[1].dt - pair[0].dt)
        if ordered[0].above:
            return None, ordered[0]
        return ordered[-1], None

    def beyond(below, above):
        """A run past the nearest one where every run so far decided the same
        way: past the zero that the latch differences of the two nearest runs
        give, where a limit is given and that zero lies within eight first
        steps, else outward in doubling steps. The run goes beyond the zero
        by a quarter of a width, doubled each time that it falls short again, since
        a bent latch difference leads the extrapolation in from one side."""
        nonlocal step, overshoot
        nearest = below or above
        sign = 1 if above is None else -1
        if limit:
            same = sorted((t for t in trials if t.above == nearest.above and t.spread is not None),
                          key=lambda t: -sign * t.dt)
            if len(same) >= 2 and same[0] is nearest:
                probe = extrapolate(same[0], same[1], limit)
                if probe is not None and 0 < sign * (probe - nearest.dt) <= 8 * (first_step or 4 * half):
                    overshoot *= 2
                    return probe + sign * overshoot / 8
        probe = nearest.dt + sign * step
        step *= 2
        return probe

    def narrow():
        nonlocal step
        weight = {}         # Illinois weights of bracket ends kept twice
        last_side = None    # side of the last run that a secant placed
        while True:
            below, above = ends()
            if below and above and above.dt - below.dt <= 2 * half * (1 + 1e-9):
                if below.final and above.final:
                    raise _Bracketed(below, above)
                return 0.5 * (below.dt + above.dt)
            by_secant = False
            if below is None or above is None:
                probe = beyond(below, above)
            else:
                probe = None
                if limit and above.dt - below.dt > noise:
                    probe = secant(below, above, limit, weight.get(id(below), 1.0), weight.get(id(above), 1.0))
                # A secant within half a width of a bracket end is close
                # enough for the final pair, which then reaches past that end.
                if probe is not None and below.dt <= probe <= above.dt and (
                        above.dt - below.dt <= trust * half or min(probe - below.dt, above.dt - probe) <= half):
                    return probe
                if probe is not None and below.dt < probe < above.dt:
                    by_secant = True
                else:
                    probe = 0.5 * (below.dt + above.dt)
            outcome = trial(probe, False)
            if by_secant:
                # A secant that lands on the same side twice halves the
                # other end's weight, so the far end cannot hold it there.
                if last_side is not None and outcome.above == last_side:
                    kept = below if outcome.above else above
                    weight[id(kept)] = weight.get(id(kept), 1.0) / 2
                last_side = outcome.above
            else:
                last_side = None

    try:
        centre = float(estimate)
        if first_step:
            near = [t for t in seeds if abs(t.dt - centre) <= 8 * first_step]
            if not any(not t.above for t in near):
                trial(centre - first_step, False)
            if not any(t.above for t in near):
                trial(centre + first_step, False)
            centre = narrow()
        while True:
            low, high = trial(centre - half, True), trial(centre + half, True)
            if not low.above and high.above:
                return Located(centre, low, high, trials)
            centre = narrow()
    except _Bracketed as found:
        return Located(0.5 * (found.below.dt + found.above.dt), found.below, found.above, trials)


def confirm(located, transition):
    """The codes of the final pair must be those either side of the transition."""
    codes = (located.below.code, located.above.code)
    if codes != (transition - 1, transition):
        raise SearchError(f"transition {transition} at {located.point:.6g}: codes {codes[0]} and "
                          f"{codes[1]} either side, expected {transition - 1} and {transition}")
    return codes


def confirm_zero(located):
    """The codes of the final pair must change sign across the zero. A code
    next to it may be missing, which is the DNL's concern and not the
    offset's."""
    below, above = located.below.code, located.above.code
    if below is None or above is None or not below < 0 <= above:
        raise SearchError(f"zero at {located.point:.6g}: codes {below} and {above} either side, "
                          "expected a negative code below and a non-negative one above")
    return below, above


def confirm_sign(located):
    """Without codes, the deciding cell's grants of the final pair must lie
    on either side: the lower run below the zero, the upper one above."""
    if located.below.above or not located.above.above:
        raise SearchError(f"zero at {located.point:.6g}: the final pair does not change side")
    return located.below.dt, located.above.dt


# ------------------------------------------------------------------------------
# LSB and transition errors
# ------------------------------------------------------------------------------

def lsb_and_terr(transitions):
    missing = [k for k in (-16, 16) if k not in transitions]
    if missing:
        raise ValueError(f"transition(s) {missing} needed for the LSB")
    lsb = (transitions[16] - transitions[-16]) / 32
    if not lsb > 0:
        raise ValueError(f"LSB {lsb:.4g} is not positive (dt taken as t(S) - t(R)?)")
    terr = {k: t / lsb - k for k, t in sorted(transitions.items())}
    return lsb, terr


def ideal_transition(transition, zero, lsb):
    """Where the ideal converter of the given zero and LSB changes to a code."""
    if not lsb > 0 or not math.isfinite(zero):
        raise ValueError(f"zero {zero} and LSB {lsb} do not define a converter")
    return zero + transition * lsb
