# ------------------------------------------------------------------------------
# model.py    error and noise model of the converter
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from .codes import CODE_MAX, CODE_MIN, ideal_gray
from .transitions import decided_transition, deciding_cell

LINE_CELLS = (5, 4, 3, 2, 1)
LATCHES = (5, 4, 3, 2, 1, 0)
WEIGHT = {cell: 1 << (cell - 1) for cell in LINE_CELLS}
TRANSITIONS = tuple(range(CODE_MIN + 1, CODE_MAX + 1))
CARRIES = (-16, -8, -1, 1, 8, 16)

# Blocks that the two traces cross up to cell 0, with their counts. Every
# line pair is crossed by one trace or the other, whatever the code, and the
# deciding latch counts as its two NAND halves.
PATH_BLOCKS = {
    "inbuf":     2,
    "pair_in":   12,
    "tm":        10,
    "mux":       10,
    "pair":      16,
    "pair_slow": 1,
    "mutex":     2,
}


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
    jitter[b]   rms time noise of one block of each kind in PATH_BLOCKS, an
                estimate from .noise; empty where no noise was run
    """
    corner: str
    line: dict
    mux_a: dict
    mux_b: dict
    offset: dict
    inputs: float = 0.0
    pair_delay: float = None        # rising delay of one unit pair
    jitter: dict = field(default_factory=dict)
    source: str = ""


def ideal(lsb, corner="ideal"):
    """A converter of exact lines and no offsets."""
    return Parameters(corner=corner,
                      line={cell: WEIGHT[cell] * lsb for cell in LINE_CELLS},
                      mux_a={cell: 0.0 for cell in LINE_CELLS},
                      mux_b={cell: 0.0 for cell in LINE_CELLS},
                      offset={cell: 0.0 for cell in LATCHES})


_TABLES = {"line": LINE_CELLS, "mux_a": LINE_CELLS, "mux_b": LINE_CELLS, "offset": LATCHES}
_SCALARS = ("inputs", "pair_delay")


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
    if parameters.jitter:
        lines += ["", "# rms time noise of one block, an estimate from .noise", "[jitter]"]
        lines += [f"{block} = {parameters.jitter[block] * 1e12:.6f}" for block in PATH_BLOCKS]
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

    # block noise, absent from runs made without noise
    jitter = {}
    if "jitter" in data:
        table = data["jitter"]
        if not isinstance(table, dict):
            raise ModelError(f"{path}: jitter is not a table")
        missing = [block for block in PATH_BLOCKS if block not in table]
        if missing:
            raise ModelError(f"{path}: [jitter] has no {', '.join(missing)}")
        jitter = {block: number(table[block], f"jitter.{block}") for block in PATH_BLOCKS}
        negative = [block for block, value in jitter.items() if value < 0]
        if negative:
            raise ModelError(f"{path}: [jitter] {', '.join(negative)} below zero")
    return Parameters(corner=corner, source=str(data.get("source", "")), jitter=jitter, **tables, **scalars)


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

# Random variables of a part: each cell's path difference (Tm_a - Tm_b and
# line against pass) and each line's delay over its bypass.
MISMATCH = tuple(("cell", cell) for cell in LINE_CELLS) + tuple(("line", cell) for cell in LINE_CELLS)


def moved(parameters, variable, amount):
    """Parameters with one mismatch variable moved by amount (seconds). A
    cell's path difference enters with one sign when trace a is granted and
    the other when b is, so it moves mux_a by +amount and mux_b by -amount."""
    kind, cell = variable
    values = dict(parameters.__dict__)
    if kind == "cell":
        values["mux_a"] = {**parameters.mux_a, cell: parameters.mux_a[cell] + amount}
        values["mux_b"] = {**parameters.mux_b, cell: parameters.mux_b[cell] - amount}
    elif kind == "line":
        values["line"] = {**parameters.line, cell: parameters.line[cell] + amount}
    else:
        raise ModelError(f"no mismatch variable {variable!r}")
    return Parameters(**values)


def sensitivity(parameters):
    """Shift of every transition (rows k = -31 to 31) for one LSB of each
    mismatch variable (columns in MISMATCH order), in LSB. The transitions
    are linear in the parameters, so one step is exact."""
    nominal = transitions(parameters)
    step = linearity(nominal).lsb
    columns = []
    for variable in MISMATCH:
        times = transitions(moved(parameters, variable, step))
        columns.append([(times[k] - nominal[k]) / step for k in TRANSITIONS])
    return np.array(columns).T


def _sigmas(cell_sigma, line_sigma):
    line_sigma = line_sigma or {}
    unknown = set(line_sigma) - set(LINE_CELLS)
    if unknown:
        raise ModelError(f"line sigmas of cells {sorted(unknown)}, which have no line")
    values = [cell_sigma] * len(LINE_CELLS) + [line_sigma.get(cell, 0.0) for cell in LINE_CELLS]
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise ModelError(f"sigmas must be finite and not negative: {values}")
    return np.array(values, dtype=float)


def width_sigma(parameters, cell_sigma, line_sigma=None):
    """Sigma of each inner code's width, in LSB, for a path difference of
    sigma cell_sigma (LSB) in every cell and, where given, a sigma (LSB) of
    each line's delay (line_sigma, by cell)."""
    shifts = sensitivity(parameters)
    widths = shifts[1:] - shifts[:-1]
    spread = np.sqrt((widths ** 2) @ (_sigmas(cell_sigma, line_sigma) ** 2))
    return {code: float(value) for code, value in zip(TRANSITIONS[:-1], spread)}


