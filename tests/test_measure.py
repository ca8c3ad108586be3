# ------------------------------------------------------------------------------
# test_measure.py    waveform reading, decoding and code errors
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from mtb.codes import (code_errors, gray_to_code, ideal_code, ideal_gray, interval,
                       metastable_ideal_code, twos_complement, worst)
from mtb.wave import WaveformError, crossings, read_wave, value_at, word_at

CASES = Path(__file__).parent / "cases"
VDD = 1.2

Q1 = [f"v(q1_{i})" for i in range(5, -1, -1)]
CODE = [f"v(code_{i})" for i in range(5, -1, -1)]

# dt in LSB, grants q1[5:0] and code of the ideal converter, one per 1 ns slot of the case file
KNOWN = [
    (20.5,      "101110", 20),
    (-5.5,      "010111", -6),
    (8.5,       "111100", 8),
    (-16.5,     "001000", -17),
    (math.inf,  "100000", 31),
    (-math.inf, "000000", -32),
]


def write_wave(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# ideal edges of known code
# ------------------------------------------------------------------------------

def test_known_codes_from_file():
    wave = read_wave(CASES / "known_codes.txt", Q1 + CODE)
    for slot, (dt, grants, code) in enumerate(KNOWN):
        time = (slot + 0.5) * 1e-9
        q1 = word_at(wave, Q1, time, VDD)
        assert "".join(map(str, q1)) == grants
        assert gray_to_code(q1) == code
        assert twos_complement(word_at(wave, CODE, time, VDD)) == code


@pytest.mark.parametrize("dt, grants, code", KNOWN)
def test_ideal_converter_known_answers(dt, grants, code):
    assert "".join(map(str, ideal_gray(dt))) == grants
    assert gray_to_code(grants) == code


def test_ideal_converter_is_floor():
    for dt in np.arange(-40, 40, 0.25):
        assert gray_to_code(ideal_gray(dt)) == ideal_code(dt, 1.0), dt


def test_gray_decode_is_not_plain_binary():
    assert gray_to_code("101110") == 20
    assert twos_complement("101110") == -18
    assert gray_to_code("111111") == 10


def test_undecided_bit_fails():
    wave = read_wave(CASES / "known_codes.txt")
    with pytest.raises(WaveformError, match="undecided"):
        word_at(wave, Q1, 10e-12, VDD)


# ------------------------------------------------------------------------------
# sign of the interval
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dt", [0.5, 3.25, 8.5, 15.9, 20.5, 31.2, 40.7])
def test_exchange_flips_sign(dt):
    code = gray_to_code(ideal_gray(dt))
    swapped = gray_to_code(ideal_gray(-dt))
    assert swapped == -code - 1


def test_interval_is_r_minus_s():
    s_edge, r_edge = 1.000e-9, 1.1375e-9
    assert interval(s_edge, r_edge) == pytest.approx(137.5e-12)
    assert ideal_code(interval(s_edge, r_edge), 25e-12) == 5
    assert ideal_code(interval(r_edge, s_edge), 25e-12) == -6


# ------------------------------------------------------------------------------
# ideal codes and code errors
# ------------------------------------------------------------------------------

def test_ideal_code_clamps():
    lsb = 25e-12
    dt = np.array([-5e-9, -800e-12, -25e-12, -1e-15, 0.0, 24.9e-12, 775.1e-12, 5e-9])
    assert list(ideal_code(dt, lsb)) == [-32, -32, -1, -1, 0, 0, 31, 31]
    assert ideal_code(math.inf, lsb) == 31
    assert ideal_code(-math.inf, lsb) == -32


def test_code_errors():
    dt = np.linspace(-700, 700, 57) + 3.0
    codes = ideal_code(dt, 25.0)
    codes[10] += 1
    codes[40] -= 2
    errors = code_errors(dt, codes, 25.0)
    assert errors[10] == 1 and errors[40] == -2
    assert np.count_nonzero(errors) == 2
    assert worst(errors) == -2


def test_code_errors_take_the_zero():
    dt = np.array([-20.0, 5.0, 30.0, 60.0])
    codes = ideal_code(dt - 7.5, 25.0)
    assert list(code_errors(dt, codes, 25.0, zero=7.5)) == [0, 0, 0, 0]
    assert list(code_errors(dt, codes, 25.0)) == [-1, -1, -1, 0]
    with pytest.raises(ValueError):
        code_errors(dt, codes[:2], 25.0)
    with pytest.raises(ValueError):
        code_errors(dt, codes, -25.0)


def test_metastable_ideal_code():
    assert metastable_ideal_code(0.01, 0.0, 0) == 0
    assert metastable_ideal_code(-0.01, 0.0, 0) == -1
    assert metastable_ideal_code(52.0, 52.5, 2) == 1
    assert metastable_ideal_code(53.0, 52.5, 2) == 2
    with pytest.raises(ValueError):
        metastable_ideal_code(52.5, 52.5, 2)


# ------------------------------------------------------------------------------
# worst value
# ------------------------------------------------------------------------------

def test_worst_both_orders():
    assert worst([0.2, -0.7]) == -0.7
    assert worst([-0.7, 0.2]) == -0.7
    assert worst([0.7, -0.2]) == 0.7
    assert worst([-0.2, 0.7]) == 0.7


def test_worst_tie_goes_to_positive():
    assert worst([-0.4, 0.4]) == 0.4
    assert worst([0.4, -0.4]) == 0.4


def test_worst_rejects_nan_and_empty():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, float("nan")])


