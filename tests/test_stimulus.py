# ------------------------------------------------------------------------------
# test_stimulus.py    PWL edges and conversion cycles
# ------------------------------------------------------------------------------

import math

import pytest

from mtb.stimulus import StimulusError, check_intervals, cycles, intervals_at, pwl_points, pwl_source

START, PERIOD = 2e-9, 25e-9


# ------------------------------------------------------------------------------
# cycles
# ------------------------------------------------------------------------------

def test_r_minus_s_is_dt():
    dts = [50e-12, -30e-12, 5e-9, -5e-9]
    s, r = cycles(dts, START, PERIOD)
    assert [b - a for a, b in zip(s, r)] == pytest.approx(dts)
    assert s[0] == START and r[1] == START + PERIOD
    assert r[0] == pytest.approx(START + 50e-12) and s[1] == pytest.approx(START + PERIOD + 30e-12)
    check_intervals(s, r, dts, START, PERIOD)


def test_flipped_sign_fails():
    dts = [50e-12, -30e-12]
    s, r = cycles(dts, START, PERIOD)
    with pytest.raises(StimulusError, match="cycle 0"):
        check_intervals(r, s, dts, START, PERIOD)
    with pytest.raises(StimulusError):
        check_intervals(s, r, [-dt for dt in dts], START, PERIOD)


def test_lone_and_idle_cycles():
    s, r = cycles([math.inf, None, -math.inf, 10e-12], START, PERIOD)
    assert s == pytest.approx([START, START + 3 * PERIOD])
    assert r == pytest.approx([START + 2 * PERIOD, START + 3 * PERIOD + 10e-12])
    check_intervals(s, r, [math.inf, None, -math.inf, 10e-12], START, PERIOD)


def test_measured_intervals():
    s_edges = [1.0e-9, 26.05e-9]
    r_edges = [1.03e-9, 26.0e-9]
    assert intervals_at(s_edges, r_edges, [1e-9, 26e-9], PERIOD) == pytest.approx([30e-12, -50e-12])
    with pytest.raises(StimulusError, match="0 R edges"):
        intervals_at(s_edges, [], [1e-9], PERIOD)


@pytest.mark.parametrize("dts", [[math.nan], ["garbled"], [13e-9]])
def test_bad_interval_fails(dts):
    with pytest.raises(StimulusError):
        cycles(dts, START, PERIOD)


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------

def test_pwl_points_known():
    points = pwl_points([1e-9], 1.2, 12.5e-9, 40e-12)
    expected = [(0, 0), (1e-9, 0), (1.04e-9, 1.2), (13.5e-9, 1.2), (13.54e-9, 0)]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected])
    assert [level for _, level in points] == [level for _, level in expected]
    assert pwl_source("vs", "s_src", [], 1.2, 12.5e-9, 40e-12) == "vs s_src 0 pwl(0.000000e+00 0)"


@pytest.mark.parametrize("rises, vdd", [
    ([2e-9, 1e-9], 1.2),
    ([1e-9, 5e-9], 1.2),
    ([-1e-9], 1.2),
    ([math.nan], 1.2),
    ([1e-9], None),
])
def test_bad_edges_fail(rises, vdd):
    with pytest.raises(StimulusError):
        pwl_points(rises, vdd, 12.5e-9 if rises != [1e-9, 5e-9] else 6e-9, 40e-12)