def dnl_at_sigma(parameters, cell_sigma, sigmas, line_sigma=None):
    """Largest |DNL| over the codes with each code's width moved by the given
    number of its own sigmas away from zero."""
    nominal = linearity(transitions(parameters)).dnl
    spread = width_sigma(parameters, cell_sigma, line_sigma)
    return max(abs(nominal[code]) + sigmas * spread[code] for code in nominal)


def missing_chance(parameters, cell_sigma, code, line_sigma=None):
    """Chance that a code's width falls below zero, the width taken as
    normal about its nominal value."""
    nominal = linearity(transitions(parameters)).dnl[code] + 1
    return float(stats.norm.cdf(-nominal / width_sigma(parameters, cell_sigma, line_sigma)[code]))


# ------------------------------------------------------------------------------
# parts drawn with mismatch
# ------------------------------------------------------------------------------

def _code_paths():
    """For every code, the transitions decided on its way down the cells
    and whether the code lies above each."""
    paths = []
    for code in range(CODE_MIN, CODE_MAX + 1):
        grants = ideal_gray(code + 0.5)
        path = []
        for cell in LATCHES:
            k = decided_transition(cell, grants[:5 - cell])
            path.append((k, code >= k))
        paths.append(path)
    return paths


CODE_PATHS = _code_paths()


def code_widths(times):
    """Width of every code, -32 to +31, from transition times in rows of 63
    (k = -31 to 31). Each cell decides on dt against the one transition on
    the code's path, so a code spans from the highest transition below it
    to the lowest above it, and is missing where these cross. Transitions
    out of order are thus read as the converter reads them. The end codes
    are infinite."""
    times = np.asarray(times, dtype=float)
    if times.shape[-1] != len(TRANSITIONS):
        raise ModelError(f"{times.shape[-1]} transitions in a row, not {len(TRANSITIONS)}")
    widths = []
    for path in CODE_PATHS:
        low = np.full(times.shape[:-1], -np.inf)
        high = np.full(times.shape[:-1], np.inf)
        for k, above in path:
            column = times[..., k - TRANSITIONS[0]]
            if above:
                low = np.maximum(low, column)
            else:
                high = np.minimum(high, column)
        widths.append(np.maximum(high - low, 0.0))
    return np.stack(widths, axis=-1)


def draw_parts(parameters, cell_sigma, line_sigma=None, count=4000, seed=1):
    """Transition times (seconds) of count parts, each with a path
    difference drawn for every cell and, where given, a delay for every
    line, sigmas in LSB. One row a part, k = -31 to 31."""
    if count < 1:
        raise ModelError(f"{count} parts")
    nominal = transitions(parameters)
    lsb = linearity(nominal).lsb
    base = np.array([nominal[k] for k in TRANSITIONS])
    draws = np.random.default_rng(seed).standard_normal((count, len(MISMATCH)))
    return base + lsb * (draws * _sigmas(cell_sigma, line_sigma)) @ sensitivity(parameters).T


@dataclass
class Population:
    parts: int
    within: float       # share of parts with every inner code's DNL within the limit
    lock: float         # share with codes 0 and -1 both present
    limit: float


def population(parameters, cell_sigma, line_sigma=None, count=4000, seed=1, limit=0.5):
    """Shares of a fixed-seed draw of parts within DNL +-limit, each in its
    own LSB of the +-16 slope, and with both codes of the lock point."""
    times = draw_parts(parameters, cell_sigma, line_sigma, count, seed)
    lsb = (times[:, 16 - TRANSITIONS[0]] - times[:, -16 - TRANSITIONS[0]]) / 32
    widths = code_widths(times)
    inner = widths[:, 1:-1] / lsb[:, None] - 1
    within = np.all(np.abs(inner) <= limit, axis=1) & (lsb > 0)
    lock = (widths[:, -CODE_MIN] > 0) & (widths[:, -CODE_MIN - 1] > 0)
    return Population(count, float(np.mean(within)), float(np.mean(lock)), limit)


def jitter_breakdown(parameters):
    """Variance of each block kind on the path, in s^2: its count times the
    square of one block's rms time noise."""
    if not parameters.jitter:
        raise ModelError(f"no block noise in the parameters of {parameters.corner}")
    missing = [block for block in PATH_BLOCKS if block not in parameters.jitter]
    if missing:
        raise ModelError(f"no noise of {', '.join(missing)}")
    return {block: count * parameters.jitter[block] ** 2 for block, count in PATH_BLOCKS.items()}


def jitter(parameters):
    """Input-referred rms jitter of a conversion, in seconds: the variances
    of every block that the two traces cross up to cell 0, summed. An
    estimate from .noise."""
    return math.sqrt(sum(jitter_breakdown(parameters).values()))


def table(parameters, times=None):
    """Rows of k, t(k), INL and the DNL of code k, for a CSV file."""
    times = transitions(parameters) if times is None else times
    result = linearity(times)
    rows = []
    for k in TRANSITIONS:
        rows.append((k, times[k] * 1e12, result.inl[k], result.dnl.get(k, np.nan)))
    return result, rows
