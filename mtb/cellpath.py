# ------------------------------------------------------------------------------
# cellpath.py    path difference of one cell and the LSB of a pair chain
# ------------------------------------------------------------------------------

from mtb import wave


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
