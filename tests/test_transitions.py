# ------------------------------------------------------------------------------
# test_transitions.py    root finder, confirmation, LSB and terr
# ------------------------------------------------------------------------------

import math

import pytest

from mtb.codes import gray_to_code, ideal_gray
from mtb.transitions import RootError, confirm, find_root, lsb_and_terr


# ------------------------------------------------------------------------------
# root finder
# ------------------------------------------------------------------------------

def test_root_of_smooth_function():
    root = find_root(lambda dt: math.tanh((dt - 37.3) / 5.0), 0.0, 100.0, 0.05, 20)
    assert root.x == pytest.approx(37.3, abs=0.05)
    assert 3 <= len(root.runs) <= 20
    assert root.runs[0][0] == 0.0 and root.runs[1][0] == 100.0


def test_root_to_decision_tolerance():
    root = find_root(lambda dt: 0.4 * (dt + 2.125) + 0.01 * dt ** 3, -10.0, 10.0, 0.001, 30)
    assert abs(0.4 * (root.x + 2.125) + 0.01 * root.x ** 3) < 0.001


def test_runs_are_not_repeated():
    calls = []

    def latch(dt):
        calls.append(dt)
        return dt - 3.3

    root = find_root(latch, 0.0, 10.0, 0.01, 20)
    assert len(calls) == len(root.runs) == len(set(calls))


def test_no_sign_change_fails():
    with pytest.raises(RootError, match="no sign change"):
        find_root(lambda dt: dt * dt + 1.0, -5.0, 5.0, 0.05, 20)


def test_nan_fails():
    with pytest.raises(RootError, match="NaN"):
        find_root(lambda dt: math.nan if dt > 1.0 else dt - 2.0, 0.0, 4.0, 0.05, 20)


def test_run_limit():
    calls = []

    def latch(dt):
        calls.append(dt)
        return math.atan(dt - 0.123456)

    with pytest.raises(RootError, match="within 5 runs"):
        find_root(latch, -1000.0, 1000.0, 1e-9, 5)
    assert len(calls) == 5


# ------------------------------------------------------------------------------
# confirmation by codes
# ------------------------------------------------------------------------------

def code_at(dt):
    return gray_to_code(ideal_gray(dt))


def test_confirm_accepts_true_transition():
    assert confirm(code_at, 8.0, 8, 0.1) == (7, 8)
    assert confirm(code_at, -16.0, -16, 0.1) == (-17, -16)


def test_confirm_rejects_wrong_transition():
    with pytest.raises(RootError, match="expected 8 and 9"):
        confirm(code_at, 8.0, 9, 0.1)
    with pytest.raises(RootError):
        confirm(lambda dt: -code_at(dt), 8.0, 8, 0.1)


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
