# ------------------------------------------------------------------------------
# test_balance.py    latch balance search
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mtb.balance import Balance, BalanceError, Search, Trial, bracket, find_balance, secant

TAU = np.linspace(0, 1e-9, 201)
LIMIT = 0.3


def latch(balance, gain=2e10, tau=50e-12, exact=1e-18, side=True):
    """A latch whose difference grows as exp(t / tau) from the separation
    past its balance, clipped at 0.6 V. Within exact of the balance it
    decides for side alone, from a seed of that size, as a simulated latch
    does once its inputs are closer than the simulator resolves."""
    runs = []

    def run(separation):
        runs.append(separation)
        seed = separation - balance
        if abs(seed) < exact:
            seed = exact if side else -exact
        difference = np.clip(gain * seed * np.exp(TAU / tau), -0.6, 0.6)
        return Trial(separation, seed > 0, TAU, difference)

    return run, runs


def test_secant_known_answer():
    # the differences at the last common time below the limit are -0.1 and
    # +0.3, so the zero lies a quarter of the way up
    below = Trial(-1e-12, False, TAU, -0.1 * np.ones_like(TAU))
    above = Trial(1e-12, True, TAU, 0.3 * np.ones_like(TAU) - 1e-6)
    assert secant(below, above, 0.5) == pytest.approx(-0.5e-12, abs=1e-17)
    assert secant(below, above, 0.05) is None


def test_bracket_takes_the_narrowest_flip():
    runs = [Trial(separation, above, TAU, TAU) for separation, above in
            [(0.0, False), (3.0, True), (1.0, True), (0.5, False), (2.0, False)]]
    low, high = bracket(runs)
    assert (low.separation, high.separation) == (0.5, 1.0)
    assert bracket([Trial(1.0, True, TAU, TAU), Trial(2.0, True, TAU, TAU)]) is None


@pytest.mark.parametrize("where", [0.037e-12, -0.42e-12, 5.5e-12, -7.3e-12])
def test_balance_found_within_the_width(where):
    run, runs = latch(where)
    found = find_balance(run, 0.0, 1e-12, 0.05e-12, 14, LIMIT)
    assert isinstance(found, Balance)
    assert found.below.separation - 1e-18 <= where <= found.above.separation + 1e-18
    assert found.width <= 0.05e-12 * (1 + 1e-9)
    assert len(runs) == len(found.trials) <= 9


def test_secant_needs_few_runs_near_the_estimate():
    run, runs = latch(0.037e-12)
    find_balance(run, 0.0, 1e-12, 0.05e-12, 14, LIMIT)
    assert len(runs) <= 5


@pytest.mark.parametrize("side", [True, False])
def test_numerically_balanced_latch_ends(side):
    # a latch balanced at exactly 0 grants one side for every run closer
    # than the simulator resolves, and the search must still end
    run, runs = latch(0.0, exact=1e-18, side=side)
    found = find_balance(run, 0.0, 1e-12, 0.05e-12, 14, LIMIT)
    assert found.width <= 0.05e-12 * (1 + 1e-9)
    assert found.below.separation <= 1e-18 and found.above.separation >= -1e-18
    assert len(runs) <= 6


def test_run_count_is_a_limit():
    run, _ = latch(40e-12)
    with pytest.raises(BalanceError, match="within 4 runs"):
        find_balance(run, 0.0, 1e-12, 0.05e-12, 4, LIMIT)


def test_no_search_without_width_or_runs():
    run, _ = latch(0.0)
    with pytest.raises(BalanceError):
        find_balance(run, 0.0, 1e-12, 0.0, 14, LIMIT)
    with pytest.raises(BalanceError):
        find_balance(run, 0.0, 1e-12, 0.05e-12, 1, LIMIT)


def test_searches_share_runs_in_step():
    # two latches, one deck: each round runs both proposals at once
    runs = {"5": latch(0.037e-12)[0], "0": latch(-0.42e-12)[0]}
    searches = {key: Search(0.0, 1e-12, 0.05e-12, 14, LIMIT) for key in runs}
    rounds = 0
    while True:
        wanted = {key: search.proposal() for key, search in searches.items()}
        assert wanted == {key: search.proposal() for key, search in searches.items()}
        if all(value is None for value in wanted.values()):
            break
        rounds += 1
        for key, separation in wanted.items():
            if separation is not None:
                searches[key].add(runs[key](separation))
    assert rounds <= 5
    assert searches["5"].found().below.separation - 1e-18 <= 0.037e-12 <= searches["5"].found().above.separation + 1e-18
    assert searches["0"].found().width <= 0.05e-12 * (1 + 1e-9)


def test_fallback_is_tried_before_stepping_out():
    # a latch whose balance sits far from the estimate: the first pair
    # grants b, the fallback grants a, and the secant closes in
    run, runs = latch(22.6e-12)
    search = Search(-22.6e-12, 0.025e-12, 0.05e-12, 8, LIMIT, fallback=30e-12)
    while (separation := search.proposal()) is not None:
        search.add(run(separation))
    assert runs[2] == 30e-12
    assert search.found().width <= 0.05e-12 * (1 + 1e-9) and len(runs) <= 8
    # without it the doubling steps spend the runs
    run, _ = latch(22.6e-12)
    with pytest.raises(BalanceError):
        find_balance(run, -22.6e-12, 0.025e-12, 0.05e-12, 8, LIMIT)
