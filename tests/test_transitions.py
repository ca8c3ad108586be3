# ------------------------------------------------------------------------------
# test_transitions.py    decision paths, searches, LSB and terr
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mtb.codes import gray_to_code, ideal_gray
from mtb.transitions import (SearchError, Trial, confirm, confirm_sign, confirm_zero, decided_transition,
                             deciding_cell, estimate_from_residue, extrapolate, ideal_transition, locate,
                             lsb_and_terr, residue_slope, secant)


# ------------------------------------------------------------------------------
# decision paths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("k, cell, above", [
    (0,   5, ()),
    (16,  4, (1,)),
    (-16, 4, (0,)),
    (8,   3, (1, 1)),
    (-8,  3, (0, 1)),
    (2,   1, (1, 1, 0, 0)),
    (1,   0, (1, 1, 0, 0, 0)),
])
def test_deciding_cell_known(k, cell, above):
    assert deciding_cell(k) == (cell, above)


def test_every_transition_round_trips():
    for k in range(-31, 32):
        cell, above = deciding_cell(k)
        assert decided_transition(cell, above) == k
        assert gray_to_code(ideal_gray(k - 0.5)) == k - 1
        assert gray_to_code(ideal_gray(k + 0.5)) == k


def test_deciding_cell_outside_codes():
    with pytest.raises(ValueError):
        deciding_cell(-32)
    with pytest.raises(ValueError):
        deciding_cell(32)


def residues(dt):
    """Ideal edges through the converter: input residues of every cell and
    its grant. S enters trace a at 0 and R trace b at dt, in LSB."""
    trace_a, trace_b = 0.0, float(dt)
    found = []
    for cell in range(5, -1, -1):
        residue = trace_b - trace_a
        grant = 1 if residue > 0 else 0
        found.append((cell, residue, grant))
        if cell:
            line = 1 << (cell - 1)
            earlier, later = (trace_a, trace_b) if grant else (trace_b, trace_a)
            trace_a, trace_b = later, earlier + line
    return found


@pytest.mark.parametrize("dt", [0.37, -0.41, 5.3, -12.8, 17.2, -23.6, 30.9])
def test_residue_gives_transitions(dt):
    grants = []
    for cell, residue, grant in residues(dt):
        k = decided_transition(cell, tuple(grants))
        assert estimate_from_residue(dt, residue, residue_slope(tuple(grants))) == pytest.approx(k)
        grants.append(grant)


def test_residue_slope_sign():
    assert residue_slope(()) == 1
    assert residue_slope((1,)) == -1
    assert residue_slope((1, 1)) == 1
    assert residue_slope((0, 1, 0)) == -1
    # a swapped slope puts the +16 estimate on the wrong side of zero
    _, residue, _ = residues(3.0)[1]
    assert estimate_from_residue(3.0, residue, 1) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
# searches on a model latch
# ------------------------------------------------------------------------------

TAU = np.linspace(0.0, 200e-12, 201)


def model(point, k=5, gain=3e10, bend=0.0, calls=None):
    """A latch that decides at point, with a difference that grows from the
    separation (bent by a share of it per ps) and saturates at 1.2 V."""

    def run(dt, final):
        if calls is not None:
            calls.append((dt, final))
        above = dt >= point
        separation = (dt - point) * (1 + bend * (dt - point) / 1e-12)
        spread = np.clip(gain * separation * np.exp(TAU / 20e-12), -1.2, 1.2)
        return Trial(dt, above, final, (k if above else k - 1) if final else None, (TAU, spread))
    return run


def test_estimate_inside_takes_two_runs():
    calls = []
    found = locate(model(1.00e-12, calls=calls), 1.2e-12, 0.5e-12, 8)
    assert [final for _, final in calls] == [True, True]
    assert found.below.dt < 1.0e-12 <= found.above.dt
    assert found.above.dt - found.below.dt == pytest.approx(1.0e-12)
    assert confirm(found, 5) == (4, 5)


@pytest.mark.parametrize("truth", [0.7e-12, -0.9e-12])
def test_secant_from_probes(truth):
    calls = []
    found = locate(model(truth, calls=calls), 0.0, 0.5e-12, 8, first_step=1.5e-12, limit=0.3)
    assert found.below.dt < truth <= found.above.dt
    assert abs(found.point - truth) < 0.02e-12
    assert [final for _, final in calls] == [False, False, True, True]


