# ------------------------------------------------------------------------------
# model.py    error and noise model of the converter
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from .codes import CODE_MAX, CODE_MIN
from .transitions import deciding_cell

LINE_CELLS = (5, 4, 3, 2, 1)
LATCHES = (5, 4, 3, 2, 1, 0)
WEIGHT = {cell: 1 << (cell - 1) for cell in LINE_CELLS}
TRANSITIONS = tuple(range(CODE_MIN + 1, CODE_MAX + 1))
CARRIES = (-16, -8, -1, 1, 8, 16)


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Block figures of one corner, in seconds.

    line[i]     delay of cell i's line over its bypass, from the multiplexer
                outputs to the next cell's latch inputs (D_i)
    mux_a[i]    cell i's switched path difference with trace a granted:
                ca to line less cb to pass (m_i)
    mux_b[i]    the same with trace b granted: cb to line less ca to pass
    offset[j]   latch j's offset, t(cb) - t(ca) at which it is balanced (o_j)
    inputs      t(cb5) - t(ca5) for S and R at once
    """
    corner: str
    line: dict
    mux_a: dict
    mux_b: dict
    offset: dict
    inputs: float = 0.0
    pair_delay: float = None        # rising delay of one unit pair
    pair_jitter: float = None       # rms, one unit pair, estimate from .noise
    path_delay: float = None        # both traces, S and R to the latches of cell 0
    source: str = ""
    extra: dict = field(default_factory=dict)


def ideal(lsb, corner="ideal"):
    """A converter of exact lines and no offsets."""
    return Parameters(corner=corner,
                      line={cell: WEIGHT[cell] * lsb for cell in LINE_CELLS},
                      mux_a={cell: 0.0 for cell in LINE_CELLS},
                      mux_b={cell: 0.0 for cell in LINE_CELLS},
                      offset={cell: 0.0 for cell in LATCHES})


_TABLES = {"line": LINE_CELLS, "mux_a": LINE_CELLS, "mux_b": LINE_CELLS, "offset": LATCHES}
_SCALARS = ("inputs", "pair_delay", "pair_jitter", "path_delay")


def write(parameters, path):
    """Parameter file, in picoseconds."""
    lines = ["# model parameters, ps; written by the model's block runs",
             f'corner = "{parameters.corner}"',
             f'source = "{parameters.source}"']
    for name in _SCALARS:
        value = getattr(parameters, name)
        if value is not None:
            lines.append(f"{name} = {value * 1e12:.6f}")
    for name, cells in _TABLES.items():
        lines.append("")
        lines.append(f"[{name}]")
        table = getattr(parameters, name)
        lines += [f'"{cell}" = {table[cell] * 1e12:.6f}' for cell in cells]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found")
    try:
        data = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: unreadable parameter file: {error}") from None

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {value!r}, not a number")
        return float(value) * 1e-12

    tables = {}
    for name, cells in _TABLES.items():
        table = data.get(name)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no table [{name}]")
        missing = [cell for cell in cells if str(cell) not in table]
        if missing:
            raise ModelError(f"{path}: [{name}] has no cell {missing}")
        tables[name] = {cell: number(table[str(cell)], f"{name}.{cell}") for cell in cells}
    scalars = {name: number(data[name], name) for name in _SCALARS if name in data}
    if "inputs" not in scalars:
        raise ModelError(f"{path}: no inputs")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{path}: no corner")
    return Parameters(corner=corner, source=str(data.get("source", "")), **tables, **scalars)


# ------------------------------------------------------------------------------
# transitions
# ------------------------------------------------------------------------------

def residue(parameters, dt, grants):
    """t(cb) - t(ca) at the latch below the given grants (q1 of cell 5
    first), as slope * dt + constant. A grant of trace a puts a on the line
    and swaps the traces, so the residue changes sign:

        x' = -x + D_i + m_i(a)     trace a granted
        x' =  x + D_i + m_i(b)     trace b granted
    """
    slope, constant = 1.0, parameters.inputs
    for cell, grant in zip(LINE_CELLS, grants):
        if grant:
            slope, constant = -slope, -constant + parameters.line[cell] + parameters.mux_a[cell]
        else:
            constant = constant + parameters.line[cell] + parameters.mux_b[cell]
    return slope, constant


def transition(parameters, k):
    """Where the code changes from k - 1 to k: the residue at the deciding
    latch j equals its offset, slope * t(k) + constant = o_j. Written out,
    t(k) = sum over the cells above j of s_i(k) (D_i + m_i(k)) + o(k), with
    s_i(k) = +1 where cell i delays S and -1 where it delays R."""
    cell, grants = deciding_cell(k)
    slope, constant = residue(parameters, 0.0, grants)
    return (parameters.offset[cell] - constant) / slope


def transitions(parameters):
    return {k: transition(parameters, k) for k in TRANSITIONS}


# ------------------------------------------------------------------------------
# linearity
# ------------------------------------------------------------------------------

@dataclass
class Linearity:
    lsb: float
    inl: dict      # k -> LSB, at each transition
    dnl: dict      # code -> LSB, codes -31 to +30


def linearity(times):
    """INL at each transition and DNL of each inner code, in the LSB of the
    slope between the -16 and +16 transitions, as the converter bench takes
    it. INL is t(k) / LSB - k, the transition error with the gain removed."""
    missing = [k for k in TRANSITIONS if k not in times]
    if missing:
        raise ModelError(f"transitions {missing} are missing")
    lsb = (times[16] - times[-16]) / 32
    if not lsb > 0:
        raise ModelError(f"LSB {lsb:.4g} is not positive")
    inl = {k: times[k] / lsb - k for k in TRANSITIONS}
    dnl = {code: (times[code + 1] - times[code]) / lsb - 1 for code in TRANSITIONS[:-1]}
    return Linearity(lsb, inl, dnl)


def extremes(values):
    """Largest value of each sign, the negative first (zero where none)."""
    values = list(values)
    if not values:
        raise ModelError("no values")
    return min(0.0, min(values)), max(0.0, max(values))


def carry_errors(parameters, measured):
    """Model less transistors at the carries, in the measured LSB."""
    missing = [k for k in CARRIES if k not in measured]
    if missing:
        raise ModelError(f"measured transitions {missing} are missing")
    lsb = (measured[16] - measured[-16]) / 32
    if not lsb > 0:
        raise ModelError(f"measured LSB {lsb:.4g} is not positive")
    return {k: (transition(parameters, k) - measured[k]) / lsb for k in CARRIES}


# ------------------------------------------------------------------------------
# mismatch and noise
# ------------------------------------------------------------------------------

def width_sigma(parameters, cell_sigma):
    """Sigma of each inner code's width, in LSB, for a random path
    difference of the given sigma (LSB) in every cell. Tm_a - Tm_b enters
    with one sign when trace a is granted and the other when b is, so the
    model is moved by +e in mux_a and -e in mux_b."""
    nominal = linearity(transitions(parameters))
    step = nominal.lsb
    sensitivity = {}
    for cell in LINE_CELLS:
        moved = Parameters(**{**parameters.__dict__,
                              "mux_a": {**parameters.mux_a, cell: parameters.mux_a[cell] + step},
                              "mux_b": {**parameters.mux_b, cell: parameters.mux_b[cell] - step}})
        times = transitions(moved)
        sensitivity[cell] = {code: (times[code + 1] - times[code]) / step
                             - (nominal.dnl[code] + 1) for code in nominal.dnl}
    return {code: cell_sigma * math.sqrt(sum(sensitivity[cell][code] ** 2 for cell in LINE_CELLS))
            for code in nominal.dnl}


def dnl_at_sigma(parameters, cell_sigma, sigmas):
    """Largest |DNL| over the codes with each code's width moved by the given
    number of its own sigmas away from zero."""
    nominal = linearity(transitions(parameters)).dnl
    spread = width_sigma(parameters, cell_sigma)
    return max(abs(nominal[code]) + sigmas * spread[code] for code in nominal)


def missing_chance(parameters, cell_sigma, code):
    """Chance that a code's width falls below zero, the width taken as
    normal about its nominal value."""
    nominal = linearity(transitions(parameters)).dnl[code] + 1
    return float(stats.norm.cdf(-nominal / width_sigma(parameters, cell_sigma)[code]))


def jitter(parameters):
    """Input-referred rms jitter of a conversion, in seconds. Each pair-delay
    of either trace adds the unit pair's variance, so the variance grows
    with the delay that both traces cross. An estimate from .noise."""
    needed = {"pair_delay": parameters.pair_delay, "pair_jitter": parameters.pair_jitter,
              "path_delay": parameters.path_delay}
    missing = [name for name, value in needed.items() if value is None]
    if missing:
        raise ModelError(f"no {', '.join(missing)} for the jitter")
    if not parameters.pair_delay > 0 or parameters.path_delay < 0 or parameters.pair_jitter < 0:
        raise ModelError("pair delay, path delay and pair jitter must be positive")
    return parameters.pair_jitter * math.sqrt(parameters.path_delay / parameters.pair_delay)


def table(parameters, times=None):
    """Rows of k, t(k), INL and the DNL of code k, for a CSV file."""
    times = transitions(parameters) if times is None else times
    result = linearity(times)
    rows = []
    for k in TRANSITIONS:
        rows.append((k, times[k] * 1e12, result.inl[k], result.dnl.get(k, np.nan)))
    return result, rows
