# ------------------------------------------------------------------------------
# stimulus.py    PWL edges and conversion cycles for S and R
# ------------------------------------------------------------------------------

import math


class StimulusError(ValueError):
    pass


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------

def _time(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StimulusError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise StimulusError(f"{what} {value!r} is not finite")
    return value


def pwl_points(rises, vdd, high, edge):
    """Points of a clock with a rising edge at each given time, high for the
    given time, with linear ramps of the given length."""
    vdd, high, edge = _time(vdd, "vdd"), _time(high, "high time"), _time(edge, "ramp")
    if not (vdd > 0 and edge > 0 and high > edge):
        raise StimulusError(f"vdd {vdd}, high time {high} and ramp {edge} must be positive, "
                            "with the high time longer than the ramp")
    rises = [_time(rise, "edge time") for rise in rises]
    if any(rise < 0 for rise in rises):
        raise StimulusError("an edge lies before time zero")
    if rises != sorted(rises):
        raise StimulusError("edge times are not in order")

    points = [(0.0, 0.0)]
    for rise in rises:
        if rise <= points[-1][0]:
            raise StimulusError(f"edge at {rise:.6g} s overlaps the pulse before it")
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    return points


def pwl_source(name, node, rises, vdd, high, edge):
    points = pwl_points(rises, vdd, high, edge)
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


# ------------------------------------------------------------------------------
# conversion cycles
# ------------------------------------------------------------------------------

def cycles(intervals, start, period):
    """S and R rising edges, one conversion a period, dt = t(R) - t(S).
    The earlier event of each cycle rises at the cycle's start. +inf is a
    lone S edge, -inf a lone R edge and None an idle cycle."""
    start, period = _time(start, "start"), _time(period, "period")
    if period <= 0:
        raise StimulusError(f"period {period} is not positive")
    s_rises, r_rises = [], []
    for number, dt in enumerate(intervals):
        base = start + number * period
        if dt is None:
            continue
        try:
            dt = float(dt)
        except (TypeError, ValueError):
            raise StimulusError(f"interval {dt!r} of cycle {number} is not a number") from None
        if math.isnan(dt):
            raise StimulusError(f"interval of cycle {number} is NaN")
        if dt == math.inf:
            s_rises.append(base)
        elif dt == -math.inf:
            r_rises.append(base)
        else:
            if abs(dt) >= period / 2:
                raise StimulusError(f"interval {dt:.4g} s of cycle {number} is not within half a period")
            s_rises.append(base + max(0.0, -dt))
            r_rises.append(base + max(0.0, dt))
    return s_rises, r_rises


def intervals_at(s_edges, r_edges, firsts, period):
    """dt = t(R) - t(S) of each cycle from its edge times. A cycle's edges
    lie within a quarter period before and half a period after its start."""
    found = []
    for first in firsts:
        s = [time for time in s_edges if first - period / 4 <= time < first + period / 2]
        r = [time for time in r_edges if first - period / 4 <= time < first + period / 2]
        if len(s) != 1 or len(r) != 1:
            raise StimulusError(f"cycle at {first:.6g} s has {len(s)} S and {len(r)} R edges, not one each")
        found.append(r[0] - s[0])
    return found


def check_intervals(s_rises, r_rises, intervals, start, period, tolerance=1e-15):
    """Holds the edges of every two-edge cycle to its dt = t(R) - t(S)."""
    numbers = [n for n, dt in enumerate(intervals) if dt is not None and math.isfinite(float(dt))]
    firsts = [start + n * period for n in numbers]
    for n, found in zip(numbers, intervals_at(s_rises, r_rises, firsts, period)):
        if abs(found - float(intervals[n])) > tolerance:
            raise StimulusError(f"cycle {n}: t(R) - t(S) is {found:.6g} s where dt is {float(intervals[n]):.6g} s")