@pytest.mark.parametrize("truth", [3.1e-12, -2.7e-12])
def test_wide_probes_take_a_short_run_at_the_secant(truth):
    calls = []
    found = locate(model(truth, bend=0.05, calls=calls), 0.0, 0.5e-12, 8, first_step=4e-12, limit=0.3)
    assert found.below.dt < truth <= found.above.dt
    finals = [final for _, final in calls]
    assert finals[:3] == [False] * 3 and finals[-2:] == [True, True] and len(finals) <= 7
    assert calls[2][0] == pytest.approx(truth, abs=0.5e-12)


@pytest.mark.parametrize("truth", [3.1e-12, -2.7e-12])
def test_bisection_without_limit(truth):
    found = locate(model(truth), 0.0, 0.5e-12, 12, first_step=1e-12)
    assert found.below.dt < truth <= found.above.dt
    assert found.above.dt - found.below.dt <= 1.0e-12 * (1 + 1e-9)


def test_fine_decision_point():
    found = locate(model(0.123456e-12), 0.0, 0.01e-12, 10, first_step=2e-12, limit=0.3)
    assert found.below.dt < 0.123456e-12 <= found.above.dt
    assert found.above.dt - found.below.dt == pytest.approx(0.02e-12)


def test_seed_replaces_a_probe():
    calls = []
    seed = model(1.7e-12)(2.5e-12, False)
    found = locate(model(1.7e-12, calls=calls), 1.5e-12, 0.5e-12, 8, first_step=2e-12, limit=0.3, seeds=[seed])
    assert found.below.dt < 1.7e-12 <= found.above.dt
    assert len(calls) == 3 and calls[0] == (pytest.approx(-0.5e-12), False)


def test_run_limit():
    with pytest.raises(SearchError, match="within 3 runs"):
        locate(model(50e-12), 0.0, 0.5e-12, 3)


def test_falling_decisions_fail():
    def run(dt, final):
        return Trial(dt, dt < 0, final, 0 if final else None)
    with pytest.raises(SearchError, match="within 10 runs"):
        locate(run, 0.0, 0.5e-12, 10, first_step=1e-12)


def test_noisy_decisions_find_a_flip():
    """Sides that flip back and forth near the transition, as numerical
    noise makes them, still give a bracket of one flip."""
    def run(dt, final):
        x = dt * 1e12
        above = x >= 0.3 or -0.4 <= x < -0.1
        return Trial(dt, above, final, (5 if above else 4) if final else None)
    found = locate(run, 0.0, 0.01e-12, 14, first_step=1e-12)
    assert not found.below.above and found.above.above
    assert found.above.dt - found.below.dt == pytest.approx(0.02e-12)
    assert min(abs(found.point * 1e12 - edge) for edge in (0.3, -0.4, -0.1)) < 0.011


def test_confirm_rejects_wrong_codes():
    found = locate(model(1e-12, k=9), 1e-12, 0.5e-12, 8)
    with pytest.raises(SearchError, match="expected 7 and 8"):
        confirm(found, 8)


@pytest.mark.parametrize("truth", [4.6e-12, -5.3e-12])
def test_probes_on_one_side_extrapolate(truth):
    """Both probes on one side of a linear latch: the third run goes just
    past the zero of their latch differences, not one doubling step out."""
    calls = []
    found = locate(model(truth, calls=calls), 0.0, 0.5e-12, 8, first_step=1e-12, limit=0.3)
    assert found.below.dt < truth <= found.above.dt
    assert [final for _, final in calls] == [False, False, False, True, True]
    assert calls[2][0] == pytest.approx(truth + math.copysign(0.25e-12, truth), abs=0.01e-12)


def test_extrapolate_known_zero_and_sides():
    run = model(2e-12)
    assert extrapolate(run(1e-12, False), run(0.0, False), 0.3) == pytest.approx(2e-12, abs=1e-16)
    assert extrapolate(run(3e-12, False), run(4e-12, False), 0.3) == pytest.approx(2e-12, abs=1e-16)
    # runs on both sides, or the far run nearer the zero, give none
    assert extrapolate(run(1e-12, False), run(3e-12, False), 0.3) is None
    assert extrapolate(run(0.0, False), run(1e-12, False), 0.3) is None


def test_secant_needs_both_sides():
    run = model(0.0)
    assert secant(run(-1e-12, False), run(2e-12, False), 0.3) == pytest.approx(0.0, abs=1e-16)
    assert secant(run(1e-12, False), run(2e-12, False), 0.3) is None


