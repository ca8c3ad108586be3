# ------------------------------------------------------------------------------
# balance.py    balance point of a latch by secant and grants
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


class BalanceError(RuntimeError):
    pass


@dataclass
class Trial:
    separation: float       # t(b) - t(a) at the sources
    above: bool             # the latch granted trace a
    tau: np.ndarray         # time after the later input
    difference: np.ndarray  # latch difference, positive towards a grant of a


@dataclass
class Balance:
    below: Trial
    above: Trial
    trials: list = field(default_factory=list)

    @property
    def width(self):
        return self.above.separation - self.below.separation

    @property
    def point(self):
        return 0.5 * (self.below.separation + self.above.separation)


def secant(below, above, limit):
    """Separation at which the latch difference is zero, from two runs either
    side, at the latest time at which both still grow from their inputs
    (under the limit). None where no such time exists."""
    other = np.interp(below.tau, above.tau, above.difference, left=np.nan, right=np.nan)
    usable = ((below.difference < 0) & (other > 0)
              & (np.abs(below.difference) < limit) & (np.abs(other) < limit))
    if not np.any(usable):
        return None
    index = np.nonzero(usable)[0][-1]
    low, high = below.difference[index], other[index]
    return below.separation + (-low / (high - low)) * (above.separation - below.separation)


def bracket(trials):
    """The narrowest pair of neighbouring runs from a grant of b to one of
    a, or None where every run granted one side."""
    ordered = sorted(trials, key=lambda trial: trial.separation)
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if not low.above and high.above]
    return min(pairs, key=lambda pair: pair[1].separation - pair[0].separation) if pairs else None


class Search:
    """Brackets a latch's balance between a grant of b and a grant of a at
    most width apart, one run at a time, so that several searches can share
    their runs. The first runs sit a step either side of the estimate, and
    the search steps outward in doubling steps until both sides are seen.
    Where a fallback is given, the search tries it before stepping outward.
    Inside a bracket the next run goes to the secant of the latch
    difference, kept a quarter width inside either end: a latch that is
    balanced to within the simulator's resolution decides by numerical
    noise alone, and a secant that hugs the end nearest the balance would
    then creep towards it by ever smaller steps. Where two runs have not
    halved the bracket, the next one bisects it."""

    def __init__(self, estimate, step, width, max_runs, limit, fallback=None):
        if not (width > 0 and step > 0) or max_runs < 2:
            raise BalanceError(f"step {step}, width {width} and {max_runs} runs leave no search")
        self.estimate, self.step, self.width, self.fallback = estimate, step, width, fallback
        self.max_runs, self.limit = max_runs, limit
        self.trials = []
        self.sizes = {}         # bracket width by the number of runs made

    def found(self):
        """The bracket once it is narrow enough, else None."""
        pair = bracket(self.trials)
        if pair and pair[1].separation - pair[0].separation <= self.width * (1 + 1e-9):
            return Balance(*pair, self.trials)
        return None

    def proposal(self):
        """Separation of the next run, None once the balance is bracketed."""
        if len(self.trials) < 2:
            return self.estimate + (self.step if self.trials else -self.step)
        if self.found():
            return None
        if len(self.trials) >= self.max_runs:
            raise BalanceError(f"no bracket of {self.width:.4g} within {self.max_runs} runs: "
                               + ", ".join(f"{t.separation:.6g} grants {'a' if t.above else 'b'}"
                                           for t in sorted(self.trials, key=lambda t: t.separation)))
        pair = bracket(self.trials)
        if pair is None and self.fallback is not None and all(t.separation != self.fallback for t in self.trials):
            return self.fallback
        if pair is None:
            ordered = sorted(self.trials, key=lambda t: t.separation)
            span = ordered[-1].separation - ordered[0].separation
            return ordered[0].separation - span if ordered[0].above else ordered[-1].separation + span
        below, above = pair
        size = above.separation - below.separation
        self.sizes[len(self.trials)] = size
        earlier = self.sizes.get(len(self.trials) - 2)
        guess = None
        if earlier is None or size <= 0.5 * earlier:
            guess = secant(below, above, self.limit)
        if guess is None:
            guess = 0.5 * (below.separation + above.separation)
        margin = min(0.25 * self.width, 0.25 * size)
        return min(max(guess, below.separation + margin), above.separation - margin)

    def add(self, trial):
        self.trials.append(trial)


def find_balance(run, estimate, step, width, max_runs, limit):
    """One search, run by run."""
    search = Search(estimate, step, width, max_runs, limit)
    while (separation := search.proposal()) is not None:
        search.add(run(float(separation)))
    return search.found()
