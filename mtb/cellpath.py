# ------------------------------------------------------------------------------
# cellpath.py    cell path difference, line delays and lock widths
# ------------------------------------------------------------------------------

import math

from mtb import model, wave


class PathError(ValueError):
    pass


def rise(record, node, vdd, number=0):
    """Time of a node's given rising edge through vdd/2."""
    times = wave.crossings(record, f"v({node})", vdd / 2, "rise")
    if len(times) <= number:
        raise PathError(f"{record.path}: {node} has no rising edge number {number + 1}")
    return float(times[number])


def granted(record, node, vdd):
    return len(wave.crossings(record, f"v({node})", vdd / 2, "rise")) > 0


def chain_lsb(record, first, last, pairs, vdd):
    """One LSB is half a unit pair's rising delay."""
    if pairs < 1:
        raise PathError(f"a chain of {pairs} pairs gives no LSB")
    lsb = (rise(record, last, vdd) - rise(record, first, vdd)) / (2 * pairs)
    if not lsb > 0:
        raise PathError(f"{record.path}: {last} rises before {first}, so the chain gives no LSB")
    return lsb


def path_difference(record, vdd, a_in, b_in, line, passed):
    """Delay from trace a's input to the line output less the delay from trace
    b's input to the pass output, with trace a granted."""
    t_a, t_b = rise(record, a_in, vdd), rise(record, b_in, vdd)
    if not t_a < t_b:
        raise PathError(f"{record.path}: {a_in} must rise before {b_in} "
                        f"({t_a * 1e12:.2f} ps against {t_b * 1e12:.2f} ps)")
    return (rise(record, line, vdd) - t_a) - (rise(record, passed, vdd) - t_b)


def line_delay(record, vdd, line_in, line_end, bypass_in, bypass_end):
    """Delay of a line over its bypass, each from its own input: D_i of the
    model when the ends are the next cell's latch inputs."""
    return ((rise(record, line_end, vdd) - rise(record, line_in, vdd))
            - (rise(record, bypass_end, vdd) - rise(record, bypass_in, vdd)))


# ------------------------------------------------------------------------------
# widths at the lock point
# ------------------------------------------------------------------------------

LOCK_CODES = (0, -1)


def lock_widths(lines, path):
    """Widths of codes 0 and -1, in the LSB of the +-16 slope, of a part with
    the given line delays over their bypasses (s, cells 5 to 1) and five
    cells whose path differences spread as the given one does.

    The model takes the lines as they are, with no path differences or latch
    offsets. Each cell's path difference moves a width by a weight of one
    (+e with trace a granted, -e with trace b), so the one cell's difference
    enters scaled by the root-sum-square of the five weights, the spread of
    five independent cells. With the nominal terms left out, both codes get
    the same figure."""
    missing = [cell for cell in model.LINE_CELLS if cell not in lines]
    if missing:
        raise PathError(f"no delay for the lines of cells {missing}")
    if not all(math.isfinite(value) for value in [path, *lines.values()]):
        raise PathError(f"lines {lines} and path difference {path} must be finite")
    zero = {cell: 0.0 for cell in model.LINE_CELLS}
    parameters = model.Parameters(corner="sample", line={cell: float(lines[cell]) for cell in model.LINE_CELLS},
                                  mux_a=dict(zero), mux_b=dict(zero),
                                  offset={cell: 0.0 for cell in model.LATCHES})
    try:
        nominal = model.linearity(model.transitions(parameters))
        weights = model.width_sigma(parameters, 1.0)
    except model.ModelError as error:
        raise PathError(f"lines {lines} give no widths: {error}") from None
    return {code: nominal.dnl[code] + 1 + weights[code] * path / nominal.lsb for code in LOCK_CODES}
