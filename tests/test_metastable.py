# ------------------------------------------------------------------------------
# test_metastable.py    the latch's resolution law fitted to its runs
# ------------------------------------------------------------------------------

import math

import pytest

from benches import metastable
from mtb.transitions import SearchError


class Run:
    """A conversion as the fit sees it: its interval, the grant of the cell
    and the time that the cell took to resolve."""

    def __init__(self, dt, grant, resolution):
        self.dt, self.grant, self.time = dt, grant, resolution

    def side(self, cell):
        return self.grant

    def resolution(self, cell):
        return self.time


def runs(balance, tau, slope, intercept=300e-12, separations=metastable.SEPARATIONS):
    found = []
    for separation in separations:
        for side in (-1, 1):
            dt = balance + side * separation
            found.append(Run(dt, slope * side, intercept - tau * math.log(separation / 1e-12)))
    return found


@pytest.mark.parametrize("balance, tau, slope", [(1.234e-12, 30e-12, 1), (-40.5e-12, 68e-12, -1)])
def test_fit_recovers_the_law(balance, tau, slope):
    point, intercept, found_tau = metastable.fit(runs(balance, tau, slope), 5, slope)
    assert point == pytest.approx(balance, abs=2e-16)
    assert found_tau == pytest.approx(tau, rel=1e-3)
    # the law takes |dt - z| in seconds
    assert intercept == pytest.approx(300e-12 + tau * math.log(1e-12), rel=1e-3)


def test_fit_from_the_far_runs_places_the_near_ones():
    """Six runs at 1, 0.3 and 0.1 ps either side put the balance within a
    small share of 0.01 ps, as the bench needs before its 0.01 ps runs."""
    point, _, _ = metastable.fit(runs(7e-12, 40e-12, 1, separations=metastable.SEPARATIONS[:3]), 1, 1)
    assert abs(point - 7e-12) < 0.001e-12


def test_fit_tells_a_wrong_slope():
    with pytest.raises(SearchError, match="order"):
        metastable.fit(runs(0.0, 30e-12, 1), 0, -1)


def test_fit_needs_both_sides():
    one_side = [run for run in runs(0.0, 30e-12, 1) if run.dt > 0]
    with pytest.raises(SearchError):
        metastable.fit(one_side, 0, 1)