# ------------------------------------------------------------------------------
# waveform measures
# ------------------------------------------------------------------------------

RAMP = """time v(a)
0 0
1e-9 0
2e-9 1.2
3e-9 1.2
4e-9 0
"""


def test_value_at_interpolates(tmp_path):
    wave = read_wave(write_wave(tmp_path / "ramp.txt", RAMP))
    assert value_at(wave, "v(a)", 1.25e-9) == pytest.approx(0.3)
    assert value_at(wave, "V(A)", 4e-9) == 0.0
    with pytest.raises(WaveformError, match="outside the record"):
        value_at(wave, "v(a)", 4.1e-9)


def test_crossings_by_direction(tmp_path):
    wave = read_wave(write_wave(tmp_path / "ramp.txt", RAMP))
    assert crossings(wave, "v(a)", 0.6, "rise") == pytest.approx([1.5e-9])
    assert crossings(wave, "v(a)", 0.6, "fall") == pytest.approx([3.5e-9])
    assert crossings(wave, "v(a)", 0.3, "both") == pytest.approx([1.25e-9, 3.75e-9])


# ------------------------------------------------------------------------------
# bad files
# ------------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(WaveformError, match=r"garbled_wave.txt, line 4: non-numeric"):
        read_wave(CASES / "garbled_wave.txt")


def test_truncated_file_fails():
    with pytest.raises(WaveformError, match=r"truncated_wave.txt, line 6: .*truncated"):
        read_wave(CASES / "truncated_wave.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, problem", [
    ("",                                      "empty file"),
    ("\n  \n",                                "empty file"),
    ("0 0\n1e-9 1.2\n",                       "no header"),
    ("time v(a)\n",                           "no data rows"),
    ("time v(a)\n0 0\n1e-9 nan\n",            "line 3: .*NaN"),
    ("time v(a)\n0 0\n2e-9 1\n1e-9 1\n",      "line 4: time .* not after"),
    ("time v(a)\n0 0\n0 1\n",                 "line 3: time .* not after"),
])
def test_bad_content_fails(tmp_path, text, problem):
    with pytest.raises(WaveformError, match=problem):
        read_wave(write_wave(tmp_path / "bad.txt", text))


def test_absent_column_fails():
    with pytest.raises(WaveformError, match=r"no column 'v\(code_6\)'"):
        read_wave(CASES / "known_codes.txt", ["v(code_6)"])
