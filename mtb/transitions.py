# ------------------------------------------------------------------------------
# transitions.py    root finder, LSB and transition errors
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq


class RootError(RuntimeError):
    pass


class _OutOfRuns(Exception):
    pass


@dataclass
class Root:
    x: float
    runs: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# root finder
# ------------------------------------------------------------------------------

def find_root(function, low, high, xtol, max_runs):
    if not low < high:
        raise RootError(f"bracket [{low}, {high}] is empty")
    if max_runs < 2:
        raise RootError("at least two runs are needed for the bracket")
    runs = []
    cache = {}

    def evaluate(x):
        x = float(x)
        if x in cache:
            return cache[x]
        if len(runs) >= max_runs:
            raise _OutOfRuns
        value = float(function(x))
        runs.append((x, value))
        if math.isnan(value):
            raise RootError(f"NaN at dt = {x:.6g} (run {len(runs)})")
        cache[x] = value
        return value

    # bracket ends first, so that brentq finds them cached
    f_low = evaluate(low)
    f_high = evaluate(high)
    if f_low == 0:
        return Root(low, runs)
    if f_high == 0:
        return Root(high, runs)
    if (f_low > 0) == (f_high > 0):
        raise RootError(f"no sign change in [{low:.6g}, {high:.6g}]: "
                        f"f = {f_low:.4g} and {f_high:.4g}")

    try:
        x = brentq(evaluate, low, high, xtol=xtol, maxiter=max_runs)
    except _OutOfRuns:
        raise RootError(f"no root to {xtol:.3g} within {max_runs} runs in [{low:.6g}, {high:.6g}], "
                        f"last run at dt = {runs[-1][0]:.6g}") from None
    return Root(float(x), runs)


def confirm(code_at, root, transition, step):
    below = code_at(root - step)
    above = code_at(root + step)
    if (below, above) != (transition - 1, transition):
        raise RootError(f"transition {transition} at {root:.6g}: codes {below} and {above} either "
                        f"side, expected {transition - 1} and {transition}")
    return below, above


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