# ------------------------------------------------------------------------------
# LSB and transition errors
# ------------------------------------------------------------------------------

def test_lsb_and_terr_known_times():
    lsb = 25.0
    transitions = {-16: -16 * lsb + 5.0, -8: -8 * lsb + 2.5, 0: 2.5, 8: 8 * lsb - 5.0,
                   16: 16 * lsb + 5.0}
    fitted, terr = lsb_and_terr(transitions)
    assert fitted == pytest.approx(25.0)
    assert terr[0] == pytest.approx(0.1)
    assert terr[8] == pytest.approx(-0.2)
    assert terr[-16] == pytest.approx(0.2)
    assert terr[16] == pytest.approx(0.2)


def test_lsb_removes_gain_keeps_offset():
    transitions = {k: 2.0 * (k * 21.0) + 4.2 for k in (-16, -8, 0, 8, 16)}
    lsb, terr = lsb_and_terr(transitions)
    assert lsb == pytest.approx(42.0)
    assert all(value == pytest.approx(0.1) for value in terr.values())


def test_lsb_swapped_edges_fail():
    with pytest.raises(ValueError, match="not positive"):
        lsb_and_terr({-16: 400.0, 16: -400.0})


def test_lsb_needs_major_carries():
    with pytest.raises(ValueError, match="needed"):
        lsb_and_terr({-8: -200.0, 8: 200.0})


def test_ideal_transition():
    assert ideal_transition(2, 3.0, 20.0) == 43.0
    assert ideal_transition(-1, 3.0, 20.0) == -17.0
    with pytest.raises(ValueError):
        ideal_transition(1, 0.0, -20.0)
    with pytest.raises(ValueError):
        ideal_transition(1, math.nan, 20.0)


@pytest.mark.parametrize("truth, bend", [(-2.7e-12, 0.3), (0.4e-12, -0.3)])
def test_bent_latch_converges(truth, bend):
    """A latch whose difference is not linear in the separation holds a
    plain secant on one side. The search must still close on 0.02 ps."""
    found = locate(model(truth, bend=bend), 0.0, 0.01e-12, 12, first_step=1e-12, limit=0.3)
    assert found.below.dt < truth <= found.above.dt
    assert found.above.dt - found.below.dt == pytest.approx(0.02e-12)


def test_final_runs_close_the_search():
    """When every run is a final one, a bracket of two of them 2 half wide
    or less ends the search without another pair."""
    calls = []
    run = model(0.3e-12, calls=calls)

    def final_run(dt, final):
        return run(dt, True)
    found = locate(final_run, 0.0, 0.01e-12, 14, first_step=1e-12, limit=0.3, noise=0.5e-12)
    assert found.below.final and found.above.final
    assert found.above.dt - found.below.dt <= 0.02e-12 * (1 + 1e-9)
    assert found.below.dt < 0.3e-12 <= found.above.dt
    assert len(calls) <= 12


def test_zero_needs_a_sign_change():
    found = locate(model(0.2e-12, k=0), 0.0, 0.5e-12, 8)
    assert confirm_zero(found) == (-1, 0)
    found.below.code = -2
    assert confirm_zero(found) == (-2, 0)
    found.below.code, found.above.code = 31, -32
    with pytest.raises(SearchError, match="negative"):
        confirm_zero(found)


def test_sign_without_codes_needs_the_sides_in_order():
    found = locate(model(0.2e-12, k=0), 0.0, 0.5e-12, 8)
    assert confirm_sign(found) == (found.below.dt, found.above.dt)
    found.below, found.above = found.above, found.below
    with pytest.raises(SearchError, match="side"):
        confirm_sign(found)



def test_final_run_outranks_a_short_run_at_the_same_point():
    # Short runs see the transition at 117.5 ps, final runs at 116.9 ps, as
    # at ff_hot where the two kinds of run differ by about 0.5 ps. The final
    # run above at 117.175 ps must turn the search down, not up.
    def run(dt, final):
        above = dt > (116.9e-12 if final else 117.5e-12)
        return Trial(dt, above, final, (8 if above else 7) if final else None)
    located = locate(run, 116.44e-12, 0.3675e-12, 10, first_step=0.735e-12)
    assert located.below.dt < 116.9e-12 < located.above.dt
    assert located.below.final and located.above.final
