# ------------------------------------------------------------------------------
# curves.py    datasheet curves read from a sign-off run
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .energy import energy_per_conversion
from .wave import read_wave

SWEEP_COLUMNS = ("dt_ps", "code", "ideal", "lsb_ps", "zero_ps")
MODEL_COLUMNS = ("k", "t_ps", "inl_lsb", "dnl_lsb")
TRANSITIONS = np.arange(-31, 32)

SUPPLY = "i(vdd_ip)"
BEFORE_EDGE = 1e-9      # a cycle's window opens this long before its first edge
QUIET       = 10e-6     # supply current taken as idle, some 30 times the leakage at tt


class CurveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise CurveError(f"{path}: no rows")
    names = [name.strip() for name in lines[0].split(",")]
    absent = [name for name in columns if name not in names]
    if absent:
        raise CurveError(f"{path}: no column {absent[0]} (columns: {', '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(names):
            raise CurveError(f"{path}, line {number}: {len(cells)} cells against {len(names)} columns")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise CurveError(f"{path}, line {number}: a cell is not a number") from None
    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in columns}


@dataclass
class Sweep:
    dt_ps: np.ndarray
    code: np.ndarray
    ideal: np.ndarray       # the bench's own ideal code
    lsb_ps: float
    zero_ps: float


def read_sweep(path):
    table = read_table(path, SWEEP_COLUMNS)
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise CurveError(f"{path}: a value is not finite")
    code, ideal = table["code"], table["ideal"]
    if np.any(code != np.round(code)) or np.any(ideal != np.round(ideal)):
        raise CurveError(f"{path}: a code is not an integer")
    lsb, zero = np.unique(table["lsb_ps"]), np.unique(table["zero_ps"])
    if lsb.size != 1 or zero.size != 1 or not lsb[0] > 0:
        raise CurveError(f"{path}: the LSB and zero must be one value each, with a positive LSB")
    return Sweep(table["dt_ps"], code.astype(int), ideal.astype(int), float(lsb[0]), float(zero[0]))


@dataclass
class Linearity:
    k: np.ndarray
    inl_lsb: np.ndarray
    dnl_lsb: np.ndarray


def read_model(path):
    """INL at each transition k and DNL of code k, k = -31 to 31. Code 31
    runs to the end of the range, so its DNL is NaN and is dropped."""
    table = read_table(path, MODEL_COLUMNS)
    k = table["k"]
    if k.shape != TRANSITIONS.shape or np.any(k != TRANSITIONS):
        raise CurveError(f"{path}: k must run from -31 to 31 in order")
    inl, dnl = table["inl_lsb"], table["dnl_lsb"]
    if not (np.all(np.isfinite(inl)) and np.all(np.isfinite(dnl[:-1]))):
        raise CurveError(f"{path}: an INL or DNL below k = 31 is not finite")
    if not math.isnan(dnl[-1]):
        raise CurveError(f"{path}: code 31 has a DNL, where the range has no upper transition")
    return Linearity(k.astype(int), inl, dnl[:-1])


def read_transitions(path):
    """The 63 model transition times t(k), in ps, k = -31 to 31 in order."""
    table = read_table(path, MODEL_COLUMNS)
    k, times = table["k"], table["t_ps"]
    if k.shape != TRANSITIONS.shape or np.any(k != TRANSITIONS):
        raise CurveError(f"{path}: k must run from -31 to 31 in order")
    if not np.all(np.isfinite(times)):
        raise CurveError(f"{path}: a transition time is not finite")
    return times


# ------------------------------------------------------------------------------
# energy run
# ------------------------------------------------------------------------------

def pwl_edges(deck, source, rising=True):
    """Times at which a PWL source given on one deck line crosses half its
    highest level, rising or falling."""
    text = Path(deck).read_text(errors="replace")
    match = re.search(rf"^\s*{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CurveError(f"{deck}: no PWL source {source}")
    try:
        values = [float(token) for token in match.group(1).split()]
    except ValueError:
        raise CurveError(f"{deck}: the PWL of {source} holds a token that is not a number") from None
    if len(values) < 4 or len(values) % 2:
        raise CurveError(f"{deck}: the PWL of {source} has an odd count or too few values")

    times, levels = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) < 0):
        raise CurveError(f"{deck}: the PWL of {source} goes back in time")
    half = levels.max() / 2
    below = levels < half
    crossing = np.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    before, after = crossing, crossing + 1
    return times[before] + (half - levels[before]) / (levels[after] - levels[before]) * \
        (times[after] - times[before])


@dataclass
class Cycle:
    start: float
    dt: float
    later_fall: float       # from the cycle's first input edge
    time: np.ndarray        # from the cycle's first input edge
    current: np.ndarray     # delivered by the supply, positive out of it
    energy: np.ndarray      # drawn since the window opened
    total: float


def energy_cycles(wave_path, deck_path, vdd, period):
    """Supply current and energy of every conversion cycle in an energy
    run, each from just before its first input edge over one period."""
    record = read_wave(wave_path, [SUPPLY])
    s_rises, r_rises = pwl_edges(deck_path, "vs"), pwl_edges(deck_path, "vr")
    s_falls, r_falls = pwl_edges(deck_path, "vs", False), pwl_edges(deck_path, "vr", False)
    if s_rises.size != r_rises.size or s_rises.size == 0:
        raise CurveError(f"{deck_path}: {s_rises.size} S edges against {r_rises.size} R edges")
    if np.any(np.abs(r_rises - s_rises) >= period / 2):
        raise CurveError(f"{deck_path}: S and R edges are not paired within half a period")
    if s_falls.size != s_rises.size or r_falls.size != r_rises.size:
        raise CurveError(f"{deck_path}: an input pulse does not end")

    cycles = []
    for s_rise, r_rise, s_fall, r_fall in zip(s_rises, r_rises, s_falls, r_falls):
        start = min(s_rise, r_rise)
        begin = start - BEFORE_EDGE
        total = energy_per_conversion(record.time, record[SUPPLY], vdd, begin, 1, period)

        inside = (record.time >= begin) & (record.time <= begin + period)
        time = record.time[inside]
        delivered = -record[SUPPLY][inside]
        steps = 0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time)
        energy = vdd * np.concatenate(([0.0], np.cumsum(steps)))
        cycles.append(Cycle(start, r_rise - s_rise, max(s_fall, r_fall) - start,
                            time - start, delivered, energy, total))
    return cycles


def quiet_after_fall(cycle, threshold=QUIET):
    """Time from the later falling input edge to the last supply current
    above the threshold. This bounds switching, not the trace levels."""
    after = cycle.time > cycle.later_fall
    active = np.nonzero(after & (np.abs(cycle.current) > threshold))[0]
    if active.size == 0:
        raise CurveError("no supply current after the inputs fall")
    if active[-1] == cycle.time.size - 1:
        raise CurveError(f"the supply still draws {cycle.current[-1] * 1e6:.1f} uA at the end of the cycle")
    return float(cycle.time[active[-1]] - cycle.later_fall)
