# ------------------------------------------------------------------------------
# codes.py    Gray grants, ideal codes and code errors
# ------------------------------------------------------------------------------

import math

import numpy as np

BITS = 6
CODE_MIN = -(1 << (BITS - 1))
CODE_MAX = (1 << (BITS - 1)) - 1


def interval(s_time, r_time):
    return r_time - s_time


def _bits(word):
    if isinstance(word, str):
        word = [int(character) for character in word]
    word = [int(bit) for bit in word]
    if len(word) != BITS or any(bit not in (0, 1) for bit in word):
        raise ValueError(f"expected {BITS} bits, MSB first, got {word}")
    return word


# ------------------------------------------------------------------------------
# decoding
# ------------------------------------------------------------------------------

def twos_complement(bits):
    bits = _bits(bits)
    value = int("".join(map(str, bits)), 2)
    return value - (1 << BITS) if bits[0] else value


def gray_to_code(q1):
    q1 = _bits(q1)
    binary = [q1[0]]
    for grant in q1[1:]:
        binary.append(binary[-1] ^ grant)
    return twos_complement([1 - binary[0]] + binary[1:])


# ------------------------------------------------------------------------------
# ideal converter
# ------------------------------------------------------------------------------

def ideal_gray(dt_lsb):
    if math.isnan(dt_lsb):
        raise ValueError("dt is NaN")

    # trace a starts with S at 0 and trace b with R at dt, so a lone S edge is dt = +inf.
    # Each time is (value, epsilon) with R infinitesimally late, so an integer dt reads floor(dt).
    if dt_lsb == math.inf:
        trace_a, trace_b = (0.0, 0), (math.inf, 1)
    elif dt_lsb == -math.inf:
        trace_a, trace_b = (math.inf, 0), (0.0, 1)
    else:
        trace_a, trace_b = (0.0, 0), (float(dt_lsb), 1)

    q1 = []
    for cell in range(BITS - 1, -1, -1):
        a_first = trace_a < trace_b
        q1.append(1 if a_first else 0)
        if cell == 0:
            break
        line = 1 << (cell - 1)
        earlier, later = (trace_a, trace_b) if a_first else (trace_b, trace_a)
        trace_a, trace_b = later, (earlier[0] + line, earlier[1])
    return tuple(q1)


def ideal_code(dt, lsb):
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb}")
    dt = np.asarray(dt, dtype=float)
    if np.any(np.isnan(dt)):
        raise ValueError("dt contains NaN")
    with np.errstate(over="ignore"):
        code = np.clip(np.floor(dt / lsb), CODE_MIN, CODE_MAX).astype(int)
    return int(code) if code.ndim == 0 else code


def metastable_ideal_code(dt, ideal_transition, transition):
    """The code on the side of the ideal transition where dt lies."""
    if dt == ideal_transition:
        raise ValueError(f"dt {dt} lies on the ideal transition, whose side is undefined")
    return transition if dt > ideal_transition else transition - 1


# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

def code_errors(dt, codes, lsb, zero=0.0):
    """Code minus the ideal code of a converter with the given LSB and zero,
    both measured apart from the points judged."""
    codes = np.asarray(codes, dtype=int)
    dt = np.asarray(dt, dtype=float)
    if dt.shape != codes.shape:
        raise ValueError(f"{dt.size} intervals against {codes.size} codes")
    return codes - ideal_code(dt - zero, lsb)


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")

    # equal magnitudes of opposite sign give the positive value, whatever the order
    return max(values, key=lambda value: (abs(value), value))
